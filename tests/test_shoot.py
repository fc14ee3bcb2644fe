"""Shoot-through measurement and its second check."""
import math
from pathlib import Path

import numpy as np
import pytest

from hvcol.benches import shoot
from hvcol.characterise import spice
from tests.conftest import ROOT

CASES = ROOT / "tests" / "cases" / "shoot"
STAGES = CASES / "stages.spice"

NETLIST = """* two output fingers each way, drawn as an extractor writes them
.subckt CELL A EN Z VDD VSS
X0 VDD gp Z VDD sg13_hv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u
+ w=2u l=0.45u
X1 Z gp VDD VDD sg13_hv_pmos w=2u l=0.45u
X2 Z gn VSS VSS sg13_hv_nmos w=2u l=0.45u
X3 VSS gn Z VSS sg13_hv_nmos w=2u l=0.45u
X4 gn A VSS VSS sg13_hv_nmos w=1u l=0.45u
X5 sense Z VSS VSS sg13_hv_nmos w=1u l=0.45u
Cw0 Z VSS 1f
.ends CELL
"""


# Netlist reading

def test_output_devices_are_found_by_drain_or_source_on_z():
    devices = shoot.output_devices(NETLIST, "CELL")
    print([(d.name, d.kind, d.gate) for d in devices])
    assert [(d.name, d.kind, d.gate) for d in devices] == [
        ("x0", "pmos", "gp"), ("x1", "pmos", "gp"), ("x2", "nmos", "gn"), ("x3", "nmos", "gn")]
    assert devices[0].vector == "@n.x1.x0.nsg13_hv_pmos[ids]"
    assert devices[2].vector == "@n.x1.x2.nsg13_hv_nmos[ids]"


def test_a_netlist_without_nmos_on_z_fails():
    text = NETLIST.replace("X2 Z gn", "X2 n1 gn").replace("X3 VSS gn Z", "X3 VSS gn n2")
    with pytest.raises(shoot.ShootError, match="no NMOS with drain or source on Z"):
        shoot.output_devices(text, "CELL")


def test_a_netlist_without_pmos_on_z_fails():
    text = NETLIST.replace("X0 VDD gp Z", "X0 VDD gp n1").replace("X1 Z gp", "X1 n2 gp")
    with pytest.raises(shoot.ShootError, match="no PMOS with drain or source on Z"):
        shoot.output_devices(text, "CELL")


def test_a_missing_cell_fails():
    with pytest.raises(shoot.ShootError, match="OTHER: no .subckt"):
        shoot.output_devices(NETLIST, "OTHER")
    with pytest.raises(shoot.ShootError, match="no .ends"):
        shoot.output_devices(NETLIST.replace(".ends CELL", ""), "CELL")


@pytest.mark.parametrize("change, message", [
    (("X2 Z gn VSS VSS", "X2 Z gn VDD VSS"), "runs from Z to vdd, not to VSS"),
    (("X1 Z gp VDD VDD", "X1 Z gp VSS VDD"), "runs from Z to vss, not to VDD"),
    (("X2 Z gn VSS VSS sg13_hv_nmos", "X2 Z gn VSS VSS nosuchmodel"), "x2 on Z is no"),
    (("X2 Z gn VSS VSS sg13_hv_nmos", "M2 Z gn VSS VSS sg13_hv_nmos"), "m2 on Z is no"),
    (("A EN Z VDD VSS", "A Z VDD VSS"), "ports a z vdd vss"),
])
def test_a_garbled_netlist_fails(change, message):
    with pytest.raises(shoot.ShootError, match=message):
        shoot.output_devices(NETLIST.replace(*change), "CELL")


def test_the_first_definition_is_the_one_measured():
    second = NETLIST.replace("X0 VDD gp Z", "X0 VDD gp n9")
    assert len(shoot.output_devices(NETLIST + second, "CELL")) == 4
    assert len(shoot.output_devices(second + NETLIST, "CELL")) == 3


