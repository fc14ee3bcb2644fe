"""Critical charge of a latch's storage nodes."""
from __future__ import annotations

import argparse
import math
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from hvcol.benches.shoot import CORNERS, ShootError, corner_header, run, schematic_netlist, signoff_run, subcircuit
from hvcol import cells
from hvcol.characterise import spice
from hvcol.harden import spacing

ROOT = Path(__file__).resolve().parents[2]

# Strike: I(t) = Q / (FALL_S - RISE_S) x (exp(-t / FALL_S) - exp(-t / RISE_S)), which carries Q
# (doc/hitlat.md). A node at 1 is discharged to VSS, a node at 0 charged from VDD.
RISE_S = 5e-12
FALL_S = 50e-12

# Bisection on Q, geometric since the range is 500 to 1: 8 steps leave a bracket of
# 500 ** (1 / 256) = 1.025, so the figure lies within 2.5 % under the true critical charge.
FLOOR_FC = 1.0
CEILING_FC = 500.0
STEPS = 8
CEILING = "ceiling"
FLOOR = "floor"

# Writing a state: the operating point holds the opposite state with G = 1, D moves at
# DATA_AT_S and the write gates take it over, G falls at HOLD_AT_S (except for strikes
# with G = 1), and the strike comes at STRIKE_AT_S. RN stays at 1 all through.
EDGE_S = 50e-12
DATA_AT_S = 0.05e-9
HOLD_AT_S = 0.45e-9

# Strike 1 ns after G has fallen. For a few hundred ps after G falls, GE and GE_N are still
# closing the write gates, and a strike then flips the latch at far less charge than on a
# closed latch (at ss, X2 struck 225 to 350 ps after G starts to fall). That is a strike on
# the write, not on the stored state.
STRIKE_AT_S = HOLD_AT_S + EDGE_S + 1e-9

# A strike on a control net takes D at the value that the net needs to reach the storage. D
# moves there halfway between G's fall and the strike, and the data drivers settle well before it.
CONTROL_DATA_AT_S = (HOLD_AT_S + EDGE_S + STRIKE_AT_S) / 2

# The state before the strike is read 20 ps before it: a reading at the strike's own instant
# is interpolated into the first step of the pulse.
BEFORE_S = 20e-12

# The stored state is read 2 ns after the strike, when the 50 ps tail has fallen by e^-40.
DECIDE_AFTER_S = 2e-9
STOP_AFTER_S = 10e-12

# Before the strike each watched node lies within 5 % of VDD of its written value, or the write
# did not take. When the state is read, each lies within 10 % of VDD of a rail, or the run is
# undecided and fails.
WRITTEN_BAND = 0.05
SETTLED_BAND = 0.10

INSTANCE = "x1"
SECOND_CORNER = "tt"


class QcritError(ValueError):
    pass


# Strikes

@dataclass(frozen=True)
class Pulse:
    rise: float = RISE_S
    fall: float = FALL_S

    # The largest time step of a run is the rise time constant. ngspice breaks at the pulse's
    # start and its truncation-error control shortens the steps while the struck node moves,
    # so the largest step only bounds how coarsely the pulse is sampled where nothing else
    # moves. At one rise time constant the trapezoid rule hands a bare node 0.4 % more than Q
    # (tests/test_qcrit.py), a sixth of the search's resolution, and a finer step costs its
    # ratio in time on every run.
    @property
    def step(self) -> float:
        return self.rise

    def amplitude(self, charge_fc: float) -> float:
        """The factor before the two exponentials, in A."""
        return charge_fc * 1e-15 / (self.fall - self.rise)

    def source(self, name: str, source: str, sink: str, charge_fc: float, at: float) -> str:
        """A current source that carries charge_fc from net source to net sink.

        ngspice's EXP source with both delays equal is the difference of its two exponentials.
        """
        return (f"{name} {source} {sink} exp(0 {self.amplitude(charge_fc):.9e} {at:.6e} {self.rise:.6e} "
                f"{at:.6e} {self.fall:.6e})")


