"""onilck/drift.py: the heating and cooling margins from stated frequencies, the search's landing
walk, the worst of two banks in both orders, and the budget over a stated tank; garbled input
fails. onilck.ngspice.header_at: a corner header at another temperature and supply."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from onilck import drift  # noqa: E402
from onilck.model import F0  # noqa: E402
from onilck.ngspice import SimulationFailed, header_at  # noqa: E402


def test_margin_up_known_answer_and_sign():
    # calibrated at 2.000 GHz at S at 0 C; code 126 reaches 2.002 GHz at 100 C: 0.1 % to spare
    assert drift.margin_up_pct(2.002e9, 2.000e9) == pytest.approx(0.1)
    # short of it: negative, and not half or twice the shortfall
    assert drift.margin_up_pct(1.999e9, 2.000e9) == pytest.approx(-0.05)


def test_margin_down_known_answer_and_window():
    # bank B + 1 at S at 100 C 1/256 above 2 GHz (dropped): F0 = 2 GHz; code 1 at 0 C 1.99 GHz: 0.5 %
    f_next = 2e9 * (1 + 1 / 256)
    assert drift.margin_down_pct(1.99e9, f_next) == pytest.approx(0.5)
    # code 1 above the target at 0 C: negative
    assert drift.margin_down_pct(2.004e9, f_next) == pytest.approx(-0.2)
    # the window enters as 1/W: a window of 128 moves F0 to 2 GHz (1 + 1/256) / (1 + 1/128)
    assert drift.margin_down_pct(1.99e9, f_next, window=128) == pytest.approx(
        100 * (1 - 1.99e9 * (1 + 1 / 128) / f_next))


@pytest.mark.parametrize("args", [(0.0, 2e9), (2e9, -1.0), (float("nan"), 2e9), ("2e9", 2e9)])
def test_margins_refuse_garbled_frequencies(args):
    with pytest.raises(ValueError):
        drift.margin_up_pct(*args)
    with pytest.raises(ValueError):
        drift.margin_down_pct(*args)


def bank_curve(f_bank0=2.2e9, step=0.005):
    """A stated bank: f falls by `step` a code from f_bank0 at code 0."""
    return lambda b: f_bank0 / (1 + step) ** b


def test_landing_walk_finds_the_rule_bank_from_either_side():
    f = bank_curve()
    want = max(b for b in range(64) if f(b) >= F0)        # 19 for these figures
    assert f(want) >= F0 > f(want + 1)
    for start in (0, 5, 32, 63):
        assert drift.landing(f, F0, start) == want
    # a wrong guess of the step only costs runs
    assert drift.landing(f, F0, 40, step=0.02) == want
    # a bank exactly at the target is kept (at or above)
    exact = lambda b: F0 * (1.005 ** (want - b))
    assert drift.landing(exact, F0, 32) == want


def test_landing_fails_out_of_range_or_not_falling():
    with pytest.raises(ValueError):
        drift.landing(bank_curve(1.9e9), F0, 32)               # every bank below the target
    with pytest.raises(ValueError):
        drift.landing(bank_curve(2.6e9, 0.001), F0, 32)        # bank 63 still above it
    with pytest.raises(ValueError):
        drift.landing(lambda b: 2.0e9 + 1e6 * b, F0, 32)       # rising with the code
    with pytest.raises(ValueError):
        drift.landing(bank_curve(), F0, 64)                    # no such start bank


def test_worst_picks_the_least_in_both_orders():
    assert drift.worst({30: 0.2, 31: -0.1}) == (31, -0.1)
    assert drift.worst({30: -0.1, 31: 0.2}) == (30, -0.1)
    with pytest.raises(ValueError):
        drift.worst({})


class StatedTank:
    """f(temp, bank, code): banks a step of 0.5 % apart, the DAC 0.03 % a code about code 96 at
    0 C, and a fall of `fall` from 0 to 100 C at every code; counts the points asked."""

    def __init__(self, fall=0.012, per_code=0.0003, f_b20_s=2.003e9):
        self.fall, self.per_code, self.f_b20_s = fall, per_code, f_b20_s
        self.asked = []

    def __call__(self, temp, bank, code):
        self.asked.append((temp, bank, code))
        f = self.f_b20_s / 1.005 ** (bank - 20) * (1 + self.per_code * (code - 96))
        return f * (1 - self.fall * temp / 100)


def test_budget_on_a_stated_tank():
    tank = StatedTank()
    got = drift.budget(tank, 96, 32)
    assert got["landing_bank_0c"] == 20                        # 2.003 GHz at S; bank 21 below F0
    # heated: code 126 reaches (1 + 30 * 0.0003) (1 - 0.012) of the calibration: -0.3 %
    up = 100 * ((1 + 30 * 0.0003) * (1 - 0.012) - 1)
    assert got["margin_up_b20_pct"] == pytest.approx(up)
    assert got["margin_up_b21_pct"] == pytest.approx(up)      # the same shape at every bank
    assert got["margin_up_pct"] == pytest.approx(up)
    # at 100 C the search lands 3 banks lower (1.2 % of fall over 0.5 % steps: 2.003 (0.988) (1.005)^3)
    assert got["landing_bank_100c"] == 17
    b = got["landing_bank_100c"]
    f_next = tank(100.0, b + 1, 96)
    down = 100 * (1 - tank(0.0, b, 1) * (1 + 1 / 256) / f_next)
    assert got[f"margin_down_b{b}_pct"] == pytest.approx(down)
    assert got["margin_down_pct"] == pytest.approx(min(down, got[f"margin_down_b{b - 1}_pct"]))
    # heating's two banks and cooling's two, each judged with its own frequencies
    assert {(100.0, 20, 126), (100.0, 21, 126), (0.0, b, 1), (0.0, b - 1, 1)} <= set(tank.asked)


def test_budget_refuses_a_search_code_at_the_rails():
    for s in (0, 126, 127):
        with pytest.raises(ValueError):
            drift.budget(StatedTank(), s, 32)


def test_header_at_replaces_temperature_and_supply(tmp_path):
    base = tmp_path / "corner.spice"
    base.write_text(".lib x mos_ff\n.temp 0\n.param vdd=1.26\n.param coil_q=12\n")
    text = header_at(base, tmp_path / "h", temp=100.0, vdd=1.14).read_text()
    assert ".temp 100\n" in text and ".param vdd=1.14\n" in text and ".param coil_q=12" in text
    assert ".temp 0\n" not in text and "vdd=1.26" not in text
    text = header_at(base, tmp_path / "h", temp=27.0).read_text()     # the supply as it was
    assert ".temp 27\n" in text and ".param vdd=1.26\n" in text
    for bad in (".lib x mos_ff\n.param vdd=1.2\n", ".temp 0\n.temp 27\n.param vdd=1.2\n"):
        base.write_text(bad)
        with pytest.raises(SimulationFailed):
            header_at(base, tmp_path / "h", temp=0.0)
    base.write_text(".temp 0\n")                                      # no supply line to replace
    with pytest.raises(SimulationFailed):
        header_at(base, tmp_path / "h", vdd=1.14)
    base.write_text(".temp 0\n.param vdd=1.2\n")
    with pytest.raises(SimulationFailed):
        header_at(base, tmp_path / "h", vdd=12.0)
