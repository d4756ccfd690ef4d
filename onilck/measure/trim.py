"""The trim: one transient of three pulse_gen at trim codes 0, ZMID and 31 from one reference edge,
refd loaded by bbpd; ztrim_step_s = (refd(31) - refd(0)) / 31, and ref to refd at ZMID."""

from __future__ import annotations

from pathlib import Path

from .. import meas
from .. import model as m
from ..ngspice import Run
from . import common as c
from .common import MeasurementFailed, instance, next_after, read_raw, subckt_ports, trim_nets

TRIM_CODES = (0, m.ZMID, 31)
ZTRIM_PLACEHOLDER_S = 2.5e-12  # PLACEHOLDER for ztrim_step_s, used only when pulse_gen has no
# trim ports (z4..z0): 32 codes of 2.5 ps span the +-35 ps that refd's zero moved over corners.



def trim_body(run: Run) -> str:
    """Three pulse_gen at trim codes TRIM_CODES from one reference edge, each with refd loaded by the
    detector's clk (inj unloaded: refd's chain does not see it); writes trim.raw."""
    vdd = run.vdd
    pg = subckt_ports(c.netlist_text(run, "pulse_gen"), "pulse_gen")
    lines = [f"Vdd vdd 0 {vdd:g}",
             f"Vrefs refs 0 PWL(0 {vdd:g} 0.3n {vdd:g} 0.4n 0 1.5n 0 1.6n {vdd:g})",
             "Xrs refs ref 0 rppd w=4u l=0.6u", f"Vinj_en inj_en 0 {vdd:g}", "Vdiv_rst div_rst 0 0"]
    for code in TRIM_CODES:
        zn, zsrc = trim_nets(code)
        lines += zsrc + [
            instance(f"Xpg{code}", "pulse_gen", pg, {"ref": "ref", "inj_en": "inj_en", "kick_en": "0",
                                                     "inj_hold": "0", "div_rst": "div_rst", "kick": f"kick{code}",
                                                     "inj": f"inj{code}", "refd": f"refd{code}",
                                                     "div_rstb": f"drstb{code}", "vdd": "vdd", "vss": "0", **zn}),
            f"Xpd{code} refd{code} 0 bbx{code} bbbx{code} vdd 0 bbpd"]
    lines += [".options method=trap", ".control", "set num_threads=1", "tran 2.5p 3.6n 0 2.5p",
              "write trim.raw v(ref) " + " ".join(f"v(refd{c})" for c in TRIM_CODES), ".endc"]
    return "\n".join(lines)


def reduce_trim(path: Path, vdd: float, has_trim: bool = True) -> dict:
    r = read_raw(path, ["v(ref)"] + [f"v(refd{c})" for c in TRIM_CODES])
    t = r["time"]
    ref = meas.crossings(t, r["v(ref)"], vdd / 2, "rise")
    if ref.size < 1:
        raise MeasurementFailed("the trim run holds no reference edge")
    delays = {c: float(next_after(ref[:1], meas.crossings(t, r[f"v(refd{c})"], vdd / 2, "rise"), 4e-9)[0])
              for c in TRIM_CODES}
    if has_trim:
        out = trim_step(delays)
    else:
        out = {"ztrim_step_s": ZTRIM_PLACEHOLDER_S, "refd_s": delays, "trim_bow": float("nan")}
    out["d_refd_s"] = delays[m.ZMID]
    return out


def trim_step(delays: dict[int, float]) -> dict:
    """ztrim_step_s from refd's delay at codes 0, ZMID and 31: (d31 - d0) / 31; it must be positive
    (a higher code later) and the middle code within a quarter of the span of the straight line."""
    lo, mid, hi = (delays[c] for c in TRIM_CODES)
    step = (hi - lo) / (TRIM_CODES[2] - TRIM_CODES[0])
    if not step > 0:
        raise MeasurementFailed(f"refd's delay does not rise with the trim code: {delays}")
    line = lo + step * (TRIM_CODES[1] - TRIM_CODES[0])
    bow = (mid - line) / (hi - lo)
    if abs(bow) > 0.25:
        raise MeasurementFailed(f"refd's delay at code {TRIM_CODES[1]} is {bow:.0%} of the span off the line")
    return {"ztrim_step_s": step, "refd_s": delays, "trim_bow": bow}


def has_trim(run: Run) -> bool:
    """True when pulse_gen has the trim ports z4..z0."""
    return all(f"z{k}" in subckt_ports(c.netlist_text(run, "pulse_gen"), "pulse_gen") for k in range(5))


def measure(run: Run, trimmed: bool = True) -> dict:
    """The trim deck in the run's folder trim/ and its reduction (reduce_trim; trimmed False: pulse_gen
    has no trim ports, ZTRIM_PLACEHOLDER_S)."""
    sub = c.sub_run(run, "trim")
    (sub.folder / "trim.raw").unlink(missing_ok=True)
    sub.simulate("trim", trim_body(run), levels=[], cells=["pulse_gen", "bbpd"])
    return reduce_trim(sub.folder / "trim.raw", run.vdd, trimmed)
