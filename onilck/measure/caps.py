"""The small-signal caps and the law's fixed part: one AC deck with alter (caps_body, reduce_caps).

The tank without its coil (osc_core, bank_inj with inj held low, buf_cml2cmos into 0.5 pF and
div2_tspc) driven differentially by two sources at vdd, with each bank bit on alone, all off and all
on; the varactor alone with vtune from dac_r2r at every DAC code of DAC_TABLE (the .op of each code
gives vtune); the coil alone; and a second dac_r2r with a varactor load and a test current into vtune
for the output filter's time constant. The differential admittance Y = (I_p - I_n) / 2 at 1 V
differential gives C = Im(Y) / (2 pi f) at F_CAP; the coil's pi model (L, R, shunt C) comes from its
admittance at two frequencies. The law the model runs on takes its varactor table from the
large-signal runs (onilck/measure/varactor.py)."""

from __future__ import annotations

import math
import re

import numpy as np

from .. import model as m
from .. import raw
from ..ngspice import Run
from . import common as c
from .common import MeasurementFailed, bits, instance, read_raw, subckt_ports

DAC_TABLE = tuple(range(0, 128, 16)) + (127,)  # DAC codes of the varactor's small-signal table: the
                                                # search's bank is read from it at SEARCH_DAC (96, on
                                                # the grid) and the fixed part at code 0; the law the
                                                # model runs on is the large-signal one (VAR_CODES)
F_CAP = 2.0e9                                   # the frequency the capacitances are read at
COIL_FREQS = (1.9e9, 2.1e9)                     # the coil's pi model from its admittance at these
AC_FREQS = (1.9e9, 2.0e9, 2.1e9)                # the caps deck's AC points (F_CAP among them)


def diff_admittance(i_src_p, i_src_n, v_diff: float = 1.0) -> np.ndarray:
    """Differential admittance of a network driven by two sources, +v_diff/2 and -v_diff/2 AC, at
    its two nodes; i_src_*: ngspice's i(V), the current into each source's positive node (so the
    current into the network is -i). Y = (I_p - I_n) / (2 v_diff) with I = -i."""
    ip = -np.asarray(i_src_p, dtype=complex)
    inn = -np.asarray(i_src_n, dtype=complex)
    if ip.shape != inn.shape or ip.size == 0 or not (np.isfinite(ip).all() and np.isfinite(inn).all()):
        raise MeasurementFailed("source currents missing, of unequal length or not finite")
    return (ip - inn) / (2 * v_diff)


def capacitance(f, y) -> np.ndarray:
    """C = Im(Y) / (2 pi f), element by element."""
    f = np.asarray(f, dtype=float)
    y = np.asarray(y, dtype=complex)
    if f.shape != y.shape or f.size == 0 or (f <= 0).any():
        raise MeasurementFailed("frequencies and admittances do not match, or a frequency is not positive")
    return y.imag / (2 * np.pi * f)


def coil_fit(f, y) -> dict[str, float]:
    """The coil's pi model from its differential admittance at two (or more) frequencies:
    Y = j w Cp + 1 / (R + j w L). Cp is the value for which Im(1/(Y - j w Cp)) / w is the same at
    the two outer frequencies (bisection); L and R then from 1/(Y - j w Cp) at the first. Returns
    l_h, r_ohm, cp_f and l_eff_h(F_CAP) = L + R^2 / (w^2 L), the inductance that resonates the
    tank's capacitance at F_CAP with the series loss counted."""
    f = np.asarray(f, dtype=float)
    y = np.asarray(y, dtype=complex)
    if f.size < 2 or f.shape != y.shape or not np.isfinite(y).all():
        raise MeasurementFailed("the coil's admittance needs two frequencies")
    w = 2 * np.pi * f[[0, -1]]
    yy = y[[0, -1]]

    def mismatch(cp):
        z = 1 / (yy - 1j * w * cp)
        l = z.imag / w
        return l[0] - l[1]

    lo, hi = 0.0, float(np.min(yy.imag / w)) if np.min(yy.imag) > 0 else 0.0
    # the shunt C is below the admittance's own capacitance; search it between 0 and an upper bound
    hi = max(hi, 1e-12)
    grid = np.linspace(lo, hi, 2001)
    vals = np.array([mismatch(c) for c in grid])
    sign = np.flatnonzero(np.sign(vals[:-1]) != np.sign(vals[1:]))
    if sign.size == 0:
        raise MeasurementFailed("the coil's admittance fits no pi model (no shunt C makes L constant)")
    a, b = grid[sign[0]], grid[sign[0] + 1]
    for _ in range(80):
        c = 0.5 * (a + b)
        if np.sign(mismatch(c)) == np.sign(mismatch(a)):
            a = c
        else:
            b = c
    cp = 0.5 * (a + b)
    z = 1 / (yy[0] - 1j * w[0] * cp)
    l_h, r_ohm = z.imag / w[0], z.real
    if not (l_h > 0 and r_ohm >= 0):
        raise MeasurementFailed(f"implausible coil fit: L = {l_h:g} H, R = {r_ohm:g} ohm")
    w0 = 2 * np.pi * F_CAP
    return {"l_h": float(l_h), "r_ohm": float(r_ohm), "cp_f": float(cp),
            "l_eff_h": float(l_h + r_ohm ** 2 / (w0 ** 2 * l_h))}


