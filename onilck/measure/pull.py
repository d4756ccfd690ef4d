"""The pull scans of the switch and the kick, with their free run (run_pull).

The tank with its loads and its injection driven by pulse_gen from the reference (about 50 ohm of
rppd, 100 ps edges, inj_en or kick_en high, trim at ZMID), in runs of pulses about SPACING tank
periods apart, and the free run (pulse_gen replaced by a kit inverter holding inj low, as its output
does between pulses), as long as the longest pulsed run. A pulsed run stops before each reference
edge and places it from the tank's own last zero crossing, period and reference-to-centre delay, so
that the pulse centre lands at its target arrival; its stops, its end among them, are on a node that
holds the run's time, which sets no breakpoint (placement_control). The switch's pull is taken as
periodic in half a tank period (model.PullCurve.fold): every sample counts at its phase and half a
period on. The coarse run (COARSE_PULSES = 7 on a uniform grid over the period: the first lands where
it may, with no delay known yet, and the rest are placed at whole sevenths of the period after it; an
odd count, so that folded the 7 fall on 7 phases T0/14 apart) gives the pol = 0 zero's first arrival
(the folded chords' zero nearest the tank's rising zero crossing) and the placement's fixed offset
(placement_offset); the dense run (every pulse placed, the first from the coarse run's delay) spreads
DENSE_PULSES = 6 over +-DENSE_HALF_S of that estimate. If the zero fell where the fit's window
(+-FIT_HALF_S of the folded scan's zero: model.PullCurve.fit_window) holds fewer than two samples on
a side or fewer than six in all, a further dense run of EXTRA_PULSES goes on the short side of the
zero as the scan so far gives it (extra_targets), at most EXTRA_RUNS times; still short, the fit
fails. The kick's scans go the same way unfolded (one stable zero): KICK_COARSE_PULSES over the whole
period, KICK_DENSE_PULSES about its zero. A pulse's shift is the change, from the window before it to
the window before the next pulse, of the pulsed tank's rising zero crossings against the free run's
at the same count; its arrival is its centre's time after the (shifted) free run's rising zero
crossing. The curve is model.PullCurve.from_scan, folded, with a cubic fit over +-FIT_HALF_S of the
pol = 0 zero, which stands at the other zero, exactly half a period away, too; the rest of the period
stands as sampled (linearly interpolated). The free run also gives the period, h and the buffer's
delay from the tank's falling crossing to clk_out's falling edge; the pulsed runs give ref to the
pulse centre. The divider run (onilck/measure/divider.py) runs beside the dense one."""

from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from .. import meas
from .. import model as m
from ..ngspice import Run
from . import common as c
from . import divider
from .common import (INJ_LOW, LOOP_CELLS, TANK_CELLS, MeasurementFailed, div2_line, frequency_from_crossings, instance,
                     next_after, read_raw, subckt_ports, tank_nets, tran_lines, trim_nets)

COARSE_PULSES = 7                               # reference edges of the coarse pulsed run, on a
                                                # uniform grid over the period; odd: folded by half a
                                                # period (model.PullCurve.fold) the 7 fall on 7
                                                # phases T0/14 = 35.7 ps apart (11 unfolded were 45 ps
                                                # apart: notes/model-pull-fold.md)
DENSE_PULSES = 6                                # the dense run's, about the pol = 0 zero only (the
                                                # fit needs degree + 3 = 6 near the zero; folded, they
                                                # stand at the other zero too)
EXTRA_RUNS = 2                                  # further dense runs at most, when the fit's window
                                                # is short of samples on a side (extra_targets)
EXTRA_PULSES = 3                                # the pulses of each, on the short side
DENSE_HALF_S = 25e-12                           # the dense run's pulses over a0_est +- this
KICK_COARSE_PULSES = 8                          # the kick's coarse run: a uniform grid over the whole
                                                # period (its curve is not folded: one stable zero)
KICK_DENSE_PULSES = 6                           # the kick's dense run, over its zero estimate +- DENSE_HALF_S
FIT_HALF_S = 40e-12                             # the pull curve's fit takes the samples within this
                                                # of the zero: the dense run's, placed +-DENSE_HALF_S
                                                # about the coarse chord's zero, which the curve's
                                                # bend puts up to about 15 ps off (8.4 ps at typical,
                                                # the 7-pulse grid on 59474e0's circuit; at slow with
                                                # the switch's wider pulse a +-20 ps run and a +-30 ps
                                                # fit left one sample below the zero:
                                                # notes/model-pull-fit-window.md)
SPACING = 16                                    # tank periods between pulses (about): the loop's own,
                                                # so that a pulse's whole aftermath (the amplitude and
                                                # phase relax over more than ten periods) is in its shift
T_FIRST = 5e-9                                  # the first reference edge of the pulsed runs
STEP_PULL = 5e-12                               # 100 steps a tank period (see docs/model.md)
WINDOW = (4, 1)                                 # phase window: crossings from 4 to 1 periods before a pulse


