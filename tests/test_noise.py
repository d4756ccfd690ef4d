"""Tests of the jitter estimate's noise sources (onilck.noise): the ISF reduction on a synthetic tank
with a known answer, the 1/f^2 formula on known cases, the timing-noise conversions, and failures
on missing or garbled input. One test runs ngspice (the pulse generator's edge) and fails, not
skips, when ngspice is missing."""

import dataclasses
import math
import shutil
import tempfile
import unittest
from pathlib import Path

import numpy as np

from onilck import noise, raw
from onilck.ngspice import Run, SimulationFailed

F = 2.0e9
T = 1 / F


def gamma_true(theta):
    return -0.5 * np.sin(theta) + 0.1 * np.cos(2 * theta) + 0.02


def synthetic(times, dq_over_q=0.02, r=0.5, dt_s=1e-12, t_end=None):
    """A sinusoidal 'tank' and a kicked copy: kick k advances the phase by
    Gamma(theta_k) dq/q, reached geometrically (ratio r a period) as an LC tank's AM-PM settles."""
    t_end = t_end or times[-1] + 6 * T
    t = np.arange(0.0, t_end, dt_s)
    phase = np.zeros_like(t)
    for tk in times:
        theta = 2 * np.pi * ((tk * F) % 1.0)
        jump = gamma_true(theta) * dq_over_q
        after = t > tk
        phase[after] += jump * (1 - r ** ((t[after] - tk) / T))
    return t, np.sin(2 * np.pi * F * t), np.sin(2 * np.pi * F * t + phase)


class IsfReduction(unittest.TestCase):
    def test_known_isf_is_recovered(self):
        times, nodes = noise.kick_schedule(24, first_s=3e-9, spacing=5, period=T)
        t, ref, kicked = synthetic(times)
        got = noise.kick_shifts(t, kicked, ref, times)
        self.assertAlmostEqual(got["period_s"], T, delta=1e-15)
        # Gamma = -2 pi f0 dt q_max / dq; q_max / dq = 1 / 0.02
        gamma = -2 * np.pi * got["f0_hz"] * got["dt_s"] / 0.02
        want = gamma_true(got["theta"])
        np.testing.assert_allclose(gamma, want, atol=0.01)
        coef = noise.fourier_fit(got["theta"], gamma, 3)
        self.assertAlmostEqual(coef[0], 0.02, delta=0.005)       # dc term
        self.assertAlmostEqual(coef[2], -0.5, delta=0.01)        # sin term: sign and size
        self.assertAlmostEqual(coef[3], 0.1, delta=0.01)         # cos 2 theta
        self.assertAlmostEqual(noise.gamma_rms(coef), math.sqrt(0.02 ** 2 + 0.5 * (0.25 + 0.01)), delta=0.01)

    def test_kick_phases_spread_over_the_cycle_for_each_node(self):
        times, nodes = noise.kick_schedule(24, period=T)
        for node in ("p", "n"):
            th = np.sort(((times[np.array(nodes) == node] / T) % 1.0))
            gaps = np.diff(np.concatenate([th, [th[0] + 1]]))
            self.assertLess(gaps.max(), 0.2)
        self.assertGreater(np.diff(times).min(), 3.9 * T)

    def test_an_advance_gives_a_positive_gamma(self):
        # one kick at a phase where Gamma is clearly positive (theta = 3 pi / 2: -0.5 sin = +0.5)
        times = np.array([3e-9 + 0.75 * T, 6e-9 + 0.75 * T, 9e-9 + 0.25 * T, 12e-9 + 0.25 * T])
        t, ref, kicked = synthetic(times)
        got = noise.kick_shifts(t, kicked, ref, times)
        self.assertLess(got["dt_s"][0], 0)       # the kicked edges come early
        self.assertGreater(got["dt_s"][2], 0)    # at theta = pi / 2 they come late

    def test_unsettled_or_mismatched_input_raises(self):
        times, _ = noise.kick_schedule(6, first_s=3e-9, spacing=5, period=T)
        t, ref, kicked = synthetic(times)
        with self.assertRaises(noise.NoiseError):       # kicks too close for three crossings
            noise.kick_shifts(t, kicked, ref, times[0] + np.arange(6) * 1.5 * T)
        with self.assertRaises(noise.NoiseError):       # the copies differ before the first kick
            noise.kick_shifts(t, np.sin(2 * np.pi * F * t + 0.01), ref, times)
        with self.assertRaises(ValueError):
            noise.kick_shifts(t, kicked[:-5], ref, times)

    def test_settled_extrapolates_a_geometric_sequence(self):
        x = 1.0 - 0.5 ** np.arange(1, 6)
        value, corr = noise.settled(x)
        self.assertAlmostEqual(value, 1.0, places=12)
        self.assertGreater(corr, 0)
        value, corr = noise.settled([0.0, 1.0, 0.5])      # not monotone: the last value
        self.assertEqual((value, corr), (0.5, 0.0))
        with self.assertRaises(noise.NoiseError):
            noise.settled([1.0, float("nan"), 1.0])


