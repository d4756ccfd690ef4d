"""Icarus unit test of rtl/bank_search.sv with rtl/freq_count.sv (bench tests/rtl/tb_bank_search.sv):
the search's landing against its rule at 16 phases of div against the count windows, on stated laws
(the three corners' rule codes and offsets, the edges of the count's resolution, the ties a fraction
of a count below a window), its failure flags and its length.

Fails, never skips, when Icarus is missing, when the compile fails, when any check of the bench fails,
or when the bench's closing line is absent. A second test plants tests/faults/logic_bank_sign.patch
(the decision's sign swapped) in a copy of the search and requires the bench to fail: the bench can
tell the decision's sign.
"""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CLOSING = r"^tb_bank_search: (\d+) passed, (\d+) failed$"
LONGEST = r"^tb_bank_search: longest search (\d+) cycles$"


def _run(tmp_path: Path, search: Path) -> tuple[int, str]:
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog (iverilog, vvp) is not installed: the RTL test cannot run"
    out = tmp_path / "tb_bank_search.vvp"
    cmd = [iverilog, "-g2012", "-Wall", "-o", str(out), str(ROOT / "tests/rtl/tb_bank_search.sv"),
           str(search), str(ROOT / "rtl/freq_count.sv"), str(ROOT / "rtl/sync2.sv")]
    comp = subprocess.run(cmd, capture_output=True, text=True, timeout=120)
    assert comp.returncode == 0, f"iverilog failed:\n{comp.stdout}{comp.stderr}"
    sim = subprocess.run([vvp, "-n", str(out)], capture_output=True, text=True, timeout=300)
    return sim.returncode, sim.stdout + sim.stderr


def test_bank_search_rule_at_every_phase(tmp_path):
    rc, log = _run(tmp_path, ROOT / "rtl/bank_search.sv")
    m = re.search(CLOSING, log, re.M)
    assert m, f"no closing line from the bench:\n{log}"
    assert int(m[2]) == 0 and rc == 0 and "FAIL" not in log, log
    assert int(m[1]) >= 400, f"too few checks ran:\n{log}"
    longest = re.search(LONGEST, log, re.M)
    assert longest and 0 < int(longest[1]) <= 1300, log


def test_bank_search_sign_fault_fails(tmp_path):
    patch = shutil.which("patch")
    assert patch, "patch is not installed: the fault cannot be planted"
    copy = tmp_path / "tree"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl/bank_search.sv", copy / "rtl/bank_search.sv")
    fault = (ROOT / "tests/faults/logic_bank_sign.patch").read_text()
    done = subprocess.run([patch, "-p1"], input=fault, cwd=copy, capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 0, f"the fault does not apply:\n{done.stdout}{done.stderr}"
    assert (copy / "rtl/bank_search.sv").read_text() != (ROOT / "rtl/bank_search.sv").read_text()
    rc, log = _run(tmp_path, copy / "rtl/bank_search.sv")
    m = re.search(CLOSING, log, re.M)
    assert m, f"no closing line from the bench:\n{log}"
    assert rc != 0 and int(m[2]) >= 50, f"the bench passed with the decision's sign swapped:\n{log}"


# ---- the cases' laws around the search's decision: tools/logic_cases.py's tie and landing scales,
# tools/dac_room.py's budget

import json  # noqa: E402
import sys  # noqa: E402

import pytest  # noqa: E402

sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT))

import dac_room  # noqa: E402
import logic_cases  # noqa: E402
from onilck import model  # noqa: E402

TYPICAL = json.loads((ROOT / "tests/cases/logic_coldstart_typical.json").read_text())["params"]


def _law(params, scale):
    p = json.loads(json.dumps(params))
    p["law"]["scale"] = p["law"].get("scale", 1.0) * scale
    return model.Params.from_dict(p).law


def test_search_window_read_from_the_search(tmp_path):
    assert logic_cases.search_window() == 256
    bad = tmp_path / "bank_search.sv"
    bad.write_text("module x; localparam int WMAX = 8; endmodule\n")
    with pytest.raises(ValueError):
        logic_cases.search_window(bad)


def test_tie_scale_puts_the_bank_a_fraction_of_a_count_from_the_window():
    dac = logic_cases.search_dac()
    for bank, counts, window in ((35, -0.15, 128), (34, 0.3, 256), (20, -2.5, 32)):
        s = logic_cases.law_tie_scale(TYPICAL, {"bank": bank, "counts": counts, "window": window}, dac)
        assert _law(TYPICAL, s).f_hz(bank, dac) == pytest.approx(model.F0 * (1 + counts / window), rel=1e-12)
    s_lo = logic_cases.law_tie_scale(TYPICAL, {"bank": 35, "counts": -0.15, "window": 128}, dac)
    s_hi = logic_cases.law_tie_scale(TYPICAL, {"bank": 35, "counts": 0.15, "window": 128}, dac)
    assert s_hi / s_lo == pytest.approx((1 + 0.15 / 128) / (1 - 0.15 / 128), rel=1e-12)   # the sign
    for bad in ({"bank": 64, "counts": 0.1, "window": 128}, {"bank": 35, "counts": 0.1, "window": 100},
                {"bank": 35, "counts": 128, "window": 128}, {"bank": 35, "counts": 0.1},
                {"bank": 35, "counts": "x", "window": 128}, [35, 0.1, 128]):
        with pytest.raises(ValueError):
            logic_cases.law_tie_scale(TYPICAL, bad, dac)
    with pytest.raises(ValueError):     # one way of scaling a case, not two
        logic_cases.case_params(TYPICAL, {"tie": {"bank": 35, "counts": -0.15, "window": 128},
                                          "landing": "lowest"})


