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
    n = tank.SETTLE + tank.CYCLES
    assert tank.tstop_for(None) == pytest.approx(n / tank.F_FLOOR_GHZ + tank.MARGIN_NS)
    assert tank.tstop_for(2.5) == pytest.approx(n / 2.5 + tank.MARGIN_NS)
    assert tank.tstop_for(1.25) == pytest.approx(2 * n / 2.5 + tank.MARGIN_NS)   # half the bound, twice the length
    with pytest.raises(ValueError):
        tank.tstop_for(0.0)
    with pytest.raises(ValueError):
        tank.tstop_for(-2.0)


def test_next_kick_scales_the_start_by_the_amplitude_ratio():
    from onilck import tank
    from onilck.ngspice import SimulationFailed
    assert tank.next_kick(25.0, 0.8, 1.2) == pytest.approx(37.5)       # began low: a larger start
    assert tank.next_kick(40.0, 1.3, 1.3) == pytest.approx(40.0)
    assert tank.next_kick(40.0, 1.2, 0.8) == pytest.approx(80.0 / 3)   # began high: a smaller one
    assert tank.next_kick(90.0, 0.1, 1.0) == tank.KICK_LIMITS_MV[1]
    assert tank.next_kick(10.0, 1.0, 0.01) == tank.KICK_LIMITS_MV[0]
    for bad in (0.0, -0.8, float("nan"), float("inf"), None):
        with pytest.raises(SimulationFailed):
            tank.next_kick(25.0, bad, 1.2)
        with pytest.raises(SimulationFailed):
            tank.next_kick(25.0, 1.2, bad)
    with pytest.raises(ValueError):
        tank.next_kick(0.0, 1.0, 1.0)


def test_started_steady_and_next_tail():
    from onilck import tank
    from onilck.ngspice import SimulationFailed
    ok = {"a_first_v": 1.28, "a_end_v": 1.29, "tail_end_v": 0.67, "vbn_start_v": 0.4505, "vbn_end_v": 0.4503}
    assert tank.mismatch(ok) == pytest.approx(1.28 / 1.29 - 1)
    assert tank.started_steady(ok)
    assert not tank.started_steady(ok | {"a_first_v": 1.29 * (1 - 1.5 * tank.AMPLITUDE_TOL)})
    assert not tank.started_steady(ok | {"a_first_v": 1.29 * (1 + 1.5 * tank.AMPLITUDE_TOL)})
    assert not tank.started_steady(ok | {"vbn_end_v": 0.4505 + 2 * tank.VBN_TOL_V})
    assert not tank.started_steady(ok | {"vbn_end_v": 0.4505 - 2 * tank.VBN_TOL_V})
    assert tank.next_tail(ok) == 0.67
    for bad in (0.0, -0.7, 2.5, float("nan"), None):
        with pytest.raises(SimulationFailed):
            tank.next_tail(ok | {"tail_end_v": bad})
    with pytest.raises(KeyError):
        tank.started_steady({k: v for k, v in ok.items() if k != "vbn_end_v"})


def test_deck_start_lines():
    from onilck import tank
    plain = tank.deck(32, 0)
    assert ".ic v(outp)={vdd+0.025} v(outn)={vdd-0.025}\n" in plain + "\n"   # other callers' start
    assert ".options method=trap\n" in plain and "a_first_v" not in plain
    d = tank.deck(32, 0, tstop_ns=4.0, kick_mv=40.0, tail_v=0.7, period_max_ns=0.5, source_stepping=True)
    assert ".ic v(outp)={vdd+0.04} v(outn)={vdd-0.04} v(xosc.xcore.tail)=0.7" in d
    assert ".options method=trap noopiter gminsteps=0" in d
    assert "min par('v(outp)-v(outn)') from=0 to=0.25n" in d
    assert "max par('v(outp)-v(outn)') from=3.5n to=4n" in d
    assert "v(vtune)=" not in d.split("\n.options")[0]   # no vtune preset unless asked
    v = tank.deck(32, 0, tail_v=0.7, vtune_ic=1.0642)
    assert ".ic v(outp)={vdd+0.025} v(outn)={vdd-0.025} v(xosc.xcore.tail)=0.7 v(vtune)=1.0642" in v
    for bad in ({"kick_mv": 0.0}, {"kick_mv": -25.0}, {"tail_v": -0.1}, {"period_max_ns": 5.0},
                {"vtune_ic": -0.01}, {"vtune_ic": 2.5}):
        with pytest.raises(ValueError):
            tank.deck(32, 0, tstop_ns=4.0, **({"period_max_ns": 0.5} | bad))


