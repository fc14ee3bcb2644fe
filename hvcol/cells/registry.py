"""Cell definitions and their registry."""
from __future__ import annotations

from dataclasses import dataclass
from typing import Callable

from ..draw import Layout


@dataclass(frozen=True)
class CellDef:
    name: str
    ports: tuple[str, ...]                 # CDL order
    directions: dict                       # port -> INPUT, OUTPUT, OUTPUT TRISTATE, INOUT
    function: dict                         # output -> Liberty function ("" for none)
    generate: Callable[[], Layout]
    kind: str                              # logic, tie, tap, fill
    storage: tuple[str, ...] = ()
    probes: tuple[str, ...] = ()
    about: str = ""


REGISTRY: dict[str, CellDef] = {}


def register(cell: CellDef) -> CellDef:
    if cell.name in REGISTRY:
        raise ValueError(f"cell {cell.name} registered twice")
    if cell.name.lower().startswith("sg13g2"):
        raise ValueError(f"cell {cell.name}: kit cell names are not ours to use")
    for p in cell.ports:
        if p not in cell.directions:
            raise ValueError(f"cell {cell.name}: port {p} has no direction")
    REGISTRY[cell.name] = cell
    return cell
