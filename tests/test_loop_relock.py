"""The loop bench's relock run (onilck/looprelock.py) on synthetic runs and series with known
answers: the reference's PWL with its loss and returning phase, the loss read back, each cycle's
pulse (the switch's, the kick's), the transistors' relock read from the tank's zero crossings (a
return within 3 ps at cycle k reads k; one that settles and is moved later reads the later time; a
tank at the other zero is not relocked; a tank late reads a negative advance), the model alone at
one phase (relock.held_phase: held_grid's loop, and a tent's known decay), the logic's relock read
from a trace, and missing or garbled inputs, which must fail. No ngspice."""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from onilck import closedloop, loopdeck, looprelock as lr, model as m, relock  # noqa: E402

T0 = m.T0
T_REF = m.T_REF
VDD = 1.2
LAG = 0.6e-9          # each pulse's centre after its reference edge
CASE = json.loads((ROOT / "tests/cases/logic_relock_typical.json").read_text())
BANK, CODE = 32, 90.73046875


# ---------------------------------------------------------------------------------------------
# A synthetic run: the reference with a loss, the pulses, the tank's crossings
# ---------------------------------------------------------------------------------------------

def square_edges(t, edges, width=T_REF / 2, rise=10e-12):
    """0..VDD pulses whose rising vdd/2 point is at each of `edges`, `width` long, 10 ps edges."""
    v = np.zeros_like(t)
    for e in edges:
        up = np.clip((t - (e - rise / 2)) / rise, 0, 1)
        down = np.clip((t - (e + width - rise / 2)) / rise, 0, 1)
        v += VDD * (up - down)
    return v


def synthetic_run(delays_before, delays_after, kinds_before, kinds_after, phase=123e-12, lost=8,
                  t0=2e-9, step=1e-12):
    """A run with len(delays_before) reference cycles from t0, `lost` edges left out, then the
    returning ones `phase` later; the tank's rising differential zero crossings, before the pulse of
    each cycle k (from 5 tank periods before it), at edge_k + delays[k] + n T0; the pulses (100 ps
    wide) of v(xtop.inj) or v(xtop.kick) at edge + LAG as kinds say (None: no pulse)."""
    nb, na = len(delays_before), len(delays_after)
    edges = np.array([t0 + k * T_REF for k in range(nb)]
                     + [t0 + (nb + lost + k) * T_REF + phase for k in range(na)])
    delays = np.concatenate((delays_before, delays_after))
    kinds = list(kinds_before) + list(kinds_after)
    t = np.arange(0, edges[-1] + 3e-9, step)
    # the crossings: each cycle's grid from its window's start (5 periods before its pulse) on
    starts = edges + LAG - 5 * T0
    zc = []
    for k, (e, d) in enumerate(zip(edges, delays)):
        lo = starts[k] if k else 0.0
        hi = starts[k + 1] if k + 1 < edges.size else t[-1] + T0
        n = np.arange(math.ceil((lo - e - d) / T0), math.floor((hi - e - d) / T0) + 1)
        zc.extend(e + d + n * T0)
    zc = np.array(sorted(z for z in zc if z >= 0))
    k = np.clip(np.searchsorted(zc, t, side="right") - 1, 0, zc.size - 2)
    frac = (t - zc[k]) / (zc[k + 1] - zc[k])
    vd = 0.4 * np.sin(2 * np.pi * frac)
    r = {"time": t, "v(ref)": square_edges(t, edges), "v(xtop.outp)": VDD + vd / 2,
         "v(xtop.outn)": VDD - vd / 2}
    for kind in ("inj", "kick"):
        at = [e + LAG - 50e-12 for e, x in zip(edges, kinds) if x == kind]
        r[f"v(xtop.{kind})"] = square_edges(t, at, width=100e-12)
    return r


BEFORE = [None] + ["inj"] * 11          # the first edge gives no pulse (the deck's)
D0 = 700e-12                             # the delay in lock before the loss