@dataclass(frozen=True)
class Latch:
    """A cell under test: its ports, its storage nodes and the output that follows them.

    Each storage node is 1 where it holds the written value and 0 where it holds its
    complement. A latch with D, G and RN is written through them; one without is set by a
    .nodeset of its operating point, which guides the solver and forces nothing.
    """
    cell: str
    ports: tuple[str, ...]
    storage: dict[str, int]
    output: str | None = None
    controls: dict[str, str] = field(default_factory=dict)
    same_data: tuple[str, ...] = ()
    written: bool = True
    strike_at: float = STRIKE_AT_S
    decide_after: float = DECIDE_AFTER_S

    @property
    def decide_at(self) -> float:
        return self.strike_at + self.decide_after

    @property
    def stop(self) -> float:
        return self.decide_at + STOP_AFTER_S

    def watched(self) -> list[str]:
        return list(self.storage) + ([self.output] if self.output else [])

    def data(self, net: str, state: int) -> int:
        """D during a strike on a control net: the stored state's complement, or the state itself."""
        return state if net in self.same_data else 1 - state

    def held(self, node: str, state: int) -> int:
        """The value a node holds when the latch is written with state and closed."""
        if node == self.output:
            return state
        if node in self.controls:
            level, data = self.controls[node], self.data(node, state)
            return {"0": 0, "1": 1, "d": data, "!d": 1 - data}[level]
        return state if self.storage[node] else 1 - state

    def path(self, node: str) -> str:
        """A node's name in the bench: the output is a port, storage nodes lie inside x1."""
        return node if node == self.output else f"{INSTANCE}.{node}"

    def pairs(self) -> list[tuple[str, ...]]:
        """The storage nodes that hold the same value, as pairs."""
        groups = [tuple(node for node, polarity in self.storage.items() if polarity == value) for value in (1, 0)]
        return [group for group in groups if len(group) == 2]

    def opposites(self) -> list[tuple[str, str]]:
        """Neighbouring storage nodes round the ring that hold opposite values."""
        nodes = list(self.storage)
        ring = [(nodes[k], nodes[(k + 1) % len(nodes)]) for k in range(len(nodes))] if len(nodes) > 2 else []
        return [pair for pair in ring if self.storage[pair[0]] != self.storage[pair[1]]]


# The control nets' levels with G = 0 and RN = 1. GE_S sits a threshold below VDD behind MNG1.
# GE, GE_N, GE_S and R reach the storage when struck with D at the stored state's complement.
# DB and DN only reach it by overshooting a rail, which opens their write gates onto nodes of
# their own value; with D at the complement the overshoot would push X1 to X4 further towards
# what they hold, so these two are struck with D at the stored state.
HIT_LATCH = Latch("HVHITLAT_X1", ("d", "g", "rn", "q", "vdd", "vss"),
                  {"x1": 1, "x2": 0, "x3": 1, "x4": 0}, output="q",
                  controls={"ge": "0", "ge_n": "1", "ge_s": "1", "r": "0", "db": "d", "dn": "!d"},
                  same_data=("db", "dn"))
LATCHES = {HIT_LATCH.cell: HIT_LATCH}

# What counts as an upset depends on the kind of strike. A strike on one storage node or on a
# pair with G = 0 upsets the latch when the stored state has flipped, that is when any of X1
# to X4 or Q lies on the other rail from its written value as the state is read. With G = 1
# the write gates hold each node to D and the state cannot flip for long, so the upset is a
# glitch: Q crossing VDD/2 at any time after the strike, or a flipped state when it is read. A
# strike on Q with G = 0 upsets when Q crosses VDD/2; Q drives no storage node, so a stored
# state that flips fails the run.
#
# A strike on a control net or on two neighbouring nodes of opposite values upsets by the rule
# of the storage strikes with G = 0. The glitch strike is the single storage strike read for Q
# alone: it upsets when Q crosses VDD/2 at any time after the strike, the state held or not.
KINDS = {"single": "G = 0", "pair": "G = 0", "open": "G = 1", "output": "G = 0", "control": "G = 0",
         "opposite": "G = 0", "glitch": "G = 0, Q read"}
FLIP_KINDS = ("single", "pair", "control", "opposite")


@dataclass(frozen=True)
class Strike:
    kind: str
    nodes: tuple[str, ...]
    state: int

    @property
    def run_kind(self) -> str:
        """The kind whose run this strike shares: a glitch strike is a single strike read otherwise."""
        return "single" if self.kind == "glitch" else self.kind

    def watched(self, latch: Latch) -> list[str]:
        """The latch's watched nodes and any struck net beside them."""
        return latch.watched() + [node for node in self.nodes if node not in latch.watched()]

    def held(self, latch: Latch) -> int:
        values = {latch.held(node, self.state) for node in self.nodes}
        if len(values) != 1:
            raise QcritError(f"{'+'.join(self.nodes)} hold different values; a strike takes nodes of one value")
        return values.pop()

    def name(self, latch: Latch) -> str:
        """The figure's name; its last number is the value the struck nodes hold, or for a
        control net or an opposite pair the stored state."""
        if self.kind == "control":
            return f"qcrit_{self.nodes[0].upper()}_{self.state}_fC"
        if self.kind == "opposite":
            return f"qcrit_pair_opposite_{''.join(self.nodes)}_{self.state}_fC"
        held = self.held(latch)
        if self.kind == "single":
            return f"qcrit_{self.nodes[0].upper()}_{held}_fC"
        if self.kind == "pair":
            return f"qcrit_pair_{''.join(self.nodes)}_{held}_fC"
        if self.kind == "open":
            return f"qcrit_g1_{self.nodes[0].upper()}_{held}_fC"
        if self.kind == "output":
            return f"qcrit_q_{held}_fC"
        if self.kind == "glitch":
            return f"qcrit_q_glitch_{self.nodes[0].upper()}_{held}_fC"
        raise QcritError(f"no kind of strike {self.kind!r}; known: {', '.join(KINDS)}")

    def label(self, latch: Latch) -> str:
        if self.kind == "control":
            net = self.nodes[0]
            return (f"{net.upper()} at {latch.held(net, self.state)}, stored {self.state}, "
                    f"D = {latch.data(net, self.state)}, {KINDS[self.kind]}")
        if self.kind == "opposite":
            nodes = " and ".join(f"{node.upper()} holding {latch.held(node, self.state)}" for node in self.nodes)
            return f"{nodes}, {KINDS[self.kind]}"
        nodes = " and ".join(node.upper() for node in self.nodes)
        return f"{nodes} holding {self.held(latch)}, {KINDS[self.kind]}"


