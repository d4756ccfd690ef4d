"""The closed-loop deck of onilck on transistors, its run and its lock figures.

The deck holds circuits/onilck.sp (every analog block as transistors), the reference as a source
with 100 ps edges behind a kit resistor, the 0.5 pF distribution load (cap_cmim) on clk_out, the
supply, and the logic that acts during the run (the drift tracker, rtl/drift_track.sv, in Icarus
through d_cosim) with its bridges' thresholds, delays and edges set. The bank and the initial DAC
code are the logic's presets (plusargs). The run starts from preset voltages: the tank at a known
amplitude and phase, so the first reference edges meet a phase error, and the divider in the state
that puts div's edge at the detector's sampling edge once locked.
"""

from __future__ import annotations

import dataclasses
import math
import os
import re
from pathlib import Path

from . import meas, raw
from .ngspice import ROOT, Run
from .tank import Preset

F_REF = 125e6
T_REF = 1 / F_REF
CYCLES = 26            # reference cycles in a loop run: the pull-in (about 10) and the 16 of the figures
LAST = 16              # the cycles the lock figures are taken over
TSTEP_MAX = 2.5e-12    # 200 steps a 2 GHz cycle
VVP = ROOT / "build" / "cosim" / "loop_logic.vvp"


def _bits(value: int, width: int) -> list[int]:
    return [(value >> k) & 1 for k in reversed(range(width))]


def body(run: Run, preset: Preset, cycles: int, ic: dict[str, float], hold: bool = False,
         t_ref0: float = 1e-9) -> str:
    """The deck's body for onilck's loop at this run's corner; the reference's first rising edge
    starts at t_ref0."""
    vdd = run.vdd
    tstop = cycles * T_REF + t_ref0
    vvp = run.folder / "loop_logic.vvp"    # ngspice lowers the case of sim_args: a link in the run folder
    if not VVP.is_file():
        raise FileNotFoundError(f"{VVP.relative_to(ROOT)} is missing: run `make cosim` first")
    vvp.unlink(missing_ok=True)
    vvp.symlink_to(VVP)
    ics = " ".join(f"v({node})={value:.6g}" for node, value in ic.items())
    plus = f'"+bank={preset.bank}" "+dac_init={preset.dac}" "+inj_en=1" "+hold={int(hold)}"'
    return f"""
* supply and the reference: 125 MHz, 100 ps edges, behind a kit resistor of about 50 ohm
vdd vdd 0 {vdd}
vrefs refs 0 PULSE(0 {vdd} {t_ref0:.6g} 100p 100p {T_REF / 2 - 100e-12:.6g} {T_REF:.6g})
xrs refs ref 0 rppd w=4u l=0.6u
* every analog block as transistors
xtop ref bank5 bank4 bank3 bank2 bank1 bank0 d6 d5 d4 d3 d2 d1 d0 inj_en div bb clk_out vdd 0 onilck
* the distribution load: 0.5 pF of cap_cmim (1.5 fF/um2 at typical)
xload clk_out 0 cap_cmim w=18.25u l=18.25u
* the logic: drift tracking through d_cosim; its bridges' thresholds, delays and edges set here
.model abr adc_bridge(in_low={vdd / 2:.6g} in_high={vdd / 2:.6g} rise_delay=10p fall_delay=10p)
.model dbr dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2:.6g} input_load=1f t_rise=20p t_fall=20p)
* reset: a short high at 20 ps gives the logic its first event (the bank code and inj_en appear),
* its fall at 50 ps resets the drift tracker (dac = the preset), and its release at 100 ps is the
* event at which d_cosim hands the preset DAC code to the bridges (it passes an output change on at
* the next input event: with the release at 1 ns the DAC sat at code 0 until then and pulled vtune
* 10 mV low, which settled through the 33 ns output filter for tens of ns)
vrst rst 0 PWL(0 0 20p 0 30p {vdd} 50p {vdd} 60p 0 100p 0 110p {vdd})
ain [ref bb rst] [dref dbb drst] abr
.model logic d_cosim simulation="ivlng" sim_args=["./loop_logic.vvp" {plus}]
alogic [dref dbb drst] [q6 q5 q4 q3 q2 q1 q0 p5 p4 p3 p2 p1 p0 qen] logic
aout [q6 q5 q4 q3 q2 q1 q0 p5 p4 p3 p2 p1 p0 qen] [d6 d5 d4 d3 d2 d1 d0 bank5 bank4 bank3 bank2 bank1 bank0 inj_en] dbr
* preset voltages: the tank at a known amplitude and phase, the divider's state
.ic {ics}
.options method=trap
.control
set num_threads=1
save v(ref) v(clk_out) i(vdd) v(div) v(bb) v(xtop.refd) v(xtop.outp) v(xtop.outn) v(xtop.vtune) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
tran {TSTEP_MAX:.4g} {tstop:.6g} 0 {TSTEP_MAX:.4g}
write loop.raw v(ref) v(clk_out) i(vdd) v(div) v(bb) v(xtop.refd) v(xtop.outp) v(xtop.outn) v(xtop.vtune) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
.endc
"""


def dac_code(r, vdd: float, t: float) -> int:
    """The DAC code the logic drives at time t, read from its bridge outputs."""
    time = r["time"]
    k = min(len(time) - 1, int(abs(time - t).argmin()))
    return sum(int(r[f"v(d{b})"][k] > vdd / 2) << b for b in range(7))


