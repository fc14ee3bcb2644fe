"""Template geometry tests."""
import pytest

from hvcol import template as T
from hvcol.devices import MosRow
from hvcol.draw import GridError, Layout, nm
from hvcol.rules import v


def test_height_is_whole_tracks_and_holds_the_stack():
    assert T.HEIGHT % T.TRACK == 0
    assert T.N_TRACKS == 23 and T.HEIGHT == 9660          # 23 x 0.42 um, doc/template.md
    assert 22 <= T.N_TRACKS <= 26                         # architecture section 5


def test_hr_np_and_well_spacings_by_hand():
    # NMOS to PMOS Activ, 0.44 + 0.48 + 1.72 + 0.48 + 0.44 um
    assert T.P_ACT_BOT - T.N_ACT_TOP == 3320
    assert T.Y_NW - (T.Y_PTAP + T.RING_H) == 620          # NW.f1
    assert (T.Y_NTAP - T.RING_H) - T.Y_NW >= 620          # NW.e1


def test_extensions_past_the_boundary():
    assert (T.TGO_EXT, T.NW_EXT, T.PSD_EXT) == (510, 860, 270)   # ring half-width + 0.27 / 0.62 / 0.03


def test_grid_guards():
    with pytest.raises(GridError):
        nm(0.153)
    lay = Layout("t", 480, 9660)
    with pytest.raises(GridError):
        lay.rect("Activ", 0, 0, 152, 100)
    with pytest.raises(GridError):
        lay.rect("Activ", 0, 0, 0, 100)
    with pytest.raises(KeyError):
        lay.rect("Actv", 0, 0, 150, 100)


# Source and drain strips of narrow devices

def strips(kind: str, w: int) -> tuple[MosRow, list]:
    lay = Layout("strip_probe", 2880, T.HEIGHT)
    row = MosRow(kind, 1000, w, ["S", "D"], ["G"])
    row.draw(lay)
    return row, [s for s in lay.shapes if s.layer == "Metal1" and s.net in ("S", "D")]


def test_narrow_strips_meet_metal1_area_away_from_the_gate_contacts():
    area = round(v("m1_area") * 1e6)
    for kind in ("n", "p"):
        row, found = strips(kind, 300)
        span = row.sd_span()
        for s in found:
            x0, y0, x1, y1 = s.box
            assert (x1 - x0) * (y1 - y0) >= area
            assert (x1 - x0) * (y1 - y0 - 5) < area
            if kind == "n":
                assert y1 == span[1] and y0 < span[0]
            else:
                assert y0 == span[0] and y1 > span[1]


def test_long_strips_keep_the_contact_span():
    for kind, w in (("n", 1000), ("p", 2000)):
        row, found = strips(kind, w)
        assert all((s.box[1], s.box[3]) == row.sd_span() for s in found)


# Strip vias and gate bars

def test_strip_vias_keep_away_from_the_gate_pads():
    for kind, w in (("n", 2000), ("p", 2000)):
        lay = Layout("via_probe", 2880, T.HEIGHT)
        row = MosRow(kind, 1000, w, ["S", "D"], ["G"])
        row.draw(lay)
        ys = row.cont_ys()
        far = row.strip_via(lay, 0)[1]
        near = row.strip_via(lay, 1, near=True)[1]
        if kind == "n":
            assert (far, near) == (ys[0], ys[-2])
        else:
            assert (far, near) == (ys[-1], ys[1])


def test_a_near_via_needs_three_contacts():
    lay = Layout("via_probe", 2880, T.HEIGHT)
    row = MosRow("n", 1000, 500, ["S", "D"], ["G"])
    row.draw(lay)
    with pytest.raises(ValueError, match="too few contacts"):
        row.strip_via(lay, 0, near=True)


def test_gate_bar_spans_first_to_last_gate_on_the_contact_row():
    lay = Layout("bar_probe", 4800, T.HEIGHT)
    row = MosRow("p", 1000, 2000, ["S", "D", "S", "D"], ["G", "G", "G"])
    row.gate_bar(lay, 0, 2)
    (bar,) = [s for s in lay.shapes if s.layer == "GatPoly"]
    x0, y0, x1, y1 = bar.box
    assert (x0, x1) == (row.gate_x(0) - T.L // 2, row.gate_x(2) + T.L // 2)
    assert y0 < row.pad_y < y1