def strikes(latch: Latch) -> list[Strike]:
    """Every strike of the bench: storage nodes, pairs, storage nodes with G = 1, the output,
    control nets, opposite pairs and the glitches of single strikes on Q."""
    found = [Strike("single", (node,), state) for node in latch.storage for state in (1, 0)]
    found += [Strike("pair", pair, state) for pair in latch.pairs() for state in (1, 0)]
    if latch.written:
        found += [Strike("open", (node,), state) for node in latch.storage for state in (1, 0)]
    if latch.output:
        found += [Strike("output", (latch.output,), state) for state in (1, 0)]
    found += [Strike("control", (net,), state) for net in latch.controls for state in (1, 0)]
    found += [Strike("opposite", pair, state) for pair in latch.opposites() for state in (1, 0)]
    if latch.output:
        found += [Strike("glitch", (node,), state) for node in latch.storage for state in (1, 0)]
    return found


# Netlist

def nets(text: str, cell: str) -> tuple[list[str], set[str]]:
    """A cell's ports and every net that its elements touch."""
    try:
        ports, body = subcircuit(text, cell)
    except ShootError as error:
        raise QcritError(str(error)) from None
    found = set(ports)
    for words in body:
        head = [word for word in words if "=" not in word]
        if head[0][0] == "x":
            found.update(head[1:-1])
        elif head[0][0] == "m":
            found.update(head[1:5])
        else:
            found.update(head[1:3])
    return ports, found


def check_netlist(text: str, latch: Latch) -> list[str]:
    """The cell's ports in netlist order, once its ports and storage nodes are all there.

    An extracted node may come in pieces NODE__N; the strike goes on the piece that keeps the
    node's own name, which carries its label.
    """
    ports, found = nets(text, latch.cell)
    if sorted(ports) != sorted(latch.ports):
        raise QcritError(f"{latch.cell}: ports {' '.join(ports)}, expected {' '.join(p.upper() for p in latch.ports)}")
    for node in latch.storage:
        if node not in found:
            pieces = sorted(net for net in found if net.startswith(node + "__"))
            also = f" (only its pieces {', '.join(pieces)})" if pieces else ""
            raise QcritError(f"{latch.cell}: no storage node {node.upper()} in the netlist{also}")
    for net in latch.controls:
        if net not in found:
            raise QcritError(f"{latch.cell}: no control net {net.upper()} in the netlist")
    return ports


# Deck

def tag(node: str) -> str:
    return node.replace(".", "_")


def measured(latch: Latch, strike: Strike | None = None) -> list[str]:
    """The names that a run prints: the supply, and four readings of each watched node."""
    nodes = strike.watched(latch) if strike else latch.watched()
    return ["vdd_level"] + [f"{tag(node)}_{when}" for node in nodes for when in ("before", "after", "low", "high")]


def stimulus(latch: Latch, strike: Strike) -> str:
    """Supplies, and the write of the strike's state through D, G and RN or by a .nodeset."""
    lines = ["vdd vdd 0 {vdd}", "vss vss 0 0"]
    if latch.written:
        was, becomes = ("{vdd}", "0") if strike.state == 0 else ("0", "{vdd}")
        data = f"pwl(0 {was} {DATA_AT_S:.6e} {was} {DATA_AT_S + EDGE_S:.6e} {becomes}"
        if strike.kind == "control" and latch.data(strike.nodes[0], strike.state) != strike.state:
            data += f" {CONTROL_DATA_AT_S:.6e} {becomes} {CONTROL_DATA_AT_S + EDGE_S:.6e} {was}"
        lines += ["vrn rn 0 {vdd}", f"vd d 0 {data})"]
        if strike.kind == "open":
            lines.append("vg g 0 {vdd}")
        else:
            lines.append(f"vg g 0 pwl(0 {{vdd}} {HOLD_AT_S:.6e} {{vdd}} {HOLD_AT_S + EDGE_S:.6e} 0)")
    else:
        levels = " ".join(f"v({latch.path(node)})={'{vdd}' if latch.held(node, strike.state) else '0'}"
                          for node in latch.storage)
        lines.append(f".nodeset {levels}")
    return "\n".join(lines) + "\n"