def figures(r, vdd: float, cycles: int) -> dict[str, float]:
    """wander_ps, spur_dbc and power_mw over the last LAST reference cycles of a loop run."""
    t = r["time"]
    delays = meas.phase_offsets(t, r["v(ref)"], r["v(clk_out)"], vdd / 2)
    ref_edges = meas.crossings(t, r["v(ref)"], vdd / 2, "rise")
    if len(ref_edges) < LAST + 1:
        raise ValueError(f"the run holds {len(ref_edges)} reference edges, fewer than {LAST + 1}")
    t_from = ref_edges[-(LAST + 1)]
    t_to = t_from + LAST * T_REF
    if t_to > t[-1]:
        raise ValueError(f"the window of the last {LAST} cycles ends at {t_to:.4g} s, after the run")
    return {
        "wander_ps": meas.wander_pp(delays, last=LAST) * 1e12,
        "spur_dbc": meas.spur_dbc(t, r["v(clk_out)"], F_REF, t_from, LAST),
        "power_mw": meas.power_mw(t, r["i(vdd)"], vdd, t_from, t_to),
    }


def simulate(run: Run, preset: Preset, cycles: int, name: str, hold: bool = False, t_ref0: float = 1e-9):
    """Run the loop deck in run.folder/name and return its raw data."""
    sub = dataclasses.replace(run, folder=run.folder / name)
    sub.folder.mkdir(parents=True, exist_ok=True)
    sub.simulate(name, body(sub, preset, cycles, start_ic(run, preset), hold, t_ref0))
    return raw.read(sub.folder / "loop.raw")


def start_ic(run: Run, preset: Preset) -> dict[str, float]:
    """Preset voltages. The tank: outp - outn = 50 mV held at the operating point drives the coil's
    DC resistance, so at t = 0 the tank holds an inductor current of some tens of mA and almost no
    voltage: it starts at a differential zero crossing with an amplitude of the order of its steady
    one. The bank's plates start where the preset code holds them (an on bit's at vss, an off bit's
    at vdd: they settle through 10 kohm otherwise, for tens of ns), and vtune at the DAC's output
    for the preset code as the preset measurement found it; the logic's outputs are unknown at the
    operating point and valid from its first event. The divider starts from the operating point
    (it has no reset); reference_shift finds which tank cycle its edge falls on."""
    ic = {"xtop.outp": run.vdd + 0.025, "xtop.outn": run.vdd - 0.025, "xtop.vtune": preset.vtune}
    for k in range(6):
        level = 0.0 if (preset.bank >> k) & 1 else run.vdd
        ic |= {f"xtop.xosc.xbank.a{k}": level, f"xtop.xosc.xbank.b{k}": level}
    return ic


def settled_delay(delays) -> float:
    """The delay (reference edge to clk_out) that a pulling-in run tends to: its last value plus the
    geometric rest of its last steps, from the ratio of the last two steps (a first-order pull-in)."""
    d = list(delays)
    if len(d) < 3:
        raise ValueError(f"{len(d)} delays: a pull-in needs at least 3")
    step, before = d[-1] - d[-2], d[-2] - d[-3]
    ratio = min(max(step / before, 0.0), 0.95) if before else 0.0
    return d[-1] + step * ratio / (1 - ratio)


def reference_shift(r, vdd: float, phase_error: float) -> float:
    """How much later (s) the final run's reference starts than the probe's.

    Two parts. A fine part puts the tank's free-running phase at the first reference edge
    phase_error ahead of the phase it locks to (the probe's settled delay). A whole number of tank
    periods moves the detector's sampling edge (refd) onto div's rising edge: the divider has no
    reset, so div's edge falls on whichever of the 16 tank cycles its start state gives; moving the
    reference by whole periods leaves the tank's locked edges where they are and moves refd."""
    t = r["time"]
    period = 1 / (16 * F_REF)
    delays = meas.phase_offsets(t, r["v(ref)"], r["v(clk_out)"], vdd / 2)
    fine = delays[0] - (settled_delay(delays) - phase_error)
    fine = (fine + period / 2) % period - period / 2
    refd = meas.crossings(t, r["v(xtop.refd)"], vdd / 2, "rise")
    div = meas.crossings(t, r["v(div)"], vdd / 2, "rise")
    if len(refd) < 2 or len(div) < 2:
        raise ValueError(f"the probe run holds {len(refd)} refd and {len(div)} div edges")
    apart = (div[-1] - refd[-1] + T_REF / 2) % T_REF - T_REF / 2   # within half a reference cycle
    whole = round(apart / period) * period
    return fine + whole


PROBE_CYCLES = 4
T_PROBE0 = 4.88e-9   # the probe's first reference edge; the final run's moves by the shift. Any start
                     # serves: the probe extrapolates its pull-in (settled_delay) to the settled phase
PHASE_ERROR = 30e-12  # the final run starts this far from the phase it locks to


def run_loop(run: Run, preset: Preset, cycles: int = CYCLES) -> tuple[dict, object, dict]:
    """The loop bench's runs at this corner, from the preset codes.

    A probe run (PROBE_CYCLES, drift tracker held) finds where div's rising edge falls against the
    detector's sampling edge once injection has pulled the tank in; the final run moves the
    reference by that many whole tank periods (so the detector samples the div edge that it should,
    the divider having no reset) and by PHASE_ERROR more (the start phase error), and runs CYCLES
    reference cycles with the drift tracker acting. Returns the figures, the final raw data and
    what the probe found."""
    probe = simulate(run, preset, PROBE_CYCLES, "probe", hold=True, t_ref0=T_PROBE0)
    shift = reference_shift(probe, run.vdd, PHASE_ERROR)
    t_ref0 = T_PROBE0 + shift   # at least 0.6 ns: the shift is within half a reference cycle
    final = simulate(run, preset, cycles, "loop", hold=False, t_ref0=t_ref0)
    found = {"reference_shift_ps": shift * 1e12, "t_ref0_ns": t_ref0 * 1e9}
    return figures(final, run.vdd, cycles), final, found
