"""HVCOLDRV_X4 segmented column driver."""
from __future__ import annotations

from dataclasses import dataclass, field

from .. import template as T
from ..devices import MosRow
from ..draw import Layout, rnm
from .registry import CellDef, register

# Islands left to right, each an NMOS and a PMOS row on one x origin: (name, NMOS row, PMOS
# row), a row being (finger width nm, source/drain nets, gate nets) or None. The gating and
# the pull-up side come first, then the output stage, then the pull-down side mirrored.
ISLANDS = [
    ("inputs", (500, ["A_N", "VSS", "EN_N"], ["A", "EN"]),
               (1000, ["A_N", "VDD", "EN_N"], ["A", "EN"])),
    ("nand_dn", (1000, ["VSS", "DN_S", "DN_N"], ["A_N", "EN"]),
                (3000, ["VDD", "DN_N", "VDD"], ["A_N", "EN"])),
    ("nor_up", (2000, ["VSS", "UP", "VSS"], ["A_N", "EN_N"]),
               (2000, ["VDD", "UP_S", "UP"], ["A_N", "EN_N"])),
    ("delay_up1", (300, ["UP_M1", "VSS", "UP_D1"], ["UP", "UP_M1"]),
                  (600, ["UP_M1", "VDD", "UP_D1"], ["UP", "UP_M1"])),
    ("cap_up1", (2000, ["VSS", "VSS", "VSS"], ["UP_M1", "UP_M1"]), None),
    ("pre_gp2", (600, ["VSS", "GP2_S", "GP2"], ["UP", "UP_D1"]),
                (3000, ["VDD", "GP2", "VDD", "GP2"], ["UP", "UP_D1", "EN"])),
    ("delay_up2", (300, ["UP_M2", "VSS", "UP_D2"], ["UP_D1", "UP_M2"]),
                  (600, ["UP_M2", "VDD", "UP_D2"], ["UP_D1", "UP_M2"])),
    ("cap_up2", (2000, ["VSS", "VSS", "VSS"], ["UP_M2", "UP_M2"]), None),
    ("pre_gp3", (600, ["VSS", "GP3_S", "GP3"], ["UP", "UP_D2"]),
                (3000, ["VDD", "GP3", "VDD", "GP3"], ["UP", "UP_D2", "EN"])),
    ("pre_gp1", (300, ["VSS", "GP1"], ["UP"]),
                (3000, ["VDD", "GP1", "VDD"], ["UP", "EN"])),
    # Output segments as equal fingers, ordered so that no segment gate's Metal2 crosses
    # another's track: pull-up 1, 3, 2 and pull-down 2, 3, 1 from the left.
    ("output", (500, ["VSS", "Z"] * 4 + ["VSS"], ["GN2"] * 3 + ["GN3"] * 3 + ["GN1"] * 2),
               (1000, ["VDD", "Z"] * 4 + ["VDD"], ["GP1"] * 2 + ["GP3"] * 3 + ["GP2"] * 3)),
    ("pre_gn1", (2000, ["VSS", "GN1"], ["DN_N"]),
                (300, ["VDD", "GN1"], ["DN_N"])),
    ("pre_gn3", (2000, ["VSS", "GN3", "VSS"], ["DN_N", "DN_D2"]),
                (600, ["VDD", "GN3_S", "GN3"], ["DN_N", "DN_D2"])),
    ("cap_dn2", None, (2000, ["VDD", "VDD", "VDD"], ["DN_M2", "DN_M2"])),
    ("delay_dn2", (300, ["DN_D2", "VSS", "DN_M2"], ["DN_M2", "DN_D1"]),
                  (600, ["DN_D2", "VDD", "DN_M2"], ["DN_M2", "DN_D1"])),
    ("pre_gn2", (2000, ["VSS", "GN2", "VSS"], ["DN_N", "DN_D1"]),
                (600, ["VDD", "GN2_S", "GN2"], ["DN_N", "DN_D1"])),
    ("cap_dn1", None, (2000, ["VDD", "VDD", "VDD"], ["DN_M1", "DN_M1"])),
    ("delay_dn1", (300, ["DN_D1", "VSS", "DN_M1"], ["DN_M1", "DN_N"]),
                  (600, ["DN_D1", "VDD", "DN_M1"], ["DN_M1", "DN_N"])),
]

