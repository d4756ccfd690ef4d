"""The model's parameters measured at one corner: measure(run) -> onilck.model.Params.

Every number comes from a short simulation made here, at the run's corner, of the cells as the run
reads them (by hand circuits/*.sp and benches/corners/CORNER.spice; under signoff $SIGNOFF_NETLIST
and $SIGNOFF_HEADER). No constant is taken from another run, and nothing is kept for one: every
deck below is a new ngspice run in this run's folder. The decks:

- caps (one deck, AC with alter): the tank without its coil (osc_core, bank_inj with inj held low,
  buf_cml2cmos into 0.5 pF and div2_tspc) driven differentially by two sources at vdd, with each bank
  bit on alone, all off and all on; the varactor alone with vtune from dac_r2r at every DAC code of
  DAC_TABLE (the .op of each code gives vtune); the coil alone; and a second dac_r2r with a varactor
  load and a test current into vtune for the output filter's time constant. The differential
  admittance Y = (I_p - I_n) / 2 at 1 V differential gives C = Im(Y) / (2 pi f) at F_CAP; the coil's
  pi model (L, R, shunt C) comes from its admittance at two frequencies.
- frequency (three transients, and the divider run below): the tank with its real loads (bias, DAC,
  buffer into 0.5 pF, divide-by-2), started 50 mV apart at the operating point as onilck/tank.py's
  deck is, at STEP_FREQ; the free-running frequency over the whole cycles after FREQ_FROM. With the
  divider run's frequency they calibrate the law's scale and give its error.
- pull (three transients of one length): the tank with its loads and its injection driven by
  pulse_gen from the reference (about 50 ohm of rppd, 100 ps edges, inj_en high, trim at ZMID), in
  two runs of PULSES pulses about SPACING tank periods apart, and the free run (pulse_gen replaced by
  a kit inverter holding inj low, as its output does between pulses). A pulsed run stops before each
  reference edge and places it from the tank's own last zero crossing, period and
  reference-to-centre delay, so that the pulse centre lands at its target arrival (a uniform grid
  over the period, the two runs interleaved; each run's first pulse lands where it may). A pulse's
  shift is the change, from the window before it to the window before the next pulse, of the pulsed
  tank's rising zero crossings against the free run's at the same count; its arrival is its centre's
  time after the (shifted) free run's rising zero crossing. The free run also gives the period, h
  and the buffer's delay from the tank's falling crossing to clk_out's falling edge; the pulsed runs
  give ref to the pulse centre.
- divider (one transient): the tank at the pull point with div2_tspc, div8 and div's loads (bbpd, the
  logic's input): the divider's delay from clk_out's falling edge to div's rise, and a frequency.
- trim (one transient): three pulse_gen at trim codes 0, ZMID and 31, refd loaded by bbpd;
  ztrim_step_s = (refd(31) - refd(0)) / 31, and ref to refd at ZMID.
- pd (one run of benches/pd.sp, its bisection): the detector's own offset, and the bracket it ends
  with, which stands as det_sigma_s (the bisection's resolution; the latch's own noise is not
  simulated).

The detector's zero z0_s (how early div is against its designed position when bb flips, at trim
code ZMID) follows from those delays: with the tank at the zero-pull point its rising zero crossing comes a0 before the pulse centre, its
falling crossing h after that, clk_out falls D_buf later and div rises D_div after that; refd rises
D_refd after ref, and bb flips with div early by the detector's offset:
    z0 = wrap(offset + D_pc - a0 + h + D_buf + D_div - D_refd, T0),
taken within half a tank period: the divider's alignment is assumed to put div in the slot
nearest refd.

What is not measured here and stands as an explicit placeholder: walk_s (the tank's phase random
walk over one reference cycle), WALK_PLACEHOLDER_S, until onilck/noise.py gives the oscillator's
noise. All figures are from the schematic (estimated wire loads).
"""

from __future__ import annotations

import concurrent.futures
import dataclasses
import math
import re
import time
from pathlib import Path

import numpy as np

from . import meas, raw
from . import model as m
from .ngspice import ROOT, Run, SimulationFailed
from .ngspice import processes as ngspice_processes

# ---- what is measured, and how finely ------------------------------------------------------------
DAC_TABLE = tuple(range(0, 128, 4)) + (127,)   # DAC codes of the varactor's table
F_CAP = 2.0e9                                   # the frequency the capacitances are read at
COIL_FREQS = (1.9e9, 2.1e9)                     # the coil's pi model from its admittance at these
AC_FREQS = (1.9e9, 2.0e9, 2.1e9)                # the caps deck's AC points (F_CAP among them)
PULSES = 8                                      # reference edges in each of the two pulsed runs
SPACING = 16                                    # tank periods between pulses (about): the loop's own,
                                                # so that a pulse's whole aftermath (the amplitude and
                                                # phase relax over more than ten periods) is in its shift
