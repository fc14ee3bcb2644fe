"""Characteriser measurements, runs and Liberty."""
import os
import stat

import numpy as np
import pytest
from liberty.parser import parse_liberty

from hvcol import cells
from hvcol.characterise import budget, jobs, liberty, measure, spice
from hvcol.characterise import conventions as C

VDD = 3.3
TT = jobs.Corner("tt", "tt", 3.3, 25, "lib/hvcol_tt_3p30V_25C.lib")


def ramp(top: float):
    """A 1 ns ramp from 0 V to top, then flat to 2 ns."""
    t = np.array([0.0, 1e-9, 2e-9])
    return t, np.array([0.0, top, top])


# --- crossings and edges ---

def test_crossing_interpolates():
    t, v = ramp(VDD)
    assert measure.crossing(t, v, 0.5 * VDD, "rise") == pytest.approx(0.5e-9)
    assert measure.crossing(t, VDD - v, 0.25 * VDD, "fall") == pytest.approx(0.75e-9)


def test_crossing_just_past_the_slew_threshold():
    level = C.SLEW_HIGH * VDD

    # a ramp just over the 90 % level crosses it; one just under does not
    t, v = ramp(level * 1.001)
    assert measure.crossing(t, v, level, "rise") < 1e-9
    t, v = ramp(level * 0.999)
    with pytest.raises(measure.MeasureError, match="no rise crossing"):
        measure.crossing(t, v, level, "rise")


def test_crossing_after_a_time():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.crossing(t, v, 0.5, "rise", after=1.5) == pytest.approx(2.5)
    with pytest.raises(measure.MeasureError):
        measure.crossing(t, v, 0.5, "rise", after=3.5)
    with pytest.raises(measure.MeasureError, match="neither"):
        measure.crossing(t, v, 0.5, "up")


def test_edge_delay_and_slew():
    t = np.linspace(0, 4e-9, 401)
    vin = np.clip(t / 1e-9, 0, 1) * VDD
    vout = VDD - np.clip((t - 1e-9) / 2e-9, 0, 1) * VDD
    delay, slew = measure.edge(t, vin, vout, VDD, "rise", "fall", 0.0, 0.1, 0.9)
    assert delay == pytest.approx(1.5e-9)
    assert slew == pytest.approx(1.6e-9)


def test_edge_with_a_missing_output_crossing_fails():
    t = np.linspace(0, 4e-9, 401)
    vin = np.clip(t / 1e-9, 0, 1) * VDD
    vout = np.full_like(t, VDD)
    with pytest.raises(measure.MeasureError):
        measure.edge(t, vin, vout, VDD, "rise", "fall", 0.0, 0.1, 0.9)


def test_settled_just_past_the_tolerance():
    t = np.array([0.0, 1.0])
    tol = C.SETTLED * VDD
    measure.settled(t, np.array([VDD, VDD - 0.99 * tol]), VDD, tol, 1.0)
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.settled(t, np.array([VDD, VDD - 1.01 * tol]), VDD, tol, 1.0)


def test_integral_and_its_window():
    t = np.array([0.0, 1.0, 2.0])
    y = np.array([2.0, 2.0, 2.0])
    assert measure.integral(t, y, 0.5, 1.5) == pytest.approx(2.0)
    with pytest.raises(measure.MeasureError):
        measure.integral(t, y, 0.5, 2.5)
    with pytest.raises(measure.MeasureError):
        measure.value_at(t, y, -0.1)


def test_change_and_its_window():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 4.0, 6.0])
    assert measure.change(t, v, 0.5, 1.5) == pytest.approx(3.0)
    with pytest.raises(measure.MeasureError, match="forwards"):
        measure.change(t, v, 1.5, 0.5)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.change(t, v, 0.5, 2.5)


# --- conventions ---

def test_step_is_the_least_of_the_edges():
    assert C.largest_step(4e-9, 1e-9) == C.largest_step(1e-9, 4e-9) == 1e-9 / C.STEPS_PER_EDGE
    for bad in ((), (0.0,), (1e-9, -1e-9)):
        with pytest.raises(ValueError):
            C.largest_step(*bad)


def test_pin_point_outside_the_grid_fails():
    with pytest.raises(ValueError, match="outside"):
        C.Grid((0.1, 0.2), (0.01, 0.02), 10.0, 0.01, pin_point=(2, 0))


def test_ramp_spans_rail_to_rail():
    assert C.ramp(0.8e-9) == pytest.approx(1e-9)


# --- ngspice output ---

def write_wave(path, rows, header="time v(a) v(y)"):
    path.write_text(header + "\n" + "\n".join(" ".join(str(x) for x in r) for r in rows) + "\n")


def test_waves_read(tmp_path):
    f = tmp_path / "w.txt"
    write_wave(f, [(0, 0, 1), (1e-9, 1, 0), (2e-9, 1, 0)])
    w = spice.waves(f, ["v(a)", "v(y)"], 2e-9)
    assert list(w["v(y)"]) == [1, 0, 0]


