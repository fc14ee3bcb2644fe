# Routed block

The column slice shows that the row cells place, route and pass the kit's DRC
and LVS in a real block. It goes through OpenROAD-flow-scripts on our own site,
HVColSite, and signoff's `routed` check judges the result. Every row cell of
`signoff/hvcol.toml` is in it, and each new row cell joins it in the issue
that draws it.

## The design

`block/column_slice.v` is a structural netlist written by hand. No synthesis
touches it.

| instance | master | count | job |
|---|---|---|---|
| `pathN_stageM` | HVINV_X1 | 24 | four hit paths of six inverters, from `hit[N]` to `column[N]` |
| `predrive_up`, `predrive_down` | HVINVHT_X1, HVINVLT_X1 | 1 each | a skewed pre-drive pair on hit path 3, to `pull_up_n` and `pull_down_n` |
| `bus_drive_a` | HVTBUF_X4 | 1 | drives `column_bus` while `hit[1]` is high |
| `bus_drive_b` | HVCOLDRV_X4 | 1 | drives `column_bus` while `hit[1]` is low |
| `bus_drive_c` | HVTBUF_X8 | 1 | drives `column_bus_x8` while `hit[3]` is high |
| `bus_drive_d` | HVCOLDRV_X8 | 1 | drives `column_bus_x8` while `hit[3]` is low |
| `levels` | HVTIE_X1 | 1 | `level_hi` and `level_lo`, one tie for both |
| `tap` | HVTAP_X1 | 1 | a tap besides the flow's end caps |
| `fill_x1`, `fill_x2`, `fill_x4` | HVFILL_X1, X2, X4 | 1 each | every fill width, whatever the filler step leaves out |

| port | direction | width |
|---|---|---|
| `hit` | input | 4 |
| `column` | output | 4 |
| `column_bus`, `column_bus_x8` | output, three-state, two drivers each | 1 each |
| `pull_up_n`, `pull_down_n` | output | 1 each |
| `level_hi`, `level_lo` | output | 1 each |

`block/constraint.sdc` times the slice, which has no clock, against a virtual
clock of 10 ns. Inputs arrive 2 ns after its edge, outputs are due 2 ns
before the next, each input is driven by HVINV_X1 and each output carries
20 fF.

## The platform

`make block` first assembles the platform in `build/platform/` from links. The
kit's ORFS platform in `$FLOW_HOME/platforms/ihp-sg13g2` gives the
technology LEF, the RC settings, the OpenRCX rules, the global-route layer
settings and the KLayout technology. Our files in `block/platform/` give the
rest, and the flow reads our LEF, Liberty and GDS where they are built. No
kit file is copied into the repository.

| setting | value | from |
|---|---|---|
| site | HVColSite, 0.48 x 9.66 um | `lef/hvcol_site.lef` |
| cells | every `lef/HV*.lef` and `build/gds/HV*.gds` | `block/platform/config.mk` |
| timing corners | tt and ss, the two `lib/` files | `block/platform/config.mk` |
| tracks | Metal1, 3 and 5 every 0.42 um, Metal2 and 4 every 0.48 um, TopMetal1 and 2 at their LEF pitches | `block/platform/make_tracks.tcl` |
| supplies | Metal1 rails 0.48 um wide on the cells' rails, TopMetal1 straps 2.2 um wide, one VDD and one VSS in every 20.16 um, which are the block's supply pins | `block/platform/pdn.tcl` |
| taps | HVTAP_X1 as end cap at both ends of each row, nothing else | `block/platform/tapcell.tcl` |
| fill | HVFILL_X4, X2 and X1 | `block/platform/config.mk` |
| ties | HVTIE_X1 for both TIEHI and TIELO | `block/platform/config.mk` |

Every cell ties its own wells through its rings, so the rows need no tap cells
between the end caps.

## How the flow keeps the netlist

The flow must never swap, split or remove a cell. `block/config.mk` holds it
so:

- `block/dont_touch.tcl` runs as PRE_FLOORPLAN_TCL, after the netlist loads
  and before the floorplan step's repair_tie_fanout, repair_timing and
  eliminate_dead_logic. It sets dont_touch on every signal net, connects the
  supply pins, and then sets dont_touch on every instance. The order matters:
  global_connect passes over a dont_touch instance, and pdngen cannot add pins
  to a dont_touch supply net.