def strike_sources(latch: Latch, strike: Strike, charge_fc: float, pulse: Pulse) -> str:
    """The strike's current sources, the charge split evenly over its nodes."""
    lines = []
    for index, node in enumerate(strike.nodes, 1):
        share = charge_fc / len(strike.nodes)
        path = latch.path(node)
        source, sink = (path, "vss") if latch.held(node, strike.state) else ("vdd", path)
        lines.append(pulse.source(f"istrike{index}", source, sink, share, latch.strike_at))
    return "\n".join(lines) + "\n"


def deck(latch: Latch, ports: list[str], strike: Strike, charge_fc: float, header: Path, netlist: Path,
         pulse: Pulse, title: str) -> str:
    """One strike's deck: write, hold, strike, and the readings of every watched node."""
    start, end = latch.strike_at, latch.decide_at
    readings = [f"meas tran vdd_level find v(vdd) at={start - BEFORE_S:.6e}"]
    for node in strike.watched(latch):
        vector, name = f"v({latch.path(node)})", tag(node)
        readings += [f"meas tran {name}_before find {vector} at={start - BEFORE_S:.6e}",
                     f"meas tran {name}_after find {vector} at={end:.6e}",
                     f"meas tran {name}_low min {vector} from={start:.6e} to={end:.6e}",
                     f"meas tran {name}_high max {vector} from={start:.6e} to={end:.6e}"]
    vectors = " ".join(f"v({latch.path(node)})" for node in strike.watched(latch))
    return (f"{title}\n"
            f".include \"{header}\"\n"
            f".include \"{netlist}\"\n"
            f"{stimulus(latch, strike)}"
            f"{INSTANCE} {' '.join(ports)} {latch.cell}\n"
            f"{strike_sources(latch, strike, charge_fc, pulse)}"
            ".control\n"
            "set num_threads=1\n"
            f"save v(vdd) {vectors}\n"
            f"tran {pulse.step:.6e} {latch.stop:.6e} 0 {pulse.step:.6e}\n"
            + "\n".join(readings) + "\n"
            f"print {' '.join(measured(latch, strike))}\n"
            ".endc\n"
            ".end\n")


# Judging a run

@dataclass(frozen=True)
class Reading:
    """A run's supply and, per watched node, its value just before the strike and when read,
    and its least and greatest value in between."""
    vdd: float
    before: dict[str, float]
    after: dict[str, float]
    low: dict[str, float]
    high: dict[str, float]


def reading(log: str, latch: Latch, strike: Strike | None = None) -> Reading:
    """The printed readings of a run, each exactly once."""
    nodes = strike.watched(latch) if strike else latch.watched()
    try:
        found = spice.figures(log, measured(latch, strike))
    except spice.SpiceError as error:
        raise QcritError(str(error)) from None
    if not found["vdd_level"] > 0:
        raise QcritError(f"VDD is {found['vdd_level']} V in the run")
    parts = {when: {node: found[f"{tag(node)}_{when}"] for node in nodes}
             for when in ("before", "after", "low", "high")}
    return Reading(found["vdd_level"], **parts)


@dataclass(frozen=True)
class Outcome:
    upset: bool
    passes: bool
    excursions: dict[str, float]


def glitched(value: int, low: float, high: float, half: float) -> bool:
    """A node at value crossed VDD/2 towards the other value."""
    return low < half if value else high > half


def judge(latch: Latch, strike: Strike, got: Reading) -> Outcome:
    """Upset or not, by the rule of the strike's kind, and how far each struck node went."""
    vdd, half = got.vdd, got.vdd / 2

    # written state before the strike
    for node in latch.watched():
        target = latch.held(node, strike.state) * vdd
        if abs(got.before[node] - target) > WRITTEN_BAND * vdd:
            raise QcritError(f"{node.upper()} is {got.before[node]:.4g} V at the strike, not within "
                             f"{WRITTEN_BAND * vdd:.3g} V of {target:.4g} V: the state was not written")

    # struck nodes
    excursions, passes = {}, True
    for node in strike.nodes:
        value = latch.held(node, strike.state)
        before = got.before[node]
        excursions[node] = before - got.low[node] if value else got.high[node] - before
        passes = passes and glitched(value, got.low[node], got.high[node], half)

    # state when read
    flipped = []
    for node in latch.watched():
        target = latch.held(node, strike.state) * vdd
        if abs(got.after[node] - target) <= SETTLED_BAND * vdd:
            continue
        if abs(got.after[node] - (vdd - target)) <= SETTLED_BAND * vdd:
            flipped.append(node)
            continue
        raise QcritError(f"{node.upper()} is {got.after[node]:.4g} V {latch.decide_after * 1e9:g} ns after the "
                         f"strike, within {SETTLED_BAND * vdd:.3g} V of neither rail: undecided")

    # verdict
    if strike.kind in FLIP_KINDS:
        return Outcome(bool(flipped), passes, excursions)
    output = latch.output
    glitch = glitched(latch.held(output, strike.state), got.low[output], got.high[output], half)
    if strike.kind == "output" and flipped:
        raise QcritError(f"a strike on {output.upper()} flipped {', '.join(node.upper() for node in flipped)}: "
                         "the output reaches the storage")
    return Outcome(glitch or bool(flipped), passes, excursions)


