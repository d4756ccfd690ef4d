"""Writes the logic bench's cases from the model bench's measured parameters.

The model bench (benches/model.py) writes onilck.model.Params, measured at a corner, as JSON into its
run folder (build/run/CORNER/model_params.json when it runs outside signoff, `--corner CORNER`; key
"params", with "record" holding what was measured). This script gives every case of tests/cases/
that names a corner in its "params_from" key that corner's parameters: the cold-start cases
logic_coldstart_{typical,slow,fast}.json always take their own corner's. A case may also carry
"law_scale": the measured law's scale is multiplied by it (the calibration-failure case moves the
whole bank above the target that way), or "landing": "lowest" or "highest", for which the script
computes the scale that makes the bank search land the DAC at the lowest or the highest code it
can (law_landing_scale, at the search's DAC code, SEARCH_DAC of rtl/ctrl_seq.sv), written into the
case as law_scale_from_landing. Without "landing_counts" the target lies 0.1 % of f inside one end
of a bank's reach, for a search that ends exactly on its rule. With "landing_counts": m it lies m
counts of the search's longest window (W = 256 cycles, WMAX of rtl/bank_search.sv) inside the ends
that rtl/bank_search.sv's decision allows: highest, the rule's bank m/W above the target (the
search keeps it where its count reads above W, at some phases of div against the window); lowest,
the next bank (1 - m)/W above it (the search drops it where its count reads W and ends on the bank
below, a step and (1 - m)/W above the target). Which one a run reaches depends on the phase; a
coldstart case at the same parameters and seed checks the bank it ends on. Or "tie": {"bank": B,
"counts": c, "window": W}, the scale that puts bank B's frequency at SEARCH_DAC c counts of a
W-cycle window from the target (c/W of f; negative: slower), written as law_scale_from_tie: a bank
a fraction of a count from a window, where a count's phase decides. Each case keeps its reason,
scenario and checks; its "source"
says that it is generated, by this script, from which file, the model bench's run outside signoff at
that corner, and that run's date (the parameter file's modification time, UTC).

A case with its own corner may carry "vdd": V, for the corner's devices and passives at that supply:
it then takes the parameters of `python3 benches/model.py --corner CORNER --vdd V`
(build/run/CORNER-Vv/model_params.json). A case with its own corner may carry "drift_from": {"budget": FILE, "side": "heating" or
"cooling"}, FILE the budget file of `python3 tools/temperature_drift.py --budget --corner C --bank B`
(build/run/temperature-C-bB/budget.json): the script then writes the ramp scenario's "drift" (the
fall of f at fixed codes from 0 to 100 C at each code measured, the law's temperature from the
corner's header, and the ramp's temperatures) and its "preset" (the side's landing: the highest,
bank B at the search's code, for heating from 0 to 100 C; the lowest, the budget's low_code, for
cooling from 100 to 0 C; free-running at 16 f_ref there at the first temperature), and the source
names the file and the run.

A case may instead name another case in "params_like" (e.g. "coldstart_typical"): it then takes
that case's parameters as they stand in its file (or as this run writes them), and its source says
so, quoting that case's source. Either kind may carry "pull_shape": a stated shape built here
(switch_pull: the two-zero curve of a switch across the tank), a stand-in for a measured two-zero
curve. It is used only while the measured curve has fewer than two stable zeros (the current
injection's one-zero curves, onilck.model.PullCurve.stable_zeros): once the parameter file's curve
has two (the switch injection's model bench), the case takes the measured curve, the stand-in is
left out, and the source says so. A case that needs a shape the measurement does not give keeps the
stand-in with "pull_shape_keep": the reason, which the source quotes. Why: the stand-in was there
only because no measured curve had two zeros; a measured one has the corner's own slopes, ranges
and the other zero's place, which the stand-in only guessed.

    python3 tools/logic_cases.py [--run build/run] [--cases tests/cases] [--made-by "RUN"]
                                 [--only NAME ...]

--only writes only the named cases (logic_NAME.json) and reads only the parameter files they need.
Fails (non-zero, with the reason on stderr) when a corner's parameter file is missing, is not JSON or
does not hold complete parameters, when a case names an unknown corner or case, or when a pull shape
is garbled: nothing is written then.
"""

from __future__ import annotations

import argparse
import datetime
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from onilck import model  # noqa: E402

CORNERS = ("typical", "slow", "fast")
CASES = ROOT / "tests" / "cases"


