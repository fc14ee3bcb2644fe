"""Characteriser time step: corners, expected edges, reruns and charge meters."""
import math
import re
from pathlib import Path

import numpy as np
import pytest

from hvcol.characterise import expected, jobs, library, measure
from hvcol.characterise import conventions as C

TT = jobs.Corner("tt", "tt", 3.3, 25, "lib/hvcol_tt_3p30V_25C.lib")
N = C.STEPS_PER_EDGE


def corner_times(start=1e-9, ramp=0.1e-9, step=1e-9, end=1e-6, segments=N):
    return np.array([t for t, _ in jobs.edge_corners(start, ramp, 0.0, 3.3, step, end, segments)])


# --- corners of the input source ---

def test_the_ramp_is_cut_into_equal_segments():
    corners = jobs.edge_corners(1e-9, 0.1e-9, 0.0, 3.3, 0.1e-9 / N, 1e-6, N)
    t, v = np.array(corners).T
    assert len(corners) == N + 1
    assert np.allclose(np.diff(t), 0.1e-9 / N)
    assert np.allclose(v, 3.3 * (t - 1e-9) / 0.1e-9)


def test_the_spacing_grows_with_the_time_since_the_edge_began():
    start, ramp, step = 1e-9, 0.1e-9, 20e-12
    t = corner_times(start, ramp, step)
    gaps = np.diff(t)
    after = t[N + 1:]
    print(f"{len(after)} corners after the ramp, last gap {gaps[-1]:.3g} s")

    # each gap is at most the larger of the ramp and the time since start, over N
    assert np.all(gaps <= np.maximum(ramp, t[:-1] - start) / N * (1 + 1e-9))
    assert np.allclose(gaps[N:], (t[N:-1] - start) / N)

    # the corners stop once the gap has reached the largest step
    assert gaps[-2] / (1 + 1 / N) < step <= (t[-1] - start) / N


def test_corners_just_past_the_largest_step():
    # a largest step of the ramp's segment adds no corner; one just above it adds one
    ramp = 0.1e-9
    assert len(corner_times(ramp=ramp, step=ramp / N)) == N + 1
    assert len(corner_times(ramp=ramp, step=ramp / N * (1 + 1e-6))) == N + 2


def test_corners_stop_before_the_next_edge():
    t = corner_times(start=1e-9, ramp=0.1e-9, step=1e-9, end=1.5e-9)
    assert t[-1] < 1.5e-9
    assert 1.5e-9 - t[-1] <= (t[-1] - 1e-9) / N * (1 + 1e-9)


@pytest.mark.parametrize("ramp,segments", [(0.0, N), (-1e-12, N), (1e-10, 0)])
def test_an_edge_without_a_ramp_or_a_segment_fails(ramp, segments):
    with pytest.raises(ValueError, match="positive ramp"):
        jobs.edge_corners(1e-9, ramp, 0.0, 3.3, 1e-11, 1e-6, segments)


def test_overlapping_ramps_fail():
    tm = dict(first=1e-9, second=1.05e-9, ramp=0.1e-9, step=1e-12, stop=2e-9)
    with pytest.raises(ValueError, match="overlap"):
        jobs.ramps(tm, 3.3, jobs.Plan(1e-12, N))


# --- fine corners over an expected edge ---

def span_gaps(times, span):
    t = np.asarray(times)
    inside = (t[:-1] >= span.begin) & (t[:-1] < span.end)
    return np.diff(t)[inside]


def test_a_span_holds_the_corners_fine_and_then_they_stop():
    span = jobs.Span(2e-9, 2.5e-9, 2e-12)
    t = corner_times(start=1e-9, ramp=0.1e-9, step=1e-9, end=1e-6)
    fine = np.array([x for x, _ in jobs.edge_corners(1e-9, 0.1e-9, 0.0, 3.3, 1e-9, 1e-6, N,
                                                     until=2.5e-9, span=span)])
    print(f"{len(fine)} corners with the span, {len(t)} growing up to the largest step")
    assert 2e-9 in fine
    assert span_gaps(fine, span).max() <= 2e-12 * (1 + 1e-9)

    # before the span they grow as without it; past the span and until they stop
    before = fine[fine < 2e-9]
    assert np.allclose(before, t[t < before[-1] * (1 + 1e-12)])
    assert fine[-1] >= 2.5e-9 and fine[-2] < 2.5e-9


