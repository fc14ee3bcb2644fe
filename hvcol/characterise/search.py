"""Constraint searches by bisection."""
from __future__ import annotations

from dataclasses import dataclass
from typing import Callable

from . import conventions as C


class SearchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Found:
    """The least value seen to pass and the greatest seen to fail, in seconds."""
    value: float
    failed: float
    trials: int
    bracket: tuple[float, float]    # the first bracket searched
    widened: bool

    @property
    def resolution(self) -> float:
        return self.value - self.failed


def _bisect(passes: Callable[[float], bool], low: float, high: float, steps: int,
            seen: dict) -> tuple[float, float]:
    """Halve the bracket steps times; seen records each trial's verdict by value."""
    for _ in range(steps):
        middle = (low + high) / 2
        if _trial(passes, middle, seen):
            high = middle
        else:
            low = middle
    return low, high


def _trial(passes, value: float, seen: dict) -> bool:
    if value not in seen:
        verdict = passes(value)
        if not isinstance(verdict, bool):
            raise SearchError(f"a trial at {value:.4g} s gave {verdict!r}, not a verdict")
        seen[value] = verdict
    return seen[value]


def _holds(passes, low: float, high: float, seen: dict) -> str | None:
    """Where the answer lies outside the bracket, "below" or "above"; None where it lies inside.

    An end is run only when no trial on its side has shown it yet.
    """
    if not any(not ok and value >= low for value, ok in seen.items()):
        if _trial(passes, low, seen):
            return "below"
    if not any(ok and value <= high for value, ok in seen.items()):
        if not _trial(passes, high, seen):
            return "above"
    return None


def least_passing(passes: Callable[[float], bool], bracket: tuple[float, float], steps: int,
                  wide_s: float = C.WIDE_NS * C.TIME, wide_steps: int = C.WIDE_STEPS,
                  floor: float | None = None) -> Found:
    """The least value that passes, for a verdict that passes above some value and fails below.

    The bracket is bisected a fixed count of steps. Where it turns out not to hold the answer,
    it is widened once by wide_s on the side where the answer lies and bisected wide_steps
    times; a bracket that still does not hold it fails. No trial goes below floor, and where
    the floor passes, it is the answer.
    """
    if floor is not None:
        bracket = (max(bracket[0], floor), bracket[1])
    low, high = bracket
    if not low < high or steps < 1 or wide_steps < 1 or wide_s <= 0:
        raise SearchError(f"a search needs a bracket that runs forwards and steps, not "
                          f"{low:.4g} to {high:.4g} s in {steps} and {wide_steps} steps")
    seen: dict[float, bool] = {}
    low, high = _bisect(passes, low, high, steps, seen)
    side = _holds(passes, low, high, seen)
    widened = side is not None

    # the floor passes: nothing less is tried
    if side == "below" and floor is not None and bracket[0] <= floor:
        return Found(floor, floor, len(seen), bracket, False)

    # widen once towards the answer
    if side == "below":
        lowest = bracket[0] - wide_s if floor is None else max(bracket[0] - wide_s, floor)
        low, high = _bisect(passes, lowest, bracket[0], wide_steps, seen)
        if floor is not None and lowest == floor and _trial(passes, floor, seen):
            return Found(floor, floor, len(seen), bracket, True)
    elif side == "above":
        low, high = _bisect(passes, bracket[1], bracket[1] + wide_s, wide_steps, seen)
    if widened and _holds(passes, low, high, seen) is not None:
        raise SearchError(f"the answer lies outside {bracket[0] / C.TIME:.4g} to "
                          f"{bracket[1] / C.TIME:.4g} ns, and outside that widened by "
                          f"{wide_s / C.TIME:g} ns")
    return Found(high, low, len(seen), bracket, widened)


def snake(rows: int, columns: int) -> list[tuple[int, int]]:
    """Grid points in an order where each follows a neighbour: along the rows, turning at each end."""
    return [(i, k if i % 2 == 0 else columns - 1 - k) for i in range(rows) for k in range(columns)]


def warm_bracket(previous: float, ramps_before: tuple[float, ...],
                 ramps_now: tuple[float, ...]) -> tuple[float, float]:
    """A bracket about the neighbour's result: NARROW_NS plus half of each pin's ramp change.

    Moving a ramp by some time moves its crossing of any level by at most half that time
    against its 50 % crossing.
    """
    if len(ramps_before) != len(ramps_now):
        raise SearchError("the neighbouring points have different pins")
    half = C.NARROW_NS * C.TIME + sum(abs(a - b) for a, b in zip(ramps_before, ramps_now)) / 2
    return previous - half, previous + half


def search_table(passes_at: Callable[[tuple[int, int], float], bool],
                 ramps_at: Callable[[tuple[int, int]], tuple[float, ...]], rows: int, columns: int,
                 first: tuple[float, float], report: Callable[[str], None] = print,
                 floor: float | None = None) -> dict:
    """Every point of a table, each warm-started from the point before it in snake order.

    The first point searches the wide bracket `first` in WIDE_STEPS; each later one searches a
    bracket about its neighbour's result in SEARCH_STEPS.
    """
    found = {}
    previous = None
    for point in snake(rows, columns):
        if previous is None:
            bracket, steps = first, C.WIDE_STEPS
        else:
            bracket = warm_bracket(found[previous].value, ramps_at(previous), ramps_at(point))
            steps = C.SEARCH_STEPS
        try:
            found[point] = least_passing(lambda value: passes_at(point, value), bracket, steps,
                                         floor=floor)
        except SearchError as e:
            raise SearchError(f"point {point}: {e}") from None
        f = found[point]
        report(f"point {point}: {f.value / C.TIME * 1e3:.1f} ps in {f.trials} trials"
               + (", widened" if f.widened else ""))
        previous = point
    return found