def pulse_centres(ref_rise, inj_rise, inj_fall, max_delay: float = 2e-9) -> tuple[np.ndarray, np.ndarray]:
    """(centre, width) of the pulse after each reference edge: the mean and the difference of inj's
    first rising and next falling crossing after the edge."""
    r = np.asarray(ref_rise, dtype=float)
    up = r + next_after(r, inj_rise, max_delay)
    down = up + next_after(up, inj_fall, max_delay)
    return 0.5 * (up + down), down - up


def pull_scan(free_rise, pulsed_rise, centres, period: float,
              window: tuple[int, int] = WINDOW) -> tuple[np.ndarray, np.ndarray, float]:
    """Arrivals and shifts of a train of pulses, from the pulsed run's rising zero crossings against
    the free run's (the same tank, the same start, no pulses).

    Before each pulse, the pulsed tank is the free run shifted by S: S is the mean, over the crossings
    from window[0] to window[1] periods before the pulse, of (pulsed crossing - free crossing of the
    same count); the counts are matched by nearest time after the shift found so far (a pulse moves
    the tank by less than half a period). A pulse's shift is S before the next pulse (or, for the
    last, the same window one pulse spacing later) minus S before it (positive: the tank delayed).
    Its arrival is its centre's time after the shifted free run's last rising crossing before it.
    Returns (arrivals, shifts, S before the first pulse)."""
    free = np.asarray(free_rise, dtype=float)
    pulsed = np.asarray(pulsed_rise, dtype=float)
    c = np.asarray(centres, dtype=float)
    if c.size < 2 or free.size < 8 or pulsed.size < 8:
        raise MeasurementFailed("too few crossings or pulses for a pull scan")
    if (np.diff(c) <= 0).any():
        raise MeasurementFailed("pulse centres not increasing")
    spacing = float(np.median(np.diff(c)))
    marks = np.append(c, c[-1] + spacing)
    shift_so_far = 0.0
    levels = []
    for t in marks:
        lo, hi = t - window[0] * period, t - window[1] * period
        sel = pulsed[(pulsed >= lo) & (pulsed < hi)]
        if sel.size < max(2, window[0] - window[1] - 1):
            raise MeasurementFailed(f"only {sel.size} pulsed crossings in the window before {t:.4g} s")
        k = np.clip(np.searchsorted(free, sel - shift_so_far), 1, free.size - 1)
        nearest = np.where(np.abs(free[k] - (sel - shift_so_far)) < np.abs(free[k - 1] - (sel - shift_so_far)),
                           free[k], free[k - 1])
        offsets = sel - nearest
        if (np.abs(offsets - shift_so_far) > period / 2).any():
            raise MeasurementFailed("a crossing moved by half a period or more: counts cannot be matched")
        shift_so_far = float(np.mean(offsets))
        levels.append(shift_so_far)
    levels = np.asarray(levels)
    shifts = np.diff(levels)
    arrivals = []
    for t, s in zip(c, levels[:-1]):
        before = free[free + s <= t]
        if before.size == 0:
            raise MeasurementFailed("a pulse before the free run's first crossing")
        arrivals.append(t - (before[-1] + s))
    arrivals = np.asarray(arrivals)
    if (arrivals < 0).any() or (arrivals > 1.5 * period).any():
        raise MeasurementFailed("arrival outside the tank period")
    return arrivals, shifts, float(levels[0])


def coarse_targets(period: float, pulses: int = COARSE_PULSES) -> list[float]:
    """The coarse run's targets, placed relative to its first pulse (pulsed_body with
    relative=True): the first's target 0 (s after a rising zero crossing; with no delay known yet it
    lands where it may, its delay later), the others' offsets after the first's landing, j/pulses of
    the period (j = 1 ..): the run's pulses on a uniform grid over the whole period, wherever the
    first lands. An odd count: folded by half a period (model.PullCurve.fold) the grid falls on
    `pulses` distinct phases, period / (2 pulses) apart, twice as dense as unfolded; an even count
    would fold onto half as many."""
    if int(pulses) != pulses or pulses < 3:
        raise MeasurementFailed(f"a coarse run needs at least 3 pulses, not {pulses!r}")
    return [0.0] + [j / pulses * period for j in range(1, int(pulses))]


def landed_targets(targets_s, first_delay_s: float, period: float, dpc_init: float = 0.0) -> list[float]:
    """Where the pulses of a relative run (pulsed_body with relative=True) were aimed, as absolute
    arrivals (s after a rising zero crossing, in the deck's frame, within the period): the first
    pulse lands its measured reference-to-centre delay first_delay_s after its target, less the
    delay it was placed with (dpc_init), and the others targets_s[j] after it."""
    t = [float(x) for x in targets_s]
    for name, v in (("the first pulse's delay", first_delay_s), ("period", period), ("dpc_init", dpc_init)):
        if not math.isfinite(v):
            raise MeasurementFailed(f"{name} is not finite")
    if len(t) < 2 or not all(math.isfinite(x) for x in t):
        raise MeasurementFailed("a relative run's targets are missing or not finite")
    base = t[0] + first_delay_s - dpc_init
    return [base % period] + [(base + x) % period for x in t[1:]]


