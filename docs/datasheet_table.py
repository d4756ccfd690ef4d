"""Writes the results table of docs/datasheet.md from signoff's own output of a sign-off run.

Usage (from the project root, after `signoff run` on each configuration):
    build/venv/bin/python docs/datasheet_table.py --run "the sign-off run of commit ABC1234 (...)" \
        [--config onilck=build/signoff/onilck] [--config bank_inj=build/signoff/bank_inj] \
        [--datasheet docs/datasheet.md]

For each configuration NAME it reads the locked limits (signoff/NAME.limits.toml: every row, its
figure, limits, unit and corners), the configuration (signoff/NAME.toml: which cells have a layout
key, and the project's own [[spec]] rows, listed after the locked ones) and, from the run's folder, spec/values.csv (row, where, value, unit, netlist: one line for
each corner and sample that a bench measured), spec/table.md (signoff's status of each row) and
report.json (its spec check's item for each row: pass, fail, error, or open under a pending row), as
signoff 1.4 writes them.

It is a formatter: min, typ and max are the least, the typical corner's and the greatest of the
values signoff wrote (typ of a row with mismatch samples: the median of the typical corner's
samples), but for the rows of PER_CORNER, whose figure is one start phase a corner (the cold start
of the model bench's seed 1, and the worst over landings, each at seed 1): those give each
corner's value and what it is, and no min or max, which the datasheet keeps for a worst over
start phases (the row cold_start_phases, whose column says so); the verdict is signoff's item for the row, copied, with the pending reason's first words
where the row is open; a stretch row, which has no item, shows signoff's status from table.md; a
row with an `at` (several supplies at each corner) gives each corner's value at each supply, its
min and max over them all, and no typ. It
judges nothing itself. A missing file, a missing column, a value that is not a number, or a binding
row that the run gave no verdict fails (exit 1) with the datasheet unchanged.

The table replaces what stands between BEGIN and END in the datasheet.
"""

from __future__ import annotations

import argparse
import csv
import json
import math
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN = "<!-- results table: begin (written by docs/datasheet_table.py from a sign-off run; do not edit) -->"
END = "<!-- results table: end -->"
COLUMNS = ("row", "where", "value", "unit", "netlist")
DEFAULT_CONFIGS = {"onilck": "build/signoff/onilck", "bank_inj": "build/signoff/bank_inj",
                   "inj_pair": "build/signoff/inj_pair"}
# What a row's figure is, where min, typ and max over corners would mislead: the cold start of one
# start phase a corner (the model bench's seed 1) and the worst over landings (each at seed 1) are no
# worst over start phases, so their rows give each corner's value and no min or max; the worst over
# the sweep's start phases keeps them (its max is a worst over start phases and corners).
PER_CORNER = {
    "cold_start": "one start phase a corner (the model bench's cold start, seed 1)",
    "cold_start_landings": "the worst over 8 landings within a bank step a corner, each one start phase (seed 1)",
}
WHAT = {"cold_start_phases": "the worst over 16 start phases a corner (seeds 1 to 16)"}
# the benches of a drawn cell judged alone, and their cell
ALONE = {"bank": "bank_inj", "kick": "inj_pair"}
VERDICTS = {"pass": "met", "fail": "FAILED", "error": "FAILED (could not run)"}


class TableError(Exception):
    """A file of the run is missing or garbled."""


def read_values(path: Path) -> dict[str, list[tuple[str, float, str]]]:
    """{row: [(where, value, netlist)]} from signoff's spec/values.csv."""
    if not path.is_file():
        raise TableError(f"{path} is missing")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or any(c not in reader.fieldnames for c in COLUMNS):
            raise TableError(f"{path}: the columns are {reader.fieldnames}, not {', '.join(COLUMNS)}")
        out: dict[str, list[tuple[str, float, str]]] = {}
        for n, line in enumerate(reader, start=2):
            if any(line.get(c) in (None, "") for c in ("row", "where", "value")):
                raise TableError(f"{path}:{n}: a field is empty")
            try:
                value = float(line["value"])
            except ValueError:
                raise TableError(f"{path}:{n}: value {line['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path}:{n}: value {line['value']!r} is not finite")
            out.setdefault(line["row"], []).append((line["where"], value, line["netlist"]))
    return out


