"""benches/logic.py's listed misses (what counts in failures) and its checks' empty or garbled reads."""

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

RAMP = {"kept_lock": True, "worst_offset_max_ps": 10.0}
LISTED = {"ramp": {"kept_lock": "lock lost in the ramp"}}


def count(checks, res, listed, name="ramp"):
    return logic.verdict(name, checks, logic.evaluate_checks(checks, res), listed)


def test_a_listed_check_takes_only_its_own_miss_off():
    n, line, lines = count(RAMP, {"kept_lock": False, "worst_offset_ps": 249.8}, LISTED)
    assert n == 1                                    # the worst offset still counts
    assert line == "case ramp: MISS: worst offset 249.80 ps, limit 10.0; kept_lock = False, expected True (listed)"
    assert lines == ["listed miss ramp kept_lock: missed, not counted (lock lost in the ramp)"]
    n, line, _ = count(RAMP, {"kept_lock": False, "worst_offset_ps": 1.0}, LISTED)
    assert (n, line) == (0, "case ramp: MISS, listed only: kept_lock = False, expected True (listed)")
    assert count(RAMP, {"kept_lock": False, "worst_offset_ps": 249.8}, {})[0] == 2


def test_a_listed_check_that_passes_counts_one():
    n, line, lines = count(RAMP, {"kept_lock": True, "worst_offset_ps": 1.0}, LISTED)
    assert (n, line) == (1, "case ramp: pass")
    assert "passes, counts one" in lines[0]
    assert count(RAMP, {"kept_lock": True, "worst_offset_ps": 249.8}, LISTED)[0] == 2


def test_a_listed_check_the_case_lacks_counts_one():
    listed = {"ramp": {"kept_lock": "lock lost in the ramp", "pol": "the other zero here"}}
    n, _, lines = count(RAMP, {"kept_lock": False, "worst_offset_ps": 1.0}, listed)
    assert n == 1 and "no such check in case ramp" in lines[1]


def test_a_run_that_failed_counts_one_even_when_listed():
    miss = [logic.Miss(None, "the run failed: no result")]
    n, _, lines = logic.verdict("ramp", RAMP, miss, LISTED, ran=False)
    assert n == 1 and "the run failed" in lines[0]


def test_unknown_output_bits_count_in_a_listed_case():
    miss = logic.evaluate_checks(RAMP, {"kept_lock": False, "worst_offset_ps": 1.0})
    miss.append(logic.Miss(None, "3 unknown output bits after reset"))
    assert logic.verdict("ramp", RAMP, miss, LISTED)[0] == 1


def test_an_unlisted_case_counts_each_failed_check():
    checks = {"locked": True, "pol": 1}
    assert count(checks, {"locked": False, "pol": 0}, LISTED, "cold")[0] == 2
    assert count(checks, {"locked": True, "pol": 1}, LISTED, "cold") == (0, "case cold: pass", [])


@pytest.mark.parametrize("checks, res, text", [
    ({"relock_max": 24}, {"relock_cycles": []}, "relock_cycles is empty"),
    ({"relock_max": 24}, {"relock_cycles": [10] * 15 + [None]}, "relock_cycles[15] is None"),
    ({"relock_max": 24}, {"relock_cycles": "10"}, "not a list"),
    ({"relock_max": 24}, {}, "result has no relock_cycles"),
    ({"relocked": True}, {"relocked": []}, "relocked is empty"),
    ({"relocked": True}, {"relocked": [True, None]}, "relocked[1] is None"),
    ({"pols_seen": [0, 1]}, {"pol_after": []}, "pol_after is empty"),
    ({"pols_seen": [0, 1]}, {"pol_after": [0, None, 1]}, "pol_after[1] is None"),
    ({"pols_seen": [0, 1]}, {"pol_after": "01"}, "not a list"),
    ({"all_checks": True}, {"checks": []}, "no register checks ran"),
    ({"all_checks": True}, {"checks": [["reset", True, ""], "x"]}, "checks[1] is 'x'"),
    ({"locked": True}, {"locked": "False"}, "not true or false"),
    ({"kept_lock": True}, {"kept_lock": None}, "result has no kept_lock"),
    ({"cal_fail": 0}, {"cal_fail": "0"}, "not an integer"),
    ({"coldstart_us_max": 20.0}, {"coldstart_us": "15"}, "not a number"),
    ({"coldstart_us_max": 20.0}, {"coldstart_us": float("nan")}, "not a number"),
    ({"offset_abs_max_ps": 5.0}, {"offset_mean_ps": [1.0]}, "not a number"),
    ({"worst_offset_max_ps": 10.0}, {"worst_offset_ps": "1"}, "not a number"),
    ({"drift_bw_max_hz": 1e5}, {"drift_bw_hz": None}, "result has no drift_bw_hz"),
    ({"parked": {"bank": 32}}, {"bank": None}, "result has no bank"),
    ({"parked": 32}, {"bank": 32}, "the case's parked is 32"),
    ({"flags_set": 1}, {"flags": "1"}, "not an integer"),
    ({"lost_within": 2000}, {"lost_at_cycle": "841"}, "not an integer"),
    ({"flag_lost": True}, {"flags": None}, "result has no flags"),
    ({"pol": 1}, {"pol": None}, "result has no pol"),
    ({"pol_flips_min": 1}, {"pol_rd": "0x15"}, "not an integer"),
    ({"relock_max": "24"}, {"relock_cycles": [10] * 16}, "the case's relock_max is '24'"),
])
def test_nothing_to_read_is_a_clear_miss_that_no_listing_excuses(checks, res, text):
    miss = logic.evaluate_checks(checks, res)
    assert len(miss) == 1 and text in miss[0].text and not miss[0].excusable
    check = next(iter(checks))
    assert logic.verdict("c", checks, miss, {"c": {check: "a known miss here"}})[0] == 1


