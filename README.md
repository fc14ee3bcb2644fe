# hive-columns

Radiation-hardened 3.3 V column cells for IHP SG13G2. The cells use the
thick-oxide devices `sg13_hv_nmos` and `sg13_hv_pmos` at L = 0.45 um and serve
the column logic of a pixel-detector read-out chip, beside its charge
amplifiers. Every cell carries its own closed guard rings, a ptap1 ring round
the NMOS and an ntap1 ring round the PMOS, on its own site `HVColSite`
(`doc/template.md`). The rows do not abut `sg13g2_stdcell`.

The layouts are gdstk polygons computed from one rule table, `hvcol/rules.py`
(`doc/rules.md`). Each cell has a hand-written CDL netlist in `cdl/` and a
generated LEF abstract in `lef/`. The Liberty files in `lib/` come from the
project's own ngspice runs on the extracted cells at the corners tt and ss,
and the Verilog models in `verilog/` from the tt Liberty
(`doc/characterise.md`). `signoff/pending` lists everything that is not
built yet.

## Cells

| cell | function | size (um) | area (um2) |
|---|---|---|---|
| HVINV_X1 | Y = !A | 2.88 x 9.66 | 27.821 |
| HVINVHT_X1 | Y = !A, switching threshold above VDD/2 | 2.88 x 9.66 | 27.821 |
| HVINVLT_X1 | Y = !A, switching threshold below VDD/2 | 2.88 x 9.66 | 27.821 |
| HVTBUF_X4 | Z = EN ? A : z, three-state buffer for the 2 pF column bus | 11.52 x 9.66 | 111.28 |
| HVCOLDRV_X4 | Z = EN ? A : z, segmented column driver for the 2 pF column bus | 47.04 x 9.66 | 454.41 |
| HVTBUF_X8 | Z = EN ? A : z, three-state buffer for a 5 pF bus | 18.72 x 9.66 | 180.84 |
| HVCOLDRV_X8 | Z = EN ? A : z, segmented column driver for a 5 pF bus | 72.48 x 9.66 | 700.16 |
| HVHITLAT_X1 | D latch with clear, Q = D while G = 1, RN = 0 gives Q = 0; DICE storage (`doc/hitlat.md`) | 35.52 x 9.66 | 343.12 |
| HVTIE_X1 | HI = 1 and LO = 0, each through a transistor | 2.88 x 9.66 | 27.821 |
| HVTAP_X1 | tap, also an end cap | 0.96 x 9.66 | 9.2736 |
| HVFILL_X1 | filler | 0.48 x 9.66 | 4.6368 |
| HVFILL_X2 | filler | 0.96 x 9.66 | 9.2736 |
| HVFILL_X4 | filler | 1.92 x 9.66 | 18.547 |

The areas are signoff's `CELL.area_um2` figures, as the figures line of
`signoff run signoff/hvcol.toml` (signoff 1.6c) printed them in the CI run of
90bd5c1. HVHITLAT_X1's comes from a run of that command limited to the drc,
lvs, pex, lef, original and abutment checks, on the layout of 9128873; its
Liberty and Verilog are not written yet.

## Use

    make library     # build every cell's GDS and views, extract, characterise, run signoff
    make test        # the unit tests, then the same as make library

Both work on a fresh clone: they make `.venv` with the pinned Python packages
of `pyproject.toml`. To run one step, use `make gds`, `make ruletest`,
`make views`, `make extract`, `make characterise`, `make block`, `make signoff` or
`make report`.
After you change a cell, `make refresh-views` copies the fresh LEF, Liberty
and Verilog over the committed ones.
`python -m hvcol build [CELL...]` writes `build/gds/CELL.gds`.

`make block` routes the column slice `block/column_slice.v` through
OpenROAD-flow-scripts on HVColSite rows and checks that the routed block holds
every instance of the netlist; `make signoff` then judges it in its `routed`
check (`doc/block.md`).

`make second-checks` runs the project's own second simulations of figures that
signoff does not re-simulate: the shoot-through of HVTBUF_X4 on its schematic
against its extracted figure, on the 2 pF bus and on the least load of 10 fF
(`python -m hvcol.benches.shoot --second-check`). The
other second checks run inside the benches' post scripts: the order bench
reads a gate waveform back, and the noise benches hold peak current and rail
noise to C_load x dV/dt and lbond x di/dt of the same run.

