"""Characterisation conventions and index grids."""
from __future__ import annotations

import math
from dataclasses import dataclass

# thresholds, as shares of VDD
DELAY = 0.5
SLEW_LOW = 0.1
SLEW_HIGH = 0.9

# output settled, as a share of VDD
SETTLED = 0.002

# Leakage is written to this resolution, in W; a value below its negative fails.
LEAK_RESOLUTION = 1e-15

# time step: a step is at most 1/STEPS_PER_EDGE of the edge it resolves, ramp or output slew
STEPS_PER_EDGE = 40

# Expected edges: fine corners span from SPAN_BEFORE expected slews before the output's 50 %
# crossing to SPAN_AFTER after it, and over a disable from the input's crossing to the output's,
# widened by SPAN_DISABLE of its delay. They stand at EXPECTED_SHARE of the expected step, so an
# edge up to 10 % faster than expected still passes its guard. The span starts two slews early
# because the gates that drive the output move before it: with a slow input and a light load,
# HVTBUF_X4's enable slew moved by 1 % when the span started one slew early.
SPAN_BEFORE = 2.0
SPAN_AFTER = 1.0
SPAN_DISABLE = 0.25
EXPECTED_SHARE = 0.9

# a point runs at most this often; an edge still too coarse after the last run fails the point
MOST_RUNS = 3

# three-state outputs: the other rail's hold before an enable, the pull after a disable
HOLD_KOHM = 1.0
HOLD_END = 0.1e-9       # the hold conducts until here, then fades out over HOLD_FADE
HOLD_FADE = 0.05e-9
ENABLE_START = 0.2e-9   # the enable pin starts to move here, with the output floating
DISABLE_KOHM = 100.0
DISABLE_LEVEL = 0.1     # a disabled output has left its rail by this share of VDD
PULL_FADE = 0.01e-9     # the disable pull comes in over this time from the start of the edge

# Latch constraints. A trial passes when Q and every storage node end within STORED of VDD of
# the rails of the value that the latch must hold, and a Q that must keep its value never
# crosses KEPT of VDD. Each table point is a bisection of a fixed count of steps: WIDE_STEPS
# over a WIDE_NS bracket at a table's first point, SEARCH_STEPS about the neighbouring point's
# result, both to about 1 ps. A bracket that misses the answer widens once by WIDE_NS.
STORED = 0.1
KEPT = 0.5
SEARCH_STEPS = 8
WIDE_STEPS = 12
NARROW_NS = 0.1         # half of a warm bracket, plus half of each pin's ramp change
WIDE_NS = 4.0
FIRST_NS = {"setup": 0.0, "hold": 0.0, "recovery": 0.0, "removal": 0.0, "width": 2.0}

# A trial decides a state, not an edge's shape: its ramps are straight between two corners and
# its largest step is TRIAL_STEP_NS. A 2 ps step moved no result by more than 1 ps.
TRIAL_STEP_NS = 0.02

# Unit of the Liberty tables: ns, pF, pJ, pW.
TIME = 1e-9
CAP = 1e-12
ENERGY = 1e-12
POWER = 1e-12