@pytest.mark.parametrize("rows,header,reason", [
    ([(0, 0, 1), (1e-9, "x", 0), (2e-9, 1, 0)], "time v(a) v(y)", "unreadable"),
    ([(0, 0, 1), (1e-9, 1), (2e-9, 1, 0)], "time v(a) v(y)", "unreadable|columns"),
    ([(0, 0, 1), (1e-9, 1, 0), (2e-9, 1, 0)], "time v(a) v(z)", "header"),
    ([(0, 0, 1), (1e-9, 1, 0), (1.5e-9, 1, 0)], "time v(a) v(y)", "before"),
    ([(0, 0, 1), (2e-9, 1, 0), (1e-9, 1, 0)], "time v(a) v(y)", "backwards"),
    ([(0, 0, 1), (1e-9, "nan", 0), (2e-9, 1, 0)], "time v(a) v(y)", "finite"),
])
def test_garbled_waves_fail(tmp_path, rows, header, reason):
    f = tmp_path / "w.txt"
    write_wave(f, rows, header)
    with pytest.raises(spice.SpiceError, match=reason):
        spice.waves(f, ["v(a)", "v(y)"], 2e-9)


def test_missing_or_empty_waves_fail(tmp_path):
    with pytest.raises(spice.SpiceError, match="no waveform"):
        spice.waves(tmp_path / "none.txt", ["v(a)"], 1e-9)
    (tmp_path / "e.txt").write_text("")
    with pytest.raises(spice.SpiceError, match="empty"):
        spice.waves(tmp_path / "e.txt", ["v(a)"], 1e-9)


def test_figures():
    log = "Circuit: x\nleak0 = 3.9E-13\nleak1 = 7.1e-13\n"
    assert spice.figures(log, ["leak0", "leak1"]) == {"leak0": 3.9e-13, "leak1": 7.1e-13}
    with pytest.raises(spice.SpiceError, match="0 times"):
        spice.figures("leak0 = 1\n", ["leak0", "leak1"])
    with pytest.raises(spice.SpiceError, match="2 times"):
        spice.figures("leak0 = 1\nleak0 = 2\n", ["leak0"])
    with pytest.raises(spice.SpiceError):
        spice.figures("leak0 = nan\n", ["leak0"])


