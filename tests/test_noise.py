"""Driver supply noise figures, ratios, second checks and the bypassed reference."""
import io
import math
import re
from pathlib import Path

import numpy as np
import pytest

from hvcol.benches import noise, noise_bypass
from hvcol.benches.shoot import schematic_netlist, subcircuit
from hvcol.characterise import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "noise"
DECKS = [ROOT / "benches" / name for name in ("noise_bus.sp", "noise_pad.sp", "noise_logic.sp", "noise_bus_x8.sp",
                                             "noise_pad_x8.sp", "noise_logic_x8.sp")]
EN_DECK = ROOT / "benches" / "noise_en.sp"
EN_DECKS = [EN_DECK, ROOT / "benches" / "noise_en_x8.sp"]
X8_DECKS = {name: name.replace(".sp", "_x8.sp") for name in ("noise_bus.sp", "noise_pad.sp", "noise_en.sp", "noise_logic.sp")}

# A made-up run: each lead carries a current bump that rises on a raised cosine and falls on
# a slower one, Z is that current's charge on the load, and the rail figures are lbond x
# di/dt worked out by hand from the same shape. The bumps are lopsided, so that a lead read
# in the wrong sense gives another steepest slope.
VDD = 3.3
LBOND = 20e-9
CLOAD = 2e-12
RISE_AT, FALL_AT, STOP, STEP = 5e-9, 35e-9, 65e-9, 10e-12
INPUT_EDGE = 0.1e-9

# The made-up EN run: EN falls at 5 ns, rises at 15 ns onto Z at VSS with A = 1, falls at
# 45 ns and rises at 55 ns onto Z at VDD with A = 0, as in benches/noise_en.sp.
EN_TIMES = {"off_1": 5e-9, "up": 15e-9, "off_2": 45e-9, "down": 55e-9, "stop": 85e-9}
SHAPES = {
    # per edge: delay after A, current rise time, current fall time (s)
    "coldrv": {"rise": (0.5e-9, 1.0e-9, 3.0e-9), "fall": (0.5e-9, 0.8e-9, 2.0e-9)},
    "tbuf": {"rise": (0.2e-9, 0.2e-9, 2.0e-9), "fall": (0.2e-9, 0.15e-9, 1.5e-9)},
}


def raised_cosine(time, start, duration):
    share = np.clip((time - start) / duration, 0.0, 1.0)
    return (1 - np.cos(np.pi * share)) / 2


def peak_current(up, down):
    """Height of a bump that carries C x VDD."""
    return 2 * CLOAD * VDD / (up + down)


def bump(time, start, up, down):
    return peak_current(up, down) * (raised_cosine(time, start, up) - raised_cosine(time, start + up, down))


def charge(time, current):
    return np.concatenate([[0.0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(time))])


def step(time, at):
    return np.clip((time - at) / INPUT_EDGE, 0, 1)


def event_times(driving="v(a)"):
    """Start of the pull-up event, of the pull-down event, and the end of the run."""
    if driving == "v(en)":
        return EN_TIMES["up"], EN_TIMES["down"], EN_TIMES["stop"]
    return RISE_AT, FALL_AT, STOP


def synthetic_wave(driving="v(a)"):
    up, down, stop = event_times(driving)
    time = np.arange(0.0, stop + STEP / 2, STEP)
    if driving == "v(en)":
        t = EN_TIMES
        drive = VDD * (1 - step(time, t["off_1"]) + step(time, t["up"]) - step(time, t["off_2"]) + step(time, t["down"]))
    else:
        drive = VDD * (step(time, up) - step(time, down))
    columns = {"time": time, driving: drive}
    for cell, edges in SHAPES.items():
        into_vdd = bump(time, up + edges["rise"][0], *edges["rise"][1:])
        out_of_vss = bump(time, down + edges["fall"][0], *edges["fall"][1:])
        columns[f"i(lvdd_{cell})"] = into_vdd
        columns[f"i(lvss_{cell})"] = out_of_vss
        columns[f"v(z_{cell})"] = (charge(time, into_vdd) - charge(time, out_of_vss)) / CLOAD
    return columns


def half_time(time, values, after):
    """First time after a moment that values cross VDD/2, interpolated."""
    above = values > VDD / 2
    index = np.flatnonzero((above[1:] != above[:-1]) & (time[:-1] >= after))[0]
    share = (VDD / 2 - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def synthetic_figures(driving="v(a)"):
    """What the deck would print for the made-up run."""
    columns = synthetic_wave(driving)
    time = columns["time"]
    up, down, stop = event_times(driving)
    figures = {"vdd_v": VDD, "lbond_nh": LBOND * 1e9, "cload_pf": CLOAD * 1e12}
    a_rise, a_fall = up + INPUT_EDGE / 2, down + INPUT_EDGE / 2
    high_at = EN_TIMES["off_2"] if driving == "v(en)" else down
    for cell, edges in SHAPES.items():
        (_, rise_up, rise_down), (_, fall_up, fall_down) = edges["rise"], edges["fall"]
        z = columns[f"v(z_{cell})"]
        figures[f"{cell}_ivdd_ma"] = peak_current(rise_up, rise_down) * 1e3
        figures[f"{cell}_ivss_ma"] = peak_current(fall_up, fall_down) * 1e3
        figures[f"{cell}_droop_mv"] = LBOND * peak_current(rise_up, rise_down) * math.pi / (2 * rise_up) * 1e3
        figures[f"{cell}_bounce_mv"] = LBOND * peak_current(fall_up, fall_down) * math.pi / (2 * fall_up) * 1e3
        figures[f"{cell}_overshoot_mv"] = 0.0
        figures[f"{cell}_undershoot_mv"] = 0.0
        figures[f"{cell}_delay_rise_ns"] = (half_time(time, z, a_rise) - a_rise) * 1e9
        figures[f"{cell}_delay_fall_ns"] = (half_time(time, z, a_fall) - a_fall) * 1e9
        figures[f"{cell}_z_high_v"] = float(np.interp(high_at - 0.1e-9, time, z))
        figures[f"{cell}_z_low_v"] = float(np.interp(stop - 0.1e-9, time, z))
        if driving == "v(en)":
            figures[f"{cell}_z_held_low_v"] = float(np.interp(up - 0.1e-9, time, z))
            figures[f"{cell}_z_held_high_v"] = float(np.interp(down - 0.1e-9, time, z))
    if driving == "v(en)":
        figures.update(droop_from_ns=up * 1e9, droop_to_ns=EN_TIMES["off_2"] * 1e9,
                       bounce_from_ns=down * 1e9, bounce_to_ns=stop * 1e9)
    return figures


def log_text(figures, drop=(), lines=()):
    """A log in ngspice's print format, with the chatter a real one has."""
    text = ["", "Note: No compatibility mode selected!", "", "Circuit: Supply noise, a made-up run", ""]
    text += [f"{name} = {value:.10e}" for name, value in figures.items() if name not in drop]
    text += [f"coldrv_ivdd          =  {figures['coldrv_ivdd_ma'] * 1e-3:e} at=  7.0e-09"]
    text += list(lines)
    return "\n".join(text) + "\n"


def wave_text(columns, driving="v(a)"):
    """The columns in wrdata's layout: a header of vector names, then one row a point."""
    names = noise.wave_columns(driving)
    rows = io.StringIO()
    np.savetxt(rows, np.column_stack([columns[name] for name in names]), fmt="% .10e", delimiter="  ")
    return " " + "  ".join(f"{name:<16}" for name in names) + "\n" + rows.getvalue()


def run_folder(tmp_path, figures=None, columns=None, log=None, wave=None, driving="v(a)"):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.log").write_text(log if log is not None else log_text(figures or synthetic_figures(driving)))
    (folder / "noise_wave.txt").write_text(
        wave if wave is not None else wave_text(columns or synthetic_wave(driving), driving))
    return folder


def printed(output):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.splitlines() if " = " in line)}


