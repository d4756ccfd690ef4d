"""The loop bench's continuation: from the codes the model's calibration reached, the corner's whole
transistor loop deck with a phase step, its figures, and the model on the same step.

1. The preset's DAC comes from the transistors' own free-running frequency, where the product's
   zero calibration (ZCAL, whose DAC loop settles with no drift on the reference) leaves it: the
   code at which the tank runs at 16 f_ref. Transients of the tank (onilck.tank's deck, at the
   loop deck's 5 ps steps: trap's frequency error depends on the step) started near their steady
   state measure it: a start run of 8 ns at the calibration's code measures the tail's level and
   the charge that the tank's start pumps into vtune, and each check starts with the tail there and
   vtune that much below where it starts, so that it lands where the DAC holds it, and the
   frequency is settled within 10 ns (58 ns in all). The check at the calibration's code gives the
   law's scale there, the law's estimate of the code for 16 f_ref, and the checks at the two whole
   codes either side of it (the calibration's code, when it is one of them, is not run again;
   PRESET_CHECKS_MAX more at most) bracket 16 f_ref; the fraction (DAC_FRAC, 1/2^8 LSB) is read on
   the line between them (the sigma-delta's dither averages the two codes), and the preset's
   residual, preset_df_ppm, is that line's frequency at the preset code less 16 f_ref, relative. The
   law is scaled once more to that frequency at the preset code for the model's runs. vtune starts
   at the DAC's DC output for the preset code, moved by what the tank's swing moves it at its whole
   code's check.
2. The reference's first edge is placed so that the first pulse meets the tank ERROR_S early (or
   late, whichever the model pulls in more slowly) against that lock point: the tank's phase comes
   from the start run (the loop deck's first 4 ns from the same presets, with no reference edge),
   carried on at the preset's frequency. The run's length is what the model needs to settle from
   there to within SETTLE_TOL_S, plus the LAST cycles of the figures. The run reports the start's
   error as it met it (start_from_lock_ps: the first pulse's offset from the settled one).
   Steps 1 and 2's presets and start run are prepare's (a Preset), which the loop bench's relock
   run (onilck/looprelock.py) starts from too.
3. The deck runs (onilck.loopdeck), and its figures are taken over the last LAST cycles (the tank's
   stress also over the whole run, the start included; div_refd_ps, the locked div edge less the
   refd edge the detector samples it with, their mean over those cycles); the
   transistors' phase response (the tank's advance over its settled phase at each reference edge) is
   compared with the model's, run from the same first error with the DAC codes the logic drove.
"""

from __future__ import annotations

import dataclasses
import math
import resource
import sys

import numpy as np

from . import loopdeck, tank
from . import model as m
from .ngspice import Run
from .measure.pull import WINDOW

ERROR_S = 100e-12        # the start's phase error: 100 ps from the lock point, inside the quarter
                         # tank period (125 ps) within which the switch pulls the tank back to the
                         # zero it started from rather than on to the other one
SETTLE_TOL_S = 0.5e-12   # settled: within this of the final phase, for good
MARGIN = 1               # cycles beyond the model's settling (to within SETTLE_TOL_S of its final
                         # phase), before the LAST of the figures: the transistor loop settles as the
                         # model does to within the agreement row's 10 % (notes/ci-budget.md)
MAX_CYCLES = 60
# the check transient of the tank at the calibrated codes, at the loop deck's time step. From a
# plain start the tank's first cycles pump some mV into vtune (3.4 mV at typical) and kick the bias
# through the tail, and vtune takes about 100 ns to settle back through the DAC's filter, the
# frequency with it (notes/loop-vtune-preset.md): the check ran 150 ns (200 cycles settled, 90
# measured). Now a start run (CHECK_START_NS, from the plain start) measures the tail's level at its
# end and vtune's rise (its mean over the run's last 40 % against its value at t = 0), and the check
# starts with the tail preset there and vtune preset that rise below its start: within 10 ns the
# frequency is within 5 ppm of its settled value, and the check measures cycles 20 to 110
# (notes/loop-check-start.md). The check's mean vtune over its last 40 % against the DAC's DC output
# at its code is the shift under the tank's swing that the loop deck's preset carries.
CHECK_START_NS = 8.0
CHECK_SETTLE = 20
CHECK_CYCLES = 90
CHECK_TSTOP_NS = 58.0


