"""Tests of the measurement package: known answers for every figure it prints, and a
clear error, never a figure, on bad input."""
import numpy as np
import pytest

from lumen import MeasureError
from lumen import post
from lumen.edges import frequency, phase_at, rising_edges, window_mean
from lumen.fit import inl_pct, line_fit, residuals_pct
from lumen.spice import check_log, one_figure, parse_figures, read_wrdata

HEADER = "time v(fout) v(ipd) i(vdd) i(vref)"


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
    assert rising_edges(t, v, 0.2, 0.8) == pytest.approx([1.5])


def test_hysteresis_ignores_glitch_near_threshold():
    t = np.arange(8.0)
    v = np.array([0.0, 0.6, 0.45, 0.6, 1.0, 0.0, 1.0, 1.0])
    assert len(rising_edges(t, v, 0.2, 0.8)) == 2


def test_no_edges_raises():
    t = np.linspace(0, 1e-3, 100)
    e = rising_edges(t, np.zeros_like(t), 0.36, 0.84)
    with pytest.raises(MeasureError, match="no edges"):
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


# ---- the settled average --------------------------------------------------------------

def edges_of(periods):
    return np.concatenate(([0.0], np.cumsum(periods)))


def test_settled_window_of_a_steady_train():
    e = edges_of(np.full(12, 1e-5))
    f, t0, t1 = post.settled_window(e, 4)
    assert f == pytest.approx(1e5, rel=1e-12)
    assert (t0, t1) == pytest.approx((8e-5, 1.2e-4))


def test_settled_window_refuses_a_ringing_average():
    # f rings by +-0.5 % at a tenth of its own rate: the halves of a 4-period
    # window differ by far more than 0.05 %
    k = np.arange(14)
    e = edges_of(1e-6 * (1 + 0.005 * np.sin(2 * np.pi * k / 10)))
    with pytest.raises(MeasureError, match="halves"):
        post.settled_window(e, 4)


def test_settled_window_takes_a_ringing_signal_once_it_has_decayed():
    k = np.arange(60)
    e = edges_of(1e-6 * (1 + 0.005 * np.exp(-k / 4.0) * np.sin(2 * np.pi * k / 10)))
    f, _, _ = post.settled_window(e, 4)
    assert f == pytest.approx(1e6, rel=1e-5)


def test_settled_window_refuses_a_drift_and_an_early_start():
    e = edges_of(1e-5 * (1 + 0.002 * np.arange(12)))
    with pytest.raises(MeasureError, match="halves"):
        post.settled_window(e, 4)
    e = edges_of(np.full(12, 1e-5))
    with pytest.raises(MeasureError, match="before the settling time"):
        post.settled_window(e, 4, tsettle=1e-4)
    with pytest.raises(MeasureError, match="too few edges"):
        post.settled_window(e[:6], 4)
    with pytest.raises(MeasureError, match="even"):
        post.settled_window(e, 3)


# ---- fit ------------------------------------------------------------------------------

CURRENTS = np.geomspace(20e-9, 2e-6, 7)


def test_straight_line_has_zero_inl():
    f = 5e11 * CURRENTS + 30.0
    a, b = line_fit(CURRENTS, f)
    assert a == pytest.approx(5e11)
    assert b == pytest.approx(30.0, abs=1e-6)
    assert inl_pct(CURRENTS, f) == pytest.approx(0.0, abs=1e-9)


def test_inl_matches_an_independent_weighted_fit():
    # a compression of 1 % at 2 uA; numpy's polyfit weighs residuals by w, so
    # sqrt(1/I) gives the weight 1/I on each squared residual
    f = 5e11 * CURRENTS * (1 - 0.01 * CURRENTS / 2e-6)
    a, b = np.polyfit(CURRENTS, f, 1, w=np.sqrt(1 / CURRENTS))
    want = (f - (a * CURRENTS + b)) / (a * CURRENTS) * 100
    assert residuals_pct(CURRENTS, f) == pytest.approx(want, rel=1e-7, abs=1e-9)
    assert inl_pct(CURRENTS, f) == pytest.approx(np.max(np.abs(want)), rel=1e-7)
    # the compression bows the middle above the line and the ends below it
    r = residuals_pct(CURRENTS, f)
    assert r[3] > 0 and r[-1] < 0


def test_inl_of_one_high_point_has_its_sign():
    f = 5e11 * CURRENTS + 30.0
    f[3] *= 1.02
    r = residuals_pct(CURRENTS, f)
    assert r[3] > 1.5 and np.argmax(np.abs(r)) == 3


