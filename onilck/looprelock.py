"""The loop bench's relock run: one transistor loop deck from held codes at a far returning phase,
its relock (the blocks page's relock_cycles, onilck/relock.py) beside the model's for the same
return. Run once at a corner, outside CI (benches/model.py --loop-relock, `make loop-relock`).

1. The presets are the loop bench's own (onilck/looprun.py, prepare: the model's calibration's bank,
   trim and polarity, the DAC preset where the transistors' free-running frequency is 16 f_ref, the
   preset voltages and the start run), and the reference's first edge is placed so that the first
   pulse meets the tank at the lock point (error 0). The logic starts in SLOW by CTRL.track_start
   with the calibration flags set (benches/cosim/loop_logic.sv).
2. The reference is a PWL (loopdeck.ref_pwl): N_BEFORE cycles (locked), then N_LOST edges left out
   (held low: ref_loss needs LOSS_N = 4 div cycles without a change of the reference's toggle, seen
   through three div flops, so about 7 of the 8 missing edges; the clk domain takes the loss through
   its sync when the reference is back), then the edges again `phase` later than the old ones would
   have come, n_after cycles. The sequencer then goes RELOCK (the kick), ALIGN, POL and SLOW (the
   switch); the first returning edges pull with SLOW's switch, before the clk domain has taken the
   loss.
3. The phase: the worst returning phase at the same zero of relock.held_grid at the deck's own codes
   (the bank, the preset code with its fraction, the law scaled to the transistors' frequency
   there, the lock's zero, the loss of N_LOST cycles), with the kick's returning pulses where the
   logic around the model gives them for this return (closedloop's sequence scenario: the same
   presets through track_start, the loss in SLOW's first visit after as many cycles as the deck's).
   n_after is sized from the model's relock at that phase: TAIL + MARGIN cycles past it, at least
   N_AFTER_MIN, at most N_AFTER_MAX.
4. The transistors' relock (read_relock): the tank's phase before each pulse as the loop bench reads
   it (loopdeck.delays_before_pulses, the crossings params.WINDOW tank periods before the pulse),
   against the reference edge of the pulse; the pulses of both injections (v(xtop.inj), the
   switch's; v(xtop.kick), the kick's), one a reference cycle; the target the mean of the phases
   before the last BEFORE_PULSES pulses before the loss, which must be a lock: within SETTLED_PS of
   the mean before the BEFORE_PULSES pulses ahead of them (else no figure); relock.measure over the
   returning cycles with a tail of TAIL cycles (the window is short: the definition's 32 would need
   64 cycles). The logic's tracker runs in the final gear from the start (GAIN_MED written with
   GAIN_SLOW's value, LOCK_GAIN), as LOCKED's does before a loss and SLOW's does after a return.
5. The model's relock for the same return: relock.held_phase (held_grid's loop at one phase) with the
   returning pulses as the transistors got them (the switch's, the kick's, none), the switch's after
   the run's end: with the codes held through the loss (relock_model_cycles, the definition's model,
   over MODEL_WINDOW cycles and its tail of 32) and with the DAC at the integer code the deck's logic
   froze it at through the loss (relock_model_frozen_cycles: the DAC's sigma-delta stops with the
   reference clock); each also over the transistors' own window and tail (..._window_cycles). And
   the logic around the model at the same phase (relock_logic_model_cycles: closedloop's sequence
   scenario as in 3, read over its whole window with the definition's tail).

Every model figure is an estimate from the model. The returning phase, the phase each return met and
the kick's pulses go to stderr.
"""

from __future__ import annotations

import dataclasses
import json
import math
import sys

import numpy as np

from . import closedloop, loopdeck, looprun, meas
from . import model as m
from . import relock as rl
from .ngspice import Run
from .measure.pull import WINDOW

N_BEFORE = 24        # reference cycles before the loss (the first pulse is the second edge's): the
                     # tank's amplitude and its switch's well settle from the deck's start over some
                     # 15 cycles (in the run on 1d5776e the peak swing still rose 0.2 to 0.6 mV a cycle
                     # and the phase fell 0.1 to 0.4 ps a cycle at the 12th: notes/loop-relock-run.md)
LOCK_GAIN = 0x50     # GAIN_MED written with GAIN_SLOW's value (the wrapper's 0x50): the tracker holds
                     # the code before the loss as LOCKED's final gear does (SLOW's medium gear walked
                     # it 0.125 LSB in the 12 cycles before the loss, the lock point 1.1 ps with it, and
                     # after the return the final gear held it: the phase before the loss was no lock)
