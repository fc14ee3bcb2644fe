"""Turn-on order arithmetic and its post script."""
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from hvcol.benches import order
from tests.conftest import ROOT

ORDER = ["p1", "p2", "p3"]


def test_gaps_follow_the_designed_order():
    times = {"p1": 10.0, "p2": 13.0, "p3": 18.0}
    assert order.signed_gaps(times, ORDER) == [3.0, 5.0]


def test_an_inverted_pair_gives_a_negative_gap_in_either_place():
    assert order.signed_gaps({"p1": 13.0, "p2": 10.0, "p3": 18.0}, ORDER) == [-3.0, 8.0]
    assert order.signed_gaps({"p1": 10.0, "p2": 18.0, "p3": 13.0}, ORDER) == [8.0, -5.0]


@pytest.mark.parametrize("times, message", [
    ({"p1": 10.0, "p3": 18.0}, "p2: no crossing"),
    ({"p1": 10.0, "p2": None, "p3": 18.0}, "p2: no crossing"),
    ({"p1": 10.0, "p2": math.nan, "p3": 18.0}, "not a number"),
    ({"p1": 10.0, "p2": "13", "p3": 18.0}, "not a number"),
])
def test_a_missing_or_garbled_crossing_fails(times, message):
    with pytest.raises(order.OrderError, match=message):
        order.signed_gaps(times, ORDER)


def test_one_segment_is_no_order():
    with pytest.raises(order.OrderError):
        order.signed_gaps({"p1": 1.0}, ["p1"])


def test_break_before_make_takes_the_last_turn_off_in_both_orders():
    times = {"n1": 5.0, "n2": 7.0, "p1": 9.0}
    assert order.break_before_make(times, "p1", ["n1", "n2"]) == 2.0
    assert order.break_before_make(times, "p1", ["n2", "n1"]) == 2.0
    assert order.break_before_make({"n1": 10.0, "n2": 7.0, "p1": 9.0}, "p1", ["n1", "n2"]) == -1.0


def test_break_before_make_with_a_missing_turn_off_fails():
    with pytest.raises(order.OrderError, match="n2: no crossing"):
        order.break_before_make({"n1": 5.0, "p1": 9.0}, "p1", ["n1", "n2"])
    with pytest.raises(order.OrderError, match="no turn-off"):
        order.break_before_make({"p1": 9.0}, "p1", [])


X4, X8 = "HVCOLDRV_X4", "HVCOLDRV_X8"


def test_bounds_are_half_the_designed_spacing():
    assert order.gap_bound_ps(X4, "tt") == pytest.approx(164.5)
    assert order.gap_bound_ps(X4, "ss") == pytest.approx(250.5)
    assert order.gap_bound_ps(X8, "tt") == pytest.approx(178.0)
    assert order.gap_bound_ps(X8, "ss") == pytest.approx(271.0)
    with pytest.raises(order.OrderError, match="nokit"):
        order.gap_bound_ps(X4, "nokit")
    with pytest.raises(order.OrderError, match="nokit"):
        order.gap_bound_ps(X8, "nokit")


def test_a_driver_without_a_designed_spacing_fails():
    for bound in (order.gap_bound_ps, order.bbm_bound_ps):
        with pytest.raises(order.OrderError, match="HVCOLDRV_X2"):
            bound("HVCOLDRV_X2", "tt")


def test_least_gap_is_judged_in_both_orders():
    assert order.judge([300.0, 170.0], X4, "tt").least_gap_ps == 170.0
    assert order.judge([170.0, 300.0], X4, "tt").least_gap_ps == 170.0
    assert order.judge([400.0, 180.0], X8, "tt").least_gap_ps == 180.0
    assert order.judge([180.0, 400.0], X8, "tt").least_gap_ps == 180.0


