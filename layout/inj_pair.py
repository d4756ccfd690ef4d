"""inj_pair, drawn: the NMOS injection pair, its pulsed tail and the tail's driver of circuits/inj_pair.sp.

Run by the kit's KLayout Python ($PYTHON_EXE): writes build/layout/inj_pair.gds (top cell inj_pair).
Devices are the kit's PCells (library SG13_dev: nmos, pmos, ntap1, ptap1); the wires, straps and
vias are drawn here, in layout/bank_inj.py's style. Units are um. The cell's origin is the middle of
its right edge: y = 0 is the tank's axis (between the outp and the outn node) and x = 0 the edge that
abuts bank_inj. Every device's size is named below the imports (SIZES, with the schematic lines), and
the script reads circuits/inj_pair.sp and stops if any device's w, l or ng there differs.

Floorplan (x to the right, y up):
- inj_pair sits left of bank_inj, where the tank's two nodes meet: bank_inj's outp and outn
  TopMetal1 spines (y = +46 to +49 and -49 to -46 um) run along its top and bottom edges from its
  left edge (x = -29.0 um in bank_inj's coordinates) to the fixed capacitor at its right end. Placed
  with its origin on that edge at y = 0, inj_pair's outp and outn spine pieces (TopMetal1, the same
  heights, 5.5 um long) abut bank_inj's spines, and its Metal4 rails (vdd at +11.5 um, vss at -11.5
  um, 0.8 um wide, as bank_inj's) abut bank_inj's rails. Nothing else of the cell lies within 1.5 um
  of that edge.
- From the right edge: a substrate tap strip (ptap1 on vss, y = -22 to +22 um), the pair's gate
  strap (x = -3.0 um: XJp's on vdd above y = 0, XJn's on vss below), the outp and outn straps (x =
  -4.0), the js strap (-5.0), the tail's source strap (vss, -6.0), the rows of the pair and the
  tail (x = -17.2 to -6.7), the kg strap (-17.9), then the driver: XK2 (its drains on the kg strap,
  so kg is one Metal3 strap between the driver's drains and the tail's gate bars, 0.7 um from
  each), the kb strap, XK1 and the kick strap at the left end.
- The pair and the tail are drawn as an upper half and its mirror image about y = 0 (pair_half,
  drawn twice, the second time with every y negated), with outp, vdd and XJp in the upper half
  standing for outn, vss and XJn in the lower: the tail XJt's 72 fingers as 2 rows of 18 above y = 0
  and 2 below, next to the axis, XJp's 100 fingers as 5 rows of 20 above the tail's rows, and XJn's
  as their image below. Every shape on outp has its twin on outn at the same place mirrored, so the
  two nodes see the same drain junctions and the same wiring; the only shapes without an image are
  the vias of the tail's source strap and the tap strip to the vss rail at y = -11.5 um (the vdd
  rail crosses their twins at +11.5 um without a via), which are on vss, and the driver beyond the
  kg strap. Extracted (make extracted on the tree of commit 240fe52): outp's
  wiring 44.42 fF and outn's 44.39 fF, and XJp's and XJn's merged drains the same junctions.
- js is kept short: the pair's sources and the tail's drains share one Metal3 strap (x = -5.0 um,
  y = -20.2 to +20.2 um), the tail's rows lying between XJp's and XJn's. Extracted: 113.2 fF of
  wiring on js (the schematic's estimate was 3 fF), most of it the kit PCell's own Metal1 contact
  columns of the 272 pair and tail fingers beside each other's (js to outp and to outn 30.0 fF each, to vss 38.0).
- kg is strapped: the tail's gate bars are a poly bar over every row with a contact on every finger,
  under a Metal1 bar and a Metal2 bar that reach the kg strap 0.7 um away. Extracted: 39.3 fF of
  wiring on kg (the estimate was 5 fF) and 22.4 fF on kb (2 fF), most of it the strapped gate bars
  and the contact columns of XJt's 72 and XK2's 48 fingers (about 0.22 fF a finger from gate to
  source and substrate on one row drawn alone: notes/inj-pair-layout.md). What they cost: on
  the extraction of 240fe52 kick.charge_pc is 3.042 / 1.678 / 4.470 pC at typical / slow / fast
  (`signoff run signoff/inj_pair.toml`, SIGNOFF PASS), and at slow the wiring takes about 11 % of
  the charge the same devices give without it (attempt 4 of the note, on the 120u tail). kg's
  resistance is not in the capacitance-only extraction.
- Every MOS is drawn with 2 um fingers (the schematic's w/ng) in rows of 3 um pitch, one PCell a
  row; a row's drains and sources are strapped by Metal2 bars 0.4 um tall over the active area, the
  drains' at the row's bottom and the sources' above them, so that the gate bar's Metal2 neighbours
  the source bar (vss or vdd for XJt and XK2) and not the drain bar (js, kg), whose coupling to the
  gate is multiplied by the opposite swing; Metal3 straps beside each array collect the rows.
- The outp strap rises to a via stack (Metal3 to TopMetal1) at y = +23 um and a 3 um TopMetal1 strip
  up to the outp spine piece; outn's is its image.
- The driver: XK1p (one row of 16 fingers) and XK2p (two rows of 16) above y = 0 in one NWell with an
  ntap1 strip on vdd under the vdd rail; XK1n (one row of 8) and XK2n (one row of 16) below y = 0
  over a ptap1 strip on vss under the vss rail. Each inverter's source strap is split: its upper part
  (PMOS sources) to the vdd rail, its lower part (NMOS sources) to the vss rail. The driver's rows
  sit where their drain bars meet the kg strap between the tail's gate bars.
- Ports are labelled on metal in the top cell: outp, outn on their TopMetal1 spine pieces; kick on
  its Metal3 strap; vdd, vss on the Metal4 rails.
"""
import os
import re
import sys

