"""Known-answer tests of onilck/meas.py on synthetic waveforms with non-uniform (seeded) time steps.

Each test is tight enough to catch a factor of 2, a rise/fall swap or a sign swap. Runs under
`python3 -m pytest -q tests/test_meas.py` and `python3 -m unittest tests.test_meas`.
"""

import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from onilck import meas  # noqa: E402

PS = 1e-12
NS = 1e-9
F_REF = 125e6
F_CLK = 2e9
VDD = 1.2


def times(t_end, seed=1, dt_min=0.5 * PS, dt_max=2.5 * PS):
    """Non-uniform time points from 0 to t_end, steps drawn uniformly in [dt_min, dt_max]."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(dt_min, dt_max, int(t_end / dt_min) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= t_end]


def square(t, period, delay=0.0, duty=0.5, edge=20 * PS, high=VDD):
    """Trapezoid wave: rises (linear, `edge` long) at delay + k*period, falls at + duty*period.
    Its vdd/2 crossings are at delay + edge/2 (rise) and delay + duty*period + edge/2 (fall)."""
    phase = np.mod(t - delay, period)
    on = duty * period
    v = np.where(phase < edge, phase / edge,
                 np.where(phase < on, 1.0,
                          np.where(phase < on + edge, 1.0 - (phase - on) / edge, 0.0)))
    return high * v


def bessel_j(n, x):
    """J_n(x) = 1/pi * integral_0^pi cos(n*tau - x*sin(tau)) dtau (trapezoid, periodic: exact to rounding)."""
    tau = np.linspace(0.0, np.pi, 4001)
    y = np.cos(n * tau - x * np.sin(tau))
    return float(np.sum(0.5 * (y[1:] + y[:-1])) * (tau[1] - tau[0]) / np.pi)


def index_for(dbc):
    """Phase-modulation index beta with J1(beta)/J0(beta) = 10**(dbc/20), by bisection."""
    target = 10 ** (dbc / 20)
    low, high = 0.0, 1.0
    for _ in range(60):
        mid = 0.5 * (low + high)
        low, high = (mid, high) if bessel_j(1, mid) / bessel_j(0, mid) < target else (low, mid)
    return 0.5 * (low + high)


def modulated(t, beta, am=0.0):
    """(1 + am*cos(wm t)) * sin(wc t + beta*sin(wm t)), wc = 16 wm, wm = 2 pi F_REF.

    Its lines are exact: carrier |J0 - j am J1 sin 0| = J0, upper sideband |J1 + am/2 (J0 + J2)|,
    lower |-J1 + am/2 (J0 + J2)| (from the Jacobi-Anger expansion), so am > 0 makes the upper one
    larger and am < 0 the lower one."""
    wm = 2 * np.pi * F_REF
    return (1 + am * np.cos(wm * t)) * np.sin(16 * wm * t + beta * np.sin(wm * t))


class Crossings(unittest.TestCase):
    def test_rise_and_fall_of_a_40_percent_wave(self):
        t = times(3 * NS)
        v = square(t, 500 * PS, delay=100 * PS, duty=0.4)
        rises = meas.crossings(t, v, VDD / 2, "rise")
        falls = meas.crossings(t, v, VDD / 2, "fall")
        np.testing.assert_allclose(rises, 110 * PS + 500 * PS * np.arange(rises.size), rtol=0, atol=1e-18)
        np.testing.assert_allclose(falls, 310 * PS + 500 * PS * np.arange(falls.size), rtol=0, atol=1e-18)
        self.assertEqual(rises.size, 6)

    def test_interpolates_between_samples(self):
        t = np.array([0.0, 1.0, 2.0, 3.0])
        v = np.array([0.0, 0.2, 1.0, 0.0])
        self.assertAlmostEqual(meas.crossings(t, v, 0.6, "rise")[0], 1.5)
        self.assertAlmostEqual(meas.crossings(t, v, 0.6, "fall")[0], 2.4)

    def test_bad_inputs_raise(self):
        t = np.linspace(0, 1, 11)
        for args in [([], []), (t, t[:-1]), ([0.0], [1.0]), (t[::-1], t),
                     (t, np.where(t > 0.5, np.nan, t)), (t, t.reshape(-1, 1))]:
            with self.assertRaises(ValueError):
                meas.crossings(*args, 0.5)
        with self.assertRaises(ValueError):
            meas.crossings(t, t, 0.5, "up")


class Frequency(unittest.TestCase):
    def test_sine_at_2ghz_non_uniform(self):
        t = times(100 * NS, seed=2)
        v = 0.6 + 0.5 * np.sin(2 * np.pi * F_CLK * t + 0.3)
        f = meas.frequency(t, v, 0.6, t_from=5 * NS)
        self.assertLess(abs(f / F_CLK - 1), 1e-6)

    def test_square_wave_counts_one_edge_a_cycle(self):
        t = times(20 * NS, seed=3)
        v = square(t, 1 / F_CLK, duty=0.4)
        self.assertLess(abs(meas.frequency(t, v, VDD / 2, 1 * NS) / F_CLK - 1), 1e-9)

    def test_too_few_cycles_raise(self):
        t = times(5 * NS)
        v = square(t, 1 / F_CLK, delay=50 * PS)     # 10 rising edges: 9 whole cycles
        with self.assertRaises(ValueError):
            meas.frequency(t, v, VDD / 2, 0.0)
        self.assertAlmostEqual(meas.frequency(t, v, VDD / 2, 0.0, min_cycles=9) / F_CLK, 1.0, places=9)
        with self.assertRaises(ValueError):
            meas.frequency(t, np.zeros_like(t), VDD / 2, 0.0)


class PhaseOffsets(unittest.TestCase):
    def setUp(self):
        self.t = times(40 * NS, seed=4)

    def test_37ps_and_swapped_463ps(self):
        ref = square(self.t, 1 / F_CLK, delay=0.0)
        clk = square(self.t, 1 / F_CLK, delay=37 * PS)
        forward = meas.phase_offsets(self.t, ref, clk, VDD / 2)
        backward = meas.phase_offsets(self.t, clk, ref, VDD / 2)
        np.testing.assert_allclose(forward, 37 * PS, rtol=0, atol=1e-17)
        np.testing.assert_allclose(backward, (500 - 37) * PS, rtol=0, atol=1e-17)
        self.assertEqual(forward.size, 80)
        self.assertEqual(backward.size, 79)          # the last clk edge has no later ref edge

    def test_reference_at_125mhz_one_offset_a_reference_edge(self):
        ref = square(self.t, 1 / F_REF, delay=1 * NS, duty=0.5, edge=50 * PS)   # crosses at +25 ps
        clk = square(self.t, 1 / F_CLK, delay=62 * PS)                          # crosses at 72 ps + k*500
        offsets = meas.phase_offsets(self.t, ref, clk, VDD / 2)
        self.assertEqual(offsets.size, 5)
        np.testing.assert_allclose(offsets, 47 * PS, rtol=0, atol=1e-17)

    def test_falling_clock_edges_are_not_used(self):
        ref = square(self.t, 1 / F_CLK, delay=0.0)
        clk = square(self.t, 1 / F_CLK, delay=-200 * PS, duty=0.5)   # falls 50 ps after ref rises
        np.testing.assert_allclose(meas.phase_offsets(self.t, ref, clk, VDD / 2), 300 * PS, atol=1e-17)


class Wander(unittest.TestCase):
    def test_last_16(self):
        rng = np.random.default_rng(5)
        settled = 35 * PS + rng.uniform(0, 3.5 * PS, 16)
        settled[3], settled[11] = 35 * PS, 38.5 * PS
        delays = np.concatenate((np.linspace(120 * PS, 40 * PS, 10), settled))
        self.assertAlmostEqual(meas.wander_pp(delays) / PS, 3.5, places=9)
        self.assertAlmostEqual(meas.wander_pp(delays, last=17) / PS, 40 - 35, places=9)

    def test_wrap_with_period(self):
        delays = np.array([498, 499, 1, 2, 499.5, 0.5] * 3) * PS
        self.assertAlmostEqual(meas.wander_pp(delays) / PS, 499.5 - 0.5, places=9)
        self.assertAlmostEqual(meas.wander_pp(delays, period=500 * PS) / PS, 4.0, places=9)

    def test_too_few_or_nan_raise(self):
        with self.assertRaises(ValueError):
            meas.wander_pp(np.ones(15))
        with self.assertRaises(ValueError):
            meas.wander_pp([])
        bad = np.ones(20)
        bad[-1] = np.nan
        with self.assertRaises(ValueError):
            meas.wander_pp(bad)


class PeriodPP(unittest.TestCase):
    """A clock whose rising vdd/2 crossings are placed exactly (linear 20 ps edges), with falling
    edges that move on their own, sampled at non-uniform steps."""

    @staticmethod
    def clock(rises, falls):
        pts = []
        for r, f in zip(rises, falls):
            pts += [(r - 10 * PS, 0.0), (r + 10 * PS, VDD), (f - 10 * PS, VDD), (f + 10 * PS, 0.0)]
        tp, vp = np.array(pts).T
        t = times(rises[-1] + 400 * PS, seed=7)
        return t, np.interp(t, tp, vp)

    def setUp(self):
        periods = np.full(40, 500 * PS)
        periods[5] = 520 * PS            # before the window: not counted
        periods[20] = 503 * PS           # the longest in the window
        periods[31] = 498.5 * PS         # the shortest
        self.rises = 1 * NS + np.concatenate(([0.0], np.cumsum(periods)))
        rng = np.random.default_rng(3)
        self.falls = self.rises + 250 * PS + rng.uniform(-8, 8, self.rises.size) * PS
        self.t, self.v = self.clock(self.rises, self.falls)
        self.t_from = self.rises[10] - 100 * PS

    def test_spread_of_rising_periods_in_the_window(self):
        pp = meas.period_pp(self.t, self.v, VDD / 2, self.t_from, self.rises[-1] + 50 * PS)
        self.assertAlmostEqual(pp / PS, 503 - 498.5, places=6)

    def test_window_start_moves_the_answer(self):
        pp = meas.period_pp(self.t, self.v, VDD / 2, self.rises[2], self.rises[-1] + 50 * PS)
        self.assertAlmostEqual(pp / PS, 520 - 498.5, places=6)

    def test_falling_edges_are_not_used(self):
        # the falls wander by +-8 ps: a fall-based spread would be near 16 ps, not 4.5
        inverted = VDD - self.v
        pp = meas.period_pp(self.t, inverted, VDD / 2, self.t_from, self.rises[-1] + 50 * PS)
        self.assertGreater(pp / PS, 8.0)

    def test_too_few_periods_or_a_bad_window_raise(self):
        with self.assertRaises(ValueError):
            meas.period_pp(self.t, self.v, VDD / 2, self.rises[30], self.rises[-1] + 50 * PS)
        with self.assertRaises(ValueError):
            meas.period_pp(self.t, self.v, VDD / 2, self.t_from, self.t[-1] + 1 * NS)
        with self.assertRaises(ValueError):
            meas.period_pp(self.t, self.v[:-1], VDD / 2, self.t_from, self.rises[-1])
        bad = self.v.copy()
        bad[100] = np.nan
        with self.assertRaises(ValueError):
            meas.period_pp(self.t, bad, VDD / 2, self.t_from, self.rises[-1])


class Spur(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.t = times(22 / F_REF, seed=6)
        cls.t_from = 1 / F_REF + 0.37 * NS        # not on a reference edge

    def measured(self, v, cycles=20):
        return meas.spur_dbc(self.t, v, F_REF, self.t_from, cycles)

    def test_phase_modulation_40_and_30_dbc(self):
        for dbc in (-40.0, -30.0):
            beta = index_for(dbc)
            self.assertAlmostEqual(self.measured(modulated(self.t, beta)), dbc, delta=0.1)

    def test_larger_sideband_in_both_orders(self):
        beta = index_for(-30.0)
        j0, j1, j2 = (bessel_j(n, beta) for n in (0, 1, 2))
        am = 0.02
        larger = 20 * np.log10(abs(j1 + am / 2 * (j0 + j2)) / j0)
        smaller = 20 * np.log10(abs(-j1 + am / 2 * (j0 + j2)) / j0)
        self.assertGreater(larger - smaller, 3.0)
        self.assertAlmostEqual(self.measured(modulated(self.t, beta, am)), larger, delta=0.1)    # upper
        self.assertAlmostEqual(self.measured(modulated(self.t, beta, -am)), larger, delta=0.1)   # lower

    def test_clean_square_carrier_has_no_spur(self):
        # Linear resampling of the non-uniform corners leaves a noise floor near -95 dBc.
        v = square(self.t, 1 / F_CLK, duty=0.45)
        self.assertLess(self.measured(v), -80.0)

    def test_short_record_or_few_cycles_raise(self):
        v = modulated(self.t, 0.02)
        with self.assertRaises(ValueError):
            self.measured(v, cycles=15)
        with self.assertRaises(ValueError):
            self.measured(v, cycles=22)          # runs past the record's end
        with self.assertRaises(ValueError):
            meas.spur_dbc(self.t, v, F_REF, -1 * NS, 16)
        with self.assertRaises(ValueError):
            self.measured(v, cycles=16.5)


class Power(unittest.TestCase):
    def test_ramp_current_in_a_window_off_the_samples(self):
        t = times(10 * NS, seed=7)
        i_vdd = -(1e-3 + 2e5 * t)                 # 1 mA + 0.2 mA/ns, delivered by the supply
        t0, t1 = 1.3 * NS, 7.9 * NS
        expected = VDD * (1e-3 + 2e5 * (t0 + t1) / 2) * 1e3
        self.assertAlmostEqual(meas.power_mw(t, i_vdd, VDD, t0, t1), expected, places=9)
        self.assertGreater(expected, 0)

    def test_pulsed_current_and_sign(self):
        # 2 mA, plus 10 mA pulses (10 ps rise, 90 ps flat, 10 ps fall: 100 ps of area) each ns: 3.0 mA.
        # The pulses' corners are among the time points, so the trapezoid rule is exact.
        corners = np.concatenate([k * NS + np.array([0.2, 0.21, 0.3, 0.31]) * NS for k in range(10)])
        t = np.union1d(times(10 * NS, seed=8), corners)
        i_vdd = -(2e-3 + square(t, 1 * NS, delay=0.2 * NS, duty=0.1, edge=10 * PS, high=10e-3))
        self.assertAlmostEqual(meas.power_mw(t, i_vdd, VDD, 1 * NS, 9 * NS), 1.2 * 3.0, places=9)
        self.assertAlmostEqual(meas.power_mw(t, -i_vdd, VDD, 1 * NS, 9 * NS), -1.2 * 3.0, places=9)

    def test_bad_window_raises(self):
        t = times(2 * NS)
        for window in [(1 * NS, 1 * NS), (1.5 * NS, 1 * NS), (-1 * NS, 1 * NS), (1 * NS, 3 * NS)]:
            with self.assertRaises(ValueError):
                meas.power_mw(t, -np.ones_like(t), VDD, *window)


class Duty(unittest.TestCase):
    def test_40_percent_is_40(self):
        t = times(30 * NS, seed=9)
        v = square(t, 1 / F_CLK, delay=30 * PS, duty=0.4)
        self.assertAlmostEqual(meas.duty_pct(t, v, VDD / 2, 2 * NS), 40.0, places=9)
        self.assertAlmostEqual(meas.duty_pct(t, VDD - v, VDD / 2, 2 * NS), 60.0, places=9)

    def test_too_few_cycles_raise(self):
        t = times(30 * NS, seed=9)
        v = square(t, 1 / F_CLK, duty=0.4)
        with self.assertRaises(ValueError):
            meas.duty_pct(t, v, VDD / 2, 20 * NS)       # 19 or 20 edges left: under 20 whole cycles
        with self.assertRaises(ValueError):
            meas.duty_pct(t, np.full_like(t, VDD), VDD / 2, 0.0)


def edges_clock(rises, falls, t_end=None, seed=7):
    """A clock whose rising and falling vdd/2 crossings are placed exactly (linear 20 ps edges
    centred on them), sampled at non-uniform steps."""
    pts = []
    for r, f in zip(rises, falls):
        pts += [(r - 10 * PS, 0.0), (r + 10 * PS, VDD), (f - 10 * PS, VDD), (f + 10 * PS, 0.0)]
    tp, vp = np.array(pts).T
    t = times(t_end if t_end is not None else max(rises[-1], falls[-1]) + 400 * PS, seed=seed)
    return t, np.interp(t, tp, vp)


class FallPeriodPP(unittest.TestCase):
    """period_pp on the falling edges (fall_period_pp_ps): falls placed exactly, rises wandering on
    their own."""

    def clock(self, long_at, short_at):
        periods = np.full(40, 500 * PS)
        periods[3] = 530 * PS            # before the window: not counted
        periods[long_at] = 503 * PS
        periods[short_at] = 498.5 * PS
        falls = 1.25 * NS + np.concatenate(([0.0], np.cumsum(periods)))
        rng = np.random.default_rng(5)
        rises = falls - 250 * PS + rng.uniform(-8, 8, falls.size) * PS
        t, v = edges_clock(rises, falls)
        return t, v, falls

    def test_spread_of_falling_periods_in_both_orders(self):
        for long_at, short_at in ((15, 30), (30, 15)):
            t, v, falls = self.clock(long_at, short_at)
            pp = meas.period_pp(t, v, VDD / 2, falls[8] - 100 * PS, falls[-1] + 50 * PS, edge="fall")
            self.assertAlmostEqual(pp / PS, 503 - 498.5, places=6)

    def test_window_start_moves_the_answer(self):
        t, v, falls = self.clock(15, 30)
        pp = meas.period_pp(t, v, VDD / 2, falls[1], falls[-1] + 50 * PS, edge="fall")
        self.assertAlmostEqual(pp / PS, 530 - 498.5, places=6)

    def test_rising_edges_are_not_used(self):
        # the rises wander by +-8 ps: their spread is near 16 ps, the falls' 4.5
        t, v, falls = self.clock(15, 30)
        rise_pp = meas.period_pp(t, v, VDD / 2, falls[8] - 100 * PS, falls[-1] + 50 * PS)
        self.assertGreater(rise_pp / PS, 8.0)

    def test_too_few_periods_bad_window_or_input_raise(self):
        t, v, falls = self.clock(15, 30)
        with self.assertRaises(ValueError):
            meas.period_pp(t, v, VDD / 2, falls[30], falls[-1] + 50 * PS, edge="fall")
        with self.assertRaises(ValueError):
            meas.period_pp(t, v, VDD / 2, falls[8], t[-1] + 1 * NS, edge="fall")
        with self.assertRaises(ValueError):
            meas.period_pp(t, v, VDD / 2, falls[8], falls[-1], edge="down")
        with self.assertRaises(ValueError):
            meas.period_pp(t, np.full_like(t, VDD), VDD / 2, falls[8], falls[-1], edge="fall")
        with self.assertRaises(ValueError):
            meas.period_pp([], [], VDD / 2, 0.0, 1 * NS, edge="fall")
        bad = v.copy()
        bad[200] = np.nan
        with self.assertRaises(ValueError):
            meas.period_pp(t, bad, VDD / 2, falls[8], falls[-1], edge="fall")


class DutyDev(unittest.TestCase):
    """duty_dev_pct: each period between rising crossings against the falling crossing inside it."""

    WINDOW = (1 * NS - 100 * PS, 1 * NS + 20 * 500 * PS + 50 * PS)   # 20 periods

    def clock(self, duties, rise_shift=None):
        """Rising crossings at 1 ns + 500 ps k (k = 0 .. 24), each moved by rise_shift[k] if given;
        cycle k high for duties.get(k, 0.5) of its nominal 500 ps."""
        n = 25
        rises = 1 * NS + 500 * PS * np.arange(n)
        falls = rises + np.array([duties.get(k, 0.5) for k in range(n)]) * 500 * PS
        if rise_shift is not None:
            rises = rises + np.array([rise_shift.get(k, 0.0) for k in range(n)])
        return edges_clock(rises, falls)

    def measured(self, t, v, **kw):
        return meas.duty_dev_pct(t, v, VDD / 2, *self.WINDOW, **kw)

    def test_one_cycle_at_46_among_50(self):
        t, v = self.clock({7: 0.46})
        self.assertAlmostEqual(self.measured(t, v), 4.0, places=6)
        t, v = self.clock({7: 0.54})                 # the same deviation the other way
        self.assertAlmostEqual(self.measured(t, v), 4.0, places=6)
        t, v = self.clock({})
        self.assertAlmostEqual(self.measured(t, v), 0.0, places=6)

    def test_the_worst_whichever_comes_first(self):
        for duties in ({4: 0.455, 12: 0.53}, {4: 0.53, 12: 0.455}, {4: 0.47, 12: 0.545}, {4: 0.545, 12: 0.47}):
            t, v = self.clock(duties)
            self.assertAlmostEqual(self.measured(t, v), 4.5, places=6, msg=str(duties))

    def test_the_period_is_from_rise_to_rise(self):
        # rising edge 9 late by 20 ps, every fall on time: cycle 8 is 250 of 520 ps high (48.08 %),
        # cycle 9 230 of 480 ps (47.92 %): 2.083. The same record read from fall to fall (an edge
        # swapped) gives 4.0 (cycle 8's low time 270 of 500 ps), and 250 ps over 500 ps periods 0.
        t, v = self.clock({}, rise_shift={9: 20 * PS})
        self.assertAlmostEqual(self.measured(t, v), 100 * (1 - 230 / 480) - 50, places=6)
        self.assertAlmostEqual(self.measured(t, v), 2.0833333, places=5)

    def test_a_cycle_outside_the_window_is_not_read(self):
        t, v = self.clock({22: 0.40})                 # the 23rd cycle ends after the window
        self.assertAlmostEqual(self.measured(t, v), 0.0, places=6)
        t, v = self.clock({19: 0.40})                 # the window's last period
        self.assertAlmostEqual(self.measured(t, v), 10.0, places=6)

    def test_missing_or_garbled_input_raises(self):
        t, v = self.clock({7: 0.46})
        with self.assertRaises(ValueError):           # 20 periods, 21 asked for
            self.measured(t, v, min_periods=21)
        with self.assertRaises(ValueError):           # a window with no period
            meas.duty_dev_pct(t, v, VDD / 2, 1.1 * NS, 1.3 * NS)
        with self.assertRaises(ValueError):           # a window past the record
            meas.duty_dev_pct(t, v, VDD / 2, self.WINDOW[0], t[-1] + 1 * NS)
        with self.assertRaises(ValueError):           # no crossings at all
            self.measured(t, np.full_like(t, VDD))
        with self.assertRaises(ValueError):
            meas.duty_dev_pct([], [], VDD / 2, 0.0, 1 * NS)
        with self.assertRaises(ValueError):
            self.measured(t, v[:-1])
        bad = v.copy()
        bad[300] = np.nan
        with self.assertRaises(ValueError):
            self.measured(t, bad)


if __name__ == "__main__":
    unittest.main()
