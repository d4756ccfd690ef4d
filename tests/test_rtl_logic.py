"""The logic bench (benches/logic.py) run quickly: the register case and the case where calibration
can't succeed through the closed-loop harness (onilck/closedloop.py, cocotb with Icarus), the
bench's case evaluation on known results in both orders, and garbled inputs, which must fail.
Lint and synthesis of onilck_ctrl (Verilator -Wall, Yosys read_slang + synth, no latches).
Fails, never skips, when a tool is missing."""

import copy
import json
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import logic  # noqa: E402  (benches/logic.py)
from onilck import closedloop, model  # noqa: E402

RTL = [str(ROOT / "rtl" / f) for f in closedloop.RTL]


def test_lint_and_synthesis_clean():
    assert shutil.which("verilator") and shutil.which("yosys"), "verilator or yosys is missing"
    lint = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "onilck_ctrl", *RTL],
                          capture_output=True, text=True, timeout=120)
    assert lint.returncode == 0 and "%Warning" not in lint.stderr, lint.stderr
    syn = subprocess.run(["yosys", "-p", f"read_slang {' '.join(RTL)}; synth -top onilck_ctrl; "
                          "select -assert-none t:$dlatch t:$_DLATCH_*"], capture_output=True,
                         text=True, timeout=300)
    assert syn.returncode == 0, syn.stdout[-3000:] + syn.stderr
    assert "Build succeeded: 0 errors, 0 warnings" in syn.stdout, syn.stdout[-3000:]


