"""Segment turn-on order."""
from __future__ import annotations

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hvcol.characterise import spice

# Half the designed segment spacing of each driver at each corner: the least gap of the
# design study on the schematic, at the driver's rated load (doc/coldrv.md)
GAP_FRACTION = 0.5
DESIGNED_SPACING_PS = {
    "HVCOLDRV_X4": {"tt": 329.0, "ss": 501.0},
    "HVCOLDRV_X8": {"tt": 356.0, "ss": 542.0},
}


class OrderError(ValueError):
    pass


def crossing(times: dict[str, float | None], name: str) -> float:
    """One crossing time; a missing or non-finite one is an error."""
    if name not in times or times[name] is None:
        raise OrderError(f"{name}: no crossing")
    value = times[name]
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise OrderError(f"{name}: crossing time {value!r} is not a number")
    return float(value)


def signed_gaps(times: dict[str, float | None], order: list[str]) -> list[float]:
    """Gaps t(k+1) - t(k) in the designed order, never from sorted times."""
    if len(order) < 2:
        raise OrderError("an order needs at least two segments")
    found = [crossing(times, name) for name in order]
    return [later - earlier for earlier, later in zip(found, found[1:])]


def break_before_make(times: dict[str, float | None], first_on: str, other_off: list[str]) -> float:
    """First turn-on less the last turn-off of the other side."""
    if not other_off:
        raise OrderError("no turn-off to break before")
    last_off = max(crossing(times, name) for name in other_off)
    return crossing(times, first_on) - last_off


def designed_spacing_ps(cell: str, corner: str) -> float:
    """A driver's designed segment spacing at a corner."""
    if cell not in DESIGNED_SPACING_PS:
        raise OrderError(f"no designed spacing for cell {cell!r}")
    if corner not in DESIGNED_SPACING_PS[cell]:
        raise OrderError(f"no designed spacing of {cell} for corner {corner!r}")
    return DESIGNED_SPACING_PS[cell][corner]


def gap_bound_ps(cell: str, corner: str) -> float:
    """Least allowed gap of a driver at a corner."""
    return GAP_FRACTION * designed_spacing_ps(cell, corner)


@dataclass(frozen=True)
class Verdict:
    least_gap_ps: float
    bound_ps: float

    @property
    def met(self) -> bool:
        return self.least_gap_ps >= self.bound_ps


def judge(gaps_ps: list[float], cell: str, corner: str) -> Verdict:
    """The least signed gap against the driver's bound at the corner."""
    if not gaps_ps:
        raise OrderError("no gap to judge")
    return Verdict(min(gaps_ps), gap_bound_ps(cell, corner))


# The order bench's post script (benches/order.sp)

# Break-before-make needs only a positive gap. The bound keeps a quarter of the designed
# spacing over that: the turn-off and the turn-on run through the strong and the weak side
# of different pre-drivers, which the extracted wiring slows unequally, while their
# difference follows the corner as the delay elements do.
BBM_FRACTION = 0.25

# Z before an EN edge lies within a tenth of VDD of the opposite rail, inside the 10 % and
# 90 % points at which the output's edges are timed.
Z_RAIL_FRACTION = 0.1

# The deck's measure and read_wave interpolate linearly between the same time points, so
# the two differ only by the printed digits. 2 ps is far under the gap bound, so a doubled
# time or the wrong edge still shows.
SECOND_CHECK_TOLERANCE_PS = 2.0

RUN_LOG = "run.log"
WAVE_FILE = "order_gp2.txt"
WAVE_COLUMNS = ["time", "v(a)", "v(x1.gp2)"]
SECOND_CHECK_CROSSING = "t_arise_p2_ns"


@dataclass(frozen=True)
class Event:
    name: str
    turn_on: tuple[str, ...]
    turn_off: tuple[str, ...] = ()
    z_before: str | None = None
    z_rail: str | None = None

    def crossing_name(self, segment: str) -> str:
        return f"t_{self.name}_{segment}_ns"


EVENTS = (
    Event("arise", ("p1", "p2", "p3"), turn_off=("n1off", "n2off", "n3off")),
    Event("afall", ("n1", "n2", "n3"), turn_off=("p1off", "p2off", "p3off")),
    Event("en1", ("p1", "p2", "p3"), z_before="z_en1_v", z_rail="vss"),
    Event("en0", ("n1", "n2", "n3"), z_before="z_en0_v", z_rail="vdd"),
)