SETTLED_PS = 0.5     # the lock before the loss: the mean phase before the last BEFORE_PULSES pulses
                     # within this of the mean before the BEFORE_PULSES before them (a sixth of the
                     # definition's 3 ps; the sigma-delta's dither moves the 4-pulse mean by 0.2 ps)
N_LOST = 8           # edges left out: ref_loss raises ref_lost after LOSS_N = 4 div cycles without a
                     # change, which its three div flops see 2 to 3 div cycles after the last edge
N_AFTER_MIN = 30     # returning cycles at least
N_AFTER_MAX = 60     # and at most (about 37 s of CPU a reference cycle at typical)
TAIL = 8             # the transistors' window must end with this many cycles within 3 ps
MARGIN = 4           # returning cycles past the model's relock and the tail
BEFORE_PULSES = 4    # the target: the mean phase before the last pulses before the loss
END_AFTER_S = 2.5e-9   # the run's end after the last reference edge: its pulse whole, and read
GAP_MIN = 1.5        # a gap between reference edges longer than this many cycles is the loss
LOGIC_AFTER = 400    # the logic around the model: cycles run on after the return


def ref_edges(t_ref0: float, n_before: int, n_lost: int, n_after: int, phase_s: float) -> list[float]:
    """The reference's rising-edge start times: n_before cycles from t_ref0, n_lost edges left out,
    then n_after edges phase_s later than the old ones would have come (0 <= phase_s < T_REF).
    ValueError on a garbled input."""
    for name, v, least in (("n_before", n_before, 1), ("n_lost", n_lost, 1), ("n_after", n_after, 1)):
        if isinstance(v, bool) or not isinstance(v, (int, np.integer)) or v < least:
            raise ValueError(f"{name} must be an integer of at least {least}: {v!r}")
    if not (math.isfinite(t_ref0) and t_ref0 >= 0):
        raise ValueError(f"t_ref0 must be a finite time from 0 on: {t_ref0!r}")
    if not (math.isfinite(phase_s) and 0 <= phase_s < m.T_REF):
        raise ValueError(f"the returning phase must lie in [0, T_REF): {phase_s!r}")
    before = [t_ref0 + k * m.T_REF for k in range(n_before)]
    after = [t_ref0 + (n_before + n_lost + k) * m.T_REF + phase_s for k in range(n_after)]
    return before + after


def cycle_pulses(edges, inj_centres, kick_centres) -> list[tuple[str | None, float | None]]:
    """The pulse of each reference cycle (from its rising edge to the next, or a reference cycle
    for the last): ("inj", centre) for the switch's, ("kick", centre) for the kick's, (None, None)
    for none. ValueError when a cycle holds two pulses (of one injection or both), or a pulse lies
    outside every cycle after the first edge."""
    e = np.asarray(edges, dtype=float)
    if e.ndim != 1 or e.size == 0 or not np.isfinite(e).all() or (np.diff(e) <= 0).any():
        raise ValueError("the reference edges must be an increasing list of finite times")
    ends = np.append(e[1:], e[-1] + m.T_REF)
    out: list[tuple[str | None, float | None]] = [(None, None)] * e.size
    for kind, centres in (("inj", inj_centres), ("kick", kick_centres)):
        for c in np.asarray(centres, dtype=float):
            k = int(np.searchsorted(e, c, side="right")) - 1
            if k < 0:
                continue                     # before the first edge (none is expected)
            if c >= ends[k]:
                raise ValueError(f"a {kind} pulse at {c * 1e9:.3f} ns lies after the last reference cycle")
            if out[k][0] is not None:
                raise ValueError(f"the reference cycle from {e[k] * 1e9:.3f} ns holds two pulses "
                                 f"({out[k][0]} and {kind})")
            out[k] = (kind, float(c))
    return out


