"""Kit comparison study: the deck's ramp, the energy, the readers and the Liberty look-up."""
import json

import numpy as np
import pytest

from hvcol import kit_compare as K
from hvcol.characterise import spice
from tests.conftest import ROOT

CASES = ROOT / "tests" / "cases" / "kit"
SMALL = CASES / "small.lib"


def log_of(**changed):
    """A deck log with every figure printed once, as ngspice prints them."""
    values = {name: 1.0 for name in K.FIGURES + K.LEVELS}
    values |= {"vdd_v": 3.3, "cload_pf": 0.881552, "rise_ns": 1.0, "fall_ns": 31.0, "stop_ns": 61.0,
               "z_high_v": 3.3, "z_low_v": 0.0, "ramp_rise_ns": 0.0966, "ramp_fall_ns": 0.0966}
    values |= changed
    lines = ["Circuit: made-up log", "delay_rise          =  1.0e-09 targ=  2.0e-09 trig=  1.0e-09"]
    lines += [f"{name} = {value}" if isinstance(value, str) else f"{name} = {value:.10e}"
              for name, value in values.items()]
    return "\n".join(lines) + "\n"


# The deck's stimulus

def test_the_decks_ramp_measures_the_kits_input_slew(tmp_path):
    # one run of the deck itself, with a resistor for the cell and no models
    print("running benches/studies/kit_compare.sp on a 1 kohm stand-in", flush=True)
    (tmp_path / "corner.inc").write_text(".param vdd=3.3\n")
    (tmp_path / "cell.inc").write_text(".subckt DUT a z vdd vss\nrstand a z 1k\n.ends DUT\n")
    (tmp_path / "run.inc").write_text(K.run_text(K.LOADS["0p88"], "ideal"))
    figures = K.read_figures(spice.run(K.DECK.read_text(), tmp_path, "kit_compare"))
    print(f"ramp_rise_ns = {figures['ramp_rise_ns']}, ramp_fall_ns = {figures['ramp_fall_ns']}")
    assert figures["ramp_rise_ns"] == pytest.approx(0.0966, rel=1e-3)
    assert figures["ramp_fall_ns"] == pytest.approx(0.0966, rel=1e-3)
    assert figures["vdd_v"] == pytest.approx(3.3)
    assert figures["cload_pf"] == pytest.approx(0.881552)
    K.check_ramp(figures, "stand-in")
    K.check_windows(figures, "stand-in")


def test_the_ramp_check_fails_on_another_slew():
    figures = K.read_figures(log_of(ramp_fall_ns=0.1))
    with pytest.raises(K.KitError, match="ramp_fall_ns = 0.10000 ns, not 0.0966 ns"):
        K.check_ramp(figures, "case")


def test_the_ramp_slew_in_each_librarys_thresholds():
    assert K.ramp_slew(0.161, 20, 80) == pytest.approx(0.0966)
    assert K.ramp_slew(0.161, 10, 90) == pytest.approx(0.1288)
    with pytest.raises(K.KitError, match="not in order"):
        K.ramp_slew(0.161, 80, 20)


# Energy

def test_edge_energy_against_a_hand_value():
    # 1 mA for 2 ns at 3.3 V is 6.6 pJ; a triangle of 2 mA peak over 1 ns adds 3.3 pJ
    t = np.array([0.0, 1.0, 3.0, 3.5, 4.0, 5.0]) * 1e-9
    i = np.array([1.0, 1.0, 1.0, 3.0, 1.0, 1.0]) * 1e-3
    assert K.edge_energy(t, i, 3.3, 1e-9, 3e-9) == pytest.approx(6.6e-12)
    assert K.edge_energy(t, i, 3.3, 1e-9, 5e-9) == pytest.approx(13.2e-12 + 3.3e-12)
    # window ends between samples, on the triangle's rising side: 0.25 ns at 1 to 2 mA
    assert K.edge_energy(t, i, 3.3, 3e-9, 3.25e-9) == pytest.approx(3.3 * 1.5e-3 * 0.25e-9)
    with pytest.raises(K.KitError, match="outside the run"):
        K.edge_energy(t, i, 3.3, 1e-9, 6e-9)


