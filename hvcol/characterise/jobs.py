"""Leakage and arc jobs."""
from __future__ import annotations

import itertools
import math
import time
from dataclasses import dataclass, field
from pathlib import Path

from liberty.types import parse_boolean_function

from .. import cells
from . import conventions as C
from . import measure, spice

EXTRACTED = Path("build/extracted")

# charge meters: a capacitor in F, a volt on it is a pC; a resistor in ohm for the DC point
METER_F = 1e-12
METER_OHM = 1e12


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
    sense: str          # positive_unate, negative_unate or non_unate
    kind: str = "combinational"     # or three_state_enable, three_state_disable, three_state,
                                    # rising_edge, falling_edge, clear
    side: tuple = ()    # other inputs held during the run: (pin, level) pairs

    def key(self) -> tuple:
        """The arc's place in a cell's results."""
        if self.kind == "combinational":
            return self.pin, self.output
        return self.pin, self.output, self.kind

    def name(self) -> str:
        held = " ".join(f"{p}={v}" for p, v in self.side)
        return f"{self.pin}->{self.output}" + (f" with {held}" if held else "")


@dataclass(frozen=True)
class Expected:
    """An output edge as expected: its delay, and its slew unless it is a disable."""
    delay: float
    slew: float | None = None


@dataclass(frozen=True)
class Constraint:
    """One constraint table: its kind, the pin that holds it, its related pin, and the edge of
    the constrained pin (for a pulse width, the pulse's first edge)."""
    kind: str           # setup, hold, recovery, removal or width
    pin: str
    related: str
    edge: str           # rise or fall

    def name(self) -> str:
        if self.kind == "width":
            return f"width of {self.pin} {'high' if self.edge == 'rise' else 'low'}"
        return f"{self.kind} of {self.pin} {self.edge} to {self.related}"


@dataclass(frozen=True)
class Job:
    kind: str           # leakage, arc, three_state, off, latch or search
    cell: str
    corner: Corner
    arc: Arc | None = None
    point: tuple[int, int] = (0, 0)
    leakage: dict = field(default_factory=dict, compare=False, hash=False)
    expected: tuple = field(default=(), compare=False, hash=False)   # first and second edge
    finer: int = 1      # every step bound divided by this, for the step check
    constraint: Constraint | None = None

    def title(self) -> str:
        where = f"{self.cell} {self.corner.name}"
        if self.kind == "leakage":
            return f"{where} leakage"
        if self.kind == "search":
            return f"{where} {self.constraint.name()}"
        grid = C.GRIDS[self.cell]
        i, j = self.point
        if self.kind == "off":
            return (f"{where} capacitance of {self.arc.output} with the driver off, "
                    f"slew {grid.slews_ns[i]:g} ns")
        return (f"{where} arc {self.arc.name()} point ({i},{j}) "
                f"slew {grid.slews_ns[i]:g} ns load {grid.loads_pf[j]:g} pF"
                + (f", steps / {self.finer}" if self.finer > 1 else ""))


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
    """Liberty arcs of a one-input combinational cell, a three-state buffer or a latch."""
    ins = inputs(cdef)
    if cdef.kind == "tie":
        return []
    if cdef.three_state:
        return three_state_arcs(cdef)
    if cdef.latch:
        return latch_arcs(cdef)
    if len(ins) != 1:
        raise CharacteriseError(f"{cdef.name}: {len(ins)} inputs; only one-input combinational "
                                "cells, three-state buffers and ties are characterised yet")
    pin = ins[0]
    found = []
    for out in outputs(cdef):
        low, high = (evaluate(cdef.function[out], {pin: v}) for v in (0, 1))
        if low == high:
            raise CharacteriseError(f"{cdef.name}: {out} does not depend on {pin}")
        found.append(Arc(pin, out, "positive_unate" if high else "negative_unate"))
    return found


