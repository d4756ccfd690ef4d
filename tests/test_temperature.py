"""tools/temperature_drift.py: the drift figures from three frequencies and the budget from stated
curves; missing or garbled input fails (the corner header at a temperature: tests/test_drift.py)."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT))

import temperature_drift as td  # noqa: E402  (tools/temperature_drift.py)


def test_drift_known_answer_and_sign():
    # 2.01 GHz cold, 2.00 at 27 C, 1.98 hot: the fall over the range is 1.5 % of f(27 C), and the
    # larger excursion from 27 C is the hot one (1.0 %)
    got = td.drift({0.0: 2.01, 27.0: 2.00, 100.0: 1.98})
    assert got["drift_pct"] == pytest.approx(-1.5)
    assert got["drift_max_pct"] == pytest.approx(1.0)
    # a frequency that rises with temperature reads positive; the larger excursion is then the cold one
    got = td.drift({0.0: 1.97, 27.0: 2.00, 100.0: 2.01})
    assert got["drift_pct"] == pytest.approx(2.0)
    assert got["drift_max_pct"] == pytest.approx(1.5)


def test_drift_missing_or_bad():
    with pytest.raises(ValueError):
        td.drift({0.0: 2.0, 100.0: 1.99})
    with pytest.raises(ValueError):
        td.drift({0.0: 2.0, 27.0: 0.0, 100.0: 1.99})


def line(f96, per_code, codes=td.BUDGET_CODES):
    """A stated curve: f rises by per_code (relative) a code, f96 at code 96."""
    return {c: f96 * (1 + per_code * (c - 96)) for c in codes}


def test_interpolation_known_answer():
    curve = {0: 1.9e9, 100: 2.0e9}
    assert td.f_at(curve, 50) == pytest.approx(1.95e9)
    assert td.code_at(curve, 1.99e9) == pytest.approx(90.0)
    with pytest.raises(ValueError):
        td.f_at(curve, 101)
    with pytest.raises(ValueError):
        td.code_at(curve, 2.01e9)
    with pytest.raises(ValueError):
        td.f_at({0: 2.0e9, 100: 1.9e9}, 50)           # falls with the code: garbled


def test_budget_known_answer():
    # 0.04 % of f a code, 1 % slower hot than cold at every code, a bank step of 0.6 %
    cold = line(2.0e9, 4e-4)
    hot = {c: f * 0.99 for c, f in cold.items()}
    got = td.budget(cold, hot, hot[96] / 1.006, 96)
    assert got["step_pct"] == pytest.approx(0.6)
    assert got["need_up_pct"] == pytest.approx(100 * (1 / 0.99 - 1))          # 1.0101 %
    assert got["room_up_pct"] == pytest.approx(100 * 31 * 4e-4)               # 96 to 127: 1.24 %
    assert got["room_up_126_pct"] == pytest.approx(100 * 30 * 4e-4)
    # the margin: code 126 at 100 C against the calibration at 96 at 0 C (onilck.drift's definition)
    assert got["margin_up_126_pct"] == pytest.approx(100 * ((1 + 30 * 4e-4) * 0.99 - 1))
    # the lowest landing: a step and 1/256 below the search's code
    low = 96 + (1 / ((1 + 1 / 256) * 1.006) - 1) / 4e-4
    assert got["low_code"] == pytest.approx(low)
    assert got["need_down_pct"] == pytest.approx(1.0)                         # 1 - 0.99
    f_low = 1 + 4e-4 * (low - 96)
    assert got["room_down_1_pct"] == pytest.approx(100 * (1 - (1 + 4e-4 * (1 - 96)) / f_low))
    # code 1 at 0 C against the target the lowest landing holds at 100 C, f(L, 100 C)
    f1_cold = 2.0e9 * (1 + 4e-4 * (1 - 96))
    target = hot[96] / 1.006 / (1 + 1 / 256)
    assert got["margin_down_1_pct"] == pytest.approx(100 * (1 - f1_cold / target))
    assert got["drift_hi_pct"] == pytest.approx(got["drift_lo_pct"])


def test_budget_sides_and_sign():
    # a curve that drifts more at the search's code than at the low codes: the heating need follows
    # the drift at 96, the cooling need the drift at the lowest landing; cold and hot swapped, the
    # drift's sign turns
    cold = line(2.0e9, 4e-4)
    hot = {c: f * (0.995 - 0.005 * c / 96) for c, f in cold.items()}      # 1 % at 96, 0.5 % at 0
    got = td.budget(cold, hot, hot[96] / 1.006, 96)
    assert got["need_up_pct"] == pytest.approx(100 * (1 / 0.99 - 1))
    assert got["need_down_pct"] == pytest.approx(0.5 + 0.5 * got["low_code"] / 96, rel=1e-3)
    assert got["need_down_pct"] < 0.9 < 1.0 < got["need_up_pct"]
    swapped = td.budget(hot, cold, cold[96] / 1.006, 96)
    assert swapped["drift_hi_pct"] < 0 < got["drift_hi_pct"]


def test_budget_garbled():
    cold = line(2.0e9, 4e-4)
    hot = {c: f * 0.99 for c, f in cold.items()}
    with pytest.raises(ValueError):
        td.budget(cold, hot, hot[96] * 1.01, 96)          # bank B + 1 faster than B
    with pytest.raises(ValueError):
        td.budget(cold, hot, hot[96] / 1.5, 96)           # a lowest landing below the measured codes
    short = {c: f for c, f in hot.items() if c != 127}
    with pytest.raises(ValueError):
        td.budget(cold, short, hot[96] / 1.006, 96)       # no code 127 measured