def test_a_span_on_the_ramp_keeps_the_ramp_straight():
    # a slow input whose output edge comes within its ramp
    span = jobs.Span(1.5e-9, 1.7e-9, 1e-12)
    corners = jobs.edge_corners(1e-9, 3e-9, 0.0, 3.3, 1e-9, 1e-6, N, until=4e-9, span=span)
    t, v = np.array(corners).T
    assert span_gaps(t, span).max() <= 1e-12 * (1 + 1e-9)
    ramp = t <= 4e-9
    assert np.allclose(v[ramp], 3.3 * (t[ramp] - 1e-9) / 3e-9)
    assert 4e-9 in t and np.all(v[t >= 4e-9] == 3.3)


@pytest.mark.parametrize("step", (1e-12, 0.0, -1e-12))
def test_an_empty_span_fails(step):
    for span in (jobs.Span(2e-9, 2e-9, 1e-12), jobs.Span(2e-9, 3e-9, step)):
        if span.step > 0 and span.begin < span.end:
            continue
        with pytest.raises(ValueError, match="empty"):
            jobs.edge_corners(1e-9, 0.1e-9, 0.0, 3.3, 1e-9, 1e-6, N, span=span)


def test_an_output_span_starts_two_slews_before_the_crossing_and_ends_one_after():
    span = jobs.expected_span(jobs.Expected(200e-12, 100e-12), 1e-9)
    assert (span.begin, span.end) == (pytest.approx(1.0e-9), pytest.approx(1.3e-9))
    assert span.step == pytest.approx(C.EXPECTED_SHARE * 100e-12 / N)
    assert jobs.expected_span(jobs.Expected(200e-12, 100e-12), 1e-9, 4).step == \
        pytest.approx(span.step / 4)


@pytest.mark.parametrize("delay", (500e-12, -500e-12))
def test_a_disable_span_covers_both_crossings_in_either_order(delay):
    span = jobs.expected_span(jobs.Expected(delay), 1e-9)
    low, high = sorted((1e-9, 1e-9 + delay))
    margin = C.SPAN_DISABLE * 500e-12
    assert (span.begin, span.end) == (pytest.approx(low - margin), pytest.approx(high + margin))
    assert span.step == pytest.approx(C.EXPECTED_SHARE * 500e-12 / N)


@pytest.mark.parametrize("edge,words", [(jobs.Expected(1e-10, 0.0), "not positive"),
                                        (jobs.Expected(1e-10, -1e-12), "not positive"),
                                        (jobs.Expected(0.0), "no length")])
def test_a_garbled_expected_edge_fails(edge, words):
    with pytest.raises(jobs.CharacteriseError, match=words):
        jobs.expected_span(edge, 1e-9)


def test_the_plan_without_expected_edges_is_the_slowest_slews():
    tm = jobs.arc_timing(inverter_job())
    plan = jobs.step_plan(tm, ())
    assert plan.step == tm["step"] and plan.spans == (None, None)
    assert plan.until == (math.inf, math.inf)
    assert jobs.step_plan(tm, (), 4).step == pytest.approx(tm["step"] / 4)


