"""Characterisation of the library at its corners."""
from __future__ import annotations

import dataclasses
import multiprocessing
import os
import resource
import sys
import time
import tomllib
from pathlib import Path

from .. import cells
from . import conventions as C
from . import expected, latch, liberty
from . import spice
from .jobs import (CharacteriseError, Corner, Job, arcs, job_kind, latch_constraints, off_arcs,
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
    return measured_cpu(latch.execute, job, _folder)


def measured_cpu(run, job: Job, folder: Path):
    """A job's result with its seconds, and the CPU seconds of this process and its ngspice runs."""
    began = _cpu()
    job, result, seconds = run(job, folder)
    return job, result, seconds, _cpu() - began


def _cpu() -> float:
    own = time.process_time()
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own + children.ru_utime + children.ru_stime


def with_expected(job: Job, tables: dict) -> Job:
    """The job with the edges that the committed library expects at its point."""
    if job.kind == "latch":
        return dataclasses.replace(job, expected=latch.expected_edges(job, tables))
    return dataclasses.replace(job, expected=expected.of(job, tables))


def cell_jobs(d: cells.CellDef, corner: Corner, leak: dict, tables: dict) -> list[Job]:
    """A cell's jobs at one corner: a latch's constraint searches first, as the longest, then
    one job per arc and table point, and a three-state output's capacitance."""
    grid = C.GRIDS[d.name]
    points = [(i, j) for i in range(len(grid.slews_ns)) for j in range(len(grid.loads_pf))]
    if d.latch:
        found = [Job("search", d.name, corner, leakage=leak, constraint=c)
                 for c in latch_constraints(d)]
        return found + [with_expected(Job("latch", d.name, corner, arc, point, leak), tables)
                        for arc in arcs(d) for point in points]
    found = [Job("off", d.name, corner, arc, grid.pin_point) for arc in off_arcs(d)]
    return found + [with_expected(Job(job_kind(arc), d.name, corner, arc, point, leak), tables)
                    for arc in simulated_arcs(d) for point in points]


def run_jobs(jobs: list[Job], count: int) -> list[tuple[Job, object, float, float]]:
    """Run jobs on count workers, one run folder each; the first failure stops all.

    Each job comes back with its result, its seconds and its CPU seconds.
    """
    context = multiprocessing.get_context("fork")
    queue = context.Queue()
    for k in range(count):
        queue.put(k)
    done = []
    with context.Pool(count, initializer=_start, initargs=(queue,)) as pool:
        for k, item in enumerate(pool.imap(_work, jobs), 1):
            done.append(item)
            job, result, seconds, _ = item
            runs = result.get("runs", 1)
            print(f"  [{k}/{len(jobs)}] {job.title()}: {seconds:.2f} s"
                  + (f", {runs} runs" if runs > 1 else ""), flush=True)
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
        leak = {job.cell: result for job, result, *_ in
                _timed(run_jobs([Job("leakage", d.name, corner) for d in active], count), timing)}

        # arcs, one table point per job, and three-state outputs with the driver off
        tables = expected.read(Path(corner.lib))
        jobs = [job for d in active if d.kind == "logic"
                for job in cell_jobs(d, corner, leak[d.name], tables)]
        jobs.sort(key=lambda job: job.kind != "search")
        known = sum(1 for job in jobs if job.expected)
        searches = sum(1 for job in jobs if job.kind == "search")
        print(f"characterise: {corner.name} {len(jobs) - searches} arc points and {searches} "
              f"constraint searches on {count} workers, {known} points with edges expected "
              f"from {corner.lib}", flush=True)
        results = {d.name: {"leakage": leak[d.name], "arcs": {}, "pin_cap": {}, "off_cap": {},
                            "constraints": {}} for d in active}
        for job, edges, *_ in _timed(run_jobs(jobs, count), timing):
            _store(results[job.cell], job, edges)

        # write the corner's library
        OUT.mkdir(parents=True, exist_ok=True)
        path = OUT / Path(corner.lib).name
        path.write_text(liberty.write(corner, names, results))
        print(f"characterise: wrote {path}", flush=True)
        written[corner.name] = path

    # record seconds per run for the budget
    with open(RUNS / "runs.tsv", "w") as f:
        f.write("corner\tcell\tkind\tpoint\truns\tseconds\tcpu_seconds\tpoints\n")
        for job, runs, seconds, cpu, points in timing:
            where = (job.constraint.name().replace(" ", "_") if job.kind == "search"
                     else f"{job.point[0]},{job.point[1]}")
            f.write(f"{job.corner.name}\t{job.cell}\t{job.kind}\t{where}"
                    f"\t{runs}\t{seconds:.3f}\t{cpu:.3f}\t{points}\n")
    print(runs_table(timing), flush=True)
    return written


def _timed(items, timing: list):
    for job, result, seconds, cpu in items:
        timing.append((job, result.get("runs", 1), seconds, cpu, result.get("points", 1)))
        yield job, result, seconds, cpu


def runs_table(timing: list) -> str:
    """Jobs, table points, runs per point and CPU seconds of each cell, corner and kind of job,
    as a Markdown table; a constraint search's points each take several runs."""
    groups: dict[tuple[str, str, str], list] = {}
    for job, runs, _, cpu, points in timing:
        kind = "search" if job.kind == "search" else "delay" if job.kind != "leakage" else "leakage"
        groups.setdefault((job.cell, job.corner.name, kind), []).append((runs, cpu, points))
    total = sum(cpu for rows in groups.values() for _, cpu, _ in rows)
    lines = ["| cell | corner | jobs | points | runs per point | CPU s per job | CPU s | share |",
             "|---|---|---|---|---|---|---|---|"]
    for (cell, corner, kind), rows in groups.items():
        cpu = sum(c for _, c, _ in rows)
        points = sum(p for _, _, p in rows)
        runs = sum(r for r, _, _ in rows) / points
        name = cell if kind == "delay" else f"{cell} {kind}"
        lines.append(f"| {name} | {corner} | {len(rows)} | {points} | {runs:.2f} "
                     f"| {cpu / len(rows):.2f} | {cpu:.1f} | {cpu / total:.0%} |")
    return "\n".join(lines)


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
    if job.kind == "search":
        c = job.constraint
        cell["constraints"].setdefault((c.kind, c.pin, c.related), {})[c.edge] = edges["values"]
        return
    if job.kind == "three_state":
        _store_three_state(cell, job, edges, grid)
        return
    tables = _table(cell, job.arc.key(), grid, ("delay", "slew", "energy"))
    i, j = job.point
    for edge in ("rise", "fall"):
        if job.kind == "latch" and edge not in edges:
            tables.pop(edge, None)
            continue
        m = edges[edge]
        tables[edge]["delay"][i][j] = m["delay"] / C.TIME
        tables[edge]["slew"][i][j] = m["slew"] / C.TIME
        tables[edge]["energy"][i][j] = m["energy"] / C.ENERGY

    # pin capacitance at the stated point
    if job.point == grid.pin_point:
        if job.kind == "latch":
            caps = edges["pin_cap"]
        else:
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


def step_checks(checks: list[tuple[str, Corner, tuple[int, int]]], count: int,
                finer: int = 4) -> float:
    """Largest relative change of delay and slew, over every run of each cell at its point,
    with every step bound finer by `finer`; the runs share the workers."""
    pairs = sorted({(cell, corner) for cell, corner, _ in checks}, key=str)
    leak = {(job.cell, job.corner): result for job, result, *_ in
            run_jobs([Job("leakage", cell, corner) for cell, corner in pairs], count)}
    tables = {corner: expected.read(Path(corner.lib)) for _, corner in pairs}
    jobs = []
    for cell, corner, point in checks:
        for arc in simulated_arcs(cells.get(cell)):
            job = Job(job_kind(arc), cell, corner, arc, point, leak[(cell, corner)])
            job = with_expected(job, tables[corner])
            jobs += [job, dataclasses.replace(job, finer=finer)]
    print(f"step check: {len(jobs) // 2} runs at step and step / {finer} on {count} workers",
          flush=True)
    done = run_jobs(jobs, count)
    worst = 0.0
    for (job, coarse, *_), (_, fine, *_) in zip(done[0::2], done[1::2]):
        print(f"step check: {job.title()}"
              + ("" if job.expected else ", no expected edges"), flush=True)
        for edge, quantity, a, b, change in compare(coarse, fine):
            worst = max(worst, change)
            print(f"  {edge} {quantity}: {a / C.TIME * 1e3:.2f} ps against "
                  f"{b / C.TIME * 1e3:.2f} ps ({change:.3%})", flush=True)
    return worst


def compare(coarse: dict, fine: dict) -> list[tuple[str, str, float, float, float]]:
    """Each delay and slew of two runs of one point, with its relative change."""
    found = []
    for edge in ("rise", "fall", "enable", "disable"):
        for quantity in ("delay", "slew"):
            if quantity not in coarse.get(edge, {}):
                continue
            if quantity not in fine.get(edge, {}):
                raise CharacteriseError(f"the finer run gave no {edge} {quantity}")
            a, b = coarse[edge][quantity], fine[edge][quantity]
            found.append((edge, quantity, a, b, abs(a - b) / abs(b)))
    if not found:
        raise CharacteriseError("the runs gave no delay to compare")
    return found


def parse_check(text: str, config: dict, corner: str | None, point: str) -> list:
    """A step check's cell, corner and points, from CELL:CORNER:POINT or CELL and the options."""
    parts = text.split(":")
    if len(parts) == 3:
        text, corner, point = parts
    elif len(parts) != 1:
        raise CharacteriseError(f"step check {text!r} is not CELL or CELL:CORNER:POINT")
    found = [c for c in corners(config) if c.name == (corner or "tt")]
    if not found:
        raise CharacteriseError(f"unknown corner {corner}")
    grid = C.GRIDS.get(text)
    if grid is None:
        raise CharacteriseError(f"{text}: no index grid")
    if point == "all":
        points = [(i, j) for i in range(len(grid.slews_ns)) for j in range(len(grid.loads_pf))]
    else:
        points = [parse_point(point)]
    return [(text, found[0], p) for p in points]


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
    ap.add_argument("--step-check", metavar="CELL[:CORNER:POINT]", action="append",
                    help="compare a point with a step 4x finer; repeat for more points")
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
            checks = [check for text in args.step_check
                      for check in parse_check(text, config, (args.corner or [None])[0], args.point)]
            worst = step_checks(checks, max(1, args.workers))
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
