"""The kick (inj_pair's pulsed tail) in the model: its curve from a scan (one stable zero, not
folded), its zero in the switch's phase, the oscillator's step with it, the parameters' round trip,
the held-codes relock with the kick's pulses, and the pulsed deck that scans it."""

import json
import math
import sys
import unittest.mock as um
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from onilck import model as m  # noqa: E402
from onilck import params as P  # noqa: E402
from onilck.measure import common as mcommon  # noqa: E402
from onilck.measure import pull as mpull  # noqa: E402
from onilck import relock as rl  # noqa: E402

T0 = m.T0


def sine_scan(a0, amp, extra=()):
    a = np.concatenate((np.arange(10) * T0 / 10 + 7e-12, np.asarray(extra, dtype=float)))
    return a, amp * np.sin(2 * np.pi * (a - a0) / T0)


def test_kick_curve_from_a_sine_scan():
    a, s = sine_scan(330e-12, 50e-12, 330e-12 + np.linspace(-25e-12, 25e-12, 6))
    c = m.PullCurve.from_kick_scan(a, s, T0, fit_half_s=40e-12)
    assert c.arrival0_s == pytest.approx(330e-12, abs=0.05e-12)
    assert c.slope(0.0) == pytest.approx(2 * math.pi * 50e-12 / T0, rel=2e-3)   # not half, not twice
    assert c.stable_zeros() == [0.0] and not c.folded
    assert c(125e-12) == pytest.approx(50e-12 * math.sin(2 * math.pi * 125 / 500), rel=0.05)
    # the other sign of the same scan: its zero half a period on
    c2 = m.PullCurve.from_kick_scan(a, -s, T0)      # no dense samples there: the chord
    assert m.wrap(c2.arrival0_s - 80e-12, T0) == pytest.approx(0.0, abs=2e-12)


def test_kick_curve_fails_on_a_scan_that_is_not_a_kick():
    a = np.arange(20) * T0 / 20
    with pytest.raises(ValueError, match="2 times a period"):        # a switch's: two stable zeros
        m.PullCurve.from_kick_scan(a, 20e-12 * np.sin(4 * np.pi * a / T0), T0)
    with pytest.raises(m.NoLock):
        m.PullCurve.from_kick_scan(a, 5e-12 + 0 * a, T0)
    a, s = sine_scan(330e-12, 50e-12)                                  # no dense samples: fit short
    with pytest.raises(ValueError, match="the fit needs"):
        m.PullCurve.from_kick_scan(a, s, T0, fit_half_s=40e-12)
    with pytest.raises(ValueError):
        m.PullCurve.from_kick_scan(a[:4], s[:5], T0)


def provisional(kick_zero=-T0 / 2, amp=60e-12):
    case = json.loads((ROOT / "tests" / "cases" / "logic_relock_typical.json").read_text())
    p = m.Params.from_dict(case["params"])
    e = np.linspace(-T0 / 2, T0 / 2, 200, endpoint=False)
    kick = m.PullCurve(e, amp * np.sin(2 * np.pi * e / T0))
    return m.Params(p.law, p.pull, p.z0_s, p.ztrim_step_s, p.det_sigma_s, p.walk_s, p.dac_tau_s, p.corner,
                    kick=kick, kick_zero_s=kick_zero)


def held_code(p, bank=32):
    """The DAC code (with its fraction) at which the law puts bank's frequency on the target: the
    held codes of a tank locked at no drift (bisection; the law falls with the code's capacitance)."""
    lo, hi = 0.0, 127.0
    f = lambda c: p.law.f_hz(bank, c) - m.F0
    assert f(lo) * f(hi) < 0, "the target is outside the bank's reach"
    for _ in range(60):
        mid = (lo + hi) / 2
        if f(lo) * f(mid) <= 0:
            hi = mid
        else:
            lo = mid
    return (lo + hi) / 2


def test_params_round_trip_and_the_kick_at_its_zero():
    p = provisional(kick_zero=-240e-12)
    q = m.Params.from_dict(json.loads(json.dumps(p.to_dict())))
    assert q.kick_zero_s == -240e-12 and q.kick is not None
    assert q.kick_pull(-240e-12) == pytest.approx(0.0, abs=1e-18)
    assert q.kick_pull(-240e-12 + 125e-12) == pytest.approx(60e-12, rel=1e-3)
    assert q.kick_pull(-240e-12 - 125e-12) == pytest.approx(-60e-12, rel=1e-3)
    old = {k: v for k, v in p.to_dict().items() if k not in ("kick", "kick_zero_s")}
    r = m.Params.from_dict(old)
    assert r.kick is None
    with pytest.raises(ValueError, match="no kick"):
        r.kick_pull(0.0)
    with pytest.raises(ValueError, match="unfolded"):
        m.Params(p.law, p.pull, p.z0_s, p.ztrim_step_s, 0, 0, 0, kick=p.pull)     # a folded curve


def test_the_oscillator_steps_with_one_injection_a_cycle():
    p = provisional()
    osc = m.Oscillator(p, 32, 64, theta_s=-125e-12)
    free = m.Oscillator(p, 32, 64, theta_s=-125e-12)
    osc.step(False, 32, 64, kick=True)
    free.step(False, 32, 64)
    assert osc.theta - free.theta == pytest.approx(-p.kick_pull(-125e-12), abs=1e-18)
    assert p.kick_pull(-125e-12) == pytest.approx(60e-12, rel=1e-3)
    with pytest.raises(ValueError, match="both on"):
        osc.step(True, 32, 64, kick=True)