def settle_cycles(params: m.Params, bank: int, dac: float, e_ss: float, error: float) -> int | None:
    """Reference cycles the model takes from e_ss + error to within SETTLE_TOL_S of e_ss for good;
    None when it settles elsewhere (beyond the unstable zero, at the pull curve's other stable zero)."""
    quiet = dataclasses.replace(params, det_sigma_s=0.0, walk_s=0.0)
    osc = m.Oscillator(quiet, bank, dac, theta_s=e_ss + error)
    track = []
    for _ in range(400):
        track.append(osc.e)
        osc.step(True, bank, dac)
    final = track[-1]
    if abs(m.wrap(final - e_ss, m.T0)) > 10 * SETTLE_TOL_S:
        return None
    outside = [n for n, e in enumerate(track) if abs(m.wrap(e - final, m.T0)) > SETTLE_TOL_S]
    return (outside[-1] + 1) if outside else 0


def model_response(params: m.Params, bank: int, dacs, e_ss: float, adv0: float, f_scale: float = 1.0):
    """The model's advance over its own settled phase at each cycle, from adv0 at the first, with the
    DAC codes the logic drove (one a cycle)."""
    quiet = dataclasses.replace(params, det_sigma_s=0.0, walk_s=0.0)
    osc = m.Oscillator(quiet, bank, float(dacs[0]), theta_s=e_ss + adv0)
    theta = []
    for dac in dacs:
        theta.append(osc.theta)
        osc.step(True, bank, float(dac))
    theta = np.asarray(theta)
    settled = float(np.mean(theta[-loopdeck.LAST:]))
    return theta - settled


def fractional_code(params: m.Params, bank: int, dac: int, f_meas: float, ztrim: int, bits: int):
    """The DAC code (integer, fraction in 1/2^bits) where the measured tank drifts d = P(z(ztrim)):
    the point the drift tracker settles at. The law's local gain carries f_meas to it."""
    d_target = params.pull(params.zero_s(ztrim))
    f_target = m.N / (m.N / m.F0 - d_target)
    gain = params.law.gain_hz_per_lsb(bank, dac)
    if not gain > 0:
        raise ValueError(f"the law's DAC gain at bank {bank}, code {dac} is {gain:.3g} Hz/LSB")
    code = dac + (f_target - f_meas) / gain
    if not 0 <= code <= 127:
        raise ValueError(f"the settled DAC code {code:.2f} lies outside 0..127")
    whole = int(math.floor(code))
    frac = int(round((code - whole) * 2 ** bits))
    if frac == 2 ** bits:
        whole, frac = whole + 1, 0
    return whole, frac, code


PRESET_CHECKS_MAX = 4   # check transients beyond the first at most, to bracket 16 f_ref between two
                        # whole DAC codes: one when the law's estimate lands next to the calibration's
                        # code (typical, commit 464aac4), three when the law's gain is a third low
                        # there and the estimate lands on the far side of a whole code (slow, 464aac4:
                        # 630 kHz a code measured against the law's 417)


def law_code(law: m.CapLaw, bank: int, f_target: float, start: float) -> float:
    """The DAC code at which the law gives f_target at this bank: Newton's steps on its local gain
    from start, within 0..127."""
    code = float(start)
    for _ in range(6):
        gain = law.gain_hz_per_lsb(bank, code)
        if not gain > 0:
            raise ValueError(f"the law's DAC gain at bank {bank}, code {code:.2f} is {gain:.3g} Hz/LSB")
        code = min(max(code + (f_target - law.f_hz(bank, code)) / gain, 0.0), 127.0)
    return code


