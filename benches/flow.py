"""The flow bench (command bench, no corners): onilck_ctrl through OpenROAD-flow-scripts on IHP
SG13G2's stock cells by flow/run.sh, in the bench's own run folder, then its figures read from the
flow's reports by onilck/flowreport.py.

Prints on stdout exactly `setup_slack_ns = N` and `hold_slack_ns = N` (the worst over the kit's slow
and fast Liberty, 5 % derate, routed and extracted) and `violations = N` (the detailed router's DRC
markers plus the unrouted nets); on stderr each corner's slacks and the run's time and core-minutes
(user + sys of every process of the flow). Exits non-zero when the flow fails or a report is
missing or garbled.

    python3 benches/flow.py

Under signoff it works in $SIGNOFF_DIR, outside signoff in build/run/flow (emptied first). Needs
FLOW_HOME.
"""

from __future__ import annotations

import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from onilck import flowreport  # noqa: E402

REPORTS = Path("reports") / "ihp-sg13g2" / "onilck_ctrl" / "base"


def main() -> int:
    if os.environ.get("SIGNOFF_DIR"):
        base = Path(os.environ["SIGNOFF_DIR"])
    else:
        base = ROOT / "build" / "run" / "flow"
        shutil.rmtree(base, ignore_errors=True)
    work = base / "orfs"
    base.mkdir(parents=True, exist_ok=True)
    log = base / "flow.log"
    start = time.monotonic()
    with open(log, "w") as fh:
        rc = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT,
                            stdout=fh, stderr=subprocess.STDOUT).returncode
    wall = time.monotonic() - start
    use = resource.getrusage(resource.RUSAGE_CHILDREN)
    core_min = (use.ru_utime + use.ru_stime) / 60.0
    print(f"flow: {wall / 60:.2f} min of wall time, {core_min:.2f} core-minutes (user + sys)",
          file=sys.stderr)
    if rc != 0:
        tail = log.read_text().splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        print(f"flow: flow/run.sh failed (exit {rc}); its log is {log}", file=sys.stderr)
        return 1
    try:
        fig = flowreport.collect(work / REPORTS)
    except flowreport.FlowReportError as exc:
        print(f"flow: {exc}", file=sys.stderr)
        return 1
    for corner, s in fig["per_corner"].items():
        print(f"flow: {corner}: setup {s['setup']:.4f} ns, hold {s['hold']:.4f} ns", file=sys.stderr)
    print(f"flow: {fig['drc_markers']} DRC markers, {fig['unrouted_nets']} unrouted nets",
          file=sys.stderr)
    for line in flowreport.figure_lines(fig):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