def read_statuses(path: Path) -> dict[str, str]:
    """{row text (its about, or its name): signoff's status} from spec/table.md."""
    if not path.is_file():
        raise TableError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2 or [c.strip() for c in lines[0].strip("|").split("|")][0] != "Row":
        raise TableError(f"{path}: not signoff's table (no Row header)")
    head = [c.strip() for c in lines[0].strip().strip("|").split("|")]
    if "Status" not in head:
        raise TableError(f"{path}: no Status column")
    out = {}
    for line in lines[2:]:
        cells = [c.strip() for c in line.strip().strip("|").replace(r"\|", "\x00").split("|")]
        cells = [c.replace("\x00", "|") for c in cells]
        if len(cells) != len(head):
            raise TableError(f"{path}: a line has {len(cells)} cells, not {len(head)}")
        out[cells[0]] = cells[head.index("Status")]
    return out


def read_items(path: Path) -> tuple[str, dict[str, dict]]:
    """The verdict and {item name: item} of the spec check, from report.json."""
    if not path.is_file():
        raise TableError(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
        verdict = report["verdict"]
        return verdict, {item["name"]: item for item in items}
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise TableError(f"{path}: no spec check's items ({error!r})") from None


def read_limits(path: Path) -> tuple[list[dict], list[str]]:
    """The rows ([[spec]]) and the corner names of a locked limits file."""
    if not path.is_file():
        raise TableError(f"{path} is missing")
    data = tomllib.loads(path.read_text())
    rows, corners = data.get("spec", []), [c["name"] for c in data.get("corner", [])]
    if not rows or not corners:
        raise TableError(f"{path}: no [[spec]] rows or no [[corner]]")
    return rows, corners


def own_rows(path: Path) -> list[dict]:
    """The project's own rows ([[spec]]) of a configuration, beside those of its locked limits."""
    if not path.is_file():
        raise TableError(f"{path} is missing")
    return tomllib.loads(path.read_text()).get("spec", [])


def drawn_cells(path: Path) -> set[str]:
    """The cells that a configuration gives a layout key (whose extracted netlist its benches run)."""
    if not path.is_file():
        raise TableError(f"{path} is missing")
    data = tomllib.loads(path.read_text())
    return {c["name"] for c in data.get("cell", []) if c.get("layout")}


def source(bench: str, drawn: set[str], netlists: set[str], figure: str = "") -> str:
    """Where a row's figure comes from, by its bench (the datasheet's rule); the loop bench's
    agreement figure compares the model with the transistors. The drawn cells (those the
    configuration gives a layout key) are named, in a fixed order."""
    named = " and ".join(sorted(drawn))
    if figure == "loop.agree_pct":
        return "model against " + source("loop", drawn, netlists)
    if bench == "model":
        return (f"model (parameters from transistor runs, {named} extracted)" if drawn
                else "model (parameters from schematic transistor runs)")
    if bench in ("tuning", "loop", "buffer", "drift"):
        return (f"transistors, {named} extracted (other blocks schematic)" if drawn
                else "transistors, schematic (estimated wire loads)")
    if bench == "pd":
        return "schematic (bbpd alone)"
    if bench in ALONE:
        cell = ALONE[bench]
        return f"extracted layout ({cell} alone)" if netlists <= {"layout"} and netlists else f"schematic ({cell} alone)"
    if bench == "logic":
        return "RTL (Icarus, cocotb)"
    if bench == "flow":
        return "routed netlist (OpenROAD flow)"
    raise TableError(f"no source rule for bench {bench!r}")


def limit_text(row: dict) -> str:
    lo, hi = row.get("min"), row.get("max")
    if lo is not None and hi is not None:
        return f"{lo:g} to {hi:g}"
    if hi is not None:
        return f"≤ {hi:g}"
    if lo is not None:
        return f"≥ {lo:g}"
    raise TableError(f"row {row.get('name')} has no limit")


def number(v: float | None) -> str:
    return "—" if v is None else f"{v:.4g}"


def verdict(row: dict, items: dict[str, dict], statuses: dict[str, str]) -> str:
    name = row["name"]
    if row.get("stretch"):
        status = statuses.get(row.get("about") or name)
        return f"stretch, gates nothing: {status}" if status else "stretch, gates nothing: not measured"
    item = items.get(name)
    if item is None:
        raise TableError(f"the run gave row {name} no verdict (no spec item {name!r} in report.json)")
    if "pending" in item:
        words = str(item["pending"]).split()
        reason = " ".join(words[:12]) + (" …" if len(words) > 12 else "")
        return f"open (pending: {reason})"
    if item.get("status") not in VERDICTS:
        raise TableError(f"row {name}: unknown status {item.get('status')!r}")
    text = VERDICTS[item["status"]]
    schematic = items.get(f"{name}/schematic")
    if schematic is not None:
        text += f"; on the schematic: {VERDICTS.get(schematic.get('status'), schematic.get('status'))}"
    return text


def rows_for(name: str, folder: Path, limits: Path, config: Path) -> tuple[str, list[list[str]]]:
    rows, corners = read_limits(limits)
    rows = rows + own_rows(config)
    values = read_values(folder / "spec" / "values.csv")
    statuses = read_statuses(folder / "spec" / "table.md")
    run_verdict, items = read_items(folder / "report.json")
    drawn = drawn_cells(config)
    out = []
    for row in rows:
        got = values.get(row["name"], [])
        numbers = [v for _, v, _ in got]
        typical = [v for where, v, _ in got if where.split()[0] == corners[0]]
        typ = None
        if typical:
            typ = statistics.median(typical) if row.get("samples") else typical[0]
        rank = lambda c: corners.index(c) if c in corners else 99     # the limits' corner order
        where = sorted({w.split()[0] for w, _, _ in got}, key=rank)
        samples = f", {len(got)} values" if row.get("samples") and got else ""
        bench = row["figure"].split(".")[0]
        lo, hi = (min(numbers), max(numbers)) if numbers else (None, None)
        measured = (", ".join(where) + samples) if where else "not measured"
        if row["name"] in PER_CORNER and got:
            # each corner's value, what it is, and no min or max (not a worst over start phases)
            by = {w.split()[0]: v for w, v, _ in got}
            lo = hi = None
            measured = ", ".join(f"{c} {number(by[c])}" for c in where) + f": {PER_CORNER[row['name']]}"
        elif row.get("at") and got:
            # a row at several supplies (its `at`): each corner's value at each, no typ (typical
            # has one a supply); min and max over them all
            typ = None
            shown = sorted(got, key=lambda g: (rank(g[0].split()[0]), g[0]))
            measured = ", ".join(f"{w.replace('vdd=', '')} V {number(v)}" for w, v, _ in shown)
        elif row["name"] in WHAT and got:
            measured += f": {WHAT[row['name']]}"
        out.append([f"{name}: {row['name']}", f"`{row['figure']}`", f"{limit_text(row)} {row.get('unit', '')}".strip(),
                    number(lo), number(typ), number(hi), measured,
                    verdict(row, items, statuses), source(bench, drawn, {n for _, _, n in got}, row["figure"])])
    return run_verdict, out


def table(run: str, configs: dict[str, Path], root: Path = ROOT) -> str:
    head = ["row", "figure", "limit", "min", "typ", "max", "corners measured", "verdict (signoff's)", "from"]
    lines = [BEGIN, "",
             f"From {run}: signoff's spec/values.csv, spec/table.md and report.json of each configuration "
             "(written by docs/datasheet_table.py). min and max are over every corner (and mismatch sample) "
             "measured; typ is the typical corner's value (with mismatch samples: their median). "
             "— : no value in the run.", ""]
    verdicts = []
    body = []
    for name, folder in configs.items():
        v, rows = rows_for(name, Path(folder), root / "signoff" / f"{name}.limits.toml", root / "signoff" / f"{name}.toml")
        verdicts.append(f"{name}: SIGNOFF {v}")
        body += rows
    lines += ["Verdicts of the run: " + "; ".join(verdicts) + ".", "",
              "| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(c.replace("|", "\\|") for c in r) + " |" for r in body]
    lines += ["", END]
    return "\n".join(lines)


def rewrite(datasheet: Path, text: str) -> None:
    """Put text in place of the block from BEGIN to END (each exactly once) in the datasheet."""
    doc = datasheet.read_text()
    if doc.count(BEGIN) != 1 or doc.count(END) != 1 or doc.index(BEGIN) > doc.index(END):
        raise TableError(f"{datasheet}: the markers are not there once each, in order")
    start, stop = doc.index(BEGIN), doc.index(END) + len(END)
    datasheet.write_text(doc[:start] + text + doc[stop:])


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    p.add_argument("--run", required=True, help="names the sign-off run (its command and commit)")
    p.add_argument("--config", action="append", metavar="NAME=FOLDER",
                   help="a configuration and its run folder (default: onilck, bank_inj and inj_pair under build/signoff/)")
    p.add_argument("--datasheet", default=str(ROOT / "docs" / "datasheet.md"))
    args = p.parse_args(argv)
    try:
        if args.config:
            if any("=" not in c for c in args.config):
                raise TableError("--config takes NAME=FOLDER")
            configs = dict(c.split("=", 1) for c in args.config)
        else:
            configs = {k: ROOT / v for k, v in DEFAULT_CONFIGS.items()}
        text = table(args.run, {k: Path(v) for k, v in configs.items()})
        rewrite(Path(args.datasheet), text)
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    print(f"wrote the results table of {args.datasheet} from {', '.join(configs)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