# The mismatch decks (benches/order_mismatch.sp) run the A edges alone, and print Z before A
# falls, which must sit at VDD so that the falling edge starts from a settled output.
A_EVENTS = (
    EVENTS[0],
    Event("afall", ("n1", "n2", "n3"), turn_off=("p1off", "p2off", "p3off"), z_before="z_afall_v", z_rail="vdd"),
)
EVENT_SETS = {"all": EVENTS, "a": A_EVENTS}

LEVEL_NAMES = ("vdd_v", "vtp_v")
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")


def printed_names(events: tuple[Event, ...] = EVENTS) -> set[str]:
    names = set(LEVEL_NAMES)
    for event in events:
        names.update(event.crossing_name(segment) for segment in event.turn_on + event.turn_off)
        if event.z_before:
            names.add(event.z_before)
    return names


def bbm_bound_ps(cell: str, corner: str) -> float:
    """Least allowed break-before-make gap of a driver at a corner."""
    return BBM_FRACTION * designed_spacing_ps(cell, corner)


def judge_break_before_make(gaps_ps: list[float], cell: str, corner: str) -> Verdict:
    """The least break-before-make gap against the driver's bound at the corner."""
    if not gaps_ps:
        raise OrderError("no break-before-make gap to judge")
    return Verdict(min(gaps_ps), bbm_bound_ps(cell, corner))


def read_printed(text: str, names: set[str]) -> dict[str, float | None]:
    """The figures of names from a deck's log; an empty value is kept as None."""
    found: dict[str, float | None] = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = PRINTED.match(line)
        if not match or match[1] not in names:
            continue
        name, value = match[1], match[2].strip()
        if name in found:
            raise OrderError(f"line {number}: {name} is printed twice")
        if not value:
            found[name] = None
            continue
        try:
            found[name] = float(value)
        except ValueError:
            raise OrderError(f"line {number}: {name}: cannot read {value!r} as a number") from None
    return found


def level(figures: dict[str, float | None], name: str) -> float:
    """One printed level; a missing or non-finite one is an error."""
    value = figures.get(name)
    if value is None:
        raise OrderError(f"{name}: not printed")
    if not math.isfinite(value):
        raise OrderError(f"{name}: {value!r} is not a number")
    return value


def check_z_levels(figures: dict[str, float | None], events: tuple[Event, ...] = EVENTS) -> None:
    """Z before each event that names a level sits at the rail opposite to the one the driver turns to."""
    vdd = level(figures, "vdd_v")
    if vdd <= 0:
        raise OrderError(f"vdd_v: {vdd} V is no supply")
    window = Z_RAIL_FRACTION * vdd
    for event in events:
        if not event.z_before:
            continue
        z = level(figures, event.z_before)
        rail = vdd if event.z_rail == "vdd" else 0.0
        if abs(z - rail) > window:
            raise OrderError(f"{event.z_before}: Z is {z:.4f} V before {event.name}, "
                             f"not within {window:.3f} V of {event.z_rail.upper()}; "
                             f"the stimulus did not leave Z at the opposite rail")


def event_gaps_ps(figures: dict[str, float | None],
                  events: tuple[Event, ...] = EVENTS) -> tuple[dict[str, float], dict[str, float]]:
    """Signed gaps and break-before-make gaps of every event, in ps."""
    gaps: dict[str, float] = {}
    bbm: dict[str, float] = {}
    for event in events:
        sequence = [event.crossing_name(segment) for segment in event.turn_on]
        for index, gap in enumerate(signed_gaps(figures, sequence), 1):
            gaps[f"{event.name}_gap{index}{index + 1}"] = gap * 1e3
        if event.turn_off:
            other = [event.crossing_name(segment) for segment in event.turn_off]
            bbm[f"{event.name}_bbm"] = break_before_make(figures, sequence[0], other) * 1e3
    return gaps, bbm


