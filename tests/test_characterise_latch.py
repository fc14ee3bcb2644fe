"""Latch characterisation: searches, trials, arcs, Liberty and Verilog."""
import re
import shutil

import numpy as np
import pytest
from liberty.parser import parse_liberty

from hvcol import cells, verilog
from hvcol.benches.shoot import schematic_netlist
from hvcol.characterise import jobs, latch, liberty, library, search, spice
from hvcol.characterise import conventions as C
from tests.conftest import ROOT

VDD = 3.3
TT = jobs.Corner("tt", "tt", 3.3, 25, "lib/hvcol_tt_3p30V_25C.lib")
CELL = "HVHITLAT_X1"
PS = 1e-12


@pytest.fixture
def hitlat():
    """HVHITLAT_X1 as the cell library registers it."""
    cdef = cells.get(CELL)
    print(f"{CELL}: {cdef.latch}")
    return cdef


def variant(cdef, **changes):
    return cells.CellDef(**(dict(cdef.__dict__) | changes))


class Counter:
    """A made-up verdict: passes at and above answer, counting its trials."""

    def __init__(self, answer):
        self.answer, self.values = answer, []

    def __call__(self, value):
        self.values.append(value)
        return value >= self.answer


# --- searches ---

def test_a_cold_search_converges_to_the_hand_value():
    for answer in (-1.234e-9, 0.0, 0.3178e-9, 1.9e-9):
        verdict = Counter(answer)
        found = search.least_passing(verdict, (-2e-9, 2e-9), C.WIDE_STEPS)
        print(f"answer {answer / PS:.1f} ps: {found.value / PS:.2f} ps in {found.trials} trials")
        assert found.failed < answer <= found.value
        assert found.resolution <= 4e-9 / 2 ** C.WIDE_STEPS * 1.0001
        assert found.trials <= C.WIDE_STEPS + 2 and not found.widened


def test_the_warm_start_is_used():
    answers = {(0, 0): 100 * PS, (0, 1): 130 * PS}
    seen = {point: [] for point in answers}

    def passes_at(point, value):
        seen[point].append(value)
        return value >= answers[point]

    found = search.search_table(passes_at, lambda point: (1e-9, 1e-9), 1, 2, (-2e-9, 2e-9))
    print({p: len(v) for p, v in seen.items()}, seen[(0, 1)][:2])

    # the second point starts at its neighbour's result, in the narrow bracket's steps
    assert seen[(0, 1)][0] == pytest.approx(found[(0, 0)].value)
    assert len(seen[(0, 1)]) == C.SEARCH_STEPS
    assert found[(0, 1)].bracket == pytest.approx(
        (found[(0, 0)].value - C.NARROW_NS * 1e-9, found[(0, 0)].value + C.NARROW_NS * 1e-9))
    assert found[(0, 1)].resolution <= 2 * C.NARROW_NS * 1e-9 / 2 ** C.SEARCH_STEPS * 1.0001
    assert found[(0, 1)].failed < 130 * PS <= found[(0, 1)].value


@pytest.mark.parametrize("step", [+60 * PS, -60 * PS])
def test_unequal_neighbours_in_both_orders(step):
    answers = {(0, 0): 200 * PS, (0, 1): 200 * PS + step}
    found = search.search_table(lambda point, v: v >= answers[point], lambda point: (1e-9,),
                                1, 2, (-2e-9, 2e-9), report=lambda line: print(line))
    for point, answer in answers.items():
        assert found[point].failed < answer <= found[point].value
    assert not found[(0, 1)].widened


def test_the_bracket_grows_with_the_ramps_change():
    assert search.warm_bracket(1e-9, (0.1e-9, 0.5e-9), (0.3e-9, 0.5e-9)) == pytest.approx(
        (1e-9 - C.NARROW_NS * 1e-9 - 0.1e-9, 1e-9 + C.NARROW_NS * 1e-9 + 0.1e-9))
    with pytest.raises(search.SearchError, match="different pins"):
        search.warm_bracket(0.0, (1e-9,), (1e-9, 1e-9))