def extra_targets(window: dict, period: float, pulses: int = EXTRA_PULSES, half: float = FIT_HALF_S) -> list[float]:
    """Arrival targets (s after a rising zero crossing, in [0, period)) of a further dense run when
    the fit's window is short (window: model.PullCurve.fit_window of the scan so far, not ok): the
    zero fell where the dense run left one side of it short. `pulses` on the short side of the
    refined zero estimate window["a0_s"] (the folded scan's chord zero, which the dense samples
    around it now give), at 0.2 to 0.7 of half from it: inside the fit's window with 0.3 half to
    spare for the placement's error. The short side: the one with fewer than two samples (before
    first), else, with two on each side and fewer than the fit needs in all, the side with fewer
    (before on a tie). MeasurementFailed on a window that is not short, or garbled."""
    try:
        a0, before, after, need = (float(window["a0_s"]), int(window["before"]), int(window["after"]),
                                   int(window["need"]))
    except (KeyError, TypeError, ValueError):
        raise MeasurementFailed(f"a fit window without its zero and counts: {window!r}") from None
    if not math.isfinite(a0) or min(before, after) < 0 or need < 4:
        raise MeasurementFailed(f"a garbled fit window: {window!r}")
    if before >= 2 and after >= 2 and before + after >= need:
        raise MeasurementFailed("the fit's window is not short: no further run to place")
    if int(pulses) != pulses or pulses < 1:
        raise MeasurementFailed(f"a further dense run needs at least one pulse, not {pulses!r}")
    if before < 2:
        side = -1.0
    elif after < 2:
        side = 1.0
    else:
        side = -1.0 if before <= after else 1.0
    return [float((a0 + side * x * half) % period) for x in np.linspace(0.2, 0.7, int(pulses))]


def dense_targets(a0_est: float, period: float, pulses: int = DENSE_PULSES,
                  half: float = DENSE_HALF_S) -> list[float]:
    """Arrival targets of the dense run: `pulses` evenly over a0_est +- half (every pulse placed,
    the first from the coarse run's delay), wrapped into the period."""
    if not (math.isfinite(a0_est) and pulses >= 2):
        raise MeasurementFailed(f"no zero-pull estimate to place the dense run on: {a0_est!r}")
    return [float((a0_est + x) % period) for x in np.linspace(-half, half, pulses)]


def placement_offset(arrivals, targets_s, period: float, max_spread: float = 10e-12) -> float:
    """How much later than its target a placed pulse lands, as the reduction reads its arrival: the
    mean of (arrival - target), wrapped to half a period, over the placed pulses (both lists without
    the run's unplaced first pulse). The deck places each pulse from the pulsed tank's last zero
    crossing and a delay measured at the reference's and inj's vdd/2 points, which differs from the
    arrival's reference (the free run's crossing shifted) by a fixed amount; the dense run's targets
    are corrected by it. MeasurementFailed if the offsets spread by more than max_spread."""
    a = np.asarray(arrivals, dtype=float)
    t = np.asarray(targets_s, dtype=float)
    if a.size != t.size or a.size < 2 or not (np.isfinite(a).all() and np.isfinite(t).all()):
        raise MeasurementFailed("placement offset: arrivals and targets missing or of unequal length")
    d = m.wrap_array(a - t, period)
    if np.ptp(d) > max_spread:
        raise MeasurementFailed(f"the placed pulses landed {d.min() * 1e12:.1f} to {d.max() * 1e12:.1f} ps "
                                "from their targets: the placement is not a fixed offset")
    return float(np.mean(d))


RUN_SLACK_S = 1e-9      # a pulsed run's end beyond the latest its last pulse's shift window can end (run_end)


def run_end(pulses: int, period: float) -> float:
    """The end of a pulsed run of `pulses`, and of the free run for the longest of them. The last
    pulse's shift is read one pulse spacing after it, up to WINDOW[1] periods before that (pull_scan);
    placement_control puts the first reference edge within a period after T_FIRST - 0.1 ns and each
    next edge 15.5 to 16.5 periods after the one before (the first edge at least 0.2 ns after the stop
    SPACING - 0.5 periods after it), and the pulse's centre comes D_pc (0.23 to 0.41 ns at the three
    corners) after its edge. So the last window ends before T_FIRST - 0.1 ns + D_pc + pulses
    (SPACING + 0.5) periods; the run ends RUN_SLACK_S beyond T_FIRST + pulses (SPACING + 0.5)
    periods, about 1.4 periods after that window. (Until this bound, the runs went on to T_FIRST +
    (pulses + 0.5) (SPACING + 1) periods, 4.5 to 5.3 ns more, in which nothing was read but the free
    run's period, h and buffer delay, which are means over the whole run.)"""
    return T_FIRST + int(pulses) * (SPACING + 0.5) * float(period) + RUN_SLACK_S