def read_wave(path: Path) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Time, A and GP2 from the deck's wrdata file."""
    try:
        wave = spice.waves(path, WAVE_COLUMNS[1:], 0.0)
    except spice.SpiceError as error:
        raise OrderError(str(error)) from None
    return wave["time"], wave[WAVE_COLUMNS[1]], wave[WAVE_COLUMNS[2]]


def first_crossing(time: np.ndarray, values: np.ndarray, threshold: float, rising: bool,
                   after: float = -math.inf) -> float | None:
    """First crossing of threshold in one direction at or after a time, interpolated linearly."""
    before, later = values[:-1], values[1:]
    if rising:
        crossed = (before < threshold) & (later >= threshold)
    else:
        crossed = (before > threshold) & (later <= threshold)
    crossed &= time[1:] >= after
    for index in np.flatnonzero(crossed):
        start, end = time[index], time[index + 1]
        share = (threshold - before[index]) / (later[index] - before[index])
        moment = start + share * (end - start)
        if moment >= after:
            return float(moment)
    return None


def second_check_ps(figures: dict[str, float | None], wave: Path) -> float:
    """GP2's turn-on after A rises, read from the waveform, less the printed time, in ps."""
    time, a, gp2 = read_wave(wave)
    vdd = level(figures, "vdd_v")
    on_p = vdd - level(figures, "vtp_v")
    a_rise = first_crossing(time, a, vdd / 2, rising=True)
    if a_rise is None:
        raise OrderError(f"{wave}: A never rises through VDD/2")
    gp2_on = first_crossing(time, gp2, on_p, rising=False, after=a_rise)
    if gp2_on is None:
        raise OrderError(f"{wave}: GP2 never falls through {on_p:.4f} V after A rises")
    difference = (gp2_on * 1e9 - crossing(figures, SECOND_CHECK_CROSSING)) * 1e3
    if abs(difference) > SECOND_CHECK_TOLERANCE_PS:
        raise OrderError(f"{wave}: GP2 turns on at {gp2_on * 1e9:.5f} ns, "
                         f"{SECOND_CHECK_CROSSING} says {crossing(figures, SECOND_CHECK_CROSSING):.5f} ns: "
                         f"{difference:+.2f} ps apart, over {SECOND_CHECK_TOLERANCE_PS} ps")
    return difference


def post(folder: Path, events: tuple[Event, ...] = EVENTS) -> int:
    """Read one run of an order bench and print its gaps; 1 when anything is amiss."""
    log = folder / RUN_LOG
    print(f"order: reading {log}, events {', '.join(event.name for event in events)}", flush=True)
    try:
        if not log.is_file():
            raise OrderError(f"{log}: missing")
        figures = read_printed(log.read_text(errors="replace"), printed_names(events))
        check_z_levels(figures, events)
        for event in events:
            if event.z_before:
                print(f"order: Z before {event.name} is {level(figures, event.z_before):.4f} V", flush=True)
        gaps, bbm = event_gaps_ps(figures, events)
        print(f"order: checking GP2 in {folder / WAVE_FILE}", flush=True)
        difference = second_check_ps(figures, folder / WAVE_FILE)
    except (OrderError, OSError) as error:
        print(f"order: FAIL: {error}", file=sys.stderr, flush=True)
        return 1

    # print the figures
    for name, gap in {**gaps, **bbm}.items():
        print(f"{name}_ps = {gap:.2f}")
    print(f"second_gp2_ps = {difference:.3f}")
    print(f"min_gap_ps = {min(gaps.values()):.2f}")
    print(f"bbm_gap_ps = {min(bbm.values()):.2f}")
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m hvcol.benches.order",
                                     description="Signed turn-on gaps of one order bench run.")
    parser.add_argument("--folder", type=Path, default=None,
                        help="the run's folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--edges", choices=sorted(EVENT_SETS), default="all",
                        help="the deck's events: all four (the order benches) or the A edges alone "
                             "(the mismatch benches)")
    args = parser.parse_args(argv)
    folder = args.folder
    if folder is None:
        if not os.environ.get("SIGNOFF_DIR"):
            print("order: FAIL: no --folder and no SIGNOFF_DIR", file=sys.stderr)
            return 1
        folder = Path(os.environ["SIGNOFF_DIR"])
    return post(folder, EVENT_SETS[args.edges])


if __name__ == "__main__":
    sys.exit(main())