@pytest.mark.parametrize("bad", [
    ([1e-8, 2e-8], [1.0, 2.0]),
    ([1e-8, 2e-8, float("nan")], [1.0, 2.0, 3.0]),
    ([1e-8, 2e-8, 3e-8], [1.0, float("nan"), 3.0]),
    ([1e-8, 0.0, 3e-8], [1.0, 2.0, 3.0]),
    ([1e-8, 2e-8, 3e-8], [1.0, 2.0]),
    ([1e-8, 1e-8, 3e-8], [1.0, 2.0, 3.0]),
])
def test_fit_rejects_bad_input(bad):
    with pytest.raises(MeasureError):
        inl_pct(*bad)


# ---- the other figures, known answers -------------------------------------------------

def test_spread_pct_in_both_orders():
    f = [100.0, 101.0, 99.0, 100.5]
    want = 2.0 / np.mean(f) * 100
    assert post.spread_pct(f, np.mean(f)) == pytest.approx(want)
    assert post.spread_pct(f[::-1], np.mean(f)) == pytest.approx(want)


def test_ripple_shift_takes_the_worst_phase_in_both_orders():
    assert post.ripple_shift(100.0, [100.1, 99.8, 100.05]) == pytest.approx(0.2)
    assert post.ripple_shift(100.0, [100.05, 99.8, 100.1]) == pytest.approx(0.2)
    assert post.ripple_shift(100.0, [99.7, 100.1]) == pytest.approx(0.3)


def test_ripple_span_holds_ten_ring_periods_in_whole_ripple_periods():
    assert post.ripple_span(1e5) == (200, pytest.approx(1e-4))
    n, span = post.ripple_span(1.1e5)
    assert n == 182 and span * 1.1e5 >= 10
    assert post.ripple_span(1e7)[0] == 10


def test_drift_pct_finds_27_c_by_value():
    temps = [85.0, 27.0, -40.0, 55.0, 0.0]
    f = [99.0, 100.0, 102.0, 100.5, 101.0]
    assert post.drift_pct(temps, f) == pytest.approx(3.0)
    assert post.drift_pct(temps[::-1], f[::-1]) == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        post.drift_pct([0.0, 85.0], [1.0, 2.0])


def test_pd_move_and_power_known_answers():
    assert post.pd_move_mv([0.755, 0.75, 0.76]) == pytest.approx(10.0)
    # 1.2 V x 30 uA from VDD plus 0.75 V x 2 uA from VREF
    assert post.power(1.2, -30e-6, 0.75, -2e-6) == pytest.approx(37.5e-6)


# ---- ngspice output -------------------------------------------------------------------

def test_parse_figures_and_failed_measure():
    figs = parse_figures("x = 1.5\ny = 2e-3\nnoise line\nx = 2\n")
    assert figs == {"x": [1.5, 2.0], "y": [0.002]}
    with pytest.raises(MeasureError, match="failed"):
        parse_figures("tper = 1e-6\nmeasure tper2 failed!\n")
    with pytest.raises(MeasureError):
        parse_figures("f_3 = nan\n")
    with pytest.raises(MeasureError):
        one_figure(figs, "x")
    with pytest.raises(MeasureError):
        one_figure(figs, "z")


