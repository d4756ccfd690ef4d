"""The logic (rtl/onilck_ctrl.sv) closed around the model of the pulled oscillator (onilck.model).

cocotb 2.x with Icarus. One coroutine (closed_loop, below) makes the 125 MHz reference (clk, 8 ns),
steps the model once a reference cycle and drives the logic's inputs from it:

- the pulse at edge n is injected when inj_en (the switch's) or kick_en (the kick's, inj_pair's
  pulsed tail: Params.kick_pull), as the logic drove them just before edge n, allow it (the analog
  takes both while the reference is low; the logic never drives both high), with the bank and DAC
  codes the logic drives after edge n; at the first edge after a reference loss the enables are
  those driven before the loss (pulse_gen's flip-flops took them at the last fall, and clk stopped
  low), and while inj_hold is high the switch's pulse is held off and the kick's on (pulse_gen's
  hold, after its flip-flops);
- bb for the phase before pulse n (Oscillator.bb at the ztrim driven after edge n) is driven 1.3 ns
  after edge n (the analog samples it at refd, 0.81 to 1.64 ns after the edge over the trim codes
  and corners) and held until the next decision, so the logic reads it at edge n + 1;
- div's rising edges come from the model's div advance L (Oscillator.div_advance unwrapped: theta minus
  the divider's alignment): edge j at j T_ref + 1.3 ns - L. Edges are emitted by index, so that when L
  drifts over a whole reference cycle (injection off) edges slip and none is lost or doubled. While
  div_rst is high the divider is held and no edge comes;
- the held divider's level: at an edge where pulse_gen's latch takes div_rst high (the logic drove it
  high after the edge before), div_rstb falls about 0.33 ns after the edge, before refd samples,
  and the divider holds div low, so the decision for that edge is 0 (div late), not Oscillator.bb;
- div_rst's release is retimed to the next rising reference edge: when the logic drives div_rst low
  after edge n, the model's divider aligns (Oscillator.align_divider) at edge n + 1, before that
  edge's decision, and no div edge comes between edges n and n + 1 (the divider still held);
- pol, as the logic drives it after edge n, is the model's Oscillator.pol from edge n on: the
  divider's alignment at that edge, its decision and div's edges (the advance less pol/2 tank
  periods) use it;
- reference loss: clk stops (held low) for L cycles while the model steps on with ref=False (no
  pulse, the tank free-running) and div goes on; the reference comes back phase_s later than the old
  one would have (Oscillator.shift_reference).

Every cycle after the reset's release, every output bit is checked for X or Z (reset_unknowns).

Python API (usable from another script, e.g. the model bench at each corner):

    results = closedloop.run(params, scenario, workdir)

params is an onilck.model.Params; scenario a dict with "kind" and its inputs (below); workdir a
folder for the build and the run (the logic is compiled once per workdir; one vvp run per scenario).
Every scenario takes "seed" (default 1: the model's noise and the start phase) and "max_cycles",
and may take "inj": "switch" or "kick", INJ's override written after reset (the one injection for
every state: "switch" reaches the zero choice's polarity tests and slip, the path that the kick's
one stable zero leaves to the override).
Every scenario also takes "kicks" (kick_list: the tank's phase moved by a given amount at the nth
visit of a state, a stand-in for the tank slipping to the other zero of a switch's pull curve; a kick
that never comes is an error), "losses" (loss_list: reference losses at a state's visit), "writes"
(write_list: register writes during the run, at an edge, at the nth visit of a state c cycles into
it, or c cycles after an earlier write; a write that never comes is an error), "law_steps"
(law_step_list: a relative step of the free-running frequency, at a cycle or at a state's visit;
one that never comes is an error) and, for a cold start from the other polarity, "pol" (written
into the POL register's value bit during BIAS, which takes it). "div_dead": 0 or 1 (div_dead_of)
stands for an oscillator that never starts: from time 0 div stays at that level (no edge comes, so
the logic's div domain stays in its reset and the frequency detector counts nothing) and the
detector, sampling a static div at refd, reads that level as bb at every edge (1 = div early) but
those at which the divider is held in reset (0, as for a running tank).
The coldstart and sequence scenarios also return "flags2" (register FLAGS2, read at the run's end,
after the other registers).
Returned dicts always hold "reset_unknowns", "cycles", "kicked" (the kicks applied), "written" (the
writes made: the edge that took each), "stepped" (the law steps made), "pol" (the last
cycle's) and "trace" (one entry a reference cycle: n, state, bank, dac, code (the tracker's
fractional code in LSB), ztrim, pol, inj, bb, held (1 where bb read the divider held in reset),
locked, e_ps (the phase the next pulse meets, against
the pol = 0 zero-pull point, wrapped into +-T0/2), advance_ps (div's advance), div_edges (div's
rising edges given to the logic between edge n and edge n + 1)).

Scenarios:
- coldstart: reset to locked. Inputs: max_cycles (default 5000), after (cycles run on after lock for
  the phase statistics, default 1500). Returns coldstart_us (reset release to `locked` rising, None if
  never), cal_fail, locked, state, bank, dac, ztrim, flags (register FLAGS), pol_rd (register
  POL_RD), offset_mean_ps and offset_spread_ps (mean and standard deviation of e over the `after`
  cycles past lock, against zero_ps, the zero-pull point of the zero the tank sits at (zero_of: 0, or
  a switch curve's other zero near T0/2): the injection phase offset after calibration and drift
  tracking).
- relock: cold start to lock, settle, then for each phase of "phases_s" (at least 16 for the
  specification's row; 32 over a tank period for a switch's two zeros) a reference loss of
  "loss_cycles" cycles and the return at that phase; the next loss comes after "between" cycles
  (default 600), once locked again (at most 2000 cycles more) and 64 cycles on. "targets_s"
  (optional, one a phase, None or a phase within +-T0/2): the return's phase is then chosen, in the
  divider slot of the phase given (its whole tank periods), so that the first returning pulse
  meets e = target (the model bench's grid's worst phases: the loss's drift here is that of the
  DAC code frozen with the clock, so a phase alone would not land there). The window of a return
  runs from its first edge to the next loss (the whole sequence: RELOCK, ALIGN, POL, the zero
  choice's slip with its ALIGN and POL, tracking and lock). Returns relock_cycles (one a phase: the
  blocks page's relock_cycles, onilck.relock.measure over the whole window: the reference cycles
  from the first returning edge until |e - e_before| <= 3 ps for good, e_before the mean of e over
  the 32 cycles before the loss, so at the same zero, a slip, realignment or tracking that moves
  it later counted; None where the window's last 32 cycles are not all within 3 ps of e_before:
  not relocked, never a pass), worst (their largest, None if any is None), relock_ok (one a phase:
  relocked so), not_relocked (for those: the phase, the largest distance over the window's tail
  and where it ended), e_before_ps, e_return_ps (the phase the first returning pulse met),
  return_phases_s (the phases applied), window_cycles, zero ("same" or "other": where the held
  codes left the tank, the lock point nearer e over the last 8 cycles of held_span, the cycles for
  which the logic holds the codes), held_cycles (the spans), to_zero_cycles and zero_after
  (relock_measure over the whole window: the cycles until the tank is back for good at the zero it
  ends at, |e - e_final| <= 3 ps, e_final the mean of the window's last 32 cycles within 5 ps of
  e_before or of the lock point on the pull curve's other stable branch (other_zero_ps), and which
  zero that is; None where it settled at neither, the reason in not_relocked), e_final_ps,
  pol_after (the logic's pol at the window's end), relocked (the logic's `locked` back within
  between + 2000 cycles, one a phase), lock_again_cycles (cycles from the first returning edge to
  `locked`), and the cold start that reached the first lock: coldstart_us (as the coldstart
  scenario's: the same run up to that lock), lock_bank and lock_dac.
- drift_step: starts straight in drift tracking (CTRL.track_start) at "bank" and "dac" (default: the
  bank nearest f_0 at DAC 64 and the DAC code of the steepest varactor gain there), with the
  tracker's code preset to the middle of that LSB (dac + 1/2, through DAC_FRAC) and the law offset
  so that the tank free-runs at 16 f_ref there; after "settle" cycles (default 3000) a square wave
  of free-running frequency of "step_lsb" LSBs of the law's gain there (default 1/16), "periods"
  (default 5) periods of 2 x "half" cycles (default 3000): 10 steps, 33000 cycles, 10 to 15 s of CPU.
  Returns drift_bw_hz, the averaged responses (code_response, phase_response_ps), cancel_lsb (the
  mean code change that cancels a step, from the law), settled (the response's mean over the last
  tenth of a step, in units of cancel_lsb) and steps_settled (that figure for each step).
  Method: each half period is a step; the tracker's code over it, minus its mean over the 256
  cycles before the step, divided by the code change that cancels the step (from the law at the code
  before it: f(bank, c0 + x) (1 + r + s) = f(bank, c0) (1 + r)), is averaged over the steps (a
  falling step counts with its sign turned, by the division). The response must settle within
  DRIFT_SETTLE_TOL (15 %) of 1, the full cancellation; its -3 dB frequency against 1 is drift_bw_from.
  Why the middle of an LSB: the DAC's sigma-delta dithers the LSB, and with the code's fraction near
  0 its carries kick the tank one way every few tens of cycles, near 1 the other way; the kicks skew
  the phase's distribution, the decisions hold its median at the zero, so its mean (and the pull)
  moves with the fraction. A 1/16 LSB step across an integer code changed that skew and the code
  settled at 1.26 to 1.34 (typical) or 0.82 (fast) of the cancelling change; from the middle of the
  LSB it settles within about 10 % of it.
- ramp: cold start to lock, then the free-running frequency ramps by "ramp_rel" (relative, default
  +0.003) over "ramp_cycles" (default 250000) cycles and stays there for "after" cycles. With
  "preset" (preset_of, as the sequence kind's) the run starts from the preset codes through
  CTRL.track_start instead of the cold start (the tank placed at SLOW's entry; with free_run the law
  offset so that it free-runs at 16 f_ref at the preset code), for a ramp from a chosen landing.
  With "drift" (drift_of: the fall of f at fixed codes from 0 to 100 C at each of a list of DAC
  codes, the law's own temperature, and the ramp's two temperatures) the ramp is one of
  temperature: the law's frequency at each code moves by its own fall, linear in temperature
  (ShiftedLaw), from the first temperature to the second over ramp_cycles (ramp_rel then defaults
  to 0). Returns kept_lock (locked held throughout and no loss of lock), worst_offset_ps (largest
  |e - e_lock| during the ramp), dac_before, dac_after.
- lossoflock: cold start to lock, then a step of free-running frequency of "step_rel" (default 0.02,
  past the pull range) held for "hold" cycles (default 3000). Returns lost (locked fell),
  lost_at_cycle, flags, state_after.
- registers: reset, then the register port: reset values, write and read back of every read-write
  register, the read-only ones, a bank, DAC, ztrim and pol override reaching the outputs (and
  POL_RD), track_start taking the DAC fraction and POL's value bit. Returns a list of
  (check, ok, detail) in "checks".
- sequence: the recovery paths. Reset, then the run with the scenario's kicks, losses, writes and
  law_steps (their events) until max_cycles (default 8000) or, every event made, until `locked`
  has risen after the last event (been low at a cycle from its edge on, then high: a lock that
  stands across it is not counted) and been high for "hold" cycles (default 256); once every event is
  made, 64 cycles in FAIL (left only by reset or CTRL.restart) end it too. "preset" (preset_of:
  bank, dac, optional ztrim, frac and free_run) starts straight in drift tracking at those codes
  through CTRL.track_start, as drift_step does: the presets written from cycle RESET_CYCLES + 1
  (POL's value bit from "pol" before them), the tank placed at the detector's zero of the preset
  polarity once the sequencer is in SLOW, and with free_run the law offset so that the tank
  free-runs at 16 f_ref at the preset code (dac + frac/256) plus "law_rel". The trace holds the
  tracker's held code (u_trk.dac, dac_trk) and the slip's offset (u_seq.slip_off) too, and is not
  returned unless "trace" is true. Returns (sequence_summary) state, locked, bank, dac, ztrim,
  cal_fail, flags, pol_rd, last_event_n, lock_cycles (cycles from the last event to the start of
  the final stretch of `locked`, 0 if it never fell, None if the run ends unlocked), visit_cycles
  (each state's visits, their lengths in cycles), events (for each event, by id: its edge, the
  cycles from it to `locked` high (first_locked), to `locked` low (unlock), to injection off
  (inj_off), to the first entry into each state (first_in), the states visited from it, the
  banks at which `locked` was high after it), loss_held (each reference loss: the loss cycles at
  which the DAC output was not the tracker's held code, or the bank moved) and slip_visits (each
  visit of SLIP: its length, its largest |offset|, the state after it), and where the run ends
  (end_offset over the trace's last END_TAIL cycles, the model's phase, not the logic's reading):
  e_end_ps, zero_end_ps, zero_end_pol (0: the zero at e = 0, the pol = 0 zero; 1: the other, near
  T0/2, the chosen zero), offset_end_ps and spread_end_ps (as the cold start's offset_mean_ps and
  offset_spread_ps).
"""

