"""Step timer and its report."""
import json
import sys

import pytest

from hvcol import steps

SLEEP = [sys.executable, "-c", "import time; time.sleep(0.3)"]


def test_just_past_the_line():
    assert steps.judge("s", 60.0, 1.0) == (True, "step s = 1.00 min (line 1 min)")
    within, text = steps.judge("s", 60.1, 1.0)
    assert not within and text.endswith(" over")


def test_garbled_line():
    for bad in ("", "ten", "0", "-1"):
        with pytest.raises(steps.StepError):
            steps.parse_line(bad)


def test_step_over_its_line_succeeds_and_says_over(tmp_path, capsys):
    log = tmp_path / "s.tsv"

    # run 0.3 s against a line of 0.001 min (0.06 s)
    assert steps.run("slow", "0.001", SLEEP, log) == 0
    assert capsys.readouterr().out.rstrip().endswith(" over")
    assert log.read_text().split("\t")[3] == "over\n"

    # report it with its budget row, without failing
    pending = tmp_path / "pending"
    pending.write_text("# open items\n")
    assert steps.report(log, tmp_path / "none.json", pending) == 0
    out = capsys.readouterr().out
    assert "| slow | " in out and "| over |" in out
    assert "row project:budget:slow (signoff/pending must hold it)" in out
    pending.write_text("# open items\nproject:budget:slow  over its line\n")
    assert steps.report(log, tmp_path / "none.json", pending) == 0
    assert "row project:budget:slow (signoff/pending holds it)" in capsys.readouterr().out


@pytest.fixture
def pending(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open items\n")
    return path


def test_failing_and_missing_commands_fail(tmp_path, pending, capsys):
    log = tmp_path / "s.tsv"
    assert steps.run("ok", "1", [sys.executable, "-c", "pass"], log) == 0
    assert steps.run("bad", "1", [sys.executable, "-c", "raise SystemExit(4)"], log) == 4
    assert steps.run("gone", "1", ["/nonexistent/tool"], log) == 127
    assert [r.split("\t")[3] for r in log.read_text().splitlines()] == ["ok", "failed", "failed"]
    assert steps.report(log, tmp_path / "none.json", pending) == 1
    assert "failed steps: bad, gone" in capsys.readouterr().out


def test_over_lines_named_in_log_order(tmp_path, pending, capsys):
    log = tmp_path / "s.tsv"
    log.write_text("tests\t0.500\t3\tok\nlayout\t2.000\t1\tover\nsignoff\t16.000\t15\tover\n")
    assert steps.report(log, tmp_path / "none.json", pending) == 0
    named = [l for l in capsys.readouterr().out.splitlines() if l.startswith("over its line")]
    assert [l.split()[4].rstrip(";") for l in named] == ["layout", "signoff"]


def test_missing_or_garbled_log_fails(tmp_path, pending):
    with pytest.raises(steps.StepError):
        steps.report(tmp_path / "none.tsv")
    bad = tmp_path / "b.tsv"
    for text in ("", "only two\tfields\n", "x\tten\t1\tok\n", "x\t0.1\t1\tmaybe\n", "x\t0.1\t0\tok\n"):
        bad.write_text(text)
        with pytest.raises(steps.StepError):
            steps.report(bad, tmp_path / "none.json", pending)


def test_missing_pending_list_fails(tmp_path):
    log = tmp_path / "s.tsv"
    log.write_text("layout\t2.000\t1\tover\n")
    with pytest.raises(steps.StepError, match="pending"):
        steps.report(log, tmp_path / "none.json", tmp_path / "none")


def test_garbled_signoff_report_fails(tmp_path, pending, capsys):
    log = tmp_path / "s.tsv"
    log.write_text("signoff\t0.250\t15\tok\n")
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"checks": {"drc": {"seconds": 12.0, "status": "pass"}}}))
    assert steps.report(log, report, pending) == 0
    assert "drc = 12.0 s (pass)" in capsys.readouterr().out
    for text in ("{garbled", json.dumps({"figures": {}}), json.dumps({"checks": {"drc": {"status": "pass"}}})):
        report.write_text(text)
        with pytest.raises(steps.StepError):
            steps.report(log, report, pending)


def test_signoff_group_over_its_line(tmp_path, pending, capsys):
    log = tmp_path / "s.tsv"
    log.write_text("signoff\t6.000\t15\tok\n")
    report = tmp_path / "report.json"

    # just within, then just over the five-minute faults line
    report.write_text(json.dumps({"checks": {"faults": {"seconds": 300.0, "status": "pass"}}}))
    assert steps.report(log, report, pending) == 0
    out = capsys.readouterr().out
    assert "faults = 300.0 s (pass), line 5 min" in out and "every step within its line" in out
    report.write_text(json.dumps({"checks": {"faults": {"seconds": 300.1, "status": "pass"}}}))
    assert steps.report(log, report, pending) == 0
    assert "over its line: step faults; row project:budget:faults" in capsys.readouterr().out


def test_bad_usage():
    assert steps.main(["run", "x"]) == 2
    assert steps.main(["run", "x", "1", "--"]) == 2
    assert steps.main(["run", "x", "1", "ls"]) == 2
    assert steps.main(["run", "x", "one", "--", "true"]) == 2