def enable_of(cdef: cells.CellDef, out: str) -> tuple[str, int]:
    """The input that enables a three-state output, and its level that enables it."""
    text = cdef.three_state[out]
    try:
        pins = sorted(str(s.name) for s in parse_boolean_function(text).free_symbols)
    except Exception:        # the parser raises its own errors
        raise CharacteriseError(f"{cdef.name}: three_state {text!r} of {out} is unreadable") from None
    if len(pins) != 1 or pins[0] not in inputs(cdef):
        raise CharacteriseError(f"{cdef.name}: three_state {text!r} of {out} is not a function "
                                "of one input")
    pin = pins[0]
    off = [evaluate(text, {pin: v}) for v in (0, 1)]
    if off[0] == off[1]:
        raise CharacteriseError(f"{cdef.name}: three_state {text!r} of {out} never changes")
    return pin, off.index(0)


def three_state_arcs(cdef: cells.CellDef) -> list[Arc]:
    """Data, enable and disable arcs of a three-state buffer, data arcs with the driver on."""
    found = []
    for out in outputs(cdef):
        if out not in cdef.three_state:
            raise CharacteriseError(f"{cdef.name}: output {out} has no three_state beside "
                                    "three-state outputs")
        enable, on = enable_of(cdef, out)
        data = [p for p in inputs(cdef) if p != enable]
        if len(data) != 1:
            raise CharacteriseError(f"{cdef.name}: {len(data)} data inputs beside {enable}; only "
                                    "three-state buffers are characterised yet")
        pin = data[0]
        low, high = (evaluate(cdef.function[out], {pin: v}) for v in (0, 1))
        if low == high:
            raise CharacteriseError(f"{cdef.name}: {out} does not depend on {pin}")
        positive, negative = "positive_unate", "negative_unate"
        found.append(Arc(pin, out, positive if high else negative, side=((enable, on),)))
        found.append(Arc(enable, out, positive if on else negative, "three_state_enable"))
        found.append(Arc(enable, out, negative if on else positive, "three_state_disable"))
    return found


@dataclass(frozen=True)
class LatchPins:
    """A latch's pins and the levels that open and clear it."""
    data: str
    enable: str
    opens: int          # the level of enable that makes the latch transparent
    clear: str
    clears: int         # the level of clear that clears it
    output: str


def _one_pin(cdef: cells.CellDef, key: str, text: str) -> tuple[str, int]:
    """The input named by a latch group's expression, and the level that makes it true."""
    try:
        pins = sorted(str(s.name) for s in parse_boolean_function(text).free_symbols)
    except Exception:        # the parser raises its own errors
        raise CharacteriseError(f"{cdef.name}: latch {key} {text!r} is unreadable") from None
    if len(pins) != 1 or pins[0] not in inputs(cdef):
        raise CharacteriseError(f"{cdef.name}: latch {key} {text!r} is not a function of one input")
    levels = [evaluate(text, {pins[0]: v}) for v in (0, 1)]
    if levels[0] == levels[1]:
        raise CharacteriseError(f"{cdef.name}: latch {key} {text!r} never changes")
    return pins[0], levels.index(1)


def latch_pins(cdef: cells.CellDef) -> LatchPins:
    """The pins of a latch with enable, data_in and clear, whose one output shows its state IQ."""
    latch = cdef.latch
    missing = [k for k in ("enable", "data_in", "clear") if not latch.get(k)]
    if missing:
        raise CharacteriseError(f"{cdef.name}: the latch group has no {', '.join(missing)}")
    extra = set(latch) - {"enable", "data_in", "clear"}
    if extra:
        raise CharacteriseError(f"{cdef.name}: latch {', '.join(sorted(extra))} is not characterised yet")
    enable, opens = _one_pin(cdef, "enable", latch["enable"])
    data, level = _one_pin(cdef, "data_in", latch["data_in"])
    clear, clears = _one_pin(cdef, "clear", latch["clear"])
    if level != 1:
        raise CharacteriseError(f"{cdef.name}: latch data_in {latch['data_in']!r} is inverted; "
                                "only a plain data pin is characterised yet")
    if len({enable, data, clear}) != 3 or len(inputs(cdef)) != 3:
        raise CharacteriseError(f"{cdef.name}: a latch needs three inputs, its enable, data and "
                                "clear, each its own pin")
    outs = outputs(cdef)
    if len(outs) != 1 or cdef.function.get(outs[0], "").replace(" ", "") != "IQ":
        raise CharacteriseError(f"{cdef.name}: a latch needs one output whose function is IQ")
    return LatchPins(data, enable, opens, clear, clears, outs[0])


