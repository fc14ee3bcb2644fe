"""Acceptance windows measured against the rule table."""
import dataclasses
import math

import klayout.db as db
import pytest

from hvcol import rules
from hvcol.layers import LAYERS
from hvcol.ruletest import report, shapes, windows
from hvcol.ruletest.judge import Result

STEP = 5
TIE_STRIP = 1500     # nm; each ordinary window's own ties lie below this line


# --- rectangles ---
# Boxes are (x0, y0, x1, y1) in nm.  Every structure is drawn from rectangles,
# so each quantity is read from rectangle edges, without the kit deck.

def overlap(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def gap(a, b):
    dx = max(b[0] - a[2], a[0] - b[2], 0)
    dy = max(b[1] - a[3], a[1] - b[3], 0)
    return math.hypot(dx, dy)


def on(boxes, others):
    return [a for a in boxes if any(overlap(a, b) for b in others)]


def off(boxes, others):
    return [a for a in boxes if not any(overlap(a, b) for b in others)]


def cross(boxes, others):
    return [(max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3]))
            for a in boxes for b in others if overlap(a, b)]


def width(boxes):
    return min(min(b[2] - b[0], b[3] - b[1]) for b in one_or_more(boxes))


def space(boxes, others=None):
    """Least gap between two shapes that neither touch nor overlap."""
    others = boxes if others is None else others
    gaps = [gap(a, b) for a in boxes for b in others if a is not b and gap(a, b) > 0]
    assert gaps, "no two separate shapes to measure"
    return min(gaps)


def margins(outer, inner):
    """Left, right, bottom and top margin of each inner box in the outer box it overlaps most."""
    out = []
    for i in one_or_more(inner):
        held = [o for o in outer if overlap(o, i)]
        assert held, f"{i} lies in no enclosing shape"
        o = max(held, key=lambda o: (min(o[2], i[2]) - max(o[0], i[0])) * (min(o[3], i[3]) - max(o[1], i[1])))
        out.append((i[0] - o[0], o[2] - i[2], i[1] - o[1], o[3] - i[3]))
    return out


def enclosure(outer, inner):
    return min(min(m) for m in margins(outer, inner))


def endcap(outer, inner):
    """The end enclosure of a line over a cut: the greater of the two least opposite margins."""
    return min(max(min(l, r), min(b, t)) for l, r, b, t in margins(outer, inner))


def beyond(outer, inner):
    """How far the outer shape reaches past the inner one it holds, at most."""
    return max(max(m) for m in margins(outer, inner))


def extension(outer, crossing):
    """How far the outer shape runs on past a shape that crosses it."""
    found = []
    for o in outer:
        for c in crossing:
            if not overlap(o, c):
                continue
            if c[1] <= o[1] and c[3] >= o[3]:
                found.append(min(c[0] - o[0], o[2] - c[2]))
            elif c[0] <= o[0] and c[2] >= o[2]:
                found.append(min(c[1] - o[1], o[3] - c[3]))
    assert found, "no crossing to measure"
    return min(found)


def reach(ties, boxes):
    """Farthest any corner of the boxes lies from the nearest tie."""
    corners = [(x, y) for b in boxes for x in (b[0], b[2]) for y in (b[1], b[3])]
    return max(min(gap((x, y, x, y), t) for t in one_or_more(ties)) for x, y in corners)


def rectangle(boxes):
    (b,) = boxes
    return (b[2] - b[0], b[3] - b[1])


def square(boxes):
    w, h = rectangle(boxes)
    assert w == h, f"{w} x {h} nm is not square"
    return w


def hole(boxes):
    """Sides of the one rectangular hole that the merged shapes enclose."""
    region = db.Region()
    for b in boxes:
        region.insert(db.Box(*b))
    holes = [db.Polygon(list(p.each_point_hole(k))) for p in region.merged().each() for k in range(p.holes())]
    assert len(holes) == 1, f"{len(holes)} holes"
    frame = holes[0].bbox()
    assert abs(holes[0].area()) == frame.width() * frame.height(), "hole is not a rectangle"
    return (frame.width(), frame.height())


def one_or_more(boxes):
    assert boxes, "nothing to measure"
    return boxes


# --- the quantity of each kit entry ---

def p_activ(g):
    return on(g["Activ"], g["pSD"])


def n_activ(g):
    return off(g["Activ"], g["pSD"])


def gates(g):
    return cross(g["GatPoly"], g["Activ"])


def contacts_on_activ(g):
    return on(g["Cont"], g["Activ"])


