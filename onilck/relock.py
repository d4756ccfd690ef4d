"""The relock figure read to its definition (the blocks page, "Definitions", relock_cycles).

The definition: reference cycles from the first edge after a reference loss (codes held) until the
tank's phase against the reference is back within 3 ps of its value in lock before the loss, at the
same zero, and stays there; a slip, realignment or output change that moves it later counts, and a
tank held at the other zero is not relocked. Worst over returning phases at most 1 ps apart over
one whole tank period (T0 = 500 ps), apart from those within 1 ps of an unstable zero of the pull
curve acting at the return; the share of phases over 24 cycles beside it. Where the model runs
alone over the grid while the logic holds the codes, the logic runs the whole sequence on at least
32 of those phases, the worst among them; the row takes the worse of the two.

This module holds the three parts and the row:

- measure(e_ps, target_ps): the cycles from the first returning edge (e_ps[0], the phase the first
  returning pulse meets) until |e - target| <= 3 ps for good, over a window that must end with TAIL
  cycles there; a window that does not is "not relocked" (relocked False, cycles None), never a
  pass. With target = e_before it is the definition's measure at the same zero: the other zero lies
  half a tank period (250 ps) away, so a tank there is never within 3 ps of e_before. It reads a
  logic run (closedloop._relock: the whole window from the first returning edge to the next loss,
  the zero choice's slip, ALIGN and POL included) and the model alone alike.
- pull_zeros(pull, d): every e with P(e) = d over one tank period, stable where 0 < P'(e) < 2
  (notes on the model's equations: one step e[n+1] = e[n] - P(e[n]) + d, whose fixed point e_ss
  has the multiplier 1 - P'(e_ss), so it is stable for |1 - P'| < 1), unstable elsewhere: the
  falling crossings of a switch's curve (P' < 0), or a rising one steeper than 2.
- held_grid(params, bank, code, zero_s): the model alone (onilck.model.Oscillator, stepped as
  closedloop.Loop steps it: a locked cycle, loss_cycles cycles with ref=False and no pulse, the
  reference back `phase` later (Oscillator.shift_reference), then one pulse a cycle), with the codes
  held as the logic holds them (the bank and the tracker's code, the DAC's dither left out: the
  varactor sees the held code through its filter) and the noise off (walk_s, det_sigma_s 0: the
  definition's noiseless tank), from every returning phase of a grid of step_s (<= 1 ps) over one
  tank period. The pull curve acting at the return is P with the drift d of the held codes
  (Params.drift_s at the law's frequency there); a phase whose first returning pulse meets e
  within exclude_s (1 ps) of one of its unstable zeros is left out. For each phase: the cycles to
  within 3 ps of e_before for good (the same zero), or the other zero's lock point (the held codes
  leave the tank there: not relocked by held codes, it needs the logic's zero choice), and, for the
  same zero, the cycles to within 20 and 40 ps of it (NEAR_PS, to size the sequencer's hold).
- held_phase(params, bank, code, zero_s, phase_s, loss_cycles, schedule): held_grid's loop at one
  returning phase with the returning pulses given one a cycle (the switch's, the kick's, none; the
  switch's after them), for a run whose pulses are known (the loop bench's relock run,
  onilck/looprelock.py: the pulses its transistors got).
- logic_phases(grid, spread_s): the logic's returning phases: spread_s (the model bench's 32 over a
  tank period) plus the grid's worst at the same zero and its slowest to the other zero, each at a
  divider slot of its own and with the phase the first returning pulse must meet (targets_s, which
  closedloop._relock turns into the phase at the return from the tank's phase then: the loss's
  drift in the logic's run is that of the DAC code frozen with the clock, not the held mean).
- row(grid, logic_cycles): the figure, the worse of the grid's worst (the model alone, same zero)
  and the logic's worst; a logic phase not relocked (None) is an error.
"""

from __future__ import annotations

import copy
import dataclasses
import math

import numpy as np

from . import model as m