def test_a_gap_one_step_under_the_bound_fails():
    bound = order.gap_bound_ps(X4, "tt")
    assert order.judge([bound], X4, "tt").met
    assert not order.judge([bound - 0.01], X4, "tt").met
    assert not order.judge([400.0, bound - 0.01], X4, "ss").met


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_an_x8_gap_one_step_under_its_own_bound_fails(corner):
    bound = order.gap_bound_ps(X8, corner)
    assert order.judge([bound], X8, corner).met
    assert not order.judge([bound - 0.01], X8, corner).met
    assert not order.judge([700.0, bound - 0.01], X8, corner).met
    assert not order.judge([bound - 0.01, 700.0], X8, corner).met

    # a gap that meets X4's bound at the corner misses X8's
    between = (order.gap_bound_ps(X4, corner) + bound) / 2
    assert order.judge([between], X4, corner).met and not order.judge([between], X8, corner).met


def test_no_gap_fails():
    with pytest.raises(order.OrderError):
        order.judge([], X4, "tt")


# The post script of benches/order.sp

CASES = Path(__file__).parent / "cases" / "order"
TOLERANCE = order.SECOND_CHECK_TOLERANCE_PS


def run_folder(tmp_path, log=None, wave=None):
    """A copy of the case run, with its log or waveform replaced."""
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.log").write_text(log if log is not None else (CASES / "schematic_tt.txt").read_text())
    (folder / "order_gp2.txt").write_text(wave if wave is not None else (CASES / "order_gp2.txt").read_text())
    return folder


def with_line(name, line):
    """The case log with the line printing name replaced."""
    lines = (CASES / "schematic_tt.txt").read_text().splitlines()
    index = next(i for i, text in enumerate(lines) if text.startswith(f"{name} ="))
    lines[index:index + 1] = [line] if line is not None else []
    return "\n".join(lines) + "\n"


def shifted_wave(picoseconds):
    """The case waveform with GP2's falling ramp after A rises moved in time."""
    lines = (CASES / "order_gp2.txt").read_text().splitlines()
    out = [lines[0]]
    for line in lines[1:]:
        time, a, gate = (float(word) for word in line.split())
        if 10.5e-9 < time < 12e-9:
            time += picoseconds * 1e-12
        out.append(f" {time:.10e}  {a:.10e}  {gate:.10e} ")
    return "\n".join(out) + "\n"


def printed(output):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.splitlines() if " = " in line)}


def case_figures():
    return order.read_printed((CASES / "schematic_tt.txt").read_text(), order.printed_names())


def test_a_run_gives_its_least_gaps(tmp_path, capsys):
    assert order.post(run_folder(tmp_path)) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["min_gap_ps"] == pytest.approx(329.00)
    assert figures["bbm_gap_ps"] == pytest.approx(112.14)
    assert figures["en1_gap12_ps"] == pytest.approx(415.50)
    assert abs(figures["second_gp2_ps"]) < 0.01


def test_the_folder_comes_from_signoff(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path)))
    assert order.main([]) == 0
    assert "min_gap_ps = 329.00" in capsys.readouterr().out
    monkeypatch.delenv("SIGNOFF_DIR")
    assert order.main([]) == 1


def test_the_least_gap_is_taken_over_all_events_in_both_orders():
    figures = case_figures()
    figures["t_en0_n3_ns"] = figures["t_en0_n2_ns"] + 0.200
    figures["t_arise_p3_ns"] = figures["t_arise_p2_ns"] + 0.250
    gaps, _ = order.event_gaps_ps(figures)
    assert min(gaps, key=gaps.get) == "en0_gap23"
    figures["t_arise_p3_ns"] = figures["t_arise_p2_ns"] + 0.150
    gaps, _ = order.event_gaps_ps(figures)
    assert min(gaps, key=gaps.get) == "arise_gap23"
    assert gaps["arise_gap23"] == pytest.approx(150.0)


def test_the_least_break_before_make_is_taken_in_both_orders():
    figures = case_figures()
    _, bbm = order.event_gaps_ps(figures)
    assert min(bbm, key=bbm.get) == "afall_bbm"
    figures["t_arise_p1_ns"] = figures["t_arise_n3off_ns"] + 0.050
    _, bbm = order.event_gaps_ps(figures)
    assert min(bbm, key=bbm.get) == "arise_bbm"
    assert bbm["arise_bbm"] == pytest.approx(50.0)


