"""d_cosim plumbing: builds build/cosim/loop_logic.vvp (benches/cosim/build.sh, K = 4) and runs
benches/cosim/smoke.sp in ngspice, which drives the logic through Icarus (ivlng) with a clock, a
decision and a reset, and checks the plusarg presets and the code's steps. Fails, never skips, when
ngspice or Icarus is missing."""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_cosim_smoke():
    assert shutil.which("ngspice"), "ngspice is not installed: the d_cosim test cannot run"
    build = subprocess.run(["bash", "benches/cosim/build.sh"], cwd=ROOT, capture_output=True,
                           text=True, timeout=120, env={**os.environ, "K": "4", "SIGN": "1"})
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["ngspice", "-b", "benches/cosim/smoke.sp"], cwd=ROOT, capture_output=True,
                         text=True, timeout=300)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    got = {m[1]: float(m[2]) for m in re.finditer(r"^(\w+)\s*=\s*(\S+)", log, re.M)}
    # Reset loads +dac_init=66 on the first clock; bb = 1 for 21 counted clocks lowers the code by 5
    # (K = 4), then bb = 0 for 25 clocks raises it by 6 (the accumulator held +1).
    want = {"code_15n": 66, "code_30n": 66, "code_200n": 61, "code_400n": 67, "bank_400n": 33}
    for name, value in want.items():
        assert name in got, f"{name} missing from the log:\n{log}"
        assert abs(got[name] - value) < 0.01, f"{name} = {got[name]}, expected {value}"
    assert abs(got["inj_en_400n"] - 1.2) < 0.01
