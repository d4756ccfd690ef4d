"""benches/logic.py's checks of the sequence scenario (the recovery paths): a known pass and a known
miss each, unequal values in both orders where a worst is picked, and a missing or garbled result,
which must fail (a miss, never an exception, and one that no listing excuses)."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("logic_bench_sequence", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def misses(checks, res):
    return logic.evaluate(checks, res)


def unexcusable(checks, res):
    """The misses' texts, each asserted to be of the kind no listing excuses (nothing to read)."""
    got = logic.evaluate_checks(checks, res)
    assert got and all(not m.excusable for m in got), got
    return [m.text for m in got]


def event(**kw):
    ev = {"n": 100, "first_locked": None, "unlock": 2, "inj_off": 1, "first_in": {"2": 3, "3": 19},
          "states": [9, 2, 3, 4], "locked_banks": [34]}
    ev.update(kw)
    return ev


def test_every_new_check_is_listed():
    for name in ("bank", "lock_cycles_max", "lock_after_entry_max", "visits_min", "visits_max",
                 "visit_max", "no_lock_within", "unlock_within", "never_locked_at", "reach_within",
                 "states_after", "inj_off_within", "loss_held", "slip_offsets", "pol_caught",
                 "pol_flips_max", "flags_clear", "flags2", "visit_min", "zero_end_pol",
                 "offset_end_abs_max_ps"):
        assert name in logic.CHECKS


def test_bank():
    assert misses({"bank": 29}, {"bank": 29}) == []
    assert misses({"bank": 29}, {"bank": 32}) == ["bank = 32, expected 29"]
    assert misses({"bank": [28, 29]}, {"bank": 28}) == [] == misses({"bank": [29, 28]}, {"bank": 29})
    assert misses({"bank": [28, 29]}, {"bank": 30}) == ["bank = 30, expected [28, 29]"]
    assert unexcusable({"bank": []}, {"bank": 29}) == ["the case's bank is [], not an integer or a list of integers"]
    assert unexcusable({"bank": 29}, {}) == ["result has no bank"]
    assert unexcusable({"bank": 29}, {"bank": "29"}) == ["result's bank is '29', not an integer"]
    assert unexcusable({"bank": 29.0}, {"bank": 29}) == ["the case's bank is 29.0, not an integer or a list of integers"]


def test_lock_cycles_max():
    assert misses({"lock_cycles_max": 1000}, {"lock_cycles": 444}) == []
    assert misses({"lock_cycles_max": 300}, {"lock_cycles": 444}) == [
        "locked 444 cycles after the last event, limit 300"]
    # None: the run ended unlocked, a reading (a miss that counts), not a pass
    assert misses({"lock_cycles_max": 1000}, {"lock_cycles": None}) == [
        "not locked at the run's end (lock_cycles None), limit 1000 cycles after the last event"]
    assert unexcusable({"lock_cycles_max": 1000}, {}) == ["result has no lock_cycles"]
    assert unexcusable({"lock_cycles_max": 1000}, {"lock_cycles": 4.5}) == [
        "result's lock_cycles is 4.5, not an integer"]


def test_lock_after_entry_max():
    chk = {"lock_after_entry_max": {"event": "kick0", "state": 2, "cycles": 2500}}
    res = {"events": {"kick0": event(n=1000, first_in={"2": 4097})}, "last_event_n": 1000}
    assert misses(chk, dict(res, lock_cycles=4097 + 1800)) == []
    assert misses(chk, dict(res, lock_cycles=4097 + 2600)) == [
        "locked 2600 cycles after state 2's entry after kick0, limit 2500"]
    assert misses(chk, dict(res, lock_cycles=None)) == [
        "not locked at the run's end, limit 2500 cycles from state 2's entry after kick0"]
    never = {"events": {"kick0": event(first_in={})}, "last_event_n": 100, "lock_cycles": 5}
    assert misses(chk, never) == ["state 2 never entered after kick0"]
    assert unexcusable(chk, {"lock_cycles": 5, "last_event_n": 100}) == ["result has no events (read None)"]
    assert unexcusable(chk, dict(res, lock_cycles=5, events={"kick1": event()})) == [
        "result has no event 'kick0' (events: ['kick1'])"]