def test_the_plan_with_expected_edges_is_coarse_outside_them():
    tm = jobs.arc_timing(inverter_job())
    edges = (jobs.Expected(100e-12, 50e-12), jobs.Expected(80e-12, 40e-12))
    plan = jobs.step_plan(tm, edges)
    assert plan.step == pytest.approx(tm["window"] / N)
    assert plan.step > tm["step"]
    for start, span, until in zip((tm["first"], tm["second"]), plan.spans, plan.until):
        assert span.begin < start + tm["ramp"] / 2 + 100e-12
        assert until == max(span.end, start + tm["ramp"])
    with pytest.raises(jobs.CharacteriseError, match="1 expected edges"):
        jobs.step_plan(tm, edges[:1])
    with pytest.raises(ValueError, match="finer"):
        jobs.step_plan(tm, edges, 0)


def test_the_plan_waits_for_the_inner_delay():
    tm = jobs.arc_timing(inverter_job())
    tm["inner"] = 4e-9
    plan = jobs.step_plan(tm, (jobs.Expected(100e-12, 50e-12), jobs.Expected(80e-12, 40e-12)))
    assert plan.until[0] == pytest.approx(tm["first"] + tm["ramp"] + 4e-9)


def test_the_window_allows_the_slowest_slew():
    grid = C.GRIDS["HVTBUF_X4"]
    slowest = C.slowest_slew(2e-12, grid)
    assert slowest == pytest.approx(math.log(9) * 4e3 * 2.03e-12)
    assert slowest < C.window(0.05e-9, 2e-12, grid)


def test_the_window_holds_the_inner_delay():
    # HVCOLDRV_X4 has HVTBUF_X4's settle resistance and its own 4 ns chain on top.
    driver, buffer = C.GRIDS["HVCOLDRV_X4"], C.GRIDS["HVTBUF_X4"]
    assert driver.settle_kohm == buffer.settle_kohm and driver.self_pf == buffer.self_pf
    for load in (0.01e-12, 2e-12):
        extra = C.window(0.05e-9, load, driver) - C.window(0.05e-9, load, buffer)
        assert extra == pytest.approx(4e-9)
    assert C.window(0.05e-9, 0.01e-12, buffer) < 4e-9 < C.window(0.05e-9, 0.01e-12, driver)


# --- the deck ---

@pytest.fixture
def netlist(tmp_path, monkeypatch):
    (tmp_path / "HVINV_X1.spice").write_text("* stand-in\n")
    monkeypatch.setattr(jobs, "EXTRACTED", tmp_path)


def inverter_job(point=(0, 4)):
    leak = {"!A": 1e-12, "A": 1e-12}
    return jobs.Job("arc", "HVINV_X1", TT, jobs.Arc("A", "Y", "negative_unate"), point, leak)


def test_the_deck_holds_the_corners_the_step_and_the_meters(netlist):
    job = inverter_job()
    tm = jobs.arc_timing(job)
    deck, tm = jobs.arc_deck(job, jobs.step_plan(tm, ()))
    numbers = [float(x) for x in re.search(r"pwl\(([^)]*)\)", deck).group(1).split()]
    t, v = np.array(numbers[0::2]), np.array(numbers[1::2])

    # both edges: a step, bound by the corners and the largest step, is at most the larger of
    # the ramp and the time since the edge began, over N
    for start, stop in ((tm["first"], tm["second"]), (tm["second"], tm["stop"])):
        mine = np.append(t[(t >= start) & (t < stop)], stop)
        bound = np.minimum(np.diff(mine), tm["step"])
        assert np.all(bound <= np.maximum(tm["ramp"], mine[:-1] - start) / N * (1 + 1e-6))
    assert v.max() == TT.vdd and v[-1] == 0.0

    # the largest step is the slowest output edge the window allows
    assert f".tran {tm['step']:.6e} " in deck
    assert tm["step"] == pytest.approx(C.slowest_slew(tm["load"], C.GRIDS["HVINV_X1"]) / N)
    assert "fsupply qsupply 0 vdd 1\n" in deck and "finput qinput 0 va 1\n" in deck
    assert tm["vectors"][2:] == ["v(qsupply)", "v(qinput)"]


# --- measurements of the step ---