def test_the_cells_own_energy_and_the_sense_check():
    figures = {"vdd_v": 1.0, "cload_pf": 1.0, "rise_ns": 1.0, "fall_ns": 3.0, "stop_ns": 5.0}
    t = np.linspace(0, 5e-9, 501)
    rising = np.where((t > 1e-9) & (t <= 2e-9), 1.2e-3, 0.0)     # 1.2 pJ as Z rises
    falling = np.where((t > 3e-9) & (t <= 4e-9), 0.1e-3, 0.0)     # 0.1 pJ as Z falls
    energy = K.energies({"time": t, "i(vidd)": rising + falling}, figures, "case")
    assert energy.rise_pj == pytest.approx(1.2, rel=1e-2)
    assert energy.fall_pj == pytest.approx(0.1, rel=1e-2)
    assert energy.own_pj == pytest.approx(0.3, rel=5e-2)
    with pytest.raises(K.KitError, match="not above C x VDD\\^2"):
        K.energies({"time": t, "i(vidd)": -(rising + falling)}, figures, "case")


# Readers that pick one of two

def test_slower_and_peak_take_the_greater_in_both_orders():
    assert K.slower(2.26, 2.11) == 2.26
    assert K.slower(2.11, 2.26) == 2.26
    assert K.peak_ma({"ivdd_ma": 2.1, "ivss_ma": 1.9}) == 2.1
    assert K.peak_ma({"ivdd_ma": 1.9, "ivss_ma": 2.1}) == 2.1


def test_delay_check_holds_and_misses():
    assert K.delay_check(2.26, 2.11, 2.25, 2.12) == []
    assert K.delay_check(2.11, 2.26, 2.12, 2.25) == []
    # a factor of 2 on either edge
    assert any("times the Liberty's" in miss for miss in K.delay_check(4.52, 2.11, 2.26, 2.11))
    assert any("times the Liberty's" in miss for miss in K.delay_check(2.26, 1.05, 2.26, 2.11))
    # rise and fall swapped, in both orders, inside the 10 % tolerance
    assert any("swapped" in miss for miss in K.delay_check(2.11, 2.26, 2.26, 2.11))
    assert any("swapped" in miss for miss in K.delay_check(2.26, 2.11, 2.11, 2.26))
    # equal Liberty edges: a swap moves nothing, so the order is not judged
    assert not K.order_judged(1.000, 1.005)
    assert K.delay_check(1.01, 0.99, 1.0, 1.0) == []


def test_printed_figures_are_read_once_each():
    figures = K.read_figures(log_of(delay_rise_ns=2.5))
    assert figures["delay_rise_ns"] == 2.5
    assert figures["vdd_v"] == 3.3


def test_a_garbled_printed_line_fails():
    with pytest.raises(K.KitError, match="garbled figure .*delay_fall_ns: cannot read '2.1e-0x'"):
        K.read_figures(log_of(delay_fall_ns="2.1e-0x"))


def test_a_missing_or_repeated_figure_fails():
    text = "\n".join(line for line in log_of().splitlines() if not line.startswith("bounce_mv"))
    with pytest.raises(K.KitError, match="bounce_mv: not printed"):
        K.read_figures(text)
    with pytest.raises(K.KitError, match="bounce_mv is printed twice"):
        K.read_figures(log_of() + "bounce_mv = 1.0\n")


def test_a_window_that_did_not_hold_the_edge_fails():
    figures = K.read_figures(log_of(z_high_v=3.2))
    with pytest.raises(K.KitError, match="z_high_v: Z is 3.2000 V .* not within 6.6 mV of VDD"):
        K.check_windows(figures, "case")


# Liberty

def table():
    return K.Table((0.1, 0.2), (0.5, 1.0, 2.0), ((1.0, 2.0, 4.0), (3.0, 5.0, 9.0)))


