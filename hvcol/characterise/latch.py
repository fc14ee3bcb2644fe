"""Latch runs: delay edges, leakage per stored state and constraint searches."""
from __future__ import annotations

import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import cells
from . import conventions as C
from . import jobs, measure, search, spice
from .jobs import (CharacteriseError, Expected, Job, LatchPins, charge, edge_corners, expected_span,
                   latch_pins, latch_states, output_edge, state_name, stored, too_coarse)

INSTANCE = "xcell"
MERGE_S = 1e-16         # input corners closer than this are one corner


@dataclass
class Edge:
    """One input edge: its ramp from start, the level it reaches, and the time allowed after it."""
    pin: str
    start: float
    ramp: float
    level: int
    window: float
    measured: bool = False
    expected: Expected | None = None

    @property
    def middle(self) -> float:
        return self.start + self.ramp / 2


@dataclass
class Check:
    """A trial's verdict point: the value that the latch must hold at `at`, and where Q must
    keep that value, from when."""
    at: float
    value: int
    keep_from: float | None = None


class Sequence:
    """Input edges one after another from a DC state, with the latch's state after each."""

    def __init__(self, pins: LatchPins, dc: dict[str, int], load: float, grid: C.Grid,
                 start: float = 0.1e-9):
        self.pins, self.dc, self.load, self.grid = pins, dict(dc), load, grid
        self.levels = dict(dc)
        self.q = stored(pins, dc, None)
        if self.q is None:
            raise CharacteriseError("a run must start with the latch open or cleared")
        self.start_q = self.q
        self.cursor = start
        self.edges: list[Edge] = []
        self.before: list[int | None] = []
        self.after: list[int | None] = []
        self.levels_after: list[dict] = []
        self.checks: list[Check] = []

    def _append(self, edge: Edge, q: int | None) -> None:
        if self.levels[edge.pin] == edge.level:
            raise CharacteriseError(f"{edge.pin} already stands at {edge.level}")
        self.before.append(self.q)
        self.levels[edge.pin] = edge.level
        self.q = q
        self.edges.append(edge)
        self.after.append(q)
        self.levels_after.append(dict(self.levels))

    def add(self, pin: str, level: int, slew: float, measured: bool = False) -> Edge:
        """An edge at the cursor, with the window of its slew and the run's load after it."""
        edge = Edge(pin, self.cursor, C.ramp(slew), level, C.window(slew, self.load, self.grid),
                    measured)
        after = stored(self.pins, self.levels | {pin: level}, self.q)
        self._append(edge, after)
        self.cursor = edge.start + edge.window
        return edge

    def race(self, first: tuple[str, int, float], second: tuple[str, int, float], gap: float,
             hold: int, keep: bool = False) -> Check:
        """Two edges, each (pin, level, slew), whose 50 % crossings stand gap apart, the second
        after the first; the latch must then hold `hold`, and where keep is set, Q keeps it."""
        ramps = [C.ramp(first[2]), C.ramp(second[2])]
        middle = self.cursor + max(ramps[0] / 2, ramps[1] / 2 - gap)
        window = C.window(max(first[2], second[2]), self.load, self.grid)
        edges = [Edge(pin, at - ramp / 2, ramp, level, window)
                 for (pin, level, _), at, ramp in zip((first, second), (middle, middle + gap), ramps)]
        self._append(edges[0], None)
        self._append(edges[1], hold)
        begin = min(e.start for e in edges)
        check = Check(max(e.start for e in edges) + window, hold, begin if keep else None)
        self.checks.append(check)
        self.cursor = check.at
        return check

    def pins_moved(self) -> list[str]:
        return list(dict.fromkeys(e.pin for e in self.edges))


def level(edges: list[Edge], dc: int, t: float) -> float:
    """A pin's level at t, 0 to 1: each rising edge lifts it, each falling edge cuts it, so two
    edges of a short pulse that overlap make a triangle."""
    v = float(dc)
    for e in edges:
        r = min(max((t - e.start) / e.ramp, 0.0), 1.0)
        v = max(v, r) if e.level else min(v, 1.0 - r)
    return v


