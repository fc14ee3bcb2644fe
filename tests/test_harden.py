"""Hardening check tests."""
import json
import subprocess
import sys

import gdstk
import klayout.db as db
import pytest

from hvcol.layers import LAYERS
from tests.conftest import ROOT

CASES = sorted((ROOT / "tests" / "cases" / "harden").glob("*.json"))
CELLS = ("HVINV_X1", "HVHITLAT_X1", "HVTIE_X1", "HVTAP_X1", "HVFILL_X1", "HVFILL_X2", "HVFILL_X4")
RULES = ("HR.RING", "HR.NP", "HR.CNT")
OPEN_RING = "HVINV_X1: HR.RING: NMOS gate at (1.440, 2.170) is not inside a closed ptap1 ring"


def harden(*args):
    return subprocess.run([sys.executable, "-m", "hvcol.harden", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def draw(case: dict, path):
    """Write a case's rectangles and labels as a one-cell GDS."""
    cell = gdstk.Cell(case["cell"])
    for layer, x0, y0, x1, y1 in case["rects"]:
        ly, dt = LAYERS[layer]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=ly, datatype=dt))
    for layer, text, x, y in case["labels"]:
        ly, dt = LAYERS[layer]
        cell.add(gdstk.Label(text, (x, y), layer=ly, texttype=dt))
    lib = gdstk.Library("cases", unit=1e-6, precision=1e-9)
    lib.add(cell)
    lib.write_gds(str(path))
    return path


def load(name):
    return json.loads((ROOT / "tests" / "cases" / "harden" / f"{name}.json").read_text())


@pytest.mark.parametrize("path", CASES, ids=[p.stem for p in CASES])
def test_planted_case(path, tmp_path):
    case = json.loads(path.read_text())
    gds = draw(case, tmp_path / f"{case['cell']}.gds")
    storage = ["--storage", ",".join(case["storage"])] if case["storage"] else []
    r = harden("--rule", case["rule"], *storage, gds)
    print(r.stdout)
    assert r.returncode == {"pass": 0, "fail": 1}[case["expect"]], r.stdout + r.stderr
    heading = f"{case['cell']}: {case['rule']} {case['expect']} ("
    assert any(line.startswith(heading) for line in r.stdout.splitlines()), r.stdout
    assert case["word"] in r.stdout, r.stdout


# HR.NP must hold at the database unit: a limit moved by less than a grid step
# passes every on-grid case, so one case lies a nanometre under it.
OFF_GRID = {"np_one_nm_under_limit.json"}