@pytest.mark.parametrize("side", [-1, +1])
def test_just_inside_and_just_past_the_narrow_bracket(side):
    low, high = 0.0, 200 * PS
    edge = low if side < 0 else high

    # just inside: no widening
    inside = Counter(edge - side * 1 * PS)
    found = search.least_passing(inside, (low, high), C.SEARCH_STEPS)
    print(f"inside: {found}")
    assert not found.widened and found.failed < inside.answer <= found.value

    # just past: one widening finds it
    past = Counter(edge + side * 1 * PS)
    found = search.least_passing(past, (low, high), C.SEARCH_STEPS)
    print(f"past: {found}")
    assert found.widened and found.failed < past.answer <= found.value


@pytest.mark.parametrize("side", [-1, +1])
def test_an_answer_outside_both_brackets_fails(side):
    wide = C.WIDE_NS * 1e-9
    low, high = 0.0, 200 * PS
    edge = low - wide if side < 0 else high + wide

    # just inside the widened bracket passes, just past it fails
    found = search.least_passing(Counter(edge - side * 1 * PS), (low, high), C.SEARCH_STEPS)
    assert found.widened
    with pytest.raises(search.SearchError, match="outside"):
        search.least_passing(Counter(edge + side * 1 * PS), (low, high), C.SEARCH_STEPS)


def test_a_failing_point_names_itself():
    with pytest.raises(search.SearchError, match=r"point \(0, 1\)"):
        search.search_table(lambda point, v: v >= (0 if point == (0, 0) else 9e-9),
                            lambda point: (1e-9,), 1, 2, (-2e-9, 2e-9))


def test_the_floor_of_a_pulse_width():
    # a pulse that works at no width gives the floor, and no trial goes below it
    verdict = Counter(-65 * PS)
    found = search.least_passing(verdict, (0.0, 4e-9), C.WIDE_STEPS, floor=0.0)
    assert found.value == 0.0 and min(verdict.values) == 0.0

    # just above the floor is found as usual
    verdict = Counter(1 * PS)
    found = search.least_passing(verdict, (-0.1e-9, 0.1e-9), C.SEARCH_STEPS, floor=0.0)
    assert found.failed < 1 * PS <= found.value and min(verdict.values) >= 0.0


@pytest.mark.parametrize("bracket,steps", [((1e-9, 0.0), 8), ((0.0, 0.0), 8), ((0.0, 1e-9), 0)])
def test_a_garbled_search_fails(bracket, steps):
    with pytest.raises(search.SearchError, match="forwards"):
        search.least_passing(Counter(0.5e-9), bracket, steps)


def test_a_verdict_that_is_no_verdict_fails():
    with pytest.raises(search.SearchError, match="not a verdict"):
        search.least_passing(lambda value: None, (0.0, 1e-9), 8)


def test_the_snake_visits_each_point_after_a_neighbour():
    order = search.snake(3, 3)
    print(order)
    assert sorted(order) == [(i, k) for i in range(3) for k in range(3)]
    assert all(abs(a[0] - b[0]) + abs(a[1] - b[1]) == 1 for a, b in zip(order, order[1:]))
    assert search.snake(3, 1) == [(0, 0), (1, 0), (2, 0)]


# --- trial verdicts ---

def trial_waves(q_end, nodes_end, q_peak=None, start=0):
    """Q and four storage nodes from a stored `start` to the given ends, Q passing q_peak."""
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    s = start * VDD
    q = np.array([s, s if q_peak is None else q_peak, q_end, q_end])
    levels = {"X1": start, "X2": 1 - start, "X3": start, "X4": 1 - start}
    nodes = {n: np.array([v * VDD, v * VDD, e, e]) for (n, v), e in zip(levels.items(), nodes_end)}
    return t, q, nodes


def test_a_trial_passes_within_the_stored_band():
    band = C.STORED * VDD
    check = [latch.Check(3e-9, 1)]

    # the latch writes 1 over 0: Q and every node just inside the band pass
    t, q, nodes = trial_waves(VDD - 0.99 * band, (VDD - 0.99 * band, 0.99 * band, VDD, 0.0))
    assert latch.judge(t, q, nodes, VDD, 0, check)

    # just past the band, on Q or on one node, fails
    t, q, nodes = trial_waves(VDD - 1.01 * band, (VDD, 0.0, VDD, 0.0))
    assert not latch.judge(t, q, nodes, VDD, 0, check)
    t, q, nodes = trial_waves(VDD, (VDD, 1.01 * band, VDD, 0.0))
    assert not latch.judge(t, q, nodes, VDD, 0, check)