def find_loss(edges) -> dict:
    """The one reference loss among the rising edges (their vdd/2 times): {"last_before" (the index
    of the last edge before it), "lost" (the edges left out), "phase_s" (how much later than the
    old edges would have come the reference is back, 0 <= phase < T_REF)}. ValueError without
    exactly one gap longer than GAP_MIN cycles."""
    e = np.asarray(edges, dtype=float)
    if e.ndim != 1 or e.size < 2:
        raise ValueError("fewer than 2 reference edges: no loss to read")
    gaps = np.diff(e)
    long = np.flatnonzero(gaps > GAP_MIN * m.T_REF)
    if long.size != 1:
        raise ValueError(f"{long.size} gaps longer than {GAP_MIN:g} reference cycles between the reference "
                         "edges, not one: no single loss")
    g = int(long[0])
    cycles = int(math.floor(gaps[g] / m.T_REF + 1e-9))
    return {"last_before": g, "lost": cycles - 1, "phase_s": float(gaps[g] - cycles * m.T_REF)}


def read_relock(r, vdd: float, period: float, before_pulses: int = BEFORE_PULSES, tail: int = TAIL,
                window: tuple[int, int] = WINDOW) -> dict:
    """The transistors' relock in a run with one reference loss (the raw data's time, v(ref),
    v(xtop.outp), v(xtop.outn), v(xtop.inj), v(xtop.kick)): the tank's phase before each pulse
    (loopdeck.delays_before_pulses at the tank's period), the target the mean of it before the last
    before_pulses pulses before the loss (each of those cycles must hold a pulse), and
    relock.measure over the returning cycles (from the first returning edge; a cycle without a pulse
    is read at the centre the run's pulses have after their edge, their median) with `tail`.
    Returns {"relocked", "cycles" (None when not relocked or not settled before the loss),
    "settled" (the lock before the loss: |before_drift_ps| <= SETTLED_PS), "before_drift_ps" (the
    mean delay before the before_pulses pulses ahead of the last before_pulses, less the target:
    how far the phase still moved; each of those cycles must hold a pulse too), "tail_off_ps",
    "target_ps" (the delay before the loss), "before_pp_ps" (the spread of the phases it is the
    mean of), "advance_ps"
    (each returning cycle's advance over the target: target - delay, wrapped into +-T0/2, the
    model's e - e_before), "kinds" (each returning cycle's pulse: "inj", "kick" or None), "lost",
    "phase_s" (the loss as the reference gave it: find_loss), "edges_before", "edges_after"}.
    ValueError: a missing node, no single loss, too few pulses before it, or a garbled run."""
    try:
        t = np.asarray(r["time"], dtype=float)
        ref, outp, outn = r["v(ref)"], r["v(xtop.outp)"], r["v(xtop.outn)"]
        v_inj, v_kick = r["v(xtop.inj)"], r["v(xtop.kick)"]
    except KeyError as err:
        raise ValueError(f"the run lacks {err.args[0]}") from None
    if isinstance(before_pulses, bool) or not isinstance(before_pulses, (int, np.integer)) or before_pulses < 1:
        raise ValueError(f"before_pulses must be a positive integer: {before_pulses!r}")
    edges = meas.crossings(t, ref, vdd / 2, "rise")
    loss = find_loss(edges)
    g = loss["last_before"]
    kinds = cycle_pulses(edges, loopdeck.pulse_centres(t, v_inj, vdd), loopdeck.pulse_centres(t, v_kick, vdd))
    seen = [(k, c - e) for (k, c), e in zip(kinds, edges) if k is not None]
    if not seen:
        raise ValueError("no pulse in the run")
    lag = float(np.median([x for _, x in seen]))
    before = list(range(g + 1 - 2 * before_pulses, g + 1))
    if before[0] < 0 or any(kinds[k][0] is None for k in before):
        raise ValueError(f"the last {2 * before_pulses} reference cycles before the loss do not all hold a pulse")
    centres = [c if c is not None else e + lag for (_, c), e in zip(kinds, edges)]
    after = list(range(g + 1, edges.size))
    if edges[-1] + lag + 0.5e-9 > t[-1]:
        raise ValueError("the run ends before the last returning cycle's pulse")
    delays = loopdeck.delays_before_pulses(t, ref, outp, outn, [centres[k] for k in before + after], vdd,
                                           period, window) * 1e12
    d_earlier, d_before = delays[:before_pulses], delays[before_pulses:2 * before_pulses]
    d_after = delays[2 * before_pulses:]
    t0_ps = m.T0 * 1e12
    ref_ps = float(d_before[-1])
    target = ref_ps + float(np.mean(m.wrap_array(d_before - ref_ps, t0_ps)))
    earlier = ref_ps + float(np.mean(m.wrap_array(d_earlier - ref_ps, t0_ps)))
    # the lock before the loss: its phase no longer moving (a tank still settling from the deck's
    # start, or a code still walking, gives a phase that is no lock: no figure then)
    drift = float(m.wrap(earlier - target, t0_ps))
    settled = abs(drift) <= SETTLED_PS
    got = rl.measure(d_after, target, tail=tail)
    return {"relocked": got["relocked"] and settled, "cycles": got["cycles"] if settled else None,
            "settled": settled, "before_drift_ps": drift, "tail_off_ps": got["tail_off_ps"],
            "target_ps": target, "before_pp_ps": float(np.ptp(m.wrap_array(d_before - target, t0_ps))),
            "advance_ps": m.wrap_array(target - d_after, t0_ps).tolist(),
            "kinds": [kinds[k][0] for k in after], "lost": loss["lost"], "phase_s": loss["phase_s"],
            "edges_before": g + 1, "edges_after": len(after)}


