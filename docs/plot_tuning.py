"""Generates docs/tuning_curves.png: the free-running frequency against the DAC code for every bank
code, at each corner given.

Usage (from the project root; `make docs/tuning_curves.png` with the folders as variables):
    build/venv/bin/python docs/plot_tuning.py --run "NAME OF THE RUN" \
        --corner typical TUNING_FOLDER MODEL_FOLDER [--corner slow ... ] [--out docs/tuning_curves.png]

TUNING_FOLDER is a tuning bench's run folder (benches/tuning.py writes tuning_points.csv there,
or in its tuning/ subfolder: bank, dac, f_ghz for every bank code at DAC 0 and 127, transistors).
MODEL_FOLDER is a model bench's run folder at the same corner (benches/model.py writes
model_params.json there: the frequency law onilck.model.CapLaw, whose capacitances come from the
bench's AC runs of the tank and its varactor transients). The lines are the law at every DAC
code, one a bank code; the markers are the tuning bench's measured ends. Between the ends only the
law is drawn: the tuning bench measures DAC 0 and 127 alone. Each panel also prints the largest
difference between the law and the measured ends. The PNG names this script and the run.
"""

from __future__ import annotations

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from onilck import model, tank  # noqa: E402

BANKS = 64
DAC_ENDS = (0, 127)
CODES = np.arange(128)
MAX_BYTES = 200_000
BAND_GHZ = (1.96, 2.04)   # the specification's output range


def read_tuning(folder) -> dict[tuple[int, int], float]:
    """The tuning bench's points {(bank, dac): f_ghz}: every bank code at both DAC ends must be
    there."""
    folder = Path(folder)
    for path in (folder / tank.POINTS_FILE, folder / "tuning" / tank.POINTS_FILE):
        if path.is_file():
            break
    else:
        raise FileNotFoundError(f"no {tank.POINTS_FILE} in {folder} or {folder / 'tuning'}")
    points = tank.read_points(path)
    missing = [(b, d) for b in range(BANKS) for d in DAC_ENDS if (b, d) not in points]
    if missing:
        raise ValueError(f"{path}: {len(missing)} points missing, first {missing[:3]}")
    return points


def read_law(folder) -> tuple[model.CapLaw, str]:
    """The model bench's frequency law and its corner, from model_params.json."""
    path = Path(folder) / "model_params.json"
    if not path.is_file():
        raise FileNotFoundError(f"no model_params.json in {folder}")
    try:
        params = json.loads(path.read_text())["params"]
        law = model.CapLaw.from_dict(params["law"])
    except (KeyError, TypeError, json.JSONDecodeError) as error:
        raise ValueError(f"{path}: no frequency law ({error!r})") from None
    return law, str(params.get("corner", ""))


def law_curves(law: model.CapLaw) -> np.ndarray:
    """f in GHz, [bank, DAC code] over every bank code and DAC code 0..127."""
    out = np.array([[law.f_hz(b, c) / 1e9 for c in CODES] for b in range(BANKS)])
    if not np.all(np.isfinite(out)) or np.any(out <= 0):
        raise ValueError("the law gives a frequency that is not finite and positive")
    return out


def law_error(curves: np.ndarray, points: dict[tuple[int, int], float]) -> tuple[float, tuple[int, int]]:
    """The largest |law / measured - 1| over the measured points, and where."""
    worst, where = -1.0, None
    for (b, d), f in points.items():
        err = abs(curves[b, d] / f - 1.0)
        if err > worst:
            worst, where = err, (b, d)
    return worst, where


def band_banks(points: dict[tuple[int, int], float], band=BAND_GHZ) -> list[int]:
    """The bank codes whose measured range (DAC 0 to 127) reaches into the band."""
    return [b for b in range(BANKS)
            if min(points[(b, 0)], points[(b, 127)]) <= band[1] and max(points[(b, 0)], points[(b, 127)]) >= band[0]]


def plot(corners: list[tuple[str, Path, Path]], out: Path, run: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = []
    for name, tuning_dir, model_dir in corners:
        points = read_tuning(tuning_dir)
        law, law_corner = read_law(model_dir)
        if law_corner and law_corner != name:
            raise ValueError(f"{model_dir}: the model bench ran at {law_corner}, not {name}")
        data.append((name, points, law_curves(law), law.dac_codes))
    fig, axes = plt.subplots(1, len(data), figsize=(max(6.4, 3.6 * len(data) + 0.8), 5.6), dpi=72,
                             sharey=True, squeeze=False, layout="constrained")
    cmap = plt.get_cmap("viridis")
    for ax, (name, points, curves, table) in zip(axes[0], data):
        ax.axhspan(*BAND_GHZ, color="0.85", zorder=0)
        for b in range(BANKS):
            ax.plot(CODES, curves[b], color=cmap(b / (BANKS - 1)), lw=0.6,
                    label=(f"law f(bank, DAC), model bench (varactor at DAC {', '.join(map(str, table))},"
                           " linear between)") if b == 0 else None)
        for d in DAC_ENDS:
            banks = np.arange(BANKS)
            f = np.array([points[(b, d)] for b in banks])
            ax.scatter(np.full(BANKS, d), f, s=7, c=[cmap(b / (BANKS - 1)) for b in banks],
                       edgecolors="k", linewidths=0.3, zorder=3,
                       label="measured ends, tuning bench" if d == DAC_ENDS[0] else None)
        worst, where = law_error(curves, points)
        near = band_banks(points)
        worst_near, where_near = law_error(curves, {k: v for k, v in points.items() if k[0] in near})
        ax.set_title(f"{name}: law against the measured ends: at most {100 * worst:.2f} %\n"
                     f"(bank {where[0]}, DAC {where[1]}); {100 * worst_near:.2f} % over banks "
                     f"{near[0]} to {near[-1]},\nwhich reach 1.96 to 2.04 GHz", fontsize=7.5)
        ax.set_xlabel("DAC code (0 = largest capacitance)")
        ax.set_xlim(-4, 131)
        ax.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("free-running frequency (GHz)")
    fig.legend(*axes[0][0].get_legend_handles_labels(), fontsize=7, loc="outside lower center", ncols=2)
    sm = plt.cm.ScalarMappable(cmap=cmap, norm=plt.Normalize(0, BANKS - 1))
    fig.colorbar(sm, ax=list(axes[0]), fraction=0.04, label="bank code (63 = lowest f)")
    import textwrap
    fig.suptitle("Tuning curves, every bank code (grey: 1.96 to 2.04 GHz)\n"
                 + "\n".join(textwrap.wrap(run, 40 * len(data) + 50)), fontsize=8)
    fig.text(0.995, 0.005, "docs/plot_tuning.py", ha="right", fontsize=6, color="0.5")
    fig.savefig(out, metadata={"Software": "docs/plot_tuning.py (matplotlib)"})
    plt.close(fig)
    size = out.stat().st_size
    if size > MAX_BYTES:
        raise SystemExit(f"{out}: {size} bytes, over {MAX_BYTES}")
    print(f"wrote {out} ({size} bytes)")


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    p.add_argument("--corner", nargs=3, action="append", required=True,
                   metavar=("NAME", "TUNING_FOLDER", "MODEL_FOLDER"))
    p.add_argument("--run", required=True, help="names the run the folders came from")
    p.add_argument("--out", default=str(ROOT / "docs" / "tuning_curves.png"))
    args = p.parse_args(argv)
    corners = [(n, Path(t), Path(m)) for n, t, m in args.corner]
    try:
        plot(corners, Path(args.out), args.run)
    except (OSError, ValueError) as error:
        print(f"plot_tuning: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
