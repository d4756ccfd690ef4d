"""Tests of the loop deck's DAC preset (onilck/looprun.py): the whole code that brackets 16 f_ref
from the transistors' check runs, and the fraction read between its two codes."""

import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from onilck import looprun  # noqa: E402
from onilck import model as m  # noqa: E402

F0 = 2.0e9
LSB = 0.8e6          # Hz a code


def tank(code, f_at_100=F0 + 3.3 * LSB, gain=LSB):
    """A stand-in for a check run: linear in the code, 16 f_ref at code 96.7 by default."""
    return f_at_100 + (code - 100) * gain


class Bracket(unittest.TestCase):
    def test_one_more_run_when_the_estimate_is_next_to_the_first_code(self):
        runs = []
        measured = {97: tank(97)}
        w, f_w, f_w1 = looprun.bracket_target(measured, lambda c: runs.append(c) or tank(c), 96.7, F0, 3)
        self.assertEqual(w, 96)
        self.assertEqual(runs, [96])
        self.assertLessEqual(f_w, F0)
        self.assertGreaterEqual(f_w1, F0)

    def test_a_wrong_estimate_walks_either_way(self):
        for estimate, runs_expected in ((99.2, [99, 100, 98, 97, 96]), (93.9, [93, 94, 95, 96, 97])):
            runs = []
            w, _, _ = looprun.bracket_target({}, lambda c: runs.append(c) or tank(c), estimate, F0, 5)
            self.assertEqual(w, 96, estimate)
            self.assertEqual(sorted(runs), sorted(runs_expected), estimate)

    def test_a_falling_law(self):
        # the frequency falling with the code: 16 f_ref between 103 and 104
        f = lambda c: tank(c, f_at_100=F0 + 3.3 * LSB, gain=-LSB)    # noqa: E731
        w, f_w, f_w1 = looprun.bracket_target({}, f, 101.0, F0, 5)
        self.assertEqual(w, 103)
        self.assertGreater(f_w, F0)
        self.assertLess(f_w1, F0)

    def test_too_many_runs_flat_out_of_range_or_non_monotone_fail(self):
        with self.assertRaises(ValueError):          # 3 codes away: 4 runs needed, 2 allowed
            looprun.bracket_target({}, tank, 99.5, F0, 2)
        with self.assertRaises(ValueError):          # flat
            looprun.bracket_target({}, lambda c: F0 + LSB, 50.0, F0, 3)
        with self.assertRaises(ValueError):          # 16 f_ref beyond code 127
            looprun.bracket_target({}, lambda c: tank(c, f_at_100=F0 - 40 * LSB), 125.0, F0, 10)
        with self.assertRaises(ValueError):          # a valley: the walk comes back
            looprun.bracket_target({}, lambda c: F0 + LSB + abs(c - 60) * LSB, 60.0, F0, 10)
        with self.assertRaises(ValueError):
            looprun.bracket_target({96: math.nan}, tank, 96.2, F0, 3)
        with self.assertRaises(ValueError):
            looprun.bracket_target({}, tank, math.nan, F0, 3)


class Fraction(unittest.TestCase):
    def test_known_fraction_and_residual(self):
        # 16 f_ref 0.7 of the way from code 96 to 97: fraction round(0.7 * 256) = 179
        f96, f97 = F0 - 0.7 * LSB, F0 + 0.3 * LSB
        w, frac, f_preset = looprun.preset_fraction(96, f96, f97, F0, 8)
        self.assertEqual((w, frac), (96, 179))
        self.assertAlmostEqual(f_preset, f96 + 179 / 256 * LSB, delta=1e-3)
        self.assertLess(abs(f_preset - F0), LSB / 512 + 1e-3)
        # the same the other way up (a falling law): 0.3 of the way, 77
        w, frac, _ = looprun.preset_fraction(96, f97 + 0.4 * LSB, f96 + 0.4 * LSB, F0 + 0.4 * LSB, 8)
        self.assertEqual((w, frac), (96, 77))

    def test_a_fraction_that_rounds_to_the_next_code(self):
        w, frac, f_preset = looprun.preset_fraction(96, F0 - LSB, F0 + 0.0001 * LSB, F0, 8)
        self.assertEqual((w, frac), (97, 0))
        self.assertAlmostEqual(f_preset, F0 + 0.0001 * LSB, delta=1e-3)

    def test_outside_the_two_codes_fails(self):
        with self.assertRaises(ValueError):
            looprun.preset_fraction(96, F0 + 0.1 * LSB, F0 + LSB, F0, 8)
        with self.assertRaises(ValueError):
            looprun.preset_fraction(96, F0 - 2 * LSB, F0 - LSB, F0, 8)


class LawCode(unittest.TestCase):
    def test_the_code_of_16_f_ref_on_a_law(self):
        # C = 1 pF + c_var, c_var falling 1 fF a code from 0.2 pF at code 0: f rises with the code
        codes = tuple(range(0, 128, 8)) + (127,)
        law = m.CapLaw(l_h=2.4e-9, c_fixed_f=1.0e-12, c_bits_f=(0.0,) * 6, dac_codes=codes,
                       c_var_f=tuple(0.2e-12 - c * 1e-15 for c in codes))
        target = law.f_hz(0, 83.25)
        self.assertAlmostEqual(looprun.law_code(law, 0, target, 40.0), 83.25, delta=1e-4)
        self.assertAlmostEqual(looprun.law_code(law, 0, target, 120.0), 83.25, delta=1e-4)


if __name__ == "__main__":
    unittest.main()