def kick_span(kinds) -> tuple[int, int]:
    """(start, cycles) of the kick's pulses among the returning cycles' (relock.held_grid's
    kick_start and kick_cycles): (0, 0) with none. ValueError when they are not one run."""
    k = [i for i, x in enumerate(kinds) if x == "kick"]
    if not k:
        return 0, 0
    if k != list(range(k[0], k[-1] + 1)):
        raise ValueError(f"the kick's returning pulses are not one run: cycles {k}")
    return k[0], len(k)


def frozen_code(r, vdd: float, t: float) -> int:
    """The DAC code the logic's bridges drive at time t (d6..d0 against vdd/2)."""
    time = np.asarray(r["time"], dtype=float)
    if not time[0] <= t <= time[-1]:
        raise ValueError(f"{t:.4g} s lies outside the run")
    k = int(np.searchsorted(time, t))
    return int(sum(int(np.asarray(r[f"v(d{b})"])[k] > vdd / 2) << b for b in range(7)))


def model_relock(params: m.Params, bank: int, code: float, zero_s: float, phase_s: float, schedule,
                 loss_cycles: int = N_LOST, loss_code: float | None = None, tail: int = TAIL) -> dict:
    """The model alone at one returning phase (relock.held_phase) with the returning pulses of
    `schedule`: the relock over MODEL_WINDOW cycles with the definition's tail ("cycles"), and over
    the schedule's own length with `tail` ("window_cycles", the transistors' window), with
    "e_return_ps" and "e_before_ps" and the phases ("e_ps", the schedule's length)."""
    track = rl.held_phase(params, bank, code, zero_s, phase_s, loss_cycles, schedule, loss_code=loss_code)
    before = track["e_before_s"] * 1e12
    full = rl.measure(track["e_ps"], before)
    n = len(schedule)
    short = rl.measure(track["e_ps"][:n], before, tail=tail) if n >= 2 * tail else {"cycles": None}
    return {"cycles": full["cycles"], "window_cycles": short["cycles"], "e_before_ps": before,
            "e_return_ps": track["e_return_s"] * 1e12,
            "e_ps": [round(x - before, 3) for x in track["e_ps"][:max(n, 1)]]}


def logic_scenario(pre: looprun.Preset, phase_s: float, n_before: int = N_BEFORE, n_lost: int = N_LOST,
                   name: str = "relock_logic") -> dict:
    """closedloop's sequence scenario for the deck's return: the deck's presets through track_start
    (bank, DAC, fraction, trim, polarity; the law as the transistors' at the preset code), the loss of
    n_lost cycles in SLOW's first visit after n_before cycles, back phase_s later; GAIN_MED written
    with LOCK_GAIN as the deck's."""
    c = pre.codes
    return {"kind": "sequence", "seed": 1, "name": name, "trace": True, "pol": int(c.pol),
            "preset": {"bank": int(c.bank), "dac": int(c.dac), "frac": int(c.dac_frac), "ztrim": int(c.ztrim),
                       "free_run": False},
            "losses": [{"state": closedloop.S_SLOW, "cycles": int(n_lost), "after": int(n_before) - 1,
                        "phase_s": float(phase_s)}],
            # the final gear before the loss, as the deck's (LOCK_GAIN)
            "writes": [{"addr": closedloop.GAIN_MED, "data": LOCK_GAIN, "cycle": closedloop.RESET_CYCLES + 1}],
            "max_cycles": 64 + n_before + n_lost + LOGIC_AFTER, "hold": LOGIC_AFTER}


