"""onilck/closedloop.py's inputs and summary of the sequence scenario, without the simulator: the
writes' and law steps' parsers (write_list, law_step_list, preset_of: known answers, and garbled
input raises) and sequence_summary on stated traces."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from onilck import closedloop as cl  # noqa: E402


def test_write_list_known_answers():
    got = cl.write_list({"writes": [
        {"addr": 0, "data": 0x13, "cycle": 4},
        {"addr": 1, "data": 30, "state": 9, "after": 200},
        {"addr": 0, "data": 0x03, "after_write": 1, "after": 200},
        {"addr": 0x13, "data": 1, "state": 3, "nth": 2}]})
    assert [(w["addr"], w["data"], w["cycle"], w["state"], w["nth"], w["after"], w["after_write"])
            for w in got] == [(0, 0x13, 4, None, 1, 0, None), (1, 30, None, 9, 1, 200, None),
                              (0, 3, None, None, 1, 200, 1), (0x13, 1, None, 3, 2, 0, None)]
    assert all(not w["done"] and w["edge"] is None for w in got)
    assert cl.write_list({}) == []
    one = cl.write_list({"writes": [{"addr": 0, "data": 3, "cycle": 9}, {"addr": 0, "data": 1, "after_write": 0}]})
    assert one[1]["after"] == 1                                      # the next edge by default


@pytest.mark.parametrize("writes", [
    {"addr": 0, "data": 3},                                          # no trigger
    {"addr": 0, "data": 3, "cycle": 9, "state": 9},                  # two triggers
    {"addr": 0, "data": 3, "cycle": 3},                              # before the reset's release
    {"addr": 0, "data": 3, "cycle": 9, "after": 2},                  # a cycle takes no after
    {"addr": 32, "data": 3, "cycle": 9},                             # no such register
    {"addr": 0, "data": 256, "cycle": 9},
    {"addr": 0, "data": -1, "cycle": 9},
    {"addr": "0", "data": 3, "cycle": 9},                            # a string
    {"addr": True, "data": 3, "cycle": 9},                           # a bool is no address
    {"addr": 0, "data": 3.0, "cycle": 9},
    {"data": 3, "cycle": 9},
    {"addr": 0, "data": 3, "state": 16},
    {"addr": 0, "data": 3, "state": 9, "nth": 0},
    {"addr": 0, "data": 3, "state": 9, "after": -1},
    {"addr": 0, "data": 3, "after_write": 0},                        # names itself
    {"addr": 0, "data": 3, "cycle": 9, "bank": 4},                   # an unknown key
    "CTRL=3",
])
def test_write_list_garbled_raises(writes):
    with pytest.raises(ValueError):
        cl.write_list({"writes": [writes]})


def test_write_list_garbled_lists_and_references():
    for sc in ({"writes": {"addr": 0, "data": 3, "cycle": 9}}, {"writes": "none"}):
        with pytest.raises(ValueError):
            cl.write_list(sc)
    with pytest.raises(ValueError):     # a later write named
        cl.write_list({"writes": [{"addr": 0, "data": 3, "after_write": 1}, {"addr": 0, "data": 3, "cycle": 9}]})
    with pytest.raises(ValueError):     # after 0: the same edge as the write it follows
        cl.write_list({"writes": [{"addr": 0, "data": 3, "cycle": 9},
                                  {"addr": 0, "data": 1, "after_write": 0, "after": 0}]})


def test_law_step_list():
    got = cl.law_step_list({"law_steps": [{"state": 9, "nth": 1, "after": 200, "rel": -0.01},
                                          {"cycle": 500, "rel": 0.002}]})
    assert [(s["state"], s["nth"], s["after"], s["cycle"], s["rel"]) for s in got] == [
        (9, 1, 200, None, -0.01), (None, 1, 0, 500, 0.002)]
    assert cl.law_step_list({}) == []
    for bad in ({"state": 9, "rel": 0.0}, {"state": 9, "rel": 0.2}, {"state": 9, "rel": "-0.01"},
                {"state": 9, "rel": float("nan")}, {"state": 9, "rel": True}, {"state": 9},
                {"rel": -0.01}, {"state": 9, "rel": -0.01, "after_write": 0},
                {"state": 9, "rel": -0.01, "by_s": 1e-12}, {"cycle": 2, "rel": 0.01}, [9, -0.01]):
        with pytest.raises(ValueError):
            cl.law_step_list({"law_steps": [bad]})
    with pytest.raises(ValueError):
        cl.law_step_list({"law_steps": {"state": 9, "rel": -0.01}})


def test_preset_of():
    assert cl.preset_of({}) is None
    assert cl.preset_of({"preset": {"bank": 34, "dac": 17, "free_run": True}}) == {
        "bank": 34, "dac": 17, "ztrim": None, "frac": 128, "free_run": True}
    assert cl.preset_of({"preset": {"bank": 30, "dac": 40, "ztrim": 7, "frac": 0}})["free_run"] is False
    for bad in ({"bank": 64, "dac": 17}, {"bank": 34, "dac": 128}, {"bank": 34}, {"dac": 17},
                {"bank": 34, "dac": 17, "free_run": 1}, {"bank": 34, "dac": 17, "frac": 256},
                {"bank": 34, "dac": 17, "ztrim": 32}, {"bank": "34", "dac": 17},
                {"bank": 34, "dac": 17, "pol": 1}, [34, 17]):
        with pytest.raises(ValueError):
            cl.preset_of({"preset": bad})


def rows(states, locked=None, bank=None, dac=None, held=None, slip=None, inj=None, ref=None,
         lost=None, bk=None):
    """Trace rows; the logic's ref_lost is high where the reference is off unless `lost` is given."""
    n = len(states)
    ref = ref or [1] * n
    out = []
    for k in range(n):
        out.append({"n": k, "state": states[k], "locked": (locked or [0] * n)[k],
                    "bank": (bank or [34] * n)[k], "dac": (dac or [90] * n)[k],
                    "dac_trk": (held or [90] * n)[k], "slip_off": (slip or [0] * n)[k],
                    "slip_bk": (bk or [0] * n)[k],
                    "inj_out": (inj or [1] * n)[k], "ref": ref[k],
                    "ref_lost": (lost or [1 - r for r in ref])[k]})
    return out


