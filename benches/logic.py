"""The logic bench (command bench, no corners): onilck_ctrl in Icarus through cocotb, its loops
closed around the model of the pulled oscillator (onilck/closedloop.py), one case a parameter set in
tests/cases/logic_NAME.json (each file gives its reason, its parameters' source, the scenario and the
checks).

Prints on stdout exactly `failures = N`, `cases = N` and `reset_unknowns = N` (output bits X or Z at
any cycle after reset, summed over every case's run); one line a case on stderr (pass, or MISS with
what failed). A failing case counts in failures, unless tests/cases/listed_misses.txt lists it: a
listed miss (a case of this bench that the design does not pass yet, with its reason) is printed
as MISS, listed, with its reason, and not counted; a listed case that passes counts as a failure
(it must come off the list), and so does a listed name with no case file. The script exits non-zero
only when it cannot run (cocotb or Icarus missing, no case file, a garbled case file or list).

    python3 benches/logic.py [--only NAME ...] [--skip NAME ...]

Under signoff it works in $SIGNOFF_DIR, outside signoff in build/run/logic.
"""

from __future__ import annotations

import argparse
import concurrent.futures
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from onilck import closedloop, model  # noqa: E402

CASES = ROOT / "tests" / "cases"
MISSES = "listed_misses.txt"     # in the cases' folder: the listed misses, NAME and reason a line
WORKERS = 2          # cases run at once, one Icarus process each


def load_case(path: Path) -> dict:
    """A case file: reason, params (onilck.model.Params as a dict), scenario, checks. Raises
    ValueError when it is garbled."""
    try:
        case = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as exc:
        raise ValueError(f"{path}: not a readable JSON case: {exc}") from None
    for key in ("reason", "params", "scenario", "checks"):
        if key not in case:
            raise ValueError(f"{path}: no {key!r}")
    case["params"] = model.Params.from_dict(case["params"])
    if case["scenario"].get("kind") not in closedloop.KINDS:
        raise ValueError(f"{path}: unknown scenario kind {case['scenario'].get('kind')!r}")
    if not isinstance(case["checks"], dict) or not case["checks"]:
        raise ValueError(f"{path}: no checks")
    return case


def load_misses(path: Path) -> dict[str, str]:
    """The listed misses: {case name: reason}, from lines "NAME  reason" ('#' starts a comment; no
    file: none listed). Raises ValueError on a line without a reason of three words or more, or a
    name given twice."""
    if not Path(path).is_file():
        return {}
    listed = {}
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        name, _, reason = line.partition(" ")
        if len(reason.split()) < 3:
            raise ValueError(f"{path}:{n}: a listed miss needs its name and a reason of three words or more")
        if name in listed:
            raise ValueError(f"{path}:{n}: {name} is listed twice")
        listed[name] = reason.strip()
    return listed


def verdict(name: str, miss: list[str], listed: dict[str, str]) -> tuple[int, str]:
    """(failures counted, the case's stderr line) for a case's misses: an unlisted miss counts each
    failed check; a listed case that misses counts none; a listed case that passes counts one."""
    if name in listed:
        if miss:
            return 0, f"case {name}: MISS, listed ({listed[name]}): {'; '.join(miss)}"
        return 1, f"case {name}: passes but is listed as a miss: take it off {MISSES}"
    if miss:
        return len(miss), f"case {name}: MISS: {'; '.join(miss)}"
    return 0, f"case {name}: pass"


