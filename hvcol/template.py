"""Row template."""
from __future__ import annotations

from .draw import Layout, rnm

SITE = rnm("t_site_w")
TRACK = rnm("t_track")
M2_PITCH = rnm("t_m2_pitch")
RING = rnm("hr_ring")
RING_H = RING // 2
RAIL = rnm("t_rail_w")
CNT = rnm("cnt_w")
CNT_PITCH_H = SITE                            # ring contacts, horizontal segments
CNT_PITCH_V = TRACK                           # ring contacts, side segments
RING_M1 = CNT + 2 * rnm("m1_endcap_cnt")      # Metal1 over inner and side segments
SD_M1 = CNT                                   # Metal1 over a contact column (M1.c = 0)

if RING != SITE:
    raise ValueError("HR.RING width must equal the site width: side segments are exactly one site")

# ring inner edge to device Activ
GAP_GATE_SIDE = max(rnm("psd_enc_ptap") + rnm("psd_s_ngate"),                  # pSD.c1 + pSD.j1
                    rnm("psd_s_ntap") + rnm("psd_enc_pgate"))                  # pSD.d1 + pSD.i1
GAP_PAD_SIDE = max(GAP_GATE_SIDE,
                   rnm("cnt_gat_s_act") + CNT + rnm("cnt_enc_gat") + rnm("gat_s_act"))  # Cnt.e + Cnt.a + Cnt.d + Gat.d
GAP_SD_SIDE = max(rnm("psd_s_nact") + rnm("psd_enc_ptap"),                     # pSD.d + pSD.c1
                  rnm("psd_enc_pact") + rnm("psd_s_ntap"),                     # pSD.c + pSD.d1
                  rnm("act_s"))                                                # Act.b
SD_END = rnm("cnt_enc_act") + CNT + rnm("cnt_act_s_gat")     # Activ edge to gate, end column
SD_MID = 2 * rnm("cnt_act_s_gat") + CNT                      # gate to gate over a column
L = rnm("t_l")
SD_X0 = RING_H + GAP_SD_SIDE + CNT // 2 + rnm("cnt_enc_act")   # first column centre
GATE_CNT_OFF = rnm("cnt_gat_s_act") + CNT // 2               # gate contact past Activ

WN_MAX = rnm("t_wn_max")
WP_MAX = rnm("t_wp_max")

