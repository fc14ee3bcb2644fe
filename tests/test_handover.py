"""Bus hand-over measurement."""
import numpy as np
import pytest

from hvcol.benches import handover, shoot
from hvcol.characterise import spice
from tests.conftest import ROOT

DRIVERS = ROOT / "tests" / "cases" / "handover" / "drivers.spice"
VDD = 3.3
VTN, VTP = 0.6, 0.7


# Picking the last, first, worst and least

def test_last_off_and_first_on_in_both_orders():
    assert handover.last_off({"g1": 1.0, "g2": 3.0, "g3": 2.0}) == 3.0
    assert handover.last_off({"g1": 3.0, "g2": 1.0, "g3": 2.0}) == 3.0
    assert handover.first_on({"g1": 1.0, "g2": 3.0, "g3": 2.0}) == 1.0
    assert handover.first_on({"g1": 3.0, "g2": 2.0, "g3": 1.0}) == 1.0
    with pytest.raises(shoot.ShootError, match="no turn-off"):
        handover.last_off({})
    with pytest.raises(shoot.ShootError, match="no turn-on"):
        handover.first_on({})


def test_worst_charge_and_least_gap_in_both_orders():
    assert handover.worst_charge({"from1": 0.2, "from0": 0.1}) == ("from1", 0.2)
    assert handover.worst_charge({"from1": 0.1, "from0": 0.2}) == ("from0", 0.2)
    assert handover.least_gap({"from1": 200.0, "from0": -5.0}) == ("from0", -5.0)
    assert handover.least_gap({"from1": -5.0, "from0": 200.0}) == ("from1", -5.0)
    with pytest.raises(shoot.ShootError):
        handover.worst_charge({})
    with pytest.raises(shoot.ShootError):
        handover.least_gap({})


def test_both_conduct_counts_the_smaller_current_at_each_instant():
    t = np.linspace(0, 4e-9, 4001)
    pull_up = np.where(t < 2e-9, 1e-3, 0.0)
    pull_down = np.where(t >= 1e-9, 2e-3, 0.0)
    assert handover.both_conduct(t, pull_up, pull_down, 0.0, 4e-9) == pytest.approx(1000.0, rel=0.002)
    assert handover.both_conduct(t, pull_down, pull_up, 0.0, 4e-9) == pytest.approx(1000.0, rel=0.002)
    with pytest.raises(shoot.ShootError, match="not sampled alike"):
        handover.both_conduct(t, pull_up[:-1], pull_down, 0.0, 4e-9)


# One hand-over on drawn waveforms

def drawn_wave(releaser_off=1.3e-9, taker_on=1.5e-9, taker_spread=(0.0, 0.2e-9, 0.4e-9)):
    """x1 holds the bus at 1 and lets go at 1 ns; x2 pulls it to 0 from 1.6 ns.

    Gates move as steps 10 ps long at the given times; segment 2 of x1 is the last off.
    """
    t = np.linspace(0, 20e-9, 20001)
    wave = {"time": t, "v(vdd)": np.full_like(t, VDD), "v(vss)": np.zeros_like(t)}
    wave["v(en1)"] = np.interp(t, [0, 1e-9, 1.1e-9, 20e-9], [VDD, VDD, 0, 0])
    wave["v(en2)"] = VDD - wave["v(en1)"]
    wave["v(z)"] = np.where(t < 1.6e-9, VDD, VDD * np.exp(-(t - 1.6e-9) / 1e-9))

    def step(at, low, high):
        return np.interp(t, [0, at, at + RAMP, 20e-9], [low, low, high, high])

    for segment, late in zip("123", (0.0, 0.1e-9, 0.05e-9)):
        wave[f"v(x1.gp{segment})"] = step(releaser_off - 0.1e-9 + late, 0.0, VDD)
        wave[f"v(x1.gn{segment})"] = np.zeros_like(t)
        wave[f"v(x2.gp{segment})"] = np.full_like(t, VDD)
    for segment, later in zip("123", taker_spread):
        wave[f"v(x2.gn{segment})"] = step(taker_on + later, 0.0, VDD)
    wave["ids_x1_xp"] = np.where(t < releaser_off, 1e-3, 0.0)
    wave["ids_x2_xn"] = np.where(t > taker_on, 2e-3, 0.0)
    return wave


RAMP = 10e-12
OFF_SHARE = (VDD - VTP) / VDD
ON_SHARE = VTN / VDD
DEVICES = [shoot.OutputDevice("xp", "sg13_hv_pmos", "gp1", "x1"), shoot.OutputDevice("xn", "sg13_hv_nmos", "gn1", "x2")]
FROM1 = handover.PHASES[0]


