"""The free-running frequency's change over the temperature range, at fixed codes: the size of the
drift that the drift tracker must follow after calibration (the logic bench's ramp case).

The typical corner's devices and supply (benches/corners/typical.spice) with its .temp replaced by
each of 0, 27 and 100 C; the tank deck of onilck.tank (the tank with its loads, the DAC and the bias
as transistors) at the codes given, 40 cycles settled and 40 measured, all three runs at once, one
thread each. Prints, one a line,

    f_0c_ghz, f_27c_ghz, f_100c_ghz  the free-running frequency at each temperature
    drift_pct                        100 * (f(100 C) - f(0 C)) / f(27 C)
    drift_max_pct                    the larger of |f(0 C) - f(27 C)| and |f(100 C) - f(27 C)|, over f(27 C)

    python3 tools/temperature_drift.py [--bank 34] [--dac 82]      (make temperature)

Runs in build/run/temperature/; any failed run exits non-zero.
"""

from __future__ import annotations

import argparse
import concurrent.futures
import dataclasses
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from onilck import tank  # noqa: E402
from onilck.ngspice import Run, SimulationFailed  # noqa: E402

TEMPS_C = (0.0, 27.0, 100.0)
SETTLE = 40
CYCLES = 40
TSTOP_NS = 45.0      # 81 cycles at 1.8 GHz with 0 ns to spare: the codes are near 2 GHz
STEP_PS = 2.5


def header_at(base: Path, temp_c: float, folder: Path) -> Path:
    """A copy of the corner header `base` with its .temp line set to temp_c, written into folder."""
    text = base.read_text()
    if len(re.findall(r"(?m)^\.temp\s+\S+\s*$", text)) != 1:
        raise SimulationFailed(f"{base.name} does not hold exactly one .temp line")
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / f"typical_{temp_c:g}c.spice"
    out.write_text(re.sub(r"(?m)^\.temp\s+\S+\s*$", f".temp {temp_c:g}", text))
    return out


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


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--bank", type=int, default=34)
    parser.add_argument("--dac", type=int, default=82)
    args = parser.parse_args()
    base = Run.here("typical")
    folder = ROOT / "build" / "run" / "temperature"

    def one(temp_c: float) -> tuple[float, float]:
        run = dataclasses.replace(base, header=header_at(base.header, temp_c, folder), temp=temp_c,
                                  corner=f"typical at {temp_c:g} C", folder=folder / f"t{temp_c:g}")
        found = tank.point(run, args.bank, args.dac, tstop_ns=TSTOP_NS, step_ps=STEP_PS,
                           settle=SETTLE, cycles=CYCLES)
        return temp_c, found["fghz"]

    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(TEMPS_C)) as pool:
            freqs = dict(pool.map(one, TEMPS_C))
        figures = drift(freqs)
    except (SimulationFailed, ValueError, OSError) as error:
        print(f"temperature run failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    print(f"bank = {args.bank}\ndac = {args.dac}")
    for t in TEMPS_C:
        print(f"f_{t:g}c_ghz = {freqs[t]:.6f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