def tau_from_impedance(f, z) -> float:
    """A first-order output's time constant from its impedance over frequency: tau = 1/(2 pi f3),
    f3 where |Z| falls to |Z(lowest f)| / sqrt(2) (log-linear interpolation)."""
    f = np.asarray(f, dtype=float)
    mag = np.abs(np.asarray(z, dtype=complex))
    if f.size < 4 or f.shape != mag.shape or not np.isfinite(mag).all() or (np.diff(f) <= 0).any():
        raise MeasurementFailed("the DAC's output impedance needs an increasing sweep of finite values")
    target = mag[0] / math.sqrt(2)
    below = np.flatnonzero(mag < target)
    if below.size == 0 or below[0] == 0:
        raise MeasurementFailed("the DAC's output impedance never falls by 3 dB over the sweep")
    k = below[0]
    lf = np.interp(target, [mag[k], mag[k - 1]], [math.log(f[k]), math.log(f[k - 1])])
    return 1 / (2 * math.pi * math.exp(lf))


def varactor_table(codes, c_var, least: float | None = None) -> tuple[tuple, tuple]:
    """The varactor's table (codes, capacitances): every value finite and positive, or, with least
    given, at or above it (the large-signal table, whose least value is zero)."""
    codes = tuple(int(c) for c in codes)
    c = tuple(float(x) for x in c_var)
    if len(codes) != len(c) or len(codes) < 2:
        raise MeasurementFailed("the varactor's table is missing values")
    if any(not math.isfinite(x) or (x <= 0 if least is None else x < least) for x in c):
        raise MeasurementFailed(f"the varactor's table has values out of range: {c}")
    return codes, c


def _src_pair(tag: str, p: str, n: str, vdd: float) -> list[str]:
    return [f"Vp{tag} {p} 0 dc {vdd:g} ac 0.5", f"Vn{tag} {n} 0 dc {vdd:g} ac 0.5 180"]


def caps_states() -> list[tuple[int, int]]:
    """(bank, dac) of the caps deck's AC runs in order: the bank with no bit, each bit alone and all
    bits at DAC 64, then bank 0 at every code of DAC_TABLE."""
    return [(0, 64)] + [(1 << k, 64) for k in range(6)] + [(63, 64)] + [(0, c) for c in DAC_TABLE]


def caps_body(run: Run) -> str:
    vdd = run.vdd
    d2 = subckt_ports(c.netlist_text(run, "div2_tspc"), "div2_tspc")
    lines = [f"Vdd vdd 0 {vdd:g}", "Xbias vbn vbp vdd 0 bias_beta",
             "* N1: the tank without coil and varactor: core, bank (inj held low), buffer and its loads",
             *_src_pair("1", "p1", "n1", vdd),
             "Xcore p1 n1 vbn 0 osc_core",
             "Xbank p1 n1 bk5 bk4 bk3 bk2 bk1 bk0 injlow vdd 0 bank_inj",
             "XIp injlow vdd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4",
             "XIn injlow vdd 0 0 sg13_lv_nmos w=4u l=0.13u ng=2",
             "Xbuf p1 n1 clk1 vdd 0 buf_cml2cmos",
             "Xload clk1 0 cap_cmim w=18.25u l=18.25u",
             instance("Xd2", "div2_tspc", d2, {"clk": "clk1", "pol": "0", "rstb": "vdd", "q": "q1x", "qb": "q1y",
                                               "vdd": "vdd", "vss": "0"}),
             *bits("bk", 0, 6, vdd),
             "* N2: the varactor alone, vtune from dac_r2r",
             *_src_pair("2", "p2", "n2", vdd),
             "Xvar p2 n2 vtune 0 varactor",
             "Xdac d6 d5 d4 d3 d2 d1 d0 vtune vdd 0 dac_r2r",
             *bits("d", 64, 7, vdd),
             "* N3: the coil alone, centre tap at vdd",
             *_src_pair("3", "p3", "n3", vdd),
             "Xcoil p3 n3 vdd 0 coil",
             "* N4: a second DAC at code 64 with a varactor load (gates at the tank's common mode),",
             "* a 1 A AC test current into its output for the output filter's time constant",
             "Xdac4 e6 e5 e4 e3 e2 e1 e0 vt4 vdd 0 dac_r2r",
             *bits("e", 64, 7, vdd),
             "Xvar4 vdd vdd vt4 0 varactor",
             "Itau 0 vt4 dc 0 ac 1",
             ".control", "set num_threads=1", "set appendwrite"]
    bank_now, dac_now = 0, 64
    for bank, dac in caps_states():
        for k in range(6):
            if ((bank ^ bank_now) >> k) & 1:
                lines.append(f"alter vbk{k} dc = {vdd * ((bank >> k) & 1):g}")
        for k in range(7):
            if ((dac ^ dac_now) >> k) & 1:
                lines.append(f"alter vd{k} dc = {vdd * ((dac >> k) & 1):g}")
        bank_now, dac_now = bank, dac
        lines += [f'echo "state bank {bank} dac {dac}"', f"ac lin {len(AC_FREQS)} {AC_FREQS[0]:g} {AC_FREQS[-1]:g}",
                  "write caps.raw i(vp1) i(vn1) i(vp2) i(vn2) i(vp3) i(vn3)"]
    lines += ["ac dec 20 1e5 1e10", "write tau.raw v(vt4)", ".endc"]
    return "\n".join(lines)