def test_a_hand_over_gives_its_signed_gap_and_both_stage_charge():
    result = handover.handover(drawn_wave(), DEVICES, FROM1, VTN, VTP, 0.0, 20e-9)
    print(result)
    assert result.last_off == pytest.approx(1.3e-9 + OFF_SHARE * RAMP, abs=1e-14)
    assert result.first_on == pytest.approx(1.5e-9 + ON_SHARE * RAMP, abs=1e-14)
    assert result.gap_ps == pytest.approx(200.0 + (ON_SHARE - OFF_SHARE) * RAMP * 1e12, abs=0.01)
    assert result.charge_fc == pytest.approx(0.0, abs=1e-9)


def test_an_early_taker_gives_a_negative_gap_and_the_overlap_charge():
    result = handover.handover(drawn_wave(releaser_off=1.7e-9, taker_on=1.5e-9), DEVICES, FROM1, VTN, VTP,
                               0.0, 20e-9)
    assert result.gap_ps == pytest.approx(-200.0 + (ON_SHARE - OFF_SHARE) * RAMP * 1e12, abs=0.01)

    # the PMOS carries charge from VDD only once Z has left VDD, at 1.6 ns
    assert result.charge_fc == pytest.approx(1e-3 * 0.1e-9 * 1e15, rel=0.02)


def test_the_first_taking_segment_counts_whichever_it_is():
    late_first = handover.handover(drawn_wave(taker_spread=(0.4e-9, 0.2e-9, 0.0)), DEVICES, FROM1, VTN, VTP,
                                   0.0, 20e-9)
    assert late_first.gap_ps == pytest.approx(200.0 + (ON_SHARE - OFF_SHARE) * RAMP * 1e12, abs=0.01)


def test_a_missing_gate_crossing_fails():
    wave = drawn_wave()
    wave["v(x2.gn3)"] = np.zeros_like(wave["time"])
    with pytest.raises(shoot.ShootError, match=r"v\(x2.gn3\): no rise crossing"):
        handover.handover(wave, DEVICES, FROM1, VTN, VTP, 0.0, 20e-9)


def test_a_gate_crossing_after_the_window_fails():
    with pytest.raises(shoot.ShootError, match="before"):
        handover.handover(drawn_wave(), DEVICES, FROM1, VTN, VTP, 0.0, 1.55e-9)


def test_a_bus_just_off_its_rail_before_the_hand_over_fails():
    band = shoot.SETTLE_FRACTION * VDD
    wave = drawn_wave()
    wave["v(z)"] = drawn_wave()["v(z)"] - 0.99 * band
    handover.handover(wave, DEVICES, FROM1, VTN, VTP, 0.0, 20e-9)
    wave["v(z)"] = drawn_wave()["v(z)"] - 1.01 * band
    with pytest.raises(shoot.ShootError, match="did not hold the bus"):
        handover.handover(wave, DEVICES, FROM1, VTN, VTP, 0.0, 20e-9)


def test_a_missing_enable_edge_fails():
    wave = drawn_wave()
    wave["v(en1)"] = np.full_like(wave["time"], VDD)
    with pytest.raises(shoot.ShootError, match="from1: v\\(en1\\)"):
        handover.handover(wave, DEVICES, FROM1, VTN, VTP, 0.0, 20e-9)


@pytest.mark.parametrize("vtn, vtp", [(0.0, 0.7), (0.6, VDD), (float("nan"), 0.7)])
def test_thresholds_outside_the_supply_fail(vtn, vtp):
    with pytest.raises(shoot.ShootError, match="thresholds"):
        handover.handover(drawn_wave(), DEVICES, FROM1, vtn, vtp, 0.0, 20e-9)


BOUND_FC = handover.handover_max_fc("HVCOLDRV_X4")


def test_the_bound_rests_on_the_shoot_through_ground():
    assert BOUND_FC == shoot.shoot_max_fc(2e-12) == pytest.approx(60.0)
    assert handover.handover_max_fc("HVCOLDRV_X8") == shoot.shoot_max_fc(5e-12) == pytest.approx(150.0)
    with pytest.raises(shoot.ShootError, match="HVCOLDRV_X2 has no rated load"):
        handover.handover_max_fc("HVCOLDRV_X2")


@pytest.mark.parametrize("cell, load", [("HVCOLDRV_X4", "2e-12"), ("HVCOLDRV_X8", "5e-12")])
def test_two_drivers_share_their_rated_load(tmp_path, cell, load):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(shoot.schematic_netlist((ROOT / "cdl" / f"{cell}.cdl").read_text()))
    devices = handover.output_devices(netlist.read_text(), cell)
    text, columns = handover.deck("Title", tmp_path / "header.spice", netlist, devices, cell)
    lines = text.splitlines()
    print("\n".join(line for line in lines if line.startswith(("x1 ", "x2 ", "cl "))))
    assert f"cl z 0 {load}" in lines
    assert f"x1 a1 en1 z vdd vss {cell}" in lines and f"x2 a2 en2 z vdd vss {cell}" in lines

    # the output devices of both instances, three each way in each
    assert sum(1 for device in devices if device.kind == "pmos") == 6
    assert {device.instance for device in devices} == {"x1", "x2"}