from __future__ import annotations

import dataclasses
import hashlib
import json
import math
import os
import shutil
import sys
import types
from pathlib import Path

import numpy as np

from . import model as m

ROOT = Path(__file__).resolve().parent.parent
RTL = ["sync2.sv", "freq_count.sv", "bank_search.sv", "drift_track.sv", "zero_cal.sv",
       "lock_detect.sv", "ref_loss.sv", "ctrl_regs.sv", "ctrl_seq.sv", "onilck_ctrl.sv"]
TOP = "onilck_ctrl"
T_REF_PS = 8000
BB_DELAY_PS = 1300      # bb driven this long after the reference edge
DIV_DELAY_PS = 1300     # div's designed edge after the reference edge
F_BITS = 8              # onilck_ctrl's F
RESET_CYCLES = 3
KINDS = ("coldstart", "relock", "drift_step", "ramp", "lossoflock", "registers", "sequence")
DRIFT_SETTLE_TOL = 0.15   # the drift step's response must settle within this of the full cancellation
OUTPUTS = ("bank", "dac", "ztrim", "inj_en", "div_rst", "pol", "locked", "ref_lost", "cal_fail",
           "reg_rdata")
INPUTS = ("clk", "rst_n", "div", "bb", "reg_we", "reg_addr", "reg_wdata")

# Register addresses (docs/logic.md)
CTRL, BANK, DAC, ZTRIM, GAIN_PULL, GAIN_FAST, GAIN_MED, GAIN_SLOW = range(8)
STATUS, BANK_RD, DAC_RD, ZTRIM_RD, FLAGS, FCOUNT_LO, FCOUNT_HI, ID = range(8, 16)
DAC_FRAC, GAIN_ZCAL, FRAC_RD, POL, POL_RD = 0x10, 0x11, 0x12, 0x13, 0x14
FLAGS2, INJ = 0x15, 0x16
S_ALIGN, S_FAST, S_LOCKED, S_POL = 5, 6, 9, 12
S_RELOCK, S_SLIP = 10, 13
S_SLOW, S_FAIL = 8, 11
N_STATES = 16              # STATUS[3:0]: the sequence scenario counts the visits of each code
HELD_STATES = (S_RELOCK, S_ALIGN, S_POL)   # after a return the logic holds the codes in these
T0_PS = m.T0 * 1e12
RELOCK_TOL_PS = 3.0        # the relock measure: |e - e_final| within this for good
RELOCK_TAIL = 32           # e_final: the mean of e over this many cycles at the end of the window
RELOCK_POINT_TOL_PS = 5.0  # e_final must lie this near e_before or the other zero's lock point
OTHER_ZERO_MIN_SLOPE = 0.05   # a rising zero of P with at least this slope is a stable zero


def circ_mean(e_ps, period_ps: float = T0_PS) -> float:
    """The mean of phases e (ps) that may straddle the wrap at +-period/2: the last value plus the
    mean of each one's wrapped distance from it, wrapped into [-period/2, period/2)."""
    e = np.asarray(e_ps, dtype=float)
    if e.ndim != 1 or e.size == 0 or not np.isfinite(e).all():
        raise ValueError("phases must be a non-empty 1-D array of finite numbers")
    ref = e[-1]
    return float(m.wrap(ref + float(np.mean(m.wrap_array(e - ref, period_ps))), period_ps))


def other_zero_ps(pull: m.PullCurve, e_ps: float) -> float | None:
    """The lock point on the pull curve's other stable branch, for a tank now locked at e_ps: the
    rising crossing of P(e) = P(e_ps) (the same drift: the codes held) nearest e_ps + T0/2, within
    T0/4 of it, with a slope of at least OTHER_ZERO_MIN_SLOPE (a stable zero, not a wiggle of a
    plateau); None when the curve has no such branch (the current injection's one-zero curve).
    Sampled every 0.25 ps, the crossing interpolated between samples."""
    e0 = float(e_ps) * 1e-12
    d = pull(e0)
    x = e0 + m.T0 / 2 + np.arange(-m.T0 / 4, m.T0 / 4 + 1e-16, 0.25e-12)
    y = np.array([pull(v) for v in x]) - d
    best = None
    for k in np.flatnonzero((y[:-1] < 0) & (y[1:] >= 0)):
        slope = (y[k + 1] - y[k]) / (x[k + 1] - x[k])
        if slope < OTHER_ZERO_MIN_SLOPE:
            continue
        z = x[k] - y[k] / slope
        if best is None or abs(z - (e0 + m.T0 / 2)) < abs(best - (e0 + m.T0 / 2)):
            best = z
    return None if best is None else float(m.wrap(best, m.T0) * 1e12)


def relock_measure(e_ps, e_before_ps: float, other_ps: float | None, tol_ps: float = RELOCK_TOL_PS,
                   tail: int = RELOCK_TAIL, point_tol_ps: float = RELOCK_POINT_TOL_PS) -> dict:
    """The relock of one return. e_ps: the phase e (ps) the pulses meet, one a cycle from the first
    returning edge over the window; e_before_ps: its locked value before the loss; other_ps: the
    lock point on the pull curve's other stable branch (other_zero_ps), or None.
    e_final is the mean of e over the window's last `tail` cycles (circ_mean: e wraps at +-T0/2, and
    the other zero sits near there). Returns {"cycles": the cycles from the first returning edge
    until |e - e_final| <= tol_ps for good (0 if it never left), "e_final_ps", "zero": "same" (e_final
    within point_tol_ps of e_before) or "other" (within point_tol_ps of other_ps)}. ValueError: a
    garbled input, a window shorter than 2 tail, a tail not settled (a sample of the last `tail` off
    e_final by more than tol_ps), or e_final near neither lock point (the tank came back somewhere
    that is not a lock of this curve). Not the relock row's measure (that is onilck.relock.measure,
    against e_before itself): _relock reads this one for the zero a return ends at (to_zero_cycles,
    zero_after)."""
    e = np.asarray(e_ps, dtype=float) if not isinstance(e_ps, str) else np.array([])
    if e.ndim != 1 or not np.isfinite(e).all() or e.size < 2 * tail or tail < 1:
        raise ValueError(f"the relock window must be at least {2 * tail} finite phases")
    for name, v in (("e_before", e_before_ps), ("tol", tol_ps), ("point_tol", point_tol_ps)):
        if not isinstance(v, (int, float)) or not math.isfinite(v):
            raise ValueError(f"{name} is not a finite number: {v!r}")
    if other_ps is not None and not (isinstance(other_ps, (int, float)) and math.isfinite(other_ps)):
        raise ValueError(f"the other zero's lock point is not a finite number: {other_ps!r}")
    e_final = circ_mean(e[-tail:])
    off = np.abs(m.wrap_array(e - e_final, T0_PS))
    if np.any(off[-tail:] > tol_ps):
        raise ValueError(f"the phase did not settle within the window: {off[-tail:].max():.1f} ps "
                         f"off its mean in the last {tail} cycles")
    bad = np.flatnonzero(off > tol_ps)
    cycles = int(bad[-1] + 1) if bad.size else 0
    d_same = abs(m.wrap(e_final - e_before_ps, T0_PS))
    d_other = abs(m.wrap(e_final - other_ps, T0_PS)) if other_ps is not None else math.inf
    if d_same <= point_tol_ps and d_same <= d_other:
        zero = "same"
    elif d_other <= point_tol_ps:
        zero = "other"
    else:
        where = f"{d_other:.1f} ps from the other zero's lock point {other_ps:.1f} ps" \
            if other_ps is not None else "the curve has no other stable zero"
        raise ValueError(f"the tank settled at e = {e_final:.1f} ps, {d_same:.1f} ps from its lock "
                         f"point before the loss ({e_before_ps:.1f} ps; {where}): neither lock point")
    return {"cycles": cycles, "e_final_ps": e_final, "zero": zero}


def held_span(states) -> int:
    """The cycles, from a return's first edge, for which the logic holds the codes it had before the
    loss: until the first cycle, once RELOCK has been entered, in a state other than RELOCK, ALIGN
    and POL (HELD_STATES; the slip of the zero choice, or tracking, moves the codes from there). The
    cycles before RELOCK (the loss's crossing into the logic's domain, two or three) count as held.
    ValueError: no RELOCK in the states, or the states garbled. _relock reads from it where the held
    codes left the tank (zero); the relock row reads the whole window (onilck.relock.measure)."""
    st = list(states) if not isinstance(states, (str, bytes)) else []
    if not st or not all(isinstance(v, int) for v in st):
        raise ValueError("the states after a return must be a non-empty list of state numbers")
    try:
        k0 = st.index(S_RELOCK)
    except ValueError:
        raise ValueError("the logic never entered RELOCK after the return") from None
    for k in range(k0, len(st)):
        if st[k] not in HELD_STATES:
            return k
    return len(st)


SLIP_AFTER = 40   # slip_steps: cycles read after each slip (the tank settling at the chosen zero)


def slip_steps(pull: m.PullCurve, law, trace: list[dict], after: int = SLIP_AFTER) -> dict:
    """What the zero choice's slip does to clk_out, from a trace of the logic around the model: over
    each slip (the cycles in SLIP) and the `after` cycles past it (ALIGN, POL and the settling),
    - max_pulse_step_ps: the largest |P(e)| of a pulse (a cycle with the reference and inj_en on):
      the step that one pulse gives the tank's phase, in the one tank cycle it acts on, so also the
      largest change of one tank cycle's period against its neighbours from the pulses;
    - max_dac_period_step_ps: the largest change of the tank period T0 |f(b, d[n]) / f(b, d[n-1]) - 1|
      between successive cycles at one bank code: the DAC's step, as if it acted at once (the DAC's
      output filter spreads it over dac_tau, so this bounds it);
    - lock_pulse_step_ps: |P(e)| of the pulses over the trace's last 32 cycles, their mean (the step
      each pulse gives in lock, which period_pp_ps reads on transistors), for comparison;
    - slips: the slips in the trace.
    ValueError: a garbled trace, or one with no slip."""
    if not isinstance(trace, list) or len(trace) < 32:
        raise ValueError("the trace must be a list of at least 32 cycles")
    try:
        st = [int(r["state"]) for r in trace]
        e = np.array([float(r["e_ps"]) for r in trace]) * 1e-12
        pulse = [bool(r["inj"]) and bool(r.get("ref", 1)) for r in trace]
        bank = [int(r["bank"]) for r in trace]
        dac = [int(r["dac"]) for r in trace]
    except (KeyError, TypeError, ValueError) as exc:
        raise ValueError(f"a trace cycle lacks state, e_ps, inj, bank or dac: {exc}") from None
    if not np.isfinite(e).all():
        raise ValueError("the trace's phases are not all finite")
    starts = [k for k in range(len(st)) if st[k] == S_SLIP and (k == 0 or st[k - 1] != S_SLIP)]
    if not starts:
        raise ValueError("the trace holds no slip of the zero choice")
    window = set()
    for k0 in starts:
        k1 = k0
        while k1 < len(st) and st[k1] == S_SLIP:
            k1 += 1
        window.update(range(k0, min(k1 + after, len(st))))
    steps = [abs(pull(e[k])) for k in sorted(window) if pulse[k]]
    if not steps:
        raise ValueError("no pulse in the slips' windows")
    dsteps = [m.T0 * abs(law.f_hz(bank[k], dac[k]) / law.f_hz(bank[k - 1], dac[k - 1]) - 1.0)
              for k in sorted(window) if k > 0 and bank[k] == bank[k - 1]]
    tail = [abs(pull(e[k])) for k in range(len(st) - 32, len(st)) if pulse[k]]
    if not tail:
        raise ValueError("no pulse in the trace's last 32 cycles")
    return {"slips": len(starts), "max_pulse_step_ps": max(steps) * 1e12,
            "max_dac_period_step_ps": (max(dsteps) if dsteps else 0.0) * 1e12,
            "lock_pulse_step_ps": float(np.mean(tail)) * 1e12}


