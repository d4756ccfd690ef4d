"""onilck/startsweep.py: the landings over a bank step (known answers on the typical case's law), the
worst cold start of a sweep (a start that never locked counts as the run's length, in both orders),
garbled inputs, and one small sweep through the simulator (cocotb with Icarus; fails, never skips,
when a tool is missing)."""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from onilck import closedloop, model, startsweep  # noqa: E402

DAC = 96


def params():
    case = json.loads((ROOT / "tests" / "cases" / "logic_coldstart_typical.json").read_text())
    return model.Params.from_dict(case["params"])


def rule_bank(law, dac=DAC):
    return max(b for b in range(64) if law.f_hz(b, dac) >= model.F0)


def test_landings_span_one_step():
    law = params().law
    b = rule_bank(law)
    scales = startsweep.landing_scales(law, DAC, 8)
    assert len(scales) == 8 and scales == sorted(scales)
    step = law.f_hz(b, DAC) / law.f_hz(b + 1, DAC) - 1          # about 0.6 %
    for k, s in enumerate(scales):
        scaled = startsweep.scaled(params(), s).law
        # bank b lies (k + 1/2)/8 of the way from the target to a step above it; b + 1 below it
        above = scaled.f_hz(b, DAC) / model.F0 - 1
        assert above == pytest.approx((k + 0.5) / 8 * step, rel=0.02), (k, above, step)
        assert scaled.f_hz(b + 1, DAC) < model.F0 <= scaled.f_hz(b, DAC)
        assert rule_bank(scaled) == b


def test_landings_one_part_is_the_middle():
    law = params().law
    b = rule_bank(law)
    (s,) = startsweep.landing_scales(law, DAC, 1)
    assert s == pytest.approx(0.5 * (model.F0 / law.f_hz(b, DAC) + model.F0 / law.f_hz(b + 1, DAC)))


@pytest.mark.parametrize("n", [0, -3, 2.5, True, "8"])
def test_garbled_landings_fail(n):
    with pytest.raises(ValueError, match="landings"):
        startsweep.landing_scales(params().law, DAC, n)


def test_target_outside_the_range_fails():
    fast = startsweep.scaled(params(), 2.0).law        # every bank code far above the target
    with pytest.raises(ValueError, match="outside"):
        startsweep.landing_scales(fast, DAC, 8)


def test_worst_cold_start():
    a, b = {"coldstart_us": 12.5}, {"coldstart_us": 15.25}
    assert startsweep.worst_us([a, b]) == 15.25 and startsweep.worst_us([b, a]) == 15.25
    never = {"coldstart_us": None}
    run_us = startsweep.MAX_CYCLES * 8e-3                      # 5000 cycles of 8 ns: 40 us
    assert startsweep.worst_us([a, never]) == pytest.approx(run_us)
    assert startsweep.worst_us([never, a]) == pytest.approx(run_us)
    with pytest.raises(ValueError):
        startsweep.worst_us([])


def test_small_sweep_through_the_simulator(tmp_path):
    figures, record = startsweep.sweep(params(), tmp_path, DAC, [0.0, 250e-12], n_phases=2, n_landings=1)
    assert set(figures) == {"coldstart_phases_worst_us", "coldstart_landings_worst_us",
                            "coldstart_sweep_nolock", "relock_landings_worst"}
    assert figures["coldstart_sweep_nolock"] == 0
    assert 5 < figures["coldstart_phases_worst_us"] < 20 and 5 < figures["coldstart_landings_worst_us"] < 20
    assert figures["coldstart_phases_worst_us"] == max(s["coldstart_us"] for s in record["phases"])
    assert [s["seed"] for s in record["phases"]] == [1, 2]
    assert len(record["relocks"][0]["cycles"]) == 2 and 0 < figures["relock_landings_worst"] <= 40


def test_the_callers_seed_1_is_not_run_again(tmp_path):
    # the caller's own seed-1 cold start stands as the first start phase; a landing's cold start
    # is its relock run's, the same run up to the first lock as the coldstart scenario's
    given = {"coldstart_us": 17.5, "bank": 31, "dac": 90}
    figures, record = startsweep.sweep(params(), tmp_path, DAC, [0.0], n_phases=2, n_landings=1, seed1=given)
    assert record["phases"][0]["coldstart_us"] == 17.5 and record["phases"][1]["seed"] == 2
    assert not (tmp_path / "phase1").exists()
    assert figures["coldstart_phases_worst_us"] == max(17.5, record["phases"][1]["coldstart_us"])
    cold = closedloop.run(startsweep.scaled(params(), startsweep.landing_scales(params().law, DAC, 1)[0]),
                          {"kind": "coldstart", "seed": 1, "after": 32, "name": "cold"}, tmp_path / "cold")
    assert record["landings"][0]["coldstart_us"] == pytest.approx(cold["coldstart_us"])
    # the codes at the lock (the coldstart scenario reads them 32 cycles on: the DAC's dither)
    assert record["landings"][0]["bank"] == cold["bank"] and abs(record["landings"][0]["dac"] - cold["dac"]) <= 1
    never = {"coldstart_us": None, "bank": 32, "dac": 64}
    figures, _ = startsweep.sweep(params(), tmp_path / "n", DAC, [0.0], n_phases=1, n_landings=1, seed1=never)
    assert figures["coldstart_sweep_nolock"] == 1 and figures["coldstart_phases_worst_us"] == pytest.approx(40.0)
