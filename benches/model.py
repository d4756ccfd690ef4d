"""The model bench and the loop bench: the model's parameters measured at the corner, the model
with the project's logic, and (with --loop) the corner's whole transistor loop deck.

Under signoff this is a command bench (it reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST and works in
$SIGNOFF_DIR); outside signoff, `python3 benches/model.py [--loop] --corner typical` (build/run/CORNER/). Each
bench measures everything it uses in its own run folder, and reads no other bench's result. It

1. measures the Params at the corner from short block runs (onilck/params.py); the model bench also
   measures the noise sources (onilck/noise.py) at the pull point's codes, and the tank's phase walk
   a reference cycle comes from their white part; the loop bench, which prints no jitter, runs its
   calibration without that walk (walk_s = 0; the detector's own resolution still dithers it). The
   Params and the record of what was measured go to model_params.json in the run folder, the noise
   sources' arrays to noise.json;
2. runs the project's logic (onilck_ctrl in Icarus through cocotb) closed around the model
   (onilck/closedloop.py) from cold start (coldstart_us; the codes and the injection phase offset it
   reaches, and the stable zero of the pull curve it sits at: a switch's curve has two, half a tank
   period apart, the measured curve being folded by half a period); the model bench goes on with
   reference loss and relock, read to the blocks page's definition (onilck/relock.py): the model
   alone with the codes held over a grid of returning phases 0.5 ps apart, and the logic's whole
   sequence at RELOCK_PHASES_S and the grid's worst (relock_cycles, the worse of the two, with
   relock_share_over_24_pct beside it), a step of free-running frequency at the steepest
   varactor gain (drift_bw_khz), and the sweep of onilck/startsweep.py: cold starts over 16 start
   phases and over 8 landings within a bank step, and the relock from each landing
   (coldstart_phases_worst_us, coldstart_landings_worst_us, coldstart_sweep_nolock,
   relock_landings_worst);
3. the model bench prints track_bw_mhz (the -3 dB frequency of the model's reference-to-output phase
   transfer at the lock point the calibration reached, on the branch of the zero it sits at:
   model.step_response, model.bandwidth_from_step) and jitter_ps (model.jitter with beta there and
   the noise sources: an estimate);
4. the loop bench (--loop) goes on to the transistor loop (onilck/looprun.py) from the calibrated bank,
   trim and polarity with the DAC preset where the transistors' free-running frequency is 16 f_ref,
   and prints wander_ps, spur_dbc, period_pp_ps, fall_period_pp_ps, duty_dev_pct, power_mw,
   preset_df_ppm, the tank's stress (oxide_max_v, junction_fwd_v while locked; oxide_max_run_v,
   junction_fwd_run_v over the whole run), agree_pct, inj_offset_ps, div_refd_ps (the locked div
   edge less the refd edge that samples it, positive when div comes later: whether the divider's
   release took the detector's slot), and model_inj_offset_ps (the model's with onilck_ctrl after
   its zero calibration and tracking: the cold start's offset_mean_ps) (docs/loop.md);
5. the loop bench's relock run (--loop-relock, outside CI: one run at a corner, `make loop-relock`;
   in build/run/CORNER-relock/ outside signoff) goes on from the same calibration and presets to one
   transistor loop deck with a reference loss and a return at a far phase (onilck/looprelock.py),
   and prints relock_transistor_cycles beside the model's relock for the same return
   (relock_model_cycles, the codes held; relock_model_frozen_cycles, the DAC frozen with the
   reference clock as the deck's logic froze it; relock_logic_model_cycles, the logic around the
   model), the returning phase (relock_phase_ps) and the phase each first returning pulse met;
   the kick's pulses and the series go to stderr.

Every model figure is an estimate from the model, whose parameters come from schematic
simulations. Only `name = value` lines go to stdout; any failed simulation or measurement exits
non-zero. Each ngspice deck's wall and CPU seconds go to stderr as it ends, and the parameter decks'
by folder to model_params.json (record["cpu_seconds"], record["deck_wall_seconds"]).

Cost at typical under signoff (one ngspice at a time; `signoff sim signoff/onilck.toml model
--corner typical` on a copy of 9a20646 and `loop` on 9b3d1ff, an 8-core machine shared with other
work, notes/bench-cost-model-loop.md): the model bench about 580 s, of which the parameter decks
about 410 core-seconds (the pull scans with their free run about 345 of them), the noise decks
about 95 and the logic around the model about 25; the loop bench about 700 s, its parameter decks
and DAC preset about 290 core-seconds and its transistor deck about 405.
"""