# A whole run

def test_a_run_gives_its_ratios_and_passes_its_second_checks(tmp_path, capsys):
    assert noise.post(run_folder(tmp_path)) == 0
    figures = printed(capsys.readouterr().out)
    expected = synthetic_figures()
    assert figures["droop_ratio"] == pytest.approx(expected["coldrv_droop_mv"] / expected["tbuf_droop_mv"], abs=1e-4)
    assert figures["bounce_ratio"] == pytest.approx(expected["coldrv_bounce_mv"] / expected["tbuf_bounce_mv"], abs=1e-4)
    assert figures["coldrv_peak_ma"] == pytest.approx(expected["coldrv_ivss_ma"], abs=1e-4)
    assert figures["peak_ratio"] == pytest.approx(expected["coldrv_ivss_ma"] / expected["tbuf_ivss_ma"], abs=1e-4)
    assert figures["delay_rise_ratio"] > 1
    for cell in noise.CELLS:
        for check in ("current_rise", "current_fall", "droop", "bounce"):
            assert figures[f"{cell}_{check}_check"] == pytest.approx(1.0, abs=0.01)


def test_each_delay_ratio_is_the_driver_over_its_reference_on_its_own_edge(tmp_path, capsys):
    expected = synthetic_figures()
    for name, value in (("coldrv_delay_rise_ns", 3.0), ("tbuf_delay_rise_ns", 2.0),
                        ("coldrv_delay_fall_ns", 2.5), ("tbuf_delay_fall_ns", 2.0)):
        expected[name] = value
    assert noise.post(run_folder(tmp_path, figures=expected)) == 0
    output = capsys.readouterr().out
    figures = printed(output)
    assert figures["delay_rise_ratio"] == pytest.approx(1.5, abs=1e-4)
    assert figures["delay_fall_ratio"] == pytest.approx(1.25, abs=1e-4)
    assert "at delay ratios 1.500 (Z rising) and 1.250 (Z falling), delays from A" in output


def test_the_made_up_run_settles_inside_its_windows():
    figures = synthetic_figures()
    for cell in noise.CELLS:
        assert figures[f"{cell}_z_high_v"] == pytest.approx(VDD, abs=1e-3)
        assert figures[f"{cell}_z_low_v"] == pytest.approx(0.0, abs=1e-3)


def test_the_folder_comes_from_signoff(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path)))
    assert noise.main([]) == 0
    assert "droop_ratio = " in capsys.readouterr().out
    monkeypatch.delenv("SIGNOFF_DIR")
    assert noise.main([]) == 1


def test_a_run_of_the_bench_reads_back():
    figures = noise.read_figures((CASES / "bus_tt.txt").read_text())
    noise.check_windows(figures)
    found, notes = noise.ratios(figures)
    assert figures["cload_pf"] == 2.0 and figures["lbond_nh"] == 20.0
    assert found["droop_ratio"] == pytest.approx(144.06 / 632.37, abs=1e-4)
    assert found["peak_ratio"] == pytest.approx(2.0581 / 2.1467, abs=1e-4)
    assert "overshoot_ratio" not in found and len(notes) == 2


# Worst and greatest picks

def test_the_peak_is_the_greater_lead_in_both_orders():
    assert noise.peak_ma({"coldrv_ivdd_ma": 1.7, "coldrv_ivss_ma": 2.1}, "coldrv") == 2.1
    assert noise.peak_ma({"coldrv_ivdd_ma": 2.1, "coldrv_ivss_ma": 1.7}, "coldrv") == 2.1


def test_the_peak_ratio_follows_the_greater_lead_of_each_cell():
    figures = synthetic_figures()
    figures.update(coldrv_ivdd_ma=1.0, coldrv_ivss_ma=1.5, tbuf_ivdd_ma=3.0, tbuf_ivss_ma=2.0)
    assert noise.ratios(figures)[0]["peak_ratio"] == pytest.approx(0.5)
    figures.update(coldrv_ivdd_ma=1.5, coldrv_ivss_ma=1.0, tbuf_ivdd_ma=2.0, tbuf_ivss_ma=3.0)
    assert noise.ratios(figures)[0]["peak_ratio"] == pytest.approx(0.5)


def bumps(first, second):
    """Two raised-cosine bumps of given heights, 1 ns wide, at 10 and 20 ns."""
    time = np.arange(0.0, 30e-9, 5e-12)
    values = (first * np.sin(np.pi * raised_cosine(time, 10e-9, 1e-9))
              + second * np.sin(np.pi * raised_cosine(time, 20e-9, 1e-9)))
    return time, values


def test_the_steepest_rise_is_found_in_both_orders():
    steep = noise.steepest(*bumps(1.0, 2.0))
    assert noise.steepest(*bumps(2.0, 1.0)) == pytest.approx(steep, rel=1e-9)
    assert steep > 1.9 * noise.steepest(*bumps(1.0, 1.0))


def test_the_steepest_rise_keeps_to_its_window():
    time, values = bumps(1.0, 2.0)
    assert noise.steepest(time, values, 0, 15e-9) == pytest.approx(noise.steepest(*bumps(1.0, 0.0)), rel=1e-9)
    assert noise.steepest(time, values, 15e-9) == pytest.approx(noise.steepest(*bumps(0.0, 2.0)), rel=1e-9)
    with pytest.raises(noise.NoiseError, match="no step"):
        noise.steepest(time, values, 10e-9, 10e-9)


# Ratios

@pytest.mark.parametrize("reference", [0.0, -3.0])
def test_a_reference_that_is_not_positive_gives_no_ratio(reference):
    with pytest.raises(noise.NoiseError, match="no ratio"):
        noise.ratio(1.0, reference, "droop_ratio")


def test_a_ratio_of_a_non_number_fails():
    with pytest.raises(noise.NoiseError, match="not a number"):
        noise.ratio(math.nan, 1.0, "droop_ratio")


@pytest.mark.parametrize("figure", ["droop_mv", "bounce_mv", "ivdd_ma", "delay_fall_ns"])
def test_a_zero_reference_figure_fails_the_run(tmp_path, capsys, figure):
    figures = synthetic_figures()
    figures[f"tbuf_{figure}"] = 0.0
    if figure == "ivdd_ma":
        figures["tbuf_ivss_ma"] = 0.0
    assert noise.post(run_folder(tmp_path, figures=figures)) == 1
    assert "no ratio" in capsys.readouterr().err


@pytest.mark.parametrize("figure", ["overshoot_mv", "undershoot_mv"])
def test_an_excursion_ratio_needs_the_reference_over_its_floor(figure):
    floor = noise.EXCURSION_FLOOR_FRACTION * VDD * 1e3
    name = figure.rsplit("_", 1)[0] + "_ratio"
    figures = synthetic_figures()
    figures[f"coldrv_{figure}"] = 10.0
    figures[f"tbuf_{figure}"] = floor - 0.01
    found, notes = noise.ratios(figures)
    assert name not in found and any(note.startswith(f"{name} not formed") for note in notes)
    figures[f"tbuf_{figure}"] = floor + 0.01
    found, notes = noise.ratios(figures)
    assert found[name] == pytest.approx(10.0 / (floor + 0.01))


# Windows

@pytest.mark.parametrize("name, value, passes", [
    ("coldrv_z_high_v", 0.9 * VDD + 0.001, True),
    ("coldrv_z_high_v", 0.9 * VDD - 0.001, False),
    ("tbuf_z_high_v", 1.1 * VDD + 0.001, False),
    ("tbuf_z_low_v", 0.1 * VDD - 0.001, True),
    ("tbuf_z_low_v", 0.1 * VDD + 0.001, False),
    ("coldrv_z_low_v", -0.1 * VDD - 0.001, False),
])
def test_z_must_reach_its_rail_before_the_window_ends(tmp_path, capsys, name, value, passes):
    figures = synthetic_figures()
    figures[name] = value
    assert noise.post(run_folder(tmp_path, figures=figures)) == (0 if passes else 1)
    if not passes:
        assert "did not hold the edge" in capsys.readouterr().err


