"""The relock figure read to its definition (onilck/relock.py, closedloop._relock's window): known
answers for the measure (a geometric decay, a return slipped from the other zero, a settled phase
moved later), the pull curve's zeros and the grid's exclusion on known curves (a sine, a tent whose
linear branch gives the decay exactly), the worst picked from unequal values in both orders, and
missing or garbled inputs, which must fail."""

import asyncio
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT))

import logic_cases  # noqa: E402  (tools/logic_cases.py)
from onilck import closedloop as cl, model as m, relock  # noqa: E402

T0_PS = m.T0 * 1e12
CASE = json.loads((ROOT / "tests/cases/logic_relock_typical.json").read_text())
BANK, CODE = 32, 90.73046875     # codes at which the typical case's law gives a drift of -0.82 ps


def decay(e0, beta, n=200, target=0.0):
    """e[n] = target + e0 (1 - beta)^n, wrapped."""
    return m.wrap_array(target + e0 * (1 - beta) ** np.arange(n), T0_PS)


def known(e0, beta, tol=3.0):
    """The known answer: ceil(log(tol/e0) / log(1 - beta))."""
    return math.ceil(math.log(tol / abs(e0)) / math.log(1 - beta))


def params_with(pull: m.PullCurve) -> m.Params:
    return m.Params.from_dict(dict(CASE["params"], pull=pull.to_dict()))


def sine(amp_s=20e-12, n=400):
    e = np.linspace(-m.T0 / 2, m.T0 / 2, n, endpoint=False)
    return m.PullCurve(e, amp_s * np.sin(2 * np.pi * e / m.T0))


def tent(beta=0.3, reach_s=100e-12):
    """P = beta e for |e| <= reach, then falling linearly through zero at -+T0/2 back to -beta reach:
    one stable zero at 0, one unstable zero at T0/2 (for no drift)."""
    e = np.concatenate(([-reach_s], np.linspace(-reach_s, reach_s, 81)[1:-1], [reach_s],
                        np.linspace(reach_s, m.T0 - reach_s, 41)[1:-1]))
    p = np.where(np.abs(e) <= reach_s, beta * e,
                 beta * reach_s - 2 * beta * reach_s * (e - reach_s) / (m.T0 - 2 * reach_s))
    return m.PullCurve(e, p)


# ---------------------------------------------------------------------------------------------
# The measure
# ---------------------------------------------------------------------------------------------

def test_geometric_decay_known_answer():
    got = relock.measure(decay(100.0, 0.33), 0.0)
    assert got["relocked"] and got["cycles"] == known(100.0, 0.33) == 9
    # half the rate: more than twice the cycles (a factor of 2 in beta would show)
    slow = relock.measure(decay(100.0, 0.165), 0.0)
    assert slow["cycles"] == known(100.0, 0.165) == 20
    # from the other side, about a target of its own, across the wrap at +-T0/2
    e = decay(60.0, 0.33, target=245.0)
    assert e.min() < -240 < 240 < e.max()
    assert relock.measure(e, 245.0)["cycles"] == known(60.0, 0.33) == 8
    # the wider tolerances, known too
    assert relock.measure(decay(100.0, 0.33), 0.0, tol_ps=20.0)["cycles"] == known(100.0, 0.33, 20.0) == 5
    assert relock.measure(decay(100.0, 0.33), 0.0, tol_ps=40.0)["cycles"] == known(100.0, 0.33, 40.0) == 3


def test_target_with_the_wrong_sign_is_not_relocked():
    e = decay(100.0, 0.33, target=5.0)
    assert relock.measure(e, 5.0)["cycles"] == 9
    wrong = relock.measure(e, -5.0)              # settled 10 ps from the target: never a pass
    assert wrong["relocked"] is False and wrong["cycles"] is None
    assert wrong["tail_off_ps"] == pytest.approx(10.0, abs=1e-6)
    # the other zero, half a period away, is not the same zero
    assert relock.measure(decay(20.0, 0.33, target=-2.5), 247.5)["relocked"] is False


