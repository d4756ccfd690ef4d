"""The model bench's pull decks over supply and temperature at typical process: does every point of
the specification's range run through them?

For each (vdd, temp) point: a copy of benches/corners/typical.spice (every line kept, .temp and
.param vdd replaced) in a temporary folder outside the repository; then, as onilck.params.measure
runs them, the caps deck (the small-signal law), the bank the logic's search ends on at SEARCH_DAC,
the varactor's large-signal law there (the frequency chain at VAR_CODES), the landing the law
predicts (params.predict_landing; the benches' own `locate` runs the logic's cold start around the
model instead, which may land a few codes or a bank away), and at that point the pull decks of
params._run_pull: the free run, the coarse and the dense pulsed runs, any further dense runs, and
the divider run. --header runs a corner file as it is (the signed corners: the bank and DAC the
law predicts there). Schematic cells, with the drawn bank's extracted netlist where
signoff/onilck.toml names one (onilck.ngspice.cell_files).

Each point's outcome, ran through or failed (the deck and ngspice's message), and its pull curve's
figures (the slope at the pol = 0 zero, the pull range on its branch, the zero-pull arrival a0, the
free-running period) go to build/run/pullsweep-NAME/results.json and, as a Markdown table, to
stdout. At most --jobs ngspice processes at once, one thread each. Exits non-zero if any point
failed; every point is run and recorded all the same.

    python3 tools/pull_sweep.py [--name grid] [--vdd 1.14 1.2 1.26] [--temp 0 27 60 100]
                                [--point 1.23:45 ...] [--header benches/corners/slow.spice ...]
                                [--jobs 3]                      (make pull-sweep)
"""

from __future__ import annotations

import argparse
import concurrent.futures
import json
import re
import subprocess
import sys
import tempfile
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from onilck import params as P  # noqa: E402
from onilck.measure import caps as mcaps  # noqa: E402
from onilck.measure import common as mcommon  # noqa: E402
from onilck.measure import pull as mpull  # noqa: E402
from onilck.measure import varactor as mvar  # noqa: E402
from onilck import raw  # noqa: E402
from onilck.ngspice import Run, SimulationFailed  # noqa: E402
from onilck.ngspice import header_at as ngspice_header_at  # noqa: E402

VDDS = (1.14, 1.2, 1.26)
TEMPS = (0.0, 27.0, 60.0, 100.0)
BASE = ROOT / "benches" / "corners" / "typical.spice"


def header_at(base: Path, vdd: float, temp: float, folder: Path) -> Path:
    """A copy of the corner header `base` with its one .temp line and its one .param vdd line
    replaced (onilck.ngspice.header_at), written into folder as typical_TAG.spice."""
    return ngspice_header_at(base, folder, temp=temp, vdd=vdd, name=f"typical_{tag(vdd, temp)}")


def tag(vdd: float, temp: float) -> str:
    return f"v{vdd:.3f}".replace(".", "p") + f"_t{temp:g}".replace("-", "m").replace(".", "p")


def header_point(header: Path) -> tuple[float, float]:
    """(vdd, temp) a corner file sets."""
    text = header.read_text()
    vdd = re.findall(r"(?m)^\.param\s+vdd\s*=\s*(\S+)\s*$", text)
    temp = re.findall(r"(?m)^\.temp\s+(\S+)\s*$", text)
    if len(vdd) != 1 or len(temp) != 1:
        raise SimulationFailed(f"{header.name} does not hold exactly one .temp and one .param vdd line")
    return float(vdd[0]), float(temp[0])


def sweep_points(vdds, temps, extra, headers: bool) -> list[tuple[float, float]]:
    """The (vdd, temp) points of a sweep: the grid of vdds x temps (None: VDDS, TEMPS), then the
    extra points. With corner headers to run and neither vdds nor temps given, no grid."""
    grid = [] if headers and vdds is None and temps is None else [
        (float(v), float(t)) for v in (VDDS if vdds is None else vdds) for t in (TEMPS if temps is None else temps)]
    points = grid + [(float(v), float(t)) for v, t in extra]
    if len(set(points)) != len(points):
        raise SimulationFailed(f"a point is given twice: {points}")
    return points