# vertical stack
_n_region = GAP_GATE_SIDE + WN_MAX + GAP_PAD_SIDE
Y_PTAP = RING_H + _n_region + RING_H
Y_NW = Y_PTAP + RING_H + rnm("nw_s_ptap")                    # NW.f1
_min_ntap = Y_NW + rnm("nw_enc_ntap") + RING_H               # NW.e1
_p_region = GAP_PAD_SIDE + WP_MAX + GAP_GATE_SIDE
_min_height = _min_ntap + RING_H + _p_region + RING_H
N_TRACKS = -(-_min_height // TRACK)
HEIGHT = N_TRACKS * TRACK
Y_NTAP = HEIGHT - RING_H - _p_region - RING_H                # slack into the middle gap

# device Activ edges, gate-contact side
N_ACT_TOP = Y_PTAP - RING_H - GAP_PAD_SIDE
P_ACT_BOT = Y_NTAP + RING_H + GAP_PAD_SIDE
N_ACT_BOT_MIN = RING_H + GAP_GATE_SIDE
P_ACT_TOP_MAX = HEIGHT - RING_H - GAP_GATE_SIDE

# extensions past the PR boundary
TGO_EXT = RING_H + rnm("tgo_ext_act")                        # TGO.a
NW_EXT = RING_H + rnm("nw_enc_ntap")                         # NW.e1
PSD_EXT = RING_H + rnm("psd_enc_ptap")                       # pSD.c1


def _check():
    np_dist = P_ACT_BOT - N_ACT_TOP
    if np_dist < rnm("hr_np"):
        raise ValueError(f"template: NMOS to PMOS Activ {np_dist} nm < HR.NP")
    if Y_NTAP < _min_ntap:
        raise ValueError("template: ntap1 segment too low for NW.e1")


_check()


def frame(name: str, sites: int, solid_tap: bool = False, psd_pmos: bool = True) -> Layout:
    """Rings, rails, wells, implants and boundary of a cell `sites` sites wide."""
    if sites < 1:
        raise ValueError(f"{name}: a cell is at least one site wide")
    w = sites * SITE
    h = HEIGHT
    lay = Layout(name, w, h)

    # draw oxide and well
    lay.rect("ThickGateOx", -TGO_EXT, -TGO_EXT, w + TGO_EXT, h + TGO_EXT)
    lay.rect("NWell", -NW_EXT, Y_NW, w + NW_EXT, h + NW_EXT)

    # draw the rings
    for (yb, yt, net, p) in ((0, Y_PTAP, "VSS", True), (Y_NTAP, h, "VDD", False)):
        _ring(lay, w, yb, yt, net, p, solid_tap)

    # cover the ptap1 ring with pSD
    lay.rect("pSD", -PSD_EXT, -PSD_EXT, w + PSD_EXT, PSD_EXT)
    lay.rect("pSD", -PSD_EXT, Y_PTAP - PSD_EXT, w + PSD_EXT, Y_PTAP + PSD_EXT)
    lay.rect("pSD", -PSD_EXT, -PSD_EXT, PSD_EXT, Y_PTAP + PSD_EXT)
    lay.rect("pSD", w - PSD_EXT, -PSD_EXT, w + PSD_EXT, Y_PTAP + PSD_EXT)
    if solid_tap and sites > 1:
        lay.rect("pSD", PSD_EXT, PSD_EXT, w - PSD_EXT, Y_PTAP - PSD_EXT)

    # cover the PMOS region with pSD, clear of the ntap1 ring
    inset = RING_H + rnm("psd_s_ntap")
    if psd_pmos and not solid_tap and w - 2 * inset >= rnm("psd_w"):
        lay.rect("pSD", inset, Y_NTAP + inset, w - inset, h - inset)

    # draw the rails
    lay.rect("Metal1", 0, -RAIL // 2, w, RAIL // 2, "VSS")
    lay.rect("Metal1", 0, h - RAIL // 2, w, h + RAIL // 2, "VDD")
    lay.pin("VSS", "Metal1", w // 2, 0)
    lay.pin("VDD", "Metal1", w // 2, h)
    return lay


def _ring(lay: Layout, w: int, yb: int, yt: int, net: str, ptap: bool, solid: bool) -> None:
    """Closed, contacted tie ring centred on x = 0, x = w, y = yb and y = yt."""
    r = RING_H

    # draw ring Activ
    lay.rect("Activ", -r, yb - r, w + r, yb + r)
    lay.rect("Activ", -r, yt - r, w + r, yt + r)
    lay.rect("Activ", -r, yb - r, r, yt + r)
    lay.rect("Activ", w - r, yb - r, w + r, yt + r)
    if solid and w > SITE:
        lay.rect("Activ", r, yb + r, w - r, yt - r)

    # cover side and inner segments with Metal1; the rail covers the outer one
    m = RING_M1 // 2
    rail_side = yb if ptap else yt
    inner = yt if ptap else yb
    y0 = yb - RAIL // 2 if ptap else yb - m
    y1 = yt + m if ptap else yt + RAIL // 2
    lay.rect("Metal1", -m, y0, m, y1, net)
    lay.rect("Metal1", w - m, y0, w + m, y1, net)
    lay.rect("Metal1", -m, inner - m, w + m, inner + m, net)

    # place contacts, one per site across and one per track up the sides
    sites = w // SITE
    for y in (rail_side, inner):
        ks = range(0, sites + 1) if y == rail_side else range(1, sites)
        for k in ks:
            lay.cont(k * CNT_PITCH_H, y)
    lo = yb - r + rnm("cnt_enc_act") + CNT // 2
    hi = yt + r - rnm("cnt_enc_act") - CNT // 2
    cols = [0, w] + ([k * SITE for k in range(1, sites)] if solid else [])
    for x in cols:
        k0 = -(-lo // CNT_PITCH_V)
        k1 = hi // CNT_PITCH_V
        for k in range(k0, k1 + 1):
            y = k * CNT_PITCH_V
            if x in (0, w) and y == rail_side:
                continue        # placed with the rail segment
            if x not in (0, w) and abs(y - inner) < CNT + rnm("cnt_s") or (x not in (0, w) and y == rail_side):
                continue
            lay.cont(x, y)
        if solid and x not in (0, w):
            lay.rect("Metal1", x - m, min(yb, yt), x + m, max(yb, yt), net)
