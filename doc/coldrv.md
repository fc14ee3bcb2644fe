# Column driver

HVCOLDRV_X4 drives the shared three-state column bus. It is the reference
paper's tri-state output buffer (Fig. 3 of "High and Low Speed Output Buffer
Design with Reduced Switching Noise for USB Applications", section 2), sized
again for sg13_hv_nmos and sg13_hv_pmos at L = 0.45 um and 3.3 V. Its pull-up
and its pull-down are each split into three segments. The segments of a side
turn on one after another, so the supply current rises in steps and the rail
bounce is smaller than from one large device. Every segment of a side turns
off at once, and the side that turns off is off before the other side's first
segment turns on. HVTBUF_X4 is the plain three-state buffer with the same
output widths in one piece each: the reference against which the driver's
noise is measured, and a library cell where di/dt does not matter.

The circuits are `cdl/HVCOLDRV_X4.cdl` and `cdl/HVTBUF_X4.cdl`. Both are
library cells with their layouts and every view. HVCOLDRV_X4 is drawn by
`hvcol/cells/coldrv.py` and HVTBUF_X4 by `hvcol/cells/tbuf.py`.

## Ports

| port | direction | function |
|---|---|---|
| A | input | data |
| EN | input | enable; EN = 0 puts Z in high impedance |
| Z | output, three-state | Z = EN ? A : z |
| VDD, VSS | supply | 3.3 V and ground |

The rated load is the column bus, 2 pF.

## The circuit

The driver has five parts, from input to output.

1. **Enable gating.** Two inverters give A_N and EN_N. A NOR2 of A_N and EN_N
   gives UP = A & EN, which is high while the pull-up is to conduct. A NAND2
   of A_N and EN gives DN_N = !(!A & EN), which is low while the pull-down is
   to conduct. This is the paper's OR1 and AND1 in their gate form. With
   EN = 0, UP = 0 and DN_N = 1, and both sides are off.
2. **Delay elements.** UP runs through two delay elements in series, giving
   UP_D1 and UP_D2, and DN_N through two more, giving DN_D1 and DN_D2. Each
   element is two small inverters with a MOS capacitor on the node between
   them, so the element neither inverts nor loads its input much.
3. **Skewed pre-drivers.** Each segment gate has its own pre-driver, of the
   paper's I1, I3 and I4 kind on the pull-up side and its I2, I5 and I6 kind on
   the pull-down side. GP1 is driven from UP by an inverter of the
   high-threshold kind (HVINVHT_X1 sizes): the PMOS segment turns on late on a
   rising UP and off early on a falling one. GP2 and GP3 are driven by NAND2
   gates of UP and UP_D1 or UP_D2, skewed the same way, with a weak series
   NMOS pair and strong PMOS. GN1 is driven from DN_N by an inverter of the
   low-threshold kind (HVINVLT_X1 sizes), and GN2 and GN3 by NOR2 gates of
   DN_N and DN_D1 or DN_D2, with the mirror skew.
