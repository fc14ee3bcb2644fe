"""Rule table acceptance."""
from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import rules
from .layers import LAYERS
from .rules import Rule

STEP = 5                     # nm, the manufacturing grid
PITCH = 16000                # window pitch
LU_PITCH = 50000             # latch-up windows, beyond the 20 um reach of LU.a and LU.b
LU_ROW = -60000              # latch-up row, far below every other tie
X, Y = 2000, 5000            # anchor of a structure in its window
WINDOW = (-1500, -1500, 13500, 13500)
LU_WINDOW = (-3000, -3000, 35000, 13500)

DECK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/drc"
SWITCHES = ("--no_density",)
HANG_GUARD = 1800            # s; only against a hung run, far above the 3-minute line
TOP = "RULETEST"

# Cases the kit deck judges otherwise than the table: each is a listed miss with
# a signoff/pending row project:ruletest:RULE, never a pass.  A miss either has
# its own marker with companions the deck adds to any such layout, or none.
GROWN = "kit deck: contacts are grown in 0.21 um steps, so the deck flags only from about 6.09 um"
MISSES = {
    ("LU.c", "over"): (None, GROWN),
    ("LU.c1", "over"): (None, GROWN),
    ("LU.d", "over"): (None, GROWN),
    ("LU.d1", "over"): (None, GROWN),
    ("Cnt.b1", "under"): (None, "kit deck: contacts are merged by 2 x 0.095 um, so an array a grid step "
                                "under 0.20 um is not flagged"),
    ("Cnt.a", "over"): ({"CntB.a", "CntB.a1"}, "kit deck: a square Cont over 0.16 um is also a ContBar, "
                                               "held to CntB.a and CntB.a1"),
    ("M1.c", "under"): ({"Cnt.h", "M1.c1"}, "kit deck: a Cont not inside Metal1 also trips Cnt.h and M1.c1"),
    ("V1.c", "under"): ({"V1.c1"}, "kit deck: V1.c1 repeats the V1.c test"),
}
DOC_MARK = "<!-- acceptance: written by python -m hvcol.ruletest --write-doc; do not edit -->"


class RuletestError(RuntimeError):
    """The acceptance run can't be judged; the message says why."""


def n(name: str) -> int:
    return round(rules.v(name) * 1000)


# --- shapes ---------------------------------------------------------------

Box = tuple[str, int, int, int, int]


