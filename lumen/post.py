"""Figures of the channel benches, from what their decks wrote in the run folder.

Run by the sign-off tool after each run of a deck (`post = "python3 -m lumen.post BENCH"`),
in the project's root, with SIGNOFF_DIR naming the run folder. A deck writes, for each
point k, `pt<k>.dat` (ngspice wrdata with wr_singlescale and wr_vecnames: time, then
the vectors named in COLUMNS) and prints `iph_<k> = ...`, the time its loops need to
settle (`tsettle_<k>`) and the point's own settings (`vdd_<k>`, `temp_<k>`,
`ripple_<k>`) in its log. Each bench's figures are printed as
`name = number`; anything that cannot be measured raises MeasureError and the run fails.

Every average is over whole periods, by count: `settle` edges are skipped after the
kick, and every edge before the point's tsettle, then the point's `periods_<k>` periods
are averaged (the deck runs long enough for both and the
count is checked here).
"""
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import MeasureError
from .edges import frequency, phase_at, rising_edges, window_mean
from .fit import inl_pct, residuals_pct
from .spice import one_figure, parse_figures, read_wrdata

COLUMNS = ["fout", "ipd", "ivdd", "ivref"]
SETTLE = 3      # edges skipped after the kick
RIPPLE_HZ = 2e6


def _run_dir():
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(d)


def _log_figures(run_dir):
    log = run_dir / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log}: no log")
    return parse_figures(log.read_text(errors="replace"))


def _points(figs):
    """Indices k of the points the deck announced with iph_<k>."""
    ks = sorted(int(n.split("_", 1)[1]) for n in figs if n.startswith("iph_") and n[4:].isdigit())
    if not ks:
        raise MeasureError("the deck announced no points (iph_<k>)")
    if ks != list(range(len(ks))):
        raise MeasureError(f"points not numbered 0..n-1: {ks}")
    return ks


class Point:
    """One transient of the channel: its frequency, photodiode node and supply power."""

    def __init__(self, run_dir, figs, k, settle=SETTLE, span=None):
        self.k = k
        self.iph = one_figure(figs, f"iph_{k}")
        tend, tstop = one_figure(figs, f"tend_{k}"), one_figure(figs, f"tstop_{k}")
        if not tend >= 0.999 * tstop:
            raise MeasureError(f"point {k}: the transient stopped at {tend:g} s of {tstop:g} s")
        periods = int(one_figure(figs, f"periods_{k}"))
        self.periods = periods
        self.vdd = one_figure(figs, f"vdd_{k}")
        self.vref = one_figure(figs, f"vref_{k}")
        d = read_wrdata(run_dir / f"pt{k}.dat", COLUMNS)
        t, fout = d["time"], d["fout"]
        self.tsettle = one_figure(figs, f"tsettle_{k}")
        self.edges = rising_edges(t, fout, 0.3 * self.vdd, 0.7 * self.vdd)
        settle = max(settle, int(np.count_nonzero(self.edges < self.tsettle)))
        self.f, t0, t1 = frequency(self.edges, settle, periods)
        if span is not None:
            # mean frequency over a fixed span (a whole number of ripple periods)
            # from the first averaged edge, by the interpolated phase of the edges
            t1 = t0 + span
            if t1 > self.edges[-1]:
                raise MeasureError(f"point {k}: edges end before the span of {span:g} s")
            self.f = (phase_at(self.edges, t1) - phase_at(self.edges, t0)) / span
        self.window = (t0, t1)
        self.vpd = window_mean(t, d["ipd"], t0, t1)
        self.power = -(self.vdd * window_mean(t, d["ivdd"], t0, t1)
                       + self.vref * window_mean(t, d["ivref"], t0, t1))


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
    return pts


def transfer(run_dir):
    pts = _all_points(run_dir, 7, "the transfer")
    cur = np.array([p.iph for p in pts])
    freq = np.array([p.f for p in pts])
    for p, r in zip(pts, residuals_pct(cur, freq)):
        _print(f"f_{p.k}", p.f)
        _print(f"resid_pct_{p.k}", r)
    _print("inl_pct", inl_pct(cur, freq))
    vpd = [p.vpd for p in pts]
    _print("pd_move_mv", (max(vpd) - min(vpd)) * 1e3)
    top = pts[int(np.argmax(cur))]
    _print("power_uw", top.power * 1e6)


def supply(run_dir):
    pts = _all_points(run_dir, 4, "the supply sweep")
    f = np.array([p.f for p in pts])
    for p in pts:
        _print(f"f_{p.k}", p.f)
    _print("shift_pct", (f.max() - f.min()) / f.mean() * 100.0)


def ripple(run_dir):
    """Point 0 without ripple, points 1.. with ripple at their start phases. Each mean
    is taken over the least whole number of ripple periods that holds point 0's
    averaged number of ring periods (periods_0), and at least ten."""
    figs = _log_figures(run_dir)
    ks = _points(figs)
    if len(ks) < 5:
        raise MeasureError(f"{len(ks)} points: the ripple bench needs one without and four with")
    if one_figure(figs, "ripple_0") != 0 or any(one_figure(figs, f"ripple_{k}") == 0 for k in ks[1:]):
        raise MeasureError("point 0 must be without ripple and the others with it")
    ref = Point(run_dir, figs, 0)
    n_rip = max(10, math.ceil(ref.periods / ref.f * RIPPLE_HZ))
    span = n_rip / RIPPLE_HZ
    base = Point(run_dir, figs, 0, span=span)
    worst = 0.0
    _print("f_0", base.f)
    for k in ks[1:]:
        p = Point(run_dir, figs, k, span=span)
        _print(f"f_{k}", p.f)
        worst = max(worst, abs(p.f / base.f - 1.0) * 100.0)
    _print("ripple_periods", n_rip)
    _print("shift_pct", worst)


def drift(run_dir):
    figs = _log_figures(run_dir)
    pts = _all_points(run_dir, 5, "drift")
    temps = np.array([one_figure(figs, f"temp_{p.k}") for p in pts])
    at27 = np.flatnonzero(np.abs(temps - 27.0) < 0.01)
    if len(at27) != 1:
        raise MeasureError("drift needs five temperatures including 27 C once")
    f = np.array([p.f for p in pts])
    for p in pts:
        _print(f"f_{p.k}", p.f)
    f27 = f[at27[0]]
    _print("drift_pct", (f.max() - f.min()) / f27 * 100.0)


def overload(run_dir):
    """Point 0 at full scale (2 uA), then the over-range points. The reading stays
    over-range (above full scale) and below a quarter of the slowest counter clock."""
    figs = _log_figures(run_dir)
    pts = _all_points(run_dir, 2, "the overload bench")
    clk_min = one_figure(figs, "clk_min_hz")
    full = pts[0]
    for p in pts:
        _print(f"f_{p.k}", p.f)
        _print(f"power_uw_{p.k}", p.power * 1e6)
    over = [p.f for p in pts[1:]]
    _print("over_margin", min(over) / full.f)
    _print("clk4_margin", (clk_min / 4.0) / max(over))


BENCHES = {"transfer": transfer, "transfer_low": transfer, "supply": supply,
           "ripple": ripple, "drift": drift, "overload": overload}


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
