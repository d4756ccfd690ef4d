"""The varactor's large-signal law: len(VAR_CODES) transients of the tank at one bank, in one ngspice
process a worker (freq_chain, the DAC's bits set by alter between runs): the tank with its real loads
(bias, DAC, buffer into 0.5 pF, divide-by-2), started 50 mV apart at the operating point as
onilck/tank.py's deck is, at STEP_FREQ; the free-running frequency over the whole cycles after
FREQ_FROM, and its resolution (the two halves of that window, for the record). They give the
varactor's large-signal law at the bank the logic's bank search would end on at SEARCH_DAC
(large_signal_varactor on the caps deck's law)."""

from __future__ import annotations

import dataclasses
import math
from pathlib import Path

import numpy as np

from .. import meas
from .. import model as m
from ..ngspice import Run, Session
from . import common as c
from .caps import varactor_table
from .common import INJ_LOW, TANK_CELLS, MeasurementFailed, div2_line, frequency_from_crossings, read_raw, tank_nets, tran_lines

STEP_FREQ = 5e-12                               # as STEP_PULL: trap's frequency warping is alike
FREQ_TSTOP = 12e-9                              # frequency runs: cycles from FREQ_FROM to the end
FREQ_FROM = 6e-9
VAR_CODES = (0, 60, 78, 94, 108, 127)   # large-signal varactor points, dense where it turns and
                                        # where the calibration lands (notes/ci-budget.md)
LOOP_VAR_CODES = (0, 60, 78, 94, 108)  # the loop bench's: the model's vtune runs from code 0 up to the
                                      # search's 96 through the DAC's filter and the logic's codes
                                      # after it stay within 73 to 98 at the three corners, all within
                                      # 0 to 108, where (with the law's split shift zero, as at all
                                      # three corners) the law is VAR_CODES' to the bit. Without 60 the
                                      # law from 0 to 78 moved the cold start's first cycles and the
                                      # loop deck's start at slow (notes/bench-cost-model-loop.md)
LAW_CHECK_BANKS = ()                    # banks whose law error at DAC 64 is measured (none since
                                        # the cut of notes/ci-budget.md: a record, not a parameter)


def frequency_and_resolution(rises, t_from: float, min_cycles: int = 8) -> tuple[float, float]:
    """The mean frequency over whole cycles after t_from (frequency_from_crossings) and its
    resolution: the difference between the mean frequencies over the first and the second half of
    those cycles (by count), the amount by which the deck's frequency still moves within its window,
    so that the settled frequency is resolved no finer than that."""
    f = frequency_from_crossings(rises, t_from, min_cycles)
    r = np.asarray(rises, dtype=float)
    r = r[r >= t_from]
    mid = (r.size - 1) // 2
    first = mid / (r[mid] - r[0])
    second = (r.size - 1 - mid) / (r[-1] - r[mid])
    return f, float(abs(second - first))


def fit_scale(law: m.CapLaw, points: dict[tuple[int, int], float]) -> tuple[m.CapLaw, dict]:
    """The law's scale from transient frequencies {(bank, dac): f_hz}: the geometric mean of
    f_transient / f_law(scale 1). Returns the scaled law and each point's error (law - transient)
    as a share of the transient frequency."""
    if len(points) < 2:
        raise MeasurementFailed("the law's scale needs at least two transient frequencies")
    base = dataclasses.replace(law, scale=1.0)
    ratios = []
    for (b, d), f in points.items():
        if not (math.isfinite(f) and f > 0):
            raise MeasurementFailed(f"transient frequency at bank {b}, DAC {d} is {f}")
        ratios.append(f / base.f_hz(b, d))
    scale = float(math.exp(np.mean(np.log(ratios))))
    scaled = dataclasses.replace(law, scale=scale)
    errors = {f"{b},{d}": scaled.f_hz(b, d) / f - 1 for (b, d), f in points.items()}
    return scaled, errors


