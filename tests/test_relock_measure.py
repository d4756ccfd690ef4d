"""The relock measure of onilck/closedloop.py (relock_measure, circ_mean, other_zero_ps, zero_of):
known answers in both polarities (the tank back at its own zero and at the other zero, across the
wrap at +-T0/2), a trace that never settles, a tank settled at neither lock point, and garbled
inputs, which must fail."""

import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT))

import logic_cases  # noqa: E402  (tools/logic_cases.py)
from onilck import closedloop as cl, model as m  # noqa: E402


def settle(start_ps, final_ps, n=600, beta=0.33):
    """A phase that decays from start to final by (1 - beta) a cycle, wrapped into +-T0/2."""
    k = np.arange(n)
    return m.wrap_array(final_ps + (start_ps - final_ps) * (1 - beta) ** k, 500.0)


def first_good(start_ps, final_ps, tol=3.0, beta=0.33):
    """The known answer: the first k with |start - final| (1 - beta)^k <= tol."""
    return int(np.ceil(np.log(tol / abs(start_ps - final_ps)) / np.log(1 - beta)))


def test_same_zero_known_answer():
    e = settle(-100.0, 1.0)
    got = cl.relock_measure(e, 1.0, None)
    assert got["zero"] == "same"
    assert got["cycles"] == first_good(-100.0, 1.0) == 9
    assert got["e_final_ps"] == pytest.approx(1.0, abs=1e-6)
    # a slower decay takes longer (not a fixed answer): beta halved
    slow = cl.relock_measure(settle(-100.0, 1.0, beta=0.165), 1.0, None)
    assert slow["cycles"] == first_good(-100.0, 1.0, beta=0.165) > 1.8 * got["cycles"]


def test_other_zero_across_the_wrap():
    # locked at e = +1 ps before; back at the other zero near -249 ps (= +251), reached from +140 ps,
    # so the trace crosses +250 -> -250
    other = -249.0
    e = settle(140.0, 251.0)
    assert e.max() > 240 and e.min() < -240            # it does cross the wrap
    got = cl.relock_measure(e, 1.0, other)
    assert got["zero"] == "other"
    assert got["cycles"] == first_good(140.0, 251.0)
    assert got["e_final_ps"] == pytest.approx(-249.0, abs=1e-6)
    # the same trace judged from the other side: locked at the other zero before, back at e = +1
    back = cl.relock_measure(settle(-150.0, 1.0), -249.0, 1.0)
    assert back["zero"] == "other" and back["cycles"] == first_good(-150.0, 1.0)


def test_order_of_lock_points_does_not_matter():
    # e_final near the other zero and far from e_before: the other one, whichever is given first
    e = settle(200.0, 251.0)
    assert cl.relock_measure(e, 1.0, -249.0)["zero"] == "other"
    assert cl.relock_measure(e, -249.0, 1.0)["zero"] == "same"


def test_never_settles_fails():
    k = np.arange(600)
    e = 1.0 + 20.0 * np.sin(2 * np.pi * k / 37.0)          # a phase that keeps swinging
    with pytest.raises(ValueError, match="did not settle"):
        cl.relock_measure(e, 1.0, None)
    slipping = m.wrap_array(1.0 + 2.0 * k, 500.0)           # a tank that slips, 2 ps a cycle
    with pytest.raises(ValueError):
        cl.relock_measure(slipping, 1.0, -249.0)


def test_neither_lock_point_fails():
    e = settle(-100.0, 60.0)            # settled, but 59 ps from e_before (a false lock)
    with pytest.raises(ValueError, match="neither lock point"):
        cl.relock_measure(e, 1.0, -249.0)
    with pytest.raises(ValueError, match="no other stable zero"):
        cl.relock_measure(settle(140.0, 251.0), 1.0, None)   # a one-zero curve: only e_before
    # just inside and just outside the stated tolerance (5 ps)
    assert cl.relock_measure(settle(-50.0, 5.5), 1.0, None)["zero"] == "same"
    with pytest.raises(ValueError):
        cl.relock_measure(settle(-50.0, 6.5), 1.0, None)


@pytest.mark.parametrize("bad", ["not a trace", [1.0] * 10, [1.0] * 300 + [float("nan")] * 300,
                                 np.zeros((2, 300)), None])
def test_garbled_trace_fails(bad):
    with pytest.raises((ValueError, TypeError)):
        cl.relock_measure(bad, 1.0, None)


def test_garbled_lock_points_fail():
    e = settle(-100.0, 1.0)
    for before, other in (("x", None), (float("nan"), None), (1.0, "y"), (1.0, float("inf"))):
        with pytest.raises(ValueError):
            cl.relock_measure(e, before, other)


def test_circ_mean_across_the_wrap():
    assert cl.circ_mean([249.0, -247.0]) == pytest.approx(-249.0, abs=1e-9)    # 249 and 253
    assert cl.circ_mean([248.0, 250.0 - 500.0 + 4.0]) == pytest.approx(-249.0, abs=1e-9)
    assert cl.circ_mean([1.0, 3.0]) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        cl.circ_mean([])


def test_other_zero_from_the_curves():
    switch = m.PullCurve.from_dict(logic_cases.switch_pull())
    # the switch's B half is 0.97 of A's: the drift P(1 ps) = 0.33 ps is met 0.33 / 0.3201 ps past T0/2
    assert cl.other_zero_ps(switch, 1.0) == pytest.approx(-250.0 + 0.33 / 0.3201, abs=0.02)
    assert cl.other_zero_ps(switch, 0.0) == pytest.approx(-250.0, abs=0.01)
    assert cl.other_zero_ps(switch, -250.0) == pytest.approx(0.0, abs=0.01)      # and back
    # a curve with one stable zero (as the current injection's was): a sine, 20 ps at its top
    case = json.loads((ROOT / "tests/cases/logic_coldstart_typical.json").read_text())
    e = np.linspace(-m.T0 / 2, m.T0 / 2, 200, endpoint=False)
    sine = {"e_s": e.tolist(), "p_s": (20e-12 * np.sin(2 * np.pi * e / m.T0)).tolist(), "period_s": m.T0}
    one = m.Params.from_dict(dict(case["params"], pull=sine))
    assert cl.other_zero_ps(one.pull, 1.0) is None
    assert cl.zero_of(one, 1.0) == 0.0
    p = m.Params.from_dict(dict(case["params"], pull=logic_cases.switch_pull()))
    assert cl.zero_of(p, 240.0) == pytest.approx(-250.0, abs=0.01)
    assert cl.zero_of(p, -10.0) == 0.0
