"""EN-edge droop probe: the split copy and the droop arithmetic."""
import numpy as np
import pytest

from hvcol import en_split

# A driver as an extractor writes it: two output PMOS, three MPE, and an EN gate that is no MPE
DRIVER = """* made-up driver
.subckt HVCOLDRV_X4 A EN Z VDD VSS
X0 VDD gp1 Z VDD sg13_hv_pmos w=1u l=0.45u
X1 Z gp2 VDD VDD sg13_hv_pmos w=1u l=0.45u
X2 Z gn1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
X3 gp1 EN VDD VDD sg13_hv_pmos w=3u l=0.45u
X4 VDD EN gp2 VDD sg13_hv_pmos w=3u l=0.45u
X5 gp3 EN VDD VDD sg13_hv_pmos w=3u l=0.45u
X6 VDD EN dn_n VDD sg13_hv_pmos w=3u l=0.45u
X7 en_n EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u
Cw0 EN VDD 2f
.ends HVCOLDRV_X4
"""


def device(text, name):
    return next(line.split() for line in text.splitlines() if line.split()[:1] == [name])


# The split copy

def test_split_moves_output_sources_and_mpe_gates_only():
    text, outputs, mpe = en_split.split_cell(DRIVER, "HVCOLDRV_X4")
    assert (outputs, mpe) == (2, 3)
    assert text.splitlines()[0] == ".subckt hvcoldrv_x4_split a en z vdd vss vdd_out en_mpe"
    assert device(text, "x0")[1:5] == ["vdd_out", "gp1", "z", "vdd"]
    assert device(text, "x1")[1:5] == ["z", "gp2", "vdd_out", "vdd"]
    for name in ("x3", "x4", "x5"):
        assert device(text, name)[2] == "en_mpe"
    assert device(text, "x6")[1:4] == ["vdd", "en", "dn_n"]
    assert device(text, "x7")[2] == "en"
    assert "cw0 en vdd 2f" in text


def test_split_fails_on_a_missing_mpe():
    text = DRIVER.replace("X5 gp3 EN VDD", "X5 gp3 A VDD")
    with pytest.raises(en_split.SplitError, match="2 PMOS .* expected 3"):
        en_split.split_cell(text, "HVCOLDRV_X4")


def test_split_fails_without_an_output_pmos():
    text = DRIVER.replace("X0 VDD gp1 Z", "X0 VDD gp1 q").replace("X1 Z gp2 VDD", "X1 q gp2 VDD")
    with pytest.raises(en_split.SplitError, match="no PMOS from VDD to Z"):
        en_split.split_cell(text, "HVCOLDRV_X4")


def test_split_fails_on_a_garbled_device():
    text = DRIVER.replace("X7 en_n EN VSS VSS", "X7 en_n EN VSS")
    with pytest.raises(en_split.SplitError, match="x7 has 3 nodes"):
        en_split.split_cell(text, "HVCOLDRV_X4")


def test_split_fails_without_the_cell():
    with pytest.raises(en_split.SplitError, match="no .subckt"):
        en_split.split_cell(DRIVER, "HVTBUF_X4")


def test_narrow_mpe_changes_only_the_mpe_widths():
    text, _, _ = en_split.split_cell(DRIVER, "HVCOLDRV_X4")
    narrow = en_split.narrow_mpe(text)
    for name in ("x3", "x4", "x5"):
        assert "w=1u" in device(narrow, name)
    assert "w=3u" in device(narrow, "x6")
    with pytest.raises(en_split.SplitError, match="2 MPE of 3.0 um"):
        en_split.narrow_mpe(text.replace("x5 gp3 en_mpe vdd vdd sg13_hv_pmos w=3u", "x5 gp3 en_mpe vdd vdd sg13_hv_pmos w=2u"))


def test_a_deck_change_needs_exactly_one_line():
    deck = "title\nx1 a b\ncl_coldrv z 0 2p\n"
    assert "cdecap_coldrv vrest_coldrv vss_coldrv 5f" in en_split.with_decap("5f")(deck)
    with pytest.raises(en_split.SplitError, match="0 lines"):
        en_split.with_decap("5f")("title\n")
    with pytest.raises(en_split.SplitError, match="2 lines"):
        en_split.inverters_alone("1f")(deck + "x1 c d\n")


# The droop arithmetic

def made_up_wave(edge_bump, later_bump, lbond=en_split.LBOND):
    """Two shares: a fast current bump at EN's edge and a slower one later; VDD droops by lbond di/dt."""
    t = np.linspace(0, 30e-9, 30001)
    start = en_split.EN_RISES_S

    def bump(amplitude, at, width):
        return amplitude * np.exp(-0.5 * ((t - at) / width) ** 2)

    inv2 = bump(edge_bump, start + 0.08e-9, 0.03e-9)
    out = bump(later_bump, start + 2e-9, 0.5e-9)
    wave = {"time": t}
    for cell in en_split.CELLS:
        wave[f"i(vinv1_{cell})"] = np.zeros_like(t)
        wave[f"i(vinv2_{cell})"] = inv2
        wave[f"i(vout_{cell})"] = out
        wave[f"i(vrest_{cell})"] = np.zeros_like(t)
        wave[f"i(lvdd_{cell})"] = inv2 + out
        wave[f"v(sup_{cell})"] = np.full_like(t, 3.0)
        wave[f"v(vdd_{cell})"] = 3.0 - lbond * np.gradient(inv2 + out, t)
        wave[f"i(vmpe_{cell})"] = 0.4 * inv2
        wave[f"i(venpin_{cell})"] = 0.6 * inv2
    return wave


def test_the_edge_and_the_later_droop_in_both_orders():
    # edge bump steeper than the later one
    found = en_split.split(made_up_wave(0.3e-3, 1e-3), "coldrv")
    edge_hand = en_split.LBOND * 0.3e-3 * np.exp(-0.5) / 0.03e-9 * 1e3
    later_hand = en_split.LBOND * 1e-3 * np.exp(-0.5) / 0.5e-9 * 1e3
    assert found.edge_mv == pytest.approx(edge_hand, rel=0.01)
    assert found.later_mv == pytest.approx(later_hand, rel=0.01)
    assert found.droop_mv == pytest.approx(edge_hand, rel=0.01)
    assert found.shares["inv2"].at_droop_mv == pytest.approx(edge_hand, rel=0.01)
    assert abs(found.shares["out"].at_droop_mv) < 0.001 * edge_hand
    assert found.mpe_pc / found.en_rest_pc == pytest.approx(0.4 / 0.6)

    # later bump steeper than the edge one
    found = en_split.split(made_up_wave(0.01e-3, 1e-3), "coldrv")
    assert found.droop_mv == pytest.approx(later_hand, rel=0.01)
    assert found.edge_mv < found.later_mv


def test_shares_that_miss_the_lead_fail():
    wave = made_up_wave(0.3e-3, 1e-3)
    wave["i(vrest_coldrv)"] = wave["i(vrest_coldrv)"] + 1e-5
    with pytest.raises(en_split.SplitError, match="do not add up"):
        en_split.split(wave, "coldrv")


def test_a_run_that_ends_at_the_edge_fails():
    wave = made_up_wave(0.3e-3, 1e-3)
    short = wave["time"] <= en_split.EN_RISES_S + 0.1e-9
    cut = {name: values[short] for name, values in wave.items()}
    with pytest.raises(en_split.SplitError, match="does not cover"):
        en_split.split(cut, "coldrv")