def test_a_kept_value_must_not_cross_half():
    check = [latch.Check(3e-9, 0, keep_from=0.5e-9)]
    t, q, nodes = trial_waves(0.0, (0.0, VDD, 0.0, VDD), q_peak=0.49 * VDD)
    assert latch.judge(t, q, nodes, VDD, 0, check)
    t, q, nodes = trial_waves(0.0, (0.0, VDD, 0.0, VDD), q_peak=0.51 * VDD)
    assert not latch.judge(t, q, nodes, VDD, 0, check)


def test_a_trial_set_up_wrongly_or_missing_fails():
    check = [latch.Check(3e-9, 1)]
    t, q, nodes = trial_waves(VDD, (VDD, 0.0, VDD, 0.0))
    nodes["X3"][0] = 0.5 * VDD
    with pytest.raises(latch.measure.MeasureError, match="between its rails"):
        latch.judge(t, q, nodes, VDD, 0, check)
    t, q, nodes = trial_waves(VDD, (VDD, 0.0, VDD, 0.0))
    with pytest.raises(latch.measure.MeasureError, match="Q starts"):
        latch.judge(t, q, nodes, VDD, 1, check)
    with pytest.raises(latch.measure.MeasureError, match="storage nodes"):
        latch.judge(t, q, {}, VDD, 0, check)
    with pytest.raises(latch.measure.MeasureError, match="decides nothing"):
        latch.judge(t, q, nodes, VDD, 0, [])
    with pytest.raises(latch.measure.MeasureError, match="outside"):
        latch.judge(t, q, nodes, VDD, 0, [latch.Check(4e-9, 1)])


# --- input waveforms ---

def edge(pin, start, ramp, level):
    return latch.Edge(pin, start, ramp, level, 10e-9)


def test_a_short_pulse_is_a_triangle():
    # two 1 ns ramps, 50 % crossings 0.4 ns apart: a peak of 70 % where they cross
    rise, fall = edge("G", 1e-9, 1e-9, 1), edge("G", 1.4e-9, 1e-9, 0)
    assert latch.level([rise, fall], 0, 1.7e-9) == pytest.approx(0.7)
    corners = latch.pwl([rise, fall], 0, VDD, 1e-10, 1, 5e-9, 0.0).split()
    points = dict(zip(map(float, corners[0::2]), map(float, corners[1::2])))
    print(points)
    assert max(points.values()) == pytest.approx(0.7 * VDD)

    # crossings reversed: the pulse stays short of 50 %
    late = edge("G", 0.8e-9, 1e-9, 0)
    assert max(latch.level([rise, late], 0, t * 1e-11) for t in range(500)) < 0.5


def test_edges_of_a_pin_follow_in_turn():
    edges = [edge("D", 1e-9, 1e-9, 1), edge("D", 5e-9, 1e-9, 0), edge("D", 9e-9, 1e-9, 1)]
    assert [latch.level(edges, 0, t * 1e-9) for t in (0, 3, 7, 11)] == [0, 1, 0, 1]


def test_a_race_keeps_both_ramps_after_the_cursor():
    seq = latch.Sequence(jobs.LatchPins("D", "G", 1, "RN", 0, "Q"), {"D": 0, "G": 1, "RN": 1},
                         0.005e-12, C.LATCHES[CELL])
    check = seq.race(("D", 1, 0.8e-9), ("G", 0, 0.08e-9), -0.3e-9, 1)
    d, g = seq.edges
    print(f"D from {d.start:.3g} s, G from {g.start:.3g} s, check at {check.at:.3g} s")
    assert min(d.start, g.start) >= 0.1e-9 - 1e-18
    assert g.middle - d.middle == pytest.approx(-0.3e-9)
    assert check.at == pytest.approx(max(d.start, g.start) + C.window(0.8e-9, seq.load, seq.grid))
    assert seq.q == 1 and seq.after == [None, 1]