HEADER = f"""\
Conventions of every measurement in this library:
  Delay: from the input crossing {DELAY:.0%} of VDD to the output crossing {DELAY:.0%} of VDD.
  Slew: the output's time between {SLEW_LOW:.0%} and {SLEW_HIGH:.0%} of VDD, not derated.
  Input driver: an ideal source with a straight ramp from rail to rail, lasting the table's
    input slew over {SLEW_HIGH - SLEW_LOW:.2f}; the other edge follows once the output has settled.
  Load: an ideal capacitor from the output to ground, the table's output capacitance.
  Settled: the output within {SETTLED:.1%} of VDD of its rail at the end of each edge's window.
  Time step: the input source has a corner at every 1/{STEPS_PER_EDGE} of its ramp, and after it at every
    1/{STEPS_PER_EDGE} of the time since its edge began, until the cell's inner delay and the expected
    output edge have passed; ngspice puts a time point on each. Over the expected output edge,
    from {SPAN_BEFORE:g} expected slews before its {DELAY:.0%} crossing to {SPAN_AFTER:g} after it, the corners stand at most
    {EXPECTED_SHARE:g}/{STEPS_PER_EDGE} of that slew apart. Over a disable, between the enable pin's {DELAY:.0%} crossing and the
    output's expected one, widened by {SPAN_DISABLE:g} of the delay at each end, they stand at most
    {EXPECTED_SHARE:g}/{STEPS_PER_EDGE} of the delay apart. The expected edges are those of the committed library at
    the same point. Elsewhere ngspice's error control sets the step, up to 1/{STEPS_PER_EDGE} of the edge's
    window. A point that the committed library lacks runs first with corners up to, and a
    largest step of, 1/{STEPS_PER_EDGE} of the slowest output slew the window allows. A point whose output
    passes from {SLEW_LOW:.0%} to {SLEW_HIGH:.0%} of VDD with a step longer than 1/{STEPS_PER_EDGE} of its slew, or whose disable
    holds a step longer than 1/{STEPS_PER_EDGE} of its delay, runs again with the edges it measured as the
    expected ones, at most {MOST_RUNS} times in all. No figure is taken from such an edge.
  Charge: each source's current integrated by ngspice into a meter, step by step with the circuit.
  Pin capacitance: charge drawn from the input source over an edge and its window, over VDD.
  Internal energy: energy from VDD over the edge's window, less the leakage of the state after
    the edge over the window, less C_load VDD^2 where the output rises.
  Leakage: VDD times its current in the DC operating point of each input state, written to
    {LEAK_RESOLUTION / POWER:g} pW; a cell whose devices are all off reads 0. A disabled output floats.
  Three-state enable: before the enable edge the output is held at the rail opposite to its
    destination through {HOLD_KOHM:g} kohm, released {(ENABLE_START - HOLD_END - HOLD_FADE) * 1e12:.0f} ps before the edge starts; the output must then
    lie within {SETTLED:.1%} of VDD of that rail.
  Three-state disable: from the enable pin crossing {DELAY:.0%} of VDD to the output leaving its
    rail by {DISABLE_LEVEL:.0%} of VDD, pulled to the opposite rail through {DISABLE_KOHM:g} kohm beside
    the table's load; the pull comes in as the edge starts. cell_rise is 0 to Z, cell_fall 1
    to Z, and its transition tables hold 0. The crossing must come within the edge's window.
  Three-state pin capacitance: the output driven as an input, with the driver off and its data
    input at 0. The enable pin's internal power holds the disable energy at the least load.
  Latch arcs: D to Q with G = 1 and RN = 1, combinational. G to Q on G rising, Q taking D against
    the value stored before. RN to Q, clear, Q falling from 1: the slowest of the three states
    G = 1 with D = 1, and G = 0 with D = 0 and with D = 1. RN to Q, combinational, Q rising as RN
    rises into the open latch with D = 1. Each delay run sets up its stored value with edges
    of the least slew of its grid before the measured edge.
  Latch constraints, each from the 50 % crossing of one pin to that of the other: setup from D
    to G falling, hold from G falling to D, recovery from RN rising to G falling, removal from G
    falling to RN rising, and the least pulse width of G high and of RN low, between the pin's
    two crossings; a pulse whose crossings meet, a triangle up to 50 %, has width 0, and no
    shorter one is tried. Tables hold G's slew on index_1 and the constrained pin's on index_2,
    a width table its pin's own slew. The output carries the least load of the delay grid.
  Latch trial: it passes when, at the end of its window, Q and every storage node lie within
    {STORED:.0%} of VDD of the rails of the value that the latch must hold, and, where Q must keep
    its value (hold, removal), Q never crossed {KEPT:.0%} of VDD. The value to hold is the new D after
    setup, the old D after hold, D = 1 after recovery, and 0 after removal and after an RN pulse.
    A G pulse must write 1 over a stored 0 and then 0 over a stored 1 in the same trial. The
    window runs two ramps of the slower pin, ten output time constants and the cell's inner
    delay past the later edge; a state still moving then fails.
    A trial's ramps are straight between two corners, and its largest step is {TRIAL_STEP_NS * 1e3:g} ps.
  Latch search: each point is the least time seen to pass, found by bisection in a fixed count
    of steps, {WIDE_STEPS} over a {WIDE_NS:g} ns bracket at a table's first point, {SEARCH_STEPS} over a bracket about the
    result of the point before it, {NARROW_NS:g} ns plus half of each pin's ramp change either side.
    A bracket that does not hold the answer is widened once by {WIDE_NS:g} ns on the answer's side and
    bisected {WIDE_STEPS} times; an answer outside that fails the characterisation.
  Leakage of a latch: in each input state with each stored value that the state allows, the
    stored value held by a nodeset on the storage nodes and checked on Q; `when` names Q.
  Netlist: build/extracted/CELL.spice from signoff extract; models: the kit's cornerMOShv.lib."""


@dataclass(frozen=True)
class Grid:
    slews_ns: tuple[float, ...]
    loads_pf: tuple[float, ...]
    settle_kohm: float      # sizes each edge's window; a short window fails its point
    self_pf: float          # the cell's own output capacitance, for the window only
    pin_point: tuple[int, int] = (2, 2)   # slew and load index where pin capacitance is read
    inner_ns: float = 0.0   # the cell's own delay chain inside each window, ns

    def __post_init__(self):
        i, j = self.pin_point
        if not (0 <= i < len(self.slews_ns) and 0 <= j < len(self.loads_pf)):
            raise ValueError(f"pin capacitance point {self.pin_point} lies outside the grid")

    def template(self, cell: str) -> str:
        return f"{cell.lower()}_{len(self.slews_ns)}x{len(self.loads_pf)}"