FREE_SPAN = 8.5   # the free run's length in pulse spacings of SPACING + 1 periods after T_FIRST (free_end)


def free_end(period: float) -> float:
    """The free run's end: T_FIRST + FREE_SPAN (SPACING + 1) periods, 77.2 ns at 2 GHz. Its period, h
    and buffer delay (reduce_free) are means over the run from T_FIRST / 2 to two periods before its
    end, so its length is part of what they are: it keeps the length it had when the pulsed runs
    ran half a spacing and a period a pulse longer and it covered the kick's 8-pulse coarse run
    (T_FIRST + 8.5 (SPACING + 1) periods), at the loop bench too. A run of 7 ppm shorter period
    there (the free run cut to the longest pulsed run's run_end, 72 ns) moved no Params figure by
    more than 0.01 ps or 0.01 % and the logic's cold start around the model by 1.3 us
    (notes/bench-cost-model-loop.md); it covers every pulsed run's shift windows (run_end) with
    about 9 ns to spare."""
    return T_FIRST + FREE_SPAN * (SPACING + 1) * float(period)


RUN_CLOCK = "Vrun_t run_t 0 PWL(0 0 1 1)"      # the run's time as a voltage (1 V a second, no load)
END_MARGIN_S = 1e-9                             # tran's stop beyond a pulsed run's end (never reached)


def placement_control(targets_s: list[float], period_est: float, tstop: float, vdd: float,
                      dpc0: float | None = None, relative: bool = False,
                      write: str = "pull.raw v(outp) v(outn) v(inj) v(ref)", node: str = "inj") -> list[str]:
    """The .control script of a pulsed run (pulsed_body): one transient that stops before each
    reference edge, places the edge by `alter` of Vrefs's PWL from the tank's last rising zero
    crossing of v(outp) - v(outn), its period and the reference-to-centre delay (v(ref) to the
    centre of v(inj)), and resumes; after the last pulse it stops at tstop, the run's end, and
    writes the raw file.

    Every stop is on the value of run_t (RUN_CLOCK, the run's time as a voltage), never on `time`,
    and the run ends at a stop (its vectors up to the first point past tstop), never at tran's own
    stop time, END_MARGIN_S later. ngspice makes `stop when time > t` a breakpoint at t (the six
    digits the script writes); after it the accepted points step 0.5, 1, 2 and 4 ps and then
    STEP_PULL, on the 0.1 ps lattice of six-digit times less the rounding of the additions (about
    2e-21 s after 15 ns). A final time of six digits then fell on a point in one run of 50, about
    2e-21 s after it: ngspice drops a breakpoint that close, but not the final one; it stepped the
    2e-21 s, where Newton's iteration did not converge, and the run ended "Timestep too small; time
    = (the final time) ... trouble with node vdiv_rst#branch" (notes/model-pull-scan-range.md). A
    stop on a node's value sets no breakpoint: the run pauses at the first time point past it,
    wherever that falls. MeasurementFailed on targets that are missing or not finite, a period or
    an end that is not finite and positive, an end before the pulses. node: the pulse's node (inj,
    the switch's; kick, the kick's), whose centre is placed."""
    try:
        tg = [float(x) for x in targets_s]
        per, end, v = float(period_est), float(tstop), float(vdd)
    except (TypeError, ValueError):
        raise MeasurementFailed(f"a pulsed run's targets, period, end or supply are garbled: {targets_s!r}, "
                                f"{period_est!r}, {tstop!r}, {vdd!r}") from None
    if not tg or not all(math.isfinite(x) for x in tg):
        raise MeasurementFailed(f"a pulsed run needs finite targets, not {targets_s!r}")
    for name, x in (("period", per), ("end", end), ("supply", v)):
        if not (math.isfinite(x) and x > 0):
            raise MeasurementFailed(f"a pulsed run's {name} is {x!r}")
    if dpc0 is not None and not math.isfinite(float(dpc0)):
        raise MeasurementFailed(f"a pulsed run's first delay is {dpc0!r}")
    pulses = len(tg)
    if end < T_FIRST + pulses * (SPACING + 0.5) * per:
        raise MeasurementFailed(f"a pulsed run of {pulses} pulses {per * 1e12:.1f} ps apart cannot end at "
                                f"{end:g} s")
    half = v / 2
    ctl = [".control", "set num_threads=1"]
    names = ["k", "per", "dpc", "tnow", "cb", "tg", "n", "tr", "t1", "t2", "t3", "t4", "tnext", "vv",
             "base", "bset", "dpci"]
    ctl += [f"let {name} = 0" for name in names]
    ctl += [f"let per = {per:.6g}", f"let vv = {v:g}", f"let tgt = vector({pulses})"]
    ctl += [f"let tgt[{k}] = {x:.6g}" for k, x in enumerate(tg)]
    if dpc0 is not None:
        ctl += [f"let dpc = {float(dpc0):.6g}", f"let dpci = {float(dpc0):.6g}"]
    ctl += [f"stop when v(run_t) > {T_FIRST - 0.3e-9:.6g}",
            f"tran {STEP_PULL:g} {end + END_MARGIN_S:.6g} 0 {STEP_PULL:g}",
            f"while const.k < {pulses}",
            "  let vd = v(outp) - v(outn)",
            "  meas tran mx when vd=0 rise=LAST",
            "  let const.cb = mx - 4.5*const.per",
            "  meas tran mb when vd=0 rise=1 from=$&const.cb",
            "  let const.per = (mx - mb)/4",
            "  if const.k > 0",
            f"    meas tran mr when v(ref)={half:g} rise=LAST",
            f"    meas tran mi when v({node})={half:g} rise=LAST",
            f"    meas tran mf when v({node})={half:g} fall=LAST",
            "    let const.dpc = (mi + mf)/2 - mr",
            *(["    if const.bset < 1",
               "      let const.base = const.tgt[0] + const.dpc - const.dpci",
               "      let const.bset = 1",
               "    end"] if relative else []),
            "  end",
            "  let const.tnow = time[length(time)-1]",
            "  let const.tg = mx + const.base + const.tgt[const.k] - const.dpc",
            "  let const.n = ceil((const.tnow + 0.2n - const.tg)/const.per)",
            "  let const.tr = const.tg + const.n*const.per",
            "  let const.t1 = const.tr + 100p",
            "  let const.t2 = const.tr + 3n",
            "  let const.t3 = const.tr + 3.1n",
            "  let const.t4 = const.tnow + 0.1n",
            f"  alter @vrefs[pwl] = [ 0 0 $&const.t4 0 $&const.tr 0 $&const.t1 $&const.vv $&const.t2 $&const.vv "
            f"$&const.t3 0 {end + END_MARGIN_S + 1e-9:.6g} 0 ]",
            '  echo "placed $&const.k at $&const.tr period $&const.per delay $&const.dpc"',
            f"  let const.tnext = const.tr + {SPACING - 0.5}*const.per - 0.2n",
            f"  if const.k > {pulses - 2}",
            f"    let const.tnext = {end:.6g}",
            "  end",
            "  delete all",
            "  stop when v(run_t) > $&const.tnext",
            "  let const.k = const.k + 1",
            "  resume",
            "end",
            f"write {write}", ".endc"]
    return ctl


