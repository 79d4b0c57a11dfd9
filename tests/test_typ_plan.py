"""The typ bench's committed stimulus is what its generator gives, and the plan
keeps each step's read-out before the next start."""
from pathlib import Path

from lumen import typ

ROOT = Path(__file__).resolve().parents[1]


def test_committed_stimulus_is_generated():
    assert (ROOT / "benches" / "typ_stim.sp").read_text() == typ.stim()


def test_plan_orders_each_step():
    rows, t_end = typ.plan()
    assert len(rows) == len(typ.STEPS)
    for (iph, g, t_step, t_start, t_open, t_close, t_read), nxt in zip(rows, rows[1:] + [None]):
        assert t_step < t_start < t_open < t_close < t_read < t_end
        assert abs((t_close - t_open) * typ.F_CLK - 2 ** (g + 10)) < 1e-6
        # about ten counts or more in each gate at the nominal transfer
        assert iph * typ.HZ_PER_A * (t_close - t_open) >= 10
        if nxt is not None:
            assert t_read < nxt[3]