def test_a_driver_without_a_rated_load_fails_the_command(tmp_path, monkeypatch, capsys):
    folder = spice.prepare(tmp_path / "run")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(DRIVERS))
    monkeypatch.setenv("SIGNOFF_HEADER", str(shoot.corner_header("tt", folder)))
    assert handover.main(["--cell", "DRIVER_APART"]) == 1
    assert "DRIVER_APART has no rated load" in capsys.readouterr().err


def test_each_hand_over_settles_in_its_own_window():
    assert handover.second_edge_at() == pytest.approx(handover.HANDOVER_AT_S + handover.EDGE_S + handover.SETTLE_S)
    assert handover.stop_at() == pytest.approx(handover.second_edge_at() + handover.EDGE_S + handover.SETTLE_S)


def test_the_bench_needs_signoff_or_a_corner(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    assert handover.main([]) == 1
    assert "not set" in capsys.readouterr().err


# Runs through ngspice

def case_run(tmp_path, cell, netlist=DRIVERS):
    folder = spice.prepare(tmp_path / cell)
    header = shoot.corner_header("tt", folder)
    print(f"running two {cell} from {netlist.name} in {folder}", flush=True)
    results, seconds = handover.simulate(header, netlist, folder, f"Hand-over between two {cell}", cell, 2e-12)
    handover.report(results, seconds)
    devices = handover.output_devices(netlist.read_text(), cell)
    columns = ["v(en1)", "v(en2)", "v(z)", "v(vdd)", "v(vss)"] + handover.gate_vectors() + [d.column for d in devices]
    wave = shoot.read_waves(folder / handover.WAVE_FILE, columns, handover.stop_at())
    both = np.minimum(*(sum(wave[d.column] for d in devices if d.kind == kind) for kind in ("nmos", "pmos")))
    return results, float(np.max(both))


def test_drivers_that_let_go_first_read_near_zero(tmp_path):
    results, both = case_run(tmp_path, "DRIVER_APART")

    # the stimulus: never both sides at once
    assert both < 1e-9
    assert all(result.gap_ps > 0 for result in results)

    # the figure: under a thousandth of the bound in both data cases
    assert [result.phase.name for result in results] == ["from1", "from0"]
    assert all(0 <= result.charge_fc < 1e-3 * BOUND_FC for result in results)


def test_drivers_that_overlap_read_above_the_bound(tmp_path):
    results, both = case_run(tmp_path, "DRIVER_OVERLAP")

    # the stimulus: both sides carry a milliampere at once
    assert both > 1e-3
    assert all(result.gap_ps < 0 for result in results)

    # the figure
    assert all(result.charge_fc > BOUND_FC for result in results)


def test_ngspice_failing_fails_the_run(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(DRIVERS.read_text().replace("c_en en_slow VSS 100f", "c_en en_slow VSS 100f\nxbad en_slow VSS nosuchcell", 1))
    with pytest.raises(shoot.ShootError, match="ngspice"):
        case_run(tmp_path, "DRIVER_APART", broken)


def test_a_driver_without_its_segment_gates_fails(tmp_path):
    renamed = tmp_path / "renamed.spice"
    renamed.write_text(DRIVERS.read_text().replace("gn3", "gn9"))
    with pytest.raises(shoot.ShootError, match="ngspice|gn3"):
        case_run(tmp_path, "DRIVER_APART", renamed)


def test_the_signoff_command_prints_its_figures(tmp_path, monkeypatch, capsys):
    folder = spice.prepare(tmp_path / "run")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(DRIVERS))
    monkeypatch.setenv("SIGNOFF_HEADER", str(shoot.corner_header("tt", folder)))
    monkeypatch.setitem(shoot.RATED_LOAD_F, "DRIVER_OVERLAP", 2e-12)
    assert handover.main(["--cell", "DRIVER_OVERLAP"]) == 0
    out = capsys.readouterr().out
    print(out)
    figures = spice.figures(out, ["handover_fC", "handover_gap_ps", "handover_from1_fC", "handover_from0_fC"])
    assert figures["handover_fC"] == max(figures["handover_from1_fC"], figures["handover_from0_fC"])
    assert figures["handover_gap_ps"] < 0


def test_thresholds_not_printed_fail_the_run(tmp_path, monkeypatch):
    original = handover.threshold_deck
    monkeypatch.setattr(handover, "threshold_deck", lambda header: original(header).replace("print vtn_v vtp_v", "print vtp_v"))
    with pytest.raises(shoot.ShootError, match="vtn_v printed 0 times"):
        case_run(tmp_path, "DRIVER_APART")
