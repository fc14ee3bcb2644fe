"""Verilog models from Liberty."""
import pytest
from liberty.parser import parse_liberty

from hvcol import verilog

TABLE = """library (x) { cell (C) { pin (Y) { timing () {
  cell_rise (t) {
    index_1 ("0.1, 0.3");
    index_2 ("0.01, 0.03");
    values ("1.0, 2.0", "3.0, 4.0");
  }
} } } }"""


def table(text=TABLE):
    lib = parse_liberty(text)
    return lib.get_groups("cell")[0].get_groups("pin")[0].get_groups("timing")[0].get_groups("cell_rise")[0]


def test_table_read_at_grid_points_and_between():
    t = table()
    assert verilog.table_value(t, 0.1, 0.01) == pytest.approx(1.0)
    assert verilog.table_value(t, 0.3, 0.03) == pytest.approx(4.0)
    assert verilog.table_value(t, 0.2, 0.02) == pytest.approx(2.5)


def test_table_read_outside_its_range_fails():
    t = table()
    for slew, load in ((0.099, 0.02), (0.301, 0.02), (0.2, 0.0099), (0.2, 0.0301)):
        with pytest.raises(verilog.VerilogError, match="outside"):
            verilog.table_value(t, slew, load)


def test_table_of_the_wrong_shape_fails():
    with pytest.raises(verilog.VerilogError, match="does not match"):
        verilog.table_value(table(TABLE.replace('"3.0, 4.0"', '"3.0"')), 0.2, 0.02)


def test_expressions():
    assert verilog.expression('"!A"') == "~A"
    assert verilog.expression("(A*B)+!C") == "(A&B)|~C"
    assert verilog.expression("1") == "1'b1"
    with pytest.raises(verilog.VerilogError):
        verilog.expression("A'")


def test_missing_or_garbled_liberty_fails(tmp_path):
    with pytest.raises(verilog.VerilogError, match="no "):
        verilog.write_all(tmp_path / "none.lib", tmp_path / "out")
    bad = tmp_path / "bad.lib"
    bad.write_text("library (x) { cell (C) { area : ")
    with pytest.raises(verilog.VerilogError, match="unreadable"):
        verilog.write_all(bad, tmp_path / "out")


def test_models_of_the_committed_library(tmp_path):
    written = verilog.write_all(verilog.Path("lib/hvcol_tt_3p30V_25C.lib"), tmp_path)
    inv = (tmp_path / "HVINV_X1.v").read_text()
    assert inv.startswith("// HVINV_X1 behavioural model\n")
    assert "assign Y = ~A;" in inv and "(A => Y) = (" in inv
    assert "assign HI = 1'b1;" in (tmp_path / "HVTIE_X1.v").read_text()
    assert len(written) == 13
    assert "$setuphold(negedge G, posedge D," in (tmp_path / "HVHITLAT_X1.v").read_text()
