"""The noise sources of the jitter estimate: the tank's own phase noise (L_osc), the pulse generator's
timing noise (L_pulse) and the output buffer's added noise (L_buf), each a one-sided phase-noise
density in rad^2/Hz (the single-sideband ratio, as dBc/Hz) at offsets f from the 2 GHz carrier.

An estimate throughout: ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise comes from .noise at bias points and the sensitivity from noiseless
transients with deterministic charge kicks.

L_osc (impulse sensitivity, "A General Theory of Phase Noise in Electrical Oscillators", IEEE JSSC
1998, its 1/f^2 result):
- isf(): ONE transient of two copies of the free tank (tank.deck's netlist: coil, osc_core,
  bank_inj, varactor, dac_r2r, bias_beta, the buffer into 0.5 pF and div2_tspc's clock input), on
  one shared time grid. Copy a gets KICKS charge kicks of DQ (a 10 ps triangular PWL current,
  alternately into outp and outn, KICK_SPACING nominal periods apart, so that their phases fill the
  cycle), copy b gets the same PWL sources at zero amplitude (the reference). The settled shift of
  the differential rising zero crossings after kick k, dt_k (Aitken-extrapolated from the last three
  crossings before the next kick when they converge geometrically), gives
  Gamma(theta_k) = -2 pi f0 dt_k q_max / DQ (positive: a positive charge advances the phase).
  theta is the kick's time after the reference copy's last rising crossing of v(outp) - v(outn),
  in radians. Each node's Gamma is a Fourier series of HARMONICS harmonics fitted to its kicks.
- bias_noise(): .noise at BIAS_POINTS points of the reference copy's last whole cycle: the same tank
  netlist with outp and outn held by voltage sources at their values there (everything else finds
  its own DC point), and the short-circuit noise currents in the two holding sources read through
  current-controlled sources: S_p, S_n and S_d = S(i_p - i_n), so Re S_pn = (S_p + S_n - S_d) / 2.
  An AC run at the first point gives the node capacitance C_p of outp (outn held), and
  q_max = C_p * V_peak (the single-ended peak of v(outp) about its mean). q_max cancels in L.
- l_osc_from() (pure): with Gamma_eff = Gamma sqrt(S(theta)) (the cyclostationary weighting is the
  bias point's own noise), the white part is
      W = < Gamma_p^2 S_p + Gamma_n^2 S_n + 2 Gamma_p Gamma_n Re S_pn >_theta   at f0,
  the low-frequency excess X(theta, f) = S(theta, f) - S(theta, f0) (flicker, and the coil's and
  the bias network's low-frequency noise) goes through the ISF's dc term, coherently for each node:
      D(f) = A_p^2 + A_n^2 + 2 rho A_p A_n,  A = < Gamma sqrt(X) >_theta,
      rho = < Re X_pn > / < sqrt(X_p X_n) > (clipped to [-1, 1]),
  and L_osc(f) = (W + D(f)) / (8 pi^2 q_max^2 f^2).

L_pulse and L_buf (white timing noise, "noise voltage over slew"): the edge's timing error is the
noise voltage at a switching node at its crossing over that node's slew. Sampled once a period T_s
(the reference's for the pulse, the tank's for the buffer), the broadband part aliases into a white
timing sequence of variance sigma^2 = int_{1/(2 T_s)}^{f_max} S_v df / slew^2, one-sided
S_t = 2 sigma^2 T_s, and L = (2 pi f0)^2 S_t / 2 = (2 pi f0)^2 sigma^2 T_s.
- l_buf(): buf_cml2cmos with its inputs held at vdd (the tank's noise is L_osc's), loaded as in the
  tank deck; the noise at clk_out at the DC point over clk_out's slew at vdd/2 in isf()'s reference
  copy. The DC point is not the crossing of a moving edge: the output sits where the buffer's own
  biasing puts it (it must lie within 5 to 95 % of vdd), so this is a rough white estimate.
- l_pulse(): pulse_gen with ref held (through the bench's 50 ohm source) at the level that puts its
  input buffer's output r at vdd/2 (from a DC sweep), noise at r (the node that starts both edges
  of the pulse, behind the cell's smallest stages); its slew from a transient of the same bench.
  The stages after r are larger and are not counted.
"""

from __future__ import annotations

import concurrent.futures
import dataclasses
import math
import re
import time
from pathlib import Path

import numpy as np

from onilck import meas, raw, tank
from onilck import ngspice
from onilck.ngspice import ROOT, Run, SimulationFailed, deck_pool, measures

F_REF = 125e6
F0_NOMINAL = 2.0e9
T_NOMINAL = 1 / F0_NOMINAL
BAND = (10e3, 62.5e6)

