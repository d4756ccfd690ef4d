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
    # a window given: its own crossings and margin
    assert tank.tstop_for(2.5, 5, 2, 0.05) == pytest.approx(7 / 2.5 + 0.05)
    assert tank.tstop_for(None, 5, 2, 0.05) == pytest.approx(7 / tank.F_FLOOR_GHZ + 0.05)
    for bad in ((0, 2, 0.05), (5, 0, 0.05), (5, 2, -0.1)):
        with pytest.raises(ValueError):
            tank.tstop_for(2.5, *bad)


def test_window_by_bank_code():
    """Bit 5 on (codes 32 to 63): the short window; codes 0 to 31: the long one; both centred on the
    same rising crossing, the short one shorter."""
    from onilck import tank
    short = (tank.SHORT_SETTLE, tank.SHORT_CYCLES, tank.SHORT_MARGIN_NS)
    long_ = (tank.SETTLE, tank.CYCLES, tank.MARGIN_NS)
    assert short == (5, 2, 0.05) and long_ == (3, 6, 0.15)
    assert [tank.window(b) for b in (63, 32)] == [short, short]
    assert [tank.window(b) for b in (31, 0)] == [long_, long_]
    assert short[0] + short[1] / 2 == long_[0] + long_[1] / 2 == 6
    assert tank.tstop_for(2.0, *short) < tank.tstop_for(2.0, *long_)
    for bad in (64, -1):
        with pytest.raises(ValueError):
            tank.window(bad)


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
    asked, chains = [], []

    def fake(run, bank, dac, tstop_ns=tank.TSTOP_NS, kick_mv=tank.KICK_MV, period_max_ns=None,
             source_stepping=False, tail_v=None, how="deck", settle=None, cycles=None, **_):
        asked.append(dict(bank=bank, dac=dac, tstop=tstop_ns, kick=kick_mv, tail=tail_v, fast=source_stepping,
                          folder=run.folder, how=how, period=period_max_ns, window=(settle, cycles)))
        f = f_true(bank, dac)
        if tstop_ns < (settle + cycles) / f:                     # too few crossings in the run
            raise SimulationFailed("measure t_b failed")
        tail = 0.65 + 0.001 * bank
        kicked = 0.0 if tail_v is not None and abs(tail_v - tail) < 0.01 else 0.008
        return {"fghz": f, "a_first_v": kick_mv / 25.0, "a_end_v": amp(bank), "tail_end_v": tail,
                "vbn_start_v": 0.45, "vbn_end_v": 0.45 + kicked}

    class FakeChain:
        def __init__(self, run, dac, name=None):
            self.run, self.dac, self.name, self.open = run, dac, name, True
            chains.append(self)

        def point(self, bank, tstop_ns, kick_mv, tail_v, period_max_ns, settle, cycles):
            assert self.open
            return fake(self.run, bank, self.dac, tstop_ns, kick_mv, period_max_ns, True, tail_v, how=self.name,
                        settle=settle, cycles=cycles)

        def close(self):
            self.open = False
    monkeypatch.setattr(tank, "point", fake)
    monkeypatch.setattr(tank, "TankChain", FakeChain)
    run = Run("typical", tmp_path / "h.spice", None, tmp_path, 1.2, 27.0)
    points = [(b, d) for b in range(64) for d in (0, 127)]
    got = tank.sweep(run, points, processes=2)
    assert list(got) == points
    assert all(got[p] == pytest.approx(f_true(*p)) for p in points)
    assert not any(c.open for c in chains)                              # every process closed
    for d in (0, 127):
        runs = [a for a in asked if a["dac"] == d]
        pilot = runs[0]
        assert (pilot["bank"], pilot["kick"], pilot["tail"], pilot["how"]) == (63, tank.KICK_MV, None, "deck")
        assert pilot["tstop"] == pytest.approx(tank.tstop_for(None)) and pilot["folder"] == tmp_path / f"d{d}" / "pilot"
        assert pilot["fast"] and pilot["period"] == pytest.approx(1 / tank.F_FLOOR_GHZ)
        assert pilot["window"] == (tank.SETTLE, tank.CYCLES)                  # the pilot: the long window
        first = runs[1]                                           # bank 63 measured from the pilot's presets
        assert first["bank"] == 63 and first["kick"] == pytest.approx(25.0 * 1.1)
        assert first["tail"] == pytest.approx(0.65 + 0.063) and first["fast"]
        assert first["how"] == f"tank_chain_d{d}" and first["folder"] == tmp_path / f"d{d}"
        by_bank = {}
        for a in runs[1:]:
            by_bank.setdefault(a["bank"], []).append(a)
        assert len(by_bank[62]) == 1 and by_bank[62][0]["tstop"] == pytest.approx(
            tank.tstop_for(0.99 * f_true(63, d), *tank.window(62)))
        # bit 5 on: the short window and run; bit 5 off: the long ones
        assert {a["window"] for b in range(32, 64) for a in by_bank[b]} == {(tank.SHORT_SETTLE, tank.SHORT_CYCLES)}
        assert {a["window"] for b in range(32) for a in by_bank[b]} == {(tank.SETTLE, tank.CYCLES)}
        assert by_bank[32][0]["tstop"] == pytest.approx(7 / (0.99 * f_true(33, d)) + 0.05)
        assert by_bank[31][0]["tstop"] == pytest.approx(9 / (0.99 * f_true(32, d)) + 0.15)
        assert by_bank[62][0]["period"] == pytest.approx(1 / (0.99 * f_true(63, d)))
        assert by_bank[62][0]["tail"] == pytest.approx(0.65 + 0.063)          # the run before's tail
        # bank 31: the amplitude jumps, the run is repeated from the start it gives, in the same process
        assert [a["kick"] for a in by_bank[31]] == pytest.approx([25.0 * 1.1, 25.0 * 1.3])
        assert [a["how"] for a in by_bank[31]] == [f"tank_chain_d{d}"] * 2
        # bank 20 runs short from bank 21's bound, fails, and is run again as a deck of its own at the
        # floor's length with the default operating-point search; the chain goes on in a new process
        assert [a["tstop"] for a in by_bank[20]] == pytest.approx([tank.tstop_for(0.99 * f_true(21, d)),
                                                                   tank.tstop_for(None)])
        assert [(a["fast"], a["how"]) for a in by_bank[20]] == [(True, f"tank_chain_d{d}"), (False, "deck")]
        assert by_bank[20][1]["folder"] == tmp_path / f"d{d}" / "b20"
        assert by_bank[19][0]["how"] == f"tank_chain_d{d}_1"
    assert runs[-1]["tstop"] < 4.0                                          # the fastest code runs short
    assert sorted(c.name for c in chains) == ["tank_chain_d0", "tank_chain_d0_1", "tank_chain_d127",
                                              "tank_chain_d127_1"]


