"""Routed block master-count check."""
from __future__ import annotations

import os
import stat
from collections import Counter
from pathlib import Path

import pytest

from hvcol import block

CASES = Path(__file__).parent / "cases" / "block"
NETLIST = Path(__file__).parents[1] / "block" / "column_slice.v"
KINDS = {"HVINV_X1": "logic", "HVINVHT_X1": "logic", "HVINVLT_X1": "logic",
         "HVTBUF_X4": "logic", "HVCOLDRV_X4": "logic", "HVTBUF_X8": "logic", "HVCOLDRV_X8": "logic",
         "HVHITLAT_X1": "logic", "HVTIE_X1": "tie", "HVTAP_X1": "tap",
         "HVFILL_X1": "fill", "HVFILL_X2": "fill", "HVFILL_X4": "fill"}


def faults_for(case: str) -> list[str]:
    netlist = block.netlist_counts(NETLIST.read_text())
    return block.compare(netlist, block.listing_counts((CASES / case).read_text()), KINDS)


# Netlist reading

def test_netlist_holds_every_row_cell_of_the_library():
    counts = block.netlist_counts(NETLIST.read_text())
    assert counts == Counter({"HVINV_X1": 24, "HVINVHT_X1": 1, "HVINVLT_X1": 1,
                              "HVTBUF_X4": 1, "HVCOLDRV_X4": 1, "HVTBUF_X8": 1, "HVCOLDRV_X8": 1,
                              "HVHITLAT_X1": 1, "HVTIE_X1": 1, "HVTAP_X1": 1, "HVFILL_X1": 1, "HVFILL_X2": 1,
                              "HVFILL_X4": 1})
    assert set(counts) == set(block.library_kinds())


def test_garbled_netlist_fails():
    # Drop one closing parenthesis of one instance of the real netlist.
    whole = "  HVINV_X1 path1_stage3 (.A(path1[2]), .Y(path1[3]));"
    text = NETLIST.read_text()
    assert whole in text
    with pytest.raises(block.BlockError, match="path1_stage3"):
        block.netlist_counts(text.replace(whole, whole[:-3] + ");"))


@pytest.mark.parametrize("text, message", [
    ("", "no module"),
    ("module column_slice (a); input a; HVINV_X1 u (.A(a)) endmodule", "without semicolon"),
    ("module column_slice (a); input a; assign b = a; endmodule", "not an instance"),
    ("module column_slice (a); input a; endmodule", "no instance"),
    ("module column_slice (a); HVINV_X1 u (.A(a)); HVINV_X1 u (.A(a)); endmodule", "twice"),
    ("module column_slice (a; HVINV_X1 u (.A(a)); endmodule", "port list"),
])
def test_malformed_netlists_fail(text, message):
    with pytest.raises(block.BlockError, match=message):
        block.netlist_counts(text)


def test_comments_do_not_count():
    text = ("module column_slice (a); // HVINV_X1 x (.A(a));\n"
            "/* HVTIE_X1 t (.HI(a)); */ input a; HVINV_X1 u (.A(a)); endmodule")
    assert block.netlist_counts(text) == Counter({"HVINV_X1": 1})


# Listing reading

def test_listing_of_the_routed_block():
    counts = block.listing_counts((CASES / "routed.txt").read_text())
    assert counts["HVINV_X1"] == 24 and counts["HVFILL_X4"] == 116


@pytest.mark.parametrize("case, message", [
    ("garbled_listing.txt", "not 'master NAME COUNT'"),
    ("listing_cut.txt", "no end mark"),
])
def test_bad_listings_fail(case, message):
    with pytest.raises(block.BlockError, match=message):
        block.listing_counts((CASES / case).read_text())


def test_empty_and_repeated_listings_fail():
    with pytest.raises(block.BlockError, match="no instance"):
        block.listing_counts("masters end\n")
    with pytest.raises(block.BlockError, match="twice"):
        block.listing_counts("master HVINV_X1 1\nmaster HVINV_X1 1\nmasters end\n")
    with pytest.raises(block.BlockError, match="after the end mark"):
        block.listing_counts("master HVINV_X1 1\nmasters end\nmaster HVTIE_X1 1\n")


