"""HR.NP: NMOS to PMOS Activ distance."""
from __future__ import annotations

from decimal import ROUND_FLOOR, Decimal
from fractions import Fraction

import klayout.db as db

from ..rules import v
from .layout import Cell
from .result import Result

RULE = "HR.NP"


def check(cell: Cell, storage=None) -> Result:
    result = Result(cell.name, RULE)
    gates = cell.gates()
    limit = cell.units(v("hr_np"))

    # report straddling gates
    for gate in gates.straddling.each():
        result.fail(f"gate at {cell.centre(gate.bbox())} straddles the NWell edge, "
                    f"so its Activ is neither NMOS nor PMOS")

    # take device Activ, not ties
    activ = cell.region["Activ"].merged()
    nmos = list(activ.interacting(gates.nmos).each())
    pmos = list(activ.interacting(gates.pmos).each())
    if not nmos or not pmos:
        result.summary = f"no NMOS and PMOS Activ pair to check: {len(nmos)} NMOS, {len(pmos)} PMOS Activ"
        return result

    # measure every pair, closest first
    pairs = sorted((closest(n, p) for n in nmos for p in pmos), key=lambda pair: pair[0])
    least = pairs[0][0]
    for square, near_n, near_p in pairs:
        if square >= limit * limit:
            break
        result.fail(f"NMOS Activ at {cell.at(*near_n)} is {distance(cell, square)} um "
                    f"from PMOS Activ at {cell.at(*near_p)}, under {cell.um(limit)} um")
    result.summary = (f"least NMOS to PMOS Activ distance {distance(cell, least)} um, "
                      f"{len(nmos)} NMOS and {len(pmos)} PMOS Activ")
    return result


def distance(cell: Cell, square: Fraction) -> str:
    """A distance from its square, in um, cut down to the nm so a miss never prints as the limit."""
    square = Fraction(square)
    length = (Decimal(square.numerator) / Decimal(square.denominator)).sqrt() * cell.dbu
    return f"{length.quantize(Decimal('0.001'), rounding=ROUND_FLOOR):f}"


def closest(a: db.Polygon, b: db.Polygon):
    """Least squared distance between two polygons and the nearest point on each; 0 where they meet."""
    if not (db.Region(a) & db.Region(b)).is_empty():
        box = (db.Region(a) & db.Region(b)).bbox()
        mid = (Fraction(box.left + box.right, 2), Fraction(box.bottom + box.top, 2))
        return Fraction(0), mid, mid
    best = None
    for edge_a in a.each_edge():
        for edge_b in b.each_edge():
            found = _edge_pair(edge_a, edge_b)
            if best is None or found[0] < best[0]:
                best = found
    return best


def _edge_pair(edge_a: db.Edge, edge_b: db.Edge):
    # Edges of disjoint polygons do not cross, so an end point is nearest.
    found = []
    for point, edge, on_a in ((edge_a.p1, edge_b, True), (edge_a.p2, edge_b, True),
                              (edge_b.p1, edge_a, False), (edge_b.p2, edge_a, False)):
        foot = _foot(point, edge)
        square = (point.x - foot[0]) ** 2 + (point.y - foot[1]) ** 2
        found.append((square, (point.x, point.y), foot) if on_a else (square, foot, (point.x, point.y)))
    return min(found, key=lambda item: item[0])


def _foot(point: db.Point, edge: db.Edge):
    """Nearest point on an edge, exact."""
    dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
    square = dx * dx + dy * dy
    if square == 0:
        return Fraction(edge.p1.x), Fraction(edge.p1.y)
    along = Fraction((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy, square)
    along = min(max(along, Fraction(0)), Fraction(1))
    return edge.p1.x + along * dx, edge.p1.y + along * dy