def logic_relock(result: dict, before: int = BEFORE_PULSES) -> dict:
    """The relock in a logic-around-the-model run of logic_scenario: relock.measure over its trace
    from the first returning edge to its end against the mean e over the `before` cycles before the
    loss, and the kick's returning pulses (kick_span). ValueError on a result without its one loss
    or its trace."""
    trace, lost = result.get("trace"), result.get("lost_refs")
    if not trace or not lost or len(lost) != 1:
        raise ValueError("the logic's run holds no trace or not one reference loss")
    first = int(lost[0]["n"]) + int(lost[0]["cycles"])
    if not (before <= lost[0]["n"] and first < len(trace) and trace[first]["ref"] and not trace[first - 1]["ref"]):
        raise ValueError("the logic's trace does not show its loss where it was made")
    e_before = closedloop.circ_mean([r["e_ps"] for r in trace[lost[0]["n"] - before:lost[0]["n"]]])
    e = [r["e_ps"] for r in trace[first:]]
    got = rl.measure(e, e_before)
    start, cycles = kick_span(["kick" if r.get("kick") else ("inj" if r.get("inj") else None)
                               for r in trace[first:]])
    return {"cycles": got["cycles"], "relocked": got["relocked"], "kick_start": start, "kick_cycles": cycles,
            "e_before_ps": e_before, "e_return_ps": float(e[0]),
            "states": [r["state"] for r in trace[first:first + 40]]}