def test_sequence_summary_visits_and_lock():
    #         0  1  2  3  4  5  6  7  8  9
    states = [1, 1, 2, 3, 3, 3, 8, 9, 9, 9]
    locked = [0, 0, 0, 0, 0, 0, 0, 1, 1, 1]
    got = cl.sequence_summary(rows(states, locked), {"write0": 3}, [])
    assert got["visit_cycles"]["1"] == [2] and got["visit_cycles"]["3"] == [3]
    assert got["visit_cycles"]["9"] == [3] and got["visit_cycles"]["11"] == []
    assert sorted(got["visit_cycles"], key=int) == [str(s) for s in range(16)]
    assert got["lock_cycles"] == 4 and got["last_event_n"] == 3 and got["state"] == 9 and got["locked"]
    ev = got["events"]["write0"]
    assert ev["first_in"] == {"8": 3, "9": 4} and ev["states"] == [3, 8, 9]
    assert ev["first_locked"] == 4 and ev["unlock"] == 0 and ev["locked_banks"] == [34]
    # unlocked at the end: no lock_cycles; a lock standing across the event: 0
    assert cl.sequence_summary(rows(states, locked[:-1] + [0]), {"write0": 3}, [])["lock_cycles"] is None
    assert cl.sequence_summary(rows(states, [1] * 10), {"kick0": 5}, [])["lock_cycles"] == 0


def test_sequence_summary_first_locked_skips_the_command_latency():
    # locked high at the write's edge and the next (the sequencer takes the command one edge late)
    states = [9, 9, 8, 9, 9, 9]
    got = cl.sequence_summary(rows(states, [1, 1, 0, 1, 1, 1]), {"write0": 0}, [])["events"]["write0"]
    assert got["first_locked"] == 3 and got["unlock"] == 2
    got = cl.sequence_summary(rows(states, [1, 1, 1, 1, 1, 1]), {"write0": 0}, [])["events"]["write0"]
    assert got["first_locked"] == 2 and got["unlock"] is None and got["inj_off"] is None


