"""Rule table acceptance tests."""
import math
import sys
import textwrap

import pytest

from hvcol import docgen, rules
from hvcol.layers import LAYERS
from hvcol.ruletest import deck, judge, windows


def rdb(items, categories=("Act.a", "Act.b")):
    """A small marker database: items are (rule, value text) in the top cell."""
    cats = "".join(f"<category><name>{c}</name><categories/></category>" for c in categories)
    its = "".join(f"<item><category>'{r}'</category><cell>{windows.TOP}</cell><values><value>{v}</value></values></item>"
                  for r, v in items)
    return f"<?xml version='1.0'?><report-database><categories>{cats}</categories><items>{its}</items></report-database>"


def one_case(kit_rule, side):
    r = [x for x in rules.TABLE if x.kit_rule == kit_rule][0]
    c = windows.Case(r, side, 0, [])
    c.window = windows.WINDOW
    return c


# --- cases and windows ---

def test_every_kit_entry_has_its_cases():
    cases = windows.cases()
    entries = windows.kit_entries()
    print(f"{len(entries)} kit entries, {len(cases)} windows")
    for r in entries:
        got = sorted(c.side for c in cases if c.rule is r)
        want = {"max": ["at", "over"], "exact": ["at", "over", "under"]}.get(r.kind, ["at", "under"])
        assert got == want, r.kit_rule


def test_a_kit_entry_without_structure_fails(monkeypatch):
    structures = dict(windows.STRUCTURES)
    del structures["act_w"]
    monkeypatch.setattr(windows, "STRUCTURES", structures)
    with pytest.raises(windows.RuletestError, match="act_w"):
        windows.cases()


def test_every_shape_is_on_the_grid():
    for c in windows.cases():
        for layer, *xy in c.shapes:
            assert all(v % windows.STEP == 0 for v in xy), (c.label, layer, xy)


def boxes(c, layers):
    ox, oy = c.origin
    return [(x0 + ox, y0 + oy, x1 + ox, y1 + oy) for ly, x0, y0, x1, y1 in c.shapes if ly in layers]


def gap(a, b):
    dx = max(b[0] - a[2], a[0] - b[2], 0)
    dy = max(b[1] - a[3], a[1] - b[3], 0)
    return math.hypot(dx, dy)


def ties(c):
    """Tie Activ of a window: Activ with a Cont on it."""
    conts = boxes(c, ("Cont",))
    return [a for a in boxes(c, ("Activ",)) if any(gap(a, k) == 0 for k in conts)]


def test_windows_do_not_overlap():
    cases = windows.cases()
    frames = []
    for c in cases:
        x0, y0, x1, y1 = c.window
        frames.append((c.origin[0] + x0, c.origin[1] + y0, c.origin[0] + x1, c.origin[1] + y1))
    for i, a in enumerate(frames):
        for b in frames[i + 1:]:
            assert gap(a, b) > 0, (a, b)
        inside = [s for s in boxes(cases[i], LAYERS) if not (a[0] <= s[0] and s[2] <= a[2] and a[1] <= s[1] and s[3] <= a[3])]
        assert not inside, (cases[i].label, inside)


def test_latchup_windows_lie_beyond_every_other_tie():
    cases = windows.cases()
    reach = max(rules.v("lu_nact_ptap"), rules.v("lu_pact_ntap")) * 1000
    for c in (c for c in cases if c.latchup):
        mine = boxes(c, LAYERS)
        for other in cases:
            if other is c:
                continue
            for t in ties(other):
                assert min(gap(m, t) for m in mine) > reach, (c.label, other.label)


def test_ordinary_windows_carry_both_ties_within_reach():
    for c in (c for c in windows.cases() if not c.latchup):
        ox, oy = c.origin
        wells = boxes(c, ("NWell",))
        own = ties(c)
        assert any(any(gap(t, w) == 0 for w in wells) for t in own), c.label
        assert any(all(gap(t, w) > 0 for w in wells) for t in own), c.label
        for a in boxes(c, ("Activ",)):
            assert min(gap(a, t) for t in own) < 20000, c.label


