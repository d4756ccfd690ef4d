"""Generates docs/block_diagram.png: onilck's blocks and the signals between them.

Usage (from the project root; `make docs/block_diagram.png`):
    build/venv/bin/python docs/plot_blocks.py [--out docs/block_diagram.png]

The boxes are the cells of circuits/ (one subcircuit a file) and the logic onilck_ctrl (rtl/); the
arrows are the nets of circuits/onilck.sp and the logic's ports. Drawn with matplotlib's Agg
backend; the PNG stays under 100 kB and names this script in its corner and in its metadata.
"""

from __future__ import annotations

import argparse
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MAX_BYTES = 100_000

# name: (x, y, width, height, label, colour); the tank's cells sit in one frame (circuits/osc.sp)
BOXES = {
    "ctrl": (-0.6, 1.2, 2.2, 6.2, "onilck_ctrl\n(System-\nVerilog,\n125 MHz)\n\nsequencer\nbank search\n"
             "drift tracking\nzero calibration\nlock detect\nreference loss\nregisters", "#e3f0dc"),
    "pulse_gen": (2.4, 6.3, 2.2, 1.0, "pulse_gen\ndelay-and-AND,\nrefd and its trim", "#dde8f5"),
    "dac_r2r": (3.0, 4.7, 1.2, 0.8, "dac_r2r\n7-bit R-2R", "#dde8f5"),
    "bank_inj": (5.4, 6.3, 2.4, 1.0, "bank_inj (drawn)\n6-bit cap_cmim bank\n+ PMOS switch\nacross the tank", "#f5e3c8"),
    "varactor": (5.4, 4.6, 2.4, 1.0, "varactor\ninversion-mode NMOS", "#f5e3c8"),
    "coil": (8.2, 6.3, 1.8, 1.0, "coil\npi model, Q 10-12", "#f5e3c8"),
    "osc_core": (8.2, 4.6, 1.8, 1.0, "osc_core\nNMOS pair + tail", "#f5e3c8"),
    "buf": (10.6, 6.3, 1.8, 1.0, "buf_cml2cmos", "#dde8f5"),
    "bias_beta": (10.6, 4.6, 1.8, 1.0, "bias_beta\nbeta multiplier", "#dde8f5"),
    "bbpd": (5.4, 2.6, 2.4, 0.9, "bbpd\nStrongARM + SR latch", "#dde8f5"),
    "div8": (8.2, 2.6, 1.8, 0.9, "div8 (static)", "#dde8f5"),
    "div2": (10.6, 2.6, 1.8, 0.9, "div2_tspc (TSPC)", "#dde8f5"),
}
ARROW = "0.1"
TANK = "#b5651d"


