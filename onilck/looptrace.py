"""The relock run's trace: one row a reference cycle of the transistor loop deck with its reference
loss (onilck/looprelock.py), beside the model given the same pulses and the same DAC codes.

Each row is one reference cycle, from its rising reference edge (vdd/2) to the next, numbered from
the first returning edge (n = 0; negative before the loss):

- kind: the pulse the cycle holds ("inj" the switch's, "kick" the kick's, "-" none);
- adv_ps: the tank's phase before the cycle's pulse (loopdeck.delays_before_pulses, as the relock
  run reads it) as an advance over the phase before the loss (target - delay, wrapped into +-T0/2:
  the model's e - e_before); "-" where the window before the pulse starts before the run;
- model_ps: the model alone (noise off) given the run's pulses at the same cycles and the DAC code
  the logic drove in each cycle (replay), as the same advance over its own phase before the loss
  (the mean over the same cycles);
- held_ps: the model with the codes held (relock.held_phase, the relock figure's model) for the
  returning cycles, when given;
- state, code, gear, bb: the logic's sequencer state, the tracker's code (LSB, its fraction in
  1/256), its gear and the detector's output mid-cycle, from the wrapper's trace
  (benches/cosim/loop_logic.sv: one line a reference cycle at the reference's fall);
- dac: the DAC code the logic's bridges drive mid-cycle (d6..d0 against vdd/2); dac_eff: the
  model's code as its varactor sees it through the DAC's filter (the replay's);
- vtune_mv: v(xtop.vtune) averaged over the cycle;
- ztrim, pol, div_rst, inj_hold: the trim bits z4..z0, pol, div_rst and inj_hold mid-cycle
  (against vdd/2);
- div_refd_ps: div's rising vdd/2 crossing nearest the cycle's rising refd crossing (bbpd's
  sampling edge) less refd's own, positive when div comes later ("-": no refd edge in the cycle or
  no div edge within half a reference cycle, the divider held).

summary() reads from the table what the tracker moved between the lock before the loss and the
window's end: the tracker's mean code over the last `last` cycles before the loss and of the run,
the mean div edge against refd there, and the tank's mean advance; and the period of the DAC's
carries over the returning window (the sigma-delta's dither at the code's fraction, 256/frac
cycles).
"""

from __future__ import annotations

import dataclasses
import math
import re

import numpy as np

from . import loopdeck, looprelock, meas
from . import model as m

FIELDS = ("t", "state", "code", "dac", "gear", "ztrim", "pol", "bb", "inj_en", "kick_en", "inj_hold",
          "div_rst", "ref_lost")
_LINE = re.compile(r"^loop_logic_trace:(.*)$", re.M)
F_BITS = 8              # the tracker's fractional bits (onilck_ctrl's F)
STATES = dict(enumerate(("IDLE", "BIAS", "INJOFF", "BANK", "PULLIN", "ALIGN", "FAST", "ZCAL", "SLOW", "LOCKED",
                         "RELOCK", "FAIL", "POL", "SLIP")))     # rtl/ctrl_seq.sv's state codes
COLUMNS = ("n", "t_ns", "kind", "adv_ps", "model_ps", "held_ps", "state", "code", "gear", "bb", "dac",
           "dac_eff", "vtune_mv", "ztrim", "pol", "div_rst", "inj_hold", "div_refd_ps")


def parse_trace(text: str) -> list[dict]:
    """The wrapper's trace lines in an ngspice log (a line may follow ngspice's progress output on
    the same line after its carriage returns), in order: {field: int} with every field of
    FIELDS (t in ps). ValueError when the log holds none, or a line lacks a field or holds a value
    that is not an integer."""
    if not isinstance(text, str):
        raise ValueError("the log must be text")
    text = text.replace("\r", "\n")    # ngspice's progress lines end in a carriage return alone
    rows = []
    for match in _LINE.finditer(text):
        pairs = dict(p.split("=", 1) for p in match.group(1).split() if "=" in p)
        missing = [f for f in FIELDS if f not in pairs]
        if missing:
            raise ValueError(f"a trace line lacks {missing}: {match.group(0)!r}")
        try:
            rows.append({f: int(pairs[f]) for f in FIELDS})
        except ValueError:
            raise ValueError(f"a trace line holds a value that is not an integer: {match.group(0)!r}") from None
    if not rows:
        raise ValueError("the log holds no loop_logic_trace line (a vvp built before the trace?)")
    if any(b["t"] <= a["t"] for a, b in zip(rows, rows[1:])):
        raise ValueError("the trace's times do not increase")
    return rows