@pytest.mark.parametrize("visits", [[812, 1551], [1551, 812]])
def test_visit_checks_take_the_worst_in_either_order(visits):
    res = {"visit_cycles": {"3": visits, "11": []}}
    assert misses({"visit_max": {"3": 1600}, "visits_min": {"3": 2}, "visits_max": {"11": 0}}, res) == []
    assert misses({"visit_max": {"3": 1500}}, res) == [
        "a visit of state 3 lasted 1551 cycles (longest of 2), limit 1500"]
    assert misses({"visits_min": {"3": 3}}, res) == ["2 visits of state 3, expected 3 or more"]
    assert misses({"visits_max": {"3": 1}}, res) == ["2 visits of state 3, expected 1 at most"]


def test_visit_checks_with_nothing_to_read():
    res = {"visit_cycles": {"3": [812], "11": []}}
    assert unexcusable({"visit_max": {"11": 10}}, res) == ["state 11 never visited: no visit's length to read"]
    assert unexcusable({"visits_min": {"5": 1}}, res) == [
        "result's visit_cycles['5'] is None, not a list of integers"]
    assert unexcusable({"visits_min": {"3": 1}}, {"visit_cycles": {"3": [812, None]}}) == [
        "result's visit_cycles['3'] is [812, None], not a list of integers"]
    assert unexcusable({"visit_max": {"3": 1}}, {}) == ["result has no visit_cycles"]
    assert unexcusable({"visits_min": {3: 1}}, res)[0].startswith("the case's visits_min is")
    assert unexcusable({"visits_min": {"16": 1}}, res)[0].startswith("the case's visits_min is")


def test_no_lock_within():
    chk = {"no_lock_within": {"event": "write2", "cycles": 128}}
    assert misses(chk, {"events": {"write2": event(first_locked=900)}}) == []
    assert misses(chk, {"events": {"write2": event(first_locked=None)}}) == []   # never locked again
    assert misses(chk, {"events": {"write2": event(first_locked=2)}}) == [
        "locked 2 cycles after write2, expected low for more than 128"]
    assert unexcusable(chk, {"events": {"write2": event(first_locked="2")}})[0].startswith(
        "result's event 'write2' is garbled")
    assert unexcusable({"no_lock_within": {"event": "write2"}}, {"events": {"write2": event()}})[0].startswith(
        "the case's no_lock_within is")


def test_unlock_and_inj_off_within():
    chk = {"unlock_within": {"event": "write0", "cycles": 4}, "inj_off_within": {"event": "write0", "cycles": 3}}
    assert misses(chk, {"events": {"write0": event(unlock=2, inj_off=2)}}) == []
    assert misses(chk, {"events": {"write0": event(unlock=4097, inj_off=None)}}) == [
        "locked fell 4097 cycles after write0, expected within 4", "injection never off after write0, expected within 3 cycles"]
    assert misses(chk, {"events": {"write0": event(unlock=None, inj_off=9)}}) == [
        "locked never fell after write0, expected within 4 cycles", "injection off 9 cycles after write0, expected within 3"]
    assert unexcusable(chk, {"events": {}}) == ["result has no event 'write0' (events: [])"] * 2


def test_never_locked_at():
    chk = {"never_locked_at": {"event": "write2", "bank": 30}}
    assert misses(chk, {"events": {"write2": event(locked_banks=[34])}}) == []
    assert misses(chk, {"events": {"write2": event(locked_banks=[])}}) == []
    assert misses(chk, {"events": {"write2": event(locked_banks=[30, 34])}}) == [
        "locked at bank 30 after write2 (locked at banks [30, 34])"]
    assert unexcusable(chk, {"events": {"write2": event(locked_banks=[30, None])}})[0].startswith(
        "result's event 'write2' is garbled")


