"""Icarus unit test of rtl/drift_track.sv (bench tests/rtl/tb_drift_track.sv, K = 4, F = 4).

Compiles with iverilog -g2012 and runs vvp. Fails, never skips, when Icarus is missing, when the
compile fails, when any check of the bench fails, or when the bench's closing line is absent.
A second test builds the same bench with the DUT's sign flipped (BB_HIGH_LOWERS_CODE = 0) and
requires it to fail: the bench can tell the loop's sign.
"""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CLOSING = r"^tb_drift_track: (\d+) passed, (\d+) failed$"


def _run_bench(tmp_path: Path, params: dict[str, int]) -> tuple[int, str]:
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog (iverilog, vvp) is not installed: the RTL test cannot run"
    out = tmp_path / "tb_drift_track.vvp"
    cmd = [iverilog, "-g2012", "-Wall", "-o", str(out)]
    cmd += [f"-Ptb_drift_track.{name}={value}" for name, value in params.items()]
    cmd += [str(ROOT / "tests/rtl/tb_drift_track.sv"), str(ROOT / "rtl/drift_track.sv")]
    comp = subprocess.run(cmd, capture_output=True, text=True, timeout=120)
    assert comp.returncode == 0, f"iverilog failed:\n{comp.stdout}{comp.stderr}"
    sim = subprocess.run([vvp, "-n", str(out)], capture_output=True, text=True, timeout=120)
    return sim.returncode, sim.stdout + sim.stderr


def test_drift_track_unit(tmp_path):
    rc, log = _run_bench(tmp_path, {"K": 4, "F": 4, "SIGN": 1})
    m = re.search(CLOSING, log, re.M)
    assert m, f"no closing line from the bench:\n{log}"
    assert int(m[2]) == 0 and rc == 0, log
    assert int(m[1]) >= 50, f"too few checks ran:\n{log}"
    assert "FAIL" not in log, log


def test_drift_track_wrong_sign_fails(tmp_path):
    rc, log = _run_bench(tmp_path, {"K": 4, "F": 4, "SIGN": 0})
    m = re.search(CLOSING, log, re.M)
    assert m, f"no closing line from the bench:\n{log}"
    assert rc != 0 and int(m[2]) >= 10, f"the bench passed with the loop's sign flipped:\n{log}"


END_CLOSING = r"^tb_drift_end: (\d+) passed, (\d+) failed$"


def test_drift_track_gear_clamp_and_at_end(tmp_path):
    """tests/rtl/tb_drift_end.sv (F = 8, as onilck_ctrl): every gain_step steps the code, 15 like
    14 (no step of zero), by decisions and by nudge; at_end is 1 at code 0 and at 127 + 255/256
    only (not where dac already dithers to 127, nor at 127.0)."""
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog (iverilog, vvp) is not installed: the RTL test cannot run"
    out = tmp_path / "tb_drift_end.vvp"
    comp = subprocess.run([iverilog, "-g2012", "-Wall", "-o", str(out),
                           str(ROOT / "tests/rtl/tb_drift_end.sv"), str(ROOT / "rtl/drift_track.sv")],
                          capture_output=True, text=True, timeout=120)
    assert comp.returncode == 0, f"iverilog failed:\n{comp.stdout}{comp.stderr}"
    sim = subprocess.run([vvp, "-n", str(out)], capture_output=True, text=True, timeout=120)
    log = sim.stdout + sim.stderr
    m = re.search(END_CLOSING, log, re.M)
    assert m, f"no closing line from the bench:\n{log}"
    assert int(m[2]) == 0 and sim.returncode == 0 and "FAIL" not in log, log
    assert int(m[1]) >= 90, f"too few checks ran:\n{log}"