def slipped_return(e_before=247.5, n=664):
    """Back at the other zero (-2.5 ps) by cycle 20, held there, then slipped from cycle 80 down
    through the wrap to 30 ps short of e_before by cycle 105, and from there halving each cycle."""
    u = np.empty(n)
    t = np.arange(n)
    u[:80] = -2.5 - 150.0 * 0.7 ** t[:80]
    u[80:105] = np.linspace(-2.5, e_before - T0_PS + 30.0, 26)[:25]
    u[105:] = e_before - T0_PS + 30.0 * 0.5 ** (t[105:] - 105)
    return m.wrap_array(u, T0_PS)


def test_return_at_the_other_zero_then_slipped_reads_to_the_slip_end():
    e = slipped_return()
    # out of 3 ps at 105..108 (30, 15, 7.5, 3.75 ps), within from 109 on
    got = relock.measure(e, 247.5)
    assert got["relocked"] and got["cycles"] == 109
    # the held span alone (before the slip) is not relocked at all: the other zero
    assert relock.measure(e[:67], 247.5)["relocked"] is False


def test_settled_then_moved_later_reads_the_later_time():
    e = decay(100.0, 0.33, n=664)
    e[200:] += 10.0 * 0.67 ** np.arange(664 - 200)     # a realignment moves it 10 ps at cycle 200
    assert relock.measure(e[:200], 0.0)["cycles"] == 9
    # 10, 6.7, 4.49, 3.008 ps out; 2.015 in
    assert relock.measure(e, 0.0)["cycles"] == 204


def test_never_settles_is_not_relocked():
    k = np.arange(300)
    swinging = 20.0 * np.sin(2 * np.pi * k / 37.0)
    got = relock.measure(swinging, 0.0)
    assert got["relocked"] is False and got["cycles"] is None
    drifting = m.wrap_array(2.0 * k, T0_PS)
    assert relock.measure(drifting, 0.0)["relocked"] is False
    # a window that comes within tolerance only in its last cycles, fewer than the tail: not relocked
    late = np.concatenate((np.full(290, 50.0), np.zeros(10)))
    assert relock.measure(late, 0.0)["relocked"] is False


@pytest.mark.parametrize("bad", ["not a window", None, [1.0] * 63, [1.0] * 100 + [float("nan")],
                                 np.zeros((2, 100)), [object()] * 100, [1.0] * 50 + ["x"] * 50])
def test_garbled_window_fails(bad):
    with pytest.raises(ValueError):
        relock.measure(bad, 0.0)


@pytest.mark.parametrize("kw", [{"target_ps": "1"}, {"target_ps": float("nan")}, {"target_ps": None},
                                {"target_ps": True}, {"target_ps": 0.0, "tol_ps": 0.0},
                                {"target_ps": 0.0, "tol_ps": -3.0}, {"target_ps": 0.0, "tail": 0},
                                {"target_ps": 0.0, "tail": 2.5}, {"target_ps": 0.0, "tail": True}])
def test_garbled_target_or_tolerance_fails(kw):
    with pytest.raises(ValueError):
        relock.measure(decay(100.0, 0.33), **kw)


# ---------------------------------------------------------------------------------------------
# The pull curve's zeros and the grid
# ---------------------------------------------------------------------------------------------

def test_zeros_of_a_sine():
    curve, amp, d = sine(), 20e-12, 5e-12
    zs = relock.pull_zeros(curve, d)
    stable = math.asin(d / amp) * m.T0 / (2 * math.pi)
    (up,) = [z for z in zs if z["stable"]]
    (down,) = [z for z in zs if not z["stable"]]
    assert up["e_s"] == pytest.approx(stable, abs=0.02e-12)
    assert down["e_s"] == pytest.approx(m.wrap(m.T0 / 2 - stable, m.T0), abs=0.02e-12)
    slope = 2 * math.pi * amp / m.T0 * math.cos(2 * math.pi * stable / m.T0)
    assert up["slope"] == pytest.approx(slope, rel=0.01) and down["slope"] == pytest.approx(-slope, rel=0.01)
    assert [z["e_s"] for z in zs] == sorted(z["e_s"] for z in zs)
    # a curve steeper than 2 at its rising zero: that zero is unstable too (the map overshoots)
    steep = relock.pull_zeros(sine(200e-12), 0.0)
    assert len(steep) == 2 and not any(z["stable"] for z in steep)
    assert max(z["slope"] for z in steep) == pytest.approx(2 * math.pi * 200 / 500, rel=0.01)


