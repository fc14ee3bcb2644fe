"""Leakage and arc jobs."""
from __future__ import annotations

import itertools
import time
from dataclasses import dataclass, field
from pathlib import Path

from liberty.types import parse_boolean_function

from .. import cells
from . import conventions as C
from . import measure, spice

EXTRACTED = Path("build/extracted")


class CharacteriseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    lib: str


@dataclass(frozen=True)
class Arc:
    pin: str            # input
    output: str
    sense: str          # positive_unate or negative_unate


@dataclass(frozen=True)
class Job:
    kind: str           # leakage or arc
    cell: str
    corner: Corner
    arc: Arc | None = None
    point: tuple[int, int] = (0, 0)
    leakage: dict = field(default_factory=dict, compare=False, hash=False)

    def title(self) -> str:
        where = f"{self.cell} {self.corner.name}"
        if self.kind == "leakage":
            return f"{where} leakage"
        grid = C.GRIDS[self.cell]
        i, j = self.point
        return (f"{where} arc {self.arc.pin}->{self.arc.output} point ({i},{j}) "
                f"slew {grid.slews_ns[i]:g} ns load {grid.loads_pf[j]:g} pF")


def inputs(cdef: cells.CellDef) -> list[str]:
    return [p for p in cdef.ports if cdef.directions[p] == "INPUT"]


def outputs(cdef: cells.CellDef) -> list[str]:
    return [p for p in cdef.ports if cdef.directions[p].startswith("OUTPUT")]


def evaluate(function: str, state: dict[str, int]) -> int:
    """Value of a Liberty function in one input state."""
    expr = parse_boolean_function(function)
    symbols = {s: bool(state[s.name]) for s in expr.free_symbols}
    return int(bool(expr.subs(symbols)))


def arcs(cdef: cells.CellDef) -> list[Arc]:
    """Arcs of a one-input combinational cell, with their sense from the function."""
    ins = inputs(cdef)
    if cdef.kind == "tie":
        return []
    if len(ins) != 1:
        raise CharacteriseError(f"{cdef.name}: {len(ins)} inputs; only one-input combinational "
                                "cells and ties are characterised yet")
    pin = ins[0]
    found = []
    for out in outputs(cdef):
        low, high = (evaluate(cdef.function[out], {pin: v}) for v in (0, 1))
        if low == high:
            raise CharacteriseError(f"{cdef.name}: {out} does not depend on {pin}")
        found.append(Arc(pin, out, "positive_unate" if high else "negative_unate"))
    return found


def states(cdef: cells.CellDef) -> list[dict[str, int]]:
    ins = inputs(cdef)
    return [dict(zip(ins, bits)) for bits in itertools.product((0, 1), repeat=len(ins))]


def state_name(state: dict[str, int]) -> str:
    return "&".join(p if v else f"!{p}" for p, v in state.items()) or "always"


def _instance(cdef: cells.CellDef) -> str:
    return f"x1 {' '.join(cdef.ports)} {cdef.name}\n"


def _head(job: Job, title: str) -> str:
    netlist = (EXTRACTED / f"{job.cell}.spice").resolve()
    if not netlist.is_file():
        raise CharacteriseError(f"no {netlist}: run `signoff extract signoff/hvcol.toml {job.cell}` first")
    return (f"{title}\n{spice.models(job.corner.process, job.corner.temp)}"
            f".include {netlist}\n"
            f"vdd VDD 0 {job.corner.vdd:g}\nvss VSS 0 0\n")


def leakage_deck(job: Job) -> tuple[str, list[str]]:
    cdef = cells.get(job.cell)
    vdd = job.corner.vdd
    sts = states(cdef)
    deck = _head(job, f"{job.cell} leakage per input state, corner {job.corner.name}")
    for p in inputs(cdef):
        deck += f"v{p.lower()} {p} 0 0\n"
    deck += _instance(cdef)
    deck += ".control\nset num_threads=1\nset rndseed=1\n"
    names = []
    for k, st in enumerate(sts):
        for p, v in st.items():
            deck += f"alter v{p.lower()} dc={v * vdd:g}\n"
        deck += f"op\nlet leak{k} = -{vdd:g}*i(vdd)\necho \"leak{k} = $&leak{k}\"\n"
        names.append(f"leak{k}")
    deck += ".endc\n.end\n"
    return deck, names


def run_leakage(job: Job, folder: Path) -> dict:
    cdef = cells.get(job.cell)
    deck, names = leakage_deck(job)
    log = spice.run(deck, folder, "leakage")
    values = spice.figures(log, names)
    out = {}
    for k, st in enumerate(states(cdef)):
        if values[f"leak{k}"] < -C.LEAK_RESOLUTION:
            raise measure.MeasureError(f"leakage in state {state_name(st)} is negative: "
                                       f"{values[f'leak{k}']:.3g} W")
        out[state_name(st)] = values[f"leak{k}"]
    return out