def returning(n=30, start=2, kicks=16):
    return ["inj"] * start + ["kick"] * kicks + ["inj"] * (n - start - kicks)


def test_return_within_3_ps_at_cycle_k_reads_k():
    # a return 40 ps late decaying by 0.6 a cycle: within 3 ps from cycle 6 (40 * 0.6^6 = 1.87)
    after = D0 + 40e-12 * 0.6 ** np.arange(30)
    r = synthetic_run(np.full(12, D0), after, BEFORE, returning())
    got = lr.read_relock(r, VDD, T0)
    assert got["relocked"] and got["cycles"] == 6
    assert got["target_ps"] == pytest.approx(D0 * 1e12, abs=0.05)
    assert got["before_pp_ps"] < 0.05
    # late is a negative advance (the model's e - e_before), not a positive one
    assert got["advance_ps"][0] == pytest.approx(-40.0, abs=0.05)
    assert got["advance_ps"][6] == pytest.approx(-40 * 0.6 ** 6, abs=0.05)
    assert got["lost"] == 8 and got["phase_s"] == pytest.approx(123e-12, abs=0.01e-12)
    assert got["kinds"] == returning() and got["edges_before"] == 12 and got["edges_after"] == 30
    assert lr.kick_span(got["kinds"]) == (2, 16)


def test_early_return_and_the_other_zero():
    after = D0 - 25e-12 * 0.5 ** np.arange(30)            # early: positive advance, within 3 ps at 4
    got = lr.read_relock(synthetic_run(np.full(12, D0), after, BEFORE, returning()), VDD, T0)
    assert got["cycles"] == 4 and got["advance_ps"][0] == pytest.approx(25.0, abs=0.05)
    other = np.full(30, D0 + T0 / 2)                      # held at the other zero: never relocked
    got = lr.read_relock(synthetic_run(np.full(12, D0), other, BEFORE, returning()), VDD, T0)
    assert not got["relocked"] and got["cycles"] is None
    assert got["tail_off_ps"] == pytest.approx(250.0, abs=0.1)
    whole = np.full(30, D0 + T0)                          # a whole tank period away: the same phase
    got = lr.read_relock(synthetic_run(np.full(12, D0), whole, BEFORE, returning()), VDD, T0)
    assert got["relocked"] and got["cycles"] == 0


def test_a_phase_still_moving_before_the_loss_is_no_lock():
    # the last 8 cycles before the loss fall 0.2 ps a cycle: the last 4's mean lies 0.8 ps below
    # the 4 before: not settled, no figure, though the return comes back within 3 ps of it
    before = np.full(12, D0)
    before[4:] = D0 + 0.2e-12 * np.arange(1, 9)
    after = np.full(30, before[-2:].mean() - 0.3e-12)
    got = lr.read_relock(synthetic_run(before, after, BEFORE, returning()), VDD, T0)
    assert not got["settled"] and not got["relocked"] and got["cycles"] is None
    assert got["before_drift_ps"] == pytest.approx(-0.8, abs=0.02)   # the earlier 4 came sooner (less delay)
    # 0.1 ps a cycle: the means 0.4 ps apart, settled; a figure
    before[4:] = D0 + 0.1e-12 * np.arange(1, 9)
    got = lr.read_relock(synthetic_run(before, np.full(30, before[-4:].mean()), BEFORE, returning()), VDD, T0)
    assert got["settled"] and got["relocked"] and got["cycles"] == 0
    assert got["before_drift_ps"] == pytest.approx(-0.4, abs=0.02)
    # fewer than 8 pulsed cycles before the loss: an error, not a figure
    with pytest.raises(ValueError):
        lr.read_relock(synthetic_run(np.full(12, D0), np.full(30, D0), [None] * 5 + ["inj"] * 7, returning()), VDD, T0)