def deck_times(text):
    """Every time in a deck's stimulus, windows and probes, in ns."""
    pwl = re.search(r"^va a 0 pwl\((.*)\)$", text, re.M)[1].split()
    stop = float(re.search(r"^tran \S+ ([\d.]+)n 0 \d+p$", text, re.M)[1])
    windows = {name: (float(start), float(end)) for name, start, end in
               re.findall(r"meas tran \{\$cell\}_(\w+) \w+ \S+ from=([\d.]+)n? to=([\d.]+)n", text)}
    probes = {name: float(at) for name, at in re.findall(r"meas tran \{\$cell\}_(z_\w+) find \S+ at=([\d.]+)n", text)}
    return float(pwl[2].rstrip("n")), float(pwl[6].rstrip("n")), stop, windows, probes


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: path.stem)
def test_each_window_runs_from_its_a_edge_to_the_next(deck):
    rise, fall, stop, windows, probes = deck_times(deck.read_text())
    print(f"{deck.name}: A rises at {rise} ns, falls at {fall} ns, run ends at {stop} ns")
    assert windows["ivdd"] == (rise, fall)
    assert windows["ivss"] == (fall, stop)
    for name in ("vdd_least", "vss_most", "z_most", "z_least"):
        assert windows[name] == (0.0, stop)
    assert probes == {"z_high": pytest.approx(fall - 0.1), "z_low": pytest.approx(stop - 0.1)}


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: path.stem)
def test_each_deck_prints_what_the_post_script_reads(deck):
    text = deck.read_text()
    printed_lines = " ".join(re.findall(r"^\s*print (.*)$", text, re.M))
    for name in noise.LEVEL_NAMES:
        assert name in printed_lines.split()
    for figure in noise.CELL_FIGURES:
        assert f"{{$cell}}_{figure}" in printed_lines.split()
    assert re.search(r"^wrdata (\S+) (.*)$", text, re.M).groups() == (
        noise.WAVE_FILE, " ".join(noise.WAVE_COLUMNS[1:]))


# The EN-edge deck

def test_an_en_run_gives_its_ratios_and_passes_its_second_checks(tmp_path, capsys):
    assert noise.post(run_folder(tmp_path, driving="v(en)")) == 0
    output = capsys.readouterr().out
    assert "events driven by EN" in output
    figures, expected = printed(output), synthetic_figures("v(en)")
    assert figures["droop_ratio"] == pytest.approx(expected["coldrv_droop_mv"] / expected["tbuf_droop_mv"], abs=1e-4)
    assert figures["bounce_ratio"] == pytest.approx(expected["coldrv_bounce_mv"] / expected["tbuf_bounce_mv"], abs=1e-4)
    for cell in noise.CELLS:
        for check in ("current_rise", "current_fall", "droop", "bounce"):
            assert figures[f"{cell}_{check}_check"] == pytest.approx(1.0, abs=0.01)


def test_the_made_up_en_run_holds_z_at_the_opposite_rail():
    figures = synthetic_figures("v(en)")
    for cell in noise.CELLS:
        assert figures[f"{cell}_z_held_low_v"] == pytest.approx(0.0, abs=1e-3)
        assert figures[f"{cell}_z_held_high_v"] == pytest.approx(VDD, abs=1e-3)


def test_the_events_follow_the_driving_input():
    vdd = VDD
    for driving in ("v(a)", "v(en)"):
        columns = synthetic_wave(driving)
        wave = noise.Wave(columns["time"], columns, driving)
        up, down, _ = event_times(driving)
        edges = noise.input_edges(wave, vdd)
        print(f"{driving}: events at {edges[0] * 1e9:.3f} and {edges[1] * 1e9:.3f} ns")
        assert edges == pytest.approx((up + INPUT_EDGE / 2, down + INPUT_EDGE / 2), abs=1e-12)


@pytest.mark.parametrize("name, value, passes", [
    ("coldrv_z_held_low_v", 0.1 * VDD - 0.001, True),
    ("coldrv_z_held_low_v", 0.1 * VDD + 0.001, False),
    ("tbuf_z_held_low_v", -0.1 * VDD - 0.001, False),
    ("tbuf_z_held_high_v", 0.9 * VDD + 0.001, True),
    ("tbuf_z_held_high_v", 0.9 * VDD - 0.001, False),
    ("coldrv_z_held_high_v", 1.1 * VDD + 0.001, False),
])
def test_z_must_sit_at_the_opposite_rail_before_en_rises(tmp_path, capsys, name, value, passes):
    figures = synthetic_figures("v(en)")
    figures[name] = value
    assert noise.post(run_folder(tmp_path, figures=figures, driving="v(en)")) == (0 if passes else 1)
    if not passes:
        assert "did not leave Z at the opposite rail" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["coldrv_z_held_low_v", "tbuf_z_held_high_v"])
def test_an_en_run_without_its_held_levels_fails(tmp_path, capsys, name):
    log = log_text(synthetic_figures("v(en)"), drop=[name])
    assert noise.post(run_folder(tmp_path, log=log, driving="v(en)")) == 1
    assert f"{name}: not printed" in capsys.readouterr().err


def garbled_events():
    """EN waves that lack an event, and headers that name no driving input."""
    good = wave_text(synthetic_wave("v(en)"), "v(en)")
    no_second = synthetic_wave("v(en)")
    no_second["v(en)"] = np.where(no_second["time"] > EN_TIMES["off_2"] + INPUT_EDGE, 0.0, no_second["v(en)"])
    never_falls = synthetic_wave("v(en)")
    never_falls["v(en)"] = np.where(never_falls["time"] > EN_TIMES["up"] + INPUT_EDGE, VDD, never_falls["v(en)"])
    stays_low = synthetic_wave("v(en)")
    stays_low["v(en)"] = np.where(stays_low["time"] > EN_TIMES["off_1"] + INPUT_EDGE, 0.0, stays_low["v(en)"])
    return {
        "no second EN rise": (wave_text(no_second, "v(en)"), "EN never rises through VDD/2 again"),
        "EN never falls": (wave_text(never_falls, "v(en)"), "EN never falls"),
        "EN never rises": (wave_text(stays_low, "v(en)"), "EN never rises"),
        "another input": (good.replace("v(en)", "v(b)", 1), "names no driving input"),
        "no input": (good.replace("v(en)", "", 1), "names no driving input"),
    }


@pytest.mark.parametrize("case", list(garbled_events()))
def test_a_missing_or_garbled_event_fails_the_run(tmp_path, capsys, case):
    wave, message = garbled_events()[case]
    log = log_text(synthetic_figures("v(en)"))
    assert noise.post(run_folder(tmp_path, log=log, wave=wave)) == 1
    assert message in capsys.readouterr().err


# The EN deck's event windows

# A steeper current bump than either EN event, as A switches while EN = 0 (10 and 50 ns)
A_EDGES_EN_LOW = (10e-9, 50e-9)
STRAY = (0.1e-9, 0.3e-9)


def en_wave_with_strays():
    """The made-up EN run with a steep bump into VDD and out of VSS as A switches with EN = 0."""
    columns = synthetic_wave("v(en)")
    for cell in noise.CELLS:
        for lead, at in zip(("lvdd", "lvss"), A_EDGES_EN_LOW):
            columns[f"i({lead}_{cell})"] = columns[f"i({lead}_{cell})"] + bump(columns["time"], at, *STRAY) / 2
    return columns


def stray_rail_mv():
    """lbond x di/dt of the stray bump at its steepest, in mV."""
    up, down = STRAY
    return LBOND * peak_current(up, down) / 2 * math.pi / (2 * up) * 1e3