def test_longest_step_over_a_span():
    t = np.array([0.0, 1.0, 3.0, 4.0, 10.0])
    assert measure.longest_step(t, 3.5, 4.0) == 1.0
    assert measure.longest_step(t, 0.5, 3.5) == 2.0
    assert measure.longest_step(t, 3.0, 4.5) == 6.0
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.longest_step(t, 3.0, 10.5)


@pytest.mark.parametrize("sense", ("rise", "fall"))
def test_span_of_an_edge(sense):
    t = np.linspace(0.0, 2.0, 201)
    v = np.clip(t - 0.5, 0.0, 1.0) * 3.3
    if sense == "fall":
        v = 3.3 - v
    begins, ends = measure.span(t, v, 3.3, sense, 0.0, 0.1, 0.9)
    assert (begins, ends) == (pytest.approx(0.6), pytest.approx(1.4))
    with pytest.raises(measure.MeasureError, match="no "):
        measure.span(t, np.zeros_like(t), 3.3, sense, 0.0, 0.1, 0.9)


def test_a_meter_adds_back_its_resistor():
    t = np.array([0.0, 1e-9, 2e-9])
    meter = np.array([1.0, 3.0, 5.0])
    expected = jobs.METER_F * 4.0 + 3.0 * 2e-9 / jobs.METER_OHM
    assert jobs.charge(t, meter, 0.0, 2e-9) == pytest.approx(expected)
    with pytest.raises(measure.MeasureError):
        jobs.charge(t, meter, 0.0, 3e-9)


# --- reruns ---

def edge(slew, longest, in_sense="rise"):
    return {"slew": slew, "longest_step": longest, "delay": 1e-10, "in_sense": in_sense}


def test_a_step_just_past_the_edge_runs_again():
    slew = 1e-9
    assert not jobs.too_coarse(edge(slew, slew / N))
    assert jobs.too_coarse(edge(slew, slew / N * (1 + 1e-6)))
    assert not jobs.too_coarse(edge(slew, slew / N / 4), finer=4)
    assert jobs.too_coarse(edge(slew, slew / N / 4 * (1 + 1e-6)), finer=4)


@pytest.mark.parametrize("delay", (1e-9, -1e-9))
def test_a_disable_step_just_past_its_delay_runs_again(delay):
    assert not jobs.too_coarse({"delay": delay, "longest_step": 1e-9 / N})
    assert jobs.too_coarse({"delay": delay, "longest_step": 1e-9 / N * (1 + 1e-6)})


@pytest.mark.parametrize("garbled", [{"slew": 1e-9}, {"longest_step": 1e-12},
                                     {"slew": 0.0, "longest_step": 1e-12}])
def test_an_edge_without_its_step_or_length_fails(garbled):
    with pytest.raises((jobs.CharacteriseError, ValueError)):
        jobs.too_coarse(garbled)


def inverter_edges(rise_slew, fall_slew, rise_longest, fall_longest):
    """An inverter's run: its output falls on the first input edge and rises on the second."""
    return {"rise": edge(rise_slew, rise_longest, "fall"), "fall": edge(fall_slew, fall_longest)}


def stand_in(monkeypatch, answers: list):
    """simulate_arc that gives its answers in turn, the last one again; it records its plans."""
    plans = []

    def simulate(job, folder, plan):
        plans.append(plan)
        return {k: dict(v) for k, v in answers[min(len(plans), len(answers)) - 1].items()}
    monkeypatch.setattr(jobs, "simulate_arc", simulate)
    return plans


@pytest.mark.parametrize("order", ("rise", "fall"))
def test_the_rerun_expects_the_measured_edges_in_either_order(monkeypatch, tmp_path, order):
    first = inverter_edges(4e-10, 1e-10, 1e-10, 1e-12)
    if order == "fall":
        first = dict(reversed(first.items()))
    plans = stand_in(monkeypatch, [first, inverter_edges(4e-10, 1e-10, 1e-12, 1e-12)])
    result = jobs.run_arc(inverter_job(), tmp_path)
    assert result["runs"] == 2 and len(plans) == 2

    # the first input edge made the falling output, of slew 1e-10
    share = C.EXPECTED_SHARE / N
    assert [s.step for s in plans[1].spans] == [pytest.approx(1e-10 * share),
                                                pytest.approx(4e-10 * share)]
    tm = jobs.arc_timing(inverter_job())
    assert plans[1].step == result["step"] == pytest.approx(tm["window"] / N)