def test_settled_then_moved_later_reads_the_later_time():
    after = np.full(30, D0)
    after[:3] = D0 + np.array([30e-12, 10e-12, 4e-12])    # within 3 ps from cycle 3 ...
    after[13:15] = D0 + 5e-12                             # ... moved out at 13 and 14: back at 15
    got = lr.read_relock(synthetic_run(np.full(12, D0), after, BEFORE, returning()), VDD, T0)
    assert got["relocked"] and got["cycles"] == 15


def test_a_cycle_without_a_pulse_is_read_at_the_pulses_lag():
    kinds = returning()
    kinds[20] = None
    after = D0 + 40e-12 * 0.6 ** np.arange(30)
    got = lr.read_relock(synthetic_run(np.full(12, D0), after, BEFORE, kinds), VDD, T0)
    assert got["cycles"] == 6 and got["kinds"][20] is None
    assert got["advance_ps"][20] == pytest.approx(-40 * 0.6 ** 20, abs=0.05)


def test_missing_or_garbled_run_fails():
    after = D0 + 40e-12 * 0.6 ** np.arange(30)
    r = synthetic_run(np.full(12, D0), after, BEFORE, returning())
    for key in ("v(xtop.kick)", "v(xtop.inj)", "v(ref)", "v(xtop.outp)", "time"):
        with pytest.raises(ValueError):
            lr.read_relock({k: v for k, v in r.items() if k != key}, VDD, T0)
    with pytest.raises(ValueError):                       # no loss in the run
        lr.read_relock(synthetic_run(np.full(12, D0), after, BEFORE, returning(), lost=0), VDD, T0)
    with pytest.raises(ValueError):                       # a cycle before the loss without its pulse
        lr.read_relock(synthetic_run(np.full(12, D0), after, BEFORE[:10] + [None, "inj"], returning()), VDD, T0)
    with pytest.raises(ValueError):                       # too short a return for the tail
        lr.read_relock(synthetic_run(np.full(12, D0), after[:10], BEFORE, returning(10, 2, 4)), VDD, T0)
    with pytest.raises(ValueError):
        lr.read_relock(r, VDD, T0, before_pulses=0)
    flat = dict(r, **{"v(xtop.outp)": np.full_like(r["time"], VDD), "v(xtop.outn)": np.full_like(r["time"], VDD)})
    with pytest.raises(ValueError):                       # the tank stopped
        lr.read_relock(flat, VDD, T0)


# ---------------------------------------------------------------------------------------------
# The reference's edges, its PWL, the loss read back, the cycles' pulses
# ---------------------------------------------------------------------------------------------

def test_edges_and_their_pwl():
    e = lr.ref_edges(1e-9, 3, 2, 2, 150e-12)
    assert e == pytest.approx([1e-9, 9e-9, 17e-9, 41.15e-9, 49.15e-9], abs=1e-18)
    text = loopdeck.ref_pwl(e[:2], VDD)
    nums = [float(x) for x in text[4:-1].replace("+", " ").split()]
    assert nums == pytest.approx([0, 0, 1e-9, 0, 1.1e-9, 1.2, 5e-9, 1.2, 5.1e-9, 0,
                                  9e-9, 0, 9.1e-9, 1.2, 13e-9, 1.2, 13.1e-9, 0], abs=1e-18)
    loss = lr.find_loss(np.array(e) + 50e-12)
    assert loss == {"last_before": 2, "lost": 2, "phase_s": pytest.approx(150e-12, abs=1e-18)}
    for bad in ([], [1e-9, 5e-9], [float("nan")], [-1e-9]):
        with pytest.raises(ValueError):
            loopdeck.ref_pwl(bad, VDD)
    for kw in ({"n_lost": 0}, {"n_after": 1.5}, {"phase_s": -1e-12}, {"phase_s": T_REF}):
        args = dict(t_ref0=1e-9, n_before=3, n_lost=2, n_after=2, phase_s=0.0) | kw
        with pytest.raises(ValueError):
            lr.ref_edges(**args)
    with pytest.raises(ValueError):                       # two gaps: not one loss
        lr.find_loss([0, 8e-9, 40e-9, 48e-9, 80e-9])
    with pytest.raises(ValueError):
        lr.find_loss([0, 8e-9, 16e-9])