def pwl(edges: list[Edge], dc: int, vdd: float, step: float, segments: int, stop: float,
        inner: float, finer: int = 1) -> str:
    """PWL points of one pin: corners along each ramp and after it, as edge_corners places them,
    over the expected output edge's span where known, and where two ramps of a pulse cross."""
    times = {0.0}
    for e in edges:
        span = expected_span(e.expected, e.middle, finer) if e.expected else None
        until = max(span.end if span else 0.0, e.start + e.ramp + inner)
        times.update(t for t, _ in edge_corners(e.start, e.ramp, 0.0, 1.0, step, stop, segments,
                                                until, span))
    for a, b in zip(edges, edges[1:]):
        if b.start < a.start + a.ramp and a.level != b.level:
            t = (1 + a.start / a.ramp + b.start / b.ramp) / (1 / a.ramp + 1 / b.ramp)
            if a.start < t < a.start + a.ramp and b.start < t < b.start + b.ramp:
                times.add(t)
    ordered = []
    for t in sorted(times):
        if t < stop and (not ordered or t - ordered[-1] > MERGE_S):
            ordered.append(t)
    return " ".join(f"{t:.12e} {level(edges, dc, t) * vdd:.12g}" for t in ordered)


def deck(job: Job, seq: Sequence, step: float, stop: float, vectors: list[str], title: str,
         meter: str | None = None, finer: int = 1, segments: int = C.STEPS_PER_EDGE) -> tuple[str, dict]:
    """A transient of the latch under the sequence, writing the vectors and the meters.

    The metered pin's ramps are cut into segments; the other pins only set up the stored value,
    and their ramps are straight between two corners.
    """
    cdef = cells.get(job.cell)
    grid = C.GRIDS[job.cell]
    vdd = job.corner.vdd
    text = jobs._head(job, title)
    for pin in jobs.inputs(cdef):
        mine = [e for e in seq.edges if e.pin == pin]
        if mine:
            cut = segments * finer if pin == meter else 1
            corners = pwl(mine, seq.dc[pin], vdd, step, cut, stop, grid.inner_ns * 1e-9, finer)
            text += f"v{pin.lower()} {pin} 0 pwl({corners})\n"
        else:
            text += f"v{pin.lower()} {pin} 0 {seq.dc[pin] * vdd:g}\n"
    text += f"{INSTANCE} {' '.join(cdef.ports)} {cdef.name}\n"
    text += f"cload {seq.pins.output} 0 {seq.load:.6e}\n"
    if meter:
        text += jobs._meters(supply="vdd", input=f"v{meter.lower()}")
        vectors = vectors + ["v(qsupply)", "v(qinput)"]
    tm = {"step": step, "stop": stop}
    return jobs._transient(text, tm, vectors), tm


# --- delay runs ---

