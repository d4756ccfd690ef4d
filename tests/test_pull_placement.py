"""The pulsed runs' .control script (onilck/params.py placement_control, which pulsed_body writes):
its deck text, its refusals of missing or garbled input, and one ngspice run of it on a circuit of
ideal elements (no kit models): a 2 GHz differential sine for the tank, the reference through an RC
for inj, so that every pulse's landing is a known answer.

The run must place each pulse's centre at its target phase after the sine's rising zero crossing,
add no breakpoint at its stops (no accepted time point on a stop's time: ngspice makes a
`stop when time > t` a breakpoint at t, notes/model-pull-scan-range.md), and end by its last stop
just past tstop, short of tran's own stop."""

import math
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np
import pytest

from onilck import meas, raw
from onilck import params as P
from onilck.measure import common as mcommon
from onilck.measure import pull as mpull

PER = 500e-12
VDD = 1.2


def end_of(pulses: int, per: float = PER) -> float:
    """The end run_pull gives a run of `pulses` (run_end)."""
    return mpull.run_end(pulses, per)


def test_a_run_ends_a_slack_after_its_pulses_spacings():
    # 7 pulses 500 ps periods: 5 ns, 7 x 16.5 x 0.5 ns and 1 ns
    assert mpull.run_end(7, 500e-12) == pytest.approx(5e-9 + 57.75e-9 + 1e-9, rel=1e-12)
    assert mpull.run_end(8, 500e-12) - mpull.run_end(7, 500e-12) == pytest.approx(8.25e-9, rel=1e-9)
    assert mpull.run_end(6, 1e-9) - mpull.T_FIRST == pytest.approx(2 * (mpull.run_end(6, 500e-12) - mpull.T_FIRST)
                                                                   - mpull.RUN_SLACK_S, rel=1e-12)


def test_every_stop_is_on_the_run_clock_and_the_run_ends_at_a_stop():
    targets = [100e-12, 150e-12, 200e-12]
    end = end_of(3)
    ctl = mpull.placement_control(targets, PER, end, VDD, dpc0=1.5e-9)
    text = "\n".join(ctl)
    stops = [line.strip() for line in ctl if line.strip().startswith("stop ")]
    assert stops == ["stop when v(run_t) > 4.7e-09", "stop when v(run_t) > $&const.tnext"]
    assert "time >" not in text.replace("time[", "")
    # tran's stop END_MARGIN_S past the end, which the last stop takes
    tran = [line for line in ctl if line.startswith("tran ")]
    assert len(tran) == 1
    step, tstop = (float(x) for x in tran[0].split()[1:3])
    assert step == mpull.STEP_PULL == 5e-12
    assert tstop == pytest.approx(end + mpull.END_MARGIN_S, rel=1e-5)
    assert f"    let const.tnext = {end:.6g}" in ctl
    assert ctl.index(f"  if const.k > {len(targets) - 2}") < ctl.index(f"    let const.tnext = {end:.6g}")
    assert [float(re.search(r"= (\S+)$", line)[1]) for line in ctl if line.startswith("let tgt[")] == \
        pytest.approx(targets, rel=1e-5)
    assert "let dpc = 1.5e-09" in ctl and "let dpci = 1.5e-09" in ctl
    assert mpull.RUN_CLOCK.split()[1:3] == ["run_t", "0"] and "PWL(0 0 1 1)" in mpull.RUN_CLOCK
    assert ctl[-2].startswith("write pull.raw") and ctl[-1] == ".endc"


def test_the_pulsed_deck_carries_the_run_clock():
    class R:
        vdd = VDD
    import unittest.mock as um
    ports = (".subckt pulse_gen ref inj_en div_rst inj refd div_rstb z4 z3 z2 z1 z0 vdd vss\n.ends\n"
             ".subckt div2_tspc clk rstb q qb vdd vss\n.ends")
    with um.patch.object(mcommon, "netlist_text", return_value=ports):
        body = mpull.pulsed_body(R(), 32, 94, [10e-12, 20e-12], PER, 70e-9, 300e-12)
    lines = body.splitlines()
    assert mpull.RUN_CLOCK in lines
    assert lines.index(mpull.RUN_CLOCK) < lines.index(".control")
    assert "stop when time" not in body
    assert "Vrefs refs 0 PWL(0 1.2 1n 1.2 1.1n 0 7.2e-08 0)" in lines


@pytest.mark.parametrize("bad", [
    dict(targets_s=[]), dict(targets_s=None), dict(targets_s=[1e-12, float("nan")]), dict(targets_s=["x"]),
    dict(period_est=0.0), dict(period_est=float("inf")), dict(period_est=None), dict(tstop=-1.0),
    dict(tstop=float("nan")), dict(vdd=0.0), dict(dpc0=float("nan")),
    dict(tstop=mpull.T_FIRST + 2 * (mpull.SPACING + 1) * PER)])       # three pulses cannot end there
def test_missing_or_garbled_input_fails(bad):
    args = dict(targets_s=[100e-12, 150e-12, 200e-12], period_est=PER, tstop=end_of(3), vdd=VDD, dpc0=None)
    args.update(bad)
    with pytest.raises(P.MeasurementFailed):
        mpull.placement_control(**args)


# ---- one ngspice run of the script ------------------------------------------------------------

TAU = 50e-12     # the RC from ref to inj


