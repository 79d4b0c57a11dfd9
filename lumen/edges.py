"""Edges and frequency of a simulated pulse train, by count of periods."""
import numpy as np

from . import MeasureError


def rising_edges(time, v, low, high):
    """Times at which v rises through the middle of [low, high], with hysteresis:
    an edge counts once v has been below `low` since the last edge. The time is
    interpolated linearly at the mid level between the two samples that straddle it.
    """
    time = np.asarray(time, dtype=float)
    v = np.asarray(v, dtype=float)
    if time.shape != v.shape or time.ndim != 1:
        raise MeasureError("time and signal differ in shape")
    if len(time) < 2:
        raise MeasureError("fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(v))):
        raise MeasureError("signal holds NaN or infinity")
    if not low < high:
        raise MeasureError("hysteresis band is empty")
    mid = 0.5 * (low + high)
    edges = []
    armed = v[0] < low
    for k in range(1, len(v)):
        if v[k] < low:
            armed = True
        elif armed and v[k - 1] < mid <= v[k]:
            t0, t1 = time[k - 1], time[k]
            edges.append(t0 + (mid - v[k - 1]) * (t1 - t0) / (v[k] - v[k - 1]))
            armed = False
    return np.array(edges)


def frequency(edges, settle, periods):
    """Mean frequency over `periods` whole periods after skipping `settle` edges.

    Needs settle + periods + 1 edges; raises MeasureError with fewer.
    Returns (f, t_start, t_end) of the averaging window.
    """
    edges = np.asarray(edges, dtype=float)
    need = settle + periods + 1
    if periods < 1:
        raise MeasureError("periods must be at least one")
    if len(edges) == 0:
        raise MeasureError("no edges: the oscillator did not run")
    if len(edges) < need:
        raise MeasureError(f"too few edges: {len(edges)} seen, {need} needed")
    if not np.all(np.isfinite(edges)):
        raise MeasureError("edge times hold NaN")
    t0 = edges[settle]
    t1 = edges[settle + periods]
    if not t1 > t0:
        raise MeasureError("edge times do not increase")
    return periods / (t1 - t0), t0, t1


def window_mean(time, v, t0, t1):
    """Time average of v over [t0, t1] (trapezoids on the simulator's own steps)."""
    time = np.asarray(time, dtype=float)
    v = np.asarray(v, dtype=float)
    if not (time[0] <= t0 < t1 <= time[-1]):
        raise MeasureError("averaging window outside the data")
    if not (np.all(np.isfinite(v))):
        raise MeasureError("signal holds NaN")
    inside = (time > t0) & (time < t1)
    t = np.concatenate(([t0], time[inside], [t1]))
    y = np.concatenate(([np.interp(t0, time, v)], v[inside], [np.interp(t1, time, v)]))
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)) / (t1 - t0))


def phase_at(edges, t):
    """Phase of the pulse train at time t, in periods: k at the k-th edge, linear
    between edges. t must lie between the first and the last edge."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2:
        raise MeasureError("too few edges for a phase")
    if not (edges[0] <= t <= edges[-1]):
        raise MeasureError("time outside the edges")
    return float(np.interp(t, edges, np.arange(len(edges), dtype=float)))
