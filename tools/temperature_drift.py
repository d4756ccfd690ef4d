"""The free-running frequency's change over the temperature range, at fixed codes, and the DAC's room
for it after the bank search: the drift that the drift tracker must follow after calibration.

A corner's devices and passives (benches/corners/CORNER.spice) at its supply or at --vdd, with its
.temp replaced by each temperature (onilck.ngspice.header_at); each point one run of onilck.drift's
deck (the tank with its loads, bank_inj and inj_pair extracted, the DAC and the bias as transistors,
vtune held while the start settles: onilck/drift.py), THREADS runs at once, one thread each. Two
modes:

    python3 tools/temperature_drift.py [--corner typical] [--vdd V] [--bank 34] [--dac 82]   (make temperature)

prints, one a line, f_0c_ghz, f_27c_ghz, f_100c_ghz (the free-running frequency at 0, 27 and 100 C),
drift_pct (100 (f(100 C) - f(0 C)) / f(27 C)) and drift_max_pct (the larger of |f(0 C) - f(27 C)|
and |f(100 C) - f(27 C)|, over f(27 C));

    python3 tools/temperature_drift.py --budget --corner C [--vdd V] --bank B [--search-dac 96] [--json FILE]

measures bank B over BUDGET_CODES and bank B + 1 at the search's code S (SEARCH_DAC, read from
rtl/ctrl_seq.sv unless given), each at 0 and 100 C, and prints the budget of rtl/bank_search.sv's
header for bank B (budget(), with the frequency between measured codes interpolated linearly):

- heating: calibrated at 0 C at the highest landing (bank B at the target at code S), heated to
  100 C: need_up_pct = 100 (f(B, S, 0 C) / f(B, S, 100 C) - 1), the raise the DAC must give at
  100 C; room_up_pct and room_up_126_pct = 100 (f(B, 127 or 126, 100 C) / f(B, S, 100 C) - 1);
- cooling: calibrated at 100 C at the lowest landing (bank B a step and 1/256 of f above the target
  at code S, the step to B + 1: the search dropped B + 1 within 1/256 above the target), the DAC
  at L, f(B, L, 100 C) = f(B, S, 100 C) / ((1 + 1/256)(1 + step)); cooled to 0 C: need_down_pct =
  100 (1 - f(B, L, 100 C) / f(B, L, 0 C)), the fall the DAC must give at 0 C; room_down_pct and
  room_down_1_pct = 100 (1 - f(B, 0 or 1, 0 C) / f(B, L, 0 C));
- the margins to 126 and to 1 (lock_detect's rail rule reads the dithered code, which touches 127
  from above 126 and 0 from below 1), as onilck.drift defines them (% of the target; the drift
  bench's margin_up_pct and margin_down_pct at this bank): margin_up_126_pct = 100 (f(B, 126,
  100 C) / f(B, S, 0 C) - 1), margin_down_1_pct = 100 (1 - f(B, 1, 0 C) / f(B, L, 100 C)); and
  drift_hi_pct, drift_lo_pct (the fall from 0 to 100 C at S and at L, in % of f at 100 C).

Runs in build/run/temperature/ (--budget: build/run/temperature-CORNER-bB-VDDv/, where budget.json
holds every frequency and figure: the logic bench's drift cases are written from it,
tools/logic_cases.py); any failed run exits non-zero.
"""

from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from onilck import drift as mdrift  # noqa: E402
from onilck.ngspice import Run, SimulationFailed  # noqa: E402
from onilck.params import search_dac  # noqa: E402

TEMPS_C = (0.0, 27.0, 100.0)
ENDS_C = (0.0, 100.0)
THREADS = 3
WINDOW = mdrift.WINDOW   # the bank search's longest count window (rtl/bank_search.sv): the 1/256 drop
# the codes of --budget: the ends, the rail rule's codes, and every 4 codes over the lowest
# landings (a step and 1/256 of f below S, about 24 codes at the varactor's steepest) and S
BUDGET_CODES = (0, 1, 48, 52, 56, 60, 64, 68, 72, 76, 80, 84, 88, 92, 96, 100, 126, 127)