def test_sweep_fails_when_the_pilot_fails(monkeypatch, tmp_path):
    from onilck import tank
    from onilck.ngspice import Run, SimulationFailed

    def fake(*a, **k):
        raise SimulationFailed("no operating point")
    monkeypatch.setattr(tank, "point", fake)
    run = Run("typical", tmp_path / "h.spice", None, tmp_path, 1.2, 27.0)
    with pytest.raises(SimulationFailed):
        tank.sweep(run, [(63, 0), (62, 0)], processes=1)


def test_sweep_fails_when_a_run_and_its_own_deck_fail(monkeypatch, tmp_path):
    from onilck import tank
    from onilck.ngspice import Run, SimulationFailed
    chains = []

    def fake(run, bank, dac, *a, tail_v=None, **k):
        if tail_v is None:      # the pilot
            return {"fghz": 1.7, "a_first_v": 0.6, "a_end_v": 0.62, "tail_end_v": 0.73,
                    "vbn_start_v": 0.45, "vbn_end_v": 0.45}
        raise SimulationFailed("no operating point")

    class FailingChain:
        def __init__(self, *a, **k):
            self.open = True
            chains.append(self)

        def point(self, *a, **k):
            raise SimulationFailed("timestep too small")

        def close(self):
            self.open = False
    monkeypatch.setattr(tank, "point", fake)
    monkeypatch.setattr(tank, "TankChain", FailingChain)
    run = Run("typical", tmp_path / "h.spice", None, tmp_path, 1.2, 27.0)
    with pytest.raises(SimulationFailed):
        tank.sweep(run, [(63, 0), (62, 0)], processes=1)
    assert len(chains) == 1 and not chains[0].open


