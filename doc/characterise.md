# Characterisation

The characteriser turns each cell's extracted netlist into Liberty timing,
power and capacitance at the two locked corners, tt (3.3 V, 25 C) and ss
(3.0 V, 125 C, worst-case models). It simulates
`build/extracted/CELL.spice`, the very netlist that `signoff extract
signoff/hvcol.toml CELL` writes and that signoff's `arcs` check simulates
again. It never reads the CDL. The Verilog models are then written from the
tt Liberty.

| file | written by | holds |
|---|---|---|
| `lib/hvcol_tt_3p30V_25C.lib` | `python -m hvcol.characterise` | every cell at tt |
| `lib/hvcol_ss_3p00V_125C.lib` | `python -m hvcol.characterise` | every cell at ss |
| `verilog/CELL.v` | `python -m hvcol.verilog lib/hvcol_tt_3p30V_25C.lib` | one behavioural model per cell |

## Running it

`make characterise` extracts the cells, runs every job and writes
`build/lib/`. It then runs the step check below at ten points. `make test`
and `make library` include it, and signoff's `rebuilt` check holds the
committed `lib/` and `verilog/` equal to the fresh ones (Liberty figures
within 1 % or 0.5 ps).

After you change a cell, run `make refresh-views`. It copies the fresh LEF and
Liberty over the committed files and writes `verilog/` from the new tt
Liberty. Commit all three.

To work on one cell or corner:

    .venv/bin/python -m hvcol.characterise HVINV_X1 --corner ss

Each job is one ngspice process in batch with one thread, with the kit's
`.spiceinit` and `cornerMOShv.lib`. The jobs share out over as many workers as
the process may use (`nproc`), and each worker has its own run folder,
`build/characterise/workerN/`, where its last deck, log and waveform stay.
The leakage jobs of a corner run first, because the arc jobs subtract
leakage from their energy. Every table point is one job. Its deck drives the
input up and, once the output has settled, down again, so one run gives both
edges. `build/characterise/runs.tsv` records the runs, seconds and CPU
seconds of each job, and the characteriser ends with a table of jobs, runs
per job and CPU seconds for each cell and corner.

The one-input cells run one point per job too. Start-up is most of an
inverter's run, but most of the start-up is reading the models into each
circuit, not starting ngspice. Three HVINV_X1 points sourced into one
ngspice process took 0.37 s, against 0.34 s in three processes. Altering one
circuit's load and source between the points took 0.28 s, but one of the
three waveforms then differed from its own run's, so the points stay apart.

## Conventions

The header of each Liberty file states them, and every measurement follows
them:

| quantity | definition |
|---|---|
| delay | input at 50 % of VDD to output at 50 % of VDD |
| slew | output between 10 % and 90 % of VDD, not derated |
| input driver | ideal source, straight ramp from rail to rail over slew / 0.8 |
| load | ideal capacitor from the output to ground |
| pin capacitance | charge drawn from the input source over one edge, over VDD |
| internal energy | energy from VDD over the edge's window, less leakage and less C_load VDD^2 where the output rises |
| leakage | VDD times its current at the DC operating point of each input state, written to 0.001 pW |

The driver is a straight ramp because signoff's `[models] waveform` is not
set. If it is ever set, the characteriser stops with an error rather than
measure with another edge than signoff.

Each edge has a window of two input ramps plus ten output time constants,
sized from a pessimistic output resistance that the cell's grid states. A
cell with a delay chain inside, HVCOLDRV_X4, adds the chain's time, so the
window also holds the internal energy of its last stage. At
the end of the window the output must lie within 0.2 % of VDD of its rail.
A window too short therefore fails its point; it never shortens a figure.

### Index grids

