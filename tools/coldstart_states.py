"""Where the cold start's time went at one corner: the datasheet's per-state row, from a model bench's
run folder.

The model bench (benches/model.py) runs the logic's cold start around the model through
onilck/closedloop.py in its run folder's closedloop/ (scenario coldstart, seed 1), and the harness
keeps the result there as closedloop/coldstart.result.json, with its trace: one entry a reference
cycle (8 ns) from the first cycle of reset, each with the state as STATUS[3:0] shows it after that
cycle's edge, the codes, the trim code, the polarity select and `locked`. This script reads that
file (and closedloop/coldstart.case.json beside it for the corner) and prints one row of the
datasheet's table "where the time went" (docs/datasheet.md, "Start-up sequence and timing"):

    build/venv/bin/python tools/coldstart_states.py RUN_FOLDER [--corner NAME] [--header]

RUN_FOLDER is the model bench's run folder (under signoff e.g. build/signoff/onilck/spec/model/
typical; outside it build/run/CORNER). --header prints the table's two header lines before the row.

The row: the cycles in each state before the first locked cycle (they add up to the cycles from the
first cycle of reset to lock, which the script checks against the result's coldstart_us):

- BIAS (with the reset's three cycles), INJOFF, BANK, FAST, ZCAL, SLOW: the cycles in that state,
  over every visit (a loss of lock before lock would visit INJOFF and BANK again);
- PULLIN: its own cycles, then "+" the cycles of its polarity tests, how many tests there were and
  how many of them flipped pol. A PULLIN test is an ALIGN visit entered from PULLIN and the POL visit
  after it whose trim code reads 0, then 31, then 0 again (rtl/ctrl_seq.sv, PULLIN's test: codes 0,
  31 and 0); it flipped pol when the trace's pol changes at its last edge;
- ALIGN and POL: the other visits of each (after PULLIN's old exit, after a flip in POL, after a
  catch in FAST or ZCAL); POL with the tests it ran and the flips they made;
- FAST and ZCAL: with the catches that left them (a visit followed by ALIGN);
- SLIP: the zero choice's slips (their cycles, and how many);
- to lock: the cycles from the first cycle of reset to the first locked cycle, and coldstart_us;
- where it landed: bank, DAC and the tracker's code, ztrim and pol (the result's, as the model bench
  records them: the last cycle of the run, after the cycles it ran on past lock), and the injection
  phase offset with its spread over those cycles (offset_mean_ps, offset_spread_ps).

It fails (a non-zero exit with the reason) when the file is missing or not JSON, holds an error,
its trace is missing, empty, not one entry a cycle from 0, has an entry without its fields, never
locks, starts outside BIAS, visits a state outside the cold start's before lock, or disagrees with
coldstart_us, or when a figure of the landing is missing or not a finite number.
"""

from __future__ import annotations

import argparse
import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from onilck.closedloop import RESET_CYCLES, T_REF_PS  # noqa: E402

# STATUS[3:0] (rtl/ctrl_seq.sv)
BIAS, INJOFF, BANK, PULLIN, ALIGN, FAST, ZCAL, SLOW, LOCKED, POL, SLIP = 1, 2, 3, 4, 5, 6, 7, 8, 9, 12, 13
NAMES = {BIAS: "BIAS", INJOFF: "INJOFF", BANK: "BANK", PULLIN: "PULLIN", ALIGN: "ALIGN",
         FAST: "FAST", ZCAL: "ZCAL", SLOW: "SLOW", POL: "POL", SLIP: "SLIP"}
COLD_START_STATES = set(NAMES)   # the states a cold start visits before lock
ZTRIM_LOW, ZTRIM_HIGH = 0, 31    # the polarity tests' trim codes
FIELDS = ("n", "state", "locked", "ztrim", "pol")

HEADER = ("| corner | BIAS (with the reset's) | INJOFF | BANK | PULLIN + its polarity tests | ALIGN "
          "| POL | FAST | SLIP | ZCAL | SLOW | to lock | landed at |\n"
          "|---|---|---|---|---|---|---|---|---|---|---|---|---|")


class Garbled(Exception):
    """The run folder's cold start cannot give the row; the message says why."""


