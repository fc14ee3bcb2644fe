# Hit latch

HVHITLAT_X1 holds a pixel column's hit until the read-out clears it. It is a
D latch, transparent while G = 1, with an asynchronous clear: RN = 0 gives
Q = 0. Its state lives on the four nodes of a DICE cell (dual interlocked
storage cell), so a particle that strikes one node cannot flip it. Only a
strike that moves both nodes of a same-state pair flips the latch, and the
layout keeps the two nodes of each pair apart so that one track rarely
reaches both.

The circuit is `cdl/HVHITLAT_X1.cdl`. This page is the design, written
before the layout, and holds the critical charge and node spacing once they
are measured.

## Ports

| port | direction | function |
|---|---|---|
| D | input | data |
| G | input | enable: the latch is transparent while G = 1 and holds while G = 0 |
| RN | input | clear, active low: RN = 0 gives Q = 0 whatever G and D |
| Q | output | Q = D while G = 1 and RN = 1 |
| VDD, VSS | supply | 3.3 V and ground |

## The circuit

The cell has six parts.

1. **Storage.** Four nodes X1 to X4, each with one PMOS to VDD and one NMOS to
   VSS. The PMOS of node Xi is gated by the node before it, X(i-1), and the
   NMOS by the node after it, X(i+1), counting round from X4 to X1. In a
   stored state X1 and X3 hold one value and X2 and X4 the other. Each node
   is driven by two other nodes, and each node drives two, so no node can
   change the state alone.
2. **Write gates.** One transmission gate per node, on while GE = 1. The gates
   of X1 and X3 take DB = D, those of X2 and X4 take DN = !D. All four nodes
   are written at once.
3. **Data drivers.** DN = !D comes from one inverter. DB = D comes through an
   inverter of its own, DI = !D, and another after it. DB must not come from
   DN: while D falls, DN can rise only as far as X2 and X4 let it through
   their write gates, and at ss an earlier draft with DB driven from DN
   stuck half way, with DN at 1.24 V and the latch unwritten.
4. **Write enable.** GE_N = !(G & RN) from a NAND2, and GE from an inverter
   after it. RN = 0 closes the write gates, so the clear never fights D.
5. **Clear.** R = !RN from an inverter. An NMOS gated by R pulls X1 and
   X3 to VSS, and a PMOS gated by RN pulls X2 and X4 to VDD.
6. **Output.** Q = !X2 through one inverter. With X2 = !D, Q follows D.

While G = 0 nothing but the storage drives X1 to X4. While G = 1 the write
gates overpower the storage: each write device is twice as wide as the
storage device it fights.

## Device sizes

All devices have L = 0.45 um.

| device | function | NMOS W (um) | PMOS W (um) |
|---|---|---|---|
| MND, MPD | DN = !D | 2.0 | 4.0 |
| MNI, MPI | DI = !D | 1.0 | 2.0 |
| MNB, MPB | DB = !DI | 2.0 | 4.0 |
| MNG0, MNG1, MPG0, MPG1 | NAND2, GE_N = !(G & RN) | 2.0 each, in series | 2.0 each |
| MNE, MPE | GE = !GE_N | 2.0 | 4.0 |
| MNR, MPR | R = !RN | 1.0 | 2.0 |
| MNW1 to MNW4, MPW1 to MPW4 | write gates | 2.0 | 2.0 |
| MN1 to MN4, MP1 to MP4 | storage | 1.0 | 1.0 |
| MNC1, MNC3 | clear of X1 and X3 | 2.0 | |
| MPC2, MPC4 | clear of X2 and X4 | | 3.0 |
| MNQ, MPQ | Q = !X2 | 1.0 | 2.0 |

Every device whose diffusion or gate lies on a storage node is at least
1.0 um wide, so each of its diffusion strips holds two contacts and HR.CNT
can hold. The gates on storage nodes (the storage devices' gates and MNQ,
MPQ) take pads with two contacts each.

## Storage nodes and pairs