| cell | input slew (ns) | load (pF) | settle resistance (kohm) | inner delay (ns) |
|---|---|---|---|---|
| HVINV_X1 | 0.05, 0.15, 0.4, 1.0, 2.5 | 0.002, 0.01, 0.03, 0.07, 0.15 | 10 | 0 |
| HVINVHT_X1, HVINVLT_X1 | 0.05, 0.15, 0.4, 1.0, 2.5 | 0.002, 0.005, 0.01, 0.02, 0.03 | 40 | 0 |
| HVTBUF_X4 | 0.05, 0.15, 0.4, 1.0, 2.5 | 0.01, 0.05, 0.2, 0.7, 2.0 | 4 | 0 |
| HVCOLDRV_X4 | 0.05, 0.15, 0.4, 1.0, 2.5 | 0.01, 0.05, 0.2, 0.7, 2.0 | 4 | 4 |
| HVTBUF_X8 | 0.05, 0.15, 0.4, 1.0, 2.5 | 0.01, 0.1, 0.5, 1.5, 5.0 | 2 | 0 |
| HVCOLDRV_X8 | 0.05, 0.15, 0.4, 1.0, 2.5 | 0.01, 0.1, 0.5, 1.5, 5.0 | 2 | 4 |
| HVHITLAT_X1 | 0.1, 0.5, 2.0 | 0.005, 0.03, 0.1 | 10 | 1 |

HVINV_X1 is rated for 0.15 pF. Its slowest output edge, about 2 ns at ss,
sets the top of the slew index. HVTBUF_X4 is rated for the 2 pF column bus.
Its weaker side at ss is the 8 um pull-up behind the NAND2, whose rising edge
into 2 pF shows about 1.5 kohm, so 4 kohm leaves the window room.
HVCOLDRV_X4 has the same output widths. Its last segments turn on two delay
elements after its first, 1.7 ns after A at tt and 2.5 ns at ss on the
extracted cell (doc/coldrv.md, measured order), hence 4 ns of inner delay.
The X8 cells are rated for 5 pF with twice the output widths, so half the
settle resistance; their least load stays at 0.01 pF, where the least-load
shoot-through rows compare HVCOLDRV_X8 with HVTBUF_X8. Pin
capacitance is read at the middle point of the grid. HVTIE_X1 has no arcs. Its Liberty holds the constant functions
HI = 1 and LO = 0 and its leakage. HVTAP_X1 and the fillers carry area only,
with `dont_use`.

HVHITLAT_X1's Q drives local column logic, a few gate inputs over short
wires, so its loads stop at 0.1 pF. Its output inverter is HVINV_X1's and
takes the same settle resistance. Three slews and three loads keep its runs
few, since each constraint point is a search of about nine runs; the
constraint tables use the same three slews on both axes. The inner delay
holds the write path behind G: the NAND2, the inverter after it, the write
gates and the DICE nodes.

### Time step

A fast input into a heavy load has two time scales: a ramp of tens of
picoseconds and an output edge of nanoseconds, inside a window of tens of
nanoseconds. The step is fine while an edge moves and coarse while the nodes
settle, and nothing holds a fine step over the whole window.

The input source is a PWL with a corner at every 1/40 of its ramp. ngspice
puts a time point on every corner of a PWL source, so no step within the
ramp is longer than 1/40 of it. After the ramp the corners go on along the
flat part, each 1/40 of the time since the edge began after the one before,
until the cell's inner delay from the grid has passed. This resolves the
internal nodes that move after the input, such as the gates of HVTBUF_X4's
output devices and HVCOLDRV_X4's delay chain.

Each run knows where its output edges should come: the delay and slew of the
committed Liberty at the same point (`hvcol/characterise/expected.py`). Over
each expected output edge, from two expected slews before its 50 % crossing
to one slew after it, the corners stand at most 0.9/40 of the expected slew
apart. The span starts two slews early because the gates that drive the
output move before it. Starting it one slew early moved HVTBUF_X4's enable
slew, Z falling at tt, 2.5 ns and 0.01 pF, by 1.0 %. A three-state disable gets the
same treatment between EN's 50 % crossing and the expected crossing of Z,
widened by a quarter of the delay at each end, with corners at 0.9/40 of the
delay. Everywhere else ngspice's own error control sets the step, up to a
largest step of 1/40 of the edge's window.