def bracket_target(measured: dict, measure, estimate: float, target: float, max_new: int,
                   lo: int = 0, hi: int = 127) -> tuple[int, float, float]:
    """The whole code w (lo <= w < hi) with target between f(w) and f(w + 1), f measured on the
    transistors: measured maps codes to frequencies already run; measure(code) runs another (it is
    stored in measured), at most max_new of them. The search starts at floor(estimate) and steps a
    code at a time the way the two measured frequencies point. Fails on a flat or non-monotone f,
    a target outside the codes' range, or more runs than max_new."""
    new = 0

    def f(code: int) -> float:
        nonlocal new
        if code not in measured:
            if new >= max_new:
                raise ValueError(f"16 f_ref is not bracketed after {max_new} more check runs "
                                 f"(codes run: {sorted(measured)})")
            measured[code] = float(measure(code))
            new += 1
        value = measured[code]
        if not math.isfinite(value):
            raise ValueError(f"the frequency at code {code} is {value!r}")
        return value

    if not math.isfinite(estimate) or not math.isfinite(target):
        raise ValueError("the estimate and the target must be finite")
    w = min(max(int(math.floor(estimate)), lo), hi - 1)
    seen = set()
    while True:
        f_w, f_w1 = f(w), f(w + 1)
        if f_w1 == f_w:
            raise ValueError(f"the frequency does not move from code {w} to {w + 1}")
        x = (target - f_w) / (f_w1 - f_w)
        if 0 <= x <= 1:
            return w, f_w, f_w1
        seen.add(w)
        w += 1 if x > 1 else -1
        if not lo <= w <= hi - 1:
            raise ValueError(f"{target / 1e9:.6g} GHz lies outside the DAC's codes {lo} to {hi}")
        if w in seen:
            raise ValueError(f"the frequency is not monotone about code {w}")


def preset_fraction(w: int, f_w: float, f_w1: float, target: float, bits: int) -> tuple[int, int, float]:
    """The preset (whole, fraction in 1/2^bits) nearest target on the line between f(w) and
    f(w + 1) (the mean frequency of the sigma-delta's dither between the two codes), and the
    frequency there. Fails when target is not between them."""
    x = (target - f_w) / (f_w1 - f_w)
    if not 0 <= x <= 1:
        raise ValueError(f"{target:.6g} Hz is not between {f_w:.6g} and {f_w1:.6g} Hz")
    frac = int(round(x * 2 ** bits))
    f_preset = f_w + frac / 2 ** bits * (f_w1 - f_w)
    if frac == 2 ** bits:
        w, frac = w + 1, 0
    return w, frac, f_preset


@dataclasses.dataclass
class Preset:
    """What the loop deck starts from (prepare): the model's params with the law scaled to the
    transistors' frequency at the preset code, the codes (the DAC's whole code and fraction), the
    preset code in LSB, the transistors' frequency there, the lock point e_ss at the zero, the
    zero-pull arrivals (of the pol = 0 zero for first_ref_edge, of the lock's zero for
    injection_offset), the preset voltages, the tank's last rising zero crossing in the start run,
    the check transient whose vtune gives the swing shift, and what was found on the way."""
    params: m.Params
    codes: loopdeck.Codes
    code: float
    f_preset: float
    preset_df_ppm: float
    e_ss: float
    zero_s: float
    arrival0: float
    arrival_lock: float
    ic: dict
    t_cross: float
    check: dict
    found: dict


