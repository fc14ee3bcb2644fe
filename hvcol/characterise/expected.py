"""Expected edges from the committed library."""
from __future__ import annotations

from pathlib import Path

from liberty.parser import parse_liberty

from . import conventions as C
from .jobs import CharacteriseError, Expected, Job

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def read(path: Path) -> dict:
    """Delay and slew tables of each cell whose grid is the characteriser's, in seconds.

    Keyed by cell, then by (output, related pin, timing type). A missing file gives no tables;
    an unreadable one fails.
    """
    if not path.is_file():
        return {}
    try:
        library = parse_liberty(path.read_text())
    except Exception as e:        # the parser raises its own errors
        raise CharacteriseError(f"{path} is unreadable: {e}") from None
    found = {}
    for cell in library.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        grid = C.GRIDS.get(name)
        if grid is None:
            continue
        tables = {}
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                key = (str(pin.args[0]).strip('"'), str(timing["related_pin"]).strip('"'),
                       str(timing["timing_type"] or "combinational"))
                tables[key] = _tables(path, name, timing, grid)
        if all(t is not None for t in tables.values()):
            found[name] = tables
    return found


def _tables(path: Path, cell: str, timing, grid: C.Grid) -> dict | None:
    """The timing group's tables in seconds, or None where its indices are not the grid's."""
    out = {}
    for kind in TABLES:
        groups = timing.get_groups(kind)
        if not groups:
            continue
        table = groups[0]
        try:
            slews = [float(x) for x in table.get_array("index_1")[0]]
            loads = [float(x) for x in table.get_array("index_2")[0]]
            values = table.get_array("values")
        except (TypeError, ValueError, IndexError, AttributeError) as e:
            raise CharacteriseError(f"{path}: {cell} {kind} is unreadable: {e}") from None
        if not (_same(slews, grid.slews_ns) and _same(loads, grid.loads_pf)):
            return None
        if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
            raise CharacteriseError(f"{path}: {cell} {kind} does not fill its indices")
        out[kind] = [[float(v) * C.TIME for v in row] for row in values]
    return out


def _same(a, b) -> bool:
    return len(a) == len(b) and all(abs(x - y) <= 1e-9 * max(abs(y), 1.0) for x, y in zip(a, b))


def of(job: Job, tables: dict) -> tuple:
    """The first and second edge that a job's run is expected to give, or () if unknown."""
    mine = tables.get(job.cell)
    if mine is None or job.kind not in ("arc", "three_state"):
        return ()
    arc = job.arc
    i, j = job.point

    def edge(key, rises: bool, slew: bool = True):
        group = mine.get(key, {})
        delay = group.get("cell_rise" if rises else "cell_fall")
        transition = group.get("rise_transition" if rises else "fall_transition")
        if delay is None or (slew and transition is None):
            return None
        return Expected(delay[i][j], transition[i][j] if slew else None)

    if job.kind == "arc":
        rises = arc.sense == "positive_unate"
        key = (arc.output, arc.pin, "combinational")
        found = (edge(key, rises), edge(key, not rises))
    else:
        # the enabled output goes to the data level; the disable leaves it
        level = dict(arc.side)[next(p for p, _ in arc.side if p != arc.pin)]
        found = (edge((arc.output, arc.pin, "three_state_enable"), level == 1),
                 edge((arc.output, arc.pin, "three_state_disable"), level == 0, slew=False))
    return found if all(found) else ()