Each step of `make test` prints its minutes beside its line in the CI budget
(architecture section 14), the studies (`make study-cases`, `make
study-coldrv`, `make study-kit`) and the second checks among them, and `make report` prints the
table of all steps with signoff's seconds per check. A step over its line is marked "over" and does not fail;
the report then names the `project:budget:` row that `signoff/pending` must
hold. Only a failed command fails a step.

## Own checks

`make gds` runs the hardening checks on every built cell, and a cell that
breaks one stops the build:

| rule | what it holds |
|---|---|
| HR.RING | every NMOS gate inside a closed, contacted ptap1 ring on VSS, every PMOS gate inside a closed ntap1 ring on VDD, ring contacts at most 6.00 um apart along the ring |
| HR.NP | NMOS device Activ at least 2.5 um from PMOS device Activ |
| HR.CNT | every Activ region and GatPoly shape of a storage node on at least two Cont |

Run them on any GDS with `python -m hvcol.harden [--rule HR.RING] FILE.gds`.
Each line names the cell, the rule and the place in um, and the exit code is
1 for a violation and 2 for a check that could not run.

`make gds` then measures the node spacing of every cell with storage pairs:
`python -m hvcol.harden.spacing FILE.gds` prints the least distance between
the source/drain Activ of the two nodes of each same-state pair, as
`spacing_x1x3_um` and so on. It measures each distance on the generator's
rows and again on the GDS in KLayout, and fails, with exit code 1, when the
two differ by more than 5 nm or a storage node is missing.

`make ruletest` holds the rule table to the kit's own deck. It draws each kit
entry at its value and a grid step past it, runs the kit's `run_drc.py` once
on all of them, and fails unless every case ends as the acceptance table in
`doc/rules.md` says. Cases the kit deck judges otherwise are listed misses in
`signoff/pending`. The windows are computed from the rule table, and
`tests/test_ruletest_windows.py` measures each one from its drawn rectangles:
at the value it measures the value, past it exactly one grid step past, and
an entry moved in the table moves its windows.

The package `hvcol/ruletest/` follows the run: `diffusion.py`,
`interconnect.py` and `latchup.py` draw the structures, `windows.py` places
them, `deck.py` runs the kit deck and reads its markers, `judge.py` gives
each window its verdict, and `report.py` writes the acceptance section of
`doc/rules.md`.

## Sign-off

`signoff`, the sign-off command installed on the machine, is the project's
sign-off. It checks DRC, abutment, LVS, extraction, LEF, logic, Liberty,
the routed block, benches, faults and rebuilt views. Its last line is the verdict, and only
**SIGNOFF PASS** is signed off. **SIGNOFF OPEN** means that everything that
failed is listed in `signoff/pending`, which is then still open.

Run it as `make signoff`, which puts the venv's `python` first on `PATH`.
Each fault of `signoff/hvcol.toml` runs an own check with `python` on a
patched copy: `opened_ring` rebuilds HVINV_X1 with `python -m hvcol build` and
runs HR.RING on it, and `late_dont_touch` routes the block with dont_touch set
too late and runs the master-count check, which must find a second HVTIE_X1.
The faults `no_delay_element`, `swapped_en_a`, `swapped_skew` and
`no_disable_pullup` rebuild only HVCOLDRV_X4's layout and name a spec row or
LVS: min_gap_tt, lvs, shoot_fall_least and handover_gap_tt. The fault `no_delay_element_x8` rebuilds only HVCOLDRV_X8's
layout and names min_gap_x8_tt. The fault `dice_to_plain` rewires HVHITLAT_X1's
storage into two plain cross-coupled pairs in its layout and schematic and
names qcrit_single.

The benches are decks in `benches/` and commands in `hvcol/benches/`:

| bench | what it measures | doc |
|---|---|---|
| `threshold` | switching thresholds of HVINVHT_X1 and HVINVLT_X1 | `doc/coldrv.md` |
| `order` | HVCOLDRV_X4's segment turn-on order, signed gaps | `doc/coldrv.md` |
| `noise_bus`, `noise_pad` | supply noise of HVCOLDRV_X4 beside HVTBUF_X4 on 20 nH leads | `doc/coldrv.md` |
| `noise_en` | the same on EN edges, with Z held at the opposite rail | `doc/coldrv.md` |
| `noise_logic` | the `noise_bus` conditions with EN held by two HVINV_X1 on the cell's rails | `doc/coldrv.md` |
| `noise_bypass` | HVCOLDRV_X4 beside itself with its delay elements bypassed | `doc/coldrv.md` |
| `shoot_coldrv`, `shoot_tbuf` | shoot-through charge per edge on the 2 pF bus | `doc/coldrv.md` |
| `shoot_least` | HVCOLDRV_X4's shoot-through at 10 fF as a share of HVTBUF_X4's | `doc/coldrv.md` |
| `handover` | two HVCOLDRV_X4 handing the bus over | `doc/coldrv.md` |
| `qcrit`, `qcrit_pairs` | critical charge of HVHITLAT_X1: single storage nodes, and pairs, control nets and Q | `doc/hitlat.md` |
| `order_mismatch` | the order of the A edges in 30 mismatch samples at tt | `doc/coldrv.md` |
| `delay_x8` | HVCOLDRV_X8's delay at 2.42 pF, beside sg13g2_ebufn_8 | `doc/coldrv.md` |

Each driver bench but `delay_x8` has an X8 twin of the same name with `_x8` added,
which runs HVCOLDRV_X8 beside HVTBUF_X8 on their rated 5 pF (50 pF in
`noise_pad_x8`). Its rows carry the same suffix.

The stretch rows of `signoff/hvcol.toml` (`stretch = true`) hold the
architecture's aim for the drivers on the rated bus: a bounce ratio of at
most 0.35 at a delay ratio of at most 1.25. signoff prints them and they
gate nothing. Each one missed has its row under `project:stretch:` in
`signoff/pending`.

The specification's part of the configuration, `signoff/hvcol.limits.toml`,
is locked: it is an equal copy of the locked file, and you never edit it.
`signoff/hvcol.toml` includes it, and `signoff lock` compares the two.

## Tools it needs

- `signoff`
- the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` (KLayout DRC deck, ngspice models)
- KLayout, Magic, Netgen and ngspice, which `signoff` uses; ngspice also runs
  the characterisation
- OpenROAD-flow-scripts in `$FLOW_HOME` (default `/opt/orfs/flow`) with its
  ihp-sg13g2 platform, and OpenROAD, for `make block`
- GNU make and Python 3.11 or newer

`.ci/run` installs the Debian packages it uses, runs `make test` and prints
`signoff/pending`.

## Repository

    hvcol/        rules.py (the rule table), template.py, draw.py, devices.py, cells/, build.py, lef.py,
                  harden/ (HR checks), ruletest/ (rule-table acceptance), characterise/ (Liberty), verilog.py, block.py, steps.py,
                  benches/ (bench post scripts and commands: order.py, noise.py, noise_bypass.py, shoot.py, handover.py, qcrit.py),
                  en_split.py (the EN-edge droop probe), kit_compare.py (the kit comparison study)
    cdl/          hand-written CDL, one file per cell
    lef/          generated LEF (python -m hvcol lef), one per cell and one for the site
    lib/          generated Liberty (python -m hvcol.characterise), one per corner
    verilog/      generated Verilog models (python -m hvcol.verilog), one per cell
    block/        the column slice: netlist, constraints, flow configuration, flow hooks, platform/
    signoff/      hvcol.toml, hvcol.limits.toml (locked), pending
    doc/          template.md and rules.md (generated), characterise.md, block.md, coldrv.md, design_review.rst, plan.md;
                  studies/kit_comparison.md and its picture (generated by make study-kit)
    benches/      SPICE benches (threshold.sp, order.sp, order_mismatch.sp, noise_bus.sp, noise_pad.sp, noise_en.sp, noise_logic.sp, delay_x8.sp, and the X8 twins *_x8.sp); studies/ holds the plan-review probes (make study-cases), the column driver's design study (make study-coldrv), its EN-edge droop probe (make study-en-split) and the deck of the kit comparison (make study-kit)
    tests/        pytest; cases/ (own inputs), fixtures/ (from elsewhere), faults/ (deliberate test bugs)