def latch_arcs(cdef: cells.CellDef) -> list[Arc]:
    """Data to output through the open latch, the opening edge of enable, the clear, and the
    clear's release into an open latch holding data 1, where the output rises."""
    p = latch_pins(cdef)
    sense = "positive_unate" if p.clears == 0 else "negative_unate"
    return [Arc(p.data, p.output, "positive_unate",
                side=((p.enable, p.opens), (p.clear, 1 - p.clears))),
            Arc(p.enable, p.output, "non_unate", "rising_edge" if p.opens else "falling_edge"),
            Arc(p.clear, p.output, sense, "clear"),
            Arc(p.clear, p.output, sense, side=((p.data, 1), (p.enable, p.opens)))]


def latch_constraints(cdef: cells.CellDef) -> list[Constraint]:
    """Setup and hold of data for each edge, recovery and removal of the clear's release, all
    against the closing edge of enable, and the least pulse that opens and that clears."""
    p = latch_pins(cdef)
    release = "rise" if p.clears == 0 else "fall"
    return [Constraint("setup", p.data, p.enable, "rise"), Constraint("setup", p.data, p.enable, "fall"),
            Constraint("hold", p.data, p.enable, "rise"), Constraint("hold", p.data, p.enable, "fall"),
            Constraint("recovery", p.clear, p.enable, release),
            Constraint("removal", p.clear, p.enable, release),
            Constraint("width", p.enable, p.enable, "rise" if p.opens else "fall"),
            Constraint("width", p.clear, p.clear, "fall" if p.clears == 0 else "rise")]


def timing_type(cdef: cells.CellDef, constraint: Constraint) -> str:
    """The Liberty timing_type of a latch constraint: against the edge that closes the latch."""
    if constraint.kind == "width":
        return "min_pulse_width"
    return f"{constraint.kind}_{'falling' if latch_pins(cdef).opens else 'rising'}"


def stored(p: LatchPins, levels: dict, before: int | None) -> int | None:
    """The latch's state once its inputs stand at levels; before where it holds."""
    if levels[p.clear] == p.clears:
        return 0
    if levels[p.enable] == p.opens:
        return levels[p.data]
    return before


def latch_states(cdef: cells.CellDef) -> list[dict[str, int]]:
    """Each input state with each stored value that it allows, the output named last."""
    p = latch_pins(cdef)
    found = []
    for st in states(cdef):
        forced = stored(p, st, None)
        found += [st | {p.output: q} for q in ((0, 1) if forced is None else (forced,))]
    return found


def simulated_arcs(cdef: cells.CellDef) -> list[Arc]:
    """The arcs that jobs run; one run of an enable pin per data level gives enable and disable."""
    found = []
    liberty_arcs = arcs(cdef)
    for arc in liberty_arcs:
        if arc.kind == "combinational":
            found.append(arc)
        elif arc.kind == "three_state_enable":
            data = next(a.pin for a in liberty_arcs
                        if a.kind == "combinational" and a.output == arc.output)
            found += [Arc(arc.pin, arc.output, arc.sense, "three_state", ((data, level),))
                      for level in (0, 1)]
    return found


def off_arcs(cdef: cells.CellDef) -> list[Arc]:
    """One run per three-state output with its driver off, for the output's capacitance."""
    found = []
    for arc in arcs(cdef):
        if arc.kind == "three_state_enable":
            enable, on = enable_of(cdef, arc.output)
            held = tuple((p, 1 - on if p == enable else 0) for p in inputs(cdef))
            found.append(Arc(arc.output, arc.output, "", "off", held))
    return found


def job_kind(arc: Arc) -> str:
    return {"combinational": "arc", "three_state": "three_state", "off": "off"}[arc.kind]


