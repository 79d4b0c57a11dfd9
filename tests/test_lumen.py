"""Tests of the measurement package: true figures on known signals, and a clear
error, never a figure, on bad input."""
import math
import os

import numpy as np
import pytest

from lumen import MeasureError
from lumen.edges import frequency, phase_at, rising_edges, window_mean
from lumen.fit import inl_pct, line_fit, residuals_pct
from lumen.spice import one_figure, parse_figures, read_wrdata
from lumen import post


def square(f, t_end, n=200001, vhigh=1.2, phase=0.1):
    t = np.linspace(0.0, t_end, n)
    v = np.where(((t * f + phase) % 1.0) < 0.5, 0.0, vhigh)
    return t, v


# ---- edges and frequency ------------------------------------------------------------

def test_frequency_of_square_wave():
    t, v = square(1.0e5, 2e-4)
    e = rising_edges(t, v, 0.36, 0.84)
    f, t0, t1 = frequency(e, 3, 10)
    assert f == pytest.approx(1.0e5, rel=1e-4)
    assert t1 > t0


def test_edges_interpolated_on_a_ramp():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.0, 1.0, 0.0, 0.0])
    e = rising_edges(t, v, 0.2, 0.8)
    assert e == pytest.approx([1.5])


def test_hysteresis_ignores_glitch_near_threshold():
    t = np.arange(8.0)
    v = np.array([0.0, 0.6, 0.45, 0.6, 1.0, 0.0, 1.0, 1.0])
    e = rising_edges(t, v, 0.2, 0.8)
    assert len(e) == 2


def test_no_edges_raises():
    t = np.linspace(0, 1e-3, 100)
    e = rising_edges(t, np.zeros_like(t), 0.36, 0.84)
    with pytest.raises(MeasureError, match="no edges"):
        frequency(e, 3, 10)


def test_too_few_edges_raises():
    t, v = square(1.0e5, 5e-5)
    e = rising_edges(t, v, 0.36, 0.84)
    with pytest.raises(MeasureError, match="too few edges"):
        frequency(e, 3, 10)


def test_nan_signal_raises():
    t, v = square(1.0e5, 2e-4)
    v[500] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        rising_edges(t, v, 0.36, 0.84)


def test_window_mean_and_phase():
    t = np.linspace(0, 1, 1001)
    assert window_mean(t, 2 * t, 0.0, 1.0) == pytest.approx(1.0)
    assert window_mean(t, 2 * t, 0.25, 0.75) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        window_mean(t, t, 0.5, 1.5)
    assert phase_at([0.0, 1.0, 3.0], 2.0) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        phase_at([0.0, 1.0], 2.0)


# ---- fit ------------------------------------------------------------------------------

CURRENTS = np.geomspace(20e-9, 2e-6, 7)


def test_straight_line_has_zero_inl():
    f = 5e11 * CURRENTS + 30.0
    a, b = line_fit(CURRENTS, f)
    assert a == pytest.approx(5e11)
    assert b == pytest.approx(30.0, abs=1e-6)
    assert inl_pct(CURRENTS, f) == pytest.approx(0.0, abs=1e-9)


def test_known_bow_reads_as_inl():
    # a compression that grows with current: 1 % at 2 uA
    f = 5e11 * CURRENTS * (1 - 0.01 * CURRENTS / 2e-6)
    r = residuals_pct(CURRENTS, f)
    assert 0.5 < inl_pct(CURRENTS, f) < 2.0
    assert np.max(np.abs(r)) == pytest.approx(inl_pct(CURRENTS, f))


def test_weighted_fit_minimises_weighted_residual():
    rng = np.random.default_rng(7)
    f = 5e11 * CURRENTS * (1 + 0.01 * rng.standard_normal(7))
    a, b = line_fit(CURRENTS, f)
    w = 1 / CURRENTS
    cost = lambda aa, bb: np.sum(w * (f - aa * CURRENTS - bb) ** 2)
    for da, db in [(1e-4 * a, 0), (-1e-4 * a, 0), (0, 1.0), (0, -1.0)]:
        assert cost(a + da, b + db) >= cost(a, b)


@pytest.mark.parametrize("bad", [
    ([1e-8, 2e-8], [1.0, 2.0]),                       # too few points
    ([1e-8, 2e-8, float("nan")], [1.0, 2.0, 3.0]),     # NaN current
    ([1e-8, 2e-8, 3e-8], [1.0, float("nan"), 3.0]),    # failed measure as NaN
    ([1e-8, 0.0, 3e-8], [1.0, 2.0, 3.0]),              # zero current
    ([1e-8, 2e-8, 3e-8], [1.0, 2.0]),                  # shapes differ
    ([1e-8, 1e-8, 3e-8], [1.0, 2.0, 3.0]),             # repeated current
])
def test_fit_rejects_bad_input(bad):
    with pytest.raises(MeasureError):
        inl_pct(*bad)


# ---- ngspice output -------------------------------------------------------------------

def test_parse_figures_and_failed_measure():
    figs = parse_figures("x = 1.5\ny = 2e-3\nnoise line\nx = 2\n")
    assert figs == {"x": [1.5, 2.0], "y": [0.002]}
    with pytest.raises(MeasureError, match="failed"):
        parse_figures("tper = 1e-6\nmeasure tper2 failed!\n")
    with pytest.raises(MeasureError):
        parse_figures("f_3 = nan\n")
    with pytest.raises(MeasureError):
        one_figure(figs, "x")          # printed twice
    with pytest.raises(MeasureError):
        one_figure(figs, "z")          # missing


