"""The DAC's room for the temperature drift after the bank search, at one set of devices and supply.

The bank search (rtl/bank_search.sv) runs with the DAC at SEARCH_DAC (S) and ends on a bank code B
whose frequency there lies at or above the target F0 = 16 f_ref and below it by less than a step
and 1/W of f (W = 256, the search's longest window: a bank within 1/W above the target is
dropped). The drift tracker then holds the tank at F0 with the DAC alone while the die's
temperature moves, over the whole of 0 to 100 C. Its two ends:

- heating: calibrated at 0 C at the highest landing (bank B at F0 at code S), heated to 100 C. The
  DAC's top code (TOP, 126: lock_detect's rail rule reads the dithered code, which touches 127
  from above 126) must still reach F0:
      margin_up = f(B, TOP, 100 C) / f(B, S, 0 C) - 1;
- cooling: calibrated at 100 C at the lowest landing (bank B + 1 within 1/W above the target at
  S, dropped; bank B a step and 1/W above it), cooled to 0 C. The DAC's bottom code (BOTTOM, 1)
  must still come down to F0 = f(B + 1, S, 100 C) / (1 + 1/W):
      margin_down = 1 - f(B, BOTTOM, 0 C) (1 + 1/W) / f(B + 1, S, 100 C).

Both are fractions of F0 (printed in %); a chip whose frequencies all scale by one factor lands
the same, so a bank's margins come from its own frequencies whatever its distance to F0. The banks
judged are those a chip of these devices and supply lands on: heating, the bank B_h the search
ends on at 0 C (f(B_h, S, 0 C) >= F0 > f(B_h + 1, S, 0 C)) and B_h + 1, the highest landings
either side of this chip; cooling, the bank B_c it ends on at 100 C and B_c - 1, the lowest
landings either side of it. budget() gives the worst of each pair.

Each frequency is one transistor run (onilck.tank's deck: the tank with its loads, the DAC and the
bias), at the run's supply at 0 or 100 C: TSTOP_NS at STEP_PS (100 steps a cycle), vtune held at
the DAC's output until HOLD_NS and let go slowly (tank.deck's vtune_hold_ns), the divider's state
and the tank's start preset while the operating point is found by source stepping (divider_ic,
source_stepping), and the frequency read over CYCLES cycles from rising crossing SETTLE (about 24
to 36 ns). Per supply: 8 runs when
the first guesses land, and one more for each bank the walks step.
"""

from __future__ import annotations

import concurrent.futures
import math
from typing import Callable

from onilck import tank
from onilck.model import F0
from onilck.ngspice import Run

COLD_C, HOT_C = 0.0, 100.0
TOP, BOTTOM = 126, 1
WINDOW = 256
BANKS = 64
TSTOP_NS = 40.0
STEP_PS = 5.0
HOLD_NS = 12.0
SETTLE = 48          # rising crossing 48: 22.9 ns at 2.1 GHz, 25.3 ns at 1.9 GHz
CYCLES = 24          # to crossing 72: 37.9 ns at 1.9 GHz
STEP_GUESS = 0.005   # a bank step's share of f, for the walk's first jump only (0.43 to 0.65 % here)
DRIFT_GUESS = 0.012  # the fall of f from 0 to 100 C at S, for the cooling walk's first bank only


def margin_up_pct(f_top_hot: float, f_s_cold: float) -> float:
    """Heating (the docstring): code TOP at 100 C against the calibration's F0 at S at 0 C, in %."""
    _positive(f_top_hot, f_s_cold)
    return 100.0 * (f_top_hot / f_s_cold - 1.0)


def margin_down_pct(f_bottom_cold: float, f_next_s_hot: float, window: int = WINDOW) -> float:
    """Cooling (the docstring): code BOTTOM at 0 C against F0 = f(B + 1, S, 100 C) / (1 + 1/W), in %."""
    _positive(f_bottom_cold, f_next_s_hot)
    if window < 1:
        raise ValueError(f"a window of {window!r} cycles")
    return 100.0 * (1.0 - f_bottom_cold * (1.0 + 1.0 / window) / f_next_s_hot)


def _positive(*f: float) -> None:
    if not all(isinstance(x, (int, float)) and math.isfinite(x) and x > 0 for x in f):
        raise ValueError(f"a frequency is not a positive number: {f!r}")