Each output edge reports the longest step that ngspice took between its
10 % and 90 % crossings, and each disable the longest step between its two
crossings. Where that step is longer than 1/40 of the slew, or of the
disable delay, the point runs again with the edges it measured as the
expected ones. The 0.9 leaves room for an edge 10 % faster than expected. A
point runs at most three times, and an edge still too coarse then stops the
characterisation with its cell, corner, arc and point, so no figure comes
from such an edge.

A point that the committed Liberty lacks, because its cell is new or its
grid changed, runs first under the previous rule: corners that grow until
their spacing reaches the largest step, and a largest step of 1/40 of the
slowest output slew that its window allows. That is ln 9 times the settle
resistance times the load and the cell's own capacitance. After you change a
cell, the points whose edges moved run twice until `make refresh-views` has
committed the new Liberty. The characteriser prints how many points had
expected edges.

The transient's largest step holds for the whole run, so only corners can
hold the step fine over part of it. Each corner costs about four time
points, because ngspice cuts the step after a corner to a tenth of the
spacing and doubles it from there. So the fine corners cover only the
expected edges, and the coarse largest step covers the rest.

Energy and pin capacitance integrate currents, and ngspice takes
backward-Euler steps after every corner. A trapezoid over the written
current samples misreads those steps. In a trial run of the earlier step
rule that still used the trapezoid, HVTBUF_X4's internal energies into 2 pF
moved by up to 0.74 % against the library before it. So each deck copies
the current of VDD and of the input source into a meter: a 1 pF capacitor
that ngspice integrates step by step with the circuit, with 1 Tohm across
it for its DC point. The characteriser adds back the charge that the
resistor carries.

The step check runs one point as above and again with every bound four
times finer (corners at 1/160 and spans at 0.9/160, largest step over 4,
reruns below 1/160 of the slew or disable delay). It fails when any delay or
slew of any run of the point moves by more than 1 %. For a three-state
driver that is three runs, A to Z and EN with A = 0 and with A = 1.
`make characterise` runs it on HVINV_X1 and on each driver, HVTBUF_X4,
HVCOLDRV_X4, HVTBUF_X8 and HVCOLDRV_X8, at its least load, with the fastest
input at tt (point 0,0) and with the slowest at ss (point 4,0), in one call
whose runs share the workers. The largest change at those ten points was
0.125 % in the CI runs of 90bd5c1 and 1424461:

    .venv/bin/python -m hvcol.characterise --step-check HVCOLDRV_X4:tt:0,0 --step-check HVCOLDRV_X4:ss:4,0

On all 25 points of a cell (`--step-check CELL --corner CORNER --point all`,
at 846b8ed, before the X8 cells), the largest changes of figures of 1 ps or
more were:

| cell | tt | ss |
|---|---|---|
| HVINV_X1 | 0.143 % | 0.049 % |
| HVINVHT_X1 | 0.103 % | 0.251 % |
| HVINVLT_X1 | 0.138 % | 0.231 % |
| HVTBUF_X4 | 0.051 % | 0.056 % |
| HVCOLDRV_X4 | 0.181 % | 0.124 % |

One figure below 1 ps fails the check in proportion though not in size:
HVTBUF_X4's enable delay at tt, Z rising, 2.5 ns and 0.01 pF, is -0.12 ps
against -0.08 ps with the finer step. No check of `make characterise` runs
that point.

Against the Liberty of the previous rule (1/40 of the slowest output slew as
the largest step over the whole run, and a second run at 1/40 of the fastest
slew), the figures of both corners moved by at most the following, counting
delays and slews of 1 ps or more and energies of 0.01 pJ or more:

| table kind | largest change | where |
|---|---|---|
| delay | 0.17 %, 0.02 ps | HVINVHT_X1 rising at tt, 1.0 ns and 0.002 pF, an 11.0 ps delay |
| slew | 0.16 %, 2.7 ps | HVCOLDRV_X4 enable, Z rising at tt, 1.0 ns and 0.7 pF |
| internal energy | 0.13 %, 0.9 fJ | HVCOLDRV_X4 EN to Z, Z rising at tt, 2.5 ns and 0.01 pF |
| capacitance | 0.012 % | HVINVLT_X1 pin A at tt |

Figures near zero move more in proportion, though not in size: an enable
delay of -0.073 ps moved by 0.045 ps, and an energy of -0.73 fJ by 0.005 fJ
(0.70 %). Every figure stayed within signoff's rebuilt tolerance of 1 % or
0.5 ps.

## Three-state outputs

A cell whose CellDef has `three_state` (HVTBUF_X4: `Z = A`, three_state
`!EN`) gets three arcs on each three-state output:

| arc | timing_type | timing_sense | run |
|---|---|---|---|
| A -> Z | combinational | positive_unate | A up and down with EN = 1 |
| EN -> Z | three_state_enable | positive_unate | EN up with A = 0 (Z falls) and with A = 1 (Z rises) |
| EN -> Z | three_state_disable | negative_unate | EN down again in the same run |

So each grid point takes three jobs: the A run and one EN run per level of A.
Each EN run gives one enable and one disable edge. Every edge of an enable
or disable table has only one level of A that makes it, so no `when` is
needed and no side state is picked. The disable tables follow Liberty:
`cell_rise` is 0 to Z (A = 0) and `cell_fall` is 1 to Z (A = 1).

The EN runs add a conductance from Z to the rail opposite to where the
enabled Z goes:

| phase | conductance | why |
|---|---|---|
| up to 0.1 ns, fading out by 0.15 ns | 1 kohm | holds Z at the other rail, as signoff starts an enabled output |
| EN rising at 0.2 ns, and its window | none | the enable delay sees only the driver and the load |
| from the start of EN falling, coming in over 10 ps | 100 kohm | takes the floating Z off its rail |

Z must lie within 0.2 % of VDD of the other rail when EN starts to rise,
else the point fails. The hold is off by then, so it moves the enable delay
only through that start level. The disable delay runs from EN at 50 % of VDD
to Z having left its rail by 10 % of VDD. The crossing must come within the
edge's window, else the point fails. The 100 kohm moves the driven Z by 1 to
2 % of VDD as EN starts to fall, far from the 10 % level.
At heavy loads the figure is mostly the pull's own time constant, about 10.5
ns per pF. The disable arc's transition tables hold 0, because OpenSTA warns
when they are missing.

Other three-state figures:

| figure | how |
|---|---|
| Z capacitance | Z driven as an input with EN = 0 and A = 0, one run per corner at the pin capacitance point's slew |
| A capacitance | from the A run, EN = 1 |
| EN capacitance | from both EN runs, the larger of A = 0 and A = 1 for each edge |
| leakage | all four states of A and EN; with EN = 0 Z floats |
| energy, A edges and EN rising | `internal_power` of Z, related to A and to EN |
| energy, EN falling | `internal_power` of EN, `fall_power` with `when` A and !A, over input slew at the least load |

The Verilog model assigns `Z = EN ? A : 1'bz` and has two paths. `(A => Z)`
takes rise and fall as for an inverter. `(EN => Z)` takes six delays in the
order 01, 10, 0z, z1, 1z, z0: the enable tables give z1 and z0, and 01 and
10 too, and the disable tables give 0z and 1z.

## Latches

A cell whose CellDef has `latch` gets a Liberty `latch (IQ, IQN)` group with
the CellDef's enable, data_in and clear, and its output's function is `IQ`.
HVHITLAT_X1 has enable G, data_in D and clear !RN. Its arcs:

| arc | timing_type | timing_sense | run |
|---|---|---|---|
| D -> Q | combinational | positive_unate | D up and down with G = 1 and RN = 1 |
| G -> Q | rising_edge | non_unate | G writes 1 over a stored 0, then 0 over a stored 1 |
| RN -> Q | clear | positive_unate | Q falls from 1: with G = 1 and D = 1, and with G = 0 and D = 1 and D = 0 |
| RN -> Q | combinational | positive_unate | RN rises into the open latch with D = 1, and Q rises |

