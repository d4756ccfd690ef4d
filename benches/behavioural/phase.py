"""Per-reference-cycle report of the behavioural closed loop (benches/behavioural/loop_behav.sp).

Reads build/behavioural/loop_behav.raw (written by the deck) and prints, for each rising edge of the
reference at vdd/2: the delay to the next rising zero crossing of the tank's differential voltage
(onilck.meas.phase_offsets), the delay to the next rising edge of div, the detector's decision and the
DAC code; then `name = value` lines for the settled figures. The injection phase offset is the
delay's departure from its value with no frequency offset, i.e. from the settled delay once the drift
loop has centred the free-running frequency.

Usage: python3 benches/behavioural/phase.py [RAW] [--csv FILE] [--quiet]
"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from onilck import meas, raw  # noqa: E402

VDD = 1.2
T_REF = 8e-9


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("raw", nargs="?", default=str(ROOT / "build/behavioural/loop_behav.raw"))
    ap.add_argument("--csv", help="write the per-cycle table here")
    ap.add_argument("--quiet", action="store_true", help="figures only")
    args = ap.parse_args(argv)

    r = raw.read(args.raw, ["v(ref)", "vd", "code", "v(abb)", "v(adiv)"])
    t = r["time"]
    refs = meas.crossings(t, r["v(ref)"], VDD / 2, "rise")
    delay = meas.phase_offsets(t, r["v(ref)"], r["vd"], VDD / 2, 0.0)
    div_delay = meas.phase_offsets(t, r["v(ref)"], r["v(adiv)"], VDD / 2)
    n = min(delay.size, div_delay.size)
    refs, delay, div_delay = refs[:n], delay[:n], div_delay[:n]
    # bb and the code a little before each reference edge: the values that the logic samples there.
    code = np.interp(refs - 50e-12, t, r["code"])
    bb = np.interp(refs - 50e-12, t, r["v(abb)"]) > VDD / 2

    rows = ["cycle,t_ref_ns,delay_ps,div_delay_ps,bb,code"]
    for k in range(n):
        rows.append(f"{k},{refs[k] * 1e9:.4f},{delay[k] * 1e12:.3f},{div_delay[k] * 1e12:.3f},"
                    f"{int(bb[k])},{code[k]:.2f}")
    if args.csv:
        Path(args.csv).write_text("\n".join(rows) + "\n")
    if not args.quiet:
        print("\n".join(rows))

    last = 16
    if n < 2 * last:
        print(f"too few reference cycles ({n}) to judge settling", file=sys.stderr)
        return 1
    tail = delay[-last:]
    print(f"cycles = {n}")
    print(f"code_first = {code[0]:.0f}")
    print(f"code_last = {code[-1]:.0f}")
    print(f"code_min = {code.min():.0f}")
    print(f"code_max = {code.max():.0f}")
    print(f"delay_first_ps = {delay[0] * 1e12:.3f}")
    print(f"delay_last16_mean_ps = {tail.mean() * 1e12:.3f}")
    print(f"delay_last16_pp_ps = {np.ptp(tail) * 1e12:.3f}")
    print(f"bb_last16_ones = {int(bb[-last:].sum())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
