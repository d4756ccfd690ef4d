"""How the tuning bench's runs settle: every run of one DAC code's sweep chain, cycle by cycle.

Runs the chain of onilck.tank.sweep for one DAC code (the pilot, the presets from the run before,
the repeats, the bound from the bank code before, each code's window from onilck.tank.window) with
each run's transient going on EXTRA periods of its bound past the sweep's length (15: at least 20
periods in every run, the short window's too). Every measure the sweep reads (the frequency and
the presets for the next run) is read over the sweep's own windows, so the chain runs as in the
bench; the waveform goes on after them. From each counted run's
differential voltage (ngspice's wrdata into the chain's folder) it takes every rising zero crossing
(linear interpolation between time points, as .meas's `when` does) and writes one line a bank code:

    bank, attempts        the code and how many runs it took (the last one counts)
    f_bench_ghz           the sweep's own reading (its window for the code)
    f_3_6_ghz, f_5_2_ghz  6 cycles from crossing 3 and 2 cycles from crossing 5
    f_late_ghz            the cycles from crossing 9 to the last crossing of the run
    drift_pct             the mean period of cycles 17 to 20 over that of cycles 5 to 8, less 1, in %
    periods_ps            every period, crossing 1 on

    python3 tools/tuning_settling.py --corner C --dac D [--banks 63-0] [--extra 15]

The table goes to build/run/C/tuning_settling/dD/settling.csv and to stdout; any failed run, or a
run with too few crossings for a figure, exits non-zero. The pilot is not extended.
"""

from __future__ import annotations

import argparse
import dataclasses
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from onilck import tank  # noqa: E402
from onilck.ngspice import Run, SimulationFailed  # noqa: E402

HEADER = ("bank", "attempts", "f_bench_ghz", "f_3_6_ghz", "f_5_2_ghz", "f_late_ghz", "drift_pct", "periods_ps")
LATE_FROM = 9          # f_late_ghz: from this rising crossing to the run's last
DRIFT_EARLY = (5, 8)   # drift_pct: cycles (k from crossing k to k + 1) averaged early and late
DRIFT_LATE = (17, 20)


def read_wrdata(path) -> tuple[list[float], list[float]]:
    """(time, value) from ngspice's wrdata of one vector (two columns a line). A missing file, a line
    that is not two numbers, time that does not rise, or fewer than two points is an error."""
    t, v = [], []
    for n, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip():
            continue
        cells = line.split()
        if len(cells) != 2:
            raise ValueError(f"{path}:{n}: {len(cells)} columns, not 2")
        try:
            ti, vi = float(cells[0]), float(cells[1])
        except ValueError:
            raise ValueError(f"{path}:{n}: not numbers") from None
        if t and not ti > t[-1]:
            raise ValueError(f"{path}:{n}: time does not rise")
        t.append(ti)
        v.append(vi)
    if len(t) < 2:
        raise ValueError(f"{path}: fewer than two points")
    return t, v


def rising_crossings(t: list[float], v: list[float]) -> list[float]:
    """The times where v rises through zero (from below zero to zero or above), each by linear
    interpolation between the two time points around it."""
    if len(t) != len(v):
        raise ValueError("time and value differ in length")
    out = []
    for i in range(len(v) - 1):
        if v[i] < 0 <= v[i + 1]:
            out.append(t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))
    return out


def window_ghz(crossings: list[float], settle: int, cycles: int) -> float:
    """The frequency in GHz over `cycles` whole cycles from rising crossing `settle` (the first is 1),
    the times in seconds; too few crossings is an error."""
    if settle < 1 or cycles < 1:
        raise ValueError(f"a window of {cycles} cycles from crossing {settle}")
    if len(crossings) < settle + cycles:
        raise ValueError(f"{len(crossings)} crossings, the window needs {settle + cycles}")
    return cycles / (crossings[settle + cycles - 1] - crossings[settle - 1]) / 1e9


def summary(crossings: list[float], bank: int) -> dict[str, float]:
    """One bank code's figures (the module's docstring) from its counted run's rising crossings."""
    settle, cycles, _ = tank.window(bank)
    periods = [b - a for a, b in zip(crossings, crossings[1:])]
    if len(periods) < DRIFT_LATE[1]:
        raise ValueError(f"bank {bank}: {len(periods)} periods, drift_pct needs {DRIFT_LATE[1]}")

    def mean(lo, hi):
        return sum(periods[lo - 1:hi]) / (hi - lo + 1)
    return {"f_bench_ghz": window_ghz(crossings, settle, cycles), "f_3_6_ghz": window_ghz(crossings, 3, 6),
            "f_5_2_ghz": window_ghz(crossings, 5, 2),
            "f_late_ghz": window_ghz(crossings, LATE_FROM, len(crossings) - LATE_FROM),
            "drift_pct": 100 * (mean(*DRIFT_LATE) / mean(*DRIFT_EARLY) - 1),
            "periods_ps": [p * 1e12 for p in periods]}


