"""bank_inj, drawn: the 6-bit switched MIM bank and the injection switch of circuits/bank_inj.sp.

Run by the kit's KLayout Python ($PYTHON_EXE): writes build/layout/bank_inj.gds (top cell bank_inj).
Devices are the kit's PCells (library SG13_dev: cmim, nmos, pmos, rppd, ntap1, ptap1); the wires,
straps and vias are drawn here. Units are um; the cell's origin is the middle of the device band.
The injection switch's, its well ties', its driver's and its reservoir's sizes are named below the
imports (SW_*, WT_*, DIP_*, DIN_*, RES_*), with the schematic lines they must match.

Floorplan (x to the right, y up):
- Beside the bank: inj_pair (layout/inj_pair.py, its own cell and GDS) sits left of this cell, at the
  spines' left end, where the tank's two nodes meet: its origin (the middle of its right edge) on
  this cell's left edge (x = -29.0 um) at y = 0, its outp and outn TopMetal1 spine pieces at the
  spines' heights (y = +46 to +49 and -49 to -46 um) and its vdd and vss Metal4 rails at this
  cell's rail heights (+-11.5 um), so that they abut. Its drains mirror each other about y = 0, as
  the plates' rows here do.
- Three rows. The top row holds the outp-side plates (XCak: top plate TopMetal1 = outp, bottom
  plate Metal5 = ak), the bottom row their mirror images (XCbk: top plate outn, bottom plate bk),
  and the device band between them holds each bit's switch and drivers. outp and outn are two
  TopMetal1 spines along the cell's top and bottom edges; each plate reaches its spine through
  3 um TopMetal1 strips (no TopMetal1 wider than 30 um, so no slits). The two rows are mirror
  images about y = 0: the same plate, strip and tab lengths on the outp and the outn side.
- Every plate's bottom edge lies 16.5 um from the band's middle, so each bottom-plate tab (Metal5,
  13.5 to 16 um) has the same length at every bit and on both sides; the plates differ only in how
  far their top-plate strips run to the spine, and those strips are on outp or outn, which the
  fixed capacitor sums up anyway. Plates of bit k: 2^k x 49 um2, long side along x (7x7, 14x7,
  14x14, 28x14, 28x28, 56x28).
- Bit slices from the left, MSB first, so the widest plates sit next to the injection block. In each
  slice, from the left: the rppd XRak (its top end on ak), the switch XSk (drain strap to ak on
  its left, source strap to bk on its right, so its drain runs up and its source runs down by
  the same length), the rppd XRbk (its bottom end on bk), the gate strap gk, a substrate tap, the
  NMOS gate driver XDnk, the PMOS gate driver XDpk in its NWell between two NWell taps (every PMOS
  finger within 20 um of one, LU.a), and the first inverter XIpk/XInk (XIpk in the NWell's upper
  part, XInk below it over a substrate tap). The resistors sit against the plate straps so that
  ak and bk carry no wire across the slice; their other ends meet nbk.
- The switches are what sets the bits' weights, so every bit's switch is made of the same piece:
  a group of rows of 8 fingers with its own ak strap, bk strap and bottom-plate tabs, 1, 2, 4 and
  8 rows for bits 0 to 3, and 2 and 4 groups of 8 x 8 for bits 4 and 5, every other group
  mirrored so that neighbouring straps are one net's. The plate nodes' load then grows with the
  bit (longer rows had less row-end junction and strap per finger, and weighed bits 4 and 5 up:
  notes/bank-inj-layout.md). The drivers, whose load is only the gates, use rows of 8, 16 and 32
  fingers (8 rows for bits 3 to 5).
- Every MOS is drawn with 2 um fingers (the schematic's w/ng) in rows of 3 um pitch; a row's
  sources and drains are strapped by Metal2 bars over the active area and its gates by a poly bar
  with a contact on every finger under a Metal1/Metal2 bar; Metal3 straps beside each array collect
  the rows. Every array is at most 24 um tall, centred on the band.
- Metal4 runs along the band: vdd at +11.5 um, vss at -11.5 um, and in each slice gk at +3 um
  and nbk at -3 um.
- The reservoir XCr at the left end, between the spines' ends, in a column 26.0 um wide: one cmim of
  RES_W x RES_L (20 x 80 um, 2.4 pF at typical), its top plate (TopMetal1) on nw and its bottom
  plate (Metal5) on vss, centred on y = 0 so that it is its own mirror image about the band's
  middle and sees the outp and the outn spine alike (6 um of each). Its top plate reaches nw by a
  TopMetal1 tab on its right, two via stacks (TopVia1 to Metal4) at y = +-5 um and two Metal4 runs
  at those heights into the tie ring's left strip, also mirror images; its bottom plate reaches the
  vss rail by a Metal5 tab at the rail's height and a Via4 pair. The well's bias resistor XRw
  (rhigh, 0.5 x 30 um) stands upright between the reservoir and the injection block above the vdd
  rail: its lower end reaches the rail in Metal1, its upper end nw by a Metal3 run down to the
  upper Metal4 run. The column makes the cell 26 um
  wider than without the reservoir (299.66 um): the space above and below the injection block
  (about 20 x 26 um on each side, crossed by outp's and outn's TopMetal1 strips, which the switch's
  half turn puts at different x) holds about half of this capacitance.
- Injection block right of the reservoir, 27.0 um wide with its substrate guard ring (four
  abutting ptap1 strips on vss, y = +-17.08 um) around it: from the left, the PMOS switch XSW and
  its well ties XWp/XWn in their own NWell with an n-well tie ring around them (four abutting ntap1
  strips, 1 um wide, on nw: the ring and the well are the net nw, which XWp, XWn and the reservoir
  hold near the higher of outp and outn, and the ring keeps the driver's and the bank's substrate
  currents out of the well), a ptap1 strip on vss, and the driver inverter (XDIp, one row of 6
  fingers, in its own NWell with an ntap1 tie above it, its source strap and tie on nw; XDIn, one
  row of 12 fingers, over a ptap1 tie). nw reaches XDIp's source strap by a Metal4 run at y = 9.5
  um from the ring's right strip (over the substrate strip between them). The ring's and the
  driver's tie strips (nBuLay) are 3.3 um apart (NBL.c wants 3.2 um of p-well between those of two
  nets; both are nw now, and the spacing is kept), and the substrate strips on both sides of the
  ring are 1.3 um from it.
- The switch and its ties are drawn as their own image under a half turn about the switch's centre
  (x = the rows' middle, y = 0) with outp and outn exchanged: the lower half is the upper half drawn
  again turned by 180 degrees (sw_half under HALF_TURN), so every shape on outp has its twin on outn
  at the same distances from injb, nw, vdd and vss. outp's Metal3 strap on the rows' left runs up
  and outn's on their right runs down, each to a Metal3 to TopMetal1 via stack 14.5 um from the
  band's middle and a TopMetal1 strip of the same length to its spine; the gate bars reach a Metal3
  strap on each side, outside the outp and the outn strap, and injb joins both to the driver's
  output in Metal4 at y = 0, crossing outp and outn once each. XWp (source outp, gate outn; two
  fingers, the drain nw in the middle) sits above the rows with its drain strapped up to the ring's
  top strip, XWn (source outn, gate outp) is its image below them. Extracted (make extracted on the
  tree of commit 19a4ecb): injb to outp 3.847 fF and to outn 3.853 fF, nw to outp 3.735 fF and to
  outn 3.510 fF (XRw and its Metal3 run to nw lie in the upper half, beside the outp spine's end),
  and the switch's merged junctions equal on both (the drawn half turn's remainder is the injb
  rail's run to the driver and nw's run to XDIp, which have no image).
- The switch's rows for any finger count SW_NG, at most SW_ROW_NF a row (sw_rows): the fewest rows,
  as even as they go, in pairs mirrored about y = 0, and with an odd SW_NG one odd row on y = 0,
  which is its own image (an odd count has as many outp as outn diffusion columns; its gate bar runs
  both above and below it). Each row is centred on x, so a shorter row keeps equal Metal2 runs to
  the outp and the outn strap. 20 fingers, 5 a row (drawn): 5 / 5 / 5 / 5; 21 and 7: 7 / 7 / 7;
  17 and 6: 6 / 5 / 6.
- The fixed capacitor XCf (19.95 um square) at the right end in the band's height: its top plate
  rises to the outp spine in TopMetal1 and its bottom plate falls to the outn spine in Metal5.
- Ports are labelled on metal in the top cell: outp, outn on TopMetal1; bank5..bank0 on the first
  inverters' gate straps (Metal3); inj on the driver's gate strap (Metal3); vdd, vss on the Metal4
  rails.
"""
import os
import sys