def zero_of(params: m.Params, e_ps: float) -> float:
    """The zero-pull point (ps) of the stable zero that a tank at e_ps sits at: 0 within T0/4 of it,
    else the other stable branch's zero (other_zero_ps at no drift), T0/2 if the curve has none."""
    if abs(m.wrap(e_ps, T0_PS)) <= T0_PS / 4:
        return 0.0
    z = other_zero_ps(params.pull, 0.0)
    return float(z) if z is not None else -T0_PS / 2


END_TAIL = 256   # end_offset: the sequence scenario reads the phase over its last cycles


def end_offset(params: m.Params, e_ps) -> dict:
    """Where a run ends, from the phases e (ps) the pulses met over its last cycles: e_end_ps (their
    circular mean), zero_end_ps (zero_of: the zero-pull point of the zero the tank sits at),
    zero_end_pol (0 for the zero at e = 0, where div is in the detector's slot at pol = 0; 1 for
    the other, near T0/2, where it is at pol = 1), offset_end_ps and spread_end_ps (the mean and the
    standard deviation of e against that zero, wrapped). ValueError: no phases, or one not a finite
    number."""
    if isinstance(e_ps, (str, bytes)):
        raise ValueError("the phases must be numbers, not a string")
    e = np.asarray(e_ps, dtype=float)
    mean = circ_mean(e)                               # garbled or empty: ValueError
    zero = zero_of(params, mean)
    rel = m.wrap_array(e - zero, T0_PS)
    return {"e_end_ps": mean, "zero_end_ps": zero, "zero_end_pol": 0 if zero == 0.0 else 1,
            "offset_end_ps": float(np.mean(rel)), "spread_end_ps": float(np.std(rel))}


class ShiftedLaw:
    """The corner's frequency law with a relative offset of the free-running frequency (the
    harness's step and ramp): f = law.f_hz(bank, dac) * (1 + rel), and with a temperature drift
    (TempDrift) also * (1 - fall(dac) (temp_c - law_temp_c) / 100 C): the law's fall at fixed codes
    from 0 to 100 C, taken linear in temperature, about the temperature the law was measured at."""

    def __init__(self, law: m.CapLaw, rel: float = 0.0, drift: "TempDrift | None" = None):
        self.base = law
        self.rel = float(rel)
        self.drift = drift
        self.temp_c = None if drift is None else drift.temps_c[0]

    def factor(self, dac) -> float:
        """The drift's factor at the present temperature (1 without a drift)."""
        if self.drift is None:
            return 1.0
        return 1.0 - self.drift.fall(dac) * (self.temp_c - self.drift.law_temp_c) / 100.0

    def f_hz(self, bank, dac):
        return self.base.f_hz(bank, dac) * (1.0 + self.rel) * self.factor(dac)

    def gain_hz_per_lsb(self, bank, dac):
        return self.base.gain_hz_per_lsb(bank, dac) * (1.0 + self.rel) * self.factor(dac)


@dataclasses.dataclass(frozen=True)
class TempDrift:
    """The free-running frequency's fall at fixed codes from 0 to 100 C (a fraction of f, at each of
    the DAC codes measured: tools/temperature_drift.py --budget), linear between them, the law's own
    temperature, and the ramp's two temperatures (from, to)."""
    codes: tuple
    falls: tuple
    law_temp_c: float
    temps_c: tuple

    def fall(self, dac) -> float:
        """The fall from 0 to 100 C at a DAC code (a fraction of f)."""
        return float(np.interp(dac, self.codes, self.falls))


def drift_of(sc: dict) -> TempDrift | None:
    """The ramp scenario's "drift" (None without one): {"codes": increasing DAC codes from 0 to 127,
    "fall_pct": the fall of f at each from 0 to 100 C, in % (positive: f falls as it warms),
    "law_temp_c": the temperature the parameters' law was measured at, "temps_c": [from, to] of
    the ramp}. ValueError when garbled."""
    d = sc.get("drift")
    if d is None:
        return None
    if not isinstance(d, dict) or set(d) != {"codes", "fall_pct", "law_temp_c", "temps_c"}:
        raise ValueError(f"drift needs exactly codes, fall_pct, law_temp_c and temps_c: {d!r}")
    codes, fall, t_law, temps = d["codes"], d["fall_pct"], d["law_temp_c"], d["temps_c"]
    nums = lambda v: isinstance(v, list) and all(isinstance(x, (int, float)) and not isinstance(x, bool)
                                                 and math.isfinite(x) for x in v)
    if not (nums(codes) and nums(fall) and len(codes) == len(fall) >= 2 and codes[0] == 0 and codes[-1] == 127
            and all(b > a for a, b in zip(codes, codes[1:])) and all(abs(x) < 5 for x in fall)):
        raise ValueError(f"drift's codes must rise from 0 to 127 with a fall_pct (|x| < 5 %) each: {d!r}")
    if not (nums([t_law]) and nums(temps) and len(temps) == 2 and all(-40 <= t <= 150 for t in temps + [t_law])):
        raise ValueError(f"drift's law_temp_c and temps_c [from, to] must lie in -40..150 C: {d!r}")
    return TempDrift(tuple(float(c) for c in codes), tuple(x / 100.0 for x in fall), float(t_law),
                     (float(temps[0]), float(temps[1])))


def steepest_code(law: m.CapLaw, bank: int) -> int:
    """The DAC code of the largest |df/dcode| at this bank code (1..126)."""
    gains = [abs(law.gain_hz_per_lsb(bank, c)) for c in range(1, 127)]
    return 1 + int(np.argmax(gains))


def nearest_trim(params: m.Params) -> int:
    """The trim code whose detector zero lies nearest the zero-pull point (what the calibration
    reaches within a code), so that drift tracking starts there with d = P(z) near 0."""
    return int(np.argmin([abs(params.zero_s(c)) for c in range(32)]))


def nearest_bank(law: m.CapLaw, dac: int = 64) -> int:
    return int(np.argmin([abs(law.f_hz(b, dac) - m.F0) for b in range(64)]))


# ---------------------------------------------------------------------------------------------
# The Python side: build once per workdir, one vvp run per scenario
# ---------------------------------------------------------------------------------------------

def _runner():
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as exc:  # a check that cannot run fails
        raise RuntimeError("cocotb (cocotb_tools) is not installed: pip install -r requirements.txt") from exc
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        raise RuntimeError("Icarus Verilog (iverilog, vvp) is not installed")
    return get_runner("icarus")


def build(workdir: Path, rtl_dir: Path | None = None) -> Path:
    """Compile onilck_ctrl for Icarus into workdir/sim_build (once: skipped when it is there and
    was built from the same sources, by content: a stamp in the build folder holds their digest,
    so that another RTL folder, or files older than the build, are never taken for the built one)."""
    rtl_dir = Path(rtl_dir or ROOT / "rtl")
    workdir = Path(workdir)
    build_dir = workdir / "sim_build"
    sources = [rtl_dir / f for f in RTL]
    for s in sources:
        if not s.is_file():
            raise FileNotFoundError(f"RTL source missing: {s}")
    digest = hashlib.sha256()
    for s in sources:
        digest.update(s.name.encode() + b"\0" + s.read_bytes() + b"\0")
    stamp = build_dir / "sources.sha256"
    vvp = build_dir / "sim.vvp"
    if vvp.is_file() and stamp.is_file() and stamp.read_text().strip() == digest.hexdigest():
        return build_dir
    stamp.unlink(missing_ok=True)
    _runner().build(sources=sources, hdl_toplevel=TOP, build_dir=build_dir, always=True,
                    timescale=("1ps", "1ps"), build_args=["-g2012"], log_file=workdir / "build.log")
    stamp.write_text(digest.hexdigest() + "\n")
    return build_dir


def run(params: m.Params, scenario: dict, workdir: Path, rtl_dir: Path | None = None) -> dict:
    """Run one scenario (see the module's docstring) of the logic closed around the model."""
    if not isinstance(params, m.Params):
        raise TypeError("params must be an onilck.model.Params")
    if not isinstance(scenario, dict) or scenario.get("kind") not in KINDS:
        raise ValueError(f"scenario must be a dict whose kind is one of {KINDS}: {scenario!r}")
    div_dead_of(scenario)          # garbled: ValueError here, before the simulator starts
    drift_of(scenario)
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    build_dir = build(workdir, rtl_dir)
    name = scenario.get("name", scenario["kind"])
    case = workdir / f"{name}.case.json"
    out = workdir / f"{name}.result.json"
    out.unlink(missing_ok=True)
    case.write_text(json.dumps({"params": params.to_dict(), "scenario": scenario}))
    env = {"ONILCK_CASE": str(case), "ONILCK_RESULT": str(out),
           "PYTHONPATH": os.pathsep.join([str(ROOT)] + sys.path)}
    # cocotb's runner sets the simulator's PYTHONPATH from sys.path (over extra_env), and the test
    # runs in workdir: the project's root must be on sys.path as an absolute path
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    _runner().test(test_module="onilck.closedloop", hdl_toplevel=TOP, hdl_toplevel_lang="verilog",
                   build_dir=build_dir,
                   test_dir=workdir, extra_env=env, results_xml=str(workdir / f"{name}.xml"),
                   log_file=workdir / f"{name}.log", seed=int(scenario.get("seed", 1)))
    if not out.is_file():
        raise RuntimeError(f"the {name} run wrote no result (see {workdir / (name + '.log')})")
    result = json.loads(out.read_text())
    if "error" in result:
        raise RuntimeError(f"the {name} run failed: {result['error']}")
    return result


