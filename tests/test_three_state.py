"""Three-state buffer: arcs, measurements, Liberty and Verilog."""
import os
import re
import stat
from types import SimpleNamespace

import numpy as np
import pytest
from liberty.parser import parse_liberty

from hvcol import cells, verilog
from hvcol.characterise import jobs, liberty, library, measure
from hvcol.characterise import conventions as C

VDD = 3.3
TT = jobs.Corner("tt", "tt", 3.3, 25, "lib/hvcol_tt_3p30V_25C.lib")
CELL = "HVTBUF_X4"


@pytest.fixture
def tbuf(monkeypatch):
    """HVTBUF_X4 registered as the cell library will register it, with a stand-in layout."""
    cells.get("HVINV_X1")
    cdef = cells.CellDef(CELL, ("A", "EN", "Z", "VDD", "VSS"),
                         {"A": "INPUT", "EN": "INPUT", "Z": "OUTPUT TRISTATE",
                          "VDD": "INOUT", "VSS": "INOUT"},
                         {"Z": "A"}, lambda: SimpleNamespace(width=11520, height=9660), "logic",
                         three_state={"Z": "!EN"}, about="three-state buffer")
    monkeypatch.setitem(cells.REGISTRY, CELL, cdef)
    print(f"registered {CELL} for this test")
    return cdef


def variant(cdef, **changes):
    fields = dict(cdef.__dict__) | changes
    return cells.CellDef(**fields)


# --- arcs ---

def test_arcs_of_the_three_state_buffer(tbuf):
    assert jobs.arcs(tbuf) == [
        jobs.Arc("A", "Z", "positive_unate", side=(("EN", 1),)),
        jobs.Arc("EN", "Z", "positive_unate", "three_state_enable"),
        jobs.Arc("EN", "Z", "negative_unate", "three_state_disable")]
    assert [a.name() for a in jobs.simulated_arcs(tbuf)] == [
        "A->Z with EN=1", "EN->Z with A=0", "EN->Z with A=1"]
    off, = jobs.off_arcs(tbuf)
    assert dict(off.side) == {"A": 0, "EN": 0}


def test_an_active_low_enable_flips_the_senses(tbuf):
    low = variant(tbuf, three_state={"Z": "EN"})
    senses = {a.kind: a.sense for a in jobs.arcs(low)}
    assert senses == {"combinational": "positive_unate", "three_state_enable": "negative_unate",
                      "three_state_disable": "positive_unate"}
    assert jobs.arcs(low)[0].side == (("EN", 0),)


@pytest.mark.parametrize("three_state,reason", [
    ("!(EN", "unreadable"),
    ("!EN & !A", "one input"),
    ("!B", "one input"),
    ("EN & !EN", "never changes|one input"),
])
def test_garbled_three_state_fails(tbuf, three_state, reason):
    with pytest.raises(jobs.CharacteriseError, match=reason):
        jobs.arcs(variant(tbuf, three_state={"Z": three_state}))


def test_states_cover_the_disabled_output(tbuf):
    names = [jobs.state_name(s) for s in jobs.states(tbuf)]
    assert names == ["!A&!EN", "!A&EN", "A&!EN", "A&EN"]
    assert jobs.state_after(tbuf, jobs.Arc("EN", "Z", "positive_unate", "three_state",
                                           (("A", 1),)), 0) == {"A": 1, "EN": 0}


# --- the disable measurement ---

def disable_waves(level_after: float, tau: float = 1e-9):
    """EN falls through 50 % at 1 ns; Z, high, decays from 1.1 ns toward level_after."""
    t = np.linspace(0, 10e-9, 10001)
    en = VDD * np.clip(1 - (t - 0.5e-9) / 1e-9, 0, 1)
    z = np.where(t < 1.1e-9, VDD, level_after + (VDD - level_after) * np.exp(-(t - 1.1e-9) / tau))
    return t, en, z


