"""Characteriser time step: corners, reruns and charge meters."""
import math
import re

import numpy as np
import pytest

from hvcol.characterise import jobs, library, measure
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
        jobs.ramps(tm, 3.3)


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
    deck, tm = jobs.arc_deck(job, tm["step"])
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

def edge(slew, longest):
    return {"slew": slew, "longest_step": longest, "delay": 1e-10}


def test_a_step_just_past_the_edge_runs_again():
    slew = 1e-9
    assert not jobs.too_coarse(edge(slew, slew / N))
    assert jobs.too_coarse(edge(slew, slew / N * (1 + 1e-6)))
    assert not jobs.too_coarse(edge(slew, slew / N / 4), finer=4)
    assert jobs.too_coarse(edge(slew, slew / N / 4 * (1 + 1e-6)), finer=4)


def stand_in(monkeypatch, first: dict):
    """simulate_arc that answers first, then edges resolved at any step; it records its calls."""
    calls = []

    def simulate(job, folder, step, segments=N):
        calls.append((step, segments))
        if len(calls) == 1:
            return {k: dict(v) for k, v in first.items()}
        return {"rise": edge(3e-10, step), "fall": edge(2e-10, step)}
    monkeypatch.setattr(jobs, "simulate_arc", simulate)
    return calls


@pytest.mark.parametrize("rise,fall", [(1e-10, 4e-10), (4e-10, 1e-10)])
def test_the_rerun_takes_the_faster_edge_in_either_order(monkeypatch, tmp_path, rise, fall):
    calls = stand_in(monkeypatch, {"rise": edge(rise, rise), "fall": edge(fall, fall)})
    result = jobs.run_arc(inverter_job(), tmp_path)
    assert result["runs"] == 2
    assert calls[1] == (pytest.approx(1e-10 / N), N)
    assert result["step"] == pytest.approx(1e-10 / N)


def test_resolved_edges_run_once(monkeypatch, tmp_path):
    calls = stand_in(monkeypatch, {"rise": edge(1e-9, 1e-9 / N), "fall": edge(2e-9, 1e-11)})
    result = jobs.run_arc(inverter_job(), tmp_path)
    assert (result["runs"], len(calls)) == (1, 1)
    assert calls[0] == (pytest.approx(jobs.arc_timing(inverter_job())["step"]), N)


def test_a_finer_run_scales_the_step_and_the_segments(monkeypatch, tmp_path):
    calls = stand_in(monkeypatch, {"rise": edge(1e-9, 1e-9), "fall": edge(2e-9, 1e-12)})
    jobs.run_arc(inverter_job(), tmp_path, finer=4)
    first = jobs.arc_timing(inverter_job())["step"]
    assert calls == [(pytest.approx(first / 4), 4 * N), (pytest.approx(1e-9 / N / 4), 4 * N)]
    with pytest.raises(ValueError, match="finer"):
        jobs.run_arc(inverter_job(), tmp_path, finer=0)


def test_a_run_without_a_timed_edge_fails(monkeypatch, tmp_path):
    stand_in(monkeypatch, {"rise": {"delay": 1e-10}, "fall": {"delay": 1e-10}})
    with pytest.raises(jobs.CharacteriseError, match="no output edge"):
        jobs.run_arc(inverter_job(), tmp_path)


def test_the_step_check_compares_with_a_finer_run(monkeypatch, tmp_path):
    seen = []

    def run_arc(job, folder, finer=1):
        seen.append(finer)
        delay = 1e-10 if finer == 1 else 1.01e-10
        return {e: {"delay": delay, "slew": 2e-10} for e in ("rise", "fall")}
    monkeypatch.setattr(library, "run_arc", run_arc)
    monkeypatch.setattr(library, "execute", lambda job, folder: (job, {}, 0.0))
    monkeypatch.setattr(library, "RUNS", tmp_path)
    monkeypatch.setattr(library.spice, "prepare", lambda folder: folder)
    worst = library.step_check("HVINV_X1", TT, (0, 0))
    assert seen == [1, 4]
    assert worst == pytest.approx(0.01 / 1.01)
