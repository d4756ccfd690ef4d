"""Tests of the tuning bench's figure arithmetic (onilck.tank.tuning_figures)."""

import unittest

from onilck.tank import tuning_figures


def ladder(banks=64, top=2.4, step=0.01, span=0.03):
    """f_max(k) = top - k*step, f_min(k) = f_max(k) - span: overlap (span-step)/step, span/step."""
    freqs = {}
    for k in range(banks):
        freqs[(k, 127)] = top - k * step
        freqs[(k, 0)] = top - k * step - span
    return freqs


class TuningFigures(unittest.TestCase):
    def test_known_answer(self):
        got = tuning_figures(ladder())
        self.assertAlmostEqual(got["f_highest_ghz"], 2.4)
        self.assertAlmostEqual(got["f_lowest_ghz"], 2.4 - 63 * 0.01 - 0.03)
        self.assertAlmostEqual(got["overlap_pct"], 200.0)
        self.assertAlmostEqual(got["span_steps"], 3.0)

    def test_worst_step_is_found_in_either_order(self):
        for k in (5, 50):
            freqs = ladder()
            # make step k -> k+1 twice as large by moving every code above k down by one step
            for j in range(k + 1, 64):
                for d in (0, 127):
                    freqs[(j, d)] -= 0.01
            got = tuning_figures(freqs)
            self.assertAlmostEqual(got["span_steps"], 1.5)
            self.assertAlmostEqual(got["overlap_pct"], 50.0)

    def test_swapped_dac_end_changes_the_answer(self):
        freqs = ladder()
        swapped = {(k, 127 if d == 0 else 0): f for (k, d), f in freqs.items()}
        got = tuning_figures(swapped)
        self.assertLess(got["span_steps"], 0)
        self.assertNotAlmostEqual(got["overlap_pct"], 200.0)

    def test_missing_point_fails(self):
        freqs = ladder()
        del freqs[(17, 0)]
        with self.assertRaises(ValueError):
            tuning_figures(freqs)

    def test_non_monotone_bank_fails(self):
        freqs = ladder()
        freqs[(30, 127)], freqs[(31, 127)] = freqs[(31, 127)], freqs[(30, 127)]
        with self.assertRaises(ValueError):
            tuning_figures(freqs)


if __name__ == "__main__":
    unittest.main()