def _number(value, what: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise Garbled(f"{what} is not a finite number: {value!r}")
    return float(value)


def _integer(value, what: str) -> int:
    if isinstance(value, bool) or not isinstance(value, int):
        raise Garbled(f"{what} is not an integer: {value!r}")
    return value


def _json_object(path: Path, what: str) -> dict:
    """The JSON object in path; Garbled when it is not readable JSON or not an object."""
    try:
        value = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as exc:
        raise Garbled(f"{path} is not JSON: {exc}") from None
    if not isinstance(value, dict):
        raise Garbled(f"{path} does not hold {what} (a JSON object)")
    return value


def load(folder: Path) -> tuple[dict, dict | None]:
    """The cold start's result and its case (None when the case file is not there)."""
    path = folder / "closedloop" / "coldstart.result.json"
    if not path.is_file():
        raise Garbled(f"no {path} (is {folder} a model bench's run folder?)")
    result = _json_object(path, "a result")
    if "error" in result:
        raise Garbled(f"the cold start failed: {result['error']}")
    case = None
    case_path = folder / "closedloop" / "coldstart.case.json"
    if case_path.is_file():
        case = _json_object(case_path, "a case")
        scenario = case.get("scenario")
        kind = scenario.get("kind") if isinstance(scenario, dict) else None
        if kind != "coldstart":
            raise Garbled(f"{case_path} is not a cold start's case (kind {kind!r})")
    return result, case


def corner_of(case: dict | None, given: str | None) -> str:
    if given:
        return given
    params = (case or {}).get("params")
    corner = params.get("corner") if isinstance(params, dict) else None
    if not isinstance(corner, str) or not corner:
        raise Garbled("the case names no corner: give it with --corner")
    return corner


def visits(trace) -> tuple[list[dict], int]:
    """The visits of the states before the first locked cycle ({"state", "entries"}), and that
    cycle's index."""
    if not isinstance(trace, list) or not trace:
        raise Garbled("the result holds no trace")
    at = None
    for i, r in enumerate(trace):
        if not isinstance(r, dict) or any(k not in r for k in FIELDS):
            raise Garbled(f"trace entry {i} lacks one of {FIELDS}: {r!r}")
        if _integer(r["n"], f"trace entry {i}'s n") != i:
            raise Garbled(f"trace entry {i} has n = {r['n']}: not one entry a cycle from 0")
        for k in ("state", "ztrim", "pol"):
            _integer(r[k], f"trace entry {i}'s {k}")
        if r["locked"] not in (0, 1, False, True):
            raise Garbled(f"trace entry {i}'s locked is {r['locked']!r}")
        if r["pol"] not in (0, 1):
            raise Garbled(f"trace entry {i}'s pol is {r['pol']!r}")
        if r["locked"]:
            at = i
            break
    if at is None:
        raise Garbled("the trace never locks")
    if trace[0]["state"] != BIAS:
        raise Garbled(f"the trace starts in state {trace[0]['state']}, not BIAS ({BIAS})")
    out: list[dict] = []
    for i, r in enumerate(trace[:at]):
        if r["state"] not in COLD_START_STATES:
            raise Garbled(f"state {r['state']} at cycle {i}, before lock: not a cold start's state")
        if not out or out[-1]["state"] != r["state"]:
            out.append({"state": r["state"], "entries": []})
        out[-1]["entries"].append(r)
    if trace[at]["state"] != LOCKED:
        raise Garbled(f"the first locked cycle ({at}) is in state {trace[at]['state']}, not LOCKED")
    return out, at


def _codes(entries: list[dict]) -> list[int]:
    """The trim codes of a visit, runs of equal codes merged."""
    out: list[int] = []
    for r in entries:
        if not out or out[-1] != r["ztrim"]:
            out.append(r["ztrim"])
    return out


def is_pullin_test(entries: list[dict]) -> bool:
    """A POL visit whose trim reads 0, 31, 0: PULLIN's three-phase test."""
    return _codes(entries) == [ZTRIM_LOW, ZTRIM_HIGH, ZTRIM_LOW]


def tally(segs: list[dict], at: int) -> dict:
    """Cycles a state, PULLIN's tests, POL's tests and the catches."""
    cycles = {s: 0 for s in NAMES}
    t = {"pullin_tests": 0, "pullin_test_cycles": 0, "pullin_flips": 0, "pol_tests": 0, "pol_flips": 0,
         "fast_catches": 0, "zcal_catches": 0, "slips": 0}
    for k, seg in enumerate(segs):
        s, n = seg["state"], len(seg["entries"])
        prev = segs[k - 1]["state"] if k else None
        nxt = segs[k + 1] if k + 1 < len(segs) else None
        cycles[s] += n
        t["slips"] += int(s == SLIP)
        if s == ALIGN and prev == PULLIN and nxt is not None and nxt["state"] == POL \
                and is_pullin_test(nxt["entries"]):
            seg["test"] = nxt["test"] = True
        if s in (FAST, ZCAL) and nxt is not None and nxt["state"] == ALIGN:
            t["fast_catches" if s == FAST else "zcal_catches"] += 1
    for k, seg in enumerate(segs):
        flip = k + 1 < len(segs) and segs[k + 1]["entries"][0]["pol"] != seg["entries"][-1]["pol"]
        if seg.get("test"):
            cycles[seg["state"]] -= len(seg["entries"])
            t["pullin_test_cycles"] += len(seg["entries"])
            if seg["state"] == POL:
                t["pullin_tests"] += 1
                t["pullin_flips"] += int(flip)
        elif seg["state"] == POL:
            t["pol_tests"] += int(_codes(seg["entries"])[:2] == [ZTRIM_LOW, ZTRIM_HIGH])
            t["pol_flips"] += int(flip)
    if sum(cycles.values()) + t["pullin_test_cycles"] != at:
        raise Garbled("the states' cycles do not add up to the cycles before lock (this script's fault)")
    return {"cycles": cycles, **t}


def _plural(n: int, word: str, plural: str | None = None) -> str:
    return f"{n} {word if n == 1 else (plural or word + 's')}"


def row(result: dict, corner: str) -> str:
    segs, at = visits(result.get("trace"))
    got = tally(segs, at)
    us = _number(result.get("coldstart_us"), "coldstart_us")
    want = (at - RESET_CYCLES + 0.5) * T_REF_PS * 1e-6
    if abs(us - want) > 1e-6:
        raise Garbled(f"coldstart_us {us} disagrees with the trace's first locked cycle {at} "
                      f"({want:.4f} us)")
    last = result["trace"][-1]
    bank = _integer(result.get("bank"), "the landing's bank")
    dac = _integer(result.get("dac"), "the landing's DAC")
    ztrim = _integer(result.get("ztrim"), "the landing's ztrim")
    pol = result.get("pol", last.get("pol"))
    if pol not in (0, 1):
        raise Garbled(f"the landing's pol is {pol!r}")
    code = _number(last.get("code"), "the last cycle's tracker code")
    offset = _number(result.get("offset_mean_ps"), "offset_mean_ps")
    spread = _number(result.get("offset_spread_ps"), "offset_spread_ps")
    c = got["cycles"]
    pullin = f"{c[PULLIN]} + {got['pullin_test_cycles']} ({_plural(got['pullin_tests'], 'test')}, " \
             f"{_plural(got['pullin_flips'], 'flip')})"
    pol_cell = f"{c[POL]} ({_plural(got['pol_tests'], 'test')}, {_plural(got['pol_flips'], 'flip')})"
    fast = f"{c[FAST]}" + (f" ({_plural(got['fast_catches'], 'catch', 'catches')})"
                           if got["fast_catches"] else "")
    zcal = f"{c[ZCAL]}" + (f" ({_plural(got['zcal_catches'], 'catch', 'catches')})"
                           if got["zcal_catches"] else "")
    landed = (f"bank {bank}, DAC {dac} (code {code:.2f}), ztrim {ztrim}, pol {pol}, "
              f"offset {offset:+.2f} ps (spread {spread:.2f})")
    slip = f"{c[SLIP]}" + (f" ({_plural(got['slips'], 'slip')})" if got["slips"] else "")
    cells = [corner, str(c[BIAS]), str(c[INJOFF]), str(c[BANK]), pullin, str(c[ALIGN]), pol_cell, fast,
             slip, zcal, str(c[SLOW]), f"{at} ({us:.2f} µs)", landed]
    return "| " + " | ".join(cells) + " |"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("folder", type=Path, help="the model bench's run folder")
    ap.add_argument("--corner", help="the corner's name (default: the case's)")
    ap.add_argument("--header", action="store_true", help="print the table's header lines first")
    args = ap.parse_args(argv)
    try:
        result, case = load(args.folder)
        line = row(result, corner_of(case, args.corner))
    except Garbled as exc:
        print(f"coldstart_states: {exc}", file=sys.stderr)
        return 1
    if args.header:
        print(HEADER)
    print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