# HVCOLDRV_X8: the islands of HVCOLDRV_X4 with every device doubled in fingers, but for the
# first inverter and the capacitor of each delay element (doc/coldrv.md)
ISLANDS_X8 = [
    ("inputs", (500, ["VSS", "A_N", "VSS", "EN_N", "VSS"], ["A", "A", "EN", "EN"]),
               (1000, ["VDD", "A_N", "VDD", "EN_N", "VDD"], ["A", "A", "EN", "EN"])),
    ("nand_dn", (1000, ["VSS", "DN_S", "DN_N", "DN_T", "VSS"], ["A_N", "EN", "EN", "A_N"]),
                (3000, ["VDD", "DN_N", "VDD", "DN_N", "VDD"], ["A_N", "EN", "EN", "A_N"])),
    ("nor_up", (2000, ["VSS", "UP", "VSS", "UP", "VSS"], ["A_N", "EN_N", "EN_N", "A_N"]),
               (2000, ["VDD", "UP_S", "UP", "UP_T", "VDD"], ["A_N", "EN_N", "EN_N", "A_N"])),
    ("delay_up1", (300, ["UP_M1", "VSS", "UP_D1", "VSS"], ["UP", "UP_M1", "UP_M1"]),
                  (600, ["UP_M1", "VDD", "UP_D1", "VDD"], ["UP", "UP_M1", "UP_M1"])),
    ("cap_up1", (2000, ["VSS", "VSS", "VSS"], ["UP_M1", "UP_M1"]), None),
    ("pre_gp2", (600, ["VSS", "GP2_S", "GP2", "GP2_T", "VSS"], ["UP", "UP_D1", "UP_D1", "UP"]),
                (3000, ["VDD", "GP2", "VDD", "GP2", "VDD", "GP2", "VDD"],
                 ["UP", "UP_D1", "UP_D1", "UP", "EN", "EN"])),
    ("delay_up2", (300, ["UP_M2", "VSS", "UP_D2", "VSS"], ["UP_D1", "UP_M2", "UP_M2"]),
                  (600, ["UP_M2", "VDD", "UP_D2", "VDD"], ["UP_D1", "UP_M2", "UP_M2"])),
    ("cap_up2", (2000, ["VSS", "VSS", "VSS"], ["UP_M2", "UP_M2"]), None),
    ("pre_gp3", (600, ["VSS", "GP3_S", "GP3", "GP3_T", "VSS"], ["UP", "UP_D2", "UP_D2", "UP"]),
                (3000, ["VDD", "GP3", "VDD", "GP3", "VDD", "GP3", "VDD"],
                 ["UP", "UP_D2", "UP_D2", "UP", "EN", "EN"])),
    ("pre_gp1", (300, ["VSS", "GP1", "VSS"], ["UP", "UP"]),
                (3000, ["VDD", "GP1", "VDD", "GP1", "VDD"], ["UP", "UP", "EN", "EN"])),
    ("output", (500, ["VSS", "Z"] * 8 + ["VSS"], ["GN2"] * 6 + ["GN3"] * 6 + ["GN1"] * 4),
               (1000, ["VDD", "Z"] * 8 + ["VDD"], ["GP1"] * 4 + ["GP3"] * 6 + ["GP2"] * 6)),
    ("pre_gn1", (2000, ["VSS", "GN1", "VSS"], ["DN_N", "DN_N"]),
                (300, ["VDD", "GN1", "VDD"], ["DN_N", "DN_N"])),
    ("pre_gn3", (2000, ["VSS", "GN3", "VSS", "GN3", "VSS"], ["DN_N", "DN_D2", "DN_D2", "DN_N"]),
                (600, ["VDD", "GN3_S", "GN3", "GN3_T", "VDD"], ["DN_N", "DN_D2", "DN_D2", "DN_N"])),
    ("cap_dn2", None, (2000, ["VDD", "VDD", "VDD"], ["DN_M2", "DN_M2"])),
    ("delay_dn2", (300, ["VSS", "DN_D2", "VSS", "DN_M2"], ["DN_M2", "DN_M2", "DN_D1"]),
                  (600, ["VDD", "DN_D2", "VDD", "DN_M2"], ["DN_M2", "DN_M2", "DN_D1"])),
    ("pre_gn2", (2000, ["VSS", "GN2", "VSS", "GN2", "VSS"], ["DN_N", "DN_D1", "DN_D1", "DN_N"]),
                (600, ["VDD", "GN2_S", "GN2", "GN2_T", "VDD"], ["DN_N", "DN_D1", "DN_D1", "DN_N"])),
    ("cap_dn1", None, (2000, ["VDD", "VDD", "VDD"], ["DN_M1", "DN_M1"])),
    ("delay_dn1", (300, ["VSS", "DN_D1", "VSS", "DN_M1"], ["DN_M1", "DN_M1", "DN_N"]),
                  (600, ["VDD", "DN_D1", "VDD", "DN_M1"], ["DN_M1", "DN_M1", "DN_N"])),
]

