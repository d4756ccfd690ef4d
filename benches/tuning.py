"""tuning: command bench of the tank's tuning range.

Runs every bank code 0..63 at DAC codes 0 (largest capacitance) and 127 (smallest) with the tank,
dac_r2r, bias_beta and the tank's loads (onilck.tank.sweep: each DAC code's bank codes one after
another from 63 down in one ngspice process, every run started from the amplitude and tail presets
that the run before it measured, a pilot run at bank 63 to learn them, a run repeated where it
did not start near its steady state, and each run's window and length by its bank code:
onilck.tank.window), and prints exactly five lines: f_lowest_ghz, f_highest_ghz,
overlap_pct, span_steps (definitions in onilck.tank.tuning_figures) and coil_q, the coil's Q at
2.0 GHz at the run's corner, measured in this run from the coil alone (onilck.tank.coil_q: Im(Z)/Re(Z)
of its differential impedance, one short AC deck through the same header and cells), which shows
the corner's .param coil_q reaching the coil. It also writes the measured frequency of every point as
a table (bank, dac, f_ghz) to tuning_points.csv in its run folder (onilck.tank.write_points), from
the same values, for the datasheet's tuning plot (docs/plot_tuning.py).
Under signoff the corner's header and the cells come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST; outside
signoff, `python3 benches/tuning.py --corner typical` includes the corner file and the cells itself and
writes build/run/CORNER/tuning/. ngspice's output goes to files; any failed run exits non-zero and
prints no figure. `--coil-only` runs the coil's deck alone and prints coil_q (a second, where the
sweep takes minutes).
"""

import argparse
import dataclasses
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from onilck.ngspice import Run, processes  # noqa: E402
from onilck.tank import POINTS_FILE, coil_q, sweep, tuning_figures, write_points  # noqa: E402


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=None, help="outside signoff: the corner file (typical, slow, fast)")
    parser.add_argument("--processes", type=int, default=None,
                        help="DAC codes (ngspice processes) at once (default: 2 outside signoff, 1 under signoff)")
    parser.add_argument("--coil-only", action="store_true", help="measure and print the coil's Q only")
    args = parser.parse_args(argv)
    try:
        run = Run.from_env(args.corner)
        run = dataclasses.replace(run, folder=run.folder / "tuning")
        figures = {"coil_q": coil_q(run)}
        if not args.coil_only:
            points = [(bank, dac) for bank in range(64) for dac in (0, 127)]
            freqs = sweep(run, points, processes=args.processes or processes(2))
            figures = tuning_figures(freqs) | figures
            write_points(freqs, run.folder / POINTS_FILE)
    except Exception as error:  # any failed simulation or measurement fails the bench
        print(f"tuning: {error}", file=sys.stderr)
        return 1
    tuning = [] if args.coil_only else ["f_lowest_ghz", "f_highest_ghz", "overlap_pct", "span_steps"]
    names = tuning + ["coil_q"]
    for name in names:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