MEASURES = {
    "act_w": lambda g: width(g["Activ"]),
    "act_s": lambda g: space(g["Activ"]),
    "act_sd_ext": lambda g: extension(g["Activ"], g["GatPoly"]),
    "act_area": lambda g: rectangle(g["Activ"]),
    "act_hole": lambda g: hole(g["Activ"]),
    "nw_w": lambda g: width(g["NWell"]),
    "nw_s": lambda g: space(g["NWell"]),
    "nw_enc_pact": lambda g: enclosure(g["NWell"], on(p_activ(g), g["NWell"])),
    "nw_s_nact": lambda g: space(g["NWell"], off(n_activ(g), g["NWell"])),
    "nw_enc_ntap": lambda g: enclosure(g["NWell"], on(n_activ(g), g["NWell"])),
    "nw_s_ptap": lambda g: space(g["NWell"], off(p_activ(g), g["NWell"])),
    "tgo_ext_act": lambda g: enclosure(g["ThickGateOx"], on(g["Activ"], g["ThickGateOx"])),
    "tgo_s_act": lambda g: space(g["ThickGateOx"], off(g["Activ"], g["ThickGateOx"])),
    "tgo_ext_gate": lambda g: enclosure(g["ThickGateOx"], on(gates(g), g["ThickGateOx"])),
    "tgo_s_gate": lambda g: space(g["ThickGateOx"], off(gates(g), g["ThickGateOx"])),
    "tgo_s": lambda g: space(g["ThickGateOx"]),
    "tgo_w": lambda g: width(g["ThickGateOx"]),
    "gat_l_n": lambda g: width(off(gates(g), g["NWell"])),
    "gat_l_p": lambda g: width(on(gates(g), g["NWell"])),
    "gat_s": lambda g: space(g["GatPoly"]),
    "gat_s_hv": lambda g: space(gates(g)),
    "gat_endcap": lambda g: extension(g["GatPoly"], g["Activ"]),
    "gat_s_act": lambda g: space(g["GatPoly"], g["Activ"]),
    "gat_area": lambda g: rectangle(g["GatPoly"]),
    "psd_w": lambda g: width(g["pSD"]),
    "psd_s": lambda g: space(g["pSD"]),
    "psd_enc_pact": lambda g: enclosure(g["pSD"], on(p_activ(g), g["NWell"])),
    "psd_enc_ptap": lambda g: enclosure(g["pSD"], off(p_activ(g), g["NWell"])),
    "psd_s_nact": lambda g: space(g["pSD"], off(n_activ(g), g["NWell"])),
    "psd_s_ntap": lambda g: space(g["pSD"], on(n_activ(g), g["NWell"])),
    "psd_enc_pgate": lambda g: enclosure(g["pSD"], on(gates(g), g["NWell"])),
    "psd_s_ngate": lambda g: space(g["pSD"], off(gates(g), g["NWell"])),
    "psd_area": lambda g: rectangle(g["pSD"]),
    "psd_hole": lambda g: hole(g["pSD"]),
    "cnt_w": lambda g: square(g["Cont"]),
    "cnt_s": lambda g: space(g["Cont"]),
    # The deck's Cnt.b1 holds only in arrays over 4 x 4, which the shapes do not name:
    # the spacing is measured, and the array's size is counted by test_contact_array_is_5_by_5.
    "cnt_s_array": lambda g: space(g["Cont"]),
    "cnt_enc_act": lambda g: enclosure(g["Activ"], contacts_on_activ(g)),
    "cnt_enc_gat": lambda g: enclosure(g["GatPoly"], on(g["Cont"], g["GatPoly"])),
    "cnt_gat_s_act": lambda g: space(on(g["Cont"], g["GatPoly"]), g["Activ"]),
    "cnt_act_s_gat": lambda g: space(contacts_on_activ(g), g["GatPoly"]),
    "cnt_nsd_s_psd": lambda g: space(off(contacts_on_activ(g), g["pSD"]), g["pSD"]),
    "cnt_psd_ovl": lambda g: enclosure(g["pSD"], on(contacts_on_activ(g), g["pSD"])),
    "m1_w": lambda g: width(g["Metal1"]),
    "m1_s": lambda g: space(g["Metal1"]),
    "m1_enc_cnt": lambda g: enclosure(g["Metal1"], g["Cont"]),
    "m1_endcap_cnt": lambda g: endcap(g["Metal1"], g["Cont"]),
    "m1_area": lambda g: rectangle(g["Metal1"]),
    # M1.e and M2.e hold only beside a line wider than their threshold over a long run;
    # the spacing is measured, the wide line is drawn well over it.
    "m1_s_wide": lambda g: space(g["Metal1"]),
    "v1_w": lambda g: square(g["Via1"]),
    "v1_s": lambda g: space(g["Via1"]),
    "v1_enc_m1": lambda g: enclosure(g["Metal1"], g["Via1"]),
    "v1_endcap_m1": lambda g: endcap(g["Metal1"], g["Via1"]),
    "m2_w": lambda g: width(g["Metal2"]),
    "m2_s": lambda g: space(g["Metal2"]),
    "m2_enc_v1": lambda g: enclosure(g["Metal2"], g["Via1"]),
    "m2_endcap_v1": lambda g: endcap(g["Metal2"], g["Via1"]),
    "m2_area": lambda g: rectangle(g["Metal2"]),
    "m2_s_wide": lambda g: space(g["Metal2"]),
    # The deck measures latch-up reach from ties it grows in its own steps, which no
    # shape shows. The drawn distance is measured: to the near edge of the N+ Activ
    # for LU.b, to the far corner of the P+ Activ for LU.a, and the tie Activ past its
    # contact for LU.c, LU.c1, LU.d and LU.d1.
    "lu_nact_ptap": lambda g: space(off(n_activ(g), g["NWell"]), p_activ(g)),
    "lu_pact_ntap": lambda g: reach(on(n_activ(g), g["NWell"]), on(p_activ(g), g["NWell"])),
    "lu_ntap_ext": lambda g: beyond(g["Activ"], g["Cont"]),
    "lu_ptap_ext": lambda g: beyond(g["Activ"], g["Cont"]),
    "lu_butted_ntap": lambda g: beyond(g["Activ"], g["Cont"]),
    "lu_butted_ptap": lambda g: beyond(g["Activ"], g["Cont"]),
}


