"""Routed block master counts."""
from __future__ import annotations

import argparse
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

NETLIST = Path("block/column_slice.v")
ODB = Path("build/block/6_final.odb")
LISTING = Path("build/block/masters.txt")
AT_LEAST = ("tap", "fill")              # kinds the flow also places; the rest count exactly
DECLARATIONS = ("input", "output", "inout", "wire")
IDENT = r"[A-Za-z_][A-Za-z0-9_$]*|\\\S+"
INSTANCE = re.compile(rf"^({IDENT})\s+({IDENT})\s*\((.*)\)$", re.S)
LISTED = re.compile(r"^master (\S+) (\d+)$")
LIST_TIMEOUT_S = 300

# Reads the database in openroad and prints one line per master.
LIST_SCRIPT = """\
read_db {odb}
set counts [dict create]
foreach inst [[ord::get_db_block] getInsts] {{
  dict incr counts [[$inst getMaster] getName]
}}
foreach master [lsort [dict keys $counts]] {{
  puts "master $master [dict get $counts $master]"
}}
puts "masters end"
"""


class BlockError(ValueError):
    pass


def netlist_counts(text: str, module: str = "column_slice") -> Counter:
    """Instances per master in one structural Verilog module."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    found = re.search(rf"\bmodule\s+{module}\b(.*?)\bendmodule\b", text, re.S)
    if not found:
        raise BlockError(f"netlist: no module {module} ... endmodule")
    body = found.group(1)

    # Skip the port list, up to the header's semicolon
    header, _, body = body.partition(";")
    if header.count("(") != header.count(")"):
        raise BlockError(f"netlist: module {module}: unbalanced port list")

    # Read each statement
    counts: Counter = Counter()
    names = set()
    statements = [s.strip() for s in body.split(";")]
    if statements[-1]:
        raise BlockError(f"netlist: statement without semicolon: {statements[-1][:60]!r}")
    for statement in statements[:-1]:
        if not statement:
            raise BlockError("netlist: empty statement")
        if statement.split()[0] in DECLARATIONS:
            continue
        match = INSTANCE.match(statement)
        if not match or match.group(3).count("(") != match.group(3).count(")"):
            raise BlockError(f"netlist: not an instance or declaration: {statement[:60]!r}")
        master, name = match.group(1), match.group(2)
        if name in names:
            raise BlockError(f"netlist: instance {name} appears twice")
        names.add(name)
        counts[master] += 1
    if not counts:
        raise BlockError(f"netlist: module {module} has no instance")
    return counts


def listing_counts(text: str) -> Counter:
    """Instances per master from the openroad listing."""
    counts: Counter = Counter()
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line.startswith("master"):
            continue
        if ended:
            raise BlockError(f"listing line {number}: after the end mark: {line!r}")
        if line == "masters end":
            ended = True
            continue
        match = LISTED.match(line)
        if not match:
            raise BlockError(f"listing line {number}: not 'master NAME COUNT': {line!r}")
        if match.group(1) in counts:
            raise BlockError(f"listing line {number}: master {match.group(1)} listed twice")
        counts[match.group(1)] = int(match.group(2))
    if not ended:
        raise BlockError("listing: no end mark; openroad stopped early")
    if not counts:
        raise BlockError("listing: the database has no instance")
    return counts


def compare(netlist: Counter, layout: Counter, kinds: dict[str, str]) -> list[str]:
    """Faults of the layout's master counts against the netlist's."""
    faults = []
    for master in sorted(set(netlist) | set(layout)):
        kind = kinds.get(master)
        want, have = netlist.get(master, 0), layout.get(master, 0)
        if kind is None:
            where = "netlist" if want else "layout"
            faults.append(f"{master}: not a cell of the library ({where})")
        elif kind in AT_LEAST:
            if have < want:
                faults.append(f"{master}: {have} placed, netlist has {want} ({kind}: at least)")
        elif have != want:
            faults.append(f"{master}: {have} placed, netlist has {want} (exactly)")
    return faults


def read_listing(odb: Path, listing: Path) -> str:
    """List the database's masters with openroad, and keep the listing."""
    if not odb.is_file():
        raise BlockError(f"{odb}: missing; run make block")
    tool = shutil.which("openroad")
    if not tool:
        raise BlockError("openroad not found on PATH")
    listing.parent.mkdir(parents=True, exist_ok=True)
    script = listing.with_suffix(".tcl")
    script.write_text(LIST_SCRIPT.format(odb=odb.resolve()))
    try:
        result = subprocess.run([tool, "-exit", "-no_init", "-no_splash", str(script)],
                                capture_output=True, text=True, timeout=LIST_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BlockError(f"openroad did not finish listing the masters in {LIST_TIMEOUT_S} s") from None
    listing.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BlockError(f"openroad exited {result.returncode} listing {odb}; see {listing}")
    return result.stdout


def library_kinds() -> dict[str, str]:
    from .cells import all_cells
    return {cell.name: cell.kind for cell in all_cells()}


def check(netlist_path: Path, odb: Path, listing: Path) -> int:
    print(f"block: counting masters in {netlist_path} and {odb}")
    kinds = library_kinds()
    try:
        netlist = netlist_counts(netlist_path.read_text())
        layout = listing_counts(read_listing(odb, listing))
    except (BlockError, OSError) as error:
        print(f"block: check could not run: {error}")
        return 1

    # Print the table
    print(f"{'master':<12} {'kind':<6} {'netlist':>8} {'placed':>8}")
    for master in sorted(set(netlist) | set(layout)):
        print(f"{master:<12} {kinds.get(master, '?'):<6} "
              f"{netlist.get(master, 0):>8} {layout.get(master, 0):>8}")

    faults = compare(netlist, layout, kinds)
    for fault in faults:
        print(f"block: FAIL {fault}")
    if faults:
        return 1
    print(f"block: masters match ({sum(layout.values())} instances placed)")
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m hvcol.block",
                                     description="Check the routed block's master counts.")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--odb", type=Path, default=ODB)
    parser.add_argument("--listing", type=Path, default=LISTING)
    args = parser.parse_args(argv)
    return check(args.netlist, args.odb, args.listing)


if __name__ == "__main__":
    sys.exit(main())