def pulsed_body(run: Run, bank: int, dac: int, targets_s: list[float], period_est: float, tstop: float,
                dpc0: float | None = None, relative: bool = False, pulse: str = "inj") -> str:
    """The tank with its loads, its injection driven by pulse_gen from the reference (100 ps edges
    behind about 50 ohm of rppd; inj_en high, trim at ZMID, no divider reset). The run stops before
    each reference edge and places the edge from the tank's own last rising zero crossing and
    period, and from the reference-to-pulse-centre delay (the pulse before's, or dpc0 for the first
    pulse: without it the first pulse, placed without a delay, lands where it may), so that the
    pulse's centre lands at its target arrival targets_s[k] (s after a rising zero crossing); then it
    goes on. With relative, targets_s[k] for k >= 1 are offsets after the first pulse's landing
    (targets_s[0] plus its measured delay less the one it was placed with: landed_targets).
    len(targets_s) edges, about SPACING periods apart; the run ends at tstop, by a stop
    (placement_control). pulse: "inj" (the switch's pulses: inj_en high, kick_en low) or "kick"
    (the kick's: kick_en high, inj_en low), the node whose pulses are placed and written to the raw
    file as v(inj) or v(kick). Writes pull.raw."""
    vdd = run.vdd
    if pulse not in ("inj", "kick"):
        raise MeasurementFailed(f"a pulsed run's pulse is inj or kick, not {pulse!r}")
    ctl = placement_control(targets_s, period_est, tstop, vdd, dpc0, relative,
                            write=f"pull.raw v(outp) v(outn) v({pulse}) v(ref)", node=pulse)
    pg = subckt_ports(c.netlist_text(run, "pulse_gen"), "pulse_gen")
    zn, zsrc = trim_nets(m.ZMID)
    # the reference starts high and falls at 1 ns: pulse_gen takes inj_en on the reference's
    # falling edge, so the first rising edge needs a falling one before it
    lines = tank_nets(bank, dac, vdd) + [
        "* the reference: 100 ps edges behind about 50 ohm of rppd; its rising edges are placed by",
        "* the .control script below while the run is stopped",
        f"Vrefs refs 0 PWL(0 {vdd:g} 1n {vdd:g} 1.1n 0 {tstop + END_MARGIN_S + 1e-9:.6g} 0)",
        "Xrs refs ref 0 rppd w=4u l=0.6u",
        f"Vinj_en inj_en 0 {vdd if pulse == 'inj' else 0:g}",
        f"Vkick_en kick_en 0 {vdd if pulse == 'kick' else 0:g}",
        "Vdiv_rst div_rst 0 0",
        *zsrc,
        instance("Xpg", "pulse_gen", pg, {"ref": "ref", "inj_en": "inj_en", "kick_en": "kick_en",
                                          "inj_hold": "0", "div_rst": "div_rst", "inj": "inj", "kick": "kick",
                                          "refd": "refd", "div_rstb": "drstb",
                                          "vdd": "vdd", "vss": "0", **zn}),
        div2_line(run, "drstb" if "div_rstb" in pg else "vdd"),
        "* the run's time as a voltage, for the .control script's stops (placement_control)",
        RUN_CLOCK,
        ".ic v(outp)={vdd+0.025} v(outn)={vdd-0.025}", ".options method=trap"]
    return "\n".join(lines + ctl)