T_FIRST = 5e-9                                  # the first reference edge of the pulsed runs
STEP_PULL = 5e-12                               # 100 steps a tank period (see docs/model.md)
STEP_FREQ = 5e-12                               # as STEP_PULL: trap's frequency warping is alike
FREQ_TSTOP = 16e-9                              # frequency runs: cycles from FREQ_FROM to the end
FREQ_FROM = 6e-9
WINDOW = (4, 1)                                 # phase window: crossings from 4 to 1 periods before a pulse
TRIM_CODES = (0, m.ZMID, 31)

# ---- placeholders (not measured; flagged in every report) ---------------------------------------
WALK_PLACEHOLDER_S = 20e-15   # PLACEHOLDER for walk_s, not a measured figure: no oscillator noise
# is simulated here yet (onilck/noise.py gives it when it lands); 20 fs rms a reference cycle is an
# order of magnitude chosen here, nothing more.

ZTRIM_PLACEHOLDER_S = 2.5e-12  # PLACEHOLDER for ztrim_step_s, used only when pulse_gen has no
# trim ports (z4..z0): 32 codes of 2.5 ps span the +-35 ps that refd's zero moved over corners.

PLACEHOLDERS = {"walk_s": "no oscillator noise simulated yet (onilck/noise.py): walk_s is "
                          f"WALK_PLACEHOLDER_S = {WALK_PLACEHOLDER_S:g} s"}

# The cells these decks instantiate (by hand: circuits/CELL.sp; under signoff the netlist has all)
CAPS_CELLS = ["coil", "osc_core", "bank_inj", "varactor", "dac_r2r", "bias_beta", "buf_cml2cmos",
              "div2_tspc"]
TANK_CELLS = CAPS_CELLS
LOOP_CELLS = CAPS_CELLS + ["pulse_gen", "div8", "bbpd"]


class MeasurementFailed(SimulationFailed):
    """A simulation ran but its output does not give the parameter (missing, garbled, implausible)."""


# =================================================================================================
# Cells' ports: instances connected by port name, so that cells that gain ports drop in
# =================================================================================================

def _netlist_text(run: Run, cell: str) -> str:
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


def _bits(prefix: str, code: int, width: int, vdd: float) -> list[str]:
    if not 0 <= code < 2 ** width:
        raise ValueError(f"{prefix} code {code} out of range")
    return [f"V{prefix}{k} {prefix}{k} 0 {vdd * ((code >> k) & 1):g}" for k in range(width - 1, -1, -1)]


# =================================================================================================
# Reductions from the simulator's output to parameters (each tested on known answers)
# =================================================================================================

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


def pulse_centres(ref_rise, inj_rise, inj_fall, max_delay: float = 2e-9) -> tuple[np.ndarray, np.ndarray]:
    """(centre, width) of the pulse after each reference edge: the mean and the difference of inj's
    first rising and next falling crossing after the edge."""
    r = np.asarray(ref_rise, dtype=float)
    up = r + next_after(r, inj_rise, max_delay)
    down = up + next_after(up, inj_fall, max_delay)
    return 0.5 * (up + down), down - up


def pull_scan(free_rise, pulsed_rise, centres, period: float,
              window: tuple[int, int] = WINDOW) -> tuple[np.ndarray, np.ndarray, float]:
    """Arrivals and shifts of a train of pulses, from the pulsed run's rising zero crossings against
    the free run's (the same tank, the same start, no pulses).

    Before each pulse, the pulsed tank is the free run shifted by S: S is the mean, over the crossings
    from window[0] to window[1] periods before the pulse, of (pulsed crossing - free crossing of the
    same count); the counts are matched by nearest time after the shift found so far (a pulse moves
    the tank by less than half a period). A pulse's shift is S before the next pulse (or, for the
    last, the same window one pulse spacing later) minus S before it (positive: the tank delayed).
    Its arrival is its centre's time after the shifted free run's last rising crossing before it.
    Returns (arrivals, shifts, S before the first pulse)."""
    free = np.asarray(free_rise, dtype=float)
    pulsed = np.asarray(pulsed_rise, dtype=float)
    c = np.asarray(centres, dtype=float)
    if c.size < 2 or free.size < 8 or pulsed.size < 8:
        raise MeasurementFailed("too few crossings or pulses for a pull scan")
    if (np.diff(c) <= 0).any():
        raise MeasurementFailed("pulse centres not increasing")
    spacing = float(np.median(np.diff(c)))
    marks = np.append(c, c[-1] + spacing)
    shift_so_far = 0.0
    levels = []
    for t in marks:
        lo, hi = t - window[0] * period, t - window[1] * period
        sel = pulsed[(pulsed >= lo) & (pulsed < hi)]
        if sel.size < max(2, window[0] - window[1] - 1):
            raise MeasurementFailed(f"only {sel.size} pulsed crossings in the window before {t:.4g} s")
        k = np.clip(np.searchsorted(free, sel - shift_so_far), 1, free.size - 1)
        nearest = np.where(np.abs(free[k] - (sel - shift_so_far)) < np.abs(free[k - 1] - (sel - shift_so_far)),
                           free[k], free[k - 1])
        offsets = sel - nearest
        if (np.abs(offsets - shift_so_far) > period / 2).any():
            raise MeasurementFailed("a crossing moved by half a period or more: counts cannot be matched")
        shift_so_far = float(np.mean(offsets))
        levels.append(shift_so_far)
    levels = np.asarray(levels)
    shifts = np.diff(levels)
    arrivals = []
    for t, s in zip(c, levels[:-1]):
        before = free[free + s <= t]
        if before.size == 0:
            raise MeasurementFailed("a pulse before the free run's first crossing")
        arrivals.append(t - (before[-1] + s))
    arrivals = np.asarray(arrivals)
    if (arrivals < 0).any() or (arrivals > 1.5 * period).any():
        raise MeasurementFailed("arrival outside the tank period")
    return arrivals, shifts, float(levels[0])


