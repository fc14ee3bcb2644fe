"""Template geometry tests."""
import pytest

from hvcol import template as T
from hvcol.draw import GridError, Layout, nm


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