def test_landing_in_counts_of_the_window():
    dac = logic_cases.search_dac()
    b = logic_cases.rule_bank(TYPICAL, dac)
    hi = logic_cases.law_landing_scale(TYPICAL, "highest", dac, 0.2, 256)
    lo = logic_cases.law_landing_scale(TYPICAL, "lowest", dac, 0.2, 256)
    assert _law(TYPICAL, hi).f_hz(b, dac) == pytest.approx(model.F0 * (1 + 0.2 / 256), rel=1e-12)
    assert _law(TYPICAL, lo).f_hz(b + 1, dac) == pytest.approx(model.F0 * (1 + 0.8 / 256), rel=1e-12)
    assert logic_cases.law_landing_scale(TYPICAL, "highest", dac, 0.2, 128) > hi      # the window's size
    for counts in (0, 1, 1.5, -0.2, "0.2"):
        with pytest.raises(ValueError):
            logic_cases.law_landing_scale(TYPICAL, "highest", dac, counts, 256)
    with pytest.raises(ValueError):
        logic_cases.case_params(TYPICAL, {"landing_counts": 0.2})                      # no landing
    case = {"landing": "lowest", "landing_counts": 0.2}
    out = logic_cases.case_params(TYPICAL, case)
    assert case["law_scale_from_landing"] == pytest.approx(lo, rel=1e-12)
    assert out["law"]["scale"] == pytest.approx(TYPICAL["law"].get("scale", 1.0) * lo, rel=1e-12)


def test_dac_room_budget():
    dac = logic_cases.search_dac()
    r = dac_room.room(TYPICAL, dac, 256)
    assert r["need_up"] == pytest.approx(1 / (1 - 0.00735) - 1, rel=1e-12)      # 0.7404 %
    assert r["need_down"] == pytest.approx(1 - 1 / 1.00735, rel=1e-12)          # 0.7296 %
    law = model.Params.from_dict(TYPICAL).law
    b = r["bank"]
    assert b == logic_cases.rule_bank(TYPICAL, dac)
    assert r["up"] == pytest.approx(law.f_hz(b, 127) / law.f_hz(b, dac) - 1, rel=1e-12)
    # the lowest landing: the DAC where the frequency is the search's code's at SEARCH_DAC less a step and 1/W
    low = (1 + 1 / 256) * (1 + r["step"])
    assert law.f_hz(b, r["lowest_dac"]) * low == pytest.approx(law.f_hz(b, dac), rel=1e-9)
    assert r["lowest_dac"] < dac
    # the 1/W the search may land above its rule, taken from the downward room
    r128 = dac_room.room(TYPICAL, dac, 128)
    f0 = law.f_hz(b, 0) / law.f_hz(b, dac) * (1 + r["step"])
    assert r["down"] - r128["down"] == pytest.approx(f0 * (1 / 128 - 1 / 256), rel=1e-9)
    assert r["down_exact"] - r["down"] == pytest.approx(f0 / 256, rel=1e-9)
    # the ends one code in: less room both ways
    r1 = dac_room.room(TYPICAL, dac, 256, top=126, bot=1)
    assert r1["up"] < r["up"] and r1["down"] < r["down"]
    assert r["margin_up"] == pytest.approx(r["up"] - r["need_up"]) and r["margin_down"] == pytest.approx(
        r["down"] - r["need_down"])
    for bad in ({"top": 96}, {"bot": 97}, {"drift": 0.0}, {"drift": "x"}, {"top": 128}):
        with pytest.raises(ValueError):
            dac_room.room(TYPICAL, dac, 256, **bad)
    with pytest.raises(ValueError):
        dac_room.room(TYPICAL, dac, 1)
    with pytest.raises(ValueError):        # the target above the bank's range at SEARCH_DAC
        dac_room.room(json.loads(json.dumps(TYPICAL, )) | {"law": dict(TYPICAL["law"], scale=0.5)}, dac, 256)


def test_dac_room_fails_on_a_missing_case(capsys):
    assert dac_room.main(["--cases", "no_such_case"]) != 0
    assert "no readable parameters" in capsys.readouterr().err
