"""Characterisation run count and its projection."""
from __future__ import annotations

import csv
import time
from dataclasses import dataclass
from pathlib import Path

from . import conventions as C
from . import spice
from .jobs import CharacteriseError, Corner, EXTRACTED

RUNS_TSV = Path("build/characterise/runs.tsv")
LINE_MIN = 12.0          # architecture section 14
DELAY_POINTS = 25        # 5 x 5
CONSTRAINT_POINTS = 9    # 3 x 3
SEARCH_STEPS = 12        # bisection steps of one constraint search
CHAIN = 20               # inverters in the cost probe: 40 transistors


@dataclass(frozen=True)
class Planned:
    cell: str
    transistors: int
    delay_runs: int      # runs per delay table point
    searches: int        # constraint searches per constraint point
    widths: int          # pulse-width searches, at one point each
    single: int = 1      # single runs: leakage, and a three-state output's capacitance

    def runs(self, runs_per_point: float) -> float:
        """Runs at one corner: delay points, searches and single runs."""
        return (DELAY_POINTS * self.delay_runs * runs_per_point
                + self.searches * CONSTRAINT_POINTS * SEARCH_STEPS
                + self.widths * SEARCH_STEPS + self.single)


# The 13 logic cells of architecture section 6; transistor counts are the plan's estimates.
# delay_runs: an inverter's run holds both edges; a three-state cell adds EN with A = 0 and
# A = 1, each run giving an enable and a disable edge, and one run for Z's capacitance with the
# driver off; a latch adds G with D = 0 and 1, and RN; searches: setup and hold for each D edge,
# recovery and removal.
PLANNED = (
    Planned("HVINV_X1", 2, 1, 0, 0),
    Planned("HVINVHT_X1", 2, 1, 0, 0),
    Planned("HVINVLT_X1", 2, 1, 0, 0),
    Planned("HVINV_X4", 2, 1, 0, 0),
    Planned("HVBUF_X2", 4, 1, 0, 0),
    Planned("HVTBUF_X4", 10, 3, 0, 0, 2),
    Planned("HVTBUF_X8", 10, 3, 0, 0, 2),
    Planned("HVCOLDRV_X4", 30, 3, 0, 0, 2),
    Planned("HVCOLDRV_X8", 30, 3, 0, 0, 2),
    Planned("HVSSDRV_X4", 20, 2, 0, 0),
    Planned("HVSSDRVM_X4", 20, 2, 0, 0),
    Planned("HVHITLAT_X1", 24, 4, 6, 2),
    Planned("HVTCNT_X1", 30, 2, 2, 3),
)


def measured(path: Path = RUNS_TSV, cell: str = "HVINV_X1") -> dict:
    """Runs, points and seconds of one cell from the last characterisation."""
    if not path.is_file():
        raise CharacteriseError(f"no {path}: run `python -m hvcol.characterise` first")
    rows = list(csv.DictReader(path.open(), delimiter="\t"))
    need = {"corner", "cell", "kind", "runs", "seconds"}
    if not rows or not need <= set(rows[0]):
        raise CharacteriseError(f"{path}: no rows with {', '.join(sorted(need))}")
    try:
        mine = [r for r in rows if r["cell"] == cell]
        arcs = [r for r in mine if r["kind"] == "arc"]
        runs = sum(int(r["runs"]) for r in mine)
        seconds = sum(float(r["seconds"]) for r in mine)
    except ValueError as e:
        raise CharacteriseError(f"{path}: unreadable row ({e})") from None
    if not arcs or runs == 0:
        raise CharacteriseError(f"{path}: no arc runs of {cell}")
    return dict(corners=len({r["corner"] for r in mine}), points=len(arcs),
                runs=runs, seconds=seconds, per_run=seconds / runs,
                runs_per_point=sum(int(r["runs"]) for r in arcs) / len(arcs))


def chain_deck(corner: Corner, count: int) -> str:
    """A chain of HVINV_X1 at the middle grid point of HVINV_X1."""
    grid = C.GRIDS["HVINV_X1"]
    slew = grid.slews_ns[2] * C.TIME
    load = grid.loads_pf[2] * C.CAP
    ramp = C.ramp(slew)
    span = C.window(slew, load, grid) * 2
    netlist = (EXTRACTED / "HVINV_X1.spice").resolve()
    lines = [f"HVINV_X1 chain of {count}, run-time probe",
             spice.models(corner.process, corner.temp).rstrip(),
             f".include {netlist}",
             f"vdd VDD 0 {corner.vdd:g}", "vss VSS 0 0",
             f"va n0 0 pwl(0 0 0.1n 0 {0.1e-9 + ramp:.6e} {corner.vdd:g})"]
    lines += [f"x{k} n{k} n{k + 1} VDD VSS HVINV_X1" for k in range(count)]
    lines += [f"cload n{count} 0 {load:.6e}",
              f".tran {C.largest_step(ramp):.6e} {span:.6e} 0 {C.largest_step(ramp):.6e}",
              ".control", "set num_threads=1", "run", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def seconds_per_run(corner: Corner, count: int, folder: Path) -> float:
    spice.prepare(folder)
    began = time.perf_counter()
    spice.run(chain_deck(corner, count), folder, f"chain{count}")
    return time.perf_counter() - began


def project(per_run_2: float, per_run_40: float, runs_per_point: float, corners: int,
            workers: int) -> list[tuple[Planned, float, float, float]]:
    """Runs, seconds per run and minutes of each planned cell, seconds linear in transistors."""
    rows = []
    for p in PLANNED:
        per_run = per_run_2 + (per_run_40 - per_run_2) * (p.transistors - 2) / (2 * CHAIN - 2)
        runs = p.runs(runs_per_point) * corners
        rows.append((p, runs, per_run, runs * per_run / workers / 60))
    return rows


def report(corner: Corner, workers: int, folder: Path) -> str:
    m = measured()
    probe = seconds_per_run(corner, CHAIN, folder)
    rows = project(m["per_run"], probe, m["runs_per_point"], m["corners"], workers)
    total = sum(r[3] for r in rows)
    out = ["HVINV_X1, measured:",
           "",
           "| arcs | points per corner | runs per point | corners | runs | seconds per run "
           "| seconds, summed over runs |",
           "|---|---|---|---|---|---|---|",
           f"| 2 (rise and fall, one run) | {m['points'] // m['corners']} | "
           f"{m['runs_per_point']:.2f} | {m['corners']} | {m['runs']} | {m['per_run']:.3f} | "
           f"{m['seconds']:.1f} |",
           "",
           f"A chain of {CHAIN} HVINV_X1 ({2 * CHAIN} transistors) takes {probe:.2f} s a run.",
           "",
           f"Projection, {workers} workers, {m['corners']} corners:",
           "",
           "| cell | transistors | runs | seconds per run | minutes |",
           "|---|---|---|---|---|"]
    out += [f"| {p.cell} | {p.transistors} | {runs:.0f} | {per_run:.3f} | {minutes:.2f} |"
            for p, runs, per_run, minutes in rows]
    out += [f"| all 13 | | {sum(r[1] for r in rows):.0f} | | {total:.2f} |",
            "",
            f"{total:.2f} min against the {LINE_MIN:g}-minute line."]
    return "\n".join(out)
