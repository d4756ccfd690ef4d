"""Tests of the loop bench's own measurements in onilck/loopdeck.py: the settled delay of a pull-in,
the reference shift that a probe run asks for, the DAC code read from the logic's bridges, and the
lock figures over the last cycles of a run."""

import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from onilck import loopdeck  # noqa: E402

PERIOD = 500e-12
VDD = 1.2


def square(t, period, t0, duty=0.5):
    """0..VDD square wave with 10 ps linear edges, rising at t0 + k*period."""
    phase = ((t - t0) % period) / period
    edge = 10e-12 / period
    v = np.where(phase < duty, 1.0, 0.0)
    v = np.where(phase < edge, phase / edge, v)
    v = np.where((phase >= duty) & (phase < duty + edge), 1 - (phase - duty) / edge, v)
    return VDD * v


class SettledDelay(unittest.TestCase):
    def test_geometric_pull_in(self):
        # 200 ps approached with a ratio of 0.8 from 100 ps: 200 - 100 * 0.8**n
        delays = [200e-12 - 100e-12 * 0.8 ** n for n in range(6)]
        self.assertAlmostEqual(loopdeck.settled_delay(delays), 200e-12, delta=1e-15)

    def test_falling_pull_in(self):
        delays = [150e-12 + 60e-12 * 0.5 ** n for n in range(5)]
        self.assertAlmostEqual(loopdeck.settled_delay(delays), 150e-12, delta=1e-15)

    def test_settled_stays(self):
        self.assertAlmostEqual(loopdeck.settled_delay([80e-12] * 4), 80e-12, delta=1e-18)

    def test_too_few(self):
        with self.assertRaises(ValueError):
            loopdeck.settled_delay([1e-12, 2e-12])


class ReferenceShift(unittest.TestCase):
    def probe(self, t_div, clk_delay):
        """A settled probe: ref at 5 ns + k*8 ns, clk_out rising clk_delay after each ref edge,
        refd 300 ps after ref, div rising at t_div + k*8 ns."""
        t = np.arange(0, 45e-9, 1e-12)
        return {"time": t, "v(ref)": square(t, 8e-9, 5e-9), "v(clk_out)": square(t, PERIOD, 5e-9 + clk_delay),
                "v(xtop.refd)": square(t, 8e-9, 5.3e-9), "v(div)": square(t, 8e-9, t_div)}

    def test_whole_periods_onto_refd(self):
        # div rises 1.5 ns (3 periods) after refd, clk already settled at 120 ps: fine part -30 ps
        r = self.probe(5.3e-9 + 1.5e-9, 120e-12)
        shift = loopdeck.reference_shift(r, VDD, 30e-12)
        self.assertAlmostEqual(shift, 3 * PERIOD + 30e-12, delta=0.5e-12)

    def test_div_before_refd(self):
        # div 1.0 ns before refd: the reference must move 2 periods earlier
        r = self.probe(5.3e-9 - 1.0e-9, 120e-12)
        shift = loopdeck.reference_shift(r, VDD, 0.0)
        self.assertAlmostEqual(shift, -2 * PERIOD, delta=0.5e-12)

    def test_missing_edges(self):
        r = self.probe(5.3e-9, 120e-12)
        r["v(div)"] = np.zeros_like(r["time"])
        with self.assertRaises(ValueError):
            loopdeck.reference_shift(r, VDD, 0.0)


class Figures(unittest.TestCase):
    def run_of(self, cycles, slip, ref_period=8e-9, tail=2e-9):
        """ref rising at 1 ns + k*ref_period; clk_out at 2 GHz whose delay after each ref edge grows by
        slip a reference cycle (its period longer by slip/16); i(vdd) -5 mA throughout."""
        t = np.arange(0, 1e-9 + (cycles - 1) * ref_period + tail, 1e-12)
        period = PERIOD * (1 + slip / 8e-9)
        return {"time": t, "v(ref)": square(t, ref_period, 1e-9), "v(clk_out)": square(t, period, 1.1e-9),
                "i(vdd)": np.full_like(t, -5e-3)}

    def test_locked(self):
        f = loopdeck.figures(self.run_of(20, 0.0), VDD, 20)
        self.assertLess(f["wander_ps"], 0.05)
        self.assertAlmostEqual(f["power_mw"], 6.0, delta=1e-6)

    def test_slip_over_the_last_16(self):
        # the delay grows 0.5 ps a cycle: 15 steps between the first and the last of the 16 cycles
        f = loopdeck.figures(self.run_of(24, 0.5e-12), VDD, 24)
        self.assertAlmostEqual(f["wander_ps"], 7.5, delta=0.1)

    def test_window_past_the_run(self):
        # a reference faster than 125 MHz: 16 nominal cycles from the 17th-last edge end after the run
        with self.assertRaises(ValueError):
            loopdeck.figures(self.run_of(20, 0.0, ref_period=7.9e-9, tail=0.5e-9), VDD, 20)

    def test_too_few_edges(self):
        with self.assertRaises(ValueError):
            loopdeck.figures(self.run_of(10, 0.0), VDD, 10)


class DacCode(unittest.TestCase):
    def test_bits_msb_and_lsb(self):
        t = np.array([0.0, 1e-9])
        r = {"time": t} | {f"v(d{b})": np.array([0.0, VDD if b in (6, 0) else 0.0]) for b in range(7)}
        self.assertEqual(loopdeck.dac_code(r, VDD, 1e-9), 65)
        self.assertEqual(loopdeck.dac_code(r, VDD, 0.0), 0)


if __name__ == "__main__":
    unittest.main()
