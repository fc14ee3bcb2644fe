"""Kit deck run and its markers."""
from __future__ import annotations

import os
import re
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from .shapes import RuletestError
from .windows import TOP

DECK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/drc"
SWITCHES = ("--no_density",)
HANG_GUARD = 1800            # s; only against a hung run, far above the 3-minute line


def cores() -> int:
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def run_drc(gds: Path, run_dir: Path, ncores: int) -> tuple[Path, float, set[str]]:
    """One run of the kit's run_drc.py; return its marker database, minutes and the rules it says it flagged."""
    script = DECK / "run_drc.py"
    if not script.is_file():
        raise RuletestError(f"the kit's run_drc.py is missing: {script}")
    python = os.environ.get("PYTHON_EXE") or "python3"

    # start each run from an empty folder, so no old database is read
    if run_dir.exists():
        for f in run_dir.iterdir():
            if f.is_file():
                f.unlink()
    run_dir.mkdir(parents=True, exist_ok=True)

    cmd = [python, str(script), f"--path={gds.resolve()}", f"--topcell={TOP}", *SWITCHES,
           f"--mp={ncores}", f"--run_dir={run_dir.resolve()}"]
    print("ruletest: " + " ".join(cmd), flush=True)
    t0 = time.monotonic()
    try:
        r = subprocess.run(cmd, cwd=run_dir, capture_output=True, text=True, timeout=HANG_GUARD)
    except subprocess.TimeoutExpired:
        raise RuletestError(f"run_drc.py did not finish within {HANG_GUARD} s") from None
    except OSError as e:
        raise RuletestError(f"run_drc.py could not start: {e}") from None
    minutes = (time.monotonic() - t0) / 60
    (run_dir / "run_drc.out").write_text(r.stdout + r.stderr)

    # accept exit 1 only with the deck's own list of violated rules
    text = r.stdout + r.stderr
    violated = re.search(r"Violated rules are : \{(.*)\}", text)
    if not (r.returncode == 0 or (r.returncode == 1 and violated)):
        tail = "\n".join(text.strip().splitlines()[-5:])
        raise RuletestError(f"run_drc.py exited with {r.returncode}:\n{tail}")

    found = sorted(run_dir.glob("*_full.lyrdb"))
    if len(found) != 1:
        raise RuletestError(f"expected one *_full.lyrdb in {run_dir}, found {len(found)}")
    flagged = set(re.findall(r"'([^']+)'", violated.group(1))) if violated else set()
    return found[0], minutes, flagged


@dataclass
class Markers:
    categories: set[str]
    boxes: list[tuple[str, float, float, float, float]] = field(default_factory=list)   # rule, box in um


def read_markers(path: Path) -> Markers:
    """Categories run and marker boxes of a KLayout marker database."""
    import xml.etree.ElementTree as ET

    if not path.is_file():
        raise RuletestError(f"no marker database at {path}")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise RuletestError(f"unreadable marker database {path}: {e}") from None
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise RuletestError(f"{path} is not a KLayout marker database")

    cats = set()
    for c in root.iter("category"):
        name = c.findtext("name")
        if name:
            cats.add(name.strip("'"))

    out = Markers(cats)
    for item in root.find("items").findall("item"):
        rule = (item.findtext("category") or "").strip("'")
        values = item.find("values")
        if not rule or values is None:
            raise RuletestError(f"{path}: a marker without rule or place")
        if (item.findtext("cell") or "") != TOP:
            raise RuletestError(f"{path}: a {rule} marker in cell {item.findtext('cell')!r}, not in {TOP}")
        for v in values.findall("value"):
            out.boxes.append((rule, *_bbox(v.text or "", path)))
    return out


_NUM = re.compile(r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")


def _bbox(text: str, path: Path) -> tuple[float, float, float, float]:
    """Bounding box of a marker value: polygon, box, edge or edge pair."""
    kind, _, body = text.partition(":")
    if kind.strip() not in ("polygon", "box", "edge", "edge-pair", "path"):
        raise RuletestError(f"{path}: marker value not understood: {text[:60]!r}")
    nums = [float(x) for x in _NUM.findall(body.split("w=")[0])]
    if len(nums) < 4 or len(nums) % 2:
        raise RuletestError(f"{path}: marker coordinates not understood: {text[:60]!r}")
    xs, ys = nums[0::2], nums[1::2]
    return min(xs), min(ys), max(xs), max(ys)
