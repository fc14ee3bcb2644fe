"""Characterisation of the library at its corners."""
from __future__ import annotations

import multiprocessing
import os
import sys
import tomllib
from pathlib import Path

from .. import cells
from . import conventions as C
from . import liberty
from . import spice
from .jobs import (CharacteriseError, Corner, Job, arcs, execute, job_kind, off_arcs, run_arc,
                   simulated_arcs)

CONFIG = Path("signoff/hvcol.toml")
RUNS = Path("build/characterise")
OUT = Path("build/lib")

STEP_CHANGE = 0.01

_folder: Path | None = None


def read_config(path: Path = CONFIG) -> dict:
    """The configuration with its included files merged, lists joined."""
    if not path.is_file():
        raise CharacteriseError(f"no {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise CharacteriseError(f"{path}: {e}") from None
    include = data.pop("include", None)
    if include:
        extra = read_config(Path(include))
        for key, value in extra.items():
            if isinstance(value, list) and isinstance(data.get(key), list):
                data[key] = value + data[key]
            else:
                data.setdefault(key, value)
    return data


def corners(config: dict) -> list[Corner]:
    found = []
    for c in config.get("corner", []):
        try:
            libs = c["lib"]
            if len(libs) != 1:
                raise CharacteriseError(f"corner {c['name']}: one Liberty file expected, not {len(libs)}")
            found.append(Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]), libs[0]))
        except KeyError as e:
            raise CharacteriseError(f"corner {c.get('name', '?')}: no {e.args[0]}") from None
    if not found:
        raise CharacteriseError("the configuration has no corner")
    return found


def library_cells(config: dict) -> list[str]:
    names = config.get("library", {}).get("cells", [])
    if not names:
        raise CharacteriseError("the configuration lists no cells")
    return names


def workers() -> int:
    return len(os.sched_getaffinity(0))


def _start(queue) -> None:
    global _folder
    _folder = RUNS / f"worker{queue.get()}"


def _work(job: Job):
    return execute(job, _folder)


def run_jobs(jobs: list[Job], count: int) -> list[tuple[Job, object, float]]:
    """Run jobs on count workers, one run folder each; the first failure stops all."""
    context = multiprocessing.get_context("fork")
    queue = context.Queue()
    for k in range(count):
        queue.put(k)
    done = []
    with context.Pool(count, initializer=_start, initargs=(queue,)) as pool:
        for k, item in enumerate(pool.imap(_work, jobs), 1):
            done.append(item)
            job, _, seconds = item
            print(f"  [{k}/{len(jobs)}] {job.title()}: {seconds:.2f} s", flush=True)
    return done


def characterise(names: list[str], chosen: list[Corner], count: int) -> dict[str, Path]:
    """Run every job and write one Liberty file per corner under build/lib."""
    defs = [cells.get(n) for n in names]
    active = [d for d in defs if d.kind in ("logic", "tie")]
    for d in active:
        if d.kind == "logic" and d.name not in C.GRIDS:
            raise CharacteriseError(f"{d.name}: no index grid in hvcol/characterise/conventions.py")
    RUNS.mkdir(parents=True, exist_ok=True)
    timing = []
    written = {}
    for corner in chosen:
        # leakage first: the arcs subtract it from their energy
        print(f"characterise: {corner.name} leakage of {len(active)} cells on {count} workers", flush=True)
        leak = {job.cell: result for job, result, s in
                _timed(run_jobs([Job("leakage", d.name, corner) for d in active], count), timing)}

        # arcs, one table point per job, and three-state outputs with the driver off
        jobs = []
        for d in active:
            grid = C.GRIDS.get(d.name)
            jobs += [Job("off", d.name, corner, arc, grid.pin_point) for arc in off_arcs(d)]
            for arc in simulated_arcs(d):
                for i in range(len(grid.slews_ns)):
                    for j in range(len(grid.loads_pf)):
                        jobs.append(Job(job_kind(arc), d.name, corner, arc, (i, j), leak[d.name]))
        print(f"characterise: {corner.name} {len(jobs)} arc points on {count} workers", flush=True)
        results = {d.name: {"leakage": leak[d.name], "arcs": {}, "pin_cap": {}, "off_cap": {}}
                   for d in active}
        for job, edges, _ in _timed(run_jobs(jobs, count), timing):
            _store(results[job.cell], job, edges)

        # write the corner's library
        OUT.mkdir(parents=True, exist_ok=True)
        path = OUT / Path(corner.lib).name
        path.write_text(liberty.write(corner, names, results))
        print(f"characterise: wrote {path}", flush=True)
        written[corner.name] = path

    # record seconds per run for the budget
    with open(RUNS / "runs.tsv", "w") as f:
        f.write("corner\tcell\tkind\tpoint\truns\tseconds\n")
        for job, runs, seconds in timing:
            f.write(f"{job.corner.name}\t{job.cell}\t{job.kind}\t{job.point[0]},{job.point[1]}"
                    f"\t{runs}\t{seconds:.3f}\n")
    return written