def test_the_driver_schematic_gives_its_six_segments():
    text = shoot.schematic_netlist((ROOT / "cdl" / "HVCOLDRV_X4.cdl").read_text())
    devices = shoot.output_devices(text, "HVCOLDRV_X4")
    assert sorted((d.name, d.gate) for d in devices) == [
        ("xmn1", "gn1"), ("xmn2", "gn2"), ("xmn3", "gn3"), ("xmp1", "gp1"), ("xmp2", "gp2"), ("xmp3", "gp3")]


def test_instances_follow_the_netlist_port_order():
    text = NETLIST.replace("A EN Z VDD VSS", "Z VSS A VDD EN")
    assert shoot.instance_line(text, "CELL", "x1", {p: p for p in shoot.PORTS}) == "x1 z vss a vdd en CELL"


# Settling

def exponential_rise(tau=1e-9, vdd=3.3):
    t = np.linspace(0, 20e-9, 20001)
    z = np.where(t < 1e-9, 0.0, vdd * (1 - np.exp(-(t - 1e-9) / tau)))
    return t, z


def test_settling_is_where_z_last_enters_the_band():
    t, z = exponential_rise()
    settled = shoot.settle_time(t, z, 3.3, 0.033, 0.5e-9, 20e-9)
    assert settled == pytest.approx(1e-9 + 1e-9 * math.log(100), abs=2e-12)


def test_a_ring_back_out_of_the_band_moves_the_settling_later():
    t, z = exponential_rise()
    z = z.copy()
    z[(t > 9e-9) & (t < 9.5e-9)] = 3.2
    assert shoot.settle_time(t, z, 3.3, 0.033, 0.5e-9, 20e-9) == pytest.approx(9.5e-9, abs=2e-12)


def test_z_just_outside_the_band_at_the_window_end_fails():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    band = 0.033
    inside = shoot.settle_time(t, np.array([0.0, 1.0, 3.3 - 0.99 * band, 3.3 - 0.99 * band]), 3.3, band, 0.0, 3e-9)
    assert 1e-9 < inside <= 2e-9
    with pytest.raises(shoot.ShootError, match="has not settled"):
        shoot.settle_time(t, np.array([0.0, 1.0, 3.3 - 1.01 * band, 3.3 - 1.01 * band]), 3.3, band, 0.0, 3e-9)


def test_z_that_never_moves_fails():
    t = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(shoot.ShootError, match="never made the edge"):
        shoot.settle_time(t, np.full(3, 3.3), 3.3, 0.033, 0.0, 2e-9)


def test_a_window_outside_the_run_fails():
    t, z = exponential_rise()
    with pytest.raises(shoot.ShootError, match="outside the run"):
        shoot.settle_time(t, z, 3.3, 0.033, 1e-9, 30e-9)


# Edge charge on a drawn waveform

DEVICES = [shoot.OutputDevice("xn", "sg13_hv_nmos", "gn"), shoot.OutputDevice("xp", "sg13_hv_pmos", "gp")]


def drawn_wave(vdd=3.3):
    """A rises at 1 ns and Z follows; the NMOS carries 1 mA for 100 ps while Z is up.

    Before that, Z dips to -10 mV and the NMOS carries 2 mA back from VSS, which is not
    shoot-through. The PMOS carries the load current.
    """
    t = np.linspace(0, 20e-9, 20001)
    a = np.interp(t, [0, 1e-9, 1.1e-9, 20e-9], [0, 0, vdd, vdd])
    z = np.where(t < 1.5e-9, 0.0, vdd * (1 - np.exp(-(t - 1.5e-9) / 1e-9)))
    z = np.where((t > 1.2e-9) & (t < 1.4e-9), -0.01, z)
    ids_n = np.where((t >= 1.6e-9) & (t < 1.7e-9), 1e-3, 0.0)
    ids_n = np.where((t > 1.2e-9) & (t < 1.4e-9), 2e-3, ids_n)
    ids_p = np.where(t > 1.5e-9, 1e-3 * np.exp(-(t - 1.5e-9) / 1e-9), 0.0)
    return {"time": t, "v(a)": a, "v(z)": z, "v(vdd)": np.full_like(t, vdd), "v(vss)": np.zeros_like(t),
            "ids_x1_xn": ids_n, "ids_x1_xp": ids_p}


