"""docs/phase_noise.png: the four terms of the jitter estimate's L_out and their sum at one corner,
from one model bench run.

The model bench (benches/model.py) writes, in its run folder, noise.json (the offsets and the
arrays L_osc, L_pulse and L_buf that onilck.noise.sources() returned, with its figures) and
model_params.json (its record holds beta at the lock point the model's calibration reached, and
the codes). This script plots from those two files only:
    build/venv/bin/python docs/plot_noise.py RUN_FOLDER --run "NAME OF THE RUN"
writes docs/phase_noise.png. Every curve is an estimate (docs/noise.md): the plot shows the four terms
(the reference floor of the specification, -150 dBc/Hz times 16 squared, through the injection's
low-pass H; the pulse generator through H; the oscillator through 1 - H; the buffer), the floor
before H, their sum, and the integrated jitter over 10 kHz to 62.5 MHz, marked as an estimate.
"""

from __future__ import annotations

import argparse
import json
import textwrap
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


def plot(args) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from onilck import model
    folder = Path(args.folder)
    data = json.loads((folder / "noise.json").read_text())
    record = json.loads((folder / "model_params.json").read_text())["record"]
    beta = float(record["lock"]["beta"])
    f = np.asarray(data["f"])
    for key in ("l_osc", "l_pulse", "l_buf"):
        if len(data[key]) != f.size or not np.all(np.isfinite(data[key])):
            raise SystemExit(f"{folder / 'noise.json'}: {key} is missing or garbled")
    j = model.jitter(beta, f, data["l_pulse"], data["l_osc"], data["l_buf"])
    terms = j["terms"]
    fig, ax = plt.subplots(figsize=(7.0, 4.4), dpi=90)
    names = {"ref": f"reference floor ({model.L_REF_DBC:g} dBc/Hz × {model.N}²) through H",
             "pulse": "pulse generator through H", "osc": "oscillator through 1 − H",
             "buf": "buffer (its own timing noise)"}
    for key, label in names.items():
        ax.semilogx(f, 10 * np.log10(terms[key]), label=f"{label}: {j[key + '_s'] * 1e15:.0f} fs")
    floor = model.L_REF_DBC + 20 * np.log10(model.N)
    ax.semilogx(f, np.full(f.size, floor), color="C0", ls=":", lw=1,
                label=f"reference floor × {model.N}², before H: {floor:.1f} dBc/Hz")
    ax.semilogx(f, 10 * np.log10(sum(terms.values())), "k", lw=2,
                label=f"L_out; integrated jitter {j['total_s'] * 1e15:.0f} fs rms, 10 kHz to 62.5 MHz "
                      "(an estimate)")
    ax.set_xlabel("offset from 2 GHz (Hz)")
    ax.set_ylabel("L (dBc/Hz)")
    ax.set_ylim(-190, -90)
    ax.grid(True, which="both", alpha=0.3)
    cl = record["closed_loop"]
    ax.set_title(f"Phase-noise estimate (model), {record['corner']}, bank {cl['bank']}, "
                 f"DAC {cl['code']:.1f}, beta = {beta:.3f}\n" + "\n".join(textwrap.wrap(args.run, 100)), fontsize=9)
    ax.legend(fontsize=7, loc="lower left")
    fig.text(0.995, 0.005, "docs/plot_noise.py", ha="right", fontsize=6, color="0.5")
    fig.tight_layout()
    fig.savefig(args.out, metadata={"Software": "docs/plot_noise.py (matplotlib)"})
    print(f"wrote {args.out}; total {j['total_s'] * 1e15:.1f} fs rms")


def main() -> None:
    p = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    p.add_argument("folder", help="a model bench's run folder (noise.json and model_params.json)")
    p.add_argument("--run", required=True, help="names the run the arrays came from")
    p.add_argument("--out", default=str(ROOT / "docs" / "phase_noise.png"))
    plot(p.parse_args())


if __name__ == "__main__":
    main()
