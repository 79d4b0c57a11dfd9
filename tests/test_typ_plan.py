"""The typ bench's committed stimulus is what its generator gives, the plan keeps
each step's read-out before the next start and agrees with the co-simulated wrapper's
clock, and lumen.typ post fails clearly on a bad read-out or a bad FOUT."""
import re
from pathlib import Path

import numpy as np
import pytest

from lumen import MeasureError, typ
from lumen.spice import parse_figures

ROOT = Path(__file__).resolve().parents[1]


def test_committed_stimulus_is_generated():
    assert (ROOT / "benches" / "typ_stim.sp").read_text() == typ.stim()


def test_plan_orders_each_step():
    rows, t_end = typ.plan()
    assert len(rows) == len(typ.STEPS)
    for (iph, g, t_step, t_start, t_open, t_close, t_read), nxt in zip(rows, rows[1:] + [None]):
        assert t_step < t_start < t_open < t_close < t_read < t_end
        assert abs((t_close - t_open) * typ.F_CLK - 2 ** (g + 10)) < 1e-6
        # about five counts or more in each gate at the nominal transfer
        assert iph * typ.HZ_PER_A * (t_close - t_open) >= 5
        if nxt is not None:
            assert t_read < nxt[3]


def test_wrapper_clock_matches_the_plan():
    # tb/pl_counter_typ.sv makes the clock and times the read-out; lumen/typ.py's plan
    # places start and the read times on the same clock
    src = (ROOT / "tb" / "pl_counter_typ.sv").read_text()

    def value(name):
        m = re.search(rf"localparam\s+\w+\s+{name}\s*=\s*([0-9.]+)\s*;", src)
        assert m, name
        return float(m.group(1))

    assert value("CLK_DELAY_NS") * 1e-9 == pytest.approx(typ.CLK_DELAY)
    assert value("CLK_HALF_NS") * 2e-9 == pytest.approx(typ.T_CLK)
    assert value("READ_CLOCKS") == typ.READ_CLOCKS
    assert "timescale 1ns / 1ps" in src


def test_stimulus_has_no_analog_clock_and_the_step_limit():
    text = typ.stim()
    assert "Vclk" not in text and "PULSE" not in text
    assert f".param typ_tmax = {typ.TMAX_S:.9g}" in text
    assert "{typ_tmax}" in (ROOT / "benches" / "typ.sp").read_text()


def test_scratch_plan_from_steps():
    steps = typ.parse_steps("2e-6:0")
    assert steps == [(2e-6, 0)]
    rows, _ = typ.plan(steps)
    assert len(rows) == 1
    assert "--steps 2e-06:0" in typ.stim(steps)
    for bad in ["2e-6", "2e-6:x", "-1e-6:0", "2e-6:16"]:
        with pytest.raises(MeasureError):
            typ.parse_steps(bad)


# ---- post: the counter's read-out lines and FOUT ------------------------------------

def _readout(rows, counts=None, drop=(), valid=None, override=None):
    """The lines tb/pl_counter_typ.sv prints for the plan's rows."""
    lines = ["vdd_v = 1.2"]
    for k, (iph, g, *_r, t_read) in enumerate(rows):
        count = counts[k] if counts else round(iph * typ.HZ_PER_A * 2 ** (g + 10) * typ.T_CLK)
        fields = {"count": count, "ovf": 0, "valid": 1 if valid is None else valid[k],
                  "gate_sel": g, "read_ns": f"{t_read * 1e9:.3f}"}
        for name, value in fields.items():
            if (name, k) in drop:
                continue
            lines.append(f"{name}_{k} = {(override or {}).get((name, k), value)}")
    return lines


def _write_run(d, lines, t_end=None, edges_from=0.0):
    """A run folder: run.log with the read-out, typ.dat with FOUT at the plan's rates."""
    rows, t_stop = typ.plan()
    t_end = t_stop if t_end is None else t_end
    t = np.linspace(0.0, t_end, 60001)
    phase = np.zeros_like(t)
    for iph, _g, t_step, *_r in rows:          # f follows each step's current
        f = iph * typ.HZ_PER_A
        on = t >= t_step
        phase[on] = (t[on] - t_step) * f + 0.3
    fout = np.where((phase % 1.0) < 0.5, 0.0, 1.2)
    fout[t < edges_from] = 0.0
    np.savetxt(d / "typ.dat", np.column_stack([t, fout]), header="time v(fout)", comments="")
    (d / "run.log").write_text("\n".join(lines) + "\n")