Each arc point is one job, as for the other cells. Edges
of other pins set up the stored value first, at the grid's least slew and
with straight ramps. After every edge of a run, Q must have settled at the
value that the latch should hold, so a run that never reached its state fails.
The clear's table holds the slowest of its three states, because signoff's
`arcs` check compares a delay with the slowest side state. At the centre
point at tt that is the open latch, 453 ps against 357 ps with G = 0.

The fourth arc carries only `cell_rise`. By the Liberty function, releasing
the clear while G = 1 and D = 1 makes Q rise, and a `clear` arc holds only Q's
fall, so signoff's `liberty` check would find no arc for that change.

Leakage is given for each input state with each stored value that the state
allows: one value where RN = 0 or G = 1, both where RN = 1 and G = 0, ten
states in all. Each `when` names Q. A nodeset on the storage nodes holds the
stored value at the DC point. The levels of the storage nodes for each value
are read from the open latch in the same job, and the run fails if a node
leaves its nodeset or Q shows the wrong value.

### Constraints

Each constraint is measured between the 50 % crossings of its two pins:

| constraint | pin | timing_type | tables | the trial passes when the latch |
|---|---|---|---|---|
| setup | D | setup_falling | rise_constraint, fall_constraint | stores the new D |
| hold | D | hold_falling | rise_constraint, fall_constraint | keeps the old D |
| recovery | RN | recovery_falling | rise_constraint | stores D = 1 |
| removal | RN | removal_falling | rise_constraint | stays cleared |
| pulse width, G high | G | min_pulse_width | rise_constraint | writes 1 over 0, then 0 over 1 |
| pulse width, RN low | RN | min_pulse_width | fall_constraint | clears a stored 1 |

Setup, hold, recovery and removal tables have G's slew on `index_1` and the
constrained pin's slew on `index_2`, three by three. A pulse width table has
its own pin's three slews. Q carries the least load of the delay grid, as in
signoff's check of these entries.

A trial is one ngspice run. It passes when, at the end of its window, Q and
every storage node lie within 10 % of VDD of the rails of the value to hold,
and, for hold and removal, Q never crossed 50 % of VDD on the way. The
storage nodes' levels for each value are read at the trial's DC start. A
state that has not resolved by the end of the window fails, so near the
boundary the answer leans to the safe side. A trial's ramps are straight, and
its largest step is 20 ps. In trials at three points, the centre and the
fastest at tt and the slowest at ss, a 2 ps step moved no constraint by more
than 1 ps.

### The searches

Each table point is the least value seen to pass, by bisection in a fixed
count of steps. No time-out decides anything.

| search | bracket | steps | resolution |
|---|---|---|---|
| first point of a table | 4 ns about 0, or 0 to 4 ns for a pulse width | 12 | 1.0 ps |
| each later point | the previous point's result, 0.1 ns plus half of each pin's ramp change either side | 8 | 2.7 ps where a slew steps from 0.1 to 0.5 ns, 8.1 ps from 0.5 to 2 ns |

The points follow each other along the rows of the table, turning at each
end, so each one starts from a neighbour's result. A trial at a bracket's end
runs only when no trial has shown that side yet. If the answer lies outside
the bracket, the bracket widens once by 4 ns on the answer's side and is
bisected in 12 steps. An answer outside that fails the point, with its cell,
corner, constraint and point.

A pulse width is never searched below 0. A pulse whose crossings meet is a
triangle up to 50 % of VDD, and where it already writes the latch the table
holds 0. HVHITLAT_X1's G pulse does so at tt with a 2 ns slew.

### Before the layout

HVHITLAT_X1 is not in `signoff/hvcol.toml` until its layout exists. To
characterise it from its schematic:

    .venv/bin/python -m hvcol.characterise HVHITLAT_X1 --stand-in