def test_a_segment_out_of_order_gives_a_negative_least_gap(tmp_path, capsys):
    figures = case_figures()
    log = with_line("t_en1_p2_ns", f"t_en1_p2_ns = {figures['t_en1_p1_ns'] - 0.010:.10e}")
    assert order.post(run_folder(tmp_path, log=log)) == 0
    assert printed(capsys.readouterr().out)["min_gap_ps"] == pytest.approx(-10.0)


@pytest.mark.parametrize("line, message", [
    (None, "t_afall_n2_ns: no crossing"),
    ("t_afall_n2_ns = ", "t_afall_n2_ns: no crossing"),
    ("t_afall_n2_ns = 3.0920070000e+0x", "cannot read"),
    ("t_afall_n2_ns = nan", "not a number"),
])
def test_a_missing_or_garbled_crossing_fails_the_run(tmp_path, capsys, line, message):
    assert order.post(run_folder(tmp_path, log=with_line("t_afall_n2_ns", line))) == 1
    assert message in capsys.readouterr().err


def test_a_crossing_printed_twice_fails_the_run(tmp_path, capsys):
    log = (CASES / "schematic_tt.txt").read_text() + "t_arise_p1_ns = 1.0616930000e+01\n"
    assert order.post(run_folder(tmp_path, log=log)) == 1
    assert "printed twice" in capsys.readouterr().err


def test_a_missing_log_fails_the_run(tmp_path, capsys):
    folder = run_folder(tmp_path)
    (folder / "run.log").unlink()
    assert order.post(folder) == 1
    assert "run.log: missing" in capsys.readouterr().err


@pytest.mark.parametrize("name, value, passes", [
    ("z_en1_v", 0.329, True),
    ("z_en1_v", 0.331, False),
    ("z_en1_v", -0.331, False),
    ("z_en0_v", 2.971, True),
    ("z_en0_v", 2.969, False),
    ("z_en0_v", 3.631, False),
])
def test_z_must_sit_at_the_opposite_rail_before_en_rises(tmp_path, capsys, name, value, passes):
    log = with_line(name, f"{name} = {value}")
    assert order.post(run_folder(tmp_path, log=log)) == (0 if passes else 1)
    if not passes:
        assert "did not leave Z at the opposite rail" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["z_en1_v", "z_en0_v", "vdd_v"])
def test_a_missing_level_fails_the_run(tmp_path, capsys, name):
    assert order.post(run_folder(tmp_path, log=with_line(name, None))) == 1
    assert f"{name}: not printed" in capsys.readouterr().err


@pytest.mark.parametrize("picoseconds, passes", [
    (TOLERANCE - 0.1, True),
    (-(TOLERANCE - 0.1), True),
    (TOLERANCE + 0.1, False),
    (-(TOLERANCE + 0.1), False),
])
def test_the_waveform_must_agree_with_the_printed_time(tmp_path, capsys, picoseconds, passes):
    assert order.post(run_folder(tmp_path, wave=shifted_wave(picoseconds))) == (0 if passes else 1)
    if not passes:
        assert "ps apart" in capsys.readouterr().err


@pytest.mark.parametrize("time_ns", [
    22.06468,       # twice the time of the case run
    30.4,           # GP2 turning off after A falls
])
def test_a_doubled_or_wrong_edge_time_fails_the_second_check(tmp_path, capsys, time_ns):
    log = with_line("t_arise_p2_ns", f"t_arise_p2_ns = {time_ns}")
    assert order.post(run_folder(tmp_path, log=log)) == 1
    assert "ps apart" in capsys.readouterr().err