- The tie-fanout repair, port buffering, the timing repair after clock tree
  synthesis, the incremental repair after global routing and both antenna
  repairs are turned off (SKIP_REPAIR_TIE_FANOUT, DONT_BUFFER_PORTS,
  SKIP_CTS_REPAIR_TIMING, SKIP_INCREMENTAL_REPAIR, SKIP_ANTENNA_REPAIR and
  SKIP_ANTENNA_REPAIR_POST_DRT), and placement is not timing-driven.
- REMOVE_ABC_BUFFERS = 1 sends the floorplan step to remove_buffers instead of
  repair_timing. repair_timing stops on a library with no buffer cell, and
  dont_touch leaves remove_buffers nothing to do.
- `block/skip_repair.tcl` (PRE_RESIZE_TCL) makes the resize step's
  repair_design a no-op. That step has no switch to turn it off, and it too
  stops on a library with no buffer.
- `block/skip_cts.tcl` (PRE_CTS_TCL) writes the placed design on past clock
  tree synthesis. The slice has no clock net, and clock_tree_synthesis stops
  on a library with no clock buffer.

OR_SEED is fixed at 42, and NUM_CORES is what `nproc` gives.

## Running it

    make block

This builds the GDS of every cell, runs the flow in `build/block/work/`, and
copies `6_final.odb` and `6_final.gds` to `build/block/`. The flow's whole
output goes to `build/block/flow.log`, and the console shows each stage as it
starts. `block/corner_paths.tcl` (POST_FINAL_REPORT_TCL) writes the slowest
path at tt and at ss to `build/block/6_corner_paths.rpt`, after the final
step has read the routed parasitics. The flow's metrics are in
`build/block/6_report.json`.

The step then runs the master-count check:

    .venv/bin/python -m hvcol.block

It lists the masters of `6_final.odb` with openroad and compares their counts
with `block/column_slice.v`. A logic cell or tie must appear exactly as often
as in the netlist. A tap or fill must appear at least as often, because the
flow adds end caps and fillers. A master that is not a cell of the library
fails too, and each failure names its master. The check fails when it cannot
run: a missing database, no openroad, an openroad that stops or takes over
300 s, or a netlist or listing it cannot read.

`make signoff` then runs signoff's `routed` check on `build/block/`: every
row cell used as now drawn, and the block's GDS clean in the kit's DRC deck
and matching in LVS. The flow's own `make lvs` is not used.

To look at the block, run `make block-picture`, which renders
`doc/block.png` from `build/block/6_final.gds` with KLayout
(`block/render.py`) and the kit's layer colours.

## Results

These figures come from the flow's reports in the CI run of commit 90bd5c1
on 2 cores. Runs of earlier netlists on 2 and on 8 cores wrote the same
databases at every stage.

| figure | value |
|---|---|
| rows | 5 of 200 sites |
| die | 105.60 x 67.62 um |
| core | 96.00 x 48.30 um |
| instances | 184: the netlist's 35, 10 end caps and 139 fillers |
| utilisation | 50 % (2299.9 um2 of logic cells, the tie and the taps) |
| routed wire length | 415 um, on Metal2, Metal3 and Metal4 |
| detailed-route violations | 0 |
| slowest path at tt | `hit[3]` to `column_bus_x8`, through HVCOLDRV_X8, 1.647 ns, slack 4.353 ns |
| slowest path at ss | `hit[3]` to `pull_down_n`, through HVINVLT_X1, 2.484 ns, slack 3.516 ns |

In signoff's `routed` check of the same run, the block's DRC found no
violation and its LVS matched 218 devices. The flow took both column buses,
each with its two drivers, as they are. At tt the slowest path ends in
HVCOLDRV_X8, whose delay elements stagger its segments; at ss it ends in
HVINVLT_X1, whose 0.3 um PMOS pulls `pull_down_n` up slowly.

The picture is `doc/block.png`, rendered from the same run's
`6_final.gds`.

![The routed column slice](block.png)

## What the block does not show

The slice enables the two drivers of each bus from a signal and its inverse
through one HVINV_X1, so at every hand-over both drivers conduct for a few
hundred ps (design review X2). It is a routing vehicle, and no check
simulates it; a chip's column logic must hand a bus over break before make
(`doc/coldrv.md`, two drivers on one bus).

signoff does not check the block's timing, antennas or metal density. The
slowest paths above are OpenSTA's figures from our Liberty with the flow's
OpenRCX parasitics, and they were not compared with a simulation of the
slice.
