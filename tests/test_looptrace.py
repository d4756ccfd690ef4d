"""The relock run's trace (onilck/looptrace.py) on synthetic runs and logs with known answers: the
wrapper's trace lines read back and placed at their cycles, the cycle means, div against refd, the
model replayed with the run's pulses and DAC codes (a tent's decay by 1 - beta, a DAC step's new
lock point at d / beta), the table read from a synthetic run (the tank's advance as the relock run
reads it, the codes and levels a cycle) and its summary; missing or garbled inputs fail. No ngspice."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from onilck import looprelock as lr, looptrace as lt, model as m, relock  # noqa: E402
from test_loop_relock import BANK, BEFORE, CODE, D0, VDD, returning, synthetic_run, tent, with_kick  # noqa: E402

T0, T_REF = m.T0, m.T_REF
LINE = ("loop_logic_trace: t={t} state=8 code={code} dac={dac} gear=2 ztrim=16 pol=1 bb={bb} inj_en=1 "
        "kick_en=0 inj_hold=0 div_rst=0 ref_lost=0")


def test_parse_trace_reads_every_field_and_fails_on_garbled_lines():
    text = "noise\n" + LINE.format(t=5024, code=23309, dac=91, bb=1) + "\nother\n" + \
        LINE.format(t=13024, code=23325, dac=92, bb=0) + "\n"
    got = lt.parse_trace(text)
    assert [r["t"] for r in got] == [5024, 13024]
    # after ngspice's progress output, which ends in carriage returns alone
    after = " Reference value :  1.1e-10 Reference value :  3.1e-10\r" + LINE.format(t=5024, code=1, dac=91, bb=1)
    assert [r["t"] for r in lt.parse_trace(after)] == [5024]
    assert got[0]["code"] == 23309 and got[0]["code"] / 256 == pytest.approx(91.05078125)
    assert got[1]["dac"] == 92 and got[1]["bb"] == 0 and got[0]["pol"] == 1 and got[0]["state"] == 8
    with pytest.raises(ValueError):
        lt.parse_trace("no trace here\n")
    with pytest.raises(ValueError):
        lt.parse_trace(LINE.format(t=1, code=2, dac=3, bb=1).replace(" gear=2", ""))
    with pytest.raises(ValueError):
        lt.parse_trace(LINE.format(t=1, code="x", dac=3, bb=1))
    with pytest.raises(ValueError):      # times that do not increase
        lt.parse_trace(LINE.format(t=9, code=2, dac=3, bb=1) + "\n" + LINE.format(t=9, code=2, dac=3, bb=1))


def test_trace_lines_go_to_their_cycles():
    trace = lt.parse_trace("\n".join(LINE.format(t=t, code=256 * 90, dac=90, bb=1) for t in (5000, 13000, 29000)))
    edges = np.array([1e-9, 9e-9, 17e-9, 25e-9])
    got = lt.trace_at_edges(trace, edges)
    assert [None if g is None else g["t"] for g in got] == [5000, 13000, None, 29000]
    two = lt.parse_trace("\n".join(LINE.format(t=t, code=1, dac=1, bb=1) for t in (2000, 3000)))
    with pytest.raises(ValueError):
        lt.trace_at_edges(two, edges)


def test_cycle_means_and_levels():
    t = np.linspace(0, 40e-9, 4001)
    v = 0.5 + 0.1 * t / 8e-9                                 # a ramp: each cycle's mean at its middle
    got = lt.cycle_means(t, v, [0.0, 8e-9, 16e-9])
    assert got == pytest.approx([0.55, 0.65, 0.75], abs=1e-9)
    with pytest.raises(ValueError):
        lt.cycle_means(t, v, [35e-9])                        # the cycle runs past the record
    step = np.where(t > 10e-9, VDD, 0.0)
    assert lt.levels_at(t, step, [5e-9, 15e-9], VDD).tolist() == [0, 1]
    with pytest.raises(ValueError):
        lt.levels_at(t, step, [50e-9], VDD)
    r = {"time": t, **{f"v(d{b})": np.full(t.size, VDD * ((91 >> b) & 1)) for b in range(7)}}
    assert lt.word_at(r, "d", 7, [1e-9], VDD).tolist() == [91]
    with pytest.raises(ValueError):
        lt.word_at(r, "z", 5, [1e-9], VDD)


def square(t, at, width):
    v = np.zeros_like(t)
    for a in at:
        v += VDD * np.clip((t - a + 5e-12) / 10e-12, 0, 1) - VDD * np.clip((t - a - width + 5e-12) / 10e-12, 0, 1)
    return v


def test_div_against_refd_each_cycle():
    t = np.arange(0, 40e-9, 1e-12)
    refd = [1.3e-9 + k * T_REF for k in range(5)]
    div = [x + 5e-12 for x in refd[:3]] + [refd[4] - 7e-12]  # cycle 3: no div edge near refd's
    got = lt.div_refd_each(t, square(t, div, 2e-9), square(t, refd, 4e-9), VDD, [k * T_REF for k in range(5)])
    assert got[0] == pytest.approx(5e-12, abs=0.01e-12) and got[2] == pytest.approx(5e-12, abs=0.01e-12)
    assert got[3] is None
    assert got[4] == pytest.approx(-7e-12, abs=0.01e-12)     # div earlier: negative


def test_model_replay_decays_by_one_minus_beta_and_follows_a_dac_step():
    p = with_kick(tent(0.3))
    quiet = m.Params.from_dict(dict(p.to_dict(), det_sigma_s=0.0, walk_s=0.0))
    d = quiet.drift_s(quiet.law.f_hz(BANK, CODE))
    e_ss = quiet.pull.lock_point(d, near=0.0)
    n = 40
    # from 20 ps past the lock point, the switch's pulses at the held code: 20 * 0.7^k
    got = lt.model_replay(p, BANK, CODE, e_ss + 20e-12, ["inj"] * n, [CODE] * n, 29, [CODE] * 8, 0.0)
    adv = np.array(got["e_ps"]) - e_ss * 1e12
    assert adv[:29] == pytest.approx(20 * 0.7 ** np.arange(29), abs=1e-6)
    assert got["dac_eff"] == pytest.approx([CODE] * n)
    # the loss and the return: what held_phase gives from the lock with the same pulses
    phase = 37e-12
    kinds = ["inj"] * 10 + ["inj"] * 2 + ["kick"] * 16 + ["inj"] * 12
    rep = lt.model_replay(p, BANK, CODE, e_ss, kinds, [CODE] * n, 9, [CODE] * 8, phase)
    held = relock.held_phase(p, BANK, CODE, 0.0, phase, 8, kinds[10:], window=30)
    assert rep["e_ps"][10:] == pytest.approx(held["e_ps"], abs=1e-9)
    # one LSB more from the lock on: the lock point moves by the drift's change over beta
    step = lt.model_replay(p, BANK, CODE, e_ss, ["inj"] * 300, [CODE + 1] * 300, 10, [CODE + 1] * 8, 0.0)
    d1 = quiet.drift_s(quiet.law.f_hz(BANK, CODE + 1))
    assert step["e_ps"][-1] - e_ss * 1e12 == pytest.approx((d1 - d) / 0.3 * 1e12, rel=1e-3)
    assert abs(d1 - d) > 1e-12                                # a step the test can see
    with pytest.raises(ValueError):
        lt.model_replay(p, BANK, CODE, e_ss, ["inj"] * 3, [CODE] * 2, 0, [], 0.0)
    with pytest.raises(ValueError):
        lt.model_replay(p, BANK, CODE, e_ss, ["both"] * 3, [CODE] * 3, 0, [], 0.0)
    with pytest.raises(ValueError):
        lt.model_replay(p, BANK, CODE, e_ss, ["inj"] * 3, [CODE] * 3, 2, [], 0.0)
    with pytest.raises(ValueError):
        lt.model_replay(p, BANK, CODE, float("nan"), ["inj"] * 3, [CODE] * 3, 0, [], 0.0)


def with_logic(r, dac_before, dac_after, n_before=12, trim=16, pol=1):
    """The synthetic run's logic outputs: the DAC's bits (dac_before up to the loss, dac_after from
    the return), the trim and pol, div_rst low, inj_hold low, vtune 0.5 V + 1 mV a code, div 4 ps
    after refd (1.3 ns after each edge), and its log's trace (one line at each cycle's middle)."""
    t = r["time"]
    edges = lr.meas.crossings(t, r["v(ref)"], VDD / 2, "rise")
    split = 0.5 * (edges[n_before - 1] + edges[n_before])
    code = np.where(t < split, dac_before, dac_after)
    for b in range(7):
        r[f"v(d{b})"] = VDD * ((code.astype(int) >> b) & 1)
    for b in range(5):
        r[f"v(z{b})"] = np.full(t.size, VDD * ((trim >> b) & 1))
    r["v(pol)"] = np.full(t.size, VDD * pol)
    r["v(div_rst)"] = np.zeros(t.size)
    r["v(inj_hold)"] = np.zeros(t.size)
    r["v(xtop.vtune)"] = 0.5 + 1e-3 * code
    refd = edges + 1.3e-9
    r["v(xtop.refd)"] = square(t, refd, 4e-9)
    r["v(div)"] = square(t, refd + 4e-12, 2e-9)
    lines = [LINE.format(t=int(round((e + T_REF / 2) * 1e12)), code=256 * (dac_before if k < n_before else dac_after),
                         dac=dac_before if k < n_before else dac_after, bb=k % 2) for k, e in enumerate(edges)]
    return r, "\n".join(lines)


def test_table_reads_the_run_cycle_by_cycle():
    after = D0 + 40e-12 * 0.6 ** np.arange(30) + 3e-12      # settles 3 ps late: advance -3 ps
    r = synthetic_run(np.full(12, D0), after, BEFORE, returning())
    r, log = with_logic(r, 91, 92)
    p = with_kick()
    quiet = m.Params.from_dict(dict(p.to_dict(), det_sigma_s=0.0, walk_s=0.0))
    e_ss = quiet.pull.lock_point(quiet.drift_s(quiet.law.f_hz(BANK, 91.0)), near=-T0 / 2)
    rows = lt.table(r, log, VDD, T0, p, BANK, 91.0, e_ss, held_e_ps=[0.0] * 30)
    assert len(rows) == 42 and [x["n"] for x in rows[:2]] == [-12, -11] and rows[12]["n"] == 0
    got = lr.read_relock(r, VDD, T0)
    assert [x["adv_ps"] for x in rows[12:]] == pytest.approx(got["advance_ps"], abs=1e-6)
    assert rows[-1]["adv_ps"] == pytest.approx(-3.0, abs=0.05) and rows[12]["adv_ps"] == pytest.approx(-43.0, abs=0.05)
    assert rows[0]["kind"] == "-" and rows[1]["kind"] == "inj" and rows[14]["kind"] == "kick"
    assert rows[5]["dac"] == 91 and rows[20]["dac"] == 92 and rows[20]["code"] == 92.0
    assert rows[5]["vtune_mv"] == pytest.approx(591.0, abs=1e-6) and rows[20]["vtune_mv"] == pytest.approx(592.0, abs=1e-6)
    assert all(x["div_refd_ps"] == pytest.approx(4.0, abs=0.02) for x in rows)
    assert rows[3]["ztrim"] == 16 and rows[3]["pol"] == 1 and rows[3]["div_rst"] == 0 and rows[3]["state"] == "SLOW"
    assert rows[3]["bb"] == 1 and rows[4]["bb"] == 0
    # the model's phase before the loss is its own target: its advance there is near 0
    assert abs(np.mean([x["model_ps"] for x in rows[8:12]])) < 1e-6
    text = lt.format_table(rows)
    assert text.splitlines()[0].split("\t") == list(lt.COLUMNS) and len(text.splitlines()) == 43
    s = lt.summary(rows)
    assert s["before_code"] == 91.0 and s["end_code"] == 92.0
    assert s["before_div_refd_ps"] == pytest.approx(4.0, abs=0.02)
    assert s["end_adv_ps"] == pytest.approx(-3.0, abs=0.05) and abs(s["before_adv_ps"]) < 0.05
    # missing vectors, a log without its trace
    with pytest.raises(ValueError):
        lt.table({k: v for k, v in r.items() if k != "v(pol)"}, log, VDD, T0, p, BANK, 91.0, e_ss)
    with pytest.raises(ValueError):
        lt.table(r, "no trace\n", VDD, T0, p, BANK, 91.0, e_ss)
    with pytest.raises(ValueError):
        lt.summary(rows[:14])


def test_carry_period():
    dacs = [91] * 3 + ([92] + [91] * 13) * 4                  # a carry every 14 cycles
    assert lt.carry_period(dacs) == pytest.approx(14.0)
    assert lt.carry_period([91] * 20) is None
    with pytest.raises(ValueError):
        lt.carry_period([91, float("nan")])
