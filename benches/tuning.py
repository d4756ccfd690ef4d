"""tuning: command bench of the tank's tuning range.

Runs every bank code 0..63 at DAC codes 0 (largest capacitance) and 127 (smallest) with the tank,
dac_r2r, bias_beta and the tank's loads (onilck.tank.sweep: each DAC code's bank codes one after
another from 63 down, every run started from the amplitude and tail presets that the run before it
measured, a pilot run at bank 63 to learn them, and a run repeated where it did not start near its
steady state), and prints exactly four lines: f_lowest_ghz, f_highest_ghz, overlap_pct, span_steps
(definitions in onilck.tank.tuning_figures). It also writes the measured frequency of every point as
a table (bank, dac, f_ghz) to tuning_points.csv in its run folder (onilck.tank.write_points), from
the same values, for the datasheet's tuning plot (docs/plot_tuning.py).
Under signoff the corner's header and the cells come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST; outside
signoff, `python3 benches/tuning.py --corner typical` includes the corner file and the cells itself and
writes build/run/CORNER/tuning/. ngspice's output goes to files; any failed run exits non-zero.
"""

import argparse
import dataclasses
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from onilck.ngspice import Run, processes  # noqa: E402
from onilck.tank import POINTS_FILE, sweep, tuning_figures, write_points  # noqa: E402


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=None, help="outside signoff: the corner file (typical, slow, fast)")
    parser.add_argument("--processes", type=int, default=None,
                        help="ngspice runs at once (default: 2 outside signoff, 1 under signoff)")
    args = parser.parse_args()
    try:
        run = Run.from_env(args.corner)
        run = dataclasses.replace(run, folder=run.folder / "tuning")
        points = [(bank, dac) for bank in range(64) for dac in (0, 127)]
        freqs = sweep(run, points, processes=args.processes or processes(2))
        figures = tuning_figures(freqs)
        write_points(freqs, run.folder / POINTS_FILE)
    except Exception as error:  # any failed simulation or measurement fails the bench
        print(f"tuning: {error}", file=sys.stderr)
        return 1
    for name in ("f_lowest_ghz", "f_highest_ghz", "overlap_pct", "span_steps"):
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