def prepare(run_: Run, params: m.Params, codes: loopdeck.Codes, frac_bits: int = 8,
            zero_s: float = 0.0) -> Preset:
    """Steps 1 and the start of 2 of the module's docstring: the preset's DAC from the transistors'
    free-running frequency (the check transients), the law scaled to it, the lock point at the zero
    zero_s (with codes.pol its polarity select), the preset voltages and the start run (the tank's
    phase after its start). Shared by the loop bench's step (run) and its relock run
    (onilck/looprelock.py)."""
    found = {}
    tank_run = dataclasses.replace(run_, folder=run_.folder / "loop_tank")
    step_ps = loopdeck.TSTEP_MAX * 1e12
    pre = tank.point(tank_run, codes.bank, codes.dac, tstop_ns=CHECK_START_NS, step_ps=step_ps,
                     period_max_ns=1.0 / tank.F_FLOOR_GHZ, name=f"start_b{codes.bank}_d{codes.dac}")
    rise = pre["vtune_v"] - pre["vtune_start_v"]
    found["check_vtune_rise_mv"] = rise * 1e3
    found["check_tail_v"] = pre["tail_end_v"]
    # the preset's DAC where the transistors' free-running frequency is 16 f_ref, as the zero
    # calibration (ZCAL) leaves it: the check at the calibration's code, the law's estimate of the
    # code for 16 f_ref from there, and checks at the whole codes either side of it (the first
    # check's code counts as one of them when it is), from the same start run's tail and vtune rise
    checks: dict[int, dict] = {}
    cpu0 = _child_cpu_s()

    def check_at(dac: int) -> float:
        vt_ic = pre["vtune_start_v"] - rise
        if dac != codes.dac:     # the operating point's vtune at that code, less the same rise
            vt_ic += loopdeck.vtune_dc(run_, dac) - loopdeck.vtune_dc(run_, codes.dac)
        checks[dac] = tank.point(tank_run, codes.bank, dac, tstop_ns=CHECK_TSTOP_NS, step_ps=step_ps,
                                 settle=CHECK_SETTLE, cycles=CHECK_CYCLES, tail_v=pre["tail_end_v"],
                                 vtune_ic=vt_ic)
        return checks[dac]["fghz"] * 1e9

    f_meas = check_at(codes.dac)
    found["f_tank_ghz"] = f_meas / 1e9
    found["f_law_ghz"] = params.law.f_hz(codes.bank, codes.dac) / 1e9
    law = dataclasses.replace(params.law, scale=params.law.scale * f_meas / params.law.f_hz(codes.bank, codes.dac))
    params = dataclasses.replace(params, law=law)
    try:     # the former preset, for the record: where the model's drift tracker settles
        found["dac_model_tracker"] = fractional_code(params, codes.bank, codes.dac, f_meas, codes.ztrim, frac_bits)[2]
    except ValueError as error:
        found["dac_model_tracker"] = f"none: {error}"
    estimate = law_code(params.law, codes.bank, m.F0, codes.dac)
    found["dac_law_estimate"] = estimate
    measured = {codes.dac: f_meas}
    w, f_w, f_w1 = bracket_target(measured, check_at, estimate, m.F0, PRESET_CHECKS_MAX)
    whole, frac, f_preset = preset_fraction(w, f_w, f_w1, m.F0, frac_bits)
    code = whole + frac / 2 ** frac_bits
    found["f_tank_at_codes_ghz"] = {k: round(v / 1e9, 7) for k, v in sorted(measured.items())}
    found["preset_checks"] = f"{len(checks)} check transients of {CHECK_TSTOP_NS:g} ns ({len(checks) - 1} for the preset), " \
                             f"{_child_cpu_s() - cpu0:.1f} core-seconds with their vtune operating points"
    found["dac_gain_measured_hz_per_lsb"] = f_w1 - f_w
    found["dac_gain_law_hz_per_lsb"] = params.law.gain_hz_per_lsb(codes.bank, w + 0.5)
    found["dac_preset"] = code
    found["f_preset_ghz"] = f_preset / 1e9
    preset_df_ppm = (f_preset / m.F0 - 1) * 1e6
    check_dac = whole             # the check whose vtune gives the swing shift (w or w + 1: both run)
    # the law once more, to the transistors' frequency at the preset code
    law = dataclasses.replace(params.law, scale=params.law.scale * f_preset / params.law.f_hz(codes.bank, code))
    params = dataclasses.replace(params, law=law)
    check = checks[check_dac]
    codes = dataclasses.replace(codes, dac=whole, dac_frac=frac)
    d = params.drift_s(params.law.f_hz(codes.bank, code))
    e_ss = params.pull.lock_point(d, near=zero_s)
    found["zero_ps"] = zero_s * 1e12
    found["e_ss_ps"] = e_ss * 1e12
    # the zero-pull arrival of the pol = 0 zero in the tank's own period (first_ref_edge takes the
    # lock zero through e_ss), and that of the zero the run locks at (injection_offset)
    arrival0 = params.pull.arrival0_s / (m.T0 * f_preset)
    arrival_lock = (params.pull.arrival0_s + zero_s) / (m.T0 * f_preset)
    # vtune's preset: the DAC's DC output at the run's code (whole and fraction), moved by what the
    # tank's swing moves it at the check's code (the check's settled mean against the DC output there)
    v_dc = loopdeck.vtune_dc(run_, whole)
    swing_shift = check["vtune_v"] - loopdeck.vtune_dc(run_, check_dac)
    vt = v_dc + swing_shift
    if frac:
        vt += frac / 2 ** frac_bits * (loopdeck.vtune_dc(run_, whole + 1) - v_dc)
    found["vtune_dc_v"], found["vtune_swing_shift_v"], found["vtune_preset_v"] = v_dc, swing_shift, vt
    ic = loopdeck.start_ic(run_, codes, vt)
    # the tank's phase after its start: the deck's own first 4 ns with no reference edge (the start
    # run), its last rising zero crossing carried on at the preset's frequency
    start = loopdeck.simulate(run_, codes, 0, ic, t_ref0=1.0, name="loop_start", tstop=loopdeck.START_RUN_S)
    t_cross = loopdeck.start_crossing(start)
    found["start_crossing_ns"] = t_cross * 1e9
    return Preset(params=params, codes=codes, code=code, f_preset=f_preset, preset_df_ppm=preset_df_ppm,
                  e_ss=e_ss, zero_s=zero_s, arrival0=arrival0, arrival_lock=arrival_lock, ic=ic,
                  t_cross=t_cross, check=check, found=found)