# --- arcs, constraints and states of the latch ---

def test_latch_arcs_listed_for_the_cell(hitlat):
    assert jobs.arcs(hitlat) == [
        jobs.Arc("D", "Q", "positive_unate", side=(("G", 1), ("RN", 1))),
        jobs.Arc("G", "Q", "non_unate", "rising_edge"),
        jobs.Arc("RN", "Q", "positive_unate", "clear"),
        jobs.Arc("RN", "Q", "positive_unate", side=(("D", 1), ("G", 1)))]
    names = [(c.name(), jobs.timing_type(hitlat, c)) for c in jobs.latch_constraints(hitlat)]
    print(names)
    assert names == [("setup of D rise to G", "setup_falling"), ("setup of D fall to G", "setup_falling"),
                     ("hold of D rise to G", "hold_falling"), ("hold of D fall to G", "hold_falling"),
                     ("recovery of RN rise to G", "recovery_falling"),
                     ("removal of RN rise to G", "removal_falling"),
                     ("width of G high", "min_pulse_width"), ("width of RN low", "min_pulse_width")]


def test_an_active_low_enable_and_clear_flip_the_edges(hitlat):
    low = variant(hitlat, latch={"enable": "!G", "data_in": "D", "clear": "RN"})
    kinds = [(a.kind, a.sense) for a in jobs.arcs(low)]
    assert kinds == [("combinational", "positive_unate"), ("falling_edge", "non_unate"),
                     ("clear", "negative_unate"), ("combinational", "negative_unate")]
    assert jobs.arcs(low)[0].side == (("G", 0), ("RN", 0))
    setup, *_, recovery, removal, width_g, width_rn = jobs.latch_constraints(low)
    assert jobs.timing_type(low, setup) == "setup_rising"
    assert (recovery.edge, width_g.edge, width_rn.edge) == ("fall", "fall", "rise")


@pytest.mark.parametrize("group,function,reason", [
    ({"enable": "G", "data_in": "D"}, "IQ", "no clear"),
    ({"enable": "G(", "data_in": "D", "clear": "!RN"}, "IQ", "unreadable"),
    ({"enable": "G&RN", "data_in": "D", "clear": "!RN"}, "IQ", "one input"),
    ({"enable": "G", "data_in": "!D", "clear": "!RN"}, "IQ", "inverted"),
    ({"enable": "G", "data_in": "D", "clear": "!RN", "preset": "!D"}, "IQ", "preset"),
    ({"enable": "G", "data_in": "G", "clear": "!RN"}, "IQ", "three inputs"),
    ({"enable": "G", "data_in": "D", "clear": "!RN"}, "IQN", "IQ"),
])
def test_a_garbled_latch_group_fails(hitlat, group, function, reason):
    with pytest.raises(jobs.CharacteriseError, match=reason):
        jobs.arcs(variant(hitlat, latch=group, function={"Q": function}))


def test_leakage_states_follow_the_stored_value(hitlat):
    names = [jobs.state_name(s) for s in jobs.latch_states(hitlat)]
    print(names)
    assert len(names) == 10
    assert "!D&!G&RN&Q" in names and "!D&!G&RN&!Q" in names
    assert "D&G&RN&Q" in names and "D&G&RN&!Q" not in names
    assert "D&G&!RN&Q" not in names


def test_each_delay_run_switches_the_latch_on_its_measured_edges(hitlat):
    for arc in jobs.arcs(hitlat):
        seq = latch.delay_sequence(jobs.Job("latch", CELL, TT, arc, (1, 1)))
        measured = [k for k, e in enumerate(seq.edges) if e.measured]
        print(arc.name(), [(e.pin, e.level, seq.after[k]) for k, e in enumerate(seq.edges)])
        assert all(seq.before[k] != seq.after[k] for k in measured)
        assert all(seq.edges[k].pin == arc.pin for k in measured)
        if arc.kind == "clear":
            sides = {tuple(sorted((p, v) for p, v in seq.levels_after[k].items() if p != "RN"))
                     for k in measured}
            assert len(measured) == 3 and len(sides) == 3
        elif arc.pin == "RN":
            assert [seq.after[k] for k in measured] == [1] and seq.start_q == 0
        else:
            assert sorted(seq.after[k] for k in measured) == [0, 1]


