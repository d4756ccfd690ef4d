"""The loop bench: onilck's closed loop on transistors at one corner.

Under signoff this is a command bench (it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in
$SIGNOFF_DIR); by hand, `python3 benches/loop.py --corner typical`. At the corner it

1. measures the tank's free-running frequency against bank and DAC code (tank, DAC, bias and the
   buffer as transistors; no result of another bench is read), and presets the bank and DAC codes
   that put it nearest 2.000 GHz;
2. runs the whole transistor loop deck (circuits/onilck.sp with every analog block) from those
   codes and preset voltages, with an initial phase error, the drift-tracking logic acting through
   d_cosim, until that error has settled;
3. prints wander_ps (peak-to-peak of the delay from each reference edge to the next rising crossing
   of clk_out at vdd/2, over the last 16 reference cycles), spur_dbc (largest +-125 MHz sideband of
   clk_out against the carrier over those cycles) and power_mw (mean power from vdd over them,
   0.5 pF load included).

Only the figures go to stdout; ngspice's logs stay in the run folder. Any failed simulation or
measurement exits non-zero.
"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from onilck import loopdeck  # noqa: E402
from onilck.ngspice import Run, SimulationFailed  # noqa: E402
from onilck import tank  # noqa: E402

F_REF = 125e6
N = 16


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="typical", help="by hand: the corner file's name")
    parser.add_argument("--cycles", type=int, default=loopdeck.CYCLES, help="reference cycles to run")
    args = parser.parse_args()
    run = Run.from_env(args.corner)
    try:
        preset = tank.preset_codes(run, 2.0e9)
        print(f"preset bank {preset.bank} dac {preset.dac}: free-running {preset.f_ghz:.5f} GHz",
              file=sys.stderr)
        result, _, found = loopdeck.run_loop(run, preset, args.cycles)
        print(f"probe: {found}", file=sys.stderr)
    except (SimulationFailed, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