The option registers the cell as `hvcol/characterise/stand_in.py` gives it,
with area 0, and writes `build/extracted/HVHITLAT_X1.spice` from
`cdl/HVHITLAT_X1.cdl`, each device called as the kit's subcircuit. It leaves
a netlist that `signoff extract` wrote alone. Drop the module and the option
once `hvcol/cells/latch.py` registers the cell.

### HVHITLAT_X1 at a glance

From the schematic, at the centre point: 0.5 ns input slew and 0.03 pF for
the delays, 0.5 ns on both pins for the constraints, 0.5 ns for the pulse
widths.

| figure | tt | ss |
|---|---|---|
| D to Q, Q rising / falling (ps) | 422 / 533 | 590 / 733 |
| G to Q, Q rising / falling (ps) | 436 / 443 | 672 / 677 |
| RN to Q, clear (ps) | 453 | 596 |
| RN to Q, release with D = 1 (ps) | 457 | 691 |
| setup, D rising / falling (ps) | -99.5 / -5.3 | -127.3 / 4.0 |
| hold, D rising / falling (ps) | 111.2 / 14.3 | 139.1 / 7.8 |
| recovery / removal (ps) | 188.4 / -176.6 | 288.0 / -278.9 |
| pulse width, G high / RN low (ps) | 144.8 / 229.2 | 249.4 / 267.8 |
| pin capacitance D / G / RN (fF) | 20.6 / 9.35 / 29.2 | 19.7 / 8.89 / 27.9 |
| leakage, mean of the ten states (pW) | 19.8 | 1357 |

The latch samples D about 100 ps after G's 50 % crossing at tt, as G passes
through the NAND2 and the inverter to the write gates. So setup is negative
and hold positive, and their sum, the time D must stand still, is 12 ps for
D rising.

## Failures

Nothing is guessed or defaulted. The run stops, names the cell, corner, arc
and point, and exits 1 when:

- ngspice is missing, exits non-zero, prints an error or a time-step
  failure, or runs past 600 s;
- the waveform file is missing, garbled or ends early;
- a crossing is missing, or the output has not settled at the end of its
  window;
- a three-state output does not start at its other rail, or a disable edge
  never leaves its rail within its window;
- a leakage or pin capacitance comes out of the wrong sign;
- an edge still has too long a step after three runs;
- the committed Liberty, read for the expected edges, is unreadable;
- a latch run's Q has not settled at the stored value after one of its edges;
- a latch leakage state shows the wrong value on Q, or a storage node leaves
  its nodeset;
- a constraint trial does not start in its state, or a search's answer lies
  outside its bracket widened once.

For example, a garbled waveform stops the run with
`HVINV_X1 tt arc A->Y point (1,2) slew 0.15 ns load 0.03 pF: ...`.

## Verilog

Each model has the Liberty function as a continuous assignment and one
`specify` path per arc. The path's rise and fall delays are `cell_rise` and
`cell_fall` of the tt Liberty at an input slew of 0.15 ns and a load of
0.01 pF, read between grid points where needed. For HVINV_X1 that is
`(A => Y) = (0.101, 0.079)`. The supplies are not ports of the models.

A latch's model holds its state in `reg IQ`, cleared while the clear holds and
following data_in while enable holds. Its `specify` block has:

| entry | from the Liberty |
|---|---|
| `(D => Q) = (rise, fall)` | D to Q at the delay point above |
| `(posedge G => (Q +: D)) = (rise, fall)` | G to Q, rising_edge |
| `(negedge RN => (Q +: 1'b0)) = fall` | RN to Q, clear |
| `(posedge RN => (Q +: D)) = rise` | RN to Q, the release |
| `$setuphold(negedge G, posedge D, setup, hold)`, and `negedge D` | the rise and fall constraints of setup_falling and hold_falling |
| `$recrem(posedge RN, negedge G, recovery, removal)` | recovery_falling and removal_falling |
| `$width(posedge G, width)`, `$width(negedge RN, width)` | min_pulse_width of G and of RN |