def test_a_larger_excursion_outside_the_window_does_not_enter_the_figure(tmp_path, capsys):
    figures = synthetic_figures("v(en)")
    for cell in noise.CELLS:
        print(f"{cell}: droop {figures[f'{cell}_droop_mv']:.1f} mV and bounce {figures[f'{cell}_bounce_mv']:.1f} mV "
              f"on EN's rises, stray {stray_rail_mv():.1f} mV as A switches")
        assert stray_rail_mv() > 2 * max(figures[f"{cell}_droop_mv"], figures[f"{cell}_bounce_mv"])
    columns = en_wave_with_strays()
    assert noise.post(run_folder(tmp_path, figures=figures, columns=columns, driving="v(en)")) == 0
    checks = printed(capsys.readouterr().out)
    for cell in noise.CELLS:
        for check in ("droop", "bounce"):
            assert checks[f"{cell}_{check}_check"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("figure, check", [("coldrv_droop_mv", "coldrv_droop_check"),
                                           ("tbuf_bounce_mv", "tbuf_bounce_check")])
def test_a_figure_taken_over_the_whole_en_run_fails_its_second_check(tmp_path, capsys, figure, check):
    figures = synthetic_figures("v(en)")
    figures[figure] = stray_rail_mv()
    folder = run_folder(tmp_path, figures=figures, columns=en_wave_with_strays(), driving="v(en)")
    assert noise.post(folder) == 1
    assert check in capsys.readouterr().err


def test_an_a_run_takes_its_rail_figures_over_the_whole_run():
    columns = synthetic_wave()
    windows = noise.event_windows(synthetic_figures(), noise.Wave(columns["time"], columns, "v(a)"))
    assert windows == {"droop": (-math.inf, math.inf), "bounce": (-math.inf, math.inf)}


def en_window_cases():
    """Each window bound just inside and just past the EN edges it must hold or leave out (ns)."""
    rise, fall, again = (EN_TIMES[name] * 1e9 + INPUT_EDGE * 1e9 / 2 for name in ("up", "off_2", "down"))
    stop = EN_TIMES["stop"] * 1e9
    return [
        ("droop_from_ns", rise - 0.001, None),
        ("droop_from_ns", rise + 0.001, "not EN's rise"),
        ("droop_to_ns", fall - 0.001, None),
        ("droop_to_ns", fall + 0.001, "holds EN edges at 15.050, 45.050 ns"),
        ("bounce_from_ns", fall - 0.001, "holds EN edges at 45.050, 55.050 ns"),
        ("bounce_from_ns", fall + 0.001, None),
        ("bounce_to_ns", again - 0.001, "holds EN edges at none"),
        ("bounce_to_ns", stop + 0.001, "does not lie within the run"),
        ("droop_from_ns", -0.001, "does not lie within the run"),
        ("droop_to_ns", EN_TIMES["up"] * 1e9, "does not lie within the run"),
    ]


@pytest.mark.parametrize("name, value, message", en_window_cases())
def test_each_en_window_holds_its_own_rise_alone(tmp_path, capsys, name, value, message):
    figures = synthetic_figures("v(en)")
    figures[name] = value
    assert noise.post(run_folder(tmp_path, figures=figures, driving="v(en)")) == (0 if message is None else 1)
    if message is not None:
        assert message in capsys.readouterr().err


@pytest.mark.parametrize("name", sum(noise.EVENT_WINDOWS.values(), ()))
def test_an_en_run_without_a_window_fails(tmp_path, capsys, name):
    log = log_text(synthetic_figures("v(en)"), drop=[name])
    assert noise.post(run_folder(tmp_path, log=log, driving="v(en)")) == 1
    assert f"{name}: not printed" in capsys.readouterr().err


def test_an_a_run_read_as_an_en_run_fails(tmp_path, capsys):
    wave = wave_text(synthetic_wave(), "v(a)").replace("v(a)", "v(en)", 1)
    assert noise.post(run_folder(tmp_path, figures=synthetic_figures(), wave=wave)) == 1
    assert "not printed" in capsys.readouterr().err


def en_deck_times(text):
    """EN's and A's breakpoints, the run's end, the windows and the probes of the EN deck, in ns."""
    def points(name):
        words = re.search(rf"^v{name} {name} 0 pwl\((.*)\)$", text, re.M)[1].split()
        return [(float(t.rstrip("n")), word) for t, word in zip(words[::2], words[1::2])]
    stop = float(re.search(r"^tran \S+ ([\d.]+)n 0 \d+p$", text, re.M)[1])
    bounds = {name: float(value) for name, value in re.findall(r"^let (\w+) = ([\d.]+)n$", text, re.M)}

    def bound(word):
        return bounds[word] if word in bounds else float(word.rstrip("n"))
    windows = {name: (bound(start), bound(end)) for name, start, end in
               re.findall(r"meas tran \{\$cell\}_(\w+) \w+ \S+ from=(?:\$&)?(\w+) to=(?:\$&)?(\w+)", text)}
    probes = {name: float(at) for name, at in re.findall(r"meas tran \{\$cell\}_(z_\w+) find \S+ at=([\d.]+)n", text)}
    return points("en"), points("a"), stop, windows, probes


def level_at(points, moment):
    """A pwl source's level at a moment, 0 or VDD, between its breakpoints."""
    levels = [(t, word) for t, word in points if t <= moment]
    return levels[-1][1]


@pytest.mark.parametrize("deck", EN_DECKS, ids=lambda path: path.stem)
def test_the_en_deck_holds_z_then_raises_en_with_each_a(deck):
    en, a, stop, windows, probes = en_deck_times(deck.read_text())
    edges = [(en[i][0], en[i + 1][0], en[i + 1][1]) for i in range(len(en) - 1) if en[i][1] != en[i + 1][1]]
    rises = [start for start, _, level in edges if level == "{vdd}"]
    falls = [start for start, _, level in edges if level == "0"]
    print(f"noise_en.sp: EN falls at {falls} ns and rises at {rises} ns, run ends at {stop} ns")
    assert en[0][1] == "{vdd}" and len(rises) == 2 and len(falls) == 2
    first_off, pull_up, second_off, pull_down = falls[0], rises[0], falls[1], rises[1]
    assert first_off < pull_up < second_off < pull_down < stop

    # A: 0 with EN first at 1, so the driver takes Z to VSS; it changes only while EN is 0
    assert level_at(a, 0) == "0" and level_at(a, pull_up) == "{vdd}" and level_at(a, pull_down) == "0"
    a_edges = [a[i][0] for i in range(len(a) - 1) if a[i][1] != a[i + 1][1]]
    assert len(a_edges) == 2
    assert first_off + 0.1 < a_edges[0] and a_edges[0] + 0.1 < pull_up
    assert second_off + 0.1 < a_edges[1] and a_edges[1] + 0.1 < pull_down

    # windows and probes against the events; neither rail window holds an A edge
    assert windows["ivdd"] == windows["vdd_least"] == (pull_up, second_off)
    assert windows["ivss"] == windows["vss_most"] == (pull_down, stop)
    for start, end in (windows["vdd_least"], windows["vss_most"]):
        assert not any(start <= edge <= end for edge in a_edges)
    for name in ("z_most", "z_least"):
        assert windows[name] == (0.0, stop)
    assert probes == {"z_held_low": pytest.approx(pull_up - 0.1), "z_high": pytest.approx(second_off - 0.1),
                      "z_held_high": pytest.approx(pull_down - 0.1), "z_low": pytest.approx(stop - 0.1)}


@pytest.mark.parametrize("deck", EN_DECKS, ids=lambda path: path.stem)
def test_the_en_deck_prints_what_the_post_script_reads(deck):
    text = deck.read_text()
    printed_lines = " ".join(re.findall(r"^\s*print (.*)$", text, re.M)).split()
    for name in noise.LEVEL_NAMES:
        assert name in printed_lines
    for figure in noise.CELL_FIGURES + tuple(noise.HELD_FIGURES):
        assert f"{{$cell}}_{figure}" in printed_lines
    for name in sum(noise.EVENT_WINDOWS.values(), ()):
        assert name in printed_lines
    assert re.search(r"^wrdata (\S+) (.*)$", text, re.M).groups() == (
        noise.WAVE_FILE, " ".join(noise.wave_columns("v(en)")[1:]))
    assert "trig v(en) val=$&half rise=1 targ v(z_{$cell}) val=$&half rise=1" in text
    assert "trig v(en) val=$&half rise=2 targ v(z_{$cell}) val=$&half fall=1" in text


@pytest.mark.parametrize("deck, step", [
    ("noise_bus.sp", "50p"), ("noise_pad.sp", "100p"), ("noise_en.sp", "50p"),
    ("noise_bus_x8.sp", "50p"), ("noise_pad_x8.sp", "100p"), ("noise_en_x8.sp", "50p"),
    ("noise_logic.sp", "50p"), ("noise_logic_x8.sp", "50p"),
])
def test_each_deck_states_its_largest_step(deck, step):
    tran = re.search(r"^tran (\S+) (\S+) 0 (\S+)$", (ROOT / "benches" / deck).read_text(), re.M)
    assert tran is not None and tran[3] == step


# The X8 decks

def statements(path):
    """A deck's lines without its comments and title."""
    return [line for line in path.read_text().splitlines()[1:] if line.strip() and not line.lstrip().startswith("*")]


@pytest.mark.parametrize("name", list(X8_DECKS))
def test_each_x8_deck_keeps_its_x4_decks_conditions(name):
    ours = statements(ROOT / "benches" / X8_DECKS[name])
    theirs = statements(ROOT / "benches" / name)
    changed = [(a, b) for a, b in zip(theirs, ours) if a != b]
    print(f"{X8_DECKS[name]}: {changed}")
    assert len(ours) == len(theirs)

    # only the cells and, on the bus load, the load change
    for a, b in changed:
        assert b == a.replace("HVCOLDRV_X4", "HVCOLDRV_X8").replace("HVTBUF_X4", "HVTBUF_X8").replace(
            ".param cload=2p", ".param cload=5p")
    loads = [b for _, b in changed if b.startswith(".param cload")]
    assert loads == ([] if "pad" in name else [".param cload=5p"])
    assert [b.split()[-1] for _, b in changed if b.startswith("x")] == ["HVCOLDRV_X8", "HVTBUF_X8"]


@pytest.mark.parametrize("deck", [ROOT / "benches" / name for name in X8_DECKS.values()], ids=lambda path: path.stem)
def test_each_x8_deck_names_its_own_post_script(deck):
    title = deck.read_text().splitlines()[0]
    assert "HVCOLDRV_X8 beside HVTBUF_X8" in title
    assert "python3 -m hvcol.benches.noise --driver HVCOLDRV_X8" in " ".join(deck.read_text().split())


def test_each_driver_runs_beside_its_own_reference():
    assert noise.cells_of("HVCOLDRV_X4") == noise.CELLS
    assert noise.cells_of("HVCOLDRV_X8") == {"coldrv": "HVCOLDRV_X8", "tbuf": "HVTBUF_X8"}
    with pytest.raises(noise.NoiseError, match="HVTBUF_X8 has no reference stage"):
        noise.cells_of("HVTBUF_X8")


def test_an_x8_run_gives_its_ratios_and_names_its_cells(tmp_path, capsys):
    folder = run_folder(tmp_path)
    assert noise.main(["--folder", str(folder), "--driver", "HVCOLDRV_X8"]) == 0
    output = capsys.readouterr().out
    assert "HVCOLDRV_X8 beside HVTBUF_X8" in output
    expected = synthetic_figures()
    assert printed(output)["droop_ratio"] == pytest.approx(
        expected["coldrv_droop_mv"] / expected["tbuf_droop_mv"], abs=1e-4)


def test_an_x8_run_that_misses_names_the_x8_cell(tmp_path, capsys):
    figures = synthetic_figures()
    figures["tbuf_z_high_v"] = 0.5 * VDD
    assert noise.main(["--folder", str(run_folder(tmp_path, figures=figures)), "--driver", "HVCOLDRV_X8"]) == 1
    assert "HVTBUF_X8's Z" in capsys.readouterr().err


def test_an_unknown_driver_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        noise.main(["--folder", str(run_folder(tmp_path)), "--driver", "HVTBUF_X8"])


# Missing or garbled figures

def test_a_missing_log_fails_the_run(tmp_path, capsys):
    folder = run_folder(tmp_path)
    (folder / "run.log").unlink()
    assert noise.post(folder) == 1
    assert "run.log: missing" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["coldrv_droop_mv", "tbuf_ivss_ma", "cload_pf", "vdd_v"])