def drift_bw_from(response, tol: float = DRIFT_SETTLE_TOL, f_max: float = m.F_REF / 2) -> float:
    """-3 dB frequency (Hz) of the drift loop from its step response y[n], sampled once a reference
    cycle and normalised to the full cancellation of the step (1). The response must settle: the
    mean of its last tenth within tol of 1 (ValueError otherwise). onilck.model.bandwidth_from_step
    takes the -3 dB point; a first-order response y[n] = 1 - (1 - a)^(n+1) gives
    onilck.model.bandwidth_hz(a)."""
    try:
        y = np.asarray(response, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("the step response is not an array of numbers") from None
    if y.ndim != 1 or y.size < 64 or not np.isfinite(y).all():
        raise ValueError("the step response must be at least 64 finite samples")
    try:
        return m.bandwidth_from_step(y, f_max=f_max, settle_tol=tol)
    except ValueError as exc:
        raise ValueError(f"{exc} (of the cancelling code change): the loop did not follow the step") from None


def cancel_lsb(law: m.CapLaw, bank: int, code: float, rel: float, step_rel: float) -> float:
    """The code change x that cancels a relative step step_rel of the free-running frequency at the
    code: law.f(bank, code + x) (1 + rel + step_rel) = law.f(bank, code) (1 + rel), by bisection
    within 8 LSB (ValueError if the law cannot cancel it there)."""
    want = law.f_hz(bank, code) * (1 + rel) / (1 + rel + step_rel)

    def err(x):
        return law.f_hz(bank, min(max(code + x, law.dac_codes[0]), law.dac_codes[-1])) - want

    lo, hi = -8.0, 8.0
    if err(lo) * err(hi) > 0:
        raise ValueError(f"the law cannot cancel a step of {step_rel:.3g} within 8 LSB of code {code:.3f}")
    for _ in range(80):
        mid = 0.5 * (lo + hi)
        if (err(mid) > 0) == (err(hi) > 0):
            hi = mid
        else:
            lo = mid
    return 0.5 * (lo + hi)


# ---------------------------------------------------------------------------------------------
# The cocotb side
# ---------------------------------------------------------------------------------------------

try:
    import cocotb
    from cocotb.triggers import Timer
except ImportError:  # the Python API above still imports; run() then fails in _runner()
    cocotb = None


def _int(sig) -> int | None:
    v = sig.value
    if not v.is_resolvable:
        return None
    return int(v)


def _reader(sig):
    """A function of no argument that reads sig as _int(sig) does, for the signals read every
    cycle: the simulator's bit string taken straight from the handle (cocotb's own get() wraps it
    in a Logic or LogicArray first, which costs more than the rest of the read), converted when it
    holds only 0 and 1 (int(bits, 2), what to_unsigned gives); any other string goes through
    _int(sig). Without that handle (another cocotb) it is _int(sig)."""
    try:
        raw = sig._handle.get_signal_val_binstr
    except AttributeError:
        return lambda: _int(sig)

    def read():
        bits = raw()
        if not bits.strip("01"):
            return int(bits, 2)
        return _int(sig)
    return read


class Loop:
    """The reference, the model and the logic's inputs, one reference cycle a step."""

    def __init__(self, dut, params: m.Params, seed: int, law_rel: float = 0.0, theta_s=None,
                 bank: int = 32, dac: int = 64, drift: TempDrift | None = None):
        self.dut = dut
        self.law = ShiftedLaw(params.law, law_rel, drift)
        self.p = dataclasses.replace(params, law=self.law)
        rng = np.random.default_rng(seed + 1000)
        theta = float(rng.uniform(-m.T_REF / 2, m.T_REF / 2)) if theta_s is None else theta_s
        self.osc = m.Oscillator(self.p, bank, dac, theta_s=theta, seed=seed)
        self.n = 0
        self.t = 0                 # ps, time of edge n
        self.ref_on = True
        self.released = False
        self.unknowns = 0
        self.trace = []
        self.next_j = None         # index of the next div edge to emit
        self.div_rst_prev = 1
        self.align_next = False
        self.reg_ops = []          # (cycle, 'w'|'r'|'a', addr, data)
        self._ops_at = {}          # the same ops by cycle, in the order made
        self.reads = {}
        self.bb = 0
        self.kicks = []            # the scenario's kicks (kick_list), each applied once
        self.kicked = []           # the kicks applied: {"n", "state", "by_s"}
        self.losses = []           # the scenario's reference losses at a state (loss_list)
        self.lost = []             # the losses made: {"n", "state", "cycles"}
        self._loss_left = None     # cycles of the present loss still to run (None: no loss)
        self._loss_phase = 0.0
        self.writes = []           # the scenario's register writes (write_list), each made once
        self.written = []          # the writes made: {"i", "n" (the edge that takes it), "addr", "data"}
        self.law_steps = []        # the scenario's steps of the free-running frequency (law_step_list)
        self.stepped = []          # the steps made: {"i", "n" (the first cycle at the new law), "rel"}
        self.extra = False         # the trace also holds dac_trk, slip_off, inj_out and div_rst
        self.div_dead = None       # div_dead_of: div held at this level and bb reading it (None: running)
        self._entries = {}         # state -> times entered so far
        self._state_prev = None
        self._in_state = 0         # cycles in the present state
        self._handles = {name: getattr(dut, name) for name in OUTPUTS}
        self._inputs = types.SimpleNamespace(**{name: getattr(dut, name) for name in INPUTS})
        self._readers = [(name, _reader(self._handles[name])) for name in OUTPUTS]
        self._read_inj = _reader(self._handles["inj_en"])
        # the kick's enable (an RTL from before the kick has none: the switch alone), and the
        # hold (inj_hold: none before it, never held)
        try:
            self._read_kick = _reader(dut.kick_en)
        except AttributeError:
            self._read_kick = None
        try:
            self._read_hold = _reader(dut.inj_hold)
        except AttributeError:
            self._read_hold = None
        # the enables pulse_gen's flip-flops took at the last falling edge of the reference: after
        # a loss (clk held low) the first returning edge still pulses with them
        self._taken = None
        try:
            self._read_state = _reader(dut.u_seq.state)
            self._read_code = _reader(dut.u_trk.code)
        except AttributeError:
            self._read_state = self._read_code = None
        # the tracker's held code (the dithered DAC code before the slip's offset) and the slip's
        # offset, read by name for the sequence scenario (None where the RTL has no such signal)
        # (u_trk.dac_held where the tracker adds the offset in its own output register, else u_trk.dac,
        # to which onilck_ctrl added it); and the slip's bank step (u_seq.slip_bk), where there is one
        try:
            self._read_dac_trk = _reader(dut.u_trk.dac_held)
        except AttributeError:
            try:
                self._read_dac_trk = _reader(dut.u_trk.dac)
            except AttributeError:
                self._read_dac_trk = None
        try:
            self._read_slip = _reader(dut.u_seq.slip_off)
        except AttributeError:
            self._read_slip = None
        try:
            self._read_slip_bk = _reader(dut.u_seq.slip_bk)
        except AttributeError:
            self._read_slip_bk = None
        self._timers = {}          # one Timer a delay in ps, awaited again and again
        # what the harness last drove on bb and reg_we: a write of the same value changes no
        # input of the logic, and is left out (with the wait for its time, if nothing else is then)
        self._bb_driven = None
        self._we_driven = None

    def _wait(self, ps: int):
        """Timer(ps, "ps"), made once for each delay."""
        timer = self._timers.get(ps)
        if timer is None:
            timer = self._timers[ps] = Timer(ps, "ps")
        return timer

    def _advance_ps(self) -> float:
        """div's advance, unwrapped: theta minus the divider's alignment and the polarity's half
        period (Oscillator.div_advance before its wrap)."""
        return (self.osc.theta - (self.osc.k_div + 0.5 * self.osc.pol) * m.T0) * 1e12

    async def start(self):
        d = self.dut
        d.clk.value = 0
        d.rst_n.value = 0
        d.div.value = 0 if self.div_dead is None else self.div_dead
        d.bb.value = 0
        d.reg_we.value = 0
        d.reg_addr.value = 0
        d.reg_wdata.value = 0
        self._bb_driven = self._we_driven = 0
        await Timer(1000, "ps")
        self.t = 2000
        await Timer(1000, "ps")

    def _kick(self, state: int) -> None:
        """The scenario's kicks: the tank's phase moved by by_s (a stand-in for the tank slipping to
        the other zero) after this cycle's step, at the nth entry into the state, `after` cycles
        into it."""
        if state != self._state_prev:
            self._entries[state] = self._entries.get(state, 0) + 1
            self._state_prev = state
            self._in_state = 0
        else:
            self._in_state += 1
        for k in self.kicks:
            if (not k["done"] and state == k["state"] and self._entries[state] == k["nth"]
                    and self._in_state == k["after"]):
                self.osc.theta += k["by_s"]
                k["done"] = True
                k["edge"] = self.n + 1          # the first cycle that sees it (an event's edge)
                self.kicked.append({"n": self.n, "state": state, "by_s": k["by_s"]})
        for k in self.losses:
            if (not k["done"] and self._loss_left is None and state == k["state"]
                    and self._entries[state] == k["nth"] and self._in_state == k["after"]):
                k["done"] = True
                k["edge"] = self.n + 1 + k["cycles"]   # the return's first edge
                self._loss_left = k["cycles"]
                self._loss_phase = k["phase_s"]
                self.lost.append({"n": self.n + 1, "state": state, "cycles": k["cycles"]})
        for i, s in enumerate(self.law_steps):
            if not s["done"] and self._due(s, state):
                self.law.rel += s["rel"]
                s["done"] = True
                s["edge"] = self.n + 1
                self.stepped.append({"i": i, "n": self.n + 1, "state": state, "rel": s["rel"]})
        # the writes: made on the next edge that has the reference (one due while the reference is
        # away waits for its return: a write on an edge that does not come would be lost)
        next_ref = self._loss_left == 0 or (self._loss_left is None and self.ref_on)
        for i, w in enumerate(self.writes):
            if w["done"]:
                continue
            w["due"] = w["due"] or self._due(w, state)
            if w["due"] and next_ref:
                edge = self.write(self.n + 1, w["addr"], w["data"])
                w["done"] = True
                w["edge"] = edge
                self.written.append({"i": i, "n": edge, "state": state, "addr": w["addr"],
                                     "data": w["data"]})

    def _due(self, item: dict, state: int) -> bool:
        """Whether an event's trigger (write_list, law_step_list) is met in this cycle: its cycle is
        the next edge, or this cycle is `after` cycles into the nth visit of its state, or the next
        edge is `after` cycles past the edge of the write it follows."""
        if item["cycle"] is not None:
            return self.n + 1 >= item["cycle"]
        if item.get("after_write") is not None:
            edge = self.writes[item["after_write"]].get("edge")
            return edge is not None and self.n + 1 >= edge + item["after"]
        return (state == item["state"] and self._entries.get(state) == item["nth"]
                and self._in_state == item["after"])

    def outputs(self) -> dict:
        """{name: value} of every output, None where any bit is X or Z."""
        return {name: read() for name, read in self._readers}

    async def cycle(self, phase_s: float | None = None):
        """One reference cycle from edge n (at self.t) to edge n + 1. phase_s: the reference
        returns at this edge, phase_s later than the old one would have come."""
        d = self._inputs                  # the logic's inputs (handles looked up once)
        now = self.t
        if self._loss_left is not None:   # a scenario's reference loss at a state (loss_list)
            if self._loss_left > 0:
                self.ref_on = False
                self._loss_left -= 1
            else:
                self.ref_on = True
                self._loss_left = None
                if phase_s is None:
                    phase_s = self._loss_phase
        # register port: ops for this edge were set up at the previous falling edge
        # the enables at this edge: as the logic drove them before it, which pulse_gen's flip-flops
        # took at the reference's last fall; at the first edge after a loss, as they stood at the
        # fall before the loss (clk stopped low, the flip-flop's first latch closed through it).
        # While inj_hold is high the switch's pulse is held off and the kick's on (pulse_gen's NOR2s
        # after the flip-flops, asynchronous).
        inj = kick = 0
        if self.ref_on:
            if self._taken is not None and self.trace and not self.trace[-1]["ref"]:
                inj, kick = self._taken
            else:
                inj = self._read_inj()
                kick = self._read_kick() if self._read_kick else 0
            if self._read_hold and self._read_hold():
                inj, kick = 0, 1
        if self.ref_on:
            d.clk.value = 1
        await self._wait(1)
        out = self.outputs()              # every output once, 1 ps after the edge
        if self.released:
            self.unknowns += sum(v is None for v in out.values())
        if self.ref_on:
            self._taken = (out["inj_en"] or 0, (self._read_kick() or 0) if self._read_kick else 0)
        bank = out["bank"] or 0
        dac = out["dac"] or 0
        ztrim = m.ZMID if out["ztrim"] is None else out["ztrim"]
        div_rst = 1 if out["div_rst"] is None else out["div_rst"]
        # the polarity as the logic drives it after this edge: the divider's alignment at this edge
        # and this cycle's decision use it (an unknown pol keeps the last one; it counts in unknowns)
        if out["pol"] is not None:
            self.osc.pol = out["pol"]
        if phase_s is not None:
            self.osc.shift_reference(phase_s)
        if self.ref_on and self.align_next:
            self.osc.align_divider()
            self.align_next = False
            self.next_j = None
        # div_rst as pulse_gen's latch takes it at this edge: as the logic drove it after the last
        # edge with the reference (clk stopped low through a loss, the logic's outputs standing)
        held = self.div_rst_prev == 1
        if self.ref_on and self.div_rst_prev == 1 and div_rst == 0:
            self.align_next = True          # the analog releases the divider at the next edge
        self.div_rst_prev = div_rst if self.ref_on else self.div_rst_prev
        for op in self._ops_at.get(self.n, ()):
            if op[1] == "r":
                self.reads[op[2]] = out["reg_rdata"]
        if self.ref_on:
            # the divider held in reset from this edge on (div_rstb low before refd): div low, bb 0;
            # a dead oscillator's div stands still: the detector reads its level at every refd
            if held:
                self.bb = 0
            else:
                self.bb = self.osc.bb(ztrim) if self.div_dead is None else self.div_dead
        e_before = self.osc.e
        advance = self._advance_ps()
        self.osc.step(bool(inj) and self.ref_on, bank, dac, ref=self.ref_on,
                      kick=bool(kick) and self.ref_on)
        state = self._read_state() if self._read_state else None
        code = self._read_code() if self._read_code else None
        if state is None or code is None:
            state, code = -1, float("nan")
        else:
            code = code / 2 ** F_BITS
        self.trace.append({"n": self.n, "state": state, "bank": bank, "dac": dac, "code": code,
                           "ztrim": ztrim, "pol": self.osc.pol,
                           "inj": int(bool(inj)) if self.ref_on else 0,
                           "kick": int(bool(kick)) if self.ref_on else 0,
                           "bb": self.bb, "held": int(held and self.ref_on),
                           "locked": out["locked"] or 0, "ref": int(self.ref_on),
                           "e_ps": e_before * 1e12, "advance_ps": advance})
        if self.extra:
            # read 1 ps after the edge, as the outputs: the tracker's held code, the slip's offset
            # (signed 8 bits), and inj_en and div_rst as driven after this edge
            held = self._read_dac_trk() if self._read_dac_trk else None
            off = self._read_slip() if self._read_slip else None
            bk = self._read_slip_bk() if self._read_slip_bk else 0
            self.trace[-1].update(dac_trk=held, slip_off=None if off is None else off - 256 * (off >= 128),
                                  slip_bk=None if bk is None else bk - 8 * (bk >= 4),
                                  inj_out=out["inj_en"], div_rst=out["div_rst"],
                                  ref_lost=out["ref_lost"])
        self._kick(state)
        # events of this cycle: bb, clk low, register port set-up for the next edge, div edges
        # (a write of the value an input already has is left out: bb unchanged, reg_we low with no
        # port operation for the next edge)
        events = []
        if self.ref_on:
            if self.bb != self._bb_driven:
                events.append((now + BB_DELAY_PS, "bb", self.bb))
            events.append((now + T_REF_PS // 2, "clk", 0))
        ops = self._ops_at.get(self.n + 1, ())
        if ops or self._we_driven != 0:
            events.append((now + T_REF_PS // 2 + 1, "regs", ops))
        if self.n == RESET_CYCLES - 1:
            events.append((now + T_REF_PS // 2 + 2, "rst", 1))
        # div edges up to the next reference edge, from the advance after this step
        end = now + T_REF_PS
        if div_rst or self.align_next or self.div_dead is not None:
            # the divider held (div_rst high, or its release still waiting for the next reference
            # edge, which pulse_gen retimes it to), or a dead oscillator: no edge
            self.next_j = None
        else:
            advance_ps = self._advance_ps()
            if self.next_j is None:
                self.next_j = math.ceil((now + 2 - DIV_DELAY_PS + advance_ps) / T_REF_PS)
            pulses, self.next_j = div_pulses(now, self.next_j, advance_ps)
            for rise, fall in pulses:
                events.append((rise, "div", 1))
                events.append((fall, "div", 0))
        self.trace[-1]["div_edges"] = sum(1 for e in events if e[1] == "div" and e[2] == 1)
        events.sort(key=lambda x: x[0])
        at = now + 1
        for te, what, val in events:
            te = max(te, at)
            if te > at:
                await self._wait(te - at)
                at = te
            if what == "bb":
                d.bb.value = val
                self._bb_driven = val
            elif what == "clk":
                d.clk.value = 0
            elif what == "div":
                d.div.value = val
            elif what == "rst":
                d.rst_n.value = 1
                self.released = True
            elif what == "regs":
                d.reg_we.value = 0
                self._we_driven = 0
                for op in val:
                    d.reg_addr.value = op[2]
                    if op[1] == "w":
                        d.reg_we.value = 1
                        self._we_driven = 1
                        d.reg_wdata.value = op[3]
        if end > at:
            await self._wait(end - at)
        self.t = end
        self.n += 1

    def write(self, cycle: int, addr: int, data: int):
        """Write data to the register at addr on edge `cycle` (at the earliest the next edge)."""
        cycle = self._free(max(cycle, self.n + 1), 1)
        self._op((cycle, "w", addr, data))
        return cycle

    def _op(self, op: tuple) -> None:
        self.reg_ops.append(op)
        self._ops_at.setdefault(op[0], []).append(op)

    def _free(self, cycle: int, span: int) -> int:
        """The first edge from `cycle` on with no port operation in the `span` edges from it."""
        busy = {o[0] for o in self.reg_ops}
        while any(c in busy for c in range(cycle, cycle + span)):
            cycle += 1
        return cycle

    def read(self, cycle: int, addr: int) -> int:
        """The address is set for edge `cycle` (at the earliest the next edge); the register's
        value is in self.reads[addr] once edge cycle + 1 has passed. Returns that edge."""
        cycle = self._free(max(cycle, self.n + 1), 2)
        self._op((cycle, "a", addr, 0))
        self._op((cycle + 1, "r", addr, 0))
        return cycle + 1


def div_pulses(now: int, next_j: int, advance_ps: float) -> tuple[list[tuple[int, int]], int]:
    """div's pulses in the reference cycle from `now` (ps, integer) to now + T_REF_PS, and the index
    of the next edge: edge j rises at j T_REF + DIV_DELAY_PS - advance_ps (rounded to the ps), from
    next_j on while it lies before the cycle's last picosecond, and falls half a reference period
    later or at that last picosecond (now + T_REF_PS - 1), whichever is first. A rise due before
    now + 2 (an edge the last cycle's smaller advance placed after its end) comes at now + 2. A rise
    due at the last picosecond or later is left to the next cycle, at whose start it comes: a rise
    and a fall at one instant would be no edge for the logic (such a cycle of two edges at 1.1 %
    of f above the target lost one, and the bank search's count with it). Returns ([(rise,
    fall), ...], next_j)."""
    end = now + T_REF_PS
    pulses = []
    while True:
        te = int(round(next_j * T_REF_PS + DIV_DELAY_PS - advance_ps))
        if te >= end - 1:
            break
        te = max(te, now + 2)
        pulses.append((te, min(te + T_REF_PS // 2, end - 1)))
        next_j += 1
    return pulses, next_j


def div_dead_of(sc: dict) -> int | None:
    """The scenario's "div_dead": None without it (the oscillator runs), else the level, 0 or 1
    (an integer), at which div stands from time 0 for an oscillator that never starts.
    ValueError when garbled (a bool, a string, another number)."""
    v = sc.get("div_dead")
    if v is None:
        return None
    if not (_whole(v) and v in (0, 1)):
        raise ValueError(f"div_dead must be 0 or 1, the level div stands at: {v!r}")
    return v


def kick_list(sc: dict) -> list[dict]:
    """The scenario's "kicks": a list of {"state": S, "by_s": x, "nth": k (default 1), "after": c
    (default 0)}: the tank's phase moves by x seconds after the step of the cycle that is c cycles
    into the kth visit of state S (STATUS[3:0]'s numbers). ValueError when garbled."""
    out = []
    kicks = sc.get("kicks", [])
    if not isinstance(kicks, list):
        raise ValueError(f"kicks must be a list: {kicks!r}")
    for k in kicks:
        try:
            item = {"state": int(k["state"]), "by_s": float(k["by_s"]), "nth": int(k.get("nth", 1)),
                    "after": int(k.get("after", 0)), "done": False}
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"a kick needs state and by_s (numbers), nth and after optional: {k!r}") from None
        if not (0 <= item["state"] < 16 and item["nth"] >= 1 and item["after"] >= 0
                and math.isfinite(item["by_s"]) and abs(item["by_s"]) < m.T0):
            raise ValueError(f"a kick out of range: {k!r}")
        out.append(item)
    return out


def loss_list(sc: dict) -> list[dict]:
    """The scenario's "losses": a list of {"state": S, "cycles": L, "nth": k (default 1), "after": c
    (default 0), "phase_s": x (default 0)}: the reference stops for L cycles from the cycle after
    the one that is c cycles into the kth visit of state S, and returns x later than the old one
    would have come. ValueError when garbled."""
    out = []
    losses = sc.get("losses", [])
    if not isinstance(losses, list):
        raise ValueError(f"losses must be a list: {losses!r}")
    for k in losses:
        try:
            item = {"state": int(k["state"]), "cycles": int(k["cycles"]), "nth": int(k.get("nth", 1)),
                    "after": int(k.get("after", 0)), "phase_s": float(k.get("phase_s", 0.0)),
                    "done": False}
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"a loss needs state and cycles (numbers), nth, after and phase_s optional: {k!r}") from None
        if not (0 <= item["state"] < 16 and item["nth"] >= 1 and item["after"] >= 0
                and 1 <= item["cycles"] <= 10000 and math.isfinite(item["phase_s"])
                and abs(item["phase_s"]) < m.T_REF):
            raise ValueError(f"a loss out of range: {k!r}")
        out.append(item)
    return out


def _whole(v) -> bool:
    return isinstance(v, int) and not isinstance(v, bool)


def _trigger(k: dict, i: int, what: str, writes: bool) -> dict:
    """An event's trigger: exactly one of "cycle": c (the event at edge c, c > RESET_CYCLES),
    "state": S with "nth": k (default 1) and "after": c (default 0) (c cycles into the kth visit of
    state S, as kick_list's), or, for a write, "after_write": j with "after": c (default 1, at least
    1): c edges after the edge of the scenario's write j, an earlier one. ValueError when garbled."""
    kinds = ("cycle", "state", "after_write") if writes else ("cycle", "state")
    given = [key for key in kinds if key in k]
    if len(given) != 1:
        raise ValueError(f"{what} {i} needs exactly one of {', '.join(kinds)}: {k!r}")
    out = {"cycle": None, "state": None, "after_write": None, "nth": 1, "after": 0}
    if given[0] == "cycle":
        if "nth" in k or "after" in k:
            raise ValueError(f"{what} {i} at a cycle takes no nth or after: {k!r}")
        if not (_whole(k["cycle"]) and k["cycle"] > RESET_CYCLES):
            raise ValueError(f"{what} {i}: cycle must be an edge after the reset's release (> {RESET_CYCLES}): {k!r}")
        out["cycle"] = k["cycle"]
    elif given[0] == "state":
        if "nth" in k:
            out["nth"] = k["nth"]
        if "after" in k:
            out["after"] = k["after"]
        if not (_whole(k["state"]) and 0 <= k["state"] < N_STATES and _whole(out["nth"])
                and out["nth"] >= 1 and _whole(out["after"]) and out["after"] >= 0):
            raise ValueError(f"{what} {i}: state 0..15, nth 1 or more and after 0 or more, integers: {k!r}")
        out["state"] = k["state"]
    else:
        if "nth" in k:
            raise ValueError(f"{what} {i} after a write takes no nth: {k!r}")
        out["after"] = k.get("after", 1)
        if not (_whole(k["after_write"]) and 0 <= k["after_write"] < i and _whole(out["after"])
                and out["after"] >= 1):
            raise ValueError(f"{what} {i}: after_write names an earlier write (0..{i - 1}) and after "
                             f"is 1 or more edges: {k!r}")
        out["after_write"] = k["after_write"]
    return out


def write_list(sc: dict) -> list[dict]:
    """The scenario's "writes": a list of {"addr": register address (0..31), "data": 0..255, and a
    trigger (_trigger: "cycle", or "state" with "nth" and "after", or "after_write" with "after")}.
    Each is made on the edge after its trigger is met (the edge a cycle trigger names), or, the
    reference away then, on the first edge after its return; writes due together take successive
    edges in the list's order. ValueError when garbled."""
    out = []
    writes = sc.get("writes", [])
    if not isinstance(writes, list):
        raise ValueError(f"writes must be a list: {writes!r}")
    for i, k in enumerate(writes):
        if not isinstance(k, dict):
            raise ValueError(f"write {i} is not an object: {k!r}")
        unknown = set(k) - {"addr", "data", "cycle", "state", "nth", "after", "after_write"}
        if unknown:
            raise ValueError(f"write {i} has unknown keys {sorted(unknown)}: {k!r}")
        if not ("addr" in k and "data" in k and _whole(k["addr"]) and 0 <= k["addr"] < 32
                and _whole(k["data"]) and 0 <= k["data"] < 256):
            raise ValueError(f"write {i} needs addr 0..31 and data 0..255, integers: {k!r}")
        item = _trigger(k, i, "write", writes=True)
        item.update(addr=k["addr"], data=k["data"], done=False, due=False, edge=None)
        out.append(item)
    return out


def law_step_list(sc: dict) -> list[dict]:
    """The scenario's "law_steps": a list of {"rel": r (a relative step of the free-running
    frequency, 0 < |r| < 0.1), and a trigger (_trigger: "cycle", or "state" with "nth" and
    "after")}: the law's offset moves by r after the step of the trigger's cycle (a cycle trigger c:
    cycle c is the first at the new law). ValueError when garbled."""
    out = []
    steps = sc.get("law_steps", [])
    if not isinstance(steps, list):
        raise ValueError(f"law_steps must be a list: {steps!r}")
    for i, k in enumerate(steps):
        if not isinstance(k, dict):
            raise ValueError(f"law step {i} is not an object: {k!r}")
        unknown = set(k) - {"rel", "cycle", "state", "nth", "after"}
        if unknown:
            raise ValueError(f"law step {i} has unknown keys {sorted(unknown)}: {k!r}")
        rel = k.get("rel")
        if not (isinstance(rel, (int, float)) and not isinstance(rel, bool) and math.isfinite(rel)
                and 0 < abs(rel) < 0.1):
            raise ValueError(f"law step {i} needs rel, a number with 0 < |rel| < 0.1: {k!r}")
        item = _trigger(k, i, "law step", writes=False)
        item.update(rel=float(rel), done=False, edge=None)
        out.append(item)
    return out


def preset_of(sc: dict) -> dict | None:
    """The sequence scenario's "preset" (None without one): {"bank": 0..63, "dac": 0..127, "ztrim":
    0..31 (default: the trim whose detector zero lies nearest the zero of the preset polarity),
    "frac": 0..255 (DAC_FRAC, default 128: the middle of the LSB, as drift_step), "free_run": true
    or false (default false: the law offset so that the tank free-runs at 16 f_ref at the preset
    code)}. ValueError when garbled."""
    p = sc.get("preset")
    if p is None:
        return None
    if not isinstance(p, dict):
        raise ValueError(f"preset must be an object: {p!r}")
    unknown = set(p) - {"bank", "dac", "ztrim", "frac", "free_run"}
    if unknown:
        raise ValueError(f"preset has unknown keys {sorted(unknown)}: {p!r}")
    out = {"ztrim": None, "frac": 128, "free_run": False}
    out.update(p)
    ok = ("bank" in p and "dac" in p and _whole(out["bank"]) and 0 <= out["bank"] < 64
          and _whole(out["dac"]) and 0 <= out["dac"] < 128 and _whole(out["frac"])
          and 0 <= out["frac"] < 256 and isinstance(out["free_run"], bool)
          and (out["ztrim"] is None or (_whole(out["ztrim"]) and 0 <= out["ztrim"] < 32)))
    if not ok:
        raise ValueError(f"preset needs bank 0..63 and dac 0..127, ztrim 0..31 and frac 0..255 "
                         f"(integers) and free_run true or false optional: {p!r}")
    return out


def trim_for_pol(params: m.Params, pol: int) -> int:
    """The trim code whose detector zero lies nearest the zero-pull point of the zero that div sits
    at with this polarity: pol 0, the zero at e = 0 (nearest_trim); pol 1, the other stable zero
    (zero_of near T0/2), less half a tank period (div counts the other tank edge)."""
    if not pol:
        return nearest_trim(params)
    z1 = zero_of(params, T0_PS / 2) * 1e-12
    return int(np.argmin([abs(m.wrap(params.zero_s(c) + m.T0 / 2 - z1, m.T0)) for c in range(32)]))


EVENT_STATES_MAX = 48   # sequence_summary: the states listed after an event, at most


def sequence_summary(trace: list[dict], events: dict[str, int], losses: list[tuple[int, int]]) -> dict:
    """What the sequence scenario returns, from its trace (one row a cycle, row k for edge k: state,
    bank, dac, locked, ref, and dac_trk, slip_off and inj_out where the logic has them), its events
    ({id: the event's edge, the first cycle that sees it}) and its reference losses ((first edge
    without the reference, cycles) each):
    - state, locked, bank, dac of the last row; last_event_n (the latest event's edge, 0 with none);
    - lock_cycles: cycles from the last event to the first row of the final run of locked rows (0
      if locked never fell after it), None when the last row is not locked;
    - visit_cycles: {state code (a string, every one of 0..15): the length of each visit, in rows};
    - events: {id: {"n", "first_locked" (rows from the edge to the first locked row at least two
      rows later: the register takes a write at its edge and the sequencer at the next; None if
      none), "unlock" (to the first row not locked from the edge on, None if none), "inj_off" (to
      the first row, from the edge on, whose inj_out is 0, None if none or not read), "first_in"
      ({state: rows from the edge to its first entry after it}), "states" (the states of the rows
      from the edge, each run once, at most EVENT_STATES_MAX), "locked_banks" (the banks of the
      locked rows from two rows after the edge on)}};
    - loss_held: one a loss: {"n", "cycles", "detect": the rows from the loss's first to the first
      with the logic's ref_lost output high (the loss seen: LOSS_N cycles of div; None if never),
      "off": the rows of the loss from there on whose DAC output is not the tracker's held code
      (dac_trk, None if not read) or whose bank is not the bank of the row before the loss less the
      slip's bank step there (slip_bk, 0 where the logic has none), "dac", "dac_trk", "slip_off"
      (of the loss's first row)}. No logic can hold a code before it has seen the loss: the rows
      before detect are not counted in off, and detect is read by the check (loss_held);
    - slip_visits: one a visit of SLIP: {"n" (its first row), "cycles", "offset" (the largest
      |slip_off| in it, None if not read), "bank_step" (the largest |slip_bk|, the slip's bank step
      in the varactor's flat part: 0 where the logic has none, None if not read), "to" (the state
      after it, None if the run ended in it)}.
    ValueError: a garbled trace, an event or a loss outside it."""
    if not isinstance(trace, list) or not trace:
        raise ValueError("the trace must be a non-empty list of rows")
    try:
        st = [int(r["state"]) for r in trace]
        locked = [bool(r["locked"]) for r in trace]
        bank = [r["bank"] for r in trace]
        dac = [r["dac"] for r in trace]
    except (KeyError, TypeError, ValueError) as exc:
        raise ValueError(f"a trace row lacks state, locked, bank or dac: {exc}") from None
    held = [r.get("dac_trk") for r in trace]
    slip = [r.get("slip_off") for r in trace]
    inj = [r.get("inj_out") for r in trace]
    n_rows = len(trace)
    for name, edge in events.items():
        if not _whole(edge) or not 0 <= edge < n_rows:
            raise ValueError(f"event {name} at edge {edge!r} lies outside the trace ({n_rows} rows)")
    # visits
    runs = []                                  # (state, first row, length)
    k = 0
    while k < n_rows:
        j = k
        while j < n_rows and st[j] == st[k]:
            j += 1
        runs.append((st[k], k, j - k))
        k = j
    visits = {str(s): [] for s in range(N_STATES)}
    for s, _, length in runs:
        if 0 <= s < N_STATES:
            visits[str(s)].append(length)
    last = max(events.values(), default=0)
    end_run = 0
    while end_run < n_rows and locked[n_rows - 1 - end_run]:
        end_run += 1
    if not locked[-1]:
        lock_cycles = None
    else:
        lock_cycles = max(0, (n_rows - end_run) - last)
    ev_out = {}
    for name, edge in sorted(events.items(), key=lambda x: (x[1], x[0])):
        first_locked = next((k - edge for k in range(edge + 2, n_rows) if locked[k]), None)
        unlock = next((k - edge for k in range(edge, n_rows) if not locked[k]), None)
        inj_off = next((k - edge for k in range(edge, n_rows) if inj[k] == 0), None)
        first_in = {}
        for k in range(edge + 1, n_rows):
            if st[k] != st[k - 1] and str(st[k]) not in first_in:
                first_in[str(st[k])] = k - edge
        seq = []
        for k in range(edge, n_rows):
            if not seq or st[k] != seq[-1]:
                if len(seq) == EVENT_STATES_MAX:
                    break
                seq.append(st[k])
        ev_out[name] = {"n": edge, "first_locked": first_locked, "unlock": unlock, "inj_off": inj_off,
                        "first_in": first_in, "states": seq,
                        "locked_banks": sorted({bank[k] for k in range(edge + 2, n_rows) if locked[k]})}
    held_out = []
    for first, cycles in losses:
        if not (_whole(first) and _whole(cycles) and 1 <= first and first + cycles <= n_rows):
            raise ValueError(f"the loss ({first!r}, {cycles!r}) lies outside the trace ({n_rows} rows)")
        bk0 = trace[first - 1].get("slip_bk", 0)
        b0 = None if bk0 is None else bank[first - 1] - bk0
        seen = next((k for k in range(first, first + cycles) if trace[k].get("ref_lost") == 1), None)
        off = 0 if seen is None else sum(
            1 for k in range(seen, first + cycles)
            if held[k] is None or b0 is None or dac[k] != held[k] or bank[k] != b0)
        held_out.append({"n": first, "cycles": cycles, "detect": None if seen is None else seen - first,
                         "off": off, "dac": dac[first], "dac_trk": held[first], "slip_off": slip[first]})
    slips = []
    for idx, (s, k0, length) in enumerate(runs):
        if s != S_SLIP:
            continue
        offs = slip[k0:k0 + length]
        steps = [trace[k].get("slip_bk", 0) for k in range(k0, k0 + length)]
        slips.append({"n": k0, "cycles": length,
                      "offset": None if any(v is None for v in offs) else max(abs(v) for v in offs),
                      "bank_step": None if any(v is None for v in steps) else max(abs(v) for v in steps),
                      "to": runs[idx + 1][0] if idx + 1 < len(runs) else None})
    return {"state": st[-1], "locked": locked[-1], "bank": bank[-1], "dac": dac[-1],
            "last_event_n": last, "lock_cycles": lock_cycles, "visit_cycles": visits,
            "events": ev_out, "loss_held": held_out, "slip_visits": slips}


async def _until_locked(loop: Loop, max_cycles: int) -> int | None:
    while loop.n < max_cycles:
        await loop.cycle()
        if loop.trace[-1]["locked"]:
            return loop.n - 1
        if loop.trace[-1]["state"] == 11:   # FAIL
            return None
    return None


async def _read_reg(loop: Loop, addr: int) -> int | None:
    loop.reads.pop(addr, None)
    last = loop.read(loop.n, addr)
    while loop.n <= last:
        await loop.cycle()
    return loop.reads.get(addr)


def _e(loop: Loop, k0: int, k1: int) -> np.ndarray:
    return np.array([r["e_ps"] for r in loop.trace[k0:k1]])


async def _coldstart(loop: Loop, sc: dict) -> dict:
    max_cycles = int(sc.get("max_cycles", 5000))
    after = int(sc.get("after", 1500))
    at = await _until_locked(loop, max_cycles)
    res = {"coldstart_us": None if at is None else (at - RESET_CYCLES + 0.5) * T_REF_PS * 1e-6,
           "locked": at is not None}
    if at is not None:
        for _ in range(after):
            await loop.cycle()
        e = _e(loop, at + 1, at + 1 + after)
        zero = zero_of(loop.p, circ_mean(e))
        rel = m.wrap_array(e - zero, T0_PS)       # against the zero-pull point of its own zero
        res["offset_mean_ps"] = float(np.mean(rel))
        res["offset_spread_ps"] = float(np.std(rel))
        res["zero_ps"] = zero
        res["locked"] = bool(loop.trace[-1]["locked"])
    res["flags"] = await _read_reg(loop, FLAGS)
    res["pol_rd"] = await _read_reg(loop, POL_RD)
    last = loop.trace[-1]
    res.update(cal_fail=_int(loop.dut.cal_fail), state=last["state"], bank=last["bank"],
               dac=last["dac"], ztrim=last["ztrim"], inj=last["inj"])
    res["flags2"] = await _read_reg(loop, FLAGS2)
    return res


async def _relock(loop: Loop, sc: dict) -> dict:
    from . import relock as rl       # the blocks page's relock measure (onilck/relock.py)
    phases = [float(p) for p in sc["phases_s"]]
    targets = sc.get("targets_s", [None] * len(phases))
    if (not isinstance(targets, list) or len(targets) != len(phases)
            or any(t is not None and (isinstance(t, bool) or not isinstance(t, (int, float))
                                      or not math.isfinite(t) or abs(t) > m.T0 / 2) for t in targets)):
        return {"error": f"targets_s must be a list, one a phase, of None or phases within +-T0/2: {targets!r}"}
    loss = int(sc.get("loss_cycles", 50))
    between = int(sc.get("between", 600))
    at = await _until_locked(loop, int(sc.get("max_cycles", 5000)))
    if at is None:
        return {"error": "no lock before the reference losses"}
    # the cold start that reached the first lock (the coldstart scenario's figure and codes)
    first_lock = {"coldstart_us": (at - RESET_CYCLES + 0.5) * T_REF_PS * 1e-6,
                  "lock_bank": loop.trace[-1].get("bank"), "lock_dac": loop.trace[-1].get("dac")}
    for _ in range(int(sc.get("settle", 1000))):
        await loop.cycle()
    cycles, ok, missed, relocked, lock_again, zeros, finals, pols = [], [], [], [], [], [], [], []
    to_chosen, chosen_zero, held, befores, returns, applied, windows = [], [], [], [], [], [], []
    kick_spans = []      # per phase: the returning pulses (from the first returning edge) that were the kick's
    switch_before = []   # per phase: the switch's pulses among the returning edges before the kick's
    for ph, target in zip(phases, targets):
        e_before = circ_mean(_e(loop, loop.n - 32, loop.n))
        other = other_zero_ps(loop.p.pull, e_before)
        loop.ref_on = False
        for _ in range(loss):
            await loop.cycle()
        loop.ref_on = True
        first = loop.n
        if target is not None:
            # the phase at which the first returning pulse meets e = target, in ph's divider slot
            ph = math.floor(ph / m.T0 + 1e-9) * m.T0 + (float(target) - loop.osc.e) % m.T0
        await loop.cycle(phase_s=ph)
        for _ in range(between - 1):
            await loop.cycle()
        k = 0
        while not loop.trace[-1]["locked"] and k < 2000:   # wait for lock before the next loss
            await loop.cycle()
            k += 1
        relocked.append(bool(loop.trace[-1]["locked"]))
        lock_again.append(next((i for i, r in enumerate(loop.trace[first:]) if r["locked"]), None))
        for _ in range(64):
            await loop.cycle()
        # the window: from the first returning edge to the next loss, the whole sequence
        e = _e(loop, first, loop.n)
        try:
            span = held_span([r["state"] for r in loop.trace[first:loop.n]])
            got = rl.measure(e, e_before)
        except ValueError as exc:
            return {"error": f"relock at phase {ph * 1e12:.2f} ps: {exc}", "relock_cycles": cycles,
                    "phases_s": phases}
        try:
            whole = relock_measure(e, e_before, other)   # the zero the tank ends at, e_final's
        except ValueError as exc:
            whole = {"cycles": None, "zero": None, "e_final_ps": got["e_final_ps"], "why": str(exc)}
        # where the held codes left the tank: the lock point nearer e at the held span's end
        e_held = circ_mean(e[max(span - 8, 0):max(span, 1)])
        zeros.append("same" if other is None or abs(m.wrap(e_held - e_before, T0_PS))
                     <= abs(m.wrap(e_held - other, T0_PS)) else "other")
        cycles.append(got["cycles"])
        ok.append(got["relocked"])
        if not got["relocked"]:
            missed.append({"phase_s": ph, "tail_off_ps": got["tail_off_ps"], "e_final_ps": got["e_final_ps"],
                           "settled": whole.get("why", f"at the {whole['zero']} zero")})
        held.append(span)
        kicks = [i for i, r in enumerate(loop.trace[first:loop.n]) if r.get("kick")]
        kick_spans.append([kicks[0], kicks[-1] + 1] if kicks else None)
        # the switch's pulses before the kick's first (0 where the hold keeps them off)
        switch_before.append(sum(1 for r in loop.trace[first:first + (kicks[0] if kicks else 0)] if r.get("inj")))
        if kicks and kicks != list(range(kicks[0], kicks[-1] + 1)):
            return {"error": f"relock at phase {ph * 1e12:.2f} ps: the kick's pulses are not one run: {kicks}",
                    "relock_cycles": cycles, "phases_s": phases}
        finals.append(whole["e_final_ps"])
        to_chosen.append(whole["cycles"])
        chosen_zero.append(whole["zero"])
        pols.append(loop.trace[-1]["pol"])
        befores.append(e_before)
        returns.append(float(e[0]))
        applied.append(ph)
        windows.append(int(e.size))
    if not cycles:
        return {"error": "no returning phase was run", "relock_cycles": cycles, "phases_s": phases}
    return {"relock_cycles": cycles, "worst": None if None in cycles else max(cycles),
            "relock_ok": ok, "not_relocked": missed, "relocked": relocked,
            "lock_again_cycles": lock_again, "phases_s": phases, "return_phases_s": applied,
            "e_before_ps": befores, "e_return_ps": returns, "window_cycles": windows, "zero": zeros,
            "e_final_ps": finals, "pol_after": pols, "held_cycles": held,
            "to_zero_cycles": to_chosen, "zero_after": chosen_zero, "kick_spans": kick_spans,
            "switch_before": switch_before} | first_lock


async def _drift_step(loop: Loop, sc: dict, bank: int, dac: int) -> dict:
    settle = int(sc.get("settle", 3000))
    half = int(sc.get("half", 3000))
    periods = int(sc.get("periods", 5))
    step_lsb = float(sc.get("step_lsb", 0.0625))
    if half < 640 or periods < 1 or not step_lsb > 0:
        raise ValueError("drift_step needs half >= 640 cycles, periods >= 1 and step_lsb > 0")
    start = dac + 0.5                      # the middle of the LSB (see the module's docstring)
    gain = loop.law.base.gain_hz_per_lsb(bank, start)
    step_rel = step_lsb * gain / m.F0
    # straight into drift tracking at the codes
    c = RESET_CYCLES + 1
    loop.write(c, BANK, bank)
    loop.write(c + 1, DAC, dac)
    loop.write(c + 2, ZTRIM, int(sc["ztrim"]))
    loop.write(c + 3, DAC_FRAC, 128)
    if "gain_slow" in sc:
        loop.write(c + 4, GAIN_SLOW, int(sc["gain_slow"]))
    loop.write(c + 5, CTRL, 0x03 | 0x40)
    while loop.n < c + 14 and (not loop.trace or loop.trace[-1]["state"] != 8):
        await loop.cycle()
    if loop.trace[-1]["state"] != 8:
        raise RuntimeError("track_start did not bring the sequencer to SLOW")
    # the preset codes act from here: the tank starts at them, at the zero (as the loop deck does)
    loop.osc.theta = loop.p.zero_s(int(sc["ztrim"]))
    loop.osc.dac_eff = start
    for _ in range(settle):
        await loop.cycle()
    codes, phases, cancels, lost = [], [], [], False
    for k in range(2 * periods):
        sign = 1 if k % 2 == 0 else -1
        before = float(np.mean([r["code"] for r in loop.trace[-256:]]))
        e0 = circ_mean([r["e_ps"] for r in loop.trace[-64:]])
        cancel = cancel_lsb(loop.law.base, bank, before, loop.law.rel, sign * step_rel)
        loop.law.rel += sign * step_rel
        if len(loop.trace) > 4096:          # keep the trace short (indices below are the trace's)
            del loop.trace[: len(loop.trace) - 4096]
        k0 = len(loop.trace)
        for _ in range(half):
            await loop.cycle()
            lost = lost or not loop.trace[-1]["locked"]
        seg = loop.trace[k0:]
        codes.append((np.array([r["code"] for r in seg]) - before) / cancel)
        cancels.append(sign * cancel)
        phases.append(sign * m.wrap_array(np.array([r["e_ps"] for r in seg]) - e0, T0_PS))
    y = np.mean(codes, axis=0)
    tail = max(half // 10, 8)
    res = {"code_response": y.tolist(), "phase_response_ps": np.mean(phases, axis=0).tolist(),
           "bank": bank, "dac": dac, "start_code": start, "gain_hz_per_lsb": gain,
           "step_lsb": step_lsb, "step_rel": step_rel, "cancel_lsb": float(np.mean(cancels)),
           "steps": 2 * periods, "locked": bool(loop.trace[-1]["locked"]) and not lost,
           "state": loop.trace[-1]["state"], "settled": float(np.mean(y[-tail:])),
           "steps_settled": [float(np.mean(r[-tail:])) for r in codes]}
    try:
        res["drift_bw_hz"] = drift_bw_from(y)
    except ValueError as exc:
        res["drift_bw_hz"] = None
        res["drift_bw_error"] = str(exc)
    return res


async def _ramp(loop: Loop, sc: dict, preset: dict | None = None) -> dict:
    if preset is not None:
        # from the preset codes through track_start (the tank placed at SLOW's entry)
        _preset_writes(loop, preset)
        while loop.n < int(sc.get("max_cycles", 5000)) and not (loop.trace and loop.trace[-1]["state"] == S_SLOW):
            await loop.cycle()
        if not loop.trace or loop.trace[-1]["state"] != S_SLOW:
            return {"error": "track_start did not reach SLOW before the ramp"}
        _place(loop, preset)
    at = await _until_locked(loop, int(sc.get("max_cycles", 5000)))
    if at is None:
        return {"error": "no lock before the ramp"}
    for _ in range(int(sc.get("settle", 500))):
        await loop.cycle()
    e_lock = circ_mean(_e(loop, loop.n - 64, loop.n))
    drift = loop.law.drift
    rel = float(sc.get("ramp_rel", 0.0 if drift else 0.003))
    n_ramp = int(sc.get("ramp_cycles", 250000))
    after = int(sc.get("after", 2000))
    dac_before = loop.trace[-1]["code"]
    k0 = loop.n
    base = loop.law.rel
    kept = True
    worst = 0.0
    for k in range(n_ramp + after):
        x = min(1.0, (k + 1) / n_ramp)
        loop.law.rel = base + rel * x
        if drift is not None:
            loop.law.temp_c = drift.temps_c[0] + (drift.temps_c[1] - drift.temps_c[0]) * x
        await loop.cycle()
        r = loop.trace[-1]
        kept = kept and bool(r["locked"])
        worst = max(worst, abs(m.wrap(r["e_ps"] - e_lock, T0_PS)))
        if len(loop.trace) > 4096:          # keep the trace short on long ramps
            del loop.trace[: len(loop.trace) - 4096]
    return {"kept_lock": kept, "worst_offset_ps": worst, "dac_before": dac_before,
            "dac_after": loop.trace[-1]["code"], "cycles_ramped": loop.n - k0,
            "flags": await _read_reg(loop, FLAGS)}


async def _lossoflock(loop: Loop, sc: dict) -> dict:
    at = await _until_locked(loop, int(sc.get("max_cycles", 5000)))
    if at is None:
        return {"error": "no lock before the step"}
    for _ in range(200):
        await loop.cycle()
    loop.law.rel += float(sc.get("step_rel", 0.02))
    k0 = loop.n
    lost_at = None
    for _ in range(int(sc.get("hold", 3000))):
        await loop.cycle()
        if lost_at is None and not loop.trace[-1]["locked"]:
            lost_at = loop.n - 1 - k0
    return {"lost": lost_at is not None, "lost_at_cycle": lost_at,
            "flags": await _read_reg(loop, FLAGS), "state_after": loop.trace[-1]["state"]}


async def _registers(loop: Loop, sc: dict) -> dict:
    checks = []

    def check(name, ok, detail=""):
        checks.append((name, bool(ok), detail))

    for _ in range(RESET_CYCLES + 1):
        await loop.cycle()
    resets = {CTRL: 0x03, BANK: 32, DAC: 64, ZTRIM: 16, GAIN_PULL: 0x06, GAIN_FAST: 0x04,
              GAIN_MED: 0x24, GAIN_SLOW: 0x50, ID: 0x6C, DAC_FRAC: 0x00, GAIN_ZCAL: 0x74, POL: 0x00,
              POL_RD: 0x00, INJ: 0x00, 0x1F: 0x00}
    for addr, want in resets.items():
        got = await _read_reg(loop, addr)
        check(f"reset value of register {addr:#x}", got == want, f"read {got}, expected {want}")
    widths = {BANK: 0x3F, DAC: 0x7F, ZTRIM: 0x1F, GAIN_PULL: 0xFF, GAIN_FAST: 0xFF, GAIN_MED: 0xFF,
              GAIN_SLOW: 0xFF, DAC_FRAC: 0xFF, GAIN_ZCAL: 0xFF, POL: 0x03, INJ: 0x03}
    for addr, mask in widths.items():
        for pattern in (0xA5, 0x5A):
            loop.write(loop.n, addr, pattern)
            await loop.cycle()
            got = await _read_reg(loop, addr)
            check(f"write {pattern:#x} to {addr:#x}", got == (pattern & mask),
                  f"read {got}, expected {pattern & mask}")
    # read-only registers ignore writes
    before = await _read_reg(loop, ID)
    loop.write(loop.n, ID, 0x00)
    await loop.cycle()
    check("ID ignores a write", await _read_reg(loop, ID) == before == 0x6C, "")
    # overrides reach the outputs: bank 0x25, DAC (dac_ovr) 0x33, ztrim 0x07
    for addr, val in ((BANK, 0x25), (DAC, 0x33), (ZTRIM, 0x07)):
        loop.write(loop.n, addr, val)
        await loop.cycle()
    loop.write(loop.n, CTRL, 0x03 | 0x04 | 0x08 | 0x10)
    for _ in range(4):
        await loop.cycle()
    r = loop.trace[-1]
    check("bank override", r["bank"] == 0x25, f"bank {r['bank']}")
    check("DAC override", r["dac"] == 0x33, f"dac {r['dac']}")
    check("ztrim override", r["ztrim"] == 0x07, f"ztrim {r['ztrim']}")
    got = await _read_reg(loop, BANK_RD)
    check("BANK_RD reads the applied bank", got == 0x25, f"read {got}")
    got = await _read_reg(loop, ZTRIM_RD)
    check("ZTRIM_RD reads the applied ztrim", got == 0x07, f"read {got}")
    got = await _read_reg(loop, CTRL)
    check("CTRL reads back", got == 0x1F, f"read {got}")
    # the polarity override: POL = {pol_val, pol_ovr}; the output and POL_RD[0] follow it
    for val, want in ((0x03, 1), (0x01, 0), (0x03, 1)):
        loop.write(loop.n, POL, val)
        for _ in range(3):
            await loop.cycle()
        r = loop.trace[-1]
        check(f"pol override {val:#x}", r["pol"] == want and _int(loop.dut.pol) == want, f"pol {r['pol']}")
        got = await _read_reg(loop, POL_RD)
        check(f"POL_RD[0] reads the applied pol ({val:#x})", got is not None and (got & 1) == want,
              f"read {got}")
    loop.write(loop.n, POL, 0x00)
    await loop.cycle()
    # track_start takes DAC and DAC_FRAC into the tracker's code (FRAC_RD reads its fraction)
    loop.write(loop.n, CTRL, 0x03)
    await loop.cycle()
    loop.write(loop.n, DAC, 70)
    loop.write(loop.n, DAC_FRAC, 0xB7)
    loop.write(loop.n, GAIN_SLOW, 0x7F)       # the slowest gear: the code stays put while read
    loop.write(loop.n, GAIN_MED, 0x70)
    loop.write(loop.n, POL, 0x02)             # track_start takes pol_val as the polarity
    loop.write(loop.n, CTRL, 0x03 | 0x40)
    for _ in range(8):
        await loop.cycle()
    check("track_start takes POL's value bit", loop.trace[-1]["pol"] == 1, f"pol {loop.trace[-1]['pol']}")
    got = await _read_reg(loop, FRAC_RD)
    check("track_start presets the fraction (FRAC_RD)", got == 0xB7, f"read {got}")
    code = loop.trace[-1]["code"]
    check("the tracker's code is DAC + DAC_FRAC/256", abs(code - (70 + 0xB7 / 256)) < 1e-9, f"code {code}")
    # INJ = {inj_kick, inj_ovr}: in SLOW the sequencer's injection is the switch; the override names
    # the kick or the switch; INJ[2] reads the kick acting (kick_en)
    for val, kick, inj, want in ((0x00, 0, 1, 0x00), (0x03, 1, 0, 0x07), (0x01, 0, 1, 0x01), (0x02, 0, 1, 0x02)):
        loop.write(loop.n, INJ, val)
        for _ in range(3):
            await loop.cycle()
        kick_now, inj_now = _int(loop.dut.kick_en), _int(loop.dut.inj_en)
        check(f"INJ {val:#x}: kick_en {kick}, inj_en {inj}", (kick_now, inj_now) == (kick, inj),
              f"kick_en {kick_now}, inj_en {inj_now}")
        got = await _read_reg(loop, INJ)
        check(f"INJ {val:#x} reads {want:#x}", got == want, f"read {got}")
    loop.write(loop.n, INJ, 0x00)
    await loop.cycle()
    # inj_off forces injection off; restart brings the sequencer back to BIAS (state 1)
    loop.write(loop.n, CTRL, 0x03 | 0x20)
    for _ in range(3):
        await loop.cycle()
    check("inj_off", loop.trace[-1]["inj"] == 0 and _int(loop.dut.inj_en) == 0, "")
    loop.write(loop.n, CTRL, 0x03 | 0x80)
    for _ in range(3):
        await loop.cycle()
    got = await _read_reg(loop, STATUS)
    check("restart goes to BIAS", got is not None and (got & 0xF) in (1, 2), f"STATUS {got}")
    got = await _read_reg(loop, CTRL)
    check("commands read 0", got == 0x03, f"CTRL {got}")
    return {"checks": checks}


SEQ_FAIL_END = 64   # the sequence scenario ends after this many cycles in FAIL, every event made


def _pending(loop: Loop) -> bool:
    """An event of the scenario not yet made, or a reference loss still under way."""
    return (loop._loss_left is not None
            or any(not k["done"] for k in loop.kicks + loop.losses + loop.writes + loop.law_steps))


def _preset_writes(loop: Loop, preset: dict) -> None:
    """Straight into drift tracking at the preset codes (as drift_step): after POL (the scenario's
    pol, written first), the codes, then CTRL.track_start."""
    c = RESET_CYCLES + 1
    for addr, val in ((BANK, preset["bank"]), (DAC, preset["dac"]), (ZTRIM, preset["ztrim"]),
                      (DAC_FRAC, preset["frac"]), (CTRL, 0x03 | 0x40)):
        loop.write(c, addr, val)


def _place(loop: Loop, preset: dict) -> None:
    """The preset codes act from SLOW's entry: the tank at them, at the detector's zero of the preset
    polarity (div's advance there, whatever tank period the divider aligned on)."""
    osc = loop.osc
    osc.theta = loop.p.zero_s(preset["ztrim"]) + (osc.k_div + 0.5 * osc.pol) * m.T0
    osc.dac_eff = preset["dac"] + preset["frac"] / 256


async def _sequence(loop: Loop, sc: dict, preset: dict | None) -> dict:
    max_cycles = int(sc.get("max_cycles", 8000))
    hold = int(sc.get("hold", 256))
    if max_cycles < 64 or hold < 1:
        raise ValueError("sequence needs max_cycles >= 64 and hold >= 1")
    loop.extra = True
    placed = preset is None
    if preset is not None:
        _preset_writes(loop, preset)
    run = fails = 0
    fell = False
    while loop.n < max_cycles:
        await loop.cycle()
        r = loop.trace[-1]
        if not placed and r["state"] == S_SLOW:
            _place(loop, preset)
            placed = True
        if _pending(loop):
            run = fails = 0
            fell = False
            continue
        last = max([x["edge"] for x in loop.kicks + loop.losses + loop.writes + loop.law_steps],
                   default=0)
        # the hold counts a lock that rose after the last event: `locked` low at some cycle from
        # the event's edge on, then high (a lock standing across the event, e.g. a tank kicked to
        # the other zero that lock_detect sees only after RUN_MAX cycles, is not taken for one)
        fell = fell or (r["n"] >= last and not r["locked"])
        run = run + 1 if r["locked"] and fell else 0
        fails = fails + 1 if r["state"] == S_FAIL else 0
        if run >= hold or fails >= SEQ_FAIL_END:
            break
    if not placed:
        raise RuntimeError("track_start did not bring the sequencer to SLOW")
    events = {}
    for kind, items in (("kick", loop.kicks), ("loss", loop.losses), ("write", loop.writes),
                        ("law_step", loop.law_steps)):
        for i, x in enumerate(items):
            if x["done"] and x["edge"] < len(loop.trace):
                events[f"{kind}{i}"] = x["edge"]
    losses = [(x["n"], x["cycles"]) for x in loop.lost if x["n"] + x["cycles"] <= len(loop.trace)]
    res = sequence_summary(loop.trace, events, losses)
    res.update(end_offset(loop.p, [r["e_ps"] for r in loop.trace[-END_TAIL:]]))
    dropped = [w for w in loop.written if not loop.trace[w["n"]]["ref"]] \
        if all(w["n"] < len(loop.trace) for w in loop.written) else loop.written
    if dropped:
        res["error"] = f"a write fell on an edge without the reference, or past the run: {dropped}"
    last = loop.trace[-1]
    res.update(ztrim=last["ztrim"], inj=last["inj"], cal_fail=_int(loop.dut.cal_fail),
               hold_reached=run >= hold, law_rel=loop.law.rel)
    res["flags"] = await _read_reg(loop, FLAGS)
    res["pol_rd"] = await _read_reg(loop, POL_RD)
    res["flags2"] = await _read_reg(loop, FLAGS2)
    return res


if cocotb is not None:
    @cocotb.test()
    async def closed_loop(dut):
        """The scenario of $ONILCK_CASE; its result into $ONILCK_RESULT."""
        out = Path(os.environ["ONILCK_RESULT"])
        try:
            case = json.loads(Path(os.environ["ONILCK_CASE"]).read_text())
            params = m.Params.from_dict(case["params"])
            sc = case["scenario"]
            seed = int(sc.get("seed", 1))
            kind = sc["kind"]
            preset = preset_of(sc) if kind in ("sequence", "ramp") else None
            if kind == "drift_step":
                bank = int(sc.get("bank", nearest_bank(params.law)))
                dac = int(sc.get("dac", steepest_code(params.law, bank)))
                rel0 = m.F0 / params.law.f_hz(bank, dac + 0.5) - 1.0   # the middle of the LSB
                sc = dict(sc, ztrim=int(sc.get("ztrim", nearest_trim(params))))
                loop = Loop(dut, params, seed, law_rel=rel0, theta_s=params.zero_s(sc["ztrim"]),
                            bank=bank, dac=dac)
            elif preset is not None:
                pol0 = 1 if int(sc.get("pol", 0)) else 0
                if preset["ztrim"] is None:
                    preset["ztrim"] = trim_for_pol(params, pol0)
                code = preset["dac"] + preset["frac"] / 256
                rel = float(sc.get("law_rel", 0.0))
                drift = drift_of(sc) if kind == "ramp" else None
                if preset["free_run"]:
                    # at the run's first temperature, where a drift is given
                    start = ShiftedLaw(params.law, 0.0, drift)
                    rel += m.F0 / start.f_hz(preset["bank"], code) - 1.0
                loop = Loop(dut, params, seed, law_rel=rel, bank=preset["bank"], dac=preset["dac"],
                            theta_s=params.zero_s(preset["ztrim"]) + 0.5 * pol0 * m.T0, drift=drift)
            else:
                loop = Loop(dut, params, seed, law_rel=float(sc.get("law_rel", 0.0)),
                            drift=drift_of(sc) if kind == "ramp" else None)
            loop.div_dead = div_dead_of(sc)
            loop.kicks = kick_list(sc)
            loop.losses = loss_list(sc)
            loop.writes = write_list(sc)
            loop.law_steps = law_step_list(sc)
            if "pol" in sc:                  # a cold start from a given polarity (POL.pol_val)
                loop.write(RESET_CYCLES + 1, POL, 0x02 if int(sc["pol"]) else 0x00)
            if "inj" in sc:                  # INJ's override: one injection in every state
                if sc["inj"] not in ("switch", "kick"):
                    raise ValueError(f"scenario inj is 'switch' or 'kick', not {sc['inj']!r}")
                loop.write(RESET_CYCLES + 1, INJ, 0x01 if sc["inj"] == "switch" else 0x03)
            await loop.start()
            if kind == "coldstart":
                res = await _coldstart(loop, sc)
            elif kind == "relock":
                res = await _relock(loop, sc)
            elif kind == "drift_step":
                res = await _drift_step(loop, sc, bank, dac)
            elif kind == "ramp":
                res = await _ramp(loop, sc, preset)
            elif kind == "lossoflock":
                res = await _lossoflock(loop, sc)
            elif kind == "sequence":
                res = await _sequence(loop, sc, preset)
            else:
                res = await _registers(loop, sc)
            missed = [k for k in loop.kicks if not k["done"]]
            if missed and "error" not in res:
                res["error"] = f"a kick of the scenario never came: {missed}"
            missed = [k for k in loop.losses if not k["done"]]
            if missed and "error" not in res:
                res["error"] = f"a reference loss of the scenario never came: {missed}"
            missed = [k for k in loop.writes if not k["done"]]
            if missed and "error" not in res:
                res["error"] = f"a register write of the scenario never came: {missed}"
            missed = [k for k in loop.law_steps if not k["done"]]
            if missed and "error" not in res:
                res["error"] = f"a law step of the scenario never came: {missed}"
            res["kicked"] = loop.kicked
            res["lost_refs"] = loop.lost
            res["written"] = loop.written
            res["stepped"] = loop.stepped
            res["slips"] = sum(1 for a, b in zip(loop.trace, loop.trace[1:])
                               if b["state"] == S_SLIP and a["state"] != S_SLIP)
            res["pol"] = loop.trace[-1]["pol"] if loop.trace else None
            res["reset_unknowns"] = loop.unknowns
            res["cycles"] = loop.n
            res["trace"] = loop.trace if sc.get("trace", kind != "sequence") else []
        except Exception as exc:  # written to the result, raised again by run()
            res = {"error": f"{type(exc).__name__}: {exc}"}
            out.write_text(json.dumps(res))
            raise
        out.write_text(json.dumps(res))