START_DECK = """* start measures on ideal sources
.subckt core_t vss
Vt tail vss pwl(0 0.5 4n 0.7)
.ends
.subckt osc_t vss
Xcore vss core_t
.ends
Xosc 0 osc_t
* outp - outn = 0.6 V exp(-t/5 ns) sin(2 pi 2 GHz t + 180 deg): the first peak -0.6 exp(-0.025) at 0.125 ns
Vp outp 0 sin(1.2 0.3 2g 0 2e8 180)
Vn outn 0 sin(1.2 -0.3 2g 0 2e8 180)
Vb vbn 0 pwl(0 0.45 4n 0.46)
Vv vtune 0 pwl(0 1.05 4n 1.06)
.tran 1p 4n 0 1p
{measures}
.control
set num_threads=1
.endc
.end
"""


def test_start_measures_known_answer(tmp_path):
    """ngspice's own reading of the start measures on sources of known amplitude and level."""
    import math
    import shutil
    import subprocess
    from onilck import tank
    from onilck.ngspice import SimulationFailed, check_log, measures
    assert shutil.which("ngspice"), "ngspice is not on the PATH: this test can't run"
    lines = tank.start_measures(4.0, 0.5)
    deck = tmp_path / "start.sp"
    deck.write_text(START_DECK.format(measures="\n".join(lines)))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    check_log(done.stdout + done.stderr, deck, tank.START_KEYS, done.returncode)
    got = measures(done.stdout)
    assert got["a_first_v"] == pytest.approx(0.6 * math.exp(-0.125 / 5), rel=2e-3)   # positive, differential
    assert got["a_end_v"] == pytest.approx(0.6 * math.exp(-3.875 / 5), rel=2e-3)     # the peak at 3.875 ns
    assert got["tail_end_v"] == pytest.approx(0.5 + 0.2 * 3.75 / 4, abs=1e-4)        # mean over 3.5..4 ns
    assert got["vbn_start_v"] == pytest.approx(0.45, abs=1e-6)
    assert got["vbn_end_v"] == pytest.approx(0.45 + 0.01 * 3.75 / 4, abs=1e-5)
    assert got["vtune_start_v"] == pytest.approx(1.05, abs=1e-6)                    # at t = 0, not the end
    # a deck without the tail node fails: the measures name it
    deck.write_text(START_DECK.replace("Xosc 0 osc_t", "").format(measures="\n".join(lines)))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    with pytest.raises(SimulationFailed):
        check_log(done.stdout + done.stderr, deck, tank.START_KEYS, done.returncode)


def test_point_needs_the_start_measures(monkeypatch, tmp_path):
    from onilck import tank
    from onilck.ngspice import Run, SimulationFailed
    base = ("fghz = 2.0\nswing_se_v = 0.4\nidd_ma = 8.0\nvtune_v = 0.001\nt_first_ns = 0.25\n"
            "t_a_ns = 1.25\n")
    start = ("a_first_v = 1.2\na_end_v = 1.3\ntail_end_v = 0.7\nvbn_start_v = 0.45\nvbn_end_v = 0.4502\n"
             "vtune_start_v = 1.06\n")
    run = Run("typical", tmp_path / "h.spice", None, tmp_path, 1.2, 27.0)
    for log, kw, ok in ((base, {}, True), (base, {"period_max_ns": 0.6}, False),
                        (base + start, {"period_max_ns": 0.6}, True),
                        (base + start.replace("a_end_v = 1.3", "a_end_v = failed"), {"period_max_ns": 0.6}, False)):
        def fake(self, name, body, needs=(), **_):
            from onilck.ngspice import check_log
            check_log(log, tmp_path / name, needs)
            return log
        monkeypatch.setattr(Run, "simulate", fake)
        if ok:
            got = tank.point(run, 32, 0, 4.0, **kw)
            assert got["fghz"] == 2.0 and (not kw or got["a_end_v"] == 1.3)
        else:
            with pytest.raises(SimulationFailed):
                tank.point(run, 32, 0, 4.0, **kw)