def test_a_figure_left_out_fails_the_run(tmp_path, capsys, name):
    assert noise.post(run_folder(tmp_path, log=log_text(synthetic_figures(), drop=[name]))) == 1
    assert f"{name}: not printed" in capsys.readouterr().err


@pytest.mark.parametrize("line, message", [
    ("tbuf_bounce_mv = ", "not printed"),
    ("tbuf_bounce_mv = 4.2O6e+02", "cannot read"),
    ("tbuf_bounce_mv = nan", "not a number"),
])
def test_a_garbled_figure_fails_the_run(tmp_path, capsys, line, message):
    log = log_text(synthetic_figures(), drop=["tbuf_bounce_mv"], lines=[line])
    assert noise.post(run_folder(tmp_path, log=log)) == 1
    assert message in capsys.readouterr().err


def test_a_figure_printed_twice_fails_the_run(tmp_path, capsys):
    log = log_text(synthetic_figures(), lines=["coldrv_bounce_mv = 1.0e+02"])
    assert noise.post(run_folder(tmp_path, log=log)) == 1
    assert "printed twice" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["cload_pf", "lbond_nh", "vdd_v"])
def test_a_level_that_is_not_positive_fails_the_run(tmp_path, capsys, name):
    figures = synthetic_figures()
    figures[name] = 0.0
    assert noise.post(run_folder(tmp_path, figures=figures)) == 1
    assert f"{name}: 0.0 is not positive" in capsys.readouterr().err


# Second checks

@pytest.mark.parametrize("figure", ["coldrv_ivdd_ma", "tbuf_ivss_ma", "coldrv_droop_mv", "tbuf_bounce_mv"])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_figure_off_by_a_factor_of_2_fails_its_second_check(tmp_path, capsys, figure, factor):
    figures = synthetic_figures()
    figures[figure] *= factor
    assert noise.post(run_folder(tmp_path, figures=figures)) == 1
    assert "outside 1 +-" in capsys.readouterr().err


@pytest.mark.parametrize("kind, figure, tolerance", [
    ("current_rise", "coldrv_ivdd_ma", noise.CURRENT_TOLERANCE),
    ("current_fall", "tbuf_ivss_ma", noise.CURRENT_TOLERANCE),
    ("droop", "tbuf_droop_mv", noise.RAIL_TOLERANCE),
    ("bounce", "coldrv_bounce_mv", noise.RAIL_TOLERANCE),
])
@pytest.mark.parametrize("offset, passes", [(-0.002, True), (0.002, False)])
@pytest.mark.parametrize("side", [1, -1])
def test_a_second_check_holds_to_its_tolerance(tmp_path, capsys, kind, figure, tolerance, offset, passes, side):
    figures = synthetic_figures()
    folder = run_folder(tmp_path, figures=figures)
    hand = {check.name: check.hand for check in
            noise.second_checks(figures, noise.read_wave(folder / "noise_wave.txt"))}
    figures[figure] = hand[f"{figure.split('_')[0]}_{kind}_check"] * (1 + side * (tolerance + offset))
    (folder / "run.log").write_text(log_text(figures))
    assert noise.post(folder) == (0 if passes else 1)
    if not passes:
        assert f"_{kind}_check" in capsys.readouterr().err