def state_after(cdef: cells.CellDef, arc: Arc, level: int) -> dict[str, int]:
    """The input state once the arc's pin has reached level, in port order."""
    levels = dict(arc.side) | {arc.pin: level}
    return {p: levels[p] for p in inputs(cdef)}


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
    """Times of the two-edge stimulus: input rises first, then falls.

    step is the largest step of a run without expected edges: the slowest output slew that the
    window allows, over STEPS_PER_EDGE.
    """
    grid = C.GRIDS[job.cell]
    i, j = job.point
    slew = grid.slews_ns[i] * C.TIME
    load = grid.loads_pf[j] * C.CAP
    ramp = C.ramp(slew)
    span = C.window(slew, load, grid)
    first = C.ENABLE_START if job.kind == "three_state" else 0.1e-9
    second = first + span
    return dict(slew=slew, load=load, ramp=ramp, window=span, first=first, second=second,
                stop=second + 1.05 * span, step=C.largest_step(C.slowest_slew(load, grid)),
                inner=grid.inner_ns * 1e-9)


@dataclass(frozen=True)
class Span:
    """Fine corners over an expected edge: from begin to end, at most step apart."""
    begin: float
    end: float
    step: float


@dataclass(frozen=True)
class Plan:
    """The time step of one run: the largest step, and the corners of each input edge."""
    step: float
    segments: int
    until: tuple = (math.inf, math.inf)     # the corners of each edge go on until here
    spans: tuple = (None, None)             # each edge's fine span, or None


def expected_span(expected: Expected, t_in: float, finer: int = 1) -> Span:
    """The fine span of an expected edge whose input crosses 50 % of VDD at t_in."""
    share = C.EXPECTED_SHARE / (C.STEPS_PER_EDGE * finer)
    if expected.slew is None:
        # a disable: from the input's crossing to the output's, widened at each end
        width = abs(expected.delay)
        if not width > 0:
            raise CharacteriseError(f"an expected disable delay of {expected.delay:g} s "
                                    "has no length")
        margin = C.SPAN_DISABLE * width
        return Span(min(t_in, t_in + expected.delay) - margin,
                    max(t_in, t_in + expected.delay) + margin, share * width)
    if not expected.slew > 0:
        raise CharacteriseError(f"an expected slew of {expected.slew:g} s is not positive")
    middle = t_in + expected.delay
    return Span(middle - C.SPAN_BEFORE * expected.slew, middle + C.SPAN_AFTER * expected.slew,
                share * expected.slew)


def step_plan(tm: dict, expected: tuple, finer: int = 1) -> Plan:
    """The step of a run, fine over the expected edges, or the slowest edge's without them."""
    if finer < 1:
        raise ValueError(f"a step can only be made finer, not by {finer}")
    segments = C.STEPS_PER_EDGE * finer
    if not expected:
        return Plan(tm["step"] / finer, segments)
    if len(expected) != 2:
        raise CharacteriseError(f"{len(expected)} expected edges for a run of two")
    spans, until = [], []
    for start, edge in zip((tm["first"], tm["second"]), expected):
        span = expected_span(edge, start + tm["ramp"] * C.DELAY, finer)
        spans.append(span)
        until.append(max(span.end, start + tm["ramp"] + tm["inner"]))
    return Plan(C.settle_step(tm["window"]) / finer, segments, tuple(until), tuple(spans))


def ramps(tm: dict, vdd: float, plan: Plan) -> str:
    """PWL points of a rise at first and a fall at second, with corners that bound the step.

    ngspice places a time point on every corner of a PWL source.
    """
    points = [(0.0, 0.0)]
    for k, (start, end, low, high) in enumerate(((tm["first"], tm["second"], 0.0, vdd),
                                                 (tm["second"], tm["stop"], vdd, 0.0))):
        points += edge_corners(start, tm["ramp"], low, high, plan.step, end, plan.segments,
                               plan.until[k], plan.spans[k])
    if any(t1 <= t0 for (t0, _), (t1, _) in zip(points, points[1:])):
        raise ValueError("the ramps overlap or start at time 0")
    return " ".join(f"{t:.12e} {v:.12g}" for t, v in points)


