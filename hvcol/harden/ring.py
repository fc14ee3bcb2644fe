"""HR.RING: closed tie rings round every gate."""
from __future__ import annotations

from dataclasses import dataclass, field
from fractions import Fraction

import klayout.db as db

from ..rules import v
from .layout import Cell, net_label
from .result import Result

RULE = "HR.RING"

# tie kind: (device kind, supply net, contact limit rule)
TIES = {"ptap1": ("NMOS", "VSS", "lu_ptap_ext"), "ntap1": ("PMOS", "VDD", "lu_ntap_ext")}
TIE_OF = {device: tie for tie, (device, _, _) in TIES.items()}
ARTICLE = {"ptap1": "a ptap1", "ntap1": "an ntap1"}


@dataclass
class Ring:
    tie: str
    polygon: db.Polygon
    holes: db.Region
    contacts: list[db.Box] = field(default_factory=list)
    net: str | None = None


def check(cell: Cell, storage=None) -> Result:
    result = Result(cell.name, RULE)
    rings = find_rings(cell, result)
    gates = cell.gates()

    # report thin and straddling gates
    for device, region in (("NMOS ", gates.nmos), ("PMOS ", gates.pmos), ("", gates.straddling)):
        for gate in region.not_inside(cell.region["ThickGateOx"]).each():
            result.fail(f"{device}gate at {cell.centre(gate.bbox())} is outside ThickGateOx")
    for gate in gates.straddling.each():
        result.fail(f"gate at {cell.centre(gate.bbox())} straddles the NWell edge, so it is neither NMOS nor PMOS")

    # check the ring round each gate
    count = 0
    for device, region in (("NMOS", gates.nmos), ("PMOS", gates.pmos)):
        for gate in region.each():
            count += 1
            problem = _ring_problem(device, gate, rings)
            if problem:
                result.fail(f"{device} gate at {cell.centre(gate.bbox())} {problem}")

    # summarise
    count += gates.straddling.count()
    ring_text = f"{len(rings)} ring{'' if len(rings) == 1 else 's'}"
    if count == 0:
        result.summary = f"no gate to check, {ring_text}"
    else:
        result.summary = f"{ring_text}, {count} gate{'' if count == 1 else 's'}"
    return result


def _ring_problem(device: str, gate: db.Polygon, rings: list[Ring]) -> str | None:
    """Why a gate is not in a good ring, or None when it is."""
    tie = TIE_OF[device]
    supply = TIES[tie][1]
    around = [r for r in rings if not db.Region(gate).inside(r.holes).is_empty()]
    right_kind = [r for r in around if r.tie == tie]
    if any(r.net == supply for r in right_kind):
        return None
    if right_kind:
        nets = sorted({f"net {r.net}" if r.net else "an unlabelled net" for r in right_kind})
        return f"is inside {ARTICLE[tie]} ring on {' and '.join(nets)}, not {supply}"
    if around:
        return f"is inside {ARTICLE[around[0].tie]} ring, not {ARTICLE[tie]} ring"
    return f"is not inside a closed {tie} ring"


def find_rings(cell: Cell, result: Result) -> list[Ring]:
    """Tie Activ polygons with a hole, with their contacts and net; report their own faults."""
    layers = cell.region
    diffusion = layers["Activ"] - layers["GatPoly"]
    kinds = {"ptap1": (diffusion & layers["pSD"]) - layers["NWell"],
             "ntap1": (diffusion & layers["NWell"]) - layers["pSD"]}
    contacted = layers["Cont"].interacting(layers["Metal1"])

    rings = []
    for tie, region in kinds.items():
        for polygon in region.merged().each():
            if polygon.holes() == 0:
                continue
            holes = db.Region([db.Polygon(list(polygon.each_point_hole(i))) for i in range(polygon.holes())])
            ring = Ring(tie, polygon, holes)
            rings.append(ring)

            # find its contacts and net
            ring.contacts = [contact.bbox() for contact in contacted.interacting(db.Region(polygon)).each()]
            where = cell.centre(polygon.bbox())
            if not ring.contacts:
                result.fail(f"{tie} ring at {where} has no contact to Metal1")
                continue
            nets = cell.nets()
            labels = {net_label(nets.l2n.probe_net(nets.cont, box.center())) for box in ring.contacts}
            ring.net = labels.pop() if len(labels) == 1 else None

            # check the contact spacing along the ring
            _check_spacing(cell, ring, result)
    return rings


def _check_spacing(cell: Cell, ring: Ring, result: Result) -> None:
    line = centre_line(ring.polygon)
    if line is None:
        result.fail(f"{ring.tie} ring at {cell.centre(ring.polygon.bbox())} is not a plain ring of one hole "
                    f"with parallel edges, so its contact spacing cannot be measured")
        return
    limit = cell.units(v(TIES[ring.tie][2]))
    for length, start, end in gaps(line, ring.contacts):
        if length > 2 * limit:
            half = [Fraction(n, 2) for n in (length, *start, *end)]
            result.fail(f"{ring.tie} ring contacts {cell.um(half[0])} um apart along the ring "
                        f"from {cell.at(*half[1:3])} to {cell.at(*half[3:5])}, over {cell.um(limit)} um")