PDK = os.environ.get("PDK_ROOT")
if not PDK:
    sys.exit("bank_inj.py: PDK_ROOT is not set")
KPY = os.path.join(PDK, "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path.insert(0, KPY)
sys.path.insert(0, os.path.join(KPY, "pycell4klayout-api", "source", "python"))

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev PCell library)

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/bank_inj.gds"

# ---- Sizes of the switch, its well ties and its driver: they must match circuits/bank_inj.sp ----
#   XSW outp injb outn nw sg13_lv_pmos w=40u l=0.13u ng=20
#   XWp nw outn outp nw sg13_lv_pmos w=4u l=0.13u ng=2
#   XWn nw outp outn nw sg13_lv_pmos w=4u l=0.13u ng=2
#   XDIp injb inj nw nw sg13_lv_pmos w=12u l=0.13u ng=6
#   XDIn injb inj vss vss sg13_lv_nmos w=24u l=0.13u ng=12
#   XCr nw vss cap_cmim w=20u l=80u
#   XRw nw vdd vss rhigh w=0.5u l=30u b=0
SW_W, SW_L, SW_NG = 40.0, 0.13, 20          # the switch XSW (outp to outn, gate injb, bulk nw)
SW_ROW_NF = 5                               # the most fingers in one of its rows (the rows:
                                            # sw_rows() below, for any SW_NG)
WT_W, WT_L, WT_NG = 4.0, 0.13, 2            # each well tie, XWp (nw to outp, gate outn) and XWn
                                            # (nw to outn, gate outp)
DIP_W, DIP_L, DIP_NG = 12.0, 0.13, 6        # the driver's PMOS XDIp (injb from inj, to nw, in a
                                            # well on nw)
DIN_W, DIN_L, DIN_NG = 24.0, 0.13, 12       # the driver's NMOS XDIn (injb from inj, to vss)
RES_W, RES_L = 20.0, 80.0                   # the reservoir XCr, cap_cmim (top plate nw, bottom
                                            # plate vss): its width (x) and length (y)