def box(layer: str, x0: int, y0: int, x1: int, y1: int) -> Box:
    if layer not in LAYERS:
        raise KeyError(layer)
    return (layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def cont(x: int, y: int, size: int | None = None, m1: bool = True) -> list[Box]:
    """Cont centred at (x, y), with a Metal1 pad meeting M1.c1 and M1.d."""
    h = (size or n("cnt_w")) // 2
    out = [box("Cont", x - h, y - h, x + h, y + h)]
    if m1:
        e = 180
        out.append(box("Metal1", x - e, y - e, x + e, y + e))
    return out


def ptap(x: int, y: int) -> list[Box]:
    """Substrate tie: 0.6 um Activ, pSD, one contact; lower-left corner at (x, y)."""
    return [box("Activ", x, y, x + 600, y + 600), box("pSD", x - 100, y - 100, x + 700, y + 700),
            *cont(x + 300, y + 300)]


def ntap(x: int, y: int, well: bool = True) -> list[Box]:
    """NWell tie: 0.6 um Activ, one contact, in its own NWell unless told."""
    out = [box("Activ", x, y, x + 600, y + 600), *cont(x + 300, y + 300)]
    if well:
        e = n("nw_enc_ntap")
        out.append(box("NWell", x - e, y - e, x + 600 + e, y + 600 + e))
    return out


def mos(x: int, y: int, w: int, length: int, ext: int = 600, endcap: int = 300) -> list[Box]:
    """Activ from x, gate at x + ext; endcap above and below."""
    return [box("Activ", x, y, x + 2 * ext + length, y + w),
            box("GatPoly", x + ext, y - endcap, x + ext + length, y + w + endcap)]


def pmos(x: int, y: int, w: int, length: int, ext: int = 600, endcap: int = 300,
         psd_enc: int | None = None) -> list[Box]:
    """PMOS in its own NWell with a tie; pSD round the Activ."""
    p = psd_enc if psd_enc is not None else n("psd_enc_pgate")
    a = mos(x, y, w, length, ext, endcap)
    x1 = x + 2 * ext + length
    e = n("nw_enc_pact")
    out = a + [box("pSD", x - p, y - p, x1 + p, y + w + p)]
    tie_x = x1 + p + 400
    out += ntap(tie_x, y, well=False)
    out.append(box("NWell", x - e, y - e, tie_x + 600 + e, y + w + e))
    return out


# --- structures, one per kit rule ------------------------------------------
# Each takes delta (0 at the value, -STEP under a minimum, +STEP over a maximum)
# and returns the structure's shapes in window coordinates.

def line(layer: str, rule: str, length: int = 1000):
    """A line as wide as the rule."""
    return lambda d: [box(layer, X, Y, X + n(rule) + d, Y + length)]


def pair(first: str, second: str, rule: str, width: int = 1000, height: int = 1000, far: int | None = None):
    """Two shapes side by side, as far apart as the rule; far is the second one's width."""
    def shapes(d):
        x = X + width + n(rule) + d
        return [box(first, X, Y, X + width, Y + height), box(second, x, Y, x + (far or width), Y + height)]
    return shapes


def patch(layer: str, width: int, height: int):
    """A rectangle of the rule's area; delta shortens it."""
    return lambda d: [box(layer, X, Y, X + width, Y + height + d)]


def s_act_ext(d):
    return mos(X, Y, 1000, n("gat_l_n"), ext=n("act_sd_ext") + d)


def s_act_hole(d):
    # hole 0.300 x 0.500 = 0.15 um2 in a 0.3 um wide ring
    hw, hh, r = 300, 500 + d, 300
    return [box("Activ", X, Y, X + hw + 2 * r, Y + r), box("Activ", X, Y + r + hh, X + hw + 2 * r, Y + 2 * r + hh),
            box("Activ", X, Y, X + r, Y + 2 * r + hh), box("Activ", X + r + hw, Y, X + 2 * r + hw, Y + 2 * r + hh)]


def _nwell_pair(gap):
    """Two tied NWells joined on Metal1, so NW.b1 (different nets) does not apply."""
    left = ntap(X, Y)
    e = n("nw_enc_ntap")
    x2 = X + 600 + e + gap + e
    right = ntap(x2, Y)
    strap = box("Metal1", X + 300, Y + 120, x2 + 300, Y + 480)
    return left + right + [strap]


def s_nw_s(d):
    return _nwell_pair(n("nw_s") + d)


def s_nw_enc_pact(d):
    # the left edge is the one at the value
    e = n("nw_enc_pact") + d
    p = n("psd_enc_pact")
    out = [box("Activ", X, Y, X + 1000, Y + 1000), box("pSD", X - p, Y - p, X + 1000 + p, Y + 1000 + p)]
    out += ntap(X + 1000 + p + 400, Y + 200, well=False)
    out.append(box("NWell", X - e, Y - 1000, X + 1000 + p + 400 + 600 + 1000, Y + 2000))
    return out


def s_nw_s_nact(d):
    out = ntap(X, Y)
    e = n("nw_enc_ntap")
    xa = X + 600 + e + n("nw_s_nact") + d
    return out + [box("Activ", xa, Y - 200, xa + 1000, Y + 800)]


def s_nw_enc_ntap(d):
    e = n("nw_enc_ntap") + d
    return ntap(X, Y, well=False) + [box("NWell", X - e, Y - 800, X + 600 + 800, Y + 600 + 800)]


def s_nw_s_ptap(d):
    out = ntap(X, Y)
    e = n("nw_enc_ntap")
    xa = X + 600 + e + n("nw_s_ptap") + d
    return out + ptap(xa, Y)


def s_tgo_ext_act(d):
    e = n("tgo_ext_act") + d
    return [box("Activ", X, Y, X + 1000, Y + 1000),
            box("ThickGateOx", X - e, Y - 600, X + 1000 + 600, Y + 1000 + 600)]


def s_tgo_s_act(d):
    s = n("tgo_s_act") + d
    return [box("ThickGateOx", X, Y, X + 1500, Y + 1500),
            box("Activ", X + 1500 + s, Y, X + 2500 + s, Y + 1000)]


def s_tgo_ext_gate(d):
    # ThickGateOx edge across the drain Activ, d from the gate
    e = n("tgo_ext_gate") + d
    L = n("gat_l_n")
    m = mos(X, Y, 1000, L)
    return m + [box("ThickGateOx", X - 600, Y - 600, X + 600 + L + e, Y + 1000 + 600)]


def s_tgo_s_gate(d):
    # a thin-oxide NMOS below ThickGateOx, gate edge on the Activ edge
    s = n("tgo_s_gate") + d
    m = mos(X, Y, 1000, n("gat_l_n"))
    x1 = X + 1200 + n("gat_l_n")
    return m + [box("ThickGateOx", X - 600, Y + 1000 + s, x1 + 600, Y + 1000 + s + 1500)]


def s_gat_l_n(d):
    return mos(X, Y, 1000, n("gat_l_n") + d)


def s_gat_l_p(d):
    return pmos(X, Y, 1000, n("gat_l_p") + d)


def s_gat_s_hv(d):
    # two gates on one Activ, d apart
    s = n("gat_s_hv") + d
    L = n("gat_l_n")
    g2 = X + 600 + L + s
    return [box("Activ", X, Y, g2 + L + 600, Y + 1000),
            box("GatPoly", X + 600, Y - 300, X + 600 + L, Y + 1300), box("GatPoly", g2, Y - 300, g2 + L, Y + 1300)]


def s_gat_endcap(d):
    return mos(X, Y, 1000, n("gat_l_n"), endcap=n("gat_endcap") + d)


def s_psd_enc_pact(d):
    p = n("psd_enc_pact") + d
    e = n("nw_enc_pact")
    out = [box("Activ", X, Y, X + 1000, Y + 1000), box("pSD", X - p, Y - p, X + 1000 + p, Y + 1000 + p)]
    tx = X + 1000 + 600
    out += ntap(tx, Y + 200, well=False)
    out.append(box("NWell", X - e, Y - e, tx + 600 + n("nw_enc_ntap"), Y + 1000 + e))
    return out


def s_psd_enc_ptap(d):
    p = n("psd_enc_ptap") + d
    return [box("Activ", X, Y, X + 1000, Y + 1000), box("pSD", X - p, Y - p, X + 1000 + p, Y + 1000 + p)]


def s_psd_s_ntap(d):
    s = n("psd_s_ntap") + d
    out = ntap(X, Y, well=False)
    e = n("nw_enc_ntap")
    out.append(box("pSD", X + 600 + s, Y - 200, X + 600 + s + 500, Y + 800))
    out.append(box("NWell", X - e, Y - e, X + 600 + s + 500 + e, Y + 600 + e))
    return out


def s_psd_enc_pgate(d):
    # gate edges lie on the Activ edges, so the pSD margin above and below is the rule
    return pmos(X, Y, 1000, n("gat_l_p"), psd_enc=n("psd_enc_pgate") + d)


def s_psd_s_ngate(d):
    s = n("psd_s_ngate") + d
    m = mos(X, Y, 1000, n("gat_l_n"))
    return m + [box("pSD", X, Y + 1000 + s, X + 1200 + n("gat_l_n"), Y + 1000 + s + 500)]


def s_psd_hole(d):
    hw, hh, r = 500, 500 + d, 400
    return [box("pSD", X, Y, X + hw + 2 * r, Y + r), box("pSD", X, Y + r + hh, X + hw + 2 * r, Y + 2 * r + hh),
            box("pSD", X, Y, X + r, Y + 2 * r + hh), box("pSD", X + r + hw, Y, X + 2 * r + hw, Y + 2 * r + hh)]


def s_cnt_w(d):
    return [box("Activ", X, Y, X + 1000, Y + 1000), *cont(X + 500, Y + 500, size=n("cnt_w") + 2 * d)]


def _act_conts(xs, y, size=None):
    """Activ strip under contacts at xs, all on one Metal1 bar."""
    c = n("cnt_w")
    e = n("cnt_enc_act")
    out = [box("Activ", xs[0] - c // 2 - e - 200, y - 500, xs[-1] + c // 2 + e + 200, y + 500)]
    for x in xs:
        out += cont(x, y, m1=False)
    out.append(box("Metal1", xs[0] - 180, y - 180, xs[-1] + 180, y + 180))
    return out


def s_cnt_s(d):
    p = n("cnt_w") + n("cnt_s") + d
    return _act_conts([X + 500, X + 500 + p], Y + 500)


def s_cnt_s_array(d):
    c = n("cnt_w")
    p = c + n("cnt_s_array") + d
    out = [box("Activ", X, Y, X + 400 + 4 * p + c, Y + 400 + 4 * p + c),
           box("Metal1", X + 100, Y + 100, X + 300 + 4 * p + c, Y + 300 + 4 * p + c)]
    for i in range(5):
        for j in range(5):
            x, y = X + 200 + i * p, Y + 200 + j * p
            out.append(box("Cont", x, y, x + c, y + c))
    return out


def enclosed_cont(layer: str, rule: str):
    """A Cont inside a square of the layer, the rule's distance from its left edge."""
    def shapes(d):
        e = n(rule) + d
        c = n("cnt_w")
        return [box(layer, X, Y, X + 1000, Y + 1000),
                box("Cont", X + e, Y + 420, X + e + c, Y + 420 + c),
                box("Metal1", X - 100, Y + 320, X + 600, Y + 680)]
    return shapes


def s_cnt_gat_s_act(d):
    # NMOS whose gate contact sits above the Activ
    s = n("cnt_gat_s_act") + d
    c = n("cnt_w")
    L = n("gat_l_n")
    m = mos(X, Y, 1000, L, endcap=300)
    gx = X + 600 + L // 2
    cy = Y + 1000 + s + c // 2
    pad = box("GatPoly", gx - 150, Y + 1000, gx + 150, cy + c // 2 + n("cnt_enc_gat") + 50)
    return m + [pad, *cont(gx, cy)]


def s_cnt_act_s_gat(d):
    s = n("cnt_act_s_gat") + d
    c = n("cnt_w")
    L = n("gat_l_n")
    ext = n("cnt_enc_act") + c + s
    m = mos(X, Y, 1000, L, ext=ext)
    cx = X + ext - s - c // 2
    return m + cont(cx, Y + 500)


def _butted(p_cont: bool, d_g1: int, d_g2: int) -> list[Box]:
    """NMOS source butted to a substrate tie, each part contacted."""
    c = n("cnt_w")
    L = n("gat_l_n")
    m = mos(X, Y, 1000, L, ext=600)                      # Activ X .. X+1200+L
    x1 = X + 1200 + L
    nc = X + 600 + L + 300                               # n contact column, clear of Cnt.f and pSD.j1
    edge = nc + c // 2 + d_g1                            # pSD edge
    pc = edge + d_g2 + c // 2                            # p contact column
    act_end = pc + c // 2 + n("cnt_enc_act") + 200
    out = m + [box("Activ", x1, Y, act_end, Y + 1000),
               box("pSD", edge, Y - 300, act_end + 300, Y + 1300)]
    out += cont(nc, Y + 500, m1=False)
    if p_cont:
        out += cont(pc, Y + 500, m1=False)
    out.append(box("Metal1", nc - 180, Y + 320, (pc if p_cont else nc) + 180, Y + 680))
    return out


def s_cnt_nsd_s_psd(d):
    return _butted(True, n("cnt_nsd_s_psd") + d, 400)


def s_cnt_psd_ovl(d):
    return _butted(True, 400, n("cnt_psd_ovl") + d)


def _m1_cont(side: int, end: int) -> list[Box]:
    """A contact on Activ under a Metal1 line: side enclosure on the left, end enclosure below.

    The right side keeps M1.c1 so the line stays wider than M1.a; the top runs on for M1.d.
    """
    c = n("cnt_w")
    cx, cy = X + 500, Y + 500
    h = c // 2
    out = [box("Activ", X, Y, X + 1000, Y + 1000), box("Cont", cx - h, cy - h, cx + h, cy + h)]
    out.append(box("Metal1", cx - h - side, cy - h - end, cx + h + n("m1_endcap_cnt"), cy + h + 450))
    return out


def s_m1_enc_cnt(d):
    return _m1_cont(n("m1_enc_cnt") + d, n("m1_endcap_cnt"))


def s_m1_endcap_cnt(d):
    return _m1_cont(n("m1_enc_cnt"), n("m1_endcap_cnt") + d)


def s_m1_s_wide(d):
    s = n("m1_s_wide") + d
    return [box("Metal1", X, Y, X + 500, Y + 2000), box("Metal1", X + 500 + s, Y, X + 700 + s, Y + 2000)]


def _via(size: int | None = None, m1: tuple[int, int] | None = None, m2: tuple[int, int] | None = None,
         pitch: int = 0) -> list[Box]:
    """One Via1, or two at pitch, on a Metal1 and a Metal2 line.

    (side, end) enclosures apply on the left and below; the right side keeps the
    endcap value and the top runs on, so width and area rules stay met.
    """
    v = size or n("v1_w")
    h = v // 2
    cx, cy = X + 500, Y + 500
    s1, e1 = m1 or (100, 100)
    s2, e2 = m2 or (100, 100)
    out = [box("Via1", cx - h, cy - h, cx + h, cy + h)]
    if pitch:
        out.append(box("Via1", cx + pitch - h, cy - h, cx + pitch + h, cy + h))
    out.append(box("Metal1", cx - h - s1, cy - h - e1, cx + pitch + h + max(s1, 100), cy + h + 600))
    out.append(box("Metal2", cx - h - s2, cy - h - e2, cx + pitch + h + max(s2, 100), cy + h + 600))
    return out


def s_v1_w(d):
    return _via(size=n("v1_w") + 2 * d)


def s_v1_s(d):
    return _via(pitch=n("v1_w") + n("v1_s") + d)


def s_v1_enc_m1(d):
    return _via(m1=(n("v1_enc_m1") + d, n("v1_endcap_m1")))


def s_v1_endcap_m1(d):
    return _via(m1=(n("v1_enc_m1"), n("v1_endcap_m1") + d))


def s_m2_enc_v1(d):
    return _via(m2=(n("m2_enc_v1") + d, n("m2_endcap_v1")))


def s_m2_endcap_v1(d):
    return _via(m2=(n("m2_enc_v1"), n("m2_endcap_v1") + d))


def s_m2_s_wide(d):
    s = n("m2_s_wide") + d
    return [box("Metal2", X, Y, X + 600, Y + 2000), box("Metal2", X + 600 + s, Y, X + 850 + s, Y + 2000)]


# latch-up windows carry no ties but their own

def s_lu_nact_ptap(d):
    # The deck flags an N+ Activ polygon that lies wholly beyond the reach, so the near edge is at d.
    g = n("lu_nact_ptap") + d
    out = ptap(0, 0)
    return out + [box("Activ", 600 + g, 0, 600 + g + 1000, 600)]


def s_lu_pact_ntap(d):
    g = n("lu_pact_ntap") + d
    e = n("nw_enc_pact")
    p = n("psd_enc_pact")
    x1 = 600 + g
    out = ntap(0, 0, well=False)
    out += [box("Activ", x1 - 1000, 0, x1, 600), box("pSD", x1 - 1000 - p, -p, x1 + p, 600 + p),
            box("NWell", -e, -e, x1 + e, 600 + e)]
    return out


def s_lu_ntap_ext(d):
    # NWell tie Activ reaching past its one contact
    g = n("lu_ntap_ext") + d
    c = n("cnt_w")
    e = n("cnt_enc_act")
    x1 = e + c + g
    w = n("nw_enc_ntap")
    return [box("Activ", 0, 0, x1, 600), *cont(e + c // 2, 300), box("NWell", -w, -w, x1 + w, 600 + w)]


def s_lu_ptap_ext(d):
    g = n("lu_ptap_ext") + d
    c = n("cnt_w")
    e = n("cnt_enc_act")
    x1 = e + c + g
    p = 100
    return [box("Activ", 0, 0, x1, 600), *cont(e + c // 2, 300), box("pSD", -p, -p, x1 + p, 600 + p)]


def s_lu_butted_ntap(d):
    # PMOS source butted to an NWell tie that reaches past the source contact
    g = n("lu_butted_ntap") + d
    c = n("cnt_w")
    L = n("gat_l_p")
    e = n("cnt_enc_act")
    src = 600                                      # gate to butting edge
    cx = 600 + L + n("cnt_act_s_gat") + c // 2     # source contact centre
    edge = 600 + L + src                           # pSD ends, tie starts
    x1 = cx + c // 2 + g
    p = n("psd_enc_pgate")
    w = n("nw_enc_pact")
    out = [box("Activ", 0, 0, x1, 1000), box("GatPoly", 600, -300, 600 + L, 1300),
           box("pSD", -p, -p, edge, 1000 + p), *cont(cx, 500), box("NWell", -w, -w, x1 + w, 1000 + w)]
    return out


def s_lu_butted_ptap(d):
    g = n("lu_butted_ptap") + d
    c = n("cnt_w")
    L = n("gat_l_n")
    src = 600
    cx = 600 + L + n("cnt_act_s_gat") + c // 2
    edge = 600 + L + src
    x1 = cx + c // 2 + g
    out = [box("Activ", 0, 0, x1, 1000), box("GatPoly", 600, -300, 600 + L, 1300),
           box("pSD", edge, -300, x1 + 300, 1300), *cont(cx, 500)]
    return out


STRUCTURES = {
    "act_w": line("Activ", "act_w"), "act_s": pair("Activ", "Activ", "act_s"), "act_sd_ext": s_act_ext, "act_area": patch("Activ", 305, 400), "act_hole": s_act_hole,
    "nw_w": line("NWell", "nw_w", 2000), "nw_s": s_nw_s, "nw_enc_pact": s_nw_enc_pact, "nw_s_nact": s_nw_s_nact,
    "nw_enc_ntap": s_nw_enc_ntap, "nw_s_ptap": s_nw_s_ptap,
    "tgo_ext_act": s_tgo_ext_act, "tgo_s_act": s_tgo_s_act, "tgo_ext_gate": s_tgo_ext_gate,
    "tgo_s_gate": s_tgo_s_gate, "tgo_s": pair("ThickGateOx", "ThickGateOx", "tgo_s", 1500, 1500), "tgo_w": line("ThickGateOx", "tgo_w", 2000),
    "gat_l_n": s_gat_l_n, "gat_l_p": s_gat_l_p, "gat_s": pair("GatPoly", "GatPoly", "gat_s", 500), "gat_s_hv": s_gat_s_hv,
    "gat_endcap": s_gat_endcap, "gat_s_act": pair("GatPoly", "Activ", "gat_s_act", 500, far=1000), "gat_area": patch("GatPoly", 300, 300),
    "psd_w": line("pSD", "psd_w", 2000), "psd_s": pair("pSD", "pSD", "psd_s"), "psd_enc_pact": s_psd_enc_pact, "psd_enc_ptap": s_psd_enc_ptap,
    "psd_s_nact": pair("pSD", "Activ", "psd_s_nact"), "psd_s_ntap": s_psd_s_ntap, "psd_enc_pgate": s_psd_enc_pgate,
    "psd_s_ngate": s_psd_s_ngate, "psd_area": patch("pSD", 500, 500), "psd_hole": s_psd_hole,
    "cnt_w": s_cnt_w, "cnt_s": s_cnt_s, "cnt_s_array": s_cnt_s_array, "cnt_enc_act": enclosed_cont("Activ", "cnt_enc_act"),
    "cnt_enc_gat": enclosed_cont("GatPoly", "cnt_enc_gat"), "cnt_gat_s_act": s_cnt_gat_s_act, "cnt_act_s_gat": s_cnt_act_s_gat,
    "cnt_nsd_s_psd": s_cnt_nsd_s_psd, "cnt_psd_ovl": s_cnt_psd_ovl,
    "m1_w": line("Metal1", "m1_w"), "m1_s": pair("Metal1", "Metal1", "m1_s", 250), "m1_enc_cnt": s_m1_enc_cnt, "m1_endcap_cnt": s_m1_endcap_cnt,
    "m1_area": patch("Metal1", 300, 300), "m1_s_wide": s_m1_s_wide,
    "v1_w": s_v1_w, "v1_s": s_v1_s, "v1_enc_m1": s_v1_enc_m1, "v1_endcap_m1": s_v1_endcap_m1,
    "m2_w": line("Metal2", "m2_w"), "m2_s": pair("Metal2", "Metal2", "m2_s", 250), "m2_enc_v1": s_m2_enc_v1, "m2_endcap_v1": s_m2_endcap_v1,
    "m2_area": patch("Metal2", 360, 400), "m2_s_wide": s_m2_s_wide,
    "lu_nact_ptap": s_lu_nact_ptap, "lu_pact_ntap": s_lu_pact_ntap, "lu_ntap_ext": s_lu_ntap_ext,
    "lu_ptap_ext": s_lu_ptap_ext, "lu_butted_ntap": s_lu_butted_ntap, "lu_butted_ptap": s_lu_butted_ptap,
}

# structures that bring their own ThickGateOx, or must lie outside it
OWN_OXIDE = {"tgo_ext_act", "tgo_s_act", "tgo_ext_gate", "tgo_s_gate", "tgo_s", "tgo_w"}


# --- cases and windows -------------------------------------------------------

@dataclass
class Case:
    rule: Rule
    side: str                    # at, under, over
    delta: int
    shapes: list[Box]
    latchup: bool = False
    origin: tuple[int, int] = (0, 0)
    window: tuple[int, int, int, int] = (0, 0, 0, 0)

    @property
    def label(self) -> str:
        return f"{self.rule.kit_rule} {self.side}"


def sides(rule: Rule) -> list[tuple[str, int]]:
    """The at-value case and the one or two cases a grid step past it."""
    if rule.kind == "max":
        return [("at", 0), ("over", STEP)]
    if rule.kind == "exact":
        return [("at", 0), ("under", -STEP), ("over", STEP)]
    return [("at", 0), ("under", -STEP)]


def kit_entries() -> list[Rule]:
    return [r for r in rules.TABLE if r.kit_rule]


def window_ties() -> list[Box]:
    """Each ordinary window's own ptap1 and ntap1, along its lower edge."""
    return ptap(0, 0) + ntap(4000, 0)


def cases() -> list[Case]:
    entries = kit_entries()
    missing = [r.name for r in entries if r.name not in STRUCTURES]
    if missing:
        raise RuletestError(f"no test structure for kit entries: {', '.join(missing)}")

    out: list[Case] = []
    col = 0
    lu_col = 0
    per_row = 10
    for r in entries:
        for side, delta in sides(r):
            shapes = STRUCTURES[r.name](delta)
            if r.kit_rule.startswith("LU."):
                c = Case(r, side, delta, shapes, latchup=True)
                c.origin = (lu_col * LU_PITCH, LU_ROW)
                c.window = LU_WINDOW
                lu_col += 1
            else:
                shapes = shapes + window_ties()
                if r.name not in OWN_OXIDE:
                    shapes.append(box("ThickGateOx", -1000, -1000, 13000, 13000))
                c = Case(r, side, delta, shapes)
                c.origin = ((col % per_row) * PITCH, (col // per_row) * PITCH)
                c.window = WINDOW
                col += 1
            out.append(c)
    return out


def write_gds(all_cases: list[Case], path: Path) -> Path:
    import gdstk

    lib = gdstk.Library("ruletest", unit=1e-6, precision=1e-9)
    top = lib.new_cell(TOP)
    for c in all_cases:
        ox, oy = c.origin
        for layer, x0, y0, x1, y1 in c.shapes:
            ly, dt = LAYERS[layer]
            top.add(gdstk.rectangle(((ox + x0) / 1000, (oy + y0) / 1000), ((ox + x1) / 1000, (oy + y1) / 1000),
                                    layer=ly, datatype=dt))
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(path))
    return path


# --- the kit's run -----------------------------------------------------------

def cores() -> int:
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def run_drc(gds: Path, run_dir: Path, ncores: int) -> tuple[Path, float, set[str]]:
    """One run of the kit's run_drc.py; return its marker database, minutes and the rules it says it flagged."""
    script = DECK / "run_drc.py"
    if not script.is_file():
        raise RuletestError(f"the kit's run_drc.py is missing: {script}")
    python = os.environ.get("PYTHON_EXE") or "python3"

    # start each run from an empty folder, so no old database is read
    if run_dir.exists():
        for f in run_dir.iterdir():
            if f.is_file():
                f.unlink()
    run_dir.mkdir(parents=True, exist_ok=True)

    cmd = [python, str(script), f"--path={gds.resolve()}", f"--topcell={TOP}", *SWITCHES,
           f"--mp={ncores}", f"--run_dir={run_dir.resolve()}"]
    print("ruletest: " + " ".join(cmd), flush=True)
    t0 = time.monotonic()
    try:
        r = subprocess.run(cmd, cwd=run_dir, capture_output=True, text=True, timeout=HANG_GUARD)
    except subprocess.TimeoutExpired:
        raise RuletestError(f"run_drc.py did not finish within {HANG_GUARD} s") from None
    except OSError as e:
        raise RuletestError(f"run_drc.py could not start: {e}") from None
    minutes = (time.monotonic() - t0) / 60
    (run_dir / "run_drc.out").write_text(r.stdout + r.stderr)

    # accept exit 1 only with the deck's own list of violated rules
    text = r.stdout + r.stderr
    violated = re.search(r"Violated rules are : \{(.*)\}", text)
    if not (r.returncode == 0 or (r.returncode == 1 and violated)):
        tail = "\n".join(text.strip().splitlines()[-5:])
        raise RuletestError(f"run_drc.py exited with {r.returncode}:\n{tail}")

    found = sorted(run_dir.glob("*_full.lyrdb"))
    if len(found) != 1:
        raise RuletestError(f"expected one *_full.lyrdb in {run_dir}, found {len(found)}")
    flagged = set(re.findall(r"'([^']+)'", violated.group(1))) if violated else set()
    return found[0], minutes, flagged


# --- judging -----------------------------------------------------------------

@dataclass
class Markers:
    categories: set[str]
    boxes: list[tuple[str, float, float, float, float]] = field(default_factory=list)   # rule, box in um


def read_markers(path: Path) -> Markers:
    """Categories run and marker boxes of a KLayout marker database."""
    import xml.etree.ElementTree as ET

    if not path.is_file():
        raise RuletestError(f"no marker database at {path}")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise RuletestError(f"unreadable marker database {path}: {e}") from None
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise RuletestError(f"{path} is not a KLayout marker database")

    cats = set()
    for c in root.iter("category"):
        name = c.findtext("name")
        if name:
            cats.add(name.strip("'"))

    out = Markers(cats)
    for item in root.find("items").findall("item"):
        rule = (item.findtext("category") or "").strip("'")
        values = item.find("values")
        if not rule or values is None:
            raise RuletestError(f"{path}: a marker without rule or place")
        if (item.findtext("cell") or "") != TOP:
            raise RuletestError(f"{path}: a {rule} marker in cell {item.findtext('cell')!r}, not in {TOP}")
        for v in values.findall("value"):
            out.boxes.append((rule, *_bbox(v.text or "", path)))
    return out


_NUM = re.compile(r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")


def _bbox(text: str, path: Path) -> tuple[float, float, float, float]:
    """Bounding box of a marker value: polygon, box, edge or edge pair."""
    kind, _, body = text.partition(":")
    if kind.strip() not in ("polygon", "box", "edge", "edge-pair", "path"):
        raise RuletestError(f"{path}: marker value not understood: {text[:60]!r}")
    nums = [float(x) for x in _NUM.findall(body.split("w=")[0])]
    if len(nums) < 4 or len(nums) % 2:
        raise RuletestError(f"{path}: marker coordinates not understood: {text[:60]!r}")
    xs, ys = nums[0::2], nums[1::2]
    return min(xs), min(ys), max(xs), max(ys)


@dataclass
class Result:
    case: Case
    seen: dict[str, int]         # rule -> markers in the window
    verdict: str                 # pass, miss, fail
    reason: str = ""


def judge(all_cases: list[Case], markers: Markers) -> tuple[list[Result], list[str]]:
    """Sort markers into windows and judge each case; also return problems outside any case."""
    problems = []

    # require every kit rule to have run
    for r in {c.rule.kit_rule for c in all_cases}:
        if r not in markers.categories:
            problems.append(f"{r}: the deck did not run this rule (no category in the marker database)")

    # sort markers into windows
    seen = [dict() for _ in all_cases]
    for rule, x0, y0, x1, y1 in markers.boxes:
        cx, cy = (x0 + x1) / 2 * 1000, (y0 + y1) / 2 * 1000
        home = None
        for i, c in enumerate(all_cases):
            wx0, wy0, wx1, wy1 = c.window
            ox, oy = c.origin
            if ox + wx0 <= cx <= ox + wx1 and oy + wy0 <= cy <= oy + wy1:
                home = i
                break
        if home is None:
            problems.append(f"{rule}: marker at ({cx / 1000:.3f}, {cy / 1000:.3f}) lies in no window")
            continue
        seen[home][rule] = seen[home].get(rule, 0) + 1

    results = [verdict(c, s) for c, s in zip(all_cases, seen)]
    return results, problems


def verdict(c: Case, seen: dict[str, int]) -> Result:
    """One window: at the value clean, past it its own rule alone, or a listed miss."""
    want = c.rule.kit_rule
    others = sorted(r for r in seen if r != want)
    if c.side == "at":
        if not seen:
            return Result(c, seen, "pass")
        if others:
            return Result(c, seen, "fail", "wrong test structure: trips " + ", ".join(others))
        return Result(c, seen, "fail", f"{want} flagged at the value")

    listed = MISSES.get((want, c.side))
    if want in seen and not others:
        if listed:
            return Result(c, seen, "fail", f"listed as a miss, but flagged alone: remove the miss")
        return Result(c, seen, "pass")
    if listed:
        companions, reason = listed
        if companions is None and not seen:
            return Result(c, seen, "miss", reason)
        if companions is not None and want in seen and set(others) == companions:
            return Result(c, seen, "miss", reason)
    if others:
        return Result(c, seen, "fail", "wrong test structure: trips " + ", ".join(others))
    return Result(c, seen, "fail", f"{want} not flagged one grid step past the value")


# --- the acceptance table ----------------------------------------------------

def table(results: list[Result]) -> str:
    by_rule: dict[str, list[Result]] = {}
    for res in results:
        by_rule.setdefault(res.case.rule.name, []).append(res)

    def seen(res: Result) -> str:
        if not res.seen:
            return "none"
        return ", ".join(f"{k} x{v}" for k, v in sorted(res.seen.items()))

    def past(res: Result) -> str:
        word = {"pass": "flagged", "miss": "listed miss", "fail": f"FAIL: {res.reason}"}[res.verdict]
        return f"{res.case.side}: {word}, markers {seen(res)}"

    rows = ["| entry | kit rule | value | at the value | one grid step past |", "|---|---|---|---|---|"]
    for name, rs in by_rule.items():
        r = rs[0].case.rule
        unit = " um2" if r.kind == "area" else " um"
        at = [x for x in rs if x.case.side == "at"][0]
        at_text = "clean" if at.verdict == "pass" else f"FAIL: {at.reason}, markers {seen(at)}"
        past_text = "<br>".join(past(x) for x in rs if x.case.side != "at")
        rows.append(f"| {name} | {r.kit_rule} | {r.value:g}{unit} | {at_text} | {past_text} |")
    return "\n".join(rows) + "\n"


def section(results: list[Result]) -> str:
    entries = len({r.case.rule.name for r in results})
    misses = [r for r in results if r.verdict == "miss"]
    miss_rows = ["| kit rule | case | reason |", "|---|---|---|"]
    miss_rows += [f"| {r.case.rule.kit_rule} | {r.case.side} | {r.reason} |" for r in misses]
    return (f"{DOC_MARK}\n\n"
            "## Acceptance against the kit deck\n\n"
            f"`make ruletest` draws, for each of the {entries} kit entries, one structure at the value and one "
            "a grid step (0.005 um) past it, two for an exact size, each in its own window of one GDS "
            f"({len(results)} windows). An area entry is stepped in one dimension. One run of the kit's "
            f"`run_drc.py` with the full deck and `{' '.join(SWITCHES)}` checks them all. A window at the value "
            "must stay clean, and a window past it must hold markers of its own kit rule and of no other. "
            "The latch-up windows lie more than 20 um from every other tie, and every other window carries "
            "its own ptap1 and ntap1.\n\n"
            "Where the kit deck judges a case otherwise, the case stays in as a listed miss with its row "
            "`project:ruletest:RULE` in `signoff/pending`, and `make ruletest` fails if a row and a miss do not "
            "match. HR.RING holds the ring contacts of every cell within 6.00 um of each other, which stands in "
            "for the latch-up misses.\n\n"
            + "\n".join(miss_rows) + "\n\n"
            "The table below is the output of `python -m hvcol.ruletest` on ihp-sg13g2's `run_drc.py`, and "
            "`make ruletest` fails when it differs from a fresh run.\n\n"
            + table(results))


def doc_with(text: str) -> str:
    """doc/rules.md with the given acceptance section."""
    from .docgen import rules_head

    return rules_head().rstrip("\n") + "\n\n" + text


def committed_section(doc: Path) -> str:
    """The acceptance section of a committed doc/rules.md, or "" when it has none."""
    if not doc.is_file():
        return ""
    text = doc.read_text()
    i = text.find(DOC_MARK)
    return text[i:] if i >= 0 else ""


def check_pending(results: list[Result], pending: Path) -> list[str]:
    """Each listed miss needs its pending row, and each ruletest row a miss under it."""
    if not pending.is_file():
        return [f"no {pending}: the listed misses need their rows"]
    keys = set()
    for line in pending.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key = line.split()[0]
            if key.startswith("project:ruletest:"):
                keys.add(key)
    want = {f"project:ruletest:{r.case.rule.kit_rule}" for r in results if r.verdict == "miss"}
    out = [f"{pending}: no row {k} for a listed miss" for k in sorted(want - keys)]
    out += [f"{pending}: row {k} stands, but nothing misses under it: remove the row" for k in sorted(keys - want)]
    return out


# --- command line -----------------------------------------------------------

def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m hvcol.ruletest")
    ap.add_argument("--out", default="build/ruletest")
    ap.add_argument("--doc", default="doc/rules.md")
    ap.add_argument("--pending", default="signoff/pending")
    ap.add_argument("--write-doc", action="store_true", help="write the acceptance table into the doc")
    ap.add_argument("--gds-only", action="store_true", help="write the GDS and stop")
    ap.add_argument("--judge", metavar="LYRDB", help="judge an existing marker database, no run")
    a = ap.parse_args(argv)

    try:
        # draw every window
        all_cases = cases()
        out = Path(a.out)
        gds = write_gds(all_cases, out / "ruletest.gds")
        entries = len(kit_entries())
        print(f"ruletest: {entries} kit entries, {len(all_cases)} windows in {gds}", flush=True)
        if a.gds_only:
            return 0

        # run the kit deck once
        flagged = None
        if a.judge:
            lyrdb = Path(a.judge)
        else:
            ncores = cores()
            lyrdb, minutes, flagged = run_drc(gds, out / "drc", ncores)
            print(f"ruletest: run_drc.py took {minutes:.2f} min on {ncores} cores (line: 3 min)", flush=True)

        # judge each window
        markers = read_markers(lyrdb)
        results, problems = judge(all_cases, markers)
        if flagged is not None and flagged != {b[0] for b in markers.boxes}:
            raise RuletestError("run_drc.py's list of violated rules differs from its marker database")
    except RuletestError as e:
        print(f"ruletest: error: {e}", file=sys.stderr)
        return 2

    for res in results:
        extra = f" ({res.reason})" if res.reason else ""
        print(f"ruletest: {res.case.label:14s} {res.verdict}{extra}")
    for p in problems:
        print(f"ruletest: error: {p}", file=sys.stderr)

    at_clean = sum(1 for r in results if r.case.side == "at" and r.verdict == "pass")
    past_ok = sum(1 for r in results if r.case.side != "at" and r.verdict == "pass")
    misses = [r for r in results if r.verdict == "miss"]
    fails = [r for r in results if r.verdict == "fail"]
    n_at = sum(1 for r in results if r.case.side == "at")
    print(f"ruletest: {at_clean} of {n_at} windows at the value clean; "
          f"{past_ok} of {len(results) - n_at} windows past it flagged with exactly their rule; "
          f"{len(misses)} listed kit-deck misses; {len(fails)} failures", flush=True)

    # hold the listed misses to their pending rows
    for p in check_pending(results, Path(a.pending)):
        problems.append(p)
        print(f"ruletest: error: {p}", file=sys.stderr)

    # compare with, or write, the committed table
    doc = Path(a.doc)
    fresh = doc_with(section(results))
    if a.write_doc:
        doc.write_text(fresh)
        print(f"ruletest: wrote {doc}")
    elif not doc.is_file() or doc.read_text() != fresh:
        problems.append(f"{doc}: the committed acceptance table differs from this run "
                        "(python -m hvcol.ruletest --write-doc rewrites it)")
        print(f"ruletest: error: {problems[-1]}", file=sys.stderr)

    return 1 if fails or problems else 0


if __name__ == "__main__":
    sys.exit(main())
