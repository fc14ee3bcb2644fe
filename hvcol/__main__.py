"""hvcol command line."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path


def main(argv=None) -> int:
    # parse the command
    ap = argparse.ArgumentParser(prog="python -m hvcol")
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build", help="write build/gds/CELL.gds")
    b.add_argument("cells", nargs="*")
    b.add_argument("--out", default="build/gds")
    lf = sub.add_parser("lef", help="write LEF of every cell and the site")
    lf.add_argument("--out", default="build/lef")
    sub.add_parser("list", help="list the cells")
    args = ap.parse_args(argv)

    # import inside try, since the rule table is checked on import
    try:
        from . import cells
        if args.cmd == "build":
            from .build import build
            for p in build(args.cells, Path(args.out)):
                print(f"wrote {p}")
        elif args.cmd == "lef":
            from .lef import write_all
            for p in write_all(Path(args.out)):
                print(f"wrote {p}")
        elif args.cmd == "list":
            for c in cells.all_cells():
                print(c.name)
    except ValueError as e:     # bad rule, cell name or grid
        print(f"hvcol: error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
