"""drift: command bench of the DAC's room for the temperature drift after the bank search.

At the run's devices and supply (under signoff: $SIGNOFF_HEADER, the row's supply from its `at`),
the tank with its loads, the DAC and the bias as transistors is run at 0 and at 100 C (the header
copied with its .temp replaced, in this bench's own folder), and onilck.drift.budget() finds the
banks the search lands on at each end and their margins: heating (calibrated at 0 C at the highest
landing, heated to 100 C: code 126 must still reach 16 f_ref) and cooling (calibrated at 100 C at
the lowest landing, cooled to 0 C: code 1 must still come down to it), each in % of 16 f_ref, the
worst of the two banks either side of this chip (onilck/drift.py has the definitions). It prints
margin_up_pct and margin_down_pct (the rows' figures), the banks, each bank's margins and the
frequencies at SEARCH_DAC where the search lands, and writes every point it ran to
drift_points.csv (temp_c, bank, dac, f_ghz) in its run folder.

Outside signoff: `python3 benches/drift.py --corner fast --vdd 1.14` (the corner file's devices and
passives at that supply; build/run/drift-CORNER-VDDv/). --search-dac runs the same budget at another
code than the sequencer's SEARCH_DAC (a design study, never a sign-off figure). Any failed run exits
non-zero and prints no figure.
"""

import argparse
import csv
import dataclasses
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from onilck import drift  # noqa: E402
from onilck.ngspice import Run, SimulationFailed, deck_pool  # noqa: E402
from onilck.params import search_dac, MeasurementFailed  # noqa: E402

# the heating walk's first bank (the cooling walk's follows from where it ends): a guess only, by
# the devices (about where each corner's search lands), which sets how many runs the walk takes
START_BANK = {"tt": 30, "ss": 26, "ff": 34}
CORNER_PROCESS = {"typical": "tt", "slow": "ss", "fast": "ff"}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=None, help="outside signoff: the corner file (typical, slow, fast)")
    parser.add_argument("--vdd", type=float, default=None, help="outside signoff: the supply (default: the corner's)")
    parser.add_argument("--search-dac", type=int, default=None,
                        help="outside signoff: the code the budget assumes the search runs at (default SEARCH_DAC)")
    parser.add_argument("--threads", type=int, default=4, help="outside signoff: runs at once")
    args = parser.parse_args(argv)
    under_signoff = bool(os.environ.get("SIGNOFF_HEADER"))
    if under_signoff and (args.vdd is not None or args.search_dac is not None or args.corner is not None):
        parser.error("under signoff the corner, supply and SEARCH_DAC are the run's own")
    try:
        run = Run.from_env(args.corner)
        if under_signoff:
            run = dataclasses.replace(run, folder=run.folder / "drift")
        else:
            v = run.vdd if args.vdd is None else args.vdd
            name = f"drift-{args.corner or 'typical'}-{v:g}v" + ("" if args.search_dac is None else f"-s{args.search_dac}")
            run = run.at(vdd=v, folder=ROOT / "build" / "run" / name)
        s = search_dac() if args.search_dac is None else args.search_dac
        freqs = drift.Frequencies(run)
        width = deck_pool() if under_signoff else args.threads
        process = os.environ.get("SIGNOFF_PROCESS") if under_signoff else CORNER_PROCESS.get(args.corner or "typical")
        figures = drift.budget(freqs, s, START_BANK.get(process, 32), freqs.many, width)
        with open(run.folder / "drift_points.csv", "w", newline="") as out:
            table = csv.writer(out)
            table.writerow(("temp_c", "bank", "dac", "f_ghz"))
            for (t, b, c), f in sorted(freqs.found.items()):
                table.writerow((f"{t:g}", b, c, f"{f / 1e9:.7f}"))
    except (SimulationFailed, MeasurementFailed, ValueError, OSError) as error:
        print(f"drift: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    print(f"supply_v = {run.vdd:g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