def test_disable_delay_to_the_stated_level():
    t, en, z = disable_waves(0.0)
    delay = jobs.disable_delay(t, en, z, VDD, "fall", True, 0.0, 10e-9)
    assert delay == pytest.approx(0.1e-9 + 1e-9 * np.log(1 / (1 - C.DISABLE_LEVEL)), rel=1e-3)

    # a low output rising into its pull is measured at the mirrored level
    delay_low = jobs.disable_delay(t, en, VDD - z, VDD, "fall", False, 0.0, 10e-9)
    assert delay_low == pytest.approx(delay, rel=1e-6)


def test_disable_just_past_the_level_and_short_of_it():
    # a pull that ends just past the stated level crosses it; one just short never does
    level = (1 - C.DISABLE_LEVEL) * VDD
    t, en, z = disable_waves(level - 0.001, tau=0.1e-9)
    jobs.disable_delay(t, en, z, VDD, "fall", True, 0.0, 10e-9)
    t, en, z = disable_waves(level + 0.001, tau=0.1e-9)
    with pytest.raises(measure.MeasureError, match="no fall crossing"):
        jobs.disable_delay(t, en, z, VDD, "fall", True, 0.0, 10e-9)


def test_disable_after_its_window_fails():
    t, en, z = disable_waves(0.0)
    with pytest.raises(measure.MeasureError, match="after the window"):
        jobs.disable_delay(t, en, z, VDD, "fall", True, 0.0, 1.15e-9)


# --- decks ---