def test_the_deck_takes_the_pwl(tmp_path, monkeypatch):
    run = loopdeck.Run("typical", Path("typical.spice"), None, tmp_path, VDD, 27.0)
    codes = loopdeck.Codes(bank=35, dac=98, ztrim=16)
    # the text only: a stand-in for the logic's build, which the deck links into its folder
    vvp = tmp_path / "build" / "loop_logic.vvp"
    vvp.parent.mkdir()
    vvp.write_text("stand-in")
    monkeypatch.setattr(loopdeck, "VVP", vvp)
    text = loopdeck.body(run, codes, 0, {}, 1e-9, tstop=60e-9, ref_edges=[1e-9, 9e-9, 41.1e-9])
    plain = loopdeck.body(run, codes, 3, {}, 1e-9)
    with pytest.raises(ValueError):                       # given edges need the run's end
        loopdeck.body(run, codes, 3, {}, 1e-9, ref_edges=[1e-9])
    assert "vrefs refs 0 PWL(0 0 1e-09 0 1.1e-09 1.2" in text and "4.11e-08 0 4.12e-08 1.2" in text
    assert "tran 5e-12 6e-08 0" in text
    assert "vrefs refs 0 PULSE(0 1.2 1e-09 100p 100p 3.9e-09 8e-09)" in plain
    for saved in ("v(xtop.kick)", "v(kick_en)", "v(xtop.inj)", "v(inj_en)"):
        assert saved in loopdeck.SAVED and f" {saved}" in text
    # GAIN_MED's register value as a plusarg only when given (the relock run's final gear)
    assert "+gain_med" not in text
    geared = loopdeck.body(run, loopdeck.Codes(bank=35, dac=98, ztrim=16, gain_med=0x50), 3, {}, 1e-9)
    assert '"+gain_med=80"' in geared
    for bad in (256, -1, True, 1.5):
        with pytest.raises(ValueError):
            loopdeck.body(run, loopdeck.Codes(bank=35, dac=98, ztrim=16, gain_med=bad), 3, {}, 1e-9)


def test_each_cycles_pulse():
    edges = [0.0, 8e-9, 16e-9]
    got = lr.cycle_pulses(edges, [0.6e-9, 16.6e-9], [8.7e-9])
    assert got == [("inj", 0.6e-9), ("kick", 8.7e-9), ("inj", 16.6e-9)]
    assert lr.cycle_pulses(edges, [0.6e-9], []) == [("inj", 0.6e-9), (None, None), (None, None)]
    with pytest.raises(ValueError):                       # both in one cycle
        lr.cycle_pulses(edges, [0.6e-9], [0.7e-9])
    with pytest.raises(ValueError):                       # two of one in a cycle
        lr.cycle_pulses(edges, [0.6e-9, 1.6e-9], [])
    with pytest.raises(ValueError):                       # after the last cycle
        lr.cycle_pulses(edges, [25e-9], [])
    assert lr.kick_span(["inj", "inj", "kick", "kick", "inj"]) == (2, 2)
    assert lr.kick_span(["inj"] * 4) == (0, 0)
    with pytest.raises(ValueError):
        lr.kick_span(["kick", "inj", "kick"])


def test_frozen_code_from_the_bits():
    t = np.linspace(0, 10e-9, 11)
    r = {"time": t} | {f"v(d{b})": np.where(t > 5e-9, VDD * ((93 >> b) & 1), VDD * ((94 >> b) & 1))
                       for b in range(7)}
    assert lr.frozen_code(r, VDD, 2e-9) == 94 and lr.frozen_code(r, VDD, 7e-9) == 93
    with pytest.raises(ValueError):
        lr.frozen_code(r, VDD, 11e-9)
    with pytest.raises(KeyError):
        lr.frozen_code({"time": t}, VDD, 2e-9)


