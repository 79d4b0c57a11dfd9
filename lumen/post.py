"""Figures of the channel benches, from what their decks wrote in the run folder.

Run by the sign-off tool after each run of a deck (`post = "python3 -m lumen.post BENCH"`),
in the project's root, with SIGNOFF_DIR naming the run folder. benches/points.ctl writes,
for each point k, `pt<k>.dat` and prints `iph_<k> = ...` and the point's settings and
bookkeeping in the log. Each figure is printed as `name = number`; anything that cannot
be measured raises MeasureError and the run fails. `check` only reads the log, for the
benches whose deck prints its own figures.

Every average is over the last `periods_<k>` whole periods of the point, which the deck
ends once they are settled. The average is refused when its two halves differ by more
than HALVES_TOL, when it starts within SETTLE edges of the kick or before tsettle, or when
the deck says that the point reached its time limit unsettled.
"""
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import MeasureError
from .edges import phase_at, rising_edges, window_mean
from .fit import inl_pct, residuals_pct
from .spice import check_log, one_figure, parse_figures, read_wrdata

COLUMNS = {"fout": "v(fout)", "ipd": "v(ipd)", "ivdd": "i(vdd)", "ivref": "i(vref)"}
SETTLE = 3              # edges skipped after the kick
HALVES_TOL = 5e-4       # largest relative difference of the two halves' mean periods
RIPPLE_HZ = 2e6
RIPPLE_RING_PERIODS = 10
RIPPLE_PERIODS_MIN = 10


def _run_dir():
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(d)


def _log_figures(run_dir):
    log = run_dir / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log}: no log")
    text = log.read_text(errors="replace")
    check_log(text)
    return parse_figures(text)


def _points(figs):
    """Indices k of the points the deck announced with iph_<k>."""
    ks = sorted(int(n.split("_", 1)[1]) for n in figs if n.startswith("iph_") and n[4:].isdigit())
    if not ks:
        raise MeasureError("the deck announced no points (iph_<k>)")
    if ks != list(range(len(ks))):
        raise MeasureError(f"points not numbered 0..n-1: {ks}")
    return ks


