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
CYCLES = 40            # reference cycles in a loop run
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
vrst rst 0 PWL(0 0 5n 0 5.02n {vdd})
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
        t_from, t_to = ref_edges[-(LAST + 2)], ref_edges[-(LAST + 2)] + LAST * T_REF
    return {
        "wander_ps": meas.wander_pp(delays, last=LAST) * 1e12,
        "spur_dbc": meas.spur_dbc(t, r["v(clk_out)"], F_REF, t_from, LAST),
        "power_mw": meas.power_mw(t, r["i(vdd)"], vdd, t_from, t_to),
    }


def simulate(run: Run, preset: Preset, cycles: int, name: str, hold: bool = False, t_ref0: float = 1e-9):
    """Run the loop deck in run.folder/name and return its raw data."""
    sub = dataclasses.replace(run, folder=run.folder / name)
    sub.folder.mkdir(parents=True, exist_ok=True)
    sub.simulate(name, body(sub, preset, cycles, start_ic(run), hold, t_ref0))
    return raw.read(sub.folder / "loop.raw")


def start_ic(run: Run) -> dict[str, float]:
    """Preset voltages. The tank: outp - outn = 50 mV held at the operating point drives the coil's
    DC resistance, so at t = 0 the tank holds an inductor current of some tens of mA and almost no
    voltage: it starts at a differential zero crossing with an amplitude of the order of its steady
    one. The divider's storage nodes start in a known state (DIVIDER_IC)."""
    return {"xtop.outp": run.vdd + 0.025, "xtop.outn": run.vdd - 0.025} | {
        node: run.vdd * level for node, level in DIVIDER_IC.items()}


# The divider's state at t = 0 (node: level as a share of vdd), so that its latches do not start at
# their metastable point.
DIVIDER_IC: dict[str, float] = {}


def slot_shift(r, vdd: float) -> float:
    """The whole number of tank periods (in s) by which the reference must move so that, once
    locked, the detector's sampling edge (refd) meets div's rising edge: from a probe run, the
    offset of the last div edge from the refd edge nearest it."""
    t = r["time"]
    refd = meas.crossings(t, r["v(xtop.refd)"], vdd / 2, "rise")
    div = meas.crossings(t, r["v(div)"], vdd / 2, "rise")
    if len(refd) < 2 or len(div) < 2:
        raise ValueError(f"the probe run holds {len(refd)} refd and {len(div)} div edges")
    last = div[-1]
    nearest = refd[abs(refd - last).argmin()]
    period = 1 / (16 * F_REF)
    return round((last - nearest) / period) * period
