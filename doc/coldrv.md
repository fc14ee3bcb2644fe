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

The circuit is `cdl/HVCOLDRV_X4.cdl` and `cdl/HVTBUF_X4.cdl`. The layouts,
views and benches are not built yet (`signoff/pending`).

## Ports

| port | direction | function |
|---|---|---|
| A | input | data |
| EN | input | enable; EN = 0 puts Z in high impedance |
| Z | output, three-state | Z = EN ? A : z |
| VDD, VSS | supply | 3.3 V and ground |

The rated load is the column bus, 2 pF.

## The circuit

The driver has four parts, from input to output.

1. **Enable gating.** Two inverters give A_N and EN_N. A NOR2 of A_N and EN_N
   gives UP = A & EN, which is high while the pull-up is to conduct. A NAND2
   of A_N and EN gives DN_N = !(!A & EN), which is low while the pull-down is
   to conduct. This is the paper's OR1 and AND1 in their gate form. With
   EN = 0, UP = 0 and DN_N = 1, and both sides are off.
2. **Delay elements.** UP runs through two delay elements in series, giving
   UP_D1 and UP_D2, and DN_N through two more, giving DN_D1 and DN_D2. Each
   element is two small inverters with a MOS capacitor on the node between
   them, so the element neither inverts nor loads its input much.
3. **Skewed pre-drivers.** Each segment gate has its own pre-driver. The
   pull-up gates GP1, GP2 and GP3 are driven from UP, UP_D1 and UP_D2 by
   inverters of the high-threshold kind (HVINVHT_X1 sizes): the PMOS segment
   turns on late on a rising UP and off early on a falling one. The pull-down
   gates GN1, GN2 and GN3 are driven from DN_N, DN_D1 and DN_D2 by inverters of
   the low-threshold kind (HVINVLT_X1 sizes), with the mirror effect on the
   NMOS segments. This is the paper's I1, I3 and I4 on the pull-up side and
   I2, I5 and I6 on the pull-down side.
4. **Fast turn-off.** A PMOS from VDD to GP2 and to GP3, gated by UP, pulls
   both later pull-up gates high as soon as UP falls, without waiting for the
   delay elements. An NMOS from GN2 and from GN3 to VSS, gated by DN_N, does the
   same for the pull-down. Segment 1 needs none: its pre-driver sees UP or DN_N
   directly. This is the paper's P10, P11, N10 and N11. While a turn-off device
   pulls against its segment's pre-driver, which still sees the delayed input,
   it pulls against that pre-driver's weak device (0.3 um), so it wins.

In the Z state every node sits at a rail: UP, UP_D1 and UP_D2 at VSS, GP1 to
GP3 at VDD, DN_N, DN_D1 and DN_D2 at VDD, and GN1 to GN3 at VSS. Each turn-off
device is then on and agrees with its pre-driver, so no node floats and no
current flows but leakage.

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
| MNG1 to MNG3, MPG1 to MPG3 | pull-up pre-drivers, high threshold | 0.3 | 3.0 |
| MNH1 to MNH3, MPH1 to MPH3 | pull-down pre-drivers, low threshold | 2.0 | 0.3 |
| MPF2, MPF3 | pull-up fast turn-off | | 3.0 |
| MNF2, MNF3 | pull-down fast turn-off | 2.0 | |
| MP1, MP2, MP3 | pull-up segments, in turn-on order | | 2.0, 3.0, 3.0 |
| MN1, MN2, MN3 | pull-down segments, in turn-on order | 1.0, 1.5, 1.5 | |

That is 54 devices. The output widths, 8.0 um of PMOS and 4.0 um of NMOS,
are four times HVINV_X1's, hence X4. The first segment of each side is the
smallest, as in the paper.

HVTBUF_X4 drives one 8.0 um PMOS (three fingers) from a NAND2 of A and EN
(NMOS 2.0 um each in series, PMOS 2.0 um each in parallel), and one 4.0 um
NMOS (two fingers) from a NOR2 of A and EN_N (NMOS 1.0 um each in parallel,
PMOS 3.0 um each in series). An EN inverter of 0.5 and 1.0 um gives EN_N.
That is 12 devices.

The skewed pre-drivers are the library cells' sizes. A DC sweep of the
extracted HVINVHT_X1 and HVINVLT_X1 (signoff's `threshold` bench) gives
thresholds of 0.585 and 0.282 VDD at tt and 0.590 and 0.302 VDD at ss, in the
`make signoff` run of the commit that added them.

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
turn-off on the other side. All figures in ps, from the run of the commit that
added this page.

| event | figure | tt | ss |
|---|---|---|---|
| A rising | pull-up gap 1 to 2 | 421 | 633 |
| A rising | pull-up gap 2 to 3 | 356 | 530 |
| A rising | break-before-make | 236 | 362 |
| A falling | pull-down gap 1 to 2 | 377 | 578 |
| A falling | pull-down gap 2 to 3 | 323 | 491 |
| A falling | break-before-make | 82 | 128 |
| EN rising, A = 0, Z at VDD | pull-down gap 1 to 2 | 378 | 580 |
| EN rising, A = 0, Z at VDD | pull-down gap 2 to 3 | 323 | 491 |
| EN rising, A = 1, Z at VSS | pull-up gap 1 to 2 | 421 | 633 |
| EN rising, A = 1, Z at VSS | pull-up gap 2 to 3 | 356 | 530 |
| A falling | spread of the three pull-up turn-offs | 59 | 96 |
| A rising | spread of the three pull-down turn-offs | 22 | 30 |
| EN falling, A = 0 | last pull-down segment off, after EN at 50 % | 122 | 176 |

The designed segment spacing is the least of the gaps: 323 ps at tt and 491 ps
at ss, one delay element. The 1-to-2 gaps are longer because segment 1's
pre-driver sees UP directly while the later ones see it through elements of
two stages. The order bench's bound on every gap is half the designed spacing
at its corner, 161 ps at tt and 246 ps at ss. Half leaves room for the
extracted wiring, which slows the delay elements and the pre-drivers alike,
while a segment whose delay element is missing turns on with the one before
it, a gap near zero. The break-before-make gap must stay above zero: the
smallest, on A falling, is set by the low-threshold pre-driver's 0.3 um PMOS
against the pull-up turn-off path.

After EN falls with A = 0 and A then rises, Z holds at -7 mV (tt) on its 2 pF,
so the disabled driver stays off.

At tt, Z rises from 10 % to 90 % in 4.35 ns and falls in 3.04 ns, with 50 %
delays of 3.17 ns and 2.63 ns from A. The segments thus turn on within the
first fifth of each edge, which is where the current would otherwise step.

## What comes next

The layouts keep the row height of 9.66 um and grow in fingers and width.
Each segment gate node (GP1 to GP3, GN1 to GN3) carries a label in the top cell,
so that the benches reach it even in a faulty layout. The order bench, the
driver noise and shoot-through benches, the hand-over bench and the faults
`no_delay_element` and `swapped_en_a` are rows of `signoff/pending`.
