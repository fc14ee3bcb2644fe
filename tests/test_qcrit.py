"""Critical-charge bench and its second check."""
import math

import pytest

from hvcol.benches import qcrit
from hvcol.benches.shoot import corner_header, schematic_netlist
from hvcol.characterise import spice
from tests.conftest import ROOT

CASES = ROOT / "tests" / "cases" / "qcrit"
CDL = ROOT / "cdl" / "HVHITLAT_X1.cdl"
PAIRS = CASES / "HVHITLAT_X1_pairs.cdl"
LATCH = qcrit.HIT_LATCH
RESOLUTION = qcrit.CEILING_FC ** (1 / 2 ** qcrit.STEPS)


# Strike pulse

def test_the_pulse_factor_carries_the_charge():
    pulse = qcrit.Pulse()
    assert pulse.amplitude(45.0) == pytest.approx(1e-3)

    # the integral of the two exponentials, by hand
    assert pulse.amplitude(100.0) * (pulse.fall - pulse.rise) * 1e15 == pytest.approx(100.0)


@pytest.mark.parametrize("charge", [1.0, 100.0, 500.0])
def test_the_pulse_carries_its_charge_in_ngspice(tmp_path, charge):
    pulse = qcrit.Pulse()
    stop = 1e-9
    deck = ("Charge of the strike pulse\n"
            "vdd vdd 0 3.3\n"
            "vsense node 0 0\n"
            f"{pulse.source('istrike1', 'vdd', 'node', charge, 0.1e-9)}\n"
            ".control\n"
            "set num_threads=1\n"
            f"tran {pulse.step:.6e} {stop:.6e} 0 {pulse.step:.6e}\n"
            f"meas tran carried integ i(vsense) from=0 to={stop:.6e}\n"
            "meas tran peak max i(vsense)\n"
            "let charge_fc = carried * 1e15\n"
            "let peak_ma = peak * 1e3\n"
            "print charge_fc peak_ma\n"
            ".endc\n"
            ".end\n")
    found = spice.figures(spice.run(deck, tmp_path, "pulse"), ["charge_fc", "peak_ma"])
    print(f"{charge} fC drawn: {found['charge_fc']:.4f} fC carried into the node, peak {found['peak_ma']:.4f} mA")

    # the charge at the bench's largest step, within 1 %, flowing into the node
    assert found["charge_fc"] == pytest.approx(charge, rel=0.01)

    # the peak of the two exponentials, 12.8 ps after the start
    at = math.log(pulse.fall / pulse.rise) * pulse.rise * pulse.fall / (pulse.fall - pulse.rise)
    peak = pulse.amplitude(charge) * (math.exp(-at / pulse.fall) - math.exp(-at / pulse.rise)) * 1e3
    assert found["peak_ma"] == pytest.approx(peak, rel=0.05)


def test_a_node_at_1_is_discharged_and_a_node_at_0_charged():
    at_one = qcrit.strike_sources(LATCH, qcrit.Strike("single", ("x1",), 1), 100.0, qcrit.Pulse())
    at_zero = qcrit.strike_sources(LATCH, qcrit.Strike("single", ("x1",), 0), 100.0, qcrit.Pulse())
    print(at_one, at_zero)
    assert at_one.startswith("istrike1 x1.x1 vss exp(0 2.222222222e-03 1.500000e-09 5.000000e-12 1.500000e-09")
    assert at_zero.startswith("istrike1 vdd x1.x1 exp(0 2.222222222e-03 ")


def test_a_pair_strike_puts_half_the_charge_on_each_node_at_once():
    text = qcrit.strike_sources(LATCH, qcrit.Strike("pair", ("x2", "x4"), 1), 100.0, qcrit.Pulse())
    lines = text.splitlines()
    assert [line.split()[:3] for line in lines] == [["istrike1", "vdd", "x1.x2"], ["istrike2", "vdd", "x1.x4"]]
    half = qcrit.Pulse().amplitude(50.0)
    assert all(f"exp(0 {half:.9e} 1.500000e-09 " in line for line in lines)


def test_a_strike_on_q_goes_on_the_port():
    text = qcrit.strike_sources(LATCH, qcrit.Strike("output", ("q",), 1), 10.0, qcrit.Pulse())
    assert text.startswith("istrike1 q vss exp(")


# Strikes and names