def delay_sequence(job: Job) -> Sequence:
    """The run of one delay arc at one point; the measured edges use the table's slew, and the
    edges that set up the stored value the grid's least slew."""
    cdef = cells.get(job.cell)
    p = latch_pins(cdef)
    grid = C.GRIDS[job.cell]
    i, j = job.point
    slew = grid.slews_ns[i] * C.TIME
    prep = grid.slews_ns[0] * C.TIME
    load = grid.loads_pf[j] * C.CAP
    released, closed = 1 - p.clears, 1 - p.opens
    kind = job.arc.kind
    if kind == "combinational" and job.arc.pin == p.clear:
        # release the clear into the open latch holding 1
        seq = Sequence(p, {p.data: 1, p.enable: p.opens, p.clear: p.clears}, load, grid)
        seq.add(p.clear, released, slew, True)
    elif kind == "combinational":
        seq = Sequence(p, {p.data: 0, p.enable: p.opens, p.clear: released}, load, grid)
        seq.add(p.data, 1, slew, True)
        seq.add(p.data, 0, slew, True)
    elif kind in ("rising_edge", "falling_edge"):
        # write 1 over a stored 0, then 0 over a stored 1
        seq = Sequence(p, {p.data: 0, p.enable: p.opens, p.clear: released}, load, grid)
        seq.add(p.enable, closed, slew)
        seq.add(p.data, 1, prep)
        seq.add(p.enable, p.opens, slew, True)
        seq.add(p.enable, closed, slew)
        seq.add(p.data, 0, prep)
        seq.add(p.enable, p.opens, slew, True)
    elif kind == "clear":
        # clear a stored 1 with the latch open and D = 1, closed with D = 1, closed with D = 0
        seq = Sequence(p, {p.data: 1, p.enable: p.opens, p.clear: released}, load, grid)
        seq.add(p.clear, p.clears, slew, True)
        seq.add(p.clear, released, slew)
        seq.add(p.enable, closed, prep)
        seq.add(p.clear, p.clears, slew, True)
        seq.add(p.clear, released, slew)
        seq.add(p.enable, p.opens, prep)
        seq.add(p.enable, closed, prep)
        seq.add(p.data, 0, prep)
        seq.add(p.clear, p.clears, slew, True)
    else:
        raise CharacteriseError(f"no run for a latch arc of kind {kind}")
    for k, e in enumerate(seq.edges):
        if e.measured and seq.before[k] == seq.after[k]:
            raise CharacteriseError(f"the measured edge of {e.pin} does not switch the latch")
    return seq


def run_delay(job: Job, folder: Path, finer: int = 1) -> dict:
    """The measured edges of one point, run again where an output edge spans too few steps."""
    if finer < 1:
        raise ValueError(f"a step can only be made finer, not by {finer}")
    expected = job.expected
    for runs in range(1, C.MOST_RUNS + 1):
        seq = delay_sequence(job)
        measured = [e for e in seq.edges if e.measured]
        if expected:
            if len(expected) != len(measured):
                raise CharacteriseError(f"{len(expected)} expected edges for a run of {len(measured)}")
            for e, x in zip(measured, expected):
                e.expected = x
        edges, caps, step = simulate_delay(job, seq, folder, finer)
        coarse = [k for k, e in enumerate(edges) if too_coarse(e, finer)]
        if not coarse:
            break
        expected = tuple(Expected(e["delay"], e["slew"]) for e in edges)
    else:
        raise CharacteriseError(f"measured edge {coarse[0] + 1} still had too long a step after "
                                f"{C.MOST_RUNS} runs")
    return summarise(job, edges) | {"pin_cap": caps, "runs": runs, "step": step}


def releases(job: Job) -> bool:
    """Whether the job's arc is a clear's release, which makes one output edge."""
    return job.arc.kind == "combinational" and job.arc.pin == latch_pins(cells.get(job.cell)).clear


def summarise(job: Job, edges: list[dict]) -> dict:
    """Each output edge of the arc's table; the clear's is its slowest state."""
    found = {}
    for e in edges:
        sense = e["out_sense"]
        if job.arc.kind == "clear":
            if sense in found and found[sense]["delay"] >= e["delay"]:
                continue
        elif sense in found:
            raise CharacteriseError(f"the run gave two {sense} edges")
        found[sense] = e
    want = ({"rise"} if releases(job) else {"fall"} if job.arc.kind == "clear"
            else {"rise", "fall"})
    if set(found) != want:
        raise CharacteriseError(f"the run gave {sorted(found)} edges, not {sorted(want)}")
    if job.arc.kind == "clear":
        found["states"] = {e["state"]: e["delay"] for e in edges}
    return found