# Contact spacing is measured along the ring's centre line, the closed path
# halfway between its outer and inner edges. Each contact covers the stretch
# of centre line beside it (its extent along the segment it sits on; a contact
# in a corner covers both legs). A gap is the centre-line length between the
# facing edges of two neighbouring contacts. Coordinates are doubled so the
# halfway points stay whole.

@dataclass
class Segment:
    a: tuple[int, int]       # centre-line start, doubled units
    b: tuple[int, int]       # centre-line end
    band: tuple[int, int, int, int]   # box of the ring part beside it, doubled
    start: int               # arc length at a


def centre_line(polygon: db.Polygon) -> list[Segment] | None:
    """The centre line of a one-hole Manhattan ring whose outer and inner edges pair up; else None."""
    if polygon.holes() != 1:
        return None
    hull = _clockwise([(p.x, p.y) for p in polygon.each_point_hull()])
    hole = _clockwise([(p.x, p.y) for p in polygon.each_point_hole(0)])
    n = len(hull)
    if len(hole) != n:
        return None

    # pair outer and inner edges
    best = None
    for shift in range(n):
        inner = hole[shift:] + hole[:shift]
        if all(_direction(hull[i], hull[(i + 1) % n]) == _direction(inner[i], inner[(i + 1) % n]) for i in range(n)):
            cost = sum(abs(hx - ix) + abs(hy - iy) for (hx, hy), (ix, iy) in zip(hull, inner))
            if best is None or cost < best[0]:
                best = (cost, inner)
    if best is None or any(_direction(hull[i], hull[(i + 1) % n]) is None for i in range(n)):
        return None
    inner = best[1]

    # build the segments with their bands
    mid = [(hx + ix, hy + iy) for (hx, hy), (ix, iy) in zip(hull, inner)]
    segments, length = [], 0
    for i in range(n):
        j = (i + 1) % n
        corners = [hull[i], hull[j], inner[j], inner[i]]
        xs = [2 * x for x, _ in corners]
        ys = [2 * y for _, y in corners]
        segments.append(Segment(mid[i], mid[j], (min(xs), min(ys), max(xs), max(ys)), length))
        length += abs(mid[j][0] - mid[i][0]) + abs(mid[j][1] - mid[i][1])
    return segments


def gaps(segments: list[Segment], contacts: list[db.Box]):
    """Each stretch of centre line between neighbouring contacts: (length, start, end), doubled units."""
    total = sum(abs(seg.b[0] - seg.a[0]) + abs(seg.b[1] - seg.a[1]) for seg in segments)

    # cover the centre line beside each contact
    spans = []
    for contact in contacts:
        box = (2 * contact.left, 2 * contact.bottom, 2 * contact.right, 2 * contact.top)
        for segment in segments:
            band = segment.band
            if box[0] >= band[2] or box[2] <= band[0] or box[1] >= band[3] or box[3] <= band[1]:
                continue
            axis = 0 if segment.a[1] == segment.b[1] else 1
            a, b = segment.a[axis], segment.b[axis]
            low, high = min(a, b), max(a, b)
            first, last = max(box[axis], low), min(box[axis + 2], high)

            # a contact past the segment end covers only that end
            if first > last:
                first = last = low if box[axis + 2] < low else high
            if a <= b:
                spans.append((segment.start + first - a, segment.start + last - a))
            else:
                spans.append((segment.start + a - last, segment.start + a - first))
    if not spans:
        return [(total, _point(segments, 0), _point(segments, 0))]

    # merge the covered spans
    spans.sort()
    merged = [list(spans[0])]
    for first, last in spans[1:]:
        if first <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], last)
        else:
            merged.append([first, last])

    # measure between them, round the loop
    out = []
    for k, (_, end) in enumerate(merged):
        following = merged[(k + 1) % len(merged)][0]
        length = following - end if k + 1 < len(merged) else following + total - end
        if length > 0:
            out.append((length, _point(segments, end % total), _point(segments, following % total)))
    return out


def _point(segments: list[Segment], arc: int) -> tuple[int, int]:
    for segment in segments:
        a, b = segment.a, segment.b
        if arc <= segment.start + abs(b[0] - a[0]) + abs(b[1] - a[1]):
            along = arc - segment.start
            dx, dy = (b[0] > a[0]) - (b[0] < a[0]), (b[1] > a[1]) - (b[1] < a[1])
            return a[0] + dx * along, a[1] + dy * along
    return segments[0].a


def _direction(p, q):
    dx, dy = q[0] - p[0], q[1] - p[1]
    if dx and dy:
        return None
    return ((dx > 0) - (dx < 0), (dy > 0) - (dy < 0))


def _clockwise(points):
    area2 = sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]))
    return points if area2 < 0 else points[::-1]