def load_params(path: Path) -> tuple[dict, dict]:
    """(params as a dict, the run record) from a model bench's parameter file; ValueError when it
    is missing, not JSON, or its parameters are incomplete or garbled."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as exc:
        raise ValueError(f"{path}: not a readable JSON file: {exc}") from None
    if not isinstance(data, dict) or not isinstance(data.get("params"), dict):
        raise ValueError(f"{path}: no \"params\" object")
    params = data["params"]
    try:
        model.Params.from_dict(params)          # garbled or incomplete: raises
    except (ValueError, KeyError, TypeError) as exc:
        raise ValueError(f"{path}: the parameters are not complete: {exc}") from None
    record = data.get("record", {})
    return params, record if isinstance(record, dict) else {}


def _shown(path: Path) -> str:
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if ROOT in path.parents else "/".join(path.parts[-3:])


LANDING_MARGIN = 1e-3


def search_dac(path: Path = ROOT / "rtl" / "ctrl_seq.sv") -> int:
    """SEARCH_DAC, the DAC code the bank search runs at, read from the sequencer's parameter."""
    found = re.findall(r"parameter\s+int\s+SEARCH_DAC\s*=\s*(\d+)", Path(path).read_text())
    if len(found) != 1:
        raise ValueError(f"{_shown(path)}: no single SEARCH_DAC parameter")
    return int(found[0])


def search_window(path: Path = ROOT / "rtl" / "bank_search.sv") -> int:
    """The bank search's longest count window in reference cycles, 2^WMAX of its parameter."""
    found = re.findall(r"localparam\s+logic\s*\[3:0\]\s*WMAX\s*=\s*4'd(\d+)\s*;", Path(path).read_text())
    if len(found) != 1:
        raise ValueError(f"{_shown(path)}: no single WMAX parameter")
    return 2 ** int(found[0])


def rule_bank(params: dict, dac: int) -> int:
    """The bank search's rule at scale 1: the largest code whose frequency at `dac` is at or above
    the target (16 f_ref); ValueError when the target is outside the bank's range there."""
    law = model.Params.from_dict(params).law
    banks = [b for b in range(64) if law.f_hz(b, dac) >= model.F0]
    if not banks or banks[-1] == 63:
        raise ValueError(f"the target is outside the bank's range at DAC {dac}: no landing to place")
    return banks[-1]


def law_landing_scale(params: dict, where: str, dac: int, counts: float | None = None,
                      window: int | None = None) -> float:
    """The factor on the law's scale that puts the target (16 f_ref) just inside one end of a bank's
    reach at DAC code `dac`. The bank b is the one the rule picks at scale 1 (rule_bank).
    counts None: for "highest", b 0.1 % above the target (the DAC then barely moves: the highest
    landing code); for "lowest", b + 1 0.1 % below it (the DAC then lowers the frequency by almost a
    whole step: the lowest landing of a search that ends exactly on its rule).
    counts m (0 < m < 1) of a `window`-cycle count: for "highest", b m/window above the target; for
    "lowest", b + 1 (1 - m)/window above it, where the search that drops a trial whose count equals
    the window ends on b, a step and (1 - m)/window above the target (its lowest landing)."""
    law = model.Params.from_dict(params).law
    b = rule_bank(params, dac)
    if counts is None:
        if where == "highest":
            return model.F0 / law.f_hz(b, dac) * (1 + LANDING_MARGIN)
        if where == "lowest":
            return model.F0 / law.f_hz(b + 1, dac) * (1 - LANDING_MARGIN)
        raise ValueError(f"landing must be 'lowest' or 'highest', not {where!r}")
    if not isinstance(counts, (int, float)) or not 0 < counts < 1:
        raise ValueError(f"landing_counts must be a number between 0 and 1, not {counts!r}")
    if not isinstance(window, int) or window < 2:
        raise ValueError(f"the count window must be an integer of 2 cycles or more, not {window!r}")
    if where == "highest":
        return model.F0 / law.f_hz(b, dac) * (1 + counts / window)
    if where == "lowest":
        return model.F0 / law.f_hz(b + 1, dac) * (1 + (1 - counts) / window)
    raise ValueError(f"landing must be 'lowest' or 'highest', not {where!r}")