def test_bench_quick_cases(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    rc = logic.main(["--only", "registers", "calfail"])
    out = capsys.readouterr().out
    assert rc == 0
    assert out.splitlines() == ["failures = 0", "cases = 2", "reset_unknowns = 0"], out


def test_evaluate_known_answers():
    checks = {"locked": True, "cal_fail": 0, "coldstart_us_max": 20.0, "offset_abs_max_ps": 5.0}
    good = {"locked": True, "cal_fail": 0, "coldstart_us": 12.0, "offset_mean_ps": -4.9}
    assert logic.evaluate(checks, good) == []
    # a factor of 2 on the time, a sign-flipped and doubled offset, a swapped flag
    assert logic.evaluate(checks, dict(good, coldstart_us=24.0))
    assert logic.evaluate(checks, dict(good, offset_mean_ps=9.8))
    assert logic.evaluate(checks, dict(good, offset_mean_ps=-9.8))
    assert logic.evaluate(checks, dict(good, locked=False))
    assert logic.evaluate(checks, dict(good, cal_fail=1))
    # relock: the worst of unequal values, in both orders
    rc = {"relock_max": 24}
    cyc = [10] * 15 + [30]
    assert logic.evaluate(rc, {"relock_cycles": cyc})
    assert logic.evaluate(rc, {"relock_cycles": cyc[::-1]})
    assert logic.evaluate(rc, {"relock_cycles": [10] * 16}) == []
    assert logic.evaluate(rc, {"relock_cycles": [10] * 15})       # fewer than 16 phases
    # the polarity checks: the final pol, the flips counted in POL_RD[6:4], both polarities seen
    assert logic.evaluate({"pol": 1}, {"pol": 1}) == []
    assert logic.evaluate({"pol": 1}, {"pol": 0})
    assert logic.evaluate({"pol": 0}, {"pol": 1})
    assert logic.evaluate({"pol_flips_min": 1}, {"pol_rd": 0x15}) == []      # one flip, pol 1
    assert logic.evaluate({"pol_flips_min": 1}, {"pol_rd": 0x05})            # no flip
    assert logic.evaluate({"pol_flips_min": 2}, {"pol_rd": 0x15})
    assert logic.evaluate({"pols_seen": [0, 1]}, {"pol_after": [0, 1, 1, 0]}) == []
    assert logic.evaluate({"pols_seen": [0, 1]}, {"pol_after": [0, 0, 0]})
    assert logic.evaluate({"pols_seen": [0, 1]}, {"pol_after": [1, 1]})
    assert logic.evaluate({"pol": 0}, {})
    # missing results and unknown checks fail
    assert logic.evaluate(checks, {"locked": True})
    assert logic.evaluate({"no_such_check": 1}, good)
    assert logic.evaluate({"flags_set": 1}, {"flags": 2})
    assert logic.evaluate({"flags_set": 1}, {"flags": 3}) == []


def test_garbled_cases_fail(tmp_path):
    case = json.loads((ROOT / "tests/cases/logic_registers.json").read_text())
    bad = tmp_path / "logic_bad.json"
    bad.write_text("{not json")
    with pytest.raises(ValueError):
        logic.load_case(bad)
    for key in ("params", "scenario", "checks"):
        c = copy.deepcopy(case)
        del c[key]
        bad.write_text(json.dumps(c))
        with pytest.raises(ValueError):
            logic.load_case(bad)
    c = copy.deepcopy(case)
    c["scenario"]["kind"] = "nonsense"
    bad.write_text(json.dumps(c))
    with pytest.raises(ValueError):
        logic.load_case(bad)
    c = copy.deepcopy(case)
    c["params"]["z0_s"] = "n/a"
    bad.write_text(json.dumps(c))
    with pytest.raises(ValueError):
        logic.load_case(bad)
    with pytest.raises((TypeError, ValueError)):
        closedloop.run({"not": "params"}, {"kind": "coldstart"}, tmp_path)
    p = model.Params.from_dict(case["params"])
    with pytest.raises(ValueError):
        closedloop.run(p, {"kind": "nonsense"}, tmp_path)


def test_harness_helpers():
    case = json.loads((ROOT / "tests/cases/logic_coldstart_typical.json").read_text())
    p = model.Params.from_dict(case["params"])
    law = closedloop.ShiftedLaw(p.law, 0.01)
    assert law.f_hz(34, 64) == pytest.approx(1.01 * p.law.f_hz(34, 64), rel=1e-12)
    k = closedloop.steepest_code(p.law, 34)
    gains = [abs(p.law.gain_hz_per_lsb(34, c)) for c in range(1, 127)]
    assert abs(p.law.gain_hz_per_lsb(34, k)) == max(gains)
    assert 60 < k < 110   # the measured tables are steepest at codes 93 to 107
    assert closedloop.nearest_bank(p.law) in range(30, 40)


def test_drift_bw_known_answers():
    # a first-order step response y[n] = 1 - (1 - a)^(n+1) is H = a / (1 - (1 - a) z^-1): its -3 dB
    # frequency is model.bandwidth_hz(a)
    n = np.arange(3000)
    for a in (0.003, 0.006):
        y = 1 - (1 - a) ** (n + 1)
        assert closedloop.drift_bw_from(y) == pytest.approx(model.bandwidth_hz(a), rel=1e-3)
    slow, fast = (closedloop.drift_bw_from(1 - (1 - a) ** (n + 1)) for a in (0.003, 0.006))
    assert 1.9 < fast / slow < 2.1                  # twice the gain, twice the bandwidth
    # the response must settle within the tolerance of the full cancellation
    y = 1 - (1 - 0.003) ** (n + 1)
    assert closedloop.drift_bw_from(1.10 * y) > closedloop.drift_bw_from(y)
    for bad in (0.5 * y, 1.3 * y, -y, y[:40], np.where(n == 7, np.nan, y)):
        with pytest.raises(ValueError):
            closedloop.drift_bw_from(bad)
    with pytest.raises(ValueError):
        closedloop.drift_bw_from("not a response")


def test_cancel_lsb_known_answers():
    case = json.loads((ROOT / "tests/cases/logic_coldstart_typical.json").read_text())
    p = model.Params.from_dict(case["params"])
    bank = closedloop.nearest_bank(p.law)
    code = closedloop.steepest_code(p.law, bank) + 0.5
    g = p.law.gain_hz_per_lsb(bank, code)
    f = p.law.f_hz(bank, code)
    for s in (2.5e-5, -2.5e-5):       # a faster tank needs a lower code (the gain is positive)
        x = closedloop.cancel_lsb(p.law, bank, code, 0.0, s)
        assert x == pytest.approx(-s * f / g, rel=0.02)
        assert p.law.f_hz(bank, code + x) * (1 + s) == pytest.approx(f, rel=1e-9)
    with pytest.raises(ValueError):
        closedloop.cancel_lsb(p.law, bank, code, 0.0, 0.5)   # beyond 8 LSB
