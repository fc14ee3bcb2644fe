"""HVTBUF_X4 three-state buffer."""
from __future__ import annotations

from .. import template as T
from ..devices import MosRow
from ..draw import Layout, rnm
from .coldrv import Design, draw_islands
from .registry import CellDef, register

# Islands left to right: the NAND2 giving GP, the EN inverter, the NOR2 giving GN and the
# output stage. Each island is an NMOS and a PMOS row on one x origin.
WIDTHS = {                     # (NMOS, PMOS) finger widths, nm
    "nand": (2000, 2000),
    "inv": (500, 1000),
    "nor": (1000, 3000),
    "out": (2000, 2000),
}
CHANNEL = (3810, 4330, 4850)    # Metal1 tracks between the rings: A, EN, EN_N
BUS_GP = 8700                   # Metal2 above the PMOS rows
BUS_Z = 9110
# Metal2 below the NMOS rows, its line ends 0.415 um above the edge: the block's rail via
# stacks put Metal2 0.145 um into the cell.
BUS_GN = 560


def _on_track(x: int) -> int:
    """Least shift that puts x on a Metal2 track."""
    return -x % T.M2_PITCH


def _tbuf() -> Layout:
    pitch = T.L + T.SD_MID
    half = T.CNT // 2 + rnm("cnt_enc_act")
    island_gap = 2 * half + rnm("act_s")
    gate_off = T.CNT // 2 + rnm("cnt_act_s_gat") + T.L // 2

    # place the islands, pins A, EN and Z on Metal2 tracks
    x_nand = T.SD_X0 + _on_track(T.SD_X0 + gate_off)
    x_inv = x_nand + 2 * pitch + island_gap
    x_inv += _on_track(x_inv + gate_off)
    x_nor = x_inv + pitch + island_gap
    x_out = x_nor + 2 * pitch + island_gap
    x_out += _on_track(x_out + pitch)
    right = x_out + 4 * pitch + T.SD_X0
    sites = -(-right // T.SITE)
    lay = T.frame("HVTBUF_X4", sites)

    # draw the rows
    rows = {
        "nand_n": MosRow("n", x_nand, WIDTHS["nand"][0], ["VSS", "GP_S", "GP"], ["A", "EN"]),
        "nand_p": MosRow("p", x_nand, WIDTHS["nand"][1], ["VDD", "GP", "VDD"], ["A", "EN"]),
        "inv_n": MosRow("n", x_inv, WIDTHS["inv"][0], ["VSS", "EN_N"], ["EN"]),
        "inv_p": MosRow("p", x_inv, WIDTHS["inv"][1], ["VDD", "EN_N"], ["EN"]),
        "nor_n": MosRow("n", x_nor, WIDTHS["nor"][0], ["VSS", "GN", "VSS"], ["EN_N", "A"]),
        "nor_p": MosRow("p", x_nor, WIDTHS["nor"][1], ["GN", "GN_S", "VDD"], ["EN_N", "A"]),
        "out_n": MosRow("n", x_out, WIDTHS["out"][0], ["VSS", "Z", "VSS"], ["GN", "GN"]),
        "out_p": MosRow("p", x_out, WIDTHS["out"][1], ["VDD", "Z", "VDD", "Z", "VDD"],
                        ["GP", "GP", "GP", "GP"]),
    }
    for row in rows.values():
        rails = tuple(i for i, net in enumerate(row.sd) if net in ("VDD", "VSS"))
        row.draw(lay, to_rail=rails)

    # join the output gates in poly, one via each
    rows["out_n"].gate_bar(lay, 0, 1)
    rows["out_p"].gate_bar(lay, 0, 3)
    for name in ("out_n", "out_p"):
        row = rows[name]
        for j in range(1, len(row.gates)):
            row.gate_pad(lay, j, via=False)
    _, gn_pad = rows["out_n"].gate_pad(lay, 0)
    _, gp_pad = rows["out_p"].gate_pad(lay, 0)
    x_gate_out = rows["out_n"].gate_x(0)

    # join the input gates from NMOS to PMOS
    verticals = {}
    for island in ("nand", "inv", "nor"):
        n, p = rows[f"{island}_n"], rows[f"{island}_p"]
        for j, net in enumerate(n.gates):
            _, y0 = n.gate_pad(lay, j)
            _, y1 = p.gate_pad(lay, j)
            lay.m2_line(n.gate_x(j), y0, y1, net)
            verticals.setdefault(net, []).append(n.gate_x(j))

    # wire EN_N from the inverter's drains
    x, y0 = rows["inv_n"].strip_via(lay, 1)
    _, y1 = rows["inv_p"].strip_via(lay, 1)
    lay.m2_line(x, y0, y1, "EN_N")
    verticals["EN_N"].insert(0, x)

    # join A, EN and EN_N across the channel
    for net, y in zip(("A", "EN", "EN_N"), CHANNEL):
        xs = verticals[net]
        for x in xs:
            lay.via1(x, y, net)
        hw = T.CNT // 2
        lay.rect("Metal1", min(xs), y - hw, max(xs), y + hw, net)

    # wire GP over the PMOS rows to the output gates
    x_gp_n, y = rows["nand_n"].strip_via(lay, 2)
    lay.m2_line(x_gp_n, y, BUS_GP, "GP")
    x_gp_p, y = rows["nand_p"].strip_via(lay, 1)
    lay.m2_line(x_gp_p, y, BUS_GP, "GP")
    lay.m2_line(x_gate_out, gp_pad, BUS_GP, "GP")
    _bus(lay, x_gp_p, x_gate_out, BUS_GP, "GP")

    # wire GN under the NMOS rows to the output gates
    x_gn_n, y = rows["nor_n"].strip_via(lay, 1)
    lay.m2_line(x_gn_n, BUS_GN, y, "GN")
    x_gn_p, y = rows["nor_p"].strip_via(lay, 0, near=True)
    lay.m2_line(x_gn_p, BUS_GN, y, "GN")
    lay.m2_line(x_gate_out, BUS_GN, gn_pad, "GN")
    _bus(lay, x_gn_p, x_gate_out, BUS_GN, "GN")

    # join the output drains into Z
    x_z, y0 = rows["out_n"].strip_via(lay, 1)
    rows["out_p"].strip_via(lay, 1)
    lay.m2_line(x_z, y0, BUS_Z, "Z")
    x_z2, y1 = rows["out_p"].strip_via(lay, 3)
    lay.m2_line(x_z2, y1, BUS_Z, "Z")
    _bus(lay, x_z, x_z2, BUS_Z, "Z")

    # pin A, EN and Z mid-cell on a track
    mid = (T.Y_PTAP + T.Y_NTAP) // 2
    track = round(mid / T.TRACK) * T.TRACK
    lay.pin("A", "Metal2", verticals["A"][0], track)
    lay.pin("EN", "Metal2", verticals["EN"][1], track)
    lay.pin("Z", "Metal2", x_z, track)
    return lay


def _bus(lay: Layout, x0: int, x1: int, y: int, net: str) -> None:
    """Horizontal Metal2 joining two Metal2 lines that end at y."""
    hw = rnm("v1_w") // 2 + rnm("m2_enc_v1")
    lay.rect("Metal2", min(x0, x1) - hw, y - hw, max(x0, x1) + hw, y + hw, net)


# HVTBUF_X8: HVTBUF_X4 with every device twice as wide, drawn from islands as the column
# drivers are. Each series pair is two stacks side by side with a series node of its own.
ISLANDS_X8 = [
    ("nand", (2000, ["VSS", "GP_S", "GP", "GP_T", "VSS"], ["A", "EN", "EN", "A"]),
             (2000, ["VDD", "GP", "VDD", "GP", "VDD"], ["A", "EN", "EN", "A"])),
    ("inv", (500, ["VSS", "EN_N", "VSS"], ["EN", "EN"]),
            (1000, ["VDD", "EN_N", "VDD"], ["EN", "EN"])),
    ("nor", (1000, ["VSS", "GN", "VSS", "GN", "VSS"], ["EN_N", "A", "A", "EN_N"]),
            (3000, ["GN", "GN_S", "VDD", "GN_T", "GN"], ["EN_N", "A", "A", "EN_N"])),
    ("output", (2000, ["VSS", "Z"] * 2 + ["VSS"], ["GN"] * 4),
               (2000, ["VDD", "Z"] * 4 + ["VDD"], ["GP"] * 8)),
]
DESIGN_X8 = Design(ISLANDS_X8, {"GP": 6700, "GN": 1790}, {"A": ("nand", 0), "EN": ("inv", 0)}, ())

PORTS = ("A", "EN", "Z", "VDD", "VSS")
DIRECTIONS = {"A": "INPUT", "EN": "INPUT", "Z": "OUTPUT TRISTATE", "VDD": "INOUT", "VSS": "INOUT"}

register(CellDef("HVTBUF_X4", PORTS, DIRECTIONS, {"Z": "A"}, _tbuf, "logic", three_state={"Z": "!EN"},
                 about="three-state buffer, Z = EN ? A : z"))
register(CellDef("HVTBUF_X8", PORTS, DIRECTIONS, {"Z": "A"}, lambda: draw_islands("HVTBUF_X8", DESIGN_X8), "logic",
                 three_state={"Z": "!EN"}, about="three-state buffer, Z = EN ? A : z"))
