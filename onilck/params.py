"""The model's parameters measured at one corner: measure(run) -> onilck.model.Params.

Every number comes from a short simulation made here, at the run's corner, of the cells as the run
reads them (outside signoff circuits/*.sp and benches/corners/CORNER.spice; under signoff $SIGNOFF_NETLIST
and $SIGNOFF_HEADER). No constant is taken from another run, and nothing is kept for one: every
deck is a new ngspice run in this run's folder. Each measured quantity has its own module in
onilck/measure/, with its decks and their reductions:

- caps.py, the small-signal caps (one AC deck with alter): the tank's fixed and bank capacitances,
  the coil's pi model, the varactor's small-signal table and the DAC's time constant;
- varactor.py, the varactor's large-signal law (len(VAR_CODES) transients of the tank at one bank,
  in one ngspice process a worker) at the bank the logic's bank search would end on at SEARCH_DAC
  (search_bank on the caps deck's law);
- where the pull is measured (here): the logic's calibration on that law (the benches pass
  `locate`, which runs the logic's cold start around the model with provisional_params), else the
  law's prediction (predict_landing); the pull, free and divider decks run at that bank and the
  nearest whole DAC code. The benches compare it with the calibration on the measured Params and
  scan once more at the landing if it differs (remeasure_pull);
- pull.py, the pull scans of the switch and the kick (the coarse and dense pulsed runs, their
  further runs where the fit's window is short, and the free run they are read against), which also
  give the period, h, the buffer's delay and ref to the pulse centre;
- divider.py, the divider run: the divider's delay from clk_out's falling edge to div's rise;
- trim.py, the trim run: ztrim_step_s and ref to refd at ZMID;
- detector.py, the detector's own offset and the bracket of its bisection (det_sigma_s).

Each deck's wall and CPU seconds go to stderr as it ends (onilck/ngspice.py) and, summed by the
deck's folder, to the record (record["seconds"], record["cpu_seconds"], record["decks"]).

The detector's zero z0_s (how early div is against its designed position when bb flips, at trim
code ZMID) follows from those delays: with the tank at the zero-pull point its rising zero crossing
comes a0 before the pulse centre, its falling crossing h after that, clk_out falls D_buf later and
div rises D_div after that; refd rises D_refd after ref, and bb flips with div early by the
detector's offset:
    z0 = wrap(offset + D_pc - a0 + h + D_buf + D_div - D_refd, T0),
taken within half a tank period: the divider's alignment is assumed to put div in the slot
nearest refd.

What is not measured here and stands as an explicit placeholder: walk_s (the tank's phase random
walk over one reference cycle), WALK_PLACEHOLDER_S, until onilck/noise.py gives the oscillator's
noise. All figures are from the schematic (estimated wire loads).
"""

from __future__ import annotations

import concurrent.futures
import dataclasses
import math
import re
import time
from pathlib import Path

import numpy as np

from . import model as m
from . import ngspice
from .measure.caps import measure as measure_caps
from .measure.common import MeasurementFailed
from .measure.detector import measure as measure_pd
from .measure.pull import run_pull
from .measure.trim import ZTRIM_PLACEHOLDER_S, has_trim
from .measure.trim import measure as measure_trim
from .measure.varactor import (LAW_CHECK_BANKS, VAR_CODES, c_var_resolution, chain, large_signal_varactor,
                               law_resolution, measure_point)
from .ngspice import ROOT, Run
from .ngspice import deck_pool

PROVISIONAL_KICK_S = 60e-12                     # provisional_params' kick: a sine over one tank period
PROVISIONAL_PULL_S = 20e-12                     # provisional_params' sine over half a tank period (slope 0.50 at its zeros)
DAC_TOL = 4                                     # the model's landing within this many DAC codes of the
                                                # scanned point (same bank): no second scan


WALK_PLACEHOLDER_S = 20e-15   # PLACEHOLDER for walk_s, not a measured figure: no oscillator noise
# is simulated here yet (onilck/noise.py gives it when it lands); 20 fs rms a reference cycle is an
# order of magnitude chosen here, nothing more.


PLACEHOLDERS = {"walk_s": "no oscillator noise simulated yet (onilck/noise.py): walk_s is "
                          f"WALK_PLACEHOLDER_S = {WALK_PLACEHOLDER_S:g} s"}


