"""Cold start and relock of the logic around the model over start phases and over landings within
a bank step: the model bench's sweep rows.

One cold start (closedloop's coldstart scenario, seed 1) is one start phase of the tank and one
landing of the bank search. The sweep runs the same logic and model over

- start phases: seeds 1 to N_PHASES at the measured law (the seed sets the tank's phase at the
  reset's release, closedloop.Loop, and the model's noise);
- landings: N_LANDINGS law scales spread over one bank step (landing_scales), seed 1: the target
  (16 f_ref) moves across the step of the bank that the search's rule picks at SEARCH_DAC, so the
  search ends on that bank or the next and the DAC lands anywhere between the highest landing
  (about SEARCH_DAC) and the lowest (a step and 1/256 of f below it);

and, from each landing's lock, the logic's relock at the given returning phases (closedloop's
relock scenario, the model bench's RELOCK_PHASES_S; its run up to the first lock is the landing's
cold start, so each landing is one run). Figures (sweep()):

- coldstart_phases_worst_us, coldstart_landings_worst_us: the longest cold start of each sweep,
  from the release of rst_n to locked; a start that does not lock within MAX_CYCLES counts as the
  run's whole length (MAX_CYCLES reference cycles, 40 us), so it fails the 20 us of the
  specification's cold-start limit, never passes it;
- coldstart_sweep_nolock: the starts of both sweeps that never locked;
- relock_landings_worst: the largest relock_cycles (onilck.relock's definition, as closedloop's
  relock scenario reads it over the whole sequence after each return) over every landing and
  phase; no figure where any landing did not lock, or any phase did not relock (its reason in the
  record).

RUNS_AT_ONCE runs at once (one Icarus process each); each run writes into its own folder under
the work folder.
"""

from __future__ import annotations

import concurrent.futures
import dataclasses
from pathlib import Path

from onilck import closedloop
from onilck import model as m

N_PHASES = 16
N_LANDINGS = 8
MAX_CYCLES = 5000
RUNS_AT_ONCE = 2


def landing_scales(law: m.CapLaw, dac: int, n: int) -> list[float]:
    """n factors on the law's scale spread over one bank step at DAC code `dac`: with b the largest
    bank code whose frequency there is at or above the target at scale 1, the factors run from
    F0 / f(b, dac) (b exactly at the target) to F0 / f(b + 1, dac) (b + 1 at the target), at the
    middles of n equal parts. ValueError where the target lies outside the bank's range there, or n
    is not a positive integer."""
    if not isinstance(n, int) or isinstance(n, bool) or n < 1:
        raise ValueError(f"the landings must be a positive integer, not {n!r}")
    banks = [b for b in range(64) if law.f_hz(b, dac) >= m.F0]
    if not banks or banks[-1] == 63:
        raise ValueError(f"the target lies outside the bank's range at DAC {dac}: no step to sweep")
    b = banks[-1]
    s0, s1 = m.F0 / law.f_hz(b, dac), m.F0 / law.f_hz(b + 1, dac)
    return [s0 + (s1 - s0) * (k + 0.5) / n for k in range(n)]


def scaled(params: m.Params, scale: float) -> m.Params:
    """The parameters with the law's scale multiplied by `scale`."""
    return dataclasses.replace(params, law=dataclasses.replace(params.law, scale=params.law.scale * scale))


def _cold(params: m.Params, seed: int, name: str, work: Path) -> dict:
    r = closedloop.run(params, {"kind": "coldstart", "seed": seed, "after": 32, "max_cycles": MAX_CYCLES,
                                "name": name}, work / name)
    us = r.get("coldstart_us")
    return {"name": name, "seed": seed, "coldstart_us": None if us is None else float(us),
            "bank": r.get("bank"), "dac": r.get("dac"), "pol": r.get("pol"), "locked": bool(r.get("locked"))}


