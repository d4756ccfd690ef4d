"""Writes the logic bench's cases from the model bench's measured parameters.

The model bench (benches/model.py) writes onilck.model.Params, measured at a corner, as JSON into its
run folder (build/run/CORNER/model_params.json when it runs outside signoff, `--corner CORNER`; key
"params", with "record" holding what was measured). This script gives every case of tests/cases/
that names a corner in its "params_from" key that corner's parameters: the cold-start cases
logic_coldstart_{typical,slow,fast}.json always take their own corner's. A case may also carry
"law_scale": the measured law's scale is multiplied by it (the calibration-failure case moves the
whole bank above the target that way), or "landing": "lowest" or "highest", for which the script
computes the scale that makes the bank search land the DAC at the lowest or the highest code it
can (law_landing_scale: the target 0.1 % inside one end of a bank's reach at the search's DAC code,
SEARCH_DAC of rtl/ctrl_seq.sv, for a search that ends where its rule says; the counter's coarse
counts can end it a code off, which the case's run shows), written into the case as
law_scale_from_landing. Each case keeps its reason, scenario and checks; its "source"
says that it is generated, by this script, from which file, the model bench's run outside signoff at
that corner, and that run's date (the parameter file's modification time, UTC).

    python3 tools/logic_cases.py [--run build/run] [--cases tests/cases] [--made-by "RUN"]

Fails (non-zero, with the reason on stderr) when a corner's parameter file is missing, is not JSON or
does not hold complete parameters, or when a case names an unknown corner: nothing is written then.
"""

from __future__ import annotations

import argparse
import datetime
import json
import re
import sys
from pathlib import Path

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


def law_landing_scale(params: dict, where: str, dac: int) -> float:
    """The factor on the law's scale that puts the target (16 f_ref) just inside one end of a bank's
    reach at DAC code `dac`: for "highest", 0.1 % below the frequency of the bank the search ends on
    (the DAC then barely moves: the highest landing code); for "lowest", 0.1 % above the next
    bank's (the DAC then lowers the frequency by almost a whole step: the lowest landing code). The
    bank is the one the search picks at scale 1 (the largest code at or above the target)."""
    law = model.Params.from_dict(params).law
    banks = [b for b in range(64) if law.f_hz(b, dac) >= model.F0]
    if not banks or banks[-1] == 63:
        raise ValueError(f"the target is outside the bank's range at DAC {dac}: no landing to place")
    b = banks[-1]
    if where == "highest":
        return model.F0 / law.f_hz(b, dac) * (1 + LANDING_MARGIN)
    if where == "lowest":
        return model.F0 / law.f_hz(b + 1, dac) * (1 - LANDING_MARGIN)
    raise ValueError(f"landing must be 'lowest' or 'highest', not {where!r}")


def case_params(params: dict, case: dict) -> dict:
    """The corner's parameters for one case, with its law_scale (given, or from its landing) if it
    has one."""
    out = json.loads(json.dumps(params))
    if "landing" in case:
        if "law_scale" in case:
            raise ValueError("a case gives either law_scale or landing, not both")
        case["law_scale_from_landing"] = law_landing_scale(params, case["landing"], search_dac())
    scale = case.get("law_scale", case.get("law_scale_from_landing"))
    if scale is not None:
        if not isinstance(scale, (int, float)) or not scale > 0:
            raise ValueError(f"law_scale {scale!r} is not a positive number")
        out["law"]["scale"] = float(out["law"].get("scale", 1.0)) * float(scale)
        model.Params.from_dict(out)
    return out


def source_text(corner: str, path: Path, record: dict, scale=None, why: str = "law_scale",
                made_by: str | None = None) -> str:
    date = datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc)
    point = record.get("pull_point")
    scaled = f" The law's scale is multiplied by {scale:.6g} ({why})." if scale is not None else ""
    return (f"Generated by tools/logic_cases.py (do not edit by hand: rerun it) from the model "
            f"bench's parameters measured at the {corner} corner ({_shown(path)}, the model bench "
            + (made_by.replace("CORNER", corner) if made_by else
               f"run outside signoff as python3 benches/model.py --corner {corner}")
            + f", {date:%Y-%m-%d %H:%M} UTC"
            + (f"; pull curve at bank {point.get('bank')}, DAC {point.get('dac')}" if isinstance(point, dict) else "")
            + "). Schematic figures with estimated wire loads, through the model." + scaled)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", type=Path, default=ROOT / "build" / "run")
    ap.add_argument("--cases", type=Path, default=CASES)
    ap.add_argument("--made-by", default=None,
                    help="the run that wrote the parameter files, CORNER for the corner (default: the "
                         "model bench outside signoff, python3 benches/model.py --corner CORNER)")
    args = ap.parse_args(argv)
    try:
        measured = {}
        for c in CORNERS:
            path = args.run / c / "model_params.json"
            measured[c] = (path,) + load_params(path)
        plan = []
        files = sorted(Path(args.cases).glob("logic_*.json"))
        if not files:
            raise ValueError(f"no case files in {args.cases}")
        for f in files:
            try:
                case = json.loads(f.read_text())
            except json.JSONDecodeError as exc:
                raise ValueError(f"{f}: not JSON: {exc}") from None
            corner = case.get("params_from")
            if f.stem.startswith("logic_coldstart_"):
                corner = f.stem[len("logic_coldstart_"):]
            if corner is None:
                continue
            if corner not in measured:
                raise ValueError(f"{f}: params_from names no measured corner: {corner!r}")
            path, params, record = measured[corner]
            case["params"] = case_params(params, case)
            case["params_from"] = corner
            if "landing" in case:
                why = f"the bank search's {case['landing']} landing, computed by this script"
                case["source"] = source_text(corner, path, record, case["law_scale_from_landing"], why,
                                             made_by=args.made_by)
            else:
                case["source"] = source_text(corner, path, record, case.get("law_scale"),
                                             made_by=args.made_by)
            plan.append((f, case, corner))
    except ValueError as exc:
        print(f"logic_cases: {exc}; nothing written", file=sys.stderr)
        return 1
    for f, case, corner in plan:
        f.write_text(json.dumps(case, indent=1) + "\n")
        print(f"wrote {_shown(f)} ({corner})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
