"""HVCOLDRV_X8's delay row beside the kit's ebufn."""
import os
import tomllib
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from tests.conftest import ROOT

DECK = ROOT / "benches" / "delay_x8.sp"
KIT_LIBERTY = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
               / "sg13g2_stdcell_typ_1p20V_25C.lib")


def deck_params():
    params = {}
    for line in DECK.read_text().splitlines():
        words = line.split()
        if words and words[0] == ".param":
            name, value = words[1].split("=")
            params[name] = value
    return params


def scaled(value):
    """A SPICE number with a p or n suffix."""
    units = {"p": 1e-12, "n": 1e-9}
    return float(value[:-1]) * units[value[-1]]


def kit_rise_table():
    library = parse_liberty(KIT_LIBERTY.read_text())
    cell = next(group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == "sg13g2_ebufn_8")
    pin = next(group for group in cell.get_groups("pin") if str(group.args[0]).strip('"') == "Z")
    timing = next(group for group in pin.get_groups("timing") if str(group["related_pin"]).strip('"') == "A")
    table = timing.get_groups("cell_rise")[0]
    return table.get_array("index_1")[0], table.get_array("index_2")[0], table.get_array("values")


def test_the_ramp_has_the_kit_tables_input_slew_from_20_to_80_percent():
    ramp = scaled(deck_params()["ramp"])
    slews, _, _ = kit_rise_table()
    print(f"ramp {ramp * 1e12:.1f} ps, 20 % to 80 % in {0.6 * ramp * 1e12:.2f} ps, kit slew {slews[1] * 1e3:.2f} ps")
    assert 0.6 * ramp == pytest.approx(slews[1] * 1e-9, abs=0.05e-12)


def test_the_load_is_the_largest_of_the_kit_tables():
    _, loads, _ = kit_rise_table()
    print(f"deck load {deck_params()['cload']}, kit loads {loads}")
    assert scaled(deck_params()["cload"]) == pytest.approx(loads[-1] * 1e-12, rel=1e-9)


def test_the_stretch_row_is_the_kits_rise_delay_at_that_slew_and_load():
    _, _, values = kit_rise_table()
    with open(ROOT / "signoff" / "hvcol.toml", "rb") as file:
        rows = {row["name"]: row for row in tomllib.load(file)["spec"]}
    row = rows["delay_rise_kit_x8"]
    print(f"kit rise delay {values[1][-1]:.5f} ns, row {row}")
    assert row["max"] == round(float(values[1][-1]), 2)
    assert row["stretch"] is True and row["corners"] == ["tt"]
    assert row["figure"] == "delay_x8.delay_rise_ns"
