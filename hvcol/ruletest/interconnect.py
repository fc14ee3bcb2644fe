"""Cont, Metal1, Via1 and Metal2 structures."""
from __future__ import annotations

from ..draw import rnm
from .diffusion import Patch, line, pair
from .shapes import X, Y, box, cont, mos

# Each structure takes delta (0 at the value, -STEP under a minimum, +STEP over
# an exact size) and returns its shapes in window coordinates.


# Cont

def s_cnt_w(d):
    # grown from its lower-left corner, so one grid step past stays one step and on the grid
    x, y = X + 420, Y + 420
    c = rnm("cnt_w") + d
    return [box("Activ", X, Y, X + 1000, Y + 1000), box("Cont", x, y, x + c, y + c),
            box("Metal1", X + 320, Y + 320, X + 680, Y + 680)]


def _act_conts(xs, y):
    """Activ strip under contacts at xs, all on one Metal1 bar."""
    c = rnm("cnt_w")
    e = rnm("cnt_enc_act")
    out = [box("Activ", xs[0] - c // 2 - e - 200, y - 500, xs[-1] + c // 2 + e + 200, y + 500)]
    for x in xs:
        out += cont(x, y, m1=False)
    out.append(box("Metal1", xs[0] - 180, y - 180, xs[-1] + 180, y + 180))
    return out


def s_cnt_s(d):
    p = rnm("cnt_w") + rnm("cnt_s") + d
    return _act_conts([X + 500, X + 500 + p], Y + 500)


def s_cnt_s_array(d):
    c = rnm("cnt_w")
    p = c + rnm("cnt_s_array") + d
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
        e = rnm(rule) + d
        c = rnm("cnt_w")
        return [box(layer, X, Y, X + 1000, Y + 1000),
                box("Cont", X + e, Y + 420, X + e + c, Y + 420 + c),
                box("Metal1", X - 100, Y + 320, X + 600, Y + 680)]
    return shapes


def s_cnt_gat_s_act(d):
    # NMOS whose gate contact sits above the Activ
    s = rnm("cnt_gat_s_act") + d
    c = rnm("cnt_w")
    length = rnm("gat_l_n")
    m = mos(X, Y, 1000, length, endcap=300)
    gx = X + 600 + length // 2
    cy = Y + 1000 + s + c // 2
    pad = box("GatPoly", gx - 150, Y + 1000, gx + 150, cy + c // 2 + rnm("cnt_enc_gat") + 50)
    return m + [pad, *cont(gx, cy)]


def s_cnt_act_s_gat(d):
    s = rnm("cnt_act_s_gat") + d
    c = rnm("cnt_w")
    length = rnm("gat_l_n")
    ext = rnm("cnt_enc_act") + c + s
    m = mos(X, Y, 1000, length, ext=ext)
    cx = X + ext - s - c // 2
    return m + cont(cx, Y + 500)


def _butted(d_g1: int, d_g2: int) -> list:
    """NMOS source butted to a substrate tie, each part contacted."""
    c = rnm("cnt_w")
    length = rnm("gat_l_n")
    m = mos(X, Y, 1000, length, ext=600)                 # Activ X .. X+1200+L
    x1 = X + 1200 + length
    nc = X + 600 + length + 300                          # n contact column, clear of Cnt.f and pSD.j1
    edge = nc + c // 2 + d_g1                            # pSD edge
    pc = edge + d_g2 + c // 2                            # p contact column
    act_end = pc + c // 2 + rnm("cnt_enc_act") + 200
    out = m + [box("Activ", x1, Y, act_end, Y + 1000),
               box("pSD", edge, Y - 300, act_end + 300, Y + 1300)]
    out += cont(nc, Y + 500, m1=False)
    out += cont(pc, Y + 500, m1=False)
    out.append(box("Metal1", nc - 180, Y + 320, pc + 180, Y + 680))
    return out


def s_cnt_nsd_s_psd(d):
    return _butted(rnm("cnt_nsd_s_psd") + d, 400)


def s_cnt_psd_ovl(d):
    return _butted(400, rnm("cnt_psd_ovl") + d)


# Metal1

def _m1_cont(side: int, end: int) -> list:
    """A contact on Activ under a Metal1 line: side enclosure on the left, end enclosure below.

    The right side keeps M1.c1 so the line stays wider than M1.a; the top runs on for M1.d.
    """
    c = rnm("cnt_w")
    cx, cy = X + 500, Y + 500
    h = c // 2
    out = [box("Activ", X, Y, X + 1000, Y + 1000), box("Cont", cx - h, cy - h, cx + h, cy + h)]
    out.append(box("Metal1", cx - h - side, cy - h - end, cx + h + rnm("m1_endcap_cnt"), cy + h + 450))
    return out


def s_m1_enc_cnt(d):
    return _m1_cont(rnm("m1_enc_cnt") + d, rnm("m1_endcap_cnt"))


def s_m1_endcap_cnt(d):
    return _m1_cont(rnm("m1_enc_cnt"), rnm("m1_endcap_cnt") + d)


def s_m1_s_wide(d):
    s = rnm("m1_s_wide") + d
    return [box("Metal1", X, Y, X + 500, Y + 2000), box("Metal1", X + 500 + s, Y, X + 700 + s, Y + 2000)]


# Via1 and Metal2

def _via(grow: int = 0, m1: tuple[int, int] | None = None, m2: tuple[int, int] | None = None,
         pitch: int = 0) -> list:
    """One Via1, or two at pitch, on a Metal1 and a Metal2 line.

    The first via's lower-left corner is fixed and grow widens it from there.
    (side, end) enclosures apply on the left and below; the right side keeps
    at least 0.1 um and the top runs on, so width and area rules stay met.
    """
    v = rnm("v1_w") + grow
    x0, y0 = X + 405, Y + 405
    s1, e1 = m1 or (100, 100)
    s2, e2 = m2 or (100, 100)
    out = [box("Via1", x0, y0, x0 + v, y0 + v)]
    if pitch:
        out.append(box("Via1", x0 + pitch, y0, x0 + pitch + v, y0 + v))
    out.append(box("Metal1", x0 - s1, y0 - e1, x0 + pitch + v + max(s1, 100), y0 + v + 600))
    out.append(box("Metal2", x0 - s2, y0 - e2, x0 + pitch + v + max(s2, 100), y0 + v + 600))
    return out


def s_v1_w(d):
    return _via(grow=d)


def s_v1_s(d):
    return _via(pitch=rnm("v1_w") + rnm("v1_s") + d)


def s_v1_enc_m1(d):
    return _via(m1=(rnm("v1_enc_m1") + d, rnm("v1_endcap_m1")))


def s_v1_endcap_m1(d):
    return _via(m1=(rnm("v1_enc_m1"), rnm("v1_endcap_m1") + d))


def s_m2_enc_v1(d):
    return _via(m2=(rnm("m2_enc_v1") + d, rnm("m2_endcap_v1")))


def s_m2_endcap_v1(d):
    return _via(m2=(rnm("m2_enc_v1"), rnm("m2_endcap_v1") + d))


def s_m2_s_wide(d):
    s = rnm("m2_s_wide") + d
    return [box("Metal2", X, Y, X + 600, Y + 2000), box("Metal2", X + 600 + s, Y, X + 850 + s, Y + 2000)]


STRUCTURES = {
    "cnt_w": s_cnt_w,
    "cnt_s": s_cnt_s,
    "cnt_s_array": s_cnt_s_array,
    "cnt_enc_act": enclosed_cont("Activ", "cnt_enc_act"),
    "cnt_enc_gat": enclosed_cont("GatPoly", "cnt_enc_gat"),
    "cnt_gat_s_act": s_cnt_gat_s_act,
    "cnt_act_s_gat": s_cnt_act_s_gat,
    "cnt_nsd_s_psd": s_cnt_nsd_s_psd,
    "cnt_psd_ovl": s_cnt_psd_ovl,
    "m1_w": line("Metal1", "m1_w"),
    "m1_s": pair("Metal1", "Metal1", "m1_s", 250),
    "m1_enc_cnt": s_m1_enc_cnt,
    "m1_endcap_cnt": s_m1_endcap_cnt,
    "m1_area": Patch("Metal1", "m1_area", "m1_w"),
    "m1_s_wide": s_m1_s_wide,
    "v1_w": s_v1_w,
    "v1_s": s_v1_s,
    "v1_enc_m1": s_v1_enc_m1,
    "v1_endcap_m1": s_v1_endcap_m1,
    "m2_w": line("Metal2", "m2_w"),
    "m2_s": pair("Metal2", "Metal2", "m2_s", 250),
    "m2_enc_v1": s_m2_enc_v1,
    "m2_endcap_v1": s_m2_endcap_v1,
    "m2_area": Patch("Metal2", "m2_area", "m2_w"),
    "m2_s_wide": s_m2_s_wide,
}
