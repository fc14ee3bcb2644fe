"""Step times against the CI budget."""
from __future__ import annotations

import json
import subprocess
import sys
import time
from pathlib import Path

LOG = Path("build/steps.tsv")
REPORT = Path("build/signoff/hvcol/report.json")
PENDING = Path("signoff/pending")
STATUSES = ("ok", "over", "failed")
GROUP_LINES = {"faults": 5.0}        # signoff groups with their own budget line, minutes
USAGE = "usage: python -m hvcol.steps run NAME LINE_MIN -- COMMAND ... | report"


class StepError(ValueError):
    pass


def budget_row(name: str) -> str:
    return f"project:budget:{name}"


def judge(name: str, seconds: float, line_min: float) -> tuple[bool, str]:
    """Whether the step kept its line, and the line to print."""
    if line_min <= 0:
        raise StepError(f"step {name}: line {line_min} min must be positive")
    minutes = seconds / 60.0
    within = minutes <= line_min
    text = f"step {name} = {minutes:.2f} min (line {line_min:g} min)"
    return within, text if within else text + " over"


def parse_line(text: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise StepError(f"budget line {text!r} is not a number of minutes") from None
    if not value > 0:
        raise StepError(f"budget line {text!r} must be positive")
    return value


def run(name: str, line_text: str, command: list[str], log: Path = LOG) -> int:
    """Run one step; its exit code is the command's, whatever the time."""
    line = parse_line(line_text)
    if not command:
        raise StepError(f"step {name}: no command")

    # run and time the command
    start = time.monotonic()
    try:
        code = subprocess.call(command)
    except FileNotFoundError:
        print(f"step {name}: command not found: {command[0]}", file=sys.stderr)
        code = 127
    seconds = time.monotonic() - start

    # record the step
    within, text = judge(name, seconds, line)
    status = "failed" if code else ("ok" if within else "over")
    log.parent.mkdir(parents=True, exist_ok=True)
    with log.open("a") as f:
        f.write(f"{name}\t{seconds / 60:.3f}\t{line:g}\t{status}\n")
    print(text + (f"; command exit {code}" if code else ""))
    return code


def read_log(log: Path) -> list[tuple[str, float, float, str]]:
    if not log.exists():
        raise StepError(f"no {log}: no step has run")
    rows = []
    for row in log.read_text().splitlines():
        parts = row.split("\t")
        if len(parts) != 4 or parts[3] not in STATUSES:
            raise StepError(f"{log}: unreadable row {row!r}")
        try:
            rows.append((parts[0], float(parts[1]), parse_line(parts[2]), parts[3]))
        except ValueError:
            raise StepError(f"{log}: unreadable row {row!r}") from None
    if not rows:
        raise StepError(f"{log} is empty: no step has run")
    return rows


def signoff_groups(report: Path) -> tuple[list[str], list[str]]:
    """Seconds per signoff group from report.json, and the groups over their own line.

    None when signoff has not run.
    """
    if not report.exists():
        return [], []
    try:
        checks = json.loads(report.read_text())["checks"]
        lines, over = [], []
        for name, c in checks.items():
            seconds = float(c["seconds"])
            text = f"  {name} = {seconds:.1f} s ({c['status']})"
            if name in GROUP_LINES:
                text += f", line {GROUP_LINES[name]:g} min"
                if seconds / 60 > GROUP_LINES[name]:
                    text += " over"
                    over.append(name)
            lines.append(text)
        return lines, over
    except (ValueError, KeyError, TypeError, AttributeError) as e:
        raise StepError(f"{report}: unreadable checks ({e})") from None


def pending_keys(pending: Path) -> set[str]:
    if not pending.exists():
        raise StepError(f"no {pending}: cannot tell which budget rows it holds")
    return {line.split()[0] for line in pending.read_text().splitlines()
            if line.strip() and not line.startswith("#")}


def report(log: Path = LOG, signoff_report: Path = REPORT, pending: Path = PENDING) -> int:
    """Print the step table; fail only on a failed step or an unreadable input."""
    rows = read_log(log)

    # print the step table
    print("| step | minutes | line (min) | status |\n|---|---|---|---|")
    for name, minutes, line, status in rows:
        print(f"| {name} | {minutes:.3f} | {line:g} | {status} |")

    # print signoff's groups
    groups, groups_over = signoff_groups(signoff_report)
    if groups:
        print("\nsignoff run groups (seconds, from report.json):")
        print("\n".join(groups))

    # name the steps over their line
    keys = pending_keys(pending)
    over = [name for name, _, _, status in rows if status == "over"] + groups_over
    for name in over:
        row = budget_row(name)
        held = "signoff/pending holds it" if row in keys else "signoff/pending must hold it"
        print(f"over its line: step {name}; row {row} ({held})")
    if not over:
        print("every step within its line")

    failed = [name for name, _, _, status in rows if status == "failed"]
    if failed:
        print(f"failed steps: {', '.join(failed)}")
        return 1
    return 0


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    try:
        if argv[:1] == ["run"] and len(argv) >= 5 and argv[3] == "--":
            return run(argv[1], argv[2], argv[4:])
        if argv == ["report"]:
            return report()
        raise StepError(USAGE)
    except StepError as e:
        print(f"hvcol.steps: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