PDK = os.environ.get("PDK_ROOT")
if not PDK:
    sys.exit("inj_pair.py: PDK_ROOT is not set")
KPY = os.path.join(PDK, "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path.insert(0, KPY)
sys.path.insert(0, os.path.join(KPY, "pycell4klayout-api", "source", "python"))

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev PCell library)

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/inj_pair.gds"
SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "circuits", "inj_pair.sp")

# ---- Sizes: they must match circuits/inj_pair.sp (checked below) ----
#   XK1n kb kick vss vss sg13_lv_nmos w=16u l=0.13u ng=8
#   XK1p kb kick vdd vdd sg13_lv_pmos w=32u l=0.13u ng=16
#   XK2n kg kb vss vss sg13_lv_nmos w=32u l=0.13u ng=16
#   XK2p kg kb vdd vdd sg13_lv_pmos w=64u l=0.13u ng=32
#   XJp outp vdd js vss sg13_lv_nmos w=200u l=0.13u ng=100
#   XJn outn vss js vss sg13_lv_nmos w=200u l=0.13u ng=100
#   XJt js kg vss vss sg13_lv_nmos w=144u l=0.13u ng=72
# name: (w, l, ng, rows in the drawn half or the whole device, fingers a row)
SIZES = {
    "XJp": (200.0, 0.13, 100, 5, 20),    # the pair, upper half (XJn: its image, the same)
    "XJn": (200.0, 0.13, 100, 5, 20),
    "XJt": (144.0, 0.13, 72, 4, 18),     # the tail: 2 rows in each half
    "XK1n": (16.0, 0.13, 8, 1, 8),
    "XK1p": (32.0, 0.13, 16, 1, 16),
    "XK2n": (32.0, 0.13, 16, 1, 16),
    "XK2p": (64.0, 0.13, 32, 2, 16),
}
FINGER_W, GATE_L = 2.0, 0.13              # what every row of this script is drawn for


