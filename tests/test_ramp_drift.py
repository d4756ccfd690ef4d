"""The temperature ramp of the logic bench's drift cases: closedloop's drift (drift_of, ShiftedLaw's
factor: known answers, both temperature directions, garbled input), tools/logic_cases.py's
drift_scenario (a stated budget file: the fall at each code and the two sides' landings), and one
short ramp through the simulator (cocotb with Icarus; fails, never skips, when a tool is missing)."""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from onilck import closedloop, model  # noqa: E402
import logic_cases  # noqa: E402  (tools/logic_cases.py)

DRIFT = {"codes": [0, 96, 127], "fall_pct": [0.7, 1.0, 0.9], "law_temp_c": 27, "temps_c": [0, 100]}


def params():
    case = json.loads((ROOT / "tests" / "cases" / "logic_coldstart_typical.json").read_text())
    return model.Params.from_dict(case["params"])


def test_drift_factor_known_answer():
    d = closedloop.drift_of({"drift": DRIFT})
    assert d.fall(48) == pytest.approx(0.0085) and d.fall(96) == pytest.approx(0.01)
    law = closedloop.ShiftedLaw(params().law, 0.0, d)
    assert law.temp_c == 0.0                                  # the ramp's first temperature
    base = params().law.f_hz(32, 96)
    assert law.f_hz(32, 96) == pytest.approx(base * (1 + 0.01 * 0.27))      # 27 C below the law's
    law.temp_c = 100.0
    assert law.f_hz(32, 96) == pytest.approx(base * (1 - 0.01 * 0.73))
    # from 0 to 100 C the fall is the code's own, to first order
    assert 1 - (1 - 0.01 * 0.73) / (1 + 0.01 * 0.27) == pytest.approx(0.01, rel=0.01)
    cooling = closedloop.drift_of({"drift": dict(DRIFT, temps_c=[100, 0])})
    assert closedloop.ShiftedLaw(params().law, 0.0, cooling).temp_c == 100.0
    plain = closedloop.ShiftedLaw(params().law, 0.001)
    assert plain.factor(96) == 1.0 and plain.f_hz(32, 96) == pytest.approx(base * 1.001)


@pytest.mark.parametrize("bad", [
    dict(DRIFT, codes=[0, 96, 120]),                         # not up to 127
    dict(DRIFT, codes=[0, 127, 96]),                         # not rising
    dict(DRIFT, fall_pct=[0.7, 1.0]),                        # one short
    dict(DRIFT, fall_pct=[0.7, 9.0, 0.9]),                   # 9 %: no drift of this tank
    dict(DRIFT, temps_c=[0]),                                # one temperature
    dict(DRIFT, law_temp_c="hot"),
    {k: v for k, v in DRIFT.items() if k != "law_temp_c"},
])
def test_garbled_drift_fails(bad):
    with pytest.raises(ValueError, match="drift"):
        closedloop.drift_of({"drift": bad})


def budget_file(fall_at_96=0.01):
    f = []
    for t in (0.0, 100.0):
        for c in (0, 64, 96, 127):
            f0 = 2.0e9 * (1 + 4e-4 * (c - 96))
            fall = 0.007 + (fall_at_96 - 0.007) * c / 96 if c <= 96 else fall_at_96
            f.append([t, 31, c, f0 if t == 0.0 else f0 * (1 - fall)])
    return {"corner": "typical", "bank": 31, "search_dac": 96, "f_hz": f, "figures": {"low_code": 71.25}}


def test_drift_scenario_sides():
    drift, preset = logic_cases.drift_scenario(budget_file(), "heating", 27.0)
    assert drift["codes"] == [0, 64, 96, 127] and drift["temps_c"] == [0.0, 100.0]
    assert drift["fall_pct"][0] == pytest.approx(0.7) and drift["fall_pct"][2] == pytest.approx(1.0)
    assert preset == {"bank": 31, "dac": 96, "frac": 0, "free_run": True}
    drift, preset = logic_cases.drift_scenario(budget_file(), "cooling", 27.0)
    assert drift["temps_c"] == [100.0, 0.0]
    assert preset == {"bank": 31, "dac": 71, "frac": 64, "free_run": True}      # 71 + 64/256
    closedloop.drift_of({"drift": drift})                                        # a valid scenario


def test_drift_scenario_garbled():
    with pytest.raises(ValueError):
        logic_cases.drift_scenario(budget_file(), "warming", 27.0)
    bad = budget_file()
    bad["f_hz"] = [x for x in bad["f_hz"] if x[2] != 127]
    with pytest.raises(ValueError):
        logic_cases.drift_scenario(bad, "heating", 27.0)
    with pytest.raises(ValueError):
        logic_cases.drift_scenario({"bank": 31}, "heating", 27.0)


def test_short_ramp_through_the_simulator(tmp_path):
    # a 0.2 % rise of f at every code from DAC 90 (cooling) over 100000 cycles (2e-8 of f a cycle,
    # below the final gear's slew there): the tracker lowers the DAC by about the codes that cancel
    # it, and holds lock
    p = params()
    drift = {"codes": [0, 127], "fall_pct": [0.2, 0.2], "law_temp_c": 27, "temps_c": [100, 0]}
    r = closedloop.run(p, {"kind": "ramp", "seed": 1, "pol": 1, "ramp_cycles": 100000, "after": 1000,
                           "preset": {"bank": 32, "dac": 90, "frac": 0, "free_run": True}, "drift": drift,
                           "name": "ramp"}, tmp_path)
    assert r["kept_lock"], r
    code = r["dac_before"]
    law = p.law
    # the code x at which f(32, x) (1 + 0.002) = f(32, code): what cancels the rise
    want = next(c / 8 for c in range(int(code * 8), 0, -1)
                if law.f_hz(32, c / 8) * 1.002 <= law.f_hz(32, code))
    assert r["dac_after"] < code and abs(r["dac_after"] - want) < 1.5, (code, r["dac_after"], want)
