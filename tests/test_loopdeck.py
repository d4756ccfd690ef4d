"""Tests of the loop bench's own measurements in onilck/loopdeck.py: the lock figures over the last
cycles of a run, the DAC code read from the logic's bridges, the phase response and its agreement
with the model's, and the reference start that sets the initial phase error."""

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


class Figures(unittest.TestCase):
    def run_of(self, cycles, slip, ref_period=8e-9, tail=2e-9):
        """ref rising at 1 ns + k*ref_period; clk_out at 2 GHz whose delay after each ref edge grows by
        slip a reference cycle (its period longer by slip/16); i(vdd) -5 mA throughout."""
        t = np.arange(0, 1e-9 + (cycles - 1) * ref_period + tail, 1e-12)
        period = PERIOD * (1 + slip / 8e-9)
        return {"time": t, "v(ref)": square(t, ref_period, 1e-9), "v(clk_out)": square(t, period, 1.1e-9),
                "i(vdd)": np.full_like(t, -5e-3)}

    def test_locked(self):
        f = loopdeck.figures(self.run_of(20, 0.0), VDD)
        self.assertLess(f["wander_ps"], 0.05)
        self.assertLess(f["period_pp_ps"], 0.05)
        self.assertLess(f["fall_period_pp_ps"], 0.05)
        self.assertLess(f["duty_dev_pct"], 0.01)
        self.assertAlmostEqual(f["power_mw"], 6.0, delta=1e-6)

    def test_period_error_of_one_late_edge_a_reference_cycle(self):
        # every 16th rising edge of clk_out 2 ps late: its period 2 ps longer, the next 2 ps shorter
        r = self.run_of(20, 0.0)
        t = r["time"]
        late = (((t - 1.1e-9) // PERIOD) % 16 == 3)
        r["v(clk_out)"] = np.where(late, square(t - 2e-12, PERIOD, 1.1e-9), r["v(clk_out)"])
        f = loopdeck.figures(r, VDD)
        self.assertAlmostEqual(f["period_pp_ps"], 4.0, delta=0.05)
        self.assertAlmostEqual(f["fall_period_pp_ps"], 4.0, delta=0.05)    # its fall late with it
        self.assertAlmostEqual(f["duty_dev_pct"], 100 * 250 / 498 - 50, delta=0.01)
        self.assertLess(f["wander_ps"], 0.05)

    def test_falling_edge_moved_alone(self):
        # every 16th falling edge of clk_out 3 ps early (a pulse on the falling edge): the rising
        # periods untouched, the falling ones 3 ps short then long, that cycle 247 of 500 ps high
        r = self.run_of(20, 0.0)
        t = r["time"]
        phase = (t - 1.1e-9) % PERIOD
        early = ((((t - 1.1e-9) // PERIOD) % 16 == 5) & (phase > 0.3 * PERIOD))
        r["v(clk_out)"] = np.where(early, square(t + 3e-12, PERIOD, 1.1e-9), r["v(clk_out)"])
        f = loopdeck.figures(r, VDD)
        self.assertLess(f["period_pp_ps"], 0.05)
        self.assertAlmostEqual(f["fall_period_pp_ps"], 6.0, delta=0.05)
        self.assertAlmostEqual(f["duty_dev_pct"], 0.6, delta=0.01)

    def test_slip_over_the_last_16(self):
        # the delay grows 0.5 ps a cycle: 15 steps between the first and the last of the 16 cycles
        f = loopdeck.figures(self.run_of(24, 0.5e-12), VDD)
        self.assertAlmostEqual(f["wander_ps"], 7.5, delta=0.1)

    def test_window_past_the_run(self):
        # a reference faster than 125 MHz: 16 nominal cycles from the 17th-last edge end after the run
        with self.assertRaises(ValueError):
            loopdeck.figures(self.run_of(20, 0.0, ref_period=7.9e-9, tail=0.5e-9), VDD)

    def test_too_few_edges(self):
        with self.assertRaises(ValueError):
            loopdeck.figures(self.run_of(10, 0.0), VDD)


class DacCode(unittest.TestCase):
    def test_bits_msb_and_lsb_at_each_reference_edge(self):
        t = np.arange(0, 17e-9, 1e-12)
        ref = square(t, 8e-9, 1e-9)
        later = t > 5e-9                          # the code changes from 0 to 65 between the two edges
        r = {"time": t, "v(ref)": ref} | {f"v(d{b})": np.where(later & (b in (6, 0)), VDD, 0.0) for b in range(7)}
        self.assertEqual(list(loopdeck.dac_codes(r, VDD)), [0, 65])


class PhaseResponse(unittest.TestCase):
    def test_advance_from_delays(self):
        # a pull-in from 120 ps late (delay 120 ps longer than settled), ratio 0.7 a cycle
        d = [300e-12 + 120e-12 * 0.7 ** n for n in range(40)]
        advance = loopdeck.advance_steps(d)
        self.assertAlmostEqual(advance[0], -120e-12, delta=0.1e-12)
        self.assertAlmostEqual(advance[1], -84e-12, delta=0.1e-12)
        self.assertLess(abs(advance[-1]), 1e-13)

    def test_advance_unwraps_a_tank_period(self):
        # delays near 10 ps settling at 480 ps are the same tank phase 30 ps late, not 470 ps early
        d = [10e-12] + [480e-12] * 20
        self.assertAlmostEqual(loopdeck.advance_steps(d)[0], -30e-12, delta=1e-15)

    def test_agreement(self):
        tr = np.array([-100e-12, -70e-12, -49e-12, -34e-12])
        model = np.array([-100e-12, -75e-12, -50e-12, -35e-12])
        self.assertAlmostEqual(loopdeck.agreement_pct(tr, model), 5.0, delta=1e-9)
        self.assertAlmostEqual(loopdeck.agreement_pct(model * -1, tr * -1), 5.0, delta=1e-9)
        # the worst cycle is taken whichever of the two is ahead
        self.assertAlmostEqual(loopdeck.agreement_pct(tr, tr + np.array([0, 0, 8e-12, -3e-12])), 8.0, delta=1e-9)
        self.assertAlmostEqual(loopdeck.agreement_pct(tr, tr + np.array([0, 0, -3e-12, 8e-12])), 8.0, delta=1e-9)

    def test_agreement_rejects_bad_input(self):
        with self.assertRaises(ValueError):
            loopdeck.agreement_pct([1e-10, 2e-11], [1e-10])
        with self.assertRaises(ValueError):
            loopdeck.agreement_pct([0.0, 0.0], [0.0, 0.0])
        with self.assertRaises(ValueError):
            loopdeck.agreement_pct([1e-10, float("nan")], [1e-10, 0.0])
        with self.assertRaises(ValueError):
            loopdeck.advance_steps([1e-10] * 5)


class InjectionOffset(unittest.TestCase):
    def run_of(self, arrival, pulses=20):
        """A 2 GHz tank (outp - outn a sine rising through zero at k*500 ps) and 100 ps pulses whose
        centres land `arrival` after a rising zero crossing, one every 8 ns."""
        t = np.arange(0, pulses * 8e-9 + 1e-9, 1e-12)
        vd = 0.4 * np.sin(2 * np.pi * t / PERIOD)
        centre = 0.5e-9 + arrival + np.arange(pulses) * 8e-9
        inj = np.zeros_like(t)
        for c in centre:
            inj = np.where(np.abs(t - c) < 50e-12, VDD, inj)
        return t, VDD + vd / 2, VDD - vd / 2, inj

    def test_offset_against_the_zero_pull_point(self):
        t, p, n, inj = self.run_of(310e-12)
        off = loopdeck.injection_offset(t, p, n, inj, VDD, arrival0=300e-12)
        self.assertEqual(off.size, 16)
        self.assertTrue(np.allclose(off, 10e-12, atol=1.5e-12), off)
        # a pulse that lands earlier in the cycle reads negative
        t, p, n, inj = self.run_of(280e-12)
        self.assertTrue(np.allclose(loopdeck.injection_offset(t, p, n, inj, VDD, 300e-12), -20e-12, atol=1.5e-12))

    def test_offset_across_the_zero_crossing(self):
        # a zero-pull point just before a rising crossing (495 ps after the one before) and pulses
        # 3 ps after the crossing: +8 ps, not -492
        t, p, n, inj = self.run_of(3e-12)
        off = loopdeck.injection_offset(t, p, n, inj, VDD, arrival0=495e-12)
        self.assertTrue(np.allclose(off, 8e-12, atol=1.5e-12), off)
        t, p, n, inj = self.run_of(490e-12)
        off = loopdeck.injection_offset(t, p, n, inj, VDD, arrival0=5e-12)
        self.assertTrue(np.allclose(off, -15e-12, atol=1.5e-12), off)

    def test_too_few_pulses(self):
        t, p, n, inj = self.run_of(300e-12, pulses=10)
        with self.assertRaises(ValueError):
            loopdeck.injection_offset(t, p, n, inj, VDD, 300e-12)

    def test_every_pulse_first_one_first(self):
        t, p, n, inj = self.run_of(310e-12, pulses=10)
        inj = np.where(np.abs(t - (0.5e-9 + 310e-12)) < 50e-12, 0.0, inj)    # the first pulse moved:
        inj = np.where(np.abs(t - (0.5e-9 + 250e-12)) < 50e-12, VDD, inj)    # 60 ps earlier
        off = loopdeck.injection_offset(t, p, n, inj, VDD, 300e-12, last=None)
        self.assertEqual(off.size, 10)
        self.assertAlmostEqual(off[0], -50e-12, delta=1.5e-12)
        self.assertTrue(np.allclose(off[1:], 10e-12, atol=1.5e-12), off)


class LargestDifference(unittest.TestCase):
    def setUp(self):
        t = np.linspace(0, 10e-9, 10001)
        self.r = {"time": t, "v(a)": 1.2 + 0.4 * np.sin(2 * np.pi * 2e9 * t),
                  "v(b)": 1.2 - 0.4 * np.sin(2 * np.pi * 2e9 * t), "v(g)": np.where(t > 5e-9, 0.0, 1.2)}

    def test_across_either_way_and_the_worst_pair(self):
        v, which = loopdeck.largest_difference(self.r, [("a", "b"), ("a", "g")], 1e-9, 4e-9)
        self.assertAlmostEqual(v, 0.8, delta=1e-3)
        self.assertEqual(which, "a-b")
        # with the gate low, a to g reaches 1.6 V: the other pair, in both orders
        for pairs in ([("a", "b"), ("a", "g")], [("a", "g"), ("a", "b")]):
            v, which = loopdeck.largest_difference(self.r, pairs, 6e-9, 9e-9)
            self.assertAlmostEqual(v, 1.6, delta=1e-3)
            self.assertEqual(which, "a-g")

    def test_signed_forward_bias(self):
        v, which = loopdeck.largest_difference(self.r, [("a", "0")], 1e-9, 4e-9, signed=True)
        self.assertAlmostEqual(v, 1.6, delta=1e-3)
        v, _ = loopdeck.largest_difference(self.r, [("g", "a")], 6e-9, 9e-9, signed=True)
        self.assertAlmostEqual(v, -0.8, delta=1e-3)       # never forward: the least reverse bias

    def test_missing_node_or_bad_window_fails(self):
        with self.assertRaises(KeyError):
            loopdeck.largest_difference(self.r, [("a", "x")], 1e-9, 4e-9)
        with self.assertRaises(ValueError):
            loopdeck.largest_difference(self.r, [("a", "b")], 1e-9, 20e-9)
        with self.assertRaises(ValueError):
            loopdeck.largest_difference(self.r, [], 1e-9, 4e-9)


class Stress(unittest.TestCase):
    def test_the_tank_pairs(self):
        t = np.linspace(0, 4e-9, 4001)
        sine = 0.43 * np.sin(2 * np.pi * 2e9 * t)
        r = {"time": t, "v(xtop.outp)": 1.2 + sine, "v(xtop.outn)": 1.2 - sine, "v(xtop.vtune)": np.full_like(t, 0.6)}
        for n in loopdeck.STRESS_NODES:
            r[f"v({n})"] = np.full_like(t, 1.2)
        r["v(xtop.xosc.xcore.tail)"] = np.full_like(t, 0.25)
        r["v(xtop.inj)"] = np.zeros_like(t)                # idle: injb at vdd, XSW off
        for k in range(6):                                  # an on bit: plates and gate
            r[f"v(xtop.xosc.xbank.a{k})"] = np.full_like(t, 0.0)
            r[f"v(xtop.xosc.xbank.b{k})"] = np.full_like(t, 0.0)
        r["v(xtop.xosc.xbank.a3)"] = -0.05 + 0 * t          # one plate 50 mV below vss
        s = loopdeck.stress(r, 0.5e-9, 3.5e-9)
        self.assertAlmostEqual(s["oxide_max_v"], 1.63 - 0.25, delta=2e-3)   # outp to the tail
        self.assertIn("tail", s["oxide_pair"])
        self.assertAlmostEqual(s["junction_fwd_v"], 0.43, delta=2e-3)        # outp above the well
        r["v(xtop.xosc.xbank.nw)"] = np.maximum(r["v(xtop.outp)"], r["v(xtop.outn)"]) - 0.05
        s = loopdeck.stress(r, 0.5e-9, 3.5e-9)
        self.assertAlmostEqual(s["junction_fwd_v"], 0.05, delta=2e-3)        # the well 50 mV below
        r["v(xtop.outp)"] = 1.2 + 0.02 + 0 * t
        r["v(xtop.outn)"] = 1.2 - 0.02 + 0 * t
        r["v(xtop.xosc.xbank.nw)"] = 1.22 + 0 * t
        s = loopdeck.stress(r, 0.5e-9, 3.5e-9)
        self.assertAlmostEqual(s["junction_fwd_v"], 0.05, delta=1e-6)        # then the plate below vss
        self.assertEqual(s["junction_pair"], "0-xtop.xosc.xbank.a3")
        self.assertEqual(s["junction_device"], "bank bit 3's switch XS3 drain n+ to the substrate")
        del r["v(xtop.xosc.xcore.tail)"]
        with self.assertRaises(KeyError):
            loopdeck.stress(r, 0.5e-9, 3.5e-9)

    def quiet_tank(self):
        """Every stress node at 1.2 V but the tail (0.25 V), the bank bits on (plates and gates at 0),
        the tank's nodes 20 mV either side of vdd with the well at the higher, inj low."""
        t = np.linspace(0, 4e-9, 4001)
        r = {"time": t, "v(xtop.outp)": 1.22 + 0 * t, "v(xtop.outn)": 1.18 + 0 * t,
             "v(xtop.vtune)": np.full_like(t, 0.6), "v(xtop.inj)": np.zeros_like(t)}
        for n in loopdeck.STRESS_NODES:
            r[f"v({n})"] = np.full_like(t, 1.2)
        r["v(xtop.xosc.xbank.nw)"] = 1.22 + 0 * t
        r["v(xtop.xosc.xcore.tail)"] = np.full_like(t, 0.97)
        for k in range(6):
            for x in "abg":
                r[f"v(xtop.xosc.xbank.{x}{k})"] = np.zeros_like(t)
        return t, r

    def test_the_switch_gate_to_its_well_and_the_ties(self):
        t, r = self.quiet_tank()
        # inj high and injb pulled to 0 for 100 ps at 2 ns, the well at 1.62 V then: 1.62 V from XSW's
        # gate to its bulk (XDIp's drain to its source), more than its gate to either tank node (1.22
        # and 1.18 V) and than XDIp's gate to its source on nw (0.42 V with inj high)
        pulse = np.abs(t - 2e-9) < 50e-12
        r["v(xtop.inj)"] = np.where(pulse, 1.2, 0.0)
        r["v(xtop.xosc.xbank.injb)"] = np.where(pulse, 0.0, 1.22)
        r["v(xtop.xosc.xbank.nw)"] = np.where(pulse, 1.62, 1.22)
        s = loopdeck.stress(r, 0.5e-9, 3.5e-9)
        self.assertAlmostEqual(s["oxide_max_v"], 1.62, delta=1e-9)
        self.assertEqual(s["oxide_pair"], "xtop.xosc.xbank.injb-xtop.xosc.xbank.nw")
        self.assertEqual(s["oxide_device"], "XSW gate-bulk, XDIp drain-source")
        self.assertTrue(1.95e-9 <= s["oxide_t"] <= 2.05e-9, s["oxide_t"])
        # outside the pulse the worst is elsewhere
        self.assertLess(loopdeck.stress(r, 2.5e-9, 3.5e-9)["oxide_max_v"], 1.5)
        # between pulses (inj low, injb 10 mV below nw) the well at 1.64 V: XDIp's gate to its source,
        # the largest, ahead of the driver's gates to injb (1.63 V), the tie pairs (1.64 - 1.18 V)
        # and the switch's gate to outn (1.63 - 1.18 V)
        t, r = self.quiet_tank()
        r["v(xtop.xosc.xbank.nw)"] = 1.64 + 0 * t
        r["v(xtop.xosc.xbank.injb)"] = 1.63 + 0 * t
        s = loopdeck.stress(r, 0.5e-9, 3.5e-9)
        self.assertAlmostEqual(s["oxide_max_v"], 1.64, delta=1e-9)
        self.assertEqual(s["oxide_pair"], "xtop.inj-xtop.xosc.xbank.nw")
        self.assertEqual(s["oxide_device"], "XDIp gate-source")
        # the well 1.6 V above outn (a tie's gate to its drain) with inj and injb at 1.2 V, so that
        # neither XDIp pair nor the switch's gate comes near it
        t, r = self.quiet_tank()
        r["v(xtop.inj)"] = 1.2 + 0 * t
        r["v(xtop.xosc.xbank.nw)"] = np.where(np.abs(t - 3e-9) < 20e-12, 2.78, 1.22)
        s = loopdeck.stress(r, 0.5e-9, 3.5e-9)
        self.assertAlmostEqual(s["oxide_max_v"], 1.60, delta=1e-9)
        self.assertEqual(s["oxide_device"], "XWp gate-drain, XWn source-drain")

    def test_the_drivers_drain_junctions(self):
        t, r = self.quiet_tank()
        # injb undershoots to -49 mV after a pulse: XDIn's n+ drain forward, the largest
        r["v(xtop.xosc.xbank.injb)"] = np.where(np.abs(t - 2e-9) < 10e-12, -0.049, 1.2)
        s = loopdeck.stress(r, 0.5e-9, 3.5e-9)
        self.assertAlmostEqual(s["junction_fwd_v"], 0.049, delta=1e-9)
        self.assertEqual(s["junction_pair"], "0-xtop.xosc.xbank.injb")
        self.assertEqual(s["junction_device"], "XDIn drain n+ to the substrate")
        # and an overshoot of 60 mV above the well (1.22 V): XDIp's p+ drain in its well nw
        r["v(xtop.xosc.xbank.injb)"] = np.where(np.abs(t - 2e-9) < 10e-12, 1.28, 1.2)
        s = loopdeck.stress(r, 0.5e-9, 3.5e-9)
        self.assertAlmostEqual(s["junction_fwd_v"], 0.06, delta=1e-9)
        self.assertEqual(s["junction_pair"], "xtop.xosc.xbank.injb-xtop.xosc.xbank.nw")
        self.assertEqual(s["junction_device"], "XDIp drain p+ to its well nw")
        # the same overshoot with the well drooped to 1.20 V: 80 mV (the well, not vdd, is the n side)
        r["v(xtop.xosc.xbank.nw)"] = np.where(np.abs(t - 2e-9) < 10e-12, 1.20, 1.22)
        s = loopdeck.stress(r, 0.5e-9, 3.5e-9)
        self.assertAlmostEqual(s["junction_fwd_v"], 0.08, delta=1e-9)


class WorstPair(unittest.TestCase):
    def setUp(self):
        self.t = np.linspace(0, 10e-9, 10001)
        t = self.t
        self.r = {"time": t, "v(a)": np.where(np.abs(t - 3e-9) < 1e-12, 1.5, 1.0),
                  "v(b)": np.where(np.abs(t - 7e-9) < 1e-12, -0.7, 0.0), "v(c)": np.zeros_like(t)}

    def test_the_worst_its_device_and_time_in_both_orders(self):
        pairs = [("a", "c", "one"), ("c", "b", "two")]
        for order in (pairs, pairs[::-1]):
            w = loopdeck.worst_pair(self.r, order, 1e-9, 9e-9)
            self.assertAlmostEqual(w["value"], 1.5, delta=1e-12)
            self.assertEqual((w["pair"], w["device"]), ("a-c", "one"))
            self.assertAlmostEqual(w["t"], 3e-9, delta=1.5e-12)
        # a window that leaves out a's peak: b's dip, 0.7 V, at 7 ns
        w = loopdeck.worst_pair(self.r, pairs, 4e-9, 9e-9)
        self.assertAlmostEqual(w["value"], 1.0, delta=1e-12)      # a-c's 1.0 V everywhere
        w = loopdeck.worst_pair(self.r, [("c", "b", "two")], 4e-9, 9e-9, signed=True)
        self.assertAlmostEqual(w["value"], 0.7, delta=1e-12)
        self.assertAlmostEqual(w["t"], 7e-9, delta=1.5e-12)
        # signed: b's dip is forward for c-b and reverse for b-c
        w = loopdeck.worst_pair(self.r, [("b", "c", "three")], 4e-9, 9e-9, signed=True)
        self.assertAlmostEqual(w["value"], 0.0, delta=1e-12)
        self.assertEqual(loopdeck.largest_difference(self.r, pairs, 1e-9, 9e-9), (1.5, "a-c"))

    def test_bad_input_fails(self):
        with self.assertRaises(ValueError):
            loopdeck.worst_pair(self.r, [("a",)], 1e-9, 9e-9)
        with self.assertRaises(ValueError):
            loopdeck.worst_pair(self.r, [], 1e-9, 9e-9)
        with self.assertRaises(ValueError):
            loopdeck.worst_pair(self.r, [("a", "b")], 9e-9, 1e-9)
        with self.assertRaises(KeyError):
            loopdeck.worst_pair(self.r, [("a", "x", "none")], 1e-9, 9e-9)
        r = dict(self.r)
        r["v(a)"] = np.where(self.t > 5e-9, np.nan, 1.0)
        with self.assertRaises(ValueError):
            loopdeck.worst_pair(r, [("a", "c")], 1e-9, 9e-9)


class StartCrossing(unittest.TestCase):
    def run_of(self, f_late, f_early=2.6e9, t_switch=1e-9, t_end=4e-9):
        """A tank at f_early until t_switch, then at f_late (phase continuous)."""
        t = np.arange(0, t_end, 1e-12)
        phase = np.where(t < t_switch, f_early * t, f_early * t_switch + f_late * (t - t_switch))
        vd = 0.4 * np.sin(2 * np.pi * phase)
        return {"time": t, "v(xtop.outp)": VDD + vd / 2, "v(xtop.outn)": VDD - vd / 2}

    def test_last_crossing_of_the_settled_tank(self):
        r = self.run_of(2.0e9)
        # rising crossings where the phase is whole: 2.6 cycles by 1 ns, then one every 500 ps
        # from 1 ns + 0.4/2e9 = 1.2 ns: the last before 4 ns is 3.7 ns
        self.assertAlmostEqual(loopdeck.start_crossing(r), 3.7e-9, delta=2e-12)

    def test_unsettled_or_stopped_tank_fails(self):
        with self.assertRaises(ValueError):       # the frequency still changing after 2 ns
            loopdeck.start_crossing(self.run_of(2.0e9, t_switch=3e-9))
        r = self.run_of(2.0e9)
        r["v(xtop.outp)"] = np.full_like(r["time"], VDD)
        r["v(xtop.outn)"] = np.full_like(r["time"], VDD)
        with self.assertRaises(ValueError):
            loopdeck.start_crossing(r)


class FirstReferenceEdge(unittest.TestCase):
    def test_pulse_lands_error_after_the_zero_pull_point(self):
        f = 2.0e9
        t0 = loopdeck.first_ref_edge(t_cross0=30e-12, f_free=f, arrival0=370e-12, centre=355e-12,
                                     error=120e-12)
        # the pulse centre lands 370 + 120 ps after a rising crossing of the tank
        centre = t0 + 355e-12
        after = (centre - 30e-12) % (1 / f)
        self.assertAlmostEqual(after, (490e-12) % (1 / f), delta=1e-15)
        self.assertGreaterEqual(t0, 0.6e-9)
        late = loopdeck.first_ref_edge(30e-12, f, 370e-12, 355e-12, -120e-12)
        self.assertAlmostEqual(((late + 355e-12 - 30e-12) % (1 / f)), 250e-12, delta=1e-15)

    def test_bad_input(self):
        with self.assertRaises(ValueError):
            loopdeck.first_ref_edge(0.0, 0.0, 1e-10, 1e-10, 1e-10)
        with self.assertRaises(ValueError):
            loopdeck.first_ref_edge(float("nan"), 2e9, 1e-10, 1e-10, 1e-10)


if __name__ == "__main__":
    unittest.main()


class DelaysBeforePulses(unittest.TestCase):
    """The tank's phase before each pulse (the crossings 4 to 1 periods before it), not the crossing
    under it."""

    def tank(self, shifts, kick=0.0):
        """ref rising at 1 ns + 8 ns k; the tank's differential voltage a 2 GHz sine rising through
        zero at 1.2 ns + 0.5 ns j, each crossing late by the sum of the shifts of the pulses before it;
        the crossing nearest each pulse (the one under it) moved `kick` more; a pulse 0.21 ns after
        each ref edge k >= 1."""
        t = np.arange(0, 1e-9 + 8e-9 * (len(shifts) + 1), 1e-12)
        ref = square(t, 8e-9, 1e-9)
        centres = 1e-9 + 8e-9 * np.arange(1, len(shifts) + 1) + 0.21e-9
        zc = 1.2e-9 + PERIOD * np.arange(0, int(t[-1] / PERIOD) + 2)
        late = np.array([sum(s for c, s in zip(centres, shifts) if c < z) for z in zc])
        under = np.array([np.any(np.abs(centres - z) < 0.1e-9) for z in zc])
        zc_moved = zc + late + kick * under
        # a piecewise sine through the crossings: phase 2 pi between neighbouring rising crossings
        k = np.searchsorted(zc_moved, t, side="right") - 1
        k = np.clip(k, 0, zc_moved.size - 2)
        frac = (t - zc_moved[k]) / (zc_moved[k + 1] - zc_moved[k])
        vd = 0.4 * np.sin(2 * np.pi * frac)
        return t, ref, vd, centres

    def test_known_shifts_and_the_kick_under_the_pulse_unread(self):
        shifts = [20e-12, -10e-12, 5e-12, 0.0]
        for kick in (0.0, 15e-12, -15e-12):
            t, ref, vd, centres = self.tank(shifts, kick)
            d = loopdeck.delays_before_pulses(t, ref, vd + VDD, np.full_like(t, VDD), centres, VDD, PERIOD)
            # before pulse n the tank is late by the shifts of pulses 0..n-1; the delay is measured
            # from each pulse's own reference edge (its vdd/2 point 5 ps into its 10 ps edge) to the
            # crossing carried to the one at 1.2 + k ns
            expect = 0.195e-9 + np.concatenate(([0.0], np.cumsum(shifts)[:-1]))
            np.testing.assert_allclose(d, expect, atol=0.05e-12)

    def test_bad_input_fails(self):
        t, ref, vd, centres = self.tank([10e-12, 0.0])
        flat = np.full_like(t, VDD)
        with self.assertRaises(ValueError):          # a window before the run
            loopdeck.delays_before_pulses(t, ref, vd + VDD, flat, [0.5e-9], VDD, PERIOD)
        with self.assertRaises(ValueError):          # no crossing (the tank stopped)
            loopdeck.delays_before_pulses(t, ref, flat, flat, centres, VDD, PERIOD)
        with self.assertRaises(ValueError):          # no pulses
            loopdeck.delays_before_pulses(t, ref, vd + VDD, flat, [], VDD, PERIOD)
        with self.assertRaises(ValueError):          # a bad window or period
            loopdeck.delays_before_pulses(t, ref, vd + VDD, flat, centres, VDD, PERIOD, (1, 4))
        with self.assertRaises(ValueError):
            loopdeck.delays_before_pulses(t, ref, vd + VDD, flat, centres, VDD, -PERIOD)


class StartPresets(unittest.TestCase):
    def test_the_well_starts_above_vdd_by_its_preset(self):
        from onilck.ngspice import Run
        for vdd in (1.14, 1.26):
            run = Run("c", Path("h"), None, Path("f"), vdd, 27.0)
            ic = loopdeck.start_ic(run, loopdeck.Codes(bank=0b101010, dac=64, ztrim=16), 0.6)
            self.assertAlmostEqual(ic["xtop.xosc.xbank.nw"], vdd + 0.3, delta=1e-12)
            self.assertAlmostEqual(ic["xtop.outp"] - ic["xtop.outn"], 0.05, delta=1e-12)
            # an on bit's plates at vss, an off bit's at vdd: the well's preset leaves them alone
            self.assertEqual(ic["xtop.xosc.xbank.a1"], 0.0)
            self.assertEqual(ic["xtop.xosc.xbank.a0"], vdd)
        self.assertIn("xtop.xosc.xbank.nw", loopdeck.STRESS_NODES)