def free_body(run: Run, bank: int, dac: int, tstop: float) -> str:
    """The free run of the pulsed runs' tank: inj held low by a kit inverter in place of pulse_gen
    (whose output holds it low between pulses). Writes pull.raw."""
    lines = tank_nets(bank, dac, run.vdd) + INJ_LOW + [div2_line(run, "vdd")]
    return "\n".join(lines + tran_lines(STEP_PULL, tstop, "pull.raw v(outp) v(outn) v(clk_out)"))


def reduce_free(path: Path, vdd: float) -> dict:
    """From the free run: its rising crossings, the period, h (the falling crossing's time after the
    rising one) and the buffer's delay (the tank's falling crossing to clk_out's falling edge at
    vdd/2), over the cycles after T_FIRST / 2 (the start-up is over)."""
    r = read_raw(path, ["v(outp)", "v(outn)", "v(clk_out)"])
    t = r["time"]
    vd = r["v(outp)"] - r["v(outn)"]
    rise = meas.crossings(t, vd, 0.0, "rise")
    fall = meas.crossings(t, vd, 0.0, "fall")
    t0 = T_FIRST / 2
    period = 1 / frequency_from_crossings(rise, t0)
    end = t[-1] - 2 * period
    half = float(np.mean(next_after(rise[(rise >= t0) & (rise < end)], fall, period)))
    clk_fall = meas.crossings(t, r["v(clk_out)"], vdd / 2, "fall")
    d_buf = float(np.mean(next_after(fall[(fall >= t0) & (fall < end)], clk_fall, period)))
    return {"rise": rise, "period_s": period, "half_s": half, "d_buf_s": d_buf}


def reduce_pulsed(path: Path, vdd: float, free_rise, period: float, pulses: int, node: str = "inj") -> dict:
    r = read_raw(path, ["v(outp)", "v(outn)", f"v({node})", "v(ref)"])
    t = r["time"]
    rise = meas.crossings(t, r["v(outp)"] - r["v(outn)"], 0.0, "rise")
    ref = meas.crossings(t, r["v(ref)"], vdd / 2, "rise")
    if ref.size != pulses:
        raise MeasurementFailed(f"the pulsed run holds {ref.size} reference edges, not {pulses}")
    centres, widths = pulse_centres(ref, meas.crossings(t, r[f"v({node})"], vdd / 2, "rise"),
                                    meas.crossings(t, r[f"v({node})"], vdd / 2, "fall"))
    arrivals, shifts, s0 = pull_scan(free_rise, rise, centres, period)
    return {"arrivals": arrivals, "shifts": shifts, "s0": s0, "d_pc": centres - ref,
            "width": widths}