def landing(f_at: Callable[[int], float], f0: float, start: int, step: float = STEP_GUESS,
            banks: int = BANKS) -> int:
    """The bank code b the search's rule ends on, f_at(b) >= f0 > f_at(b + 1) (f falls as the code
    rises), from bank `start`: one jump by the estimated number of steps, then a walk a code at a
    time. ValueError when no bank brackets f0 (the whole range lies above or below it) or the
    frequencies met do not fall with the code."""
    if not 0 <= start < banks:
        raise ValueError(f"start bank {start} outside 0..{banks - 1}")
    seen: dict[int, float] = {}

    def f(b: int) -> float:
        if b not in seen:
            seen[b] = float(f_at(b))
            _positive(seen[b])
            codes = sorted(seen)
            if any(seen[a] <= seen[c] for a, c in zip(codes, codes[1:])):
                raise ValueError(f"the frequency does not fall with the bank code: {dict(sorted(seen.items()))}")
        return seen[b]

    b = start
    jump = round(math.log(f(b) / f0) / math.log(1.0 + step))
    b = min(banks - 1, max(0, b + jump))
    for _ in range(banks + 1):
        if f(b) < f0:
            if b == 0:
                raise ValueError(f"bank 0 runs below the target ({f(0) / 1e9:.6f} GHz)")
            b -= 1
        elif b + 1 < banks and f(b + 1) >= f0:
            b += 1
        elif b + 1 == banks:
            raise ValueError(f"bank {banks - 1} still runs at or above the target ({f(b) / 1e9:.6f} GHz)")
        else:
            return b
    raise AssertionError("unreachable: the walk is monotone")


def worst(values: dict[int, float]) -> tuple[int, float]:
    """(bank, value) of the least value; ValueError when empty."""
    if not values:
        raise ValueError("no bank to judge")
    bank = min(values, key=lambda b: (values[b], b))
    return bank, values[bank]


class Frequencies:
    """The free-running frequency at (temperature, bank, DAC code), each point one run of this
    module's deck in the run's folder at that temperature; a point asked twice runs once."""

    def __init__(self, run: Run, runs: dict[float, Run] | None = None):
        self.runs = runs if runs is not None else {t: run.at(temp=t) for t in (COLD_C, HOT_C)}
        self.found: dict[tuple[float, int, int], float] = {}

    def __call__(self, temp: float, bank: int, dac: int) -> float:
        key = (float(temp), int(bank), int(dac))
        if key not in self.found:
            found = tank.point(self.runs[key[0]], key[1], key[2], tstop_ns=TSTOP_NS, step_ps=STEP_PS,
                               settle=SETTLE, cycles=CYCLES, vtune_hold_ns=HOLD_NS, divider_ic=True,
                               source_stepping=True)
            self.found[key] = found["fghz"] * 1e9
        return self.found[key]

    def many(self, points: list[tuple[float, int, int]], width: int) -> None:
        """Runs the points not yet run, up to width at once."""
        todo = sorted({p for p in points if (float(p[0]), int(p[1]), int(p[2])) not in self.found})
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, width)) as pool:
            list(pool.map(lambda p: self(*p), todo))


def budget(f: Callable[[float, int, int], float], s: int, start_bank: int,
           many: Callable[[list, int], None] | None = None, width: int = 1) -> dict[str, float]:
    """The heating and cooling margins (the docstring) of the banks this chip lands on, from f
    (temperature, bank, code) -> Hz; many(points, width), where given, runs independent points side
    by side first. Returns the figures the drift bench prints."""
    if not 0 < s < TOP:
        raise ValueError(f"the search's code {s} must lie between {BOTTOM} and {TOP}")
    pre = many or (lambda points, w: None)
    b_h = landing(lambda b: f(COLD_C, b, s), F0, start_bank)
    heat = [b for b in (b_h, b_h + 1) if b < BANKS]
    guess = max(0, min(BANKS - 1, b_h - round(DRIFT_GUESS / STEP_GUESS)))
    pre([(HOT_C, b, TOP) for b in heat] + [(HOT_C, b, s) for b in (guess, guess + 1) if b < BANKS], width)
    up = {b: margin_up_pct(f(HOT_C, b, TOP), f(COLD_C, b, s)) for b in heat}
    b_c = landing(lambda b: f(HOT_C, b, s), F0, guess)
    cool = [b for b in (b_c - 1, b_c) if b >= 0]
    pre([(COLD_C, b, BOTTOM) for b in cool], width)
    down = {b: margin_down_pct(f(COLD_C, b, BOTTOM), f(HOT_C, b + 1, s)) for b in cool}
    bank_up, worst_up = worst(up)
    bank_down, worst_down = worst(down)
    figures = {
        "search_dac": s,
        "landing_bank_0c": b_h,
        "landing_bank_100c": b_c,
        "margin_up_pct": worst_up,
        "margin_up_bank": bank_up,
        "margin_down_pct": worst_down,
        "margin_down_bank": bank_down,
        "f_s_0c_ghz": f(COLD_C, b_h, s) / 1e9,
        "f_s_100c_ghz": f(HOT_C, b_c, s) / 1e9,
    }
    for b, v in sorted(up.items()):
        figures[f"margin_up_b{b}_pct"] = v
    for b, v in sorted(down.items()):
        figures[f"margin_down_b{b}_pct"] = v
    return figures