def detector_zero(d_pc: float, d_refd: float, a0: float, half: float, d_buf: float, d_div: float,
                  offset: float, period: float = m.T0) -> float:
    """z0: how early div is against its designed position when bb flips (see the module's docstring),
    within half a tank period (the divider's alignment puts div in the slot nearest refd)."""
    for name, v in (("d_pc", d_pc), ("d_refd", d_refd), ("a0", a0), ("half", half), ("d_buf", d_buf),
                    ("d_div", d_div), ("offset", offset)):
        if not math.isfinite(v):
            raise MeasurementFailed(f"{name} is not finite")
    return m.wrap(offset + d_pc - a0 + half + d_buf + d_div - d_refd, period)


def choose_point(law: m.CapLaw, f_target: float = m.F0, dac_range=(16, 112)) -> tuple[int, int]:
    """The bank nearest f_target at DAC 64, and the DAC code there nearest f_target (in dac_range):
    the middle-DAC point that the pull was scanned at before the landing (kept for the record)."""
    bank = min(range(64), key=lambda b: abs(law.f_hz(b, 64) - f_target))
    dac = min(range(dac_range[0], dac_range[1] + 1), key=lambda d: abs(law.f_hz(bank, d) - f_target))
    return bank, dac


def search_dac(path: Path = ROOT / "rtl" / "ctrl_seq.sv") -> int:
    """SEARCH_DAC, the DAC code the logic's bank search runs at, read from the sequencer's parameter."""
    try:
        found = re.findall(r"parameter\s+int\s+SEARCH_DAC\s*=\s*(\d+)", Path(path).read_text())
    except OSError as error:
        raise MeasurementFailed(f"cannot read the sequencer's SEARCH_DAC: {error}") from None
    if len(found) != 1 or not 0 <= int(found[0]) <= 127:
        raise MeasurementFailed("the sequencer has no single SEARCH_DAC parameter in 0..127")
    return int(found[0])


def _search_window(bit: int) -> int:
    """The bank search's first counting window for a bit (rtl/bank_search.sv's wbase)."""
    return 32 if bit >= 4 else 64 if bit >= 2 else 128


def search_bank(law: m.CapLaw, dac: int, f_target: float = m.F0) -> int:
    """The bank code the logic's bank search (rtl/bank_search.sv) ends on at DAC code dac, on the
    law, with each window's count of div edges taken as its likeliest value, the nearest whole number
    to W f / f_target: the successive approximation from bit 5 down, a trial kept when its count is
    at least the window W (a count of exactly W keeps it); a count within 1 of W is unsure, and for
    bits 5 to 2 it is counted again over 256 cycles, the trial taken as the code if still within 1
    of 256 (about 0.4 to 0.8 % of f). MeasurementFailed where the logic reports a failure (the target
    outside the bank's range at that DAC code)."""
    def diff(code: int, window: int) -> int:
        return int(math.floor(window * law.f_hz(code, dac) / f_target + 0.5)) - window

    code = 0
    for bit in range(5, -1, -1):
        trial = code | (1 << bit)
        d = diff(trial, _search_window(bit))
        if abs(d) < 2 and bit >= 2:
            d = diff(trial, 256)
            if abs(d) < 2:
                return trial
        if d >= 0:
            code = trial
    if code == 63 and diff(63, 128) >= 0:
        raise MeasurementFailed(f"the law is at or above {f_target:g} Hz at bank 63, DAC {dac}: "
                                "the search fails low")
    if code == 0 and diff(0, 256) < 0:
        raise MeasurementFailed(f"the law is below {f_target:g} Hz at bank 0, DAC {dac}: the search fails high")
    return code


def landing_code(law: m.CapLaw, bank: int, f_target: float = m.F0, near: float = 64.0) -> float:
    """The DAC code (0..127, to 1/64) where the law gives f_target at that bank: of the crossings,
    the one nearest `near`; the nearer end of the range if the bank does not reach f_target."""
    grid = np.linspace(0.0, 127.0, 127 * 64 + 1)
    err = np.array([law.f_hz(bank, x) for x in grid]) - f_target
    cross = np.flatnonzero(np.sign(err[:-1]) != np.sign(err[1:]))
    if cross.size == 0:
        return float(grid[int(np.argmin(np.abs(err)))])
    k = cross[int(np.argmin(np.abs(grid[cross] - near)))]
    return float(grid[k] - err[k] * (grid[k + 1] - grid[k]) / (err[k + 1] - err[k]))