def parse_point(text: str) -> tuple[float, float]:
    """'1.23:45' -> (1.23, 45.0)."""
    try:
        v, t = text.split(":")
        return float(v), float(t)
    except ValueError:
        raise argparse.ArgumentTypeError(f"a point is VDD:TEMP, not {text!r}") from None


def law_and_point(run: Run, submit) -> dict:
    """measure()'s steps up to where the pull decks run: the caps deck, the search's bank at
    SEARCH_DAC, the large-signal varactor there, the landing the law predicts."""
    def caps():
        sub = mcommon.sub_run(run, "caps")
        for name in ("caps.raw", "tau.raw"):
            (sub.folder / name).unlink(missing_ok=True)
        text = sub.simulate("caps", mcaps.caps_body(run), levels=[], cells=mcommon.CAPS_CELLS)
        return mcaps.reduce_caps(mcaps.caps_states(), raw.read_all(sub.folder / "caps.raw"), text,
                             mcommon.read_raw(sub.folder / "tau.raw", ["v(vt4)"]))

    def chain(bank, codes, k):
        sub = mcommon.sub_run(run, f"freq_chain_{k}")
        for old in sub.folder.glob("freq_d*.raw"):
            old.unlink()
        return mvar.freq_chain(sub, bank, codes)

    dac_search = P.search_dac()
    law0 = submit("caps", caps).result()["law"]
    var_bank = P.search_bank(law0, dac_search)
    parts = [mvar.VAR_CODES[k::2] for k in range(2)]
    freqs = {}
    for f in [submit(f"freq_chain_{k}", chain, var_bank, part, k) for k, part in enumerate(parts)]:
        freqs |= {c: r["f_hz"] for c, r in f.result().items()}
    law, _ = mvar.large_signal_varactor(law0, var_bank, freqs)
    landing = P.predict_landing(law, dac_search)
    return {"law": law, "var_bank": var_bank, "landing": landing}


def figures(pull: dict) -> dict:
    """The pull curve's figures a point's row shows."""
    curve = pull["curve"]
    lo, hi = curve.pull_range()
    return {"period_ps": pull["period"] * 1e12, "a0_ps": pull["a0"] * 1e12, "beta_at_zero": curve.slope(0.0),
            "pull_range_ps": [lo * 1e12, hi * 1e12], "extra_runs": len(pull["scans"]) - 2,
            "dense_arrivals_ps": (pull["scans"][1]["arrivals"] * 1e12).tolist(),
            "dense_shifts_ps": (pull["scans"][1]["shifts"] * 1e12).tolist()}


def run_point(name: str, header: Path, vdd: float, temp: float, folder: Path, gate: threading.Semaphore) -> dict:
    """One point: the law, the landing, the pull decks. Never raises: a failure is recorded."""
    run = Run(name, header, None, folder, vdd, temp)
    seconds: dict[str, float] = {}
    stage = {"now": "law"}

    def timed(deck, fn, *args):
        with gate:
            t = time.monotonic()
            try:
                return fn(*args)
            finally:
                seconds[deck] = round(time.monotonic() - t, 1)

    record = {"name": name, "vdd": vdd, "temp": temp, "folder": str(folder.relative_to(ROOT))}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        def submit(deck, fn, *args):
            stage["now"] = deck
            return pool.submit(timed, deck, fn, *args)
        try:
            found = law_and_point(run, submit)
            point = found["landing"]["point"]
            record |= {"var_bank": found["var_bank"], "bank": point[0], "dac": point[1],
                       "landing_dac": found["landing"]["dac"]}
            stage["now"] = "pull"
            pull = mpull.run_pull(run, submit, found["law"], point)
            record |= {"ran_through": True, **figures(pull)}
        except (SimulationFailed, ValueError, RuntimeError) as error:
            record |= {"ran_through": False, "failed_at": stage["now"], "error": str(error)[:600]}
            found = ngspice_message(str(error))
            if found:
                record["ngspice"] = found
    record["seconds"] = seconds
    record["core_seconds"] = round(sum(seconds.values()), 1)
    return record


