"""Icarus unit test of rtl/drift_track.sv (bench tests/rtl/tb_drift_track.sv).

Compiles with iverilog -g2012 and runs vvp. Fails, never skips, when Icarus is missing, when the
compile fails, when any check of the bench fails, or when the bench's closing line is absent.
"""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def _run_bench(tmp_path: Path) -> tuple[int, str]:
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog (iverilog, vvp) is not installed: the RTL test cannot run"
    out = tmp_path / "tb_drift_track.vvp"
    cmd = [iverilog, "-g2012", "-Wall", "-o", str(out),
           str(ROOT / "tests/rtl/tb_drift_track.sv"), str(ROOT / "rtl/drift_track.sv")]
    comp = subprocess.run(cmd, capture_output=True, text=True, timeout=120)
    assert comp.returncode == 0, f"iverilog failed:\n{comp.stdout}{comp.stderr}"
    sim = subprocess.run([vvp, "-n", str(out)], capture_output=True, text=True, timeout=120)
    return sim.returncode, sim.stdout + sim.stderr


def test_drift_track_unit(tmp_path):
    rc, log = _run_bench(tmp_path)
    m = re.search(r"^tb_drift_track: (\d+) passed, (\d+) failed$", log, re.M)
    assert m, f"no closing line from the bench:\n{log}"
    assert int(m[2]) == 0 and rc == 0, log
    assert int(m[1]) >= 20, f"too few checks ran:\n{log}"
    assert "FAIL" not in log, log