# Comparison

def test_routed_block_passes():
    assert faults_for("routed.txt") == []


def test_tap_and_fill_at_the_netlist_count_pass():
    assert faults_for("at_netlist_counts.txt") == []


@pytest.mark.parametrize("case, fault", [
    ("instance_missing.txt", "HVINV_X1: 23 placed, netlist has 24 (exactly)"),
    ("instance_extra.txt", "HVINV_X1: 25 placed, netlist has 24 (exactly)"),
    ("fill_absent.txt", "HVFILL_X2: 0 placed, netlist has 1 (fill: at least)"),
    ("unknown_master.txt", "sg13g2_inv_1: not a cell of the library (layout)"),
])
def test_each_miscount_fails_naming_its_master(case, fault):
    assert faults_for(case) == [fault]


def test_unknown_master_in_the_netlist_fails():
    netlist = Counter({"HVINV_X1": 1, "HVNAND_X9": 1})
    assert block.compare(netlist, Counter({"HVINV_X1": 1}), KINDS) == [
        "HVNAND_X9: not a cell of the library (netlist)"]


def test_tie_counts_exactly_in_both_directions():
    netlist = Counter({"HVTIE_X1": 1})
    assert block.compare(netlist, Counter({"HVTIE_X1": 2}), KINDS) == [
        "HVTIE_X1: 2 placed, netlist has 1 (exactly)"]
    assert block.compare(netlist, Counter(), KINDS) == [
        "HVTIE_X1: 0 placed, netlist has 1 (exactly)"]


def test_tap_one_under_the_netlist_fails():
    netlist = Counter({"HVTAP_X1": 3})
    assert block.compare(netlist, Counter({"HVTAP_X1": 3}), KINDS) == []
    assert block.compare(netlist, Counter({"HVTAP_X1": 2}), KINDS) == [
        "HVTAP_X1: 2 placed, netlist has 3 (tap: at least)"]


# The command around openroad

def fake_openroad(folder: Path, body: str) -> None:
    tool = folder / "openroad"
    tool.write_text("#!/bin/sh\n" + body + "\n")
    tool.chmod(tool.stat().st_mode | stat.S_IEXEC)


def run_check(tmp_path, monkeypatch, body: str | None, odb: bool = True) -> int:
    tools = tmp_path / "tools"
    tools.mkdir()
    if body is not None:
        fake_openroad(tools, body)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}/bin")
    database = tmp_path / "6_final.odb"
    if odb:
        database.write_text("not read by the fake tool")
    return block.check(NETLIST, database, tmp_path / "masters.txt")


def test_check_passes_on_a_matching_listing(tmp_path, monkeypatch, capsys):
    assert run_check(tmp_path, monkeypatch, f"cat {CASES / 'routed.txt'}") == 0
    assert "masters match (185 instances placed)" in capsys.readouterr().out


def test_check_fails_naming_the_master(tmp_path, monkeypatch, capsys):
    assert run_check(tmp_path, monkeypatch, f"cat {CASES / 'fill_absent.txt'}") == 1
    assert "FAIL HVFILL_X2" in capsys.readouterr().out


@pytest.mark.parametrize("body, odb, message", [
    ("cat /dev/null", True, "no end mark"),
    ("echo 'master HVINV_X1 24'; exit 3", True, "exited 3"),
    (None, True, "openroad not found"),
    ("true", False, "missing"),
])
def test_check_that_cannot_run_fails(tmp_path, monkeypatch, capsys, body, odb, message):
    assert run_check(tmp_path, monkeypatch, body, odb) == 1
    assert message in capsys.readouterr().out


def test_check_that_times_out_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(block, "LIST_TIMEOUT_S", 1)
    assert run_check(tmp_path, monkeypatch, "sleep 5") == 1
    assert "did not finish" in capsys.readouterr().out