def _timed(items, timing: list):
    for job, result, seconds in items:
        timing.append((job, result.get("runs", 1), seconds))
        yield job, result, seconds


def _table(cell: dict, key: tuple, grid: C.Grid, quantities: tuple) -> dict:
    shape = (len(grid.slews_ns), len(grid.loads_pf))
    return cell["arcs"].setdefault(key, {
        e: {q: [[None] * shape[1] for _ in range(shape[0])] for q in quantities}
        for e in ("rise", "fall")})


def _store(cell: dict, job: Job, edges: dict) -> None:
    """Put one point's edges into the cell's tables, in Liberty units."""
    grid = C.GRIDS[job.cell]
    if job.kind == "off":
        cell["off_cap"][job.arc.output] = edges
        return
    if job.kind == "three_state":
        _store_three_state(cell, job, edges, grid)
        return
    tables = _table(cell, job.arc.key(), grid, ("delay", "slew", "energy"))
    i, j = job.point
    for edge in ("rise", "fall"):
        m = edges[edge]
        tables[edge]["delay"][i][j] = m["delay"] / C.TIME
        tables[edge]["slew"][i][j] = m["slew"] / C.TIME
        tables[edge]["energy"][i][j] = m["energy"] / C.ENERGY

    # pin capacitance at the stated point
    if job.point == grid.pin_point:
        caps = {edges[e]["in_sense"]: edges[e]["pin_cap"] for e in ("rise", "fall")}
        keep_largest(cell["pin_cap"], job.arc.pin, caps)


def _store_three_state(cell: dict, job: Job, result: dict, grid: C.Grid) -> None:
    """One data level's enable and disable edge: one half of each arc's tables."""
    i, j = job.point
    arc = job.arc
    for phase, kind, quantities in (("enable", "three_state_enable", ("delay", "slew", "energy")),
                                    ("disable", "three_state_disable", ("delay", "energy"))):
        m = result[phase]
        tables = _table(cell, (arc.pin, arc.output, kind), grid, quantities)
        tables[m["edge"]]["delay"][i][j] = m["delay"] / C.TIME
        tables[m["edge"]]["energy"][i][j] = m["energy"] / C.ENERGY
        if "slew" in quantities:
            tables[m["edge"]]["slew"][i][j] = m["slew"] / C.TIME

    # enable pin capacitance, the larger of the two data levels
    if job.point == grid.pin_point:
        caps = {result[p]["in_sense"]: result[p]["pin_cap"] for p in ("enable", "disable")}
        keep_largest(cell["pin_cap"], arc.pin, caps)


def keep_largest(found: dict, pin: str, caps: dict) -> None:
    """Each edge's capacitance of a pin, the largest of the runs that measured it."""
    mine = found.setdefault(pin, {})
    for edge, value in caps.items():
        mine[edge] = max(mine.get(edge, value), value)