def settled_window(edges, periods, settle=SETTLE, tsettle=0.0, tol=HALVES_TOL):
    """(f, t0, t1) over the last `periods` whole periods of the edges.

    Refused when the window starts within `settle` edges of the first or before
    tsettle, or when the mean periods of its two halves differ by more than tol.
    """
    edges = np.asarray(edges, dtype=float)
    if periods < 2 or periods % 2:
        raise MeasureError(f"periods must be even and at least two, not {periods}")
    if len(edges) == 0:
        raise MeasureError("no edges: the oscillator did not run")
    first = len(edges) - 1 - periods
    if first < settle:
        raise MeasureError(f"too few edges: {len(edges)} seen, {settle + periods + 1} needed")
    if not np.all(np.diff(edges) > 0):
        raise MeasureError("edge times do not increase")
    t0, tm, t1 = edges[first], edges[first + periods // 2], edges[-1]
    if t0 < tsettle:
        raise MeasureError(f"the average starts at {t0:g} s, before the settling time {tsettle:g} s")
    half = (tm - t0) / (t1 - tm) - 1.0
    if abs(half) > tol:
        raise MeasureError(f"the two halves of the average differ by {half * 100:+.4f} %"
                           f" (at most {tol * 100:g} %): the point is still settling")
    return periods / (t1 - t0), t0, t1


class Point:
    """One transient of the channel: its frequency, photodiode node and supply power."""

    def __init__(self, run_dir, figs, k):
        self.k = k
        self.iph = one_figure(figs, f"iph_{k}")
        if one_figure(figs, f"settled_{k}") != 1:
            tlim = one_figure(figs, f"tlimit_{k}")
            raise MeasureError(f"point {k}: not settled within its limit of {tlim:g} s")
        self.periods = int(one_figure(figs, f"periods_{k}"))
        self.steps = int(one_figure(figs, f"steps_{k}"))
        self.vdd = one_figure(figs, f"vdd_{k}")
        self.vref = one_figure(figs, f"vref_{k}")
        self.tsettle = one_figure(figs, f"tsettle_{k}")
        d = read_wrdata(run_dir / f"pt{k}.dat", COLUMNS)
        self.data = d
        self.edges = rising_edges(d["time"], d["fout"], 0.3 * self.vdd, 0.7 * self.vdd)
        try:
            self.f, t0, t1 = settled_window(self.edges, self.periods, tsettle=self.tsettle)
        except MeasureError as e:
            raise MeasureError(f"point {k}: {e}") from None
        self.window = (t0, t1)
        self._means(t0, t1)

    def _means(self, t0, t1):
        t, d = self.data["time"], self.data
        self.vpd = window_mean(t, d["ipd"], t0, t1)
        inside = (t >= t0) & (t <= t1)
        self.vpd_min = float(np.min(d["ipd"][inside]))
        self.power = power(self.vdd, window_mean(t, d["ivdd"], t0, t1),
                           self.vref, window_mean(t, d["ivref"], t0, t1))

    def over_span(self, span):
        """Mean f over `span` seconds from the first averaged edge, by the edges'
        interpolated phase; the means follow the same window."""
        t0 = self.window[0]
        t1 = t0 + span
        if t1 > self.edges[-1]:
            raise MeasureError(f"point {self.k}: edges end before the span of {span:g} s")
        self.f = (phase_at(self.edges, t1) - phase_at(self.edges, t0)) / span
        self.window = (t0, t1)
        self._means(t0, t1)


def power(vdd, ivdd, vref, ivref):
    """Power drawn from VDD and from the VREF source, from their sources' currents
    (ngspice's sign: current into the source's + terminal, negative when it supplies)."""
    return -(vdd * ivdd + vref * ivref)


def _print(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {value}")
    print(f"{name} = {value:.6g}")


def _all_points(run_dir, need, what):
    """Every point the deck announced, measured; at least `need` of them."""
    figs = _log_figures(run_dir)
    pts = [Point(run_dir, figs, k) for k in _points(figs)]
    if len(pts) < need:
        raise MeasureError(f"{len(pts)} points: {what} needs {need}")
    _print("steps", sum(p.steps for p in pts))
    return figs, pts


def spread_pct(values, ref):
    """(max - min) / ref, in %."""
    v = np.asarray(values, dtype=float)
    return float((v.max() - v.min()) / ref * 100.0)


def pd_move_mv(means):
    """(max - min) of the photodiode node's mean voltages, in mV."""
    return (max(means) - min(means)) * 1e3


def _transfer_points(run_dir):
    _, pts = _all_points(run_dir, 7, "the transfer")
    cur = np.array([p.iph for p in pts])
    freq = np.array([p.f for p in pts])
    for p, r in zip(pts, residuals_pct(cur, freq)):
        _print(f"f_{p.k}", p.f)
        _print(f"resid_pct_{p.k}", r)
    _print("inl_pct", inl_pct(cur, freq))
    return pts, cur


def transfer(run_dir):
    pts, cur = _transfer_points(run_dir)
    _print("pd_move_mv", pd_move_mv([p.vpd for p in pts]))
    top = pts[int(np.argmax(cur))]
    _print("power_uw", top.power * 1e6)


def transfer_low(run_dir):
    _transfer_points(run_dir)


def supply(run_dir):
    _, pts = _all_points(run_dir, 4, "the supply sweep")
    f = np.array([p.f for p in pts])
    for p in pts:
        _print(f"f_{p.k}", p.f)
    _print("shift_pct", spread_pct(f, f.mean()))


def ripple_span(f_ring):
    """The averaging span of the ripple bench: the least whole number of ripple periods,
    at least RIPPLE_PERIODS_MIN, that holds RIPPLE_RING_PERIODS periods of the ring."""
    n = max(RIPPLE_PERIODS_MIN, math.ceil(RIPPLE_RING_PERIODS / f_ring * RIPPLE_HZ - 1e-9))
    return n, n / RIPPLE_HZ


def ripple_shift(f_without, f_with):
    """Worst |f_with / f_without - 1| over the ripple phases, in %."""
    return max(abs(f / f_without - 1.0) for f in f_with) * 100.0


def ripple(run_dir):
    """Point 0 without ripple, points 1.. with ripple at their start phases, each
    averaged over the same span of whole ripple periods, long enough for ten periods of
    the slowest point."""
    figs = _log_figures(run_dir)
    ks = _points(figs)
    if len(ks) < 5:
        raise MeasureError(f"{len(ks)} points: the ripple bench needs one without and four with")
    if one_figure(figs, "ripple_0") != 0 or any(one_figure(figs, f"ripple_{k}") == 0 for k in ks[1:]):
        raise MeasureError("point 0 must be without ripple and the others with it")
    pts = [Point(run_dir, figs, k) for k in ks]
    _print("steps", sum(p.steps for p in pts))
    n_rip, span = ripple_span(min(p.f for p in pts))
    for p in pts:
        if span * p.f < RIPPLE_RING_PERIODS * (1 - 1e-9):
            raise MeasureError(f"point {p.k}: the span of {n_rip} ripple periods holds"
                               f" {span * p.f:.2f} ring periods, fewer than {RIPPLE_RING_PERIODS}")
        p.over_span(span)
        _print(f"f_{p.k}", p.f)
    _print("ripple_periods", n_rip)
    _print("ring_periods", span * pts[0].f)
    _print("shift_pct", ripple_shift(pts[0].f, [p.f for p in pts[1:]]))


def drift_pct(temps, freqs):
    """(max - min) of f over the temperatures, over f at 27 C, in %."""
    temps = np.asarray(temps, dtype=float)
    at27 = np.flatnonzero(np.abs(temps - 27.0) < 0.01)
    if len(at27) != 1:
        raise MeasureError("drift needs its temperatures to hold 27 C once")
    return spread_pct(freqs, np.asarray(freqs, dtype=float)[at27[0]])


def drift(run_dir):
    figs, pts = _all_points(run_dir, 5, "drift")
    temps = [one_figure(figs, f"temp_{p.k}") for p in pts]
    f = [p.f for p in pts]
    for p in pts:
        _print(f"f_{p.k}", p.f)
    _print("drift_pct", drift_pct(temps, f))


def overload(run_dir):
    """Over-range points only (the full-scale point is transfer's). The reading stays
    below a quarter of the slowest counter clock, and the photodiode node above 0.3 V."""
    figs, pts = _all_points(run_dir, 3, "the overload bench")
    clk_min = one_figure(figs, "clk_min_hz")
    for p in pts:
        _print(f"f_{p.k}", p.f)
        _print(f"power_uw_{p.k}", p.power * 1e6)
    f = [p.f for p in pts]
    _print("over_monotonic", float(all(b >= a * (1 - 1e-3) for a, b in zip(f, f[1:]))))
    _print("clk4_margin", (clk_min / 4.0) / max(f))
    _print("ipd_min_v", min(p.vpd_min for p in pts))


SETTLE_TOL = 0.01      # a period within 1 % of the settled one


def settle_time(edges, f_settled, t90, tol=SETTLE_TOL):
    """Time from t90 until every later period is within tol of 1/f_settled: the end of
    the last period that ends after t90 and is off by more, or t90 if there is none."""
    edges = np.asarray(edges, dtype=float)
    periods = np.diff(edges)
    bad = (np.abs(periods * f_settled - 1.0) > tol) & (edges[1:] > t90)
    if not np.any(bad):
        return 0.0
    return float(edges[1:][bad][-1] - t90)


def startup(run_dir):
    """Each point powered up from zero: the time until FOUT's period stays within 1 %
    of its settled value, from VREF at 90 %; the worse of the points."""
    figs, pts = _all_points(run_dir, 2, "the start-up bench")
    t90 = one_figure(figs, "t90")
    worst = 0.0
    for p in pts:
        s = settle_time(p.edges, p.f, t90) * 1e6
        _print(f"f_{p.k}", p.f)
        _print(f"vpd_{p.k}", p.vpd)
        _print(f"settle_us_{p.k}", s)
        worst = max(worst, s)
    _print("settle_us", worst)


def ring_inl(figs, points=7):
    """inl_pct of the ring bench's (is_k, f_k) pairs: every one of the points is needed."""
    cur, freq = [], []
    for k in range(points):
        if f"is_{k}" not in figs or f"f_{k}" not in figs:
            raise MeasureError(f"ring point {k} has no is_{k} and f_{k}: every point is needed")
        cur.append(figs[f"is_{k}"][0])
        freq.append(figs[f"f_{k}"][0])
    return inl_pct(cur, freq)


def ring(run_dir):
    _print("inl_pct", ring_inl(_log_figures(run_dir)))


def check(run_dir):
    """For decks that print their own figures: the log must show no fallback."""
    _log_figures(run_dir)


BENCHES = {"transfer": transfer, "transfer_low": transfer_low, "supply": supply,
           "ripple": ripple, "drift": drift, "overload": overload, "startup": startup,
           "ring": ring, "check": check}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m lumen.post")
    ap.add_argument("bench", choices=sorted(BENCHES))
    args = ap.parse_args(argv)
    try:
        BENCHES[args.bench](_run_dir())
    except MeasureError as e:
        print(f"lumen: {args.bench}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