RW_L = 30.0                                 # the well's bias resistor XRw (rhigh, w 0.5 um, nw to
                                            # vdd): its length
FINGER_W, GATE_L = 2.0, 0.13                # what every row of this script is drawn for
SW_GAP = 0.5                                # with an even SW_NG (no middle row), the inner rows'
                                            # active areas lie this far above and below y = 0

for _name, _w, _l, _ng in (("XSW", SW_W, SW_L, SW_NG), ("XWp/XWn", WT_W, WT_L, WT_NG),
                           ("XDIp", DIP_W, DIP_L, DIP_NG), ("XDIn", DIN_W, DIN_L, DIN_NG)):
    if abs(_w / _ng - FINGER_W) > 1e-9 or abs(_l - GATE_L) > 1e-9:
        sys.exit(f"bank_inj.py: {_name} w={_w}u ng={_ng} l={_l}u: rows are drawn for {FINGER_W}u "
                 f"fingers of l={GATE_L}u only")


def sw_rows(ng, most):
    """The switch's rows for ng fingers, at most `most` a row: (middle, half). The switch is drawn
    as its own image under a half turn about its centre with outp and outn exchanged, so that the
    two nodes see the same wiring: the rows above y = 0 (half, from the middle outward) have their
    images below it. An odd ng needs one row of its own on y = 0 (middle: an odd count, which makes
    a row its own image, with gate bars on both sides); an even ng has none (middle = 0). The fewest
    rows, then lengths as even as they go (17 fingers, 6 a row: 6, 5, 6)."""
    if ng < 1 or most < 1:
        raise ValueError(f"sw_rows: {ng} fingers, {most} a row")
    rows = -(-ng // most)
    if rows % 2 != ng % 2:
        rows += 1
    while True:
        pairs = rows // 2
        middle = 0
        if ng % 2:
            middle = 2 * round((ng / rows - 1) / 2) + 1       # the odd count nearest the mean
            middle = max(1, min(middle, ng - 2 * pairs))      # every pair row keeps a finger
        rest = (ng - middle) // 2
        half = [rest // pairs + (1 if i < rest % pairs else 0) for i in range(pairs)]
        if max(half + [middle]) <= most:
            return middle, half
        rows += 2


SW_MIDDLE, SW_HALF = sw_rows(SW_NG, SW_ROW_NF)
if SW_MIDDLE + 2 * sum(SW_HALF) != SW_NG or (SW_MIDDLE and SW_MIDDLE % 2 == 0):
    sys.exit(f"bank_inj.py: sw_rows({SW_NG}, {SW_ROW_NF}) gave {SW_MIDDLE} and {SW_HALF}")

LY = db.Layout()
LY.dbu = 0.001
TOP = LY.create_cell("bank_inj")

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
          "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
          "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
          "TopVia1": (125, 0), "TopMetal1": (126, 0)}
LABEL = {"Metal3": (30, 25), "Metal4": (50, 25), "TopMetal1": (126, 25)}
L = {k: LY.layer(*v) for k, v in LAYERS.items()}

PITCH = 0.51   # finger pitch of the kit's MOS PCell (0.16 contact column, 0.13 gate, 2 x 0.11)
ROW = 3.0      # row pitch: 2 um active, 0.18 poly end cap, 0.34 gate bar, 0.3 to the next row
STRAP = 0.5    # Metal3 strap width
NM = 1000.0


# While HALF_TURN is a number c (um), every shape and PCell is drawn turned by 180 degrees about
# (c, 0): the switch's lower half is its upper half drawn again so.
HALF_TURN = None


def turned(x, y):
    return (x, y) if HALF_TURN is None else (2 * HALF_TURN - x, -y)


def box(layer, x1, y1, x2, y2):
    (x1, y1), (x2, y2) = turned(x1, y1), turned(x2, y2)
    TOP.shapes(L[layer]).insert(db.Box(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2))))


def grid(v):
    """um to database units on the kit's 5 nm drawing grid."""
    return 5 * round(v * NM / 5)


def hwire(layer, x1, x2, y, w=0.5):
    box(layer, x1, y - w / 2, x2, y + w / 2)


def vwire(layer, x, y1, y2, w=STRAP):
    box(layer, x - w / 2, y1, x + w / 2, y2)


STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3",
        ("Metal4", "Metal5"): "Via4"}


def via(lo, hi, x, y, nx=1, ny=1):
    """Vias (0.19 um, 0.22 apart) from metal lo up to metal hi at (x, y); pads 0.105 um over (M2.d area)."""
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
    """Metal5 to TopMetal1: n x n TopVia1 (0.42 um, 0.42 apart), Metal5 pad 0.1 and TopMetal1 0.42 over."""
    s = (n - 1) * 0.84 / 2
    box("Metal5", x - s - 0.31, y - s - 0.31, x + s + 0.31, y + s + 0.31)
    box("TopMetal1", x - s - 0.82, y - s - 0.82, x + s + 0.82, y + s + 0.82)
    for a in range(n):
        for b in range(n):
            cx, cy = x - s + a * 0.84, y - s + b * 0.84
            box("TopVia1", cx - 0.21, cy - 0.21, cx + 0.21, cy + 0.21)