# --- markers ---

def test_read_markers(tmp_path):
    p = tmp_path / "m.lyrdb"
    p.write_text(rdb([("Act.a", "edge-pair: (18,5;18,6)|(18.145,6;18.145,5)"),
                      ("Act.b", "polygon: (1,2;1,3;4,3;4,2)")]))
    m = deck.read_markers(p)
    assert m.categories == {"Act.a", "Act.b"}
    assert m.boxes == [("Act.a", 18, 5, 18.145, 6), ("Act.b", 1, 2, 4, 3)]


@pytest.mark.parametrize("text, words", [
    (None, "no marker database"),
    ("<report-database><categories>", "unreadable"),
    ("<other/>", "not a KLayout marker database"),
    (rdb([("Act.a", "text: 'x'")]), "not understood"),
    (rdb([("Act.a", "polygon: (1,2;3)")]), "not understood"),
    (rdb([("Act.a", "box: (1,2;3,4)")]).replace(f"<cell>{windows.TOP}</cell>", "<cell>SUB</cell>"), "SUB"),
])
def test_unreadable_markers_fail(tmp_path, text, words):
    p = tmp_path / "m.lyrdb"
    if text is not None:
        p.write_text(text)
    with pytest.raises(windows.RuletestError, match=words):
        deck.read_markers(p)


# --- judging ---

def at(c, x=5.0, y=8.0):
    """A marker box in window c."""
    ox, oy = c.origin
    return (ox / 1000 + x, oy / 1000 + y, ox / 1000 + x + 0.1, oy / 1000 + y + 0.1)


def judged(c, rule_names):
    return judge.verdict(c, {r: 1 for r in rule_names})


def test_at_value_must_be_clean():
    c = one_case("Act.a", "at")
    assert judged(c, []).verdict == "pass"
    assert judged(c, ["Act.a"]).verdict == "fail"
    assert "wrong test structure" in judged(c, ["Act.b"]).reason


def test_past_needs_exactly_its_rule():
    c = one_case("Act.a", "under")
    assert judged(c, ["Act.a"]).verdict == "pass"
    assert judged(c, []).verdict == "fail"
    assert "trips Act.b" in judged(c, ["Act.a", "Act.b"]).reason
    assert "trips Act.b" in judged(c, ["Act.b", "Act.a"]).reason


def test_listed_misses():
    lu = one_case("LU.d", "over")
    assert judged(lu, []).verdict == "miss"
    assert "remove the miss" in judged(lu, ["LU.d"]).reason
    assert judged(lu, ["Act.a"]).verdict == "fail"

    # a companion miss needs its own rule and exactly the listed companions
    v1 = one_case("V1.c", "under")
    assert judged(v1, ["V1.c", "V1.c1"]).verdict == "miss"
    assert judged(v1, ["V1.c1"]).verdict == "fail"
    assert judged(v1, ["V1.c", "V1.c1", "M1.a"]).verdict == "fail"
    assert judged(v1, []).verdict == "fail"


def test_judge_sorts_markers_into_windows():
    cases = windows.cases()[:4]          # Act.a at, Act.a under, Act.b at, Act.b under
    m = deck.Markers({"Act.a", "Act.b"}, [("Act.a", *at(cases[1])), ("Act.b", *at(cases[3]))])
    results, problems = judge.judge(cases, m)
    assert [r.verdict for r in results] == ["pass"] * 4 and not problems

    # swap the markers between the windows
    m = deck.Markers({"Act.a", "Act.b"}, [("Act.b", *at(cases[1])), ("Act.a", *at(cases[3]))])
    results, _ = judge.judge(cases, m)
    assert [r.verdict for r in results] == ["pass", "fail", "pass", "fail"]


def test_a_rule_the_deck_did_not_run_fails():
    cases = windows.cases()[:4]
    _, problems = judge.judge(cases, deck.Markers({"Act.a"}, []))
    assert any("Act.b" in p and "did not run" in p for p in problems)