# The skewed inverters drive the column drivers' segment gates, rated for 0.03 pF; a
# 0.3 um device sets each one's weak side, about 40 kohm at ss.
SKEWED = Grid(slews_ns=(0.05, 0.15, 0.4, 1.0, 2.5),
              loads_pf=(0.002, 0.005, 0.01, 0.02, 0.03),
              settle_kohm=40.0, self_pf=0.01)

# HVINV_X1 is rated for 0.15 pF; its slowest output edge at ss (about 2 ns) sets the top slew.
GRIDS = {
    "HVINV_X1": Grid(slews_ns=(0.05, 0.15, 0.4, 1.0, 2.5),
                     loads_pf=(0.002, 0.01, 0.03, 0.07, 0.15),
                     settle_kohm=10.0, self_pf=0.01),
    "HVINVHT_X1": SKEWED,
    "HVINVLT_X1": SKEWED,
    # HVTBUF_X4 is rated for the 2 pF column bus. Its weak side, the 4 um pull-down behind the
    # NOR2, sets the settle resistance.
    "HVTBUF_X4": Grid(slews_ns=(0.05, 0.15, 0.4, 1.0, 2.5),
                      loads_pf=(0.01, 0.05, 0.2, 0.7, 2.0),
                      settle_kohm=4.0, self_pf=0.03),
    # HVCOLDRV_X4 drives the same bus with the same output widths. Its last segments turn
    # on two delay elements after the first, 2.5 ns after A at ss, so every window also
    # holds 4 ns for the chain.
    "HVCOLDRV_X4": Grid(slews_ns=(0.05, 0.15, 0.4, 1.0, 2.5),
                        loads_pf=(0.01, 0.05, 0.2, 0.7, 2.0),
                        settle_kohm=4.0, self_pf=0.03, inner_ns=4.0),
    # The X8 cells are rated for 5 pF with twice the X4 output widths, so half the settle
    # resistance; the least load stays at 0.01 pF, where the shoot-through rows compare them.
    "HVTBUF_X8": Grid(slews_ns=(0.05, 0.15, 0.4, 1.0, 2.5),
                      loads_pf=(0.01, 0.1, 0.5, 1.5, 5.0),
                      settle_kohm=2.0, self_pf=0.06),
    "HVCOLDRV_X8": Grid(slews_ns=(0.05, 0.15, 0.4, 1.0, 2.5),
                        loads_pf=(0.01, 0.1, 0.5, 1.5, 5.0),
                        settle_kohm=2.0, self_pf=0.06, inner_ns=4.0),
}


# HVHITLAT_X1's Q drives local column logic, a few gate inputs over short wires, so its loads
# stop at 0.1 pF. Its output inverter is HVINV_X1's, so the same 10 kohm settles it. Three
# slews and three loads keep its many runs few: every constraint point is a search of about
# ten runs. The inner 1 ns holds the write path behind G: NAND2, inverter, write gate, DICE.
LATCHES = {
    "HVHITLAT_X1": Grid(slews_ns=(0.1, 0.5, 2.0), loads_pf=(0.005, 0.03, 0.1),
                        settle_kohm=10.0, self_pf=0.01, pin_point=(1, 1), inner_ns=1.0),
}
GRIDS.update(LATCHES)


def ramp(slew_s: float) -> float:
    """Rail-to-rail ramp time of an input whose measured slew is slew_s."""
    return slew_s / (SLEW_HIGH - SLEW_LOW)


def window(slew_s: float, load_f: float, grid: Grid) -> float:
    """Time allowed to one edge: two ramps, ten output time constants and the inner delay."""
    return (2 * ramp(slew_s) + 10 * grid.settle_kohm * 1e3 * (load_f + grid.self_pf * CAP)
            + grid.inner_ns * 1e-9 + 0.2e-9)


def slowest_slew(load_f: float, grid: Grid) -> float:
    """The slowest output slew that an edge's window allows: ln 9 output time constants."""
    return math.log(9) * grid.settle_kohm * 1e3 * (load_f + grid.self_pf * CAP)


def largest_step(*edges_s: float) -> float:
    """The largest time step: the fastest edge over STEPS_PER_EDGE."""
    if not edges_s or min(edges_s) <= 0:
        raise ValueError("a time step needs positive edge times")
    return min(edges_s) / STEPS_PER_EDGE


def settle_step(window_s: float) -> float:
    """The largest time step of a run whose edges are expected: its window over STEPS_PER_EDGE."""
    return largest_step(window_s)