def run_pull(run: Run, submit, law: m.CapLaw, point: tuple[int, int], tag: str = "", log=None,
              with_kick: bool = True) -> dict:
    """The point's decks: the free run and the coarse pulsed run side by side, then the dense run
    (placed from the folded coarse run's zero-pull estimate and delay) beside the divider run, and
    while the fit's window is short of samples (model.PullCurve.fit_window) up to EXTRA_RUNS further
    dense runs on its short side (extra_targets). submit(name, fn, *args) starts one on the pool and
    returns its future. Returns their reductions."""
    say = log or (lambda *a: None)
    period_est = 1 / law.f_hz(*point)

    def length(pulses: int) -> float:
        return run_end(pulses, period_est)

    tstop = free_end(period_est)
    if tstop < length(max(COARSE_PULSES, DENSE_PULSES, EXTRA_PULSES, KICK_COARSE_PULSES, KICK_DENSE_PULSES)):
        raise MeasurementFailed("the free run ends before the longest pulsed run")

    def pulsed(name, targets_s, dpc0, relative=False, pulse="inj"):
        sub = c.sub_run(run, name)
        (sub.folder / "pull.raw").unlink(missing_ok=True)
        sub.simulate("pull", pulsed_body(run, *point, targets_s, period_est, length(len(targets_s)), dpc0,
                                         relative, pulse), levels=["osc"], cells=LOOP_CELLS)
        return sub.folder / "pull.raw"

    def free_run():
        sub = c.sub_run(run, "free" + tag)
        (sub.folder / "pull.raw").unlink(missing_ok=True)
        sub.simulate("pull", free_body(run, *point, tstop), levels=["osc"], cells=TANK_CELLS)
        return reduce_free(sub.folder / "pull.raw", run.vdd)

    coarse_tg = coarse_targets(period_est)
    kick_tg = coarse_targets(period_est, KICK_COARSE_PULSES)
    f_free = submit("free" + tag, free_run)
    f_coarse = submit("pull_coarse" + tag, pulsed, "pull_coarse" + tag, coarse_tg, None, True)
    f_kick = submit("kick_coarse" + tag, pulsed, "kick_coarse" + tag, kick_tg, None, True, "kick") if with_kick else None
    free = f_free.result()
    period = free["period_s"]
    coarse = reduce_pulsed(f_coarse.result(), run.vdd, free["rise"], period, COARSE_PULSES)
    a0_est, _ = m.PullCurve.chord_zero(coarse["arrivals"], coarse["shifts"], period)   # folded
    aimed = landed_targets(coarse_tg, float(coarse["d_pc"][0]), period)
    offset = placement_offset(coarse["arrivals"], aimed, period)
    dpc0 = float(np.mean(coarse["d_pc"]))
    f_div = submit("div" + tag, divider.measure, run, point, tag)
    dense_tg = dense_targets(a0_est - offset, period)
    f_dense = submit("pull_dense" + tag, pulsed, "pull_dense" + tag, dense_tg, dpc0)
    kick_scans = []
    if with_kick:
        # the kick's dense run, placed from its coarse run's zero (one stable zero: the scan unfolded)
        kick_coarse = reduce_pulsed(f_kick.result(), run.vdd, free["rise"], period, KICK_COARSE_PULSES, "kick")
        kzeros = m.PullCurve.chord_zeros(kick_coarse["arrivals"], kick_coarse["shifts"], period)
        if len(kzeros) != 1:
            raise MeasurementFailed(f"the kick's coarse scan rises through zero {len(kzeros)} times a period, "
                                    "not once")
        k_aimed = landed_targets(kick_tg, float(kick_coarse["d_pc"][0]), period)
        k_offset = placement_offset(kick_coarse["arrivals"], k_aimed, period)
        k_dpc0 = float(np.mean(kick_coarse["d_pc"]))
        kick_dense_tg = dense_targets(kzeros[0][0] - k_offset, period, KICK_DENSE_PULSES)
        f_kdense = submit("kick_dense" + tag, pulsed, "kick_dense" + tag, kick_dense_tg, k_dpc0, False, "kick")
        kick_scans = [kick_coarse, reduce_pulsed(f_kdense.result(), run.vdd, free["rise"], period,
                                                 KICK_DENSE_PULSES, "kick")]
        # as the switch's: while the kick's fit window is short, further runs on its short side
        for k in range(EXTRA_RUNS):
            window = kick_window(np.concatenate([sc["arrivals"] for sc in kick_scans]),
                                 np.concatenate([sc["shifts"] for sc in kick_scans]), period, FIT_HALF_S)
            if window["ok"]:
                break
            extra_tg = [(t - k_offset) % period for t in extra_targets(window, period)]
            say(f"params: the kick's {window['message']}: a further run of {len(extra_tg)} kick pulses on the "
                f"short side of its zero estimate {window['a0_s'] * 1e12:.2f} ps")
            name = f"kick_extra{k + 1}" + tag
            f_extra = submit(name, pulsed, name, extra_tg, k_dpc0, False, "kick")
            kick_scans.append(reduce_pulsed(f_extra.result(), run.vdd, free["rise"], period, len(extra_tg), "kick"))
    scans = [coarse, reduce_pulsed(f_dense.result(), run.vdd, free["rise"], period, len(dense_tg))]
    windows = []
    for k in range(EXTRA_RUNS + 1):
        arrivals = np.concatenate([sc["arrivals"] for sc in scans])
        shifts = np.concatenate([sc["shifts"] for sc in scans])
        window = m.PullCurve.fit_window(arrivals, shifts, period, FIT_HALF_S)
        windows.append({key: window[key] for key in ("a0_s", "before", "after", "ok")})
        if window["ok"] or k == EXTRA_RUNS:
            break      # short after EXTRA_RUNS: from_scan fails with the window's message
        extra_tg = [(t - offset) % period for t in extra_targets(window, period)]
        say(f"params: {window['message']}: a further dense run of {len(extra_tg)} pulses on the short "
            f"side of the zero estimate {window['a0_s'] * 1e12:.2f} ps")
        name = f"pull_extra{k + 1}" + tag
        f_extra = submit(name, pulsed, name, extra_tg, dpc0)
        scans.append(reduce_pulsed(f_extra.result(), run.vdd, free["rise"], period, len(extra_tg)))
    div_out = f_div.result()
    for sc in scans + kick_scans:
        if abs(sc["s0"]) > 1e-12:
            raise MeasurementFailed(f"the pulsed run differs from the free run by {sc['s0']:.3g} s "
                                    "before its first pulse")
    # phases in the tank's own period, mapped onto T0 (the model's period) in proportion
    curve = m.PullCurve.from_scan(arrivals * m.T0 / period, shifts, m.T0, fit_half_s=FIT_HALF_S * m.T0 / period)
    a0 = curve.arrival0_s * period / m.T0
    d_pc = float(np.mean(np.concatenate([sc["d_pc"] for sc in scans])))
    kick = kick_from_scans(kick_scans, period, a0, d_pc) if with_kick else None
    return {"free": free, "div": div_out, "scans": scans, "arrivals": arrivals, "shifts": shifts,
            "curve": curve, "a0": a0, "a0_est": a0_est, "placement_offset": offset, "period": period,
            "fit_windows": windows, "d_pc": d_pc,
            "width": float(np.mean(np.concatenate([sc["width"] for sc in scans]))), "kick": kick}