# Search

@dataclass(frozen=True)
class Result:
    charge_fc: float
    flag: str
    bracket: tuple[float, float]
    runs: int


def search(probe: Callable[[float], Outcome], floor: float = FLOOR_FC, ceiling: float = CEILING_FC,
           steps: int = STEPS) -> Result:
    """Geometric bisection on Q: the largest charge that did not upset, from a fixed count of runs.

    The ceiling runs first: a strike that does not upset there reads as the ceiling, and one
    whose struck node does not pass VDD/2 there fails. A strike that upsets at the floor reads
    as the floor.
    """
    if not 0 < floor < ceiling:
        raise QcritError(f"floor {floor} fC and ceiling {ceiling} fC do not bound a search")
    top = probe(ceiling)
    if not top.passes:
        moved = ", ".join(f"{node.upper()} {volts:.3g} V" for node, volts in top.excursions.items())
        raise QcritError(f"at the ceiling of {ceiling:g} fC the struck node does not pass VDD/2 ({moved}): "
                         "the pulse is on the wrong net or of the wrong sign")
    if not top.upset:
        return Result(ceiling, CEILING, (ceiling, math.inf), 1)
    if probe(floor).upset:
        return Result(floor, FLOOR, (0.0, floor), 2)
    low, high = floor, ceiling
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if probe(middle).upset:
            high = middle
        else:
            low = middle
    return Result(low, "", (low, high), 2 + steps)


def least(results: dict[str, Result]) -> tuple[str, Result]:
    """The figure with the least critical charge; the first of equal ones."""
    if not results:
        raise QcritError("no critical charge to take the least of")
    name = min(results, key=lambda key: results[key].charge_fc)
    return name, results[name]


def describe(result: Result) -> str:
    if result.flag == CEILING:
        return f"reaches the ceiling, {result.charge_fc:g} fC"
    if result.flag == FLOOR:
        return f"upsets at the floor, {result.charge_fc:g} fC"
    return f"{result.bracket[0]:.4g} fC holds, {result.bracket[1]:.4g} fC upsets"


# Runs

class Bench:
    """The runs of one corner in one folder, counted and timed."""

    def __init__(self, latch: Latch, header: Path, netlist: Path, folder: Path, corner: str,
                 pulse: Pulse = Pulse()):
        if not netlist.is_file():
            raise QcritError(f"no netlist {netlist}")
        if not header.is_file():
            raise QcritError(f"no model header {header}")
        self.latch, self.pulse, self.corner = latch, pulse, corner
        self.header, self.netlist, self.folder = header.resolve(), netlist.resolve(), folder
        self.ports = check_netlist(netlist.read_text(errors="replace"), latch)
        self.runs = 0
        self.seconds = 0.0
        self.readings: dict[tuple, Reading] = {}

    def strike(self, strike: Strike, charge_fc: float) -> Outcome:
        """One run: write, strike with charge_fc, read and judge. A run with the same deck is
        not repeated: its readings are judged again by the strike's own rule."""
        latch = self.latch
        key = (strike.run_kind, strike.nodes, strike.state, charge_fc)
        reused = key in self.readings
        if not reused:
            self.runs += 1
            name = f"{strike.name(latch).removeprefix('qcrit_').removesuffix('_fC').lower()}_{self.runs:03d}"
            title = (f"Critical charge of {latch.cell} at {self.corner}: {strike.label(latch)}, "
                     f"{charge_fc:.4g} fC")
            text = deck(latch, self.ports, strike, charge_fc, self.header, self.netlist, self.pulse, title)
            began = time.monotonic()
            try:
                log = run(text, self.folder, name)
            except ShootError as error:
                raise QcritError(str(error)) from None
            self.seconds += time.monotonic() - began
            self.readings[key] = reading(log, latch, strike)
        outcome = judge(latch, strike, self.readings[key])
        moved = ", ".join(f"{node.upper()} {volts:.3f} V" for node, volts in outcome.excursions.items())
        print(f"qcrit: {strike.label(latch)}, {charge_fc:.4g} fC: {'upset' if outcome.upset else 'held'}, "
              f"peak excursion {moved}{' (run reused)' if reused else ''}", flush=True)
        return outcome

    def search(self, strike: Strike) -> Result:
        result = search(lambda charge: self.strike(strike, charge))
        print(f"qcrit: {strike.label(self.latch)}: {describe(result)}", flush=True)
        return result