def drift(freqs: dict[float, float]) -> dict[str, float]:
    """drift_pct and drift_max_pct from {temperature: f}; needs 0, 27 and 100 C."""
    missing = [t for t in TEMPS_C if t not in freqs]
    if missing:
        raise ValueError(f"no frequency at {missing} C")
    f0, f27, f100 = (float(freqs[t]) for t in TEMPS_C)
    if not all(f > 0 for f in (f0, f27, f100)):
        raise ValueError("a frequency is not positive")
    return {"drift_pct": 100 * (f100 - f0) / f27,
            "drift_max_pct": 100 * max(abs(f0 - f27), abs(f100 - f27)) / f27}


def f_at(curve: dict[int, float], code: float) -> float:
    """The frequency at a DAC code, linear between the measured codes of `curve` ({code: f});
    ValueError outside them, or where the curve does not rise with the code."""
    codes = sorted(curve)
    if len(codes) < 2 or not codes[0] <= code <= codes[-1]:
        raise ValueError(f"code {code} lies outside the measured codes {codes[0]}..{codes[-1]}")
    f = [float(curve[c]) for c in codes]
    if not all(b > a > 0 for a, b in zip(f, f[1:])):
        raise ValueError("the measured frequency does not rise with the DAC code")
    for (c0, f0), (c1, f1) in zip(zip(codes, f), zip(codes[1:], f[1:])):
        if c0 <= code <= c1:
            return f0 + (f1 - f0) * (code - c0) / (c1 - c0)
    raise AssertionError("unreachable")


def code_at(curve: dict[int, float], f_hz: float) -> float:
    """The DAC code at which the curve reaches f_hz (its inverse, linear between measured codes);
    ValueError outside its range."""
    codes = sorted(curve)
    f = [float(curve[c]) for c in codes]
    f_at(curve, codes[0])                      # garbled or not rising: raises
    if not f[0] <= f_hz <= f[-1]:
        raise ValueError(f"{f_hz / 1e9:.6f} GHz lies outside the measured {f[0] / 1e9:.6f} to {f[-1] / 1e9:.6f} GHz")
    for (c0, f0), (c1, f1) in zip(zip(codes, f), zip(codes[1:], f[1:])):
        if f0 <= f_hz <= f1:
            return c0 + (c1 - c0) * (f_hz - f0) / (f1 - f0)
    raise AssertionError("unreachable")


def budget(cold: dict[int, float], hot: dict[int, float], next_hot: float, s: int,
           window: int = WINDOW) -> dict[str, float]:
    """The heating and cooling budget (the module's docstring) from bank B's curves at 0 C (`cold`)
    and 100 C (`hot`), {code: f}, bank B + 1's frequency at code s at 100 C, and the search's code
    s. ValueError on a garbled curve or a lowest landing outside the measured codes."""
    f_s_hot = f_at(hot, s)
    if not 0 < next_hot < f_s_hot:
        raise ValueError("bank B + 1 must run below bank B at the search's code")
    step = f_s_hot / next_hot - 1
    low = code_at(hot, f_s_hot / ((1 + 1 / window) * (1 + step)))
    f_low_hot, f_low_cold = f_at(hot, low), f_at(cold, low)
    out = {
        "step_pct": 100 * step,
        "low_code": low,
        "drift_hi_pct": 100 * (f_at(cold, s) / f_s_hot - 1),
        "drift_lo_pct": 100 * (f_low_cold / f_low_hot - 1),
        "need_up_pct": 100 * (f_at(cold, s) / f_s_hot - 1),
        "room_up_pct": 100 * (f_at(hot, 127) / f_s_hot - 1),
        "room_up_126_pct": 100 * (f_at(hot, 126) / f_s_hot - 1),
        "need_down_pct": 100 * (1 - f_low_hot / f_low_cold),
        "room_down_pct": 100 * (1 - f_at(cold, 0) / f_low_cold),
        "room_down_1_pct": 100 * (1 - f_at(cold, 1) / f_low_cold),
    }
    out["margin_up_126_pct"] = mdrift.margin_up_pct(f_at(hot, 126), f_at(cold, s))
    out["margin_down_1_pct"] = mdrift.margin_down_pct(f_at(cold, 1), next_hot, window)
    return out