def drawn(case):
    """The case's shapes by layer, leaving out an ordinary window's own ties."""
    g = {layer: [] for layer in LAYERS}
    for layer, *xy in case.shapes:
        if case.latchup or xy[3] > TIE_STRIP:
            g[layer].append(tuple(xy))
    return g


def measure(case):
    return MEASURES[case.rule.name](drawn(case))


def expect(case, value_nm):
    """Check one window against the entry's value in nm; return what it measured."""
    got = measure(case)
    if case.rule.kind == "area":
        target = round(case.rule.value * 1_000_000)
        w, h = got
        if case.side == "at":
            assert (w, h) == case.drawn and w * h >= target, (case.label, got, target)
        else:
            width_at, height_at = case.drawn
            shorter = {(width_at, height_at - STEP), (width_at - STEP, height_at)}
            assert (w, h) in shorter and w * h < target, (case.label, got, case.drawn, target)
        return got
    want = value_nm + case.delta
    assert got == pytest.approx(want, abs=1e-9), (case.label, got, want)
    return got


def nm(rule):
    return round(rule.value * 1000)


# --- the rectangle measures themselves ---

def test_measures_in_both_orders():
    a, b = (0, 0, 100, 100), (250, 0, 300, 100)
    assert space([a, b]) == space([b, a]) == 150
    assert space([a], [b]) == space([b], [a]) == 150
    assert gap(a, (400, 400, 500, 500)) == pytest.approx(math.hypot(300, 300))

    outer = [(0, 0, 1000, 1000), (2000, 0, 3000, 1000)]
    inner = [(100, 200, 300, 400), (2050, 200, 2300, 400)]
    assert enclosure(outer, inner) == enclosure(outer[::-1], inner[::-1]) == 50
    assert endcap([(0, 0, 1000, 1000)], [(0, 50, 100, 100)]) == 50
    assert enclosure([(0, 0, 100, 100)], [(-5, 10, 50, 50)]) == -5


def test_measures_refuse_what_is_not_there():
    with pytest.raises(AssertionError, match="no two separate"):
        space([(0, 0, 10, 10), (10, 0, 20, 10)])
    with pytest.raises(AssertionError, match="no enclosing"):
        enclosure([(0, 0, 10, 10)], [(50, 50, 60, 60)])
    with pytest.raises(AssertionError, match="nothing"):
        width([])
    with pytest.raises(AssertionError, match="not square"):
        square([(0, 0, 160, 165)])
    with pytest.raises(AssertionError, match="0 holes"):
        hole([(0, 0, 100, 100)])


def test_every_kit_entry_has_a_measure():
    assert set(MEASURES) == {r.name for r in windows.kit_entries()}


# --- the table as it is ---

def test_every_window_measures_its_value():
    for case in windows.cases():
        got = expect(case, nm(case.rule))
        print(f"{case.label:14s} {got}")


