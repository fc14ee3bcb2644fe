# hive-columns

Radiation-hardened 3.3 V column cells for IHP SG13G2, built from thick-oxide
devices (`sg13_hv_nmos`, `sg13_hv_pmos`, L = 0.45 um) for the column logic of a
pixel-detector read-out chip that sits beside charge amplifiers. Every cell
carries its own closed guard rings (ptap1 round the NMOS, ntap1 round the
PMOS) on its own site `HVColSite` (0.48 um x 9.66 um, 23 Metal1 tracks); the
rows do not abut `sg13g2_stdcell`.

Layouts are gdstk polygons computed from one rule table (`hvcol/rules.py`).
Views: hand-written CDL (`cdl/`), generated LEF (`lef/`); Liberty and Verilog
from the project's own ngspice runs come next (see `signoff/pending`).

## Cells built so far

| cell | function | size (um) | area (um2) |
|---|---|---|---|
| HVINV_X1 | Y = !A | 2.88 x 9.66 | 27.82 |
| HVTIE_X1 | HI = 1, LO = 0, each through a transistor | 2.88 x 9.66 | 27.82 |
| HVTAP_X1 | tap, end cap | 0.96 x 9.66 | 9.27 |
| HVFILL_X1 / X2 / X4 | filler | 0.48 / 0.96 / 1.92 x 9.66 | 4.64 / 9.27 / 18.55 |

Areas: width x height from LEF, equal to the GDS prBoundary and to signoff's
`CELL.area_um2` (`make area`, run of `make test`).

## Set-up and use

    make library     # build every cell's GDS and LEF, extract, then `signoff run signoff/hvcol.toml`
    make test        # the own unit tests, then the same as `make library`

Both work on a fresh clone: they make `.venv` with the pinned Python packages
of `pyproject.toml` (gdstk, klayout, numpy, pytest). Other steps:
`make gds`, `make lef`, `make extract`, `make signoff`, `make area`, `make report`.
`python -m hvcol build [CELL...]` writes `build/gds/CELL.gds`.

Each step prints its minutes against its line in the CI budget and fails when
over it; `make report` prints the table and signoff's seconds per check.

## Tools it needs

- `signoff`, the installed sign-off command: DRC, abutment, LVS, extraction,
  LEF, Liberty re-simulation, logic, benches, faults, rebuilt views. It is the
  project's sign-off. Its last line is the verdict: only **SIGNOFF PASS** is
  signed off. **SIGNOFF OPEN** means that everything that failed is listed in
  `signoff/pending`, which is still open.
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` (KLayout DRC deck, ngspice models).
- KLayout, Magic, Netgen and ngspice (used by `signoff`), GNU make, Python 3.11 or newer.

`.ci/run` installs the Debian packages it uses, runs `make test` and prints
`signoff/pending`.

## Layout of the repository

    hvcol/        rules.py (the rule table), template.py, draw.py, devices.py, cells/, build.py, lef.py
    cdl/          hand-written CDL, one file per cell
    lef/          generated LEF (python -m hvcol lef), one per cell and the site
    signoff/      hvcol.toml (configuration), pending (open items)
    doc/          template.md, rules.md (generated), review.md, design_review.rst, plan.md
    benches/      SPICE benches; studies/ holds the plan-review probe decks (make study-cases)
    tests/        pytest; cases/ (own inputs), fixtures/ (from elsewhere), faults/ (deliberate test bugs)
