"""Acceptance cases and their windows."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .. import rules
from ..layers import LAYERS
from ..rules import Rule
from . import diffusion, interconnect, latchup
from .shapes import STEP, Box, RuletestError, box, ntap, ptap

TOP = "RULETEST"
PITCH = 16000                # window pitch
PER_ROW = 10
LU_PITCH = 50000             # latch-up windows, beyond the 20 um reach of LU.a and LU.b
LU_ROW = -60000              # latch-up row, far below every other tie
WINDOW = (-1500, -1500, 13500, 13500)
LU_WINDOW = (-3000, -3000, 35000, 13500)

STRUCTURES = {**diffusion.STRUCTURES, **interconnect.STRUCTURES, **latchup.STRUCTURES}
OWN_OXIDE = diffusion.OWN_OXIDE


@dataclass
class Case:
    rule: Rule
    side: str                    # at, under, over
    delta: int
    shapes: list[Box]
    latchup: bool = False
    origin: tuple[int, int] = (0, 0)
    window: tuple[int, int, int, int] = (0, 0, 0, 0)
    drawn: tuple[int, int] | None = None     # an area window's rectangle at the value, nm

    @property
    def label(self) -> str:
        return f"{self.rule.kit_rule} {self.side}"


def sides(rule: Rule) -> list[tuple[str, int]]:
    """The at-value case and the one or two cases a grid step past it."""
    if rule.kind == "max":
        return [("at", 0), ("over", STEP)]
    if rule.kind == "exact":
        return [("at", 0), ("under", -STEP), ("over", STEP)]
    return [("at", 0), ("under", -STEP)]


def kit_entries() -> list[Rule]:
    return [r for r in rules.TABLE if r.kit_rule]


def window_ties() -> list[Box]:
    """Each ordinary window's own ptap1 and ntap1, along its lower edge."""
    return ptap(0, 0) + ntap(4000, 0)


def cases() -> list[Case]:
    entries = kit_entries()
    missing = [r.name for r in entries if r.name not in STRUCTURES]
    if missing:
        raise RuletestError(f"no test structure for kit entries: {', '.join(missing)}")

    out: list[Case] = []
    col = 0
    lu_col = 0
    for r in entries:
        structure = STRUCTURES[r.name]
        drawn = structure.sides() if hasattr(structure, "sides") else None
        for side, delta in sides(r):
            shapes = structure(delta)

            # latch-up windows in their own row, far from every tie
            if r.kit_rule.startswith("LU."):
                c = Case(r, side, delta, shapes, latchup=True, drawn=drawn)
                c.origin = (lu_col * LU_PITCH, LU_ROW)
                c.window = LU_WINDOW
                lu_col += 1

            # others with their own ties, inside ThickGateOx unless the rule is about it
            else:
                shapes = shapes + window_ties()
                if r.name not in OWN_OXIDE:
                    shapes.append(box("ThickGateOx", -1000, -1000, 13000, 13000))
                c = Case(r, side, delta, shapes, drawn=drawn)
                c.origin = ((col % PER_ROW) * PITCH, (col // PER_ROW) * PITCH)
                c.window = WINDOW
                col += 1
            out.append(c)
    return out


def write_gds(all_cases: list[Case], path: Path) -> Path:
    """All windows as rectangles in one top cell."""
    import gdstk

    lib = gdstk.Library("ruletest", unit=1e-6, precision=1e-9)
    top = lib.new_cell(TOP)
    for c in all_cases:
        ox, oy = c.origin
        for layer, x0, y0, x1, y1 in c.shapes:
            ly, dt = LAYERS[layer]
            top.add(gdstk.rectangle(((ox + x0) / 1000, (oy + y0) / 1000), ((ox + x1) / 1000, (oy + y1) / 1000),
                                    layer=ly, datatype=dt))
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(path))
    return path