def law_tie_scale(params: dict, tie, dac: int) -> float:
    """The factor on the law's scale that puts bank tie["bank"]'s frequency at DAC code `dac`
    tie["counts"] counts of a tie["window"]-cycle window from the target: f = F0 (1 + counts/window).
    ValueError when garbled (the bank outside 0..63, a count of a whole window or more, a window
    that is not a power of two of 4 to 4096 cycles)."""
    if not isinstance(tie, dict) or set(tie) != {"bank", "counts", "window"}:
        raise ValueError(f"tie must be {{\"bank\", \"counts\", \"window\"}}, not {tie!r}")
    bank, counts, window = tie["bank"], tie["counts"], tie["window"]
    if not isinstance(bank, int) or not 0 <= bank < 64:
        raise ValueError(f"tie's bank must be a code 0..63, not {bank!r}")
    if not isinstance(window, int) or window not in [2 ** k for k in range(2, 13)]:
        raise ValueError(f"tie's window must be a power of two of 4 to 4096 cycles, not {window!r}")
    if not isinstance(counts, (int, float)) or not abs(counts) < window or not math.isfinite(counts):
        raise ValueError(f"tie's counts must be a number within the window, not {counts!r}")
    law = model.Params.from_dict(params).law
    return model.F0 * (1 + counts / window) / law.f_hz(bank, dac)


def corner_temp_c(corner: str) -> float:
    """The temperature of a corner's header (benches/corners/CORNER.spice, as onilck.ngspice's
    Run.here reads it): what its law was measured at."""
    from onilck.ngspice import Run, SimulationFailed
    try:
        return float(Run.here(corner).temp)
    except (SimulationFailed, TypeError) as exc:
        raise ValueError(f"corner {corner}: {exc}") from None


def drift_scenario(budget: dict, side: str, law_temp_c: float) -> tuple[dict, dict]:
    """(the ramp scenario's "drift", its "preset") from tools/temperature_drift.py --budget's file:
    the fall of f from 0 to 100 C at each code measured at its bank, and the landing the budget
    reads for the side: "heating", calibrated at 0 C at the highest landing (the bank at the target
    at the search's code), 0 to 100 C; "cooling", calibrated at 100 C at the lowest landing (the
    budget's low_code), 100 to 0 C. The preset free-runs at 16 f_ref there at the first
    temperature. ValueError when the file is garbled or the side unknown."""
    try:
        bank, s = int(budget["bank"]), int(budget["search_dac"])
        f = {(float(t), int(b), int(c)): float(v) for t, b, c, v in budget["f_hz"]}
        low = float(budget["figures"]["low_code"])
    except (KeyError, TypeError, ValueError) as exc:
        raise ValueError(f"the budget file is garbled: {exc!r}") from None
    codes = sorted(c for (t, b, c) in f if b == bank and t == 0.0 and (100.0, b, c) in f)
    if not codes or codes[0] != 0 or codes[-1] != 127 or not 0 <= low < 127:
        raise ValueError("the budget file does not hold bank B from code 0 to 127 at 0 and 100 C")
    fall = [round(100 * (1 - f[(100.0, bank, c)] / f[(0.0, bank, c)]), 5) for c in codes]
    if side == "heating":
        preset, temps = {"bank": bank, "dac": s, "frac": 0, "free_run": True}, [0.0, 100.0]
    elif side == "cooling":
        whole = int(low)
        preset = {"bank": bank, "dac": whole, "frac": min(255, int(round(256 * (low - whole)))), "free_run": True}
        temps = [100.0, 0.0]
    else:
        raise ValueError(f"drift side must be 'heating' or 'cooling', not {side!r}")
    return {"codes": codes, "fall_pct": fall, "law_temp_c": law_temp_c, "temps_c": temps}, preset


SWITCH_DEFAULT = {"kind": "switch", "beta": 0.33, "rise_ps": 90.0, "b_scale": 0.97, "step_ps": 2.5}


