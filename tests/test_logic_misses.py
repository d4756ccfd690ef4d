"""benches/logic.py's listed misses: what counts in failures."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def test_a_listed_case_counts_only_when_it_passes():
    listed = {"ramp": "lock lost in the ramp"}
    assert logic.verdict("ramp", ["kept_lock = False"], listed)[0] == 0
    assert "listed" in logic.verdict("ramp", ["kept_lock = False"], listed)[1]
    assert logic.verdict("ramp", [], listed)[0] == 1


def test_an_unlisted_case_counts_each_failed_check():
    assert logic.verdict("cold", ["a", "b"], {"ramp": "x y z"})[0] == 2
    assert logic.verdict("cold", [], {"ramp": "x y z"}) == (0, "case cold: pass")


def test_the_list_file(tmp_path):
    f = tmp_path / "listed.txt"
    f.write_text("# comment\nramp  lock lost in the ramp  # why\n\nrelock  25 cycles at one phase\n")
    assert logic.load_misses(f) == {"ramp": "lock lost in the ramp", "relock": "25 cycles at one phase"}
    assert logic.load_misses(tmp_path / "none.txt") == {}


@pytest.mark.parametrize("text", ["ramp\n", "ramp two words\n", "ramp a b c\nramp d e f\n"])
def test_a_garbled_list_fails(tmp_path, text):
    f = tmp_path / "listed.txt"
    f.write_text(text)
    with pytest.raises(ValueError):
        logic.load_misses(f)