def test_sequence_summary_losses_and_slips():
    #         0   1   2   3   4   5   6   7   8   9  10
    states = [9, 13, 13, 13, 13, 13, 10, 10, 5, 13, 13]
    dac = [87, 87, 75, 75, 75, 75, 87, 87, 87, 87, 99]
    held = [87] * 11
    slip = [0, 0, -12, -12, -12, -12, 0, 0, 0, 0, 12]
    ref = [1, 1, 1, 0, 0, 0, 1, 1, 1, 1, 1]
    got = cl.sequence_summary(rows(states, dac=dac, held=held, slip=slip, ref=ref), {"loss0": 6}, [(3, 3)])
    assert got["loss_held"] == [{"n": 3, "cycles": 3, "detect": 0, "off": 3, "dac": 75, "dac_trk": 87,
                                 "slip_off": -12}]
    assert got["slip_visits"] == [{"n": 1, "cycles": 5, "offset": 12, "bank_step": 0, "to": 10},
                                  {"n": 9, "cycles": 2, "offset": 12, "bank_step": 0, "to": None}]
    # a slip by the bank's step (the varactor's flat part): its step, no DAC offset
    g3 = cl.sequence_summary(rows(states, dac=[87] * 11, held=held, ref=ref,
                                  bk=[0, 0, 1, 1, 1, 1, 0, 0, 0, 0, -1]), {}, [])
    assert [(v["offset"], v["bank_step"]) for v in g3["slip_visits"]] == [(0, 1), (0, 1)]
    # the loss seen one row late: that row is not counted (no logic holds a code before it sees the
    # loss), its delay is; never seen: nothing counted, detect None (the check fails it)
    late = [0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 0]
    g2 = cl.sequence_summary(rows(states, dac=dac, held=held, slip=slip, ref=ref, lost=late), {}, [(3, 3)])
    assert g2["loss_held"][0]["detect"] == 1 and g2["loss_held"][0]["off"] == 2
    g2 = cl.sequence_summary(rows(states, dac=dac, held=held, slip=slip, ref=ref, lost=[0] * 11), {}, [(3, 3)])
    assert g2["loss_held"][0]["detect"] is None and g2["loss_held"][0]["off"] == 0
    # a bank step of the slip before the loss: the held bank is the one without it
    bk = [0, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0]
    bank_st = [34, 35, 35, 34, 34, 34, 34, 34, 34, 34, 34]
    g2 = cl.sequence_summary(rows(states, bank=bank_st, dac=[87] * 11, held=held, ref=ref, bk=bk), {}, [(3, 3)])
    assert g2["loss_held"][0]["off"] == 0
    g2 = cl.sequence_summary(rows(states, bank=[34, 35, 35, 35, 35, 35] + [34] * 5, dac=[87] * 11,
                                   held=held, ref=ref, bk=bk), {}, [(3, 3)])
    assert g2["loss_held"][0]["off"] == 3
    # the bank moving in a loss counts too, and a held code that was not read
    bank = [34] * 11
    bank[4] = 35
    held2 = list(held)
    held2[5] = None
    got = cl.sequence_summary(rows(states, bank=bank, dac=[87] * 11, held=held2, ref=ref), {}, [(3, 3)])
    assert got["loss_held"][0]["off"] == 2 and got["last_event_n"] == 0
    got = cl.sequence_summary(rows(states, dac=[87] * 11, slip=[None] * 11), {}, [])
    assert got["slip_visits"][0]["offset"] is None


def test_sequence_summary_garbled_raises():
    good = rows([1, 2, 3])
    for trace in ([], "trace", [{"n": 0, "state": 1}], None):
        with pytest.raises(ValueError):
            cl.sequence_summary(trace, {}, [])
    for events in ({"write0": 3}, {"write0": -1}, {"write0": 1.0}):
        with pytest.raises(ValueError):
            cl.sequence_summary(good, events, [])
    for losses in ([(0, 2)], [(2, 5)], [(1.0, 1)]):
        with pytest.raises(ValueError):
            cl.sequence_summary(good, {}, losses)


def test_div_dead_of():
    assert cl.div_dead_of({}) is None and cl.div_dead_of({"div_dead": None}) is None
    assert cl.div_dead_of({"div_dead": 0}) == 0 and cl.div_dead_of({"div_dead": 1}) == 1
    for bad in (True, False, "0", 2, -1, 0.0, 1.0, [0]):
        with pytest.raises(ValueError):
            cl.div_dead_of({"div_dead": bad})


def _typical():
    import json
    return cl.m.Params.from_dict(json.loads((ROOT / "tests" / "cases" / "logic_coldstart_typical.json")
                                            .read_text())["params"])


def test_end_offset_known_answers():
    p = _typical()                      # the measured two-zero curve: zeros at 0 and -250.00 ps
    z1 = cl.zero_of(p, 250.0)
    assert abs(z1 + 250.0) < 0.05
    # near the pol 0 zero: the offset is the mean itself, in either sign
    got = cl.end_offset(p, [1.0, 2.0, 3.0])
    assert got["zero_end_pol"] == 0 and got["zero_end_ps"] == 0.0
    assert abs(got["offset_end_ps"] - 2.0) < 1e-9 and abs(got["e_end_ps"] - 2.0) < 1e-9
    assert abs(got["spread_end_ps"] - (2 / 3) ** 0.5) < 1e-9
    assert abs(cl.end_offset(p, [-1.0, -2.0, -3.0])["offset_end_ps"] + 2.0) < 1e-9
    # near the other zero, straddling the wrap at +-T0/2: the chosen zero (pol 1), offset from it
    e = [z1 + 1.5, z1 + 2.5, z1 + 500.0 + 2.0]          # the last one wrapped once
    got = cl.end_offset(p, e)
    assert got["zero_end_pol"] == 1 and abs(got["zero_end_ps"] - z1) < 1e-9
    assert abs(got["offset_end_ps"] - 2.0) < 1e-6 and got["spread_end_ps"] < 0.5
    got = cl.end_offset(p, [z1 - 4.0] * 4)
    assert got["zero_end_pol"] == 1 and abs(got["offset_end_ps"] + 4.0) < 1e-6


def test_end_offset_garbled_raises():
    p = _typical()
    for bad in ([], [1.0, float("nan")], [1.0, float("inf")], "1.0", [[1.0, 2.0]], None):
        with pytest.raises(ValueError):
            cl.end_offset(p, bad)