def test_the_hit_latch_has_every_strike_once():
    found = qcrit.strikes(LATCH)
    kinds = [strike.kind for strike in found]
    assert (kinds.count("single"), kinds.count("pair"), kinds.count("open"), kinds.count("output")) == (8, 4, 8, 2)
    assert (kinds.count("control"), kinds.count("opposite"), kinds.count("glitch")) == (12, 8, 8)
    names = [strike.name(LATCH) for strike in found]
    assert len(set(names)) == len(names)
    assert "qcrit_X1_1_fC" in names and "qcrit_X2_0_fC" in names
    assert {"qcrit_pair_x1x3_1_fC", "qcrit_pair_x1x3_0_fC", "qcrit_pair_x2x4_1_fC", "qcrit_pair_x2x4_0_fC"} <= set(names)
    assert {"qcrit_g1_X4_1_fC", "qcrit_q_0_fC"} <= set(names)


def test_the_pairs_hold_one_value_each():
    assert LATCH.pairs() == [("x1", "x3"), ("x2", "x4")]
    assert [LATCH.held(node, 1) for node in ("x1", "x2", "x3", "x4", "q")] == [1, 0, 1, 0, 1]
    with pytest.raises(qcrit.QcritError, match="hold different values"):
        qcrit.Strike("pair", ("x1", "x2"), 1).name(LATCH)


def netlist_text():
    return schematic_netlist(CDL.read_text())


def test_the_deck_writes_the_state_and_strikes_after_it(tmp_path):
    ports = qcrit.check_netlist(netlist_text(), LATCH)
    hold = qcrit.deck(LATCH, ports, qcrit.Strike("single", ("x1",), 1), 10.0, tmp_path / "h", tmp_path / "n",
                      qcrit.Pulse(), "Title")
    lines = hold.splitlines()
    assert lines[0] == "Title"
    assert "x1 d g rn q vdd vss HVHITLAT_X1" in lines
    assert "vd d 0 pwl(0 0 5.000000e-11 0 1.000000e-10 {vdd})" in lines
    assert "vg g 0 pwl(0 {vdd} 4.500000e-10 {vdd} 5.000000e-10 0)" in lines
    assert "vrn rn 0 {vdd}" in lines
    assert not any(line.startswith((".ic", ".nodeset")) for line in lines)
    assert qcrit.HOLD_AT_S + qcrit.EDGE_S < qcrit.STRIKE_AT_S - qcrit.BEFORE_S

    # with G = 1 the gate stays open, and the state 0 is written from 1
    open_gate = qcrit.deck(LATCH, ports, qcrit.Strike("open", ("x2",), 0), 10.0, tmp_path / "h", tmp_path / "n",
                           qcrit.Pulse(), "Title").splitlines()
    assert "vg g 0 {vdd}" in open_gate
    assert "vd d 0 pwl(0 {vdd} 5.000000e-11 {vdd} 1.000000e-10 0)" in open_gate


# Netlist

def test_a_missing_storage_node_fails():
    text = netlist_text().replace(" X3 ", " X3B ")
    with pytest.raises(qcrit.QcritError, match="no storage node X3 in the netlist$"):
        qcrit.check_netlist(text, LATCH)


def test_an_extracted_node_in_pieces_needs_its_own_name():
    pieces = netlist_text().replace(" X4 ", " X4__1 ")
    with pytest.raises(qcrit.QcritError, match=r"no storage node X4 in the netlist \(only its pieces x4__1\)"):
        qcrit.check_netlist(pieces, LATCH)

    # one piece keeping the name is enough
    text = pieces.replace(".ENDS", "R9 X4 X4__1 10\n.ENDS")
    assert qcrit.check_netlist(text, LATCH) == ["d", "g", "rn", "q", "vdd", "vss"]


def test_wrong_ports_or_a_missing_cell_fail():
    with pytest.raises(qcrit.QcritError, match="ports d g q vdd vss"):
        qcrit.check_netlist(netlist_text().replace("D G RN Q VDD VSS", "D G Q VDD VSS"), LATCH)
    with pytest.raises(qcrit.QcritError, match="no .subckt"):
        qcrit.check_netlist(netlist_text().replace("HVHITLAT_X1", "OTHER"), LATCH)


