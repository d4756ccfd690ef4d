"""Tests of the tuning bench's figure arithmetic (onilck.tank.tuning_figures)."""

import unittest

import pytest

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


def test_transient_length_from_a_frequency_bound():
    from onilck import tank
    assert tank.tstop_for(None) == tank.TSTOP_NS
    assert tank.tstop_for(1.6) == pytest.approx(min(tank.TSTOP_NS, 17 / 1.6 + 0.4))
    assert tank.tstop_for(2.5) == pytest.approx(17 / 2.5 + 0.4)          # 7.2 ns
    assert tank.tstop_for(1.0) == tank.TSTOP_NS                           # never longer
    with pytest.raises(ValueError):
        tank.tstop_for(0.0)


def test_sweep_bounds_each_run_by_the_next_bank_and_reruns_a_short_one(monkeypatch, tmp_path):
    import dataclasses
    from onilck import tank
    from onilck.ngspice import Run, SimulationFailed

    def f_true(bank, dac):
        f = 2.6 - 0.015 * bank + 0.05 * dac / 127
        return f - 0.25 if bank == 20 else f          # bank 20 lower than bank 21: not monotone
    asked = []

    def fake(run, bank, dac, tstop_ns=tank.TSTOP_NS):
        asked.append((bank, dac, tstop_ns))
        f = f_true(bank, dac)
        if tstop_ns < (tank.SETTLE + tank.CYCLES) / f + 0.3:    # too few crossings in the run
            raise SimulationFailed("measure t_b failed")
        return f
    monkeypatch.setattr(tank, "free_running_ghz", fake)
    run = Run("typical", tmp_path / "h.spice", None, tmp_path, 1.2, 27.0)
    points = [(b, d) for b in range(64) for d in (0, 127)]
    got = tank.sweep(run, points, processes=2)
    assert list(got) == points
    assert all(got[p] == pytest.approx(f_true(*p)) for p in points)
    first = {d: next(t for b, dd, t in asked if dd == d) for d in (0, 127)}
    assert first == {0: tank.TSTOP_NS, 127: tank.TSTOP_NS}            # bank 63 first, unbounded
    runs = {(b, d): [t for bb, dd, t in asked if (bb, dd) == (b, d)] for b, d in points}
    assert runs[(0, 127)][0] < 8.0                                     # the fastest runs short
    assert runs[(20, 0)] == [pytest.approx(tank.tstop_for(0.99 * f_true(21, 0))), tank.TSTOP_NS]
