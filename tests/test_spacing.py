"""Node spacing check tests."""
import subprocess
import sys

import gdstk
import pytest

from hvcol.draw import Layout, Shape
from hvcol.harden import spacing
from hvcol.harden.layout import CannotRun
from hvcol.layers import LAYERS
from tests.conftest import ROOT

PAIRS = (("X1", "X3"),)


def made_up(tmp_path, nodes, shift_nm=0, labels=None):
    """A Layout with source/drain regions and the GDS of the same regions, contacted and labelled.

    nodes maps a net to its regions in nm; shift_nm moves every X3 region of the GDS right.
    """
    lay = Layout("CASE_SPACING", 40000, 9660)
    cell = gdstk.Cell("CASE_SPACING")
    labels = set(nodes) if labels is None else labels
    for net, boxes in nodes.items():
        for x0, y0, x1, y1 in boxes:
            lay.regions.append(Shape("Activ", (x0, y0, x1, y1), net))
            dx = shift_nm if net == "X3" else 0
            box = [(x0 + dx) / 1000, y0 / 1000, (x1 + dx) / 1000, y1 / 1000]
            cx, cy = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
            for layer, (a, b, c, d) in (("Activ", box), ("Cont", (cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)),
                                        ("Metal1", (cx - 0.13, cy - 0.13, cx + 0.13, cy + 0.13))):
                ly, dt = LAYERS[layer]
                cell.add(gdstk.rectangle((a, b), (c, d), layer=ly, datatype=dt))
            if net in labels:
                ly, dt = LAYERS["Metal1.text"]
                cell.add(gdstk.Label(net, (cx, cy), layer=ly, texttype=dt))
    lib = gdstk.Library("cases", unit=1e-6, precision=1e-9)
    lib.add(cell)
    path = tmp_path / "CASE_SPACING.gds"
    lib.write_gds(str(path))
    return lay, path


def test_known_distance_both_ways(tmp_path):
    lay, gds = made_up(tmp_path, {"X1": [(0, 0, 1000, 1000)], "X3": [(11000, 0, 12000, 1000)]})
    verdict, lines = spacing.check(gds, PAIRS, lay)
    print("\n".join(lines))
    assert verdict == spacing.PASS
    assert lines == ["CASE_SPACING: spacing_x1x3_um = 10.000 (read back from the GDS: 10.000, 0.000 um apart)"]


def test_diagonal_distance_is_euclidean(tmp_path):
    lay, gds = made_up(tmp_path, {"X1": [(0, 0, 1000, 1000)], "X3": [(4000, 5000, 5000, 6000)]})
    assert spacing.drawn(lay, PAIRS) == {PAIRS[0]: 5000.0}
    assert spacing.check(gds, PAIRS, lay)[0] == spacing.PASS


@pytest.mark.parametrize("order", ["near_first", "far_first"])
def test_least_distance_is_taken_in_either_order(tmp_path, order):
    near, far = (2000, 0, 3000, 1000), (0, 0, 1000, 1000)
    x1 = [near, far] if order == "near_first" else [far, near]
    lay, gds = made_up(tmp_path, {"X1": x1, "X3": [(13000, 0, 14000, 1000)]})
    assert spacing.drawn(lay, PAIRS) == {PAIRS[0]: 10000.0}
    assert spacing.read_back(spacing.read(gds), PAIRS)[PAIRS[0]] == pytest.approx(10000.0)


@pytest.mark.parametrize("shift, verdict", [(5, spacing.PASS), (6, spacing.FAIL)], ids=["at_limit", "past_limit"])
def test_drawn_and_read_back_agree_within_a_grid_step(tmp_path, shift, verdict):
    lay, gds = made_up(tmp_path, {"X1": [(0, 0, 1000, 1000)], "X3": [(11000, 0, 12000, 1000)]}, shift_nm=shift)
    found, lines = spacing.check(gds, PAIRS, lay)
    print("\n".join(lines))
    assert found == verdict


def test_missing_label_fails(tmp_path):
    lay, gds = made_up(tmp_path, {"X1": [(0, 0, 1000, 1000)], "X3": [(11000, 0, 12000, 1000)]}, labels={"X1"})
    verdict, lines = spacing.check(gds, PAIRS, lay)
    assert verdict == spacing.FAIL
    assert lines == ["CASE_SPACING: storage node X3 has no label in the layout"]