def test_a_missing_netlist_fails(tmp_path, capsys):
    for missing in (tmp_path / "none.spice", tmp_path / "none.cdl"):
        assert qcrit.main(["--cell", "HVHITLAT_X1", "--corner", "tt", "--netlist", str(missing),
                           "--folder", str(tmp_path / "run")]) == 1
        assert f"no netlist {missing}" in capsys.readouterr().err


def test_the_bench_needs_signoff_and_a_known_cell(monkeypatch, tmp_path, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    assert qcrit.main(["--cell", "HVHITLAT_X1"]) == 1
    assert "not set" in capsys.readouterr().err

    # signoff's netlist missing
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(corner_header("tt", tmp_path)))
    assert qcrit.main(["--cell", "HVHITLAT_X1"]) == 1
    assert "no netlist" in capsys.readouterr().err
    assert qcrit.main(["--cell", "HVINV_X1"]) == 1
    assert "no storage nodes known for HVINV_X1" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        qcrit.main(["--second-check", "--cell", "HVHITLAT_X1"])


# Reading a run

def reading(before=None, after=None, low=None, high=None, vdd=3.3, state=1):
    """A drawn reading of the hit latch written with state, quiet unless told otherwise."""
    rest = {node: LATCH.held(node, state) * vdd for node in LATCH.watched()}
    return qcrit.Reading(vdd, {**rest, **(before or {})}, {**rest, **(after or {})},
                         {**rest, **(low or {})}, {**rest, **(high or {})})


def log_of(got: qcrit.Reading) -> str:
    lines = [f"vdd_level = {got.vdd:e}"]
    for node in LATCH.watched():
        for when in ("before", "after", "low", "high"):
            lines.append(f"{node}_{when} = {getattr(got, when)[node]:e}")
    return "\n".join(lines) + "\n"


def test_printed_readings_are_read_back():
    got = reading(low={"x1": -1.25})
    assert qcrit.reading(log_of(got), LATCH) == got


@pytest.mark.parametrize("change", [
    ("x2_after = ", "x2_after = 3.2.1 "),
    ("x2_after = ", "x2_after: "),
    ("q_low = ", "q_low = nan #"),
])
def test_a_garbled_printed_line_fails(change):
    text = log_of(reading())
    with pytest.raises(qcrit.QcritError, match="printed 0 times|not a finite number"):
        qcrit.reading(text.replace(*change), LATCH)


def test_a_missing_or_repeated_line_fails():
    text = log_of(reading())
    with pytest.raises(qcrit.QcritError, match="x3_high printed 0 times"):
        qcrit.reading("\n".join(line for line in text.splitlines() if not line.startswith("x3_high")), LATCH)
    with pytest.raises(qcrit.QcritError, match="x3_high printed 2 times"):
        qcrit.reading(text + "x3_high = 3.3\n", LATCH)


# Judging a run

SINGLE = qcrit.Strike("single", ("x1",), 1)
BAND = 3.3 * qcrit.SETTLED_BAND


def test_a_quiet_run_holds_and_a_flipped_node_upsets():
    assert not qcrit.judge(LATCH, SINGLE, reading(low={"x1": 1.0})).upset
    flipped = reading(low={"x1": -2.0}, after={"x1": 0.0, "x2": 3.3, "x3": 0.0, "x4": 3.3, "q": 0.0})
    assert qcrit.judge(LATCH, SINGLE, flipped).upset

    # a plain pair flips alone: one node of the other value is an upset too
    assert qcrit.judge(LATCH, qcrit.Strike("single", ("x3",), 1), reading(after={"x3": 0.0, "x4": 3.3})).upset


def test_a_node_just_outside_its_band_when_read_is_undecided():
    assert not qcrit.judge(LATCH, SINGLE, reading(after={"x2": 0.99 * BAND})).upset
    with pytest.raises(qcrit.QcritError, match="X2 is .* within 0.33 V of neither rail: undecided"):
        qcrit.judge(LATCH, SINGLE, reading(after={"x2": 1.01 * BAND}))
    assert qcrit.judge(LATCH, SINGLE, reading(after={"x2": 3.3 - 0.99 * BAND})).upset


def test_a_state_just_outside_its_band_before_the_strike_fails():
    band = 3.3 * qcrit.WRITTEN_BAND
    qcrit.judge(LATCH, SINGLE, reading(before={"x4": 0.99 * band}))
    with pytest.raises(qcrit.QcritError, match="X4 is .* the state was not written"):
        qcrit.judge(LATCH, SINGLE, reading(before={"x4": 1.01 * band}))