def test_bilinear_against_hand_values():
    assert K.bilinear(table(), 0.1, 1.0) == pytest.approx(2.0)
    assert K.bilinear(table(), 0.2, 2.0) == pytest.approx(9.0)
    # halfway in slew, halfway from 1 to 2 pF: rows 3 and 7, then 5
    assert K.bilinear(table(), 0.15, 1.5) == pytest.approx(5.0)
    # a quarter in slew, at 0.75 pF: rows 1.5 and 4, then 2.125
    assert K.bilinear(table(), 0.125, 0.75) == pytest.approx(2.125)


@pytest.mark.parametrize("slew, load", [(0.1, 2.5), (0.1, 0.4), (0.05, 1.0), (0.25, 1.0)])
def test_bilinear_outside_the_indices_fails(slew, load):
    with pytest.raises(K.KitError, match="outside the table's indices"):
        K.bilinear(table(), slew, load)


def test_liberty_points_of_a_small_library():
    liberty = K.liberty_points(SMALL, ["BUFZ_X1"])
    assert (liberty.lower_pct, liberty.upper_pct) == (10, 90)
    assert liberty.slew_ns == pytest.approx(0.1288)

    # 0.1288 ns is 0.288 of the slew step, 0.881552 pF is 0.763104 of the first load step
    near = liberty.points["BUFZ_X1", "0p88"]
    assert near.covered
    row0, row1 = 1 + 0.763104, 3 + 2 * 0.763104
    assert near.values["cell_rise"] == pytest.approx(row0 + 0.288 * (row1 - row0))
    assert near.values["cell_fall"] == pytest.approx((row0 + 0.288 * (row1 - row0)) / 2)
    assert near.values["rise_power"] == pytest.approx(0.1 + 0.288 * 0.2)

    # 2.42 pF lies beyond the last load, and the point says so
    far = liberty.points["BUFZ_X1", "2p42"]
    assert not far.covered and "end at 2 pF" in far.note


def test_a_missing_liberty_cell_fails():
    with pytest.raises(K.KitError, match="small.lib: no cell MISSING_X1"):
        K.liberty_points(SMALL, ["MISSING_X1"])


def test_a_library_in_other_units_fails(tmp_path):
    path = tmp_path / "ps.lib"
    path.write_text(SMALL.read_text().replace('time_unit : "1ns"', 'time_unit : "1ps"'))
    with pytest.raises(K.KitError, match="time_unit is '1ps', the study reads 1ns"):
        K.liberty_points(path, ["BUFZ_X1"])


# Areas and netlists

def test_areas_from_a_signoff_report(tmp_path):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {"HVTBUF_X4.area_um2": 111.2832, "HVINV_X1.area_um2": 27.8208}}))
    assert K.signoff_areas(report, ["HVTBUF_X4"]) == {"HVTBUF_X4": 111.2832}
    with pytest.raises(K.KitError, match="no figure HVCOLDRV_X4.area_um2"):
        K.signoff_areas(report, ["HVTBUF_X4", "HVCOLDRV_X4"])
    with pytest.raises(K.KitError, match="signoff wrote no report"):
        K.signoff_areas(tmp_path / "none.json", ["HVTBUF_X4"])


def test_kit_areas_from_lef_sizes():
    text = "MACRO BUFZ_X1\n  CLASS CORE ;\n  SIZE 7.2 BY 3.78 ;\nEND BUFZ_X1\nMACRO BUFZ_X2\n  SIZE 12 BY 3.78 ;\nEND BUFZ_X2\n"
    assert K.lef_sizes(text, ["BUFZ_X2", "BUFZ_X1"]) == {"BUFZ_X1": (7.2, 3.78), "BUFZ_X2": (12.0, 3.78)}
    with pytest.raises(K.KitError, match="no MACRO BUFZ_X4 with a SIZE"):
        K.lef_sizes(text, ["BUFZ_X4"])


def test_a_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(K.KitError, match="HVCOLDRV_X4.spice; run make extract"):
        K.netlist_of("HVCOLDRV_X4", tmp_path)


