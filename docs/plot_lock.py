"""Generates docs/lock_transient.png: the injection phase offset per reference cycle of a loop run.

Usage (from the project root):
    python3 docs/plot_lock.py RAWFILE [--vdd 1.2] [--out docs/lock_transient.png]

RAWFILE is an ngspice raw file of the closed-loop transient holding time, v(ref) and v(clk_out)
(`write RAWFILE v(ref) v(clk_out)` in the loop deck's .control block). For each rising crossing of
v(ref) at vdd/2 the script takes the delay to the next rising crossing of v(clk_out) at vdd/2
(onilck.meas.phase_offsets, the definition of wander_ps) and plots it in ps against the reference
cycle's number, with the last 16 cycles and their peak-to-peak (onilck.meas.wander_pp) marked. It
prints `wander_ps = VALUE` and writes a PNG under 100 kB through matplotlib's Agg backend.
"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from onilck import meas, raw  # noqa: E402

PS = 1e-12
LAST = 16
MAX_BYTES = 100_000


def offsets_ps(path: str | Path, vdd: float, ref: str = "v(ref)", clk: str = "v(clk_out)") -> np.ndarray:
    """Injection phase offset (ps) of each reference cycle in the raw file."""
    wave = raw.read(path, names=[ref, clk])
    return meas.phase_offsets(wave["time"], wave[ref], wave[clk], vdd / 2) / PS


def plot(delays_ps: np.ndarray, out: Path, title: str) -> float:
    """Draw the offsets, write out (PNG), return the wander (ps) of the last 16 cycles."""
    wander = meas.wander_pp(delays_ps, LAST)
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        raise SystemExit("matplotlib is not importable in this python3: run the script in the project's "
                         "venv with its pinned matplotlib") from None
    cycles = np.arange(delays_ps.size)
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    ax.plot(cycles, delays_ps, marker=".", markersize=3, linewidth=0.8, color="tab:blue")
    ax.axvspan(cycles[-LAST] - 0.5, cycles[-1] + 0.5, color="tab:orange", alpha=0.15,
               label=f"last {LAST} cycles: wander {wander:.2f} ps p-p")
    ax.set_xlabel("reference cycle")
    ax.set_ylabel("injection phase offset (ps)")
    ax.set_title(title, fontsize=9)
    ax.grid(True, linewidth=0.3)
    ax.legend(loc="best", fontsize=8)
    fig.text(0.995, 0.005, "docs/plot_lock.py", ha="right", fontsize=6, color="0.5")
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=100, metadata={"Software": "docs/plot_lock.py (matplotlib)"})
    plt.close(fig)
    if out.stat().st_size > MAX_BYTES:
        raise SystemExit(f"{out} is {out.stat().st_size} bytes, over {MAX_BYTES}")
    return wander


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("raw", help="ngspice raw file with time, v(ref), v(clk_out)")
    parser.add_argument("--vdd", type=float, default=1.2, help="supply (V); crossings at vdd/2")
    parser.add_argument("--out", type=Path, default=ROOT / "docs" / "lock_transient.png")
    parser.add_argument("--ref", default="v(ref)")
    parser.add_argument("--clk", default="v(clk_out)")
    parser.add_argument("--run", default="", help="the run that made the raw file, for the title")
    args = parser.parse_args(argv)
    delays = offsets_ps(args.raw, args.vdd, args.ref, args.clk)
    title = (f"Delay from each {args.ref} edge to the next rising {args.clk} crossing at "
             f"vdd/2 = {args.vdd / 2:g} V")
    if args.run:
        title = f"{args.run}\n{title}"
    wander = plot(delays, args.out, title)
    print(f"wander_ps = {wander:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