def test_resolved_edges_run_once(monkeypatch, tmp_path):
    plans = stand_in(monkeypatch, [inverter_edges(1e-9, 2e-9, 1e-9 / N, 1e-11)])
    result = jobs.run_arc(inverter_job(), tmp_path)
    assert (result["runs"], len(plans)) == (1, 1)
    assert plans[0].step == pytest.approx(jobs.arc_timing(inverter_job())["step"])
    assert plans[0].spans == (None, None)


def test_expected_edges_set_the_first_run(monkeypatch, tmp_path):
    plans = stand_in(monkeypatch, [inverter_edges(1e-9, 2e-9, 1e-12, 1e-12)])
    job = inverter_job()
    job = jobs.Job(job.kind, job.cell, job.corner, job.arc, job.point, job.leakage,
                   (jobs.Expected(1e-10, 2e-9), jobs.Expected(1e-10, 1e-9)))
    assert jobs.run_arc(job, tmp_path)["runs"] == 1
    assert [s.step for s in plans[0].spans] == [pytest.approx(2e-9 * C.EXPECTED_SHARE / N),
                                                pytest.approx(1e-9 * C.EXPECTED_SHARE / N)]


def test_an_edge_still_too_coarse_after_the_last_run_fails(monkeypatch, tmp_path):
    plans = stand_in(monkeypatch, [inverter_edges(1e-9, 1e-9, 1e-9, 1e-12)])
    with pytest.raises(jobs.CharacteriseError, match=f"rise edge .* after {C.MOST_RUNS} runs"):
        jobs.run_arc(inverter_job(), tmp_path)
    assert len(plans) == C.MOST_RUNS


def test_a_finer_run_scales_the_step_and_the_segments(monkeypatch, tmp_path):
    plans = stand_in(monkeypatch, [inverter_edges(1e-9, 2e-9, 1e-9, 1e-12),
                                   inverter_edges(1e-9, 2e-9, 1e-12, 1e-12)])
    jobs.run_arc(inverter_job(), tmp_path, finer=4)
    tm = jobs.arc_timing(inverter_job())
    assert (plans[0].step, plans[0].segments) == (pytest.approx(tm["step"] / 4), 4 * N)
    assert (plans[1].step, plans[1].segments) == (pytest.approx(tm["window"] / N / 4), 4 * N)
    assert plans[1].spans[1].step == pytest.approx(1e-9 * C.EXPECTED_SHARE / N / 4)
    with pytest.raises(ValueError, match="finer"):
        jobs.run_arc(inverter_job(), tmp_path, finer=0)


def test_a_run_without_a_timed_edge_fails(monkeypatch, tmp_path):
    stand_in(monkeypatch, [{"rise": {"delay": 1e-10}, "fall": {"delay": 1e-10}}])
    with pytest.raises(jobs.CharacteriseError, match="no output edge"):
        jobs.run_arc(inverter_job(), tmp_path)


def test_the_step_check_compares_with_a_finer_run(monkeypatch, tmp_path):
    seen = []

    def run_jobs(jobs, count):
        seen.extend(job.finer for job in jobs)
        out = []
        for job in jobs:
            if job.kind == "leakage":
                out.append((job, {}, 0.0, 0.0))
                continue
            delay = 1e-10 if job.finer == 1 else 1.01e-10
            out.append((job, {e: {"delay": delay, "slew": 2e-10} for e in ("rise", "fall")},
                        0.0, 0.0))
        return out
    monkeypatch.setattr(library, "run_jobs", run_jobs)
    monkeypatch.setattr(library.expected, "read", lambda path: {})
    worst = library.step_checks([("HVINV_X1", TT, (0, 0)), ("HVINV_X1", TT, (4, 0))], 2)
    assert seen == [1, 1, 4, 1, 4]
    assert worst == pytest.approx(0.01 / 1.01)