def ideal_deck(targets, dpc0, end, relative=False) -> str:
    """The script on ideal elements: outp - outn = 0.6 sin(2 pi t / PER) (rising zero crossings
    at whole periods), ref through 50 ohm and 10 fF, inj = ref through an RC of TAU (its 3 ns pulse
    centred about 1.5 ns after ref's edge)."""
    lines = ["* the pulsed runs' control script on ideal elements",
             f"Voutp outp 0 SIN({VDD / 2} 0.3 {1 / PER:g})",
             f"Voutn outn 0 SIN({VDD / 2} -0.3 {1 / PER:g})",
             f"Vrefs refs 0 PWL(0 {VDD} 1n {VDD} 1.1n 0 {end + mpull.END_MARGIN_S + 1e-9:.6g} 0)",
             "Rrs refs ref 50", "Cref ref 0 10f",
             f"Rinj ref inj {TAU / 10e-15:g}", "Cinj inj 0 10f",
             mpull.RUN_CLOCK, ".options method=trap"]
    ctl = mpull.placement_control(targets, PER, end, VDD, dpc0, relative,
                              write="pull.raw v(outp) v(outn) v(inj) v(ref)")
    return "\n".join(lines + ctl + [".end"])


@pytest.fixture(scope="module")
def ideal_run():
    assert shutil.which("ngspice"), "ngspice is not installed: the placement script cannot be run"
    targets = [100e-12, 160e-12, 220e-12, 280e-12, 340e-12, 400e-12]
    end = end_of(len(targets))
    folder = Path(tempfile.mkdtemp())
    try:
        (folder / "pull.sp").write_text(ideal_deck(targets, 1.5e-9, end))
        env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))      # no user init: ideal elements only
        done = subprocess.run(["ngspice", "-b", "pull.sp"], cwd=folder, env=env, capture_output=True,
                              text=True, timeout=300)
        log = done.stdout + done.stderr
        assert done.returncode == 0, log[-600:]
        assert not re.search(r"(?i)timestep too small|error", log), log[-600:]
        r = raw.read(folder / "pull.raw", ["v(outp)", "v(outn)", "v(inj)", "v(ref)"])
    finally:
        shutil.rmtree(folder)
    return targets, end, log, r


def test_the_ideal_run_places_every_pulse_on_its_target(ideal_run):
    targets, end, log, r = ideal_run
    t = r["time"]
    ref = meas.crossings(t, r["v(ref)"], VDD / 2, "rise")
    up = meas.crossings(t, r["v(inj)"], VDD / 2, "rise")
    down = meas.crossings(t, r["v(inj)"], VDD / 2, "fall")
    assert ref.size == up.size == len(targets) == len(re.findall(r"(?m)^placed \d+ at", log))
    down = down[down > up[0]]
    centres = (up + down[:up.size]) / 2
    phase = centres % PER
    placed = np.array([float(x) for x in re.findall(r"(?m)^placed \d+ at (\S+)", log)])
    # the edge is placed at the PWL's start, tr; ref crosses vdd/2 half its 100 ps ramp later (the
    # placement's fixed offset, which _run_pull measures on the coarse run and takes off)
    offset = ref - placed
    assert offset == pytest.approx(np.full(len(targets), 50.5e-12), abs=1e-12)
    # pulse 0 is placed with dpc0 = 1.5 ns, the others with the delay measured on the pulse before
    delay = centres - ref
    assert np.ptp(delay) < 0.2e-12 and 1.5e-9 < delay[0] < 1.5e-9 + 2 * TAU
    assert phase[0] == pytest.approx(targets[0] + offset[0] + delay[0] - 1.5e-9, abs=0.5e-12)
    assert phase[1:] == pytest.approx(np.array(targets[1:]) + offset[1:], abs=0.5e-12)
    # about SPACING periods apart
    assert np.diff(ref) / PER == pytest.approx(np.full(len(targets) - 1, mpull.SPACING + 0.5), abs=1.0)
    # what run_end rests on: the first edge placed within a period after T_FIRST - 0.1 ns, the next
    # ones 15.5 to 16.5 periods apart
    assert mpull.T_FIRST - 0.1e-9 <= placed[0] < mpull.T_FIRST - 0.1e-9 + PER
    assert ((np.diff(placed) >= (mpull.SPACING - 0.5) * PER - 1e-13) &
            (np.diff(placed) < (mpull.SPACING + 0.5) * PER)).all()


def test_the_ideal_run_has_no_breakpoint_at_its_stops_and_ends_at_its_last(ideal_run):
    targets, end, log, r = ideal_run
    t = r["time"]
    placed = [float(x) for x in re.findall(r"(?m)^placed \d+ at (\S+)", log)]
    pers = [float(x) for x in re.findall(r"(?m)^placed \d+ at \S+ period (\S+)", log)]
    stops = [mpull.T_FIRST - 0.3e-9] + [tr + (mpull.SPACING - 0.5) * per - 0.2e-9 for tr, per in zip(placed[:-1], pers[:-1])]
    assert len(stops) == len(targets)
    for s in stops:
        # the run passes each stop on its own full steps: a breakpoint at the stop would land a
        # shortened step on it and restart from there at a tenth of a step
        near = (t > s - 20e-12) & (t < s + 20e-12)
        assert near.sum() >= 7, s
        assert np.diff(t[near]) == pytest.approx(np.full(near.sum() - 1, mpull.STEP_PULL), rel=1e-6), s
    # nor anywhere else after the initial PWL's corners at 1 and 1.1 ns: not at the placed edges'
    # corners (alter leaves the source's breakpoints as they were) nor at the end
    late = t[t > 1.2e-9]
    assert np.diff(late) == pytest.approx(np.full(late.size - 1, mpull.STEP_PULL), rel=1e-6)
    # the run ends at the first point past the end, short of tran's own stop
    assert end < t[-1] <= end + mpull.STEP_PULL * (1 + 1e-6)
    assert t[-1] < end + mpull.END_MARGIN_S