def trace_at_edges(trace: list[dict], edges) -> list[dict | None]:
    """For each reference edge (s), the trace line printed within the cycle from it (to the next
    edge, or a reference cycle for the last): the logic's state after that edge. None for a cycle
    without one; ValueError for a cycle with two."""
    e = np.asarray(edges, dtype=float)
    ends = np.append(e[1:], e[-1] + m.T_REF)
    times = np.array([r["t"] * 1e-12 for r in trace])
    out: list[dict | None] = []
    for a, b in zip(e, ends):
        k = np.flatnonzero((times > a) & (times < b))
        if k.size > 1:
            raise ValueError(f"the reference cycle from {a * 1e9:.3f} ns holds {k.size} trace lines")
        out.append(trace[int(k[0])] if k.size else None)
    return out


def levels_at(t, v, times, vdd: float) -> np.ndarray:
    """The logic levels (0 or 1, against vdd/2) of a saved output at the given times (the sample at
    or after each)."""
    t = np.asarray(t, dtype=float)
    times = np.asarray(times, dtype=float)
    if times.size and not (t[0] <= times.min() and times.max() <= t[-1]):
        raise ValueError("a sampling time lies outside the run")
    k = np.minimum(np.searchsorted(t, times), t.size - 1)
    return (np.asarray(v, dtype=float)[k] > vdd / 2).astype(int)


def word_at(r, prefix: str, bits: int, times, vdd: float) -> np.ndarray:
    """The code on the saved outputs prefix{bits-1}..prefix0 (e.g. d6..d0, z4..z0) at the times."""
    try:
        return sum(levels_at(r["time"], r[f"v({prefix}{b})"], times, vdd) << b for b in range(bits))
    except KeyError as err:
        raise ValueError(f"the run lacks {err.args[0]}") from None


def cycle_means(t, v, edges) -> np.ndarray:
    """The mean of v over each cycle from edges[k] to edges[k] + T_REF (trapezoids on the
    simulator's time points). ValueError on a cycle outside the record."""
    t, v = meas._waveform(t, v)
    out = []
    for a in np.asarray(edges, dtype=float):
        b = a + m.T_REF
        if a < t[0] or b > t[-1]:
            raise ValueError(f"the cycle from {a * 1e9:.3f} ns does not lie inside the record")
        k = (t > a) & (t < b)
        tt = np.concatenate(([a], t[k], [b]))
        vv = np.interp(tt, t, v)
        out.append(float(np.trapezoid(vv, tt) / (b - a)) if hasattr(np, "trapezoid")
                   else float(np.trapz(vv, tt) / (b - a)))
    return np.asarray(out)


def div_refd_each(t, v_div, v_refd, vdd: float, edges) -> list[float | None]:
    """For each reference cycle (from edges[k], a reference cycle long), div's rising vdd/2 crossing
    nearest the cycle's first rising refd crossing, less refd's (s; positive: div later). None
    where the cycle holds no refd edge or no div edge lies within half a reference cycle of it."""
    refd = meas.crossings(t, v_refd, vdd / 2, "rise")
    div = meas.crossings(t, v_div, vdd / 2, "rise")
    out: list[float | None] = []
    for a in np.asarray(edges, dtype=float):
        k = np.flatnonzero((refd >= a) & (refd < a + m.T_REF))
        if k.size == 0 or div.size == 0:
            out.append(None)
            continue
        x = refd[k[0]]
        near = div[np.argmin(np.abs(div - x))]
        out.append(float(near - x) if abs(near - x) < m.T_REF / 2 else None)
    return out