class OneOverFSquared(unittest.TestCase):
    m = 32
    theta = 2 * np.pi * np.arange(32) / 32
    fn = np.geomspace(1e3, 1e11, 33)
    f = np.array([1e5, 1e6, 1e7])

    def flat(self, s):
        return np.full((self.m, self.fn.size), s)

    def test_hajimiri_known_case(self):
        # L = Gamma_rms^2 S / (8 pi^2 q^2 f^2); Gamma_rms^2 = 0.5 a^2 at each node, S_d = 2 S (uncorrelated)
        a, s, q = 0.6, 1e-22, 1e-12
        gp, gn = a * np.sin(self.theta), -a * np.sin(self.theta)
        got = noise.l_osc_from(gp, gn, self.flat(s), self.flat(s), self.flat(2 * s), self.fn, F, q, self.f)
        want = 2 * 0.5 * a ** 2 * s / (8 * np.pi ** 2 * q ** 2 * self.f ** 2)
        np.testing.assert_allclose(got["l"], want, rtol=1e-9)
        # one-sided: at 1 MHz, 0.36e-22 / (8 pi^2 1e-12) = 4.56e-13 (-123.4 dBc/Hz)
        self.assertAlmostEqual(10 * math.log10(got["l"][1]), -123.41, places=1)

    def test_correlation_sign(self):
        a, s, q = 0.6, 1e-22, 1e-12
        gp, gn = a * np.sin(self.theta), -a * np.sin(self.theta)
        same = noise.l_osc_from(gp, gn, self.flat(s), self.flat(s), self.flat(0.0), self.fn, F, q, self.f)
        opposite = noise.l_osc_from(gp, gn, self.flat(s), self.flat(s), self.flat(4 * s), self.fn, F, q, self.f)
        base = 0.5 * a ** 2 * s / (8 * np.pi ** 2 * q ** 2 * self.f ** 2)
        np.testing.assert_allclose(same["l"], 0.0, atol=1e-6 * base.min())      # common mode cancels
        np.testing.assert_allclose(opposite["l"], 4 * base, rtol=1e-9)         # differential adds

    def test_flicker_through_the_dc_term(self):
        s, q, c0, kf = 1e-22, 1e-12, 0.05, 1e-15
        gp = c0 + 0.5 * np.sin(self.theta)
        gn = np.zeros(self.m)
        sp = s + kf / self.fn[None, :] * np.ones((self.m, 1))
        got = noise.l_osc_from(gp, gn, sp, self.flat(s), sp + s, self.fn, F, q, self.f)
        k = 8 * np.pi ** 2 * q ** 2 * self.f ** 2
        excess = kf / self.f - kf / F
        np.testing.assert_allclose(got["l_low"], c0 ** 2 * excess / k, rtol=0.02)
        np.testing.assert_allclose(got["l_white"], (c0 ** 2 + 0.125) * (s + kf / F) / k, rtol=0.02)

    def test_bad_input_raises(self):
        g = np.sin(self.theta)
        ok = self.flat(1e-22)
        bad = ok.copy()
        bad[3, 4] = np.nan
        for args in ((g, g, bad, ok, ok), (g, g[:-1], ok, ok, ok), (g, g, -ok, ok, ok)):
            with self.assertRaises(noise.NoiseError):
                noise.l_osc_from(*args, self.fn, F, 1e-12, self.f)
        with self.assertRaises(noise.NoiseError):
            noise.l_osc_from(g, g, ok, ok, ok, self.fn, F, 0.0, self.f)