from __future__ import annotations

import argparse
import concurrent.futures
import dataclasses
import json
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from onilck import model as m  # noqa: E402
from onilck import closedloop, loopdeck, looprelock, looprun, noise, startsweep  # noqa: E402
from onilck import params as measure_params  # noqa: E402
from onilck.measure.varactor import LOOP_VAR_CODES, VAR_CODES  # noqa: E402
from onilck.ngspice import Run, SimulationFailed  # noqa: E402

# The reference returns k whole tank periods (the divider slot k mod 16: T_REF = 16 T0) and
# (k + 1/2)/32 of a period later, k = 0 .. 31: 32 phases over one tank period, T0/32 apart and
# none on the half or quarter periods where a two-zero curve's unstable zeros lie nominally; with
# the unstable zeros a quarter period from the stable ones, 16 return the tank to the zero it left
# and 16 to the other, and phases k and k + 16 meet the same divider slot at the same phase against
# each zero. These are the logic's phases spread over the period; relock_and_drift adds the worst
# two of the model alone's grid of phases 0.5 ps apart (onilck/relock.py, logic_phases).
RELOCK_PHASES_S = [k * m.T0 + (k + 0.5) * m.T0 / 32 for k in range(32)]


def lock_phase(curve: m.PullCurve, trace: list[dict], after: int) -> dict:
    """Where the cold start's lock sits on the pull curve: the phases the pulses met (e_ps) over the
    `after` cycles past the first locked one, against the stable zero nearest them
    (PullCurve.settled_phase: zero_s, offset_s, e_s). A lock at a zero near half a tank period,
    whose phases straddle the wrap, reads its offset from that zero, not a mean across the wrap."""
    first = next((i for i, r in enumerate(trace) if r.get("locked")), None)
    if first is None:
        raise m.NoLock("the cold start's trace holds no locked cycle")
    e = [r["e_ps"] * 1e-12 for r in trace[first + 1: first + 1 + after]]
    if len(e) < min(after, 32):
        raise ValueError(f"the cold start's trace holds {len(e)} cycles past lock, not {after}")
    return curve.settled_phase(e)

def walk_from(white_a2_per_hz: float, q_max_c: float) -> float:
    """The tank's rms phase random walk over one reference cycle (s), from the white part of the
    oscillator's noise (onilck/noise.py): L(f) = W / (8 pi^2 q_max^2 f^2) = f0^2 c / f^2, so
    c = W / (8 pi^2 q_max^2 f0^2), and sigma_t^2(tau) = c tau ("Jitter and Phase Noise in Ring
    Oscillators", IEEE JSSC 1999, its 1/f^2 relation), tau = T_ref. The flicker part, which moves
    the phase slowly, is left to the jitter estimate."""
    for name, v in (("white noise", white_a2_per_hz), ("q_max", q_max_c)):
        if not (isinstance(v, (int, float)) and np.isfinite(v) and v > 0):
            raise ValueError(f"{name} for the phase walk is {v!r}")
    c = white_a2_per_hz / (8 * np.pi ** 2 * q_max_c ** 2 * m.F0 ** 2)
    return float(np.sqrt(c * m.T_REF))


def cold_start(params: m.Params, work: Path, inj: str | None = None) -> tuple[dict[str, float], dict]:
    """coldstart_us from the project's logic (onilck_ctrl in Icarus through cocotb) closed around the
    model (onilck/closedloop.py), and the lock the calibration reached (bank, DAC code with its
    fraction, trim code, the injection phase offset after drift tracking). inj: INJ's override
    written after reset ("switch": the switch in every state; None: the sequencer's selection)."""
    figures: dict[str, float] = {}
    scenario = {"kind": "coldstart", "seed": 1, "after": 3000} | ({"inj": inj} if inj else {})
    cold = closedloop.run(params, scenario, work)
    found = {k: cold.get(k) for k in ("coldstart_us", "locked", "cal_fail", "bank", "dac", "ztrim",
                                      "offset_mean_ps", "offset_spread_ps", "flags", "pol_rd", "zero_ps")}
    if cold.get("coldstart_us") is not None:
        figures["coldstart_us"] = float(cold["coldstart_us"])
    if not cold.get("locked"):
        raise m.NoLock(f"the logic around the model did not lock from cold start: {found}")
    found["code"] = float(cold["trace"][-1]["code"])
    found["pol"] = cold["trace"][-1].get("pol")
    at = lock_phase(params.pull, cold["trace"], 3000)
    found["lock_zero_ps"] = at["zero_s"] * 1e12
    found["offset_from_zero_ps"] = at["offset_s"] * 1e12
    found["e_lock_ps"] = at["e_s"] * 1e12
    return figures, found