def step_check(cell: str, corner: Corner, point: tuple[int, int], finer: int = 4) -> float:
    """Largest relative change of delay and slew with every step bound finer by `finer`."""
    leak = execute(Job("leakage", cell, corner), RUNS / "step")[1]
    worst = 0.0
    arc = arcs(cells.get(cell))[0]
    job = Job(job_kind(arc), cell, corner, arc, point, leak)
    print(f"step check: {job.title()}, step and step / {finer}", flush=True)
    spice.prepare(RUNS / "step")
    coarse = run_arc(job, RUNS / "step")
    fine = run_arc(job, RUNS / "step", finer)
    for edge in ("rise", "fall"):
        for q in ("delay", "slew"):
            a, b = coarse[edge][q], fine[edge][q]
            change = abs(a - b) / abs(b)
            worst = max(worst, change)
            print(f"  {edge} {q}: {a / C.TIME * 1e3:.2f} ps against {b / C.TIME * 1e3:.2f} ps "
                  f"({change:.3%})", flush=True)
    return worst


def parse_point(text: str) -> tuple[int, int]:
    try:
        i, j = (int(x) for x in text.split(","))
    except ValueError:
        raise CharacteriseError(f"point {text!r} is not SLEW_INDEX,LOAD_INDEX") from None
    return i, j


def refuse_waveform(config: dict) -> None:
    """The driver is a straight ramp; a configured waveform is not followed yet."""
    if "waveform" in config.get("models", {}):
        raise CharacteriseError("[models] waveform is set, and this characteriser drives a "
                                "straight ramp only")


def main(argv: list[str]) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python -m hvcol.characterise")
    ap.add_argument("cells", nargs="*", help="default: every cell of the configuration")
    ap.add_argument("--corner", action="append", help="default: every corner")
    ap.add_argument("--workers", type=int, default=workers())
    ap.add_argument("--step-check", metavar="CELL", help="compare one point with a step 4x finer")
    ap.add_argument("--point", default="0,0", help="slew and load index of the step check, or all")
    ap.add_argument("--budget", action="store_true", help="run-count table and projection")
    args = ap.parse_args(argv)
    try:
        config = read_config()
        refuse_waveform(config)
        if args.budget:
            from .budget import report
            tt = [c for c in corners(config) if c.name == "tt"]
            if not tt:
                raise CharacteriseError("no corner tt for the cost probe")
            print(report(tt[0], args.workers, RUNS / "budget"))
            return 0
        if args.step_check:
            corner = [c for c in corners(config) if c.name == (args.corner or ["tt"])[0]]
            if not corner:
                raise CharacteriseError(f"unknown corner {args.corner}")
            grid = C.GRIDS.get(args.step_check)
            if grid is None:
                raise CharacteriseError(f"{args.step_check}: no index grid")
            if args.point == "all":
                points = [(i, j) for i in range(len(grid.slews_ns)) for j in range(len(grid.loads_pf))]
            else:
                points = [parse_point(args.point)]
            worst = max(step_check(args.step_check, corner[0], p) for p in points)
            if worst > STEP_CHANGE:
                raise CharacteriseError(f"a step 4x finer moves a figure by {worst:.2%}, "
                                        f"more than {STEP_CHANGE:.0%}")
            print(f"step check: largest change {worst:.3%}, within {STEP_CHANGE:.0%}")
            return 0
        chosen = [c for c in corners(config) if not args.corner or c.name in args.corner]
        if args.corner and len(chosen) != len(set(args.corner)):
            raise CharacteriseError(f"unknown corner among {args.corner}")
        names = library_cells(config)
        if args.cells:
            unknown = set(args.cells) - set(names)
            if unknown:
                raise CharacteriseError(f"not in the configuration: {', '.join(sorted(unknown))}")
            names = [n for n in names if n in args.cells]
        characterise(names, chosen, max(1, args.workers))
    except (CharacteriseError, cells.UnknownCell) as e:
        print(f"characterise: error: {e}", file=sys.stderr)
        return 1
    return 0
