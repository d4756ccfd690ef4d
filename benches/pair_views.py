"""inj_pair's schematic beside its extraction at one corner: the kick's and the switch's pull as the
model bench measures them, on both views at the same codes, in one table.

`python3 benches/pair_views.py --corner C` (or `make pair-views CORNER=C`), outside signoff only.
Two views, each its own process and run folder, side by side:
- build/run/C-views/extracted: every cell as signoff/onilck.toml has signoff simulate it (inj_pair
  from the netlist its [[cell]]'s `extracted` key names, build/layout/inj_pair_merged.spice; bank_inj
  from its extraction; the others schematics with estimated wire loads);
- build/run/C-views/schematic: the same, but inj_pair from circuits/inj_pair.sp (a Run whose
  `schematic` names it: onilck.ngspice.cell_files).
If the configuration gives inj_pair no extracted netlist, or that netlist is not built, the command
fails before any deck: there is no fallback to the schematic.

Each view measures the model's Params at the corner as the model bench does (onilck/params.py:
caps, the varactor's law, detector, trim, the switch's and the kick's pull scans with the free run,
divider), and nothing else (no noise decks, no relock, drift or jitter runs). The codes are those of
the extraction, for both: the extracted view finds where the logic's calibration lands on its law
(the model bench's locate: the cold start around the model on provisional Params), and both views
run their pull decks at that bank and the nearest whole DAC code; the logic's cold start on each
view's measured Params (without the phase walk, as the loop bench's, no noise being measured) then
gives the switch's chosen zero; where the extraction's cold start lands another bank or more than
DAC_TOL codes off, both views scan the pull once more at that landing (params.remeasure_pull), as
the model bench does. So the table's codes are the extraction's pull point, the landing of its
calibration within DAC_TOL codes. The views share only those codes (the parent process passes them
on): no deck output, Params or record of one is read by the other.

The reduction (onilck/views.py) builds the table from the two model_params.json; it is printed on
stdout and written to build/run/C-views/table.txt and table.json, with the command, the commit and
the views' sources. Any failed simulation, measurement or reduction exits non-zero.

--same-views (a test of this command, not a comparison): the extracted view takes inj_pair's
schematic through a temporary [[cell]] inj_pair with extracted = "circuits/inj_pair.sp" in a copy of
the configuration (build/run/C-views-same/same-views.toml, not a project file), so the two columns
go through the two paths (cell_files' extracted key, and its schematic argument) and must come out
equal; it runs in build/run/C-views-same/.

--processes N: each view's ngspice processes at once (default 2; the two views side by side run up
to 2 N). Cost with --same-views --processes 1 on the tree of ce43e32 (docs/model.md, "The pair's two
views"): 298 s wall and 596 core-seconds at typical, 298 and 596 at slow, 318 and 636 at fast.
Cost on the drawn inj_pair with --processes 1 (the tree of c27b628 with 240fe52's change): 302 /
299 / 322 s wall and 603 / 596 / 640 core-seconds at typical / slow / fast.
"""

from __future__ import annotations

import argparse
import dataclasses
import importlib.util
import json
import os
import resource
import signal
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from onilck import views  # noqa: E402
from onilck import params as measure_params  # noqa: E402
from onilck.measure.varactor import VAR_CODES  # noqa: E402
from onilck.ngspice import CONFIG, ROOT, Run, cell_files  # noqa: E402

CELL = "inj_pair"
VIEWS = ("extracted", "schematic")
MESSAGE = "@@pair-views "          # a child's messages to its parent on its stdout, one JSON a line
SAME_CELL = f'\n# temporary, for pair_views --same-views only\n[[cell]]\nname = "{CELL}"\nextracted = "circuits/{CELL}.sp"\n'


class ViewsRunFailed(RuntimeError):
    pass


def shown(path: Path) -> str:
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else path.name