def test_a_marker_in_no_window_fails():
    cases = windows.cases()[:2]
    _, problems = judge.judge(cases, deck.Markers({"Act.a"}, [("Act.a", -500, -500, -499, -499)]))
    assert any("no window" in p for p in problems)


# --- pending rows ---

def test_pending_rows_match_the_misses(tmp_path):
    lu = judge.Result(one_case("LU.d", "over"), {}, "miss")
    ok = judge.Result(one_case("Act.a", "under"), {"Act.a": 1}, "pass")
    p = tmp_path / "pending"

    p.write_text("# head\nproject:ruletest:LU.d  kit deck: grown contacts\n")
    assert judge.check_pending([lu, ok], p) == []

    p.write_text("project:other  x\n")
    assert "no row project:ruletest:LU.d" in judge.check_pending([lu], p)[0]

    p.write_text("project:ruletest:LU.d  x\nproject:ruletest:Act.a  x\n")
    assert "remove the row" in judge.check_pending([lu, ok], p)[0]

    assert "no " in judge.check_pending([lu], tmp_path / "missing")[0]


# --- the kit's run ---

def fake_deck(tmp_path, monkeypatch, body):
    folder = tmp_path / "deck"
    folder.mkdir()
    (folder / "run_drc.py").write_text(textwrap.dedent(body))
    monkeypatch.setattr(deck, "DECK", folder)
    monkeypatch.setenv("PYTHON_EXE", sys.executable)
    gds = tmp_path / "x.gds"
    gds.write_bytes(b"")
    return gds


def test_missing_run_drc_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(deck, "DECK", tmp_path / "nokit")
    with pytest.raises(windows.RuletestError, match="missing"):
        deck.run_drc(tmp_path / "x.gds", tmp_path / "run", 1)


def test_crashed_run_fails(tmp_path, monkeypatch):
    gds = fake_deck(tmp_path, monkeypatch, "import sys\nprint('Traceback: boom')\nsys.exit(1)\n")
    with pytest.raises(windows.RuletestError, match="exited with 1"):
        deck.run_drc(gds, tmp_path / "run", 1)


def test_run_without_database_fails(tmp_path, monkeypatch):
    gds = fake_deck(tmp_path, monkeypatch, "print('done')\n")
    with pytest.raises(windows.RuletestError, match="lyrdb"):
        deck.run_drc(gds, tmp_path / "run", 1)


def test_run_with_violations_is_read(tmp_path, monkeypatch):
    gds = fake_deck(tmp_path, monkeypatch, """
        import sys
        from pathlib import Path
        run = [a.split("=", 1)[1] for a in sys.argv if a.startswith("--run_dir=")][0]
        Path(run, "x_full.lyrdb").write_text("<report-database/>")
        print("Violated rules are : {'Act.a', 'M1.b'}")
        sys.exit(1)
        """)
    lyrdb, minutes, flagged = deck.run_drc(gds, tmp_path / "run", 2)
    assert lyrdb.name == "x_full.lyrdb" and flagged == {"Act.a", "M1.b"} and minutes >= 0


def test_hung_run_fails(tmp_path, monkeypatch):
    gds = fake_deck(tmp_path, monkeypatch, "import time\ntime.sleep(30)\n")
    monkeypatch.setattr(deck, "HANG_GUARD", 1)
    with pytest.raises(windows.RuletestError, match="did not finish"):
        deck.run_drc(gds, tmp_path / "run", 1)


def test_committed_doc_holds_an_acceptance_section():
    from tests.conftest import ROOT
    text = docgen.committed_section(ROOT / "doc" / "rules.md")
    assert text.startswith(docgen.DOC_MARK)
    assert f"{len(windows.kit_entries())} kit entries" in text
    assert "FAIL" not in text
    print(f"doc/rules.md acceptance section: {len(text.splitlines())} lines")