class SettlingChain(tank.TankChain):
    """tank.TankChain whose runs go on `extra` periods of their bound past the sweep's length and
    write the differential voltage to FOLDER/waves/bBANK_N.txt; files lists them in run order."""
    extra = 15.0

    def __init__(self, run: Run, dac: int, name: str | None = None):
        super().__init__(run, dac, name)
        self.files: list[tuple[int, Path]] = []

    def point(self, bank, tstop_ns, kick_mv, tail_v, period_max_ns, settle=tank.SETTLE, cycles=tank.CYCLES):
        cmds = tank.chain_commands(bank, self.run.vdd, tstop_ns, kick_mv, tail_v, period_max_ns,
                                   settle=settle, cycles=cycles)
        tran = [i for i, c in enumerate(cmds) if c.startswith("tran ")]
        if len(tran) != 1:
            raise SimulationFailed("the chain's commands hold no single tran")
        longer = tstop_ns + self.extra * period_max_ns
        cmds[tran[0]] = f"tran {tank.STEP_PS}p {longer!r}n 0 {tank.STEP_PS}p"
        waves = self.run.folder / "waves"
        waves.mkdir(parents=True, exist_ok=True)
        path = waves / f"b{bank}_{len(self.files)}.txt"
        path.unlink(missing_ok=True)
        # wrdata prints numdgt + 1 digits: 11 for it, so that the last time points (as close as 0.01 ps)
        # stay apart, and back to the chain's 5 for the next run's measures
        at = cmds.index("destroy all")
        cmds[at:at] = ["set numdgt=10", f"wrdata {path} vd", "set numdgt=5"]
        text = self.session.command(cmds, needs=tank.POINT_KEYS + tank.START_KEYS)
        self.files.append((bank, path))
        return tank.chain_found(text, bank, self.dac)


def banks_of(spec: str) -> list[int]:
    """'63-0' or '63-28' (falling) or '40,39,38': the bank codes, highest first."""
    if "-" in spec:
        hi, lo = (int(x) for x in spec.split("-"))
        if hi < lo:
            raise ValueError(f"{spec}: the first code must be the higher")
        banks = list(range(hi, lo - 1, -1))
    else:
        banks = sorted({int(x) for x in spec.split(",")}, reverse=True)
    if not banks or not all(0 <= b < 64 for b in banks):
        raise ValueError(f"{spec}: bank codes are 0 to 63")
    return banks


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--dac", type=int, required=True)
    parser.add_argument("--banks", default="63-0")
    parser.add_argument("--extra", type=float, default=15.0, help="periods of the bound past the sweep's length")
    args = parser.parse_args(argv)
    chains: list[SettlingChain] = []

    class Chain(SettlingChain):
        extra = args.extra

        def __init__(self, *a, **k):
            super().__init__(*a, **k)
            chains.append(self)
    try:
        if not 0 <= args.dac < 128 or not args.extra >= 0:
            raise ValueError(f"DAC {args.dac} or {args.extra} periods")
        base = Run.here(args.corner)
        run = dataclasses.replace(base, folder=base.folder / "tuning_settling")
        banks = banks_of(args.banks)
        found = tank.sweep(run, [(b, args.dac) for b in banks], processes=1, chain_type=Chain)
        files = [f for c in chains for f in c.files]
        if len({b for b, _ in files}) != len(banks):
            raise SimulationFailed("a code was not run in the chain's process (run again as a deck)")
        rows = []
        for bank in banks:
            runs = [p for b, p in files if b == bank]
            s = summary(rising_crossings(*read_wrdata(runs[-1])), bank)
            if abs(s["f_bench_ghz"] / found[(bank, args.dac)] - 1) > 2e-5:
                raise SimulationFailed(f"bank {bank}: the waveform reads {s['f_bench_ghz']:.6f} GHz, the run "
                                       f"{found[(bank, args.dac)]:.6f}")
            rows.append([bank, len(runs)] + [f"{s[k]:.6f}" for k in HEADER[2:6]] + [f"{s['drift_pct']:.4f}",
                        " ".join(f"{p:.2f}" for p in s["periods_ps"])])
    except (SimulationFailed, ValueError) as error:
        print(f"tuning_settling: {error}", file=sys.stderr)
        return 1
    text = "\n".join(",".join(str(c) for c in r) for r in [list(HEADER)] + rows) + "\n"
    out = run.folder / f"d{args.dac}" / "settling.csv"
    out.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