def test_rising_and_falling_peaks_swapped_fail(tmp_path, capsys):
    figures = synthetic_figures()
    figures["coldrv_ivdd_ma"], figures["coldrv_ivss_ma"] = figures["coldrv_ivss_ma"], figures["coldrv_ivdd_ma"]
    assert noise.post(run_folder(tmp_path, figures=figures)) == 1
    error = capsys.readouterr().err
    assert "coldrv_current_rise_check" in error and "coldrv_current_fall_check" in error


def test_droop_and_bounce_swapped_fail(tmp_path, capsys):
    figures = synthetic_figures()
    figures["tbuf_droop_mv"], figures["tbuf_bounce_mv"] = figures["tbuf_bounce_mv"], figures["tbuf_droop_mv"]
    assert noise.post(run_folder(tmp_path, figures=figures)) == 1
    assert "tbuf_droop_check" in capsys.readouterr().err


@pytest.mark.parametrize("column", ["i(lvdd_coldrv)", "i(lvss_tbuf)"])
def test_a_lead_current_of_the_wrong_sense_fails(tmp_path, capsys, column):
    columns = synthetic_wave()
    columns[column] = -columns[column]
    assert noise.post(run_folder(tmp_path, columns=columns)) == 1
    assert "outside 1 +-" in capsys.readouterr().err


@pytest.mark.parametrize("cell", list(noise.CELLS))
def test_a_rail_figure_of_the_wrong_sense_fails(tmp_path, capsys, cell):
    figures = synthetic_figures()
    _, up, down = SHAPES[cell]["rise"]
    figures[f"{cell}_droop_mv"] = LBOND * peak_current(up, down) * math.pi / (2 * down) * 1e3
    assert noise.post(run_folder(tmp_path, figures=figures)) == 1
    assert f"{cell}_droop_check" in capsys.readouterr().err


def test_a_lead_with_no_current_fails(tmp_path, capsys):
    columns = synthetic_wave()
    columns["i(lvdd_tbuf)"] = np.zeros_like(columns["i(lvdd_tbuf)"])
    assert noise.post(run_folder(tmp_path, columns=columns)) == 1
    assert "no peak to hold the figure against" in capsys.readouterr().err


def test_an_output_of_the_wrong_sense_fails(tmp_path, capsys):
    columns = synthetic_wave()
    columns["v(z_tbuf)"] = VDD - columns["v(z_tbuf)"]
    assert noise.post(run_folder(tmp_path, columns=columns)) == 1
    assert "tbuf_current_rise_check" in capsys.readouterr().err


# Missing or garbled waveforms

def garbled_waves():
    """Each damaged waveform with the reason it must give."""
    good = wave_text(synthetic_wave())
    header, *rows = good.splitlines()
    never_falls = synthetic_wave()
    never_falls["v(a)"] = np.where(never_falls["time"] > RISE_AT + INPUT_EDGE, VDD, never_falls["v(a)"])
    never_rises = synthetic_wave()
    never_rises["v(a)"] = np.zeros_like(never_rises["v(a)"])
    return {
        "empty": ("", "names no driving input"),
        "no header": ("\n".join(rows), "header"),
        "another column": (good.replace("i(lvss_tbuf)", "i(lvdd_tbuf)", 1), "header"),
        "a short row": (good.replace(rows[4], rows[4].rsplit(maxsplit=1)[0]), "unreadable row"),
        "a word": (good.replace(rows[4], rows[4].replace("e+00", "e+0O", 1)), "unreadable row"),
        "a nan": (good.replace(rows[4], rows[4].split(maxsplit=1)[0] + "  nan " + rows[4].split(maxsplit=2)[2]),
                  "not finite"),
        "one point": (header + "\n" + rows[0] + "\n", "rows do not hold"),
        "time backwards": (good.replace(rows[5], rows[5].replace(rows[5].split()[0], "-1.0e-09", 1)),
                           "time runs backwards"),
        "no A rise": (wave_text(never_rises), "A never rises"),
        "no A fall": (wave_text(never_falls), "A never falls"),
    }


@pytest.mark.parametrize("case", list(garbled_waves()))
def test_a_garbled_waveform_fails_the_run(tmp_path, capsys, case):
    wave, message = garbled_waves()[case]
    assert noise.post(run_folder(tmp_path, wave=wave)) == 1
    assert message in capsys.readouterr().err


def test_a_missing_waveform_fails_the_run(tmp_path, capsys):
    folder = run_folder(tmp_path)
    (folder / "noise_wave.txt").unlink()
    assert noise.post(folder) == 1
    assert "noise_wave.txt: missing" in capsys.readouterr().err


# The current picture

def test_the_picture_is_drawn_from_a_run(tmp_path):
    folder = run_folder(tmp_path)
    out = tmp_path / "current.png"
    assert noise.main(["--folder", str(folder), "--plot", str(out)]) == 0
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_no_picture_without_a_waveform(tmp_path, capsys):
    folder = run_folder(tmp_path)
    (folder / "noise_wave.txt").unlink()
    out = tmp_path / "current.png"
    assert noise.main(["--folder", str(folder), "--plot", str(out)]) == 1
    assert not out.exists()
    assert "missing" in capsys.readouterr().err


# The bypassed-delay reference (hvcol/benches/noise_bypass.py)

BYPASS_CDL = ROOT / "cdl" / "HVCOLDRV_X4.cdl"
EXPECTED = {"gp2": ["mng2", "mpg2"], "gp3": ["mng3", "mpg3"], "gn2": ["mnh2", "mph2"], "gn3": ["mnh3", "mph3"]}


def netlist():
    """HVCOLDRV_X4's schematic as a simulation netlist."""
    return schematic_netlist(BYPASS_CDL.read_text())


def without(text, device):
    """The netlist with one device's line left out."""
    lines = [line for line in text.splitlines() if line.split()[:1] != [device]]
    assert len(lines) == len(text.splitlines()) - 1
    return "\n".join(lines) + "\n"


# The bypassed copy

def test_the_schematic_gives_one_pair_per_later_segment_gate():
    text, rewired = noise_bypass.bypass_netlist(netlist())
    print(f"rewired: {rewired}")
    assert {gate: sorted(names) for gate, names in rewired.items()} == {
        gate: ["x" + name for name in names] for gate, names in EXPECTED.items()}

    # every later pre-driver now takes the undelayed input; the delay elements keep theirs
    _, body = subcircuit(text, noise_bypass.bypass_name("HVCOLDRV_X4"))
    gates = {words[0]: words[2] for words in body}
    for segment, names in EXPECTED.items():
        for name in names:
            assert gates["x" + name] == noise_bypass.SEGMENTS[segment][2]
    assert gates["xmnu4"] == "up_d1" and gates["xmnd5"] == "dn_m2"

    # the cell itself is left alone
    _, original = subcircuit(text, "HVCOLDRV_X4")
    assert {words[0]: words[2] for words in original}["xmng2"] == "up_d1"


def test_pieces_of_an_extracted_net_count_as_the_net():
    text = netlist().replace("XMPG2 GP2 UP_D1 VDD", "XMPG2 GP2__1 UP_D1__2 VDD")
    _, rewired = noise_bypass.bypass_netlist(text)
    assert sorted(rewired["gp2"]) == ["xmng2", "xmpg2"]


@pytest.mark.parametrize("device", ["XMPG2", "XMNG3", "XMNH2", "XMPH3"])
def test_a_device_to_rewire_that_is_missing_fails(device):
    with pytest.raises(noise_bypass.BypassError, match="expected one NMOS and one PMOS"):
        noise_bypass.bypass_netlist(without(netlist(), device))