def detector_zero(d_pc: float, d_refd: float, a0: float, half: float, d_buf: float, d_div: float,
                  offset: float, period: float = m.T0) -> float:
    """z0: how early div is against its designed position when bb flips (see the module's docstring),
    within half a tank period (the divider's alignment puts div in the slot nearest refd)."""
    for name, v in (("d_pc", d_pc), ("d_refd", d_refd), ("a0", a0), ("half", half), ("d_buf", d_buf),
                    ("d_div", d_div), ("offset", offset)):
        if not math.isfinite(v):
            raise MeasurementFailed(f"{name} is not finite")
    return m.wrap(offset + d_pc - a0 + half + d_buf + d_div - d_refd, period)


def bisection(log: str) -> dict[str, float]:
    """benches/pd.sp's bisection from its log: the trial lines 'trial N tdl X dt Y bb Z' and the
    flip point offset_signed_ps. Returns offset_s (bb flips with d early by this much), and the
    final bracket's width (the last trial on each side), bracket_s."""
    trials = re.findall(r"(?m)^\s*trial\s+(\d+)\s+tdl\s+(\S+)\s+dt\s+(\S+)\s+bb\s+(\S+)\s*$", log)
    found = re.search(r"(?m)^\s*offset_signed_ps\s*=\s*(\S+)\s*$", log)
    if not trials or not found:
        raise MeasurementFailed("the detector's bisection printed no trials or no offset_signed_ps")
    try:
        offset = float(found[1]) * 1e-12
        rows = [(int(n), float(dt), float(bb)) for n, _, dt, bb in trials]
    except ValueError:
        raise MeasurementFailed("garbled bisection output") from None
    hi = [dt for _, dt, bb in rows if bb > 0.5]
    lo = [dt for _, dt, bb in rows if bb <= 0.5]
    if not hi or not lo or not all(math.isfinite(x) for x in (offset, hi[-1], lo[-1])):
        raise MeasurementFailed("the bisection did not bracket the flip point")
    return {"offset_s": offset, "bracket_s": abs(hi[-1] - lo[-1]), "trials": len(rows)}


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


VAR_CODES = (0, 40, 60, 70, 78, 86, 94, 108, 127)   # large-signal varactor points, dense where it turns


def large_signal_varactor(law: m.CapLaw, bank: int, freqs: dict[int, float]) -> m.CapLaw:
    """The law with its varactor table replaced by the large-signal one: at each DAC code of freqs
    ({code: transient f_hz} at one bank), the capacitance that the law's L and the small-signal fixed
    and bank capacitances leave for the varactor to give that frequency,
        c_var(code) = 1 / (L (2 pi f)^2) - c_fixed - sum of bank's on bits,
    and scale 1: the law then gives the transient frequency exactly at those codes of that bank
    (the tank's swing averages the varactor's C-V curve, which the small-signal table does not)."""
    if len(freqs) < 3:
        raise MeasurementFailed("the large-signal varactor needs at least three DAC codes")
    base = dataclasses.replace(law, scale=1.0)
    fixed = base.capacitance(bank, base.dac_codes[0]) - float(np.interp(base.dac_codes[0], base.dac_codes, base.c_var_f))
    codes, c_var = [], []
    for code in sorted(freqs):
        f = freqs[code]
        if not (math.isfinite(f) and f > 0):
            raise MeasurementFailed(f"transient frequency at bank {bank}, DAC {code} is {f}")
        codes.append(int(code))
        c_var.append(1.0 / (law.l_h * (2 * math.pi * f) ** 2) - fixed)
    if any(c <= 0 for c in c_var):
        raise MeasurementFailed(f"the large-signal varactor capacitance is not positive: {c_var}")
    table = varactor_table(codes, c_var)
    return dataclasses.replace(base, dac_codes=table[0], c_var_f=table[1])