def pwl_of(deck: str, source: str):
    line = next(l for l in deck.splitlines() if l.startswith(source + " "))
    numbers = [float(x) for x in re.search(r"pwl\(([^)]*)\)", line).group(1).split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


@pytest.fixture
def netlist(tmp_path, monkeypatch):
    folder = tmp_path / "extracted"
    folder.mkdir()
    (folder / f"{CELL}.spice").write_text("* stand-in\n")
    monkeypatch.setattr(jobs, "EXTRACTED", folder)
    return folder


def three_state_job(level: int, point=(1, 2)) -> jobs.Job:
    arc = jobs.Arc("EN", "Z", "positive_unate", "three_state", (("A", level),))
    leak = {"!A&!EN": 1e-12, "!A&EN": 1e-12, "A&!EN": 1e-12, "A&EN": 1e-12}
    return jobs.Job("three_state", CELL, TT, arc, point, leak)


@pytest.mark.parametrize("level", (0, 1))
def test_pull_is_off_during_the_enable_edge_and_on_for_the_disable(tbuf, netlist, level):
    job = three_state_job(level)
    tm = jobs.arc_timing(job)
    deck, tm = jobs.arc_deck(job, jobs.step_plan(tm, ()))
    t_en, v_en = pwl_of(deck, "ven")
    t_g, g = pwl_of(deck, "vgpull")

    # EN starts to rise at ENABLE_START; the hold has faded out before that
    assert np.interp(C.ENABLE_START - 1e-15, t_en, v_en) == 0.0
    assert np.interp(C.ENABLE_START + 1e-12, t_en, v_en) > 0.0
    assert np.interp(C.HOLD_END, t_g, g) == pytest.approx(1e3 / C.HOLD_KOHM)
    assert np.interp(C.ENABLE_START - 50e-12 + 1e-15, t_g, g) == 0.0
    assert np.interp(tm["second"], t_g, g) == pytest.approx(0.0, abs=1e-6)

    # the pull is whole before EN has fallen to 50 %
    half = tm["second"] + tm["ramp"] * (1 - C.DELAY)
    assert np.interp(tm["second"] + C.PULL_FADE, t_g, g) == pytest.approx(1e3 / C.DISABLE_KOHM)
    assert C.PULL_FADE < half - tm["second"]

    # the pull goes to the rail opposite to the enabled output
    rail = float(re.search(r"v\(Z\) - ([-0-9.e]+)\)", deck).group(1))
    assert rail == (0.0 if level else TT.vdd)
    assert f"va A 0 {level * TT.vdd:g}" in deck


def test_off_deck_holds_the_driver_off(tbuf, netlist):
    off, = jobs.off_arcs(tbuf)
    deck, tm = jobs.off_deck(jobs.Job("off", CELL, TT, off, C.GRIDS[CELL].pin_point))
    assert "ven EN 0 0\n" in deck and "va A 0 0\n" in deck
    t, v = pwl_of(deck, "vz")
    assert v.max() == TT.vdd and np.interp(tm["second"] + tm["window"], t, v) == 0.0


# --- a three-state run through a stand-in ngspice ---

def fake_ngspice(tmp_path, monkeypatch, wave):
    bindir = tmp_path / "bin"
    bindir.mkdir(exist_ok=True)
    source = tmp_path / "prepared.txt"
    source.write_text(wave)
    exe = bindir / "ngspice"
    exe.write_text(f"#!/bin/sh\ncp {source} wave.txt\n")
    exe.chmod(exe.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")


def three_state_wave(job, start_level=None, enabled=True, disables=True):
    """EN up then down; Z from the other rail to A's level, then pulled back."""
    tm = jobs.arc_timing(job)
    level = dict(job.arc.side)["A"]
    t = np.linspace(0, tm["stop"], 20001)
    a, b, r = tm["first"], tm["second"], tm["ramp"]
    en = VDD * (np.clip((t - a) / r, 0, 1) - np.clip((t - b) / r, 0, 1))
    other = (1 - level) * VDD if start_level is None else start_level
    goal = level * VDD if enabled else other
    edge = np.clip((t - a - r) / 0.5e-9, 0, 1)
    z = other + (goal - other) * edge
    if disables:
        decay = np.clip((t - b - r) / 1e-9, 0, 1)
        z = np.where(t > b + r, goal + ((1 - level) * VDD - goal) * decay, z)
    # the meters: VDD delivers 1 uA, EN's source 5 fF worth of charge on each edge
    supplied = 1e-6 * t / jobs.METER_F
    drawn = 5e-15 * en / jobs.METER_F
    rows = [f"{x:.9e} {e:.6f} {y:.6f} {q:.9e} {d:.9e}"
            for x, e, y, q, d in zip(t, en, z, supplied, drawn)]
    return "time v(EN) v(Z) v(qsupply) v(qinput)\n" + "\n".join(rows) + "\n"


def test_a_good_three_state_run(tbuf, netlist, tmp_path, monkeypatch):
    job = three_state_job(1)
    fake_ngspice(tmp_path, monkeypatch, three_state_wave(job))
    _, result, _ = jobs.execute(job, tmp_path / "run")
    tm = jobs.arc_timing(job)
    assert result["enable"]["edge"] == "rise" and result["disable"]["edge"] == "fall"
    assert result["enable"]["delay"] == pytest.approx(tm["ramp"] * (1 - C.DELAY) + 0.25e-9, rel=1e-2)
    assert result["disable"]["delay"] == pytest.approx(tm["ramp"] * (1 - C.DELAY) + 0.1e-9, rel=1e-2)

    # energy and pin capacitance come from the meters
    assert result["runs"] == 1
    leak = job.leakage["A&EN"]
    energy = TT.vdd * 1e-6 * tm["window"] - leak * tm["window"] - tm["load"] * TT.vdd ** 2
    assert result["enable"]["energy"] == pytest.approx(energy, rel=1e-3)
    assert result["enable"]["pin_cap"] == pytest.approx(5e-15, rel=1e-3)
    assert result["disable"]["pin_cap"] == pytest.approx(5e-15, rel=1e-3)


@pytest.mark.parametrize("change,words", [
    (dict(disables=False), "three_state_disable: no fall crossing"),
    (dict(enabled=False), "three_state_enable: no rise crossing"),
    (dict(start_level=0.01 * VDD), "three_state_enable: not settled"),
])
def test_a_failed_three_state_point_is_named(tbuf, netlist, tmp_path, monkeypatch, change, words):
    job = three_state_job(1)
    fake_ngspice(tmp_path, monkeypatch, three_state_wave(job, **change))
    with pytest.raises(jobs.CharacteriseError) as e:
        jobs.execute(job, tmp_path / "run")
    assert str(e.value).startswith(f"{CELL} tt arc EN->Z with A=1 point (1,2) slew 0.15 ns "
                                   "load 0.2 pF: ")
    assert words in str(e.value)


def test_a_garbled_off_run_is_named(tbuf, netlist, tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "time v(z)\n0 garbled\n")
    off, = jobs.off_arcs(tbuf)
    with pytest.raises(jobs.CharacteriseError,
                       match=f"^{CELL} tt capacitance of Z with the driver off, slew 0.4 ns: "):
        jobs.execute(jobs.Job("off", CELL, TT, off, C.GRIDS[CELL].pin_point), tmp_path / "run")


# --- storing and picking ---

RUNS = ({"rise": 1e-15, "fall": 4e-15}, {"rise": 2e-15, "fall": 3e-15})


@pytest.mark.parametrize("order", (RUNS, RUNS[::-1]))
def test_the_larger_capacitance_is_kept_in_either_order(order):
    found = {}
    for caps in order:
        library.keep_largest(found, "EN", caps)
    assert found["EN"] == {"rise": 2e-15, "fall": 4e-15}


def point_result(level, delay_on, delay_off):
    out_rises = bool(level)
    return {"enable": dict(edge="rise" if out_rises else "fall", delay=delay_on, slew=1e-10,
                           energy=1e-13, in_sense="rise", pin_cap=RUNS[level]["rise"]),
            "disable": dict(edge="fall" if out_rises else "rise", delay=delay_off,
                            energy=2e-14 * (1 + level), in_sense="fall",
                            pin_cap=RUNS[level]["fall"])}


def test_each_data_level_fills_its_half(tbuf):
    cell = {"arcs": {}, "pin_cap": {}}
    point = C.GRIDS[CELL].pin_point
    for level, on, off in ((0, 3e-10, 5e-10), (1, 4e-10, 6e-10)):
        library._store(cell, three_state_job(level, point), point_result(level, on, off))
    i, j = point
    enable = cell["arcs"][("EN", "Z", "three_state_enable")]
    disable = cell["arcs"][("EN", "Z", "three_state_disable")]
    assert (enable["rise"]["delay"][i][j], enable["fall"]["delay"][i][j]) == pytest.approx((0.4, 0.3))
    assert (disable["rise"]["delay"][i][j], disable["fall"]["delay"][i][j]) == pytest.approx((0.5, 0.6))
    assert "slew" not in disable["rise"]
    assert cell["pin_cap"]["EN"] == {"rise": 2e-15, "fall": 4e-15}


# --- Liberty and Verilog ---

def synthetic(value_of):
    grid = C.GRIDS[CELL]
    shape = (len(grid.slews_ns), len(grid.loads_pf))

    def table(base):
        return [[base + 0.1 * i + 0.01 * j for j in range(shape[1])] for i in range(shape[0])]

    def edges(rise, fall, slew=True):
        out = {}
        for e, base in (("rise", rise), ("fall", fall)):
            out[e] = {"delay": table(base), "energy": table(base / 10)}
            if slew:
                out[e]["slew"] = table(base / 2)
        return out

    return {CELL: {
        "leakage": {"!A&!EN": 2e-13, "!A&EN": 5e-13, "A&!EN": 3e-13, "A&EN": 6e-13},
        "arcs": {("A", "Z"): edges(*value_of["A"]),
                 ("EN", "Z", "three_state_enable"): edges(*value_of["enable"]),
                 ("EN", "Z", "three_state_disable"): edges(*value_of["disable"], slew=False)},
        "pin_cap": {"A": {"rise": 5e-15, "fall": 6e-15}, "EN": {"rise": 7e-15, "fall": 8e-15}},
        "off_cap": {"Z": {"rise": 3e-14, "fall": 3.2e-14}}}}


VALUES = {"A": (1.0, 2.0), "enable": (3.0, 4.0), "disable": (5.0, 6.0)}


def test_three_state_liberty(tbuf):
    text = liberty.write(TT, [CELL], synthetic(VALUES))
    assert "Three-state disable" in text
    cell, = parse_liberty(text).get_groups("cell")
    pins = {p.args[0]: p for p in cell.get_groups("pin")}
    z = pins["Z"]
    assert str(z["three_state"]) == '"!EN"' and str(z["function"]) == '"A"'
    assert z["capacitance"] == pytest.approx(0.031) and z["max_capacitance"] == 2.0
    kinds = {(str(t["related_pin"]).strip('"'), str(t["timing_type"])): t
             for t in z.get_groups("timing")}
    assert set(kinds) == {("A", "combinational"), ("EN", "three_state_enable"),
                          ("EN", "three_state_disable")}
    assert str(kinds["EN", "three_state_disable"]["timing_sense"]) == "negative_unate"
    assert str(kinds["EN", "three_state_enable"]["timing_sense"]) == "positive_unate"
    zeros = kinds["EN", "three_state_disable"].get_groups("rise_transition")[0]["values"]
    assert {float(x) for row in zeros for x in str(row).strip('"').split(", ")} == {0.0}
    assert len(kinds["EN", "three_state_enable"].get_groups("fall_transition")) == 1
    assert len(cell.get_groups("leakage_power")) == 4

    # the disable energy sits on EN, one group per level of A, at the least load
    powers = {str(p["when"]).strip('"'): p for p in pins["EN"].get_groups("internal_power")}
    assert set(powers) == {"A", "!A"}
    row = str(powers["A"].get_groups("fall_power")[0]["values"][0])
    assert row.strip('"').split(", ")[:2] == ["0.6", "0.7"]
    row = str(powers["!A"].get_groups("fall_power")[0]["values"][0])
    assert row.strip('"').split(", ")[:2] == ["0.5", "0.6"]


def test_liberty_without_the_off_capacitance_fails(tbuf):
    results = synthetic(VALUES)
    del results[CELL]["off_cap"]["Z"]
    with pytest.raises(KeyError):
        liberty.write(TT, [CELL], results)


def model_of(tmp_path, values):
    path = tmp_path / "tt.lib"
    path.write_text(liberty.write(TT, [CELL], synthetic(values)))
    verilog.write_all(path, tmp_path / "v")
    return (tmp_path / "v" / f"{CELL}.v").read_text()


def test_three_state_model(tbuf, tmp_path):
    model = model_of(tmp_path, VALUES)
    print(model)
    assert "assign Z = EN ? A : 1'bz;" in model
    assert "output Z;" in model and "input EN;" in model

    # slew 0.15 ns and load 0.01 pF is the grid's first load, second slew: base + 0.1
    assert "(A => Z) = (1.100, 2.100);" in model
    assert "(EN => Z) = (3.100, 4.100, 5.100, 3.100, 6.100, 4.100);" in model


def test_model_paths_follow_their_tables(tbuf, tmp_path):
    swapped = {"A": (2.0, 1.0), "enable": (4.0, 3.0), "disable": (6.0, 5.0)}
    model = model_of(tmp_path, swapped)
    assert "(A => Z) = (2.100, 1.100);" in model
    assert "(EN => Z) = (4.100, 3.100, 6.100, 4.100, 5.100, 3.100);" in model


def test_model_with_an_enable_but_no_disable_fails(tbuf, tmp_path):
    text = liberty.write(TT, [CELL], synthetic(VALUES))
    start = text.index("timing_type : three_state_disable")
    block_start = text.rindex("timing ()", 0, start)
    depth, k = 0, text.index("{", block_start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            break
        k += 1
    path = tmp_path / "cut.lib"
    path.write_text(text[:block_start] + text[k + 1:])
    with pytest.raises(verilog.VerilogError, match="both an enable and a disable"):
        verilog.write_all(path, tmp_path / "v")


@pytest.mark.parametrize("three_state,expected", [
    ('"!EN"', "EN"), ("!E2", "E2"), ("EN", "~(EN)"), ("!(A&B)", "~(~(A&B))")])
def test_enable_expressions(three_state, expected):
    assert verilog.enable_expression(three_state) == expected
