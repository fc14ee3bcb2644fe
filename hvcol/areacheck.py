"""Hand check of signoff's area figure (architecture section 12, row 'area').

For each cell: width x height from the LEF SIZE, width x height of the
prBoundary box read from the GDS, and signoff's CELL.area_um2 from
report.json must agree.  signoff prints its figures with five significant
digits, so the figure may differ by 0.01 %; LEF and GDS must agree to the grid.

    python -m hvcol.areacheck [--report build/signoff/hvcol/report.json] CELL ...
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

import gdstk

from .layers import LAYERS

FIGURE_REL = 1e-4       # signoff prints five significant digits (report.json held more, e.g. 18.5472)
GRID_AREA = 1e-6        # um2; LEF and GDS are on the same 0.005 um grid


class AreaError(ValueError):
    pass


def lef_size(path: Path, cell: str) -> tuple[float, float]:
    if not path.exists():
        raise AreaError(f"{cell}: no LEF {path}")
    text = path.read_text()
    m = re.search(rf"MACRO\s+{re.escape(cell)}\b(.*?)END\s+{re.escape(cell)}\b", text, re.S)
    if not m:
        raise AreaError(f"{cell}: {path} has no MACRO {cell}")
    s = re.findall(r"^\s*SIZE\s+([-\d.eE+]+)\s+BY\s+([-\d.eE+]+)\s*;", m.group(1), re.M)
    if len(s) != 1:
        raise AreaError(f"{cell}: {path} has {len(s)} readable SIZE lines, not one")
    w, h = float(s[0][0]), float(s[0][1])
    if w <= 0 or h <= 0:
        raise AreaError(f"{cell}: LEF SIZE {w} BY {h} is not positive")
    return w, h


def gds_box(path: Path, cell: str) -> tuple[float, float]:
    if not path.exists():
        raise AreaError(f"{cell}: no GDS {path}")
    try:
        lib = gdstk.read_gds(str(path))
    except Exception as e:  # gdstk raises several types on a damaged file
        raise AreaError(f"{cell}: cannot read {path}: {e}") from None
    cells = {c.name: c for c in lib.cells}
    if cell not in cells:
        raise AreaError(f"{cell}: {path} has no cell {cell}")
    ly, dt = LAYERS["prBoundary"]
    boxes = [p for p in cells[cell].polygons if p.layer == ly and p.datatype == dt]
    if len(boxes) != 1:
        raise AreaError(f"{cell}: {len(boxes)} prBoundary shapes, not one")
    (x0, y0), (x1, y1) = boxes[0].bounding_box()
    return x1 - x0, y1 - y0


def signoff_area(report: Path, cell: str) -> float:
    if not report.exists():
        raise AreaError(f"no signoff report {report}")
    try:
        figs = json.loads(report.read_text())["figures"]
    except (json.JSONDecodeError, KeyError, TypeError) as e:
        raise AreaError(f"{report}: unreadable figures ({e})") from None
    key = f"{cell}.area_um2"
    if key not in figs:
        raise AreaError(f"{cell}: report has no figure {key}")
    return float(figs[key])


def compare(cell: str, lef: tuple[float, float], gds: tuple[float, float], figure: float) -> str:
    a_lef = lef[0] * lef[1]
    a_gds = gds[0] * gds[1]
    if abs(a_lef - a_gds) > GRID_AREA:
        raise AreaError(f"{cell}: LEF area {a_lef:.6f} um2 != GDS prBoundary area {a_gds:.6f} um2")
    if abs(figure - a_lef) > FIGURE_REL * a_lef:
        raise AreaError(f"{cell}: signoff area {figure} um2 != {lef[0]:g} x {lef[1]:g} = {a_lef:.6f} um2")
    return f"{cell}.area_um2 = {a_lef:.4f} (LEF {lef[0]:g} x {lef[1]:g}; GDS {gds[0]:g} x {gds[1]:g}; signoff {figure:g})"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m hvcol.areacheck")
    ap.add_argument("--report", default="build/signoff/hvcol/report.json")
    ap.add_argument("--lef", default="lef/{cell}.lef")
    ap.add_argument("--gds", default="build/gds/{cell}.gds")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    names = a.cells
    if not names:
        from . import cells
        names = [c.name for c in cells.all_cells()]
    try:
        for c in names:
            print(compare(c, lef_size(Path(a.lef.format(cell=c)), c),
                          gds_box(Path(a.gds.format(cell=c)), c),
                          signoff_area(Path(a.report), c)))
    except AreaError as e:
        print(f"areacheck: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
