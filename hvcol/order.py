"""Segment turn-on order."""
from __future__ import annotations

import math
from dataclasses import dataclass

# Half the designed segment spacing at each corner (doc/coldrv.md, designed order)
GAP_FRACTION = 0.5
DESIGNED_SPACING_PS = {"tt": 329.0, "ss": 501.0}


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


def gap_bound_ps(corner: str) -> float:
    """Least allowed gap at a corner."""
    if corner not in DESIGNED_SPACING_PS:
        raise OrderError(f"no designed spacing for corner {corner!r}")
    return GAP_FRACTION * DESIGNED_SPACING_PS[corner]


@dataclass(frozen=True)
class Verdict:
    least_gap_ps: float
    bound_ps: float

    @property
    def met(self) -> bool:
        return self.least_gap_ps >= self.bound_ps


def judge(gaps_ps: list[float], corner: str) -> Verdict:
    """The least signed gap against the corner's bound."""
    if not gaps_ps:
        raise OrderError("no gap to judge")
    return Verdict(min(gaps_ps), gap_bound_ps(corner))