def test_zeros_garbled_or_out_of_range_fail():
    with pytest.raises(ValueError):
        relock.pull_zeros(sine(), 25e-12)              # beyond the pull range: no solution
    with pytest.raises(ValueError):
        relock.pull_zeros("a curve", 0.0)
    with pytest.raises(ValueError):
        relock.pull_zeros(sine(), float("nan"))


def test_grid_leaves_out_the_phases_near_the_unstable_zero_of_a_sine():
    p = params_with(sine())
    g = relock.held_grid(p, BANK, CODE, 0.0, step_s=0.5e-12)
    d = g["d_s"]
    assert d == pytest.approx(p.drift_s(p.law.f_hz(BANK, CODE)))
    (u,) = g["unstable_s"]
    assert u == pytest.approx(m.wrap(m.T0 / 2 - math.asin(d / 20e-12) * m.T0 / (2 * math.pi), m.T0), abs=0.02e-12)
    rows = g["rows"]
    assert len(rows) == 1000 and np.diff([r["phase_s"] for r in rows]) == pytest.approx(np.full(999, 0.5e-12))
    for r in rows:
        assert r["excluded"] == (abs(m.wrap(r["e_return_s"] - u, m.T0)) <= 1e-12)
    assert 4 <= g["excluded"] <= 5 and g["phases"] == 1000 - g["excluded"]
    # a one-zero curve: every kept phase back at the zero it left; the nearest kept ones the slowest
    assert g["other"] == 0 and g["same"] == g["phases"] and g["other_s"] is None
    worst = next(r for r in rows if r["phase_s"] == g["worst_phase_s"])
    assert worst["cycles"] == g["worst"] and 1e-12 < abs(m.wrap(worst["e_return_s"] - u, m.T0)) <= 2e-12
    assert g["worst"] > max(r["cycles"] for r in rows
                            if not r["excluded"] and abs(m.wrap(r["e_return_s"] - u, m.T0)) > 20e-12)
    with pytest.raises(ValueError):
        relock.held_grid(p, BANK, CODE, 0.0, step_s=1.5e-12)     # a grid coarser than 1 ps


def test_grid_on_a_tent_decays_by_one_minus_beta():
    beta, reach = 0.3, 100e-12
    g = relock.held_grid(params_with(tent(beta, reach)), BANK, CODE, 0.0)
    d = g["d_s"]
    assert g["e_before_s"] == pytest.approx(d / beta, abs=1e-18)
    # the unstable zero on the falling line, where P = d
    u = reach + (beta * reach - d) * (m.T0 - 2 * reach) / (2 * beta * reach)
    assert g["unstable_s"] == [pytest.approx(m.wrap(u, m.T0), abs=0.01e-12)]
    checked = 0
    for r in g["rows"]:
        delta = (r["e_return_s"] - g["e_before_s"]) * 1e12
        if abs(r["e_return_s"]) < reach - 1e-12 and abs(delta) > 3.0:
            x = math.log(3.0 / abs(delta)) / math.log(1 - beta)
            if abs(x - round(x)) > 1e-6:
                assert r["cycles"] == math.ceil(x), r
                checked += 1
    assert checked > 300