def reduce_caps(states: list[tuple[int, int]], plots: list, log: str, tau_plot) -> dict:
    """The law's capacitances and L, and the DAC's time constant, from the caps deck's plots."""
    if len(plots) != len(states):
        raise MeasurementFailed(f"the caps deck wrote {len(plots)} AC plots, not {len(states)}")
    # each state's echo, read by its bank code only: ngspice's notes on stderr (gmin stepping) can
    # land inside an echo's line in the log and push its "dac N" part lines later
    banks = re.findall(r"state bank (\d+)", log)
    if len(banks) != len(states):
        raise MeasurementFailed(f"the caps deck printed {len(banks)} operating points, not {len(states)}")
    vts = [(b, d) for b, (_, d) in zip(banks, states)]
    c1, c2, coil = {}, {}, None
    for (bank, dac), plot, (b, d) in zip(states, plots, vts):
        if (int(b), int(d)) != (bank, dac):
            raise MeasurementFailed("the caps deck's states came out of order")
        f = np.asarray(plot["frequency"], dtype=float)
        k = int(np.argmin(np.abs(f - F_CAP)))
        if abs(f[k] - F_CAP) > 1e3:
            raise MeasurementFailed(f"the caps deck has no point at {F_CAP:g} Hz")
        y1 = diff_admittance(plot["i(vp1)"], plot["i(vn1)"])
        y2 = diff_admittance(plot["i(vp2)"], plot["i(vn2)"])
        c1[(bank, dac)] = float(capacitance(f, y1)[k])
        c2[(bank, dac)] = float(capacitance(f, y2)[k])
        if coil is None:
            y3 = diff_admittance(plot["i(vp3)"], plot["i(vn3)"])
            coil = coil_fit(f, y3)
    c0 = c1[(0, 64)]
    bits = tuple(c1[(1 << k, 64)] - c0 for k in range(6))
    if any(not b > 0 for b in bits):
        raise MeasurementFailed(f"a bank bit adds no capacitance: {bits}")
    additivity = (c1[(63, 64)] - c0) / sum(bits) - 1
    codes, cvar = varactor_table(DAC_TABLE, [c2[(0, c)] for c in DAC_TABLE])
    law = m.CapLaw(l_h=coil["l_eff_h"], c_fixed_f=c0 + coil["cp_f"], c_bits_f=bits, dac_codes=codes,
                   c_var_f=cvar, scale=1.0)
    f_tau = np.asarray(tau_plot["frequency"], dtype=float)
    tau = tau_from_impedance(f_tau, tau_plot["v(vt4)"])
    return {"law": law, "coil": coil, "c_n1_bank0_f": c0, "bank_additivity": additivity,
            "dac_tau_s": tau, "dac_rout_ohm": float(abs(tau_plot["v(vt4)"][0]))}


def measure(run: Run) -> dict:
    """The caps deck in the run's folder caps/ and its reduction (reduce_caps)."""
    sub = c.sub_run(run, "caps")
    for name in ("caps.raw", "tau.raw"):     # a stale raw file must never be read as this run's
        (sub.folder / name).unlink(missing_ok=True)
    text = sub.simulate("caps", caps_body(run), levels=[], cells=c.CAPS_CELLS)
    return reduce_caps(caps_states(), raw.read_all(sub.folder / "caps.raw"), text,
                       read_raw(sub.folder / "tau.raw", ["v(vt4)"]))