def extraction(config: Path) -> Path:
    """The netlist the configuration names for inj_pair's extraction ([[cell]] inj_pair, its
    `extracted` key). ViewsRunFailed when the configuration cannot be read, gives inj_pair no
    extracted netlist, or the netlist is not built."""
    try:
        entries = tomllib.loads(Path(config).read_text()).get("cell", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ViewsRunFailed(f"cannot read {shown(config)}: {error}") from None
    named = [e for e in entries if isinstance(e, dict) and e.get("name") == CELL and "extracted" in e]
    if not named:
        raise ViewsRunFailed(f"{shown(config)} gives {CELL} no [[cell]] with an extracted netlist: the drawn "
                             f"cell has not landed, and there is nothing to compare the schematic with "
                             f"(no fallback to the schematic)")
    path = ROOT / named[-1]["extracted"]
    if not path.is_file():
        raise ViewsRunFailed(f"{CELL}'s extraction {shown(path)} is missing: build it (make extracted); "
                             f"no fallback to the schematic")
    return path


def commit() -> str:
    """HEAD's hash, with "+ changes" when tracked files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise ViewsRunFailed(f"cannot read the commit: {error}") from None
    return head + (" + uncommitted changes" if dirty else "")


# ---- a view (the child process) ----

class Channel:
    """The child's side: messages to the parent (JSON lines after MESSAGE on the stdout the child
    was started with) and from it (JSON lines on stdin)."""

    def __init__(self, out, inp):
        self.out, self.inp = out, inp

    def send(self, kind: str, **fields) -> None:
        self.out.write(MESSAGE + json.dumps({"kind": kind, **fields}) + "\n")
        self.out.flush()

    def expect(self, kind: str) -> dict:
        line = self.inp.readline()
        if not line:
            raise ViewsRunFailed(f"the extracted view ended before it sent its {kind} codes")
        try:
            msg = json.loads(line)
        except json.JSONDecodeError:
            raise ViewsRunFailed(f"a garbled message where the {kind} codes were due: {line.strip()!r}") from None
        if not isinstance(msg, dict) or msg.get("kind") != kind:
            raise ViewsRunFailed(f"a {msg.get('kind') if isinstance(msg, dict) else msg!r} message where the "
                                 f"{kind} codes were due")
        bank, code = msg.get("bank"), msg.get("code")
        if (not isinstance(bank, int) or not 0 <= bank < 64 or isinstance(code, bool)
                or not isinstance(code, (int, float)) or not 0 <= code <= 127):
            raise ViewsRunFailed(f"the {kind} message's codes are not a bank and a DAC code: {msg}")
        if kind == "final" and not isinstance(msg.get("rescan"), bool):
            raise ViewsRunFailed(f"the final message does not say whether to scan again: {msg}")
        return msg


def bench_model():
    """benches/model.py as a module (its cold_start: the logic around the model)."""
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def view_run(corner: str, view: str, config: Path, folder: Path) -> Run:
    run = Run.here(corner)
    return dataclasses.replace(run, folder=folder / view, config=Path(config),
                               schematic=(CELL,) if view == "schematic" else ())


def measure_view(run: Run, view: str, processes: int, chan: Channel, bench, say) -> dict:
    """One view's Params at the codes of the extraction (see the module's docstring); returns the
    document written to its model_params.json."""
    def locate(provisional):
        if view == "extracted":
            _, found = bench.cold_start(provisional, run.folder / "closedloop_locate")
            chan.send("located", bank=int(found["bank"]), code=float(found["code"]))
            return found["bank"], found["code"]
        msg = chan.expect("located")
        return msg["bank"], float(msg["code"])

    params, record = measure_params.measure(run, processes=processes, log=say, locate=locate, with_kick=True,
                                            var_codes=VAR_CODES)
    params = dataclasses.replace(params, walk_s=0.0)
    record["walk_s"] = "0: no noise measured; the cold starts run without the phase walk"
    record.get("placeholders", {}).pop("walk_s", None)
    _, found = bench.cold_start(params, run.folder / "closedloop")
    point = (record["pull_point"]["bank"], record["pull_point"]["dac"])
    if view == "extracted":
        rescan = measure_params.landing_differs(point, found["bank"], found["code"])
        final = {"bank": int(found["bank"]), "code": float(found["code"]), "rescan": bool(rescan)}
        chan.send("final", **final)
    else:
        final = chan.expect("final")
    record["landing_check"] = {"scanned": list(point), "landed": [found["bank"], found["code"]],
                               "extraction_landed": [final["bank"], final["code"]],
                               "tolerance_codes": measure_params.DAC_TOL, "rescanned": final["rescan"]}
    if final["rescan"]:
        params, record = measure_params.remeasure_pull(run, params, record, final["bank"], final["code"],
                                                       processes=processes, log=say, with_kick=True)
        _, found = bench.cold_start(params, run.folder / "closedloop")
        record["landing_check"]["landed_after"] = [found["bank"], found["code"]]
    record["closed_loop"] = found
    record["lock"] = {"zero_s": float(found["lock_zero_ps"]) * 1e-12, "e_lock_s": float(found["e_lock_ps"]) * 1e-12,
                      "pol": found.get("pol"), "zeros": measure_params.zeros_record(params.pull)}
    record["view"] = {"view": view, CELL: shown(cell_files([CELL], run.config, run.schematic)[0]),
                      "codes": "the extraction's pull point: where its calibration lands (within DAC_TOL codes)"}
    return {"params": params.to_dict(), "record": record}


def view_main(args) -> int:
    # messages go to the stdout this process was started with; everything else printed (the
    # decks' timing lines, any tool's output on fd 1) to stderr
    out = os.fdopen(os.dup(1), "w")
    os.dup2(2, 1)
    sys.stdout = sys.stderr
    chan = Channel(out, sys.stdin)
    say = lambda s: print(s, file=sys.stderr, flush=True)
    started = time.monotonic()
    try:
        run = view_run(args.corner, args.view, Path(args.config), Path(args.folder))
        run.folder.mkdir(parents=True, exist_ok=True)
        target = run.folder / "model_params.json"
        target.unlink(missing_ok=True)
        doc = measure_view(run, args.view, args.processes, chan, bench_model(), say)
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        self_usage = resource.getrusage(resource.RUSAGE_SELF)
        doc["record"]["view"]["wall_s"] = time.monotonic() - started
        doc["record"]["view"]["core_s"] = (usage.ru_utime + usage.ru_stime + self_usage.ru_utime
                                           + self_usage.ru_stime)
        target.write_text(json.dumps(doc, indent=1, default=float))
        chan.send("done", bank=int(doc["record"]["pull_point"]["bank"]), code=float(doc["record"]["pull_point"]["dac"]))
    except Exception as error:          # noqa: BLE001 - any failure of a view is the command's failure
        say(f"pair_views, the {args.view} view failed: {type(error).__name__}: {error}")
        return 1
    return 0


# ---- the command (the parent process) ----

def relay(source, name: str, sink, log, messages: list, keep: Path | None = None) -> None:
    """Copy a child's stream: its messages (MESSAGE lines) into messages and, from the extracted
    view, to the schematic view's stdin (sink); other lines to log with the view's name, and to the
    file keep."""
    kept = open(keep, "a") if keep is not None else None
    for line in source:
        if kept is not None and not line.startswith(MESSAGE):
            kept.write(line)
            kept.flush()
        if line.startswith(MESSAGE):
            text = line[len(MESSAGE):]
            messages.append(text.strip())
            if sink is not None:
                try:
                    sink.write(text)
                    sink.flush()
                except (OSError, ValueError):
                    pass
        else:
            log.write(f"[{name}] {line}")
            log.flush()
    if sink is not None:
        try:
            sink.close()
        except (OSError, ValueError):
            pass
    if kept is not None:
        kept.close()


def parent_main(args) -> int:
    if os.environ.get("SIGNOFF_HEADER"):
        print("pair_views: runs outside signoff only (under signoff every cell comes from $SIGNOFF_NETLIST)",
              file=sys.stderr)
        return 1
    started = time.monotonic()
    folder = ROOT / "build" / "run" / (f"{args.corner}-views" + ("-same" if args.same_views else ""))
    command = " ".join(["python3", "benches/pair_views.py", "--corner", args.corner, "--processes",
                        str(args.processes)] + (["--same-views"] if args.same_views else [])
                       + ([] if Path(args.config) == CONFIG else ["--config", shown(args.config)]))
    try:
        if not (ROOT / "benches" / "corners" / f"{args.corner}.spice").is_file():
            raise ViewsRunFailed(f"no corner file benches/corners/{args.corner}.spice")
        config = Path(args.config)
        if not args.same_views:
            extraction(config)          # before any folder or deck
        folder.mkdir(parents=True, exist_ok=True)
        for name in ("table.txt", "table.json"):
            (folder / name).unlink(missing_ok=True)
        if args.same_views:
            config = folder / "same-views.toml"
            config.write_text(Path(args.config).read_text() + SAME_CELL)
        extracted = extraction(config)
        tree = commit()
    except (ViewsRunFailed, OSError) as error:
        print(f"pair_views failed: {error}", file=sys.stderr)
        return 1
    def stop(signum, frame):           # a SIGTERM ends both views with the command
        raise KeyboardInterrupt
    signal.signal(signal.SIGTERM, stop)
    procs, threads, messages, failed = {}, [], {v: [] for v in VIEWS}, []
    try:
        for view in VIEWS:
            (folder / f"{view}.log").unlink(missing_ok=True)
            cmd = [sys.executable, str(Path(__file__).resolve()), "--view", view, "--corner", args.corner,
                   "--processes", str(args.processes), "--config", str(config), "--folder", str(folder)]
            procs[view] = subprocess.Popen(cmd, cwd=ROOT, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                           stderr=subprocess.PIPE, text=True, bufsize=1, start_new_session=True)
        procs["extracted"].stdin.close()
        for view in VIEWS:
            sink = procs["schematic"].stdin if view == "extracted" else None
            for stream in (procs[view].stdout, procs[view].stderr):
                is_out = stream is procs[view].stdout
                t = threading.Thread(target=relay, args=(stream, view, sink if is_out else None, sys.stderr,
                                                         messages[view], None if is_out else folder / f"{view}.log"),
                                     daemon=True)
                t.start()
                threads.append(t)
        pending = set(VIEWS)
        while pending:
            for view in sorted(pending):
                if procs[view].poll() is not None:
                    pending.discard(view)
                    if procs[view].returncode != 0:
                        failed.append(view)
            if failed:
                break
            time.sleep(0.2)
    except (KeyboardInterrupt, OSError) as error:
        failed.append(f"interrupted ({type(error).__name__})")
    if failed:
        for proc in procs.values():    # each view's process group: its ngspice and logic runs too
            if proc.poll() is None:
                os.killpg(proc.pid, signal.SIGTERM)
                proc.wait()
    for t in threads:
        t.join(5)
    if failed:
        which = [f for f in failed if f in VIEWS]
        print(f"pair_views failed: {'the ' + ' and '.join(which) + ' view did not complete' if which else failed[0]} "
              f"(the views' lines above and in {shown(folder)}/VIEW.log, their decks there)", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        docs = {v: json.loads((folder / v / "model_params.json").read_text()) for v in VIEWS}
        rows = views.table(docs["schematic"], docs["extracted"])
    except (OSError, json.JSONDecodeError, views.ViewsFailed) as error:
        print(f"pair_views failed: {error}", file=sys.stderr)
        return 1
    wall = time.monotonic() - started
    core = usage.ru_utime + usage.ru_stime
    rec = docs["extracted"]["record"]
    check = rec["landing_check"]
    head = [
        f"inj_pair's schematic beside its extraction at {args.corner}"
        + (" -- TEST (--same-views): both columns simulate inj_pair's schematic, through the two paths;"
           " they must be equal" if args.same_views else ""),
        f"run: `{command}` on commit {tree}",
        f"schematic column: inj_pair from circuits/{CELL}.sp; extracted column: inj_pair from {shown(extracted)}"
        + (" (the schematic, for the test)" if args.same_views else "")
        + "; in both, the other cells as the configuration has signoff simulate them (bank_inj from its "
          "extraction, the rest schematics with estimated wire loads)",
        "figures: transistor simulations of the blocks at the corner (the model's Params, as the model bench "
        "measures them: onilck/params.py); the chosen zero from the logic's cold start around the model on "
        "those Params (the model, no phase walk)",
        f"codes: the extraction's pull point, bank {rec['pull_point']['bank']}, DAC {rec['pull_point']['dac']} "
        f"(its calibration landed at bank {check['landed'][0]}, DAC {float(check['landed'][1]):.2f}"
        + (f"; scanned again there, landing after at bank {check['landed_after'][0]}, DAC "
           f"{float(check['landed_after'][1]):.2f}" if check["rescanned"] else
           f", within {check['tolerance_codes']} codes: one scan") + ")",
        f"cost: {wall:.0f} s wall, {core:.0f} core-seconds (both views, {args.processes} ngspice a view at once; "
        + ", ".join(f"{v} {docs[v]['record']['view']['wall_s']:.0f} s wall, "
                    f"{docs[v]['record']['view']['core_s']:.0f} core-s" for v in VIEWS) + ")",
    ]
    text = "\n".join(head) + "\n\n" + views.render(rows) + "\n"
    (folder / "table.txt").write_text(text)
    (folder / "table.json").write_text(json.dumps({"about": head, "rows": rows}, indent=1))
    print(text, end="")
    if args.same_views:
        unequal = [r["key"] for r in rows if r["difference"] != 0]
        if unequal:
            print(f"pair_views --same-views: the two paths differ in {unequal}", file=sys.stderr)
            return 1
    return 0


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="typical", help="the corner file's name (benches/corners/)")
    parser.add_argument("--processes", type=int, default=2, choices=(1, 2),
                        help="ngspice processes each view runs at once (default 2)")
    parser.add_argument("--same-views", action="store_true",
                        help="test only: the extracted column simulates inj_pair's schematic through a "
                             "temporary [[cell]] in a copy of the configuration; both columns must be equal")
    parser.add_argument("--config", default=str(CONFIG), help=argparse.SUPPRESS)   # tests: another configuration
    parser.add_argument("--view", choices=VIEWS, help=argparse.SUPPRESS)          # the parent's children
    parser.add_argument("--folder", help=argparse.SUPPRESS)
    args = parser.parse_args()
    if args.view:
        if not args.folder:
            parser.error("--view needs --folder")
        return view_main(args)
    if args.folder:
        parser.error("--folder goes with --view")
    return parent_main(args)


if __name__ == "__main__":
    sys.exit(main())
