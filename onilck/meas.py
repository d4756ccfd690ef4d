"""Measurements on transient waveforms (numpy only), as the benches' figures define them.

Every function takes the simulator's own (non-uniform) time points t, in seconds, strictly or
non-strictly increasing, and a waveform of the same length, and raises ValueError on empty, mismatched,
NaN or too-short input instead of returning a doubtful number.

Conventions:
- A rising crossing of `level` lies between samples k and k+1 with v[k] < level <= v[k+1]; a falling one
  with v[k] > level >= v[k+1]. Its time is the linear interpolation between the two samples.
- Delays (phase_offsets) are positive: from a reference edge forward in time to the next clock edge,
  so they lie in [0, one clock period).
- Supply current: ngspice's i(vdd) is the current into the source's positive terminal through the
  source; a supply delivering power has i(vdd) < 0, and power_mw returns -vdd * i, positive for a
  supply delivering power.
- Spurs are in dBc: 20*log10(sideband amplitude / carrier amplitude), negative for a small spur.
"""

from __future__ import annotations

import numpy as np

__all__ = ["crossings", "frequency", "phase_offsets", "wander_pp", "period_pp", "duty_dev_pct", "spur_dbc",
           "power_mw", "duty_pct"]


def _waveform(t, v, name: str = "v") -> tuple[np.ndarray, np.ndarray]:
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise ValueError(f"t and {name} must be 1-D arrays of one length (got {t.shape} and {v.shape})")
    if t.size < 2:
        raise ValueError(f"a waveform needs at least 2 samples (got {t.size})")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise ValueError(f"t or {name} holds NaN or infinite values")
    if (np.diff(t) < 0).any():
        raise ValueError("t is not increasing")
    return t, v


def crossings(t, v, level: float, edge: str = "rise") -> np.ndarray:
    """Times at which v crosses level on the given edge ('rise' or 'fall'), linearly interpolated."""
    t, v = _waveform(t, v)
    if edge == "rise":
        k = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    elif edge == "fall":
        k = np.flatnonzero((v[:-1] > level) & (v[1:] <= level))
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def frequency(t, v, level: float, t_from: float, min_cycles: int = 10) -> float:
    """Steady-state frequency (Hz): whole cycles between the first and last rising crossing after t_from,
    divided by the time between them (the mean period's inverse). Fails below min_cycles cycles."""
    rises = crossings(t, v, level, "rise")
    rises = rises[rises >= t_from]
    cycles = rises.size - 1
    if cycles < min_cycles:
        raise ValueError(f"{max(cycles, 0)} whole cycles after t_from = {t_from:g} s; need {min_cycles}")
    return cycles / (rises[-1] - rises[0])


def phase_offsets(t, v_ref, v_clk, level: float, level_clk: float | None = None) -> np.ndarray:
    """For each rising crossing of v_ref at level, the delay (s) to the next rising crossing of v_clk
    at level_clk (default: level); reference edges with no later clock edge are dropped."""
    t, v_ref = _waveform(t, v_ref, "v_ref")
    _, v_clk = _waveform(t, v_clk, "v_clk")
    refs = crossings(t, v_ref, level, "rise")
    clks = crossings(t, v_clk, level if level_clk is None else level_clk, "rise")
    following = np.searchsorted(clks, refs, side="left")   # first clock edge at or after each ref edge
    keep = following < clks.size
    return clks[following[keep]] - refs[keep]


def wander_pp(delays, last: int = 16, period: float | None = None) -> float:
    """Peak-to-peak of the last `last` delays (same unit as delays). Fails with fewer than `last`.

    period: when given, the delays are first taken modulo period around their circular mean, so that a
    phase sitting at the wrap (delays near 0 and near period) reads its true spread, not ~period."""
    d = np.asarray(delays, dtype=float)
    if d.ndim != 1:
        raise ValueError("delays must be a 1-D array")
    if last < 2 or d.size < last:
        raise ValueError(f"{d.size} delays; wander needs the last {last} (at least 2)")
    if not np.isfinite(d).all():
        raise ValueError("delays hold NaN or infinite values")
    d = d[-last:]
    if period is not None:
        angle = np.angle(np.mean(np.exp(2j * np.pi * d / period)))
        centre = angle / (2 * np.pi) * period
        d = (d - centre + period / 2) % period - period / 2
    return float(d.max() - d.min())


def _window_edges(t, v, level: float, edge: str, t_from: float, t_to: float) -> np.ndarray:
    """The crossings of level on the given edge that lie in [t_from, t_to], a window that must lie
    inside the record."""
    if not t[0] <= t_from < t_to <= t[-1]:
        raise ValueError(f"the window {t_from:g} to {t_to:g} s does not lie inside the record "
                         f"({t[0]:g} to {t[-1]:g} s)")
    edges = crossings(t, v, level, edge)
    return edges[(edges >= t_from) & (edges <= t_to)]


def period_pp(t, v, level: float, t_from: float, t_to: float, min_periods: int = 16,
              edge: str = "rise") -> float:
    """Peak-to-peak spread (s) of the periods of v between t_from and t_to: the times between
    successive crossings of level on the given edge ('rise': period_pp_ps; 'fall': the falling
    edges' spread, fall_period_pp_ps) that both lie in [t_from, t_to]. Fails with fewer than
    min_periods periods in the window, or a window that does not lie inside the record."""
    t, v = _waveform(t, v)
    periods = np.diff(_window_edges(t, v, level, edge, t_from, t_to))
    if periods.size < max(int(min_periods), 2):
        raise ValueError(f"{periods.size} periods in the window; need {max(int(min_periods), 2)}")
    return float(periods.max() - periods.min())


