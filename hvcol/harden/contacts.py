"""HR.CNT: contacts on storage nodes."""
from __future__ import annotations

import klayout.db as db

from .. import cells
from ..rules import v
from .layout import Cell, CannotRun
from .result import Result

RULE = "HR.CNT"


def storage_nets(cell: Cell, given: list[str] | None) -> tuple[str, ...]:
    """Storage nets given on the command line, else the cell registry's; an unknown cell cannot be checked."""
    if given is not None:
        return tuple(given)
    try:
        return cells.get(cell.name).storage
    except cells.UnknownCell:
        raise CannotRun(f"{cell.name} is not in the cell registry and no --storage was given") from None


def check(cell: Cell, storage: list[str] | None = None) -> Result:
    result = Result(cell.name, RULE)
    names = storage_nets(cell, storage)
    if not names:
        result.summary = "no storage node"
        return result
    need = int(v("hr_cnt"))
    nets = cell.nets()

    # check each storage net
    shapes, least = 0, None
    for name in names:
        found = [net for net in nets.circuit.each_net() if name in net.name.split(",")]
        if not found:
            result.fail(f"storage net {name} has no label in the layout")
            continue
        reached = 0
        for net in found:
            metal = nets.l2n.shapes_of_net(net, nets.metal1, True)
            contacts = nets.l2n.shapes_of_net(net, nets.cont, True).merged().interacting(metal)

            # count contacts per shape
            for layer, what in ((nets.sd, "Activ"), (nets.gatpoly, "GatPoly")):
                for polygon in nets.l2n.shapes_of_net(net, layer, True).merged().each():
                    count = contacts.interacting(db.Region(polygon)).count()
                    reached += 1
                    least = count if least is None else min(least, count)
                    if count < need:
                        result.fail(f"storage net {name} {what} at {cell.centre(polygon.bbox())} has {count} Cont, "
                                    f"under {need}")
        if not reached:
            result.fail(f"storage net {name} reaches no Activ or GatPoly")
        shapes += reached

    # summarise
    plural = "" if len(names) == 1 else "s"
    result.summary = f"{len(names)} storage net{plural} ({', '.join(names)}), {shapes} Activ and GatPoly shapes"
    if least is not None:
        result.summary += f", least {least} Cont"
    return result
