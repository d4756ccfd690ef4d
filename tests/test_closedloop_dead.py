"""onilck/closedloop.py's "div_dead" option (an oscillator that never starts) through the simulator
(cocotb with Icarus): with div held at either level the detector reads that level at every edge
but those at which the divider is held in reset (0),
the frequency detector's first count of the bank search (32 cycles) finds div dead and the logic
goes to FAIL with FLAGS.fail_dead alone; without the option the same start is still searching.
Fails, never skips, when a tool is missing."""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from onilck import closedloop, model  # noqa: E402

S_BANK, S_FAIL = 3, 11


def params():
    case = json.loads((ROOT / "tests" / "cases" / "logic_coldstart_typical.json").read_text())
    return model.Params.from_dict(case["params"])


@pytest.mark.parametrize("level", [0, 1])
def test_dead_div_fails_the_search(tmp_path, level):
    r = closedloop.run(params(), {"kind": "coldstart", "seed": 2, "max_cycles": 300, "after": 0,
                                  "div_dead": level, "name": f"dead{level}"}, tmp_path)
    assert r["cal_fail"] == 1 and r["state"] == S_FAIL and r["reset_unknowns"] == 0
    assert r["flags"] & 0x0F == 0x04, r["flags"]          # fail_dead, not fail_low, high or rail
    trace = r["trace"]
    # the detector reads the static div, but at the edges at which pulse_gen's latch takes div_rst
    # high (the logic drove it high after the edge before: BIAS), where the held divider reads low
    released = [row for row in trace if row["n"] >= closedloop.RESET_CYCLES]
    assert {row["bb"] for row in released if not row["held"]} == {level}
    assert {row["bb"] for row in released if row["held"]} == {0}
    assert sum(row["held"] for row in released) >= 20      # BIAS's 32 cycles, from the reset's release
    bank_in = next(row["n"] for row in trace if row["state"] == S_BANK)
    fail_in = next(row["n"] for row in trace if row["state"] == S_FAIL)
    # the search's first window is 32 cycles, its start and drain 6: FAIL within 45 cycles
    assert 32 <= fail_in - bank_in <= 45, (bank_in, fail_in)


def test_running_div_does_not_fail(tmp_path):
    r = closedloop.run(params(), {"kind": "coldstart", "seed": 2, "max_cycles": 200, "after": 0,
                                  "name": "alive"}, tmp_path)
    assert r["cal_fail"] == 0 and r["state"] == S_BANK and r["flags"] == 0
    assert {row["bb"] for row in r["trace"][closedloop.RESET_CYCLES:]} == {0, 1}


def test_garbled_div_dead_fails(tmp_path):
    with pytest.raises(ValueError, match="div_dead"):
        closedloop.run(params(), {"kind": "coldstart", "seed": 2, "max_cycles": 100,
                                  "div_dead": "yes", "name": "garbled"}, tmp_path)