def run(run_: Run, params: m.Params, centre_s: float, codes: loopdeck.Codes, frac_bits: int = 8,
        zero_s: float = 0.0, phase_s: float | None = None, n_after: int | None = None) -> dict:
    """The relock run (the module's docstring) about the zero zero_s the model's calibration locked
    at. phase_s: the returning phase; None: the grid's worst at the same zero (3). n_after: the
    returning cycles to run (N_AFTER_MIN to N_AFTER_MAX); None: from the model's relock (4). Returns
    {"figures", "found"}; figures lacks relock_transistor_cycles when the transistors did not
    relock within the run (found["transistor"] says how far they were)."""
    pre = looprun.prepare(run_, params, codes, frac_bits, zero_s)
    found = pre.found
    p, c = pre.params, pre.codes
    work = run_.folder / "relock_logic"
    # the kick's returning pulses as the logic around the model gives them for this loss (they do
    # not depend on the phase: the loss's toggle is long settled when the reference is back)
    probe = logic_relock(closedloop.run(p, logic_scenario(pre, 0.0, name="relock_logic_probe"), work))
    span = (probe["kick_start"], probe["kick_cycles"])
    found["logic_kick_probe"] = {"start": span[0], "cycles": span[1]}
    try:
        grid = rl.held_grid(p, c.bank, pre.code, zero_s, loss_cycles=N_LOST, kick_start=span[0],
                            kick_cycles=span[1])
        found["grid"] = {k: grid[k] for k in ("phases", "excluded", "same", "other", "worst", "worst_phase_s",
                                              "worst_e_return_s", "e_before_s", "unstable_s", "d_s")}
    except ValueError as error:           # e.g. no phase back at the zero the tank left
        if phase_s is None:
            raise ValueError(f"no returning phase to run: the model's grid at the deck's codes gave none ({error})") from None
        grid, found["grid"] = None, f"none: {error}"
    if phase_s is None:
        phase_s, found["phase_from"] = grid["worst_phase_s"], "relock.held_grid's worst at the same zero, at the deck's codes"
    else:
        found["phase_from"] = "given"
    schedule = ["inj"] * span[0] + ["kick"] * span[1]
    predicted = model_relock(p, c.bank, pre.code, zero_s, phase_s, schedule + ["inj"] * (N_AFTER_MAX - len(schedule)))
    found["model_predicted_cycles"] = predicted["cycles"]
    if n_after is not None:
        if isinstance(n_after, bool) or not isinstance(n_after, int) or not N_AFTER_MIN <= n_after <= N_AFTER_MAX:
            raise ValueError(f"n_after must be an integer {N_AFTER_MIN} to {N_AFTER_MAX}: {n_after!r}")
    elif predicted["cycles"] is None:     # the model alone not back at the same zero: the shortest run
        n_after = N_AFTER_MIN
    else:
        n_after = int(min(max(N_AFTER_MIN, predicted["cycles"] + TAIL + MARGIN), N_AFTER_MAX))
    found["n_before"], found["n_lost"], found["n_after"] = N_BEFORE, N_LOST, n_after
    t_ref0 = loopdeck.first_ref_edge(pre.t_cross, pre.f_preset, pre.arrival0, centre_s + m.T_REF, pre.e_ss)
    edges = ref_edges(t_ref0, N_BEFORE, N_LOST, n_after, phase_s)
    found["t_ref0_ns"] = t_ref0 * 1e9
    found["phase_ps"] = phase_s * 1e12
    r = loopdeck.simulate(run_, dataclasses.replace(c, gain_med=LOCK_GAIN), 0, pre.ic, t_ref0, name="loop_relock",
                          tstop=edges[-1] + END_AFTER_S, ref_edges=edges)
    tr = read_relock(r, run_.vdd, 1 / pre.f_preset)
    if tr["lost"] != N_LOST or abs(tr["phase_s"] - phase_s) > 1e-12:
        raise ValueError(f"the run's reference lost {tr['lost']} edges and came back {tr['phase_s'] * 1e12:.2f} ps "
                         f"later, not {N_LOST} and {phase_s * 1e12:.2f} ps")
    found["transistor"] = {k: tr[k] for k in ("relocked", "cycles", "settled", "before_drift_ps", "tail_off_ps",
                                              "target_ps", "before_pp_ps", "edges_before", "edges_after")}
    found["transistor"]["advance_ps"] = [round(x, 2) for x in tr["advance_ps"]]
    found["transistor_kinds"] = tr["kinds"]
    span_tr = kick_span(tr["kinds"])
    found["transistor_kick"] = {"start": span_tr[0], "cycles": span_tr[1]}
    # the DAC code the deck's logic froze through the loss: driven after the last edge before it
    t_last = float(meas.crossings(r["time"], r["v(ref)"], run_.vdd / 2, "rise")[tr["edges_before"] - 1])
    frozen = frozen_code(r, run_.vdd, t_last + m.T_REF / 2)
    found["dac_frozen"] = frozen
    held = model_relock(p, c.bank, pre.code, zero_s, phase_s, tr["kinds"])
    froze = model_relock(p, c.bank, pre.code, zero_s, phase_s, tr["kinds"], loss_code=float(frozen))
    found["model_held"] = held
    found["model_frozen"] = froze
    logic = logic_relock(closedloop.run(p, logic_scenario(pre, phase_s), work))
    found["logic_model"] = logic
    # the trace (onilck/looptrace.py): the run cycle by cycle beside the model given the same
    # pulses and DAC codes, to the run folder and stderr
    from . import looptrace              # (it reads this module's loss and pulses)
    log = (run_.folder / "loop_relock" / "loop_relock.log").read_text(errors="replace")
    rows = looptrace.table(r, log, run_.vdd, 1 / pre.f_preset, p, c.bank, pre.code, pre.e_ss,
                           held_e_ps=held["e_ps"])
    text = looptrace.format_table(rows)
    (run_.folder / "loop_relock_trace.tsv").write_text(text)
    found["trace_summary"] = looptrace.summary(rows)
    found["trace_table"] = "loop_relock_trace.tsv"
    for line in text.splitlines():
        print(f"loop_relock_trace: {line}", file=sys.stderr)
    figures = {"relock_phase_ps": phase_s * 1e12,
               "relock_transistor_e_return_ps": tr["advance_ps"][0],
               "relock_model_e_return_ps": held["e_return_ps"] - held["e_before_ps"],
               "relock_model_frozen_e_return_ps": froze["e_return_ps"] - froze["e_before_ps"]}
    if tr["relocked"]:
        figures["relock_transistor_cycles"] = float(tr["cycles"])
    for name, v in (("relock_model_cycles", held["cycles"]), ("relock_model_window_cycles", held["window_cycles"]),
                    ("relock_model_frozen_cycles", froze["cycles"]),
                    ("relock_model_frozen_window_cycles", froze["window_cycles"]),
                    ("relock_logic_model_cycles", logic["cycles"])):
        if v is not None:
            figures[name] = float(v)
    run_.folder.mkdir(parents=True, exist_ok=True)
    (run_.folder / "loop_relock.json").write_text(json.dumps({"figures": figures, "found": found}, indent=1,
                                                             default=float))
    return {"figures": figures, "found": found}


def report(found: dict, out) -> None:
    """The run's findings on `out` (stderr), one `loop_relock: key = value` line each."""
    for k, v in found.items():
        print(f"loop_relock: {k} = {v}", file=out)
