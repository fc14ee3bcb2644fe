"""Acceptance verdicts."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .deck import Markers
from .windows import Case

# Cases the kit deck judges otherwise than the table: each is a listed miss with
# a signoff/pending row project:ruletest:RULE, never a pass.  A miss either has
# its own marker with companions the deck adds to any such layout, or none.
GROWN = "kit deck: contacts are grown in 0.21 um steps, so the deck flags only from about 6.09 um"
MISSES = {
    ("LU.c", "over"): (None, GROWN),
    ("LU.c1", "over"): (None, GROWN),
    ("LU.d", "over"): (None, GROWN),
    ("LU.d1", "over"): (None, GROWN),
    ("Cnt.b1", "under"): (None, "kit deck: contacts are merged by 2 x 0.095 um, so an array a grid step "
                                "under 0.20 um is not flagged"),
    ("Cnt.a", "over"): ({"CntB.a", "CntB.a1"}, "kit deck: a Cont of more than 0.16 x 0.16 um2 is also a "
                                               "ContBar, so the 0.165 um square trips CntB.a and CntB.a1"),
    ("M1.c", "under"): ({"Cnt.h", "M1.c1"}, "kit deck: a Cont not inside Metal1 also trips Cnt.h and M1.c1"),
    ("V1.c", "under"): ({"V1.c1"}, "kit deck: V1.c1 repeats the V1.c test"),
}


@dataclass
class Result:
    case: Case
    seen: dict[str, int]         # rule -> markers in the window
    verdict: str                 # pass, miss, fail
    reason: str = ""


def judge(all_cases: list[Case], markers: Markers) -> tuple[list[Result], list[str]]:
    """Sort markers into windows and judge each case; also return problems outside any case."""
    problems = []

    # require every kit rule to have run
    for r in {c.rule.kit_rule for c in all_cases}:
        if r not in markers.categories:
            problems.append(f"{r}: the deck did not run this rule (no category in the marker database)")

    # sort markers into windows
    seen = [dict() for _ in all_cases]
    for rule, x0, y0, x1, y1 in markers.boxes:
        cx, cy = (x0 + x1) / 2 * 1000, (y0 + y1) / 2 * 1000
        home = None
        for i, c in enumerate(all_cases):
            wx0, wy0, wx1, wy1 = c.window
            ox, oy = c.origin
            if ox + wx0 <= cx <= ox + wx1 and oy + wy0 <= cy <= oy + wy1:
                home = i
                break
        if home is None:
            problems.append(f"{rule}: marker at ({cx / 1000:.3f}, {cy / 1000:.3f}) lies in no window")
            continue
        seen[home][rule] = seen[home].get(rule, 0) + 1

    results = [verdict(c, s) for c, s in zip(all_cases, seen)]
    return results, problems


def verdict(c: Case, seen: dict[str, int]) -> Result:
    """One window: at the value clean, past it its own rule alone, or a listed miss."""
    want = c.rule.kit_rule
    others = sorted(r for r in seen if r != want)
    if c.side == "at":
        if not seen:
            return Result(c, seen, "pass")
        if others:
            return Result(c, seen, "fail", "wrong test structure: trips " + ", ".join(others))
        return Result(c, seen, "fail", f"{want} flagged at the value")

    listed = MISSES.get((want, c.side))
    if want in seen and not others:
        if listed:
            return Result(c, seen, "fail", f"listed as a miss, but flagged alone: remove the miss")
        return Result(c, seen, "pass")
    if listed:
        companions, reason = listed
        if companions is None and not seen:
            return Result(c, seen, "miss", reason)
        if companions is not None and want in seen and set(others) == companions:
            return Result(c, seen, "miss", reason)
    if others:
        return Result(c, seen, "fail", "wrong test structure: trips " + ", ".join(others))
    return Result(c, seen, "fail", f"{want} not flagged one grid step past the value")


def check_pending(results: list[Result], pending: Path) -> list[str]:
    """Each listed miss needs its pending row, and each ruletest row a miss under it."""
    if not pending.is_file():
        return [f"no {pending}: the listed misses need their rows"]
    keys = set()
    for line in pending.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key = line.split()[0]
            if key.startswith("project:ruletest:"):
                keys.add(key)
    want = {f"project:ruletest:{r.case.rule.kit_rule}" for r in results if r.verdict == "miss"}
    out = [f"{pending}: no row {k} for a listed miss" for k in sorted(want - keys)]
    out += [f"{pending}: row {k} stands, but nothing misses under it: remove the row" for k in sorted(keys - want)]
    return out
