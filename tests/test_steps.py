import sys

import pytest

from hvcol import steps


def test_just_past_the_line():
    assert steps.judge("s", 60.0, 1.0)[0]
    assert not steps.judge("s", 60.1, 1.0)[0]
    assert "OVER" in steps.judge("s", 60.1, 1.0)[1]


def test_garbled_line():
    for bad in ("", "ten", "0", "-1"):
        with pytest.raises(steps.StepError):
            steps.parse_line(bad)


def test_failing_missing_and_slow_commands(tmp_path):
    log = tmp_path / "s.tsv"
    assert steps.run("ok", "1", [sys.executable, "-c", "pass"], log) == 0
    assert steps.run("bad", "1", [sys.executable, "-c", "raise SystemExit(4)"], log) == 4
    assert steps.run("gone", "1", ["/nonexistent/tool"], log) == 127
    # a line of 0.001 min (0.06 s) that a 0.3 s command passes
    assert steps.run("slow", "0.001", [sys.executable, "-c", "import time; time.sleep(0.3)"], log) == 3
    rows = [r.split("\t")[3] for r in log.read_text().splitlines()]
    assert rows == ["ok", "failed", "failed", "over"]
    assert steps.report(log, tmp_path / "none.json") == 1      # any step not ok fails the report


def test_report_missing_or_garbled(tmp_path):
    assert steps.report(tmp_path / "none.tsv") == 1
    bad = tmp_path / "b.tsv"
    bad.write_text("only two\tfields\n")
    with pytest.raises(steps.StepError):
        steps.report(bad, tmp_path / "none.json")
    assert steps.main(["run", "x"]) == 2