def c_var_resolution(law: m.CapLaw, f_hz: float, df_hz: float) -> float:
    """The capacitance that a frequency resolution df_hz resolves at f_hz on the law's inductance:
    C = 1 / (L (2 pi f)^2), so dC = 2 C df / f."""
    for name, v in (("frequency", f_hz), ("frequency resolution", df_hz)):
        if not (isinstance(v, (int, float)) and math.isfinite(v)):
            raise MeasurementFailed(f"the {name} is {v!r}")
    if not f_hz > 0 or df_hz < 0:
        raise MeasurementFailed(f"a frequency of {f_hz:g} Hz with a resolution of {df_hz:g} Hz")
    return 2.0 / (law.l_h * (2 * math.pi * f_hz) ** 2) * df_hz / f_hz


SPLIT_SHIFT_MAX = 0.05   # the most of the law's fixed capacitance that large_signal_varactor moves


def large_signal_varactor(law: m.CapLaw, bank: int, freqs: dict[int, float]) -> tuple[m.CapLaw, float]:
    """The law with its varactor table replaced by the large-signal one, and the capacitance moved
    between the varactor's table and the fixed part (below). At each DAC code of freqs ({code:
    transient f_hz} at one bank), the capacitance that the law's L and the small-signal fixed and
    bank capacitances leave for the varactor to give that frequency,
        c_ls(code) = 1 / (L (2 pi f)^2) - c_fixed - sum of bank's on bits,
    and scale 1: the law then gives the transient frequency exactly at those codes of that bank
    (the tank's swing averages the varactor's C-V curve, which the small-signal table does not).

    The split between the fixed part and the varactor is the small-signal one, and the tank's swing
    moves the fixed part's capacitance too (the buffer's and the switches' junctions): near the
    varactor's smallest-capacitance end c_ls can come out at or below zero (-0.23 fF, and -4.5 to
    -25 fF at the supply and temperature ends of 0 C: notes/model-varactor-near-zero.md) although the
    tank's whole capacitance is the transient's. Then the least c_ls is moved into the fixed part:
    c_fixed + min(c_ls) and the table c_ls - min(c_ls) (its least value zero). The whole capacitance at
    every code and bank, and so every frequency of the law, is unchanged. The move is bounded: more
    than SPLIT_SHIFT_MAX of the fixed capacitance is not a split's error but a frequency that the
    fixed part cannot give (MeasurementFailed), as is a missing or non-finite frequency. Returns
    (law, the capacitance moved, 0 or negative)."""
    if len(freqs) < 3:
        raise MeasurementFailed("the large-signal varactor needs at least three DAC codes")
    base = dataclasses.replace(law, scale=1.0)
    fixed = base.capacitance(bank, base.dac_codes[0]) - float(np.interp(base.dac_codes[0], base.dac_codes, base.c_var_f))
    codes, c_ls = [], []
    for code in sorted(freqs):
        f = freqs[code]
        if not (isinstance(f, (int, float)) and math.isfinite(f) and f > 0):
            raise MeasurementFailed(f"transient frequency at bank {bank}, DAC {code} is {f}")
        codes.append(int(code))
        c_ls.append(1.0 / (law.l_h * (2 * math.pi * f) ** 2) - fixed)
    shift = min(0.0, min(c_ls))
    if shift < -SPLIT_SHIFT_MAX * base.c_fixed_f:
        raise MeasurementFailed(f"the large-signal varactor capacitance falls to {shift * 1e15:.1f} fF, more "
                                f"than {SPLIT_SHIFT_MAX:.0%} of the fixed {base.c_fixed_f * 1e15:.0f} fF: "
                                f"{[round(c * 1e15, 2) for c in c_ls]} fF")
    table = varactor_table(codes, [c - shift for c in c_ls], least=0.0)
    return dataclasses.replace(base, c_fixed_f=base.c_fixed_f + shift, dac_codes=table[0],
                               c_var_f=table[1]), shift


def law_resolution(law: m.CapLaw, bank: int, resolution_hz: dict[int, float], freqs: dict) -> dict:
    """{code: the capacitance each varactor code's frequency resolution resolves} (for the record)."""
    return {str(c): c_var_resolution(law, freqs[(bank, c)], r) for c, r in resolution_hz.items()}