def predict_landing(law: m.CapLaw, dac_search: int, f_target: float = m.F0) -> dict:
    """Where the logic's calibration lands on the law: the bank the search ends on at dac_search,
    and the DAC code where the law gives f_target there (the detector-zero calibration steps the DAC
    until the free-running frequency is 16 f_ref). Returns bank, dac (the code, a fraction) and
    point (bank, the nearest whole code: where the decks run)."""
    bank = search_bank(law, dac_search, f_target)
    code = landing_code(law, bank, f_target, near=dac_search)
    return {"bank": bank, "dac": code, "point": (bank, int(round(code)))}


def landing_differs(point: tuple[int, int], bank: int, code: float, tol: float = DAC_TOL) -> bool:
    """True when the calibration's landing (bank, code) is not the scanned point: another bank, or
    the DAC more than tol codes off."""
    return int(bank) != int(point[0]) or not abs(float(code) - float(point[1])) <= tol


def _pull_record(point: tuple[int, int], pull: dict) -> dict:
    curve = pull["curve"]
    return {"bank": point[0], "dac": point[1], "free_period_s": pull["period"], "a0_s": pull["a0"],
            "a0_coarse_estimate_s": pull["a0_est"], "placement_offset_s": pull["placement_offset"], "d_pc_s": pull["d_pc"], "pulse_width_s": pull["width"],
            "half_s": pull["free"]["half_s"], "d_buf_s": pull["free"]["d_buf_s"],
            "d_div_s": pull["div"]["d_div_s"], "div_edges": pull["div"]["div_edges"],
            "f_div_run_hz": pull["div"]["f_hz"],
            "scan": {"arrival_s": pull["arrivals"].tolist(), "shift_s": pull["shifts"].tolist()},
            "fit_windows": pull["fit_windows"], "extra_runs": len(pull["scans"]) - 2,
            "curve": {"beta_at_zero": curve.slope(0.0), "pull_range_s": list(curve.pull_range()),
                      "fit": curve.fit, "zeros": zeros_record(curve)},
            "kick": None if pull["kick"] is None else {"zero_s": pull["kick"]["zero_s"], "arrival0_s": pull["kick"]["arrival0_s"],
                     "delta_s": pull["kick"]["delta_s"], "d_pc_s": pull["kick"]["d_pc_s"],
                     "pulse_width_s": pull["kick"]["width_s"],
                     "slope_at_zero": pull["kick"]["curve"].slope(0.0),
                     "peak_pull_s": [float(pull["kick"]["curve"].p.min()), float(pull["kick"]["curve"].p.max())],
                     "fit": pull["kick"]["curve"].fit,
                     "scan": {"arrival_s": pull["kick"]["arrivals"].tolist(),
                              "shift_s": pull["kick"]["shifts"].tolist()}}}


def zeros_record(curve: m.PullCurve) -> list[dict]:
    """Each stable zero of the curve: its phase (e, s; 0 the pol = 0 zero), the slope there, and its
    branch's pull range (s)."""
    return [{"e_s": z, "slope": curve.slope(z), "pull_range_s": list(curve.pull_range(near=z))}
            for z in curve.stable_zeros()]


def _assemble(law: m.CapLaw, pull: dict, trim_out: dict, pd_out: dict, dac_tau_s: float, corner: str):
    z0 = detector_zero(pull["d_pc"], trim_out["d_refd_s"], pull["a0"], pull["free"]["half_s"],
                       pull["free"]["d_buf_s"], pull["div"]["d_div_s"], pd_out["offset_s"])
    return m.Params(law=law, pull=pull["curve"], z0_s=z0, ztrim_step_s=trim_out["ztrim_step_s"],
                    det_sigma_s=pd_out["bracket_s"], walk_s=WALK_PLACEHOLDER_S, dac_tau_s=dac_tau_s,
                    corner=corner, kick=pull["kick"]["curve"] if pull["kick"] else None,
                    kick_zero_s=pull["kick"]["zero_s"] if pull["kick"] else -m.T0 / 2)


