"""Latch-up structures."""
from __future__ import annotations

from ..draw import rnm
from .shapes import box, cont, ntap, ptap

# Each structure takes delta (0 at the value, +STEP over the maximum) and returns
# its shapes in window coordinates.  A latch-up window carries no tie but its own.


def s_lu_nact_ptap(d):
    # The deck flags an N+ Activ polygon that lies wholly beyond the reach, so the near edge is at d.
    g = rnm("lu_nact_ptap") + d
    out = ptap(0, 0)
    return out + [box("Activ", 600 + g, 0, 600 + g + 1000, 600)]


def s_lu_pact_ntap(d):
    # The far edge of the P+ Activ is at d.
    g = rnm("lu_pact_ntap") + d
    e = rnm("nw_enc_pact")
    p = rnm("psd_enc_pact")
    x1 = 600 + g
    out = ntap(0, 0, well=False)
    out += [box("Activ", x1 - 1000, 0, x1, 600), box("pSD", x1 - 1000 - p, -p, x1 + p, 600 + p),
            box("NWell", -e, -e, x1 + e, 600 + e)]
    return out


def s_lu_ntap_ext(d):
    # NWell tie Activ reaching past its one contact
    g = rnm("lu_ntap_ext") + d
    c = rnm("cnt_w")
    e = rnm("cnt_enc_act")
    x1 = e + c + g
    w = rnm("nw_enc_ntap")
    return [box("Activ", 0, 0, x1, 600), *cont(e + c // 2, 300), box("NWell", -w, -w, x1 + w, 600 + w)]


def s_lu_ptap_ext(d):
    g = rnm("lu_ptap_ext") + d
    c = rnm("cnt_w")
    e = rnm("cnt_enc_act")
    x1 = e + c + g
    p = 100
    return [box("Activ", 0, 0, x1, 600), *cont(e + c // 2, 300), box("pSD", -p, -p, x1 + p, 600 + p)]


def s_lu_butted_ntap(d):
    # PMOS source butted to an NWell tie that reaches past the source contact
    g = rnm("lu_butted_ntap") + d
    c = rnm("cnt_w")
    length = rnm("gat_l_p")
    src = 600                                           # gate to butting edge
    cx = 600 + length + rnm("cnt_act_s_gat") + c // 2     # source contact centre
    edge = 600 + length + src                           # pSD ends, tie starts
    x1 = cx + c // 2 + g
    p = rnm("psd_enc_pgate")
    w = rnm("nw_enc_pact")
    return [box("Activ", 0, 0, x1, 1000), box("GatPoly", 600, -300, 600 + length, 1300),
            box("pSD", -p, -p, edge, 1000 + p), *cont(cx, 500), box("NWell", -w, -w, x1 + w, 1000 + w)]


def s_lu_butted_ptap(d):
    g = rnm("lu_butted_ptap") + d
    c = rnm("cnt_w")
    length = rnm("gat_l_n")
    src = 600
    cx = 600 + length + rnm("cnt_act_s_gat") + c // 2
    edge = 600 + length + src
    x1 = cx + c // 2 + g
    return [box("Activ", 0, 0, x1, 1000), box("GatPoly", 600, -300, 600 + length, 1300),
            box("pSD", edge, -300, x1 + 300, 1300), *cont(cx, 500)]


STRUCTURES = {
    "lu_nact_ptap": s_lu_nact_ptap,
    "lu_pact_ntap": s_lu_pact_ntap,
    "lu_ntap_ext": s_lu_ntap_ext,
    "lu_ptap_ext": s_lu_ptap_ext,
    "lu_butted_ntap": s_lu_butted_ntap,
    "lu_butted_ptap": s_lu_butted_ptap,
}