# Nets carried on a Metal2 track below the NMOS rows or above the PMOS rows, y in nm. Where
# such a net's Metal2 runs down (NMOS side) or up (PMOS side) to its track it crosses every
# lower or higher track at that x, so the order of the tracks follows the order of the
# islands. The others run on the Metal1 channel between the rings.
TRACKS = {
    "UP": 1790, "GN1": 1790, "GN3": 1380, "GN2": 970,
    "GP1": 6700, "GP3": 7110, "GP2": 7520, "DN_N": 9160,
}
CHANNEL = (3810, 4330, 4850)
# Strip vias: as close to the gate pads as M1.b allows, so the tracks have the rest
VIA_N = 2420
VIA_P = 6240
PINS = {"A": ("inputs", 0), "EN": ("nand_dn", 1)}     # gate columns under the pins
SEGMENTS = ("GP1", "GP2", "GP3", "GN1", "GN2", "GN3")
RAILS = ("VDD", "VSS")


@dataclass(frozen=True)
class Column:
    """One Metal2 column of an island: row kind n or p, "sd" or "gate", and the index in the row."""
    island: str
    kind: str
    part: str
    index: int


@dataclass(frozen=True)
class Arc:
    """A stretch of a net's trunk, on the Metal2 track at y = track or on channel line number line.

    It takes the net's columns from the previous arc's end up to the column upto, or to the last
    column, so the column where two arcs meet reaches both.
    """
    track: int | None = None
    line: int | None = None
    upto: Column | None = None


@dataclass(frozen=True)
class Design:
    """A cell drawn from islands: its Metal2 tracks, pin columns and probed nets.

    An island row is (finger width nm, source/drain nets, gate nets), with an optional fourth
    item that shifts the row right by whole source/drain pitches. plate is the output joined by a
    Metal1 plate across the channel and pinned on the output island; routes give a net's trunk
    arc by arc in place of tracks and the channel; double lists the gate nets whose pads take two
    contacts; vias moves a run's via from its middle gate, keyed (island, kind, net).
    """
    islands: list
    tracks: dict[str, int]
    pins: dict[str, tuple[str, int]]
    probes: tuple[str, ...]
    channel: tuple[int, ...] = CHANNEL
    line_pad: int | None = None       # half height of a channel via's Metal1 pad; None: square
    plate: str | None = "Z"
    strip_pins: dict[str, tuple[str, int]] = field(default_factory=dict)
    routes: dict[str, tuple[Arc, ...]] = field(default_factory=dict)
    double: tuple[str, ...] = ()
    vias: dict[tuple[str, str, str], int] = field(default_factory=dict)


@dataclass
class Stop:
    y: int
    via: bool          # a Via1 ends the Metal2 here, else a track does


def _on_track(x: int) -> int:
    return -x % T.M2_PITCH


def _shift(spec) -> int:
    return spec[3] if len(spec) > 3 else 0