def simulate_delay(job: Job, seq: Sequence, folder: Path, finer: int) -> tuple[list, dict, float]:
    """One run: each measured edge's delay, slew, energy and longest step, and the pin's
    capacitance from each of its edges at the table's slew."""
    grid = C.GRIDS[job.cell]
    p = seq.pins
    vdd = job.corner.vdd
    measured = [e for e in seq.edges if e.measured]
    window = measured[0].window
    if all(e.expected for e in measured):
        step = C.settle_step(window) / finer
    else:
        step = C.largest_step(C.slowest_slew(seq.load, grid)) / finer
    stop = seq.cursor + 0.05 * seq.edges[-1].window
    vectors = [f"v({pin})" for pin in seq.pins_moved()] + [f"v({p.output})"]
    text, tm = deck(job, seq, step, stop, vectors, job.title(), meter=job.arc.pin, finer=finer)
    w = jobs._waves(text, tm, folder, "latch")
    t, vout = w["time"], w[f"v({p.output})"]
    supplied, drawn = w["v(qsupply)"], w["v(qinput)"]

    edges, caps = [], {}
    for k, e in enumerate(seq.edges):
        end = e.start + e.window
        vin = w[f"v({e.pin})"]
        in_sense = "rise" if e.level else "fall"

        # every edge leaves Q settled at the stored value
        try:
            measure.settled(t, vout, seq.after[k] * vdd, C.SETTLED * vdd, end)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"after {e.pin} {in_sense}: {error}") from None

        # the arc's pin at the table's slew gives its capacitance
        if e.pin == job.arc.pin and e.ramp == measured[0].ramp:
            cap = _pin_cap(t, drawn, e.start, end, in_sense, vdd)
            caps[in_sense] = max(caps.get(in_sense, cap), cap)
        if not e.measured:
            continue

        # delay, slew and energy of a measured edge
        rises = seq.after[k] == 1
        out_sense = "rise" if rises else "fall"
        found = output_edge(t, vin, vout, vdd, in_sense, out_sense, e.start)
        after = state_key(cells.get(job.cell), seq.levels_after[k], seq.after[k])
        leak = job.leakage.get(after)
        if leak is None:
            raise CharacteriseError(f"no leakage of state {after}")
        energy = vdd * charge(t, supplied, e.start, end) - leak * e.window
        if rises:
            energy -= seq.load * vdd * vdd
        before = {q: v for q, v in seq.levels_after[k].items() if q != e.pin}
        edges.append(found | dict(energy=energy, in_sense=in_sense, out_sense=out_sense,
                                  state=state_name(before)))
    return edges, caps, step


def state_key(cdef: cells.CellDef, levels: dict, q: int) -> str:
    """The leakage state's name: the inputs in port order, then the output."""
    return state_name({pin: levels[pin] for pin in jobs.inputs(cdef)} | {latch_pins(cdef).output: q})


def _pin_cap(t, meter, start, end, in_sense, vdd) -> float:
    drawn = charge(t, meter, start, end)
    cap = drawn / vdd if in_sense == "rise" else -drawn / vdd
    if cap <= 0:
        raise measure.MeasureError(f"input charge of the {in_sense} edge has the wrong sign")
    return cap


def expected_edges(job: Job, tables: dict) -> tuple:
    """The output edges that the committed library expects of a delay run, in its order."""
    mine = tables.get(job.cell)
    if mine is None or job.kind != "latch":
        return ()
    p = latch_pins(cells.get(job.cell))
    group = mine.get((p.output, job.arc.pin, job.arc.kind), {})
    i, j = job.point
    senses = (("fall",) * 3 if job.arc.kind == "clear" else ("rise",) if releases(job)
              else ("rise", "fall"))
    found = []
    for sense in senses:
        delay, slew = group.get(f"cell_{sense}"), group.get(f"{sense}_transition")
        if delay is None or slew is None:
            return ()
        found.append(Expected(delay[i][j], slew[i][j]))
    return tuple(found)


# --- leakage ---