@pytest.mark.parametrize("state, node, reading_of, passes", [
    (1, "x1", {"low": {"x1": 1.64}}, True),
    (1, "x1", {"low": {"x1": 1.66}}, False),
    (1, "x2", {"high": {"x2": 1.66}}, True),
    (1, "x2", {"high": {"x2": 1.64}}, False),
    (0, "x1", {"high": {"x1": 1.66}}, True),
    (0, "x1", {"low": {"x1": -5.0}}, False),
])
def test_the_struck_node_passes_vdd_half_towards_the_other_value(state, node, reading_of, passes):
    outcome = qcrit.judge(LATCH, qcrit.Strike("single", (node,), state), reading(state=state, **reading_of))
    print(outcome)
    assert outcome.passes is passes


def test_a_pair_passes_only_when_both_nodes_do():
    pair = qcrit.Strike("pair", ("x1", "x3"), 1)
    both = qcrit.judge(LATCH, pair, reading(low={"x1": 1.0, "x3": 1.2}))
    assert both.passes and both.excursions == pytest.approx({"x1": 2.3, "x3": 2.1})
    assert not qcrit.judge(LATCH, pair, reading(low={"x1": 1.0, "x3": 2.0})).passes


def test_with_g_open_a_glitch_on_q_upsets():
    strike = qcrit.Strike("open", ("x2",), 1)
    assert not qcrit.judge(LATCH, strike, reading(high={"x2": 3.0}, low={"q": 1.66})).upset
    assert qcrit.judge(LATCH, strike, reading(high={"x2": 3.0}, low={"q": 1.64})).upset


def test_a_strike_on_q_glitches_and_must_not_flip_the_state():
    strike = qcrit.Strike("output", ("q",), 0)
    assert not qcrit.judge(LATCH, strike, reading(state=0, high={"q": 1.64})).upset
    assert qcrit.judge(LATCH, strike, reading(state=0, high={"q": 1.66})).upset
    flipped = reading(state=0, high={"q": 5.0}, after={"x1": 3.3, "x2": 0.0, "x3": 3.3, "x4": 0.0, "q": 3.3})
    with pytest.raises(qcrit.QcritError, match="a strike on Q flipped X1, X2, X3, X4, Q"):
        qcrit.judge(LATCH, strike, flipped)


# Search on a made-up upset function

def made_up(threshold, passes=True):
    """An upset from threshold on, counting its runs."""
    calls = []

    def probe(charge):
        calls.append(charge)
        return qcrit.Outcome(charge >= threshold, passes or charge < qcrit.CEILING_FC, {"x1": 1.0})
    return probe, calls


@pytest.mark.parametrize("threshold", [1.01, 37.3, 95.9, 499.0])
def test_the_search_converges_within_its_resolution(threshold):
    probe, calls = made_up(threshold)
    result = qcrit.search(probe)
    print(threshold, result)
    low, high = result.bracket
    assert low < threshold <= high
    assert high / low == pytest.approx(RESOLUTION, rel=1e-9)
    assert RESOLUTION < 1.025
    assert result.charge_fc == low and result.flag == ""
    assert len(calls) == result.runs == 10 and calls[:2] == [qcrit.CEILING_FC, qcrit.FLOOR_FC]


def test_no_upset_at_the_ceiling_reads_as_the_ceiling():
    probe, calls = made_up(qcrit.CEILING_FC * 1.0001)
    result = qcrit.search(probe)
    assert (result.charge_fc, result.flag, calls) == (qcrit.CEILING_FC, qcrit.CEILING, [qcrit.CEILING_FC])
    assert qcrit.describe(result) == "reaches the ceiling, 500 fC"

    # just under the ceiling the search runs its full count
    assert qcrit.search(made_up(qcrit.CEILING_FC * 0.9999)[0]).flag == ""


def test_an_upset_at_the_floor_reads_as_the_floor():
    probe, calls = made_up(qcrit.FLOOR_FC)
    result = qcrit.search(probe)
    assert (result.charge_fc, result.flag, len(calls)) == (qcrit.FLOOR_FC, qcrit.FLOOR, 2)
    assert qcrit.describe(result) == "upsets at the floor, 1 fC"
    assert qcrit.search(made_up(qcrit.FLOOR_FC * 1.0001)[0]).flag == ""