def garbled_waves():
    """Each damaged waveform with the reason it must give."""
    good = (CASES / "order_gp2.txt").read_text()
    header, *rows = good.splitlines()
    return {
        "empty": ("", "empty"),
        "no header": ("\n".join(rows), "header"),
        "another node": (good.replace("v(x1.gp2)", "v(x1.gp3)"), "header"),
        "a short row": (good.replace(rows[4], rows[4].rsplit(maxsplit=1)[0]), "unreadable row"),
        "a word": (good.replace(rows[4], rows[4].replace("3.3000000000e+00", "3.3OOOOOOOOOe+00", 1)),
                   "unreadable row"),
        "a nan": (good.replace(rows[4], rows[4].replace("3.3000000000e+00", "nan", 1)), "not finite"),
        "one point": (header + "\n" + rows[0] + "\n", "rows do not hold"),
        "time backwards": (good.replace(rows[5], rows[5].replace("3.0000000000e-08", "1.0000000000e-09", 1)),
                           "time runs backwards"),
        "no A rise": (header + "\n" + "\n".join(row.replace("3.3000000000e+00  ", "0.0000000000e+00  ", 1)
                                                 for row in rows) + "\n", "A never rises"),
        "no GP2 fall": (header + "\n" + "\n".join(row.rsplit(maxsplit=1)[0] + "  3.3000000000e+00"
                                                   for row in rows) + "\n", "GP2 never falls"),
    }


@pytest.mark.parametrize("case", list(garbled_waves()))
def test_a_garbled_waveform_fails_the_run(tmp_path, capsys, case):
    wave, message = garbled_waves()[case]
    assert order.post(run_folder(tmp_path, wave=wave)) == 1
    error = capsys.readouterr().err
    assert "order_gp2.txt" in error and message in error


def test_a_missing_waveform_fails_the_run(tmp_path, capsys):
    folder = run_folder(tmp_path)
    (folder / "order_gp2.txt").unlink()
    assert order.post(folder) == 1
    assert "no waveform file" in capsys.readouterr().err


def test_crossings_are_found_in_their_direction_after_a_time():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    assert order.first_crossing(time, values, 1.0, rising=True) == pytest.approx(0.5)
    assert order.first_crossing(time, values, 1.0, rising=False) == pytest.approx(1.5)
    assert order.first_crossing(time, values, 1.0, rising=True, after=1.0) == pytest.approx(2.5)
    assert order.first_crossing(time, values, 1.0, rising=False, after=3.6) is None


def test_break_before_make_bounds_are_a_quarter_of_the_designed_spacing():
    assert order.bbm_bound_ps(X4, "tt") == pytest.approx(82.25)
    assert order.bbm_bound_ps(X4, "ss") == pytest.approx(125.25)
    assert order.bbm_bound_ps(X8, "tt") == pytest.approx(89.0)
    assert order.bbm_bound_ps(X8, "ss") == pytest.approx(135.5)
    with pytest.raises(order.OrderError, match="nokit"):
        order.bbm_bound_ps(X4, "nokit")


@pytest.mark.parametrize("cell", [X4, X8])
def test_a_break_before_make_one_step_under_the_bound_fails(cell):
    bound = order.bbm_bound_ps(cell, "ss")
    assert order.judge_break_before_make([bound], cell, "ss").met
    assert not order.judge_break_before_make([bound - 0.01], cell, "ss").met
    assert order.judge_break_before_make([300.0, bound - 0.01], cell, "ss").least_gap_ps == bound - 0.01
    assert order.judge_break_before_make([bound - 0.01, 300.0], cell, "ss").least_gap_ps == bound - 0.01
    with pytest.raises(order.OrderError):
        order.judge_break_before_make([], cell, "tt")


def test_the_spec_rows_hold_the_bounds_of_each_driver():
    with open(ROOT / "signoff" / "hvcol.toml", "rb") as file:
        rows = {row["name"]: row for row in tomllib.load(file)["spec"]}
    for cell, suffix in ((X4, ""), (X8, "_x8")):
        for corner in ("tt", "ss"):
            gap, bbm = rows[f"min_gap{suffix}_{corner}"], rows[f"bbm_gap{suffix}_{corner}"]
            print(f"{cell} at {corner}: min_gap {gap['min']} ps, bbm_gap {bbm['min']} ps")
            assert gap["min"] == pytest.approx(order.gap_bound_ps(cell, corner))
            assert bbm["min"] == pytest.approx(order.bbm_bound_ps(cell, corner))
            assert gap["corners"] == bbm["corners"] == [corner]
            assert gap["cell"] == bbm["cell"] == cell