def relock_and_drift(params: m.Params, work: Path) -> tuple[dict[str, float], dict]:
    """relock_cycles to the blocks page's definition (onilck/relock.py) and drift_bw_khz.

    relock_cycles is the worse of two: the model alone over a grid of returning phases 0.5 ps apart
    over one tank period with the codes held (relock.held_grid: the worst of those that end at the
    zero the tank left, those within 1 ps of an unstable zero of the pull curve at the held codes
    left out; relock_grid_worst), and the logic around the model over the whole sequence after each
    return (the zero choice's slip, its ALIGN and POL and tracking included) at the 32 phases of
    RELOCK_PHASES_S and at the grid's worst at the same zero and its slowest to the other
    (relock.logic_phases; relock_logic_worst). A logic phase that is not back within 3 ps of its
    phase before the loss for good is an error: no figure. Beside it: relock_share_over_24_pct (the
    grid's phases over 24 cycles, those that the held codes leave at the other zero among them:
    they need the logic's slip), relock_grid_phases (the grid's phases kept) and
    relock_locked_cycles (the logic's cycles to `locked`, worst). The held codes are those of the
    logic's cold start (the same run, seed 1, as model_part's)."""
    from onilck import relock as rl
    figures: dict[str, float] = {}
    found: dict = {}
    loss = 50
    _, cold = cold_start(params, work)
    # the logic's whole sequence at the spread phases first: which returning pulses are the kick's
    # (the sequencer's RELOCK, from the edge at which it takes the loss), which the model alone
    # then gives over the grid
    spread = closedloop.run(params, {"kind": "relock", "seed": 1, "phases_s": list(RELOCK_PHASES_S),
                                     "loss_cycles": loss, "name": "relock_spread"}, work)
    if spread.get("error") or "relock_cycles" not in spread:
        raise RuntimeError(f"the relock run gave no figure: {spread.get('error')}; cycles so far "
                           f"{spread.get('relock_cycles')}")
    spans = {tuple(sp) if sp else None for sp in spread["kick_spans"]}
    if len(spans) != 1:
        raise RuntimeError(f"the kick's returning pulses differ between phases: {sorted(map(str, spans))}")
    span = spans.pop()
    kick_start, kick_cycles = (span[0], span[1] - span[0]) if span else (0, 0)
    # the returning edges before the kick's: the switch's pulses, or none where pulse_gen's hold
    # keeps the switch off until the sequencer takes the loss
    before = set(spread.get("switch_before") or [])
    if len(before) != 1:
        raise RuntimeError(f"the switch's pulses before the kick's differ between phases: {sorted(before)}")
    switch_before = before.pop()
    if switch_before not in (0, kick_start):
        raise RuntimeError(f"{switch_before} of the {kick_start} returning edges before the kick's carry the "
                           "switch's pulse: neither all nor none")
    quiet = bool(kick_cycles) and kick_start > 0 and switch_before == 0
    grid = rl.held_grid(params, int(cold["bank"]), float(cold["code"]), float(cold["lock_zero_ps"]) * 1e-12,
                        loss_cycles=loss, kick_start=kick_start, kick_cycles=kick_cycles, quiet_start=quiet)
    phases, targets = rl.logic_phases(grid, RELOCK_PHASES_S)
    picked = closedloop.run(params, {"kind": "relock", "seed": 1, "phases_s": phases[len(RELOCK_PHASES_S):],
                                     "targets_s": targets[len(RELOCK_PHASES_S):], "loss_cycles": loss,
                                     "name": "relock_picked"}, work)
    if picked.get("error") or "relock_cycles" not in picked:
        raise RuntimeError(f"the relock run at the grid's worst gave no figure: {picked.get('error')}; "
                           f"cycles so far {picked.get('relock_cycles')}")
    relock = {k: spread[k] + picked[k] for k in ("relock_cycles", "held_cycles", "to_zero_cycles", "zero_after",
                                                 "lock_again_cycles", "e_return_ps", "e_before_ps",
                                                 "return_phases_s", "zero", "pol_after", "relocked")}
    row = rl.row(grid, relock["relock_cycles"])     # ValueError where the logic did not relock
    figures["relock_cycles"] = float(row["cycles"])
    figures["relock_share_over_24_pct"] = 100.0 * grid["share_over_limit"]
    figures["relock_grid_worst"] = float(row["grid_worst"])
    figures["relock_logic_worst"] = float(row["logic_worst"])
    figures["relock_grid_phases"] = float(grid["phases"])
    if any(c is None for c in relock["lock_again_cycles"]):
        raise RuntimeError(f"locked did not come back after every return: {relock['lock_again_cycles']}")
    figures["relock_locked_cycles"] = float(max(relock["lock_again_cycles"]))
    found["relock_cycles"] = relock["relock_cycles"]
    found["relock_held_cycles"] = relock["held_cycles"]
    found["relock_zero_cycles"] = relock["to_zero_cycles"]
    found["relock_zero_after"] = relock["zero_after"]
    found["relock_locked_cycles"] = relock["lock_again_cycles"]
    found["relock_e_return_ps"] = relock["e_return_ps"]
    found["relock_e_before_ps"] = relock["e_before_ps"]
    found["relock_targets_ps"] = [None if t is None else t * 1e12 for t in targets]
    found["relock_kick"] = {"start": kick_start, "cycles": kick_cycles, "quiet_before": quiet}
    found["relock_row"] = row
    found["relock_grid"] = {k: v for k, v in grid.items() if k != "rows"}
    found["relock_grid"]["distribution"] = rl.distribution(grid)
    found["relock_grid"]["held_codes"] = {"bank": int(cold["bank"]), "code": float(cold["code"]),
                                          "zero_ps": float(cold["lock_zero_ps"])}
    found["relock_grid"]["rows"] = {k: [r[k] for r in grid["rows"]] for k in grid["rows"][0]}
    # what the zero choice's slips after the returns do to clk_out, where there are any (the model:
    # one pulse's step in the tank cycle it acts on, the DAC's step as if it acted at once); with the
    # kick the returns come back at the chosen zero and nothing slips
    slips = [t for t in (spread["trace"], picked["trace"])
             if any(r["state"] == closedloop.S_SLIP for r in t)]
    found["slip_steps"] = [closedloop.slip_steps(params.pull, params.law, t) for t in slips]
    found["relock_slips"] = sum(x["slips"] for x in found["slip_steps"])
    found["relock_phases_ps"] = [p * 1e12 for p in relock["return_phases_s"]]
    found["relock_zero"] = relock.get("zero")             # "same" or "other", where the held codes left it
    found["relock_pol_after"] = relock.get("pol_after")
    found["relocked"] = all(relock["relocked"])
    drift = closedloop.run(params, {"kind": "drift_step", "seed": 1, "step_lsb": 0.0625}, work)
    if drift.get("drift_bw_hz") is not None:
        figures["drift_bw_khz"] = float(drift["drift_bw_hz"]) / 1e3
    found["drift_step"] = {k: drift.get(k) for k in ("bank", "dac", "gain_hz_per_lsb", "step_rel",
                                                     "settled", "drift_bw_error", "locked")}
    return figures, found


