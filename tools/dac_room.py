"""The varactor DAC's room for the temperature drift after the bank search, from a corner's law: the
budget of rtl/bank_search.sv's header.

The search (rtl/bank_search.sv) ends on a code c whose frequency at SEARCH_DAC (rtl/ctrl_seq.sv) lies
at or above the target (16 f_ref) and below it by less than a step and 1/W (W, the search's longest
window, 256 cycles: a trial that close above the target may be dropped). The DAC then lands between
SEARCH_DAC (c at the target: the highest landing) and the code that lowers the frequency by a step
and 1/W (the lowest). After calibration the tracker must follow the drift both ways: calibrated cold,
the frequency falls by DRIFT and the DAC must raise it by 1/(1 - DRIFT) - 1 from the highest landing;
calibrated hot, it must lower it by 1 - 1/(1 + DRIFT) from the lowest.

For each case's parameters (default: the three cold-start cases, one a corner), at the rule's bank b at
scale 1 (the largest code at or above the target at SEARCH_DAC) and its step to b + 1:
  up:   f(b, top) / f(b, SEARCH_DAC) - 1, the reach from the highest landing to code `top`;
  down: 1 - f(b, bot) (1 + 1/W) (1 + step) / f(b, SEARCH_DAC), from the lowest landing to code `bot`;
each with its margin over the drift's need, at the ends 127 and 0 and at 126 and 1 (lock_detect's
loss-of-lock rule reads the dithered DAC code, which touches 127 from a code above 126 and 0 from a
code below 1). Also the lowest landing's DAC code and what a search ending exactly on its rule would
leave downward (no 1/W). DRIFT, 0.735 %, is the drift once measured on the schematic bank (162b37a), one
size at every code: the budget on the current circuit is tools/temperature_drift.py --budget's, from
transistor runs at 0 and 100 C with each code's own drift (rtl/bank_search.sv's header).

    python3 tools/dac_room.py [--cases NAME ...] [--drift 0.00735]

Fails (non-zero, the reason on stderr) when a case file is missing or garbled, or the target lies
outside the bank's range at SEARCH_DAC.
"""

from __future__ import annotations

import argparse
import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from onilck import model  # noqa: E402
import logic_cases  # noqa: E402  (tools/logic_cases.py: SEARCH_DAC, the window, the rule's bank)

DRIFT = 0.00735
CASES = ("coldstart_typical", "coldstart_slow", "coldstart_fast")


def dac_for(law: model.CapLaw, bank: int, target_hz: float) -> float:
    """The DAC code where f(bank, code) = target_hz, by bisection over 0..127 (the frequency rises
    with the code); ValueError when the target lies outside that bank's reach."""
    lo, hi = 0.0, 127.0
    if not law.f_hz(bank, lo) <= target_hz <= law.f_hz(bank, hi):
        raise ValueError(f"{target_hz / 1e9:.6f} GHz is outside bank {bank}'s reach over the DAC")
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if law.f_hz(bank, mid) < target_hz:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def room(params: dict, dac: int, window: int, drift: float = DRIFT, top: int = 127,
         bot: int = 0) -> dict:
    """The budget at one law (see the module's docstring): {"bank", "step", "offset" (b's frequency
    at `dac` against the target, relative), "up", "down", "need_up", "need_down", "margin_up",
    "margin_down", "lowest_dac", "down_exact"}, relative figures. ValueError on a garbled input."""
    for name, v in (("dac", dac), ("window", window), ("top", top), ("bot", bot)):
        if not isinstance(v, int) or isinstance(v, bool):
            raise ValueError(f"{name} must be an integer, not {v!r}")
    if not 0 <= bot < dac < top <= 127 or window < 2:
        raise ValueError(f"need 0 <= bot < dac < top <= 127 and a window of 2 or more: {bot}, {dac}, {top}, {window}")
    if not isinstance(drift, (int, float)) or not 0 < drift < 0.1 or not math.isfinite(drift):
        raise ValueError(f"drift must be a relative figure between 0 and 0.1, not {drift!r}")
    law = model.Params.from_dict(params).law
    b = logic_cases.rule_bank(params, dac)
    f_s = law.f_hz(b, dac)
    step = f_s / law.f_hz(b + 1, dac) - 1
    low = (1 + 1 / window) * (1 + step)
    up = law.f_hz(b, top) / f_s - 1
    down = 1 - law.f_hz(b, bot) / f_s * low
    need_up = 1 / (1 - drift) - 1
    need_down = 1 - 1 / (1 + drift)
    return {"bank": b, "step": step, "offset": f_s / model.F0 - 1, "up": up, "down": down,
            "need_up": need_up, "need_down": need_down, "margin_up": up - need_up,
            "margin_down": down - need_down, "lowest_dac": dac_for(law, b, f_s / low),
            "down_exact": 1 - law.f_hz(b, bot) / f_s * (1 + step)}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cases", nargs="*", default=list(CASES), help="case names (logic_NAME.json)")
    ap.add_argument("--drift", type=float, default=DRIFT)
    args = ap.parse_args(argv)
    try:
        dac = logic_cases.search_dac()
        window = logic_cases.search_window()
        rows = []
        for name in args.cases:
            path = logic_cases.CASES / f"logic_{name}.json"
            try:
                params = json.loads(path.read_text())["params"]
            except (OSError, json.JSONDecodeError, KeyError, TypeError) as exc:
                raise ValueError(f"{path.name}: no readable parameters: {exc}") from None
            rows.append((name, room(params, dac, window, args.drift),
                         room(params, dac, window, args.drift, top=126, bot=1)))
    except (ValueError, KeyError, TypeError) as exc:
        print(f"dac_room: {exc}", file=sys.stderr)
        return 1
    print(f"SEARCH_DAC {dac}, window {window} cycles, drift {100 * args.drift:.3f} %: need "
          f"{100 * rows[0][1]['need_up']:.3f} % up, {100 * rows[0][1]['need_down']:.3f} % down")
    for name, r, r1 in rows:
        print(f"{name}: bank {r['bank']} at {100 * r['offset']:+.3f} %, step {100 * r['step']:.3f} %; "
              f"up to 127 {100 * r['up']:.3f} % (margin {100 * r['margin_up']:+.3f}), to 126 "
              f"{100 * r1['up']:.3f} % ({100 * r1['margin_up']:+.3f}); down from DAC "
              f"{r['lowest_dac']:.1f} to 0 {100 * r['down']:.3f} % ({100 * r['margin_down']:+.3f}), "
              f"to 1 {100 * r1['down']:.3f} % ({100 * r1['margin_down']:+.3f}); on the rule exactly "
              f"{100 * r['down_exact']:.3f} % down")
    return 0


if __name__ == "__main__":
    sys.exit(main())