| pair | nodes | value held |
|---|---|---|
| A | X1, X3 | D |
| B | X2, X4 | !D |

A strike that pulls one node towards the other value turns on one device
of one neighbour, which the untouched node of the pair still holds, so that
neighbour fights and moves only part way. It turns off the device that held
the other neighbour, which then floats at its value. The struck node then
recovers. A strike on both nodes of a same-state pair at once turns both
neighbours over, and the latch flips.

The design review found two more ways (design review H1 and H2). A strike on
one of the nets that reach two nodes of one value, GE, GE_N, GE_S and R,
writes or clears a whole pair at once. And every pair of neighbouring nodes
of opposite values flips the latch in one of the two states, at less charge
than the same-state pairs. The bench strikes both; the circuit keeps these
weaknesses until per-node enables and clears replace the shared ones.

## Layout plan

The cell is drawn by the island generator that draws the drivers: islands of
one NMOS row over one PMOS row between the cell's guard rings. The islands,
from left to right:

| island | devices |
|---|---|
| X1 | MNW1, MN1, MNC1 over MPW1, MP1 |
| X2 | MNW2, MN2 over MPW2, MP2, MPC2 |
| logic | the data drivers, the write enable, the clear inverter and the output inverter |
| X3 | MNW3, MN3, MNC3 over MPW3, MP3 |
| X4 | MNW4, MN4 over MPW4, MP4, MPC4 |

So the two nodes of pair A have the X2 island and the logic between them,
and those of pair B the logic and the X3 island. The aim is at least 10 um
between the Activ of the two nodes of each pair, measured from the gdstk
geometry. 10 um is an aim, not a figure with a source: neither reference
document gives a collection length for this process, and the closed guard
ring round every row collects part of the charge that diffuses from a track.
A track that reaches both nodes of a pair must bring the pair strike's
charge. The plan let the nodes of different pairs sit side by side, which
design review H2 found wrong: neighbouring nodes of opposite values flip the
latch too.

Every storage node carries a label in the top cell, X1 to X4, and so does
every control net that reaches two of them, so that the critical-charge
bench probes them under a layout fault too.

## Layout

HVHITLAT_X1 is 35.52 x 9.66 um, 74 sites. The island generator of the column
drivers draws it from the table in `hvcol/cells/latch.py`, with the islands
of the plan in their order. X2 and X3 each stand in two islands, and the
logic in five:

| island | NMOS row | PMOS row |
|---|---|---|
| x1 | MNW1, MNC1, MN1 | MPW1, MP1 |
| x2 | MN2 | MP2, MPW2 |
| x2_clear | MNW2 | MPC2 |
| output | MNQ | MPQ |
| data_b | MNB | MPB |
| clear | MNR | MPR |
| enable | MNG1, MNG0, MNE | MPG1, MPG0, MPE |
| data_n | MNI, MND | MPI, MPD |
| x3 | MNC3, MNW3 | MPW3, MP3 |
| x3_hold | MN3 | |
| x4 | MNW4, MN4 | MP4, MPW4, MPC4 |

Every row that holds a storage node has fingers of 1.0 um, so a device of
2.0 or 3.0 um there is two or three fingers, and each storage strip takes
three contacts. Each gate on a storage node has a pad of two contacts side by
side, and the rows with such a pad keep their contacts 20 nm further from it,
so that the strips' Metal1 stays M1.b from the wide pad. HR.CNT therefore
finds at least two contacts on every Activ region and GatPoly shape of X1 to
X4. The netlist is the CDL's: LVS merges the fingers of a device.

The nets that span the cell run as follows. A Metal2 column that reaches a far
track crosses the nearer ones, so the trunks on each side are nested, and the
islands are ordered to allow it. The four channel lines between the rings are
counted 1 to 4 from the bottom.