# ---------------------------------------------------------------------------------------------
# The model alone at one phase, and the logic's relock from its trace
# ---------------------------------------------------------------------------------------------

def with_kick(pull=None, amp=60e-12):
    p = m.Params.from_dict(CASE["params"] if pull is None else dict(CASE["params"], pull=pull.to_dict()))
    e = np.linspace(-T0 / 2, T0 / 2, 200, endpoint=False)
    kick = m.PullCurve(e, amp * np.sin(2 * np.pi * e / T0))
    return m.Params(p.law, p.pull, p.z0_s, p.ztrim_step_s, p.det_sigma_s, p.walk_s, p.dac_tau_s, p.corner,
                    kick=kick, kick_zero_s=-T0 / 2)


def test_one_phase_is_held_grids_row():
    p = with_kick()
    g = relock.held_grid(p, BANK, CODE, -T0 / 2, loss_cycles=8, step_s=1e-12, window=200,
                         kick_start=2, kick_cycles=16)
    rows = [r for r in g["rows"] if not r["excluded"] and r["zero"] == "same"][::25]
    assert len(rows) >= 10
    for r in rows:
        one = relock.held_phase(p, BANK, CODE, -T0 / 2, r["phase_s"], 8, ["inj"] * 2 + ["kick"] * 16, window=200)
        assert one["e_return_s"] == r["e_return_s"]
        assert relock.measure(one["e_ps"], g["e_before_s"] * 1e12)["cycles"] == r["cycles"]
    worst = relock.held_phase(p, BANK, CODE, -T0 / 2, g["worst_phase_s"], 8, ["inj"] * 2 + ["kick"] * 16, window=200)
    assert relock.measure(worst["e_ps"], g["e_before_s"] * 1e12)["cycles"] == g["worst"]
    # the kick's pulses where they came: a schedule with them elsewhere reads otherwise somewhere
    other = [relock.measure(relock.held_phase(p, BANK, CODE, -T0 / 2, r["phase_s"], 8, ["kick"] * 16,
                                              window=200)["e_ps"], g["e_before_s"] * 1e12)["cycles"] for r in rows]
    assert other != [r["cycles"] for r in rows]


def tent(beta=0.3, reach_s=100e-12):
    e = np.concatenate(([-reach_s], np.linspace(-reach_s, reach_s, 81)[1:-1], [reach_s],
                        np.linspace(reach_s, T0 - reach_s, 41)[1:-1]))
    p = np.where(np.abs(e) <= reach_s, beta * e,
                 beta * reach_s - 2 * beta * reach_s * (e - reach_s) / (T0 - 2 * reach_s))
    return m.PullCurve(e, p)


def test_model_relock_on_a_tent_decays_by_one_minus_beta():
    p = with_kick(tent(0.3))
    quiet = m.Params.from_dict(dict(p.to_dict(), det_sigma_s=0.0, walk_s=0.0))
    d = quiet.drift_s(quiet.law.f_hz(BANK, CODE))
    phase = 40e-12 - 8 * d                   # the first returning pulse 40 ps past e_before
    got = lr.model_relock(p, BANK, CODE, 0.0, phase, ["inj"] * 30, loss_cycles=8)
    delta = got["e_return_ps"] - got["e_before_ps"]
    assert delta == pytest.approx(40.0, abs=1e-6)
    known = math.ceil(math.log(3.0 / delta) / math.log(0.7))   # 8 (40 * 0.7^8 = 2.31)
    assert got["cycles"] == known == 8 and got["window_cycles"] == known
    assert got["e_ps"][0] == pytest.approx(40.0, abs=1e-6) and len(got["e_ps"]) == 30
    # no pulse for the first 3 returning cycles: the decay starts 3 cycles later (the drift on)
    late = lr.model_relock(p, BANK, CODE, 0.0, phase, [None] * 3 + ["inj"] * 27, loss_cycles=8)
    assert late["cycles"] > known
    with pytest.raises(ValueError):
        relock.held_phase(p, BANK, CODE, 0.0, phase, 8, ["both"])
    with pytest.raises(ValueError):
        relock.held_phase(m.Params.from_dict({k: v for k, v in CASE["params"].items()
                                              if k not in ("kick", "kick_zero_s")}), BANK, CODE, 0.0, phase, 8, ["kick"])
    with pytest.raises(ValueError):
        relock.held_phase(p, BANK, CODE, 0.0, float("nan"), 8, [])
    with pytest.raises(ValueError):
        relock.held_phase(p, BANK, CODE, 0.0, phase, 8, ["inj"] * 5, window=4)