def test_held_grid_with_the_kick_keeps_every_phase_at_its_zero():
    p = provisional()
    kw = dict(bank=32, code=held_code(p), zero_s=-T0 / 2, step_s=1e-12, window=200)
    switch = rl.held_grid(p, **kw)
    kicked = rl.held_grid(p, **kw, kick_cycles=16)
    late = rl.held_grid(p, **kw, kick_cycles=16, kick_start=3)
    assert switch["other"] > 0 and kicked["other"] == 0
    # the switch's pulses first (the sequencer's RELOCK alone) may leave phases at the other zero
    assert late["other"] < switch["other"]
    assert kicked["worst"] <= 24 and kicked["share_over_limit"] == 0
    # the phases left out: those near the kick's one unstable zero (half a period from its stable one)
    assert len(kicked["unstable_s"]) == 1
    assert abs(m.wrap(kicked["unstable_s"][0] - 0.0, T0)) < 30e-12
    assert late["worst"] != kicked["worst"]
    with pytest.raises(ValueError):
        rl.held_grid(m.Params.from_dict({k: v for k, v in p.to_dict().items() if k != "kick"}), **kw,
                     kick_cycles=16)
    with pytest.raises(ValueError):
        rl.held_grid(p, **kw, kick_cycles=-1)


def test_held_grid_with_the_switch_held_off_before_the_kick():
    # quiet_start: the returning edges before kick_start give no pulse. Each kept phase then takes
    # the cycles of the kick from the first edge (kick_start 0) at the phase its first kick meets,
    # plus the quiet edges; the phases left out are those near the kick's unstable zero there
    p = provisional()
    kw = dict(bank=32, code=held_code(p), zero_s=-T0 / 2, step_s=1e-12, window=200)
    first = rl.held_grid(p, **kw, kick_cycles=16)
    quiet = rl.held_grid(p, **kw, kick_cycles=16, kick_start=2, quiet_start=True)
    switch = rl.held_grid(p, **kw, kick_cycles=16, kick_start=2)
    assert quiet["other"] == 0 and quiet["excluded"] > 0
    assert len(quiet["acting_zeros"]) == len(first["acting_zeros"])
    assert [z["stable"] for z in quiet["acting_zeros"]] == [z["stable"] for z in first["acting_zeros"]]
    assert quiet["worst"] in (first["worst"] + 1, first["worst"] + 2, first["worst"] + 3)
    assert quiet["worst"] != switch["worst"] or quiet["excluded"] != switch["excluded"]
    # each row against held_phase with the same schedule (two edges without a pulse, 16 kicks)
    sched = [None, None] + ["kick"] * 16
    kept = [r for r in quiet["rows"] if not r["excluded"]]
    for r in kept[:: max(1, len(kept) // 6)]:
        one = rl.held_phase(p, 32, kw["code"], -T0 / 2, r["phase_s"], schedule=sched, window=200)
        got = rl.measure(np.asarray(one["e_ps"]), quiet["e_before_s"] * 1e12, rl.TOL_PS)
        assert got["relocked"] and got["cycles"] == r["cycles"]
    with pytest.raises(ValueError):
        rl.held_grid(p, **kw, kick_cycles=16, kick_start=2, quiet_start="yes")


def test_the_kicks_zero_in_the_switchs_phase():
    # the kick's pulse 120 ps after the switch's; its zero-pull arrival 140 ps after the switch's a0:
    # in the switch's phase its zero is at +20 ps (and -20 ps with the delays swapped)
    a, s = sine_scan(100e-12 + 140e-12, 40e-12, 240e-12 + np.linspace(-25e-12, 25e-12, 6))
    scan = {"arrivals": a, "shifts": s, "d_pc": np.full(a.size, 420e-12), "width": np.full(a.size, 95e-12)}
    k = mpull.kick_from_scans([scan], T0, 100e-12, 300e-12)
    assert k["zero_s"] == pytest.approx(20e-12, abs=0.05e-12)
    assert k["delta_s"] == pytest.approx(120e-12)
    scan2 = dict(scan, d_pc=np.full(a.size, 180e-12))
    assert mpull.kick_from_scans([scan2], T0, 100e-12, 300e-12)["zero_s"] == pytest.approx(260e-12 - T0, abs=0.05e-12)


def test_the_pulsed_deck_scans_the_kick():
    class R:
        vdd = 1.2
    text = (".subckt pulse_gen ref inj_en kick_en div_rst z4 z3 z2 z1 z0 inj kick refd div_rstb vdd vss\n.ends\n"
            ".subckt div2_tspc clk pol rstb q qb vdd vss\n.ends")
    with um.patch.object(mcommon, "netlist_text", return_value=text):
        kick = mpull.pulsed_body(R(), 32, 94, [10e-12, 20e-12], 500e-12, 70e-9, 300e-12, pulse="kick")
        inj = mpull.pulsed_body(R(), 32, 94, [10e-12, 20e-12], 500e-12, 70e-9, 300e-12)
        with pytest.raises(P.MeasurementFailed):
            mpull.pulsed_body(R(), 32, 94, [10e-12, 20e-12], 500e-12, 70e-9, 300e-12, pulse="both")
    assert "Vkick_en kick_en 0 1.2" in kick and "Vinj_en inj_en 0 0" in kick
    assert "Vkick_en kick_en 0 0" in inj and "Vinj_en inj_en 0 1.2" in inj
    assert "meas tran mi when v(kick)=0.6 rise=LAST" in kick and "v(inj)=0.6" not in kick
    assert "write pull.raw v(outp) v(outn) v(kick) v(ref)" in kick
    assert "Xpg ref inj_en kick_en div_rst" in kick and " inj kick refd " in kick