| net | trunk |
|---|---|
| X1, X3 | Metal2 tracks at y = 0.56 and 0.97 um, below the NMOS rows |
| X4, X2 | Metal2 tracks at y = 7.93 and 7.52 um, above the PMOS rows |
| GE, GE_N | channel lines 1 and 4 |
| DB, R | channel lines 3 and 2 up to their driver, then Metal2 at y = 7.11 and 6.70 um |
| DN, RN | Metal2 at y = 1.38 and 1.79 um up to their driver, then channel lines 3 and 2 |
| DI | channel line 3, between DB's and DN's stretches |

The pins are Metal2 columns, labelled at y = 4.20 um:

| port | x (um) | column |
|---|---|---|
| Q | 12.48 | drains of MNQ and MPQ |
| RN | 15.84 | gate of MNR and MPR |
| G | 18.24 | gate of MNG0 and MPG0 |
| D | 22.08 | gates of MNI, MND, MPI and MPD |

X1 to X4 carry text labels on their Metal2 tracks in the top cell, and so
do DB, DN and R. GE and GE_N have no Metal2 trunk and are labelled on
Metal1 at the left end of their channel lines. GE_S, the node between MNG0
and MNG1, is labelled on its Metal1 strip.

## Node spacing

`python -m hvcol.harden.spacing build/gds/HVHITLAT_X1.gds` measures the least
distance between the source/drain Activ of the two nodes of each pair. It
takes the regions from the generator's rows, measures them again on the
written GDS in KLayout, and fails if the two differ by more than 5 nm or a
node is missing. `make gds` runs it on every cell.

| pair | figure | nearest Activ | spacing (um) |
|---|---|---|---|
| A: X1, X3 | spacing_x1x3_um | X1 beside MN1 in x1, up to x = 4.110 um; X3 at the left end of x3, from 23.685 um | 19.575 |
| B: X2, X4 | spacing_x2x4_um | X2 at the right end of x2_clear, up to 10.900 um; X4 beside MP4 in x4, from 30.475 um | 19.575 |

Both pairs stand nearly twice as far apart as the plan aims. The GDS gives
the same figures to the nm.

## Timing

The Liberty files in `lib/` hold HVHITLAT_X1 as a `latch` group with enable G,
data_in D and clear !RN, from `make characterise` on the extracted cell
(`doc/characterise.md`, latches). Its arcs are D to Q through the open latch,
G rising to Q, RN falling to Q (clear), and RN rising to Q, which an open latch
holding D = 1 gives. Its constraints are setup and hold of D against G
falling, recovery and removal of RN against G falling, and the least pulse
widths of G high and RN low. Figures at the centre of each 3 x 3 table
(input slew 0.5 ns, load 0.03 pF; both pins at 0.5 ns for constraints), in
ns, from the committed Liberty of e808f5d:

| figure | tt | ss |
|---|---|---|
| D to Q, Q rising / falling | 0.516 / 0.646 | 0.727 / 0.914 |
| G to Q, Q rising / falling | 0.564 / 0.583 | 0.872 / 0.900 |
| RN to Q, clear / release | 0.543 / 0.595 | 0.747 / 0.902 |
| setup, D rising / falling | -0.091 / 0.014 | -0.133 / 0.040 |
| hold, D rising / falling | 0.102 / -0.010 | 0.137 / -0.028 |
| recovery / removal of RN | 0.262 / -0.258 | 0.398 / -0.387 |
| least pulse width, G high / RN low | 0.219 / 0.314 | 0.355 / 0.394 |

The latch samples D about 0.1 ns after G's 50 % point, since G reaches the
write gates through the NAND2 and an inverter, so setup for D rising is
negative and hold positive. The pin capacitances at tt are 19.0 fF (D),
9.2 fF (G) and 36.5 fF (RN).

## Strike model

A strike is a current pulse into the struck node, a double exponential
with a rise time constant of 5 ps and a fall time constant of 50 ps:

    I(t) = Q / (50 ps - 5 ps) x (exp(-t / 50 ps) - exp(-t / 5 ps))

