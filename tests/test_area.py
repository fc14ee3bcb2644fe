import json

import gdstk
import pytest

from hvcol import areacheck as A
from hvcol.build import build
from tests.conftest import ROOT

CELLS = ["HVINV_X1", "HVTIE_X1", "HVTAP_X1", "HVFILL_X1", "HVFILL_X2", "HVFILL_X4"]


@pytest.fixture(scope="module")
def gds_dir(tmp_path_factory):
    d = tmp_path_factory.mktemp("gds")
    build([], d)
    return d


@pytest.mark.parametrize("cell", CELLS)
def test_lef_area_equals_gds_boundary(cell, gds_dir):
    w, h = A.lef_size(ROOT / "lef" / f"{cell}.lef", cell)
    gw, gh = A.gds_box(gds_dir / f"{cell}.gds", cell)
    assert (w, h) == pytest.approx((gw, gh), abs=1e-9)
    A.compare(cell, (w, h), (gw, gh), w * h)


def test_hand_numbers():
    # 6 sites x 0.48 um by 23 tracks x 0.42 um
    assert A.compare("HVINV_X1", (2.88, 9.66), (2.88, 9.66), 27.8208)


def test_just_past_each_limit():
    lef = (2.88, 9.66)
    a = 2.88 * 9.66
    A.compare("c", lef, lef, a * (1 + 0.9e-4))
    with pytest.raises(A.AreaError):
        A.compare("c", lef, lef, a * (1 + 1.1e-4))
    with pytest.raises(A.AreaError):
        A.compare("c", lef, lef, a * (1 - 1.1e-4))
    with pytest.raises(A.AreaError):
        A.compare("c", lef, (2.885, 9.66), a)          # GDS one grid step wider
    with pytest.raises(A.AreaError):
        A.compare("c", (2.885, 9.66), lef, a)          # and the other way round


def test_missing_and_garbled_inputs(tmp_path):
    with pytest.raises(A.AreaError):
        A.lef_size(tmp_path / "none.lef", "X")
    bad = tmp_path / "bad.lef"
    bad.write_text("MACRO X\n  SIZE two BY 9.66 ;\nEND X\n")
    with pytest.raises(A.AreaError):
        A.lef_size(bad, "X")
    with pytest.raises(A.AreaError):
        A.gds_box(tmp_path / "none.gds", "X")
    junk = tmp_path / "junk.gds"
    junk.write_bytes(b"not a gds file")
    with pytest.raises(A.AreaError):
        A.gds_box(junk, "X")
    lib = gdstk.Library()
    lib.add(gdstk.Cell("X"))
    lib.write_gds(str(tmp_path / "nobox.gds"))
    with pytest.raises(A.AreaError, match="prBoundary"):
        A.gds_box(tmp_path / "nobox.gds", "X")
    with pytest.raises(A.AreaError):
        A.signoff_area(tmp_path / "none.json", "X")
    rep = tmp_path / "r.json"
    rep.write_text("{garbled")
    with pytest.raises(A.AreaError):
        A.signoff_area(rep, "X")
    rep.write_text(json.dumps({"figures": {}}))
    with pytest.raises(A.AreaError, match="X.area_um2"):
        A.signoff_area(rep, "X")