def test_reach_within_and_states_after():
    chk = {"reach_within": {"event": "write0", "state": 0, "cycles": 2}}
    assert misses(chk, {"events": {"write0": event(first_in={"0": 2})}}) == []
    assert misses(chk, {"events": {"write0": event(first_in={"0": 3})}}) == [
        "state 0 entered 3 cycles after write0, expected within 2"]
    assert misses(chk, {"events": {"write0": event(first_in={})}}) == [
        "state 0 never entered after write0, expected within 2 cycles"]
    seq = {"states_after": {"event": "loss0", "seq": [2, 3]}}
    assert misses(seq, {"events": {"loss0": event(states=[3, 2, 3, 4])}}) == []
    assert misses(seq, {"events": {"loss0": event(states=[3, 4, 5])}}) == [
        "the states entered after loss0 begin [4, 5] (from [3, 4, 5]), expected [2, 3]"]
    assert misses(seq, {"events": {"loss0": event(states=[3])}}) == [
        "the states entered after loss0 begin [] (from [3]), expected [2, 3]"]
    assert unexcusable(seq, {"events": {"loss0": event(states=[])}})[0].startswith("result's event 'loss0' is garbled")
    assert unexcusable({"states_after": {"event": "loss0", "seq": []}}, {"events": {"loss0": event()}})[0].startswith(
        "the case's states_after is")


LOSS_OK = {"n": 1095, "cycles": 50, "detect": 4, "off": 0, "dac": 87, "dac_trk": 87, "slip_off": 0}
LOSS_BAD = {"n": 2000, "cycles": 50, "detect": 4, "off": 46, "dac": 75, "dac_trk": 87, "slip_off": -12}


@pytest.mark.parametrize("losses", [[LOSS_OK, LOSS_BAD], [LOSS_BAD, LOSS_OK]])
def test_loss_held_takes_any_loss_in_either_order(losses):
    assert misses({"loss_held": True}, {"loss_held": [LOSS_OK, dict(LOSS_OK, n=3000)]}) == []
    assert misses({"loss_held": True}, {"loss_held": losses}) == [
        "46 of the 50 cycles of the loss at cycle 2000 off the held codes (DAC 75, the tracker's held "
        "code 87, slip offset -12)"]


@pytest.mark.parametrize("late", [7, 60])
def test_loss_held_reads_the_loss_seen(late):
    # seen within LOSS_SEEN_MAX (6) cycles: held; later, or never: a miss
    assert misses({"loss_held": True}, {"loss_held": [dict(LOSS_OK, detect=6)]}) == []
    assert misses({"loss_held": True}, {"loss_held": [dict(LOSS_OK, detect=late)]}) == [
        f"the loss at cycle 1095 was seen {late} cycles after it began, limit 6"]
    assert misses({"loss_held": True}, {"loss_held": [dict(LOSS_OK, detect=None)]}) == [
        "the loss at cycle 1095 was never seen (ref_lost) in its 50 cycles"]


def test_loss_held_with_nothing_to_read():
    assert unexcusable({"loss_held": True}, {"loss_held": []}) == ["result's loss_held is empty: nothing to read"]
    assert unexcusable({"loss_held": True}, {}) == ["result has no loss_held"]
    assert unexcusable({"loss_held": True}, {"loss_held": [dict(LOSS_OK, off=None)]})[0].startswith(
        "result's loss_held[0] is")
    assert unexcusable({"loss_held": False}, {"loss_held": [LOSS_OK]}) == ["the case's loss_held is False, not true"]


SLIP_OK = {"n": 1240, "cycles": 28, "offset": 12, "to": 5}
SLIP_BAD = {"n": 1212, "cycles": 3, "offset": 0, "to": 5}
SLIP_CUT = {"n": 1078, "cycles": 69, "offset": 0, "to": 10}     # cut short by a reference loss


@pytest.mark.parametrize("slips", [[SLIP_CUT, SLIP_BAD, SLIP_OK], [SLIP_OK, SLIP_BAD, SLIP_CUT]])
def test_slip_offsets_in_either_order(slips):
    assert misses({"slip_offsets": True}, {"slip_visits": [SLIP_CUT, SLIP_OK]}) == []
    assert misses({"slip_offsets": True}, {"slip_visits": slips}) == [
        "the slip at cycle 1212 (3 cycles, then state 5) applied no offset"]