def run_leakage(job: Job, folder: Path) -> dict:
    """Leakage of each state: first the states whose inputs set the stored value, which also
    show the storage nodes' levels for each value, then each held value under a nodeset."""
    cdef = cells.get(job.cell)
    p = latch_pins(cdef)
    if not cdef.storage:
        raise CharacteriseError(f"{cdef.name}: a latch needs its storage nodes named")
    every = latch_states(cdef)
    forced = [s for s in every if stored(p, s, None) is not None]
    found, levels = _leakage_run(job, folder, forced, None, "leakage")

    # the storage nodes' levels of each value, from the open latch
    pattern = {}
    for s, nodes in zip(forced, levels):
        if s[p.enable] == p.opens and s[p.clear] != p.clears:
            pattern[s[p.output]] = {n: int(v > job.corner.vdd / 2) for n, v in nodes.items()}
    if set(pattern) != {0, 1}:
        raise CharacteriseError("the open latch did not show both stored values")
    for q in (0, 1):
        held = [s for s in every if stored(p, s, None) is None and s[p.output] == q]
        if held:
            more, _ = _leakage_run(job, folder, held, pattern[q], f"leakage{q}")
            found |= more
    missing = [state_name(s) for s in every if state_name(s) not in found]
    if missing:
        raise CharacteriseError(f"no leakage of {', '.join(missing)}")
    return found


def _leakage_run(job: Job, folder: Path, chosen: list[dict], nodeset: dict | None,
                 name: str) -> tuple[dict, list[dict]]:
    """One ngspice run of DC points; each must show its stored value on Q and, under a
    nodeset, on every storage node."""
    cdef = cells.get(job.cell)
    p = latch_pins(cdef)
    vdd = job.corner.vdd
    ins = jobs.inputs(cdef)
    text = jobs._head(job, f"{job.cell} leakage per input and stored state, corner {job.corner.name}")
    text += "".join(f"v{pin.lower()} {pin} 0 0\n" for pin in ins)
    text += f"{INSTANCE} {' '.join(cdef.ports)} {cdef.name}\n"
    if nodeset:
        text += ".nodeset " + " ".join(f"v({INSTANCE}.{n})={v * vdd:g}" for n, v in nodeset.items()) + "\n"
    text += ".control\nset num_threads=1\nset rndseed=1\n"
    names = []
    for k, s in enumerate(chosen):
        text += "".join(f"alter v{pin.lower()} dc={s[pin] * vdd:g}\n" for pin in ins)
        text += f"op\nlet leak{k} = -{vdd:g}*i(vdd)\necho \"leak{k} = $&leak{k}\"\n"
        text += f"echo \"q{k} = $&v({p.output})\"\n"
        names += [f"leak{k}", f"q{k}"]
        for m, node in enumerate(cdef.storage):
            text += f"echo \"n{k}_{m} = $&v({INSTANCE}.{node})\"\n"
            names.append(f"n{k}_{m}")
    text += ".endc\n.end\n"
    values = spice.figures(spice.run(text, folder, name), names)

    found, levels = {}, []
    for k, s in enumerate(chosen):
        key = state_name(s)
        q = s[p.output]
        nodes = {node: values[f"n{k}_{m}"] for m, node in enumerate(cdef.storage)}
        if abs(values[f"q{k}"] - q * vdd) > C.STORED * vdd:
            raise measure.MeasureError(f"state {key}: Q stands at {values[f'q{k}']:.3g} V")
        if nodeset:
            wrong = [n for n, v in nodes.items() if abs(v - nodeset[n] * vdd) > C.STORED * vdd]
            if wrong:
                raise measure.MeasureError(f"state {key}: storage node {wrong[0]} left its "
                                           f"nodeset, at {nodes[wrong[0]]:.3g} V")
        if values[f"leak{k}"] < -C.LEAK_RESOLUTION:
            raise measure.MeasureError(f"leakage in state {key} is negative: "
                                       f"{values[f'leak{k}']:.3g} W")
        found[key] = values[f"leak{k}"]
        levels.append(nodes)
    return found, levels


