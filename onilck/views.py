"""A drawn cell's two views side by side: the figures of the pull that the model bench measures, read
from two records (a view's model_params.json: {"params": model.Params.to_dict(), "record": ...},
as benches/pair_views.py writes it for inj_pair's schematic and its extraction, and as the model
bench writes it), and the table of both with their difference.

figures(doc) reads one record; table(schematic, extracted) builds the rows; render(rows) prints them.
A figure that is missing, not a number or not finite in either record, or two records measured at
different bank and DAC codes, raise ViewsFailed: no row is left out and no code is guessed.

The figures (phases in the switch's phase e of model.PullCurve, on the model's period T0; a pull is
how much one pulse delays the tank's edge, positive: later):
- bank, dac: the codes the pull decks ran at (record["pull_point"]); equal in both views;
- f_free_ghz: the free-running frequency there, from the free run's period (record["free_period_s"]);
- switch_zero_ps: the switch's chosen zero, the stable zero the logic's cold start around the model
  locked at (record["lock"]["zero_s"]: 0 the pol = 0 zero, -T0/2 the pol = 1 zero), with the pol
  it reached (record["closed_loop"]["pol"]);
- kick_zero_ps: the kick's one stable zero (params["kick_zero_s"]);
- kick_from_switch_ps: the kick's zero less the switch's chosen zero, wrapped to half a period
  (negative: the kick's zero at a smaller e, before the chosen zero as inj_pair's header counts it);
- kick_slope: the kick's dP/de at its own zero (record["kick"]["slope_at_zero"]);
- switch_slope: the switch's dP/de at its chosen zero (from params["pull"]);
- kick_peak_pos_ps, kick_peak_neg_ps: the kick's largest and least pull a pulse over its scanned
  samples (record["kick"]["peak_pull_s"]);
- switch_peak_pos_ps, switch_peak_neg_ps: the switch's, over its folded samples (params["pull"]["p_s"]);
- kick_width_ps: the kick's width at its port (inj_pair's kick input, vdd/2 to vdd/2) in the kick's
  scans (record["kick"]["pulse_width_s"]).
"""

from __future__ import annotations

import math

from . import model as m


class ViewsFailed(ValueError):
    """A record that does not give a figure of the table, or two records that cannot be compared."""


# (key, label, unit, digits) in the table's order
ROWS = [
    ("bank", "bank code of the pull decks", "", 0),
    ("dac", "DAC code of the pull decks", "", 0),
    ("f_free_ghz", "free-running frequency there", "GHz", 6),
    ("pol", "pol the cold start reached", "", 0),
    ("switch_zero_ps", "switch's chosen zero (e)", "ps", 2),
    ("kick_zero_ps", "kick's stable zero (e)", "ps", 2),
    ("kick_from_switch_ps", "kick's zero less the chosen zero", "ps", 2),
    ("kick_slope", "kick's slope at its zero", "", 3),
    ("switch_slope", "switch's slope at its chosen zero", "", 3),
    ("kick_peak_pos_ps", "kick's + peak pull a pulse", "ps", 2),
    ("kick_peak_neg_ps", "kick's - peak pull a pulse", "ps", 2),
    ("switch_peak_pos_ps", "switch's + peak pull a pulse", "ps", 2),
    ("switch_peak_neg_ps", "switch's - peak pull a pulse", "ps", 2),
    ("kick_width_ps", "kick's width at its port", "ps", 2),
]


def _get(doc, path: str):
    value = doc
    for key in path.split("."):
        if not isinstance(value, dict) or key not in value:
            raise ViewsFailed(f"the record has no {path}")
        value = value[key]
    return value


def _number(doc, path: str) -> float:
    value = _get(doc, path)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ViewsFailed(f"the record's {path} is not a finite number: {value!r}")
    return float(value)


def _pair(doc, path: str) -> tuple[float, float]:
    value = _get(doc, path)
    if (not isinstance(value, (list, tuple)) or len(value) != 2
            or not all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) for v in value)):
        raise ViewsFailed(f"the record's {path} is not two finite numbers: {value!r}")
    lo, hi = float(min(value)), float(max(value))
    return lo, hi