def check_sizes():
    """Every device of the schematic has the w, l and ng named here, and the rows hold ng fingers."""
    try:
        with open(SCHEMATIC) as handle:
            text = handle.read()
    except OSError as error:
        sys.exit(f"inj_pair.py: {error}")
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and any(w.startswith("sg13_") for w in words):
            params = dict(w.split("=", 1) for w in words if "=" in w)
            try:
                found[words[0]] = tuple(float(re.sub(r"u$", "", params[k])) for k in ("w", "l")) \
                    + (int(params["ng"]),)
            except (KeyError, ValueError):
                sys.exit(f"inj_pair.py: unreadable device line {line!r}")
    if set(found) != set(SIZES):
        sys.exit(f"inj_pair.py: the schematic's devices {sorted(found)} are not {sorted(SIZES)}")
    for name, (w, l, ng, rows, nf) in SIZES.items():
        if found[name] != (w, l, ng):
            sys.exit(f"inj_pair.py: {name} is w={found[name][0]}u l={found[name][1]}u ng={found[name][2]} "
                     f"in the schematic, w={w}u l={l}u ng={ng} here")
        if abs(w / ng - FINGER_W) > 1e-9 or abs(l - GATE_L) > 1e-9 or rows * nf != ng:
            sys.exit(f"inj_pair.py: {name}: {rows} rows of {nf} fingers of {FINGER_W}u x {GATE_L}u "
                     f"do not draw w={w}u l={l}u ng={ng}")


check_sizes()
JP_ROWS, JP_NF = SIZES["XJp"][3], SIZES["XJp"][4]
JT_ROWS, JT_NF = SIZES["XJt"][3] // 2, SIZES["XJt"][4]          # rows in each half
K1N_NF, K1P_NF, K2N_NF = SIZES["XK1n"][4], SIZES["XK1p"][4], SIZES["XK2n"][4]
K2P_ROWS, K2P_NF = SIZES["XK2p"][3], SIZES["XK2p"][4]
if SIZES["XJt"][3] % 2 or (SIZES["XK1n"][3], SIZES["XK1p"][3], SIZES["XK2n"][3]) != (1, 1, 1) \
        or K2P_NF != K2N_NF or K1N_NF > K1P_NF:
    sys.exit("inj_pair.py: the floorplan is drawn for the tail in two equal halves, XK1n, XK1p and XK2n "
             "in one row each, XK2p's rows as long as XK2n's and XK1n's no longer than XK1p's")

LY = db.Layout()
LY.dbu = 0.001
TOP = LY.create_cell("inj_pair")

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
          "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
          "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
          "TopVia1": (125, 0), "TopMetal1": (126, 0)}
LABEL = {"Metal3": (30, 25), "Metal4": (50, 25), "TopMetal1": (126, 25)}
L = {k: LY.layer(*v) for k, v in LAYERS.items()}

D_PAD, S_PAD = 0.5, 1.5   # the drains' and the sources' Via1 pads over a row (from its active area's
                          # bottom): the gate bar's Metal2 neighbours the source bar
D_BAR, S_BAR = (D_PAD - 0.2, D_PAD + 0.2), (S_PAD - 0.2, S_PAD + 0.2)   # their Metal2 bars, 0.4 tall
PITCH = 0.51   # finger pitch of the kit's MOS PCell (0.16 contact column, 0.13 gate, 2 x 0.11)
ROW = 3.0      # row pitch: 2 um active, 0.18 poly end cap, 0.34 gate bar, 0.3 to the next row
STRAP = 0.5    # Metal3 strap width
NM = 1000.0

# While MIRROR is true, every shape and PCell is drawn mirrored about y = 0: the lower half of the
# pair and the tail is the upper half drawn again so.
MIRROR = False


def placed(x, y):
    return (x, -y) if MIRROR else (x, y)


def grid(v):
    """um to database units on the kit's 5 nm drawing grid."""
    return 5 * round(v * NM / 5)


def box(layer, x1, y1, x2, y2):
    (x1, y1), (x2, y2) = placed(x1, y1), placed(x2, y2)
    TOP.shapes(L[layer]).insert(db.Box(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2))))


def hwire(layer, x1, x2, y, w=0.5):
    box(layer, x1, y - w / 2, x2, y + w / 2)


def vwire(layer, x, y1, y2, w=STRAP):
    box(layer, x - w / 2, y1, x + w / 2, y2)


STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3",
        ("Metal4", "Metal5"): "Via4"}


