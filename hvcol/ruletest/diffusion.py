"""Activ, NWell, ThickGateOx, GatPoly and pSD structures."""
from __future__ import annotations

from .. import rules
from ..draw import rnm
from .shapes import X, Y, area_sides, box, mos, ntap, pmos, ptap

# Each structure takes delta (0 at the value, -STEP under a minimum) and returns
# its shapes in window coordinates.


def line(layer: str, rule: str, length: int = 1000):
    """A line as wide as the rule."""
    return lambda d: [box(layer, X, Y, X + rnm(rule) + d, Y + length)]


def pair(first: str, second: str, rule: str, width: int = 1000, height: int = 1000, far: int | None = None):
    """Two shapes side by side, as far apart as the rule; far is the second one's width."""
    def shapes(d):
        x = X + width + rnm(rule) + d
        return [box(first, X, Y, X + width, Y + height), box(second, x, Y, x + (far or width), Y + height)]
    return shapes


class Patch:
    """A rectangle of the rule's area, or the least on-grid area above it; past it, one side a grid step shorter."""

    def __init__(self, layer: str, rule: str, least: str | None = None):
        self.layer, self.rule, self.least = layer, rule, least

    def sides(self) -> tuple[int, int]:
        return area_sides(rules.v(self.rule), rnm(self.least) if self.least else 0)

    def __call__(self, d):
        w, h = self.sides()
        return [box(self.layer, X, Y, X + w, Y + h + d)]


class Hole(Patch):
    """A closed ring round a hole of the rule's area; the least side is the layer's notch rule."""

    def __init__(self, layer: str, rule: str, least: str, ring: int):
        super().__init__(layer, rule, least)
        self.ring = ring

    def __call__(self, d):
        w, h = self.sides()
        h += d
        r = self.ring
        return [box(self.layer, X, Y, X + w + 2 * r, Y + r),
                box(self.layer, X, Y + r + h, X + w + 2 * r, Y + 2 * r + h),
                box(self.layer, X, Y, X + r, Y + 2 * r + h),
                box(self.layer, X + r + w, Y, X + 2 * r + w, Y + 2 * r + h)]


# Activ

def s_act_ext(d):
    return mos(X, Y, 1000, rnm("gat_l_n"), ext=rnm("act_sd_ext") + d)


# NWell

def _nwell_pair(gap):
    """Two tied NWells joined on Metal1, so NW.b1 (different nets) does not apply."""
    left = ntap(X, Y)
    e = rnm("nw_enc_ntap")
    x2 = X + 600 + e + gap + e
    right = ntap(x2, Y)
    strap = box("Metal1", X + 300, Y + 120, x2 + 300, Y + 480)
    return left + right + [strap]


def s_nw_s(d):
    return _nwell_pair(rnm("nw_s") + d)


def s_nw_enc_pact(d):
    # the left edge is the one at the value
    e = rnm("nw_enc_pact") + d
    p = rnm("psd_enc_pact")
    out = [box("Activ", X, Y, X + 1000, Y + 1000), box("pSD", X - p, Y - p, X + 1000 + p, Y + 1000 + p)]
    out += ntap(X + 1000 + p + 400, Y + 200, well=False)
    out.append(box("NWell", X - e, Y - 1000, X + 1000 + p + 400 + 600 + 1000, Y + 2000))
    return out


def s_nw_s_nact(d):
    out = ntap(X, Y)
    e = rnm("nw_enc_ntap")
    xa = X + 600 + e + rnm("nw_s_nact") + d
    return out + [box("Activ", xa, Y - 200, xa + 1000, Y + 800)]


def s_nw_enc_ntap(d):
    e = rnm("nw_enc_ntap") + d
    return ntap(X, Y, well=False) + [box("NWell", X - e, Y - 800, X + 600 + 800, Y + 600 + 800)]


def s_nw_s_ptap(d):
    out = ntap(X, Y)
    e = rnm("nw_enc_ntap")
    xa = X + 600 + e + rnm("nw_s_ptap") + d
    return out + ptap(xa, Y)


# ThickGateOx

def s_tgo_ext_act(d):
    e = rnm("tgo_ext_act") + d
    return [box("Activ", X, Y, X + 1000, Y + 1000),
            box("ThickGateOx", X - e, Y - 600, X + 1000 + 600, Y + 1000 + 600)]


def s_tgo_s_act(d):
    s = rnm("tgo_s_act") + d
    return [box("ThickGateOx", X, Y, X + 1500, Y + 1500),
            box("Activ", X + 1500 + s, Y, X + 2500 + s, Y + 1000)]


def s_tgo_ext_gate(d):
    # ThickGateOx edge across the drain Activ, d from the gate
    e = rnm("tgo_ext_gate") + d
    length = rnm("gat_l_n")
    m = mos(X, Y, 1000, length)
    return m + [box("ThickGateOx", X - 600, Y - 600, X + 600 + length + e, Y + 1000 + 600)]


def s_tgo_s_gate(d):
    # a thin-oxide NMOS below ThickGateOx, gate edge on the Activ edge
    s = rnm("tgo_s_gate") + d
    m = mos(X, Y, 1000, rnm("gat_l_n"))
    x1 = X + 1200 + rnm("gat_l_n")
    return m + [box("ThickGateOx", X - 600, Y + 1000 + s, x1 + 600, Y + 1000 + s + 1500)]