KICKS = 24               # alternately outp, outn
KICK_SPACING = 5         # nominal periods between kicks' grid points (kick_schedule)
FIRST_KICK_NS = 5.0
DQ = 40e-15              # about 2 % of q_max; twice this moved the first kick's shift by 1 %
KICK_WIDTH = 10e-12
STEP_PS = 5.0            # 100 steps a cycle (2.5 ps moved a shift by 3.5 %, 10 ps by 12 %)
HARMONICS = 3
BIAS_POINTS = 16
NOISE_SWEEP = "dec 4 1k 100g"
PULSE_EDGE_TSTOP_NS = 10.5   # pulse_edge's transient: the reference's second rising edge at 9 ns and
                             # the pulse after it (its centre 0.23 to 0.41 ns later at the three
                             # corners, about 0.1 ns wide); 18 ns ran a second whole reference period
SHARED = {"0", "vdd", "vss"}


class NoiseError(ValueError):
    """A reduction got input it cannot use (too few kicks, unsettled shifts, garbled noise data)."""


# ---------------------------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------------------------

def _tank_netlist(bank: int, dac: int) -> tuple[list[str], list[str], list[str]]:
    """tank.deck's netlist split into (shared source lines, per-copy element lines, .ic lines);
    its analyses, measures and control block are dropped."""
    shared, copy, ics = [], [], []
    in_control = False
    for line in tank.deck(bank, dac).splitlines():
        s = line.strip()
        low = s.lower()
        if low.startswith(".control"):
            in_control = True
        if in_control:
            in_control = not low.startswith(".endc")
            continue
        if not s or s.startswith("*"):
            continue
        if low.startswith(".ic"):
            ics.append(s)
        elif low.startswith("."):
            continue
        elif low[0] == "v":
            shared.append(s)
        else:
            copy.append(s)
    if not copy or not ics:
        raise SimulationFailed("tank.deck holds no tank netlist or no .ic")
    return shared, copy, ics


def _rename(line: str, suffix: str, keep: set[str]) -> str:
    """An element line of one copy: the instance and every node not in keep get the suffix."""
    if not suffix:
        return line
    tokens = line.split()
    params = [k for k, t in enumerate(tokens) if "=" in t]
    last = (params[0] if params else len(tokens)) - 1     # the subcircuit or model name
    out = [tokens[0] + suffix]
    for k, t in enumerate(tokens[1:last], start=1):
        out.append(t if t.lower() in keep else t + suffix)
    return " ".join(out + tokens[last:])


def _rename_ic(line: str, suffix: str, keep: set[str]) -> str:
    return re.sub(r"v\((\w+)\)", lambda m: m[0] if m[1].lower() in keep else f"v({m[1]}{suffix})", line)


def _keep(shared: list[str]) -> set[str]:
    keep = set(SHARED)
    for s in shared:
        keep.update(t.lower() for t in s.split()[1:3])
    return keep


