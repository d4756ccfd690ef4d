"""docs/phase_noise.png: the four terms of the jitter estimate's L_out and their sum at one corner.

Two steps, so that the plot comes from the arrays that onilck.noise.sources() returned:
    build/venv/bin/python docs/plot_noise.py measure --corner typical --bank 32 --dac 28
        runs sources() outside signoff (benches/corners/CORNER.spice and circuits/) and writes
        build/noise/CORNER.json (the offsets, L_osc, L_pulse, L_buf and the figures);
    build/venv/bin/python docs/plot_noise.py plot build/noise/typical.json --run "NAME OF THE RUN"
        writes docs/phase_noise.png.
beta: onilck.model's beta is the pull's slope at the corner; until the model bench hands it over,
--beta (default 0.3) is a stand-in and the title says so.
"""

from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


def measure(args) -> None:
    from onilck import noise
    from onilck.ngspice import Run
    run = Run.here(args.corner)
    s = noise.sources(run, args.bank, args.dac)
    out = ROOT / "build" / "noise" / f"{args.corner}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    data = {k: (v.tolist() if isinstance(v, np.ndarray) else v) for k, v in s.items()}
    out.write_text(json.dumps(data))
    fig = s["figures"]
    print(f"wrote {out.relative_to(ROOT)}; ngspice {fig['ngspice_cpu_s']:.1f} core-s, wall {fig['wall_s']:.1f} s")


def plot(args) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from onilck import model
    data = json.loads(Path(args.json).read_text())
    f = np.asarray(data["f"])
    for key in ("l_osc", "l_pulse", "l_buf"):
        if len(data[key]) != f.size or not np.all(np.isfinite(data[key])):
            raise SystemExit(f"{args.json}: {key} is missing or garbled")
    j = model.jitter(args.beta, f, data["l_pulse"], data["l_osc"], data["l_buf"])
    terms = j["terms"]
    fig, ax = plt.subplots(figsize=(7.0, 4.4), dpi=90)
    names = {"ref": "reference ×N² through H", "pulse": "pulse generator through H",
             "osc": "oscillator through 1 − H", "buf": "buffer"}
    for key, label in names.items():
        ax.semilogx(f, 10 * np.log10(terms[key]), label=f"{label}: {j[key + '_s'] * 1e15:.0f} fs")
    ax.semilogx(f, 10 * np.log10(sum(terms.values())), "k", lw=2,
                label=f"L_out: {j['total_s'] * 1e15:.0f} fs rms (10 kHz to 62.5 MHz)")
    ax.set_xlabel("offset from 2 GHz (Hz)")
    ax.set_ylabel("L (dBc/Hz)")
    ax.set_ylim(-190, -90)
    ax.grid(True, which="both", alpha=0.3)
    stand_in = " (stand-in)" if args.stand_in else ""
    ax.set_title(f"Phase-noise estimate (schematic), {data['figures']['corner']}, "
                 f"beta = {args.beta}{stand_in}\n{args.run}", fontsize=9)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(args.out)
    print(f"wrote {args.out}; total {j['total_s'] * 1e15:.1f} fs rms")


def main() -> None:
    p = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = p.add_subparsers(dest="cmd", required=True)
    m = sub.add_parser("measure")
    m.add_argument("--corner", default="typical")
    m.add_argument("--bank", type=int, required=True)
    m.add_argument("--dac", type=int, required=True)
    q = sub.add_parser("plot")
    q.add_argument("json")
    q.add_argument("--run", required=True, help="names the run the arrays came from")
    q.add_argument("--beta", type=float, default=0.3)
    q.add_argument("--stand-in", action=argparse.BooleanOptionalAction, default=True,
                   help="beta is a stand-in, not the model bench's")
    q.add_argument("--out", default=str(ROOT / "docs" / "phase_noise.png"))
    args = p.parse_args()
    (measure if args.cmd == "measure" else plot)(args)


if __name__ == "__main__":
    main()