def test_chain_commands_follow_the_deck():
    """The chain's run sets the bank bits, MSB first, and the presets, and measures over deck()'s
    windows."""
    import re
    from onilck import tank
    cmds = tank.chain_commands(37, 1.2, 4.0, 40.0, 0.7123456, 0.5)   # 37 = 100101
    assert cmds[:9] == ["alter vbk5 dc=1.2", "alter vbk4 dc=0.0", "alter vbk3 dc=0.0", "alter vbk2 dc=1.2",
                        "alter vbk1 dc=0.0", "alter vbk0 dc=1.2", f"alter vicp dc={1.2 + 0.04!r}",
                        f"alter vicn dc={1.2 - 0.04!r}", "alter vict dc=0.712346"]
    assert "tran 10.0p 4.0n 0 10.0p" in cmds and cmds[-1] == "destroy all"
    text = "\n".join(cmds)
    d = tank.deck(37, 0, tstop_ns=4.0, settle=tank.SETTLE, cycles=tank.CYCLES, kick_mv=40.0, tail_v=0.7123456,
                  period_max_ns=0.5, source_stepping=True)

    def windows(s):
        return sorted(re.findall(r"(\w+) (?:max|min|avg|when|find) .*?((?:rise=\d+)|(?:from=\S+ to=\S+)|(?:at=0))$", s, re.M))
    assert windows(text) == windows(d.replace(".meas tran ", "").replace("par('v(outp)-v(outn)')", "vd"))
    assert len(windows(text)) == 13
    assert f"let fghz = {tank.CYCLES}/(t_b-t_a)/1e9" in cmds and "print a_first_v" in cmds
    for bad in ({"bank": 64}, {"bank": -1}, {"period_max_ns": 5.0}, {"kick_mv": 0.0}, {"tail_v": 2.5}):
        args = {"bank": 37, "vdd": 1.2, "tstop_ns": 4.0, "kick_mv": 40.0, "tail_v": 0.7, "period_max_ns": 0.5} | bad
        with pytest.raises(ValueError):
            tank.chain_commands(**args)


CHAIN_DECK = """* the chain's sources and presets around ideal waveforms
Vdd vdd 0 1.2
Rdd vdd 0 1k
{banks}
.subckt core_t vss
Vt tail vss pwl(0 0.5 5n 0.7)
.ends
.subckt osc_t vss
Xcore vss core_t
.ends
Xosc 0 osc_t
* outp - outn = 0.6 V exp(-t/5 ns) sin(2 pi 2 GHz t + 180 deg): rising crossings at 0.25 ns + k 0.5 ns
Vp outp 0 sin(1.2 0.3 2g 0 2e8 180)
Vn outn 0 sin(1.2 -0.3 2g 0 2e8 180)
Vb vbn 0 pwl(0 0.45 5n 0.46)
Vv vtune 0 pwl(0 1.05 5n 1.06)
{presets}
"""


def chain_body():
    from onilck import tank
    body = tank.chain_deck(0)
    presets = body[body.index("* the start's presets"):]
    banks = "\n".join(line for line in body.splitlines() if line.startswith("Vbk"))
    return CHAIN_DECK.format(banks=banks, presets=presets)


def test_chain_session_known_answer(tmp_path):
    """ngspice's reading of a chain run's measures in one process, twice, then a run too short."""
    import math
    import shutil
    from onilck import tank
    from onilck.ngspice import Run, Session, SimulationFailed, measures
    assert shutil.which("ngspice"), "ngspice is not on the PATH: this test can't run"
    (tmp_path / "h.spice").write_text("* no kit\n")
    run = Run("typical", tmp_path / "h.spice", None, tmp_path, 1.2, 27.0)
    keys = tank.POINT_KEYS + tank.START_KEYS
    with Session(run, "chain", chain_body(), levels=[], cells=[]) as s:
        for bank, tail in ((63, 0.7), (5, 0.65)):
            got = measures(s.command(tank.chain_commands(bank, 1.2, 5.0, 30.0, tail, 0.5), needs=keys))
            assert got["fghz"] == pytest.approx(2.0, rel=1e-5)
            assert got["t_first_ns"] == pytest.approx(0.25, abs=1e-4)
            assert got["t_a_ns"] == pytest.approx(0.25 + 0.5 * (tank.SETTLE - 1), abs=1e-4)
            assert got["a_first_v"] == pytest.approx(0.6 * math.exp(-0.125 / 5), rel=2e-3)
            assert got["a_end_v"] == pytest.approx(0.6 * math.exp(-4.875 / 5), rel=2e-3)
            assert got["tail_end_v"] == pytest.approx(0.5 + 0.2 * 4.75 / 5, abs=1e-4)
            assert got["vbn_start_v"] == pytest.approx(0.45, abs=1e-6)
            assert got["vbn_end_v"] == pytest.approx(0.45 + 0.01 * 4.75 / 5, abs=1e-5)
            assert got["vtune_start_v"] == pytest.approx(1.05, abs=1e-6)
            assert got["vtune_v"] == pytest.approx(1.05 + 0.01 * 4 / 5, abs=1e-5)   # mean over 3..5 ns
            assert got["idd_ma"] == pytest.approx(1.2, rel=1e-4)                   # 1.2 V into 1 kohm
            assert len(str(got["fghz"]).replace(".", "")) <= 6                      # six digits, as .meas param
        # too short for the window's last crossing: no figure from the run before may stand in
        with pytest.raises(SimulationFailed):
            s.command(tank.chain_commands(63, 1.2, 3.0, 30.0, 0.7, 0.5), needs=keys)
    assert "@@onilck-done" in (tmp_path / "chain.log").read_text()