def test_a_struck_node_short_of_vdd_half_at_the_ceiling_fails():
    for threshold in (1e9, 37.3):
        probe, calls = made_up(threshold, passes=False)
        with pytest.raises(qcrit.QcritError, match="does not pass VDD/2 .*wrong net or of the wrong sign"):
            qcrit.search(probe)
        assert calls == [qcrit.CEILING_FC]


def test_a_search_without_a_range_fails():
    with pytest.raises(qcrit.QcritError, match="do not bound a search"):
        qcrit.search(made_up(10.0)[0], floor=500.0, ceiling=1.0)


def result(charge):
    return qcrit.Result(charge, "", (charge, charge * RESOLUTION), 10)


def test_the_least_is_taken_in_either_order():
    assert qcrit.least({"a": result(96.0), "b": result(111.0)})[0] == "a"
    assert qcrit.least({"b": result(111.0), "a": result(96.0)})[0] == "a"
    assert qcrit.least({"a": result(96.0), "b": result(96.0)})[0] == "a"
    with pytest.raises(qcrit.QcritError, match="no critical charge"):
        qcrit.least({})


def test_the_rows_are_the_least_of_their_strikes():
    results = {strike: result(500.0) for strike in qcrit.strikes(LATCH)}
    results[qcrit.Strike("pair", ("x2", "x4"), 0)] = result(111.0)
    results[qcrit.Strike("pair", ("x1", "x3"), 0)] = result(135.0)
    results[qcrit.Strike("single", ("x3",), 1)] = result(400.0)
    found = dict(qcrit.figures(LATCH, results))
    print(found)
    assert (found["qcrit_single_fC"], found["qcrit_pair_fC"]) == (400.0, 111.0)
    assert (found["qcrit_pair_x1x3_fC"], found["qcrit_pair_x2x4_fC"]) == (135.0, 111.0)
    assert (found["qcrit_g1_fC"], found["qcrit_q_fC"]) == (500.0, 500.0)


# Runs through ngspice

def bench_on(tmp_path, cdl, corner="tt"):
    folder = spice.prepare(tmp_path / corner)
    netlist = qcrit.prepared_netlist(cdl, folder)
    return qcrit.Bench(LATCH, corner_header(corner, folder), netlist, folder, corner)


def test_a_dice_node_reaches_the_ceiling(tmp_path):
    runner = bench_on(tmp_path, CDL)
    result = runner.search(qcrit.Strike("single", ("x2",), 0))
    assert (result.charge_fc, result.flag, runner.runs) == (qcrit.CEILING_FC, qcrit.CEILING, 1)


def test_a_pulse_of_the_wrong_sign_fails_at_the_ceiling(tmp_path, monkeypatch):
    runner = bench_on(tmp_path, CDL)
    right = qcrit.strike_sources

    def wrong(latch, strike, charge, pulse):
        return right(latch, qcrit.Strike(strike.kind, strike.nodes, 1 - strike.state), charge, pulse)
    monkeypatch.setattr(qcrit, "strike_sources", wrong)
    with pytest.raises(qcrit.QcritError, match="does not pass VDD/2"):
        runner.search(qcrit.Strike("single", ("x2",), 0))


def test_plain_pairs_in_place_of_the_dice_read_far_below_the_ceiling(tmp_path):
    # X3 holding 1 is the least of the eight single strikes at tt and ss; the row over all
    # eight is at most its figure
    runner = bench_on(tmp_path, PAIRS)
    results = {strike: runner.search(strike) for strike in (qcrit.Strike("single", ("x3",), 1),)}
    found = dict(qcrit.figures(LATCH, results))
    print(found, runner.runs)
    assert found["qcrit_single_fC"] < 0.2 * qcrit.CEILING_FC


