"""Cold starts of the logic around the model over corners, seeds and the starting polarity.

Structure: for each corner's parameter file (build/run/CORNER/model_params.json, the model bench's
"params", the file tools/logic_cases.py reads), each seed (the model's noise and the tank's start
phase) and each starting polarity (the POL register's value bit written during BIAS: 0, the reset
value, or 1), one coldstart scenario of onilck/closedloop.py (after = 200 cycles); THREADS runs at
once, one Icarus process each. Prints one line a run (cold start in us, or None when it did not
lock, the polarity and the zero it locked at, the offset, and the states' lengths in cycles after
the reset's first two states: STATE:CYCLES) and a summary line per corner and in all (mean, worst,
how many over 17 and over 20 us). --json writes every run's figures.

Why: the logic bench's cold-start cases run one seed each, and the model bench one (seed 1); the
seeds move the tank's start phase, and with a switch across the tank that decides which of its two
zeros the pull-in meets first. The sweep shows how the sequencer's pull-in fares over many start
phases, which one case cannot. --rtl runs another tree's RTL (e.g. a checkout of an earlier commit)
with the same harness, for a before-and-after comparison.

    python3 tools/coldstart_sweep.py [--run build/run] [--corners typical slow fast]
                                     [--seeds 16] [--pols 0 1] [--rtl DIR] [--work DIR]
                                     [--json FILE] [--threads 3]

Cost: about 1 s of CPU a run of Icarus and the model (5000 cycles at most); 96 runs (3 corners, 16
seeds, 2 polarities) took 95 s of wall time with THREADS = 3.
"""

from __future__ import annotations

import argparse
import concurrent.futures
import json
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from onilck import closedloop, model  # noqa: E402

THREADS = 3


def states(trace: list[dict]) -> str:
    """The states' lengths after the reset's BIAS and INJOFF, up to lock: "STATE:CYCLES ..."."""
    segs: list[list[int]] = []
    for r in trace:
        if r["state"] in (1, 2) and not segs:
            continue
        if r["state"] == 9:
            break
        if not segs or segs[-1][0] != r["state"]:
            segs.append([r["state"], 0])
        segs[-1][1] += 1
    return " ".join(f"{s}:{n}" for s, n in segs)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", type=Path, default=ROOT / "build" / "run")
    ap.add_argument("--corners", nargs="*", default=["typical", "slow", "fast"])
    ap.add_argument("--seeds", type=int, default=16)
    ap.add_argument("--pols", nargs="*", type=int, default=[0, 1])
    ap.add_argument("--rtl", type=Path, default=None, help="the RTL folder to run (default rtl/)")
    ap.add_argument("--work", type=Path, default=ROOT / "build" / "run" / "coldstart_sweep")
    ap.add_argument("--json", type=Path, default=None)
    ap.add_argument("--threads", type=int, default=THREADS, help="runs at once (one Icarus each)")
    args = ap.parse_args(argv)
    params = {}
    for c in args.corners:
        path = args.run / c / "model_params.json"
        try:
            params[c] = model.Params.from_dict(json.loads(path.read_text())["params"])
        except (OSError, ValueError, KeyError) as exc:
            print(f"coldstart_sweep: {path}: {exc}", file=sys.stderr)
            return 2
    rtl = args.rtl.resolve() if args.rtl else None
    jobs = [(c, s, p) for c in args.corners for p in args.pols for s in range(1, args.seeds + 1)]
    closedloop.build(args.work / "build", rtl)     # cannot run: raises

    def one(job):
        c, s, p = job
        sc = {"kind": "coldstart", "seed": s, "after": 200, "pol": p, "name": f"{c}_{s}_{p}"}
        r = closedloop.run(params[c], sc, args.work / f"{c}_{s}_{p}", rtl)
        return {"corner": c, "seed": s, "pol_start": p, "coldstart_us": r.get("coldstart_us"),
                "pol": r.get("pol"), "zero_ps": r.get("zero_ps"),
                "offset_ps": r.get("offset_mean_ps"), "states": states(r["trace"])}

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.threads)) as pool:
        out = list(pool.map(one, jobs))
    for r in out:
        us = r["coldstart_us"]
        print(f"{r['corner']:8s} seed {r['seed']:2d} pol {r['pol_start']}: "
              f"{'None' if us is None else f'{us:6.2f}'} us, pol {r['pol']}, zero "
              f"{r['zero_ps'] if r['zero_ps'] is None else round(r['zero_ps'])} ps, offset "
              f"{r['offset_ps'] if r['offset_ps'] is None else round(r['offset_ps'], 2)} ps | {r['states']}")

    def summary(name, rows):
        v = [r["coldstart_us"] if r["coldstart_us"] is not None else float("inf") for r in rows]
        fin = [x for x in v if x != float("inf")]
        mean = f"{statistics.mean(fin):.2f} us" if fin else "none (no run locked)"
        print(f"{name}: {len(v)} runs, mean {mean}, worst {max(v):.2f} us, "
              f"over 17 us: {sum(x > 17 for x in v)}, over 20 us: {sum(x > 20 for x in v)}, "
              f"no lock: {len(v) - len(fin)}")

    for c in args.corners:
        summary(c, [r for r in out if r["corner"] == c])
    summary("all", out)
    if args.json:
        args.json.write_text(json.dumps(out, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