def test_the_slowest_clear_state_is_kept(hitlat):
    job = jobs.Job("latch", CELL, TT, jobs.arcs(hitlat)[2], (1, 1))
    edges = [{"delay": d, "slew": 1e-10, "out_sense": "fall", "state": s}
             for d, s in ((300e-12, "D&G"), (250e-12, "D&!G"), (260e-12, "!D&!G"))]
    assert latch.summarise(job, edges)["fall"]["delay"] == 300e-12
    assert latch.summarise(job, edges[::-1])["fall"]["delay"] == 300e-12
    with pytest.raises(jobs.CharacteriseError, match="two rise"):
        latch.summarise(jobs.Job("latch", CELL, TT, jobs.arcs(hitlat)[0], (1, 1)),
                        [{"delay": 1e-10, "out_sense": "rise"}] * 2)


@pytest.mark.parametrize("index", range(8))
def test_each_trial_races_its_pins_and_holds_the_stated_value(hitlat, index):
    c = jobs.latch_constraints(hitlat)[index]
    job = jobs.Job("search", CELL, TT, constraint=c)
    seq = latch.trial_sequence(job, (1, 1), 50e-12)
    print(c.name(), [(e.pin, e.level) for e in seq.edges], [(k.value, k.keep_from) for k in seq.checks])
    want = {"setup": [1 if c.edge == "rise" else 0], "hold": [0 if c.edge == "rise" else 1],
            "recovery": [1], "removal": [0]}.get(c.kind, [1, 0] if c.pin == "G" else [0])
    assert [k.value for k in seq.checks] == want
    assert all((k.keep_from is not None) == (c.kind in ("hold", "removal")) for k in seq.checks)
    raced = [e for e in seq.edges if e.pin in (c.pin, c.related)][-2:]
    assert raced[1].middle - raced[0].middle == pytest.approx(50e-12)


# --- leakage with a stand-in ngspice ---

def fake_leakage(deck_text, q_of, leak=1e-11):
    """ngspice's log for a leakage deck: each op's Q and storage nodes as q_of gives them."""
    lines = []
    levels = {}
    k = 0
    nodeset = dict(re.findall(r"v\(xcell\.(\w+)\)=([\d.]+)", deck_text))
    for line in deck_text.splitlines():
        m = re.match(r"alter v(\w+) dc=([\d.]+)", line)
        if m:
            levels[m.group(1).upper()] = int(float(m.group(2)) > 1)
        if line == "op":
            q = q_of(levels, nodeset)
            lines += [f"leak{k} = {leak}", f"q{k} = {q * VDD}"]
            lines += [f"n{k}_{m} = {(q if m % 2 == 0 else 1 - q) * VDD}" for m in range(4)]
            k += 1
    return "\n".join(lines) + "\n"


def right_q(levels, nodeset):
    if levels["RN"] == 0:
        return 0
    if levels["G"] == 1:
        return levels["D"]
    return int(float(nodeset["X1"]) > 1)


@pytest.mark.parametrize("fault,reason", [(None, None), ("q", "Q stands"), ("leak", "negative")])
def test_leakage_runs_check_the_stored_value(hitlat, monkeypatch, tmp_path, fault, reason):
    def q_of(levels, nodeset):
        q = right_q(levels, nodeset)
        return 0.5 if fault == "q" and levels["G"] == 0 and levels["RN"] == 1 else q

    leak = -1.1 * C.LEAK_RESOLUTION if fault == "leak" else 1e-11
    monkeypatch.setattr(spice, "run", lambda text, folder, name: fake_leakage(text, q_of, leak))

    # stand a netlist file in for the extracted one, which the unit tests run without
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    (extracted / f"{CELL}.spice").write_text(f"* {CELL} stands in for the deck's include\n")
    monkeypatch.setattr(jobs, "EXTRACTED", extracted)
    job = jobs.Job("leakage", CELL, TT)
    if fault is None:
        found = latch.run_leakage(job, tmp_path)
        print(sorted(found))
        assert len(found) == 10 and set(found) == {jobs.state_name(s) for s in jobs.latch_states(hitlat)}
    else:
        with pytest.raises(latch.measure.MeasureError, match=reason):
            latch.run_leakage(job, tmp_path)