def test_chain_session_fails_without_the_tail_node_or_ngspice(tmp_path):
    from onilck import tank
    from onilck.ngspice import Run, Session, SimulationFailed
    (tmp_path / "h.spice").write_text("* no kit\n")
    run = Run("typical", tmp_path / "h.spice", None, tmp_path, 1.2, 27.0)
    # the tail preset's node with nothing else on it (the cells' node renamed): the run fails
    with Session(run, "notail", chain_body().replace("Xosc 0 osc_t", ""), levels=[], cells=[]) as s:
        text = s.command(tank.chain_commands(63, 1.2, 5.0, 30.0, 0.7, 0.5))
    with pytest.raises(SimulationFailed):
        tank.chain_found(text, 63, 0)
    with Session(run, "tail", chain_body(), levels=[], cells=[]) as s:
        assert tank.chain_found(s.command(tank.chain_commands(63, 1.2, 5.0, 30.0, 0.7, 0.5)), 63, 0)["fghz"] > 0
    with pytest.raises(SimulationFailed):   # a deck ngspice can't read
        Session(run, "bad", chain_body() + "Rbad a\n", levels=[], cells=[])
    with pytest.raises(SimulationFailed):   # a process that ends at once
        Session(run, "gone", chain_body(), levels=[], cells=[], program="false")
    with pytest.raises(SimulationFailed):   # no such program
        Session(run, "none", chain_body(), levels=[], cells=[], program=str(tmp_path / "no-such-ngspice"))


def test_chain_point_needs_every_figure(monkeypatch, tmp_path):
    from onilck import tank
    from onilck.ngspice import Run, Session, SimulationFailed, check_log
    text = ("fghz = 2.00000e+00\nswing_se_v = 0.4\nidd_ma = 8.0\nvtune_v = 0.001\nt_first_ns = 0.25\n"
            "t_a_ns = 1.25\na_first_v = 1.2\na_end_v = 1.3\ntail_end_v = 0.7\nvbn_start_v = 0.45\n"
            "vbn_end_v = 0.4502\nvtune_start_v = 1.06\n")
    run = Run("typical", tmp_path / "h.spice", None, tmp_path, 1.2, 27.0)
    for log, ok in ((text, True), (text.replace("a_end_v = 1.3\n", ""), False),
                    (text.replace("tail_end_v = 0.7", "tail_end_v = failed"), False),
                    (text.replace("fghz = 2.00000e+00", "fghz = 7.0"), False),
                    (text + "Error: measure  t_b  when(WHEN) : out of interval\n", False)):
        monkeypatch.setattr(Session, "__init__", lambda self, *a, **k: None)
        monkeypatch.setattr(Session, "command", lambda self, lines, needs=(), log=log: (check_log(log, tmp_path / "c", needs), log)[1])
        chain = tank.TankChain(run, 0)
        if ok:
            got = chain.point(32, 4.0, 30.0, 0.7, 0.5)
            assert got["fghz"] == 2.0 and got["a_end_v"] == 1.3 and got["vbn_end_v"] == 0.4502
        else:
            with pytest.raises(SimulationFailed):
                chain.point(32, 4.0, 30.0, 0.7, 0.5)