class TimingNoise(unittest.TestCase):
    def test_white_timing_known_answer(self):
        # 100 fs rms once a 2 GHz period: (2 pi 2e9)^2 (1e-13)^2 / 2e9 = 7.9e-16 (-151.0 dBc/Hz)
        got = noise.l_white_timing(1e-13, 1 / F, F, np.array([1e6, 1e7]))
        np.testing.assert_allclose(got, (2 * np.pi * F) ** 2 * 1e-26 / F)
        self.assertAlmostEqual(10 * math.log10(got[0]), -151.02, places=1)
        ref = noise.l_white_timing(1e-13, 8e-9, F, np.array([1e6]))
        self.assertAlmostEqual(ref[0] / got[0], 16.0)       # sampled at f_ref: 16 times the density

    def test_edge_sigma_known_answer(self):
        f = np.geomspace(1e3, 1e11, 50)
        s = np.full(f.size, 1e-18)                          # white, V^2/Hz
        sigma = noise.edge_sigma(f, s, 2e10, 1 / F)
        want = math.sqrt(1e-18 * (1e11 - F / 2)) / 2e10
        self.assertAlmostEqual(sigma / want, 1.0, places=3)
        self.assertAlmostEqual(noise.edge_sigma(f, 4 * s, 2e10, 1 / F) / sigma, 2.0, places=6)
        with self.assertRaises(noise.NoiseError):
            noise.edge_sigma(f, s, -1.0, 1 / F)
        with self.assertRaises(noise.NoiseError):
            noise.edge_sigma(f, np.where(f > 1e9, np.nan, s), 2e10, 1 / F)

    def test_slew_of_a_ramp(self):
        t = np.linspace(0, 4e-9, 4001)
        v = 0.6 + 0.6 * np.sin(2 * np.pi * 1e9 * t)
        self.assertAlmostEqual(noise.slew_at(t, v, 0.6, "rise") / (0.6 * 2 * np.pi * 1e9), 1.0, places=3)
        with self.assertRaises(noise.NoiseError):
            noise.slew_at(t, v, 2.0, "rise")


class NgspiceOutput(unittest.TestCase):
    def test_missing_or_garbled_noise_raw_raises(self):
        with tempfile.TemporaryDirectory() as d:
            path = Path(d) / "n.raw"
            with self.assertRaises(raw.RawError):
                noise._noise_raws(path, 1)
            path.write_text("Title: x\nPlotname: Noise Spectral Density Curves\nFlags: real\n"
                            "No. Variables: 2\nNo. Points: 3\nVariables:\n\t0\tfrequency\tfrequency\n"
                            "\t1\tonoise_spectrum\tvoltage\nValues:\n0\t1e3\t1e-9\n1\t1e4\n")
            with self.assertRaises(raw.RawError):
                noise._noise_raws(path, 1)
            path.write_text("Title: x\nPlotname: Noise Spectral Density Curves\nFlags: real\n"
                            "No. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tfrequency\tfrequency\n"
                            "\t1\tonoise_spectrum\tvoltage\nValues:\n0\t1e3\t1e-9\n1\t1e4\t1e-9\n")
            spectra, f = noise._noise_raws(path, 1)
            self.assertEqual(f.tolist(), [1e3, 1e4])
            with self.assertRaises(SimulationFailed):       # fewer spectra than analyses run
                noise._noise_raws(path, 3)

    def test_pulse_edge_runs_in_ngspice(self):
        self.assertIsNotNone(shutil.which("ngspice"), "ngspice is not installed: this check cannot run")
        with tempfile.TemporaryDirectory() as d:
            run = dataclasses.replace(Run.here("typical"), folder=Path(d))
            edge = noise.pulse_edge(run)
            self.assertTrue(0.3 < edge["v_switch"] < 0.9, edge["v_switch"])
            self.assertTrue(5e9 < edge["slew"] < 2e11, edge["slew"])
            sigma = noise.edge_sigma(edge["f"], edge["s_v"], edge["slew"], 8e-9)
            self.assertTrue(1e-16 < sigma < 5e-12, sigma)


if __name__ == "__main__":
    unittest.main()