# --- Liberty ---

def synthetic_results(cdef, clear_rise=False):
    grid = C.LATCHES[CELL]
    n = len(grid.slews_ns)
    table = [[0.1 * (i + 1) + 0.01 * j for j in range(n)] for i in range(n)]
    edge = {"delay": table, "slew": table, "energy": table}
    constraint = [[(0.05 * i - 0.02 * k) * 1e-9 for k in range(n)] for i in range(n)]
    width = [[(0.1 + 0.05 * i) * 1e-9] for i in range(n)]
    constraints = {}
    for c in jobs.latch_constraints(cdef):
        constraints.setdefault((c.kind, c.pin, c.related), {})[c.edge] = (
            width if c.kind == "width" else constraint)
    return {CELL: {
        "leakage": {jobs.state_name(s): 2e-11 for s in jobs.latch_states(cdef)},
        "arcs": {("D", "Q"): {"rise": edge, "fall": edge},
                 ("G", "Q", "rising_edge"): {"rise": edge, "fall": edge},
                 ("RN", "Q", "clear"): {"fall": edge} | ({"rise": edge} if clear_rise else {}),
                 ("RN", "Q"): {"rise": edge}},
        "pin_cap": {p: {"rise": 9e-15, "fall": 1.1e-14} for p in ("D", "G", "RN")},
        "constraints": constraints}}


def latch_library(cdef):
    text = liberty.write(TT, [CELL], synthetic_results(cdef))
    lib = parse_liberty(text)
    cell, = lib.get_groups("cell")
    return text, lib, cell


def timings(pin):
    return {(str(t["related_pin"]).strip('"'), str(t["timing_type"])): t
            for t in pin.get_groups("timing")}


def test_the_latch_group_and_pins_read_back(hitlat):
    text, lib, cell = latch_library(hitlat)
    group, = cell.get_groups("latch")
    assert [str(a) for a in group.args] == ["IQ", "IQN"]
    assert {k: str(group[k]).strip('"') for k in ("enable", "data_in", "clear")} == hitlat.latch
    pins = {str(p.args[0]): p for p in cell.get_groups("pin")}
    assert str(pins["Q"]["function"]).strip('"') == "IQ"
    assert str(pins["G"]["clock"]) == "true"
    for p in ("D", "G", "RN"):
        assert float(pins[p]["capacitance"]) == pytest.approx(0.01)
    whens = [str(g["when"]).strip('"') for g in cell.get_groups("leakage_power")]
    print(whens)
    assert len(whens) == 10 and all(w.endswith(("&Q", "&!Q")) for w in whens)
    assert float(cell["cell_leakage_power"]) == pytest.approx(20.0)


def test_the_latch_arcs_read_back(hitlat):
    _, _, cell = latch_library(hitlat)
    q, = [p for p in cell.get_groups("pin") if str(p.args[0]) == "Q"]
    found = timings(q)
    print(sorted(found))
    assert sorted(found) == [("D", "combinational"), ("G", "rising_edge"), ("RN", "clear"),
                             ("RN", "combinational")]
    assert str(found[("D", "combinational")]["timing_sense"]) == "positive_unate"
    assert str(found[("RN", "clear")]["timing_sense"]) == "positive_unate"
    clear = found[("RN", "clear")]
    assert clear.get_groups("cell_fall") and not clear.get_groups("cell_rise")
    assert clear.get_groups("fall_transition") and not clear.get_groups("rise_transition")
    release = found[("RN", "combinational")]
    assert release.get_groups("cell_rise") and not release.get_groups("cell_fall")

    # the clear and its release share RN's one internal_power group
    rn_power, = [g for g in q.get_groups("internal_power") if str(g["related_pin"]) == '"RN"']
    assert rn_power.get_groups("fall_power") and rn_power.get_groups("rise_power")


