"""Inverters: HVINV_X1 and the skewed HVINVHT_X1 and HVINVLT_X1."""
from __future__ import annotations

from functools import partial

from .. import template as T
from ..devices import MosRow
from ..draw import Layout, rnm
from .registry import CellDef, register

# finger widths in nm: (NMOS, PMOS)
SIZES = {
    "HVINV_X1": (1000, 2000),
    "HVINVHT_X1": (300, 3000),      # switching threshold above VDD/2
    "HVINVLT_X1": (2000, 300),      # switching threshold below VDD/2
}


def _inverter(name: str) -> Layout:
    wn, wp = SIZES[name]
    lay = T.frame(name, 6)

    # put A and Y on Metal2 tracks
    a_x = 3 * T.M2_PITCH
    y_x = 4 * T.M2_PITCH

    # draw both rows, gate under A
    x0 = a_x - (T.CNT // 2 + rnm("cnt_act_s_gat") + T.L // 2)
    hv = rnm("v1_w") // 2 + rnm("v1_endcap_m1")
    n = MosRow("n", x0, wn, ["VSS", "Y"], ["A"])
    p = MosRow("p", x0, wp, ["VDD", "Y"], ["A"])
    for row in (n, p):
        row.draw(lay, to_rail=(0,), strip_w={1: (row.sd_x(1) - T.SD_M1 // 2, y_x + hv)})

    # join the gates on Metal2
    _, ya0 = n.gate_pad(lay, 0)
    _, ya1 = p.gate_pad(lay, 0)
    lay.m2_line(a_x, ya0, ya1, "A")

    # join the drains on Metal2
    yy0 = n.cont_ys()[-1]
    yy1 = p.cont_ys()[0]
    lay.via1(y_x, yy0, "Y")
    lay.via1(y_x, yy1, "Y")
    lay.m2_line(y_x, yy0, yy1, "Y")

    # pin A and Y mid-cell
    mid = (T.Y_PTAP + T.Y_NTAP) // 2
    track = round(mid / T.TRACK) * T.TRACK
    lay.pin("A", "Metal2", a_x, track)
    lay.pin("Y", "Metal2", y_x, track)
    return lay


ABOUT = {
    "HVINV_X1": "inverter, Y = !A",
    "HVINVHT_X1": "inverter, Y = !A, switching threshold above VDD/2",
    "HVINVLT_X1": "inverter, Y = !A, switching threshold below VDD/2",
}

for _name in SIZES:
    register(CellDef(_name, ("A", "Y", "VDD", "VSS"),
                     {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"},
                     {"Y": "!A"}, partial(_inverter, _name), "logic", about=ABOUT[_name]))
