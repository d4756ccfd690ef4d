"""d_cosim plumbing: builds build/cosim/loop_logic.vvp (benches/cosim/build.sh: onilck_ctrl in its
d_cosim wrapper) and runs benches/cosim/smoke.sp in ngspice, which drives the logic through Icarus
(ivlng) with a clock, div, a decision and the loop deck's reset, and checks the plusarg presets, the
reset outputs, div_rst's release and the code's steps. Fails, never skips, when ngspice or Icarus is
missing."""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_cosim_smoke():
    assert shutil.which("ngspice"), "ngspice is not installed: the d_cosim test cannot run"
    build = subprocess.run(["bash", "benches/cosim/build.sh"], cwd=ROOT, capture_output=True,
                           text=True, timeout=120)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["ngspice", "-b", "benches/cosim/smoke.sp"], cwd=ROOT, capture_output=True,
                         text=True, timeout=300)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    got = {m[1]: float(m[2]) for m in re.finditer(r"^(\w+)\s*=\s*(\S+)", log, re.M)}
    # Before the first edge the wrapper shows the presets (benches/cosim/loop_logic.sv, from rst_n's
    # first rise): bank, DAC, pol (+pol=1), divider held, injection on; pol stays 1 from the first
    # edge on (track_start takes the POL register's value bit), the last bit of the output vector. The first edge (1 ns) takes track_start
    # (written by the wrapper's own pulses at rst_n's rise): presets, injection on, div_rst released,
    # 200 ps later (d_cosim's delay). bb = 1 from the edge at 9 ns lowers the code by 1/16 LSB every 4
    # decisions: after 64 decisions (the edge at 513 ns) it is 65 exactly, dac 65 from 521 to 553 ns.
    # 74 decisions bb = 1 in all (64 + 14/16, accumulator +2); then bb = 0: 74 decisions (the edge at
    # 1185 ns) bring it back to 66 exactly.
    want = {"code_0n5": 66, "bank_0n5": 33, "inj_en_0n5": 1.2, "div_rst_0n5": 1.2,
            "div_rst_1n1": 1.2, "inj_en_1n1": 1.2, "div_rst_1n5": 0.0, "code_1n5": 66, "bank_1n5": 33,
            "inj_en_1n5": 1.2, "code_3n": 66, "bank_3n": 33, "ztrim_3n": 20,
            "inj_en_3n": 1.2, "div_rst_3n": 0.0, "code_30n": 66, "code_530n": 65,
            "code_1200n": 66, "bank_1200n": 33, "inj_en_1200n": 1.2,
            "pol_0n5": 1.2, "pol_3n": 1.2, "pol_1200n": 1.2}
    for name, value in want.items():
        assert name in got, f"{name} missing from the log:\n{log}"
        assert abs(got[name] - value) < 0.01, f"{name} = {got[name]}, expected {value}"


def test_cosim_dac_frac():
    """+dac_frac=128 reaches the tracker's code through the DAC_FRAC register: the DAC's mean over
    16 clocks is 66.5 (66.0 if the fraction were dropped, 67 if taken as a whole LSB)."""
    assert shutil.which("ngspice"), "ngspice is not installed: the d_cosim test cannot run"
    build = subprocess.run(["bash", "benches/cosim/build.sh"], cwd=ROOT, capture_output=True,
                           text=True, timeout=120)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["ngspice", "-b", "benches/cosim/smoke_frac.sp"], cwd=ROOT,
                         capture_output=True, text=True, timeout=300)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    got = {m[1]: float(m[2]) for m in re.finditer(r"^(\w+)\s*=\s*(\S+)", log, re.M)}
    assert "code_avg" in got and "code_3n" in got, log
    assert abs(got["code_avg"] - 66.5) < 0.02, f"code_avg = {got['code_avg']}, expected 66.5"
    assert abs(got["code_3n"] - 66) < 0.01, f"code_3n = {got['code_3n']}, expected 66"