def ngspice_message(error: str) -> str | None:
    """ngspice's own line for a failed deck (its time, time step and trouble node), read from the
    log beside the deck that a SimulationFailed names; None if there is none to read."""
    deck = re.search(r"ngspice failed on (\S+\.sp):", error)
    if not deck:
        return None
    try:
        log = Path(deck[1]).with_suffix(".log").read_text(errors="replace")
    except OSError:
        return None
    line = re.search(r"[^\n]*?((?:Timestep too small|[Ee]rror)[^\n]*)", log)
    return line[1].strip()[:300] if line else None


def table(records: list[dict]) -> str:
    rows = ["| vdd (V) | temp (C) | bank, DAC | ran through | slope at the zero | pull range (ps) | a0 (ps) | period (ps) | further dense runs |",
            "|---|---|---|---|---|---|---|---|---|"]
    for r in records:
        point = f"{r['bank']}, {r['dac']}" if "bank" in r else "-"
        if r.get("ran_through"):
            lo, hi = r["pull_range_ps"]
            rows.append(f"| {r['vdd']:g} | {r['temp']:g} | {point} | yes | {r['beta_at_zero']:.3f} | "
                        f"{lo:+.1f} to {hi:+.1f} | {r['a0_ps']:.2f} | {r['period_ps']:.2f} | {r['extra_runs']} |")
        else:
            why = r.get("ngspice") or r["error"]
            rows.append(f"| {r['vdd']:g} | {r['temp']:g} | {point} | no: {r['failed_at']}: "
                        f"{why[:160]} | - | - | - | - | - |")
    return "\n".join(rows)


def commit() -> str:
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" (with local changes)" if dirty else "")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--name", default="grid", help="the run folder: build/run/pullsweep-NAME/")
    ap.add_argument("--vdd", type=float, nargs="*", default=None, help=f"supplies (default {VDDS})")
    ap.add_argument("--temp", type=float, nargs="*", default=None, help=f"temperatures, C (default {TEMPS})")
    ap.add_argument("--point", type=parse_point, nargs="*", default=[], help="further VDD:TEMP points, after the grid")
    ap.add_argument("--header", type=Path, nargs="*", default=[], help="corner files run as they are (alone: no grid)")
    ap.add_argument("--jobs", type=int, default=3, help="ngspice processes at once (one thread each)")
    args = ap.parse_args(argv)
    if not re.fullmatch(r"[A-Za-z0-9_.-]+", args.name):
        ap.error(f"--name {args.name!r}: letters, digits, '_', '.', '-' only")
    if args.jobs < 1:
        ap.error("--jobs must be at least 1")
    out = ROOT / "build" / "run" / f"pullsweep-{args.name}"
    points = sweep_points(args.vdd, args.temp, args.point, bool(args.header))
    gate = threading.Semaphore(args.jobs)
    started = time.monotonic()
    tree = commit()          # before the runs: the tree they read
    with tempfile.TemporaryDirectory(prefix="onilck-pullsweep-") as tmp:
        jobs = []
        for v, t in points:
            header = header_at(BASE, v, t, Path(tmp))
            jobs.append((f"typical_{tag(v, t)}", header, v, t, out / tag(v, t)))
        for h in args.header:
            h = h if h.is_absolute() else ROOT / h
            v, t = header_point(h)
            jobs.append((h.stem, h, v, t, out / h.stem))
        if not jobs:
            ap.error("no point to run")
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, len(jobs))) as pool:
            futures = [pool.submit(run_point, *job, gate) for job in jobs]
            records = [f.result() for f in futures]
    summary = {"command": "python3 tools/pull_sweep.py " + " ".join(argv if argv is not None else sys.argv[1:]),
               "commit": tree, "netlists": "schematic cells, the drawn bank extracted (cell_files)",
               "wall_s": round(time.monotonic() - started, 1), "points": records}
    out.mkdir(parents=True, exist_ok=True)
    (out / "results.json").write_text(json.dumps(summary, indent=1))
    print(f"pull sweep on {summary['commit']}: {summary['command']}")
    print(table(records))
    failed = [r for r in records if not r.get("ran_through")]
    print(f"points {len(records)}, ran through {len(records) - len(failed)}, failed {len(failed)}; "
          f"wall {summary['wall_s']:.0f} s, results in {out.relative_to(ROOT)}/results.json")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
