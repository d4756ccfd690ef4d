"""Tests of tools/coldstart_states.py: a small made-up cold-start trace gives its known row; a missing
folder, a file that is not JSON and garbled traces fail with a reason."""

import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "coldstart_states.py"


def made_up() -> dict:
    """A cold start of 403 cycles to lock: BIAS 34 (the reset's 3 among them), INJOFF 16, BANK 10,
    PULLIN 20, a PULLIN test that flips pol (ALIGN 7, POL 15 at trim 0, 31, 0), PULLIN 30, a PULLIN
    test that reads right, FAST 64 and a catch (pol flipped back, ALIGN 7, POL 18 at trim 0, 31),
    FAST 70, ZCAL 40, SLOW 50, then 20 cycles locked."""
    plan = [(1, 34, 16, 0), (2, 16, 16, 0), (3, 10, 16, 0), (4, 20, 16, 0),
            (5, 7, 16, 0), (12, 5, 0, 0), (12, 5, 31, 0), (12, 5, 0, 0),
            (4, 30, 16, 1),
            (5, 7, 16, 1), (12, 5, 0, 1), (12, 5, 31, 1), (12, 5, 0, 1),
            (6, 64, 16, 1),
            (5, 7, 16, 0), (12, 9, 0, 0), (12, 9, 31, 0),
            (6, 70, 16, 0), (7, 40, 17, 0), (8, 50, 17, 0), (9, 20, 17, 0)]
    trace = []
    for state, count, ztrim, pol in plan:
        for _ in range(count):
            trace.append({"n": len(trace), "state": state, "bank": 33, "dac": 93, "code": 93.8125,
                          "ztrim": ztrim, "pol": pol, "inj": int(state >= 4), "bb": 0,
                          "locked": int(state == 9), "ref": 1, "e_ps": 0.1, "advance_ps": 0.2})
    return {"coldstart_us": (403 - 3 + 0.5) * 8e-3, "locked": True, "cal_fail": 0, "state": 9,
            "bank": 33, "dac": 93, "ztrim": 17, "pol": 0, "offset_mean_ps": -1.234,
            "offset_spread_ps": 0.271, "trace": trace}


def write(folder: Path, result, corner="slow") -> Path:
    (folder / "closedloop").mkdir(parents=True, exist_ok=True)
    text = result if isinstance(result, str) else json.dumps(result)
    (folder / "closedloop" / "coldstart.result.json").write_text(text)
    (folder / "closedloop" / "coldstart.case.json").write_text(
        json.dumps({"params": {"corner": corner}, "scenario": {"kind": "coldstart", "seed": 1}}))
    return folder


def run(folder: Path, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), *extra], capture_output=True,
                          text=True, cwd=ROOT)


def test_made_up_trace_gives_its_row(tmp_path):
    got = run(write(tmp_path / "run", made_up()), "--header")
    assert got.returncode == 0, got.stderr
    lines = got.stdout.splitlines()
    assert lines[0].startswith("| corner | BIAS (with the reset's) | INJOFF | BANK | PULLIN")
    assert lines[2] == ("| slow | 34 | 16 | 10 | 50 + 44 (2 tests, 1 flip) | 7 | 18 (1 test, 0 flips) "
                        "| 134 (1 catch) | 0 | 40 | 50 | 403 (3.20 µs) | bank 33, DAC 93 (code 93.81), "
                        "ztrim 17, pol 0, offset -1.23 ps (spread 0.27) |")
    assert run(tmp_path / "run", "--corner", "fast").stdout.startswith("| fast | 34 |")


def test_a_slip_has_its_column(tmp_path):
    """The made-up start with a slip of 27 cycles (and its ALIGN 7 and POL 18) after FAST: SLIP's
    cell counts them, the ALIGN and POL after it go to their own columns, and the total still adds."""
    res = made_up()
    tr = [r for r in res["trace"] if r["state"] != 9]
    k = max(i for i, r in enumerate(tr) if r["state"] == 6) + 1
    extra = [(13, 27, 16, 1), (5, 7, 16, 1), (12, 9, 0, 1), (12, 9, 31, 1)]
    add = [dict(tr[0], state=st, ztrim=z, pol=p, locked=0) for st, n, z, p in extra for _ in range(n)]
    rest = [dict(r, pol=1) for r in tr[k:]]                      # at the chosen zero after the slip
    tr = tr[:k] + add + rest + [dict(tr[0], state=9, locked=1, pol=1) for _ in range(20)]
    for i, r in enumerate(tr):
        r["n"] = i
    at = next(i for i, r in enumerate(tr) if r["locked"])
    res.update(trace=tr, coldstart_us=(at - 3 + 0.5) * 8e-3)
    got = run(write(tmp_path / "slip", res))
    assert got.returncode == 0, got.stderr
    cells = [c.strip() for c in got.stdout.strip().strip("|").split("|")]
    assert cells[5] == "14" and cells[6] == "36 (2 tests, 0 flips)"     # ALIGN 7 + 7, POL 18 + 18
    assert cells[8] == "27 (1 slip)" and cells[11] == f"{at} ({res['coldstart_us']:.2f} µs)"


def test_missing_or_garbled_files_fail(tmp_path):
    def fails(folder, why):
        got = run(folder)
        assert got.returncode != 0 and why in got.stderr, got.stderr
    fails(tmp_path / "none", "no ")
    fails(write(tmp_path / "notjson", '{"trace": [1, 2'), "not JSON")
    r = made_up()
    del r["trace"][100]                       # a cycle missing
    fails(write(tmp_path / "gap", r), "not one entry a cycle")
    r = made_up()
    r["coldstart_us"] += 0.008                # one cycle off the trace
    fails(write(tmp_path / "late", r), "disagrees")
    r = made_up()
    r["trace"] = [e for e in r["trace"] if not e["locked"]]
    fails(write(tmp_path / "nolock", r), "never locks")
    r = made_up()
    del r["trace"][50]["state"]
    for k, e in enumerate(r["trace"]):
        e["n"] = k
    fails(write(tmp_path / "nostate", r), "lacks")
    r = made_up()
    r["offset_mean_ps"] = float("nan")
    fails(write(tmp_path / "nan", json.dumps(r)), "offset_mean_ps")
    fails(write(tmp_path / "error", {"error": "RuntimeError: no lock"}), "failed")
    fails(write(tmp_path / "nocorner", made_up(), corner=""), "--corner")