# --- constraint trials ---

def trial_sequence(job: Job, point: tuple[int, int], value: float) -> Sequence:
    """The edges of one trial at a point of a constraint table, value seconds apart."""
    cdef = cells.get(job.cell)
    p = latch_pins(cdef)
    grid = C.GRIDS[job.cell]
    c = job.constraint
    slews = [s * C.TIME for s in grid.slews_ns]
    related, constrained = slews[point[0]], slews[point[1]]
    load = grid.loads_pf[0] * C.CAP
    prep = slews[0]
    released, closed = 1 - p.clears, 1 - p.opens
    new = int(c.edge == "rise")
    if c.kind in ("setup", "hold"):
        seq = Sequence(p, {p.data: 1 - new, p.enable: p.opens, p.clear: released}, load, grid)
        data, gate = (p.data, new, constrained), (p.enable, closed, related)
        if c.kind == "setup":
            seq.race(data, gate, value, new)
        else:
            seq.race(gate, data, value, 1 - new, keep=True)
    elif c.kind in ("recovery", "removal"):
        seq = Sequence(p, {p.data: 1, p.enable: p.opens, p.clear: p.clears}, load, grid)
        clear, gate = (p.clear, released, constrained), (p.enable, closed, related)
        if c.kind == "recovery":
            seq.race(clear, gate, value, 1)
        else:
            seq.race(gate, clear, value, 0, keep=True)
    elif c.kind == "width" and c.pin == p.enable:
        # the pulse must write 1 over a stored 0, and then 0 over a stored 1
        seq = Sequence(p, {p.data: 0, p.enable: p.opens, p.clear: released}, load, grid)
        seq.add(p.enable, closed, prep)
        seq.add(p.data, 1, prep)
        seq.race((p.enable, p.opens, related), (p.enable, closed, related), value, 1)
        seq.add(p.data, 0, prep)
        seq.race((p.enable, p.opens, related), (p.enable, closed, related), value, 0)
    elif c.kind == "width" and c.pin == p.clear:
        seq = Sequence(p, {p.data: 1, p.enable: p.opens, p.clear: released}, load, grid)
        seq.add(p.enable, closed, prep)
        seq.race((p.clear, p.clears, related), (p.clear, released, related), value, 0)
    else:
        raise CharacteriseError(f"no trial for {c.name()}")
    return seq


def run_trial(job: Job, folder: Path, point: tuple[int, int], value: float,
              finer: int = 1) -> bool:
    """One ngspice run of a trial and its verdict."""
    cdef = cells.get(job.cell)
    seq = trial_sequence(job, point, value)
    step = C.TRIAL_STEP_NS * C.TIME / finer
    stop = seq.cursor + 0.05 * seq.edges[-1].window
    vectors = [f"v({seq.pins.output})"] + [f"v({INSTANCE}.{n})" for n in cdef.storage]
    title = f"{job.title()} point {point} trial at {value / C.TIME * 1e3:.3f} ps"
    text, tm = deck(job, seq, step, stop, vectors, title, finer=finer, segments=1)
    w = jobs._waves(text, tm, folder, "trial")
    nodes = {n: w[f"v({INSTANCE}.{n})"] for n in cdef.storage}
    return judge(w["time"], w[vectors[0]], nodes, job.corner.vdd, seq.start_q, seq.checks)