def model_replay(params: m.Params, bank: int, code: float, e_start_s: float, kinds, dacs, last_before: int,
                 lost_dacs, phase_s: float) -> dict:
    """The model alone (noise off) stepped through the run's reference cycles: from e_start_s (the
    phase the first cycle's pulse meets), each cycle's pulse kinds[k] ("inj", "kick" or None) and
    its DAC code dacs[k] (the varactor through the DAC's filter, from `code` at the start); after
    cycle last_before the loss (one step with no reference at each of lost_dacs, the codes driven
    through it) and the reference back phase_s later. Returns {"e_ps" (the phase each cycle's pulse
    meets, ps), "dac_eff" (the filtered code in that cycle)}. ValueError on a garbled input."""
    if not isinstance(params, m.Params):
        raise ValueError("params must be an onilck.model.Params")
    kinds, dacs = list(kinds), [float(x) for x in dacs]
    if len(kinds) != len(dacs) or not kinds:
        raise ValueError("one pulse kind and one DAC code a cycle, at least one cycle")
    if any(k not in looprelock.rl.INJECTIONS for k in kinds):
        raise ValueError(f"a pulse kind is not one of {looprelock.rl.INJECTIONS}")
    if not (isinstance(last_before, int) and 0 <= last_before < len(kinds) - 1):
        raise ValueError(f"the loss must follow a cycle of the run and precede another: {last_before!r}")
    if not all(math.isfinite(x) for x in dacs + [float(code), float(e_start_s), float(phase_s)]):
        raise ValueError("the codes, the start and the phase must be finite")
    quiet = dataclasses.replace(params, det_sigma_s=0.0, walk_s=0.0)
    osc = m.Oscillator(quiet, bank, float(code), theta_s=float(e_start_s))
    e, eff = [], []
    for k, (kind, dac) in enumerate(zip(kinds, dacs)):
        e.append(osc.e * 1e12)
        eff.append(osc.dac_eff)
        osc.step(kind == "inj", bank, dac, kick=kind == "kick")
        if k == last_before:
            for d in lost_dacs:
                osc.step(False, bank, float(d), ref=False)
            osc.shift_reference(float(phase_s))
    return {"e_ps": e, "dac_eff": eff}


def table(r, log_text: str, vdd: float, period: float, params: m.Params, bank: int, code: float,
          e_ss: float, held_e_ps=None, before_pulses: int = looprelock.BEFORE_PULSES) -> list[dict]:
    """The rows of the module's docstring for a relock run: its raw data r (looprelock.read_relock's
    vectors, v(xtop.vtune), v(div), v(xtop.refd), the DAC's, the trim's and pol's, div_rst and
    inj_hold), its ngspice log (the trace), the tank's period, and the model (params, the bank and
    the preset code, the lock point e_ss that the first pulse meets). held_e_ps: the held-codes
    model's phase a returning cycle against its phase before the loss (looprelock.model_relock's
    e_ps), or None. ValueError on a missing vector, a log without its trace, or a run without its
    one loss."""
    for name in ("time", "v(ref)", "v(xtop.vtune)", "v(div)", "v(xtop.refd)", "v(pol)", "v(div_rst)",
                 "v(inj_hold)", "v(xtop.outp)", "v(xtop.outn)", "v(xtop.inj)", "v(xtop.kick)"):
        if name not in r:
            raise ValueError(f"the run lacks {name}")
    t = np.asarray(r["time"], dtype=float)
    edges = meas.crossings(t, r["v(ref)"], vdd / 2, "rise")
    loss = looprelock.find_loss(edges)
    g = loss["last_before"]
    pulses = looprelock.cycle_pulses(edges, loopdeck.pulse_centres(t, r["v(xtop.inj)"], vdd),
                                     loopdeck.pulse_centres(t, r["v(xtop.kick)"], vdd))
    seen = [c - e for (k, c), e in zip(pulses, edges) if k is not None]
    if not seen:
        raise ValueError("no pulse in the run")
    lag = float(np.median(seen))
    centres = [c if c is not None else e + lag for (_, c), e in zip(pulses, edges)]
    delays: list[float | None] = []
    for c in centres:
        try:
            delays.append(float(loopdeck.delays_before_pulses(t, r["v(ref)"], r["v(xtop.outp)"],
                                                              r["v(xtop.outn)"], [c], vdd, period)[0]) * 1e12)
        except ValueError:
            delays.append(None)
    before = list(range(g + 1 - before_pulses, g + 1))
    if before[0] < 0 or any(delays[k] is None for k in before):
        raise ValueError(f"no tank phase for the last {before_pulses} cycles before the loss")
    t0_ps = m.T0 * 1e12
    d_ref = delays[g]
    target = d_ref + float(np.mean(m.wrap_array(np.array([delays[k] for k in before]) - d_ref, t0_ps)))
    mid = edges + m.T_REF / 2
    if mid[-1] > t[-1]:
        mid[-1] = t[-1]
    dac = word_at(r, "d", 7, mid, vdd)
    ztrim = word_at(r, "z", 5, mid, vdd)
    pol = levels_at(t, r["v(pol)"], mid, vdd)
    div_rst = levels_at(t, r["v(div_rst)"], mid, vdd)
    hold = levels_at(t, r["v(inj_hold)"], mid, vdd)
    last_full = edges[-1] + m.T_REF <= t[-1]
    vt = cycle_means(t, r["v(xtop.vtune)"], edges if last_full else edges[:-1]) * 1e3
    dr = div_refd_each(t, r["v(div)"], r["v(xtop.refd)"], vdd, edges)
    logic = trace_at_edges(parse_trace(log_text), edges)
    # the model: from the first pulse (edge 1; the first edge gives none) at the lock point, the
    # run's pulses and DAC codes a cycle, the loss with the codes driven through it
    lost = [int(word_at(r, "d", 7, [edges[g] + (k + 1.5) * m.T_REF], vdd)[0]) for k in range(loss["lost"])]
    kinds = [k for k, _ in pulses]
    replay = model_replay(params, bank, code, e_ss, kinds[1:], dac[1:], g - 1, lost, loss["phase_s"])
    e_model = [None] + replay["e_ps"]
    eff = [None] + replay["dac_eff"]
    m_target = e_model[g] + float(np.mean(m.wrap_array(np.array([e_model[k] for k in before]) - e_model[g], t0_ps)))
    rows = []
    for k in range(edges.size):
        n = k - (g + 1)
        lg = logic[k]
        held = None
        if held_e_ps is not None and 0 <= n < len(held_e_ps):
            held = float(held_e_ps[n])
        rows.append({
            "n": n, "t_ns": float(edges[k] * 1e9), "kind": kinds[k] or "-",
            "adv_ps": None if delays[k] is None else float(m.wrap(target - delays[k], t0_ps)),
            "model_ps": None if e_model[k] is None else float(m.wrap(e_model[k] - m_target, t0_ps)),
            "held_ps": held,
            "state": None if lg is None else STATES.get(lg["state"], str(lg["state"])),
            "code": None if lg is None else lg["code"] / 2 ** F_BITS,
            "gear": None if lg is None else lg["gear"], "bb": None if lg is None else lg["bb"],
            "dac": int(dac[k]), "dac_eff": eff[k],
            "vtune_mv": float(vt[k]) if k < vt.size else None,
            "ztrim": int(ztrim[k]), "pol": int(pol[k]), "div_rst": int(div_rst[k]), "inj_hold": int(hold[k]),
            "div_refd_ps": None if dr[k] is None else dr[k] * 1e12})
    return rows