def edge_corners(start: float, ramp: float, low: float, high: float, step: float, end: float,
                 segments: int, until: float = math.inf,
                 span: Span | None = None) -> list[tuple[float, float]]:
    """Corners of one input edge before end.

    The corners cut the ramp into equal segments. After it they stand 1/segments of the time
    since start apart, until their spacing reaches the largest step or the time passes until.
    Over a span they stand at most its step apart, and never further apart than elsewhere.
    """
    if segments < 1 or ramp <= 0:
        raise ValueError(f"an edge needs a positive ramp and a segment, not {ramp:g} s "
                         f"and {segments}")
    if span is not None and not (span.step > 0 and span.begin < span.end):
        raise ValueError(f"a span from {span.begin:g} to {span.end:g} s at {span.step:g} s "
                         "is empty")
    ramp_end = start + ramp
    if ramp_end >= end:
        raise ValueError(f"the ramp ends at {ramp_end:g} s, not before {end:g} s: "
                         "the ramps overlap")
    times = [start]
    t = start
    while True:
        gap = max(ramp, t - start) / segments
        inside = span is not None and span.begin <= t < span.end
        if inside:
            gap = min(gap, span.step)

        # past the ramp and the span, stop where the largest step or until takes over
        if t >= ramp_end and not inside and (span is None or t >= span.end):
            if gap >= step or t >= until:
                break

        # land on the ramp's end and on the span's start rather than step over them
        nxt = t + gap
        for mark in (ramp_end, span.begin if span else math.inf):
            if t < mark < nxt + gap * 1e-6:
                nxt = mark
        if nxt >= end:
            break
        times.append(nxt)
        t = nxt
    return [(t, high if t >= ramp_end else low + (high - low) * (t - start) / ramp) for t in times]


def arc_deck(job: Job, plan: Plan) -> tuple[str, dict]:
    cdef = cells.get(job.cell)
    arc = job.arc
    vdd = job.corner.vdd
    tm = arc_timing(job)
    tm["step"] = plan.step
    deck = _head(job, f"{job.title()}")
    deck += f"v{arc.pin.lower()} {arc.pin} 0 pwl({ramps(tm, vdd, plan)})\n"
    deck += _holds(arc, vdd)
    deck += _instance(cdef)
    if job.kind == "three_state":
        deck += _pull(job, tm)
    deck += f"cload {arc.output} 0 {tm['load']:.6e}\n"
    deck += _meters(supply="vdd", input=f"v{arc.pin.lower()}")
    vectors = [f"v({arc.pin})", f"v({arc.output})", "v(qsupply)", "v(qinput)"]
    return _transient(deck, tm, vectors), tm


def _meters(**sources: str) -> str:
    """A charge meter on each source: a copy of its current into a capacitor, node q<name>.

    A trapezoid over the written current samples is wrong over ngspice's backward-Euler steps,
    which it takes after every corner of a PWL source; the meter's capacitor is integrated by
    the circuit's own method. The resistor gives the meter a DC point; charge() adds back what
    it carries.
    """
    return "".join(f"f{name} q{name} 0 {source} 1\nc{name} q{name} 0 {METER_F:g}\n"
                   f"r{name} q{name} 0 {METER_OHM:g}\n" for name, source in sources.items())


def charge(t, meter, start: float, end: float) -> float:
    """Charge delivered by a metered source from start to end."""
    return (METER_F * measure.change(t, meter, start, end)
            + measure.integral(t, meter, start, end) / METER_OHM)


def _transient(deck: str, tm: dict, vectors: list[str]) -> str:
    """End a deck with the transient run that writes the vectors to wave.txt."""
    tm["vectors"] = vectors
    return (deck + f".tran {tm['step']:.6e} {tm['stop']:.6e} 0 {tm['step']:.6e}\n"
            ".control\nset num_threads=1\nset rndseed=1\nset wr_singlescale\nset wr_vecnames\n"
            "option numdgt=12\nrun\n"
            f"wrdata wave.txt {' '.join(vectors)}\n.endc\n.end\n")


