"""d_cosim plumbing: builds build/cosim/loop_logic.vvp (benches/cosim/build.sh, K = 4, F = 4) and
runs benches/cosim/smoke.sp in ngspice, which drives the logic through Icarus (ivlng) with a clock, a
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
    env = {**os.environ, "K": "4", "F": "4", "SIGN": "1"}
    build = subprocess.run(["bash", "benches/cosim/build.sh"], cwd=ROOT, capture_output=True,
                           text=True, timeout=120, env=env)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["ngspice", "-b", "benches/cosim/smoke.sp"], cwd=ROOT, capture_output=True,
                         text=True, timeout=300)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    got = {m[1]: float(m[2]) for m in re.finditer(r"^(\w+)\s*=\s*(\S+)", log, re.M)}
    # Reset loads +dac_init=66 (fraction 0) on the first clock (the clock edge at 25 ns). bb = 1
    # from the edge at 33 ns lowers the code by 1/16 LSB every K = 4 decisions: after 64 decisions
    # (the edge at 537 ns) the code is 65 exactly and dac shows 65 from 545 to 577 ns. bb = 1 for 71
    # decisions in all (code 64 + 15/16, accumulator +3); then bb = 0: 71 decisions (the edge at
    # 1161 ns) bring the code back to 66 exactly, dac = 66 from 1169 to 1201 ns.
    want = {"code_15n": 66, "code_30n": 66, "code_560n": 65, "code_1185n": 66, "bank_1200n": 33}
    for name, value in want.items():
        assert name in got, f"{name} missing from the log:\n{log}"
        assert abs(got[name] - value) < 0.01, f"{name} = {got[name]}, expected {value}"
    assert abs(got["inj_en_1200n"] - 1.2) < 0.01