def _cell(v) -> str:
    if v is None:
        return "-"
    if isinstance(v, float):
        return f"{v:.2f}" if abs(v) >= 10 or v == 0 else f"{v:.3f}"
    return str(v)


def format_table(rows: list[dict]) -> str:
    """The rows as a tab-separated table with COLUMNS' header."""
    if not rows:
        raise ValueError("no rows")
    lines = ["\t".join(COLUMNS)]
    for row in rows:
        lines.append("\t".join(_cell(row.get(c)) for c in COLUMNS))
    return "\n".join(lines) + "\n"


def carry_period(dacs) -> float | None:
    """The mean spacing (cycles) of the DAC's upward steps over a series of driven codes: the
    sigma-delta's carries at a code's fraction (256/frac cycles); None with fewer than 2."""
    d = np.asarray(dacs, dtype=float)
    if d.ndim != 1 or not np.isfinite(d).all():
        raise ValueError("the DAC codes must be a finite series")
    ups = np.flatnonzero(np.diff(d) > 0) + 1
    return float(np.mean(np.diff(ups))) if ups.size >= 2 else None


def summary(rows: list[dict], last: int = 8) -> dict:
    """What the tracker moved between the lock before the loss and the run's end: over the last
    `last` cycles before the loss ("before") and of the run ("end"), the means of the tracker's code
    (LSB), the driven DAC code, vtune (mV), div against refd (ps) and the tank's advance (ps,
    transistors and replayed model), and the DAC's carry period over the returning cycles from the
    hand-over to the switch on. ValueError when a window lacks a value."""
    before = [r for r in rows if r["n"] < 0][-last:]
    end = [r for r in rows if r["n"] >= 0][-last:]
    if len(before) < last or len(end) < last:
        raise ValueError(f"fewer than {last} cycles before the loss or after the return")
    out = {}
    for name, part in (("before", before), ("end", end)):
        for key in ("code", "dac", "vtune_mv", "div_refd_ps", "adv_ps", "model_ps"):
            vals = [r[key] for r in part if r[key] is not None]
            if len(vals) < last // 2:
                raise ValueError(f"the {name} window lacks {key}")
            out[f"{name}_{key}"] = float(np.mean(vals))
    after = [r for r in rows if r["n"] >= 0]
    last_kick = max((i for i, r in enumerate(after) if r["kind"] == "kick"), default=-1)
    out["carry_period_cycles"] = carry_period([r["dac"] for r in after[last_kick + 1:]])
    return out