def test_area_windows_are_least_on_the_grid():
    for case in windows.cases():
        if case.rule.kind != "area" or case.side != "at":
            continue
        target = round(case.rule.value * 1_000_000)
        w, h = case.drawn
        root = math.isqrt(target)
        # no on-grid rectangle of at most 4:1 lies between the value and the drawn area
        for x in range(STEP, root + STEP, STEP):
            y = -(-target // (x * STEP)) * STEP
            if 2 * x * 2 * x >= target:
                assert x * y >= w * h, (case.label, (x, y), (w, h))
        print(f"{case.label}: {case.rule.value} um2, drawn {w} x {h} nm")


def test_exact_sizes_one_grid_step_either_side(tmp_path):
    path = windows.write_gds(windows.cases(), tmp_path / "ruletest.gds")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    for layer, value, odd in (("Cont", 160, {155, 165}), ("Via1", 190, {185, 195})):
        sizes = {}
        for s in top.shapes(layout.layer(*LAYERS[layer])).each():
            b = s.bbox()
            assert b.width() == b.height(), (layer, b)
            sizes[b.width()] = sizes.get(b.width(), 0) + 1
        print(f"{layer} squares by side in nm: {sizes}")
        assert set(sizes) == {value} | odd
        assert all(sizes[k] == 1 for k in odd)


def test_contact_array_is_5_by_5():
    for case in windows.cases():
        if case.rule.name == "cnt_s_array":
            conts = drawn(case)["Cont"]
            assert len({c[0] for c in conts}) == 5 and len({c[1] for c in conts}) == 5 and len(conts) == 25


def test_acceptance_table_gives_the_drawn_area():
    results = [Result(c, {}, "pass") for c in windows.cases()]
    text = report.section(results)
    assert "| act_area | Act.d | 0.122 um2, drawn 0.305 x 0.400 um = 0.122 um2 |" in text
    assert "| act_hole | Act.e | 0.15 um2, drawn 0.375 x 0.400 um = 0.15 um2 |" in text


# --- area search ---

@pytest.mark.parametrize("area, least, sides", [
    (0.122, 150, (305, 400)),
    (0.15, 210, (375, 400)),
    (0.09, 0, (300, 300)),
    (0.144, 200, (360, 400)),
])
def test_area_sides_exact(area, least, sides):
    assert shapes.area_sides(area, least) == sides


def test_area_sides_above_the_value_where_none_is_exact():
    # 0.0907 um2 is 25 nm2 x 4 x 907, and 907 is prime: no on-grid rectangle is exact
    w, h = shapes.area_sides(0.0907)
    assert w * h > 90700 and w * (h - STEP) < 90700 and h <= 4 * w
    print(f"0.0907 um2 drawn as {w} x {h} nm = {w * h} nm2")


def test_area_sides_refuse_an_impossible_rectangle():
    with pytest.raises(shapes.RuletestError, match="at least 0.310"):
        shapes.area_sides(0.09, 310)
    with pytest.raises(shapes.RuletestError, match="not positive"):
        shapes.area_sides(0.0)


# --- a moved table ---

def moved_table(name, delta):
    table = tuple(dataclasses.replace(r, value=round(r.value + delta, 6)) if r.name == name else r
                  for r in rules.TABLE)
    return table, rules.validate(table)


def moves():
    out = []
    for r in windows.kit_entries():
        step = 0.05 if r.kind == "area" else 0.01
        out.append((r.name, step))
        # an enclosure of 0 has nothing under it; one of 0.005 moves down to 0
        if r.value > 0:
            out.append((r.name, -min(step, r.value)))
    return out


@pytest.mark.parametrize("name, delta", moves(), ids=[f"{n}{d:+g}" for n, d in moves()])
def test_a_moved_entry_moves_its_windows(monkeypatch, name, delta):
    before = {c.label: measure(c) for c in windows.cases()}
    table, by_name = moved_table(name, delta)
    monkeypatch.setattr(rules, "TABLE", table)
    monkeypatch.setattr(rules, "RULES", by_name)

    for case in windows.cases():
        got = expect(case, nm(case.rule))
        if case.rule.name == name:
            assert got != before[case.label], (case.label, got)
        else:
            assert got == before[case.label], (case.label, got, before[case.label])


def test_raised_activ_area_draws_a_larger_window(monkeypatch):
    at = [c for c in windows.cases() if c.label == "Act.d at"][0]
    table, by_name = moved_table("act_area", 0.05)
    monkeypatch.setattr(rules, "TABLE", table)
    monkeypatch.setattr(rules, "RULES", by_name)
    raised = [c for c in windows.cases() if c.label == "Act.d at"][0]

    w0, h0 = measure(at)
    w1, h1 = measure(raised)
    print(f"Act.d at 0.122 um2: {w0} x {h0} nm; at 0.172 um2: {w1} x {h1} nm")
    assert w1 * h1 >= 172000 > w0 * h0