def _flat(record: dict, point: tuple[int, int], pull: dict, params: m.Params) -> None:
    """The scanned point's figures at the record's top level (what the benches and the notes read)."""
    pr = _pull_record(point, pull)
    record["pull_point"] = {"bank": point[0], "dac": point[1]}
    for key in ("free_period_s", "half_s", "d_buf_s", "d_div_s", "div_edges", "d_pc_s", "a0_s",
                "pulse_width_s", "scan", "curve", "kick"):
        record[key] = pr[key]
    record["z0_s"] = params.z0_s


def deck_record(record: dict, decks: list[dict], say, corner: str) -> None:
    """The decks' own times (ngspice.DECK_TIMES entries) into the record, summed by the deck's folder
    (caps, pd, freq_chain_0, trim, free, pull_coarse, ...): record["cpu_seconds"] and
    record["deck_wall_seconds"] {folder: seconds}, record["decks"] every entry; a line on stderr (say)
    for each folder. Adds to what the record holds (remeasure_pull's decks after measure's)."""
    cpu = record.setdefault("cpu_seconds", {})
    wall = record.setdefault("deck_wall_seconds", {})
    record.setdefault("decks", []).extend(decks)
    mine: dict[str, list[float]] = {}
    for d in decks:
        folder = Path(d["deck"]).parent.name
        mine.setdefault(folder, [0.0, 0.0, 0])
        mine[folder][0] += d["wall_s"]
        mine[folder][1] += d["cpu_s"]
        mine[folder][2] += 1
    for folder, (w, c, n) in mine.items():
        wall[folder] = wall.get(folder, 0.0) + w
        cpu[folder] = cpu.get(folder, 0.0) + c
        say(f"params at {corner}: {folder}: {w:.1f} s wall, {c:.1f} s CPU ({n} deck{'s' if n > 1 else ''})")


def provisional_params(law: m.CapLaw, trim_out: dict, pd_out: dict, dac_tau_s: float, corner: str) -> m.Params:
    """Params for finding where the logic's calibration lands on the measured law before the pull is
    measured: the law, the trim step, the detector's resolution and the DAC's time constant as
    measured, and in place of the pull curve a sine of PROVISIONAL_PULL_S (slope near 0.5 at its
    zero, the measured curves' order) with the detector's zero at the zero-pull point. The bank the
    search ends on comes from the law alone (injection off); the DAC code, where the free-running
    frequency is 16 f_ref, moves with the drift P(z) at the settled phase, about a code for the zero's
    measured spread. No figure comes from these Params: they only locate the pull decks. The sine
    repeats every half tank period, as the switch's measured curves do (two stable zeros, at 0 and
    T0/2): the logic's zero choice slips a tank from the other zero to the chosen one, which a curve
    with one stable zero has not got (a tank slipped half a period there comes back to the same zero,
    the polarity test reads it wrong again, and the sequence runs its slips, tests and catches out:
    at slow with the coil at Q 10 the provisional cold start did not lock within its 5000 cycles).
    Its peak, PROVISIONAL_PULL_S, keeps the zeros' slope near 0.5 and lies below the slip's drift
    (33 to 39 ps a reference cycle at the landing codes), as the measured curves' peaks (22 to 29 ps)
    do. The codes the calibration lands on do not depend on which zero the tank sits at (the drift
    there is P(z) either way)."""
    e = np.linspace(-m.T0 / 2, m.T0 / 2, 200, endpoint=False)
    curve = m.PullCurve(e, PROVISIONAL_PULL_S * np.sin(4 * np.pi * e / m.T0))
    kick = m.PullCurve(e, PROVISIONAL_KICK_S * np.sin(2 * np.pi * e / m.T0))
    return m.Params(law=law, pull=curve, z0_s=0.0, ztrim_step_s=trim_out["ztrim_step_s"],
                    det_sigma_s=pd_out["bracket_s"], walk_s=0.0, dac_tau_s=dac_tau_s, corner=corner,
                    kick=kick, kick_zero_s=-m.T0 / 2)