Each timing check takes its table's centre point, the middle slew of each
index, which the model's header states. A simulator without negative timing
checks takes a negative limit as 0.

## HVINV_X1 at a glance

From `lib/hvcol_tt_3p30V_25C.lib` and `lib/hvcol_ss_3p00V_125C.lib` as
`make characterise` wrote them, at an input slew of 0.15 ns and a load of
0.01 pF:

| figure | tt | ss |
|---|---|---|
| delay, Y rising (ps) | 101 | 134 |
| delay, Y falling (ps) | 79 | 106 |
| slew, Y rising (ps) | 125 | 183 |
| slew, Y falling (ps) | 98 | 126 |
| pin capacitance A (fF) | 6.89 | 6.64 |
| leakage, mean of A = 0 and A = 1 (pW) | 0.553 | 66.6 |

`signoff run signoff/hvcol.toml` re-simulates one grid point of each table
per corner, and each delay and slew lay within 1 % of ngspice there.

## Budget

The characterise step has a 12-minute line on two cores (architecture
section 14). Every job now runs once, and the step prints where its time
goes. Here is that table from the CI run of 90bd5c1 on 2 cores, with two
workers; CPU seconds are each job's own.

| cell | corner | jobs | runs per job | CPU s per job | CPU s | share |
|---|---|---|---|---|---|---|
| HVINV_X1 | tt | 26 | 1.00 | 0.14 | 3.6 | 0 % |
| HVINVHT_X1 | tt | 26 | 1.00 | 0.13 | 3.5 | 0 % |
| HVINVLT_X1 | tt | 26 | 1.00 | 0.13 | 3.4 | 0 % |
| HVTBUF_X4 | tt | 77 | 1.00 | 0.52 | 40.3 | 3 % |
| HVCOLDRV_X4 | tt | 77 | 1.00 | 2.28 | 175.7 | 12 % |
| HVTBUF_X8 | tt | 77 | 1.00 | 0.91 | 69.7 | 5 % |
| HVCOLDRV_X8 | tt | 77 | 1.00 | 5.93 | 456.8 | 32 % |
| HVTIE_X1 | tt | 1 | 1.00 | 0.10 | 0.1 | 0 % |
| HVINV_X1 | ss | 26 | 1.00 | 0.18 | 4.6 | 0 % |
| HVINVHT_X1 | ss | 26 | 1.00 | 0.14 | 3.6 | 0 % |
| HVINVLT_X1 | ss | 26 | 1.00 | 0.13 | 3.5 | 0 % |
| HVTBUF_X4 | ss | 77 | 1.00 | 0.57 | 43.9 | 3 % |
| HVCOLDRV_X4 | ss | 77 | 1.00 | 2.62 | 201.7 | 14 % |
| HVTBUF_X8 | ss | 77 | 1.00 | 0.98 | 75.4 | 5 % |
| HVCOLDRV_X8 | ss | 77 | 1.00 | 4.16 | 320.0 | 23 % |
| HVTIE_X1 | ss | 1 | 1.00 | 0.09 | 0.1 | 0 % |

That is 1406 CPU seconds, 11.7 minutes on two workers. With the step checks
on HVINV_X1 and the four drivers, the step took 13.94 minutes, over its line,
which `signoff/pending` holds as `project:budget:characterise`. HVCOLDRV_X8
alone takes 55 % of the CPU time: 73 devices in 134 extracted fingers, and a
window that holds its 4 ns delay chain on every point.

### HVHITLAT_X1

Measured on the schematic with `taskset -c 5,6,7` and two workers, both
corners in one call. Searches and delay points share the workers, the
searches first as the longest jobs. The first call found no HVHITLAT_X1 in
`lib/`, so no edge was expected and most delay points ran twice. The second
ran in a copy whose `lib/` held the Liberty files of the first:

| job | corner | jobs | points | runs per point, first call | CPU s, first call | runs per point, second call | CPU s, second call |
|---|---|---|---|---|---|---|---|
| constraint searches | tt | 8 | 60 | 8.55 | 147 | 8.55 | 224 |
| delay points | tt | 36 | 36 | 1.94 | 111 | 1.03 | 65 |
| constraint searches | ss | 8 | 60 | 8.53 | 195 | 8.53 | 235 |
| delay points | ss | 36 | 36 | 2.00 | 114 | 1.03 | 83 |

The calls took 4.8 and 5.1 minutes, with 1.3 s of leakage jobs each. The
second call's searches ran the same trials as the first's, and still took
up to half as much CPU time again: other work shared the machine. Its tables
lay within 0.02 % of the first call's. At 0.29 to 0.46 CPU seconds a trial,
of which ngspice's start-up is 0.15, the searches are most of the cost.

### Projection for the whole cell set

The other six cells of architecture section 6 are projected from the
measured cost per job of a cell of like size and the run count of
`hvcol/characterise/budget.py`, both corners, two workers:

| cell | basis | runs | CPU s per run | CPU s |
|---|---|---|---|---|
| HVINV_X4 | HVINV_X1's job | 52 | 0.16 | 8 |
| HVBUF_X2 | two HVINV_X1 stages | 52 | 0.25 | 13 |
| HVSSDRV_X4, HVSSDRVM_X4 | HVTBUF_X4's job twice over, for the slow-mode ramp, at A with SLOW = 0 and 1 | 2 x 102 | 1.1 | 224 |
| HVHITLAT_X1 | 4 delay arcs on 25 points, 6 constraint searches on 9 points of 12 steps, 2 pulse widths, leakage | 1546 | 0.4 | 618 |
| HVTCNT_X1 | 2 delay arcs, 2 searches, 3 pulse widths, leakage | 606 | 0.5 | 303 |
| the six cells | | | | 1166 |

Together with the measured 1406 s that is 2572 CPU seconds, 21.4 minutes on
two workers, and about 24 minutes with the step checks, which took 2.2
minutes of this run: twice the line.

The whole CI run of f693b3c, the first with HVHITLAT_X1, took 47.3 minutes
on 2 cores. HVHITLAT_X1's characterisation took 672 CPU s, against the
618 projected: its constraint searches 494 s (8.53 trials a point), its
delay points 177 s at 1.03 runs a point, and its leakage 1.5 s. Its
critical-charge benches took most of the signoff step's growth: the spec
check ran 827 s against 461 s in the CI run of 9c95dec.

| step | measured (min) | projected, full set (min) | basis of the projection |
|---|---|---|---|
| setup, tests, layout, ruletest, views, extraction | 2.9 | 3.1 | a tenth more for five cells |
| characterise | 19.4 | 24.5 | the table above for HVINV_X4, HVBUF_X2, HVTCNT_X1 and the speed-select drivers (548 CPU s), and the step checks of two more drivers |
| study-cases, study-coldrv, second-checks, study-kit | 4.9 | 5.9 | the speed-select corner study |
| block | 1.6 | 2.0 | five more cells in the slice |
| signoff | 18.4 | 25.4 | the counter's and speed-select drivers' logic and arcs (2 min); the counter's critical-charge benches, as the latch's cost now (4 min); the speed-select benches (1 min) |
| total | 47.3 | 60.9 | |

The projection no longer fits the 60-minute limit, let alone the 10 free
minutes that section 14 keeps. `signoff/pending` holds it as
`project:budget:projection`. The levers are the plan's fallback for the plain
buffers (HVTBUF_X4 and X8 as bench-only references, 212 CPU s of
characterisation now), the drivers' inner window, and the critical-charge
benches. Of the latter's 507 runs per latch, only the 8 of `qcrit` and the
pair, control and opposite searches bind rows. The strikes with G = 1, on Q
and the glitches of Q are separate figures, and they could move to a study.
The projection is arithmetic on this run's table, not a measurement of the
cells that are not drawn yet.