def measure(corner: str, points: list[tuple[float, int, int]], folder: Path, threads: int,
            vdd: float | None = None) -> dict:
    """{(temp_c, bank, dac): f in Hz} of the tank at each point, at the corner's devices and supply
    (or at vdd where given): onilck.drift's runs, in folder/tTEMP_VDDv."""
    base = Run.here(corner)
    temps = sorted({float(p[0]) for p in points})
    # each temperature's header written once, before the runs that read it start
    runs = {t: base.at(temp=t, vdd=vdd, folder=folder / f"t{t:g}_{vdd or base.vdd:g}v") for t in temps}
    freqs = mdrift.Frequencies(base, runs)
    freqs.many(points, threads)
    return {(float(t), int(b), int(c)): freqs(t, b, c) for t, b, c in points}


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="typical", choices=("typical", "slow", "fast"))
    parser.add_argument("--bank", type=int, default=34)
    parser.add_argument("--dac", type=int, default=82)
    parser.add_argument("--budget", action="store_true", help="the DAC's room for the drift (the docstring)")
    parser.add_argument("--search-dac", type=int, default=None, help="with --budget: the search's code (default SEARCH_DAC)")
    parser.add_argument("--json", type=Path, default=None, help="with --budget: every frequency and figure")
    parser.add_argument("--vdd", type=float, default=None, help="the supply (default: the corner's own)")
    parser.add_argument("--threads", type=int, default=THREADS)
    args = parser.parse_args()
    try:
        if not args.budget:
            folder = ROOT / "build" / "run" / "temperature"
            freqs = measure(args.corner, [(t, args.bank, args.dac) for t in TEMPS_C], folder, args.threads, args.vdd)
            by_t = {t: freqs[(t, args.bank, args.dac)] / 1e9 for t in TEMPS_C}
            figures = drift(by_t)
            print(f"bank = {args.bank}\ndac = {args.dac}")
            for t in TEMPS_C:
                print(f"f_{t:g}c_ghz = {by_t[t]:.6f}")
        else:
            s = search_dac() if args.search_dac is None else args.search_dac
            vdd = Run.here(args.corner).vdd if args.vdd is None else args.vdd
            folder = ROOT / "build" / "run" / f"temperature-{args.corner}-b{args.bank}-{vdd:g}v"
            codes = sorted(set(BUDGET_CODES) | {s})
            points = [(t, args.bank, c) for t in ENDS_C for c in codes] + [(t, args.bank + 1, s) for t in ENDS_C]
            freqs = measure(args.corner, points, folder, args.threads, vdd)
            cold = {c: freqs[(0.0, args.bank, c)] for c in codes}
            hot = {c: freqs[(100.0, args.bank, c)] for c in codes}
            figures = budget(cold, hot, freqs[(100.0, args.bank + 1, s)], s)
            print(f"corner = {args.corner}\nvdd = {vdd:g}\nbank = {args.bank}\nsearch_dac = {s}")
            text = json.dumps({"corner": args.corner, "vdd": vdd, "bank": args.bank, "search_dac": s,
                               "f_hz": [[t, b, c, f] for (t, b, c), f in sorted(freqs.items())],
                               "figures": figures}, indent=1)
            (folder / "budget.json").write_text(text)      # what tools/logic_cases.py's drift cases read
            if args.json:
                args.json.write_text(text)
    except (SimulationFailed, ValueError, OSError) as error:
        print(f"temperature run failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