def test_sweep_presets_bounds_and_reruns(monkeypatch, tmp_path):
    """A fake tank: the first peak is 25 mV of start per volt of end amplitude, the end amplitude
    jumps at bank 31 (the MSB) and the tail's mean moves with the bank; bank 20 is not monotone."""
    from onilck import tank
    from onilck.ngspice import Run, SimulationFailed

    def f_true(bank, dac):
        f = 2.6 - 0.015 * bank + 0.05 * dac / 127
        return f - 0.25 if bank == 20 else f

    def amp(bank):
        return 1.3 if bank < 32 else 1.1
    asked = []

    def fake(run, bank, dac, tstop_ns=tank.TSTOP_NS, kick_mv=tank.KICK_MV, period_max_ns=None,
             source_stepping=False, tail_v=None, **_):
        asked.append(dict(bank=bank, dac=dac, tstop=tstop_ns, kick=kick_mv, tail=tail_v, fast=source_stepping,
                          folder=run.folder))
        f = f_true(bank, dac)
        if tstop_ns < (tank.SETTLE + tank.CYCLES) / f:           # too few crossings in the run
            raise SimulationFailed("measure t_b failed")
        tail = 0.65 + 0.001 * bank
        kicked = 0.0 if tail_v is not None and abs(tail_v - tail) < 0.01 else 0.008
        return {"fghz": f, "a_first_v": kick_mv / 25.0, "a_end_v": amp(bank), "tail_end_v": tail,
                "vbn_start_v": 0.45, "vbn_end_v": 0.45 + kicked}
    monkeypatch.setattr(tank, "point", fake)
    run = Run("typical", tmp_path / "h.spice", None, tmp_path, 1.2, 27.0)
    points = [(b, d) for b in range(64) for d in (0, 127)]
    got = tank.sweep(run, points, processes=2)
    assert list(got) == points
    assert all(got[p] == pytest.approx(f_true(*p)) for p in points)
    for d in (0, 127):
        runs = [a for a in asked if a["dac"] == d]
        pilot = runs[0]
        assert (pilot["bank"], pilot["kick"], pilot["tail"]) == (63, tank.KICK_MV, None)
        assert pilot["tstop"] == pytest.approx(tank.tstop_for(None)) and pilot["folder"].name == "pilot"
        first = runs[1]                                           # bank 63 measured from the pilot's presets
        assert first["bank"] == 63 and first["kick"] == pytest.approx(25.0 * 1.1)
        assert first["tail"] == pytest.approx(0.65 + 0.063) and first["fast"]
        by_bank = {}
        for a in runs[1:]:
            by_bank.setdefault(a["bank"], []).append(a)
        assert len(by_bank[62]) == 1 and by_bank[62][0]["tstop"] == pytest.approx(tank.tstop_for(0.99 * f_true(63, d)))
        assert by_bank[62][0]["tail"] == pytest.approx(0.65 + 0.063)          # the run before's tail
        # bank 31: the amplitude jumps, the run is repeated from the start it gives, in again1/
        assert [a["kick"] for a in by_bank[31]] == pytest.approx([25.0 * 1.1, 25.0 * 1.3])
        assert by_bank[31][1]["folder"].name == "again1"
        # bank 20 runs short from bank 21's bound, fails, and is run again at the floor's length
        assert [a["tstop"] for a in by_bank[20]] == pytest.approx([tank.tstop_for(0.99 * f_true(21, d)),
                                                                   tank.tstop_for(None)])
        assert [a["fast"] for a in by_bank[20]] == [True, False]
    assert runs[-1]["tstop"] < 4.0                                          # the fastest code runs short


def test_sweep_fails_when_the_pilot_fails(monkeypatch, tmp_path):
    from onilck import tank
    from onilck.ngspice import Run, SimulationFailed

    def fake(*a, **k):
        raise SimulationFailed("no operating point")
    monkeypatch.setattr(tank, "point", fake)
    run = Run("typical", tmp_path / "h.spice", None, tmp_path, 1.2, 27.0)
    with pytest.raises(SimulationFailed):
        tank.sweep(run, [(63, 0), (62, 0)], processes=1)