def sweep_text(sw: dict) -> str:
    """The sweep's one line for stderr: each run's cold start, landing and relock."""
    def start(s):
        us = "no lock" if s["coldstart_us"] is None else f"{s['coldstart_us']:.2f} us"
        return f"{us} (bank {s['bank']}, DAC {s['dac']})"
    relocks = [f"{max(r['cycles'])}" if r["error"] is None else f"none: {r['error']}" for r in sw["relocks"]]
    return (f"model bench: cold starts over {len(sw['phases'])} start phases (seeds): "
            f"{', '.join(start(s) for s in sw['phases'])}; over {len(sw['landings'])} landings within a bank "
            f"step at SEARCH_DAC {sw['dac']} (law scales {sw['landings'][0]['law_scale']:.5f} to "
            f"{sw['landings'][-1]['law_scale']:.5f}): {', '.join(start(s) for s in sw['landings'])}; "
            f"relock from each landing, worst over its phases: {', '.join(relocks)}")


def jitter_figures(params: m.Params, src: dict, beta: float) -> tuple[dict[str, float], dict]:
    """jitter_ps: model.jitter with beta at the calibrated lock point and the noise sources of
    onilck/noise.py. An estimate."""
    j = m.jitter(beta, src["f"], src["l_pulse"], src["l_osc"], src["l_buf"])
    found = {f"{k}_fs": v * 1e15 for k, v in j.items() if k.endswith("_s")}
    return {"jitter_ps": j["total_s"] * 1e12}, found