def via(lo, hi, x, y, nx=1, ny=1):
    """Vias (0.19 um, 0.22 apart) from metal lo up to metal hi at (x, y); pads 0.105 um over."""
    i, j = STACK.index(lo), STACK.index(hi)
    sx, sy = (nx - 1) * 0.41 / 2, (ny - 1) * 0.41 / 2
    for k in range(i, j + 1):
        box(STACK[k], x - sx - 0.2, y - sy - 0.2, x + sx + 0.2, y + sy + 0.2)
    for k in range(i, j):
        v = VIAS[(STACK[k], STACK[k + 1])]
        for a in range(nx):
            for b in range(ny):
                cx, cy = x - sx + a * 0.41, y - sy + b * 0.41
                box(v, cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)


def top_via(x, y, n=2):
    """Metal5 to TopMetal1: n x n TopVia1 (0.42 um, 0.42 apart), Metal5 pad 0.31 and TopMetal1 0.82 over."""
    s = (n - 1) * 0.84 / 2
    box("Metal5", x - s - 0.31, y - s - 0.31, x + s + 0.31, y + s + 0.31)
    box("TopMetal1", x - s - 0.82, y - s - 0.82, x + s + 0.82, y + s + 0.82)
    for a in range(n):
        for b in range(n):
            cx, cy = x - s + a * 0.84, y - s + b * 0.84
            box("TopVia1", cx - 0.21, cy - 0.21, cx + 0.21, cy + 0.21)


def pcell(name, x, y, **params):
    cell = LY.create_cell(name, "SG13_dev", dict(params))
    if cell is None:
        sys.exit(f"inj_pair.py: the kit has no PCell {name}")
    x, y = placed(x, y)
    TOP.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, MIRROR, round(x * NM), round(y * NM))))
    return cell