def test_the_wrapper_holds_each_enable_on(tmp_path):
    ours = tmp_path / "HVTBUF_X4.spice"
    ours.write_text(".subckt HVTBUF_X4 A EN Z VDD VSS\nX0 Z A VDD VDD sg13_hv_pmos w=1u l=0.45u\n.ends\n")
    assert "x1 a vdd z vdd vss HVTBUF_X4" in K.cell_text("HVTBUF_X4", ours)
    kit = tmp_path / "kit.spice"
    kit.write_text(".subckt sg13g2_ebufn_4 Z A TE_B VDD VSS\nXN0 Z A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    assert "x1 z a vss vdd vss sg13g2_ebufn_4" in K.cell_text("sg13g2_ebufn_4", kit)
    plain = tmp_path / "plain.spice"
    plain.write_text(".subckt BUF_X1 A Z VDD VSS\nX0 Z A VDD VDD sg13_hv_pmos w=1u l=0.45u\n.ends\n")
    with pytest.raises(K.KitError, match="no enable port"):
        K.cell_text("BUF_X1", plain)


# The study's own checks and tables

def study(delay_rise=None):
    """A study of every cell with made-up figures, the Liberty covering 0.88 pF only."""
    results, points = {}, {}
    for cell in K.CELLS:
        for tag in K.LOADS:
            for run in K.RUNS:
                figures = K.read_figures(log_of(delay_rise_ns=2.0, delay_fall_ns=1.0, ivdd_ma=2.0, ivss_ma=3.0,
                                                bounce_mv=100.0))
                results[cell, tag, run] = K.Result(figures, K.Energy(12.0, 1.0, 9.6) if run == "ideal" else None)
            values = {kind: 1.0 for kind in K.TIMING_TABLES + K.POWER_TABLES} | {"cell_rise": 2.0}
            points[cell, tag] = (K.LibertyPoint(True, values) if tag == "0p88"
                                 else K.LibertyPoint(False, {}, "2.42 pF lies beyond its tables"))
    if delay_rise is not None:
        results["HVTBUF_X8", "0p88", "ideal"].figures["delay_rise_ns"] = delay_rise
    liberties = {key: K.Liberty(SMALL, 0.1, 10, 90, points) for key in K.SUPPLIES}
    areas = {cell: 10.0 for cell in K.CELLS}
    return K.Study("abc1234", areas, {"sg13g2_ebufn_4": (7.2, 3.78)}, liberties, results)


def test_second_checks_pass_and_name_the_unchecked_loads():
    lines, misses = K.second_checks(study())
    assert misses == []
    assert "HVTBUF_X8_0p88_delay_rise_check = 1.0000" in lines
    assert any("HVTBUF_X8 2.42 pF: delay not checked" in line for line in lines)


def test_second_checks_fail_a_factor_of_2_and_a_swap():
    _, misses = K.second_checks(study(delay_rise=4.0))
    assert any(miss.startswith("HVTBUF_X8 0.88 pF: rise delay 4.0000 ns is 2.000 times") for miss in misses)
    _, misses = K.second_checks(study(delay_rise=0.5))
    assert any(miss.startswith("HVTBUF_X8 0.88 pF: rise 0.5000 ns and fall") and "swapped" in miss
               for miss in misses)


def test_every_table_names_both_supplies_and_the_run():
    text = K.tables(study())
    captions = [line for line in text.splitlines() if line and not line.startswith("|")]
    assert len(captions) == 5
    for caption in captions:
        assert "1.2 V thin oxide against 3.3 V thick oxide" in caption and "at abc1234" in caption
    assert "| outside |" in text


def test_the_page_reads_off_the_figures():
    text = K.document(study(), K.tables(study()))
    assert text.startswith("<!-- Generated by the study of make study-kit (hvcol/kit_compare.py)")
    assert "at abc1234" in text
    assert "end below 2.42 pF, so their delays there are not checked" in text