def test_the_constraints_read_back_with_their_templates(hitlat):
    _, lib, cell = latch_library(hitlat)
    templates = {str(t.args[0]): t for t in lib.get_groups("lu_table_template")}
    square = templates["constraint_hvhitlat_x1_3x3"]
    assert (str(square["variable_1"]), str(square["variable_2"])) == (
        "related_pin_transition", "constrained_pin_transition")
    assert str(templates["width_hvhitlat_x1_3"]["variable_1"]) == "constrained_pin_transition"
    pins = {str(p.args[0]): timings(p) for p in cell.get_groups("pin")}
    print({p: sorted(t) for p, t in pins.items()})
    assert sorted(pins["D"]) == [("G", "hold_falling"), ("G", "setup_falling")]
    assert sorted(pins["RN"]) == [("G", "recovery_falling"), ("G", "removal_falling"),
                                  ("RN", "min_pulse_width")]
    assert sorted(pins["G"]) == [("G", "min_pulse_width")]
    setup = pins["D"][("G", "setup_falling")]
    for edge in ("rise", "fall"):
        table, = setup.get_groups(f"{edge}_constraint")
        values = table.get_array("values")
        assert values.shape == (3, 3) and values[2][0] == pytest.approx(0.1)
    assert pins["RN"][("G", "recovery_falling")].get_groups("rise_constraint")
    assert not pins["RN"][("G", "recovery_falling")].get_groups("fall_constraint")
    width, = pins["G"][("G", "min_pulse_width")].get_groups("rise_constraint")
    assert list(width.get_array("values")[0]) == pytest.approx([0.1, 0.15, 0.2])
    assert pins["RN"][("RN", "min_pulse_width")].get_groups("fall_constraint")


def test_a_missing_constraint_table_fails(hitlat):
    results = synthetic_results(hitlat)
    del results[CELL]["constraints"][("recovery", "RN", "G")]
    with pytest.raises(jobs.CharacteriseError, match="no recovery table of RN to G"):
        liberty.write(TT, [CELL], results)


def test_search_and_clear_results_are_stored(hitlat):
    cell = {"arcs": {}, "pin_cap": {}, "constraints": {}}
    c = jobs.latch_constraints(hitlat)[6]
    library._store(cell, jobs.Job("search", CELL, TT, constraint=c), {"values": [[1e-10]] * 3})
    assert cell["constraints"][("width", "G", "G")] == {"rise": [[1e-10]] * 3}
    clear = jobs.arcs(hitlat)[2]
    fall = {"delay": 3e-10, "slew": 1e-10, "energy": 1e-12}
    library._store(cell, jobs.Job("latch", CELL, TT, clear, (1, 1)),
                   {"fall": fall, "pin_cap": {"rise": 2e-14, "fall": 3e-14}})
    assert set(cell["arcs"][("RN", "Q", "clear")]) == {"fall"}
    assert cell["pin_cap"]["RN"] == {"rise": 2e-14, "fall": 3e-14}


def test_the_runs_table_counts_a_search_by_its_points(hitlat):
    c = jobs.latch_constraints(hitlat)[0]
    timing = [(jobs.Job("search", CELL, TT, constraint=c), 76, 30.0, 28.0, 9),
              (jobs.Job("latch", CELL, TT, jobs.arcs(hitlat)[0], (0, 0)), 2, 3.0, 2.0, 1)]
    table = library.runs_table(timing)
    print(table)
    assert f"| {CELL} search | tt | 1 | 9 | 8.44 | 28.00 | 28.0 | 93% |" in table
    assert f"| {CELL} | tt | 1 | 1 | 2.00 | 2.00 | 2.0 | 7% |" in table


# --- Verilog ---