def trace_with(e_after, e_before=-2.0, n_before=20, lost=8, kicks=(2, 16)):
    rows = [{"n": i, "state": closedloop.S_SLOW, "e_ps": e_before, "ref": 1, "inj": 1, "kick": 0}
            for i in range(n_before)]
    rows += [{"n": n_before + i, "state": closedloop.S_SLOW, "e_ps": 0.0, "ref": 0, "inj": 0, "kick": 0}
             for i in range(lost)]
    for i, e in enumerate(e_after):
        k = int(kicks[0] <= i < kicks[0] + kicks[1])
        rows.append({"n": len(rows), "state": closedloop.S_RELOCK if k else closedloop.S_SLOW, "e_ps": e,
                     "ref": 1, "inj": 1 - k, "kick": k})
    return {"trace": rows, "lost_refs": [{"n": n_before, "state": closedloop.S_SLOW, "cycles": lost}]}


def test_logic_relock_from_its_trace():
    e = m.wrap_array(-2.0 + 30.0 * 0.5 ** np.arange(100), T0 * 1e12)   # within 3 ps from cycle 4
    got = lr.logic_relock(trace_with(e))
    assert got["cycles"] == 4 and got["relocked"] and (got["kick_start"], got["kick_cycles"]) == (2, 16)
    assert got["e_before_ps"] == pytest.approx(-2.0) and got["e_return_ps"] == pytest.approx(28.0)
    other = lr.logic_relock(trace_with(np.full(100, 248.0)))
    assert not other["relocked"] and other["cycles"] is None
    with pytest.raises(ValueError):
        lr.logic_relock({"trace": [], "lost_refs": []})
    bad = trace_with(e)
    bad["lost_refs"][0]["n"] += 3                          # not where the trace shows it
    with pytest.raises(ValueError):
        lr.logic_relock(bad)


def test_the_logic_scenario_is_the_decks():
    class Pre:
        codes = loopdeck.Codes(bank=34, dac=93, ztrim=7, dac_frac=104, pol=1)
    sc = lr.logic_scenario(Pre(), 321e-12)
    assert closedloop.preset_of(sc) == {"bank": 34, "dac": 93, "frac": 104, "ztrim": 7, "free_run": False}
    loss = closedloop.loss_list(sc)[0]
    assert (loss["state"], loss["cycles"], loss["after"], loss["phase_s"]) == (closedloop.S_SLOW, 8, 23, 321e-12)
    assert lr.N_BEFORE == 24 and sc["pol"] == 1 and sc["trace"] is True
    # the final gear before the loss, as the deck's: GAIN_MED written with GAIN_SLOW's 0x50 at the
    # first edge after the reset
    write = closedloop.write_list(sc)
    assert len(write) == 1 and (write[0]["addr"], write[0]["data"], write[0]["cycle"]) == (closedloop.GAIN_MED, 0x50, 4)


def test_the_benchs_given_codes():
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    assert bench.given_codes("32,91,1") == (32, 91, 1, None)
    assert bench.given_codes("32,91,0,9") == (32, 91, 0, 9)
    for bad in ("32,91", "32,91,2", "64,91,1", "32,128,1", "32,91,1,32", "a,b,c", "32,91,1,9,9"):
        with pytest.raises(ValueError):
            bench.given_codes(bad)
