"""The flow bench's figures, read from the reports of flow/run.sh (OpenROAD-flow-scripts).

- 6_timing_CORNER.rpt (flow/final_timing.tcl, at the final stage on the extracted parasitics), one
  for each of the corners slow and fast: a line "corner: NAME", a section "== setup ==" and a
  section "== hold ==" that hold one line "worst slack N" each (OpenSTA's report_worst_slack), then
  "== paths ==" with the worst paths (report_checks, not read here).
- 5_route_drc.rpt: the detailed router's DRC markers, each opened by a line "violation type: ..."
  and followed by its "srcs:" and "bbox = ..." lines; an empty report has no marker.
- 5_route_unrouted.rpt (flow/post_route.tcl): "unrouted net: NAME" lines, then "signal nets
  checked: N" and "unrouted nets: N".

Figures: setup_slack_ns and hold_slack_ns, the worst over the corners; violations, the DRC
markers plus the unrouted nets. A missing report, a missing corner or section, a line that is not
of its section's form, or counts that disagree raise FlowReportError.

    python3 -m onilck.flowreport REPORTS_DIR     prints "name = number" lines; exit 1 on an error
"""

from __future__ import annotations

import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_WORST = re.compile(rf"^worst slack ({_NUM})$")
_DRC_OPEN = re.compile(r"^violation type: \S.*$")
_DRC_BODY = (re.compile(r"^srcs:.*$"), re.compile(r"^bbox = .* on Layer \S+$"),
             re.compile(r"^congestion information:.*$"), re.compile(r"^comment:.*$"))
_UNROUTED_NET = re.compile(r"^unrouted net: \S+$")
_CHECKED = re.compile(r"^signal nets checked: (\d+)$")
_UNROUTED = re.compile(r"^unrouted nets: (\d+)$")


class FlowReportError(Exception):
    """A report is missing, incomplete or not of the form this module reads."""


def _read(path: Path) -> str:
    try:
        return Path(path).read_text()
    except OSError as exc:
        raise FlowReportError(f"{path}: cannot read: {exc}") from None


def parse_timing(text: str, corner: str, where: str = "timing report") -> dict:
    """{'setup': ns, 'hold': ns} from one corner's 6_timing_CORNER.rpt text."""
    lines = [ln.strip() for ln in text.splitlines()]
    section = None
    seen_corner = None
    found: dict[str, list[float]] = {"setup": [], "hold": []}
    for n, line in enumerate(lines, 1):
        if section == "paths":
            continue          # report_checks' own text, not read
        if not line:
            continue
        if line.startswith("corner:"):
            if seen_corner is not None or section is not None:
                raise FlowReportError(f"{where}:{n}: a second or late corner line")
            seen_corner = line.split(":", 1)[1].strip()
            continue
        m = re.fullmatch(r"== (setup|hold|paths) ==", line)
        if m:
            if seen_corner is None:
                raise FlowReportError(f"{where}:{n}: a section before the corner line")
            section = m.group(1)
            continue
        m = _WORST.match(line)
        if m and section in found:
            value = float(m.group(1))
            if not math.isfinite(value) or abs(value) > 1e6:
                # OpenSTA gives about 1e30 when no path is constrained
                raise FlowReportError(f"{where}:{n}: slack {m.group(1)}: no constrained path")
            found[section].append(value)
            continue
        raise FlowReportError(f"{where}:{n}: unparsed line {line!r}")
    if seen_corner != corner:
        raise FlowReportError(f"{where}: corner {seen_corner!r}, expected {corner!r}")
    out = {}
    for key, values in found.items():
        if len(values) != 1:
            raise FlowReportError(f"{where}: {len(values)} worst-slack lines under '== {key} ==', "
                                  "expected one")
        out[key] = values[0]
    return out


def parse_drc(text: str, where: str = "DRC report") -> int:
    """The number of markers in the detailed router's DRC report."""
    markers = 0
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if _DRC_OPEN.match(line):
            markers += 1
            continue
        if markers and any(p.match(line) for p in _DRC_BODY):
            continue
        raise FlowReportError(f"{where}:{n}: unparsed line {line!r}")
    return markers


def parse_unrouted(text: str, where: str = "unrouted report") -> int:
    """The unrouted-net count of 5_route_unrouted.rpt (its total and its named nets must agree)."""
    named = 0
    checked = total = None
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if _UNROUTED_NET.match(line) and total is None:
            named += 1
            continue
        m = _CHECKED.match(line)
        if m and checked is None:
            checked = int(m.group(1))
            continue
        m = _UNROUTED.match(line)
        if m and checked is not None and total is None:
            total = int(m.group(1))
            continue
        raise FlowReportError(f"{where}:{n}: unparsed line {line!r}")
    if checked is None or total is None:
        raise FlowReportError(f"{where}: no 'signal nets checked' and 'unrouted nets' lines")
    if checked == 0:
        raise FlowReportError(f"{where}: no signal net was checked")
    if total != named:
        raise FlowReportError(f"{where}: {total} unrouted nets counted but {named} named")
    return total


def worst(per_corner: dict) -> dict:
    """The worst setup and hold slack over the corners, and the corner of each."""
    if set(per_corner) != set(CORNERS):
        raise FlowReportError(f"corners {sorted(per_corner)}, expected {sorted(CORNERS)}")
    out = {}
    for key in ("setup", "hold"):
        corner = min(CORNERS, key=lambda c: per_corner[c][key])
        out[key] = per_corner[corner][key]
        out[key + "_corner"] = corner
    return out


def collect(reports: Path) -> dict:
    """Every figure from a run's reports folder."""
    reports = Path(reports)
    per_corner = {}
    for corner in CORNERS:
        path = reports / f"6_timing_{corner}.rpt"
        per_corner[corner] = parse_timing(_read(path), corner, str(path))
    w = worst(per_corner)
    drc_path = reports / "5_route_drc.rpt"
    drc = parse_drc(_read(drc_path), str(drc_path))
    unrouted_path = reports / "5_route_unrouted.rpt"
    unrouted = parse_unrouted(_read(unrouted_path), str(unrouted_path))
    return {
        "setup_slack_ns": w["setup"],
        "hold_slack_ns": w["hold"],
        "violations": drc + unrouted,
        "setup_corner": w["setup_corner"],
        "hold_corner": w["hold_corner"],
        "drc_markers": drc,
        "unrouted_nets": unrouted,
        "per_corner": per_corner,
    }


def figure_lines(fig: dict) -> list[str]:
    """The lines the bench prints on stdout, in the form signoff reads."""
    return [f"setup_slack_ns = {fig['setup_slack_ns']:.4f}",
            f"hold_slack_ns = {fig['hold_slack_ns']:.4f}",
            f"violations = {fig['violations']:d}"]


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m onilck.flowreport REPORTS_DIR", file=sys.stderr)
        return 2
    try:
        fig = collect(Path(argv[0]))
    except FlowReportError as exc:
        print(f"flowreport: {exc}", file=sys.stderr)
        return 1
    for line in figure_lines(fig):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
