"""closedloop.slip_steps (the zero choice's cost to clk_out) and closedloop.held_span (the relock's
held codes): known answers, the worst picked in either order, and garbled input that must fail."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from onilck import closedloop as cl, model as m  # noqa: E402

T0 = m.T0


def line_curve(beta=0.3):
    """A pull curve P(e) = beta e, wrapped (samples every 10 ps): |P| is known at any phase."""
    e = np.arange(-250, 250, 10) * 1e-12
    return m.PullCurve(e, beta * e)


class FlatLaw:
    """f = f0 (1 + k dac): a DAC code step of one gives a period step of T0 k / (1 + k d)."""

    def __init__(self, k=1e-3):
        self.k = k

    def f_hz(self, bank, dac):
        return m.F0 * (1.0 + self.k * dac)


def cycle(state, e_ps, inj=1, bank=30, dac=90, ref=1):
    return {"state": state, "e_ps": e_ps, "inj": inj, "bank": bank, "dac": dac, "ref": ref}


def trace_with_slip(slip_e, tail_e=5.0, dac_slip=78, order=1):
    tr = [cycle(6, 10.0) for _ in range(40)]
    tr += [cycle(cl.S_SLIP, v, dac=dac_slip if i >= 2 else 90) for i, v in enumerate(slip_e[::order])]
    tr += [cycle(5, 20.0) for _ in range(10)]
    tr += [cycle(9, tail_e) for _ in range(60)]
    return tr


def test_known_answer():
    got = cl.slip_steps(line_curve(0.3), FlatLaw(1e-3), trace_with_slip([0.0, 40.0, 100.0, 60.0]))
    assert got["slips"] == 1
    assert got["max_pulse_step_ps"] == pytest.approx(0.3 * 100.0, rel=1e-9)
    # the DAC from 90 to 78 and back: T0 |f(78)/f(90) - 1|, the larger of the two steps
    want = T0 * abs((1 + 90e-3) / (1 + 78e-3) - 1) * 1e12
    assert got["max_dac_period_step_ps"] == pytest.approx(want, rel=1e-9)
    assert got["lock_pulse_step_ps"] == pytest.approx(0.3 * 5.0, rel=1e-9)


def test_factor_two_and_sign():
    a = cl.slip_steps(line_curve(0.3), FlatLaw(), trace_with_slip([0.0, -100.0]))
    b = cl.slip_steps(line_curve(0.6), FlatLaw(), trace_with_slip([0.0, -100.0]))
    assert a["max_pulse_step_ps"] == pytest.approx(30.0) and b["max_pulse_step_ps"] == pytest.approx(60.0)


def test_worst_in_either_order():
    for order in (1, -1):
        got = cl.slip_steps(line_curve(0.3), FlatLaw(), trace_with_slip([10.0, 90.0, 30.0], order=order))
        assert got["max_pulse_step_ps"] == pytest.approx(27.0)


def test_a_cycle_without_a_pulse_gives_no_step():
    tr = trace_with_slip([0.0, 10.0])
    tr[41]["inj"] = 0
    tr[41]["e_ps"] = 200.0          # no pulse here: its phase pulls nothing
    assert cl.slip_steps(line_curve(0.3), FlatLaw(), tr)["max_pulse_step_ps"] == pytest.approx(6.0)


@pytest.mark.parametrize("bad", [
    [], "trace", [cycle(6, 0.0)] * 40,                             # no slip
    [dict(cycle(6, 0.0), e_ps=float("nan"))] * 20 + [cycle(cl.S_SLIP, 0.0)] * 20,
    [{"state": 6}] * 40,
])
def test_garbled_or_no_slip_fails(bad):
    with pytest.raises(ValueError):
        cl.slip_steps(line_curve(), FlatLaw(), bad)


def test_held_span():
    assert cl.held_span([9, 9, 10, 10, 5, 12, 12, 8, 8]) == 7
    assert cl.held_span([9, 10, 5, 12, 13, 5, 12, 8]) == 4          # the slip moves the codes
    assert cl.held_span([10, 5, 12]) == 3
    with pytest.raises(ValueError):
        cl.held_span([9, 9, 8])                                     # never entered RELOCK
    with pytest.raises(ValueError):
        cl.held_span([])
    with pytest.raises(ValueError):
        cl.held_span("10 5 12")
