"""The row template: site, height, rails, guard rings, wells and tracks.

Every number is derived from the rule table (hvcol/rules.py); doc/template.md
gives each with the rule it comes from.  All values are integer nm.

Vertical stack from the bottom edge (y = 0):
  VSS rail over the bottom ptap1 ring segment, both centred on y = 0
  NMOS region (gate contacts above the NMOS Activ)
  top ptap1 ring segment, centred on Y_PTAP
  NWell edge at Y_NW (NW.f1 above the ptap1 segment)
  bottom ntap1 ring segment, centred on Y_NTAP (NW.e1 inside NWell)
  PMOS region (gate contacts below the PMOS Activ)
  top ntap1 ring segment under the VDD rail, centred on y = HEIGHT
Left and right ring segments are one site wide and centred on the side edges.
"""
from __future__ import annotations

from .draw import Layout, rnm

SITE = rnm("t_site_w")
TRACK = rnm("t_track")
M2_PITCH = rnm("t_m2_pitch")
RING = rnm("hr_ring")
RING_H = RING // 2
RAIL = rnm("t_rail_w")
CNT = rnm("cnt_w")
CNT_PITCH_H = SITE       # ring contacts along horizontal segments, one per site
CNT_PITCH_V = TRACK      # ring contacts along side segments, one per track
RING_M1 = CNT + 2 * rnm("m1_endcap_cnt")      # Metal1 strip over inner ring segments and side segments
SD_M1 = CNT                                   # Metal1 over a source/drain contact column (M1.c = 0)

if RING != SITE:
    raise ValueError("HR.RING width must equal the site width: side segments are exactly one site")

# gaps from a ring's inner Activ edge to device Activ (architecture section 5)
GAP_GATE_SIDE = max(rnm("psd_enc_ptap") + rnm("psd_s_ngate"),                  # pSD.c1 + pSD.j1
                    rnm("psd_s_ntap") + rnm("psd_enc_pgate"))                  # pSD.d1 + pSD.i1
GAP_PAD_SIDE = max(GAP_GATE_SIDE,
                   rnm("cnt_gat_s_act") + CNT + rnm("cnt_enc_gat") + rnm("gat_s_act"))  # Cnt.e + Cnt.a + Cnt.d + Gat.d
GAP_SD_SIDE = max(rnm("psd_s_nact") + rnm("psd_enc_ptap"),                     # pSD.d + pSD.c1
                  rnm("psd_enc_pact") + rnm("psd_s_ntap"),                     # pSD.c + pSD.d1
                  rnm("act_s"))                                                # Act.b
SD_END = rnm("cnt_enc_act") + CNT + rnm("cnt_act_s_gat")     # Activ edge to gate edge, end column
SD_MID = 2 * rnm("cnt_act_s_gat") + CNT                      # gate to gate across a contacted column
L = rnm("t_l")
SD_X0 = RING_H + GAP_SD_SIDE + CNT // 2 + rnm("cnt_enc_act")   # leftmost source/drain column centre
GATE_CNT_OFF = rnm("cnt_gat_s_act") + CNT // 2               # gate contact centre past the Activ edge

WN_MAX = rnm("t_wn_max")
WP_MAX = rnm("t_wp_max")