def test_the_latch_model_and_its_specify_block(hitlat, tmp_path):
    text, _, _ = latch_library(hitlat)
    path = tmp_path / "hitlat.lib"
    path.write_text(text)
    verilog.write_all(path, tmp_path / "v")
    model = (tmp_path / "v" / f"{CELL}.v").read_text()
    print(model)
    assert "reg IQ;" in model and "if (~RN) IQ = 1'b0;" in model and "else if (G) IQ = D;" in model
    assert "assign Q = IQ;" in model
    body = model[model.index("specify"):model.index("endspecify")]
    assert re.search(r"\(D => Q\) = \([\d.]+, [\d.]+\);", body)
    assert re.search(r"\(posedge G => \(Q \+: D\)\) = \([\d.]+, [\d.]+\);", body)
    assert re.search(r"\(negedge RN => \(Q \+: 1'b0\)\) = [\d.]+;", body)
    assert re.search(r"\(posedge RN => \(Q \+: D\)\) = [\d.]+;", body)

    # the centre point of each constraint table: 0.03 ns, and 0.15 ns for the widths
    assert "$setuphold(negedge G, posedge D, 0.030, 0.030);" in body
    assert "$setuphold(negedge G, negedge D, 0.030, 0.030);" in body
    assert "$recrem(posedge RN, negedge G, 0.030, 0.030);" in body
    assert "$width(posedge G, 0.150);" in body and "$width(negedge RN, 0.150);" in body
    assert "centre point" in model


def test_centre_values_and_garbled_constraint_tables():
    two = parse_liberty('library (x) { cell (C) { pin (D) { timing () { rise_constraint (t) {'
                        ' index_1 ("0.1, 0.5, 2.0"); index_2 ("0.1, 0.5"); '
                        ' values ("1, 2", "3, 4", "5, 6"); } } } } }')
    table = two.get_groups("cell")[0].get_groups("pin")[0].get_groups("timing")[0].get_groups("rise_constraint")[0]
    assert verilog.centre_value(table) == 4.0
    one = parse_liberty('library (x) { cell (C) { pin (G) { timing () { rise_constraint (t) {'
                        ' index_1 ("0.1, 0.5, 2.0"); values ("1, 2, 3"); } } } } }')
    table = one.get_groups("cell")[0].get_groups("pin")[0].get_groups("timing")[0].get_groups("rise_constraint")[0]
    assert verilog.centre_value(table) == 2.0
    ragged = parse_liberty('library (x) { cell (C) { pin (D) { timing () { rise_constraint (t) {'
                           ' index_1 ("0.1, 0.5"); index_2 ("0.1, 0.5"); values ("1, 2", "3"); } } } } }')
    table = ragged.get_groups("cell")[0].get_groups("pin")[0].get_groups("timing")[0].get_groups("rise_constraint")[0]
    with pytest.raises(verilog.VerilogError, match="does not match"):
        verilog.centre_value(table)


@pytest.mark.parametrize("old,new,reason", [
    ("timing_type : setup_falling", "timing_type : nochange_high_high", "not modelled"),
    ("latch (IQ, IQN)", "latch (IQ, QN)", "not IQ and IQN"),
    ("timing_sense : positive_unate;\n        timing_type : clear;",
     "timing_sense : non_unate;\n        timing_type : clear;", "sense"),
])
def test_unmodelled_latch_timing_fails(hitlat, tmp_path, old, new, reason):
    text, _, _ = latch_library(hitlat)
    assert old in text
    path = tmp_path / "bad.lib"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(verilog.VerilogError, match=reason):
        verilog.write_all(path, tmp_path / "v")


# --- ngspice ---

@pytest.fixture
def netlist(hitlat, tmp_path, monkeypatch):
    """The schematic as the netlist, since the unit tests run before extraction."""
    folder = tmp_path / "extracted"
    folder.mkdir()
    cdl = (ROOT / "cdl" / f"{CELL}.cdl").read_text()
    (folder / f"{CELL}.spice").write_text(schematic_netlist(cdl) + "\n")
    monkeypatch.setattr(jobs, "EXTRACTED", folder)
    return folder


def test_a_setup_trial_in_ngspice_passes_early_and_fails_late(hitlat, netlist, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    c = jobs.latch_constraints(hitlat)[0]
    job = jobs.Job("search", CELL, TT, constraint=c)
    folder = spice.prepare(tmp_path / "run")
    early = latch.run_trial(job, folder, (1, 1), 1.0e-9)
    late = latch.run_trial(job, folder, (1, 1), -1.0e-9)
    print(f"setup of 1 ns: {early}, of -1 ns: {late}")
    assert early and not late