def fake_ngspice(tmp_path, monkeypatch, body: str):
    """Put a stand-in ngspice first on PATH."""
    bindir = tmp_path / "bin"
    bindir.mkdir()
    exe = bindir / "ngspice"
    exe.write_text("#!/bin/sh\n" + body + "\n")
    exe.chmod(exe.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")


@pytest.mark.parametrize("body,reason", [
    ("echo 'Error: no such vector nonode'", "reported"),
    ("echo 'doAnalyses: TRAN:  Timestep too small'", "reported"),
    ("exit 3", "exited 3"),
])
def test_failed_ngspice_runs_fail(tmp_path, monkeypatch, body, reason):
    fake_ngspice(tmp_path, monkeypatch, body)
    with pytest.raises(spice.SpiceError, match=reason):
        spice.run("title\n.end\n", tmp_path, "deck")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run("title\n.end\n", tmp_path, "deck")


# --- jobs ---

def fake_cell(name, function, directions):
    return cells.CellDef(name, tuple(directions), directions, function, None, "logic")


def test_arc_senses():
    inv = cells.get("HVINV_X1")
    assert jobs.arcs(inv) == [jobs.Arc("A", "Y", "negative_unate")]
    buf = fake_cell("BUF", {"X": "A"}, {"A": "INPUT", "X": "OUTPUT"})
    assert jobs.arcs(buf) == [jobs.Arc("A", "X", "positive_unate")]
    assert jobs.arcs(cells.get("HVTIE_X1")) == []


def test_cells_not_characterised_yet_fail():
    nand = fake_cell("NAND", {"Y": "!(A&B)"}, {"A": "INPUT", "B": "INPUT", "Y": "OUTPUT"})
    with pytest.raises(jobs.CharacteriseError, match="2 inputs"):
        jobs.arcs(nand)
    const = fake_cell("C", {"Y": "1"}, {"A": "INPUT", "Y": "OUTPUT"})
    with pytest.raises(jobs.CharacteriseError, match="does not depend"):
        jobs.arcs(const)


def test_a_failed_point_is_named(tmp_path, monkeypatch):
    netlists = tmp_path / "extracted"
    netlists.mkdir()
    (netlists / "HVINV_X1.spice").write_text("* stand-in\n")
    monkeypatch.setattr(jobs, "EXTRACTED", netlists)

    # ngspice writes a garbled waveform file
    fake_ngspice(tmp_path, monkeypatch, "printf 'time v(a)\\n0 garbled\\n' > wave.txt")
    job = jobs.Job("arc", "HVINV_X1", TT, jobs.Arc("A", "Y", "negative_unate"), (1, 2),
                   {"A": 1e-12, "!A": 1e-12})
    with pytest.raises(jobs.CharacteriseError) as e:
        jobs.execute(job, tmp_path / "run")
    assert str(e.value).startswith("HVINV_X1 tt arc A->Y point (1,2) slew 0.15 ns load 0.03 pF:")


def test_missing_netlist_is_named(tmp_path, monkeypatch):
    monkeypatch.setattr(jobs, "EXTRACTED", tmp_path)
    with pytest.raises(jobs.CharacteriseError, match="HVINV_X1 tt leakage: no .*signoff extract"):
        jobs.execute(jobs.Job("leakage", "HVINV_X1", TT), tmp_path / "run")


def test_negative_leakage_past_the_resolution_fails(tmp_path, monkeypatch):
    netlists = tmp_path / "extracted"
    netlists.mkdir()
    (netlists / "HVTIE_X1.spice").write_text("* stand-in\n")
    monkeypatch.setattr(jobs, "EXTRACTED", netlists)
    job = jobs.Job("leakage", "HVTIE_X1", TT)

    # just inside the resolution passes, just past it fails
    fake_ngspice(tmp_path, monkeypatch, f"echo 'leak0 = {-0.9 * C.LEAK_RESOLUTION}'")
    assert jobs.execute(job, tmp_path / "run")[1] == {"always": -0.9 * C.LEAK_RESOLUTION}
    monkeypatch.setenv("PATH", os.environ["PATH"].split(os.pathsep, 1)[1])
    (tmp_path / "bin" / "ngspice").unlink()
    (tmp_path / "bin").rmdir()
    fake_ngspice(tmp_path, monkeypatch, f"echo 'leak0 = {-1.1 * C.LEAK_RESOLUTION}'")
    with pytest.raises(jobs.CharacteriseError, match="negative"):
        jobs.execute(job, tmp_path / "run")


# --- Liberty ---

def test_leakage_rounds_to_the_resolution():
    assert liberty.leakage_pw(-3e-17) == 0.0
    assert str(liberty.leakage_pw(-3e-17)) == "0.0"
    assert liberty.leakage_pw(3.93141e-13) == 0.393


def synthetic_results():
    grid = C.GRIDS["HVINV_X1"]
    shape = (len(grid.slews_ns), len(grid.loads_pf))
    table = [[0.1 * (i + 1) + 0.01 * j for j in range(shape[1])] for i in range(shape[0])]
    edge = {"delay": table, "slew": table, "energy": table}
    return {
        "HVINV_X1": {"leakage": {"!A": 4e-13, "A": 7e-13},
                     "arcs": {("A", "Y"): {"rise": edge, "fall": edge}},
                     "pin_cap": {"A": {"rise": 6.6e-15, "fall": 6.8e-15}}},
        "HVTIE_X1": {"leakage": {"always": 0.0}},
    }


def test_liberty_reads_back():
    text = liberty.write(TT, ["HVINV_X1", "HVTIE_X1", "HVTAP_X1"], synthetic_results())
    lib = parse_liberty(text)
    inv, tie, tap = lib.get_groups("cell")
    assert inv["area"] == pytest.approx(2.88 * 9.66)
    assert inv["cell_leakage_power"] == pytest.approx(0.55)
    pin_a = [p for p in inv.get_groups("pin") if p.args[0] == "A"][0]
    assert pin_a["capacitance"] == pytest.approx(0.0067)
    functions = {p.args[0]: str(p["function"]) for p in tie.get_groups("pin")}
    assert functions == {"HI": '"1"', "LO": '"0"'}
    assert str(tap["dont_use"]) == "true"
    assert text.startswith("/*\n * hvcol_tt_3p30V_25C")


# --- budget ---

def test_budget_reads_runs(tmp_path):
    f = tmp_path / "runs.tsv"
    f.write_text("corner\tcell\tkind\tpoint\truns\tseconds\n"
                 "tt\tHVINV_X1\tleakage\t0,0\t1\t0.1\n"
                 "tt\tHVINV_X1\tarc\t0,0\t2\t0.4\n"
                 "tt\tHVINV_X1\tarc\t0,1\t1\t0.2\n")
    m = budget.measured(f)
    assert (m["runs"], m["points"], m["runs_per_point"]) == (4, 2, 1.5)
    assert m["per_run"] == pytest.approx(0.7 / 4)


def test_budget_with_a_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(jobs.CharacteriseError, match="no "):
        budget.measured(tmp_path / "none.tsv")
    f = tmp_path / "runs.tsv"
    f.write_text("corner\tcell\tkind\tpoint\truns\tseconds\ntt\tHVINV_X1\tarc\t0,0\ttwo\t0.4\n")
    with pytest.raises(jobs.CharacteriseError, match="unreadable"):
        budget.measured(f)
    f.write_text("just words\n")
    with pytest.raises(jobs.CharacteriseError):
        budget.measured(f)


def test_projection_is_linear_in_transistors():
    rows = {p.cell: (runs, per_run) for p, runs, per_run, _ in budget.project(0.1, 0.5, 1.0, 2, 2)}
    assert rows["HVINV_X1"] == (pytest.approx(2 * 26), pytest.approx(0.1))
    assert rows["HVCOLDRV_X4"][1] == pytest.approx(0.1 + 0.4 * 28 / 38)
    assert len(rows) == 13