def test_missing_drawn_region_fails(tmp_path):
    lay, gds = made_up(tmp_path, {"X1": [(0, 0, 1000, 1000)], "X3": [(11000, 0, 12000, 1000)]})
    lay.regions = [r for r in lay.regions if r.net != "X3"]
    verdict, lines = spacing.check(gds, PAIRS, lay)
    assert verdict == spacing.FAIL and "X3 has no source/drain Activ in the drawn rows" in lines[0]


def test_garbled_gds_cannot_run(tmp_path):
    path = tmp_path / "HVHITLAT_X1.gds"
    path.write_bytes(b"\x00\x06\x00\x02" + bytes(range(7, 250, 3)) * 4)
    with pytest.raises(CannotRun):
        spacing.check(path)
    r = subprocess.run([sys.executable, "-m", "hvcol.harden.spacing", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == spacing.CANNOT and "cannot run" in r.stderr
    assert "spacing_" not in r.stdout


def test_unregistered_cell_cannot_run(tmp_path):
    _, gds = made_up(tmp_path, {"X1": [(0, 0, 1000, 1000)], "X3": [(11000, 0, 12000, 1000)]})
    with pytest.raises(CannotRun, match="not in the cell registry"):
        spacing.check(gds)


@pytest.fixture(scope="module")
def latch(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    r = subprocess.run([sys.executable, "-m", "hvcol", "build", "HVHITLAT_X1", "--out", str(out)],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return out / "HVHITLAT_X1.gds"


def test_hit_latch_pairs_stand_apart(latch):
    r = subprocess.run([sys.executable, "-m", "hvcol.harden.spacing", str(latch)], cwd=ROOT,
                       capture_output=True, text=True)
    print(r.stdout)
    assert r.returncode == spacing.PASS, r.stdout + r.stderr
    figures = {line.split(" = ")[0].split(": ")[1]: float(line.split(" = ")[1].split()[0])
               for line in r.stdout.splitlines() if " = " in line}
    assert set(figures) == {"spacing_x1x3_um", "spacing_x2x4_um"}

    # doc/hitlat.md: at least 10 um between the nodes of each pair
    assert min(figures.values()) >= 10.0


def test_hit_latch_without_a_storage_label_fails(latch, tmp_path):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(latch))
    top = layout.top_cell()
    for index in layout.layer_indexes():
        for shape in list(top.shapes(index).each()):
            if shape.is_text() and shape.text.string == "X3":
                top.shapes(index).erase(shape)
    path = tmp_path / "HVHITLAT_X1.gds"
    layout.write(str(path))
    r = subprocess.run([sys.executable, "-m", "hvcol.harden.spacing", str(path)], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode == spacing.FAIL
    assert "HVHITLAT_X1: storage node X3 has no label in the layout" in r.stdout


# Any two nets

def drawn_only(nodes):
    lay = Layout("CASE_BETWEEN", 40000, 9660)
    for net, boxes in nodes.items():
        lay.regions += [Shape("Activ", box, net) for box in boxes]
    return lay


@pytest.mark.parametrize("first, second", [("X1", "X2"), ("X2", "X1")])
def test_two_nets_of_opposite_values_take_their_least_distance_in_either_order(first, second):
    lay = drawn_only({"X1": [(0, 0, 1000, 1000), (2000, 0, 3000, 1000)], "X2": [(4830, 0, 5830, 1000)]})
    assert spacing.between(lay, first, second) == 1830.0


def test_two_nets_just_apart_and_touching():
    lay = drawn_only({"X1": [(0, 0, 1000, 1000)], "X2": [(1005, 0, 2000, 1000)], "X4": [(1000, 0, 1200, 1000)]})
    assert spacing.between(lay, "X1", "X2") == 5.0
    assert spacing.between(lay, "X1", "X4") == 0.0


def test_a_net_without_activ_has_no_distance():
    lay = drawn_only({"X1": [(0, 0, 1000, 1000)]})
    with pytest.raises(spacing.Missing, match="net GE has no source/drain Activ in the drawn rows"):
        spacing.between(lay, "X1", "GE")
