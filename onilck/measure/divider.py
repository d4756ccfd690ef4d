"""The divider run: one transient of the tank at the pull point with div2_tspc, div8 and div's loads
(bbpd, the logic's input): the divider's delay from clk_out's falling edge to div's rise, and a
frequency there (the law's error at the scanned point, for the record)."""

from __future__ import annotations

from pathlib import Path

import numpy as np

from .. import meas
from ..ngspice import Run
from . import common as c
from .common import (INJ_LOW, LOOP_CELLS, MeasurementFailed, div2_line, frequency_from_crossings, instance, last_before, read_raw,
                     subckt_ports, tank_nets, tran_lines)
from .varactor import FREQ_FROM, STEP_FREQ

DIV_TSTOP = 12e-9                               # the divider run: its div edge after 3 ns (at 9.9 to
                                                # 10.6 ns at the three corners, the next 8 ns later:
                                                # the run to 16 ns held no other), and a frequency
                                                # over the cycles after FREQ_FROM (for the record)


def divider_delay(clk_fall, q_rise, div_rise, period: float) -> np.ndarray:
    """The whole divider's delay from clk_out's falling edge to div's rise, walked back through the
    divide-by-2: the cause of each div rise is the last q rise before it (div8 responds within one q
    period, 2 tank periods), and that q rise's cause is the last clk_out fall before it (within one
    tank period)."""
    div_rise = np.asarray(div_rise, dtype=float)
    q = last_before(q_rise, div_rise)
    if ((div_rise - q) > 2 * period).any():
        raise MeasurementFailed("div rises more than a q period after the last q rise")
    c = last_before(clk_fall, q)
    if ((q - c) > period).any():
        raise MeasurementFailed("q rises more than a tank period after the last clk_out fall")
    return div_rise - c


def div_body(run: Run, bank: int, dac: int) -> str:
    """The tank at the pull point with its loads and the whole divider: div2_tspc, div8, and div
    loaded by the detector (clk low) and the logic's input; for the divider's delay and the
    frequency there. Writes div.raw."""
    d8 = subckt_ports(c.netlist_text(run, "div8"), "div8")
    lines = tank_nets(bank, dac, run.vdd) + INJ_LOW + [
        div2_line(run, "vdd"),
        instance("Xd8", "div8", d8, {"clk": "q2", "rstb": "vdd", "div": "div", "vdd": "vdd", "vss": "0"}),
        "Xpd 0 div bb bbb vdd 0 bbpd",
        "* the logic's input on div (about 5 fF)",
        "Xlgn lg div 0 0 sg13_lv_nmos w=1u l=0.13u",
        "Xlgp lg div vdd vdd sg13_lv_pmos w=2u l=0.13u"]
    return "\n".join(lines + tran_lines(STEP_FREQ, DIV_TSTOP, "div.raw v(outp) v(outn) v(clk_out) v(q2) v(div)"))


def reduce_div(path: Path, vdd: float) -> dict:
    """From the divider run: the frequency (as reduce_freq) and the whole divider's delay, over the
    div edges after 3 ns (the divider's start-up)."""
    r = read_raw(path, ["v(outp)", "v(outn)", "v(clk_out)", "v(q2)", "v(div)"])
    t = r["time"]
    rise = meas.crossings(t, r["v(outp)"] - r["v(outn)"], 0.0, "rise")
    f = frequency_from_crossings(rise, FREQ_FROM)
    div_rise = meas.crossings(t, r["v(div)"], vdd / 2, "rise")
    div_rise = div_rise[div_rise >= 3e-9]
    if div_rise.size < 1:
        raise MeasurementFailed("the divider run holds no div edge after its start-up")
    d_div = divider_delay(meas.crossings(t, r["v(clk_out)"], vdd / 2, "fall"),
                          meas.crossings(t, r["v(q2)"], vdd / 2, "rise"), div_rise, 1 / f)
    if np.ptp(d_div) > 0.02 / f:
        raise MeasurementFailed(f"the divider's delay varies by {np.ptp(d_div):.3g} s between edges")
    return {"f_hz": f, "d_div_s": float(np.mean(d_div)), "div_edges": int(div_rise.size)}


def measure(run: Run, point: tuple[int, int], tag: str = "") -> dict:
    """The divider run at the point (bank, DAC) in the run's folder divTAG/, reduced (reduce_div)."""
    sub = c.sub_run(run, "div" + tag)
    (sub.folder / "div.raw").unlink(missing_ok=True)
    sub.simulate("div", div_body(run, *point), levels=["osc"], cells=LOOP_CELLS)
    return reduce_div(sub.folder / "div.raw", run.vdd)