def test_cases_sit_on_the_grid():
    for path in CASES:
        case = json.loads(path.read_text())
        values = [c for rect in case["rects"] for c in rect[1:]] + [c for label in case["labels"] for c in label[2:]]
        grid = 1 if path.name in OFF_GRID else 5
        for c in values:
            nm = round(c * 1000)
            assert abs(nm - c * 1000) < 1e-6 and nm % grid == 0, (path.name, c)
        if path.name in OFF_GRID:
            assert any(round(c * 1000) % 5 for c in values), f"{path.name} sits on the grid after all"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    r = subprocess.run([sys.executable, "-m", "hvcol", "build", "--out", str(out)],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return out


def test_built_cells_pass_every_rule(built):
    r = harden(*(built / f"{c}.gds" for c in CELLS))
    print(r.stdout)
    assert r.returncode == 0, r.stdout + r.stderr
    for cell in CELLS:
        for rule in RULES:
            assert any(line.startswith(f"{cell}: {rule} pass (") for line in r.stdout.splitlines()), (cell, rule)


def test_opened_ring_in_the_inverter_fails(built, tmp_path):
    # cut the top ptap1 segment above the NMOS
    layout = db.Layout()
    layout.read(str(built / "HVINV_X1.gds"))
    top = layout.top_cell()
    activ = layout.layer(*LAYERS["Activ"])
    cut = db.Region(top.shapes(activ)) - db.Region(db.Box(2000, 3000, 2200, 3700))
    top.shapes(activ).clear()
    top.shapes(activ).insert(cut)
    layout.write(str(tmp_path / "HVINV_X1.gds"))

    r = harden("--rule", "HR.RING", tmp_path / "HVINV_X1.gds")
    assert r.returncode == 1
    assert OPEN_RING in r.stdout.splitlines(), r.stdout


def test_missing_gds_cannot_run(tmp_path):
    r = harden(tmp_path / "HVNONE_X1.gds")
    assert r.returncode == 2
    assert "no such file" in r.stderr


@pytest.mark.parametrize("head", [b"", b"\x00\x06\x00\x02"], ids=["no_header", "gds_header"])
def test_garbled_gds_cannot_run(tmp_path, head):
    path = tmp_path / "garbled.gds"
    path.write_bytes(head + bytes(range(7, 250, 3)) * 4)
    r = harden(path)
    assert r.returncode == 2, r.stdout + r.stderr
    assert "cannot run" in r.stderr and "pass" not in r.stdout


def test_two_top_cells_cannot_run(tmp_path):
    lib = gdstk.Library("two", unit=1e-6, precision=1e-9)
    for name in ("A", "B"):
        cell = gdstk.Cell(name)
        cell.add(gdstk.rectangle((0, 0), (1, 1), layer=1, datatype=0))
        lib.add(cell)
    lib.write_gds(str(tmp_path / "two.gds"))
    r = harden(tmp_path / "two.gds")
    assert r.returncode == 2 and "2 top cells" in r.stderr


def test_unknown_rule_is_refused(tmp_path):
    gds = draw(load("ring_contacts_at_limit"), tmp_path / "case.gds")
    r = harden("--rule", "HR.RINGS", gds)
    assert r.returncode == 2 and "HR.RINGS" in r.stderr
    assert r.stdout == ""


def test_unregistered_cell_without_storage_cannot_run(tmp_path):
    gds = draw(load("cnt_at_limit"), tmp_path / "case.gds")
    r = harden("--rule", "HR.CNT", gds)
    assert r.returncode == 2
    assert "CASE_CNT_AT: HR.CNT cannot run" in r.stderr


def test_cannot_run_outranks_a_pass(built, tmp_path):
    r = harden(built / "HVINV_X1.gds", tmp_path / "HVNONE_X1.gds")
    assert r.returncode == 2
    assert "HVINV_X1: HR.RING pass" in r.stdout


def test_empty_storage_name_is_refused(tmp_path):
    gds = draw(load("cnt_at_limit"), tmp_path / "case.gds")
    r = harden("--rule", "HR.CNT", "--storage", "Q,", gds)
    assert r.returncode == 2


def _ring_gaps(contacts):
    from hvcol.harden import ring
    hull = db.Region(db.Box(-240, -240, 8240, 3240)) - db.Region(db.Box(240, 240, 7760, 2760))
    polygon = next(hull.each())
    boxes = [db.Box(x - 80, y - 80, x + 80, y + 80) for x, y in contacts]
    return sorted(length / 2 for length, _, _ in ring.gaps(ring.centre_line(polygon), boxes))


def test_ring_gaps_in_both_orders_and_round_the_start():
    # centre line runs 8.000 x 3.000 um; corners are shared by two legs
    one = [(0, 0), (6160, 0), (8000, 0), (8000, 3000), (4000, 3000), (0, 3000)]
    expect = [1680, 2840, 2840, 3840, 3840, 6000]
    assert _ring_gaps(one) == expect
    assert _ring_gaps(one[::-1]) == expect

    # a gap that turns a corner
    assert _ring_gaps([(5000, 0), (8000, 1000)]) == [2920 + 920, 22000 - 2 * 160 - 3840]

    # one contact leaves the rest of the loop
    assert _ring_gaps([(4000, 0)]) == [22000 - 160]


def test_crash_in_a_check_cannot_run(built, monkeypatch, capsys):
    from hvcol.harden import __main__ as command

    def broken(cell, storage):
        raise RuntimeError("planted crash")

    monkeypatch.setitem(command.CHECKS, "HR.NP", broken)
    assert command.main(["--rule", "HR.NP", str(built / "HVINV_X1.gds")]) == 2
    assert "HVINV_X1: HR.NP cannot run: RuntimeError: planted crash" in capsys.readouterr().err
