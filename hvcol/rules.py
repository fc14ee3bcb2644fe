"""Rule table."""
from __future__ import annotations

from dataclasses import dataclass
from decimal import Decimal

GRID = Decimal("0.005")
KINDS = ("width", "space", "enclosure", "extension", "area", "exact", "max", "count", "length")


class RuleTableError(ValueError):
    """A rule table entry that cannot be used; the message names it."""


@dataclass(frozen=True)
class Rule:
    name: str            # project identifier
    kit_rule: str | None # rule name as the kit deck outputs it; None for HR.* and T.*
    kind: str            # one of KINDS
    layers: str          # the kit's layer names the rule is about
    value: float         # um, um2 (area) or a count
    note: str = ""


R = Rule
TABLE: tuple[Rule, ...] = (
    # Activ
    R("act_w", "Act.a", "width", "Activ", 0.15, "Min. Activ width"),
    R("act_s", "Act.b", "space", "Activ", 0.21, "Min. Activ space or notch"),
    R("act_sd_ext", "Act.c", "extension", "Activ GatPoly", 0.23, "Min. Activ drain/source extension"),
    R("act_area", "Act.d", "area", "Activ", 0.122, "Min. Activ area (um2)"),
    R("act_hole", "Act.e", "area", "Activ", 0.15, "Min. Activ enclosed area (um2)"),
    # NWell, thick-oxide values
    R("nw_w", "NW.a", "width", "NWell", 0.62, "Min. NWell width"),
    R("nw_s", "NW.b", "space", "NWell", 0.62, "Min. NWell space or notch (same net)"),
    R("nw_enc_pact", "NW.c1", "enclosure", "NWell Activ pSD ThickGateOx", 0.62,
      "Min. NWell enclosure of P+Activ inside ThickGateOx"),
    R("nw_s_nact", "NW.d1", "space", "NWell Activ ThickGateOx", 0.62,
      "Min. NWell space to external N+Activ inside ThickGateOx"),
    R("nw_enc_ntap", "NW.e1", "enclosure", "NWell Activ ThickGateOx", 0.62,
      "Min. NWell enclosure of NWell tie (ntap1) in N+Activ inside ThickGateOx"),
    R("nw_s_ptap", "NW.f1", "space", "NWell Activ pSD ThickGateOx", 0.62,
      "Min. NWell space to substrate tie (ptap1) in P+Activ inside ThickGateOx"),
    # ThickGateOx
    R("tgo_ext_act", "TGO.a", "extension", "ThickGateOx Activ", 0.27, "Min. ThickGateOx extension over Activ"),
    R("tgo_s_act", "TGO.b", "space", "ThickGateOx Activ", 0.27,
      "Min. space between ThickGateOx and Activ outside it"),
    R("tgo_ext_gate", "TGO.c", "extension", "ThickGateOx GatPoly Activ", 0.34,
      "Min. ThickGateOx extension over GatPoly over Activ"),
    R("tgo_s_gate", "TGO.d", "space", "ThickGateOx GatPoly Activ", 0.34,
      "Min. space between ThickGateOx and a gate outside it"),
    R("tgo_s", "TGO.e", "space", "ThickGateOx", 0.86, "Min. ThickGateOx space"),
    R("tgo_w", "TGO.f", "width", "ThickGateOx", 0.86, "Min. ThickGateOx width"),
    # GatPoly
    R("gat_l_n", "Gat.a3", "width", "GatPoly", 0.45, "Min. GatPoly width for 3.3 V NFET channel length"),
    R("gat_l_p", "Gat.a4", "width", "GatPoly", 0.40, "Min. GatPoly width for 3.3 V PFET channel length"),
    R("gat_s", "Gat.b", "space", "GatPoly", 0.18, "Min. GatPoly space or notch"),
    R("gat_s_hv", "Gat.b1", "space", "GatPoly Activ", 0.25,
      "Min. space between unrelated 3.3 V GatPoly over Activ regions"),
    R("gat_endcap", "Gat.c", "extension", "GatPoly Activ", 0.18, "Min. GatPoly extension over Activ (end cap)"),
    R("gat_s_act", "Gat.d", "space", "GatPoly Activ", 0.07, "Min. GatPoly space to Activ"),
    R("gat_area", "Gat.e", "area", "GatPoly", 0.09, "Min. GatPoly area (um2)"),
    # pSD
    R("psd_w", "pSD.a", "width", "pSD", 0.31, "Min. pSD width"),
    R("psd_s", "pSD.b", "space", "pSD", 0.31, "Min. pSD space or notch"),
    R("psd_enc_pact", "pSD.c", "enclosure", "pSD Activ NWell", 0.18, "Min. pSD enclosure of P+Activ in NWell"),
    R("psd_enc_ptap", "pSD.c1", "enclosure", "pSD Activ", 0.03, "Min. pSD enclosure of P+Activ in PWell"),
    R("psd_s_nact", "pSD.d", "space", "pSD Activ", 0.18, "Min. pSD space to unrelated N+Activ in PWell"),
    R("psd_s_ntap", "pSD.d1", "space", "pSD Activ NWell", 0.03, "Min. pSD space to N+Activ in NWell"),
    R("psd_enc_pgate", "pSD.i1", "enclosure", "pSD GatPoly Activ ThickGateOx", 0.40,
      "Min. pSD enclosure of PFET gate inside ThickGateOx"),
    R("psd_s_ngate", "pSD.j1", "space", "pSD GatPoly Activ ThickGateOx", 0.40,
      "Min. pSD space to NFET gate inside ThickGateOx"),
    R("psd_area", "pSD.k", "area", "pSD", 0.25, "Min. pSD area (um2)"),
    R("psd_hole", "pSD.l", "area", "pSD", 0.25, "Min. pSD enclosed area (um2)"),
    # Cont
    R("cnt_w", "Cnt.a", "exact", "Cont", 0.16, "Min. and max. Cont width"),
    R("cnt_s", "Cnt.b", "space", "Cont", 0.18, "Min. Cont space"),
    R("cnt_s_array", "Cnt.b1", "space", "Cont", 0.20, "Min. Cont space in arrays over 4 x 4"),
    R("cnt_enc_act", "Cnt.c", "enclosure", "Activ Cont", 0.07, "Min. Activ enclosure of Cont"),
    R("cnt_enc_gat", "Cnt.d", "enclosure", "GatPoly Cont", 0.07, "Min. GatPoly enclosure of Cont"),
    R("cnt_gat_s_act", "Cnt.e", "space", "Cont GatPoly Activ", 0.14, "Min. Cont on GatPoly space to Activ"),
    R("cnt_act_s_gat", "Cnt.f", "space", "Cont Activ GatPoly", 0.11, "Min. Cont on Activ space to GatPoly"),
    R("cnt_nsd_s_psd", "Cnt.g1", "space", "pSD Cont Activ", 0.09, "Min. pSD space to Cont on nSD-Activ"),
    R("cnt_psd_ovl", "Cnt.g2", "enclosure", "pSD Cont Activ", 0.09, "Min. pSD overlap of Cont on pSD-Activ"),
    # Metal1
    R("m1_w", "M1.a", "width", "Metal1", 0.16, "Min. Metal1 width"),
    R("m1_s", "M1.b", "space", "Metal1", 0.18, "Min. Metal1 space or notch"),
    R("m1_enc_cnt", "M1.c", "enclosure", "Metal1 Cont", 0.0, "Min. Metal1 enclosure of Cont"),
    R("m1_endcap_cnt", "M1.c1", "enclosure", "Metal1 Cont", 0.05, "Min. Metal1 endcap enclosure of Cont"),
    R("m1_area", "M1.d", "area", "Metal1", 0.09, "Min. Metal1 area (um2)"),
    R("m1_s_wide", "M1.e", "space", "Metal1", 0.22,
      "Min. Metal1 space where one line is wider than 0.3 um over a run above 1.0 um"),
    # Via1
    R("v1_w", "V1.a", "exact", "Via1", 0.19, "Min. and max. Via1 width"),
    R("v1_s", "V1.b", "space", "Via1", 0.22, "Min. Via1 space"),
    R("v1_enc_m1", "V1.c", "enclosure", "Metal1 Via1", 0.01, "Min. Metal1 enclosure of Via1"),
    R("v1_endcap_m1", "V1.c1", "enclosure", "Metal1 Via1", 0.05, "Min. Metal1 endcap enclosure of Via1"),
    # Metal2
    R("m2_w", "M2.a", "width", "Metal2", 0.20, "Min. Metal2 width"),
    R("m2_s", "M2.b", "space", "Metal2", 0.21, "Min. Metal2 space or notch"),
    R("m2_enc_v1", "M2.c", "enclosure", "Metal2 Via1", 0.005, "Min. Metal2 enclosure of Via1"),
    R("m2_endcap_v1", "M2.c1", "enclosure", "Metal2 Via1", 0.05, "Min. Metal2 endcap enclosure of Via1"),
    R("m2_area", "M2.d", "area", "Metal2", 0.144, "Min. Metal2 area (um2)"),
    R("m2_s_wide", "M2.e", "space", "Metal2", 0.24,
      "Min. Metal2 space where one line is wider than 0.39 um over a run above 1.0 um"),
    # latch-up; our rings are the ties
    R("lu_nact_ptap", "LU.b", "max", "Activ pSD", 20.0, "Max. space from N+Activ in PWell to a pSD-PWell tie"),
    R("lu_pact_ntap", "LU.a", "max", "Activ pSD NWell", 20.0, "Max. space from P+Activ in NWell to an NWell tie"),
    R("lu_butted_ntap", "LU.c", "max", "Activ Cont NWell pSD", 6.0,
      "Max. extension of a butted NWell tie beyond Cont; no cell butts a tie"),
    R("lu_butted_ptap", "LU.c1", "max", "Activ Cont pSD", 6.0,
      "Max. extension of a butted substrate tie beyond Cont; no cell butts a tie"),
    R("lu_ntap_ext", "LU.d", "max", "Activ Cont NWell", 6.0, "Max. extension of NWell tie Activ beyond Cont"),
    R("lu_ptap_ext", "LU.d1", "max", "Activ Cont pSD", 6.0, "Max. extension of substrate tie Activ beyond Cont"),
    # hardening rules
    R("hr_ring", None, "width", "Activ pSD Cont NWell", 0.48,
      "HR.RING: closed ptap1 ring round every NMOS, closed ntap1 ring round every PMOS; ring width"),
    R("hr_np", None, "space", "Activ", 2.5, "HR.NP: min. NMOS Activ to PMOS Activ distance"),
    R("hr_cnt", None, "count", "Cont Activ GatPoly", 2, "HR.CNT: min. Cont on each Activ or GatPoly of a storage node"),
    # team template choices
    R("t_site_w", None, "length", "prBoundary", 0.48, "T.SITE: site width"),
    R("t_track", None, "length", "Metal1", 0.42, "T.TRACK: Metal1 horizontal track pitch = row height unit"),
    R("t_m2_pitch", None, "length", "Metal2", 0.48, "T.M2PITCH: Metal2 vertical track pitch"),
    R("t_rail_w", None, "width", "Metal1", 0.48, "T.RAIL: VDD and VSS rail width, centred on the edge"),
    R("t_wn_max", None, "length", "Activ", 2.0, "T.WN: tallest NMOS finger width"),
    R("t_wp_max", None, "length", "Activ", 3.0, "T.WP: tallest PMOS finger width"),
    R("t_l", None, "length", "GatPoly", 0.45, "T.L: channel length of sg13_hv_nmos and sg13_hv_pmos"),
)

