"""Node spacing of storage pairs."""
from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

from .. import cells
from ..draw import Layout
from .distance import closest
from .layout import Cell, CannotRun, read

PASS, FAIL, CANNOT = 0, 1, 2
AGREE_NM = 5          # one manufacturing grid step


class Missing(Exception):
    """A storage node of a pair without source/drain Activ; the message names it."""


def figure(pair: tuple[str, str]) -> str:
    return f"spacing_{pair[0].lower()}{pair[1].lower()}_um"


def drawn(layout: Layout, pairs) -> dict[tuple[str, str], float]:
    """Least distance in nm between the source/drain regions of each pair, from the generator's rows."""
    return {pair: between(layout, *pair) for pair in pairs}


def between(layout: Layout, first: str, second: str) -> float:
    """Least distance in nm between the source/drain regions of any two nets, from the generator's rows."""
    boxes = []
    for net in (first, second):
        found = [region.box for region in layout.regions if region.net == net]
        if not found:
            raise Missing(f"{layout.name}: net {net} has no source/drain Activ in the drawn rows")
        boxes.append(found)
    return min(_box_distance(a, b) for a in boxes[0] for b in boxes[1])


def read_back(cell: Cell, pairs) -> dict[tuple[str, str], float]:
    """The same distances in nm from the GDS: each net's Activ outside GatPoly, named by its labels."""
    nets = cell.nets()
    nm = float(cell.dbu) * 1000
    out = {}
    for pair in pairs:
        polygons = []
        for node in pair:
            found = [net for net in nets.circuit.each_net() if node in net.name.split(",")]
            if not found:
                raise Missing(f"{cell.name}: storage node {node} has no label in the layout")
            shapes = [polygon for net in found for polygon in nets.l2n.shapes_of_net(net, nets.sd, True).merged().each()]
            if not shapes:
                raise Missing(f"{cell.name}: storage node {node} reaches no source/drain Activ")
            polygons.append(shapes)
        square = min(closest(a, b)[0] for a in polygons[0] for b in polygons[1])
        out[pair] = math.sqrt(square) * nm
    return out


def _box_distance(a, b) -> float:
    dx = max(0, b[0] - a[2], a[0] - b[2])
    dy = max(0, b[1] - a[3], a[1] - b[3])
    return math.hypot(dx, dy)


def check(path, pairs=None, layout: Layout | None = None) -> tuple[int, list[str]]:
    """Verdict and report lines for one GDS; pairs and layout default to the cell registry's."""
    cell = read(path)
    if pairs is None or layout is None:
        try:
            cdef = cells.get(cell.name)
        except cells.UnknownCell:
            raise CannotRun(f"{cell.name} is not in the cell registry") from None
        pairs = cdef.pairs if pairs is None else pairs
        if not pairs:
            return PASS, [f"{cell.name}: no storage pair"]
        layout = cdef.generate() if layout is None else layout

    # measure both ways
    try:
        ours = drawn(layout, pairs)
        theirs = read_back(cell, pairs)
    except Missing as error:
        return FAIL, [f"{error}"]

    # compare them pair by pair
    verdict, lines = PASS, []
    for pair in pairs:
        apart = abs(ours[pair] - theirs[pair])
        lines.append(f"{cell.name}: {figure(pair)} = {ours[pair] / 1000:.3f} "
                     f"(read back from the GDS: {theirs[pair] / 1000:.3f}, {apart / 1000:.3f} um apart)")
        if apart > AGREE_NM:
            verdict = FAIL
            lines.append(f"{cell.name}: {pair[0]} to {pair[1]} drawn and read back differ by more than "
                         f"{AGREE_NM / 1000:.3f} um")
    return verdict, lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m hvcol.harden.spacing",
                                     description="Least Activ distance between the storage nodes of each same-state "
                                                 "pair, from the generator and read back from the GDS.")
    parser.add_argument("gds", nargs="+", metavar="GDS")
    args = parser.parse_args(argv)

    # check each file
    worst, failed, cannot = PASS, 0, 0
    for path in args.gds:
        try:
            verdict, lines = check(Path(path))
        except CannotRun as error:
            print(f"{path}: cannot run: {error}", file=sys.stderr)
            worst, cannot = CANNOT, cannot + 1
            continue
        for line in lines:
            print(line, flush=True)
        if verdict != PASS:
            worst, failed = max(worst, verdict), failed + 1

    # close with the count
    print(f"spacing: {len(args.gds)} GDS, {failed} failed, {cannot} could not run")
    return worst


if __name__ == "__main__":
    sys.exit(main())