def freq_body(run: Run, bank: int, dac: int) -> str:
    """The tank with its real loads at one point, as onilck/tank.py's deck (inj held low by a kit
    inverter, started 50 mV apart at the operating point); writes freq.raw."""
    return "\n".join(tank_nets(bank, dac, run.vdd) + INJ_LOW + [div2_line(run, "vdd")]
                     + tran_lines(STEP_FREQ, FREQ_TSTOP, "freq.raw v(outp) v(outn)"))


def freq_chain_body(run: Run, bank: int) -> str:
    """freq_body's circuit for one ngspice process that runs a bank's frequency runs one after
    another (freq_chain): the DAC's bits on DC sources Vd6 .. Vd0 that freq_chain_commands sets with
    alter before each run; the same .ic, method and loads. No .control: the session gives the runs."""
    return "\n".join(tank_nets(bank, 0, run.vdd) + INJ_LOW + [div2_line(run, "vdd")]
                     + [".ic v(outp)={vdd+0.025} v(outn)={vdd-0.025}", ".options method=trap"])


def freq_chain_commands(dac: int, vdd: float, raw_name: str) -> list[str]:
    """One frequency run of a freq_chain_body session at DAC code dac: the bits by alter, freq_body's
    transient, its raw file (raw_name, in the session's folder), and the run's vectors destroyed."""
    if not 0 <= int(dac) < 128 or int(dac) != dac:
        raise ValueError(f"DAC code {dac!r} out of range")
    return ([f"alter vd{k} dc={vdd * ((int(dac) >> k) & 1)!r}" for k in range(6, -1, -1)]
            + [f"tran {STEP_FREQ:g} {FREQ_TSTOP:.6g} 0 {STEP_FREQ:g}", f"write {raw_name} v(outp) v(outn)",
               "destroy all"])


def freq_chain(run: Run, bank: int, codes) -> dict[int, dict]:
    """The frequency runs of one bank at the DAC codes given, in one ngspice process (ngspice.Session
    on freq_chain_body: the kit's libraries read once, not once a run), each reduced as a deck of
    its own (reduce_freq_resolved on its raw file freq_dCODE.raw in run.folder)."""
    out = {}
    with Session(run, f"freq_b{bank}", freq_chain_body(run, bank), levels=["osc"], cells=TANK_CELLS) as sess:
        for dac in codes:
            path = run.folder / f"freq_d{int(dac)}.raw"
            path.unlink(missing_ok=True)
            sess.command(freq_chain_commands(dac, run.vdd, path.name))
            out[int(dac)] = reduce_freq_resolved(path)
    return out


def reduce_freq(path: Path) -> float:
    return reduce_freq_resolved(path)["f_hz"]


def reduce_freq_resolved(path: Path) -> dict:
    """A frequency run's frequency over the whole cycles after FREQ_FROM, and its resolution
    (frequency_and_resolution)."""
    r = read_raw(path, ["v(outp)", "v(outn)"])
    rises = meas.crossings(r["time"], r["v(outp)"] - r["v(outn)"], 0.0, "rise")
    f, df = frequency_and_resolution(rises, FREQ_FROM)
    if not 0.5e9 < f < 5e9:
        raise MeasurementFailed(f"implausible free-running frequency {f:g} Hz")
    return {"f_hz": f, "resolution": df}


def measure_point(run: Run, point: tuple[int, int]) -> dict:
    """One frequency run of its own (freq_body) in the run's folder freq_bBANK_dDAC/, reduced."""
    sub = c.sub_run(run, f"freq_b{point[0]}_d{point[1]}")
    (sub.folder / "freq.raw").unlink(missing_ok=True)
    sub.simulate("freq", freq_body(run, *point), levels=["osc"], cells=TANK_CELLS)
    return reduce_freq_resolved(sub.folder / "freq.raw")


def chain(run: Run, bank: int, codes, k: int) -> dict[int, dict]:
    """The bank's frequency runs at the codes given, in one ngspice process in the run's folder
    freq_chain_K/ (freq_chain)."""
    return freq_chain(c.sub_run(run, f"freq_chain_{k}"), bank, codes)
