"""benches/logic.py's checks of the zero choice and of the relock's lock return: a known answer each,
both orders where a worst is picked, and an empty or garbled read (a miss, never an exception)."""

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("logic_bench_zero", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def misses(checks, res):
    return logic.evaluate(checks, res)


def test_pols_after_all_asks_every_relock_at_the_polarity():
    assert misses({"pols_after_all": 1}, {"pol_after": [1, 1, 1]}) == []
    assert misses({"pols_after_all": 1}, {"pol_after": [1, 0, 1]}) == [
        "1 of 3 relocks ended at pol 0, expected every one at pol 1"]
    assert misses({"pols_after_all": 0}, {"pol_after": [1, 1]}) == [
        "2 of 2 relocks ended at pol 1, expected every one at pol 0"]
    assert misses({"pols_after_all": 1}, {"pol_after": []}) == ["result's pol_after is empty: nothing to read"]
    assert misses({"pols_after_all": 2}, {"pol_after": [1]}) == ["the case's pols_after_all is 2, not 0 or 1"]


def test_zero_after_all():
    assert misses({"zero_after_all": "same"}, {"zero_after": ["same", "same"]}) == []
    assert misses({"zero_after_all": "same"}, {"zero_after": ["same", "other", "other"]}) == [
        "2 of 3 relocks ended at the other zero, expected every one at the same"]
    assert misses({"zero_after_all": "same"}, {"zero_after": ["same", None]}) == [
        "result's zero_after[1] is None, not same or other"]
    assert misses({"zero_after_all": "same"}, {}) == ["result has no zero_after"]


def test_lock_again_max_takes_the_worst_in_either_order():
    for got in ([196, 260], [260, 196]):
        assert misses({"lock_again_max": 300}, {"lock_again_cycles": got}) == []
        assert misses({"lock_again_max": 250}, {"lock_again_cycles": got}) == [
            "locked back after 260 cycles (worst of 2 returns), limit 250"]
    # a return after which locked never came back is no reading: a miss, not a pass
    assert misses({"lock_again_max": 300}, {"lock_again_cycles": [196, None]}) == [
        "result's lock_again_cycles[1] is None, not an integer (locked came back)"]


def test_slips_min_and_zero_chosen():
    assert misses({"slips_min": 1}, {"slips": 1}) == []
    assert misses({"slips_min": 1}, {"slips": 0}) == ["0 slips of the zero choice, expected 1 or more"]
    assert misses({"slips_min": 1}, {"slips": "1"}) == ["result's slips is '1', not an integer"]
    assert misses({"zero_chosen": True}, {"pol_rd": 0x35}) == []
    assert misses({"zero_chosen": True}, {"pol_rd": 0xB5}) == [
        "POL_RD = 0xb5: the zero choice's miss bit is 1"]
    assert misses({"zero_chosen": False}, {"pol_rd": 0xB5}) == []
    assert misses({"zero_chosen": True}, {}) == ["result has no pol_rd"]