def test_a_rising_edge_counts_the_nmos_only_while_it_runs_from_z_to_vss():
    edge = shoot.edge_charge(drawn_wave(), DEVICES, "rise", True, 0.0, 20e-9)
    print(edge)
    assert list(edge.charges_fc) == ["xn"]
    assert edge.total_fc == pytest.approx(100.0, rel=0.01)
    assert edge.start == pytest.approx(1.05e-9, abs=2e-12)


def test_the_pmos_counts_only_on_a_falling_edge():
    wave = drawn_wave()
    wave["v(a)"] = 3.3 - wave["v(a)"]
    wave["v(z)"] = 3.3 - wave["v(z)"]
    wave["ids_x1_xp"], wave["ids_x1_xn"] = wave["ids_x1_xn"], wave["ids_x1_xp"]
    edge = shoot.edge_charge(wave, DEVICES, "fall", False, 0.0, 20e-9)
    assert list(edge.charges_fc) == ["xp"]
    assert edge.total_fc == pytest.approx(100.0, rel=0.01)


def test_a_missing_input_crossing_fails():
    wave = drawn_wave()
    wave["v(a)"] = np.zeros_like(wave["time"])
    with pytest.raises(shoot.ShootError, match="input edge"):
        shoot.edge_charge(wave, DEVICES, "rise", True, 0.0, 20e-9)


def test_z_just_away_from_its_rail_at_the_input_edge_fails():
    band = shoot.SETTLE_FRACTION * 3.3
    wave = drawn_wave()
    wave["v(z)"] = drawn_wave()["v(z)"] + 0.99 * band
    shoot.edge_charge(wave, DEVICES, "rise", True, 0.0, 20e-9)
    wave["v(z)"] = drawn_wave()["v(z)"] + 1.01 * band
    with pytest.raises(shoot.ShootError, match="previous edge had not settled"):
        shoot.edge_charge(wave, DEVICES, "rise", True, 0.0, 20e-9)


def test_ids_just_under_the_negative_limit_fails():
    wave = drawn_wave()
    wave["ids_x1_xn"] = wave["ids_x1_xn"].copy()
    wave["ids_x1_xn"][5] = -0.9 * shoot.NEGATIVE_LIMIT_A
    shoot.edge_charge(wave, DEVICES, "rise", True, 0.0, 20e-9)
    wave["ids_x1_xn"][5] = -1.1 * shoot.NEGATIVE_LIMIT_A
    with pytest.raises(shoot.ShootError, match="no longer gives"):
        shoot.edge_charge(wave, DEVICES, "rise", True, 0.0, 20e-9)


def test_an_edge_with_no_device_of_its_side_fails():
    with pytest.raises(shoot.ShootError, match="no NMOS output device"):
        shoot.edge_charge(drawn_wave(), DEVICES[1:], "rise", True, 0.0, 20e-9)


def test_charges_add_up_by_gate():
    edge = shoot.Edge("rise", True, 0.0, 1.0, {"x0": 1.0, "x1": 2.0, "x2": 4.0})
    devices = [shoot.OutputDevice("x0", "sg13_hv_nmos", "gn1"), shoot.OutputDevice("x1", "sg13_hv_nmos", "gn2"),
               shoot.OutputDevice("x2", "sg13_hv_nmos", "gn1")]
    assert shoot.by_gate(edge, devices) == {"gn1": 5.0, "gn2": 2.0}
    assert edge.total_fc == 7.0


# Reading a run