def test_the_step_check_takes_every_edge_of_a_three_state_run():
    coarse = {"enable": {"delay": 1.0, "slew": 2.0}, "disable": {"delay": 3.0}, "runs": 1}
    fine = {"enable": {"delay": 1.01, "slew": 2.0}, "disable": {"delay": 2.97}, "runs": 1}
    found = {(e, q): change for e, q, _, _, change in library.compare(coarse, fine)}
    assert found == {("enable", "delay"): pytest.approx(0.01 / 1.01),
                     ("enable", "slew"): 0.0, ("disable", "delay"): pytest.approx(0.03 / 2.97)}


@pytest.mark.parametrize("fine,words", [({"enable": {"delay": 1.0}}, "no enable slew"),
                                        ({}, "no enable")])
def test_a_finer_run_missing_a_figure_fails(fine, words):
    with pytest.raises(jobs.CharacteriseError, match=words):
        library.compare({"enable": {"delay": 1.0, "slew": 2.0}}, fine)
    with pytest.raises(jobs.CharacteriseError, match="no delay"):
        library.compare({"runs": 1}, {"runs": 1})


def test_the_runs_table_counts_jobs_runs_and_cpu_of_each_cell_and_corner():
    ss = jobs.Corner("ss", "ss", 3.0, 125, "lib/hvcol_ss_3p00V_125C.lib")
    timing = [(jobs.Job("arc", "HVINV_X1", TT), 1, 0.2, 0.1, 1),
              (jobs.Job("arc", "HVINV_X1", TT), 2, 0.4, 0.3, 1),
              (jobs.Job("arc", "HVINV_X1", ss), 1, 0.9, 0.6, 1)]
    table = library.runs_table(timing)
    print(table)
    assert "| HVINV_X1 | tt | 2 | 2 | 1.50 | 0.20 | 0.4 | 40% |" in table
    assert "| HVINV_X1 | ss | 1 | 1 | 1.00 | 0.60 | 0.6 | 60% |" in table


CONFIG = {"corner": [{"name": "tt", "process": "tt", "vdd": 3.3, "temp": 25,
                      "lib": ["lib/hvcol_tt_3p30V_25C.lib"]},
                     {"name": "ss", "process": "ss", "vdd": 3.0, "temp": 125,
                      "lib": ["lib/hvcol_ss_3p00V_125C.lib"]}]}


def test_a_step_check_names_its_corner_and_point_or_takes_the_options():
    (cell, corner, point), = library.parse_check("HVTBUF_X4:ss:4,0", CONFIG, "tt", "0,0")
    assert (cell, corner.name, point) == ("HVTBUF_X4", "ss", (4, 0))
    (cell, corner, point), = library.parse_check("HVTBUF_X4", CONFIG, "ss", "1,2")
    assert (cell, corner.name, point) == ("HVTBUF_X4", "ss", (1, 2))
    assert len(library.parse_check("HVINV_X1", CONFIG, None, "all")) == 25


@pytest.mark.parametrize("text,words", [("HVTBUF_X4:ss", "CELL:CORNER:POINT"),
                                        ("HVTBUF_X4:ff:0,0", "unknown corner"),
                                        ("HVTBUF_X4:tt:0", "SLEW_INDEX,LOAD_INDEX"),
                                        ("HVNONE_X1:tt:0,0", "no index grid")])
def test_a_garbled_step_check_fails(text, words):
    with pytest.raises(jobs.CharacteriseError, match=words):
        library.parse_check(text, CONFIG, None, "0,0")


# --- expected edges from a committed library ---