def varactor_table(codes, c_var) -> tuple[tuple, tuple]:
    codes = tuple(int(c) for c in codes)
    c = tuple(float(x) for x in c_var)
    if len(codes) != len(c) or len(codes) < 2 or any(not math.isfinite(x) or x <= 0 for x in c):
        raise MeasurementFailed("the varactor's table is missing values or has non-positive ones")
    return codes, c


# =================================================================================================
# Decks
# =================================================================================================

def _src_pair(tag: str, p: str, n: str, vdd: float) -> list[str]:
    return [f"Vp{tag} {p} 0 dc {vdd:g} ac 0.5", f"Vn{tag} {n} 0 dc {vdd:g} ac 0.5 180"]


def caps_states() -> list[tuple[int, int]]:
    """(bank, dac) of the caps deck's AC runs in order: the bank with no bit, each bit alone and all
    bits at DAC 64, then bank 0 at every code of DAC_TABLE."""
    return [(0, 64)] + [(1 << k, 64) for k in range(6)] + [(63, 64)] + [(0, c) for c in DAC_TABLE]


def caps_body(run: Run) -> str:
    vdd = run.vdd
    d2 = subckt_ports(_netlist_text(run, "div2_tspc"), "div2_tspc")
    lines = [f"Vdd vdd 0 {vdd:g}", "Xbias vbn vbp vdd 0 bias_beta",
             "* N1: the tank without coil and varactor: core, bank (inj held low), buffer and its loads",
             *_src_pair("1", "p1", "n1", vdd),
             "Xcore p1 n1 vbn 0 osc_core",
             "Xbank p1 n1 bk5 bk4 bk3 bk2 bk1 bk0 injlow vdd 0 bank_inj",
             "XIp injlow vdd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4",
             "XIn injlow vdd 0 0 sg13_lv_nmos w=4u l=0.13u ng=2",
             "Xbuf p1 n1 clk1 vdd 0 buf_cml2cmos",
             "Xload clk1 0 cap_cmim w=18.25u l=18.25u",
             instance("Xd2", "div2_tspc", d2, {"clk": "clk1", "rstb": "vdd", "q": "q1x", "qb": "q1y",
                                               "vdd": "vdd", "vss": "0"}),
             *_bits("bk", 0, 6, vdd),
             "* N2: the varactor alone, vtune from dac_r2r",
             *_src_pair("2", "p2", "n2", vdd),
             "Xvar p2 n2 vtune 0 varactor",
             "Xdac d6 d5 d4 d3 d2 d1 d0 vtune vdd 0 dac_r2r",
             *_bits("d", 64, 7, vdd),
             "* N3: the coil alone, centre tap at vdd",
             *_src_pair("3", "p3", "n3", vdd),
             "Xcoil p3 n3 vdd 0 coil",
             "* N4: a second DAC at code 64 with a varactor load (gates at the tank's common mode),",
             "* a 1 A AC test current into its output for the output filter's time constant",
             "Xdac4 e6 e5 e4 e3 e2 e1 e0 vt4 vdd 0 dac_r2r",
             *_bits("e", 64, 7, vdd),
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


def tank_nets(bank: int, dac: int, vdd: float) -> list[str]:
    return ["Vdd vdd 0 {vdd}", "Xbias vbn vbp vdd 0 bias_beta",
            "Xdac d6 d5 d4 d3 d2 d1 d0 vtune vdd 0 dac_r2r", *_bits("d", dac, 7, vdd), *_bits("bk", bank, 6, vdd),
            "Xosc outp outn bk5 bk4 bk3 bk2 bk1 bk0 inj vtune vbn vdd 0 osc",
            "Xbuf outp outn clk_out vdd 0 buf_cml2cmos",
            "Xload clk_out 0 cap_cmim w=18.25u l=18.25u"]


INJ_LOW = ["* the injection gate held low by a kit inverter",
           "XIp inj vdd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4",
           "XIn inj vdd 0 0 sg13_lv_nmos w=4u l=0.13u ng=2"]


def _div2(run: Run, rstb: str) -> str:
    d2 = subckt_ports(_netlist_text(run, "div2_tspc"), "div2_tspc")
    return instance("Xd2", "div2_tspc", d2, {"clk": "clk_out", "rstb": rstb, "q": "q2", "qb": "q2b",
                                             "vdd": "vdd", "vss": "0"})


def _tran(step: float, tstop: float, write: str) -> list[str]:
    return [".ic v(outp)={vdd+0.025} v(outn)={vdd-0.025}", ".options method=trap",
            ".control", "set num_threads=1", f"tran {step:g} {tstop:.6g} 0 {step:g}", f"write {write}", ".endc"]


def freq_body(run: Run, bank: int, dac: int) -> str:
    """The tank with its real loads at one point, as onilck/tank.py's deck (inj held low by a kit
    inverter, started 50 mV apart at the operating point); writes freq.raw."""
    return "\n".join(tank_nets(bank, dac, run.vdd) + INJ_LOW + [_div2(run, "vdd")]
                     + _tran(STEP_FREQ, FREQ_TSTOP, "freq.raw v(outp) v(outn)"))


def targets(deck: int) -> list[float]:
    """Arrival targets (share of a period after a rising zero crossing) of pulsed run `deck`'s
    placed pulses: the two runs interleave PULSES - 1 each on a uniform grid of 2 (PULSES - 1)."""
    n = 2 * (PULSES - 1)
    return [(2 * j + deck + 0.5) / n for j in range(PULSES - 1)]


def pulsed_body(run: Run, bank: int, dac: int, deck: int, period_est: float, tstop: float) -> str:
    """The tank with its loads, its injection driven by pulse_gen from the reference (100 ps edges
    behind about 50 ohm of rppd; inj_en high, trim at ZMID, no divider reset). The run stops before
    each reference edge and places the edge from the tank's own last rising zero crossing and
    period, and from the reference-to-pulse-centre delay of the pulse before, so that the pulse's
    centre lands at its target arrival (the first pulse, placed without a delay, lands where it
    may); then it goes on. PULSES edges, about SPACING periods apart. Writes pull.raw."""
    vdd = run.vdd
    pg = subckt_ports(_netlist_text(run, "pulse_gen"), "pulse_gen")
    zn, zsrc = trim_nets(m.ZMID)
    # the reference starts high and falls at 1 ns: pulse_gen takes inj_en on the reference's
    # falling edge, so the first rising edge needs a falling one before it
    lines = tank_nets(bank, dac, vdd) + [
        "* the reference: 100 ps edges behind about 50 ohm of rppd; its rising edges are placed by",
        "* the .control script below while the run is stopped",
        f"Vrefs refs 0 PWL(0 {vdd:g} 1n {vdd:g} 1.1n 0 {tstop + 1e-9:.6g} 0)",
        "Xrs refs ref 0 rppd w=4u l=0.6u",
        f"Vinj_en inj_en 0 {vdd:g}",
        "Vdiv_rst div_rst 0 0",
        *zsrc,
        instance("Xpg", "pulse_gen", pg, {"ref": "ref", "inj_en": "inj_en", "div_rst": "div_rst",
                                          "inj": "inj", "refd": "refd", "div_rstb": "drstb",
                                          "vdd": "vdd", "vss": "0", **zn}),
        _div2(run, "drstb" if "div_rstb" in pg else "vdd"),
        ".ic v(outp)={vdd+0.025} v(outn)={vdd-0.025}", ".options method=trap"]
    tg = [0.5 * deck] + targets(deck)     # the first: unplaced, the two runs' half a period apart
    half = vdd / 2
    ctl = [".control", "set num_threads=1"]
    names = ["k", "per", "dpc", "tnow", "cb", "tg", "n", "tr", "t1", "t2", "t3", "t4", "tnext", "vv"]
    ctl += [f"let {v} = 0" for v in names]
    ctl += [f"let per = {period_est:.6g}", f"let vv = {vdd:g}", f"let tgt = vector({PULSES})"]
    ctl += [f"let tgt[{k}] = {x * period_est:.6g}" for k, x in enumerate(tg)]
    ctl += [f"stop when time > {T_FIRST - 0.3e-9:.6g}",
            f"tran {STEP_PULL:g} {tstop:.6g} 0 {STEP_PULL:g}",
            f"while const.k < {PULSES}",
            "  let vd = v(outp) - v(outn)",
            "  meas tran mx when vd=0 rise=LAST",
            "  let const.cb = mx - 4.5*const.per",
            "  meas tran mb when vd=0 rise=1 from=$&const.cb",
            "  let const.per = (mx - mb)/4",
            "  if const.k > 0",
            f"    meas tran mr when v(ref)={half:g} rise=LAST",
            f"    meas tran mi when v(inj)={half:g} rise=LAST",
            f"    meas tran mf when v(inj)={half:g} fall=LAST",
            "    let const.dpc = (mi + mf)/2 - mr",
            "  end",
            "  let const.tnow = time[length(time)-1]",
            "  let const.tg = mx + const.tgt[const.k] - const.dpc",
            "  let const.n = ceil((const.tnow + 0.2n - const.tg)/const.per)",
            "  let const.tr = const.tg + const.n*const.per",
            "  let const.t1 = const.tr + 100p",
            "  let const.t2 = const.tr + 3n",
            "  let const.t3 = const.tr + 3.1n",
            "  let const.t4 = const.tnow + 0.1n",
            f"  alter @vrefs[pwl] = [ 0 0 $&const.t4 0 $&const.tr 0 $&const.t1 $&const.vv $&const.t2 $&const.vv "
            f"$&const.t3 0 {tstop + 1e-9:.6g} 0 ]",
            '  echo "placed $&const.k at $&const.tr period $&const.per delay $&const.dpc"',
            f"  let const.tnext = const.tr + {SPACING - 0.5}*const.per - 0.2n",
            "  delete all",
            f"  if const.k < {PULSES - 1}",
            "    stop when time > $&const.tnext",
            "  end",
            "  let const.k = const.k + 1",
            "  resume",
            "end",
            "write pull.raw v(outp) v(outn) v(inj) v(ref)", ".endc"]
    return "\n".join(lines + ctl)


def free_body(run: Run, bank: int, dac: int, tstop: float) -> str:
    """The free run of the pulsed runs' tank: inj held low by a kit inverter in place of pulse_gen
    (whose output holds it low between pulses). Writes pull.raw."""
    lines = tank_nets(bank, dac, run.vdd) + INJ_LOW + [_div2(run, "vdd")]
    return "\n".join(lines + _tran(STEP_PULL, tstop, "pull.raw v(outp) v(outn) v(clk_out)"))


def div_body(run: Run, bank: int, dac: int) -> str:
    """The tank at the pull point with its loads and the whole divider: div2_tspc, div8, and div
    loaded by the detector (clk low) and the logic's input; for the divider's delay and the
    frequency there. Writes div.raw."""
    d8 = subckt_ports(_netlist_text(run, "div8"), "div8")
    lines = tank_nets(bank, dac, run.vdd) + INJ_LOW + [
        _div2(run, "vdd"),
        instance("Xd8", "div8", d8, {"clk": "q2", "rstb": "vdd", "div": "div", "vdd": "vdd", "vss": "0"}),
        "Xpd 0 div bb bbb vdd 0 bbpd",
        "* the logic's input on div (about 5 fF)",
        "Xlgn lg div 0 0 sg13_lv_nmos w=1u l=0.13u",
        "Xlgp lg div vdd vdd sg13_lv_pmos w=2u l=0.13u"]
    return "\n".join(lines + _tran(STEP_FREQ, FREQ_TSTOP, "div.raw v(outp) v(outn) v(clk_out) v(q2) v(div)"))


def trim_body(run: Run) -> str:
    """Three pulse_gen at trim codes TRIM_CODES from one reference edge, each with refd loaded by the
    detector's clk (inj unloaded: refd's chain does not see it); writes trim.raw."""
    vdd = run.vdd
    pg = subckt_ports(_netlist_text(run, "pulse_gen"), "pulse_gen")
    lines = [f"Vdd vdd 0 {vdd:g}",
             f"Vrefs refs 0 PWL(0 {vdd:g} 0.3n {vdd:g} 0.4n 0 1.5n 0 1.6n {vdd:g})",
             "Xrs refs ref 0 rppd w=4u l=0.6u", f"Vinj_en inj_en 0 {vdd:g}", "Vdiv_rst div_rst 0 0"]
    for code in TRIM_CODES:
        zn, zsrc = trim_nets(code)
        lines += zsrc + [
            instance(f"Xpg{code}", "pulse_gen", pg, {"ref": "ref", "inj_en": "inj_en", "div_rst": "div_rst",
                                                     "inj": f"inj{code}", "refd": f"refd{code}",
                                                     "div_rstb": f"drstb{code}", "vdd": "vdd", "vss": "0", **zn}),
            f"Xpd{code} refd{code} 0 bbx{code} bbbx{code} vdd 0 bbpd"]
    lines += [".options method=trap", ".control", "set num_threads=1", "tran 2.5p 3.6n 0 2.5p",
              "write trim.raw v(ref) " + " ".join(f"v(refd{c})" for c in TRIM_CODES), ".endc"]
    return "\n".join(lines)


def pd_body() -> str:
    """benches/pd.sp (the detector's bisection, signoff's pd deck) without its .end."""
    text = (ROOT / "benches" / "pd.sp").read_text()
    return re.sub(r"(?im)^\s*\.end\s*$", "", text)


# =================================================================================================
# Reductions of the transient decks
# =================================================================================================

def _read(path: Path, names) -> raw.Raw:
    try:
        return raw.read(path, list(names))
    except raw.RawError as error:
        raise MeasurementFailed(str(error)) from None


def reduce_freq(path: Path) -> float:
    r = _read(path, ["v(outp)", "v(outn)"])
    rises = meas.crossings(r["time"], r["v(outp)"] - r["v(outn)"], 0.0, "rise")
    f = frequency_from_crossings(rises, FREQ_FROM)
    if not 0.5e9 < f < 5e9:
        raise MeasurementFailed(f"implausible free-running frequency {f:g} Hz")
    return f


def reduce_free(path: Path, vdd: float) -> dict:
    """From the free run: its rising crossings, the period, h (the falling crossing's time after the
    rising one) and the buffer's delay (the tank's falling crossing to clk_out's falling edge at
    vdd/2), over the cycles after T_FIRST / 2 (the start-up is over)."""
    r = _read(path, ["v(outp)", "v(outn)", "v(clk_out)"])
    t = r["time"]
    vd = r["v(outp)"] - r["v(outn)"]
    rise = meas.crossings(t, vd, 0.0, "rise")
    fall = meas.crossings(t, vd, 0.0, "fall")
    t0 = T_FIRST / 2
    period = 1 / frequency_from_crossings(rise, t0)
    end = t[-1] - 2 * period
    half = float(np.mean(next_after(rise[(rise >= t0) & (rise < end)], fall, period)))
    clk_fall = meas.crossings(t, r["v(clk_out)"], vdd / 2, "fall")
    d_buf = float(np.mean(next_after(fall[(fall >= t0) & (fall < end)], clk_fall, period)))
    return {"rise": rise, "period_s": period, "half_s": half, "d_buf_s": d_buf}


def reduce_div(path: Path, vdd: float) -> dict:
    """From the divider run: the frequency (as reduce_freq) and the whole divider's delay, over the
    div edges after 3 ns (the divider's start-up)."""
    r = _read(path, ["v(outp)", "v(outn)", "v(clk_out)", "v(q2)", "v(div)"])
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


def reduce_pulsed(path: Path, vdd: float, free_rise, period: float) -> dict:
    r = _read(path, ["v(outp)", "v(outn)", "v(inj)", "v(ref)"])
    t = r["time"]
    rise = meas.crossings(t, r["v(outp)"] - r["v(outn)"], 0.0, "rise")
    ref = meas.crossings(t, r["v(ref)"], vdd / 2, "rise")
    if ref.size != PULSES:
        raise MeasurementFailed(f"the pulsed run holds {ref.size} reference edges, not {PULSES}")
    centres, widths = pulse_centres(ref, meas.crossings(t, r["v(inj)"], vdd / 2, "rise"),
                                    meas.crossings(t, r["v(inj)"], vdd / 2, "fall"))
    arrivals, shifts, s0 = pull_scan(free_rise, rise, centres, period)
    return {"arrivals": arrivals, "shifts": shifts, "s0": s0, "d_pc": centres - ref,
            "width": widths}


def reduce_trim(path: Path, vdd: float, has_trim: bool = True) -> dict:
    r = _read(path, ["v(ref)"] + [f"v(refd{c})" for c in TRIM_CODES])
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


# =================================================================================================
# measure()
# =================================================================================================

def _sub(run: Run, name: str) -> Run:
    return dataclasses.replace(run, folder=run.folder / name)


def choose_point(law: m.CapLaw, f_target: float = m.F0, dac_range=(16, 112)) -> tuple[int, int]:
    """The bank nearest f_target at DAC 64, and the DAC code there nearest f_target (in dac_range)."""
    bank = min(range(64), key=lambda b: abs(law.f_hz(b, 64) - f_target))
    dac = min(range(dac_range[0], dac_range[1] + 1), key=lambda d: abs(law.f_hz(bank, d) - f_target))
    return bank, dac


def measure(run: Run, processes: int | None = None, log=None) -> tuple[m.Params, dict]:
    """The model's Params at the run's corner, and a record of everything measured (for the JSON).
    Raises SimulationFailed (or MeasurementFailed) if any deck or reduction fails."""
    say = log or (lambda *a: None)
    started = time.monotonic()
    cpu = {}

    def timed(name, fn, *args):
        t = time.monotonic()
        out = fn(*args)
        cpu[name] = time.monotonic() - t
        return out

    def caps():
        sub = _sub(run, "caps")
        text = sub.simulate("caps", caps_body(run), levels=[], cells=CAPS_CELLS)
        return reduce_caps(caps_states(), raw.read_all(sub.folder / "caps.raw"), text,
                           _read(sub.folder / "tau.raw", ["v(vt4)"]))

    def pd():
        sub = _sub(run, "pd")
        return bisection(sub.simulate("pd", pd_body(), cells=["bbpd"], levels=[]))

    def freq(point):
        sub = _sub(run, f"freq_b{point[0]}_d{point[1]}")
        sub.simulate("freq", freq_body(run, *point), levels=["osc"], cells=TANK_CELLS)
        return reduce_freq(sub.folder / "freq.raw")

    def pulsed(name, point, deck, period_est, tstop):
        sub = _sub(run, name)
        sub.simulate("pull", pulsed_body(run, *point, deck, period_est, tstop), levels=["osc"], cells=LOOP_CELLS)
        return sub.folder / "pull.raw"

    def free_run(point, tstop):
        sub = _sub(run, "free")
        sub.simulate("pull", free_body(run, *point, tstop), levels=["osc"], cells=TANK_CELLS)
        return reduce_free(sub.folder / "pull.raw", run.vdd)

    def divider(point):
        sub = _sub(run, "div")
        sub.simulate("div", div_body(run, *point), levels=["osc"], cells=LOOP_CELLS)
        return reduce_div(sub.folder / "div.raw", run.vdd)

    has_trim = all(f"z{k}" in subckt_ports(_netlist_text(run, "pulse_gen"), "pulse_gen") for k in range(5))

    def trim():
        sub = _sub(run, "trim")
        sub.simulate("trim", trim_body(run), levels=[], cells=["pulse_gen", "bbpd"])
        return reduce_trim(sub.folder / "trim.raw", run.vdd, has_trim)

    # a stale raw file must never be read as this run's
    for name in ("caps/caps.raw", "caps/tau.raw", "free/pull.raw", "pull0/pull.raw", "pull1/pull.raw",
                 "trim/trim.raw", "div/div.raw"):
        (run.folder / name).unlink(missing_ok=True)

    with concurrent.futures.ThreadPoolExecutor(max_workers=processes or ngspice_processes()) as pool:
        f_pd = pool.submit(timed, "pd", pd)
        caps_out = timed("caps", caps)
        law0 = caps_out["law"]
        point = choose_point(law0)
        period_est = 1 / law0.f_hz(*point)
        tstop = T_FIRST + (PULSES + 0.5) * (SPACING + 1) * period_est
        f_pull = [pool.submit(timed, f"pull{k}", pulsed, f"pull{k}", point, k, period_est, tstop) for k in (0, 1)]
        f_free = pool.submit(timed, "free", free_run, point, tstop)
        f_div = pool.submit(timed, "div", divider, point)
        cal_points = [(0, 64), (63, 64)] + [(point[0], c) for c in VAR_CODES]
        f_cal = {p: pool.submit(timed, f"freq_b{p[0]}_d{p[1]}", freq, p) for p in cal_points}
        f_trim = pool.submit(timed, "trim", trim)
        pd_out = f_pd.result()
        free = f_free.result()
        pull_paths = [f.result() for f in f_pull]
        div_out = f_div.result()
        cal = {p: f.result() for p, f in f_cal.items()}
        cal[point] = div_out["f_hz"]
        trim_out = f_trim.result()

    law = large_signal_varactor(law0, point[0], {d: f for (b, d), f in cal.items() if b == point[0] and d in VAR_CODES})
    law_errors = {f"{b},{d}": law.f_hz(b, d) / f - 1 for (b, d), f in cal.items()}
    period = free["period_s"]
    scans = [reduce_pulsed(p, run.vdd, free["rise"], period) for p in pull_paths]
    for s in scans:
        if abs(s["s0"]) > 1e-12:
            raise MeasurementFailed(f"the pulsed run differs from the free run by {s['s0']:.3g} s "
                                    "before its first pulse")
    arrivals = np.concatenate([s["arrivals"] for s in scans])
    shifts = np.concatenate([s["shifts"] for s in scans])
    # phases in the tank's own period, mapped onto T0 (the model's period) in proportion
    curve = m.PullCurve.from_scan(arrivals * m.T0 / period, shifts, m.T0)
    a0 = curve.arrival0_s * period / m.T0
    d_pc = float(np.mean(np.concatenate([s["d_pc"] for s in scans])))
    d_refd = trim_out["d_refd_s"]
    z0 = detector_zero(d_pc, d_refd, a0, free["half_s"], free["d_buf_s"], div_out["d_div_s"], pd_out["offset_s"])
    params = m.Params(law=law, pull=curve, z0_s=z0, ztrim_step_s=trim_out["ztrim_step_s"],
                      det_sigma_s=pd_out["bracket_s"], walk_s=WALK_PLACEHOLDER_S,
                      dac_tau_s=caps_out["dac_tau_s"], corner=run.corner)
    placeholders = dict(PLACEHOLDERS)
    if not has_trim:
        placeholders["ztrim_step_s"] = ("pulse_gen has no trim ports z4..z0: ztrim_step_s is "
                                        f"ZTRIM_PLACEHOLDER_S = {ZTRIM_PLACEHOLDER_S:g} s")
    wall = time.monotonic() - started
    record = {
        "corner": run.corner, "vdd": run.vdd, "temp": run.temp,
        "pull_point": {"bank": point[0], "dac": point[1]},
        "law_errors": law_errors, "calibration_hz": {f"{b},{d}": f for (b, d), f in cal.items()},
        "coil": caps_out["coil"], "bank_additivity": caps_out["bank_additivity"],
        "dac_rout_ohm": caps_out["dac_rout_ohm"],
        "free_period_s": period, "half_s": free["half_s"], "d_buf_s": free["d_buf_s"],
        "d_div_s": div_out["d_div_s"], "div_edges": div_out["div_edges"], "d_pc_s": d_pc, "d_refd_s": d_refd, "a0_s": a0,
        "pulse_width_s": float(np.mean(np.concatenate([s["width"] for s in scans]))),
        "scan": {"arrival_s": arrivals.tolist(), "shift_s": shifts.tolist()},
        "pd": pd_out, "trim": trim_out, "placeholders": placeholders,
        "curve": {"beta_at_zero": curve.slope(0.0), "pull_range_s": list(curve.pull_range())},
        "seconds": {"wall": wall, **cpu}, "core_seconds": sum(cpu.values()),
    }
    say(f"params at {run.corner}: {wall:.1f} s wall, {sum(cpu.values()):.1f} s of ngspice and reduction")
    return params, record