def model_part(run: Run, loop: bool, kick: bool = False) -> tuple[m.Params, dict, dict[str, float]]:
    """Steps 1 to 3 at the run's corner (the loop bench: step 1 without the noise, and the cold start
    of step 2): (params, record, figures). kick (with loop): the kick's pull scans too, for the
    loop bench's relock run, whose logic (on transistors and around the model) relocks with it."""
    # The loop bench's logic runs with INJ's override naming the switch: its transistor loop starts in
    # SLOW from the calibration's codes, which the switch's pull-in and zero choice reach as the kick's
    # does, and it measures no kick (the model bench measures it, for the cold start and relock rows).
    # The relock run (kick) calibrates as the loop bench does and measures the kick besides: its
    # logic selects the kick at the loss, and the model given the run's pulses steps the kick's.
    inj = "switch" if loop else None

    def locate(provisional: m.Params) -> tuple[int, float]:
        """Where the logic's calibration lands on the measured law (the pull decks run there)."""
        if loop:
            provisional = dataclasses.replace(provisional, kick=None)
        _, found = cold_start(provisional, run.folder / "closedloop_locate", inj=inj)
        return found["bank"], found["code"]

    # the model bench's noise decks run at the pull decks' point, beside them (ngspice.deck_pool)
    noise_run = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    noise_job = []
    with noise_run:
        params, record = measure_params.measure(
            run, log=lambda s: print(s, file=sys.stderr), locate=locate, with_kick=not loop or kick,
            var_codes=LOOP_VAR_CODES if loop else VAR_CODES,
            at_point=None if loop else lambda p: noise_job.append(noise_run.submit(noise.sources, run, *p)))
        src = noise_job[0].result() if noise_job else None
    point = record["pull_point"]
    if noise_job and (point["bank"], point["dac"]) != (src["figures"]["bank"], src["figures"]["dac"]):
        raise ValueError(f"the noise was measured at bank {src['figures']['bank']}, DAC {src['figures']['dac']}, "
                       f"not at the pull point {point}")
    if loop:
        # the loop bench prints no jitter: its calibration runs without the tank's phase walk
        params = dataclasses.replace(params, walk_s=0.0)
        record["walk_s"] = "0: the loop bench measures no noise; its calibration runs without the phase walk"
        src = None
    else:
        # the noise sources at the pull curve's point (the codes the calibration is predicted to land
        # on), measured beside the pull decks (above)
        params = dataclasses.replace(params, walk_s=walk_from(src["figures"]["white_a2_per_hz"],
                                                               src["figures"]["q_max_c"]))
        record["noise"] = {k: v for k, v in src["figures"].items() if np.isscalar(v)}
        run.folder.mkdir(parents=True, exist_ok=True)
        (run.folder / "noise.json").write_text(json.dumps(     # the arrays, for docs/plot_noise.py
            {k: (v.tolist() if isinstance(v, np.ndarray) else v) for k, v in src.items()}, default=float))
        record["walk_s"] = params.walk_s
    record.get("placeholders", {}).pop("walk_s", None)
    run.folder.mkdir(parents=True, exist_ok=True)
    (run.folder / "model_params.json").write_text(     # the Params, before the closed loop
        json.dumps({"params": params.to_dict(), "record": record}, indent=1, default=float))
    work = run.folder / "closedloop"
    figures, record["closed_loop"] = cold_start(params, work, inj=inj)
    cl_found = record["closed_loop"]
    scanned = (point["bank"], point["dac"])
    record["landing_check"] = {"scanned": list(scanned), "landed": [cl_found["bank"], cl_found["code"]],
                               "tolerance_codes": measure_params.DAC_TOL, "rescanned": False}
    if measure_params.landing_differs(scanned, cl_found["bank"], cl_found["code"]):
        # the calibration landed away from the scanned point: the pull once more at its landing,
        # and the model's figures from there (the noise sources stay those of the first point)
        params, record = measure_params.remeasure_pull(run, params, record, cl_found["bank"], cl_found["code"],
                                                       log=lambda s: print(s, file=sys.stderr),
                                                       with_kick=not loop or kick)
        record["landing_check"]["rescanned"] = True
        record["landing_check"]["noise_at"] = list(scanned)
        (run.folder / "model_params.json").write_text(
            json.dumps({"params": params.to_dict(), "record": record}, indent=1, default=float))
        figures, record["closed_loop"] = cold_start(params, work, inj=inj)
        cl_found = record["closed_loop"]
        record["landing_check"]["landed_after"] = [cl_found["bank"], cl_found["code"]]
    else:
        print(f"model bench: the calibration landed at bank {cl_found['bank']}, DAC {cl_found['code']:.2f}, "
              f"within {measure_params.DAC_TOL} codes of the scanned bank {scanned[0]}, DAC {scanned[1]}: "
              "one scan", file=sys.stderr)
    e_lock = float(cl_found["e_lock_ps"]) * 1e-12
    zero = float(cl_found["lock_zero_ps"]) * 1e-12
    beta = params.pull.slope(e_lock)
    record["lock"] = {"beta": beta, "e_lock_s": e_lock, "zero_s": zero,
                      "offset_from_zero_s": float(cl_found["offset_from_zero_ps"]) * 1e-12,
                      "zeros": measure_params.zeros_record(params.pull)}
    if not loop:
        more, found = relock_and_drift(params, work)
        figures |= more
        cl_found |= found
        more, record["sweep"] = startsweep.sweep(params, run.folder / "sweep", measure_params.search_dac(),
                                                 RELOCK_PHASES_S, seed1=cl_found)
        figures |= more
        print(sweep_text(record["sweep"]), file=sys.stderr)
        response = m.step_response(params, cl_found["bank"], cl_found["code"], near=zero)
        figures["track_bw_mhz"] = m.bandwidth_from_step(response) / 1e6
        # the track bandwidth on each zero's branch, for the record (the figure is the lock's)
        record["lock"]["track_bw_mhz_at_zeros"] = {}
        for z in params.pull.stable_zeros():
            try:
                y = m.step_response(params, cl_found["bank"], cl_found["code"], near=z)
                record["lock"]["track_bw_mhz_at_zeros"][f"{z * 1e12:+.2f}"] = m.bandwidth_from_step(y) / 1e6
            except (m.NoLock, ValueError) as error:
                record["lock"]["track_bw_mhz_at_zeros"][f"{z * 1e12:+.2f}"] = f"none: {error}"
        j_figures, record["jitter"] = jitter_figures(params, src, beta)
        figures |= j_figures
    (run.folder / "model_params.json").write_text(
        json.dumps({"params": params.to_dict(), "record": record, "figures": figures}, indent=1,
                   default=float))
    zeros = "; ".join(f"e {z['e_s'] * 1e12:+.2f} ps slope {z['slope']:.3f} range "
                      f"{z['pull_range_s'][0] * 1e12:+.1f} to {z['pull_range_s'][1] * 1e12:+.1f} ps"
                      for z in record["lock"]["zeros"])
    print(f"model bench: calibrated to bank {cl_found['bank']}, DAC {cl_found['code']:.3f}, trim "
          f"{cl_found['ztrim']}, pol {cl_found.get('pol')}, locked at the zero e {zero * 1e12:+.2f} ps, "
          f"injection phase offset {float(cl_found['offset_from_zero_ps']):+.2f} ps from it "
          f"(e {e_lock * 1e12:+.2f} ps), beta {beta:.3f}; "
          f"walk {params.walk_s * 1e15:.1f} fs a cycle; pull scanned at bank {record['pull_point']['bank']}, "
          f"DAC {record['pull_point']['dac']} (a0 {record['a0_s'] * 1e12:.2f} ps, z0 {params.z0_s * 1e12:+.2f} ps; "
          f"stable zeros: {zeros})", file=sys.stderr)
    if not loop:
        grid = cl_found["relock_grid"]
        dist = grid["distribution"]
        print(f"model bench: relock, the model alone with the codes held over {grid['phases']} returning "
              f"phases {grid['step_s'] * 1e12:g} ps apart ({grid['excluded']} left out within 1 ps of the "
              f"unstable zeros {[round(u * 1e12, 2) for u in grid['unstable_s']]} ps): {grid['same']} back at the "
              f"zero they left, worst {grid['worst']} cycles (median {dist['cycles']['median']:g}; within 20 ps "
              f"by {dist['cycles_20']['max']:g}, within 40 ps by {dist['cycles_40']['max']:g} at worst), "
              f"{grid['other']} left at the other zero; {grid['over_limit']} over 24 cycles "
              f"({100 * grid['share_over_limit']:.1f} %); the logic around the model over the whole "
              f"sequence at {len(cl_found['relock_cycles'])} phases (the grid's worst, targets "
              f"{[round(t, 2) for t in cl_found['relock_targets_ps'] if t is not None]} ps, met at e "
              f"{[round(x, 2) for x, t in zip(cl_found['relock_e_return_ps'], cl_found['relock_targets_ps']) if t is not None]}"
              f" ps): "
              f"{cl_found['relock_cycles']}; where the held codes left the tank: {cl_found['relock_zero']}; "
              f"ending at the {set(cl_found['relock_zero_after'])} zero, pol {set(cl_found['relock_pol_after'])}; "
              f"the row {cl_found['relock_row']['cycles']} cycles (from the {cl_found['relock_row']['from']}); "
              f"cycles to locked: {cl_found['relock_locked_cycles']}; the kick's returning pulses "
              f"{cl_found['relock_kick']['start']} to {cl_found['relock_kick']['start'] + cl_found['relock_kick']['cycles'] - 1} "
              f"(counted from 0; {'no pulse' if cl_found['relock_kick'].get('quiet_before') else 'the switch'}"
              f" before, the switch after); slips after the returns: {cl_found['relock_slips']}"
              + "".join(f" (a pulse's step at most {st['max_pulse_step_ps']:.2f} ps, in lock "
                        f"{st['lock_pulse_step_ps']:.2f} ps, the DAC's period step at most "
                        f"{st['max_dac_period_step_ps']:.2f} ps)" for st in cl_found['slip_steps']) + "; "
              f"track_bw at each zero: {record['lock']['track_bw_mhz_at_zeros']}", file=sys.stderr)
    return params, record, figures