def _waves(deck: str, tm: dict, folder: Path, name: str) -> dict:
    """Run a deck from _transient and read its vectors."""
    (folder / "wave.txt").unlink(missing_ok=True)
    spice.run(deck, folder, name)
    return spice.waves(folder / "wave.txt", tm["vectors"], tm["stop"])


def _holds(arc: Arc, vdd: float) -> str:
    return "".join(f"v{p.lower()} {p} 0 {v * vdd:g}\n" for p, v in arc.side)


def pull_rail(job: Job) -> int:
    """The rail opposite to where the enabled output goes."""
    return 1 - dict(job.arc.side)[data_pin(job)]


def data_pin(job: Job) -> str:
    return next(p for p, _ in job.arc.side if p != job.arc.pin)


def _pull(job: Job, tm: dict) -> str:
    """A conductance from the output to its other rail: the hold, then the disable pull."""
    hold, pull = 1e3 / C.HOLD_KOHM, 1e3 / C.DISABLE_KOHM     # microsiemens
    b = tm["second"]
    pwl = (f"0 {hold:g} {C.HOLD_END:.6e} {hold:g} {C.HOLD_END + C.HOLD_FADE:.6e} 0 "
           f"{b:.6e} 0 {b + C.PULL_FADE:.6e} {pull:g}")
    rail = pull_rail(job) * job.corner.vdd
    out = job.arc.output
    return (f"vgpull gpull 0 pwl({pwl})\n"
            f"bpull {out} 0 i = v(gpull) * 1e-6 * (v({out}) - {rail:g})\n")


def run_arc(job: Job, folder: Path, finer: int = 1) -> dict:
    """Both edges of one point, run again where an output edge spans too few steps."""
    if finer < 1:
        raise ValueError(f"a step can only be made finer, not by {finer}")
    tm = arc_timing(job)
    simulate = simulate_three_state if job.kind == "three_state" else simulate_arc
    expected = job.expected
    for runs in range(1, C.MOST_RUNS + 1):
        plan = step_plan(tm, expected, finer)
        edges = simulate(job, folder, plan)
        guarded = {name: e for name, e in edges.items() if "longest_step" in e}
        if not any("slew" in e for e in guarded.values()):
            raise CharacteriseError("the run gave no output edge with a slew")
        coarse = [name for name, e in guarded.items() if too_coarse(e, finer)]
        if not coarse:
            break

        # run again with the measured edges as the expected ones
        expected = measured(job, edges)
    else:
        raise CharacteriseError(f"the {' and '.join(coarse)} edge still had too long a step "
                                f"after {C.MOST_RUNS} runs")
    edges["runs"] = runs
    edges["step"] = plan.step
    return edges


def measured(job: Job, edges: dict) -> tuple[Expected, Expected]:
    """The edges of a run, first and second, as the expected edges of the next."""
    try:
        if job.kind == "three_state":
            first, second = edges["enable"], edges["disable"]
            return (Expected(first["delay"], first["slew"]), Expected(second["delay"]))
        first, second = sorted((edges["rise"], edges["fall"]),
                               key=lambda e: e["in_sense"] != "rise")
        return (Expected(first["delay"], first["slew"]), Expected(second["delay"], second["slew"]))
    except KeyError as e:
        raise CharacteriseError(f"the run gave no {e.args[0]} to expect") from None


def too_coarse(edge: dict, finer: int = 1) -> bool:
    """Whether a step within an edge is longer than its slew allows, or a disable's delay."""
    try:
        length = edge["slew"] if "slew" in edge else abs(edge["delay"])
        longest = edge["longest_step"]
    except KeyError as e:
        raise CharacteriseError(f"an edge has no {e.args[0]}") from None
    return longest > C.largest_step(length) / finer * (1 + 1e-9)


def output_edge(t, vin, vout, vdd: float, in_sense: str, out_sense: str, start: float) -> dict:
    """Delay, slew and the longest time step between the output's slew thresholds."""
    delay, slew = measure.edge(t, vin, vout, vdd, in_sense, out_sense, start,
                               C.SLEW_LOW, C.SLEW_HIGH)
    begins, ends = measure.span(t, vout, vdd, out_sense, start, C.SLEW_LOW, C.SLEW_HIGH)
    return dict(delay=delay, slew=slew, longest_step=measure.longest_step(t, begins, ends))