def measure(run: Run, processes: int | None = None, log=None, locate=None,
            with_kick: bool = True, var_codes: tuple[int, ...] = VAR_CODES,
            at_point=None) -> tuple[m.Params, dict]:
    """The model's Params at the run's corner, and a record of everything measured (for the JSON).
    Raises SimulationFailed (or MeasurementFailed) if any deck or reduction fails.

    Order: the caps deck gives the small-signal law; the bank the logic's search would end on at
    SEARCH_DAC on that law is where the varactor's large-signal law is measured (VAR_CODES); on the
    large-signal law the landing is predicted (predict_landing), and the pull, free and divider decks
    run there. The benches compare it with the model's own calibration (remeasure_pull).
    with_kick False: the kick's scans left out (Params.kick None), for a bench whose logic runs with
    INJ's override naming the switch (the loop bench).
    var_codes: the DAC codes of the large-signal law's runs (VAR_CODES; the loop bench's
    LOOP_VAR_CODES, the codes its logic runs at)
    at_point: called with the pull decks' point (bank, DAC) once it is known, before they run (the
    model bench starts its noise decks there, beside the pull decks)"""
    say = log or (lambda *a: None)
    started = time.monotonic()
    first_deck = len(ngspice.DECK_TIMES)
    cpu = {}

    def timed(name, fn, *args):
        t = time.monotonic()
        out = fn(*args)
        cpu[name] = time.monotonic() - t
        return out

    trimmed = has_trim(run)

    dac_search = search_dac()

    with concurrent.futures.ThreadPoolExecutor(max_workers=processes or deck_pool()) as pool:
        def submit(name, fn, *args):
            return pool.submit(timed, name, fn, *args)

        f_pd = submit("pd", measure_pd, run)
        caps_out = submit("caps", measure_caps, run).result()     # on the pool (spare cores allowing under signoff: ngspice.deck_pool)
        law0 = caps_out["law"]
        var_bank = search_bank(law0, dac_search)
        # the varactor's runs in one ngspice process a worker (freq_chain), the law's checks as decks
        workers = processes or deck_pool()
        parts = [var_codes[k::workers] for k in range(min(workers, len(var_codes)))]
        f_chains = [submit(f"freq_chain_b{var_bank}_{k}", chain, run, var_bank, part, k) for k, part in enumerate(parts)]
        f_cal = {(b, 64): submit(f"freq_b{b}_d64", measure_point, run, (b, 64)) for b in LAW_CHECK_BANKS}
        f_trim = submit("trim", measure_trim, run, trimmed)
        cal_res = {p: f.result() for p, f in f_cal.items()}
        for f in f_chains:
            cal_res |= {(var_bank, c): r for c, r in f.result().items()}
        cal_res = {p: cal_res[p] for p in [(b, 64) for b in LAW_CHECK_BANKS] + [(var_bank, c) for c in var_codes]}
        cal = {p: r["f_hz"] for p, r in cal_res.items()}
        law, split_shift = large_signal_varactor(law0, var_bank,
                                                 {d: f for (b, d), f in cal.items() if b == var_bank})
        say(f"params at {run.corner}: large-signal varactor at bank {var_bank}: " + ", ".join(
            f"{c} {v * 1e15:.2f} fF" for c, v in zip(law.dac_codes, law.c_var_f)) + " (resolution " + ", ".join(
            f"{c_var_resolution(law, cal[(var_bank, c)], cal_res[(var_bank, c)]['resolution']) * 1e15:.2f}"
            for c in law.dac_codes) + " fF)")
        landing = predict_landing(law, dac_search)
        pd_out = f_pd.result()
        trim_out = f_trim.result()
        if locate is not None:
            # where the logic's own calibration lands on the law (locate runs it, provisional_params)
            bank, code = locate(provisional_params(law, trim_out, pd_out, caps_out["dac_tau_s"], run.corner))
            landing["located"] = {"bank": int(bank), "dac": float(code)}
            landing["point"] = (int(bank), int(round(float(code))))
        point = landing["point"]
        if at_point is not None:
            at_point(point)
        pull = run_pull(run, submit, law, point, log=say, with_kick=with_kick)

    cal_all = dict(cal)
    cal_all[point] = pull["div"]["f_hz"]
    law_errors = {f"{b},{d}": law.f_hz(b, d) / f - 1 for (b, d), f in cal_all.items()}
    params = _assemble(law, pull, trim_out, pd_out, caps_out["dac_tau_s"], run.corner)
    placeholders = dict(PLACEHOLDERS)
    if not trimmed:
        placeholders["ztrim_step_s"] = ("pulse_gen has no trim ports z4..z0: ztrim_step_s is "
                                        f"ZTRIM_PLACEHOLDER_S = {ZTRIM_PLACEHOLDER_S:g} s")
    wall = time.monotonic() - started
    record = {
        "corner": run.corner, "vdd": run.vdd, "temp": run.temp,
        "search_dac": dac_search, "varactor_bank": var_bank, "split_shift_f": split_shift,
        "landing_predicted": {"bank": landing["bank"], "dac": landing["dac"]},
        "landing_located": landing.get("located"),
        "middle_point": dict(zip(("bank", "dac"), choose_point(law))),
        "law_errors": law_errors, "calibration_hz": {f"{b},{d}": f for (b, d), f in cal_all.items()},
        "freq_resolution_hz": {f"{b},{d}": r["resolution"] for (b, d), r in cal_res.items()},
        "c_var_resolution_f": law_resolution(law, var_bank, {d: r["resolution"] for (b, d), r in cal_res.items()
                                                             if b == var_bank}, cal),
        "coil": caps_out["coil"], "bank_additivity": caps_out["bank_additivity"],
        "dac_rout_ohm": caps_out["dac_rout_ohm"], "d_refd_s": trim_out["d_refd_s"],
        "pd": pd_out, "trim": trim_out, "placeholders": placeholders,
        "pull_points": [_pull_record(point, pull)],
        "seconds": {"wall": wall, **cpu}, "core_seconds": sum(cpu.values()),
    }
    deck_record(record, ngspice.deck_times_since(first_deck), say, run.corner)
    _flat(record, point, pull, params)
    say(f"params at {run.corner}: {wall:.1f} s wall, {sum(cpu.values()):.1f} s of ngspice and reduction; "
        f"pull scanned at bank {point[0]}, DAC {point[1]} ("
        + (f"the logic's calibration on the law: bank {landing['located']['bank']}, DAC {landing['located']['dac']:.2f}; "
           if landing.get("located") else "") +
        f"the law's prediction: bank {landing['bank']}, DAC {landing['dac']:.2f}; varactor's law at bank {var_bank})")
    return params, record