def run(run_: Run, params: m.Params, centre_s: float, codes: loopdeck.Codes, frac_bits: int = 8,
        zero_s: float = 0.0) -> dict:
    """The loop bench's transistor run and comparison, about the stable zero zero_s of the pull curve
    (the one the model's calibration locked at, with codes.pol its polarity select). Returns the
    figures and what was found on the way (printed on stderr by the bench)."""
    pre = prepare(run_, params, codes, frac_bits, zero_s)
    found, params, codes, code = pre.found, pre.params, pre.codes, pre.code
    f_preset, preset_df_ppm, e_ss, ic = pre.f_preset, pre.preset_df_ppm, pre.e_ss, pre.ic
    arrival0, arrival_lock, t_cross = pre.arrival0, pre.arrival_lock, pre.t_cross
    # the start's error on the side from which the model settles sooner, of those from which it
    # comes back to the zero it left: the switch's curve is not symmetric about its stable zero (its
    # unstable zeros lie about 85 to 95 ps above it and 150 to 165 ps below), and a start 100 ps on
    # the near side lies within some 15 ps of the unstable zero there, where the time to leave it
    # grows without bound as the start nears it: a comparison there reads where the model puts that
    # zero, not the loop's pull-in (notes/loop-agreement-phase-window.md)
    sides = [(n, s) for s in (1, -1) if (n := settle_cycles(params, codes.bank, code, e_ss, s * ERROR_S)) is not None]
    if not sides:
        raise ValueError(f"from {ERROR_S * 1e12:.0f} ps either way the model settles at another zero")
    n_settle, sign = min(sides)
    found["start_error_ps"] = sign * ERROR_S * 1e12
    found["settle_cycles_model"] = n_settle
    cycles = 1 + n_settle + MARGIN + loopdeck.LAST    # one unpulsed cycle first
    if cycles > MAX_CYCLES:
        raise ValueError(f"the model needs {n_settle} cycles to settle from {ERROR_S * 1e12:.0f} ps: "
                         f"more than the deck's {MAX_CYCLES}")
    found["cycles"] = cycles
    # the first pulse is the second reference edge's (loopdeck.DIVIDER_RESET_IC)
    t_ref0 = loopdeck.first_ref_edge(t_cross, f_preset, arrival0, centre_s + m.T_REF, e_ss + sign * ERROR_S)
    found["t_ref0_ns"] = t_ref0 * 1e9
    r = loopdeck.simulate(run_, codes, cycles, ic, t_ref0)
    figures = loopdeck.figures(r, run_.vdd)
    figures["preset_df_ppm"] = preset_df_ppm
    # the locked div edge against the refd edge that samples it, over the same last cycles (a figure
    # of the run, not a row: it tells whether the divider's release took the detector's slot)
    div_refd = loopdeck.div_refd(r, run_.vdd)
    figures["div_refd_ps"] = float(np.mean(div_refd)) * 1e12
    found["div_refd_pp_ps"] = float(np.ptp(div_refd)) * 1e12
    # the tank's device stress: over the locked window (oxide_max_v, junction_fwd_v) and over the
    # whole run from t = 0, the start from the presets and the pull-in included (..._run_v); the
    # device, the node pair and the time of each worst go to stderr as comment lines
    locked = loopdeck.stress(r, *loopdeck.locked_window(r, run_.vdd))
    whole_run = loopdeck.stress(r, float(r["time"][0]), float(r["time"][-1]))
    figures["oxide_max_v"], figures["junction_fwd_v"] = locked["oxide_max_v"], locked["junction_fwd_v"]
    figures["oxide_max_run_v"], figures["junction_fwd_run_v"] = whole_run["oxide_max_v"], whole_run["junction_fwd_v"]
    found["stress"] = [stress_line(name, s, kind) for name, s, kind in
                       (("oxide_max_v", locked, "oxide"), ("oxide_max_run_v", whole_run, "oxide"),
                        ("junction_fwd_v", locked, "junction"), ("junction_fwd_run_v", whole_run, "junction"))]
    # the phase response from the first pulse on (the second reference edge's), the tank's phase read
    # before each pulse as the pull scan reads it (params.WINDOW: the crossings 4 to 1 periods
    # before it), the model's e; the crossing under a pulse, which the pulse moves by more than its
    # net shift, is not read (notes/loop-agreement-phase-window.md)
    centres = loopdeck.pulse_centres(r["time"], r["v(xtop.inj)"], run_.vdd)
    delays = loopdeck.delays_before_pulses(r["time"], r["v(ref)"], r["v(xtop.outp)"], r["v(xtop.outn)"],
                                           centres, run_.vdd, 1 / f_preset, WINDOW)
    adv_tr = loopdeck.advance_steps(delays)
    dacs = loopdeck.dac_codes(r, run_.vdd)[1:1 + adv_tr.size]
    if dacs.size != adv_tr.size:
        raise ValueError(f"{adv_tr.size} pulses but {dacs.size} DAC codes after the first reference edge")
    found["first_error_ps"] = -adv_tr[0] * 1e12
    adv_model = model_response(params, codes.bank, dacs, e_ss, adv_tr[0])   # the sigma-delta codes as driven
    figures["agree_pct"] = loopdeck.agreement_pct(adv_tr, adv_model[:adv_tr.size])
    pulses = loopdeck.injection_offset(r["time"], r["v(xtop.outp)"], r["v(xtop.outn)"], r["v(xtop.inj)"],
                                       run_.vdd, arrival_lock, last=None)
    if pulses.size < loopdeck.LAST:
        raise ValueError(f"{pulses.size} whole pulses in the run, fewer than {loopdeck.LAST}")
    offset = pulses[-loopdeck.LAST:]
    figures["inj_offset_ps"] = float(np.mean(offset)) * 1e12
    # the start's phase error as the run met it: the first pulse's offset from the settled one
    found["start_from_lock_ps"] = float(pulses[0] - np.mean(offset)) * 1e12
    found["inj_offset_pp_ps"] = float(np.ptp(offset)) * 1e12
    found["adv_tr_ps"] = np.round(adv_tr * 1e12, 2).tolist()
    found["adv_model_ps"] = np.round(adv_model * 1e12, 2).tolist()
    return {"figures": figures, "found": found}


def stress_line(name: str, s: dict, kind: str) -> str:
    """One stress figure's comment line: its value, the devices and node pair of its worst, and when."""
    return (f"# {name} = {s[kind + '_max_v' if kind == 'oxide' else kind + '_fwd_v']:.4f} V: "
            f"{s[kind + '_device']} ({s[kind + '_pair'].replace('-', ' to ', 1)}) at {s[kind + '_t'] * 1e9:.3f} ns")


def _child_cpu_s() -> float:
    """CPU seconds (user and system) of this process's finished children: the ngspice runs."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def report(found: dict) -> None:
    for k, v in found.items():
        if k == "stress":
            for line in v:
                print(line, file=sys.stderr)
        else:
            print(f"loop: {k} = {v}", file=sys.stderr)