def test_check_log_refuses_the_transient_operating_point():
    check_log("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    with pytest.raises(MeasureError, match="transient operating point"):
        check_log("Warning: source stepping failed\nNote: Transient op started\n"
                  "Note: Transient op finished successfully\n")


def test_read_wrdata_by_column_name(tmp_path):
    p = tmp_path / "a.dat"
    p.write_text(" time v(a) i(b)\n 0 1 2\n 1 3 4\n")
    d = read_wrdata(p, {"a": "v(a)", "b": "i(b)"})
    assert list(d["b"]) == [2.0, 4.0] and list(d["a"]) == [1.0, 3.0]
    with pytest.raises(MeasureError, match="columns"):
        read_wrdata(p, {"b": "i(b)", "a": "v(a)"})


@pytest.mark.parametrize("text,match", [
    ("", "empty"),
    (" time v(a) i(b)\n", "no data"),
    (" 0 1 2\n 1 3 4\n", "columns"),
    (" time v(a) i(b)\n 0 1 2\n 1 nan 4\n", "NaN"),
    (" time v(a) i(b)\n 0 1 2\n 1 3\n", "widths"),
    (" time v(a) i(b)\n 0 1 2\n 1 x 4\n", "not a number"),
    (" time v(a) i(b)\n 1 1 2\n 0 3 4\n", "backwards"),
])
def test_read_wrdata_rejects_bad_files(tmp_path, text, match):
    p = tmp_path / "bad.dat"
    p.write_text(text)
    with pytest.raises(MeasureError, match=match):
        read_wrdata(p, {"a": "v(a)", "b": "i(b)"})


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        read_wrdata(tmp_path / "none.dat", {"a": "v(a)"})


# ---- a bench's post-processing end to end, on made-up data -----------------------------

def write_point(d, k, f, vdd=1.2, cycles=16, n_per=400, vpd=0.8, ivdd=-30e-6, ivref=0.0):
    t_end = cycles / f
    t = np.linspace(0, t_end, cycles * n_per + 1)
    # steep but finite edges, so that interpolated edge times are exact
    fout = vdd * np.clip(0.5 + 8 * np.sin(2 * np.pi * (t * f - 0.2)), 0.0, 1.0)
    cols = [t, fout, np.full_like(t, vpd), np.full_like(t, ivdd), np.full_like(t, ivref)]
    np.savetxt(d / f"pt{k}.dat", np.column_stack(cols), header=HEADER, comments="")


def point_log(k, iph, periods=4, settled=1, vdd=1.2, extra=()):
    return [f"iph_{k} = {iph}", f"tsettle_{k} = 0", f"periods_{k} = {periods}",
            f"tlimit_{k} = 1", f"tend_{k} = 1", f"steps_{k} = 100", f"edges_{k} = 16",
            f"settled_{k} = {settled}", f"vdd_{k} = {vdd}", "vref_%d = 0.75" % k, *extra]


def run_post(tmp_path, monkeypatch, log, bench):
    (tmp_path / "run.log").write_text("\n".join(log) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return post.main([bench])


def test_transfer_post_end_to_end(tmp_path, monkeypatch, capsys):
    log = []
    for k, i in enumerate(CURRENTS):
        write_point(tmp_path, k, 5e11 * i, vpd=0.75 + 0.001 * k, ivref=-2e-6)
        log += point_log(k, i)
    assert run_post(tmp_path, monkeypatch, log, "transfer") == 0
    out = parse_figures(capsys.readouterr().out)
    assert out["inl_pct"][0] < 0.01
    assert out["power_uw"][0] == pytest.approx(37.5)
    assert out["pd_move_mv"][0] == pytest.approx(6.0)
    assert out["steps"][0] == 700


def test_transfer_post_fails_on_a_dead_or_unsettled_point(tmp_path, monkeypatch, capsys):
    log = []
    for k, i in enumerate(CURRENTS):
        write_point(tmp_path, k, 5e11 * i, cycles=16 if k != 2 else 2)
        log += point_log(k, i)
    assert run_post(tmp_path, monkeypatch, log, "transfer") == 1
    captured = capsys.readouterr()
    assert "too few edges" in captured.err and "inl_pct" not in captured.out
    log = []
    for k, i in enumerate(CURRENTS):
        write_point(tmp_path, k, 5e11 * i)
        log += point_log(k, i, settled=0 if k == 5 else 1)
    assert run_post(tmp_path, monkeypatch, log, "transfer") == 1
    assert "point 5: not settled" in capsys.readouterr().err


def test_post_fails_on_the_fallback_and_without_run_dir(tmp_path, monkeypatch, capsys):
    log = ["Note: Transient op started"]
    for k, i in enumerate(CURRENTS):
        write_point(tmp_path, k, 5e11 * i)
        log += point_log(k, i)
    assert run_post(tmp_path, monkeypatch, log, "transfer") == 1
    assert "transient operating point" in capsys.readouterr().err
    assert run_post(tmp_path, monkeypatch, ["x = 1"], "check") == 0
    assert run_post(tmp_path, monkeypatch, ["Note: Transient op started"], "check") == 1
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["supply"]) == 1


def test_supply_post_known_answer(tmp_path, monkeypatch, capsys):
    f = [1.00e5, 1.01e5, 0.99e5, 1.005e5]
    log = []
    for k, fk in enumerate(f):
        write_point(tmp_path, k, fk)
        log += point_log(k, 200e-9)
    assert run_post(tmp_path, monkeypatch, log, "supply") == 0
    out = parse_figures(capsys.readouterr().out)
    assert out["shift_pct"][0] == pytest.approx(2e3 / np.mean(f) * 100, rel=1e-5)


def test_drift_post_known_answer(tmp_path, monkeypatch, capsys):
    temps = [-40, 0, 27, 55, 85]
    f = [1.02e5, 1.01e5, 1.00e5, 1.005e5, 0.99e5]
    log = []
    for k, (tk, fk) in enumerate(zip(temps, f)):
        write_point(tmp_path, k, fk)
        log += point_log(k, 200e-9, extra=[f"temp_{k} = {tk}"])
    assert run_post(tmp_path, monkeypatch, log, "drift") == 0
    assert parse_figures(capsys.readouterr().out)["drift_pct"][0] == pytest.approx(3.0, rel=1e-5)


def ripple_run(tmp_path, cycles, periods):
    f = [1.0e5, 1.0002e5, 0.9995e5, 1.0001e5, 1.0e5]
    log = []
    for k, fk in enumerate(f):
        write_point(tmp_path, k, fk, cycles=cycles)
        log += point_log(k, 200e-9, periods=periods, extra=[f"ripple_{k} = {int(k > 0)}"])
    return f, log


def test_ripple_post_known_answer(tmp_path, monkeypatch, capsys):
    f, log = ripple_run(tmp_path, 16, 12)
    assert run_post(tmp_path, monkeypatch, log, "ripple") == 0
    out = parse_figures(capsys.readouterr().out)
    assert out["ripple_periods"][0] == 201
    assert out["shift_pct"][0] == pytest.approx(0.05, rel=1e-3)


def test_ripple_post_refuses_nine_ring_periods(tmp_path, monkeypatch, capsys):
    # the last 8 periods start 4.2 periods in, so the edges end 8 ring periods later
    _, log = ripple_run(tmp_path, 13, 8)
    assert run_post(tmp_path, monkeypatch, log, "ripple") == 1
    assert "before the span" in capsys.readouterr().err


def test_overload_post(tmp_path, monkeypatch, capsys):
    f = [1.3e6, 1.45e6, 1.5e6]
    log = ["clk_min_hz = 8e6"]
    for k, fk in enumerate(f):
        write_point(tmp_path, k, fk, vpd=0.35 + 0.1 * (k == 0))
        log += point_log(k, [4e-6, 10e-6, 100e-6][k])
    assert run_post(tmp_path, monkeypatch, log, "overload") == 0
    out = parse_figures(capsys.readouterr().out)
    assert out["clk4_margin"][0] == pytest.approx(2e6 / 1.5e6, rel=1e-5)
    assert out["ipd_min_v"][0] == pytest.approx(0.35)
    assert out["over_monotonic"][0] == 1


def test_settle_time_known_answers():
    # periods of 10 us after t90 = 29 us, 3 % long until the edge at 60 us
    e = np.array([25.0, 35.3, 45.6, 60.0, 70.0, 80.0, 90.0, 100.0]) * 1e-6
    assert post.settle_time(e, 1e5, 29e-6) == pytest.approx(31e-6)
    # a first period 0.5 % long is within 1 %: settled from t90
    e = np.array([30.0, 40.05, 50.05, 60.05]) * 1e-6
    assert post.settle_time(e, 1e5, 29e-6) == 0.0
    # short spurious pulses before the first true period count as off
    e = np.array([30.0, 30.2, 30.4, 40.4, 50.4, 60.4]) * 1e-6
    assert post.settle_time(e, 1e5, 29e-6) == pytest.approx(1.4e-6)


# ---- the ring bench's nonlinearity -----------------------------------------------------

RING_CURRENTS = np.geomspace(1e-7, 1e-5, 7)


def _ring_log(tmp_path, freqs, currents=RING_CURRENTS):
    lines = []
    for k, (i, f) in enumerate(zip(currents, freqs)):
        lines += [f"is_{k} = {i:.9g}", f"f_{k} = {f:.9g}"]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")


def test_ring_inl_known_answer(tmp_path, monkeypatch, capsys):
    # a 1 % step at the middle point on a straight line with an offset: the weighted fit
    # leaves the middle point above the line by a little under 1 %
    f = 9.79e10 * RING_CURRENTS + 50.0
    f[3] *= 1.01
    _ring_log(tmp_path, f)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["ring"]) == 0
    got = parse_figures(capsys.readouterr().out)["inl_pct"][0]
    assert got == pytest.approx(inl_pct(RING_CURRENTS, f), rel=1e-5)
    assert 0.7 < got < 1.0


def test_ring_inl_needs_every_point(tmp_path, monkeypatch, capsys):
    f = 9.79e10 * RING_CURRENTS
    _ring_log(tmp_path, f[:6], RING_CURRENTS[:6])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["ring"]) == 1
    assert "ring point 6" in capsys.readouterr().err