def switch_pull(beta: float = 0.33, rise_ps: float = 90.0, b_scale: float = 0.97,
                step_ps: float = 2.5) -> dict:
    """The pull curve of a switch across the tank, as a stated shape (onilck.model.PullCurve's dict):
    periodic in T0/2 but for the amplitude, with a stable zero at e = 0 (A) and at e = T0/2 (B).
    About each zero (u = e, or e - T0/2 wrapped into +-T0/4): P rises with slope beta for
    |u| <= rise_ps (the pull range +-beta rise_ps), then falls linearly back through zero at
    u = +-T0/4 (the unstable points, halfway between the zeros). B's half is A's times b_scale:
    P(e + T0/2) = b_scale P(e) (within 3 % with 0.97), slope beta at A and b_scale beta at B (0.33
    and 0.32). Sampled every step_ps over one period, the zeros and the kinks included."""
    for name, v in (("beta", beta), ("rise_ps", rise_ps), ("b_scale", b_scale), ("step_ps", step_ps)):
        if not isinstance(v, (int, float)) or not v > 0:
            raise ValueError(f"switch_pull: {name} must be a positive number, not {v!r}")
    q = round(model.T0 / 4 * 1e12, 9)                        # 125 ps
    if not rise_ps < q or not b_scale <= 1.5 or not step_ps <= 10:
        raise ValueError("switch_pull: rise_ps must stay below T0/4, b_scale near 1, step_ps <= 10")

    def half(u):                                             # about one zero, u in [-T0/4, T0/4]
        if abs(u) <= rise_ps:
            return beta * u
        return beta * rise_ps * (q - abs(u)) / (q - rise_ps) * (1 if u > 0 else -1)

    grid = set(np.round(np.arange(-2 * q, 2 * q, step_ps), 9).tolist())
    grid |= {0.0, rise_ps, -rise_ps, q, -q, -2 * q, 2 * q - rise_ps, -2 * q + rise_ps}
    e_ps, p_ps = [], []
    for e in sorted(x for x in grid if -2 * q <= x < 2 * q):
        if abs(e) <= q:
            v = half(e)
        else:
            u = e - 2 * q if e > 0 else e + 2 * q            # about B (e = +-T0/2)
            v = b_scale * half(u)
        e_ps.append(e)
        p_ps.append(v)
    curve = model.PullCurve(np.array(e_ps) * 1e-12, np.array(p_ps) * 1e-12)
    return curve.to_dict()


def pull_shape_params(shape) -> dict:
    """A case's "pull_shape" (a dict with kind "switch" and switch_pull's arguments) as a curve."""
    if not isinstance(shape, dict) or shape.get("kind") != "switch":
        raise ValueError(f"pull_shape must be a dict of kind 'switch': {shape!r}")
    args = {k: v for k, v in dict(SWITCH_DEFAULT, **shape).items() if k != "kind"}
    unknown = set(args) - set(SWITCH_DEFAULT)
    if unknown:
        raise ValueError(f"pull_shape has unknown keys {sorted(unknown)}")
    return switch_pull(**args)


def shape_text(shape: dict) -> str:
    a = dict(SWITCH_DEFAULT, **shape)
    return (f" The pull curve is replaced by the stated two-zero shape of a switch across the tank "
            f"(tools/logic_cases.py, switch_pull: slope {a['beta']:g} for {a['rise_ps']:g} ps either side of "
            f"the zeros at e = 0 and T0/2, falling linearly through zero halfway between them; the "
            f"second zero's half {a['b_scale']:g} times the first's), not a measured curve.")


def measured_zeros(params: dict) -> list[float]:
    """The stable zeros (s) of a parameter set's pull curve."""
    return model.PullCurve.from_dict(params["pull"]).stable_zeros()


def stand_in_used(params: dict, case: dict) -> bool:
    """Whether a case's pull_shape replaces the measured curve: only while that curve has fewer
    than two stable zeros, or when the case keeps the stand-in (pull_shape_keep, a reason)."""
    if "pull_shape" not in case:
        return False
    keep = case.get("pull_shape_keep")
    if keep is not None and not (isinstance(keep, str) and keep.strip()):
        raise ValueError("pull_shape_keep must be the reason, a non-empty string")
    return bool(keep) or len(measured_zeros(params)) < 2


def shape_source(params: dict, case: dict) -> str:
    """What a case's source says of its pull_shape: the stand-in used (and why it is kept), or
    left out for the measured two-zero curve."""
    if "pull_shape" not in case:
        return ""
    if stand_in_used(params, case):
        text = shape_text(case["pull_shape"])
        if case.get("pull_shape_keep"):
            text += f" Kept though the measured curve has two zeros: {case['pull_shape_keep']}"
        return text
    zeros = ", ".join(f"{z * 1e12:+.2f}" for z in measured_zeros(params))
    return (f" The measured pull curve has two stable zeros (at {zeros} ps): it is used, and the "
            f"case's stand-in pull_shape is left out.")