def pcell(name, x, y, **params):
    cell = LY.create_cell(name, "SG13_dev", {k: v for k, v in params.items()})
    if cell is None:
        sys.exit(f"bank_inj.py: the kit has no PCell {name}")
    x, y = turned(x, y)
    rot = 0 if HALF_TURN is None else 2
    TOP.insert(db.CellInstArray(cell.cell_index(), db.Trans(rot, False, round(x * NM), round(y * NM))))
    return cell


def mos_array(kind, nf, x0, row_y, straps, both_gates=False):
    """rows x nf fingers of 2 um (one PCell a row) with the bottom-left of the first row's active area
    at (x0, row_y[0]); straps = {'S': x, 'D': x, 'G': x}: the Metal3 strap's centre for each terminal
    (or a list of centres), which the row's Metal2 bar reaches with a via. The gate bar (poly, contacts,
    Metal1 and Metal2) runs above the row, and with both_gates also below it. Returns the array's right
    edge."""
    width = PITCH * nf + 0.3
    for y0 in row_y:
        pcell(kind, x0, y0, w=f"{2 * nf}u", l="0.13u", ng=nf)
        for i in range(nf + 1):                      # sources on even columns, drains on odd ones
            cx = x0 + 0.15 + PITCH * i
            cy = y0 + (0.5 if i % 2 == 0 else 1.5)
            box("Metal1", cx - 0.145, cy - 0.145, cx + 0.145, cy + 0.145)
            box("Via1", cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
        gx = [x0 + 0.405 + PITCH * j for j in range(nf)]
        bars = [("G", 2.18)] + ([("G", -0.52)] if both_gates else [])
        for _, yb in bars:                           # poly bar 0.34 tall from yb
            box("GatPoly", gx[0] - 0.15, y0 + yb, gx[-1] + 0.15, y0 + yb + 0.34)
            box("Metal1", gx[0] - 0.2, y0 + yb + 0.04, gx[-1] + 0.2, y0 + yb + 0.30)
            for j, g in enumerate(gx):
                box("Cont", g - 0.08, y0 + yb + 0.09, g + 0.08, y0 + yb + 0.25)
                if j % 2 == 0 or j == nf - 1:
                    box("Via1", g - 0.095, y0 + yb + 0.075, g + 0.095, y0 + yb + 0.265)
        bands = [("S", (0.15, 0.85)), ("D", (1.15, 1.85))] + [("G", (yb + 0.02, yb + 0.32)) for _, yb in bars]
        for term, (ylo, yhi) in bands:
            xs = straps[term] if isinstance(straps[term], (list, tuple)) else [straps[term]]
            box("Metal2", min(x0, min(xs) - 0.25), y0 + ylo, max(x0 + width, max(xs) + 0.25), y0 + yhi)
            for sx in xs:
                box("Via2", sx - 0.095, y0 + (ylo + yhi) / 2 - 0.095, sx + 0.095, y0 + (ylo + yhi) / 2 + 0.095)
    return x0 + width


def rows_centred(rows):
    return [-1.5 * rows + 0.33 + ROW * r for r in range(rows)]


def tap(kind, x, y1, y2, rail_y):
    """A substrate (ptap1) or NWell (ntap1, 1 um wide for NBL.a) tap strip from y1 to y2, tied to the
    Metal4 rail at rail_y by a via stack."""
    w = 0.78 if kind == "ptap1" else 1.0
    pcell(kind, x, y1, w=f"{w}u", l=f"{y2 - y1:.3f}u")
    via("Metal1", "Metal4", x + w / 2, rail_y)
    return x + w


def label(layer, text, x, y):
    x, y = turned(x, y)
    TOP.shapes(LY.layer(*LABEL[layer])).insert(db.Text(text, db.Trans(round(x * NM), round(y * NM))))


Y_VDD, Y_VSS, Y_G, Y_NB, Y_AK, Y_BK = 11.5, -11.5, 3.0, -3.0, 14.0, -14.0
Y_BAND = 12.0          # every driver strap runs from -Y_BAND to +Y_BAND
Y_PLATE = 16.5         # MIM edge nearest the band, both rows
Y_SPINE = 46.0         # inner edge of the TopMetal1 spines
SPINE_W = 3.0


def plate_strips(x1, x2, y_from, y_to):
    """TopMetal1 strips (3 um wide, 8 um pitch) from a plate's top plate to its spine."""
    n = max(1, int((x2 - x1 - 3.0) // 8.0) + 1)
    step = (x2 - x1 - 3.0) / (n - 1) if n > 1 else 0.0
    for i in range(n):
        xs = x1 + i * step
        box("TopMetal1", xs, y_from, xs + 3.0, y_to)


def plates(px, w, h):
    """The bit's two plates, mirror images: XCa (outp over ak) above, XCb (outn over bk) below."""
    pcell("cmim", px, Y_PLATE, w=f"{w}u", l=f"{h}u")
    pcell("cmim", px, -Y_PLATE - h, w=f"{w}u", l=f"{h}u")
    plate_strips(px + 0.35, px + w - 0.35, Y_PLATE + h - 1.0, Y_SPINE + 0.5)
    plate_strips(px + 0.35, px + w - 0.35, -Y_SPINE - 0.5, -Y_PLATE - h + 1.0)


def bit_slice(k, xs):
    """Bit k from x = xs; returns the slice's right edge."""
    nf_row = 8 if k <= 3 else 8 * 2 ** (k - 3)      # the drivers: rows of 8, 16, 32 fingers
    nfn_row = nf_row // 4
    ry = rows_centred(min(8, 2 ** k))
    ryn = ry
    xra = xs + 0.3                                   # XRa, left of the ak strap
    # the switch: groups of (ak strap, array of rows of 8 fingers, bk strap), one group for bits 0 to
    # 3 (1, 2, 4, 8 rows) and 2 and 4 groups of 8 x 8 for bits 4 and 5
    groups = 2 ** max(0, k - 3)
    sw_w = PITCH * 8 + 0.3
    # (every other group mirrored, so that neighbouring straps of two groups are one net's)
    lefts = [xra + 1.5 + g * (sw_w + 2.4) for g in range(groups)]
    xds = [x if g % 2 == 0 else x + sw_w + 1.4 for g, x in enumerate(lefts)]
    xsbs = [x + sw_w + 1.4 if g % 2 == 0 else x for g, x in enumerate(lefts)]
    xd, xsb = xds[0], xsbs[-1]
    xrb = lefts[-1] + sw_w + 2.1                     # XRb, right of the last group's strap
    xg = xrb + 1.5                                   # gk strap
    sw_ry = rows_centred(min(8, 2 ** k))
    for x_d, x_s, x_l in zip(xds, xsbs, lefts):
        mos_array("nmos", 8, x_l + 0.7, sw_ry, {"D": x_d, "S": x_s, "G": xg})
        vwire("Metal3", x_d, sw_ry[0], Y_AK + 0.5)
        vwire("Metal3", x_s, Y_BK - 0.5, sw_ry[-1] + 2.0)
    vwire("Metal3", xg, -Y_BAND, Y_BAND)
    # ptap between the switch and the NMOS driver
    xt = xg + 0.75
    xt_end = tap("ptap1", xt, -Y_BAND, Y_BAND, Y_VSS)
    # NMOS driver: drain gk, gate nbk, source vss
    x_dn = xt_end + 1.0
    dn_w = PITCH * nfn_row + 0.3
    s_dn = {"D": x_dn + dn_w + 0.7, "G": x_dn + dn_w + 1.7, "S": x_dn + dn_w + 2.7}
    mos_array("nmos", nfn_row, x_dn, ryn, s_dn)
    # PMOS driver in its NWell: drain gk, gate nbk, source vdd
    x_dp = s_dn["S"] + 2.2
    tap("ntap1", x_dp - 1.7, -Y_BAND, Y_BAND, Y_VDD)
    dp_w = PITCH * nf_row + 0.3
    s_dp = {"D": x_dp + dp_w + 0.7, "G": x_dp + dp_w + 1.7, "S": x_dp + dp_w + 2.7}
    mos_array("pmos", nf_row, x_dp, ry, s_dp)
    xnt = s_dp["S"] + 0.75
    xnt_end = tap("ntap1", xnt, -Y_BAND, Y_BAND, Y_VDD)
    # first inverter: XIp (4u, 2 fingers) above, XIn (2u, 1 finger) below; shared nbk and bank straps
    x_i = xnt_end + 0.9
    s_ip = {"D": x_i + PITCH * 2 + 0.3 + 0.7, "G": x_i + PITCH * 2 + 0.3 + 1.7,
            "S": x_i + PITCH * 2 + 0.3 + 2.7}
    mos_array("pmos", 2, x_i, [5.0], s_ip)
    mos_array("nmos", 1, x_i, [-8.0], s_ip)
    box("NWell", x_dp - 2.0, -Y_BAND - 0.4, xnt_end + 0.4, Y_BAND + 0.4)
    box("NWell", xnt, 4.0, x_i + PITCH * 2 + 0.3 + 0.5, Y_BAND + 0.4)
    box("pSD", x_dp - 0.3, ry[0] - 0.3, x_dp + dp_w + 0.3, ry[-1] + 2.6)
    box("pSD", x_i - 0.3, 4.7, x_i + PITCH * 2 + 0.6, 7.6)
    vwire("Metal3", s_ip["D"], -8.0, 7.8)
    vwire("Metal3", s_ip["G"], -8.0, 7.8)
    vwire("Metal3", s_ip["S"], 5.0, Y_BAND)
    vwire("Metal3", s_ip["S"], -Y_BAND, -6.0)
    label("Metal3", f"bank{k}", s_ip["G"], 0.0)
    # a substrate tap under XIn (LU.b), on XIn's source strap
    pcell("ptap1", x_i, -11.0, w=f"{s_ip['S'] + 0.5 - x_i:.3f}u", l="0.78u")
    via("Metal1", "Metal3", s_ip["S"], -10.61)
    for s in (s_dn, s_dp):
        for t in "DGS":
            vwire("Metal3", s[t], -Y_BAND, Y_BAND)
    # rppd beside the straps: XRa from ak (top end at Y_AK) to nbk, XRb from bk (bottom end at Y_BK)
    pcell("rppd", xra, Y_AK - 20.28, w="0.5u", l="20u", b=0)
    pcell("rppd", xrb, Y_BK + 0.28, w="0.5u", l="20u", b=0)
    via("Metal1", "Metal4", xra + 0.25, Y_AK)
    via("Metal1", "Metal4", xrb + 0.25, Y_BK)
    via("Metal1", "Metal3", xra + 0.25, Y_AK - 20.56)
    via("Metal1", "Metal3", xrb + 0.25, Y_BK + 20.56)
    vwire("Metal3", xra + 0.25, Y_AK - 20.56, Y_NB)
    vwire("Metal3", xrb + 0.25, Y_NB, Y_BK + 20.56)
    # Metal4: ak and bk to the resistors beside them, gk and nbk across the slice
    hwire("Metal4", xra + 0.05, max(xds) + 0.45, Y_AK, 0.9)
    hwire("Metal4", min(xsbs) - 0.45, xrb + 0.45, Y_BK, 0.9)
    hwire("Metal4", xg - 0.3, s_dp["D"] + 0.3, Y_G)
    for x in (xg, s_dn["D"], s_dp["D"]):
        via("Metal3", "Metal4", x, Y_G)
    hwire("Metal4", xra + 0.05, s_ip["D"] + 0.3, Y_NB)
    for x in (s_dn["G"], s_dp["G"], s_ip["D"], xra + 0.25, xrb + 0.25):
        via("Metal3", "Metal4", x, Y_NB)
    via("Metal3", "Metal4", s_dn["S"], Y_VSS)
    via("Metal3", "Metal4", s_dp["S"], Y_VDD)
    via("Metal3", "Metal4", s_ip["S"], Y_VDD)
    via("Metal3", "Metal4", s_ip["S"], Y_VSS)
    # the plates: Metal5 tabs from both bottom plates to the switch's straps
    w, h = [(7, 7), (14, 7), (14, 14), (28, 14), (28, 28), (56, 28)][k]
    px = xd - 0.5
    plates(px, w, h)
    for x_d, x_s in zip(xds, xsbs):
        via("Metal3", "Metal4", x_d, Y_AK)
        via("Metal3", "Metal4", x_s, Y_BK)
        via("Metal4", "Metal5", x_d, Y_AK, 2, 2)
        via("Metal4", "Metal5", x_s, Y_BK, 2, 2)
        box("Metal5", x_d - 0.5, Y_AK - 0.5, x_d + 0.5, Y_PLATE)
        box("Metal5", x_s - 0.5, -Y_PLATE, x_s + 0.5, Y_BK + 0.5)
    return max(s_ip["S"] + 1.5, px + w + 2.0)


def sw_half(cx, rows_y, xp_, xn_, gl, gr, y_top, r_in, y_end):
    """The switch's upper half (drawn a second time turned by 180 degrees about (cx, 0) for the lower
    half, where every outp shape here stands for outn and the reverse): its rows above y = 0, the
    well tie XWp above them, the straps from y = 0 up, and outp's via stack and TopMetal1 strip to
    its spine."""
    for r, (nf, y0) in enumerate(zip(SW_HALF, rows_y)):
        # every other row with its diffusions exchanged, the row next to the middle one (or to the
        # lower half's first row) with outp as drain
        d, s = (xp_, xn_) if r % 2 == 0 else (xn_, xp_)
        mos_array("pmos", nf, cx - (PITCH * nf + 0.3) / 2, [y0], {"D": d, "S": s, "G": [gl, gr]})
    # XWp: source outp, gate outn, drain nw, up to the well's tie ring at its top strip
    y_wt = rows_y[-1] + ROW if rows_y else (2.0 if SW_MIDDLE else SW_GAP)
    mos_array("pmos", WT_NG, cx - (PITCH * WT_NG + 0.3) / 2, [y_wt], {"S": xp_, "D": cx, "G": xn_})
    vwire("Metal3", cx, y_wt + 1.25, r_in + 0.5)
    via("Metal1", "Metal3", cx, r_in + 0.5)
    # the straps from y = 0 up (their images continue them down): the gate straps to the last
    # row's gate bar, outn to XWp's gate, outp to its via stack
    for x in (gl, gr):
        vwire("Metal3", x, -0.25, y_top)
    vwire("Metal3", xn_, -0.25, y_wt + 2.5)
    vwire("Metal3", xp_, -0.25, y_end)
    via("Metal3", "Metal5", xp_, y_end, 2, 2)
    top_via(xp_, y_end)
    box("TopMetal1", xp_ - 1.5, y_end, xp_ + 1.5, Y_SPINE + 0.5)
    return y_wt + 2.6


TIE_GAP = 1.3    # from the switch's tie ring to the substrate ties on its left and right
Y_NWD = 9.5      # the Metal4 run of nw from the ring to XDIp's source (and its well tie)
Y_NWR = 5.0      # the reservoir's two Metal4 runs of nw to the ring, at +-Y_NWR


def tap_margin(length):
    """How far in from a tap strip's ends the ntap1 and ptap1 PCells put their first contact (0.16 um
    contacts at 0.34 um pitch, as many as fit 0.08 um from the ends, centred)."""
    n = int((length + 0.02 + 1e-9) // 0.34)
    return (length + 0.18 - 0.34 * n) / 2


def ring_left(x0):
    """The outer left edge of the switch's tie ring in an injection block drawn from x0: the guard
    strip (0.78 um from x0 - 1.6) and TIE_GAP."""
    return x0 - 1.6 + 0.78 + TIE_GAP


def injection(x0):
    """The switch XSW and its well ties XWp/XWn in their NWell ring, a substrate tap, and the driver
    XDIp/XDIn, inside a substrate guard ring; returns the block's right edge."""
    global HALF_TURN
    aw = PITCH * max(SW_HALF + [SW_MIDDLE, WT_NG]) + 0.3   # the widest row
    # x from the left: guard strip, ring strip, gate strap, outp strap, rows, outn strap, gate
    # strap, ring strip: the same distances on the outp and the outn side
    # (the ring's top and bottom strips, 4.8 um + aw + 2 pad long, padded so that the ntap1 PCell's
    # contacts end at least 0.12 um in from the strips' ends, 0.2 um from the side strips' contacts:
    # Cnt.b, M1.b)
    pad = 0.0
    while tap_margin(4.8 + aw + 2 * pad) < 0.12:
        pad += 0.005
    xl = x0 - 1.6
    xa = ring_left(x0)                            # the ring's outer left edge
    gl = xa + 1.0 + 0.7 + pad
    xp_ = gl + 1.0                               # outp strap
    xsw = xp_ + 0.7
    cx = xsw + aw / 2                            # the switch's centre (x), on y = 0
    xn_ = xsw + aw + 0.7                          # outn strap
    gr = xn_ + 1.0
    xb = gr + 0.7 + pad + 1.0                     # the ring's outer right edge
    base = 2.0 if SW_MIDDLE else SW_GAP           # the first row above y = 0
    rows_y = [base + ROW * r for r in range(len(SW_HALF))]
    y_top = (rows_y[-1] if rows_y else -1.0) + 2.5  # the last row's gate bar (Metal2 top)
    y_hi = (rows_y[-1] + ROW if rows_y else base) + 2.6   # XWp's gate bar, the half's top
    r_in, r_out = y_hi + 1.1, y_hi + 2.1          # the ring's inner and outer edge, +-y
    y_end = 14.5                                  # outp's and outn's via stacks, +-y
    # the middle row (odd ng), its own image: outp as source, outn as drain, gate bars on both sides
    if SW_MIDDLE:
        mos_array("pmos", SW_MIDDLE, cx - (PITCH * SW_MIDDLE + 0.3) / 2, [-1.0],
                  {"S": xp_, "D": xn_, "G": [gl, gr]}, both_gates=True)
    for turn in (None, cx):
        HALF_TURN = turn
        sw_half(cx, rows_y, xp_, xn_, gl, gr, y_top, r_in, y_end)
    HALF_TURN = None
    box("pSD", xsw - 0.3, -y_hi, xsw + aw + 0.3, y_hi)
    # the n-well tie ring (four abutting ntap1 strips, 1 um wide for NBL.a) on nw, and the well
    # under it all
    pcell("ntap1", xa, -r_out, w="1.0u", l=f"{2 * r_out:.3f}u")
    pcell("ntap1", xb - 1.0, -r_out, w="1.0u", l=f"{2 * r_out:.3f}u")
    pcell("ntap1", xa + 1.0, r_in, w=f"{xb - xa - 2.0:.3f}u", l="1.0u")
    pcell("ntap1", xa + 1.0, -r_out, w=f"{xb - xa - 2.0:.3f}u", l="1.0u")
    box("NWell", xa, -r_out, xb, r_out)
    # a substrate tap strip on vss between the switch's well and the driver
    xt1 = tap("ptap1", xb + TIE_GAP, -Y_BAND, Y_BAND, Y_VSS)
    # the driver: XDIp (one row) above, XDIn (one row) below; injb strap on the switch's side (its
    # well, on vdd, at least 3.2 um of p-well from the switch's ring on nw: NBL.c)
    xdd = xt1 + TIE_GAP
    x_dr = xdd + 0.7
    dw = PITCH * max(DIP_NG, DIN_NG) + 0.3
    xdg, xds = x_dr + dw + 0.7, x_dr + dw + 1.7
    y_p, y_n = 3.5, -6.0
    mos_array("pmos", DIP_NG, x_dr, [y_p], {"D": xdd, "G": xdg, "S": xds})
    mos_array("nmos", DIN_NG, x_dr, [y_n], {"D": xdd, "G": xdg, "S": xds})
    for x in (xdd, xdg):
        vwire("Metal3", x, y_n, y_p + 2.6)
    vwire("Metal3", xds, y_p, Y_NWD + 0.5)        # XDIp's source to nw (below)
    vwire("Metal3", xds, -Y_BAND, y_n + 2.0)      # XDIn's source to vss
    via("Metal3", "Metal4", xds, Y_VSS)
    # nw from the tie ring's right strip to XDIp's source strap, in Metal4 above the driver's row
    hwire("Metal4", xb - 0.5, xds, Y_NWD)
    via("Metal1", "Metal4", xb - 0.5, Y_NWD)
    via("Metal3", "Metal4", xds, Y_NWD)
    label("Metal3", "inj", xdg, 0.0)
    # XDIp's well with its tie above it; XDIn's substrate tap below it, both on the source strap
    pcell("ntap1", x_dr - 0.3, 7.0, w=f"{xds + 0.5 - x_dr + 0.3:.3f}u", l="1.0u")
    box("NWell", x_dr - 0.6, y_p - 0.5, xds + 0.8, 8.3)
    via("Metal1", "Metal3", xds, 7.5)
    pcell("ptap1", x_dr - 0.3, -8.5, w=f"{xds + 0.5 - x_dr + 0.3:.3f}u", l="0.78u")
    via("Metal1", "Metal3", xds, -8.11)
    # injb: Metal4 from the switch's gate straps (both sides) to the driver's output
    hwire("Metal4", gl - 0.3, xdd + 0.3, 0.0)
    for x in (gl, gr, xdd):
        via("Metal3", "Metal4", x, 0.0)
    # a substrate guard ring around the block (four abutting ptap1 strips, on vss): it holds the
    # substrate at vss around the switch's well, against the driver's edges and the bank's drivers
    xt = xds + 1.3
    g_in, g_out = 16.3, 17.08
    pcell("ptap1", xl, -g_out, w="0.78u", l=f"{2 * g_out:.3f}u")
    pcell("ptap1", xl + 0.78, g_in, w=f"{xt - xl - 0.78:.3f}u", l="0.78u")
    pcell("ptap1", xl + 0.78, -g_out, w=f"{xt - xl - 0.78:.3f}u", l="0.78u")
    return tap("ptap1", xt, -g_out, g_out, Y_VSS) + 1.5


def reservoir(x0, x_ring):
    """XCr (top plate TopMetal1 on nw, bottom plate Metal5 on vss) from x = x0, centred on y = 0 so
    that it is its own mirror image about the band's middle (the same to the outp and the outn
    spine); its top plate reaches nw through a TopMetal1 tab on its right, two via stacks down to
    Metal4 at y = +-Y_NWR and two Metal4 runs to the ring's left strip (x_ring, its centre); its
    bottom plate reaches the vss rail through a Metal5 tab. Returns the via stacks' right edge."""
    xm = x0 + 0.6                                 # the MIM's left edge (Metal5 0.6 um beyond it)
    pcell("cmim", xm, -RES_L / 2, w=f"{RES_W}u", l=f"{RES_L}u")
    xr = xm + RES_W                               # the MIM's right edge
    xv = xr + 2.6                                 # the via stacks (Metal5 pads 2 um from the plate)
    box("TopMetal1", xr - 2.0, -Y_NWR - 1.5, xv + 1.5, Y_NWR + 1.5)
    for y in (Y_NWR, -Y_NWR):
        top_via(xv, y)
        via("Metal4", "Metal5", xv, y, 2, 2)
        hwire("Metal4", xv, x_ring, y)
        via("Metal1", "Metal4", x_ring, y)
    box("Metal5", xr, Y_VSS - 0.5, xv + 0.5, Y_VSS + 0.5)
    via("Metal4", "Metal5", xv, Y_VSS, 2, 1)
    # XRw, upright between the reservoir and the injection block above the vdd rail: its lower end
    # down to the rail in Metal1, its upper end to nw by a Metal3 run down to the upper nw run
    xw, yw = xr + 1.6, Y_VDD + 1.5                # the resistor's lower left corner (its body)
    pcell("rhigh", xw, yw, w="0.5u", l=f"{RW_L}u", b=0)
    box("Metal1", xw + 0.03, Y_VDD - 0.2, xw + 0.47, yw - 0.15)
    via("Metal1", "Metal4", xw + 0.25, Y_VDD)
    x3 = xv + 0.5
    box("Metal1", xw + 0.03, yw + RW_L + 0.15, x3 + 0.2, yw + RW_L + 0.41)
    via("Metal1", "Metal3", x3, yw + RW_L + 0.28)
    vwire("Metal3", x3, Y_NWR, yw + RW_L + 0.28)
    via("Metal3", "Metal4", x3, Y_NWR)
    return xv + 1.5


def fixed_cap(x0):
    """XCf across outp (top plate, up to the spine in TopMetal1) and outn (bottom plate, down in Metal5)."""
    s = 19.95
    pcell("cmim", x0, -s / 2, w=f"{s}u", l=f"{s}u")
    plate_strips(x0 + 0.525, x0 + s - 0.525, s / 2 - 1.0, Y_SPINE + 0.5)
    ylo = -Y_SPINE - SPINE_W / 2
    box("Metal5", x0 + 2.0, ylo - 1.0, x0 + s - 2.0, -s / 2)
    for i in range(4):
        top_via(x0 + 4.0 + i * 4.0, ylo)
    return x0 + s + 0.6


RES_COL = 26.0   # the reservoir's column, left of the injection block


def main():
    x_left = -3.0 - RES_COL
    x_inj = -1.0                                  # the injection block from here (its guard ring
                                                  # from x_inj - 1.6)
    if reservoir(x_left + 1.0, ring_left(x_inj) + 0.5) > x_inj - 2.1:
        sys.exit("bank_inj.py: the reservoir's column reaches the injection block")
    x = injection(x_inj)
    for k in (5, 4, 3, 2, 1, 0):
        x = bit_slice(k, x)
    rail_end = x
    x = fixed_cap(x + 1.0)
    hwire("Metal4", x_left, rail_end, Y_VDD, 0.8)
    hwire("Metal4", x_left, rail_end, Y_VSS, 0.8)
    label("Metal4", "vdd", x_left + 0.5, Y_VDD)
    label("Metal4", "vss", x_left + 0.5, Y_VSS)
    box("TopMetal1", x_left, Y_SPINE, x, Y_SPINE + SPINE_W)
    box("TopMetal1", x_left, -Y_SPINE - SPINE_W, x, -Y_SPINE)
    label("TopMetal1", "outp", x_left + 1.0, Y_SPINE + SPINE_W / 2)
    label("TopMetal1", "outn", x_left + 1.0, -Y_SPINE - SPINE_W / 2)
    os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
    LY.write(OUT)
    bb = TOP.dbbox()
    print(f"bank_inj: {bb.width():.2f} x {bb.height():.2f} um, {bb.width() * bb.height():.0f} um2 -> {OUT}")


main()