TOL_PS = 3.0            # the definition's tolerance about the phase before the loss
LIMIT_CYCLES = 24       # the specification's row: the share of phases over it is printed beside it
EXCLUDE_S = 1e-12       # returning phases within this of an unstable zero are left out
MAX_STEP_S = 1e-12      # the definition's grid: phases at most this far apart
GRID_STEP_S = 0.5e-12   # the grid's step
TAIL = 32               # a window must end with this many cycles within the tolerance
LOSS_CYCLES = 50        # the reference loss, as the model bench's logic run has it
MODEL_WINDOW = 600      # cycles the model alone runs from the first returning edge
NEAR_PS = (20.0, 40.0)  # for the same zero, the cycles to within these of the lock point too
ZERO_SCAN_S = 0.05e-12  # pull_zeros: the scan's step for P(e) - d, besides the curve's samples
SLOPE_H_S = 0.01e-12    # pull_zeros: half-width of the central difference for P'
T0_PS = m.T0 * 1e12


def _number(name: str, v) -> float:
    if isinstance(v, bool) or not isinstance(v, (int, float, np.integer, np.floating)):
        raise ValueError(f"{name} is not a number: {v!r}")
    v = float(v)
    if not math.isfinite(v):
        raise ValueError(f"{name} is not finite: {v!r}")
    return v


def _circ_mean_ps(e_ps: np.ndarray) -> float:
    """The mean of phases (ps) that may straddle the wrap at +-T0/2: the last one plus the mean of
    each one's wrapped distance from it, wrapped."""
    ref = float(e_ps[-1])
    return float(m.wrap(ref + float(np.mean(m.wrap_array(e_ps - ref, T0_PS))), T0_PS))


# ---------------------------------------------------------------------------------------------
# The measure
# ---------------------------------------------------------------------------------------------