4. **Fast turn-off.** In each NAND2, the PMOS gated by UP is the paper's
   fast turn-off device (P10 and P11): once UP falls it pulls GP2 and GP3 high
   at once, and the series NMOS gated by UP has already let go, so nothing
   fights it. In each NOR2, the NMOS gated by DN_N does the same for GN2 and
   GN3 (the paper's N10 and N11). Segment 1 needs none, since its pre-driver
   sees UP or DN_N directly.
5. **Disable.** A PMOS from VDD to each of GP1, GP2 and GP3, gated by EN,
   takes the pull-up off one stage after EN falls. Without it the pull-up's
   way off runs through EN_N and the NOR2, one stage longer than the way on of
   another driver's pull-down, and two drivers handing the bus over overlap.
   The pull-down needs no such device: DN_N comes from EN through one NAND2.

In the Z state every segment gate sits at its off rail: GP1 to GP3 at VDD and
GN1 to GN3 at VSS, as do UP, UP_D1, UP_D2, DN_N, DN_D1 and DN_D2. No two
devices fight. The series nodes of the gating and the pre-drivers (UP_S,
DN_S, GP2_S, GP3_S, GN2_S, GN3_S) are not held while their stack is off: with
A = 1, DN_S sits at -0.27 V (tt), and the review found UP_S pumped above VDD
after A toggles with EN = 0. A bench that starts in the Z state must not take
these nodes at a rail.

EN rising starts the same chain as an A edge does, since the gating comes
before the delay elements: with A = 1 the pull-up segments turn on in order,
and with A = 0 the pull-down segments. EN falling takes UP low or DN_N high,
and the turn-off devices take every segment of that side off together.

## Device sizes

All devices have L = 0.45 um. Widths are totals; a device of ng = 2 has two
fingers.

| devices | job | NMOS W (um) | PMOS W (um) |
|---|---|---|---|
| MNA, MPA; MNE, MPE | input inverters for A and EN | 0.5 | 1.0 |
| MNU0, MNU1 (parallel); MPU0, MPU1 (series) | NOR2 giving UP | 2.0 each | 2.0 each |
| MND0, MND1 (series); MPD0, MPD1 (parallel) | NAND2 giving DN_N | 1.0 each | 3.0 each |
| MNU2 to MNU5, MPU2 to MPU5; MND2 to MND5, MPD2 to MPD5 | delay-element inverters | 0.3 | 0.6 |
| MCU1, MCU2 | delay-element capacitors, pull-up side, gate on the middle node, to VSS | 4.0 (ng = 2) | |
| MCD1, MCD2 | delay-element capacitors, pull-down side, gate on the middle node, to VDD | | 4.0 (ng = 2) |
| MNG1, MPG1 | GP1 pre-driver, high threshold | 0.3 | 3.0 |
| MNG2, MNS2 (series); MPG2, MPF2 (parallel); the same for GP3 | GP2 and GP3 NAND2 pre-drivers; MPF2 and MPF3 are the fast turn-off | 0.6 each | 3.0 each |
| MPE1, MPE2, MPE3 | pull-up off on EN falling | | 3.0 |
| MNH1, MPH1 | GN1 pre-driver, low threshold | 2.0 | 0.3 |
| MNH2, MNF2 (parallel); MPH2, MPS2 (series); the same for GN3 | GN2 and GN3 NOR2 pre-drivers; MNF2 and MNF3 are the fast turn-off | 2.0 each | 0.6 each |
| MP1, MP2, MP3 | pull-up segments, in turn-on order, fingers of 1.0 um | | 2.0, 3.0, 3.0 |
| MN1, MN2, MN3 | pull-down segments, in turn-on order, fingers of 0.5 um | 1.0, 1.5, 1.5 | |

That is 61 devices. The output widths, 8.0 um of PMOS and 4.0 um of NMOS,
are four times HVINV_X1's, hence X4. The first segment of each side is the
smallest, as in the paper. MPE1 to MPE3 have the width of the pre-driver
PMOS beside them, so each shares its pre-driver's PMOS row.

HVTBUF_X4 drives one 8.0 um PMOS (four fingers) from a NAND2 of A and EN
(NMOS 2.0 um each in series, PMOS 2.0 um each in parallel), and one 4.0 um
NMOS (two fingers) from a NOR2 of A and EN_N (NMOS 1.0 um each in parallel,
PMOS 3.0 um each in series). An EN inverter of 0.5 and 1.0 um gives EN_N.
That is 12 devices in a cell of 11.52 x 9.66 um.

The segment-1 pre-drivers are the library cells' sizes. A DC sweep of the
extracted HVINVHT_X1 and HVINVLT_X1 (signoff's `threshold` bench) gives
thresholds of 0.585 and 0.282 VDD at tt and 0.590 and 0.302 VDD at ss, from
`signoff sim signoff/hvcol.toml threshold` on the extracted cells of 1cb93f9.

## HVCOLDRV_X8 and HVTBUF_X8

HVCOLDRV_X8 is HVCOLDRV_X4 with twice its output width, 16 um of PMOS and
8 um of NMOS, rated for 5 pF. Every device from the input inverters to the
output has twice its width in HVCOLDRV_X4, as two fingers or twice the
fingers, except the first inverter and the capacitor of each delay element,
which set the element's delay. So each pre-driver sees twice the gate and
drives it with twice the current, and the segment gates keep HVCOLDRV_X4's
order. The circuit is `cdl/HVCOLDRV_X8.cdl`, 73 devices. Each series pair of
HVCOLDRV_X4's gating and pre-drivers is two stacks side by side here, each
with a series node of its own (DN_S and DN_T, for instance), so the layout
needs no wire to join the series nodes.

| devices | NMOS W (um) | PMOS W (um) |
|---|---|---|
| MNA, MPA; MNE, MPE | 1.0 | 2.0 |
| MNU0, MNU1; MPU0, MPU1 | 4.0 each | 4.0 each |
| MND0, MND1; MPD0, MPD1 | 2.0 each | 6.0 each |
| first inverter of each delay element (MNU2, MPU2 and the like) | 0.3 | 0.6 |
| second inverter of each delay element (MNU3, MPU3 and the like) | 0.6 | 1.2 |
| MCU1, MCU2; MCD1, MCD2 | 4.0 (ng = 2) | 4.0 (ng = 2) |
| MNG1, MPG1 | 0.6 | 6.0 |
| MNG2, MNS2, MPG2, MPF2 and the same for GP3 | 1.2 each | 6.0 each |
| MPE1, MPE2, MPE3 | | 6.0 |
| MNH1, MPH1 | 4.0 | 0.6 |
| MNH2, MNF2, MPH2, MPS2 and the same for GN3 | 4.0 each | 1.2 each |
| MP1, MP2, MP3, fingers of 1.0 um | | 4.0, 6.0, 6.0 |
| MN1, MN2, MN3, fingers of 0.5 um | 2.0, 3.0, 3.0 | |

HVTBUF_X8 is HVTBUF_X4 with every device twice as wide: a 16 um PMOS from a
NAND2 of A and EN (4.0 um each way), an 8 um NMOS from a NOR2 of A and EN_N
(NMOS 2.0 um, PMOS 6.0 um), and an EN inverter of 1.0 and 2.0 um
(`cdl/HVTBUF_X8.cdl`, 16 devices, its series pairs split the same way).

Both are drawn by the island generator of `hvcol/cells/coldrv.py`, each
from its own island table: HVCOLDRV_X8 in the island order of HVCOLDRV_X4,
and HVTBUF_X8 (`hvcol/cells/tbuf.py`) as a NAND2, the EN inverter, a NOR2
and the output stage, with GP on a Metal2 track over the PMOS rows and GN
under the NMOS rows.

| cell | size (um) | sites | A, EN, Z on Metal2 at x (um) |
|---|---|---|---|
| HVCOLDRV_X8 | 72.48 x 9.66 | 151 | 1.44, 6.24, 38.88 |
| HVTBUF_X8 | 18.72 x 9.66 | 39 | 1.44, 5.28, 12.00 |

`make study-coldrv` runs the design study of both drivers, each at its rated
load. Figures in ps from `make study-coldrv` at 5d4aa18 on this machine,
which steps at most 20 ps in the design study and 10 ps in the hand-over
study:

| event | figure | X4 on 2 pF, tt | X4, ss | X8 on 5 pF, tt | X8, ss |
|---|---|---|---|---|---|
| A rising | pull-up gap 1 to 2 | 414 | 628 | 425 | 639 |
| A rising | pull-up gap 2 to 3 | 367 | 546 | 391 | 579 |
| A rising | break-before-make | 261 | 404 | 247 | 379 |
| A falling | pull-down gap 1 to 2 | 384 | 587 | 392 | 602 |
| A falling | pull-down gap 2 to 3 | 329 | 501 | 356 | 542 |
| A falling | break-before-make | 108 | 174 | 92 | 147 |
| EN rising, A = 0 | pull-down gap 2 to 3 | 329 | 501 | 356 | 542 |
| EN rising, A = 1 | pull-up gap 2 to 3 | 367 | 546 | 391 | 579 |
| EN falling | last segment off, after EN at 50 % | 135 | 194 | 124 | 177 |
| hand-over from a driver at 1 | gap | 138 | 216 | 119 | 186 |
| A rising | 50 % delay of Z | 3144 | 4860 | 3611 | 5586 |
| A falling | 50 % delay of Z | 2675 | 3960 | 3034 | 4462 |

HVCOLDRV_X8's designed segment spacing is 356 ps at tt and 542 ps at ss,
about a tenth longer than HVCOLDRV_X4's: each delay element's second
inverter drives its pre-drivers' doubled gates with twice the current but
also its own doubled input on the first inverter's output. Break-before-make
on A falling is its least margin on the schematic, 92 ps at tt, a few ps
over a quarter of the spacing; on the extracted cell the order bench reads
163 ps (below). A shorter spacing would cost less delay; the kit comparison
that follows measures what the spacing costs.

## Layout

HVCOLDRV_X4 is 47.04 x 9.66 um, 98 sites in the fixed row height. Like every
cell it has its NMOS inside the ptap1 ring and its PMOS inside the ntap1
ring. The devices stand in islands, each an NMOS row under a PMOS row on one
x origin, from left to right:

| islands | devices |
|---|---|
| inputs, nand_dn, nor_up | input inverters, the NAND2 giving DN_N, the NOR2 giving UP |
| delay_up1, cap_up1, pre_gp2, delay_up2, cap_up2, pre_gp3, pre_gp1 | pull-up delay elements with their NMOS capacitors, and the pull-up pre-drivers, each with its MPE |
| output | eight PMOS fingers of 1.0 um and eight NMOS fingers of 0.5 um |
| pre_gn1, pre_gn3, cap_dn2, delay_dn2, pre_gn2, cap_dn1, delay_dn1 | the pull-down side, mirrored |

Each pre-driver sits next to the delay element whose output it takes, so
the short nets between them run on the three Metal1 tracks of the channel
between the rings. The nets that cross many islands run on Metal2 tracks:
UP and GN1 to GN3 under the NMOS rows, GP1 to GP3 and DN_N over the PMOS
rows. The output fingers are ordered pull-up 1, 3, 2 and pull-down 2, 3, 1
from the left, so that no segment gate's Metal2 crosses another's track. A
Metal1 plate across the channel joins the four Z columns.

| port | layer | x (um) |
|---|---|---|
| A | Metal2 | 1.44 |
| EN | Metal2 | 4.80 |
| Z | Metal2 | 25.92 |

GP1 to GP3 and GN1 to GN3 carry text labels on their Metal2 tracks in the top
cell, so a bench reaches them as `x1.gp1` and so on, on the extracted
netlist as on the schematic, and under a layout fault.

## When a device is on

The order figures time each segment gate against its own device's threshold,
not against VDD/2. An NMOS segment is on once its gate is above Vtn, and a
PMOS segment once its gate is below VDD - |Vtp|. Vtn and |Vtp| are the gate
voltages at which a 1 um / 0.45 um device carries 100 nA x W/L at |VDS| =
0.1 V, from a DC sweep at each corner. A segment is off again once its gate
crosses the same level the other way.

## Designed order

`make study-coldrv` runs `benches/studies/coldrv_design.sp` on the schematic
at tt (3.3 V, 25 C) and ss (3.0 V, 125 C, worst-case models), with the driver
on a 2 pF load. Each gap is the later segment's time less the earlier one's, in
the designed order 1, 2, 3, so a segment that comes too early gives a negative
gap. The break-before-make gap is the first segment's turn-on less the last
turn-off on the other side. All figures in ps, from `make study-coldrv` in
the CI run of 0dfea2d on 2 cores.

| event | figure | tt | ss |
|---|---|---|---|
| A rising | pull-up gap 1 to 2 | 414 | 628 |
| A rising | pull-up gap 2 to 3 | 367 | 546 |
| A rising | break-before-make | 264 | 405 |
| A falling | pull-down gap 1 to 2 | 383 | 587 |
| A falling | pull-down gap 2 to 3 | 329 | 501 |
| A falling | break-before-make | 109 | 175 |
| EN rising, A = 0, Z at VDD | pull-down gap 1 to 2 | 384 | 589 |
| EN rising, A = 0, Z at VDD | pull-down gap 2 to 3 | 329 | 501 |
| EN rising, A = 1, Z at VSS | pull-up gap 1 to 2 | 414 | 628 |
| EN rising, A = 1, Z at VSS | pull-up gap 2 to 3 | 367 | 546 |
| A falling | spread of the three pull-up turn-offs | 32 | 48 |
| A rising | spread of the three pull-down turn-offs | 24 | 35 |
| EN falling, A = 0 | last pull-down segment off, after EN at 50 % | 132 | 192 |
| EN falling, A = 1 | last pull-up segment off, after EN at 50 % | 133 | 194 |

The designed segment spacing is the least of the gaps: 329 ps at tt and 501 ps
at ss, one delay element. The 1-to-2 gaps are longer because segment 1's
pre-driver sees UP directly while the later ones see it through elements of
two stages. The order bench's bound on every gap is half the designed spacing
at its corner, 164.5 ps at tt and 250.5 ps at ss (`hvcol/benches/order.py`). Half
leaves room for the extracted wiring, which slows the delay elements and the
pre-drivers alike. Break-before-make needs only a positive gap. Its bound is a
quarter of the designed spacing, 82.25 ps at tt and 125.25 ps at ss: the
turn-off and the turn-on run through the strong and the weak sides of
different pre-drivers, which the wiring slows unequally, and their difference
follows the corner as the delay elements do. A probe on the schematic with one
element bypassed (its pre-driver fed from the element's input; the probe deck
is not kept) shows what the gap bound must catch. Without the second element,
segment 3 turns on with segment 2, a gap of 0. Without the first, segment 2
still trails segment 1 by its NAND2's own delay: 60 ps at tt and 100 ps at ss
on A rising, both under the bound.

After EN falls with A = 0 and A then rises, Z holds at -6 mV (tt) on its 2 pF,
so the disabled driver stays off.

At tt, Z rises from 10 % to 90 % in 4.17 ns and falls in 3.08 ns, with 50 %
delays of 3.14 ns and 2.67 ns from A.

## Measured order

`benches/order.sp` is signoff's `order` bench. It runs the extracted cell on
2 pF at tt and ss through four events: A rising, A falling, and EN rising onto
Z held at VSS (A = 1) and at VDD (A = 0) by the driver itself. It prints each
segment gate's crossing of its device's threshold, and its post script
(`python3 -m hvcol.benches.order`) takes the signed gaps in the designed order. The
script fails the run when a crossing is missing or garbled, or when Z before
an EN edge lies more than 10 % of VDD from the opposite rail. It also reads
GP2's waveform from the run folder with its own interpolation and fails when
its crossing differs from the printed one by more than 2 ps. The rows
min_gap_tt, min_gap_ss, bbm_gap_tt and bbm_gap_ss of `signoff/hvcol.toml`
hold the bounds above, each at its own corner. Figures in ps, from signoff's `spec` check in the CI run of 0dfea2d.

| event | figure | tt | ss |
|---|---|---|---|
| A rising | pull-up gap 1 to 2 | 590 | 909 |
| A rising | pull-up gap 2 to 3 | 485 | 736 |
| A rising | break-before-make | 232 | 356 |
| A falling | pull-down gap 1 to 2 | 513 | 792 |
| A falling | pull-down gap 2 to 3 | 413 | 634 |
| A falling | break-before-make | 205 | 332 |
| EN rising, A = 1, Z at VSS | pull-up gap 1 to 2 | 590 | 910 |
| EN rising, A = 1, Z at VSS | pull-up gap 2 to 3 | 485 | 736 |
| EN rising, A = 0, Z at VDD | pull-down gap 1 to 2 | 515 | 795 |
| EN rising, A = 0, Z at VDD | pull-down gap 2 to 3 | 413 | 634 |
| all | least gap, min_gap_ps | 413 | 634 |
| A edges | least break-before-make, bbm_gap_ps | 205 | 332 |

The wiring slows the delay elements more than the pre-drivers, so every gap
is about a quarter longer than on the schematic. The GP2 waveform read back
agreed with the printed time to within 0.005 ps at both corners. With the
second pull-up delay element removed (the fault `no_delay_element`, in
`tests/faults/`), min_gap_ps falls to -0.7 ps at tt in signoff's faults check
of the same CI run, and to -1.2 ps at ss in a `signoff run --only spec` of the
fault's layout on this machine, far under the bounds.

## Order under mismatch

The order must also hold when the devices of one cell differ from each
other. signoff's own mismatch runs check this: the rows
min_gap_mismatch_tt and bbm_gap_mismatch_tt, and their `_x8` twins, each
have `samples = 30`, so signoff runs each deck 30 times at tt with the
kit's mismatch models and fixed seeds, and every sample must hold the
bound of the order rows at tt.

Those runs use decks of their own, `benches/order_mismatch.sp` and
`benches/order_mismatch_x8.sp`, which are cheaper than the order benches.
They drive the A edges alone: A rises at 1 ns and falls at 13 ns, and the
run stops at 16 ns. The largest step is 20 ps, a fifth of the 100 ps input
edges, as in the order bench. A threshold probe in the deck would take
mismatch of its own and move the timing levels from sample to sample, so
the nominal levels at tt are passed in as the parameters `vtn_on` and
`vtp_on`. `tests/test_order.py` measures the order bench's probes at tt
again and holds the parameters to them within 0.5 mV. The post script is
the order bench's, as `python3 -m hvcol.benches.order --edges a`: it takes the
gaps of the A edges, reads GP2 back from the waveform, and fails the run
unless Z sits within 10 % of VDD before A falls.

Without mismatch, the decks give the order bench's A-edge figures to the
hundredth of a picosecond (min_gap_ps 412.99 ps and bbm_gap_ps 203.26 ps for
HVCOLDRV_X4 at tt). Spread over the 30 samples, from `signoff sim
signoff/hvcol.toml BENCH --corner tt --samples 30` on the cells of 773cc9e:

| row | least of 30 | greatest of 30 | bound |
|---|---|---|---|
| min_gap_mismatch_tt (ps) | 404.75 | 422.87 | 164.5 |
| bbm_gap_mismatch_tt (ps) | 196.92 | 210.00 | 82.25 |
| min_gap_mismatch_x8_tt (ps) | 410.22 | 424.64 | 178 |
| bbm_gap_mismatch_x8_tt (ps) | 159.00 | 165.54 | 89 |

Mismatch moves the gaps by at most 9 ps, far inside the margins. Those
sampled runs took 31.3 s (HVCOLDRV_X4) and 46.3 s (HVCOLDRV_X8) of wall
time on two cores, about 1.3 min added to the signoff step.

## Two drivers on one bus

`benches/studies/coldrv_handover.sp`, also run by `make study-coldrv`, hands
the 2 pF bus from one driver to another: driver 1's EN falls as driver 2's EN
rises with the opposite data, at once or with driver 2 early. The gap is
driver 2's first segment on less driver 1's last segment off; the charge is the
channel current through both drivers at once. The figures come from the same
run as the designed order.

| driver 1 data | driver 2 early by | gap, tt (ps) | gap, ss (ps) | charge, tt (fC) |
|---|---|---|---|---|
| 1 | 0 | 138 | 216 | 0.00001 |
| 1 | 100 ps | 38 | 116 | 0.0002 |
| 1 | 200 ps | -62 | 16 | 0.17 |
| 0 | 0 | 351 | 533 | 0.00001 |
| 0 | 200 ps | 151 | 333 | 0.00001 |

A hand-over from a driver at 1 is thus break-before-make while driver 2's
enable comes no more than about 140 ps (tt) before driver 1's disable. The
charge stays small even past that, because Z still sits at VDD and driver 1's
PMOS has little voltage across it. The hand-over bench on the extracted cell
(below) therefore reports the signed gap beside its charge, and binds it.

Give the two drivers of one bus enables that hand over break before make.
Two HVCOLDRV_X8 keep a positive gap while the taking driver's EN comes no
more than about 120 ps (tt) before the releasing driver's falls: in `make
study-coldrv` at 5d4aa18 the gap is 119 ps with the edges together, 19 ps
with the taker 100 ps early and -81 ps with it 200 ps early. A
plain three-state buffer is not a safe taker: on the schematic, HVTBUF_X8
taking the bus from HVCOLDRV_X8 with the EN edges together overlaps by
92 ps (releasing driver at 0) and 11 ps (at 1) at tt, from the design
review's figures, so its EN must follow the driver's by at least that much.

## How much the segmentation buys

The review ran the design on 20 nH supply leads with no decoupling, beside
the same cell with both delay elements bypassed and beside HVTBUF_X4, at tt
and before the disable fix of the design review. VDD droop on A rising was
132 mV segmented, 167 mV with the segments together and 722 mV for HVTBUF_X4;
VSS bounce on A falling was 87, 239 and 477 mV. So most of the gain over
HVTBUF_X4 comes from the weak pre-drivers and break-before-make, and the
staggering itself buys 1.3 times in droop and 2.7 times in bounce. The
`noise_bus` and `noise_bypass` benches below report both ratios on the
extracted cell.

## Supply noise

`benches/noise_bus.sp` and `benches/noise_pad.sp` are signoff's `noise_bus`
and `noise_pad` benches. Each puts HVCOLDRV_X4 and HVTBUF_X4, which have the
same output widths, on supplies of their own: an ideal source and a 20 nH
bond wire (`lbond`) into VDD, and another from VSS to ground. No decoupling
capacitor is added, so each die rail carries only the extracted cell's own
capacitance, as in Fig. 8 of the reference paper. A capacitor would stand
for a chip's power grid, which a library cell does not know. A rises and
falls in 100 ps with EN = 1. The load is 2 pF, the column bus, in
`noise_bus` and 50 pF, the paper's context case, in `noise_pad`. The post
script (`python3 -m hvcol.benches.noise`) forms the ratios of HVCOLDRV_X4 to
HVTBUF_X4.

VSS bounce is the highest rise of the die VSS above ground, and VDD droop the
deepest fall of the die VDD below its supply. The rails also ring the other
way, and HVCOLDRV_X4's die VSS dips below ground by more than it rises as A
switches.

Figures at 2 pF, from signoff's `noise_bus` bench in the CI run of 863692e
on 2 cores:

| figure | HVCOLDRV_X4, tt | HVTBUF_X4, tt | ratio, tt | HVCOLDRV_X4, ss | HVTBUF_X4, ss | ratio, ss |
|---|---|---|---|---|---|---|
| peak supply current (mA) | 2.058 | 2.147 | 0.959 | 1.296 | 1.379 | 0.940 |
| VDD droop (mV) | 144.1 | 632.4 | 0.228 | 69.5 | 451.9 | 0.154 |
| VSS bounce (mV) | 153.5 | 424.6 | 0.361 | 70.7 | 283.2 | 0.250 |
| 50 % delay, Z rising (ns) | 3.353 | 2.128 | 1.576 | 5.205 | 3.317 | 1.569 |
| 50 % delay, Z falling (ns) | 2.995 | 1.757 | 1.705 | 4.487 | 2.503 | 1.793 |

Figures at 50 pF, from its `noise_pad` bench in the same run:

| figure | HVCOLDRV_X4, tt | HVTBUF_X4, tt | ratio, tt | HVCOLDRV_X4, ss | HVTBUF_X4, ss | ratio, ss |
|---|---|---|---|---|---|---|
| peak supply current (mA) | 2.143 | 2.171 | 0.987 | 1.369 | 1.404 | 0.975 |
| VDD droop (mV) | 144.8 | 631.3 | 0.229 | 69.0 | 451.0 | 0.153 |
| VSS bounce (mV) | 153.9 | 428.3 | 0.359 | 71.5 | 283.7 | 0.252 |
| 50 % delay, Z rising (ns) | 50.88 | 50.83 | 1.001 | 80.04 | 79.18 | 1.011 |
| 50 % delay, Z falling (ns) | 41.14 | 39.34 | 1.046 | 59.00 | 55.54 | 1.062 |

Neither cell's Z overshoots or undershoots its rail by 1 % of VDD at these
currents, so the bench prints no ratio for them. The driver's worst droop
and bounce both come on A falling, when the fast turn-off devices pull the
three pull-up gates up at once.

The spec rows hold both loads at both corners. Rail noise is lbond x di/dt.
HVTBUF_X4 turns its whole output on through one gate, while HVCOLDRV_X4
switches one segment at a time, and its largest segment is 3/8 of the output
width on either side (3.0 of 8.0 um PMOS, 1.5 of 4.0 um NMOS). So the rows
droop_ratio and bounce_ratio allow at most 0.375. Once every segment
conducts, the driver draws what the reference draws, so peak_ratio allows
at most 1.0. The largest segment sets the bound rather than the first,
because on 2 pF the output has moved only about 0.1 V when segment 2 turns
on, so segments 2 and 3 still add whole steps.

The post script also makes the two second checks of the architecture. It
compares each cell's peak lead current on each edge with C_load x dV/dt of
Z, within 15 %, and each droop and bounce with lbond x di/dt of its lead in
the same run, within 10 %. A miss fails the run. In the runs above the
printed figures lay within 1.081 of the hand values. The largest part is
HVTBUF_X4's current at ss, whose pre-driver and shoot-through current add to
the load's.

![Supply current of HVCOLDRV_X4 and HVTBUF_X4 after each A edge, 2 pF, tt](coldrv_current.png)

The plot comes from a `signoff sim` of `noise_bus` at tt on the extracted
cells of 0dfea2d, which printed the same figures, by `python -m hvcol.benches.noise
--folder RUN --plot doc/coldrv_current.png`.

## Shoot-through

Shoot-through is the charge that crosses the output stage from rail to rail
while Z moves. On a rising Z edge it is the channel current of the output
NMOS from Z to VSS, and on a falling edge the channel current of the output
PMOS from VDD to Z, from the input edge until Z stays within 1 % of VDD of
its rail. It is read from the PSP model's channel current, `ids`, never from
a source lead, which also carries the gates' charge (design review, case 1).
PSP gives `ids` as a size without a direction, so the bench counts an
NMOS's current only while Z lies above VSS and a PMOS's only while VDD lies
above Z. `hvcol/benches/shoot.py` finds the output devices of the extracted netlist
as those whose drain or source is on Z, since signoff renumbers devices.

The benches `shoot_coldrv` and `shoot_tbuf` run each cell on 2 pF with A
edges of 100 ps and EN = 1. Their rows allow 60 fC, 1 % of the load charge
C x VDD at the lowest corner supply (2 pF x 3.0 V). That is less than the
output stage's own gates take to switch. Figures in fC, from signoff's spec
check in the CI run of 863692e:

| cell | edge | tt | ss |
|---|---|---|---|
| HVCOLDRV_X4 | Z rising | 0.037 | 0.037 |
| HVCOLDRV_X4 | Z falling | 0.024 | 0.065 |
| HVTBUF_X4 | Z rising | 0.302 | 0.090 |
| HVTBUF_X4 | Z falling | 0.707 | 0.495 |

What remains in the driver is gate coupling carried back through a segment
that is still on. Two test stages of `tests/cases/shoot/`, with gates
driven apart and overlapping, read 0.0000 fC and 765 fC through the same
code.

### At the least load

At the rated load the bus holds Z at its rail while both sides conduct, so
the side across from Z sees almost no drain-source voltage, and an overlap
of the two sides hardly shows as charge. The `shoot_least` bench therefore
takes the same figures again at the least load of the cells' Liberty grid,
10 fF, where Z is free and any overlap crosses from rail to rail as
crowbar charge. It runs HVCOLDRV_X4 from signoff's netlist and HVTBUF_X4,
the plain stage of equal output width, from the same extraction in
`build/extracted/`, at the same load, edges and corner
(`python3 -m hvcol.benches.shoot --cell HVCOLDRV_X4 --least-load`).

The bound is relative to the plain stage. In HVTBUF_X4 the pull-up and the
pull-down conduct together for as long as the input edge keeps both gates
past their thresholds, and the whole of that overlap is crowbar charge. In
HVCOLDRV_X4 break-before-make takes the side that turns off below its
threshold before the other side's first segment turns on, so only the tail
of the device that is letting go can cross, an order of magnitude below a
stage whose two sides overlap. The rows shoot_rise_least and
shoot_fall_least therefore allow HVCOLDRV_X4 at most a tenth of HVTBUF_X4's
charge at the same load, edge and corner, at tt and ss. HVTBUF_X4's own
figures are printed beside them and bound nothing. The rated-load rows and
their 60 fC stay as they are. A share is undecided, and the bench fails,
when HVTBUF_X4's charge on an edge is under 1 fC.

Figures from signoff's spec check in the `make test` run of 2402afc on this
machine:

| figure | tt | ss |
|---|---|---|
| HVCOLDRV_X4, Z rising (fC) | 0.476 | 0.471 |
| HVTBUF_X4, Z rising (fC) | 15.12 | 6.98 |
| shoot_rise_least, HVCOLDRV_X4 over HVTBUF_X4 | 0.0315 | 0.0674 |
| HVCOLDRV_X4, Z falling (fC) | 0.413 | 0.351 |
| HVTBUF_X4, Z falling (fC) | 19.54 | 14.28 |
| shoot_fall_least, HVCOLDRV_X4 over HVTBUF_X4 | 0.0212 | 0.0246 |

The fault `swapped_skew` swaps the sizes of the segment-1 pre-drivers (MNG1
with MNH1, MPG1 with MPH1), so each first segment turns on early and off
late. At the rated load it was not caught: shoot_fall_fC read 0.36 fC at tt
and 0.55 fC at ss in the faults check of the CI run of 863692e, since the
2 pF bus held Z at its rail while both first segments conducted. It now
names shoot_fall_least, and its first run at the least load came after
39ffa11 had written the rows and their argument. In the faults check of the
same `make test` run it fails that row: the first pull-up segment still
conducts as the pull-down turns on, and carries 11.1 fC at tt and 12.1 fC
at ss, a share of 0.583 at tt and 0.860 at ss against 0.1. On Z rising the
same fault reads a share of 0.097 at tt and 0.076 at ss, under the bound, so
the rising row alone would not catch it.

The second check, `python -m hvcol.benches.shoot --second-check` in `make test`,
runs HVTBUF_X4 on its schematic with input ramps of 1 ns and 2 ns, where its
shoot-through is tens to hundreds of fC, on 2 pF and on 10 fF, and holds the
extracted figures within a factor of 1.414 of it at both loads. In the same
`make test` run the extracted figures were 1.114 (rising) and 0.787
(falling) times the schematic's on 2 pF, and 1.062 and 0.855 on 10 fF.

## Two drivers on one bus, extracted

The `handover` bench puts two extracted HVCOLDRV_X4 on a 2 pF bus and hands
it over both ways: driver 1 lets go at 1 as driver 2 takes the bus with 0,
then back. handover_fC is the charge through pull-up and pull-down at once,
the integral of the smaller of the two drivers' PMOS current from VDD to Z
and their NMOS current from Z to VSS, from the releasing EN edge until Z
settles. Its row allows the 60 fC of the shoot-through rows. The bench also
prints the signed gap, as in the study above. Figures from the same CI run:

| figure | tt | ss |
|---|---|---|
| handover_fC, the worse data case (fC) | 0.0000 | 0.0016 |
| gap, bus handed over from a driver at 1 (ps) | 234 | 372 |
| gap, bus handed over from a driver at 0 (ps) | 371 | 565 |

The charge row cannot see an overlap while the bus holds Z at its rail, as
the design review of HVCOLDRV_X8 found (X1): with MPE1 to MPE3 removed, the
schematic pair overlaps by 17 ps and still passes far less than a femtocoulomb.
So the rows handover_gap_tt and handover_gap_ss bind the least signed gap
too, at a quarter of the designed segment spacing, 82.25 ps at tt and
125.25 ps at ss. That is the basis of the break-before-make rows: two drivers
hand the bus over with the margin that one driver keeps between its two
sides. HVCOLDRV_X8's rows handover_gap_x8_tt and handover_gap_x8_ss take a
quarter of its own spacing, 89 ps and 135.5 ps. The fault `no_disable_pullup`
removes MPE1 to MPE3 from HVCOLDRV_X4's layout and schematic. In a `signoff
sim` of `handover` on a patched copy at 5d4aa18, after the rows were
committed, the least gap fell to 57.3 ps at tt and 101.8 ps at ss, under both
bounds, while handover_fC read 0.0017 fC.

## Supply noise on EN edges

`benches/noise_en.sp`, signoff's `noise_en` bench, takes the `noise_bus`
conditions to the enable pin. Each cell brings Z to VSS, lets it float with
EN = 0 and A = 1, and then EN rises: the pull-up turns on. Later the same
happens from VDD with A = 0, and the pull-down turns on. The post script
fails a run whose Z is not at the opposite rail before EN rises. EN reaches
each cell through two HVINV_X1 on that cell's own die rails, as from the
column logic. Driven from an ideal source on the pin, the charge of
HVCOLDRV_X4's 14.5 um of EN gate, most of it in MPE1 to MPE3, crossed the
cell's own leads and read as droop and bounce above 1.2 times HVTBUF_X4's:
a property of the source, not of the cell. The rows take the A edges'
bounds, since EN rising starts the same gating and delay chain. Each rail
figure is taken over its own event, from the EN rise to the next EN edge.
A also switches while EN = 0 in the same run, and at ss that moves
HVTBUF_X4's rails more than EN rising does. Figures from `signoff sim` of
`noise_en` on the extracted cells of 42d640b:

| figure | HVCOLDRV_X4, tt | HVTBUF_X4, tt | ratio, tt | HVCOLDRV_X4, ss | HVTBUF_X4, ss | ratio, ss |
|---|---|---|---|---|---|---|
| peak supply current (mA) | 2.057 | 2.143 | 0.960 | 1.297 | 1.379 | 0.940 |
| VDD droop, EN rising with A = 1 (mV) | 136.0 | 476.9 | 0.285 | 126.7 | 196.7 | 0.644 |
| VSS bounce, EN rising with A = 0 (mV) | 121.1 | 368.2 | 0.329 | 105.9 | 146.9 | 0.720 |

Both rail rows miss their bound at ss. There, HVTBUF_X4's droop on EN is
under half its droop on A, and its bounce about half, while HVCOLDRV_X4's
droop and bounce are both larger on EN than on A. The next section finds the
cause of the droop. The bounce event has not been split in the same way. Both
rows are listed misses in `signoff/pending`.

## Where the droop on EN edges comes from

`benches/studies/coldrv_en_split.sp`, run by `make study-en-split`
(`python -m hvcol.en_split`), takes the first event of `noise_en`, EN rising
with A = 1 onto Z at VSS, on the extracted cells. The supplies, the load and
the two HVINV_X1 that drive EN are the bench's. A 0 V source in each branch of
the die's VDD measures one share of the lead current: the first and the
second EN inverter, the output pull-up, and the rest of the cell (gating,
delay elements, pre-drivers, MPE1 to MPE3, and the cell's capacitance to
VDD). Two more sources split the second inverter's output current into what
charges the gates of MPE1 to MPE3 and what charges the rest of EN. The droop
is taken in the first 0.2 ns after EN's input edge and after it. All figures
come from `make study-en-split` at 3013283 on this machine, on the extracted
cells of that commit.

| figure | HVCOLDRV_X4, tt | HVTBUF_X4, tt | HVCOLDRV_X4, ss | HVTBUF_X4, ss |
|---|---|---|---|---|
| VDD droop in the first 0.2 ns (mV) | 142.4 | 223.5 | 129.5 | 162.4 |
| VDD droop after that (mV) | 64.0 | 478.3 | 59.3 | 196.1 |
| charge into the gates of MPE1 to MPE3 (fC) | 41.0 | | 35.6 | |
| charge into the rest of EN (fC) | 64.8 | 49.3 | 58.1 | 43.3 |

HVCOLDRV_X4's deepest droop comes 80 ps after EN's input edge, at both
corners, before UP has moved and long before a segment conducts. Its shares
at ss, each with its lbond x di/dt at that moment:

| share | peak current (mA) | charge (fC) | lbond x di/dt at the deepest droop (mV) |
|---|---|---|---|
| first EN inverter | 0.032 | -4.1 | 7.7 |
| second EN inverter | 0.246 | 109.6 | 65.6 |
| output pull-up | 0.986 | 6053 | 0.0 |
| rest of the cell | 0.103 | 100.5 | 53.2 |

The rest of the cell is mostly its capacitance to VDD, which carries the
die rail's ringing; its channel currents add 5 mV. To tell a cause from a
response, the probe runs the ss event again with one thing changed:

| variant at ss | HVCOLDRV_X4 droop (mV) |
|---|---|
| as drawn | 129.5 |
| MPE1 to MPE3 at 1.0 um instead of 3.0 um | 129.3 |
| 200 fF more between the cell's rails | 98.5 |
| 500 fF more between the cell's rails | 86.4 |
| the two EN inverters alone, into 1 fF, the cell on ideal rails | 263.5 |
| the two EN inverters alone, into 32 fF, the cell on ideal rails | 275.6 |

So the cause is the EN inverters' own switching current. The die's VDD has
no decoupling, only the cells' own capacitance on 20 nH, and it rings near
10 GHz. The current step of the two HVINV_X1 as they switch kicks it by
264 to 276 mV whatever EN's load, from 1 fF to 32 fF. The cell's EN gate load
does not set the droop: narrowing MPE1 to MPE3 takes 23.5 fC off the
charge into EN and 0.2 mV off the droop. The driver's own capacitance halves
the inverters' kick, and HVTBUF_X4, with less, sees a larger kick. At tt
HVTBUF_X4's output then droops by far more than any kick, so the ratio
holds. At ss HVTBUF_X4's droop on the whole event is only 196.1 mV in the
probe, and the bound allows HVCOLDRV_X4 73.5 mV.

A mend in the circuit would have to add capacitance between the cell's
rails. 500 fF still leaves 86.4 mV, 0.44 of HVTBUF_X4's droop in the probe
and over the bound, and a capacitor of that size is about 170 um2 of
thick-oxide gate, at the 2.9 fF per um2 that MPE1 to MPE3 show here
(35.6 fC into 4.05 um2 of gate over 3.0 V). In rows of 2.0 and 3.0 um device
height that is some 35 um of cell width, three quarters of HVCOLDRV_X4. The
circuit is therefore unchanged, and the row stays a listed miss. The same kick
reaches any cell on undecoupled rails, so its remedy is the chip's
decoupling, which the bench leaves out on purpose.

EN's pin capacitance in the committed Liberty files, last written at 0dfea2d,
is the same before and after this study, since the circuit is:

| cell | EN at tt (fF) | EN at ss (fF) |
|---|---|---|
| HVCOLDRV_X4 | 33.5 | 32.5 |
| HVTBUF_X4 | 14.9 | 14.4 |

## What the staggering buys

`hvcol/benches/noise_bypass.py` is signoff's `noise_bypass` command bench. It copies
the extracted netlist and adds HVCOLDRV_X4_BYPASS, in which the NAND2 and
NOR2 devices that take UP_D1, UP_D2, DN_D1 and DN_D2 take UP or DN_N
instead, so every segment turns on at once behind its own pre-driver. It
fails unless it rewires exactly one NMOS and one PMOS for each of GP2, GP3,
GN2 and GN3. Both cells run on the `noise_bus` conditions. The rows allow a
ratio of 1.0, where the staggering would buy nothing. Figures from signoff's
spec check on this commit's cells, as printed by `signoff run --only spec`
on this machine:

| figure | HVCOLDRV_X4, tt | bypassed, tt | ratio, tt | HVCOLDRV_X4, ss | bypassed, ss | ratio, ss |
|---|---|---|---|---|---|---|
| VDD droop (mV) | 144.2 | 199.3 | 0.723 | 69.6 | 85.7 | 0.813 |
| VSS bounce (mV) | 153.2 | 181.2 | 0.845 | 70.7 | 95.6 | 0.740 |

So the staggering alone buys 1.2 to 1.4 times in droop and bounce, and the
weak pre-drivers and break-before-make buy the rest of the gain over
HVTBUF_X4.

## Delay beside noise

Quiet rails bought with a long delay are no gain on a column bus. So the
noise benches print the 50 % delay of each cell beside its noise figures,
and their post scripts form the delay ratios `delay_rise_ratio` and
`delay_fall_ratio` beside `droop_ratio` and `bounce_ratio`. The delays run
from A on the A-edge benches and from EN on `noise_en`. The bypass bench
prints the delays of both copies and their ratios as well.

The aim that the architecture sets for the rated bus is a bounce ratio of at
most 0.35 at a delay ratio of at most 1.25. It stands in `signoff/hvcol.toml`
as stretch rows, which signoff prints and which gate nothing:
bounce_stretch, delay_rise_stretch and delay_fall_stretch on `noise_bus`,
and the same rows with `_x8` on `noise_bus_x8`. Figures from `signoff sim
signoff/hvcol.toml BENCH` of each bench on the cells of 773cc9e:

| figure | HVCOLDRV_X4, tt | ss | HVCOLDRV_X8, tt | ss | aim |
|---|---|---|---|---|---|
| bounce ratio | 0.361 | 0.250 | 0.369 | 0.235 | 0.35 |
| delay ratio, Z rising | 1.576 | 1.569 | 1.410 | 1.411 | 1.25 |
| delay ratio, Z falling | 1.705 | 1.793 | 1.516 | 1.591 | 1.25 |
| driver delay, Z rising (ns) | 3.353 | 5.205 | 3.709 | 5.759 | |
| reference delay, Z rising (ns) | 2.128 | 3.317 | 2.632 | 4.081 | |
| driver delay, Z falling (ns) | 2.995 | 4.487 | 3.262 | 4.853 | |
| reference delay, Z falling (ns) | 1.757 | 2.503 | 2.152 | 3.051 | |

Neither driver meets the aim. The bounce ratio misses it at tt by 3 % and
5 %, and every delay ratio misses it by 13 to 43 %. The staggering itself
costs little of that delay. In the `noise_bypass` run of the same cells,
HVCOLDRV_X4's delays are 1.15 to 1.18 times those of its bypassed copy at
both corners, whose delays are still 1.36 to 1.52 times HVTBUF_X4's. That
remainder comes with the weak pre-drivers and break-before-make, which
these runs do not separate.

The stretch row delay_rise_kit_x8 sets HVCOLDRV_X8's rise delay against
sg13g2_ebufn_8's. The kit's typical 1.2 V Liberty gives 1.86 ns at
2.41755 pF with an input slew of 0.0966 ns. `benches/delay_x8.sp` runs
HVCOLDRV_X8 on an ideal supply at that load, with an input ramp of 161 ps,
whose 20 % to 80 % time is that slew, and gives 2.454 ns at tt. Our tt
Liberty, read at the same load and the equivalent 10 % to 90 % slew,
gives 2.457 ns. This row is context for the kit comparison
(doc/studies/kit_comparison.md), not a limit of the specification.

## EN held by the column logic

The A-edge noise benches hold EN at VDD with an ideal source on the pin. On
the column, EN comes from logic on the cell's own rails, and the kit
comparison, whose bench ties EN to the cell's own VDD, read more bounce for
HVCOLDRV_X8 than `noise_bus_x8` does. On A falling, the ideal source carries
up to 0.35 mA into and out of HVCOLDRV_X8's EN pin, charge that the column
logic would return through the cell's leads.

`benches/noise_logic.sp` and `benches/noise_logic_x8.sp` are the `noise_bus`
decks with one change: each cell's EN is held high by two HVINV_X1 on its
own die rails, as in the EN-edge benches. Their rows droop_ratio_logic,
bounce_ratio_logic and peak_ratio_logic, with `_x8` for HVCOLDRV_X8, stand
on the bases of the `noise_bus` rows. Figures from `signoff sim
signoff/hvcol.toml BENCH` on the cells of 773cc9e, the driver's figure
beside its reference's:

| figure | HVCOLDRV_X4, tt | ss | HVCOLDRV_X8, tt | ss | bound |
|---|---|---|---|---|---|
| VDD droop (mV) | 130.1 / 560.1 | 73.9 / 436.7 | 257.3 / 1004 | 139.9 / 849.5 | |
| VSS bounce (mV) | 147.5 / 422.6 | 64.4 / 298.7 | 331.5 / 757.3 | 143.1 / 627.1 | |
| droop ratio | 0.232 | 0.169 | 0.256 | 0.165 | 0.375 |
| bounce ratio | 0.349 | 0.216 | 0.438 | 0.228 | 0.375 |
| peak ratio | 0.959 | 0.940 | 0.965 | 0.948 | 1.0 |

HVCOLDRV_X8's bounce ratio misses its bound at tt: its bounce rises from
277 mV with the ideal source to 332 mV, while HVTBUF_X8's barely moves.
HVCOLDRV_X4's ratio falls a little, from 0.361 to 0.349. In both runs
HVCOLDRV_X8's deepest bounce comes 0.66 ns after A falls, as its first
pull-down segment turns on. Which of its EN-gated devices carries the
extra current has not been probed. The row bounce_ratio_logic_x8 is a
listed miss in `signoff/pending` (design review K1), and its mend goes into
the circuit.

## Time steps of the benches

Each bench's `tran` states its largest step, set from the edges it drives.
The order bench steps at most 20 ps, a fifth of its 100 ps input edges,
where it stepped at 5 ps before. The noise benches step at most 50 ps on
2 pF, half an input edge, and 100 ps on 50 pF, whose output edges last tens
of ns; ngspice's step control shortens the step where the rails ring. Those
are the steps that the noise benches took by default, now written down.
The shoot-through and hand-over benches step at 10 ps, a tenth of their
input edges (`hvcol/benches/shoot.py`), as before.

Figures and run times from `signoff sim signoff/hvcol.toml BENCH` on this
machine, both corners on two cores, before (ed1a93e) and after (c626ca1) the
change:

| bench | largest step, before | after | wall time, before (s) | after (s) |
|---|---|---|---|---|
| order | 5 ps | 20 ps | 27.4 | 13.7 |
| noise_bus | 50 ps | 50 ps | 4.4 | 4.9 |
| noise_pad | 100 ps | 100 ps | 12.9 | 13.4 |
| noise_en | 50 ps | 50 ps | 11.0 | 12.6 |
| noise_bypass | 50 ps | 50 ps | 6.6 | 6.1 |

Only the order bench's figures move, each by far less than its bound's
margin:

| row | before (ps) | after (ps) | bound (ps) |
|---|---|---|---|
| min_gap_tt | 412.70 | 412.99 | 164.5 |
| min_gap_ss | 633.57 | 633.80 | 250.5 |
| bbm_gap_tt | 204.58 | 203.26 | 82.25 |
| bbm_gap_ss | 332.02 | 331.07 | 125.25 |

The noise rows print the same figures before and after, and the
shoot-through and hand-over benches did not change. With a largest step of 10 ps the order rows lie within 1.1 ps of
the 20 ps figures, and the noise ratios within 1.5 % of the 50 ps ones.

## Benches of HVCOLDRV_X8

Every bench of HVCOLDRV_X4 above runs again on HVCOLDRV_X8 beside HVTBUF_X8,
under the same name with `_x8` added, and its rows carry the same suffix. The
decks `benches/order_x8.sp`, `noise_bus_x8.sp`, `noise_pad_x8.sp` and
`noise_en_x8.sp` keep the X4 decks' events, windows and largest steps, with
the X8 cells on their rated 5 pF (50 pF in `noise_pad_x8`). The command
benches take the cell as an argument. One code path serves both drivers: the
designed spacing per cell and corner is in `hvcol/benches/order.py`, the rated load
and the reference of each cell in `hvcol/benches/shoot.py`, and the noise post script
takes `--driver HVCOLDRV_X8`.

The bounds rest on the bases of the X4 rows:

| rows | bound | basis |
|---|---|---|
| min_gap_x8_tt, min_gap_x8_ss | at least 178 ps, 271 ps | half the designed spacing, 356 ps at tt and 542 ps at ss |
| bbm_gap_x8_tt, bbm_gap_x8_ss | at least 89 ps, 135.5 ps | a quarter of it |
| shoot-through at 5 pF and handover_x8_fC | at most 150 fC | 1 % of C x VDD at 5 pF and 3.0 V |
| shoot_rise_least_x8, shoot_fall_least_x8 | at most 0.1 | a tenth of HVTBUF_X8's charge at 10 fF |
| droop and bounce ratios | at most 0.375 | the largest segment's share of the width, 6.0 of 16 um PMOS and 3.0 of 8 um NMOS |
| peak ratios | at most 1.0 | equal output widths |
| bypass ratios | at most 1.0 | where the staggering buys nothing |

In HVCOLDRV_X8 each later pre-driver takes the delayed input at two NMOS and
two PMOS fingers: its series pairs are two stacks, and its parallel devices
have two fingers. The bypass bench counts fingers rather than devices, since
the extracted netlist has one device per finger and the schematic one device
with ng = 2, and fails unless it rewires two of each kind per segment gate.

Figures from `signoff sim signoff/hvcol.toml BENCH` of each X8 bench on this
machine, on the extracted cells of 52abebd, but for the three rows of
`noise_en_x8`, which come from the same command at 42d640b, where each rail
figure is taken on its own EN event:

| row | tt | ss | bound |
|---|---|---|---|
| min_gap_x8 (ps) | 417.00 | 642.46 | 178 at tt, 271 at ss |
| bbm_gap_x8 (ps) | 163.30 | 262.18 | 89 at tt, 135.5 at ss |
| shoot_rise_x8_fC | 0.0451 | 0.0450 | 150 |
| shoot_fall_x8_fC | 0.0347 | 0.8427 | 150 |
| shoot_rise_tbuf_x8_fC | 0.5733 | 0.1824 | 150 |
| shoot_fall_tbuf_x8_fC | 0.9956 | 0.7862 | 150 |
| shoot_rise_least_x8 | 0.0219 | 0.0445 | 0.1 |
| shoot_fall_least_x8 | 0.0213 | 0.0249 | 0.1 |
| handover_x8_fC | 0.0000 | 0.0040 | 150 |
| droop_ratio_bus_x8 | 0.2254 | 0.1616 | 0.375 |
| bounce_ratio_bus_x8 | 0.3685 | 0.2346 | 0.375 |
| peak_ratio_bus_x8 | 0.9640 | 0.9466 | 1.0 |
| droop_ratio_pad_x8 | 0.2247 | 0.1611 | 0.375 |
| bounce_ratio_pad_x8 | 0.3651 | 0.2358 | 0.375 |
| peak_ratio_pad_x8 | 0.9837 | 0.9722 | 1.0 |
| droop_ratio_en_x8 | 0.1887 | 0.2826 | 0.375 |
| bounce_ratio_en_x8 | 0.1465 | 0.3224 | 0.375 |
| peak_ratio_en_x8 | 0.9572 | 0.9491 | 1.0 |
| droop_ratio_bypass_x8 | 0.6798 | 0.8431 | 1.0 |
| bounce_ratio_bypass_x8 | 0.5982 | 0.8120 | 1.0 |

Every row holds. The narrowest margin is bounce_ratio_bus_x8 at tt, 1.7 %
under its bound; HVCOLDRV_X4's bounce_ratio_bus is 0.3614 there. The least
gap is the pull-down gap 2 to 3, on EN rising with A = 0 at tt and on A
falling at ss, within 0.11 ps of each other, and the least break-before-make is on
A falling at both corners. HVTBUF_X8's
least-load charge, printed beside the shares, is 36.6 fC (Z rising) and
37.9 fC (Z falling) at tt, and 18.3 fC and 27.3 fC at ss. The hand-over gap
is 188 ps at tt and 296 ps at ss from a driver at 1, and 315 ps and 479 ps
from a driver at 0.

On EN edges droop_ratio_en_x8 and bounce_ratio_en_x8 hold at ss, where
HVCOLDRV_X4's rows are listed misses. HVCOLDRV_X8 droops by 103.0 mV there,
less than HVCOLDRV_X4, but HVTBUF_X8 droops by 364.6 mV, nearly twice as
much as HVTBUF_X4. The rows hold because their reference is larger, not
because the kick of the EN inverters is smaller.

With the second pull-up delay element removed (the fault
`no_delay_element_x8`), a `signoff sim` of `order_x8` at tt on a patched copy
gives min_gap_ps = -0.63 ps, against the bound of 178 ps: pull-up segments 2
and 3 turn on together on A rising and on EN rising with A = 1.

The X8 decks step at most 20 ps (order) and 50 ps and 100 ps (noise), as the
X4 decks do. Only `noise_en_x8` has been run at a smaller step: at 10 ps, on
the cells of 42d640b, its droop ratio at tt falls from 0.1887 to 0.1794, by
4.9 %, its bounce ratio at tt rises from 0.1465 to 0.1491, by 1.8 %, and its
ratios at ss move by less than 1 %. HVCOLDRV_X4's `noise_en` ratios move by
less than 1 % in the same runs. Wall times of
`signoff sim`, both corners on two cores, in two runs:

| bench | first run (s) | second run (s) |
|---|---|---|
| order_x8 | 84.5 | 24.5 |
| shoot_coldrv_x8 | 34.2 | 13.7 |
| shoot_tbuf_x8 | 8.8 | 5.8 |
| shoot_least_x8 | 37.3 | 18.0 |
| handover_x8 | 69.8 | 35.7 |
| noise_bus_x8 | 10.6 | 10.2 |
| noise_pad_x8 | 32.3 | 54.0 |
| noise_en_x8 | 27.1 | 36.7 |
| noise_bypass_x8 | 13.3 | 16.4 |

The X4 benches print the same 428 figures before and after the change to
the bench code, in `signoff sim` runs of each X4 bench at 8f8887c and at
52abebd.