def judge(t, q, nodes: dict, vdd: float, start: int, checks: list[Check]) -> bool:
    """Whether the latch holds each check's value: Q and every storage node within STORED of
    VDD of their rails at the check, and Q short of KEPT of VDD from keep_from where set.

    Each storage node's sense, the value or its complement, is read at time 0, where the
    latch holds `start`; a node or Q away from its rails there fails the trial's set-up.
    """
    if not nodes:
        raise measure.MeasureError("a trial needs the storage nodes")
    if not checks:
        raise measure.MeasureError("a trial without a check decides nothing")
    t = np.asarray(t, dtype=float)
    q = np.asarray(q, dtype=float)
    band = C.STORED * vdd

    # each storage node's sense from the stored value at the start
    if abs(q[0] - start * vdd) > band:
        raise measure.MeasureError(f"Q starts at {q[0]:.3g} V, not at the rail of {start}")
    inverted = {}
    for name, v in nodes.items():
        v0 = float(np.asarray(v, dtype=float)[0])
        if v0 < band:
            inverted[name] = start
        elif v0 > vdd - band:
            inverted[name] = 1 - start
        else:
            raise measure.MeasureError(f"storage node {name} starts at {v0:.3g} V, between its rails")

    for check in checks:
        if abs(measure.value_at(t, q, check.at) - check.value * vdd) > band:
            return False
        for name, v in nodes.items():
            rail = (check.value ^ inverted[name]) * vdd
            if abs(measure.value_at(t, v, check.at) - rail) > band:
                return False
        if check.keep_from is not None:
            inside = q[(t >= check.keep_from) & (t <= check.at)]
            if inside.size == 0:
                raise measure.MeasureError("no sample of Q while it must keep its value")
            crossed = inside.min() < C.KEPT * vdd if check.value else inside.max() > C.KEPT * vdd
            if crossed:
                return False
    return True


def search_shape(job: Job) -> tuple[int, int]:
    """Rows and columns of a constraint table: related by constrained slew, or one column for
    a pulse width."""
    n = len(C.GRIDS[job.cell].slews_ns)
    return (n, 1) if job.constraint.kind == "width" else (n, n)


def run_search(job: Job, folder: Path, finer: int = 1) -> dict:
    """Every point of one constraint table, each a bisection warm-started from the point before."""
    grid = C.GRIDS[job.cell]
    rows, columns = search_shape(job)
    ramps = [C.ramp(s * C.TIME) for s in grid.slews_ns]
    trials = {}

    def passes_at(point, value):
        trials[point] = trials.get(point, 0) + 1
        return run_trial(job, folder, point, value, finer)

    def ramps_at(point):
        i, k = point
        return (ramps[i],) if columns == 1 else (ramps[i], ramps[k])

    centre = C.FIRST_NS[job.constraint.kind] * C.TIME
    first = (centre - C.WIDE_NS * C.TIME / 2, centre + C.WIDE_NS * C.TIME / 2)
    # a pulse whose 50 % crossings meet, a triangle up to 50 % of VDD, has no width to lose
    floor = 0.0 if job.constraint.kind == "width" else None
    found = search.search_table(passes_at, ramps_at, rows, columns, first, floor=floor,
                                report=lambda line: print(f"  {job.title()}, {line}", flush=True))
    values = [[found[(i, k)].value for k in range(columns)] for i in range(rows)]
    return dict(values=values, runs=sum(trials.values()), points=rows * columns,
                widened=sum(f.widened for f in found.values()),
                resolution=max(f.resolution for f in found.values()))


# --- jobs ---

def execute(job: Job, folder: Path) -> tuple[Job, object, float]:
    """Run one job of any cell; a latch's failure names its cell, corner, arc or constraint."""
    if job.kind not in ("latch", "search") and not cells.get(job.cell).latch:
        return jobs.execute(job, folder)
    began = time.perf_counter()
    try:
        spice.prepare(folder)
        if job.kind == "leakage":
            result = run_leakage(job, folder)
        elif job.kind == "latch":
            result = run_delay(job, folder, job.finer)
        elif job.kind == "search":
            result = run_search(job, folder, job.finer)
        else:
            raise CharacteriseError(f"a latch has no {job.kind} job")
    except (spice.SpiceError, measure.MeasureError, CharacteriseError, search.SearchError,
            OSError) as e:
        raise CharacteriseError(f"{job.title()}: {e}") from None
    return job, result, time.perf_counter() - began