which carries the charge Q. Its sign follows the value stored. A node at 1
is discharged, as an NMOS drain at 1 collects electrons: the pulse flows out
of the node to VSS. A node at 0 is charged, as a PMOS drain at 0 collects
holes: the pulse flows into the node from VDD. A pair strike puts half of
Q on each node of the pair, at the same time.

The critical charge is found by bisection on Q between a floor of 1 fC and
a ceiling of 500 fC, in a fixed count of steps. An upset is a flipped stored
state, read on the nodes after the pulse has died away. Each run prints the
struck node's peak excursion, and a run whose node does not pass VDD/2 at the
ceiling fails: a pulse on the wrong net or of the wrong sign must never read
as a hard cell.

| strike | with | figure |
|---|---|---|
| one storage node | G = 0, each node in both states | the row that binds the storage: the least over the four nodes; a DICE node reaches the ceiling |
| both nodes of a pair | G = 0, each pair in both states | the least pair critical charge, printed beside the pair's spacing |
| one storage node | G = 1, D held | a separate figure: the write gates hold the node to D |
| Q | G = 0 | a separate figure: a strike on Q only glitches the output |

## Critical-charge bench

`hvcol/benches/qcrit.py` is the critical-charge bench, as a signoff command
bench (`python3 -m hvcol.benches.qcrit --cell HVHITLAT_X1`) and standalone
on any netlist (`--corner tt --netlist FILE`). It writes the latch through D
and G with RN = 1 and closes it. G starts to fall at 0.45 ns and the strike
comes at 1.5 ns, 1 ns after G is down. For a few hundred ps after G falls,
GE and GE_N are still closing the write gates, and a strike then flips the
latch at far less charge: that is a strike on the write, not on the stored
state. The state is read 2 ns after the strike.

| strike | on | with | upset |
|---|---|---|---|
| single | each of X1 to X4, both states | G = 0 | the stored state flips |
| pair | X1 and X3, X2 and X4, both states | G = 0 | the stored state flips |
| opposite pair | X1 and X2, X2 and X3, X3 and X4, X4 and X1, both states | G = 0 | the stored state flips |
| control | GE, GE_N, GE_S, R, DB and DN, both states | G = 0 | the stored state flips |
| glitch | each of X1 to X4, both states | G = 0 | Q crosses VDD/2 |
| open | each of X1 to X4, both states | G = 1, D held | Q crosses VDD/2, or the state flips |
| output | Q, both states | G = 0 | Q crosses VDD/2 |

A pair strike of either kind puts half of Q on each node, and each node
takes the sign of the value it holds. A control net takes the same rule: a
net at 1 is discharged and a net at 0 charged.

The stored state flips when any of X1 to X4 or Q lies on the other rail from
its written value as the state is read. A node near neither rail fails the
run as undecided. For a strike on Q a flipped stored state fails the run.

A control net reaches two storage nodes of one value, so one strike on it
can flip the latch. GE, GE_N and GE_S open the write gates, and R clears X1
and X3. These four are struck with D at the complement of the stored state,
which D takes at 1.0 ns, between G's fall and the strike. DB and DN reach
the storage only when the strike drives them past a rail and opens their
write gates. With D at the complement that would push X1 to X4 further
towards what they hold, so they are struck with D at the stored state.

The glitch strike is the single strike read for Q alone. It finds the least
charge on one storage node that pulses Q past VDD/2 while the state holds,
and reuses the runs of the single strikes at the same charge.

The search is a geometric bisection in 8 steps between 1 fC and 500 fC,
which resolves the charge to about 2.5 %. It starts at the ceiling: a strike
that does not upset there prints the ceiling and says so, and a struck node
that does not pass VDD/2 there fails the run.

| figure | least over |
|---|---|
| qcrit_single_fC | single strikes |
| qcrit_pair_fC | pairs, with spacing_x1x3_um and spacing_x2x4_um |
| qcrit_pair_opposite_fC | opposite pairs, each with the least distance between its Activ |
| qcrit_control_fC | control nets; each net has qcrit_NET_STATE_fC, STATE being the stored state |
| qcrit_q_glitch_fC | glitch strikes |
| qcrit_g1_fC | open strikes |
| qcrit_q_fC | output strikes |

