"""Cell definitions and their registry."""
from __future__ import annotations

from dataclasses import dataclass, field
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
    three_state: dict = field(default_factory=dict)   # output -> Liberty three_state (disabled when true)
    latch: dict = field(default_factory=dict)         # Liberty latch group: enable, data_in, clear; state IQ
    pairs: tuple[tuple[str, str], ...] = ()           # storage nodes that hold one value, kept apart in Activ


REGISTRY: dict[str, CellDef] = {}


def register(cell: CellDef) -> CellDef:
    if cell.name in REGISTRY:
        raise ValueError(f"cell {cell.name} registered twice")
    if cell.name.lower().startswith("sg13g2"):
        raise ValueError(f"cell {cell.name}: kit cell names are not ours to use")
    for p in cell.ports:
        if p not in cell.directions:
            raise ValueError(f"cell {cell.name}: port {p} has no direction")
    for pair in cell.pairs:
        if len(pair) != 2 or not set(pair) <= set(cell.storage):
            raise ValueError(f"cell {cell.name}: pair {pair} is not two of its storage nodes")
    for out in cell.three_state:
        if cell.directions.get(out) != "OUTPUT TRISTATE":
            raise ValueError(f"cell {cell.name}: three-state output {out} is not OUTPUT TRISTATE")
    REGISTRY[cell.name] = cell
    return cell