def figures(latch: Latch, results: dict[Strike, Result],
            spacing: dict[tuple[str, str], float] | None = None) -> list[tuple[str, float]]:
    """Every strike's figure, then the least of each kind and of each pair with the pair's
    spacing in um beside it, with progress lines."""
    spacing = spacing or {}
    found = [(strike.name(latch), result.charge_fc) for strike, result in results.items()]
    groups = {"qcrit_single_fC": "single", "qcrit_pair_fC": "pair", "qcrit_g1_fC": "open", "qcrit_q_fC": "output",
              "qcrit_control_fC": "control", "qcrit_pair_opposite_fC": "opposite", "qcrit_q_glitch_fC": "glitch"}
    rows = {row: {s.name(latch): r for s, r in results.items() if s.kind == kind} for row, kind in groups.items()}
    beside = {}
    for kind, pairs in (("pair", latch.pairs()), ("opposite", latch.opposites())):
        for pair in pairs:
            row = f"qcrit_pair_{'opposite_' if kind == 'opposite' else ''}{''.join(pair)}_fC"
            rows[row] = {s.name(latch): r for s, r in results.items() if s.kind == kind and s.nodes == pair}
            beside[row] = pair
    for row, members in rows.items():
        if not members:
            continue
        name, result = least(members)
        print(f"qcrit: {row}: least is {name}, which {describe(result)}", flush=True)
        found.append((row, result.charge_fc))
        if beside.get(row) in spacing:
            found.append((f"spacing_{''.join(beside[row])}_um", spacing[beside[row]]))
    return found


def node_spacing(latch: Latch) -> dict[tuple[str, str], float]:
    """Least Activ distance in um of each pair and opposite pair, from the cell's generated layout.

    A cell outside the registry, such as the plain latch, has none.
    """
    try:
        cell = cells.get(latch.cell)
    except cells.UnknownCell:
        return {}
    pairs = latch.pairs() + latch.opposites()
    try:
        layout = cell.generate()
        return {pair: spacing.between(layout, pair[0].upper(), pair[1].upper()) / 1000 for pair in pairs}
    except spacing.Missing as error:
        raise QcritError(str(error)) from None


def measure(bench: Bench, chosen: list[Strike]) -> list[tuple[str, float]]:
    """Each strike's search and the figures, with the runs and seconds of the corner."""
    began = time.monotonic()
    results = {strike: bench.search(strike) for strike in chosen}
    found = figures(bench.latch, results, node_spacing(bench.latch))
    print(f"qcrit: {bench.runs} runs at {bench.corner} in {time.monotonic() - began:.1f} s "
          f"({bench.seconds:.1f} s in ngspice)", flush=True)
    return found


def report(found: list[tuple[str, float]], runs: int) -> None:
    for name, value in found:
        print(f"{name} = {value:.4g}")
    print(f"qcrit_runs = {runs}")


def prepared_netlist(netlist: Path, folder: Path) -> Path:
    """A netlist as given, or a CDL file as a simulation subcircuit in the run folder."""
    if netlist.suffix.lower() != ".cdl":
        return netlist
    if not netlist.is_file():
        raise QcritError(f"no netlist {netlist}")
    path = folder / f"{netlist.stem}.spice"
    path.write_text(schematic_netlist(netlist.read_text()))
    return path