def simulate_arc(job: Job, folder: Path, plan: Plan) -> dict:
    arc = job.arc
    vdd = job.corner.vdd
    deck, tm = arc_deck(job, plan)
    w = _waves(deck, tm, folder, "arc")
    t = w["time"]
    vin, vout = w[tm["vectors"][0]], w[tm["vectors"][1]]
    supplied, drawn = (w[v] for v in tm["vectors"][2:])

    edges = {}
    for start, in_sense in ((tm["first"], "rise"), (tm["second"], "fall")):
        out_rises = (in_sense == "rise") == (arc.sense == "positive_unate")
        out_sense = "rise" if out_rises else "fall"
        end = start + tm["window"]

        # delay and slew
        found = output_edge(t, vin, vout, vdd, in_sense, out_sense, start)
        measure.settled(t, vout, vdd if out_rises else 0.0, C.SETTLED * vdd, end)

        # energy and input charge
        energy = _energy(job, t, supplied, start, end, in_sense, out_rises, tm)
        pin_cap = _pin_cap(t, drawn, start, end, in_sense, vdd)
        edges[out_sense] = found | dict(energy=energy, pin_cap=pin_cap, in_sense=in_sense)
    return edges


def _energy(job, t, meter, start, end, in_sense, out_rises, tm) -> float:
    """Energy from VDD over the window, less leakage after the edge and the load's C VDD^2."""
    vdd = job.corner.vdd
    after = state_after(cells.get(job.cell), job.arc, 1 if in_sense == "rise" else 0)
    leak = job.leakage.get(state_name(after))
    if leak is None:
        raise CharacteriseError(f"no leakage of state {state_name(after)}")
    energy = vdd * charge(t, meter, start, end) - leak * (end - start)
    if out_rises:
        energy -= tm["load"] * vdd * vdd
    return energy


def _pin_cap(t, meter, start, end, in_sense, vdd) -> float:
    """Charge drawn from the pin's source over the edge's window, over VDD."""
    drawn = charge(t, meter, start, end)
    pin_cap = drawn / vdd if in_sense == "rise" else -drawn / vdd
    if pin_cap <= 0:
        raise measure.MeasureError(f"input charge of the {in_sense} edge has the wrong sign")
    return pin_cap


def simulate_three_state(job: Job, folder: Path, plan: Plan) -> dict:
    """Enable edge from the other rail, then disable edge into the pull, at one data level."""
    arc = job.arc
    vdd = job.corner.vdd
    deck, tm = arc_deck(job, plan)
    w = _waves(deck, tm, folder, "three_state")
    t = w["time"]
    vin, vout = w[tm["vectors"][0]], w[tm["vectors"][1]]
    supplied, drawn = (w[v] for v in tm["vectors"][2:])
    rail = pull_rail(job)
    out_rises = rail == 0
    out_sense = "rise" if out_rises else "fall"
    on_sense = "rise" if arc.sense == "positive_unate" else "fall"
    off_sense = "fall" if on_sense == "rise" else "rise"
    result = {}

    # enable: the output starts at the other rail
    start, end = tm["first"], tm["first"] + tm["window"]
    try:
        measure.settled(t, vout, rail * vdd, C.SETTLED * vdd, start)
        found = output_edge(t, vin, vout, vdd, on_sense, out_sense, start)
        measure.settled(t, vout, vdd if out_rises else 0.0, C.SETTLED * vdd, end)
    except measure.MeasureError as e:
        raise measure.MeasureError(f"three_state_enable: {e}") from None
    result["enable"] = found | dict(edge=out_sense, in_sense=on_sense,
                                    energy=_energy(job, t, supplied, start, end, on_sense,
                                                   out_rises, tm),
                                    pin_cap=_pin_cap(t, drawn, start, end, on_sense, vdd))

    # disable: the pull takes the floating output off its rail
    start, end = tm["second"], tm["second"] + tm["window"]
    try:
        found = disable_edge(t, vin, vout, vdd, off_sense, out_rises, start, end)
    except measure.MeasureError as e:
        raise measure.MeasureError(f"three_state_disable: {e}") from None
    result["disable"] = found | dict(edge="fall" if out_rises else "rise", in_sense=off_sense,
                             energy=_energy(job, t, supplied, start, end, off_sense, False, tm),
                             pin_cap=_pin_cap(t, drawn, start, end, off_sense, vdd))
    return result


