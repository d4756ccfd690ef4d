"""The model's parameters measured at one corner: measure(run) -> onilck.model.Params.

Every number comes from a short simulation made here, at the run's corner, of the cells as the run
reads them (outside signoff circuits/*.sp and benches/corners/CORNER.spice; under signoff $SIGNOFF_NETLIST
and $SIGNOFF_HEADER). No constant is taken from another run, and nothing is kept for one: every
deck below is a new ngspice run in this run's folder. The decks:

- caps (one deck, AC with alter): the tank without its coil (osc_core, bank_inj with inj held low,
  buf_cml2cmos into 0.5 pF and div2_tspc) driven differentially by two sources at vdd, with each bank
  bit on alone, all off and all on; the varactor alone with vtune from dac_r2r at every DAC code of
  DAC_TABLE (the .op of each code gives vtune); the coil alone; and a second dac_r2r with a varactor
  load and a test current into vtune for the output filter's time constant. The differential
  admittance Y = (I_p - I_n) / 2 at 1 V differential gives C = Im(Y) / (2 pi f) at F_CAP; the coil's
  pi model (L, R, shunt C) comes from its admittance at two frequencies.
- frequency (len(VAR_CODES) transients at one bank, in one ngspice process a worker: freq_chain,
  the DAC's bits set by alter between runs): the tank with its real loads (bias, DAC,
  buffer into 0.5 pF, divide-by-2), started 50 mV apart at the operating point as onilck/tank.py's
  deck is, at STEP_FREQ; the free-running frequency over the whole cycles after FREQ_FROM, and its
  resolution (the two halves of that window, for the record). They give the varactor's large-signal law at the bank
  the logic's bank search would end on at SEARCH_DAC (search_bank on the caps deck's law).
- where the pull is measured: the logic's calibration on that law (the benches pass `locate`,
  which runs the logic's cold start around the model with provisional_params), else the law's
  prediction (predict_landing); the pull, free and divider decks run at that bank and the nearest
  whole DAC code. The benches compare it with the calibration on the measured Params and scan once
  more at the landing if it differs (remeasure_pull).
- pull (three transients, up to EXTRA_RUNS more): the tank with its loads and its injection driven
  by pulse_gen from the reference (about 50 ohm of rppd, 100 ps edges, inj_en high, trim at ZMID),
  in runs of pulses about SPACING tank periods apart, and the free run (pulse_gen replaced by a kit
  inverter holding inj low, as its output does between pulses), as long as the longest pulsed run
  (the coarse one's COARSE_PULSES). A pulsed run stops before each reference edge and places it from
  the tank's own last zero crossing, period and reference-to-centre delay, so that the pulse centre
  lands at its target arrival; its stops, its end among them, are on a node that holds the run's
  time, which sets no breakpoint (placement_control). The switch's pull is taken as periodic in half a tank period
  (model.PullCurve.fold): every sample counts at its phase and half a period on. The coarse run
  (COARSE_PULSES = 7 on a uniform grid over the period: the first lands where it may, with no delay
  known yet, and the rest are placed at whole sevenths of the period after it; an odd count, so
  that folded the 7 fall on 7 phases T0/14 apart) gives the pol = 0 zero's first arrival (the
  folded chords' zero nearest the tank's rising zero crossing) and the placement's fixed offset
  (placement_offset); the dense run (every pulse placed, the first from the coarse run's delay)
  spreads DENSE_PULSES = 6 over +-DENSE_HALF_S of that estimate. If the zero fell where the fit's
  window (+-FIT_HALF_S of the folded scan's zero: model.PullCurve.fit_window) holds fewer than two
  samples on a side or fewer than six in all, a further dense run of EXTRA_PULSES goes on the short
  side of the zero as the scan so far gives it (extra_targets), at most EXTRA_RUNS times; still
  short, the fit fails. A pulse's shift is the change, from the window before it to the window
  before the next pulse, of the pulsed tank's rising zero crossings against the free run's at the
  same count; its arrival is its centre's time after the (shifted) free run's rising zero crossing.
  The curve is model.PullCurve.from_scan, folded, with a cubic fit over +-FIT_HALF_S of the pol = 0
  zero, which stands at the other zero, exactly half a period away, too; the rest of the period
  stands as sampled (linearly interpolated).
  The free run also gives the period, h and the buffer's delay from the tank's falling crossing to
  clk_out's falling edge; the pulsed runs give ref to the pulse centre.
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
from .ngspice import ROOT, Run, Session, SimulationFailed
from .ngspice import processes as ngspice_processes

# ---- what is measured, and how finely ------------------------------------------------------------
DAC_TABLE = tuple(range(0, 128, 16)) + (127,)  # DAC codes of the varactor's small-signal table: the
                                                # search's bank is read from it at SEARCH_DAC (96, on
                                                # the grid) and the fixed part at code 0; the law the
                                                # model runs on is the large-signal one (VAR_CODES)
F_CAP = 2.0e9                                   # the frequency the capacitances are read at
COIL_FREQS = (1.9e9, 2.1e9)                     # the coil's pi model from its admittance at these
AC_FREQS = (1.9e9, 2.0e9, 2.1e9)                # the caps deck's AC points (F_CAP among them)
COARSE_PULSES = 7                               # reference edges of the coarse pulsed run, on a
                                                # uniform grid over the period; odd: folded by half a
                                                # period (model.PullCurve.fold) the 7 fall on 7
                                                # phases T0/14 = 35.7 ps apart (11 unfolded were 45 ps
                                                # apart: notes/model-pull-fold.md)
DENSE_PULSES = 6                                # the dense run's, about the pol = 0 zero only (the
                                                # fit needs degree + 3 = 6 near the zero; folded, they
                                                # stand at the other zero too)
EXTRA_RUNS = 2                                  # further dense runs at most, when the fit's window
                                                # is short of samples on a side (extra_targets)
EXTRA_PULSES = 3                                # the pulses of each, on the short side
DENSE_HALF_S = 25e-12                           # the dense run's pulses over a0_est +- this
KICK_COARSE_PULSES = 8                          # the kick's coarse run: a uniform grid over the whole
                                                # period (its curve is not folded: one stable zero)
KICK_DENSE_PULSES = 6                           # the kick's dense run, over its zero estimate +- DENSE_HALF_S
PROVISIONAL_KICK_S = 60e-12                     # provisional_params' kick: a sine over one tank period
FIT_HALF_S = 40e-12                             # the pull curve's fit takes the samples within this
                                                # of the zero: the dense run's, placed +-DENSE_HALF_S
                                                # about the coarse chord's zero, which the curve's
                                                # bend puts up to about 15 ps off (8.4 ps at typical,
                                                # the 7-pulse grid on 59474e0's circuit; at slow with
                                                # the switch's wider pulse a +-20 ps run and a +-30 ps
                                                # fit left one sample below the zero:
                                                # notes/model-pull-fit-window.md)
PROVISIONAL_PULL_S = 20e-12                     # provisional_params' sine over half a tank period (slope 0.50 at its zeros)
DAC_TOL = 4                                     # the model's landing within this many DAC codes of the
                                                # scanned point (same bank): no second scan
SPACING = 16                                    # tank periods between pulses (about): the loop's own,
                                                # so that a pulse's whole aftermath (the amplitude and
                                                # phase relax over more than ten periods) is in its shift
T_FIRST = 5e-9                                  # the first reference edge of the pulsed runs
STEP_PULL = 5e-12                               # 100 steps a tank period (see docs/model.md)
STEP_FREQ = 5e-12                               # as STEP_PULL: trap's frequency warping is alike
FREQ_TSTOP = 12e-9                              # frequency runs: cycles from FREQ_FROM to the end
FREQ_FROM = 6e-9
DIV_TSTOP = 16e-9                               # the divider run: div edges after 3 ns, and a frequency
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

# The cells these decks instantiate (outside signoff: circuits/CELL.sp; under signoff the netlist has all)
CAPS_CELLS = ["coil", "osc_core", "bank_inj", "varactor", "inj_pair", "dac_r2r", "bias_beta", "buf_cml2cmos",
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


VAR_CODES = (0, 60, 78, 94, 108, 127)   # large-signal varactor points, dense where it turns and
                                        # where the calibration lands (notes/ci-budget.md)
LAW_CHECK_BANKS = ()                    # banks whose law error at DAC 64 is measured (none since
                                        # the cut of notes/ci-budget.md: a record, not a parameter)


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
             instance("Xd2", "div2_tspc", d2, {"clk": "clk1", "pol": "0", "rstb": "vdd", "q": "q1x", "qb": "q1y",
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
            "Xosc outp outn bk5 bk4 bk3 bk2 bk1 bk0 inj kick vtune vbn vdd 0 osc",
            "Xbuf outp outn clk_out vdd 0 buf_cml2cmos",
            "Xload clk_out 0 cap_cmim w=18.25u l=18.25u"]


INJ_LOW = ["* the injection gates (the switch's inj, the kick's kick) held low by kit inverters",
           "XIp inj vdd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4",
           "XIn inj vdd 0 0 sg13_lv_nmos w=4u l=0.13u ng=2",
           "XKp kick vdd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4",
           "XKn kick vdd 0 0 sg13_lv_nmos w=4u l=0.13u ng=2"]


def _div2(run: Run, rstb: str) -> str:
    d2 = subckt_ports(_netlist_text(run, "div2_tspc"), "div2_tspc")
    return instance("Xd2", "div2_tspc", d2, {"clk": "clk_out", "pol": "0", "rstb": rstb, "q": "q2", "qb": "q2b",
                                             "vdd": "vdd", "vss": "0"})


def _tran(step: float, tstop: float, write: str) -> list[str]:
    return [".ic v(outp)={vdd+0.025} v(outn)={vdd-0.025}", ".options method=trap",
            ".control", "set num_threads=1", f"tran {step:g} {tstop:.6g} 0 {step:g}", f"write {write}", ".endc"]


def freq_body(run: Run, bank: int, dac: int) -> str:
    """The tank with its real loads at one point, as onilck/tank.py's deck (inj held low by a kit
    inverter, started 50 mV apart at the operating point); writes freq.raw."""
    return "\n".join(tank_nets(bank, dac, run.vdd) + INJ_LOW + [_div2(run, "vdd")]
                     + _tran(STEP_FREQ, FREQ_TSTOP, "freq.raw v(outp) v(outn)"))


def freq_chain_body(run: Run, bank: int) -> str:
    """freq_body's circuit for one ngspice process that runs a bank's frequency runs one after
    another (freq_chain): the DAC's bits on DC sources Vd6 .. Vd0 that freq_chain_commands sets with
    alter before each run; the same .ic, method and loads. No .control: the session gives the runs."""
    return "\n".join(tank_nets(bank, 0, run.vdd) + INJ_LOW + [_div2(run, "vdd")]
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


def coarse_targets(period: float, pulses: int = COARSE_PULSES) -> list[float]:
    """The coarse run's targets, placed relative to its first pulse (pulsed_body with
    relative=True): the first's target 0 (s after a rising zero crossing; with no delay known yet it
    lands where it may, its delay later), the others' offsets after the first's landing, j/pulses of
    the period (j = 1 ..): the run's pulses on a uniform grid over the whole period, wherever the
    first lands. An odd count: folded by half a period (model.PullCurve.fold) the grid falls on
    `pulses` distinct phases, period / (2 pulses) apart, twice as dense as unfolded; an even count
    would fold onto half as many."""
    if int(pulses) != pulses or pulses < 3:
        raise MeasurementFailed(f"a coarse run needs at least 3 pulses, not {pulses!r}")
    return [0.0] + [j / pulses * period for j in range(1, int(pulses))]


def landed_targets(targets_s, first_delay_s: float, period: float, dpc_init: float = 0.0) -> list[float]:
    """Where the pulses of a relative run (pulsed_body with relative=True) were aimed, as absolute
    arrivals (s after a rising zero crossing, in the deck's frame, within the period): the first
    pulse lands its measured reference-to-centre delay first_delay_s after its target, less the
    delay it was placed with (dpc_init), and the others targets_s[j] after it."""
    t = [float(x) for x in targets_s]
    for name, v in (("the first pulse's delay", first_delay_s), ("period", period), ("dpc_init", dpc_init)):
        if not math.isfinite(v):
            raise MeasurementFailed(f"{name} is not finite")
    if len(t) < 2 or not all(math.isfinite(x) for x in t):
        raise MeasurementFailed("a relative run's targets are missing or not finite")
    base = t[0] + first_delay_s - dpc_init
    return [base % period] + [(base + x) % period for x in t[1:]]


def extra_targets(window: dict, period: float, pulses: int = EXTRA_PULSES, half: float = FIT_HALF_S) -> list[float]:
    """Arrival targets (s after a rising zero crossing, in [0, period)) of a further dense run when
    the fit's window is short (window: model.PullCurve.fit_window of the scan so far, not ok): the
    zero fell where the dense run left one side of it short. `pulses` on the short side of the
    refined zero estimate window["a0_s"] (the folded scan's chord zero, which the dense samples
    around it now give), at 0.2 to 0.7 of half from it: inside the fit's window with 0.3 half to
    spare for the placement's error. The short side: the one with fewer than two samples (before
    first), else, with two on each side and fewer than the fit needs in all, the side with fewer
    (before on a tie). MeasurementFailed on a window that is not short, or garbled."""
    try:
        a0, before, after, need = (float(window["a0_s"]), int(window["before"]), int(window["after"]),
                                   int(window["need"]))
    except (KeyError, TypeError, ValueError):
        raise MeasurementFailed(f"a fit window without its zero and counts: {window!r}") from None
    if not math.isfinite(a0) or min(before, after) < 0 or need < 4:
        raise MeasurementFailed(f"a garbled fit window: {window!r}")
    if before >= 2 and after >= 2 and before + after >= need:
        raise MeasurementFailed("the fit's window is not short: no further run to place")
    if int(pulses) != pulses or pulses < 1:
        raise MeasurementFailed(f"a further dense run needs at least one pulse, not {pulses!r}")
    if before < 2:
        side = -1.0
    elif after < 2:
        side = 1.0
    else:
        side = -1.0 if before <= after else 1.0
    return [float((a0 + side * x * half) % period) for x in np.linspace(0.2, 0.7, int(pulses))]


def dense_targets(a0_est: float, period: float, pulses: int = DENSE_PULSES,
                  half: float = DENSE_HALF_S) -> list[float]:
    """Arrival targets of the dense run: `pulses` evenly over a0_est +- half (every pulse placed,
    the first from the coarse run's delay), wrapped into the period."""
    if not (math.isfinite(a0_est) and pulses >= 2):
        raise MeasurementFailed(f"no zero-pull estimate to place the dense run on: {a0_est!r}")
    return [float((a0_est + x) % period) for x in np.linspace(-half, half, pulses)]


def placement_offset(arrivals, targets_s, period: float, max_spread: float = 10e-12) -> float:
    """How much later than its target a placed pulse lands, as the reduction reads its arrival: the
    mean of (arrival - target), wrapped to half a period, over the placed pulses (both lists without
    the run's unplaced first pulse). The deck places each pulse from the pulsed tank's last zero
    crossing and a delay measured at the reference's and inj's vdd/2 points, which differs from the
    arrival's reference (the free run's crossing shifted) by a fixed amount; the dense run's targets
    are corrected by it. MeasurementFailed if the offsets spread by more than max_spread."""
    a = np.asarray(arrivals, dtype=float)
    t = np.asarray(targets_s, dtype=float)
    if a.size != t.size or a.size < 2 or not (np.isfinite(a).all() and np.isfinite(t).all()):
        raise MeasurementFailed("placement offset: arrivals and targets missing or of unequal length")
    d = m.wrap_array(a - t, period)
    if np.ptp(d) > max_spread:
        raise MeasurementFailed(f"the placed pulses landed {d.min() * 1e12:.1f} to {d.max() * 1e12:.1f} ps "
                                "from their targets: the placement is not a fixed offset")
    return float(np.mean(d))


RUN_CLOCK = "Vrun_t run_t 0 PWL(0 0 1 1)"      # the run's time as a voltage (1 V a second, no load)
END_MARGIN_S = 1e-9                             # tran's stop beyond a pulsed run's end (never reached)


def placement_control(targets_s: list[float], period_est: float, tstop: float, vdd: float,
                      dpc0: float | None = None, relative: bool = False,
                      write: str = "pull.raw v(outp) v(outn) v(inj) v(ref)", node: str = "inj") -> list[str]:
    """The .control script of a pulsed run (pulsed_body): one transient that stops before each
    reference edge, places the edge by `alter` of Vrefs's PWL from the tank's last rising zero
    crossing of v(outp) - v(outn), its period and the reference-to-centre delay (v(ref) to the
    centre of v(inj)), and resumes; after the last pulse it stops at tstop, the run's end, and
    writes the raw file.

    Every stop is on the value of run_t (RUN_CLOCK, the run's time as a voltage), never on `time`,
    and the run ends at a stop (its vectors up to the first point past tstop), never at tran's own
    stop time, END_MARGIN_S later. ngspice makes `stop when time > t` a breakpoint at t (the six
    digits the script writes); after it the accepted points step 0.5, 1, 2 and 4 ps and then
    STEP_PULL, on the 0.1 ps lattice of six-digit times less the rounding of the additions (about
    2e-21 s after 15 ns). A final time of six digits then fell on a point in one run of 50, about
    2e-21 s after it: ngspice drops a breakpoint that close, but not the final one; it stepped the
    2e-21 s, where Newton's iteration did not converge, and the run ended "Timestep too small; time
    = (the final time) ... trouble with node vdiv_rst#branch" (notes/model-pull-scan-range.md). A
    stop on a node's value sets no breakpoint: the run pauses at the first time point past it,
    wherever that falls. MeasurementFailed on targets that are missing or not finite, a period or
    an end that is not finite and positive, an end before the pulses. node: the pulse's node (inj,
    the switch's; kick, the kick's), whose centre is placed."""
    try:
        tg = [float(x) for x in targets_s]
        per, end, v = float(period_est), float(tstop), float(vdd)
    except (TypeError, ValueError):
        raise MeasurementFailed(f"a pulsed run's targets, period, end or supply are garbled: {targets_s!r}, "
                                f"{period_est!r}, {tstop!r}, {vdd!r}") from None
    if not tg or not all(math.isfinite(x) for x in tg):
        raise MeasurementFailed(f"a pulsed run needs finite targets, not {targets_s!r}")
    for name, x in (("period", per), ("end", end), ("supply", v)):
        if not (math.isfinite(x) and x > 0):
            raise MeasurementFailed(f"a pulsed run's {name} is {x!r}")
    if dpc0 is not None and not math.isfinite(float(dpc0)):
        raise MeasurementFailed(f"a pulsed run's first delay is {dpc0!r}")
    pulses = len(tg)
    if end < T_FIRST + pulses * (SPACING + 1) * per:
        raise MeasurementFailed(f"a pulsed run of {pulses} pulses {per * 1e12:.1f} ps apart cannot end at "
                                f"{end:g} s")
    half = v / 2
    ctl = [".control", "set num_threads=1"]
    names = ["k", "per", "dpc", "tnow", "cb", "tg", "n", "tr", "t1", "t2", "t3", "t4", "tnext", "vv",
             "base", "bset", "dpci"]
    ctl += [f"let {name} = 0" for name in names]
    ctl += [f"let per = {per:.6g}", f"let vv = {v:g}", f"let tgt = vector({pulses})"]
    ctl += [f"let tgt[{k}] = {x:.6g}" for k, x in enumerate(tg)]
    if dpc0 is not None:
        ctl += [f"let dpc = {float(dpc0):.6g}", f"let dpci = {float(dpc0):.6g}"]
    ctl += [f"stop when v(run_t) > {T_FIRST - 0.3e-9:.6g}",
            f"tran {STEP_PULL:g} {end + END_MARGIN_S:.6g} 0 {STEP_PULL:g}",
            f"while const.k < {pulses}",
            "  let vd = v(outp) - v(outn)",
            "  meas tran mx when vd=0 rise=LAST",
            "  let const.cb = mx - 4.5*const.per",
            "  meas tran mb when vd=0 rise=1 from=$&const.cb",
            "  let const.per = (mx - mb)/4",
            "  if const.k > 0",
            f"    meas tran mr when v(ref)={half:g} rise=LAST",
            f"    meas tran mi when v({node})={half:g} rise=LAST",
            f"    meas tran mf when v({node})={half:g} fall=LAST",
            "    let const.dpc = (mi + mf)/2 - mr",
            *(["    if const.bset < 1",
               "      let const.base = const.tgt[0] + const.dpc - const.dpci",
               "      let const.bset = 1",
               "    end"] if relative else []),
            "  end",
            "  let const.tnow = time[length(time)-1]",
            "  let const.tg = mx + const.base + const.tgt[const.k] - const.dpc",
            "  let const.n = ceil((const.tnow + 0.2n - const.tg)/const.per)",
            "  let const.tr = const.tg + const.n*const.per",
            "  let const.t1 = const.tr + 100p",
            "  let const.t2 = const.tr + 3n",
            "  let const.t3 = const.tr + 3.1n",
            "  let const.t4 = const.tnow + 0.1n",
            f"  alter @vrefs[pwl] = [ 0 0 $&const.t4 0 $&const.tr 0 $&const.t1 $&const.vv $&const.t2 $&const.vv "
            f"$&const.t3 0 {end + END_MARGIN_S + 1e-9:.6g} 0 ]",
            '  echo "placed $&const.k at $&const.tr period $&const.per delay $&const.dpc"',
            f"  let const.tnext = const.tr + {SPACING - 0.5}*const.per - 0.2n",
            f"  if const.k > {pulses - 2}",
            f"    let const.tnext = {end:.6g}",
            "  end",
            "  delete all",
            "  stop when v(run_t) > $&const.tnext",
            "  let const.k = const.k + 1",
            "  resume",
            "end",
            f"write {write}", ".endc"]
    return ctl


def pulsed_body(run: Run, bank: int, dac: int, targets_s: list[float], period_est: float, tstop: float,
                dpc0: float | None = None, relative: bool = False, pulse: str = "inj") -> str:
    """The tank with its loads, its injection driven by pulse_gen from the reference (100 ps edges
    behind about 50 ohm of rppd; inj_en high, trim at ZMID, no divider reset). The run stops before
    each reference edge and places the edge from the tank's own last rising zero crossing and
    period, and from the reference-to-pulse-centre delay (the pulse before's, or dpc0 for the first
    pulse: without it the first pulse, placed without a delay, lands where it may), so that the
    pulse's centre lands at its target arrival targets_s[k] (s after a rising zero crossing); then it
    goes on. With relative, targets_s[k] for k >= 1 are offsets after the first pulse's landing
    (targets_s[0] plus its measured delay less the one it was placed with: landed_targets).
    len(targets_s) edges, about SPACING periods apart; the run ends at tstop, by a stop
    (placement_control). pulse: "inj" (the switch's pulses: inj_en high, kick_en low) or "kick"
    (the kick's: kick_en high, inj_en low), the node whose pulses are placed and written to the raw
    file as v(inj) or v(kick). Writes pull.raw."""
    vdd = run.vdd
    if pulse not in ("inj", "kick"):
        raise MeasurementFailed(f"a pulsed run's pulse is inj or kick, not {pulse!r}")
    ctl = placement_control(targets_s, period_est, tstop, vdd, dpc0, relative,
                            write=f"pull.raw v(outp) v(outn) v({pulse}) v(ref)", node=pulse)
    pg = subckt_ports(_netlist_text(run, "pulse_gen"), "pulse_gen")
    zn, zsrc = trim_nets(m.ZMID)
    # the reference starts high and falls at 1 ns: pulse_gen takes inj_en on the reference's
    # falling edge, so the first rising edge needs a falling one before it
    lines = tank_nets(bank, dac, vdd) + [
        "* the reference: 100 ps edges behind about 50 ohm of rppd; its rising edges are placed by",
        "* the .control script below while the run is stopped",
        f"Vrefs refs 0 PWL(0 {vdd:g} 1n {vdd:g} 1.1n 0 {tstop + END_MARGIN_S + 1e-9:.6g} 0)",
        "Xrs refs ref 0 rppd w=4u l=0.6u",
        f"Vinj_en inj_en 0 {vdd if pulse == 'inj' else 0:g}",
        f"Vkick_en kick_en 0 {vdd if pulse == 'kick' else 0:g}",
        "Vdiv_rst div_rst 0 0",
        *zsrc,
        instance("Xpg", "pulse_gen", pg, {"ref": "ref", "inj_en": "inj_en", "kick_en": "kick_en",
                                          "inj_hold": "0", "div_rst": "div_rst", "inj": "inj", "kick": "kick",
                                          "refd": "refd", "div_rstb": "drstb",
                                          "vdd": "vdd", "vss": "0", **zn}),
        _div2(run, "drstb" if "div_rstb" in pg else "vdd"),
        "* the run's time as a voltage, for the .control script's stops (placement_control)",
        RUN_CLOCK,
        ".ic v(outp)={vdd+0.025} v(outn)={vdd-0.025}", ".options method=trap"]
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
    return "\n".join(lines + _tran(STEP_FREQ, DIV_TSTOP, "div.raw v(outp) v(outn) v(clk_out) v(q2) v(div)"))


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
            instance(f"Xpg{code}", "pulse_gen", pg, {"ref": "ref", "inj_en": "inj_en", "kick_en": "0",
                                                     "inj_hold": "0", "div_rst": "div_rst", "kick": f"kick{code}",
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
    return reduce_freq_resolved(path)["f_hz"]


def reduce_freq_resolved(path: Path) -> dict:
    """A frequency run's frequency over the whole cycles after FREQ_FROM, and its resolution
    (frequency_and_resolution)."""
    r = _read(path, ["v(outp)", "v(outn)"])
    rises = meas.crossings(r["time"], r["v(outp)"] - r["v(outn)"], 0.0, "rise")
    f, df = frequency_and_resolution(rises, FREQ_FROM)
    if not 0.5e9 < f < 5e9:
        raise MeasurementFailed(f"implausible free-running frequency {f:g} Hz")
    return {"f_hz": f, "resolution": df}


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


def reduce_pulsed(path: Path, vdd: float, free_rise, period: float, pulses: int, node: str = "inj") -> dict:
    r = _read(path, ["v(outp)", "v(outn)", f"v({node})", "v(ref)"])
    t = r["time"]
    rise = meas.crossings(t, r["v(outp)"] - r["v(outn)"], 0.0, "rise")
    ref = meas.crossings(t, r["v(ref)"], vdd / 2, "rise")
    if ref.size != pulses:
        raise MeasurementFailed(f"the pulsed run holds {ref.size} reference edges, not {pulses}")
    centres, widths = pulse_centres(ref, meas.crossings(t, r[f"v({node})"], vdd / 2, "rise"),
                                    meas.crossings(t, r[f"v({node})"], vdd / 2, "fall"))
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
    """The bank nearest f_target at DAC 64, and the DAC code there nearest f_target (in dac_range):
    the middle-DAC point that the pull was scanned at before the landing (kept for the record)."""
    bank = min(range(64), key=lambda b: abs(law.f_hz(b, 64) - f_target))
    dac = min(range(dac_range[0], dac_range[1] + 1), key=lambda d: abs(law.f_hz(bank, d) - f_target))
    return bank, dac


def search_dac(path: Path = ROOT / "rtl" / "ctrl_seq.sv") -> int:
    """SEARCH_DAC, the DAC code the logic's bank search runs at, read from the sequencer's parameter."""
    try:
        found = re.findall(r"parameter\s+int\s+SEARCH_DAC\s*=\s*(\d+)", Path(path).read_text())
    except OSError as error:
        raise MeasurementFailed(f"cannot read the sequencer's SEARCH_DAC: {error}") from None
    if len(found) != 1 or not 0 <= int(found[0]) <= 127:
        raise MeasurementFailed("the sequencer has no single SEARCH_DAC parameter in 0..127")
    return int(found[0])


def _search_window(bit: int) -> int:
    """The bank search's first counting window for a bit (rtl/bank_search.sv's wbase)."""
    return 32 if bit >= 4 else 64 if bit >= 2 else 128


def search_bank(law: m.CapLaw, dac: int, f_target: float = m.F0) -> int:
    """The bank code the logic's bank search (rtl/bank_search.sv) ends on at DAC code dac, on the
    law, with each window's count of div edges taken as its likeliest value, the nearest whole number
    to W f / f_target: the successive approximation from bit 5 down, a trial kept when its count is
    at least the window W (a count of exactly W keeps it); a count within 1 of W is unsure, and for
    bits 5 to 2 it is counted again over 256 cycles, the trial taken as the code if still within 1
    of 256 (about 0.4 to 0.8 % of f). MeasurementFailed where the logic reports a failure (the target
    outside the bank's range at that DAC code)."""
    def diff(code: int, window: int) -> int:
        return int(math.floor(window * law.f_hz(code, dac) / f_target + 0.5)) - window

    code = 0
    for bit in range(5, -1, -1):
        trial = code | (1 << bit)
        d = diff(trial, _search_window(bit))
        if abs(d) < 2 and bit >= 2:
            d = diff(trial, 256)
            if abs(d) < 2:
                return trial
        if d >= 0:
            code = trial
    if code == 63 and diff(63, 128) >= 0:
        raise MeasurementFailed(f"the law is at or above {f_target:g} Hz at bank 63, DAC {dac}: "
                                "the search fails low")
    if code == 0 and diff(0, 256) < 0:
        raise MeasurementFailed(f"the law is below {f_target:g} Hz at bank 0, DAC {dac}: the search fails high")
    return code


def landing_code(law: m.CapLaw, bank: int, f_target: float = m.F0, near: float = 64.0) -> float:
    """The DAC code (0..127, to 1/64) where the law gives f_target at that bank: of the crossings,
    the one nearest `near`; the nearer end of the range if the bank does not reach f_target."""
    grid = np.linspace(0.0, 127.0, 127 * 64 + 1)
    err = np.array([law.f_hz(bank, x) for x in grid]) - f_target
    cross = np.flatnonzero(np.sign(err[:-1]) != np.sign(err[1:]))
    if cross.size == 0:
        return float(grid[int(np.argmin(np.abs(err)))])
    k = cross[int(np.argmin(np.abs(grid[cross] - near)))]
    return float(grid[k] - err[k] * (grid[k + 1] - grid[k]) / (err[k + 1] - err[k]))


def predict_landing(law: m.CapLaw, dac_search: int, f_target: float = m.F0) -> dict:
    """Where the logic's calibration lands on the law: the bank the search ends on at dac_search,
    and the DAC code where the law gives f_target there (the detector-zero calibration steps the DAC
    until the free-running frequency is 16 f_ref). Returns bank, dac (the code, a fraction) and
    point (bank, the nearest whole code: where the decks run)."""
    bank = search_bank(law, dac_search, f_target)
    code = landing_code(law, bank, f_target, near=dac_search)
    return {"bank": bank, "dac": code, "point": (bank, int(round(code)))}


def landing_differs(point: tuple[int, int], bank: int, code: float, tol: float = DAC_TOL) -> bool:
    """True when the calibration's landing (bank, code) is not the scanned point: another bank, or
    the DAC more than tol codes off."""
    return int(bank) != int(point[0]) or not abs(float(code) - float(point[1])) <= tol


def _run_pull(run: Run, submit, law: m.CapLaw, point: tuple[int, int], tag: str = "", log=None,
              with_kick: bool = True) -> dict:
    """The point's decks: the free run and the coarse pulsed run side by side, then the dense run
    (placed from the folded coarse run's zero-pull estimate and delay) beside the divider run, and
    while the fit's window is short of samples (model.PullCurve.fit_window) up to EXTRA_RUNS further
    dense runs on its short side (extra_targets). submit(name, fn, *args) starts one on the pool and
    returns its future. Returns their reductions."""
    say = log or (lambda *a: None)
    period_est = 1 / law.f_hz(*point)

    def length(pulses: int) -> float:
        return T_FIRST + (pulses + 0.5) * (SPACING + 1) * period_est

    # the free run covers the longest pulsed run
    tstop = length(max(COARSE_PULSES, DENSE_PULSES, EXTRA_PULSES, KICK_COARSE_PULSES, KICK_DENSE_PULSES))

    def pulsed(name, targets_s, dpc0, relative=False, pulse="inj"):
        sub = _sub(run, name)
        (sub.folder / "pull.raw").unlink(missing_ok=True)
        sub.simulate("pull", pulsed_body(run, *point, targets_s, period_est, length(len(targets_s)), dpc0,
                                         relative, pulse), levels=["osc"], cells=LOOP_CELLS)
        return sub.folder / "pull.raw"

    def divider():
        sub = _sub(run, "div" + tag)
        (sub.folder / "div.raw").unlink(missing_ok=True)
        sub.simulate("div", div_body(run, *point), levels=["osc"], cells=LOOP_CELLS)
        return reduce_div(sub.folder / "div.raw", run.vdd)

    def free_run():
        sub = _sub(run, "free" + tag)
        (sub.folder / "pull.raw").unlink(missing_ok=True)
        sub.simulate("pull", free_body(run, *point, tstop), levels=["osc"], cells=TANK_CELLS)
        return reduce_free(sub.folder / "pull.raw", run.vdd)

    coarse_tg = coarse_targets(period_est)
    kick_tg = coarse_targets(period_est, KICK_COARSE_PULSES)
    f_free = submit("free" + tag, free_run)
    f_coarse = submit("pull_coarse" + tag, pulsed, "pull_coarse" + tag, coarse_tg, None, True)
    f_kick = submit("kick_coarse" + tag, pulsed, "kick_coarse" + tag, kick_tg, None, True, "kick") if with_kick else None
    free = f_free.result()
    period = free["period_s"]
    coarse = reduce_pulsed(f_coarse.result(), run.vdd, free["rise"], period, COARSE_PULSES)
    a0_est, _ = m.PullCurve.chord_zero(coarse["arrivals"], coarse["shifts"], period)   # folded
    aimed = landed_targets(coarse_tg, float(coarse["d_pc"][0]), period)
    offset = placement_offset(coarse["arrivals"], aimed, period)
    dpc0 = float(np.mean(coarse["d_pc"]))
    f_div = submit("div" + tag, divider)
    dense_tg = dense_targets(a0_est - offset, period)
    f_dense = submit("pull_dense" + tag, pulsed, "pull_dense" + tag, dense_tg, dpc0)
    kick_scans = []
    if with_kick:
        # the kick's dense run, placed from its coarse run's zero (one stable zero: the scan unfolded)
        kick_coarse = reduce_pulsed(f_kick.result(), run.vdd, free["rise"], period, KICK_COARSE_PULSES, "kick")
        kzeros = m.PullCurve.chord_zeros(kick_coarse["arrivals"], kick_coarse["shifts"], period)
        if len(kzeros) != 1:
            raise MeasurementFailed(f"the kick's coarse scan rises through zero {len(kzeros)} times a period, "
                                    "not once")
        k_aimed = landed_targets(kick_tg, float(kick_coarse["d_pc"][0]), period)
        k_offset = placement_offset(kick_coarse["arrivals"], k_aimed, period)
        k_dpc0 = float(np.mean(kick_coarse["d_pc"]))
        kick_dense_tg = dense_targets(kzeros[0][0] - k_offset, period, KICK_DENSE_PULSES)
        f_kdense = submit("kick_dense" + tag, pulsed, "kick_dense" + tag, kick_dense_tg, k_dpc0, False, "kick")
        kick_scans = [kick_coarse, reduce_pulsed(f_kdense.result(), run.vdd, free["rise"], period,
                                                 KICK_DENSE_PULSES, "kick")]
        # as the switch's: while the kick's fit window is short, further runs on its short side
        for k in range(EXTRA_RUNS):
            window = kick_window(np.concatenate([sc["arrivals"] for sc in kick_scans]),
                                 np.concatenate([sc["shifts"] for sc in kick_scans]), period, FIT_HALF_S)
            if window["ok"]:
                break
            extra_tg = [(t - k_offset) % period for t in extra_targets(window, period)]
            say(f"params: the kick's {window['message']}: a further run of {len(extra_tg)} kick pulses on the "
                f"short side of its zero estimate {window['a0_s'] * 1e12:.2f} ps")
            name = f"kick_extra{k + 1}" + tag
            f_extra = submit(name, pulsed, name, extra_tg, k_dpc0, False, "kick")
            kick_scans.append(reduce_pulsed(f_extra.result(), run.vdd, free["rise"], period, len(extra_tg), "kick"))
    scans = [coarse, reduce_pulsed(f_dense.result(), run.vdd, free["rise"], period, len(dense_tg))]
    windows = []
    for k in range(EXTRA_RUNS + 1):
        arrivals = np.concatenate([sc["arrivals"] for sc in scans])
        shifts = np.concatenate([sc["shifts"] for sc in scans])
        window = m.PullCurve.fit_window(arrivals, shifts, period, FIT_HALF_S)
        windows.append({key: window[key] for key in ("a0_s", "before", "after", "ok")})
        if window["ok"] or k == EXTRA_RUNS:
            break      # short after EXTRA_RUNS: from_scan fails with the window's message
        extra_tg = [(t - offset) % period for t in extra_targets(window, period)]
        say(f"params: {window['message']}: a further dense run of {len(extra_tg)} pulses on the short "
            f"side of the zero estimate {window['a0_s'] * 1e12:.2f} ps")
        name = f"pull_extra{k + 1}" + tag
        f_extra = submit(name, pulsed, name, extra_tg, dpc0)
        scans.append(reduce_pulsed(f_extra.result(), run.vdd, free["rise"], period, len(extra_tg)))
    div_out = f_div.result()
    for sc in scans + kick_scans:
        if abs(sc["s0"]) > 1e-12:
            raise MeasurementFailed(f"the pulsed run differs from the free run by {sc['s0']:.3g} s "
                                    "before its first pulse")
    # phases in the tank's own period, mapped onto T0 (the model's period) in proportion
    curve = m.PullCurve.from_scan(arrivals * m.T0 / period, shifts, m.T0, fit_half_s=FIT_HALF_S * m.T0 / period)
    a0 = curve.arrival0_s * period / m.T0
    d_pc = float(np.mean(np.concatenate([sc["d_pc"] for sc in scans])))
    kick = kick_from_scans(kick_scans, period, a0, d_pc) if with_kick else None
    return {"free": free, "div": div_out, "scans": scans, "arrivals": arrivals, "shifts": shifts,
            "curve": curve, "a0": a0, "a0_est": a0_est, "placement_offset": offset, "period": period,
            "fit_windows": windows, "d_pc": d_pc,
            "width": float(np.mean(np.concatenate([sc["width"] for sc in scans]))), "kick": kick}


def kick_window(arrival_s, shift_s, period: float, half: float = FIT_HALF_S, degree: int = m.FIT_DEGREE) -> dict:
    """The kick's fit window (model.PullCurve.from_kick_scan's rule: degree + 3 samples within half
    of the unfolded scan's one chord zero, two on each side), in the form extra_targets takes:
    {"a0_s", "before", "after", "need", "ok", "message"}. MeasurementFailed unless the scan rises
    through zero exactly once a period."""
    a = np.asarray(arrival_s, dtype=float)
    s = np.asarray(shift_s, dtype=float)
    zeros = m.PullCurve.chord_zeros(a, s, period)
    if len(zeros) != 1:
        raise MeasurementFailed(f"the kick's scan rises through zero {len(zeros)} times a period, not once")
    a0 = zeros[0][0]
    x = m.wrap_array(a - a0, period)
    near = np.abs(x) <= half
    before, after = int((x[near] < 0).sum()), int((x[near] > 0).sum())
    need = int(degree) + 3
    ok = bool(near.sum() >= need and before >= 2 and after >= 2)
    return {"a0_s": float(a0), "before": before, "after": after, "need": need, "ok": ok,
            "message": f"{int(near.sum())} scan samples within {half * 1e12:.0f} ps of the zero ({before} before, "
                       f"{after} after it); the fit needs {need}, two on each side"}


def kick_from_scans(kick_scans: list[dict], period: float, a0_s: float, d_pc_s: float) -> dict:
    """The kick's curve and its zero in the switch's phase, from its scans (reduce_pulsed of the
    kick's runs: arrivals of the kick's pulse centre after a rising zero crossing, shifts, and each
    pulse's reference-to-centre delay d_pc) and the switch's zero-pull arrival a0_s and mean delay
    d_pc_s at the same point. For one reference edge the kick's pulse comes delta = d_pc(kick) -
    d_pc_s after the switch's, so at the switch's phase e (its pulse at a0 + e) the kick meets the
    tank at a0 + e + delta and pulls P_kick(e - (a_k0 - a0 - delta)): kick_zero = a_k0 - a0 - delta,
    wrapped, in the tank's period, mapped onto T0 in proportion as the switch's phases are.
    Returns {"curve" (model.PullCurve.from_kick_scan on T0, fitted near its zero), "zero_s" (T0),
    "arrival0_s", "delta_s", "d_pc_s", "width_s" (the tank's own period), "arrivals", "shifts"}."""
    arrivals = np.concatenate([sc["arrivals"] for sc in kick_scans])
    shifts = np.concatenate([sc["shifts"] for sc in kick_scans])
    curve = m.PullCurve.from_kick_scan(arrivals * m.T0 / period, shifts, m.T0,
                                       fit_half_s=FIT_HALF_S * m.T0 / period)
    ak0 = curve.arrival0_s * period / m.T0
    d_pc_k = float(np.mean(np.concatenate([sc["d_pc"] for sc in kick_scans])))
    delta = d_pc_k - float(d_pc_s)
    zero = m.wrap((ak0 - float(a0_s) - delta) * m.T0 / period, m.T0)
    return {"curve": curve, "zero_s": zero, "arrival0_s": ak0, "delta_s": delta, "d_pc_s": d_pc_k,
            "width_s": float(np.mean(np.concatenate([sc["width"] for sc in kick_scans]))),
            "arrivals": arrivals, "shifts": shifts}


def _pull_record(point: tuple[int, int], pull: dict) -> dict:
    curve = pull["curve"]
    return {"bank": point[0], "dac": point[1], "free_period_s": pull["period"], "a0_s": pull["a0"],
            "a0_coarse_estimate_s": pull["a0_est"], "placement_offset_s": pull["placement_offset"], "d_pc_s": pull["d_pc"], "pulse_width_s": pull["width"],
            "half_s": pull["free"]["half_s"], "d_buf_s": pull["free"]["d_buf_s"],
            "d_div_s": pull["div"]["d_div_s"], "div_edges": pull["div"]["div_edges"],
            "f_div_run_hz": pull["div"]["f_hz"],
            "scan": {"arrival_s": pull["arrivals"].tolist(), "shift_s": pull["shifts"].tolist()},
            "fit_windows": pull["fit_windows"], "extra_runs": len(pull["scans"]) - 2,
            "curve": {"beta_at_zero": curve.slope(0.0), "pull_range_s": list(curve.pull_range()),
                      "fit": curve.fit, "zeros": zeros_record(curve)},
            "kick": None if pull["kick"] is None else {"zero_s": pull["kick"]["zero_s"], "arrival0_s": pull["kick"]["arrival0_s"],
                     "delta_s": pull["kick"]["delta_s"], "d_pc_s": pull["kick"]["d_pc_s"],
                     "pulse_width_s": pull["kick"]["width_s"],
                     "slope_at_zero": pull["kick"]["curve"].slope(0.0),
                     "peak_pull_s": [float(pull["kick"]["curve"].p.min()), float(pull["kick"]["curve"].p.max())],
                     "fit": pull["kick"]["curve"].fit,
                     "scan": {"arrival_s": pull["kick"]["arrivals"].tolist(),
                              "shift_s": pull["kick"]["shifts"].tolist()}}}


def zeros_record(curve: m.PullCurve) -> list[dict]:
    """Each stable zero of the curve: its phase (e, s; 0 the pol = 0 zero), the slope there, and its
    branch's pull range (s)."""
    return [{"e_s": z, "slope": curve.slope(z), "pull_range_s": list(curve.pull_range(near=z))}
            for z in curve.stable_zeros()]


def _assemble(law: m.CapLaw, pull: dict, trim_out: dict, pd_out: dict, dac_tau_s: float, corner: str):
    z0 = detector_zero(pull["d_pc"], trim_out["d_refd_s"], pull["a0"], pull["free"]["half_s"],
                       pull["free"]["d_buf_s"], pull["div"]["d_div_s"], pd_out["offset_s"])
    return m.Params(law=law, pull=pull["curve"], z0_s=z0, ztrim_step_s=trim_out["ztrim_step_s"],
                    det_sigma_s=pd_out["bracket_s"], walk_s=WALK_PLACEHOLDER_S, dac_tau_s=dac_tau_s,
                    corner=corner, kick=pull["kick"]["curve"] if pull["kick"] else None,
                    kick_zero_s=pull["kick"]["zero_s"] if pull["kick"] else -m.T0 / 2)


def _flat(record: dict, point: tuple[int, int], pull: dict, params: m.Params) -> None:
    """The scanned point's figures at the record's top level (what the benches and the notes read)."""
    pr = _pull_record(point, pull)
    record["pull_point"] = {"bank": point[0], "dac": point[1]}
    for key in ("free_period_s", "half_s", "d_buf_s", "d_div_s", "div_edges", "d_pc_s", "a0_s",
                "pulse_width_s", "scan", "curve", "kick"):
        record[key] = pr[key]
    record["z0_s"] = params.z0_s


def provisional_params(law: m.CapLaw, trim_out: dict, pd_out: dict, dac_tau_s: float, corner: str) -> m.Params:
    """Params for finding where the logic's calibration lands on the measured law before the pull is
    measured: the law, the trim step, the detector's resolution and the DAC's time constant as
    measured, and in place of the pull curve a sine of PROVISIONAL_PULL_S (slope near 0.5 at its
    zero, the measured curves' order) with the detector's zero at the zero-pull point. The bank the
    search ends on comes from the law alone (injection off); the DAC code, where the free-running
    frequency is 16 f_ref, moves with the drift P(z) at the settled phase, about a code for the zero's
    measured spread. No figure comes from these Params: they only locate the pull decks. The sine
    repeats every half tank period, as the switch's measured curves do (two stable zeros, at 0 and
    T0/2): the logic's zero choice slips a tank from the other zero to the chosen one, which a curve
    with one stable zero has not got (a tank slipped half a period there comes back to the same zero,
    the polarity test reads it wrong again, and the sequence runs its slips, tests and catches out:
    at slow with the coil at Q 10 the provisional cold start did not lock within its 5000 cycles).
    Its peak, PROVISIONAL_PULL_S, keeps the zeros' slope near 0.5 and lies below the slip's drift
    (33 to 39 ps a reference cycle at the landing codes), as the measured curves' peaks (22 to 29 ps)
    do. The codes the calibration lands on do not depend on which zero the tank sits at (the drift
    there is P(z) either way)."""
    e = np.linspace(-m.T0 / 2, m.T0 / 2, 200, endpoint=False)
    curve = m.PullCurve(e, PROVISIONAL_PULL_S * np.sin(4 * np.pi * e / m.T0))
    kick = m.PullCurve(e, PROVISIONAL_KICK_S * np.sin(2 * np.pi * e / m.T0))
    return m.Params(law=law, pull=curve, z0_s=0.0, ztrim_step_s=trim_out["ztrim_step_s"],
                    det_sigma_s=pd_out["bracket_s"], walk_s=0.0, dac_tau_s=dac_tau_s, corner=corner,
                    kick=kick, kick_zero_s=-m.T0 / 2)


def measure(run: Run, processes: int | None = None, log=None, locate=None,
            with_kick: bool = True) -> tuple[m.Params, dict]:
    """The model's Params at the run's corner, and a record of everything measured (for the JSON).
    Raises SimulationFailed (or MeasurementFailed) if any deck or reduction fails.

    Order: the caps deck gives the small-signal law; the bank the logic's search would end on at
    SEARCH_DAC on that law is where the varactor's large-signal law is measured (VAR_CODES); on the
    large-signal law the landing is predicted (predict_landing), and the pull, free and divider decks
    run there. The benches compare it with the model's own calibration (remeasure_pull).
    with_kick False: the kick's scans left out (Params.kick None), for a bench whose logic runs with
    INJ's override naming the switch (the loop bench)."""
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
        return reduce_freq_resolved(sub.folder / "freq.raw")

    def chain(bank, codes, k):
        return freq_chain(_sub(run, f"freq_chain_{k}"), bank, codes)

    has_trim = all(f"z{k}" in subckt_ports(_netlist_text(run, "pulse_gen"), "pulse_gen") for k in range(5))

    def trim():
        sub = _sub(run, "trim")
        sub.simulate("trim", trim_body(run), levels=[], cells=["pulse_gen", "bbpd"])
        return reduce_trim(sub.folder / "trim.raw", run.vdd, has_trim)

    # a stale raw file must never be read as this run's
    for name in ("caps/caps.raw", "caps/tau.raw", "trim/trim.raw"):
        (run.folder / name).unlink(missing_ok=True)
    for old in list(run.folder.glob("freq_b*/freq.raw")) + list(run.folder.glob("freq_chain_*/freq_d*.raw")):
        old.unlink()
    dac_search = search_dac()

    with concurrent.futures.ThreadPoolExecutor(max_workers=processes or ngspice_processes()) as pool:
        def submit(name, fn, *args):
            return pool.submit(timed, name, fn, *args)

        f_pd = submit("pd", pd)
        caps_out = submit("caps", caps).result()     # on the pool: one ngspice at a time under signoff
        law0 = caps_out["law"]
        var_bank = search_bank(law0, dac_search)
        # the varactor's runs in one ngspice process a worker (freq_chain), the law's checks as decks
        workers = processes or ngspice_processes()
        parts = [VAR_CODES[k::workers] for k in range(min(workers, len(VAR_CODES)))]
        f_chains = [submit(f"freq_chain_b{var_bank}_{k}", chain, var_bank, part, k) for k, part in enumerate(parts)]
        f_cal = {(b, 64): submit(f"freq_b{b}_d64", freq, (b, 64)) for b in LAW_CHECK_BANKS}
        f_trim = submit("trim", trim)
        cal_res = {p: f.result() for p, f in f_cal.items()}
        for f in f_chains:
            cal_res |= {(var_bank, c): r for c, r in f.result().items()}
        cal_res = {p: cal_res[p] for p in [(b, 64) for b in LAW_CHECK_BANKS] + [(var_bank, c) for c in VAR_CODES]}
        cal = {p: r["f_hz"] for p, r in cal_res.items()}
        law, split_shift = large_signal_varactor(law0, var_bank,
                                                 {d: f for (b, d), f in cal.items() if b == var_bank})
        say(f"params at {run.corner}: large-signal varactor at bank {var_bank}: " + ", ".join(
            f"{c} {v * 1e15:.2f} fF" for c, v in zip(law.dac_codes, law.c_var_f)) + " (resolution " + ", ".join(
            f"{c_var_resolution(law, cal[(var_bank, c)], cal_res[(var_bank, c)]['resolution']) * 1e15:.2f}"
            for c in law.dac_codes) + " fF)")
        landing = predict_landing(law, dac_search)
        pd_out = f_pd.result()
        trim_out = f_trim.result()
        if locate is not None:
            # where the logic's own calibration lands on the law (locate runs it, provisional_params)
            bank, code = locate(provisional_params(law, trim_out, pd_out, caps_out["dac_tau_s"], run.corner))
            landing["located"] = {"bank": int(bank), "dac": float(code)}
            landing["point"] = (int(bank), int(round(float(code))))
        point = landing["point"]
        pull = _run_pull(run, submit, law, point, log=say, with_kick=with_kick)

    cal_all = dict(cal)
    cal_all[point] = pull["div"]["f_hz"]
    law_errors = {f"{b},{d}": law.f_hz(b, d) / f - 1 for (b, d), f in cal_all.items()}
    params = _assemble(law, pull, trim_out, pd_out, caps_out["dac_tau_s"], run.corner)
    placeholders = dict(PLACEHOLDERS)
    if not has_trim:
        placeholders["ztrim_step_s"] = ("pulse_gen has no trim ports z4..z0: ztrim_step_s is "
                                        f"ZTRIM_PLACEHOLDER_S = {ZTRIM_PLACEHOLDER_S:g} s")
    wall = time.monotonic() - started
    record = {
        "corner": run.corner, "vdd": run.vdd, "temp": run.temp,
        "search_dac": dac_search, "varactor_bank": var_bank, "split_shift_f": split_shift,
        "landing_predicted": {"bank": landing["bank"], "dac": landing["dac"]},
        "landing_located": landing.get("located"),
        "middle_point": dict(zip(("bank", "dac"), choose_point(law))),
        "law_errors": law_errors, "calibration_hz": {f"{b},{d}": f for (b, d), f in cal_all.items()},
        "freq_resolution_hz": {f"{b},{d}": r["resolution"] for (b, d), r in cal_res.items()},
        "c_var_resolution_f": law_resolution(law, var_bank, {d: r["resolution"] for (b, d), r in cal_res.items()
                                                             if b == var_bank}, cal),
        "coil": caps_out["coil"], "bank_additivity": caps_out["bank_additivity"],
        "dac_rout_ohm": caps_out["dac_rout_ohm"], "d_refd_s": trim_out["d_refd_s"],
        "pd": pd_out, "trim": trim_out, "placeholders": placeholders,
        "pull_points": [_pull_record(point, pull)],
        "seconds": {"wall": wall, **cpu}, "core_seconds": sum(cpu.values()),
    }
    _flat(record, point, pull, params)
    say(f"params at {run.corner}: {wall:.1f} s wall, {sum(cpu.values()):.1f} s of ngspice and reduction; "
        f"pull scanned at bank {point[0]}, DAC {point[1]} ("
        + (f"the logic's calibration on the law: bank {landing['located']['bank']}, DAC {landing['located']['dac']:.2f}; "
           if landing.get("located") else "") +
        f"the law's prediction: bank {landing['bank']}, DAC {landing['dac']:.2f}; varactor's law at bank {var_bank})")
    return params, record


def remeasure_pull(run: Run, params: m.Params, record: dict, bank: int, code: float,
                   processes: int | None = None, log=None, with_kick: bool = True) -> tuple[m.Params, dict]:
    """The pull, free and divider decks again at the calibration's landing (bank, the nearest whole
    code), once: the Params with the new curve and detector zero, and the record with both points
    (record["pull_points"], the second the one in use). The law, the trim, the detector's offset and
    the DAC's time constant are the first measurement's."""
    say = log or (lambda *a: None)
    point = (int(bank), int(round(float(code))))
    cpu = record.setdefault("seconds", {})
    started = time.monotonic()

    def timed(name, fn, *args):
        t = time.monotonic()
        out = fn(*args)
        cpu[name] = time.monotonic() - t
        return out

    with concurrent.futures.ThreadPoolExecutor(max_workers=processes or ngspice_processes()) as pool:
        pull = _run_pull(run, lambda name, fn, *a: pool.submit(timed, name, fn, *a), params.law, point,
                         tag="_landing", log=say, with_kick=with_kick)
    new = _assemble(params.law, pull, record["trim"], record["pd"], params.dac_tau_s, params.corner)
    new = dataclasses.replace(new, walk_s=params.walk_s)
    first = record["pull_points"][0]
    record["pull_points"].append(_pull_record(point, pull))
    record["law_errors"][f"{point[0]},{point[1]}"] = params.law.f_hz(*point) / pull["div"]["f_hz"] - 1
    _flat(record, point, pull, new)
    record["core_seconds"] = sum(v for k, v in cpu.items() if k != "wall")
    say(f"params at {run.corner}: the calibration landed at bank {bank}, DAC {float(code):.2f}, not near the "
        f"scanned bank {first['bank']}, DAC {first['dac']}: the pull scanned again there "
        f"({time.monotonic() - started:.1f} s); a0 {first['a0_s'] * 1e12:.2f} -> {pull['a0'] * 1e12:.2f} ps, "
        f"slope at the zero {first['curve']['beta_at_zero']:.3f} -> {pull['curve'].slope(0.0):.3f}")
    return new, record