def test_the_second_check_holds(tmp_path, capsys):
    assert qcrit.main(["--second-check", "--folder", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    print(out)
    found = spice.figures(out, ["second_hand_fC", "second_qcrit_fC", "second_ratio"])
    assert 0.5 <= found["second_ratio"] <= 2.0


def test_the_second_check_on_equal_nodes_is_a_listed_miss(tmp_path):
    found = qcrit.second_figures(tmp_path, ROOT / "tests" / "cases" / "qcrit" / "plain_latch_equal.sp")
    ratio = found["qcrit_fc"] / found["hand_fc"]
    print(f"equal nodes: C_A {found['c_node_ff']:.3f} fF, hand {found['hand_fc']:.4g} fC, "
          f"Qcrit {found['qcrit_fc']:.4g} fC, ratio {ratio:.3f}")
    miss = qcrit.second_miss(found["qcrit_fc"], found["hand_fc"])
    if miss:
        pytest.xfail(f"listed miss project:second:qcrit_equal_nodes: {miss}")


@pytest.mark.parametrize("qcrit_fc, hand_fc, passes", [
    (137.0, 68.9, True), (138.0, 68.9, False), (34.5, 68.9, True), (34.4, 68.9, False),
    (0.0, 68.9, False), (math.nan, 68.9, False), (100.0, -1.0, False)])
def test_the_second_check_band_is_a_factor_of_two_either_way(qcrit_fc, hand_fc, passes):
    assert (qcrit.second_miss(qcrit_fc, hand_fc) == "") is passes


def test_the_hand_figure_needs_a_switching_point_inside_the_supply():
    assert qcrit.hand_figure(38e-15, 3.3, 1.5) == pytest.approx(68.4)
    with pytest.raises(qcrit.QcritError, match="give no hand figure"):
        qcrit.hand_figure(38e-15, 3.3, 3.4)


# Control nets

def test_a_control_net_is_struck_with_d_where_it_reaches_the_storage():
    # GE, GE_N, GE_S and R with D at the complement of the stored state; DB and DN at the state
    assert [LATCH.held(net, 1) for net in ("ge", "ge_n", "ge_s", "r", "db", "dn")] == [0, 1, 1, 0, 1, 0]
    assert [LATCH.held(net, 0) for net in ("ge", "ge_n", "ge_s", "r", "db", "dn")] == [0, 1, 1, 0, 0, 1]
    assert (LATCH.data("ge_n", 1), LATCH.data("db", 1)) == (0, 1)

    # a net at 1 is discharged, a net at 0 charged
    at_one = qcrit.strike_sources(LATCH, qcrit.Strike("control", ("ge_n",), 0), 100.0, qcrit.Pulse())
    at_zero = qcrit.strike_sources(LATCH, qcrit.Strike("control", ("ge",), 0), 100.0, qcrit.Pulse())
    assert at_one.split()[:3] == ["istrike1", "x1.ge_n", "vss"]
    assert at_zero.split()[:3] == ["istrike1", "vdd", "x1.ge"]


def test_d_moves_to_the_complement_after_g_falls_and_before_the_strike(tmp_path):
    ports = qcrit.check_netlist(netlist_text(), LATCH)
    lines = qcrit.deck(LATCH, ports, qcrit.Strike("control", ("ge_n",), 1), 10.0, tmp_path / "h", tmp_path / "n",
                       qcrit.Pulse(), "Title").splitlines()
    assert ("vd d 0 pwl(0 0 5.000000e-11 0 1.000000e-10 {vdd} 1.000000e-09 {vdd} 1.050000e-09 0)" in lines)
    assert qcrit.HOLD_AT_S + qcrit.EDGE_S < qcrit.CONTROL_DATA_AT_S
    assert qcrit.CONTROL_DATA_AT_S + qcrit.EDGE_S < qcrit.STRIKE_AT_S - qcrit.BEFORE_S

    # the struck net is read as well
    assert "meas tran ge_n_low min v(x1.ge_n) from=1.500000e-09 to=3.500000e-09" in lines

    # DB keeps D at the stored state
    same = qcrit.deck(LATCH, ports, qcrit.Strike("control", ("db",), 1), 10.0, tmp_path / "h", tmp_path / "n",
                      qcrit.Pulse(), "Title").splitlines()
    assert "vd d 0 pwl(0 0 5.000000e-11 0 1.000000e-10 {vdd})" in same


def test_a_missing_control_net_fails():
    text = netlist_text().replace(" GE_S ", " GE_T ")
    with pytest.raises(qcrit.QcritError, match="no control net GE_S in the netlist"):
        qcrit.check_netlist(text, LATCH)


def control_reading(state, net, **parts):
    got = reading(state=state, **{key: value for key, value in parts.items() if key != "net_low"})
    level = LATCH.held(net, state) * 3.3
    for when in ("before", "after", "low", "high"):
        getattr(got, when)[net] = level
    got.low[net] = parts.get("net_low", level)
    return got


def test_a_control_strike_upsets_when_the_state_flips():
    strike = qcrit.Strike("control", ("ge_n",), 1)
    quiet = qcrit.judge(LATCH, strike, control_reading(1, "ge_n", net_low=1.0))
    assert not quiet.upset and quiet.passes and quiet.excursions == pytest.approx({"ge_n": 2.3})
    flipped = control_reading(1, "ge_n", net_low=-1.0,
                              after={"x1": 0.0, "x2": 3.3, "x3": 0.0, "x4": 3.3, "q": 0.0})
    assert qcrit.judge(LATCH, strike, flipped).upset

    # a Q glitch alone is no upset of a control strike
    assert not qcrit.judge(LATCH, strike, control_reading(1, "ge_n", net_low=1.0, low={"q": 0.0})).upset

    # the struck net just short of VDD/2
    assert not qcrit.judge(LATCH, strike, control_reading(1, "ge_n", net_low=1.66)).passes


def test_a_control_reading_without_its_net_fails():
    strike = qcrit.Strike("control", ("r",), 1)
    text = log_of(reading())
    with pytest.raises(qcrit.QcritError, match="r_before printed 0 times"):
        qcrit.reading(text, LATCH, strike)


# Opposite pairs

def test_the_opposite_pairs_are_the_neighbours_round_the_ring():
    assert LATCH.opposites() == [("x1", "x2"), ("x2", "x3"), ("x3", "x4"), ("x4", "x1")]
    assert qcrit.PLAIN_LATCH.opposites() == []


def test_an_opposite_pair_strike_takes_each_nodes_own_sign():
    text = qcrit.strike_sources(LATCH, qcrit.Strike("opposite", ("x4", "x1"), 1), 100.0, qcrit.Pulse())
    lines = text.splitlines()
    assert [line.split()[:3] for line in lines] == [["istrike1", "vdd", "x1.x4"], ["istrike2", "x1.x1", "vss"]]
    half = qcrit.Pulse().amplitude(50.0)
    assert all(f"exp(0 {half:.9e} " in line for line in lines)


def test_an_opposite_pair_upsets_when_the_state_flips_and_passes_when_both_nodes_do():
    strike = qcrit.Strike("opposite", ("x1", "x2"), 1)
    both = qcrit.judge(LATCH, strike, reading(low={"x1": 1.0}, high={"x2": 2.0}))
    assert both.passes and not both.upset
    assert not qcrit.judge(LATCH, strike, reading(low={"x1": 1.0}, high={"x2": 1.6})).passes
    flipped = reading(low={"x1": 1.0}, high={"x2": 2.0}, after={"x1": 0.0, "x2": 3.3, "x3": 0.0, "x4": 3.3, "q": 0.0})
    assert qcrit.judge(LATCH, strike, flipped).upset


# Q glitches

@pytest.mark.parametrize("state, high_or_low, q, upset", [
    (1, "low", 1.64, True), (1, "low", 1.66, False), (0, "high", 1.66, True), (0, "high", 1.64, False)])
def test_a_glitch_strike_upsets_when_q_crosses_vdd_half(state, high_or_low, q, upset):
    strike = qcrit.Strike("glitch", ("x2",), state)
    outcome = qcrit.judge(LATCH, strike, reading(state=state, **{high_or_low: {"q": q}}))
    assert outcome.upset is upset

    # the same run holds for the flip rule
    assert not qcrit.judge(LATCH, qcrit.Strike("single", ("x2",), state),
                           reading(state=state, **{high_or_low: {"q": q}})).upset


def made_up_log(latch, strike, q_low):
    def fake(text, folder, name):
        got = reading(low={"q": q_low})
        lines = [f"vdd_level = {got.vdd:e}"]
        for node in strike.watched(latch):
            for when in ("before", "after", "low", "high"):
                lines.append(f"{node}_{when} = {getattr(got, when).get(node, 0.0):e}")
        return "\n".join(lines) + "\n"
    return fake


def test_a_glitch_search_reuses_the_runs_of_the_single_strike(tmp_path, monkeypatch):
    runner = bench_on(tmp_path, CDL)
    single, glitch = qcrit.Strike("single", ("x1",), 1), qcrit.Strike("glitch", ("x1",), 1)
    monkeypatch.setattr(qcrit, "run", made_up_log(LATCH, single, 0.0))
    assert not runner.strike(single, 120.0).upset
    assert runner.strike(glitch, 120.0).upset
    assert runner.runs == 1

    # another charge is another run
    runner.strike(glitch, 60.0)
    assert runner.runs == 2


# Rows of the new kinds

@pytest.mark.parametrize("order", [0, 1])
def test_the_new_rows_are_the_least_of_their_strikes_in_either_order(order):
    chosen = {
        qcrit.Strike("control", ("r",), 1): result(78.5), qcrit.Strike("control", ("ge_n",), 1): result(125.0),
        qcrit.Strike("opposite", ("x4", "x1"), 1): result(69.6), qcrit.Strike("opposite", ("x3", "x4"), 0): result(70.8),
        qcrit.Strike("glitch", ("x2",), 0): result(60.5), qcrit.Strike("glitch", ("x3",), 1): result(104.5)}
    items = list(chosen.items())
    results = dict(items if order == 0 else items[::-1])
    spacing = {("x4", "x1"): 26.405, ("x3", "x4"): 1.83}
    found = qcrit.figures(LATCH, results, spacing)
    print(found)
    rows = dict(found)
    assert (rows["qcrit_control_fC"], rows["qcrit_pair_opposite_fC"], rows["qcrit_q_glitch_fC"]) == (78.5, 69.6, 60.5)
    assert (rows["qcrit_R_1_fC"], rows["qcrit_pair_opposite_x3x4_fC"]) == (78.5, 70.8)

    # each pair's spacing follows its figure
    names = [name for name, _ in found]
    at = names.index("qcrit_pair_opposite_x4x1_fC")
    assert found[at + 1] == ("spacing_x4x1_um", 26.405)
    assert "qcrit_pair_opposite_x1x2_fC" not in rows


def test_the_hit_latch_spacing_comes_from_its_layout():
    found = qcrit.node_spacing(LATCH)
    print(found)
    assert set(found) == {("x1", "x3"), ("x2", "x4"), ("x1", "x2"), ("x2", "x3"), ("x3", "x4"), ("x4", "x1")}
    assert found[("x1", "x3")] == pytest.approx(19.575) and found[("x2", "x4")] == pytest.approx(19.575)
    assert qcrit.node_spacing(qcrit.PLAIN_LATCH) == {}


# Runs of the new kinds through ngspice

def test_the_control_opposite_and_glitch_strikes_run_on_the_schematic(tmp_path):
    runner = bench_on(tmp_path, CDL)

    # GE_N flips the latch at 200 fC, well over its figure at tt
    assert runner.strike(qcrit.Strike("control", ("ge_n",), 1), 200.0).upset

    # X4 and X1 flip it at 100 fC
    assert runner.strike(qcrit.Strike("opposite", ("x4", "x1"), 1), 100.0).upset

    # X2 at 100 fC pulses Q past VDD/2 and the state holds
    assert runner.strike(qcrit.Strike("glitch", ("x2",), 0), 100.0).upset
    assert not runner.strike(qcrit.Strike("single", ("x2",), 0), 100.0).upset
    assert runner.runs == 3


def test_signoffs_run_takes_only_the_kinds_it_is_given(monkeypatch, tmp_path, capsys):
    taken = []

    # stand in for signoff's environment and for the searches
    monkeypatch.setattr(qcrit, "signoff_run", lambda name: (tmp_path, tmp_path / "h.spice", tmp_path / "n.spice", "tt"))
    monkeypatch.setattr(qcrit, "measure", lambda runner, chosen: taken.extend(chosen) or [])
    monkeypatch.setattr(qcrit, "Bench", lambda *args, **kwargs: type("Runner", (), {"runs": 0})())

    assert qcrit.main(["--cell", "HVHITLAT_X1", "--kind", "single"]) == 0
    print(sorted({strike.kind for strike in taken}), len(taken))
    assert {strike.kind for strike in taken} == {"single"} and len(taken) == 8
    taken.clear()
    assert qcrit.main(["--cell", "HVHITLAT_X1", "--kind", "pair", "--kind", "control"]) == 0
    assert {strike.kind for strike in taken} == {"pair", "control"}
    taken.clear()
    assert qcrit.main(["--cell", "HVHITLAT_X1"]) == 0
    assert {strike.kind for strike in taken} == set(qcrit.KINDS)
    with pytest.raises(SystemExit):
        qcrit.main(["--cell", "HVHITLAT_X1", "--folder", str(tmp_path)])