def disable_delay(t, vin, vout, vdd: float, in_sense: str, was_high: bool, start: float,
                  end: float) -> float:
    """Enable pin at 50 % of VDD to the output leaving its rail by DISABLE_LEVEL of VDD."""
    t_in, t_out = _disable_crossings(t, vin, vout, vdd, in_sense, was_high, start, end)
    return t_out - t_in


def disable_edge(t, vin, vout, vdd: float, in_sense: str, was_high: bool, start: float,
                 end: float) -> dict:
    """The disable delay and the longest time step between its two crossings."""
    t_in, t_out = _disable_crossings(t, vin, vout, vdd, in_sense, was_high, start, end)
    if t_out == t_in:
        raise measure.MeasureError("the output leaves its rail as the enable pin crosses 50 %")
    return dict(delay=t_out - t_in,
                longest_step=measure.longest_step(t, min(t_in, t_out), max(t_in, t_out)))


def _disable_crossings(t, vin, vout, vdd, in_sense, was_high, start, end) -> tuple[float, float]:
    t_in = measure.crossing(t, vin, C.DELAY * vdd, in_sense, start)
    if was_high:
        t_out = measure.crossing(t, vout, (1 - C.DISABLE_LEVEL) * vdd, "fall", start)
    else:
        t_out = measure.crossing(t, vout, C.DISABLE_LEVEL * vdd, "rise", start)
    if t_out > end:
        raise measure.MeasureError(f"the output leaves its rail at {t_out:.4g} s, after the "
                                   f"window's end at {end:.4g} s")
    return t_in, t_out


def off_deck(job: Job) -> tuple[str, dict]:
    """The output driven as an input, rising then falling, with the driver off."""
    cdef = cells.get(job.cell)
    arc = job.arc
    vdd = job.corner.vdd
    tm = arc_timing(job)
    tm["window"] = C.window(tm["slew"], 0.0, C.GRIDS[job.cell])
    b = tm["first"] + tm["window"]
    tm["second"], tm["stop"] = b, b + 1.05 * tm["window"]

    # no output edge here: the ramp sets the step over the whole run
    tm["step"] = C.largest_step(tm["ramp"])
    plan = Plan(tm["step"], C.STEPS_PER_EDGE)
    deck = _head(job, f"{job.title()}")
    deck += f"v{arc.output.lower()} {arc.output} 0 pwl({ramps(tm, vdd, plan)})\n"
    deck += _holds(arc, vdd)
    deck += _instance(cdef)
    deck += _meters(input=f"v{arc.output.lower()}")
    vectors = [f"v({arc.output})", "v(qinput)"]
    return _transient(deck, tm, vectors), tm


def run_off(job: Job, folder: Path) -> dict:
    """Rise and fall capacitance of a three-state output with its driver off."""
    vdd = job.corner.vdd
    deck, tm = off_deck(job)
    w = _waves(deck, tm, folder, "off")
    t, drawn = w["time"], w[tm["vectors"][1]]
    return {sense: _pin_cap(t, drawn, start, start + tm["window"], sense, vdd)
            for start, sense in ((tm["first"], "rise"), (tm["second"], "fall"))}


def execute(job: Job, folder: Path) -> tuple[Job, object, float]:
    """Run one job; any failure names the cell, corner, arc and point."""
    began = time.perf_counter()
    try:
        spice.prepare(folder)
        if job.kind == "leakage":
            result = run_leakage(job, folder)
        elif job.kind == "off":
            result = run_off(job, folder)
        else:
            result = run_arc(job, folder, job.finer)
    except (spice.SpiceError, measure.MeasureError, CharacteriseError, OSError) as e:
        raise CharacteriseError(f"{job.title()}: {e}") from None
    return job, result, time.perf_counter() - began