def figures(doc: dict) -> dict[str, float]:
    """The table's figures from one view's record (see the module's docstring); ViewsFailed when one
    is missing or garbled."""
    if not isinstance(doc, dict):
        raise ViewsFailed(f"a record must be a JSON object, not {type(doc).__name__}")
    out: dict[str, float] = {}
    bank, dac = _number(doc, "record.pull_point.bank"), _number(doc, "record.pull_point.dac")
    if bank != int(bank) or dac != int(dac):
        raise ViewsFailed(f"the pull point's codes are not whole: bank {bank}, DAC {dac}")
    out["bank"], out["dac"] = bank, dac
    period = _number(doc, "record.free_period_s")
    if not 0 < period < 1e-8:
        raise ViewsFailed(f"the free run's period {period!r} s is not a tank period")
    out["f_free_ghz"] = 1e-9 / period
    pol = _get(doc, "record.closed_loop.pol")
    if pol not in (0, 1) or isinstance(pol, bool):
        raise ViewsFailed(f"the cold start's pol is {pol!r}, not 0 or 1")
    out["pol"] = float(pol)
    chosen = _number(doc, "record.lock.zero_s")
    kick_zero = _number(doc, "params.kick_zero_s")
    out["switch_zero_ps"] = chosen * 1e12
    out["kick_zero_ps"] = kick_zero * 1e12
    out["kick_from_switch_ps"] = m.wrap(kick_zero - chosen, m.T0) * 1e12
    out["kick_slope"] = _number(doc, "record.kick.slope_at_zero")
    try:
        switch = m.PullCurve.from_dict(_get(doc, "params.pull"))
    except (KeyError, TypeError, ValueError) as error:
        if isinstance(error, ViewsFailed):
            raise
        raise ViewsFailed(f"the record's params.pull is not a pull curve: {error}") from None
    out["switch_slope"] = switch.slope(chosen)
    lo, hi = _pair(doc, "record.kick.peak_pull_s")
    out["kick_peak_pos_ps"], out["kick_peak_neg_ps"] = hi * 1e12, lo * 1e12
    out["switch_peak_pos_ps"] = float(switch.p.max()) * 1e12
    out["switch_peak_neg_ps"] = float(switch.p.min()) * 1e12
    width = _number(doc, "record.kick.pulse_width_s")
    if not 0 < width < m.T0:
        raise ViewsFailed(f"the kick's width {width!r} s is not inside a tank period")
    out["kick_width_ps"] = width * 1e12
    return out


def table(schematic: dict, extracted: dict) -> list[dict]:
    """One row a figure: {"key", "label", "unit", "digits", "schematic", "extracted", "difference"
    (extracted less schematic)}. ViewsFailed when either record lacks a figure, or the two were not
    measured at the same bank and DAC codes."""
    views = {}
    for name, doc in (("schematic", schematic), ("extracted", extracted)):
        try:
            views[name] = figures(doc)
        except ViewsFailed as error:
            raise ViewsFailed(f"the {name} view: {error}") from None
    s, e = views["schematic"], views["extracted"]
    if (s["bank"], s["dac"]) != (e["bank"], e["dac"]):
        raise ViewsFailed(f"the views ran at different codes: the schematic at bank {s['bank']:.0f}, DAC "
                          f"{s['dac']:.0f}, the extraction at bank {e['bank']:.0f}, DAC {e['dac']:.0f}")
    rows = []
    for key, label, unit, digits in ROWS:
        diff = e[key] - s[key]
        if key == "kick_zero_ps" or key == "switch_zero_ps":
            diff = m.wrap(diff * 1e-12, m.T0) * 1e12      # a phase: the difference across the wrap
        rows.append({"key": key, "label": label, "unit": unit, "digits": digits, "schematic": s[key],
                     "extracted": e[key], "difference": diff})
    return rows


def render(rows: list[dict]) -> str:
    """The rows as a fixed-width text table (figure, unit, schematic, extracted, extracted less
    schematic)."""
    head = ("figure", "unit", "schematic", "extracted", "difference")
    body = [(r["label"], r["unit"], f"{r['schematic']:.{r['digits']}f}", f"{r['extracted']:.{r['digits']}f}",
             f"{r['difference']:+.{r['digits']}f}") for r in rows]
    widths = [max(len(x[k]) for x in [head] + body) for k in range(5)]
    line = lambda cells: "  ".join(c.ljust(w) if k < 2 else c.rjust(w) for k, (c, w) in enumerate(zip(cells, widths)))
    return "\n".join([line(head), line(tuple("-" * w for w in widths))] + [line(b) for b in body])
