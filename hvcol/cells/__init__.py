"""Cell lookup."""
from __future__ import annotations

from .registry import REGISTRY, CellDef, register  # noqa: F401


class UnknownCell(ValueError):
    pass


def get(name: str) -> CellDef:
    _load()
    try:
        return REGISTRY[name]
    except KeyError:
        raise UnknownCell(f"unknown cell {name!r}; cells are: {', '.join(sorted(REGISTRY))}") from None


def all_cells() -> list[CellDef]:
    _load()
    return [REGISTRY[n] for n in sorted(REGISTRY)]


def _load():
    from . import coldrv, inv, latch, physical, tbuf  # noqa: F401  (registering on import)