def test_slip_offsets_take_the_bank_step():
    # the varactor's flat part: a bank step and no DAC offset is a slip that moved the tank
    assert misses({"slip_offsets": True}, {"slip_visits": [dict(SLIP_BAD, bank_step=1)]}) == []
    assert misses({"slip_offsets": True}, {"slip_visits": [dict(SLIP_BAD, bank_step=0)]}) == [
        "the slip at cycle 1212 (3 cycles, then state 5) applied no offset"]
    assert unexcusable({"slip_offsets": True}, {"slip_visits": [dict(SLIP_BAD, bank_step="1")]}) == [
        "the slip at cycle 1212 has a garbled bank step ('1')"]


def test_slip_offsets_with_nothing_to_read():
    assert unexcusable({"slip_offsets": True}, {"slip_visits": []}) == ["result's slip_visits is empty: nothing to read"]
    assert unexcusable({"slip_offsets": True}, {"slip_visits": [SLIP_CUT, dict(SLIP_OK, to=None)]}) == [
        "no slip ended other than by a reference loss: nothing to read"]
    assert unexcusable({"slip_offsets": True}, {"slip_visits": [dict(SLIP_OK, offset=None)]}) == [
        "the slip at cycle 1240 has no offset read (None)"]
    assert unexcusable({"slip_offsets": True}, {"slip_visits": [{"n": 1, "cycles": 2}]})[0].startswith(
        "result's slip_visits[0] is")


def test_pol_caught_and_pol_flips_max():
    assert misses({"pol_caught": False, "pol_flips_max": 0}, {"pol_rd": 0x01}) == []
    assert misses({"pol_caught": False, "pol_flips_max": 0}, {"pol_rd": 0x28}) == [
        "POL_RD = 0x28: the catch bit (3) is 1, expected 0", "POL_RD = 0x28: 2 polarity flips, expected 0 at most"]
    assert misses({"pol_caught": True}, {"pol_rd": 0x28}) == []
    assert unexcusable({"pol_caught": False}, {}) == ["result has no pol_rd"]
    assert unexcusable({"pol_flips_max": 0}, {"pol_rd": None}) == ["result has no pol_rd"]
    assert unexcusable({"pol_caught": 0}, {"pol_rd": 1}) == ["the case's pol_caught is 0, not true or false"]


def test_an_event_check_takes_a_list_of_events():
    chk = {"reach_within": [{"event": "write0", "state": 0, "cycles": 2},
                            {"event": "write1", "state": 1, "cycles": 2}]}
    res = {"events": {"write0": event(first_in={"0": 1}), "write1": event(first_in={"1": 1})}}
    assert misses(chk, res) == []
    res["events"]["write1"] = event(first_in={})
    assert misses(chk, res) == ["state 1 never entered after write1, expected within 2 cycles"]
    assert unexcusable(chk, {"events": {"write0": event(first_in={"0": 1})}}) == [
        "result has no event 'write1' (events: ['write0'])"]
    assert unexcusable({"reach_within": []}, res)[0].startswith("the case's reach_within is")
    assert unexcusable({"reach_within": [{"event": "write0", "state": 0}]}, res)[0].startswith(
        "the case's reach_within is")


def test_flags_clear_and_flags2():
    # FLAGS's failure bits: fail_high (1) set, the others asked clear; a swapped bit misses
    chk = {"flags_set": 0x02, "flags_clear": 0x0D}
    assert misses(chk, {"flags": 0x02}) == [] == misses(chk, {"flags": 0x22})
    assert misses(chk, {"flags": 0x01}) == ["FLAGS = 0x1, bits 0x2 not set",
                                            "FLAGS = 0x1, bits 0x1 of 0xd set, expected clear"]
    assert misses(chk, {"flags": 0x06}) == ["FLAGS = 0x6, bits 0x4 of 0xd set, expected clear"]
    # FLAGS2 exact: slow_timeout (2) against bank_timeout (1), either way round, and both
    assert misses({"flags2": 2}, {"flags2": 2}) == [] == misses({"flags2": 0}, {"flags2": 0})
    assert misses({"flags2": 2}, {"flags2": 1}) == [
        "FLAGS2 = 0x1, expected 0x2 (bank_timeout 0, slow_timeout 1)"]
    assert misses({"flags2": 1}, {"flags2": 2}) == [
        "FLAGS2 = 0x2, expected 0x1 (bank_timeout 1, slow_timeout 0)"]
    assert misses({"flags2": 0}, {"flags2": 3})
    assert misses({"flags2": 2}, {"flags2": 0})