def remeasure_pull(run: Run, params: m.Params, record: dict, bank: int, code: float,
                   processes: int | None = None, log=None, with_kick: bool = True) -> tuple[m.Params, dict]:
    """The pull, free and divider decks again at the calibration's landing (bank, the nearest whole
    code), once: the Params with the new curve and detector zero, and the record with both points
    (record["pull_points"], the second the one in use). The law, the trim, the detector's offset and
    the DAC's time constant are the first measurement's."""
    say = log or (lambda *a: None)
    point = (int(bank), int(round(float(code))))
    cpu = record.setdefault("seconds", {})
    started = time.monotonic()
    first_deck = len(ngspice.DECK_TIMES)

    def timed(name, fn, *args):
        t = time.monotonic()
        out = fn(*args)
        cpu[name] = time.monotonic() - t
        return out

    with concurrent.futures.ThreadPoolExecutor(max_workers=processes or deck_pool()) as pool:
        pull = run_pull(run, lambda name, fn, *a: pool.submit(timed, name, fn, *a), params.law, point,
                         tag="_landing", log=say, with_kick=with_kick)
    new = _assemble(params.law, pull, record["trim"], record["pd"], params.dac_tau_s, params.corner)
    new = dataclasses.replace(new, walk_s=params.walk_s)
    first = record["pull_points"][0]
    record["pull_points"].append(_pull_record(point, pull))
    record["law_errors"][f"{point[0]},{point[1]}"] = params.law.f_hz(*point) / pull["div"]["f_hz"] - 1
    _flat(record, point, pull, new)
    record["core_seconds"] = sum(v for k, v in cpu.items() if k != "wall")
    deck_record(record, ngspice.deck_times_since(first_deck), say, params.corner)
    say(f"params at {run.corner}: the calibration landed at bank {bank}, DAC {float(code):.2f}, not near the "
        f"scanned bank {first['bank']}, DAC {first['dac']}: the pull scanned again there "
        f"({time.monotonic() - started:.1f} s); a0 {first['a0_s'] * 1e12:.2f} -> {pull['a0'] * 1e12:.2f} ps, "
        f"slope at the zero {first['curve']['beta_at_zero']:.3f} -> {pull['curve'].slope(0.0):.3f}")
    return new, record