def test_read_wrdata_forms(tmp_path):
    p = tmp_path / "a.dat"
    p.write_text(" time v(a) v(b)\n 0 1 2\n 1 3 4\n")
    d = read_wrdata(p, ["a", "b"])
    assert list(d["b"]) == [2.0, 4.0]
    q = tmp_path / "b.dat"
    q.write_text(" 0 1 0 2\n 1 3 1 4\n")
    assert list(read_wrdata(q, ["a", "b"])["a"]) == [1.0, 3.0]


@pytest.mark.parametrize("text,match", [
    ("", "no data"),
    (" 0 1 2\n 1 nan 4\n", "NaN"),
    (" 0 1 2\n 1 3\n", "widths"),
    (" 0 1 2\n 1 x 4\n", "not a number"),
    (" 0 1 2 3 4\n", "columns"),
])
def test_read_wrdata_rejects_bad_files(tmp_path, text, match):
    p = tmp_path / "bad.dat"
    p.write_text(text)
    with pytest.raises(MeasureError, match=match):
        read_wrdata(p, ["a", "b"])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        read_wrdata(tmp_path / "none.dat", ["a"])


# ---- a bench's post-processing end to end, on made-up data -----------------------------

def _write_point(d, k, f, vdd=1.2, n=40001, cycles=16):
    t_end = cycles / f
    t = np.linspace(0, t_end, n)
    fout = np.where(((t * f + 0.3) % 1.0) < 0.5, 0.0, vdd)
    ipd = np.full_like(t, 0.8)
    ivdd = np.full_like(t, -30e-6)
    ivref = np.zeros_like(t)
    np.savetxt(d / f"pt{k}.dat", np.column_stack([t, fout, ipd, ivdd, ivref]),
               header="time v(fout) v(ipd) i(vdd) i(vref)", comments="")


def test_transfer_post_end_to_end(tmp_path, monkeypatch, capsys):
    log = []
    for k, i in enumerate(CURRENTS):
        _write_point(tmp_path, k, 5e11 * i)
        log += [f"iph_{k} = {i}", f"tsettle_{k} = 0", f"tend_{k} = 1", f"tstop_{k} = 1", f"periods_{k} = 10", f"vdd_{k} = 1.2", f"vref_{k} = 0.75"]
    (tmp_path / "run.log").write_text("\n".join(log) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["transfer"]) == 0
    out = parse_figures(capsys.readouterr().out)
    assert out["inl_pct"][0] < 0.05
    assert out["power_uw"][0] == pytest.approx(36.0)
    assert out["pd_move_mv"][0] == pytest.approx(0.0, abs=1e-9)


def test_transfer_post_fails_on_dead_point(tmp_path, monkeypatch, capsys):
    log = []
    for k, i in enumerate(CURRENTS):
        _write_point(tmp_path, k, 5e11 * i, cycles=16 if k != 2 else 2)
        log += [f"iph_{k} = {i}", f"tsettle_{k} = 0", f"tend_{k} = 1", f"tstop_{k} = 1", f"periods_{k} = 10", f"vdd_{k} = 1.2", f"vref_{k} = 0.75"]
    (tmp_path / "run.log").write_text("\n".join(log) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["transfer"]) == 1
    captured = capsys.readouterr()
    assert "too few edges" in captured.err
    assert "inl_pct" not in captured.out


def test_post_without_run_dir(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["supply"]) == 1


def test_post_skips_edges_before_tsettle(tmp_path, monkeypatch, capsys):
    # a point whose loops settle late: 16 edges, 6 of them before tsettle, 17 needed
    f = 1e5
    _write_point(tmp_path, 0, f, cycles=16)
    for k, i in enumerate(CURRENTS[1:], start=1):
        _write_point(tmp_path, k, 5e11 * i)
    log = [f"iph_0 = {CURRENTS[0]}", f"tsettle_0 = {6 / f}", "tend_0 = 1", "tstop_0 = 1", "periods_0 = 10", "vdd_0 = 1.2", "vref_0 = 0.75"]
    for k, i in enumerate(CURRENTS[1:], start=1):
        log += [f"iph_{k} = {i}", f"tsettle_{k} = 0", f"tend_{k} = 1", f"tstop_{k} = 1", f"periods_{k} = 10", f"vdd_{k} = 1.2", f"vref_{k} = 0.75"]
    (tmp_path / "run.log").write_text("\n".join(log) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["transfer"]) == 1
    assert "too few edges" in capsys.readouterr().err


def test_post_fails_without_tsettle(tmp_path, monkeypatch, capsys):
    log = []
    for k, i in enumerate(CURRENTS):
        _write_point(tmp_path, k, 5e11 * i)
        log += [f"iph_{k} = {i}", f"tend_{k} = 1", f"tstop_{k} = 1", f"periods_{k} = 10",
                f"vdd_{k} = 1.2", f"vref_{k} = 0.75"]
    (tmp_path / "run.log").write_text("\n".join(log) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["transfer"]) == 1
    assert "tsettle_0" in capsys.readouterr().err


def test_post_fails_on_a_stopped_transient(tmp_path, monkeypatch, capsys):
    log = []
    for k, i in enumerate(CURRENTS):
        _write_point(tmp_path, k, 5e11 * i)
        tend = 0.4 if k == 3 else 1
        log += [f"iph_{k} = {i}", f"tsettle_{k} = 0", f"tend_{k} = {tend}", f"tstop_{k} = 1",
                f"periods_{k} = 10", f"vdd_{k} = 1.2", f"vref_{k} = 0.75"]
    (tmp_path / "run.log").write_text("\n".join(log) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["transfer"]) == 1
    captured = capsys.readouterr()
    assert "point 3: the transient stopped" in captured.err
    assert "inl_pct" not in captured.out
