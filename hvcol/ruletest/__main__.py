"""Rule table acceptance command."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from ..docgen import rules_page
from . import deck, judge, report, windows
from .shapes import RuletestError


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m hvcol.ruletest")
    ap.add_argument("--out", default="build/ruletest")
    ap.add_argument("--doc", default="doc/rules.md")
    ap.add_argument("--pending", default="signoff/pending")
    ap.add_argument("--write-doc", action="store_true", help="write the acceptance table into the doc")
    ap.add_argument("--gds-only", action="store_true", help="write the GDS and stop")
    ap.add_argument("--judge", metavar="LYRDB", help="judge an existing marker database, no run")
    a = ap.parse_args(argv)

    try:
        # draw every window
        all_cases = windows.cases()
        out = Path(a.out)
        gds = windows.write_gds(all_cases, out / "ruletest.gds")
        entries = len(windows.kit_entries())
        print(f"ruletest: {entries} kit entries, {len(all_cases)} windows in {gds}", flush=True)
        if a.gds_only:
            return 0

        # run the kit deck once
        flagged = None
        if a.judge:
            lyrdb = Path(a.judge)
        else:
            ncores = deck.cores()
            lyrdb, minutes, flagged = deck.run_drc(gds, out / "drc", ncores)
            print(f"ruletest: run_drc.py took {minutes:.2f} min on {ncores} cores (line: 3 min)", flush=True)

        # judge each window
        markers = deck.read_markers(lyrdb)
        results, problems = judge.judge(all_cases, markers)
        if flagged is not None and flagged != {b[0] for b in markers.boxes}:
            raise RuletestError("run_drc.py's list of violated rules differs from its marker database")
    except RuletestError as e:
        print(f"ruletest: error: {e}", file=sys.stderr)
        return 2

    for res in results:
        extra = f" ({res.reason})" if res.reason else ""
        print(f"ruletest: {res.case.label:14s} {res.verdict}{extra}")
    for p in problems:
        print(f"ruletest: error: {p}", file=sys.stderr)

    at_clean = sum(1 for r in results if r.case.side == "at" and r.verdict == "pass")
    past_ok = sum(1 for r in results if r.case.side != "at" and r.verdict == "pass")
    misses = [r for r in results if r.verdict == "miss"]
    fails = [r for r in results if r.verdict == "fail"]
    n_at = sum(1 for r in results if r.case.side == "at")
    print(f"ruletest: {at_clean} of {n_at} windows at the value clean; "
          f"{past_ok} of {len(results) - n_at} windows past it flagged with exactly their rule; "
          f"{len(misses)} listed kit-deck misses; {len(fails)} failures", flush=True)

    # hold the listed misses to their pending rows
    for p in judge.check_pending(results, Path(a.pending)):
        problems.append(p)
        print(f"ruletest: error: {p}", file=sys.stderr)

    # compare with, or write, the committed table
    doc = Path(a.doc)
    fresh = rules_page(report.section(results))
    if a.write_doc:
        doc.write_text(fresh)
        print(f"ruletest: wrote {doc}")
    elif not doc.is_file() or doc.read_text() != fresh:
        problems.append(f"{doc}: the committed acceptance table differs from this run "
                        "(python -m hvcol.ruletest --write-doc rewrites it)")
        print(f"ruletest: error: {problems[-1]}", file=sys.stderr)

    return 1 if fails or problems else 0


if __name__ == "__main__":
    sys.exit(main())