def case_params(params: dict, case: dict) -> dict:
    """The corner's parameters for one case, with its law_scale (given, or from its landing) if it
    has one, and its stand-in pull shape where stand_in_used says so."""
    out = json.loads(json.dumps(params))
    if sum(k in case for k in ("law_scale", "landing", "tie")) > 1:
        raise ValueError("a case gives one of law_scale, landing and tie, not more")
    if "landing_counts" in case and "landing" not in case:
        raise ValueError("landing_counts needs a landing")
    if "landing" in case:
        counts = case.get("landing_counts")
        case["law_scale_from_landing"] = law_landing_scale(
            params, case["landing"], search_dac(), counts, None if counts is None else search_window())
    if "tie" in case:
        case["law_scale_from_tie"] = law_tie_scale(params, case["tie"], search_dac())
    scale = case.get("law_scale", case.get("law_scale_from_landing", case.get("law_scale_from_tie")))
    if scale is not None:
        if not isinstance(scale, (int, float)) or not scale > 0:
            raise ValueError(f"law_scale {scale!r} is not a positive number")
        out["law"]["scale"] = float(out["law"].get("scale", 1.0)) * float(scale)
        model.Params.from_dict(out)
    if "pull_shape" in case:
        shape = pull_shape_params(case["pull_shape"])        # garbled: raises, used or not
        if stand_in_used(params, case):
            out["pull"] = shape
            model.Params.from_dict(out)
    return out


def scale_why(case: dict) -> tuple[float, str]:
    """The scale a case's landing or tie computed, and what the source says of it."""
    if "tie" in case:
        t = case["tie"]
        return case["law_scale_from_tie"], (f"bank {t['bank']} {t['counts']:+g} counts of a {t['window']}-cycle "
                                            f"window from the target at SEARCH_DAC, computed by this script")
    why = f"the bank search's {case['landing']} landing"
    if "landing_counts" in case:
        why += f", {case['landing_counts']:g} counts of the search's {search_window()}-cycle window inside it"
    return case["law_scale_from_landing"], why + ", computed by this script"