def _place(design: Design) -> tuple[dict[str, dict[str, MosRow]], int]:
    """Rows of every island and the cell's width in sites."""
    pitch = T.L + T.SD_MID
    half = T.CNT // 2 + rnm("cnt_enc_act")
    gap = 2 * half + rnm("act_s")
    gate_off = T.CNT // 2 + rnm("cnt_act_s_gat") + T.L // 2
    pin_islands = {island: column for island, column in design.pins.values()}
    strip_islands = {island: column for island, column in design.strip_pins.values()}

    rows: dict[str, dict[str, MosRow]] = {}
    x = T.SD_X0
    for name, nrow, prow in design.islands:
        # put pin columns on a Metal2 track
        n_shift = _shift(nrow) * pitch if nrow else 0
        if name in pin_islands:
            x += _on_track(x + n_shift + gate_off + pin_islands[name] * pitch)
        if name in strip_islands:
            x += _on_track(x + n_shift + strip_islands[name] * pitch)
        if design.plate and name == "output":
            x += _on_track(x + pitch)

        rows[name] = {}
        span = 0
        for kind, spec in (("n", nrow), ("p", prow)):
            if spec is None:
                continue
            w, sd, gates = spec[:3]
            double = tuple(j for j, net in enumerate(gates) if net in design.double)
            rows[name][kind] = MosRow(kind, x + _shift(spec) * pitch, w, list(sd), list(gates), double)
            span = max(span, _shift(spec) + len(sd) - 1)
        x += span * pitch + gap
    right = x - gap + T.SD_X0
    return rows, -(-right // T.SITE)


def _bars(row: MosRow) -> list[tuple[int, int]]:
    """Runs of adjacent gates on one net, joined in poly."""
    runs = []
    start = 0
    for j in range(1, len(row.gates) + 1):
        if j == len(row.gates) or row.gates[j] != row.gates[start]:
            runs.append((start, j - 1))
            start = j
    return runs


def draw_islands(cell: str, design: Design) -> Layout:
    """The cell's rows, wired by Metal2 columns, Metal2 tracks and the Metal1 channel."""
    rows, sites = _place(design)
    lay = T.frame(cell, sites)

    # draw the rows, rail strips to the rails
    for island in rows.values():
        for row in island.values():
            rails = tuple(i for i, net in enumerate(row.sd) if net in RAILS)
            row.draw(lay, to_rail=rails)

    # collect the Metal2 stops of every net, column by column
    columns: dict[tuple[int, str, str], list[Stop]] = {}   # (x, side, net) -> stops
    seen: dict[str, int] = {}
    for island in rows.values():
        for kind, row in island.items():
            for i, net in enumerate(row.sd):
                if net not in RAILS:
                    seen[net] = seen.get(net, 0) + 1
            for first, last in _bars(row):
                seen[row.gates[first]] = seen.get(row.gates[first], 0) + 1

    # gate pads: one via per run of gates, in the run's middle unless the design moves it
    for name, island in rows.items():
        for kind, row in island.items():
            for first, last in _bars(row):
                if last > first:
                    row.gate_bar(lay, first, last)
                net = row.gates[first]
                at = design.vias.get((name, kind, net), (first + last) // 2)
                if not first <= at <= last:
                    raise ValueError(f"{cell}: via of {net} at gate {at} lies outside its run {first}..{last}")
                for j in range(first, last + 1):
                    _, y = row.gate_pad(lay, j, via=(j == at))
                    if j == at:
                        via_y = y
                side = _side(island, kind, row.gate_x(at), net)
                columns.setdefault((row.gate_x(at), side, net), []).append(Stop(via_y, True))

    # strip vias on every routed source/drain strip
    for island in rows.values():
        for kind, row in island.items():
            for i, net in enumerate(row.sd):
                if net in RAILS or seen[net] < 2:
                    continue
                y = VIA_N if kind == "n" else VIA_P
                lay.via1(row.sd_x(i), y, net)
                side = _side(island, kind, row.sd_x(i), net)
                columns.setdefault((row.sd_x(i), side, net), []).append(Stop(y, True))

    # assign channel tracks to the nets of more than one column
    xs_of: dict[str, set[int]] = {}
    for (x, _, net) in columns:
        xs_of.setdefault(net, set()).add(x)
    channel_nets = sorted(net for net, xs in xs_of.items()
                          if net not in design.tracks and net not in design.routes and net != design.plate
                          and len(xs) > 1)
    if channel_nets and any(arc.line is not None for arcs in design.routes.values() for arc in arcs):
        raise ValueError(f"{cell}: {', '.join(channel_nets)} need a route: the channel lines are routed by hand")
    spans = {}
    for (x, _, net) in columns:
        if net in channel_nets:
            lo, hi = spans.get(net, (x, x))
            spans[net] = (min(lo, x), max(hi, x))
    track_of = _assign(cell, design, spans)

    # add the trunk stops
    for (x, side, net), stops in columns.items():
        if net in design.tracks:
            stops.append(Stop(design.tracks[net], False))
        elif net in track_of:
            stops.append(Stop(design.channel[track_of[net]], True))
            _line_via(lay, design, x, design.channel[track_of[net]], net)
        elif net == design.plate:
            for y in design.channel:
                stops.append(Stop(y, True))
                half = rnm("v1_w") // 2
                lay.rect("Via1", x - half, y - half, x + half, y + half)
    arcs = _routes(cell, design, rows, columns, lay)

    # draw the Metal2 columns
    hw = rnm("v1_w") // 2 + rnm("m2_enc_v1")
    cap = rnm("v1_w") // 2 + rnm("m2_endcap_v1")
    for (x, side, net), stops in columns.items():
        low = min(stops, key=lambda s: s.y)
        high = max(stops, key=lambda s: s.y)
        y0 = low.y - (cap if low.via else hw)
        y1 = high.y + (cap if high.via else hw)
        lay.rect("Metal2", x - hw, y0, x + hw, y1, net)

    # draw the tracks and the routed arcs
    by_net: dict[str, list[int]] = {}
    for (x, _, net) in columns:
        by_net.setdefault(net, []).append(x)
    for net, xs in by_net.items():
        if net in design.tracks and len(set(xs)) > 1:
            _trunk(lay, design, net, Arc(track=design.tracks[net]), xs)
        elif net in track_of:
            _trunk(lay, design, net, Arc(line=track_of[net]), xs)
    for net, arc, xs in arcs:
        _trunk(lay, design, net, arc, xs)

    # join the plate net in one Metal1 plate, held to V1.c across the channel for M1.e to the rings
    half = rnm("v1_w") // 2
    if design.plate:
        zs = by_net[design.plate]
        lay.rect("Metal1", min(zs) - half - rnm("v1_endcap_m1"), design.channel[0] - half - rnm("v1_enc_m1"),
                 max(zs) + half + rnm("v1_endcap_m1"), design.channel[-1] + half + rnm("v1_enc_m1"), design.plate)

    # label the pins and the probed nets
    mid = (T.Y_PTAP + T.Y_NTAP) // 2
    track = round(mid / T.TRACK) * T.TRACK
    for net, (island, j) in design.pins.items():
        lay.pin(net, "Metal2", rows[island]["n"].gate_x(j), track)
    for net, (island, i) in design.strip_pins.items():
        lay.pin(net, "Metal2", rows[island]["n"].sd_x(i), track)
    if design.plate:
        lay.pin(design.plate, "Metal2", rows["output"]["n"].sd_x(1), track)
    for net in design.probes:
        _probe(cell, design, rows, columns, arcs, lay, net)

    lay.check_spacing()
    return lay


def _probe(cell: str, design: Design, rows, columns, arcs, lay: Layout, net: str) -> None:
    """Label a probed net on its Metal2 track, else on its channel line, else on its strip.

    A net on channel lines alone has no Metal2 trunk, and a net of one strip has no column.
    """
    if net in design.tracks:
        x = next(x for (x, _, n) in columns if n == net)
        lay.probe(net, "Metal2", x, design.tracks[net])
        return
    routed = [(arc, xs) for n, arc, xs in arcs if n == net]
    for arc, xs in routed:
        if arc.track is not None:
            lay.probe(net, "Metal2", min(xs), arc.track)
            return
    for arc, xs in routed:
        lay.probe(net, "Metal1", min(xs), design.channel[arc.line])
        return
    for island in rows.values():
        for row in island.values():
            if net in row.sd:
                low, high = row.sd_span()
                lay.probe(net, "Metal1", row.sd_x(row.sd.index(net)), (low + high) // 2)
                return
    raise ValueError(f"{cell}: probed net {net} has no track, channel line or strip")


def _routes(cell: str, design: Design, rows, columns, lay: Layout) -> list[tuple[str, Arc, list[int]]]:
    """Each routed net's arcs with the columns they take; add their stops and channel vias."""
    out = []
    for net, arcs in design.routes.items():
        xs = sorted({x for (x, _, n) in columns if n == net})
        if len(xs) < 2:
            raise ValueError(f"{cell}: routed net {net} has {len(xs)} column")
        start = xs[0]
        for k, arc in enumerate(arcs):
            # take the columns up to the arc's end
            end = xs[-1] if arc.upto is None else _column_x(rows, arc.upto)
            if end not in xs or end <= start or (arc.upto is None) != (k == len(arcs) - 1):
                raise ValueError(f"{cell}: arc {k} of {net} does not end on a column of {net} past its start")
            taken = [x for x in xs if start <= x <= end]
            start = end

            # stop each column on the arc
            for (x, side, n), stops in columns.items():
                if n != net or x not in taken:
                    continue
                if arc.track is not None:
                    stops.append(Stop(arc.track, False))
                else:
                    stops.append(Stop(design.channel[arc.line], True))
                    _line_via(lay, design, x, design.channel[arc.line], net)
            out.append((net, arc, taken))
    return out


def _column_x(rows, column: Column) -> int:
    row = rows[column.island][column.kind]
    return row.sd_x(column.index) if column.part == "sd" else row.gate_x(column.index)


def _line_via(lay: Layout, design: Design, x: int, y: int, net: str) -> None:
    """Via1 onto a channel line, with a square pad, or one held to V1.c across the line."""
    if design.line_pad is None:
        lay.via1(x, y, net)
        return
    half = rnm("v1_w") // 2
    lay.rect("Via1", x - half, y - half, x + half, y + half)
    along = half + rnm("v1_endcap_m1")
    lay.rect("Metal1", x - along, y - design.line_pad, x + along, y + design.line_pad, net)


def _trunk(lay: Layout, design: Design, net: str, arc: Arc, xs: list[int]) -> None:
    """A Metal2 track or a Metal1 channel line joining the columns at xs."""
    if arc.track is not None:
        hw = rnm("v1_w") // 2 + rnm("m2_enc_v1")
        lay.rect("Metal2", min(xs) - hw, arc.track - hw, max(xs) + hw, arc.track + hw, net)
    else:
        y = design.channel[arc.line]
        line = T.CNT // 2
        lay.rect("Metal1", min(xs), y - line, max(xs), y + line, net)


def _side(island: dict[str, MosRow], kind: str, x: int, net: str) -> str:
    """Share one Metal2 column between the rows where both carry the net at x."""
    other = island.get("p" if kind == "n" else "n")
    if other is None:
        return kind
    at_other = [g for j, g in enumerate(other.gates) if other.gate_x(j) == x]
    at_other += [s for i, s in enumerate(other.sd) if other.sd_x(i) == x]
    return "np" if net in at_other else kind


def _assign(cell: str, design: Design, spans: dict[str, tuple[int, int]]) -> dict[str, int]:
    """Channel track of each net, left edge first; too many nets at one x is an error."""
    pad = rnm("v1_w") // 2 + rnm("v1_endcap_m1")
    clear = 2 * pad + rnm("m1_s")
    ends = [None] * len(design.channel)
    track_of = {}
    for net, (lo, hi) in sorted(spans.items(), key=lambda item: item[1]):
        for t, end in enumerate(ends):
            if end is None or lo - end >= clear:
                track_of[net] = t
                ends[t] = hi
                break
        else:
            raise ValueError(f"{cell}: no channel track left for {net} at x = {lo / 1000} um")
    return track_of


def _register(cell: str, design: Design) -> None:
    register(CellDef(cell, ("A", "EN", "Z", "VDD", "VSS"),
                     {"A": "INPUT", "EN": "INPUT", "Z": "OUTPUT TRISTATE", "VDD": "INOUT", "VSS": "INOUT"},
                     {"Z": "A"}, lambda: draw_islands(cell, design), "logic", three_state={"Z": "!EN"},
                     probes=design.probes, about="segmented three-state column driver, Z = EN ? A : z"))


_register("HVCOLDRV_X4", Design(ISLANDS, TRACKS, PINS, SEGMENTS))
_register("HVCOLDRV_X8", Design(ISLANDS_X8, TRACKS, PINS, SEGMENTS))