_n_region = GAP_GATE_SIDE + WN_MAX + GAP_PAD_SIDE
Y_PTAP = RING_H + _n_region + RING_H
Y_NW = Y_PTAP + RING_H + rnm("nw_s_ptap")                    # NW.f1
_min_ntap = Y_NW + rnm("nw_enc_ntap") + RING_H               # NW.e1
_p_region = GAP_PAD_SIDE + WP_MAX + GAP_GATE_SIDE
_min_height = _min_ntap + RING_H + _p_region + RING_H
N_TRACKS = -(-_min_height // TRACK)
HEIGHT = N_TRACKS * TRACK
Y_NTAP = HEIGHT - RING_H - _p_region - RING_H                # slack goes into the middle gap

# device Activ edges on the gate-contact side (fixed for every cell)
N_ACT_TOP = Y_PTAP - RING_H - GAP_PAD_SIDE
P_ACT_BOT = Y_NTAP + RING_H + GAP_PAD_SIDE
N_ACT_BOT_MIN = RING_H + GAP_GATE_SIDE
P_ACT_TOP_MAX = HEIGHT - RING_H - GAP_GATE_SIDE

# fixed extensions past the PR boundary (design review O1)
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
    # ThickGateOx over everything, past the boundary by a fixed amount
    lay.rect("ThickGateOx", -TGO_EXT, -TGO_EXT, w + TGO_EXT, h + TGO_EXT)
    # NWell over the PMOS half
    lay.rect("NWell", -NW_EXT, Y_NW, w + NW_EXT, h + NW_EXT)
    for (yb, yt, net, p) in ((0, Y_PTAP, "VSS", True), (Y_NTAP, h, "VDD", False)):
        _ring(lay, w, yb, yt, net, p, solid_tap)
    # pSD round the ptap1 ring (pSD.c1) ...
    lay.rect("pSD", -PSD_EXT, -PSD_EXT, w + PSD_EXT, PSD_EXT)
    lay.rect("pSD", -PSD_EXT, Y_PTAP - PSD_EXT, w + PSD_EXT, Y_PTAP + PSD_EXT)
    lay.rect("pSD", -PSD_EXT, -PSD_EXT, PSD_EXT, Y_PTAP + PSD_EXT)
    lay.rect("pSD", w - PSD_EXT, -PSD_EXT, w + PSD_EXT, Y_PTAP + PSD_EXT)
    if solid_tap and sites > 1:
        lay.rect("pSD", PSD_EXT, PSD_EXT, w - PSD_EXT, Y_PTAP - PSD_EXT)
    # ... and over the PMOS region inside the ntap1 ring, pSD.d1 clear of it
    inset = RING_H + rnm("psd_s_ntap")
    if psd_pmos and not solid_tap and w - 2 * inset >= rnm("psd_w"):
        lay.rect("pSD", inset, Y_NTAP + inset, w - inset, h - inset)
    # rails
    lay.rect("Metal1", 0, -RAIL // 2, w, RAIL // 2, "VSS")
    lay.rect("Metal1", 0, h - RAIL // 2, w, h + RAIL // 2, "VDD")
    lay.pin("VSS", "Metal1", w // 2, 0)
    lay.pin("VDD", "Metal1", w // 2, h)
    return lay


def _ring(lay: Layout, w: int, yb: int, yt: int, net: str, ptap: bool, solid: bool) -> None:
    """A closed tie ring centred on x = 0, x = w, y = yb, y = yt, contacted, with Metal1."""
    r = RING_H
    lay.rect("Activ", -r, yb - r, w + r, yb + r)
    lay.rect("Activ", -r, yt - r, w + r, yt + r)
    lay.rect("Activ", -r, yb - r, r, yt + r)
    lay.rect("Activ", w - r, yb - r, w + r, yt + r)
    if solid and w > SITE:
        lay.rect("Activ", r, yb + r, w - r, yt - r)
    m = RING_M1 // 2
    rail_side = yb if ptap else yt       # the segment under the rail
    inner = yt if ptap else yb
    # Metal1 over side segments and the inner segment; the rail covers the outer one
    y0 = yb - RAIL // 2 if ptap else yb - m
    y1 = yt + m if ptap else yt + RAIL // 2
    lay.rect("Metal1", -m, y0, m, y1, net)
    lay.rect("Metal1", w - m, y0, w + m, y1, net)
    lay.rect("Metal1", -m, inner - m, w + m, inner + m, net)
    # contacts: one per site on horizontal segments, one per track on side segments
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
                continue            # drawn with the rail segment
            if x not in (0, w) and abs(y - inner) < CNT + rnm("cnt_s") or (x not in (0, w) and y == rail_side):
                continue
            lay.cont(x, y)
        if solid and x not in (0, w):
            lay.rect("Metal1", x - m, min(yb, yt), x + m, max(yb, yt), net)