def kick_schedule(count: int = KICKS, first_s: float = FIRST_KICK_NS * 1e-9,
                  spacing: int = KICK_SPACING, period: float = T_NOMINAL) -> tuple[np.ndarray, list[str]]:
    """Kick centre times and nodes ('p', 'n' alternately). Kick k sits `spacing` periods after the
    grid point of kick k - 1, moved by a fraction of a period that spreads each node's kicks over
    the cycle: ((k // 2) * 0.618034 + (k % 2) / 2) mod 1 (golden-ratio steps, the two nodes half a
    cycle apart). Gaps between kicks are spacing - 1 to spacing + 1 periods. The phases are spread
    for a tank near 1 / period; far from it they drift by spacing * (period / T - 1) a kick."""
    k = np.arange(count)
    frac = ((k // 2) * 0.618034 + (k % 2) * 0.5) % 1.0
    times = first_s + (k * spacing + frac) * period
    return times, ["p" if j % 2 == 0 else "n" for j in k]


def _pwl(times, amp: float, width: float = KICK_WIDTH) -> str:
    pts = ["0 0"]
    for t in times:
        pts += [f"{t - width / 2:.6e} 0", f"{t:.6e} {amp:.6e}", f"{t + width / 2:.6e} 0"]
    return "PWL(" + " ".join(pts) + ")"


def isf_deck(bank: int, dac: int, times, nodes, dq: float = DQ, step_ps: float = STEP_PS) -> str:
    """Two tank copies (a kicked, b reference) on one grid; writes isf.raw."""
    shared, copy, ics = _tank_netlist(bank, dac)
    keep = _keep(shared)
    lines = list(shared)
    for s in ("a", "b"):
        lines += [_rename(e, s, keep) for e in copy] + [_rename_ic(i, s, keep) for i in ics]
    ipk = 2 * dq / KICK_WIDTH
    for s, amp in (("a", ipk), ("b", 0.0)):
        for node in ("p", "n"):
            sel = [t for t, n in zip(times, nodes) if n == node]
            lines.append(f"Ik{node}{s} 0 out{node}{s} {_pwl(sel, amp)}")
    tstop = float(times[-1]) + KICK_SPACING * T_NOMINAL + 0.2e-9
    lines += [".options method=trap",
              ".control", "set num_threads=1",
              f"tran {step_ps}p {tstop * 1e9:.4f}n 0 {step_ps}p",
              "write isf.raw v(outpa) v(outna) v(outpb) v(outnb) v(clk_outb)",
              ".endc"]
    return "\n".join(lines)


# ---------------------------------------------------------------------------------------------
# The ISF reduction (pure)
# ---------------------------------------------------------------------------------------------

def settled(x) -> tuple[float, float]:
    """The settled value of a converging sequence and the correction applied: Aitken's
    extrapolation of the last three values when they converge geometrically and monotonically
    (ratio 0 to 0.8), else the last value (correction 0)."""
    x = np.asarray(x, dtype=float)
    if x.size < 3 or not np.isfinite(x).all():
        raise NoiseError(f"a settling sequence needs 3 finite values, not {x.tolist()}")
    d1, d2 = x[-2] - x[-3], x[-1] - x[-2]
    if d1 != 0 and 0 <= d2 / d1 <= 0.8:
        corr = d2 * (d2 / d1) / (1 - d2 / d1)
        return float(x[-1] + corr), float(corr)
    return float(x[-1]), 0.0


def kick_shifts(t, vd_kicked, vd_ref, kick_times, min_after: int = 3) -> dict:
    """Per kick: its phase theta (rad, after the reference's last rising crossing of vd_ref) and the
    settled shift dt of the kicked copy's rising crossings against the reference's (s; positive =
    later). Also the reference's period and the largest Aitken correction."""
    t = np.asarray(t, dtype=float)
    ca = meas.crossings(t, vd_kicked, 0.0, "rise")
    cb = meas.crossings(t, vd_ref, 0.0, "rise")
    kick_times = np.asarray(kick_times, dtype=float)
    if kick_times.size < 4 or np.any(np.diff(kick_times) <= 0):
        raise NoiseError("need at least 4 kicks in increasing time order")
    n = min(ca.size, cb.size)
    if n < 8 or abs(ca.size - cb.size) > 1:
        raise NoiseError(f"the copies have {ca.size} and {cb.size} rising crossings")
    ca, cb = ca[:n], cb[:n]
    period = float(np.median(np.diff(cb)))
    d = ca - cb
    if np.max(np.abs(d)) > period / 4:
        raise NoiseError("a kicked crossing moved by more than a quarter period: kicks too large")
    before = cb < kick_times[0]
    if before.sum() < 2 or np.max(np.abs(d[before])) > 1e-16:
        raise NoiseError("the copies differ before the first kick")
    ends = np.append(kick_times[1:], t[-1])
    levels, corrs, thetas = [0.0], [], []
    for tk, tend in zip(kick_times, ends):
        prev = cb[cb <= tk]
        if prev.size == 0:
            raise NoiseError("a kick before the reference's first crossing")
        thetas.append(2 * np.pi * ((tk - prev[-1]) / period % 1.0))
        idx = np.flatnonzero((cb > tk + period) & (cb < tend))
        if idx.size < min_after:
            raise NoiseError(f"only {idx.size} whole crossings after the kick at {tk:.4g} s")
        level, corr = settled(d[idx])
        levels.append(level)
        corrs.append(abs(corr))
    dt = np.diff(levels)
    return {"theta": np.asarray(thetas), "dt_s": dt, "period_s": period,
            "max_correction_s": float(max(corrs)), "f0_hz": 1 / period}


def fourier_fit(theta, y, harmonics: int = HARMONICS) -> np.ndarray:
    """Least-squares coefficients [a0, a1, b1, a2, b2, ...] of
    y = a0 + sum a_m cos(m theta) + b_m sin(m theta)."""
    theta = np.asarray(theta, dtype=float)
    y = np.asarray(y, dtype=float)
    if theta.shape != y.shape or theta.ndim != 1 or not np.isfinite(y).all():
        raise NoiseError("theta and y must be finite 1-D arrays of one length")
    if y.size < 2 * harmonics + 2:
        raise NoiseError(f"{y.size} samples cannot fit {harmonics} harmonics")
    cols = [np.ones_like(theta)]
    for m in range(1, harmonics + 1):
        cols += [np.cos(m * theta), np.sin(m * theta)]
    coef, *_ = np.linalg.lstsq(np.stack(cols, axis=1), y, rcond=None)
    return coef


def fourier_eval(coef, theta) -> np.ndarray:
    theta = np.asarray(theta, dtype=float)
    out = np.full_like(theta, coef[0])
    for m in range(1, (len(coef) - 1) // 2 + 1):
        out += coef[2 * m - 1] * np.cos(m * theta) + coef[2 * m] * np.sin(m * theta)
    return out


def gamma_rms(coef) -> float:
    """rms over the cycle of the fitted series: sqrt(a0^2 + sum (a_m^2 + b_m^2) / 2)."""
    coef = np.asarray(coef, dtype=float)
    return float(np.sqrt(coef[0] ** 2 + 0.5 * np.sum(coef[1:] ** 2)))


# ---------------------------------------------------------------------------------------------
# L_osc from the ISF and the bias-point noise (pure)
# ---------------------------------------------------------------------------------------------

def l_osc_from(gp, gn, sp, sn, sd, f_noise, f0: float, q_max: float, f) -> dict:
    """L_osc on offsets f (rad^2/Hz) from Gamma at outp and outn on a uniform grid of M phases (gp,
    gn: M values) and the short-circuit noise densities at those phases (sp, sn, sd: M x F arrays,
    A^2/Hz, one-sided; sd is the density of i_p - i_n) at frequencies f_noise (F increasing values
    spanning f and f0). Returns L and its white and low-frequency parts, W and the Gamma_eff."""
    gp, gn = np.asarray(gp, dtype=float), np.asarray(gn, dtype=float)
    sp, sn, sd = (np.asarray(a, dtype=float) for a in (sp, sn, sd))
    f_noise = np.asarray(f_noise, dtype=float)
    f = np.asarray(f, dtype=float)
    m = gp.size
    if gn.shape != (m,) or m < 4:
        raise NoiseError("Gamma at outp and outn must be given at the same M >= 4 phases")
    if not (sp.shape == sn.shape == sd.shape == (m, f_noise.size)):
        raise NoiseError(f"noise arrays must be {m} x {f_noise.size}")
    for name, a in (("S_p", sp), ("S_n", sn), ("S_d", sd), ("Gamma", np.concatenate([gp, gn]))):
        if not np.isfinite(a).all():
            raise NoiseError(f"{name} holds NaN or infinite values")
    if (sp < 0).any() or (sn < 0).any() or (sd < 0).any():
        raise NoiseError("a noise density is negative")
    if np.any(np.diff(f_noise) <= 0) or f_noise[0] > f.min() or f_noise[-1] < f0 or f.min() <= 0:
        raise NoiseError("the noise frequencies must increase and span the offsets and f0")
    if not (q_max > 0 and f0 > 0):
        raise NoiseError("q_max and f0 must be positive")

    def at(a, freq):   # log-log interpolation along frequency, for every phase
        lf = np.log(f_noise)
        return np.stack([np.exp(np.interp(np.log(freq), lf, np.log(np.maximum(row, 1e-300)))) for row in a])

    wp, wn, wd = (at(a, [f0])[:, 0] for a in (sp, sn, sd))
    wpn = 0.5 * (wp + wn - wd)
    white = float(np.mean(gp ** 2 * wp + gn ** 2 * wn + 2 * gp * gn * wpn))
    if white < 0:
        raise NoiseError("the white term came out negative: S_d is inconsistent with S_p and S_n")
    xp = np.maximum(at(sp, f) - wp[:, None], 0.0)
    xn = np.maximum(at(sn, f) - wn[:, None], 0.0)
    xd = np.maximum(at(sd, f) - wd[:, None], 0.0)
    xpn = 0.5 * (xp + xn - xd)
    ap = np.mean(gp[:, None] * np.sqrt(xp), axis=0)
    an = np.mean(gn[:, None] * np.sqrt(xn), axis=0)
    norm = np.mean(np.sqrt(xp * xn), axis=0)
    rho = np.clip(np.divide(np.mean(xpn, axis=0), norm, out=np.zeros_like(norm), where=norm > 0), -1, 1)
    low = np.maximum(ap ** 2 + an ** 2 + 2 * rho * ap * an, 0.0)
    k = 8 * np.pi ** 2 * q_max ** 2 * f ** 2
    return {"l": (white + low) / k, "l_white": white / k, "l_low": low / k, "white_a2": white,
            "gamma_eff_rms_p": float(np.sqrt(np.mean(gp ** 2 * wp) / np.mean(wp))) if wp.mean() > 0 else 0.0,
            "gamma_eff_rms_n": float(np.sqrt(np.mean(gn ** 2 * wn) / np.mean(wn))) if wn.mean() > 0 else 0.0}


def l_white_timing(sigma_s: float, period_s: float, f0: float, f) -> np.ndarray:
    """L (rad^2/Hz) of white timing noise of sigma_s rms, one sample a period_s, seen at f0."""
    if not (sigma_s >= 0 and period_s > 0 and f0 > 0):
        raise NoiseError("sigma, the sampling period and f0 must be non-negative, positive, positive")
    return np.full(np.shape(f), (2 * np.pi * f0) ** 2 * sigma_s ** 2 * period_s)


def edge_sigma(f_noise, s_v, slew: float, period_s: float) -> float:
    """rms timing error (s) of an edge: sqrt(int S_v df from 1/(2 period) up) / slew.
    s_v: one-sided V^2/Hz at f_noise."""
    f_noise = np.asarray(f_noise, dtype=float)
    s_v = np.asarray(s_v, dtype=float)
    if f_noise.shape != s_v.shape or f_noise.size < 4 or not np.isfinite(s_v).all() or (s_v < 0).any():
        raise NoiseError("a noise spectrum must be finite, non-negative and match its frequencies")
    if not slew > 0:
        raise NoiseError(f"slew {slew} is not positive")
    lo = 1 / (2 * period_s)
    if f_noise[0] > lo or np.any(np.diff(f_noise) <= 0):
        raise NoiseError("the noise frequencies must increase from below half the sampling rate")
    grid = np.geomspace(lo, f_noise[-1], 400)
    s = np.exp(np.interp(np.log(grid), np.log(f_noise), np.log(np.maximum(s_v, 1e-300))))
    var = float(np.sum(0.5 * (s[1:] + s[:-1]) * np.diff(grid)))
    return math.sqrt(var) / slew


def slew_at(t, v, level: float, edge: str = "rise", last: int = 4) -> float:
    """Mean |dv/dt| (V/s) at the last `last` crossings of level on the edge, from the samples
    around each crossing."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    cross = meas.crossings(t, v, level, edge)
    if cross.size < 1:
        raise NoiseError(f"no {edge} crossing of {level} V")
    slopes = []
    for tc in cross[-last:]:
        k = int(np.searchsorted(t, tc))
        lo, hi = max(k - 2, 0), min(k + 1, t.size - 1)
        slopes.append(abs((v[hi] - v[lo]) / (t[hi] - t[lo])))
    return float(np.mean(slopes))


# ---------------------------------------------------------------------------------------------
# Simulations
# ---------------------------------------------------------------------------------------------

def _noise_raws(path: Path, expected: int) -> list:
    plots = [p for p in raw.read_all(path) if "onoise_spectrum" in p]
    if len(plots) != expected:
        raise SimulationFailed(f"{path}: {len(plots)} noise spectra, expected {expected}")
    f = plots[0]["frequency"]
    if any(p["frequency"].shape != f.shape or not np.allclose(p["frequency"], f) for p in plots):
        raise SimulationFailed(f"{path}: the noise spectra are on different frequency grids")
    return [np.real(p["onoise_spectrum"]) for p in plots], np.real(f)


def isf(run: Run, bank: int, dac: int, kicks: int = KICKS, dq: float = DQ) -> dict:
    """The kicked transient and its reduction. Returns the kicks' phases, nodes and shifts, the
    period, the reference copy's waveform over its last whole cycle (t, v(outp), v(outn)), its
    single-ended peak, and the slew of clk_out at vdd/2 (rising) for l_buf."""
    times, nodes = kick_schedule(kicks)
    run.simulate("isf", isf_deck(bank, dac, times, nodes, dq), levels=["osc"], cells=tank.TANK_CELLS)
    r = raw.read(run.folder / "isf.raw", ["v(outpa)", "v(outna)", "v(outpb)", "v(outnb)", "v(clk_outb)"])
    t = r["time"]
    vda, vdb = r["v(outpa)"] - r["v(outna)"], r["v(outpb)"] - r["v(outnb)"]
    shifts = kick_shifts(t, vda, vdb, times)
    rises = meas.crossings(t, vdb, 0.0, "rise")
    t1, t2 = rises[-2], rises[-1]
    cyc = (t >= t1) & (t <= t2)
    vp, vn = r["v(outpb)"][cyc], r["v(outnb)"][cyc]
    late = t > times[0] - 4 * shifts["period_s"]
    late &= t < times[0]
    vpl = r["v(outpb)"][late]
    quiet = t < times[0]
    return {**shifts, "nodes": np.asarray(nodes), "dq_c": dq, "cycle_t": t[cyc] - t1, "cycle_vp": vp,
            "cycle_vn": vn, "v_peak": float(0.5 * (vpl.max() - vpl.min())),
            "out_slew": slew_at(t[quiet], r["v(clk_outb)"][quiet], run.vdd / 2, "rise")}


def bias_noise(run: Run, bank: int, dac: int, vp, vn) -> dict:
    """.noise at each bias point (outp at vp[j], outn at vn[j]): S_p, S_n, S_d (M x F, A^2/Hz) on
    the frequencies f, and the node capacitance of outp (F) from an AC run at the first point."""
    shared, copy, _ = _tank_netlist(bank, dac)
    lines = shared + copy + [
        f"Vhp outp 0 dc {vp[0]:.6f} ac 1", f"Vhn outn 0 dc {vn[0]:.6f}",
        "Hp sp 0 Vhp 1", "Hn sn 0 Vhn 1",
        ".control", "set num_threads=1", "set appendwrite",
        "ac lin 3 2g 4g", "let yim = imag(-i(vhp))", "let y_f1 = yim[0]", "let y_f2 = yim[2]",
        "print y_f1", "print y_f2"]
    plot = 1
    for a, b in zip(vp, vn):
        lines += [f"alter vhp dc = {a:.6f}", f"alter vhn dc = {b:.6f}"]
        for out in ("v(sp)", "v(sn)", "v(sp,sn)"):
            lines += [f"noise {out} vhp {NOISE_SWEEP}", f"setplot noise{plot}", "write bias_noise.raw onoise_spectrum"]
            plot += 2
    lines += [".endc"]
    target = run.folder / "bias_noise.raw"
    target.unlink(missing_ok=True)
    log = run.simulate("bias_noise", "\n".join(lines), needs=("y_f1", "y_f2"), levels=["osc"],
                       cells=tank.TANK_CELLS)
    found = measures(log)
    yim = [found["y_f1"], found["y_f2"]]
    w1 = 2 * np.pi * 2e9
    c_node = (yim[1] - yim[0] / 2) / (1.5 * w1)      # B = w C - 1/(w L) at w1 and 2 w1
    if not 0.1e-12 < c_node < 100e-12:
        raise SimulationFailed(f"bias_noise: implausible node capacitance {c_node:.3g} F")
    spectra, f = _noise_raws(target, 3 * len(vp))
    s = np.array(spectra) ** 2
    return {"f": f, "sp": s[0::3], "sn": s[1::3], "sd": s[2::3], "c_node": c_node}


def _pulse_ports(run: Run) -> list[str]:
    text = run.netlist.read_text() if run.netlist is not None else (ROOT / "circuits" / "pulse_gen.sp").read_text()
    m = re.search(r"(?im)^\.subckt\s+pulse_gen\s+(.*)$", text)
    if not m:
        raise SimulationFailed("no pulse_gen subcircuit in the netlist")
    return [t for t in m[1].split() if "=" not in t]


def _pulse_lines(run: Run, ref_dc: str) -> list[str]:
    """pulse_gen driven as in its block bench (ref through a 50 ohm rppd, inj_en high, inj into the
    injection tail and pair), ports it does not know tied to vss through 10 kohm of rppd."""
    conn, extra = [], []
    known = {"ref": "ref", "inj_en": "vdd", "inj": "inj", "refd": "refd", "vdd": "vddd", "vss": "0"}
    for p in _pulse_ports(run):
        if p.lower() in known:
            conn.append(known[p.lower()])
        else:
            conn.append(f"u_{p}")
            extra.append(f"Xr_{p} u_{p} 0 0 rppd w=0.5u l=20u b=0")
    return ["Vdd vdd 0 {vdd}", "Vdut vddd 0 {vdd}", "Vtank tank 0 {vdd}", ref_dc,
            "Xrs src ref 0 rppd w=2u l=0.4u b=0",
            f"Xpg {' '.join(conn)} pulse_gen", *extra,
            "Xjt js inj 0 0 sg13_lv_nmos w=160u l=0.13u ng=80",
            "Xjp tank vdd js 0 sg13_lv_nmos w=200u l=0.13u ng=100",
            "Xwj js 0 cap_cmim w=1.362u l=1.362u", "Xwi inj 0 cap_cmim w=1.362u l=1.362u",
            "Xwr refd 0 cap_cmim w=1.362u l=1.362u"]


def pulse_edge(run: Run) -> dict:
    """The input buffer's switching point (DC sweep), r's slew (transient) and the noise at r there."""
    # run 1: DC sweep of ref, and the reference's second rising edge (9 ns) with its pulse, which
    # must be there; the slew is r's at that edge, the transient's last
    lines = _pulse_lines(run, "Vsrc src 0 dc 0 PULSE(0 {vdd} 1n 100p 100p 3.9n 8n)") + [
        ".options method=trap", ".control", "set num_threads=1", "set appendwrite",
        "dc vsrc 0 1.2 0.002", "write pulse_edge.raw v(xpg.r) v(inj)",
        f"tran 2p {PULSE_EDGE_TSTOP_NS:g}n 0 2p", "write pulse_edge.raw v(xpg.r) v(inj)", ".endc"]
    (run.folder / "pulse_edge.raw").unlink(missing_ok=True)
    run.simulate("pulse_edge", "\n".join(lines), levels=[], cells=["pulse_gen"])
    plots = raw.read_all(run.folder / "pulse_edge.raw")
    if len(plots) != 2:
        raise SimulationFailed("pulse_edge: expected a DC and a transient plot")
    dc, tr = plots
    v_src = np.real(dc[dc.scale])
    vr = np.real(dc["v(xpg.r)"])
    half = run.vdd / 2
    k = np.flatnonzero((vr[:-1] < half) & (vr[1:] >= half))
    if k.size != 1:
        raise SimulationFailed(f"pulse_edge: r crosses vdd/2 {k.size} times in the DC sweep")
    k = int(k[0])
    v_m = v_src[k] + (half - vr[k]) * (v_src[k + 1] - v_src[k]) / (vr[k + 1] - vr[k])
    slew = slew_at(tr["time"], tr["v(xpg.r)"], half, "rise", last=1)
    if np.max(tr["v(inj)"][tr["time"] > 9e-9]) < 0.8 * run.vdd:
        raise SimulationFailed("pulse_edge: no injection pulse in the transient")
    # run 2: noise at r with ref at its switching point
    lines = _pulse_lines(run, f"Vsrc src 0 dc {v_m:.6f} ac 1") + [
        ".control", "set num_threads=1", f"noise v(xpg.r) vsrc {NOISE_SWEEP}", "setplot noise1",
        "write pulse_noise.raw onoise_spectrum", ".endc"]
    run.simulate("pulse_noise", "\n".join(lines), levels=[], cells=["pulse_gen"])
    (s,), f = _noise_raws(run.folder / "pulse_noise.raw", 1)
    return {"f": f, "s_v": s ** 2, "slew": slew, "v_switch": float(v_m)}


def buf_noise(run: Run, bank: int, dac: int) -> dict:
    """Noise at the buffer's output (clk_out), its inputs held at vdd, loaded as in the tank deck.
    Fails if the DC point leaves the output outside 5 to 95 % of vdd (no gain there to speak of)."""
    _, copy, _ = _tank_netlist(bank, dac)
    loads = [e for e in copy if e.split()[0].lower() in ("xbuf", "xload", "xd2")]
    if len(loads) != 3:
        raise SimulationFailed("tank.deck's buffer and loads not found")
    lines = ["Vdd vdd 0 {vdd}", "Vip outp 0 {vdd}", "Vin outn 0 dc {vdd} ac 1", *loads,
             ".control", "set num_threads=1", "op", "let v_out_dc = v(clk_out)", "print v_out_dc",
             f"noise v(clk_out) vin {NOISE_SWEEP}", "setplot noise1", "write buf_noise.raw onoise_spectrum", ".endc"]
    log = run.simulate("buf_noise", "\n".join(lines), needs=("v_out_dc",), levels=[],
                       cells=["buf_cml2cmos", "div2_tspc"])
    v_dc = measures(log)["v_out_dc"]
    if not 0.05 * run.vdd < v_dc < 0.95 * run.vdd:
        raise SimulationFailed(f"buf_noise: clk_out sits at {v_dc:.3f} V at the DC point, not in the buffer's active range")
    (s,), f = _noise_raws(run.folder / "buf_noise.raw", 1)
    return {"f": f, "s_v": s ** 2, "v_out_dc": v_dc}


# ---------------------------------------------------------------------------------------------
# The sources
# ---------------------------------------------------------------------------------------------

def default_grid(points: int = 200) -> np.ndarray:
    return np.geomspace(BAND[0], BAND[1], points)


def l_pulse(run: Run, f=None, edge: dict | None = None) -> tuple[np.ndarray, dict]:
    f = default_grid() if f is None else np.asarray(f, dtype=float)
    edge = edge or pulse_edge(run)
    sigma = edge_sigma(edge["f"], edge["s_v"], edge["slew"], 1 / F_REF)
    return l_white_timing(sigma, 1 / F_REF, F0_NOMINAL, f), {"pulse_sigma_s": sigma, "pulse_slew_v_per_s": edge["slew"],
                                                              "pulse_v_switch": edge["v_switch"]}


def l_buf(run: Run, bank: int, dac: int, slew: float, f=None, f0: float = F0_NOMINAL) -> tuple[np.ndarray, dict]:
    f = default_grid() if f is None else np.asarray(f, dtype=float)
    bn = buf_noise(run, bank, dac)
    sigma = edge_sigma(bn["f"], bn["s_v"], slew, 1 / f0)
    return l_white_timing(sigma, 1 / f0, f0, f), {"buf_sigma_s": sigma, "buf_slew_v_per_s": slew,
                                                  "buf_out_dc_v": bn["v_out_dc"]}


def l_osc(run: Run, bank: int, dac: int, f=None, kicks: int = KICKS) -> tuple[np.ndarray, dict]:
    f = default_grid() if f is None else np.asarray(f, dtype=float)
    k = isf(run, bank, dac, kicks)
    return _l_osc_after(run, bank, dac, f, k)


def _l_osc_after(run: Run, bank: int, dac: int, f, k: dict) -> tuple[np.ndarray, dict]:
    theta_b = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    tb = theta_b / (2 * np.pi) * k["period_s"]
    vp = np.interp(tb, k["cycle_t"], k["cycle_vp"])
    vn = np.interp(tb, k["cycle_t"], k["cycle_vn"])
    bn = bias_noise(run, bank, dac, vp, vn)
    q_max = bn["c_node"] * k["v_peak"]
    gamma = -2 * np.pi * k["f0_hz"] * k["dt_s"] * q_max / k["dq_c"]
    fits = {}
    for node in ("p", "n"):
        sel = k["nodes"] == node
        fits[node] = fourier_fit(k["theta"][sel], gamma[sel])
    gp, gn = fourier_eval(fits["p"], theta_b), fourier_eval(fits["n"], theta_b)
    res = l_osc_from(gp, gn, bn["sp"], bn["sn"], bn["sd"], bn["f"], k["f0_hz"], q_max, f)
    figures = {"f0_hz": k["f0_hz"], "q_max_c": q_max, "c_node_f": bn["c_node"], "v_peak_v": k["v_peak"],
               "gamma_rms_p": gamma_rms(fits["p"]), "gamma_rms_n": gamma_rms(fits["n"]),
               "gamma_dc_p": float(fits["p"][0]), "gamma_dc_n": float(fits["n"][0]),
               "gamma_eff_rms_p": res["gamma_eff_rms_p"], "gamma_eff_rms_n": res["gamma_eff_rms_n"],
               "white_a2_per_hz": res["white_a2"],
               "s_white_p_a2_per_hz": float(np.mean(_at_f(bn["sp"], bn["f"], k["f0_hz"]))),
               "s_white_n_a2_per_hz": float(np.mean(_at_f(bn["sn"], bn["f"], k["f0_hz"]))),
               "s_10khz_p_a2_per_hz": float(np.mean(_at_f(bn["sp"], bn["f"], 1e4))),
               "s_10khz_n_a2_per_hz": float(np.mean(_at_f(bn["sn"], bn["f"], 1e4))),
               "kick_max_correction_s": k["max_correction_s"],
               "kicks": {"theta": k["theta"].tolist(), "node": k["nodes"].tolist(), "gamma": gamma.tolist()},
               "fit_p": fits["p"].tolist(), "fit_n": fits["n"].tolist(),
               "l_white": res["l_white"], "l_low": res["l_low"]}
    return res["l"], figures


def _at_f(a, f_noise, freq):
    lf = np.log(f_noise)
    return np.array([np.exp(np.interp(np.log(freq), lf, np.log(np.maximum(row, 1e-300)))) for row in a])


def sources(run: Run, bank: int, dac: int, f=None) -> dict:
    """All three sources on the offsets f (default: 200 log points over 10 kHz to 62.5 MHz), in
    rad^2/Hz, with the intermediate figures. Runs the ISF transient and the pulse generator's decks
    side by side (2 ngspice processes outside signoff; under signoff the second waits for an idle core:
    ngspice.deck_pool), then the
    bias-point noise and the buffer's noise. Every simulation writes into run.folder / 'noise'."""
    f = default_grid() if f is None else np.asarray(f, dtype=float)
    if f.ndim != 1 or f.size < 2 or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise NoiseError("f must be increasing positive offsets")
    sub = dataclasses.replace(run, folder=run.folder / "noise")
    sub.folder.mkdir(parents=True, exist_ok=True)
    first_deck = len(ngspice.DECK_TIMES)
    wall = time.time()
    with concurrent.futures.ThreadPoolExecutor(max_workers=deck_pool(2)) as pool:
        job_isf = pool.submit(isf, sub, bank, dac)
        job_pulse = pool.submit(pulse_edge, sub)
        k = job_isf.result()
        edge = job_pulse.result()
    lo, fig_osc = _l_osc_after(sub, bank, dac, f, k)
    lp, fig_p = l_pulse(sub, f, edge)
    lb, fig_b = l_buf(sub, bank, dac, k["out_slew"], f, k["f0_hz"])
    fig_osc.pop("l_white"), fig_osc.pop("l_low")
    return {"f": f, "l_osc": lo, "l_pulse": lp, "l_buf": lb,
            "figures": {**fig_osc, **fig_p, **fig_b, "bank": bank, "dac": dac, "corner": run.corner,
                        "wall_s": time.time() - wall, "ngspice_cpu_s": _noise_cpu(ngspice.deck_times_since(first_deck))}}


def _noise_cpu(decks: list[dict]) -> float:
    """CPU seconds of the noise folder's own decks among those timed (ngspice.DECK_TIMES entries):
    the bench's other decks may run beside them."""
    return float(sum(d["cpu_s"] for d in decks if Path(d["deck"]).parent.name == "noise"))
