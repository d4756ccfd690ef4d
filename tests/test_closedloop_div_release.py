"""onilck/closedloop.py's divider release through the simulator (cocotb with Icarus): when the logic
drives div_rst low after edge n, pulse_gen releases the divider only after edge n + 1, so no div
edge reaches the logic between edges n and n + 1, and from the release on about one a cycle (the
tank at 16 f_ref within a few %: div's period 7.5 to 8.5 ns). Before this was kept, one edge at the
divider's stale alignment came in that cycle, and at the slow corner's parameters from seed 6 the
irregular first interval it left, with the reference-loss detector's first samples after its reset,
read as a reference loss in the first INJOFF (FLAGS.ref_loss_seen, INJOFF restarted: 25 cycles).
While the divider is held the detector reads div low: the decision at an edge after one where the
logic drove div_rst high is 0. div's pulses (closedloop.div_pulses): one an edge, each with its
fall after its rise, two in a cycle included. Fails, never skips, when a tool is missing."""

import json
import sys
from pathlib import Path

import pytest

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


S_PULLIN = 4


def test_held_divider_reads_low(tmp_path):
    # pulse_gen's latch takes div_rst at each edge and div_rstb holds the divider (div low) before
    # refd samples: the decision at an edge after one where the logic drove div_rst high reads 0
    r = closedloop.run(params("typical"), {"kind": "sequence", "seed": 1, "max_cycles": 1330,
                                           "name": "held", "trace": True}, tmp_path)
    tr = r["trace"]
    for k in range(1, len(tr)):
        assert tr[k]["held"] == tr[k - 1]["div_rst"], k
    held = [row for row in tr if row["held"]]
    assert held and all(row["bb"] == 0 for row in held)
    # two void decisions a PULLIN reset (every 16 cycles), the tank read between them
    pullin = [row for row in tr if row["state"] == S_PULLIN]
    assert len(pullin) > 64
    voids = sum(row["held"] for row in pullin)
    assert 2 * (len(pullin) // 16) - 2 <= voids <= 2 * (len(pullin) // 16) + 2, (voids, len(pullin))
    assert {row["bb"] for row in pullin if not row["held"]} == {0, 1}


def test_div_pulses_one_a_cycle():
    # no advance: edge j at j T_REF + 1.3 ns, falling 4 ns later
    assert closedloop.div_pulses(8000, 1, 0.0) == ([(9300, 13300)], 2)
    # an advance of 1.0 ns: 1 ns earlier; of 7.0 ns: edge 1 at 2300, before this cycle: edge 2
    assert closedloop.div_pulses(8000, 1, 1000.0) == ([(8300, 12300)], 2)
    assert closedloop.div_pulses(8000, 2, 7000.0) == ([(10300, 14300)], 3)
    # late in the cycle: the fall at the cycle's last picosecond
    assert closedloop.div_pulses(8000, 1, -6000.0) == ([(15300, 15999)], 2)


def test_div_pulses_two_in_a_cycle():
    # edge 1 due 1 ps before this cycle (the last cycle's smaller advance put it after its end):
    # it comes at now + 2; edge 2 is due at the cycle's last picosecond, and is left to the next
    now = 8000
    pulses, nxt = closedloop.div_pulses(now, 1, 1301.0)
    assert pulses == [(now + 2, now + 4002)] and nxt == 2
    # the next cycle, 88 ps more advance: edge 2 at its start, edge 3 at its own time
    pulses, nxt = closedloop.div_pulses(now + 8000, nxt, 1301.0 + 88)
    assert pulses == [(now + 8002, now + 12002), (now + 15911, now + 15999)] and nxt == 4
    # edge 2 due 50 ps before the end: both in this cycle, the second a 49 ps pulse
    pulses, nxt = closedloop.div_pulses(now, 1, 1300.0 + 50)
    assert pulses == [(now + 2, now + 4002), (now + 7950, now + 7999)] and nxt == 3


@pytest.mark.parametrize("rel", [0.011, -0.017, 0.0953])
def test_div_pulses_count_the_frequency(rel):
    # a tank rel above the target for 2000 cycles, the advance growing rel T_REF a cycle: every
    # edge is emitted once, each a real pulse (its fall after its rise)
    n, adv, nxt, rises = 2000, 0.0, 1, 0
    for c in range(1, n + 1):
        pulses, nxt = closedloop.div_pulses(c * 8000, nxt, adv)
        assert all(f > r_ for r_, f in pulses)
        rises += len(pulses)
        adv += rel * 8000
    assert abs(rises - n * (1 + rel)) <= 1.5, rises