def measure(e_ps, target_ps, tol_ps: float = TOL_PS, tail: int = TAIL) -> dict:
    """The relock of one return against a target phase. e_ps: the phase e (ps) the pulses meet, one
    a cycle from the first returning edge (e_ps[0]) over the window; target_ps: the phase to be back
    at (e_before, the lock before the loss, for the definition's figure). Distances are wrapped
    into +-T0/2.
    Returns {"relocked": the window's last `tail` cycles all within tol_ps of the target,
    "cycles": the cycles from the first returning edge until |e - target| <= tol_ps for good (0 if
    it never left; None when not relocked), "tail_off_ps": the largest distance over the last
    `tail` cycles, "e_final_ps": their circular mean}.
    ValueError: a garbled input (not a 1-D window of at least 2 tail finite phases, a target or
    tolerance that is not a finite number, tail not a positive integer)."""
    if isinstance(tail, bool) or not isinstance(tail, (int, np.integer)) or tail < 1:
        raise ValueError(f"tail must be a positive integer: {tail!r}")
    if isinstance(e_ps, (str, bytes)) or e_ps is None:
        raise ValueError("the relock window must be a sequence of phases")
    try:
        e = np.asarray(e_ps, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("the relock window is not a sequence of numbers") from None
    if e.ndim != 1 or e.size < 2 * tail or not np.isfinite(e).all():
        raise ValueError(f"the relock window must be a 1-D sequence of at least {2 * tail} finite phases")
    target = _number("the target phase", target_ps)
    tol = _number("the tolerance", tol_ps)
    if not tol > 0:
        raise ValueError(f"the tolerance must be positive: {tol_ps!r}")
    off = np.abs(m.wrap_array(e - target, T0_PS))
    tail_off = float(off[-tail:].max())
    result = {"relocked": bool(tail_off <= tol), "cycles": None, "tail_off_ps": tail_off,
              "e_final_ps": _circ_mean_ps(e[-tail:])}
    if result["relocked"]:
        bad = np.flatnonzero(off > tol)
        result["cycles"] = int(bad[-1] + 1) if bad.size else 0
    return result


# ---------------------------------------------------------------------------------------------
# The pull curve acting at the return: its zeros at the held codes' drift
# ---------------------------------------------------------------------------------------------

def pull_zeros(pull: m.PullCurve, d_s: float, scan_s: float = ZERO_SCAN_S, shift_s: float = 0.0) -> list[dict]:
    """Every phase e in [-T0/2, T0/2) where P(e - shift_s) = d_s (P as the model evaluates it; shift_s
    places a curve given about its own zero, the kick's, at its zero in the switch's phase), increasing:
    {"e_s", "slope" (P' there, a central difference over +-SLOPE_H_S), "stable" (0 < P' < 2)}.
    Found where P - d changes sign between neighbouring points of a scan every scan_s that holds
    the curve's samples too (so a piecewise-linear curve's crossing is bracketed within one
    segment), then by bisection; a scan point where P = d exactly counts once. ValueError: a
    garbled input, or a curve with no crossing or with only stable ones (a periodic curve that rises
    through d must fall through it too)."""
    if not isinstance(pull, m.PullCurve):
        raise ValueError("pull must be an onilck.model.PullCurve")
    d = _number("the drift", d_s)
    step = _number("the scan step", scan_s)
    shift = _number("the shift", shift_s)
    if shift != 0.0:
        return sorted(({**r, "e_s": float(m.wrap(r["e_s"] + shift, pull.period))}
                       for r in pull_zeros(pull, d, scan_s)), key=lambda r: r["e_s"])
    period = pull.period
    if not 0 < step <= period / 100:
        raise ValueError(f"the scan step {scan_s!r} s is not a small positive step")
    x = np.unique(np.concatenate((np.arange(-period / 2, period / 2, step),
                                  m.wrap_array(pull.e, period))))
    x = x[(x >= -period / 2) & (x < period / 2)]
    y = np.array([pull(v) for v in x]) - d
    found = []
    n = x.size
    for k in range(n):
        k1 = (k + 1) % n
        x0, x1 = float(x[k]), float(x[k1]) + (period if k1 == 0 else 0.0)
        if y[k] == 0:
            z = x0
        elif y[k1] != 0 and (y[k] < 0) != (y[k1] < 0):
            lo, hi, rising = x0, x1, y[k] < 0
            for _ in range(80):
                mid = 0.5 * (lo + hi)
                if (pull(mid) - d >= 0) == rising:
                    hi = mid
                else:
                    lo = mid
            z = 0.5 * (lo + hi)
        else:
            continue
        z = float(m.wrap(z, period))
        slope = (pull(z + SLOPE_H_S) - pull(z - SLOPE_H_S)) / (2 * SLOPE_H_S)
        found.append({"e_s": z, "slope": float(slope), "stable": bool(0 < slope < 2)})
    found.sort(key=lambda r: r["e_s"])
    if not found:
        raise ValueError(f"P(e) = {d * 1e12:.3g} ps has no solution: the drift is outside the pull range")
    if all(r["stable"] for r in found):
        raise ValueError("the pull curve crosses the drift only with stable slopes: a garbled curve")
    return found


def excluded(e_s: float, unstable_s, exclude_s: float = EXCLUDE_S, period: float = m.T0) -> bool:
    """Whether a returning phase whose first pulse meets e_s lies within exclude_s of one of the
    unstable zeros unstable_s (wrapped distance)."""
    return any(abs(m.wrap(float(e_s) - float(u), period)) <= exclude_s for u in unstable_s)


# ---------------------------------------------------------------------------------------------
# The model alone over the grid, the codes held
# ---------------------------------------------------------------------------------------------

def held_grid(params: m.Params, bank: int, code: float, zero_s: float, loss_cycles: int = LOSS_CYCLES,
              step_s: float = GRID_STEP_S, exclude_s: float = EXCLUDE_S, window: int = MODEL_WINDOW,
              tol_ps: float = TOL_PS, limit: int = LIMIT_CYCLES, loss_code: float | None = None,
              kick_cycles: int = 0, kick_start: int = 0, quiet_start: bool = False) -> dict:
    """The held-codes relock of the model alone over a grid of returning phases (see the module's
    docstring). bank, code: the codes the logic holds (the tracker's code in LSB, with its
    fraction); zero_s: the stable zero the tank sits at before the loss (its lock point there is
    e_before). Phases k step_s, k = 0 .. ceil(T0/step_s) - 1, over one tank period.
    Returns {"d_s", "e_before_s", "other_s" (the other stable zero's lock point at d, None if
    none), "zeros" (pull_zeros), "unstable_s", "step_s", "loss_cycles", "phases" (kept),
    "excluded" (left out), "same", "other" (how many kept phases end at each), "worst" (the largest
    cycles at the same zero), "worst_phase_s", "worst_e_return_s", "slowest_other_phase_s",
    "slowest_other_e_return_s", "slowest_other_cycles" (the other zero's slowest, to within tol_ps
    of its lock point), "over_limit" (kept phases over `limit` cycles or at the other zero),
    "share_over_limit", "rows" (one a phase: phase_s, e_return_s, excluded, zero, cycles (to
    e_before; None at the other zero), cycles_20, cycles_40 (NEAR_PS), cycles_other)}.
    ValueError: a garbled input, a grid step over 1 ps, a tank that does not hold its lock at the
    held codes, or a phase at which the model alone settles at neither lock point within
    `window` cycles; NoLock when the held codes' drift is outside the pull range.
    loss_code (a variant, not the definition's figure): the DAC code during the loss instead of the
    held code, e.g. the integer at which the logic's sigma-delta stopped with the reference clock
    (floor or ceil of the held code); the varactor then follows it through the DAC's filter during
    the loss and back to the held code after the return. The unstable zeros (and so the phases left
    out) stay those of the held code's drift, while the phases that a noiseless tank never leaves
    move with the filter's transient.
    kick_start, kick_cycles: the returning pulses (counted from the first, 0) from kick_start on that
    the kick gives (params.kick, at params.kick_zero_s), kick_cycles of them, before the switch takes
    over, as the logic's sequence gives them (the pulses before kick_start are the switch's, those
    before the sequencer has taken the loss; closedloop._relock's kick_spans read them from the
    logic's run). 0 kick cycles: the switch from the first returning pulse. quiet_start: the
    returning edges before kick_start give no pulse instead of the switch's (pulse_gen's inj_hold
    holds the switch off until the sequencer takes the loss). The pull curve acting at the return,
    whose unstable zeros leave phases out, is the one of the first returning pulse (with
    quiet_start, the kick's, at the phase its first pulse meets)."""
    if not isinstance(params, m.Params):
        raise ValueError("params must be an onilck.model.Params")
    step = _number("the grid step", step_s)
    if not 0 < step <= MAX_STEP_S:
        raise ValueError(f"the grid's step must be positive and at most {MAX_STEP_S * 1e12:g} ps: {step_s!r}")
    if isinstance(bank, bool) or int(bank) != bank or not 0 <= int(bank) < 64:
        raise ValueError(f"the bank code must be an integer 0..63: {bank!r}")
    bank = int(bank)
    code = _number("the DAC code", code)
    zero = _number("the zero", zero_s)
    ex = _number("the exclusion", exclude_s)
    for name, v, least in (("loss_cycles", loss_cycles, 0), ("window", window, 4 * TAIL), ("limit", limit, 1)):
        if isinstance(v, bool) or not isinstance(v, (int, np.integer)) or v < least:
            raise ValueError(f"{name} must be an integer of at least {least}: {v!r}")
    during = code if loss_code is None else _number("the DAC code during the loss", loss_code)
    if isinstance(kick_cycles, bool) or not isinstance(kick_cycles, (int, np.integer)) or kick_cycles < 0:
        raise ValueError(f"kick_cycles must be a non-negative integer: {kick_cycles!r}")
    if kick_cycles and params.kick is None:
        raise ValueError("kick_cycles given, but the parameters have no kick")
    if isinstance(kick_start, bool) or not isinstance(kick_start, (int, np.integer)) or kick_start < 0:
        raise ValueError(f"kick_start must be a non-negative integer: {kick_start!r}")
    quiet = dataclasses.replace(params, det_sigma_s=0.0, walk_s=0.0)
    d = quiet.drift_s(quiet.law.f_hz(bank, code))
    e_before = quiet.pull.lock_point(d, near=zero)
    zeros = pull_zeros(quiet.pull, d)
    if not isinstance(quiet_start, bool):
        raise ValueError(f"quiet_start must be True or False: {quiet_start!r}")
    kick_acts = bool(kick_cycles) and (kick_start == 0 or quiet_start)
    acting = pull_zeros(quiet.kick, d, shift_s=quiet.kick_zero_s) if kick_acts else zeros
    unstable = [r["e_s"] for r in acting if not r["stable"]]
    stable = [r["e_s"] for r in zeros if r["stable"] and abs(m.wrap(r["e_s"] - e_before, m.T0)) > m.T0 / 4]
    other = min(stable, key=lambda z: abs(m.wrap(z - e_before - m.T0 / 2, m.T0))) if stable else None
    before_ps = e_before * 1e12
    other_ps = None if other is None else other * 1e12
    rows = []
    n_phases = int(math.ceil(m.T0 / step - 1e-9))
    for k in range(n_phases):
        phase = k * step
        osc = m.Oscillator(quiet, bank, code, theta_s=e_before)
        osc.step(True, bank, code)                       # a cycle in lock before the loss
        if abs(m.wrap(osc.e - e_before, m.T0)) > 1e-15:
            raise ValueError(f"the tank does not hold its lock at e_before = {before_ps:.2f} ps at the held codes")
        for _ in range(loss_cycles):
            osc.step(False, bank, during, ref=False)     # the reference lost: no pulse, free-running
        osc.shift_reference(phase)                       # the reference back `phase` later
        e_acting = osc.e
        if quiet_start and kick_cycles:
            ahead = copy.deepcopy(osc)
            for _ in range(kick_start):
                ahead.step(False, bank, code)            # the edges the hold leaves without a pulse
            e_acting = ahead.e
        row = {"phase_s": phase, "e_return_s": osc.e, "excluded": excluded(e_acting, unstable, ex),
               "zero": None, "cycles": None, "cycles_20": None, "cycles_40": None, "cycles_other": None}
        rows.append(row)
        if row["excluded"]:
            continue
        e = []
        for i in range(window):
            e.append(osc.e * 1e12)                       # the phase this cycle's pulse meets
            if kick_start <= i < kick_start + kick_cycles:
                osc.step(False, bank, code, kick=True)   # the kick's pulse (RELOCK)
            elif quiet_start and kick_cycles and i < kick_start:
                osc.step(False, bank, code)              # no pulse: the switch held off
            else:
                osc.step(True, bank, code)
        same = measure(e, before_ps, tol_ps)
        if same["relocked"]:
            row["zero"] = "same"
            row["cycles"] = same["cycles"]
            row["cycles_20"] = measure(e, before_ps, NEAR_PS[0])["cycles"]
            row["cycles_40"] = measure(e, before_ps, NEAR_PS[1])["cycles"]
            continue
        there = measure(e, other_ps, tol_ps) if other_ps is not None else None
        if there is None or not there["relocked"]:
            raise ValueError(f"the model alone from the returning phase {phase * 1e12:.2f} ps (first pulse at "
                             f"e = {row['e_return_s'] * 1e12:.2f} ps) settled at neither lock point within "
                             f"{window} cycles (at e = {same['e_final_ps']:.2f} ps)")
        row["zero"] = "other"
        row["cycles_other"] = there["cycles"]
    kept = [r for r in rows if not r["excluded"]]
    same_rows = [r for r in kept if r["zero"] == "same"]
    other_rows = [r for r in kept if r["zero"] == "other"]
    if not same_rows:
        raise ValueError("no returning phase of the grid ends at the zero the tank left")
    # the worst; among equal counts, the phase nearest an unstable zero (the slowest in the limit)
    worst = max(same_rows, key=lambda r: (r["cycles"], -min(abs(m.wrap(r["e_return_s"] - u, m.T0))
                                                             for u in unstable)))
    over = sum(1 for r in kept if r["zero"] == "other" or r["cycles"] > limit)
    out = {"d_s": d, "e_before_s": e_before, "other_s": other, "zeros": zeros, "unstable_s": unstable,
           "kick_cycles": int(kick_cycles), "kick_start": int(kick_start), "quiet_start": quiet_start,
           "acting_zeros": acting,
           "step_s": step, "loss_cycles": int(loss_cycles), "loss_code": during, "limit": int(limit), "tol_ps": tol_ps,
           "phases": len(kept), "excluded": len(rows) - len(kept), "same": len(same_rows),
           "other": len(other_rows), "worst": worst["cycles"], "worst_phase_s": worst["phase_s"],
           "worst_e_return_s": worst["e_return_s"], "over_limit": over, "share_over_limit": over / len(kept),
           "slowest_other_phase_s": None, "slowest_other_e_return_s": None, "slowest_other_cycles": None,
           "rows": rows}
    if other_rows:
        slow = max(other_rows, key=lambda r: (r["cycles_other"], -min(abs(m.wrap(r["e_return_s"] - u, m.T0))
                                                                       for u in unstable)))
        out.update(slowest_other_phase_s=slow["phase_s"], slowest_other_e_return_s=slow["e_return_s"],
                   slowest_other_cycles=slow["cycles_other"])
    return out


INJECTIONS = ("inj", "kick", None)   # held_phase's schedule: the switch's pulse, the kick's, none


def held_phase(params: m.Params, bank: int, code: float, zero_s: float, phase_s: float,
               loss_cycles: int = LOSS_CYCLES, schedule=(), window: int = MODEL_WINDOW,
               loss_code: float | None = None) -> dict:
    """One returning phase of held_grid's loop, with the returning pulses given one a cycle: the
    model alone (noise off) locked at the zero zero_s with the codes held (bank, code), a locked
    cycle, loss_cycles cycles with no reference, the reference back phase_s later, then `window`
    cycles whose pulses are schedule[i] ("inj" the switch's, "kick" the kick's, None no pulse) for
    i < len(schedule) and the switch's after it (the sequencer's SLOW). loss_code: as held_grid's
    (the DAC code during the loss; None: the held code). held_grid's kick_start and kick_cycles are
    the schedule ["inj"] * kick_start + ["kick"] * kick_cycles.
    Returns {"e_ps" (the phase each pulse meets, from the first returning one, ps), "e_before_s",
    "e_return_s", "d_s"}. ValueError: a garbled input, a schedule entry outside INJECTIONS, a kick
    without params.kick, or a tank that does not hold its lock at the held codes."""
    if not isinstance(params, m.Params):
        raise ValueError("params must be an onilck.model.Params")
    if isinstance(bank, bool) or int(bank) != bank or not 0 <= int(bank) < 64:
        raise ValueError(f"the bank code must be an integer 0..63: {bank!r}")
    bank = int(bank)
    code = _number("the DAC code", code)
    zero = _number("the zero", zero_s)
    phase = _number("the returning phase", phase_s)
    during = code if loss_code is None else _number("the DAC code during the loss", loss_code)
    for name, v, least in (("loss_cycles", loss_cycles, 0), ("window", window, 1)):
        if isinstance(v, bool) or not isinstance(v, (int, np.integer)) or v < least:
            raise ValueError(f"{name} must be an integer of at least {least}: {v!r}")
    if isinstance(schedule, (str, bytes)) or not hasattr(schedule, "__iter__"):
        raise ValueError(f"the schedule must be a list of {INJECTIONS}: {schedule!r}")
    schedule = list(schedule)
    if any(k not in INJECTIONS for k in schedule):
        raise ValueError(f"a schedule entry is not one of {INJECTIONS}: {schedule!r}")
    if "kick" in schedule and params.kick is None:
        raise ValueError("the schedule has the kick's pulses, but the parameters have no kick")
    if len(schedule) > window:
        raise ValueError(f"the schedule ({len(schedule)} cycles) is longer than the window ({window})")
    quiet = dataclasses.replace(params, det_sigma_s=0.0, walk_s=0.0)
    d = quiet.drift_s(quiet.law.f_hz(bank, code))
    e_before = quiet.pull.lock_point(d, near=zero)
    osc = m.Oscillator(quiet, bank, code, theta_s=e_before)
    osc.step(True, bank, code)                           # a cycle in lock before the loss
    if abs(m.wrap(osc.e - e_before, m.T0)) > 1e-15:
        raise ValueError(f"the tank does not hold its lock at e_before = {e_before * 1e12:.2f} ps at the held codes")
    for _ in range(loss_cycles):
        osc.step(False, bank, during, ref=False)         # the reference lost: no pulse, free-running
    osc.shift_reference(phase)                           # the reference back `phase` later
    e_return = osc.e
    e = []
    for i in range(window):
        e.append(osc.e * 1e12)                           # the phase this cycle's pulse meets
        kind = schedule[i] if i < len(schedule) else "inj"
        osc.step(kind == "inj", bank, code, kick=kind == "kick")
    return {"e_ps": e, "e_before_s": e_before, "e_return_s": e_return, "d_s": d}


def distribution(grid: dict) -> dict:
    """The held-codes relock's spread over the grid's phases that end at the same zero: for cycles
    (to within 3 ps), cycles_20 and cycles_40 each, min, median, 90th and 99th percentile and max,
    and the share of kept phases at the other zero."""
    rows = [r for r in grid["rows"] if not r["excluded"] and r["zero"] == "same"]
    if not rows:
        raise ValueError("no phase of the grid ends at the same zero")
    out = {"phases": grid["phases"], "same": len(rows), "other_share": grid["other"] / grid["phases"]}
    for key in ("cycles", "cycles_20", "cycles_40"):
        v = np.array([r[key] for r in rows], dtype=float)
        out[key] = {"min": float(v.min()), "median": float(np.median(v)), "p90": float(np.percentile(v, 90)),
                    "p99": float(np.percentile(v, 99)), "max": float(v.max())}
    return out


# ---------------------------------------------------------------------------------------------
# The logic's phases and the row
# ---------------------------------------------------------------------------------------------

def logic_phases(grid: dict, spread_s, slots: tuple[int, int] = (0, 8)) -> tuple[list[float], list]:
    """The logic's returning phases and their targets: spread_s (at least 32, targets None: the
    phase as given) and then the grid's worst at the same zero and its slowest to the other zero
    (when any phase ends there), at the divider slots `slots` (whole tank periods), each with the
    phase its first returning pulse must meet (the grid's e_return_s) as its target."""
    spread = [_number("a spread phase", p) for p in spread_s]
    if len(spread) < 32:
        raise ValueError(f"the logic runs the whole sequence on at least 32 phases, not {len(spread)}")
    phases, targets = list(spread), [None] * len(spread)
    picks = [(grid["worst_phase_s"], grid["worst_e_return_s"])]
    if grid.get("slowest_other_phase_s") is not None:
        picks.append((grid["slowest_other_phase_s"], grid["slowest_other_e_return_s"]))
    for (phase, target), slot in zip(picks, slots):
        phases.append(int(slot) * m.T0 + _number("the grid's phase", phase))
        targets.append(_number("the grid's returning e", target))
    return phases, targets


def row(grid: dict, logic_cycles) -> dict:
    """The relock row: the worse of the grid's worst (the model alone, codes held, same zero) and the
    logic's worst over its phases. logic_cycles: one a phase, an integer, or None where the logic
    did not relock (an error: the figure has no value then). Returns {"cycles", "grid_worst",
    "logic_worst", "from": "grid" or "logic"}."""
    g = grid.get("worst") if isinstance(grid, dict) else None
    if isinstance(g, bool) or not isinstance(g, (int, np.integer)) or g < 0:
        raise ValueError(f"the grid gave no worst: {g!r}")
    if isinstance(logic_cycles, (str, bytes)) or not hasattr(logic_cycles, "__iter__"):
        raise ValueError(f"the logic's cycles must be a list: {logic_cycles!r}")
    cyc = list(logic_cycles)
    if not cyc:
        raise ValueError("the logic ran no returning phase")
    missing = [k for k, c in enumerate(cyc) if c is None]
    if missing:
        raise ValueError(f"the logic did not relock (back within {TOL_PS:g} ps of its phase before the "
                         f"loss for good) at {len(missing)} of {len(cyc)} returning phases: {missing}")
    if any(isinstance(c, bool) or not isinstance(c, (int, np.integer)) or c < 0 for c in cyc):
        raise ValueError(f"the logic's cycles are not all non-negative integers: {cyc!r}")
    lw = int(max(cyc))
    return {"cycles": max(int(g), lw), "grid_worst": int(g), "logic_worst": lw,
            "from": "grid" if g > lw else "logic"}