def test_two_zeros_other_counts_over_the_limit():
    p = params_with(m.PullCurve.from_dict(logic_cases.switch_pull()))
    g = relock.held_grid(p, BANK, CODE, 0.0, step_s=1e-12)
    assert g["same"] > 0 and g["other"] > 0 and g["same"] + g["other"] == g["phases"]
    assert len(g["unstable_s"]) == 2 and g["excluded"] >= 4
    assert abs(m.wrap(g["other_s"] - g["e_before_s"] - m.T0 / 2, m.T0)) < 5e-12
    others = [r for r in g["rows"] if r["zero"] == "other"]
    assert all(r["cycles"] is None and r["cycles_other"] is not None for r in others)
    over = sum(1 for r in g["rows"] if r["zero"] == "same" and r["cycles"] > 24)
    assert g["over_limit"] == g["other"] + over
    assert g["share_over_limit"] == pytest.approx(g["over_limit"] / g["phases"])
    # the logic's phases: the 32 spread and the grid's worst at each zero, at slots 0 and 8
    spread = [k * m.T0 + (k + 0.5) * m.T0 / 32 for k in range(32)]
    ph, tg = relock.logic_phases(g, spread)
    assert ph[:32] == spread and tg[:32] == [None] * 32 and len(ph) == 34
    assert ph[32] == pytest.approx(g["worst_phase_s"]) and tg[32] == g["worst_e_return_s"]
    assert ph[33] == pytest.approx(8 * m.T0 + g["slowest_other_phase_s"]) and tg[33] == g["slowest_other_e_return_s"]
    with pytest.raises(ValueError):
        relock.logic_phases(g, spread[:31])                     # fewer than 32


@pytest.mark.parametrize("args", [("params", BANK, CODE, 0.0), (None, BANK, CODE, 0.0)])
def test_grid_without_params_fails(args):
    with pytest.raises(ValueError):
        relock.held_grid(*args)


@pytest.mark.parametrize("kw", [{"bank": 64}, {"bank": 3.5}, {"code": float("nan")}, {"code": "93"},
                                {"zero_s": None}, {"loss_cycles": -1}, {"window": 10}, {"step_s": 0.0}])
def test_grid_garbled_inputs_fail(kw):
    args = dict(params=params_with(sine()), bank=BANK, code=CODE, zero_s=0.0, step_s=1e-12) | kw
    with pytest.raises(ValueError):
        relock.held_grid(**args)


# ---------------------------------------------------------------------------------------------
# The row: the worse of the grid and the logic
# ---------------------------------------------------------------------------------------------

def test_row_takes_the_worse_in_either_order():
    assert relock.row({"worst": 19}, [9, 107]) == {"cycles": 107, "grid_worst": 19, "logic_worst": 107, "from": "logic"}
    assert relock.row({"worst": 19}, [107, 9])["cycles"] == 107
    assert relock.row({"worst": 30}, [12, 10]) == {"cycles": 30, "grid_worst": 30, "logic_worst": 12, "from": "grid"}
    assert relock.row({"worst": 30}, [10, 12])["logic_worst"] == 12


@pytest.mark.parametrize("grid, logic", [({"worst": 19}, [9, None]), ({}, [9]), ({"worst": None}, [9]),
                                         ({"worst": 19}, []), ({"worst": 19}, "9 107"), ({"worst": 19}, None),
                                         ({"worst": 19}, [9, 10.5]), ({"worst": 19}, [9, True]),
                                         ({"worst": -1}, [9]), (None, [9])])
def test_row_missing_or_garbled_fails(grid, logic):
    with pytest.raises(ValueError):
        relock.row(grid, logic)


# ---------------------------------------------------------------------------------------------
# closedloop._relock's window, on a scripted loop (no simulator)
# ---------------------------------------------------------------------------------------------

E_BEFORE = 247.5


def script_same(t):
    """Back at e_before by a decay, RELOCK, ALIGN, POL, SLOW and locked at 196; realigned at 200."""
    e = E_BEFORE - 100.0 * 0.67 ** t
    if t >= 200:
        e += 10.0 * 0.67 ** (t - 200)
    return sequence_state(t, slip=False), e, int(t >= 196)


def script_slipped(t):
    u = slipped_return(n=max(t + 1, 664))[t]
    return sequence_state(t, slip=True), u, int(t >= 255)