def evaluate(checks: dict, res: dict) -> list[str]:
    """What failed of the case's checks against a scenario's result (empty: the case passes).
    An unknown check, or a result without what a check reads, is a failure too."""
    miss = []

    def need(key):
        if key not in res or res[key] is None:
            miss.append(f"result has no {key}")
            return None
        return res[key]

    for name, want in checks.items():
        if name in ("locked", "kept_lock"):
            got = need(name)
            if got is not None and bool(got) != bool(want):
                miss.append(f"{name} = {got}, expected {want}")
        elif name in ("cal_fail", "state"):
            got = need(name)
            if got is not None and got != want:
                miss.append(f"{name} = {got}, expected {want}")
        elif name == "coldstart_us_max":
            got = need("coldstart_us")
            if got is not None and not got <= want:
                miss.append(f"coldstart_us = {got:.2f}, limit {want}")
        elif name == "offset_abs_max_ps":
            got = need("offset_mean_ps")
            if got is not None and not abs(got) <= want:
                miss.append(f"injection phase offset {got:.2f} ps, limit +-{want}")
        elif name == "worst_offset_max_ps":
            got = need("worst_offset_ps")
            if got is not None and not got <= want:
                miss.append(f"worst offset {got:.2f} ps, limit {want}")
        elif name == "drift_bw_max_hz":
            got = need("drift_bw_hz")
            if got is not None and not 0 < got <= want:
                miss.append(f"drift_bw = {got / 1e3:.1f} kHz, limit {want / 1e3:g} kHz")
            elif got is None and res.get("drift_bw_error"):
                miss[-1] = f"no drift_bw: {res['drift_bw_error']}"
        elif name == "parked":
            for key, value in want.items():
                got = need(key)
                if got is not None and got != value:
                    miss.append(f"parked {key} = {got}, expected {value}")
        elif name == "flags_set":
            got = need("flags")
            if got is not None and not (got & want) == want:
                miss.append(f"FLAGS = {got:#x}, bits {want:#x} not set")
        elif name == "relock_max":
            got = need("relock_cycles")
            if got is not None:
                if len(got) < 16:
                    miss.append(f"{len(got)} returning phases, fewer than 16")
                if max(got) > want:
                    miss.append(f"relock {max(got)} cycles (worst of {got}), limit {want}")
        elif name == "relocked":
            got = need("relocked")
            if got is not None and not all(got):
                miss.append(f"not locked again after {got.count(False)} of {len(got)} losses")
        elif name == "lost_within":
            got = need("lost_at_cycle")
            if got is not None and not got <= want:
                miss.append(f"lock lost after {got} cycles, limit {want}")
            elif got is None and "result has no lost_at_cycle" in miss:
                miss[-1] = "lock never lost"
        elif name == "flag_lost":
            got = need("flags")
            if got is not None and bool(got & 0x20) != bool(want):
                miss.append(f"FLAGS = {got:#x}: lock_lost_seen is not {want}")
        elif name == "pol":
            got = need("pol")
            if got is not None and got != want:
                miss.append(f"pol = {got}, expected {want}")
        elif name == "pol_flips_min":
            got = need("pol_rd")
            if got is not None and not (got >> 4) & 7 >= want:
                miss.append(f"POL_RD = {got:#x}: {(got >> 4) & 7} polarity flips, expected {want} or more")
        elif name == "pols_seen":
            got = need("pol_after")
            if got is not None and not set(want) <= set(got):
                miss.append(f"the relocks ended in polarities {sorted(set(got))}, expected {sorted(set(want))} at least")
        elif name == "all_checks":
            got = need("checks")
            if got is not None:
                bad = [f"{c[0]} ({c[2]})" for c in got if not c[1]]
                if not got:
                    miss.append("no register checks ran")
                miss += bad
        else:
            miss.append(f"unknown check {name!r}")
    return miss


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--only", nargs="*", default=None, help="case names (logic_NAME.json)")
    ap.add_argument("--skip", nargs="*", default=[], help="case names to leave out")
    ap.add_argument("--cases", type=Path, default=CASES)
    args = ap.parse_args(argv)
    files = sorted(Path(args.cases).glob("logic_*.json"))
    names = [f.stem[len("logic_"):] for f in files]
    if args.only is not None:
        unknown = set(args.only) - set(names)
        if unknown:
            print(f"logic: no case {sorted(unknown)}", file=sys.stderr)
            return 2
        files = [f for f, n in zip(files, names) if n in args.only]
    files = [f for f in files if f.stem[len("logic_"):] not in args.skip]
    if not files:
        print("logic: no case files", file=sys.stderr)
        return 2
    cases = [(f.stem[len("logic_"):], load_case(f)) for f in files]   # garbled: raises, exit 1
    listed = load_misses(Path(args.cases) / MISSES)                      # garbled: raises, exit 1
    unknown_listed = sorted(set(listed) - set(names))
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "run" / "logic")) / "logic"
    work.mkdir(parents=True, exist_ok=True)
    closedloop.build(work)          # cannot run (no cocotb, no Icarus): raises, exit 1
    def one(item):
        name, case = item
        scenario = dict(case["scenario"], name=name)
        try:
            return closedloop.run(case["params"], scenario, work), None
        except RuntimeError as exc:
            return {}, exc

    failures = unknowns = 0
    # the cases are independent runs (each its own files in work): WORKERS at once, reported in order
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        outcomes = list(pool.map(one, cases))
    for (name, case), (res, exc) in zip(cases, outcomes):
        if exc is None:
            miss = evaluate(case["checks"], res)
            unknowns += int(res.get("reset_unknowns", 0))
            if res.get("reset_unknowns"):
                miss.append(f"{res['reset_unknowns']} unknown output bits after reset")
        else:
            miss = [f"the run failed: {exc}"]
        res_short = {k: v for k, v in res.items()
                     if k not in ("trace", "code_response", "phase_response_ps", "checks")}
        counted, line = verdict(name, miss, listed)
        failures += counted
        print(f"{line} {res_short}", file=sys.stderr)
    for name in unknown_listed:
        failures += 1
        print(f"listed miss {name}: no case file logic_{name}.json", file=sys.stderr)
    print(f"logic: {sum(1 for n, _ in cases if n in listed)} listed misses run ({MISSES})", file=sys.stderr)
    print(f"failures = {failures}")
    print(f"cases = {len(cases)}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