def bench(cell: str, kinds: list[str] | None = None) -> int:
    """signoff's command: one corner's searches in $SIGNOFF_DIR, of every kind or of those given."""
    found = signoff_run("qcrit")
    if found is None:
        return 1
    folder, header, netlist, corner = found
    try:
        latch = known(cell)
        print(f"qcrit: {cell} at {corner} from {netlist} in {folder}, strikes: {', '.join(kinds or ['all'])}",
              flush=True)
        runner = Bench(latch, header, netlist, folder, corner)
        chosen = [strike for strike in strikes(latch) if kinds is None or strike.kind in kinds]
        report(measure(runner, chosen), runner.runs)
    except (QcritError, OSError) as error:
        print(f"qcrit: FAIL: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


def standalone(cell: str, corner: str, netlist: Path, folder: Path, kinds: list[str] | None = None) -> int:
    """One corner's searches outside signoff, on any netlist of the cell."""
    print(f"qcrit: {cell} at {corner} from {netlist} in {folder}", flush=True)
    try:
        latch = known(cell)
        spice.prepare(folder)
        header = corner_header(corner, folder)
        runner = Bench(latch, header, prepared_netlist(netlist, folder), folder, corner)
        chosen = [strike for strike in strikes(latch) if kinds is None or strike.kind in kinds]
        report(measure(runner, chosen), runner.runs)
    except (QcritError, ShootError, spice.SpiceError, OSError) as error:
        print(f"qcrit: FAIL: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


def known(cell: str) -> Latch:
    if cell not in LATCHES:
        raise QcritError(f"no storage nodes known for {cell}; known: {', '.join(LATCHES)}")
    return LATCHES[cell]


# Second check (architecture section 12)

# A plain latch of two inverters, struck on A while A holds 1, against C_A x (VDD - V_M). The
# hand figure holds while the keeper's charge during the pulse is small, so the pulse is short
# beside the latch's response: time constants of 1 ps and 4 ps. Halving them leaves the
# figure where it is.
PLAIN = ROOT / "tests" / "cases" / "qcrit" / "plain_latch.sp"
PLAIN_INVERTER = "PLAIN_INV"
SECOND_PULSE = Pulse(rise=1e-12, fall=4e-12)

# The plain latch is read 1 ns after the strike, as its pulse is over within 0.1 ns; a node
# still moving then fails the run as undecided.
PLAIN_LATCH = Latch("PLAIN_LATCH", ("vdd", "vss"), {"a": 1, "b": 0}, written=False, strike_at=0.1e-9,
                    decide_after=1e-9)
SECOND_STRIKE = Strike("single", ("a",), 1)
SECOND_FACTOR = 2.0

# C_A is the small-signal capacitance Im(Y) / omega of node A at 1 GHz, at the operating point
# that holds A at 1.
CAPACITANCE_HZ = 1e9


def switching_deck(header: Path, netlist: Path, vdd: float) -> str:
    """The feedback inverter's switching point V_M, where its output equals its input."""
    return ("Switching point of the plain latch's inverter\n"
            f".include \"{header}\"\n"
            f".include \"{netlist}\"\n"
            "vdd vdd 0 {vdd}\n"
            "vin in 0 0\n"
            f"x1 in out vdd 0 {PLAIN_INVERTER}\n"
            ".control\n"
            "set num_threads=1\n"
            f"dc vin 0 {vdd:g} 1m\n"
            "meas dc switching when v(out)=v(in)\n"
            "let vm_v = switching\n"
            "print vm_v\n"
            ".endc\n"
            ".end\n")


def capacitance_deck(header: Path, netlist: Path) -> str:
    """Node A's capacitance from a small-signal current into it, A holding 1."""
    return ("Capacitance of the plain latch's node A\n"
            f".include \"{header}\"\n"
            f".include \"{netlist}\"\n"
            "vdd vdd 0 {vdd}\n"
            "vss vss 0 0\n"
            f"x1 vdd vss {PLAIN_LATCH.cell}\n"
            ".nodeset v(x1.a)={vdd} v(x1.b)=0\n"
            "iprobe 0 x1.a dc 0 ac 1\n"
            ".control\n"
            "set num_threads=1\n"
            "op\n"
            "let a_op = v(x1.a)\n"
            "set held = $&a_op\n"
            f"ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}\n"
            "let admittance = 1 / v(x1.a)\n"
            "let c_node = imag(admittance) / (2 * pi * real(frequency))\n"
            "let a_held_v = $held\n"
            "print c_node a_held_v\n"
            ".endc\n"
            ".end\n")


def hand_figure(c_node: float, vdd: float, vm: float) -> float:
    """C_node x (VDD - V_M), in fC."""
    if not (c_node > 0 and 0 < vm < vdd):
        raise QcritError(f"C_node {c_node:.4g} F, V_M {vm:.4g} V and VDD {vdd:.4g} V give no hand figure")
    return c_node * (vdd - vm) * 1e15


def second_miss(qcrit_fc: float, hand_fc: float, factor: float = SECOND_FACTOR) -> str:
    """Why the searched figure misses the hand figure, or nothing when it lies within factor of it."""
    if not (math.isfinite(qcrit_fc) and qcrit_fc > 0 and math.isfinite(hand_fc) and hand_fc > 0):
        return f"Qcrit {qcrit_fc} fC and hand figure {hand_fc} fC are not both positive"
    ratio = qcrit_fc / hand_fc
    if not 1 / factor <= ratio <= factor:
        return f"Qcrit {qcrit_fc:.4g} fC is {ratio:.3f} times the hand figure {hand_fc:.4g} fC, outside 1/{factor:g} to {factor:g}"
    return ""


def second_figures(folder: Path, plain: Path = PLAIN) -> dict[str, float]:
    """V_M, C_A, the hand figure and the searched Qcrit of a plain latch at tt."""
    spice.prepare(folder)
    header = corner_header(SECOND_CORNER, folder).resolve()
    if not plain.is_file():
        raise QcritError(f"no {plain}")
    netlist = plain.resolve()
    vdd = CORNERS[SECOND_CORNER]["vdd"]
    try:
        vm = spice.figures(run(switching_deck(header, netlist, vdd), folder, "switching"), ["vm_v"])["vm_v"]
        found = spice.figures(run(capacitance_deck(header, netlist), folder, "capacitance"), ["c_node", "a_held_v"])
    except (ShootError, spice.SpiceError) as error:
        raise QcritError(str(error)) from None
    if abs(found["a_held_v"] - vdd) > WRITTEN_BAND * vdd:
        raise QcritError(f"A is {found['a_held_v']:.4g} V in the capacitance run, not held at 1")
    c_node = found["c_node"]
    hand = hand_figure(c_node, vdd, vm)
    print(f"qcrit: plain latch: V_M {vm:.4f} V, C_A {c_node * 1e15:.3f} fF at {CAPACITANCE_HZ / 1e9:g} GHz, "
          f"hand figure {hand:.4g} fC", flush=True)
    runner = Bench(PLAIN_LATCH, header, netlist, folder, SECOND_CORNER, SECOND_PULSE)
    result = runner.search(SECOND_STRIKE)
    print(f"qcrit: plain latch: {runner.runs} runs, {runner.seconds:.1f} s in ngspice", flush=True)
    return {"vm_v": vm, "c_node_ff": c_node * 1e15, "hand_fc": hand, "qcrit_fc": result.charge_fc,
            "flag": result.flag}


def second_check(folder: Path) -> int:
    print(f"qcrit: second check on {PLAIN.name} at {SECOND_CORNER}, pulse {SECOND_PULSE.rise * 1e12:g} ps and "
          f"{SECOND_PULSE.fall * 1e12:g} ps, in {folder}", flush=True)
    try:
        found = second_figures(folder)
    except (QcritError, ShootError, spice.SpiceError, OSError) as error:
        print(f"qcrit: second check FAIL: {error}", file=sys.stderr, flush=True)
        return 1
    miss = second_miss(found["qcrit_fc"], found["hand_fc"])
    if found["flag"]:
        miss = f"the search stopped at the {found['flag']}"
    print(f"second_vm_V = {found['vm_v']:.4f}")
    print(f"second_c_node_fF = {found['c_node_ff']:.4f}")
    print(f"second_hand_fC = {found['hand_fc']:.4g}")
    print(f"second_qcrit_fC = {found['qcrit_fc']:.4g}")
    print(f"second_ratio = {found['qcrit_fc'] / found['hand_fc']:.4f}")
    if miss:
        print(f"qcrit: second check FAIL: {miss}", file=sys.stderr, flush=True)
        return 1
    print(f"qcrit: second check PASS: Qcrit within {SECOND_FACTOR:g} times C_A x (VDD - V_M)", flush=True)
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m hvcol.benches.qcrit",
                                     description="Critical charge of a latch's storage nodes, by bisection on the "
                                                 "charge of a double-exponential strike.")
    parser.add_argument("--cell", help=f"the latch ({', '.join(LATCHES)})")
    parser.add_argument("--corner", choices=sorted(CORNERS),
                        help="run outside signoff at this corner (default: signoff's run in $SIGNOFF_DIR)")
    parser.add_argument("--netlist", type=Path,
                        help="with --corner: the netlist, or a .cdl file (default: build/extracted/CELL.spice)")
    parser.add_argument("--folder", type=Path, help="outside signoff: the run folder (default: under build/qcrit/)")
    parser.add_argument("--kind", action="append", choices=sorted(KINDS),
                        help="only strikes of this kind (may be given more than once)")
    parser.add_argument("--second-check", action="store_true",
                        help="a plain latch's Qcrit against C_node x (VDD - V_M), at tt")
    args = parser.parse_args(argv)
    if args.second_check:
        if args.cell or args.corner or args.netlist or args.kind:
            parser.error("--second-check takes only --folder")
        return second_check(args.folder or ROOT / "build" / "qcrit" / "second")
    if not args.cell:
        parser.error("--cell is needed")
    if args.corner:
        netlist = args.netlist or ROOT / "build" / "extracted" / f"{args.cell}.spice"
        folder = args.folder or ROOT / "build" / "qcrit" / f"{args.cell}_{args.corner}"
        return standalone(args.cell, args.corner, netlist, folder, args.kind)
    if args.netlist or args.folder:
        parser.error("--netlist and --folder go with --corner")
    return bench(args.cell, args.kind)


if __name__ == "__main__":
    sys.exit(main())
