"""Hardening check command."""
from __future__ import annotations

import argparse
import sys

from . import CHECKS, CannotRun, read

PASS, FAIL, CANNOT = 0, 1, 2


def storage_list(text: str) -> list[str]:
    names = [name.strip() for name in text.split(",")]
    if not all(names):
        raise argparse.ArgumentTypeError(f"empty net name in {text!r}")
    return names


def main(argv=None) -> int:
    # parse the command; argparse exits 2 on bad usage or an unknown rule
    parser = argparse.ArgumentParser(prog="python -m hvcol.harden",
                                     description="Check HR.RING, HR.NP and HR.CNT on the top cell of each GDS.")
    parser.add_argument("--rule", action="append", choices=list(CHECKS),
                    help="rule to check, repeatable (default: all three)")
    parser.add_argument("--storage", type=storage_list, action="append", metavar="NET[,NET]",
                    help="storage nets for HR.CNT, in place of the cell registry's")
    parser.add_argument("gds", nargs="+", metavar="GDS")
    args = parser.parse_args(argv)
    rules = list(dict.fromkeys(args.rule or CHECKS))
    storage = None if args.storage is None else [name for group in args.storage for name in group]

    # check each file, each rule
    worst, failed, cannot = PASS, 0, 0
    for path in args.gds:
        try:
            cell = read(path)
        except CannotRun as error:
            print(f"{path}: cannot run: {error}", file=sys.stderr)
            worst, cannot = CANNOT, cannot + len(rules)
            continue
        for rule in rules:
            # Report a crash as a check that did not run, never as a verdict.
            try:
                result = CHECKS[rule](cell, storage)
            except Exception as error:
                reason = str(error) if isinstance(error, CannotRun) else f"{type(error).__name__}: {error}"
                print(f"{cell.name}: {rule} cannot run: {reason}", file=sys.stderr)
                worst, cannot = CANNOT, cannot + 1
                continue
            print(result.heading(), flush=True)
            for line in result.violations:
                print(line)
            if not result.passed:
                worst, failed = max(worst, FAIL), failed + 1

    # close with the count
    checks = len(args.gds) * len(rules)
    print(f"harden: {checks} check{'' if checks == 1 else 's'} on {len(args.gds)} GDS, "
          f"{failed} failed, {cannot} could not run")
    return worst


if __name__ == "__main__":
    sys.exit(main())