def _landing(params: m.Params, phases_s: list[float], name: str, work: Path) -> tuple[dict, dict]:
    """One landing's cold start and relock, from one relock run (its cold start to the first lock
    is the coldstart scenario's, the same run up to there): (start, relock). A run that raises
    (no lock before the first loss, or another failure, its text kept) counts as a start that
    never locked and a relock with no figure: a failed row, never a pass."""
    try:
        r = closedloop.run(params, {"kind": "relock", "seed": 1, "phases_s": list(phases_s),
                                    "loss_cycles": 50, "max_cycles": MAX_CYCLES, "name": name}, work / name)
    except RuntimeError as error:       # no lock before the first loss, or the run broke
        start = {"name": name, "seed": 1, "coldstart_us": None, "bank": None, "dac": None,
                 "locked": False, "error": str(error)}
        return start, {"name": name, "cycles": None, "error": str(error)}
    start = {"name": name, "seed": 1, "coldstart_us": float(r["coldstart_us"]), "bank": r.get("lock_bank"),
             "dac": r.get("lock_dac"), "locked": True}
    cycles = r.get("relock_cycles") or []
    bad = [p for p, c in zip(phases_s, cycles) if c is None]
    if len(cycles) != len(phases_s) or bad:
        return start, {"name": name, "cycles": cycles,
                       "error": f"not relocked at {len(bad)} of {len(phases_s)} phases" if bad
                       else f"{len(cycles)} figures for {len(phases_s)} phases"}
    return start, {"name": name, "cycles": [int(c) for c in cycles], "error": None}


def worst_us(starts: list[dict]) -> float:
    """The longest cold start of a sweep, a start that never locked counting as MAX_CYCLES
    reference cycles; ValueError for an empty sweep."""
    if not starts:
        raise ValueError("an empty sweep has no worst cold start")
    run_us = MAX_CYCLES * m.T_REF * 1e6
    return max(run_us if s["coldstart_us"] is None else s["coldstart_us"] for s in starts)


def sweep(params: m.Params, work: Path, dac: int, relock_phases_s: list[float],
          n_phases: int = N_PHASES, n_landings: int = N_LANDINGS,
          seed1: dict | None = None) -> tuple[dict[str, float], dict]:
    """The sweep's figures (the module's docstring) and its record (every run's start, landing and
    relock). seed1: the cold start of seed 1 at these parameters where the caller has run it
    already ({"coldstart_us" (None: no lock), "bank", "dac"}: the model bench's own), taken as the
    first start phase instead of running it again."""
    work = Path(work)
    scales = landing_scales(params.law, dac, n_landings)
    first = 1
    phases = []
    if seed1 is not None:
        us = seed1.get("coldstart_us")
        phases.append({"name": "phase1", "seed": 1, "coldstart_us": None if us is None else float(us),
                       "bank": seed1.get("bank"), "dac": seed1.get("dac"), "locked": us is not None})
        first = 2
    with concurrent.futures.ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        phase_jobs = [pool.submit(_cold, params, s, f"phase{s}", work) for s in range(first, n_phases + 1)]
        land_jobs = [pool.submit(_landing, scaled(params, x), relock_phases_s, f"landing{k}", work)
                     for k, x in enumerate(scales)]
        phases += [j.result() for j in phase_jobs]
        both = [j.result() for j in land_jobs]
    landings = [b[0] for b in both]
    relocks = [b[1] for b in both]
    for k, x in enumerate(scales):
        landings[k]["law_scale"] = x
        relocks[k]["law_scale"] = x
    figures = {"coldstart_phases_worst_us": worst_us(phases),
               "coldstart_landings_worst_us": worst_us(landings),
               "coldstart_sweep_nolock": float(sum(s["coldstart_us"] is None for s in phases + landings))}
    if all(r["error"] is None for r in relocks):
        figures["relock_landings_worst"] = float(max(max(r["cycles"]) for r in relocks))
    return figures, {"phases": phases, "landings": landings, "relocks": relocks, "dac": dac}
