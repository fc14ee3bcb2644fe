"""Waveform measurements."""
from __future__ import annotations

import numpy as np


class MeasureError(ValueError):
    pass


def crossing(t, v, level: float, sense: str, after: float = 0.0) -> float:
    """First time after `after` at which v passes level, rising or falling."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if sense not in ("rise", "fall"):
        raise MeasureError(f"sense {sense!r} is neither rise nor fall")
    d = v - level if sense == "rise" else level - v

    # find the first sample pair that goes from below to at or above the level
    start = int(np.searchsorted(t, after, side="left"))
    start = max(start, 1)
    hits = np.nonzero((d[start - 1:-1] < 0) & (d[start:] >= 0))[0]
    if hits.size == 0:
        raise MeasureError(f"no {sense} crossing of {level:.4g} V after {after:.4g} s")
    k = start + int(hits[0])

    # interpolate between the two samples
    t0, t1, d0, d1 = t[k - 1], t[k], d[k - 1], d[k]
    return float(t0 + (t1 - t0) * (-d0) / (d1 - d0))


def edge(t, vin, vout, vdd: float, in_sense: str, out_sense: str, after: float,
         low: float, high: float) -> tuple[float, float]:
    """Delay at 50 % of VDD and output slew between low and high shares of VDD."""
    t_in = crossing(t, vin, 0.5 * vdd, in_sense, after)
    t_out = crossing(t, vout, 0.5 * vdd, out_sense, after)
    begins, ends = span(t, vout, vdd, out_sense, after, low, high)
    return t_out - t_in, ends - begins


def span(t, v, vdd: float, sense: str, after: float, low: float, high: float) -> tuple[float, float]:
    """Times at which an edge passes its first and its last slew threshold."""
    if sense == "rise":
        begins, ends = crossing(t, v, low * vdd, "rise", after), crossing(t, v, high * vdd, "rise", after)
    else:
        begins, ends = crossing(t, v, high * vdd, "fall", after), crossing(t, v, low * vdd, "fall", after)
    if ends <= begins:
        raise MeasureError(f"output slew {ends - begins:.4g} s is not positive")
    return begins, ends


def longest_step(t, t0: float, t1: float) -> float:
    """The longest time step of a run that overlaps t0 to t1."""
    t = np.asarray(t, dtype=float)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"span {t0:.4g} to {t1:.4g} s lies outside the run ({t[0]:.4g} to {t[-1]:.4g} s)")
    first = max(int(np.searchsorted(t, t0, side="right")) - 1, 0)
    last = int(np.searchsorted(t, t1, side="left"))
    return float(np.max(np.diff(t[first:last + 1])))


def settled(t, v, target: float, tolerance: float, at: float) -> float:
    """The value at time `at`, which must lie within tolerance of target."""
    value = value_at(t, v, at)
    if abs(value - target) > tolerance:
        raise MeasureError(f"not settled at {at:.4g} s: {value:.4g} V against {target:.4g} V "
                           f"(tolerance {tolerance:.3g} V)")
    return value


def value_at(t, v, at: float) -> float:
    t = np.asarray(t, dtype=float)
    if not t[0] <= at <= t[-1]:
        raise MeasureError(f"time {at:.4g} s lies outside the run ({t[0]:.4g} to {t[-1]:.4g} s)")
    return float(np.interp(at, t, np.asarray(v, dtype=float)))


def integral(t, y, t0: float, t1: float) -> float:
    """Trapezoid integral of y from t0 to t1, both ends interpolated."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"window {t0:.4g} to {t1:.4g} s lies outside the run ({t[0]:.4g} to {t[-1]:.4g} s)")
    inside = (t > t0) & (t < t1)
    ts = np.concatenate(([t0], t[inside], [t1]))
    ys = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.sum(0.5 * (ys[1:] + ys[:-1]) * np.diff(ts)))


def change(t, v, t0: float, t1: float) -> float:
    """v at t1 less v at t0, both interpolated."""
    if not t0 < t1:
        raise MeasureError(f"window {t0:.4g} to {t1:.4g} s does not run forwards")
    return value_at(t, v, t1) - value_at(t, v, t0)