def mos_array(kind, nf, x0, row_y, straps):
    """Rows of nf fingers of 2 um (one PCell a row) with the bottom-left of each row's active area at
    (x0, y) for y in row_y; straps = {'S': x, 'D': x, 'G': x}: the Metal3 strap's centre for each
    terminal, which the row's Metal2 bar reaches with a via. Sources on the even contact columns,
    drains on the odd ones (the outer columns are sources), their bars at S_BAR and D_BAR. The gate
    bar (poly with a contact on every finger, Metal1 and Metal2) runs above the row. Returns the
    array's right edge."""
    width = PITCH * nf + 0.3
    for y0 in row_y:
        pcell(kind, x0, y0, w=f"{2 * nf}u", l="0.13u", ng=nf)
        for i in range(nf + 1):                      # sources on even columns, drains on odd ones
            cx = x0 + 0.15 + PITCH * i
            cy = y0 + (S_PAD if i % 2 == 0 else D_PAD)
            box("Metal1", cx - 0.145, cy - 0.145, cx + 0.145, cy + 0.145)
            box("Via1", cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
        gx = [x0 + 0.405 + PITCH * j for j in range(nf)]
        yb = 2.18                                    # poly bar 0.34 tall from yb
        box("GatPoly", gx[0] - 0.15, y0 + yb, gx[-1] + 0.15, y0 + yb + 0.34)
        box("Metal1", gx[0] - 0.2, y0 + yb + 0.04, gx[-1] + 0.2, y0 + yb + 0.30)
        for j, g in enumerate(gx):
            box("Cont", g - 0.08, y0 + yb + 0.09, g + 0.08, y0 + yb + 0.25)
            if j % 2 == 0 or j == nf - 1:
                box("Via1", g - 0.095, y0 + yb + 0.075, g + 0.095, y0 + yb + 0.265)
        for term, (ylo, yhi) in (("D", D_BAR), ("S", S_BAR), ("G", (yb + 0.02, yb + 0.32))):
            sx = straps[term]
            box("Metal2", min(x0, sx - 0.25), y0 + ylo, max(x0 + width, sx + 0.25), y0 + yhi)
            box("Via2", sx - 0.095, y0 + (ylo + yhi) / 2 - 0.095, sx + 0.095, y0 + (ylo + yhi) / 2 + 0.095)
    return x0 + width


def label(layer, text, x, y):
    x, y = placed(x, y)
    TOP.shapes(LY.layer(*LABEL[layer])).insert(db.Text(text, db.Trans(round(x * NM), round(y * NM))))


def width(nf):
    return PITCH * nf + 0.3


Y_VDD, Y_VSS = 11.5, -11.5     # the Metal4 rails, as bank_inj's
Y_SPINE, SPINE_W = 46.0, 3.0   # the TopMetal1 spines' inner edge and width, as bank_inj's
Y_VIA = 23.0                   # outp's via stack to TopMetal1 (outn's at -Y_VIA)
Y_TAP = 22.0                   # the substrate tap strip from -Y_TAP to +Y_TAP

# x of the straps and arrays, from the right edge (x = 0) leftward
X_TAP = -2.3                   # the substrate tap strip's left edge (0.78 wide)
X_GP = -3.0                    # the pair's gate (vdd above, vss below)
X_OUT = X_GP - 1.0             # outp (upper half) and outn (lower half)
X_JS = X_OUT - 1.0             # js
X_TS = X_JS - 1.0              # the tail's source (vss)
X_ROWS = X_TS - 0.7            # the pair's rows end here
X_JP = X_ROWS - width(JP_NF)   # the pair's rows start here
X_JT = X_JP                    # the tail's rows start here too (left-aligned: kg short)
X_KG = X_JP - 0.7              # kg: the tail's gate and XK2's drain

TAIL_Y = [0.5 + ROW * r for r in range(JT_ROWS)]                  # the tail's rows in the upper half
PAIR_Y = [TAIL_Y[-1] + ROW * (r + 1) for r in range(JP_ROWS)]     # the pair's rows above them


def pair_half(out):
    """The upper half of the pair and the tail (drawn a second time mirrored about y = 0, where out is
    outn, the pair's gate strap vss and XJp stands for XJn): the tail's rows next to the axis, XJp's
    above them, their straps from y = 0 up, and out's via stack, TopMetal1 strip and spine piece."""
    mos_array("nmos", JT_NF, X_JT, TAIL_Y, {"D": X_JS, "S": X_TS, "G": X_KG})
    mos_array("nmos", JP_NF, X_JP, PAIR_Y, {"D": X_OUT, "S": X_JS, "G": X_GP})
    y_tail_top = TAIL_Y[-1] + 2.5
    vwire("Metal3", X_KG, -0.25, y_tail_top)
    vwire("Metal3", X_TS, -0.25, Y_VDD + 0.4)        # to the vss rail below (its twin above: no via)
    vwire("Metal3", X_JS, -0.25, PAIR_Y[-1] + S_BAR[1])
    vwire("Metal3", X_GP, PAIR_Y[0] + 2.2, PAIR_Y[-1] + 2.5)
    via("Metal3", "Metal4", X_GP, Y_VDD)             # the pair's gate: XJp's on vdd, XJn's on vss
    vwire("Metal3", X_OUT, PAIR_Y[0] + D_BAR[0], Y_VIA)
    via("Metal3", "Metal5", X_OUT, Y_VIA, 2, 2)
    top_via(X_OUT, Y_VIA)
    box("TopMetal1", X_OUT - 1.5, Y_VIA, X_OUT + 1.5, Y_SPINE + 0.5)
    box("TopMetal1", X_OUT - 1.5, Y_SPINE, 0.0, Y_SPINE + SPINE_W)
    label("TopMetal1", out, X_OUT, Y_SPINE + SPINE_W / 2)


def driver():
    """XK2 (kb -> kg) right of the kb strap and XK1 (kick -> kb) left of it, PMOS above y = 0 in one
    NWell, NMOS below; returns the driver's left edge."""
    x_s2 = X_KG - 1.0                                 # XK2's sources (vdd above, vss below)
    x_k2 = x_s2 - 0.7 - width(K2N_NF)                 # XK2's rows
    x_kb = x_k2 - 0.7                                 # kb: XK1's drain, XK2's gate
    x_k1 = x_kb - 0.7 - width(K1P_NF)                 # XK1p's row (XK1n's right-aligned with it)
    x_s1 = x_k1 - 0.7                                 # XK1's sources
    x_kick = x_s1 - 1.0                               # kick: XK1's gate
    yp = [3.5 + ROW * r for r in range(K2P_ROWS)]     # the PMOS rows and the NMOS row: their drain
    yn = -5.0                                         # bars at kg between the tail's gate bars
    mos_array("pmos", K2P_NF, x_k2, yp, {"D": X_KG, "G": x_kb, "S": x_s2})
    mos_array("nmos", K2N_NF, x_k2, [yn], {"D": X_KG, "G": x_kb, "S": x_s2})
    mos_array("pmos", K1P_NF, x_k1, yp[:1], {"D": x_kb, "G": x_kick, "S": x_s1})
    mos_array("nmos", K1N_NF, x_kb - 0.7 - width(K1N_NF), [yn], {"D": x_kb, "G": x_kick, "S": x_s1})
    # straps: kg continues the tail's (from the NMOS row up to XK2p's upper row), kb and kick over
    # both rows, the sources split
    vwire("Metal3", X_KG, yn, yp[-1] + 2.5)
    for x in (x_kb, x_kick):
        vwire("Metal3", x, yn + D_BAR[0], yp[-1] + 2.5)
    for x in (x_s1, x_s2):
        vwire("Metal3", x, yp[0], Y_VDD + 0.4)
        vwire("Metal3", x, Y_VSS - 0.4, yn + S_BAR[1])
        via("Metal3", "Metal4", x, Y_VDD)
        via("Metal3", "Metal4", x, Y_VSS)
    label("Metal3", "kick", x_kick, 0.0)
    # the PMOS rows' well with an ntap1 strip on vdd under the rail, their p+ implant; a ptap1 strip
    # on vss under the vss rail below the NMOS rows
    x_lo, x_hi = x_kick - 0.8, x_s2 + 0.6
    x_well = x_k2 + width(K2P_NF)                     # XK2p's right edge
    box("NWell", x_k1 - 1.0, yp[0] - 1.0, x_well + 0.6, Y_VDD + 0.9)
    pcell("ntap1", x_k1 - 0.6, Y_VDD - 0.5, w=f"{x_well + 0.2 - x_k1 + 0.6:.3f}u", l="1.0u")
    box("pSD", x_k1 - 0.3, yp[0] - 0.3, x_k1 + width(K1P_NF) + 0.3, yp[0] + 2.6)
    box("pSD", x_k2 - 0.3, yp[0] - 0.3, x_well + 0.3, yp[-1] + 2.6)
    pcell("ptap1", x_lo, Y_VSS - 0.39, w=f"{x_hi - x_lo:.3f}u", l="0.78u")
    for x in (x_s1, x_s2):
        via("Metal1", "Metal3", x, Y_VSS)
    for x in (x_k1 + 1.0, x_k2 + 1.0, x_well - 1.0):
        via("Metal1", "Metal4", x, Y_VDD)
    return x_lo


def main():
    global MIRROR
    for mirror, out in ((False, "outp"), (True, "outn")):
        MIRROR = mirror
        pair_half(out)
    MIRROR = False
    # the vias without an image: the tail's source strap and the tap strip to the vss rail
    via("Metal3", "Metal4", X_TS, Y_VSS)
    pcell("ptap1", X_TAP, -Y_TAP, w="0.78u", l=f"{2 * Y_TAP:.3f}u")
    via("Metal1", "Metal4", X_TAP + 0.39, Y_VSS)
    x_left = driver() - 0.5
    hwire("Metal4", x_left, 0.0, Y_VDD, 0.8)
    hwire("Metal4", x_left, 0.0, Y_VSS, 0.8)
    label("Metal4", "vdd", x_left + 0.5, Y_VDD)
    label("Metal4", "vss", x_left + 0.5, Y_VSS)
    os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
    LY.write(OUT)
    bb = TOP.dbbox()
    print(f"inj_pair: {bb.width():.2f} x {bb.height():.2f} um, {bb.width() * bb.height():.0f} um2 -> {OUT}")


main()
