"""Waveform measures: edges, settling and peaks on sampled transients."""

import sys

import numpy as np


class MeasureError(ValueError):
    pass


def crossing(t, v, level, rising=True, after=0.0):
    """First time after `after` at which v crosses `level` in the given direction."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    above = v > level
    step = np.flatnonzero((above[1:] != above[:-1]) & (t[1:] > after))
    for index in step:
        if above[index + 1] == rising:
            span = v[index + 1] - v[index]
            share = (level - v[index]) / span if span else 0.0
            return t[index] + share * (t[index + 1] - t[index])
    edge = "rising" if rising else "falling"
    raise MeasureError(f"no {edge} crossing of {level} after {after}")


def window_mean(t, v, start, stop):
    """Time-weighted mean of v over [start, stop]."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    inside = (t >= start) & (t <= stop)
    if stop <= start or np.count_nonzero(inside) < 2:
        raise MeasureError(f"window {start} to {stop} holds fewer than two points")
    return float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def flat_mean(t, v, start, stop, drift):
    """Mean of v over [start, stop], which must stay within `drift` peak to peak."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    mean = window_mean(t, v, start, stop)
    spread = float(np.ptp(v[(t >= start) & (t <= stop)]))
    if spread > drift:
        raise MeasureError(f"window {start} to {stop} moves {spread:.4g}, more than {drift:.4g}")
    return mean


def settling_time(t, v, start, stop, final, tolerance):
    """Time from `start` until v stays within `tolerance` (relative) of `final` up to `stop`."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"window {start} to {stop} holds fewer than two points")
    band = abs(final) * tolerance
    times = t[inside]
    outside = np.abs(v[inside] - final) > band
    if outside[-1]:
        raise MeasureError(f"not settled within {tolerance:.1%} of {final} by {stop}")
    if not outside.any():
        return 0.0
    last = np.flatnonzero(outside)[-1]
    return float(times[last + 1] - start)


def report(figures, problems):
    """Print each figure as `name = value` for signoff, and each missing one on stderr."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    # A figure that could not be taken is left out, so its row fails as not measured.
    for name, reason in problems.items():
        print(f"{name} not measured: {reason}", file=sys.stderr)