def test_the_x8_deck_runs_the_x4_events_on_its_own_cell_and_load():
    ours = [line for line in (ROOT / "benches" / "order_x8.sp").read_text().splitlines() if not line.startswith("*")]
    theirs = [line for line in (ROOT / "benches" / "order.sp").read_text().splitlines() if not line.startswith("*")]
    changed = [(a, b) for a, b in zip(theirs, ours) if a != b]
    print(changed)
    assert len(ours) == len(theirs)
    assert changed == [
        ("Turn-on order of the HVCOLDRV_X4 segments", "Turn-on order of the HVCOLDRV_X8 segments"),
        ("x1 a en z vdd vss HVCOLDRV_X4", "x1 a en z vdd vss HVCOLDRV_X8"),
        ("cl z 0 2p", "cl z 0 5p"),
    ]
    assert "tran 5p 115n 0 20p" in ours


# The mismatch decks: A edges alone at the nominal thresholds of tt

MISMATCH_DECKS = {X4: ROOT / "benches" / "order_mismatch.sp", X8: ROOT / "benches" / "order_mismatch_x8.sp"}


def a_edge_log(z_afall="3.2973"):
    """The case log cut to the A edges, as a mismatch deck prints them, with Z before A falls."""
    lines = [line for line in (CASES / "schematic_tt.txt").read_text().splitlines()
             if not line.startswith(("t_en", "z_en"))]
    if z_afall is not None:
        lines.append(f"z_afall_v = {z_afall}")
    return "\n".join(lines) + "\n"


def test_an_a_edge_run_gives_the_gaps_of_the_a_edges_alone(tmp_path, capsys):
    assert order.post(run_folder(tmp_path, log=a_edge_log()), order.A_EVENTS) == 0
    figures = printed(capsys.readouterr().out)
    print(figures)
    assert set(figures) == {"arise_gap12_ps", "arise_gap23_ps", "afall_gap12_ps", "afall_gap23_ps",
                            "arise_bbm_ps", "afall_bbm_ps", "second_gp2_ps", "min_gap_ps", "bbm_gap_ps"}
    assert figures["min_gap_ps"] == min(figures[name] for name in figures if "_gap" in name and "min" not in name
                                        and "bbm" not in name)
    assert figures["bbm_gap_ps"] == min(figures["arise_bbm_ps"], figures["afall_bbm_ps"])


def test_the_a_edge_post_is_chosen_on_the_command_line(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, log=a_edge_log())))
    assert order.main(["--edges", "a"]) == 0
    assert "events arise, afall" in capsys.readouterr().out


def test_the_full_post_fails_on_an_a_edge_run(tmp_path, capsys):
    assert order.post(run_folder(tmp_path, log=a_edge_log())) == 1
    assert "z_en1_v: not printed" in capsys.readouterr().err


@pytest.mark.parametrize("value, passes", [("2.971", True), ("2.969", False), ("3.631", False), (None, False)])
def test_z_must_sit_at_vdd_before_a_falls(tmp_path, capsys, value, passes):
    assert order.post(run_folder(tmp_path, log=a_edge_log(value)), order.A_EVENTS) == (0 if passes else 1)
    if not passes:
        assert "z_afall_v" in capsys.readouterr().err


def test_a_missing_a_edge_crossing_fails(tmp_path, capsys):
    log = "\n".join(line for line in a_edge_log().splitlines() if not line.startswith("t_afall_n3_ns"))
    assert order.post(run_folder(tmp_path, log=log), order.A_EVENTS) == 1
    assert "t_afall_n3_ns: no crossing" in capsys.readouterr().err


def deck_params(path):
    params = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0] == ".param":
            name, value = words[1].split("=")
            params[name] = float(value)
    return params