def arc_timing(job: Job) -> dict:
    """Times of the two-edge stimulus: input rises first, then falls."""
    grid = C.GRIDS[job.cell]
    i, j = job.point
    slew = grid.slews_ns[i] * C.TIME
    load = grid.loads_pf[j] * C.CAP
    ramp = C.ramp(slew)
    span = C.window(slew, load, grid)
    first = 0.1e-9
    second = first + span
    return dict(slew=slew, load=load, ramp=ramp, window=span, first=first, second=second,
                stop=second + 1.05 * span, step=C.largest_step(ramp))


def arc_deck(job: Job, step: float) -> tuple[str, dict]:
    cdef = cells.get(job.cell)
    arc = job.arc
    vdd = job.corner.vdd
    tm = arc_timing(job)
    tm["step"] = step
    a, b = tm["first"], tm["second"]
    pwl = (f"0 0 {a:.6e} 0 {a + tm['ramp']:.6e} {vdd:g} {b:.6e} {vdd:g} "
           f"{b + tm['ramp']:.6e} 0")
    deck = _head(job, f"{job.title()}")
    deck += f"v{arc.pin.lower()} {arc.pin} 0 pwl({pwl})\n"
    deck += _instance(cdef)
    deck += f"cload {arc.output} 0 {tm['load']:.6e}\n"
    deck += f".tran {tm['step']:.6e} {tm['stop']:.6e} 0 {tm['step']:.6e}\n"
    vectors = [f"v({arc.pin})", f"v({arc.output})", "i(vdd)", f"i(v{arc.pin.lower()})"]
    deck += (".control\nset num_threads=1\nset rndseed=1\nset wr_singlescale\nset wr_vecnames\n"
             "option numdgt=12\nrun\n"
             f"wrdata wave.txt {' '.join(vectors)}\n.endc\n.end\n")
    tm["vectors"] = vectors
    return deck, tm


def run_arc(job: Job, folder: Path, finer: float = 1) -> dict:
    """Both edges of one point; the step comes from the faster of input and output edge."""
    ramp = arc_timing(job)["ramp"]
    step = C.largest_step(ramp) / finer
    edges = simulate_arc(job, folder, step)
    runs = 1

    # run again where the output edge is faster than the input ramp
    fastest = min(edges[e]["slew"] for e in ("rise", "fall"))
    needed = C.largest_step(ramp, fastest) / finer
    if needed < step * (1 - 1e-9):
        edges = simulate_arc(job, folder, needed)
        runs = 2
        step = needed
    edges["runs"] = runs
    edges["step"] = step
    return edges


def simulate_arc(job: Job, folder: Path, step: float) -> dict:
    arc = job.arc
    vdd = job.corner.vdd
    deck, tm = arc_deck(job, step)
    (folder / "wave.txt").unlink(missing_ok=True)
    spice.run(deck, folder, "arc")
    w = spice.waves(folder / "wave.txt", tm["vectors"], tm["stop"])
    t = w["time"]
    vin, vout = w[tm["vectors"][0]], w[tm["vectors"][1]]
    idd, iin = w["i(vdd)"], w[tm["vectors"][3]]

    edges = {}
    for start, in_sense in ((tm["first"], "rise"), (tm["second"], "fall")):
        out_rises = (in_sense == "rise") == (arc.sense == "positive_unate")
        out_sense = "rise" if out_rises else "fall"
        end = start + tm["window"]

        # delay and slew
        delay, slew = measure.edge(t, vin, vout, vdd, in_sense, out_sense, start,
                                   C.SLEW_LOW, C.SLEW_HIGH)
        measure.settled(t, vout, vdd if out_rises else 0.0, C.SETTLED * vdd, end)

        # energy and input charge
        after = {arc.pin: 1 if in_sense == "rise" else 0}
        leak = job.leakage.get(state_name(after))
        if leak is None:
            raise CharacteriseError(f"no leakage of state {state_name(after)}")
        energy = -vdd * measure.integral(t, idd, start, end) - leak * tm["window"]
        if out_rises:
            energy -= tm["load"] * vdd * vdd
        charge = -measure.integral(t, iin, start, end)
        pin_cap = charge / vdd if in_sense == "rise" else -charge / vdd
        if pin_cap <= 0:
            raise measure.MeasureError(f"input charge of the {in_sense} edge has the wrong sign")
        edges[out_sense] = dict(delay=delay, slew=slew, energy=energy, pin_cap=pin_cap,
                                in_sense=in_sense)
    return edges


def execute(job: Job, folder: Path) -> tuple[Job, object, float]:
    """Run one job; any failure names the cell, corner, arc and point."""
    began = time.perf_counter()
    try:
        spice.prepare(folder)
        result = run_leakage(job, folder) if job.kind == "leakage" else run_arc(job, folder)
    except (spice.SpiceError, measure.MeasureError, CharacteriseError, OSError) as e:
        raise CharacteriseError(f"{job.title()}: {e}") from None
    return job, result, time.perf_counter() - began