def given_codes(text: str) -> tuple[int, int, int, int | None]:
    """--codes BANK,DAC,POL[,ZTRIM]: (bank 0..63, dac 0..127, pol 0 or 1, ztrim 0..31 or None).
    ValueError when garbled."""
    try:
        v = [int(x) for x in text.split(",")]
    except ValueError:
        raise ValueError(f"--codes takes BANK,DAC,POL[,ZTRIM] as integers, not {text!r}") from None
    if len(v) not in (3, 4) or not (0 <= v[0] < 64 and 0 <= v[1] < 128 and v[2] in (0, 1)
                                    and (len(v) == 3 or 0 <= v[3] < 32)):
        raise ValueError(f"--codes takes BANK 0..63, DAC 0..127, POL 0 or 1 and ZTRIM 0..31 optional, not {text!r}")
    return v[0], v[1], v[2], (v[3] if len(v) == 4 else None)


def given_part(run: Run, given: tuple[int, int, int, int | None]) -> tuple[m.Params, dict, loopdeck.Codes]:
    """The relock run from codes given instead of the model's calibration (--codes): the Params
    measured at the corner with the pull decks at the given bank and DAC (the loop bench's: no phase
    walk), the zero of the given polarity (closedloop.zero_of), the trim given or the one whose
    detector zero lies nearest that zero (closedloop.trim_for_pol). For a circuit on which the
    model's cold start does not lock: the figures are then not the bench's."""
    bank, dac, pol, ztrim = given
    params, record = measure_params.measure(run, log=lambda s: print(s, file=sys.stderr),
                                            locate=lambda provisional: (bank, float(dac)))
    params = dataclasses.replace(params, walk_s=0.0)
    record["walk_s"] = "0: the loop bench measures no noise"
    zero = closedloop.zero_of(params, pol * m.T0 * 1e12 / 2) * 1e-12
    ztrim = closedloop.trim_for_pol(params, pol) if ztrim is None else ztrim
    record["lock"] = {"zero_s": zero}
    record["codes_given"] = {"bank": bank, "dac": dac, "pol": pol, "ztrim": ztrim}
    run.folder.mkdir(parents=True, exist_ok=True)
    (run.folder / "model_params.json").write_text(
        json.dumps({"params": params.to_dict(), "record": record}, indent=1, default=float))
    print(f"model bench: codes given (not the model's calibration): bank {bank}, DAC {dac}, trim {ztrim}, "
          f"pol {pol}, the zero e {zero * 1e12:+.2f} ps", file=sys.stderr)
    return params, record, loopdeck.Codes(bank, dac, ztrim, pol=pol)


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="typical", help="outside signoff: the corner file's name")
    parser.add_argument("--vdd", type=float, default=None,
                        help="outside signoff: the corner file's devices and passives at this supply "
                             "(build/run/CORNER-VDDv/; the logic bench's cases at a supply end read it)")
    parser.add_argument("--loop", action="store_true",
                        help="go on to the corner's transistor loop deck and the comparison (the loop bench)")
    parser.add_argument("--loop-relock", action="store_true",
                        help="go on to one transistor loop deck with a reference loss and a far return, and "
                             "its relock beside the model's (onilck/looprelock.py; not part of CI)")
    parser.add_argument("--after-cycles", type=int, default=None,
                        help="with --loop-relock: the returning cycles the transistor deck runs "
                             f"({looprelock.N_AFTER_MIN} to {looprelock.N_AFTER_MAX}; default: from the model's relock)")
    parser.add_argument("--phase-ps", type=float, default=None,
                        help="with --loop-relock: the returning phase in ps (default: the model's grid's "
                             "worst at the same zero, at the deck's codes)")
    parser.add_argument("--codes", default=None, metavar="BANK,DAC,POL[,ZTRIM]",
                        help="with --loop-relock: start from these codes instead of the model's calibration "
                             "(a circuit on which the model's cold start does not lock; not the bench's figures)")
    args = parser.parse_args()
    if args.loop and args.loop_relock:
        parser.error("--loop and --loop-relock are two benches: give one")
    if (args.phase_ps is not None or args.codes is not None or args.after_cycles is not None) and not args.loop_relock:
        parser.error("--phase-ps, --codes and --after-cycles go with --loop-relock")
    try:
        given = None if args.codes is None else given_codes(args.codes)
    except ValueError as error:
        parser.error(str(error))
    if args.vdd is not None and os.environ.get("SIGNOFF_HEADER"):
        parser.error("under signoff the supply is the run's own")
    run = Run.from_env(args.corner)
    if args.vdd is not None:
        run = run.at(vdd=args.vdd, folder=run.folder.with_name(f"{run.folder.name}-{args.vdd:g}v"))
    if args.loop_relock and not os.environ.get("SIGNOFF_HEADER"):
        # its own folder: the loop bench's presets and decks are measured again, not taken over
        run = dataclasses.replace(run, folder=run.folder.with_name(run.folder.name + "-relock"))
    try:
        if given is not None:
            params, record, codes = given_part(run, given)
        else:
            params, record, figures = model_part(run, args.loop or args.loop_relock, kick=args.loop_relock)
        if args.loop_relock and given is None:
            cl_found = record["closed_loop"]
            codes = loopdeck.Codes(int(cl_found["bank"]), int(cl_found["dac"]), int(cl_found["ztrim"]),
                                   pol=int(cl_found["pol"]))
        if args.loop_relock:
            phase = None if args.phase_ps is None else args.phase_ps * 1e-12
            out = looprelock.run(run, params, record["d_pc_s"] + loopdeck.SOURCE_TO_PORT_S, codes,
                                 frac_bits=closedloop.F_BITS, zero_s=record["lock"]["zero_s"], phase_s=phase,
                                 n_after=args.after_cycles)
            looprelock.report(out["found"], sys.stderr)
            usage = resource.getrusage(resource.RUSAGE_CHILDREN)
            print(f"loop_relock: cpu_children_s = {usage.ru_utime + usage.ru_stime:.0f} (ngspice and the "
                  f"logic's runs, the model bench's part included)", file=sys.stderr)
            figures = out["figures"]
            if "relock_transistor_cycles" not in figures:
                tr = out["found"]["transistor"]
                for name, value in figures.items():
                    print(f"{name} = {value:.6g}")
                if not tr["settled"]:
                    raise ValueError(f"the phase before the loss was no lock: the mean of the last "
                                     f"{looprelock.BEFORE_PULSES} pulses lay {tr['before_drift_ps']:+.2f} ps from the "
                                     f"{looprelock.BEFORE_PULSES} before them (at most {looprelock.SETTLED_PS:g}): "
                                     "no relock_transistor_cycles")
                raise ValueError(f"the transistors did not relock within the run's {tr['edges_after']} returning "
                                 f"cycles (the last {looprelock.TAIL} up to {tr['tail_off_ps']:.2f} ps from "
                                 "the phase before the loss): no relock_transistor_cycles")
        if args.loop:
            cl_found = record["closed_loop"]
            # the transistor loop at the codes, polarity and zero that the model's calibration reached
            codes = loopdeck.Codes(int(cl_found["bank"]), int(cl_found["dac"]), int(cl_found["ztrim"]),
                                   pol=int(cl_found["pol"]))
            out = looprun.run(run, params, record["d_pc_s"] + loopdeck.SOURCE_TO_PORT_S, codes,
                              frac_bits=closedloop.F_BITS, zero_s=record["lock"]["zero_s"])
            looprun.report(out["found"])
            figures = out["figures"]
            # the calibrated product's injection phase offset as the model gives it: the logic
            # around the model after ZCAL and drift tracking, against the zero-pull point
            if cl_found.get("offset_mean_ps") is None:
                raise ValueError("the cold start gave no injection phase offset (offset_mean_ps)")
            figures["model_inj_offset_ps"] = float(cl_found["offset_mean_ps"])
    except (SimulationFailed, ValueError, OSError, RuntimeError) as error:
        print(f"model bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
