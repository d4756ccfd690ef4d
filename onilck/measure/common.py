"""What the parameter decks share (onilck/params.py and the modules beside this one): the failure a
reduction raises, the cells' ports and the instances connected by port name (so that cells that gain
ports drop in), the tank with its real loads as the decks instantiate it, edge timing on crossing
lists, raw files read as a measurement, and a deck's sub-folder of the run."""

from __future__ import annotations

import dataclasses
import re
from pathlib import Path

import numpy as np

from .. import raw
from ..ngspice import ROOT, Run, SimulationFailed

# The cells these decks instantiate (outside signoff: circuits/CELL.sp; under signoff the netlist has all)
CAPS_CELLS = ["coil", "osc_core", "bank_inj", "varactor", "inj_pair", "dac_r2r", "bias_beta", "buf_cml2cmos",
              "div2_tspc"]
TANK_CELLS = CAPS_CELLS
LOOP_CELLS = CAPS_CELLS + ["pulse_gen", "div8", "bbpd"]


class MeasurementFailed(SimulationFailed):
    """A simulation ran but its output does not give the parameter (missing, garbled, implausible)."""


def netlist_text(run: Run, cell: str) -> str:
    if run.netlist is not None:
        return Path(run.netlist).read_text(errors="replace")
    return (ROOT / "circuits" / f"{cell}.sp").read_text(errors="replace")


def subckt_ports(text: str, cell: str) -> list[str]:
    """The port names of `.subckt cell ...` in a netlist's text (continuation lines joined,
    parameters name=value dropped), lower-cased. Raises MeasurementFailed if absent."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?im)^\s*\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", joined)
    if not match:
        raise MeasurementFailed(f"no .subckt {cell} in the netlist")
    ports = []
    for token in match[1].split():
        if "=" in token or token.lower().startswith("params:"):
            break
        ports.append(token.lower())
    if not ports:
        raise MeasurementFailed(f".subckt {cell} has no ports")
    return ports


def instance(name: str, cell: str, ports: list[str], nets: dict[str, str]) -> str:
    """One X line, each port on the net that nets names for it; a port that nets does not name is
    an error (the deck would not know what drives it)."""
    unknown = [p for p in ports if p not in nets]
    if unknown:
        raise MeasurementFailed(f"{cell} has ports {unknown} that onilck/params.py does not connect")
    return f"{name} {' '.join(nets[p] for p in ports)} {cell}"


def trim_nets(code: int) -> tuple[dict[str, str], list[str]]:
    """Nets and DC sources for pulse_gen's trim bits z4..z0 at a code (z4 the MSB)."""
    if not 0 <= code < 32:
        raise ValueError(f"trim code {code} outside 0..31")
    nets = {f"z{k}": f"zt{code}_{k}" for k in range(5)}
    sources = [f"Vzt{code}_{k} zt{code}_{k} 0 {{vdd*{(code >> k) & 1}}}" for k in range(5)]
    return nets, sources


def bits(prefix: str, code: int, width: int, vdd: float) -> list[str]:
    if not 0 <= code < 2 ** width:
        raise ValueError(f"{prefix} code {code} out of range")
    return [f"V{prefix}{k} {prefix}{k} 0 {vdd * ((code >> k) & 1):g}" for k in range(width - 1, -1, -1)]


def frequency_from_crossings(rises, t_from: float, min_cycles: int = 8) -> float:
    """Mean frequency over whole cycles between the first and last rising crossing at or after t_from."""
    r = np.asarray(rises, dtype=float)
    r = r[r >= t_from]
    if r.size - 1 < min_cycles:
        raise MeasurementFailed(f"{max(r.size - 1, 0)} whole cycles after {t_from:g} s; need {min_cycles}")
    return (r.size - 1) / (r[-1] - r[0])


def next_after(starts, ends, max_delay: float) -> np.ndarray:
    """For each time in starts, the delay to the first time in ends after it; each must lie in
    (0, max_delay], else MeasurementFailed (a missing or extra edge)."""
    s = np.asarray(starts, dtype=float)
    e = np.asarray(ends, dtype=float)
    if s.size == 0 or e.size == 0:
        raise MeasurementFailed("no edges to measure a delay between")
    k = np.searchsorted(e, s, side="right")
    if (k >= e.size).any():
        raise MeasurementFailed("an edge has no following edge")
    d = e[k] - s
    if (d <= 0).any() or (d > max_delay).any():
        raise MeasurementFailed(f"delays {d.min():.4g} to {d.max():.4g} s outside (0, {max_delay:.4g}]")
    return d


def last_before(times, events) -> np.ndarray:
    """For each event, the latest time strictly before it; MeasurementFailed if there is none."""
    t = np.asarray(times, dtype=float)
    ev = np.asarray(events, dtype=float)
    k = np.searchsorted(t, ev, side="left") - 1
    if ev.size == 0 or (k < 0).any():
        raise MeasurementFailed("an event has no earlier edge")
    return t[k]


def tank_nets(bank: int, dac: int, vdd: float) -> list[str]:
    return ["Vdd vdd 0 {vdd}", "Xbias vbn vbp vdd 0 bias_beta",
            "Xdac d6 d5 d4 d3 d2 d1 d0 vtune vdd 0 dac_r2r", *bits("d", dac, 7, vdd), *bits("bk", bank, 6, vdd),
            "Xosc outp outn bk5 bk4 bk3 bk2 bk1 bk0 inj kick vtune vbn vdd 0 osc",
            "Xbuf outp outn clk_out vdd 0 buf_cml2cmos",
            "Xload clk_out 0 cap_cmim w=18.25u l=18.25u"]


INJ_LOW = ["* the injection gates (the switch's inj, the kick's kick) held low by kit inverters",
           "XIp inj vdd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4",
           "XIn inj vdd 0 0 sg13_lv_nmos w=4u l=0.13u ng=2",
           "XKp kick vdd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4",
           "XKn kick vdd 0 0 sg13_lv_nmos w=4u l=0.13u ng=2"]


def div2_line(run: Run, rstb: str) -> str:
    d2 = subckt_ports(netlist_text(run, "div2_tspc"), "div2_tspc")
    return instance("Xd2", "div2_tspc", d2, {"clk": "clk_out", "pol": "0", "rstb": rstb, "q": "q2", "qb": "q2b",
                                             "vdd": "vdd", "vss": "0"})


def tran_lines(step: float, tstop: float, write: str) -> list[str]:
    return [".ic v(outp)={vdd+0.025} v(outn)={vdd-0.025}", ".options method=trap",
            ".control", "set num_threads=1", f"tran {step:g} {tstop:.6g} 0 {step:g}", f"write {write}", ".endc"]


def read_raw(path: Path, names) -> raw.Raw:
    try:
        return raw.read(path, list(names))
    except raw.RawError as error:
        raise MeasurementFailed(str(error)) from None


def sub_run(run: Run, name: str) -> Run:
    return dataclasses.replace(run, folder=run.folder / name)