def write_wave(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")


@pytest.mark.parametrize("header, rows, message", [
    (["time", "v(a)"], [["0", "0"], ["1e-9", "0"], ["2e-9", "0"]], "header"),
    (["time", "v(a)", "v(z)"], [["0", "0", "0"], ["1e-9", "x", "0"], ["2e-9", "0", "0"]], "unreadable"),
    (["time", "v(a)", "v(z)"], [["0", "0", "0"], ["2e-9", "0", "0"], ["1e-9", "0", "0"]], "backwards"),
    (["time", "v(a)", "v(z)"], [["0", "0", "0"], ["1e-9", "0", "0"], ["1.5e-9", "0", "0"]], "before"),
    (["time", "v(a)", "v(z)"], [["0", "0", "0"], ["1e-9", "nan", "0"], ["2e-9", "0", "0"]], "not finite"),
])
def test_a_garbled_wave_file_fails(tmp_path, header, rows, message):
    path = tmp_path / shoot.WAVE_FILE
    write_wave(path, header, rows)
    with pytest.raises(shoot.ShootError, match=message):
        shoot.read_waves(path, ["v(a)", "v(z)"], 2e-9)


def test_a_missing_wave_file_fails(tmp_path):
    with pytest.raises(shoot.ShootError, match="no waveform file"):
        shoot.read_waves(tmp_path / shoot.WAVE_FILE, ["v(a)"], 2e-9)


def test_an_unknown_corner_fails(tmp_path):
    with pytest.raises(shoot.ShootError, match="no corner 'nokit'"):
        shoot.corner_header("nokit", tmp_path)


BOUND_FC = shoot.shoot_max_fc(2e-12)


def test_the_bound_is_a_hundredth_of_the_load_charge_at_ss():
    assert shoot.shoot_max_fc(shoot.rated_load("HVCOLDRV_X4")) == BOUND_FC == pytest.approx(60.0)
    assert shoot.shoot_max_fc(shoot.rated_load("HVCOLDRV_X8")) == pytest.approx(150.0)
    assert shoot.CORNERS["ss"]["vdd"] == shoot.LOWEST_VDD == min(c["vdd"] for c in shoot.CORNERS.values())


@pytest.mark.parametrize("cell, load", [
    ("HVCOLDRV_X4", 2e-12), ("HVTBUF_X4", 2e-12), ("HVCOLDRV_X8", 5e-12), ("HVTBUF_X8", 5e-12)])
def test_each_cell_runs_on_its_rated_load(cell, load):
    assert shoot.rated_load(cell) == pytest.approx(load)

    # the rated load closes the cell's Liberty grid
    assert shoot.GRIDS[cell].loads_pf[-1] * 1e-12 == pytest.approx(load)


def test_a_cell_without_a_rated_load_fails():
    with pytest.raises(shoot.ShootError, match="HVINV_X1 has no rated load"):
        shoot.rated_load("HVINV_X1")


def test_each_driver_has_the_plain_stage_of_its_width_for_reference():
    assert shoot.reference_of("HVCOLDRV_X4") == "HVTBUF_X4"
    assert shoot.reference_of("HVCOLDRV_X8") == "HVTBUF_X8"
    with pytest.raises(shoot.ShootError, match="HVTBUF_X8 has no reference stage"):
        shoot.reference_of("HVTBUF_X8")


def test_the_deck_puts_the_given_load_on_z(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    devices = shoot.output_devices(NETLIST, "CELL")
    text, _ = shoot.deck("Title", tmp_path / "h.spice", netlist, "CELL", devices, shoot.Timing(), 5e-12)
    assert "cl z 0 5e-12" in text.splitlines()


def test_each_edge_settles_in_its_own_window():
    tm = shoot.Timing()
    assert tm.fall_at == pytest.approx(tm.rise_at + tm.rise_edge + tm.settle)
    assert tm.stop == pytest.approx(tm.fall_at + tm.fall_edge + tm.settle)
    assert "pwl(0 0 1.000000e-09 0 1.100000e-09 {vdd} 2.610000e-08 {vdd} 2.620000e-08 0)" in shoot.stimulus(tm)


def test_the_bench_needs_signoff_or_a_corner(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    assert shoot.main(["--cell", "HVTBUF_X4"]) == 1
    assert "not set" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        shoot.main([])


# Runs through ngspice

def case_run(tmp_path, cell, netlist=STAGES, tm=shoot.Timing()):
    folder = spice.prepare(tmp_path / cell)
    header = shoot.corner_header("tt", folder)
    print(f"running {cell} from {netlist.name} in {folder}", flush=True)
    devices, edges, seconds = shoot.simulate(header, netlist, cell, folder, f"Shoot-through of {cell}", tm, load=2e-12)
    shoot.report(cell, devices, edges, seconds)
    wave = shoot.read_waves(folder / shoot.WAVE_FILE,
                            ["v(a)", "v(z)", "v(vdd)", "v(vss)"] + [d.column for d in devices], tm.stop)
    both = np.minimum(*(sum(wave[d.column] for d in devices if d.kind == kind) for kind in ("nmos", "pmos")))
    return {edge.name: edge.total_fc for edge in edges}, float(np.max(both))


def test_gates_that_never_conduct_together_read_near_zero(tmp_path):
    charges, both = case_run(tmp_path, "STAGE_APART")

    # the stimulus: one device is off at every instant
    assert both < 1e-9

    # the figure: under a thousandth of the bound on both edges
    assert 0 <= charges["rise"] < 1e-3 * BOUND_FC
    assert 0 <= charges["fall"] < 1e-3 * BOUND_FC


def test_gates_that_overlap_read_above_the_bound(tmp_path):
    charges, both = case_run(tmp_path, "STAGE_OVERLAP")

    # the stimulus: both devices carry a milliampere at once
    assert both > 1e-3

    # the figure
    assert charges["rise"] > BOUND_FC
    assert charges["fall"] > BOUND_FC


def test_ngspice_failing_fails_the_run(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(STAGES.read_text().replace("c_a a_slow VSS 100f", "c_a a_slow VSS 100f\nxbad a_slow VSS nosuchcell", 1))
    with pytest.raises(shoot.ShootError, match="ngspice"):
        case_run(tmp_path, "STAGE_APART", broken)


def test_the_signoff_command_prints_both_figures(tmp_path, monkeypatch, capsys):
    folder = spice.prepare(tmp_path / "run")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(STAGES))
    monkeypatch.setenv("SIGNOFF_HEADER", str(shoot.corner_header("tt", folder)))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    for cell in ("STAGE_OVERLAP", "STAGE_APART", "STAGE_NONE"):
        monkeypatch.setitem(shoot.RATED_LOAD_F, cell, 2e-12)
    assert shoot.main(["--cell", "STAGE_OVERLAP"]) == 0
    out = capsys.readouterr().out
    print(out)
    figures = spice.figures(out, ["shoot_rise_fC", "shoot_fall_fC"])
    assert figures["shoot_rise_fC"] > BOUND_FC

    # a cell that the netlist lacks fails the command
    assert shoot.main(["--cell", "STAGE_NONE"]) == 1
    assert "no .subckt" in capsys.readouterr().err

    # so does ngspice failing
    broken = tmp_path / "broken.spice"
    broken.write_text(STAGES.read_text().replace("c_a a_slow VSS 100f", "c_a a_slow VSS 100f\nxbad a_slow VSS nosuchcell", 1))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(broken))
    assert shoot.main(["--cell", "STAGE_APART"]) == 1
    assert "ngspice" in capsys.readouterr().err


# Second check

def test_the_second_check_passes_on_equal_figures_and_just_inside_its_band():
    figures = {"rise": 9.0, "fall": 30.0}
    assert shoot.second_misses(figures, figures) == []
    tolerance = shoot.SECOND_TOLERANCE
    inside = {"rise": 9.0 * tolerance * 0.999, "fall": 30.0 / tolerance * 1.001}
    assert shoot.second_misses(inside, figures) == []


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("factor", [1.001, 1 / 1.001])
def test_the_second_check_misses_just_past_its_band_on_either_side(edge, factor):
    extracted = {"rise": 9.0, "fall": 30.0}
    schematic = dict(extracted)
    extracted[edge] *= shoot.SECOND_TOLERANCE * factor if factor > 1 else factor / shoot.SECOND_TOLERANCE
    misses = shoot.second_misses(extracted, schematic)
    assert len(misses) == 1 and misses[0].startswith(edge)


def test_the_second_check_catches_a_doubled_halved_or_exchanged_figure():
    # the figures of `python -m hvcol.benches.shoot --second-check` on this library's layout
    extracted, schematic = {"rise": 9.4327, "fall": 27.6916}, {"rise": 8.4674, "fall": 35.1742}
    assert shoot.second_misses(extracted, schematic) == []
    for factor in (2.0, 0.5):
        for edge in ("rise", "fall"):
            assert shoot.second_misses({**extracted, edge: extracted[edge] * factor}, schematic)
    assert shoot.second_misses({"rise": extracted["fall"], "fall": extracted["rise"]}, schematic)


@pytest.mark.parametrize("extracted", [
    {"rise": 0.0, "fall": 30.0}, {"rise": -9.0, "fall": 30.0}, {"rise": math.nan, "fall": 30.0}, {"fall": 30.0}])
def test_the_second_check_misses_a_zero_negative_or_missing_figure(extracted):
    assert shoot.second_misses(extracted, {"rise": 9.0, "fall": 30.0})


def test_the_second_check_ramps_differ_by_edge():
    assert shoot.SECOND_TIMING.rise_edge != shoot.SECOND_TIMING.fall_edge


def test_the_second_deck_reads_as_the_bench_does(tmp_path):
    tm = shoot.SECOND_TIMING
    bench, _ = case_run(tmp_path, "STAGE_OVERLAP", tm=tm)
    folder = spice.prepare(tmp_path / "second")
    header = shoot.corner_header("tt", folder)
    own = shoot.second_figures(shoot.second_deck(header.resolve(), STAGES, tm, "STAGE_OVERLAP"), folder)
    print(f"bench {bench}, second deck {own}")
    for edge in ("rise", "fall"):
        assert own[edge] == pytest.approx(bench[edge], rel=0.01)


def test_a_second_deck_that_prints_nothing_fails(tmp_path):
    folder = spice.prepare(tmp_path / "second")
    header = shoot.corner_header("tt", folder)
    text = shoot.second_deck(header.resolve(), STAGES, shoot.SECOND_TIMING, "STAGE_OVERLAP")
    with pytest.raises(shoot.ShootError, match="second_rise_fc printed 0 times"):
        shoot.second_figures(text.replace("print second_rise_fc second_fall_fc", "print second_fall_fc"), folder)


def second_check_with(tmp_path, monkeypatch, schematic):
    """The second check's verdict on fixed figures, without simulating."""
    (tmp_path / "cdl").mkdir()
    (tmp_path / "cdl" / "HVTBUF_X4.cdl").write_text((ROOT / "cdl" / "HVTBUF_X4.cdl").read_text())
    edges = [shoot.Edge("rise", True, 0.0, 1.0, {"x6": 9.4327}), shoot.Edge("fall", False, 0.0, 1.0, {"x1": 27.6916})]
    monkeypatch.setattr(shoot, "ROOT", tmp_path)
    monkeypatch.setattr(shoot, "simulate", lambda *args: ([], edges, 0.0))
    monkeypatch.setattr(shoot, "second_figures", lambda text, folder: schematic)
    return shoot.second_check(tmp_path / "second")


def test_the_second_check_exits_by_its_verdict(tmp_path, monkeypatch, capsys):
    assert second_check_with(tmp_path, monkeypatch, {"rise": 8.4674, "fall": 35.1742}) == 0
    assert "second check PASS" in capsys.readouterr().out


def test_a_second_check_miss_exits_non_zero(tmp_path, monkeypatch, capsys):
    assert second_check_with(tmp_path, monkeypatch, {"rise": 8.4674, "fall": 2 * 35.1742}) == 1
    assert "fall: extracted 27.6916 fC is 0.394 times" in capsys.readouterr().err


def test_a_second_check_without_the_extracted_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(shoot, "ROOT", tmp_path)
    assert shoot.second_check(tmp_path / "second") == 1
    assert "no netlist" in capsys.readouterr().err


def test_the_second_check_runs_at_the_rated_and_the_least_load():
    assert shoot.second_loads() == (pytest.approx(2e-12), pytest.approx(10e-15))


def test_a_second_check_miss_at_the_least_load_alone_fails_naming_it(tmp_path, monkeypatch, capsys):
    good = {"rise": 8.4674, "fall": 35.1742}
    (tmp_path / "cdl").mkdir()
    (tmp_path / "cdl" / "HVTBUF_X4.cdl").write_text((ROOT / "cdl" / "HVTBUF_X4.cdl").read_text())
    edges = [shoot.Edge("rise", True, 0.0, 1.0, {"x6": 9.4327}), shoot.Edge("fall", False, 0.0, 1.0, {"x1": 27.6916})]
    monkeypatch.setattr(shoot, "ROOT", tmp_path)
    monkeypatch.setattr(shoot, "simulate", lambda *args: ([], edges, 0.0))
    monkeypatch.setattr(shoot, "second_figures",
                        lambda text, folder: {**good, "rise": 3 * good["rise"]} if "10fF" in str(folder) else good)
    assert shoot.second_check(tmp_path / "second") == 1
    err = capsys.readouterr().err
    assert "10 fF: rise" in err and "2000 fF" not in err


# Least load

def test_the_least_load_is_the_grids_first_and_equal_for_driver_and_reference():
    for driver, reference in shoot.REFERENCES.items():
        assert shoot.least_load(driver) == pytest.approx(10e-15)
        assert shoot.least_load(reference) == shoot.least_load(driver)
    with pytest.raises(shoot.ShootError, match="no characterisation grid"):
        shoot.least_load("NOKIT_CELL")


def test_shares_in_both_orders():
    assert shoot.shares({"rise": 0.5, "fall": 2.0}, {"rise": 10.0, "fall": 4.0}) == \
        {"rise": pytest.approx(0.05), "fall": pytest.approx(0.5)}
    assert shoot.shares({"rise": 10.0, "fall": 4.0}, {"rise": 5.0, "fall": 8.0}) == \
        {"rise": pytest.approx(2.0), "fall": pytest.approx(0.5)}


def test_a_tenth_of_the_reference_is_the_bound_basis():
    assert shoot.LEAST_SHARE == 0.1
    inside = shoot.shares({"rise": 0.0999, "fall": 0.0999}, {"rise": 1.0, "fall": 1.0})
    past = shoot.shares({"rise": 0.1001, "fall": 0.1001}, {"rise": 1.0, "fall": 1.0})
    assert all(value <= shoot.LEAST_SHARE for value in inside.values())
    assert all(value > shoot.LEAST_SHARE for value in past.values())


@pytest.mark.parametrize("driver, reference, message", [
    ({"rise": 0.5, "fall": 0.5}, {"rise": 0.999 * shoot.REFERENCE_FLOOR_FC, "fall": 10.0}, "rise: the reference's"),
    ({"rise": 0.5, "fall": 0.5}, {"rise": 10.0, "fall": math.nan}, "fall: the reference's"),
    ({"rise": -0.1, "fall": 0.5}, {"rise": 10.0, "fall": 10.0}, "rise: the driver's"),
    ({"rise": 0.5}, {"rise": 10.0, "fall": 10.0}, "fall: no charge"),
])
def test_an_undecided_share_fails(driver, reference, message):
    with pytest.raises(shoot.ShootError, match=message):
        shoot.shares(driver, reference)


def test_a_reference_at_the_floor_gives_a_share():
    assert shoot.shares({"rise": 0.0, "fall": 0.0}, {"rise": shoot.REFERENCE_FLOOR_FC, "fall": 2.0})["rise"] == 0.0


def least_run(tmp_path, monkeypatch, capsys, driver, reference):
    folder = spice.prepare(tmp_path / "run")
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    (extracted / f"{reference}.spice").write_text(STAGES.read_text())
    monkeypatch.setattr(shoot, "EXTRACTED", extracted)
    monkeypatch.setattr(shoot, "least_load", lambda cell: 10e-15)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(STAGES))
    monkeypatch.setenv("SIGNOFF_HEADER", str(shoot.corner_header("tt", folder)))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    code = shoot.bench_least(driver, reference)
    return code, capsys.readouterr()


def test_the_least_load_bench_tells_apart_from_overlapping_stages(tmp_path, monkeypatch, capsys):
    code, out = least_run(tmp_path, monkeypatch, capsys, "STAGE_APART", "STAGE_OVERLAP")
    assert code == 0
    figures = spice.figures(out.out, ["rise_share", "fall_share", "reference_rise_fC", "shoot_rise_fC"])
    assert figures["reference_rise_fC"] > 10 * shoot.REFERENCE_FLOOR_FC
    assert figures["rise_share"] < 0.01 * shoot.LEAST_SHARE
    assert figures["fall_share"] < 0.01 * shoot.LEAST_SHARE

    code, out = least_run(tmp_path / "again", monkeypatch, capsys, "STAGE_OVERLAP", "STAGE_OVERLAP")
    assert code == 0
    figures = spice.figures(out.out, ["rise_share", "fall_share"])
    assert figures["rise_share"] == pytest.approx(1.0) and figures["fall_share"] == pytest.approx(1.0)


def test_the_least_load_bench_fails_without_its_reference(tmp_path, monkeypatch, capsys):
    code, out = least_run(tmp_path, monkeypatch, capsys, "STAGE_APART", "STAGE_OVERLAP")
    (tmp_path / "extracted" / "STAGE_OVERLAP.spice").unlink()
    assert shoot.bench_least("STAGE_APART", "STAGE_OVERLAP") == 1
    assert "no netlist" in capsys.readouterr().err


# Each driver on its own load and beside its own reference

def recorded_runs(monkeypatch, tmp_path):
    """Calls of simulate under a signoff run, each answered with a fixed pair of edges."""
    calls = []

    def simulate(header, netlist, cell, folder, title, tm=shoot.Timing(), load=None):
        calls.append((cell, Path(netlist).name, load))
        charge = 0.05 if cell.startswith("HVCOLDRV") else 5.0
        devices = [shoot.OutputDevice("x0", "sg13_hv_nmos", "gn"), shoot.OutputDevice("x1", "sg13_hv_pmos", "gp")]
        return devices, [shoot.Edge("rise", True, 0.0, 1.0, {"x0": charge}),
                         shoot.Edge("fall", False, 0.0, 1.0, {"x1": 2 * charge})], 0.0
    monkeypatch.setattr(shoot, "simulate", simulate)
    monkeypatch.setattr(shoot, "EXTRACTED", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    return calls


@pytest.mark.parametrize("cell, load", [("HVCOLDRV_X4", 2e-12), ("HVTBUF_X8", 5e-12), ("HVCOLDRV_X8", 5e-12)])
def test_the_bench_runs_each_cell_on_its_rated_load(tmp_path, monkeypatch, capsys, cell, load):
    calls = recorded_runs(monkeypatch, tmp_path)
    assert shoot.main(["--cell", cell]) == 0
    assert calls == [(cell, "cells.spice", pytest.approx(load))]
    assert f"{load * 1e12:g} pF" in capsys.readouterr().out


def test_the_bench_fails_a_cell_without_a_rated_load(tmp_path, monkeypatch, capsys):
    calls = recorded_runs(monkeypatch, tmp_path)
    assert shoot.main(["--cell", "HVINV_X1"]) == 1
    assert calls == [] and "no rated load" in capsys.readouterr().err


@pytest.mark.parametrize("driver, reference", [("HVCOLDRV_X4", "HVTBUF_X4"), ("HVCOLDRV_X8", "HVTBUF_X8")])
def test_the_least_load_bench_takes_each_drivers_own_reference(tmp_path, monkeypatch, capsys, driver, reference):
    calls = recorded_runs(monkeypatch, tmp_path)
    assert shoot.main(["--cell", driver, "--least-load"]) == 0
    assert calls == [(driver, "cells.spice", pytest.approx(10e-15)),
                     (reference, f"{reference}.spice", pytest.approx(10e-15))]
    figures = spice.figures(capsys.readouterr().out, ["rise_share", "fall_share", "reference_rise_fC"])
    assert figures == {"rise_share": pytest.approx(0.01), "fall_share": pytest.approx(0.01),
                       "reference_rise_fC": pytest.approx(5.0)}


def test_the_least_load_bench_fails_a_cell_without_a_reference(tmp_path, monkeypatch, capsys):
    calls = recorded_runs(monkeypatch, tmp_path)
    assert shoot.main(["--cell", "HVTBUF_X8", "--least-load"]) == 1
    assert calls == [] and "HVTBUF_X8 has no reference stage" in capsys.readouterr().err
