"""Time one step of `make test` against its line in the CI budget (architecture section 14).

    python -m hvcol.steps run NAME LINE_MIN -- COMMAND ...   run, print minutes, fail over the line
    python -m hvcol.steps report                             the table of build/steps.tsv

A step fails when its command fails or when it takes longer than its line.
"""
from __future__ import annotations

import json
import subprocess
import sys
import time
from pathlib import Path

LOG = Path("build/steps.tsv")
REPORT = Path("build/signoff/hvcol/report.json")


class StepError(ValueError):
    pass


def judge(name: str, seconds: float, line_min: float) -> tuple[bool, str]:
    """True when the step is within its line; the text says minutes and the line."""
    if line_min <= 0:
        raise StepError(f"step {name}: line {line_min} min must be positive")
    minutes = seconds / 60.0
    ok = minutes <= line_min
    return ok, f"step {name} = {minutes:.2f} min (line {line_min:g} min){'' if ok else ' OVER ITS LINE'}"


def parse_line(text: str) -> float:
    try:
        val = float(text)
    except ValueError:
        raise StepError(f"budget line {text!r} is not a number of minutes") from None
    if not val > 0:
        raise StepError(f"budget line {text!r} must be positive")
    return val


def run(name: str, line_text: str, cmd: list[str], log: Path = LOG) -> int:
    line = parse_line(line_text)
    if not cmd:
        raise StepError(f"step {name}: no command")
    t0 = time.monotonic()
    try:
        rc = subprocess.call(cmd)
    except FileNotFoundError:
        print(f"step {name}: command not found: {cmd[0]}", file=sys.stderr)
        rc = 127
    dt = time.monotonic() - t0
    ok, text = judge(name, dt, line)
    status = "ok" if ok and rc == 0 else ("failed" if rc else "over")
    log.parent.mkdir(parents=True, exist_ok=True)
    with log.open("a") as f:
        f.write(f"{name}\t{dt / 60:.3f}\t{line:g}\t{status}\n")
    print(text + ("" if rc == 0 else f"; command exit {rc}"))
    if rc:
        return rc
    return 0 if ok else 3


def report(log: Path = LOG, rep: Path = REPORT) -> int:
    if not log.exists():
        print(f"no {log}: no step has run", file=sys.stderr)
        return 1
    print("| step | minutes | line (min) | status |\n|---|---|---|---|")
    bad = 0
    for row in log.read_text().splitlines():
        parts = row.split("\t")
        if len(parts) != 4:
            raise StepError(f"{log}: unreadable row {row!r}")
        print("| " + " | ".join(parts) + " |")
        bad += parts[3] != "ok"
    if rep.exists():
        checks = json.loads(rep.read_text()).get("checks", {})
        print("\nsignoff run groups (seconds, from report.json):")
        for name, c in checks.items():
            print(f"  {name} = {c.get('seconds', 0):.1f} s ({c.get('status')})")
    return 1 if bad else 0


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    try:
        if argv[:1] == ["run"] and "--" in argv and len(argv) >= 4:
            i = argv.index("--")
            if i != 3:
                raise StepError("usage: run NAME LINE_MIN -- COMMAND ...")
            return run(argv[1], argv[2], argv[i + 1:])
        if argv == ["report"]:
            return report()
        raise StepError("usage: python -m hvcol.steps run NAME LINE_MIN -- COMMAND ... | report")
    except StepError as e:
        print(f"hvcol.steps: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