def test_post_end_to_end(tmp_path, monkeypatch, capsys):
    rows, _ = typ.plan()
    _write_run(tmp_path, _readout(rows))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert typ.main(["post"]) == 0
    out = parse_figures(capsys.readouterr().out)
    assert out["count_err_max"][0] <= 1
    assert out["inl_pct"][0] < 0.5
    assert (tmp_path / "typ.png").is_file() and (tmp_path / "typ.txt").is_file()


@pytest.mark.parametrize("change, match", [
    ({"drop": {("count", 2)}}, "step 2: no read-out from the counter .count_2 missing"),
    ({"drop": {(n, 3) for n in typ.READOUT}}, "step 3: no read-out"),
    ({"valid": [1, 0, 1, 1]}, "step 1: valid is low"),
    ({"override": {("count", 0): "x"}}, "count_0 is 'x', not a number"),
    ({"override": {("gate_sel", 0): 3}}, "step 0: the counter took gate_sel 3"),
    ({"override": {("read_ns", 1): "1000.000"}}, "step 1: read out at 1000.0 ns"),
])
def test_post_fails_on_bad_readout(tmp_path, monkeypatch, capsys, change, match):
    rows, _ = typ.plan()
    lines = _readout(rows, drop=change.get("drop", ()), valid=change.get("valid"),
                     override=change.get("override"))
    _write_run(tmp_path, lines)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert typ.main(["post"]) == 1
    captured = capsys.readouterr()
    assert re.search(match, captured.err), captured.err
    assert "count_err_max" not in captured.out


def test_post_fails_on_a_line_printed_twice_or_an_extra_step(tmp_path, monkeypatch, capsys):
    rows, _ = typ.plan()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    _write_run(tmp_path, _readout(rows) + ["count_1 = 12"])
    assert typ.main(["post"]) == 1
    assert "count_1 printed twice" in capsys.readouterr().err
    _write_run(tmp_path, _readout(rows) + ["count_4 = 12"])
    assert typ.main(["post"]) == 1
    assert "steps [4]; the plan has 4" in capsys.readouterr().err


def test_post_fails_on_too_few_fout_edges(tmp_path, monkeypatch, capsys):
    rows, _ = typ.plan()
    # FOUT dead until the last step's gate is nearly over
    _write_run(tmp_path, _readout(rows), edges_from=rows[3][5] - 1.5e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert typ.main(["post"]) == 1
    assert re.search(r"step 0: \d FOUT edges in the gate; 3 needed", capsys.readouterr().err)


def test_post_fails_on_a_run_that_ended_early(tmp_path, monkeypatch, capsys):
    rows, _ = typ.plan()
    _write_run(tmp_path, _readout(rows), t_end=rows[2][6] - 1e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert typ.main(["post"]) == 1
    assert "step 2: the run ended before the read time" in capsys.readouterr().err


def test_count_error_known_answer(tmp_path, monkeypatch, capsys):
    steps = [(2e-6, 0), (1e-6, 0)]
    rows, t_end = typ.plan(steps)
    t = np.linspace(0.0, t_end, 400001)
    f = np.where(t < rows[1][2], 1e6, 5e5)
    phase = np.concatenate(([0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))))
    fout = 1.2 * np.clip(0.5 + 8 * np.sin(2 * np.pi * (phase - 0.2)), 0.0, 1.0)
    np.savetxt(tmp_path / "typ.dat", np.column_stack([t, fout]), header="time v(fout)", comments="")
    # counts 2 above and 1 below f times the gate of 1024 clocks
    expected = [1e6 * 1024 / typ.F_CLK, 5e5 * 1024 / typ.F_CLK]
    counts = [round(expected[0]) + 2, round(expected[1]) - 1]
    assert counts[0] - expected[0] == pytest.approx(2.0) and counts[1] - expected[1] == pytest.approx(-1.0)
    log = ["vdd_v = 1.2"]
    for k, ((_, g, _ts, _tst, _to, _tc, t_read), c) in enumerate(zip(rows, counts)):
        log += [f"count_{k} = {c}", f"ovf_{k} = 0", f"valid_{k} = 1", f"gate_sel_{k} = {g}",
                f"read_ns_{k} = {t_read * 1e9:.3f}"]
    (tmp_path / "run.log").write_text("\n".join(log) + "\n")
    typ.post(tmp_path, steps)
    out = parse_figures(capsys.readouterr().out)
    assert out["count_err_max"][0] == pytest.approx(2.0, abs=0.02)