def plot(out: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import FancyBboxPatch

    fig, ax = plt.subplots(figsize=(9.6, 6.4), dpi=80)
    ax.set_xlim(-0.9, 13.6)
    ax.set_ylim(0.6, 8.7)
    ax.axis("off")
    ax.add_patch(FancyBboxPatch((5.2, 4.4), 5.0, 3.1, boxstyle="round,pad=0.05", fill=False,
                                ls="--", ec="0.4"))
    ax.text(7.7, 4.05, "tank (osc): outp / outn, common mode vdd through the coil's centre tap",
            ha="center", fontsize=7, color="0.3")
    for name, (x, y, w, h, label, colour) in BOXES.items():
        ax.add_patch(FancyBboxPatch((x, y), w, h, boxstyle="round,pad=0.04", fc=colour, ec="0.2"))
        ax.text(x + w / 2, y + h / 2, label, ha="center", va="center", fontsize=7.5)

    def line(points, colour=ARROW, lw=1.1, head=True):
        """A polyline, with an arrowhead at its last point."""
        for p, q in zip(points[:-1], points[1:]):
            ax.plot([p[0], q[0]], [p[1], q[1]], color=colour, lw=lw, solid_capstyle="butt")
        if head:
            ax.annotate("", xy=points[-1], xytext=points[-2],
                        arrowprops=dict(arrowstyle="-|>", color=colour, lw=lw, shrinkA=0, shrinkB=0))

    def label(x, y, text, ha="center", va="bottom", colour=ARROW):
        ax.text(x, y, text, ha=ha, va=va, fontsize=6.8, color=colour)

    def dot(x, y):
        ax.plot([x], [y], "o", color=ARROW, ms=3)

    # the reference: into pulse_gen and, as clk, into the logic
    line([(2.0, 8.55), (2.0, 8.05)], head=False)
    label(2.05, 8.45, "ref 125 MHz (off-chip source)", ha="left")
    line([(0.5, 8.05), (3.5, 8.05), (3.5, 7.3)])
    line([(0.5, 8.05), (0.5, 7.4)])
    dot(2.0, 8.05)
    label(0.55, 7.55, "clk", ha="left")
    # the logic's codes and controls
    line([(1.2, 7.4), (1.2, 7.75), (6.6, 7.75), (6.6, 7.3)])
    label(5.0, 7.78, "bank5..bank0")
    line([(1.6, 6.8), (2.4, 6.8)])
    label(2.0, 6.86, "inj_en\ndiv_rst\nz4..z0", colour="0.1")
    line([(1.6, 5.1), (3.0, 5.1)])
    label(2.3, 5.14, "d6..d0")
    # the injection and the tank
    line([(4.6, 6.8), (5.4, 6.8)])
    label(5.0, 6.84, "inj")
    line([(7.8, 6.8), (8.2, 6.8)], colour=TANK, lw=3, head=False)
    line([(6.6, 6.3), (6.6, 5.6)], colour=TANK, lw=3, head=False)
    line([(9.1, 6.3), (9.1, 5.6)], colour=TANK, lw=3, head=False)
    line([(10.0, 6.8), (10.6, 6.8)], colour=TANK)
    label(10.3, 6.84, "outp\noutn", colour=TANK)
    line([(4.2, 5.1), (5.4, 5.1)])
    label(4.72, 5.14, "vtune")
    line([(10.6, 5.1), (10.0, 5.1)])
    label(10.3, 5.14, "vbn")
    # the clock out and the divider chain
    line([(12.4, 6.8), (13.0, 6.8), (13.0, 8.3)])
    label(13.05, 8.0, "clk_out\n0.5 pF", ha="left")
    dot(13.0, 6.8)
    line([(13.0, 6.8), (13.0, 3.05), (12.4, 3.05)])
    label(13.05, 4.9, "2 GHz", ha="left")
    line([(10.6, 3.05), (10.0, 3.05)])
    label(10.3, 3.09, "q")
    line([(8.2, 3.05), (7.8, 3.05)])
    label(8.1, 3.12, "div", ha="left")
    dot(8.0, 3.05)
    line([(8.0, 3.05), (8.0, 2.25), (1.6, 2.25)])
    label(3.6, 2.29, "div (d)")
    line([(5.4, 2.8), (1.6, 2.8)])
    label(3.6, 2.84, "bb")
    # refd: the detector's clock
    line([(4.45, 6.3), (4.45, 3.3), (5.4, 3.3)])
    label(4.5, 3.55, "refd (clk)", ha="left")
    # div_rstb: pulse_gen's retimed divider reset
    line([(4.6, 6.45), (5.0, 6.45), (5.0, 1.85), (11.5, 1.85), (11.5, 2.6)])
    line([(9.1, 1.85), (9.1, 2.6)])
    dot(9.1, 1.85)
    label(8.0, 1.6, "div_rstb (the logic's div_rst retimed to a reference edge)")
    # pol: the logic's polarity select, into div2_tspc (which clk_out edge it counts)
    line([(1.6, 1.4), (12.0, 1.4), (12.0, 2.6)])
    label(1.7, 1.44, "pol", ha="left")
    label(12.05, 1.44, "pol: 0 counts clk_out's\nrising edge, 1 its falling", ha="left", va="top")
    # the register port and the status outputs
    line([(-0.6, 1.0), (0.2, 1.0), (0.2, 1.2)])
    label(-0.55, 0.65, "rst_n, reg_we, reg_addr[4:0], reg_wdata[7:0]", ha="left")
    line([(1.0, 1.2), (1.0, 0.9), (2.6, 0.9)])
    label(2.65, 0.9, "locked, ref_lost, cal_fail, reg_rdata[7:0]", ha="left", va="center")
    ax.text(13.5, 0.65, "docs/plot_blocks.py", ha="right", fontsize=6, color="0.5")
    ax.set_title("onilck: the blocks of circuits/onilck.sp and the logic onilck_ctrl", fontsize=10)
    fig.tight_layout()
    fig.savefig(out, metadata={"Software": "docs/plot_blocks.py (matplotlib)"})
    plt.close(fig)
    size = out.stat().st_size
    if size > MAX_BYTES:
        raise SystemExit(f"{out}: {size} bytes, over {MAX_BYTES}")
    print(f"wrote {out} ({size} bytes)")


def main() -> None:
    p = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    p.add_argument("--out", default=str(ROOT / "docs" / "block_diagram.png"))
    plot(Path(p.parse_args().out))


if __name__ == "__main__":
    main()
