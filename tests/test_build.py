"""Build and LEF command tests."""
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from tests.conftest import ROOT

CELLS = {"HVINV_X1", "HVINVHT_X1", "HVINVLT_X1", "HVTBUF_X4", "HVCOLDRV_X4", "HVTBUF_X8", "HVCOLDRV_X8",
         "HVHITLAT_X1", "HVTIE_X1", "HVTAP_X1", "HVFILL_X1", "HVFILL_X2", "HVFILL_X4"}


def run(args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "hvcol", *args], cwd=cwd, capture_output=True, text=True)


def test_build_writes_every_cell(tmp_path):
    r = run(["build", "--out", str(tmp_path)])
    assert r.returncode == 0, r.stderr
    assert {p.stem for p in tmp_path.glob("*.gds")} == CELLS
    for p in tmp_path.glob("*.gds"):
        lib = gdstk.read_gds(str(p))
        assert [c.name for c in lib.top_level()] == [p.stem]


def test_unknown_cell_names_it_and_writes_nothing(tmp_path):
    out = tmp_path / "gds"
    r = run(["build", "HVINV_X1", "HVNOPE_X9", "--out", str(out)])
    assert r.returncode == 2
    assert "HVNOPE_X9" in r.stderr
    assert not out.exists()


def test_garbled_rule_table_names_entry_and_writes_nothing(tmp_path):
    pkg = tmp_path / "hvcol"
    shutil.copytree(ROOT / "hvcol", pkg, ignore=shutil.ignore_patterns("__pycache__"))
    rules = pkg / "rules.py"
    text = rules.read_text()
    old = 'R("cnt_s", "Cnt.b", "space", "Cont", 0.18,'
    assert old in text
    rules.write_text(text.replace(old, 'R("cnt_s", "Cnt.b", "space", "Cont", 0.183,'))
    out = tmp_path / "gds"
    r = run(["build", "--out", str(out)], cwd=tmp_path)
    assert r.returncode == 2
    assert "cnt_s" in r.stderr and "grid" in r.stderr
    assert not out.exists()


def test_lef_of_every_cell(tmp_path):
    r = run(["lef", "--out", str(tmp_path)])
    assert r.returncode == 0, r.stderr
    assert {p.stem for p in tmp_path.glob("*.lef")} == CELLS | {"hvcol_site"}
    site = (tmp_path / "hvcol_site.lef").read_text()
    assert "SIZE 0.48 BY 9.66 ;" in site and "SYMMETRY Y ;" in site


def test_committed_docs_equal_the_generator(tmp_path):
    from hvcol import docgen
    for p in docgen.write(tmp_path):
        assert p.read_text() == (ROOT / "doc" / p.name).read_text(), f"doc/{p.name} is stale: python -m hvcol.docgen"


def test_signal_pins_sit_on_track_crossings():
    from hvcol import cells
    from hvcol import template as T
    for c in cells.all_cells():
        lay = c.generate()
        pins = [lb for lb in lay.labels if lb.layer.endswith(".pin") and lb.text not in ("VDD", "VSS")]
        assert {lb.text for lb in pins} == {p for p in c.ports if p not in ("VDD", "VSS")}, c.name
        for lb in pins:
            assert lb.layer == "Metal2.pin", (c.name, lb.text)
            assert lb.x % T.M2_PITCH == 0 and lb.y % T.TRACK == 0, (c.name, lb.text, lb.x, lb.y)
            assert 0 < lb.x < lay.width and 0 < lb.y < lay.height


def test_label_off_its_net_is_refused():
    import pytest
    from hvcol.draw import Layout
    lay = Layout("t", 960, 9660)
    lay.rect("Metal2", 380, 1000, 580, 2000, "A")
    lay.pin("A", "Metal2", 480, 1260)
    with pytest.raises(ValueError, match="not on Metal2"):
        lay.pin("A", "Metal2", 480, 2005)          # one grid step past the metal
    with pytest.raises(ValueError):
        lay.probe("B", "Metal2", 480, 1260)        # metal of another net


def test_metal_of_two_nets_is_held_apart():
    import pytest
    from hvcol.draw import Layout

    def pair(layer, gap, dy=0, net="B"):
        lay = Layout("t", 9600, 9660)
        lay.rect(layer, 1000, 1000, 1200, 2000, "A")
        lay.rect(layer, 1200 + gap, 1000 + dy, 1400 + gap, 2000 + dy, net)
        return lay

    pair("Metal1", 180).check_spacing()                 # M1.b
    pair("Metal2", 210).check_spacing()                 # M2.b
    pair("Metal2", 0, net="A").check_spacing()          # one net may touch
    pair("Metal2", 150, dy=1150).check_spacing()        # corner to corner: 0.150 x 0.150 um, 0.212 um
    for layer, gap, dy in (("Metal1", 175, 0), ("Metal2", 205, 0), ("Metal2", 145, 1145)):
        with pytest.raises(ValueError, match=f"{layer} of A and B"):
            pair(layer, gap, dy).check_spacing()


def test_the_hit_latch_labels_its_storage_and_control_nets():
    from hvcol import cells
    from hvcol.layers import TEXT_OF

    layout = cells.get("HVHITLAT_X1").generate()
    texts = {label.text: label.layer for label in layout.labels if label.layer in TEXT_OF.values()}
    print(texts)
    assert set(texts) == {"X1", "X2", "X3", "X4", "GE", "GE_N", "GE_S", "R", "DB", "DN"}

    # GE and GE_N run on channel lines alone, GE_S has only its strip
    assert texts["GE"] == texts["GE_N"] == texts["GE_S"] == TEXT_OF["Metal1"]
    assert texts["DB"] == texts["X1"] == TEXT_OF["Metal2"]


def test_a_probe_on_no_metal_of_its_net_fails():
    from hvcol.cells import coldrv, latch

    design = coldrv.Design(latch.ISLANDS, {}, latch.DESIGN.pins, ("VSS_NONE",), channel=latch.LINES,
                           line_pad=latch.PAD, plate=None, strip_pins=latch.DESIGN.strip_pins, routes=latch.ROUTES,
                           double=latch.STORAGE, vias=latch.DESIGN.vias)
    with pytest.raises(ValueError, match="probed net VSS_NONE has no track, channel line or strip"):
        coldrv.draw_islands("HVHITLAT_X1", design)