def kick_window(arrival_s, shift_s, period: float, half: float = FIT_HALF_S, degree: int = m.FIT_DEGREE) -> dict:
    """The kick's fit window (model.PullCurve.from_kick_scan's rule: degree + 3 samples within half
    of the unfolded scan's one chord zero, two on each side), in the form extra_targets takes:
    {"a0_s", "before", "after", "need", "ok", "message"}. MeasurementFailed unless the scan rises
    through zero exactly once a period."""
    a = np.asarray(arrival_s, dtype=float)
    s = np.asarray(shift_s, dtype=float)
    zeros = m.PullCurve.chord_zeros(a, s, period)
    if len(zeros) != 1:
        raise MeasurementFailed(f"the kick's scan rises through zero {len(zeros)} times a period, not once")
    a0 = zeros[0][0]
    x = m.wrap_array(a - a0, period)
    near = np.abs(x) <= half
    before, after = int((x[near] < 0).sum()), int((x[near] > 0).sum())
    need = int(degree) + 3
    ok = bool(near.sum() >= need and before >= 2 and after >= 2)
    return {"a0_s": float(a0), "before": before, "after": after, "need": need, "ok": ok,
            "message": f"{int(near.sum())} scan samples within {half * 1e12:.0f} ps of the zero ({before} before, "
                       f"{after} after it); the fit needs {need}, two on each side"}


def kick_from_scans(kick_scans: list[dict], period: float, a0_s: float, d_pc_s: float) -> dict:
    """The kick's curve and its zero in the switch's phase, from its scans (reduce_pulsed of the
    kick's runs: arrivals of the kick's pulse centre after a rising zero crossing, shifts, and each
    pulse's reference-to-centre delay d_pc) and the switch's zero-pull arrival a0_s and mean delay
    d_pc_s at the same point. For one reference edge the kick's pulse comes delta = d_pc(kick) -
    d_pc_s after the switch's, so at the switch's phase e (its pulse at a0 + e) the kick meets the
    tank at a0 + e + delta and pulls P_kick(e - (a_k0 - a0 - delta)): kick_zero = a_k0 - a0 - delta,
    wrapped, in the tank's period, mapped onto T0 in proportion as the switch's phases are.
    Returns {"curve" (model.PullCurve.from_kick_scan on T0, fitted near its zero), "zero_s" (T0),
    "arrival0_s", "delta_s", "d_pc_s", "width_s" (the tank's own period), "arrivals", "shifts"}."""
    arrivals = np.concatenate([sc["arrivals"] for sc in kick_scans])
    shifts = np.concatenate([sc["shifts"] for sc in kick_scans])
    curve = m.PullCurve.from_kick_scan(arrivals * m.T0 / period, shifts, m.T0,
                                       fit_half_s=FIT_HALF_S * m.T0 / period)
    ak0 = curve.arrival0_s * period / m.T0
    d_pc_k = float(np.mean(np.concatenate([sc["d_pc"] for sc in kick_scans])))
    delta = d_pc_k - float(d_pc_s)
    zero = m.wrap((ak0 - float(a0_s) - delta) * m.T0 / period, m.T0)
    return {"curve": curve, "zero_s": zero, "arrival0_s": ak0, "delta_s": delta, "d_pc_s": d_pc_k,
            "width_s": float(np.mean(np.concatenate([sc["width"] for sc in kick_scans]))),
            "arrivals": arrivals, "shifts": shifts}