def test_a_third_device_on_a_segment_gate_fails():
    extra = "XMNG2B GP2 UP_D1 GP2_S VSS sg13_hv_nmos w=0.6u l=0.45u\n"
    text = netlist().replace(".ENDS HVCOLDRV_X4", extra + ".ENDS HVCOLDRV_X4")
    with pytest.raises(noise_bypass.BypassError, match="GP2's pre-driver"):
        noise_bypass.bypass_netlist(text)


@pytest.mark.parametrize("case, change, message", [
    ("a device short of a node", ("XMNG2 GP2 UP_D1 GP2_S VSS", "XMNG2 GP2 UP_D1 VSS"), "has 3 nodes"),
    ("no .ends", (".ENDS HVCOLDRV_X4", ""), "no .ends"),
    ("another cell", (".SUBCKT HVCOLDRV_X4", ".SUBCKT HVCOLDRV_X2"), "no .subckt"),
])
def test_a_garbled_netlist_fails(case, change, message):
    with pytest.raises(noise_bypass.BypassError, match=message):
        noise_bypass.bypass_netlist(netlist().replace(*change))


def test_an_empty_netlist_fails():
    with pytest.raises(noise_bypass.BypassError, match="no .subckt"):
        noise_bypass.bypass_netlist("")


# The deck

@pytest.mark.parametrize("cell, reference, load", [("HVCOLDRV_X4", "HVTBUF_X4", "2"), ("HVCOLDRV_X8", "HVTBUF_X8", "5")])
def test_the_deck_keeps_the_noise_bus_conditions(cell, reference, load):
    bus = noise_bypass.BUS_DECKS[cell].read_text()
    deck = noise_bypass.bus_deck(Path("/h/header.spice"), Path("/n/bypass.spice"), bus, cell)
    lines = deck.splitlines()
    assert lines[0].startswith(f"Supply noise of {cell} beside itself") and lines[0].endswith(f"on the {load} pF column bus")
    assert lines[1:3] == ['.include "/h/header.spice"', '.include "/n/bypass.spice"']
    assert "tbuf" not in deck.lower()
    assert f"x2 a en z_bypass vdd_bypass vss_bypass {cell}_BYPASS" in lines
    assert f".param cload={load}p" in lines
    back = "\n".join(lines[3:]).replace(noise_bypass.bypass_name(cell), reference).replace("bypass", "tbuf")
    assert back.splitlines() == bus.splitlines()[1:]


def test_a_deck_without_the_reference_fails():
    with pytest.raises(noise_bypass.BypassError, match="no HVTBUF_X4 bench"):
        noise_bypass.bus_deck(Path("h"), Path("n"), "Title\n.end\n")
    x4_bus = noise_bypass.BUS_DECKS["HVCOLDRV_X4"].read_text()
    with pytest.raises(noise_bypass.BypassError, match="no HVTBUF_X8 bench"):
        noise_bypass.bus_deck(Path("h"), Path("n"), x4_bus, "HVCOLDRV_X8")


# Measurement, from the noise bench's made-up run with the bypassed copy as reference

def renamed(text):
    return text.replace("tbuf", "bypass")


def bypass_folder(tmp_path, figures=None):
    folder = tmp_path / "run"
    folder.mkdir()
    figures = figures or synthetic_figures()
    log = renamed(log_text(figures))
    columns = {renamed(name): values for name, values in synthetic_wave().items()}
    names = noise.wave_columns("v(a)", noise_bypass.cells_of("HVCOLDRV_X4"))
    rows = io.StringIO()
    np.savetxt(rows, np.column_stack([columns[name] for name in names]), fmt="% .10e")
    (folder / noise.WAVE_FILE).write_text(" ".join(names) + "\n" + rows.getvalue())
    return folder, log


def test_the_ratios_are_the_driver_over_the_bypassed_copy(tmp_path):
    folder, log = bypass_folder(tmp_path)
    figures, found, checks = noise_bypass.measure(log, folder)
    expected = synthetic_figures()
    assert found["droop_ratio_bypass"] == pytest.approx(expected["coldrv_droop_mv"] / expected["tbuf_droop_mv"])
    assert found["bounce_ratio_bypass"] == pytest.approx(expected["coldrv_bounce_mv"] / expected["tbuf_bounce_mv"])
    assert len(checks) == 8 and all(check.met for check in checks)


def test_ratios_follow_the_cells_in_both_orders(tmp_path):
    figures = synthetic_figures()
    figures = {renamed(name): value for name, value in figures.items()}
    figures.update(coldrv_droop_mv=100.0, bypass_droop_mv=200.0)
    assert noise.ratios(figures, noise_bypass.cells_of("HVCOLDRV_X4"), "_bypass")[0]["droop_ratio_bypass"] == pytest.approx(0.5)
    figures.update(coldrv_droop_mv=200.0, bypass_droop_mv=100.0)
    assert noise.ratios(figures, noise_bypass.cells_of("HVCOLDRV_X4"), "_bypass")[0]["droop_ratio_bypass"] == pytest.approx(2.0)


def test_a_bypass_figure_off_by_a_factor_of_2_fails(tmp_path):
    figures = synthetic_figures()
    figures["tbuf_bounce_mv"] *= 2
    folder, log = bypass_folder(tmp_path, figures)
    with pytest.raises(noise_bypass.BypassError, match="bypass_bounce_check"):
        noise_bypass.measure(log, folder)


def test_a_missing_bypass_figure_fails(tmp_path):
    folder, log = bypass_folder(tmp_path)
    log = "\n".join(line for line in log.splitlines() if not line.startswith("bypass_droop_mv"))
    with pytest.raises(noise.NoiseError, match="bypass_droop_mv: not printed"):
        noise_bypass.measure(log, folder)


# The command

def test_the_command_needs_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    assert noise_bypass.main([]) == 1
    assert "not set" in capsys.readouterr().err


def signoff_env(monkeypatch, tmp_path, text):
    (tmp_path / "cells.spice").write_text(text)
    (tmp_path / "header.spice").write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))


def test_a_failed_simulation_fails_the_command(monkeypatch, tmp_path, capsys):
    signoff_env(monkeypatch, tmp_path, netlist())

    def fail(deck, folder, name):
        raise spice.SpiceError("ngspice exited 1")
    monkeypatch.setattr(spice, "run", fail)
    assert noise_bypass.main([]) == 1
    assert "ngspice exited 1" in capsys.readouterr().err


def test_a_netlist_missing_a_device_fails_the_command(monkeypatch, tmp_path, capsys):
    signoff_env(monkeypatch, tmp_path, without(netlist(), "XMNH3"))
    monkeypatch.setattr(spice, "run", lambda *args: pytest.fail("ran without its rewiring"))
    assert noise_bypass.main([]) == 1
    assert "GN3's pre-driver" in capsys.readouterr().err


def test_a_missing_netlist_fails_the_command(monkeypatch, tmp_path, capsys):
    signoff_env(monkeypatch, tmp_path, netlist())
    (tmp_path / "cells.spice").unlink()
    assert noise_bypass.main([]) == 1
    assert "no netlist" in capsys.readouterr().err


# HVCOLDRV_X8's bypassed copy: each series pair in two stacks

X8_CDL = ROOT / "cdl" / "HVCOLDRV_X8.cdl"
X8_EXPECTED = {"gp2": ["mng2", "mng2b", "mpg2"], "gp3": ["mng3", "mng3b", "mpg3"],
               "gn2": ["mnh2", "mph2", "mph2b"], "gn3": ["mnh3", "mph3", "mph3b"]}


def x8_netlist():
    """HVCOLDRV_X8's schematic as a simulation netlist."""
    return schematic_netlist(X8_CDL.read_text())