def script_stuck(t):
    return sequence_state(t, slip=False), -2.5 - 150.0 * 0.7 ** t, int(t >= 196)


def sequence_state(t, slip):
    if t < 2:
        return 9                                       # the loss still crossing into the logic
    for state, end in ((10, 42), (5, 49), (12, 67)) + (((13, 105), (5, 112), (12, 130)) if slip else ()):
        if t < end:
            return state
    return 9 if t >= 255 else 8


class FakeLoop:
    """What _relock reads of closedloop.Loop: cycle(), n, trace, ref_on, osc.e and p.pull; each
    return follows a script t -> (state, e_ps, locked)."""

    def __init__(self, scripts):
        self.p = params_with(m.PullCurve.from_dict(logic_cases.switch_pull()))
        self.osc = type("Osc", (), {"e": E_BEFORE * 1e-12})()
        self.n, self.trace, self.ref_on = 0, [], True
        self.scripts, self.script, self.t, self.phases = list(scripts), None, 0, []
        self.last = (9, E_BEFORE, 1)

    async def cycle(self, phase_s=None):
        if phase_s is not None:
            self.phases.append(phase_s)
            self.script, self.t = self.scripts.pop(0), 0
        if not self.ref_on:
            state, e, locked = self.last[0], self.last[1] + 1.0, self.last[2]   # free-running
        elif self.script is None:
            state, e, locked = self.last
        else:
            state, e, locked = self.script(self.t)
            self.t += 1
        self.last = (state, e, locked)
        self.trace.append({"n": self.n, "state": state, "e_ps": float(m.wrap(e, T0_PS)), "locked": locked,
                           "pol": 1})
        self.osc.e = m.wrap(e, T0_PS) * 1e-12
        self.n += 1


def run_relock(scripts, **sc):
    loop = FakeLoop(scripts)
    sc = {"phases_s": [k * m.T0 for k in range(len(scripts))], "loss_cycles": 50, "settle": 40} | sc
    return loop, asyncio.run(cl._relock(loop, sc))


def test_relock_reads_the_whole_window():
    loop, res = run_relock([script_same, script_slipped])
    assert "error" not in res, res
    # the same zero, moved 10 ps at 200 and back by 204; the other zero slipped back by 109
    assert res["relock_cycles"] == [204, 109] and res["worst"] == 204
    assert res["zero"] == ["same", "other"] and res["zero_after"] == ["same", "same"]
    assert res["relock_ok"] == [True, True] and res["not_relocked"] == []
    assert res["window_cycles"] == [664, 664] and res["held_cycles"] == [67, 67]
    assert res["lock_again_cycles"] == [196, 255] and res["relocked"] == [True, True]
    assert res["e_before_ps"] == [pytest.approx(E_BEFORE), pytest.approx(E_BEFORE, abs=1e-6)]


def test_relock_at_the_other_zero_for_good_is_not_relocked():
    _, res = run_relock([script_same, script_stuck])
    assert res["relock_cycles"][1] is None and res["worst"] is None and res["relock_ok"] == [True, False]
    assert res["zero_after"] == ["same", "other"] and len(res["not_relocked"]) == 1
    with pytest.raises(ValueError):
        relock.row({"worst": 19}, res["relock_cycles"])


def test_relock_target_sets_the_returning_phase():
    loop, res = run_relock([script_same], phases_s=[3 * m.T0 + 7e-12], targets_s=[-100e-12])
    # the tank at e_before + 50 ps of the loss's drift; the phase that brings e to -100 ps, slot 3
    e_now = m.wrap((E_BEFORE + 50.0) * 1e-12, m.T0)
    assert loop.phases == [pytest.approx(3 * m.T0 + (-100e-12 - e_now) % m.T0, abs=1e-18)]
    assert res["return_phases_s"] == loop.phases
    for bad in ([None, None], "x", [float("nan")], [1e-9]):
        _, res = run_relock([script_same], targets_s=bad)
        assert "error" in res