def test_the_mismatch_decks_time_at_the_thresholds_the_probes_measure_at_tt(tmp_path):
    from hvcol.characterise import spice

    # measure the probes of benches/order.sp at tt
    deck = """Threshold probes of the order bench at tt
.lib cornerMOShv.lib mos_tt
.temp 25
.param vdd=3.3
vdd vdd 0 {vdd}
vdn dn 0 0.1
vgn gn 0 0
xprobe_n dn gn 0 0 sg13_hv_nmos w=1u l=0.45u
vdp dp 0 {vdd-0.1}
vgp gp 0 {vdd}
xprobe_p dp gp vdd vdd sg13_hv_pmos w=1u l=0.45u
.control
set num_threads=1
dc vgn 0 3.6 1m
let idn = -i(vdn)
meas dc vtn find v(gn) when idn=0.222e-6
set vtn_value = $&vtn
dc vgp 3.6 0 -1m
let idp = i(vdp)
meas dc vgp_on find v(gp) when idp=0.222e-6
let vtp_probe = 3.3 - vgp_on
let vtn_probe = $vtn_value
echo "vtn_probe = $&vtn_probe"
echo "vtp_probe = $&vtp_probe"
.endc
.end
"""
    folder = spice.prepare(tmp_path / "probes")
    measured = spice.figures(spice.run(deck, folder, "probes"), ["vtn_probe", "vtp_probe"])
    print(f"probes at tt: {measured}")
    for cell, path in MISMATCH_DECKS.items():
        params = deck_params(path)
        print(f"{path.name}: {params}")
        assert params["vtn_on"] == pytest.approx(measured["vtn_probe"], abs=0.5e-3)
        assert params["vtp_on"] == pytest.approx(measured["vtp_probe"], abs=0.5e-3)


def test_the_mismatch_decks_step_at_a_fifth_of_their_input_edges():
    for cell, path in MISMATCH_DECKS.items():
        text = path.read_text()
        edges = [float(later[:-1]) - float(earlier[:-1]) for earlier, later in
                 zip(*[iter(text.split("pwl(")[1].split(")")[0].split()[2::2])] * 2)]
        tran = next(line.split() for line in text.splitlines() if line.startswith("tran "))
        print(f"{path.name}: input edges {edges} ns, largest step {tran[4]}")
        assert tran[4] == "20p"
        assert all(edge == pytest.approx(0.1) for edge in edges)


def test_the_x8_mismatch_deck_runs_the_x4_deck_on_its_own_cell_and_load():
    ours = [line for line in MISMATCH_DECKS[X8].read_text().splitlines() if not line.startswith("*")]
    theirs = [line for line in MISMATCH_DECKS[X4].read_text().splitlines() if not line.startswith("*")]
    changed = [(a, b) for a, b in zip(theirs, ours) if a != b]
    print(changed)
    assert len(ours) == len(theirs)
    assert changed == [
        ("Turn-on order of the HVCOLDRV_X4 segments under mismatch, A edges",
         "Turn-on order of the HVCOLDRV_X8 segments under mismatch, A edges"),
        ("x1 a en z vdd vss HVCOLDRV_X4", "x1 a en z vdd vss HVCOLDRV_X8"),
        ("cl z 0 2p", "cl z 0 5p"),
    ]


def test_the_mismatch_rows_hold_the_tt_bounds_over_30_samples():
    with open(ROOT / "signoff" / "hvcol.toml", "rb") as file:
        config = tomllib.load(file)
    rows = {row["name"]: row for row in config["spec"]}
    benches = {bench["name"]: bench for bench in config["bench"]}
    for cell, suffix in ((X4, ""), (X8, "_x8")):
        gap, bbm = rows[f"min_gap_mismatch{suffix}_tt"], rows[f"bbm_gap_mismatch{suffix}_tt"]
        print(f"{cell}: {gap}, {bbm}")
        assert gap["min"] == pytest.approx(order.gap_bound_ps(cell, "tt"))
        assert bbm["min"] == pytest.approx(order.bbm_bound_ps(cell, "tt"))
        assert gap["samples"] == bbm["samples"] == 30
        assert gap["corners"] == bbm["corners"] == ["tt"]
        assert gap["cell"] == bbm["cell"] == cell
        assert "statistic" not in gap and "statistic" not in bbm
        bench = benches[f"order_mismatch{suffix}"]
        assert gap["figure"] == f"order_mismatch{suffix}.min_gap_ps"
        assert bench["post"] == "python3 -m hvcol.benches.order --edges a"