def one_device_a_finger(text):
    """The netlist with each two-finger device split in two, as the extractor writes them."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] and words[0].startswith("XM") and "ng=2" in words:
            single = " ".join(word for word in words[1:] if word != "ng=2")
            lines += [f"{words[0]}A {single}", f"{words[0]}B2 {single}"]
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def test_the_x8_schematic_gives_two_fingers_each_way_per_later_segment_gate():
    text, rewired = noise_bypass.bypass_netlist(x8_netlist(), "HVCOLDRV_X8")
    print(f"rewired: {rewired}")
    assert {gate: sorted(names) for gate, names in rewired.items()} == {
        gate: ["x" + name for name in names] for gate, names in X8_EXPECTED.items()}

    # every later pre-driver now takes the undelayed input; the delay elements keep theirs
    _, body = subcircuit(text, "HVCOLDRV_X8_BYPASS")
    gates = {words[0]: words[2] for words in body}
    for segment, names in X8_EXPECTED.items():
        for name in names:
            assert gates["x" + name] == noise_bypass.SEGMENTS[segment][2]
    assert gates["xmnu4"] == "up_d1" and gates["xmnd5"] == "dn_m2" and gates["xmns2b"] == "up"


def test_the_x8_netlist_with_one_device_a_finger_gives_the_same_rewiring():
    text = one_device_a_finger(x8_netlist())
    assert "XMPG2A GP2 UP_D1 VDD VDD" in text and "XMNH3B2 GN3 DN_D2 VSS VSS" in text
    _, rewired = noise_bypass.bypass_netlist(text, "HVCOLDRV_X8")
    print(f"rewired: {rewired}")
    assert sorted(rewired["gp2"]) == ["xmng2", "xmng2b", "xmpg2a", "xmpg2b2"]
    assert sorted(rewired["gn3"]) == ["xmnh3a", "xmnh3b2", "xmph3", "xmph3b"]


@pytest.mark.parametrize("device", ["XMNG2B", "XMPG3", "XMNH2", "XMPH3B"])
def test_an_x8_device_to_rewire_that_is_missing_fails(device):
    with pytest.raises(noise_bypass.BypassError, match="expected two NMOS and two PMOS"):
        noise_bypass.bypass_netlist(without(x8_netlist(), device), "HVCOLDRV_X8")


@pytest.mark.parametrize("change", [
    ("MPG2 GP2 UP_D1 VDD VDD sg13_hv_pmos w=6.0u l=0.45u ng=2", "MPG2 GP2 UP_D1 VDD VDD sg13_hv_pmos w=9.0u l=0.45u ng=3"),
    ("MPH2B GN2 DN_D1 GN2_T VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1",
     "MPH2B GN2 DN_D1 GN2_T VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=2"),
])
def test_a_third_x8_finger_on_a_segment_gate_fails(change):
    text = schematic_netlist(X8_CDL.read_text().replace(*change))
    with pytest.raises(noise_bypass.BypassError, match="expected two NMOS and two PMOS"):
        noise_bypass.bypass_netlist(text, "HVCOLDRV_X8")


def test_a_driver_checked_against_the_other_drivers_count_fails():
    x4_as_x8 = netlist().replace("HVCOLDRV_X4", "HVCOLDRV_X8")
    with pytest.raises(noise_bypass.BypassError, match="expected two NMOS and two PMOS"):
        noise_bypass.bypass_netlist(x4_as_x8, "HVCOLDRV_X8")
    x8_as_x4 = x8_netlist().replace("HVCOLDRV_X8", "HVCOLDRV_X4")
    with pytest.raises(noise_bypass.BypassError, match="expected one NMOS and one PMOS"):
        noise_bypass.bypass_netlist(x8_as_x4, "HVCOLDRV_X4")


@pytest.mark.parametrize("params, count", [([], 1), (["ng=2"], 2), (["ng=2", "m=1"], 2), (["ng=1", "m=3"], 3)])
def test_fingers_are_ng_times_m(params, count):
    assert noise_bypass.fingers(["xm1", "d", "g", "s", "b", "sg13_hv_nmos", "w=1u"] + params) == count


@pytest.mark.parametrize("params", [["ng=two"], ["ng=0"], ["ng=1.5"], ["m=-1"]])
def test_a_garbled_finger_count_fails(params):
    with pytest.raises(noise_bypass.BypassError, match="no finger count"):
        noise_bypass.fingers(["xm1", "d", "g", "s", "b", "sg13_hv_nmos"] + params)


def test_a_driver_without_a_finger_count_fails():
    with pytest.raises(noise_bypass.BypassError, match="HVCOLDRV_X2: no finger count"):
        noise_bypass.bypass_netlist(netlist(), "HVCOLDRV_X2")


def test_the_x8_command_runs_on_the_x8_bus_deck(monkeypatch, tmp_path, capsys):
    signoff_env(monkeypatch, tmp_path, x8_netlist())
    decks = []

    def stop(deck, folder, name):
        decks.append(deck)
        raise spice.SpiceError("stopped after writing the deck")
    monkeypatch.setattr(spice, "run", stop)
    assert noise_bypass.main(["--cell", "HVCOLDRV_X8"]) == 1
    output = capsys.readouterr()
    assert "GP2: xmng2 and xmng2b and xmpg2 take UP for UP_D1" in output.out
    assert decks and "x1 a en z_coldrv vdd_coldrv vss_coldrv HVCOLDRV_X8" in decks[0]
    assert "x2 a en z_bypass vdd_bypass vss_bypass HVCOLDRV_X8_BYPASS" in decks[0]
    assert ".param cload=5p" in decks[0].splitlines()
    assert (tmp_path / noise_bypass.NETLIST_COPY).read_text().count(".subckt hvcoldrv_x8_bypass ") == 1


def test_the_bypass_bench_prints_each_delay_beside_its_noise(capsys):
    figures = {f"{prefix}_{figure}": value for prefix, scale in (("coldrv", 1.0), ("bypass", 2.0))
               for figure, value in (("droop_mv", 100.0 * scale), ("bounce_mv", 80.0 * scale),
                                     ("delay_rise_ns", 3.0 / scale), ("delay_fall_ns", 2.5 / scale))}
    found = {"droop_ratio_bypass": 0.5, "bounce_ratio_bypass": 0.5, "peak_ratio_bypass": 0.9,
             "delay_rise_ratio_bypass": 2.0, "delay_fall_ratio_bypass": 2.0}
    noise_bypass.report(figures, found, 1.0)
    shown = printed(capsys.readouterr().out)
    print(shown)
    assert shown["coldrv_delay_rise_ns"] == 3.0 and shown["bypass_delay_rise_ns"] == 1.5
    assert shown["coldrv_delay_fall_ns"] == 2.5 and shown["bypass_delay_fall_ns"] == 1.25
    assert shown["delay_rise_ratio_bypass"] == shown["delay_fall_ratio_bypass"] == 2.0
    assert "peak_ratio_bypass" not in shown


# The decks with EN held by the column logic

@pytest.mark.parametrize("suffix", ["", "_x8"])
def test_the_logic_deck_is_the_bus_deck_with_en_held_by_two_inverters_on_each_cells_rails(suffix):
    ours = statements(ROOT / "benches" / f"noise_logic{suffix}.sp")
    theirs = statements(ROOT / "benches" / f"noise_bus{suffix}.sp")
    added = [line for line in ours if line not in theirs]
    dropped = [line for line in theirs if line not in ours]
    print(f"noise_logic{suffix}: added {added}, dropped {dropped}")
    inverters = [line.split() for line in added if line.startswith("xen")]
    assert len(inverters) == 4
    for cell in ("coldrv", "tbuf"):
        first, second = (words for words in inverters if words[0].endswith(f"_{cell}"))
        assert first[1:] == ["en", f"en_n_{cell}", f"vdd_{cell}", f"vss_{cell}", "HVINV_X1"]
        assert second[1:] == [f"en_n_{cell}", f"en_{cell}", f"vdd_{cell}", f"vss_{cell}", "HVINV_X1"]
    cells = [line for line in added if not line.startswith("xen")]
    assert [line.replace(f"a en_{name} ", "a en ") for line, name in zip(cells, ("coldrv", "tbuf"))] == dropped
    assert "ven en 0 {vdd}" in ours
