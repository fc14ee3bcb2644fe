"""Filler, tap and tie cells."""
from __future__ import annotations

from .. import template as T
from ..devices import MosRow
from ..draw import Layout, rnm
from .registry import CellDef, register

SUPPLY = {"VDD": "INOUT", "VSS": "INOUT"}


def _fill(sites: int):
    def gen() -> Layout:
        return T.frame(f"HVFILL_X{sites}", sites, psd_pmos=False)
    return gen


for _n in (1, 2, 4):
    register(CellDef(f"HVFILL_X{_n}", ("VDD", "VSS"), dict(SUPPLY), {}, _fill(_n), "fill",
                     about=f"filler, {_n} site(s): rings, rails and wells only"))


def _tap() -> Layout:
    # fill the ring hole with tap Activ for more ptap1 and ntap1
    return T.frame("HVTAP_X1", 2, solid_tap=True, psd_pmos=False)


register(CellDef("HVTAP_X1", ("VDD", "VSS"), dict(SUPPLY), {}, _tap, "tap",
                 about="well and substrate tap, also an end cap"))

TIE_W = 1000


# Drive HI and LO through channels, never from a rail. Diodes MN1 and MP2
# hold X low and Y high, so MP1 passes VDD to HI and MN2 passes VSS to LO.
def _tie() -> Layout:
    lay = T.frame("HVTIE_X1", 6)

    # draw both rows
    x0 = T.SD_X0
    n = MosRow("n", x0, TIE_W, ["X", "VSS", "LO"], ["X", "Y"])
    p = MosRow("p", x0, TIE_W, ["HI", "VDD", "Y"], ["X", "Y"])
    hv = rnm("v1_w") // 2 + rnm("v1_endcap_m1")
    lo_x = 5 * T.M2_PITCH
    hi_x = 1 * T.M2_PITCH
    n.draw(lay, to_rail=(1,), strip_w={2: (n.sd_x(2) - T.SD_M1 // 2, lo_x + hv)})
    p.draw(lay, to_rail=(1,), strip_w={0: (hi_x - hv, p.sd_x(0) + T.SD_M1 // 2)})

    # place the gate pads
    nx, ny = n.gate_pad(lay, 0)
    ny1 = n.gate_pad(lay, 1)
    px, py = p.gate_pad(lay, 0)
    py1 = p.gate_pad(lay, 1)

    # wire X from MN1 drain to the gates
    s0, s1 = n.sd_span()
    lay.rect("Metal1", n.sd_x(0) - T.SD_M1 // 2, s0, n.sd_x(0) + T.SD_M1 // 2, ny + hv, "X")
    lay.rect("Metal1", n.sd_x(0) - T.SD_M1 // 2, ny - hv, nx, ny + hv, "X")
    lay.m2_line(nx, ny, py, "X")

    # wire Y from MP2 drain to the gates
    t0, t1 = p.sd_span()
    lay.rect("Metal1", p.sd_x(2) - T.SD_M1 // 2, py1[1] - hv, p.sd_x(2) + T.SD_M1 // 2, t1, "Y")
    lay.rect("Metal1", py1[0], py1[1] - hv, p.sd_x(2) + T.SD_M1 // 2, py1[1] + hv, "Y")
    lay.m2_line(py1[0], py1[1], ny1[1], "Y")

    # bring LO and HI up to Metal2
    ylo = n.cont_ys()[len(n.cont_ys()) // 2]
    lay.via1(lo_x, ylo, "LO")
    lay.m2_line(lo_x, ylo, ylo, "LO")
    yhi = p.cont_ys()[len(p.cont_ys()) // 2]
    lay.via1(hi_x, yhi, "HI")
    lay.m2_line(hi_x, yhi, yhi, "HI")

    # label probes and pins
    lay.probe("X", "Metal2", nx, (ny + py) // 2)
    lay.probe("Y", "Metal2", py1[0], (py1[1] + ny1[1]) // 2)
    lay.pin("LO", "Metal2", lo_x, _track_near(ylo))
    lay.pin("HI", "Metal2", hi_x, _track_near(yhi))
    return lay


def _track_near(y: int) -> int:
    return round(y / T.TRACK) * T.TRACK


register(CellDef("HVTIE_X1", ("HI", "LO", "VDD", "VSS"),
                 {"HI": "OUTPUT", "LO": "OUTPUT", **SUPPLY}, {"HI": "1", "LO": "0"},
                 _tie, "tie", probes=("X", "Y"),
                 about="tie: HI and LO each through a transistor, never a direct rail"))