def source_text(corner: str, path: Path, record: dict, scale=None, why: str = "law_scale",
                made_by: str | None = None, vdd: float | None = None) -> str:
    date = datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc)
    point = record.get("pull_point")
    scaled = f" The law's scale is multiplied by {scale:.6g} ({why})." if scale is not None else ""
    at = "" if vdd is None else f" --vdd {vdd:g}"
    where = f"the {corner} corner" if vdd is None else f"the {corner} corner's devices and passives at {vdd:g} V"
    return (f"Generated by tools/logic_cases.py (do not edit by hand: rerun it) from the model "
            f"bench's parameters measured at {where} ({_shown(path)}, the model bench "
            + (made_by.replace("--corner CORNER", f"--corner {corner}{at}").replace("CORNER", corner) if made_by else
               f"run outside signoff as python3 benches/model.py --corner {corner}{at}")
            + f", {date:%Y-%m-%d %H:%M} UTC"
            + (f"; pull curve at bank {point.get('bank')}, DAC {point.get('dac')}" if isinstance(point, dict) else "")
            + "). Transistor figures of the blocks (the drawn cells extracted where the run had them), through the model." + scaled)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", type=Path, default=ROOT / "build" / "run")
    ap.add_argument("--cases", type=Path, default=CASES)
    ap.add_argument("--made-by", default=None,
                    help="the run that wrote the parameter files, CORNER for the corner (default: the "
                         "model bench outside signoff, python3 benches/model.py --corner CORNER)")
    ap.add_argument("--only", nargs="*", default=None, help="case names (logic_NAME.json) to write")
    args = ap.parse_args(argv)
    try:
        measured = {}

        def corner_params(c, vdd=None):
            if (c, vdd) not in measured:
                path = args.run / (c if vdd is None else f"{c}-{vdd:g}v") / "model_params.json"
                measured[(c, vdd)] = (path,) + load_params(path)
            return measured[(c, vdd)]

        plan = []
        files = sorted(Path(args.cases).glob("logic_*.json"))
        if not files:
            raise ValueError(f"no case files in {args.cases}")
        names = [f.stem[len("logic_"):] for f in files]
        if args.only is not None:
            unknown = set(args.only) - set(names)
            if unknown:
                raise ValueError(f"no case {sorted(unknown)}")
        if args.only is None:                      # every corner's file, as before, even if unused
            for c in CORNERS:
                corner_params(c)
        written = {}                               # name -> the case as this run writes it
        derived = []
        for f, name in zip(files, names):
            try:
                case = json.loads(f.read_text())
            except json.JSONDecodeError as exc:
                raise ValueError(f"{f}: not JSON: {exc}") from None
            if args.only is not None and name not in args.only:
                continue
            if "params_like" in case:
                derived.append((f, name, case))
                continue
            corner = case.get("params_from")
            if f.stem.startswith("logic_coldstart_"):
                corner = f.stem[len("logic_coldstart_"):]
            if corner is None:
                continue
            if corner not in CORNERS:
                raise ValueError(f"{f}: params_from names no measured corner: {corner!r}")
            vdd = case.get("vdd")
            if vdd is not None and (isinstance(vdd, bool) or not isinstance(vdd, (int, float))
                                    or not 1.0 <= vdd <= 1.4):
                raise ValueError(f"{f}: vdd must be a supply in volts: {vdd!r}")
            path, params, record = corner_params(corner, vdd)
            case["params"] = case_params(params, case)
            case["params_from"] = corner
            drift_text = ""
            if "drift_from" in case:
                # the ramp's drift and landing from the temperature run's budget file
                src = case["drift_from"]
                if not isinstance(src, dict) or set(src) != {"budget", "side"}:
                    raise ValueError(f"{f}: drift_from needs budget (a file) and side")
                bpath = ROOT / src["budget"]
                try:
                    budget = json.loads(bpath.read_text())
                except (OSError, json.JSONDecodeError) as exc:
                    raise ValueError(f"{f}: {src['budget']}: {exc}") from None
                drift, preset = drift_scenario(budget, src["side"], corner_temp_c(corner))
                case["scenario"]["drift"], case["scenario"]["preset"] = drift, preset
                when = datetime.datetime.fromtimestamp(bpath.stat().st_mtime, datetime.timezone.utc)
                drift_text = (f" The ramp's drift (the fall of f at fixed codes from 0 to 100 C at bank "
                              f"{budget['bank']}) and its landing (the {src['side']} side's, bank {preset['bank']}, "
                              f"DAC {preset['dac']} + {preset['frac']}/256) are written from {src['budget']}, "
                              f"python3 tools/temperature_drift.py --budget --corner {budget.get('corner')} "
                              f"--bank {budget['bank']} ({when:%Y-%m-%d %H:%M} UTC): transistors, the drawn "
                              f"cells extracted.")
            if "landing" in case or "tie" in case:
                scale, why = scale_why(case)
                case["source"] = source_text(corner, path, record, scale, why, made_by=args.made_by, vdd=vdd)
            else:
                case["source"] = source_text(corner, path, record, case.get("law_scale"),
                                             made_by=args.made_by, vdd=vdd)
            case["source"] += shape_source(params, case) + drift_text
            plan.append((f, case, corner))
            written[name] = case
        for f, name, case in derived:
            like = case["params_like"]
            if like in written:
                base = written[like]
            elif like in names and "params_like" not in json.loads((Path(args.cases) / f"logic_{like}.json").read_text()):
                base = json.loads((Path(args.cases) / f"logic_{like}.json").read_text())
            else:
                raise ValueError(f"{f}: params_like names no case with its own parameters: {like!r}")
            if "law_scale" in base or "landing" in base or "pull_shape" in base:
                raise ValueError(f"{f}: params_like names a case whose parameters are not its corner's own")
            try:
                model.Params.from_dict(base["params"])
            except (ValueError, KeyError, TypeError) as exc:
                raise ValueError(f"{f}: the parameters of case {like} are not complete: {exc}") from None
            case["params"] = case_params(base["params"], case)
            case["source"] = (f"Generated by tools/logic_cases.py (do not edit by hand: rerun it) from "
                              f"the parameters of the case {like} (tests/cases/logic_{like}.json), "
                              f"whose source reads: \"{base.get('source', '')}\"")
            if "law_scale" in case:
                case["source"] += f" The law's scale is multiplied by {case['law_scale']:.6g} (law_scale)."
            elif "landing" in case or "tie" in case:
                scale, why = scale_why(case)
                case["source"] += f" The law's scale is multiplied by {scale:.8g} ({why})."
            case["source"] += shape_source(base["params"], case)
            plan.append((f, case, like))
    except ValueError as exc:
        print(f"logic_cases: {exc}; nothing written", file=sys.stderr)
        return 1
    for f, case, corner in plan:
        f.write_text(json.dumps(case, indent=1) + "\n")
        print(f"wrote {_shown(f)} ({corner})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