# GatPoly

def s_gat_l_n(d):
    return mos(X, Y, 1000, rnm("gat_l_n") + d)


def s_gat_l_p(d):
    return pmos(X, Y, 1000, rnm("gat_l_p") + d)


def s_gat_s_hv(d):
    # two gates on one Activ, d apart
    s = rnm("gat_s_hv") + d
    length = rnm("gat_l_n")
    g2 = X + 600 + length + s
    return [box("Activ", X, Y, g2 + length + 600, Y + 1000),
            box("GatPoly", X + 600, Y - 300, X + 600 + length, Y + 1300),
            box("GatPoly", g2, Y - 300, g2 + length, Y + 1300)]


def s_gat_endcap(d):
    return mos(X, Y, 1000, rnm("gat_l_n"), endcap=rnm("gat_endcap") + d)


# pSD

def s_psd_enc_pact(d):
    p = rnm("psd_enc_pact") + d
    e = rnm("nw_enc_pact")
    out = [box("Activ", X, Y, X + 1000, Y + 1000), box("pSD", X - p, Y - p, X + 1000 + p, Y + 1000 + p)]
    tx = X + 1000 + 600
    out += ntap(tx, Y + 200, well=False)
    out.append(box("NWell", X - e, Y - e, tx + 600 + rnm("nw_enc_ntap"), Y + 1000 + e))
    return out


def s_psd_enc_ptap(d):
    p = rnm("psd_enc_ptap") + d
    return [box("Activ", X, Y, X + 1000, Y + 1000), box("pSD", X - p, Y - p, X + 1000 + p, Y + 1000 + p)]


def s_psd_s_ntap(d):
    s = rnm("psd_s_ntap") + d
    out = ntap(X, Y, well=False)
    e = rnm("nw_enc_ntap")
    out.append(box("pSD", X + 600 + s, Y - 200, X + 600 + s + 500, Y + 800))
    out.append(box("NWell", X - e, Y - e, X + 600 + s + 500 + e, Y + 600 + e))
    return out


def s_psd_enc_pgate(d):
    # gate edges lie on the Activ edges, so the pSD margin above and below is the rule
    return pmos(X, Y, 1000, rnm("gat_l_p"), psd_enc=rnm("psd_enc_pgate") + d)


def s_psd_s_ngate(d):
    s = rnm("psd_s_ngate") + d
    m = mos(X, Y, 1000, rnm("gat_l_n"))
    return m + [box("pSD", X, Y + 1000 + s, X + 1200 + rnm("gat_l_n"), Y + 1000 + s + 500)]


STRUCTURES = {
    "act_w": line("Activ", "act_w"),
    "act_s": pair("Activ", "Activ", "act_s"),
    "act_sd_ext": s_act_ext,
    "act_area": Patch("Activ", "act_area", "act_w"),
    "act_hole": Hole("Activ", "act_hole", "act_s", ring=300),
    "nw_w": line("NWell", "nw_w", 2000),
    "nw_s": s_nw_s,
    "nw_enc_pact": s_nw_enc_pact,
    "nw_s_nact": s_nw_s_nact,
    "nw_enc_ntap": s_nw_enc_ntap,
    "nw_s_ptap": s_nw_s_ptap,
    "tgo_ext_act": s_tgo_ext_act,
    "tgo_s_act": s_tgo_s_act,
    "tgo_ext_gate": s_tgo_ext_gate,
    "tgo_s_gate": s_tgo_s_gate,
    "tgo_s": pair("ThickGateOx", "ThickGateOx", "tgo_s", 1500, 1500),
    "tgo_w": line("ThickGateOx", "tgo_w", 2000),
    "gat_l_n": s_gat_l_n,
    "gat_l_p": s_gat_l_p,
    "gat_s": pair("GatPoly", "GatPoly", "gat_s", 500),
    "gat_s_hv": s_gat_s_hv,
    "gat_endcap": s_gat_endcap,
    "gat_s_act": pair("GatPoly", "Activ", "gat_s_act", 500, far=1000),
    "gat_area": Patch("GatPoly", "gat_area"),
    "psd_w": line("pSD", "psd_w", 2000),
    "psd_s": pair("pSD", "pSD", "psd_s"),
    "psd_enc_pact": s_psd_enc_pact,
    "psd_enc_ptap": s_psd_enc_ptap,
    "psd_s_nact": pair("pSD", "Activ", "psd_s_nact"),
    "psd_s_ntap": s_psd_s_ntap,
    "psd_enc_pgate": s_psd_enc_pgate,
    "psd_s_ngate": s_psd_s_ngate,
    "psd_area": Patch("pSD", "psd_area", "psd_w"),
    "psd_hole": Hole("pSD", "psd_hole", "psd_s", ring=400),
}

# structures that bring their own ThickGateOx, or must lie outside it
OWN_OXIDE = {"tgo_ext_act", "tgo_s_act", "tgo_ext_gate", "tgo_s_gate", "tgo_s", "tgo_w"}