def duty_dev_pct(t, v, level: float, t_from: float, t_to: float, min_periods: int = 16) -> float:
    """duty_dev_pct: for each period of v between successive rising crossings of level that both lie
    in [t_from, t_to], |100 * (fall - rise) / period - 50|, fall being the one falling crossing
    inside the period (after its rising crossing, before the next); the largest (in %). Fails with
    fewer than min_periods periods in the window, a window that does not lie inside the record, or
    a period holding no falling crossing or more than one."""
    t, v = _waveform(t, v)
    rises = _window_edges(t, v, level, "rise", t_from, t_to)
    periods = np.diff(rises)
    if periods.size < max(int(min_periods), 1):
        raise ValueError(f"{periods.size} periods in the window; need {max(int(min_periods), 1)}")
    falls = crossings(t, v, level, "fall")
    first = np.searchsorted(falls, rises[:-1], side="right")   # the first fall after each rise
    end = np.searchsorted(falls, rises[1:], side="left")       # the falls before the next rise
    count = end - first
    if (count != 1).any():
        k = int(np.flatnonzero(count != 1)[0])
        raise ValueError(f"the period from {rises[k]:g} s holds {count[k]} falling crossings, not 1")
    high = falls[first] - rises[:-1]
    return float(np.max(np.abs(100 * high / periods - 50)))


def spur_dbc(t, v, f_ref: float, t_from: float, n_ref_cycles: int, harmonic: int = 16,
             samples_per_ref: int = 1024) -> float:
    """Largest of the two sidebands at +-f_ref around the carrier, in dBc.

    The record from t_from over exactly n_ref_cycles (>= 16) reference periods is resampled (linear
    interpolation) onto samples_per_ref points a reference period and transformed without a window:
    with a whole number of reference periods, and so of carrier periods when locked, every line falls
    on a bin (bin spacing f_ref/n_ref_cycles). The carrier is the largest bin within f_ref/2 of
    harmonic*f_ref; the sidebands are the bins n_ref_cycles either side of it."""
    t, v = _waveform(t, v)
    n = int(n_ref_cycles)
    if n != n_ref_cycles or n < 16:
        raise ValueError(f"n_ref_cycles must be a whole number >= 16 (got {n_ref_cycles})")
    if f_ref <= 0 or harmonic < 1 or samples_per_ref < 4 * (harmonic + 1):
        raise ValueError("need f_ref > 0, harmonic >= 1 and samples_per_ref >= 4*(harmonic+1)")
    t_to = t_from + n / f_ref
    if t_from < t[0] or t_to > t[-1] + 1e-6 / f_ref:
        raise ValueError(f"record {t[0]:g} to {t[-1]:g} s is too short for {n} reference cycles "
                         f"from {t_from:g} s (to {t_to:g} s)")
    m = n * samples_per_ref
    grid = t_from + np.arange(m) / (samples_per_ref * f_ref)
    x = np.interp(grid, t, v)
    amplitude = np.abs(np.fft.rfft(x - x.mean()))
    nominal = harmonic * n
    low, high = nominal - n // 2, nominal + n // 2
    carrier = low + int(np.argmax(amplitude[low:high + 1]))
    if amplitude[carrier] <= 0:
        raise ValueError("no carrier near harmonic * f_ref")
    sideband = max(amplitude[carrier - n], amplitude[carrier + n])
    return float(20 * np.log10(max(sideband, 1e-300) / amplitude[carrier]))


def _window(t, y, t_from: float, t_to: float) -> tuple[np.ndarray, np.ndarray]:
    """Samples of y on [t_from, t_to], the ends linearly interpolated."""
    if not t_to > t_from:
        raise ValueError(f"window end {t_to:g} s is not after its start {t_from:g} s")
    if t_from < t[0] or t_to > t[-1]:
        raise ValueError(f"window {t_from:g} to {t_to:g} s is outside the record {t[0]:g} to {t[-1]:g} s")
    inside = (t > t_from) & (t < t_to)
    tw = np.concatenate(([t_from], t[inside], [t_to]))
    return tw, np.interp(tw, t, y)


def power_mw(t, i_vdd, vdd: float, t_from: float, t_to: float) -> float:
    """Mean power (mW) delivered by the supply over [t_from, t_to]: the time average of -vdd * i_vdd,
    trapezoidal over the non-uniform time points. i_vdd is ngspice's i(vdd), negative when the supply
    delivers power, so the result is positive for a supply delivering power."""
    t, i = _waveform(t, i_vdd, "i_vdd")
    tw, iw = _window(t, i, t_from, t_to)
    charge = np.sum(0.5 * (iw[1:] + iw[:-1]) * np.diff(tw))
    return float(-vdd * charge / (t_to - t_from) * 1e3)


def duty_pct(t, v, level: float, t_from: float, min_cycles: int = 20) -> float:
    """High time over period (%): over the whole cycles between rising crossings after t_from, the
    summed time from each rising crossing to the next falling one, over the summed periods."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    rises = rises[rises >= t_from]
    cycles = rises.size - 1
    if cycles < min_cycles:
        raise ValueError(f"{max(cycles, 0)} whole cycles after t_from = {t_from:g} s; need {min_cycles}")
    following = np.searchsorted(falls, rises[:-1], side="right")
    if (following >= falls.size).any() or (falls[np.minimum(following, falls.size - 1)] >= rises[1:]).any():
        raise ValueError("a cycle without a falling crossing between its rising ones")
    high = falls[following] - rises[:-1]
    return float(100 * high.sum() / (rises[-1] - rises[0]))
