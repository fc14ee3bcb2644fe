"""Acceptance section of the rule page."""
from __future__ import annotations

from ..docgen import DOC_MARK, um
from .deck import SWITCHES
from .judge import Result


def value(res: Result) -> str:
    """The entry's value, and for an area the rectangle drawn at it."""
    r = res.case.rule
    if r.kind != "area":
        return f"{r.value:g} um"
    w, h = res.case.drawn
    return f"{r.value:g} um2, drawn {um(w)} x {um(h)} um = {w * h / 1e6:g} um2"


def table(results: list[Result]) -> str:
    by_rule: dict[str, list[Result]] = {}
    for res in results:
        by_rule.setdefault(res.case.rule.name, []).append(res)

    def seen(res: Result) -> str:
        if not res.seen:
            return "none"
        return ", ".join(f"{k} x{v}" for k, v in sorted(res.seen.items()))

    def past(res: Result) -> str:
        word = {"pass": "flagged", "miss": "listed miss", "fail": f"FAIL: {res.reason}"}[res.verdict]
        return f"{res.case.side}: {word}, markers {seen(res)}"

    rows = ["| entry | kit rule | value | at the value | one grid step past |", "|---|---|---|---|---|"]
    for name, rs in by_rule.items():
        at = [x for x in rs if x.case.side == "at"][0]
        at_text = "clean" if at.verdict == "pass" else f"FAIL: {at.reason}, markers {seen(at)}"
        past_text = "<br>".join(past(x) for x in rs if x.case.side != "at")
        rows.append(f"| {name} | {at.case.rule.kit_rule} | {value(at)} | {at_text} | {past_text} |")
    return "\n".join(rows) + "\n"


def section(results: list[Result]) -> str:
    entries = len({r.case.rule.name for r in results})
    misses = [r for r in results if r.verdict == "miss"]
    miss_rows = ["| kit rule | case | reason |", "|---|---|---|"]
    miss_rows += [f"| {r.case.rule.kit_rule} | {r.case.side} | {r.reason} |" for r in misses]
    return (f"{DOC_MARK}\n\n"
            "## Acceptance against the kit deck\n\n"
            f"`make ruletest` draws, for each of the {entries} kit entries, one structure at the value and one "
            "a grid step (0.005 um) past it, each in its own window of one GDS "
            f"({len(results)} windows). An exact size gets two past it, a square one grid step under and one "
            "a grid step over, each grown from the same corner. An area window holds the on-grid rectangle "
            "of the entry's area, or of the least area above it where no on-grid rectangle is exact, and "
            "the value column gives the rectangle drawn. Its window past the value is the same rectangle "
            "with one side a grid step shorter. "
            f"One run of the kit's `run_drc.py` with the full deck and `{' '.join(SWITCHES)}` checks them all. "
            "A window at the value must stay clean, and a window past it must hold markers of its own kit "
            "rule and of no other. The latch-up windows lie more than 20 um from every other tie, and every "
            "other window carries its own ptap1 and ntap1.\n\n"
            "Where the kit deck judges a case otherwise, the case stays in as a listed miss with its row "
            "`project:ruletest:RULE` in `signoff/pending`, and `make ruletest` fails if a row and a miss do not "
            "match. HR.RING holds the ring contacts of every cell within 6.00 um of each other, which stands in "
            "for the latch-up misses.\n\n"
            + "\n".join(miss_rows) + "\n\n"
            "The table below is the output of `python -m hvcol.ruletest` on ihp-sg13g2's `run_drc.py`, and "
            "`make ruletest` fails when it differs from a fresh run.\n\n"
            + table(results))
