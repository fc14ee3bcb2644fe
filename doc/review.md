# Design review table

One row per finding of the design review of the architecture (2026-12-19), with
the test or run that shows it handled and its result, or "not built yet" with
its row in `signoff/pending`. Runs named here are `make test` (which runs
`signoff run signoff/hvcol.toml`) and the unit tests under `tests/`.

| id | handled by | result | open row |
|---|---|---|---|
| O1 | `hvcol/template.py` draws ThickGateOx, NWell and pSD past the PR boundary by ring half-width + 0.27 / 0.62 / 0.03 um (`tests/test_template.py::test_extensions_past_the_boundary`); signoff `drc` on each lone cell and `abutment` on rows of all six cells | drc: 6 of 6 cells no violation; abutment: no violation on 78 side-by-side junctions in 13 rows (signoff run of 2026-12-19, `make test`) | - |
| O2 | side ring segments one site (0.48 um) wide, centred on the side edges; HVFILL_X1 is one solid tap column; HVFILL_X1 is in the abutment set | abutment passed with HVFILL_X1 among the six cells (same run); which flips signoff placed is its own choice (its note: "a cell meets itself and a sample of the others") | - |
| O3 | not built yet: block (architecture section 11) | - | project:block:column_slice, hvcol:routed |
| O4 | not built yet: shoot-through bench. A probe run on HVINV_X1 shows that source-lead charge holds gate and junction charge (doc/design_review.rst, case 1), so the plan's definition is changed to channel current | probe: source lead -4.90 fC against channel +1.92 fC at tt (`make study-cases`) | project:bench:shoot_through, project:case:1 |
| O5 | not built yet: Qcrit bench and its second check | - | project:bench:qcrit, project:second:qcrit |
| L1 | not built yet: shoot_rise_fC and shoot_fall_fC rows | - | project:bench:shoot_through, project:fault:swapped_skew |
| L2 | not built yet: EN-edge benches, hand-over bench, disable measurement | - | project:bench:order, project:bench:handover, project:bench:driver_noise |
| L3 | not built yet: order bench with signed gaps | - | project:bench:order, project:fault:no_delay_element |
| L4 | not built yet: pair strikes, sign per state, excursion check | - | project:bench:qcrit |
| L5 | not built yet: rule-table acceptance with isolated LU windows; the table keeps LU.c/LU.c1/LU.d/LU.d1 at 6.00 um and LU.a/LU.b at 20.00 um (`doc/rules.md`) | - | project:ruletest:R7, project:ruletest:LU.* |
| B1 | not built yet: characterisation and its run-count table | - | project:budget:characterise, hvcol:liberty, hvcol:arcs |
| B2 | library configuration has tt and ss only (`signoff/hvcol.toml`); no sf/fs/ff Liberty | tt and ss only in the configuration | project:corner:ff, project:study:speed_select |
| B3 | not built yet: no fault is listed | - | project:fault:* |
| B4 | not built yet: HVTBUF_X4/X8 | - | project:cell:HVTBUF_X4, project:cell:HVTBUF_X8 |
| B5 | no GDS input is committed: `tests/test_repo.py::test_no_built_layout_or_waveform_is_tracked` fails if `git ls-files` lists a GDS, OAS, DEF, ODB, SPEF, RAW or VCD file; planted HR cases (JSON rectangle lists in tests/cases/) come with the HR checks | test passes on this tree | project:check:HR.RING |
