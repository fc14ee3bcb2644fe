"""GDS build command."""
from __future__ import annotations

from pathlib import Path

import gdstk

from . import cells


def build(names: list[str], out: Path) -> list[Path]:
    # generate all layouts first, so an error writes nothing
    defs = [cells.get(n) for n in names] if names else cells.all_cells()
    layouts = [d.generate() for d in defs]

    # write one library per cell
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for lay in layouts:
        lib = gdstk.Library("hvcol", unit=1e-6, precision=1e-9)
        lib.add(lay.to_gdstk())
        path = out / f"{lay.name}.gds"
        lib.write_gds(str(path))
        written.append(path)
    return written