def table(kind, grid, value):
    row = ", ".join(f"{value + 0.001 * j:g}" for j in range(len(grid.loads_pf)))
    rows = ", ".join(f'"{row}"' for _ in grid.slews_ns)
    index_1 = ", ".join(f"{x:g}" for x in grid.slews_ns)
    index_2 = ", ".join(f"{x:g}" for x in grid.loads_pf)
    return (f'{kind} (t) {{ index_1 ("{index_1}"); index_2 ("{index_2}"); '
            f'values ({rows}); }}\n')


def three_state_library(grid):
    """A library whose every table tells its own kind: enable 1 to 4 ns, disable 5 and 6 ns."""
    enable = "".join(table(k, grid, v) for k, v in (("cell_rise", 1), ("cell_fall", 2),
                                                    ("rise_transition", 3), ("fall_transition", 4)))
    disable = table("cell_rise", grid, 5) + table("cell_fall", grid, 6)
    return ("library (x) {\n cell (HVTBUF_X4) {\n  pin (Z) {\n"
            f'   timing () {{ related_pin : "EN"; timing_type : three_state_enable; {enable} }}\n'
            f'   timing () {{ related_pin : "EN"; timing_type : three_state_disable; {disable} }}\n'
            "  }\n }\n}\n")


def three_state(level, point=(1, 2)):
    arc = jobs.Arc("EN", "Z", "positive_unate", "three_state", (("A", level),))
    return jobs.Job("three_state", "HVTBUF_X4", TT, arc, point)


def test_expected_enable_and_disable_follow_the_data_level(tmp_path):
    path = tmp_path / "x.lib"
    path.write_text(three_state_library(C.GRIDS["HVTBUF_X4"]))
    tables = expected.read(path)
    ns = C.TIME
    high, low = expected.of(three_state(1), tables), expected.of(three_state(0), tables)
    print("A = 1:", high, "A = 0:", low)
    assert high == (jobs.Expected(pytest.approx(1.002 * ns), pytest.approx(3.002 * ns)),
                    jobs.Expected(pytest.approx(6.002 * ns)))
    assert low == (jobs.Expected(pytest.approx(2.002 * ns), pytest.approx(4.002 * ns)),
                   jobs.Expected(pytest.approx(5.002 * ns)))


def test_an_inverter_expects_its_falling_output_first(tmp_path):
    grid = C.GRIDS["HVINV_X1"]
    timing = "".join(table(k, grid, v) for k, v in (("cell_rise", 1), ("cell_fall", 2),
                                                    ("rise_transition", 3), ("fall_transition", 4)))
    path = tmp_path / "x.lib"
    path.write_text('library (x) { cell (HVINV_X1) { pin (Y) { timing () { related_pin : "A"; '
                    f"timing_type : combinational; {timing} }} }} }} }}\n")
    first, second = expected.of(inverter_job((3, 0)), expected.read(path))
    assert (first.delay, first.slew) == (pytest.approx(2e-9), pytest.approx(4e-9))
    assert (second.delay, second.slew) == (pytest.approx(1e-9), pytest.approx(3e-9))


def test_no_expected_edges_without_the_library_or_its_grid(tmp_path):
    assert expected.read(tmp_path / "missing.lib") == {}
    other = C.Grid(slews_ns=(0.05, 0.15, 0.4, 1.0, 2.6), loads_pf=C.GRIDS["HVTBUF_X4"].loads_pf,
                   settle_kohm=4.0, self_pf=0.03)
    path = tmp_path / "x.lib"
    path.write_text(three_state_library(other))
    tables = expected.read(path)
    assert "HVTBUF_X4" not in tables and expected.of(three_state(1), tables) == ()


def test_a_garbled_library_fails(tmp_path):
    path = tmp_path / "x.lib"
    path.write_text(three_state_library(C.GRIDS["HVTBUF_X4"])[:-40])
    with pytest.raises(jobs.CharacteriseError, match="unreadable"):
        expected.read(path)
