"""onilck/closedloop.py's divider release through the simulator (cocotb with Icarus): when the logic
drives div_rst low after edge n, pulse_gen releases the divider only after edge n + 1, so no div
edge reaches the logic between edges n and n + 1, and from the release on about one a cycle (the
tank at 16 f_ref within a few %: div's period 7.5 to 8.5 ns). Before this was kept, one edge at the
divider's stale alignment came in that cycle, and at the slow corner's parameters from seed 6 the
irregular first interval it left, with the reference-loss detector's first samples after its reset,
read as a reference loss in the first INJOFF (FLAGS.ref_loss_seen, INJOFF restarted: 25 cycles).
Fails, never skips, when a tool is missing."""

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from onilck import closedloop, model  # noqa: E402

S_INJOFF = 2


def params(corner):
    case = json.loads((ROOT / "tests" / "cases" / f"logic_coldstart_{corner}.json").read_text())
    return model.Params.from_dict(case["params"])


def releases(trace):
    return [k for k in range(1, len(trace)) if trace[k - 1]["div_rst"] == 1 and trace[k]["div_rst"] == 0]


def test_no_div_edge_before_the_retimed_release(tmp_path):
    # a cold start through BIAS, INJOFF and the first PULLIN (a divider reset every 16 cycles)
    r = closedloop.run(params("typical"), {"kind": "sequence", "seed": 1, "max_cycles": 1330,
                                           "name": "release", "trace": True}, tmp_path)
    tr = r["trace"]
    rel = releases(tr)
    assert len(rel) >= 5, rel                          # INJOFF's and several of PULLIN's
    assert [tr[k]["div_edges"] for k in rel] == [0] * len(rel)
    for k in rel:
        # held while div_rst is high; after the release edges come, about one a cycle
        assert all(row["div_edges"] == 0 for row in tr[max(k - 3, 0):k] if row["div_rst"] == 1)
        after = [row["div_edges"] for row in tr[k + 1:k + 9] if row["div_rst"] == 0]
        assert after and all(0 <= e <= 2 for e in after) and 0.8 * len(after) <= sum(after) <= 1.2 * len(after) + 1


def test_first_injoff_sees_no_reference_loss(tmp_path):
    r = closedloop.run(params("slow"), {"kind": "sequence", "seed": 6, "max_cycles": 120,
                                        "name": "slow6", "trace": True}, tmp_path)
    states = [row["state"] for row in r["trace"]]
    assert states.count(S_INJOFF) == 16, states.count(S_INJOFF)
    assert r["flags"] & 0x40 == 0, r["flags"]
    assert not any(row["ref_lost"] for row in r["trace"][closedloop.RESET_CYCLES:])