def test_flags_clear_and_flags2_with_nothing_to_read():
    assert unexcusable({"flags_clear": 0x0D}, {}) == ["result has no flags"]
    assert unexcusable({"flags2": 2}, {"flags2": None}) == ["result has no flags2"]
    assert unexcusable({"flags2": 2}, {"flags2": "2"}) == ["result's flags2 is '2', not an integer"]
    assert unexcusable({"flags2": 4}, {"flags2": 0})[0].startswith("the case's flags2 is 4")
    assert unexcusable({"flags2": True}, {"flags2": 1})[0].startswith("the case's flags2 is True")
    assert unexcusable({"flags_clear": 0}, {"flags": 0})[0].startswith("the case's flags_clear is 0")
    assert unexcusable({"flags_clear": 256}, {"flags": 0})[0].startswith("the case's flags_clear is 256")


@pytest.mark.parametrize("visits", [[4097, 130], [130, 4097]])
def test_visit_min_takes_the_longest_in_either_order(visits):
    res = {"visit_cycles": {"8": visits, "11": []}}
    assert misses({"visit_min": {"8": 4095}, "visit_max": {"8": 4097}}, res) == []
    assert misses({"visit_min": {"8": 4098}}, res) == [
        "the longest visit of state 8 lasted 4097 cycles (of 2), expected 4098 or more"]
    # a state never entered is a reading (no time-out came), a miss that counts
    got = logic.evaluate_checks({"visit_min": {"11": 1}}, res)
    assert [m.text for m in got] == ["state 11 never visited, expected a visit of 1 cycles or more"]
    assert all(m.excusable for m in got)
    assert unexcusable({"visit_min": {"8": 4095}}, {}) == ["result has no visit_cycles"]
    assert unexcusable({"visit_min": {"8": 4095}}, {"visit_cycles": {"8": [4097, None]}}) == [
        "result's visit_cycles['8'] is [4097, None], not a list of integers"]


def test_zero_end_pol_and_offset_end():
    res = {"zero_end_pol": 1, "e_end_ps": -251.2, "offset_end_ps": -1.2}
    assert misses({"zero_end_pol": 1, "offset_end_abs_max_ps": 5.0}, res) == []
    assert misses({"zero_end_pol": 0}, res) == [
        "the run ended at the pol 1 zero (e = -251.2 ps), expected the pol 0 zero"]
    assert misses({"zero_end_pol": 1}, dict(res, zero_end_pol=0, e_end_ps=0.4))
    # the offset's sign does not matter, its size does: a factor of 2 past the limit in either sign
    assert misses({"offset_end_abs_max_ps": 5.0}, dict(res, offset_end_ps=4.9)) == []
    assert misses({"offset_end_abs_max_ps": 5.0}, dict(res, offset_end_ps=-4.9)) == []
    assert misses({"offset_end_abs_max_ps": 5.0}, dict(res, offset_end_ps=9.8)) == [
        "injection phase offset at the run's end 9.80 ps, limit +-5.0"]
    assert misses({"offset_end_abs_max_ps": 5.0}, dict(res, offset_end_ps=-9.8))
    assert unexcusable({"zero_end_pol": 1}, {}) == ["result has no zero_end_pol"]
    assert unexcusable({"zero_end_pol": 2}, res)[0].startswith("the case's zero_end_pol is 2")
    assert unexcusable({"offset_end_abs_max_ps": 5.0}, {"offset_end_ps": float("nan")})
    assert unexcusable({"offset_end_abs_max_ps": "5"}, res)[0].startswith("the case's offset_end_abs_max_ps")