The bench prints its runs and seconds at each corner. A netlist without one
of the storage nodes or control nets fails.

Figures on the extracted cell, from `signoff sim signoff/hvcol.toml qcrit`
on the cells of 6c7aa9f, in fC, with the spacing of each pair's nearest
Activ from the gdstk geometry in um:

| figure | tt | ss | spacing |
|---|---|---|---|
| single node, least of 8 (qcrit_single) | 500, the ceiling | 500, the ceiling | |
| pair X1 and X3 | 138.1 | 116.5 | 19.57 |
| pair X2 and X4 | 148.5 | 125.3 | 19.57 |
| opposite pair X1 and X2 | 134.8 | 111.0 | 1.83 |
| opposite pair X2 and X3 | 134.8 | 113.7 | 13.21 |
| opposite pair X3 and X4 | 113.7 | 95.95 | 1.83 |
| opposite pair X4 and X1 | 108.3 | 89.21 | 26.41 |
| control net R, X1 holding 1 | 113.7 | 95.95 | |
| control net GE_N | 167.7 | 138.1 | |
| control net GE_S | 194.0 | 184.8 | |
| control net GE | 219.0 | 180.4 | |
| control nets DB and DN | 500, the ceiling | 500, the ceiling | |
| Q glitch from X2 holding 1 (qcrit_q_glitch) | 82.95 | 66.67 | |
| single node, G = 1 (qcrit_g1) | 138.1 | 100.7 | |
| Q (qcrit_q) | 35.46 | 23.47 | |

Each opposite pair flips in one stored state only, and reaches the ceiling
in the other. The extracted cell's wiring adds capacitance to every node, so
each figure lies 1.4 to 1.6 times its value on the schematic. signoff runs
the strikes as two benches: `qcrit`, the single-node strikes alone, which
the guard patch reruns, took 8 runs at each corner, and `qcrit_pairs`, every
other strike, took 249 runs and 222 s on one core at tt, and 258 runs and
232 s at ss.

Three figures show the weaknesses of design review H1 to H3. One strike on R
clears a stored 1 at 113.7 fC (tt), under a single node's ceiling, so the row
qcrit_control is a listed miss. The opposite pairs X1 and X2, and X3 and X4,
sit 1.83 um apart and flip at 108 to 135 fC, less than the same-state pairs
19.6 um apart. And a strike on X2 that leaves the state whole still pulses Q
past VDD/2 from 82.95 fC.

## Bounds

The row on single-node strikes, qcrit_single, asks for the ceiling, 500 fC,
at tt and ss. The bench prints the ceiling only when no strike on one
storage node up to 500 fC flips the state. Any lower figure means that one
node can flip the latch, which a DICE cell cannot. The same devices rewired
into two plain cross-coupled pairs read 46.3 fC at tt and 38.1 fC at ss on
the schematic, a tenth of the ceiling, and 56.25 fC at tt on the extracted
cell of the guard patch `dice_to_plain` (tests/faults), which that row must
catch. The row on control nets, qcrit_control, asks for the ceiling as well,
since one strike on a net that reaches two nodes is still one strike.

The row on pair strikes, qcrit_pair, asks for at least 50 fC at tt and ss.
That is more than a single strike needs to flip the same devices wired as
plain cross-coupled pairs, 46.3 fC at tt. A DICE latch whose worst pair
strike needs less charge than one strike on a plain latch of its own
devices has lost what its interlocking buys. A hand floor sits below it:
without help from the restoring devices, a pair strike must carry the
charge of both nodes' swing to the switching point, 22.9 fC for X1 and X3
at ss. A figure under that floor would mean that the bench hands over more
charge than it says, or strikes the wrong nodes. The row on opposite pairs,
qcrit_pair_opposite, takes the same 50 fC.