def test_the_design_misses_that_are_readings():
    assert logic.evaluate({"relock_max": 24}, {"relock_cycles": [10] * 15 + [25]}) == [
        "relock 25 cycles (worst of " + str([10] * 15 + [25]) + "), limit 24"]
    assert logic.evaluate({"relocked": True}, {"relocked": [True, False, True]}) == [
        "not locked again after 1 of 3 losses"]
    assert logic.evaluate({"lost_within": 2000}, {"lost_at_cycle": None}) == ["lock never lost"]
    assert logic.evaluate({"coldstart_us_max": 20.0}, {"coldstart_us": None}) == [
        "no lock (coldstart_us None), limit 20.0 us"]
    miss = logic.evaluate_checks({"relock_max": 24}, {"relock_cycles": [25] * 16})
    assert miss[0].excusable and logic.verdict("c", {"relock_max": 24}, miss, {"c": {"relock_max": "a b c"}})[0] == 0


def test_the_list_file(tmp_path):
    f = tmp_path / "listed.txt"
    f.write_text("# comment\nramp  kept_lock,worst_offset_max_ps  lock lost in the ramp  # why\n\n"
                 "relock relock_max 25 cycles at one phase\nramp pol the other zero here\n")
    assert logic.load_misses(f) == {
        "ramp": {"kept_lock": "lock lost in the ramp", "worst_offset_max_ps": "lock lost in the ramp",
                 "pol": "the other zero here"},
        "relock": {"relock_max": "25 cycles at one phase"}}
    assert logic.load_misses(tmp_path / "none.txt") == {}


@pytest.mark.parametrize("text", [
    "ramp\n",
    "ramp kept_lock\n",
    "ramp kept_lock two words\n",
    "ramp lock lost in the ramp\n",                  # the old form: no check named
    "ramp kept_lock,,pol lock lost here\n",
    "ramp kept_lock a b c\nramp kept_lock d e f\n",
    "ramp kept_lock,kept_lock a b c\n",
])
def test_a_garbled_list_fails(tmp_path, text):
    f = tmp_path / "listed.txt"
    f.write_text(text)
    with pytest.raises(ValueError):
        logic.load_misses(f)


def test_the_projects_list_names_checks_of_its_cases():
    listed = logic.load_misses(ROOT / "tests" / "cases" / logic.MISSES)
    for name, checks in listed.items():
        case = json.loads((ROOT / "tests" / "cases" / f"logic_{name}.json").read_text())
        assert set(checks) <= set(case["checks"])


def _bench_with(monkeypatch, tmp_path, coldstart_us):
    """benches/logic.py's main on one case file whose run (closedloop.run, patched) reads coldstart_us."""
    case = tmp_path / "cases"
    case.mkdir(parents=True)
    src = json.loads((ROOT / "tests" / "cases" / "logic_coldstart_typical.json").read_text())
    (case / "logic_one.json").write_text(json.dumps({**src, "checks": {"coldstart_us_max": 20.0}}))
    (case / "listed_misses.txt").write_text("")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr(logic.closedloop, "build", lambda work, rtl=None: work)
    monkeypatch.setattr(logic.closedloop, "run", lambda params, sc, work, rtl=None: {
        "coldstart_us": coldstart_us, "reset_unknowns": 0})
    return ["--cases", str(case), "--only", "one"]


def test_strict_exits_one_on_a_failed_check_and_zero_without(monkeypatch, tmp_path, capsys):
    args = _bench_with(monkeypatch, tmp_path, 21.5)
    assert logic.main(args) == 0                      # the bench itself: the count, exit 0
    assert "failures = 1" in capsys.readouterr().out
    assert logic.main(args + ["--strict"]) == 1       # a fault's own test: exit 1, and it says so
    out = capsys.readouterr().out
    assert "failures = 1" in out and "logic: 1 failed checks" in out
    args = _bench_with(monkeypatch, tmp_path / "b", 12.0)
    assert logic.main(args + ["--strict"]) == 0
    assert "failed checks" not in capsys.readouterr().out