HR_NAMES = {"hr_ring": "HR.RING", "hr_np": "HR.NP", "hr_cnt": "HR.CNT"}


def _on_grid(value: float) -> bool:
    d = Decimal(str(value))
    return d % GRID == 0


def validate(table=TABLE) -> dict[str, Rule]:
    """Check every entry; return them by name.  Raise RuleTableError naming the entry."""
    out: dict[str, Rule] = {}
    for i, r in enumerate(table):
        if not isinstance(r, Rule):
            raise RuleTableError(f"rule table entry {i}: not a Rule: {r!r}")
        where = f"rule table entry {r.name!r}"
        if not r.name or not isinstance(r.name, str):
            raise RuleTableError(f"rule table entry {i}: empty name")
        if r.name in out:
            raise RuleTableError(f"{where}: name used twice")
        if r.kind not in KINDS:
            raise RuleTableError(f"{where}: kind {r.kind!r} is not one of {', '.join(KINDS)}")
        if isinstance(r.value, bool) or not isinstance(r.value, (int, float)):
            raise RuleTableError(f"{where}: value {r.value!r} is not a number")
        if r.value < 0 or (r.value == 0 and r.kind not in ("enclosure",)):
            raise RuleTableError(f"{where}: value {r.value} must be positive")
        if r.kind == "count":
            if int(r.value) != r.value:
                raise RuleTableError(f"{where}: a count must be whole, got {r.value}")
        elif r.kind != "area" and not _on_grid(r.value):
            raise RuleTableError(f"{where}: {r.value} um is off the {GRID} um grid")
        if r.kit_rule is None:
            if not (r.name.startswith("hr_") or r.name.startswith("t_")):
                raise RuleTableError(f"{where}: only hr_* and t_* entries may lack a kit rule")
        elif not isinstance(r.kit_rule, str) or "." not in r.kit_rule:
            raise RuleTableError(f"{where}: kit rule {r.kit_rule!r} is not a deck rule name")
        out[r.name] = r
    return out


RULES = validate()


def v(name: str) -> float:
    """Value of a rule by the project's name; an unknown name is an error."""
    try:
        return RULES[name].value
    except KeyError:
        raise RuleTableError(f"no rule named {name!r} in the rule table") from None
