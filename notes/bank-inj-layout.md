# bank_inj's layout: what the checks found, and why the switches are drawn in groups

layout/bank_inj.py draws the cell with the kit's PCells (SG13_dev: nmos, pmos, cmim, rppd, ntap1,
ptap1) and its own straps and vias. Each item: what was seen, its cause, its fix. The sections up to
"Extraction that read its own output" are of the cell with the NMOS injection pair and its tail; the
last section is the PMOS injection switch drawn in their place.

## DRC (the kit's KLayout deck, `signoff run signoff/bank_inj.toml --only drc,lvs`)

The first GDS matched its schematic at once and failed six DRC rules:

- Cnt.g (230): the last gate contact of every row stood 15 nm out of the poly bar, which ended at
  the last finger's edge. Fix: the poly bar runs 0.15 um past the first and last fingers' centres.
- V1.c1 (224) and M1.d (6): the Metal1 bar over the gate contacts ended 0.035 um past the last
  Via1, less than the 0.05 um endcap, and on a one-finger device (XInk) it was only 0.26 x 0.26 um
  (0.068 um2, under 0.09). Fix: the bar runs 0.2 um past the outer contacts.
- LU.a (8): the PMOS drivers of bit 5 (rows of 32 fingers, 16.6 um) had their NWell tap on one side
  only, just over 20 um from the far fingers. Fix: a tap on each side.
- LU.b (1): the first inverter's NMOS (XInk) had no substrate tap within 20 um. Fix: a ptap1 under
  each XInk, on its source strap.
- topmetal1_drw_Offgrid (32): the plates' TopMetal1 strips were spaced by a width / count that is
  no multiple of 5 nm. Fix: every coordinate is snapped to the 5 nm drawing grid.

Later, M4.b (4): the 2 x 2 via pads of two neighbouring straps of one net, 1.0 um apart, left a
0.19 um notch. Fix: one Metal4 bar 0.9 um tall over the pads.

The kit traps of `signoff help drawn` did not bite here: every finger is 2 um (a multiple of 10 nm),
the rppd PCell's default b = 0 is kept (and given), the MIM's top plate (TopMetal1) is outp or outn
and comes first in the schematic, the rppd PCell draws EXTBlock itself in the GDS (no Magic .mag is
involved), and each ntap1 is 1 um wide (NBL.a).

## The step error of the first layout

The first clean layout (commit 5382ae4: every switch in rows of 8, 16 or 32 fingers with one drain
and one source strap, the rppd at the slice's far end) gave bank.dnl_lsb 0.253 at typical on its
extraction (`signoff sim signoff/bank_inj.toml bank --corner typical`; 0.026 on the schematic), at the step from code 31 to 32. Each bit's
weight, C(2^k) - C(0) in mean steps, was 0.957 / 0.983 / 0.992 / 0.996 / 1.001 / 1.004 for bits 0
to 5. Cause: a bit's capacitance falls as its plate nodes' capacitance to ground (and across the
switch) grows, and that load did not scale with the bit: a fixed part (the plate-end resistor's
Metal4 run across the slice, about 20 um) weighed most on bit 0, and bits 4 and 5, with longer
rows, had less junction area at row ends and less strap per finger than bits 0 to 3.

- The rppd moved beside the switch's straps (XRa left of the ak strap, XRb right of the bk strap):
  0.178 at typical, 0.169 to 0.189 over the corners (commit deb372f's sign-off run; bit weights
  0.975 / 0.991 / 0.995 / 0.996 / 1.001 / 1.003).
- Bits 4 and 5 drawn as 2 and 4 groups of 8 rows x 8 fingers, each with its own ak and bk straps
  and bottom-plate tabs, like bit 3's: 0.071 at typical (a working tree between deb372f and
  b76f485, not committed; the same bench), with neighbouring groups' ak and bk straps 1 um apart
  coupling ak to bk. Every other group mirrored, so that neighbouring straps are one net's: 0.040 /
  0.036 / 0.046 at typical / slow / fast (`signoff run signoff/bank_inj.toml -j 2` at commit b76f485;
  the same to three digits after the guard ring, commit addaea4),
  bit weights 0.981 / 0.996 / 1.001 / 1.002 / 1.000 / 1.000. What is left is mostly bit 0's fixed
  share of strap, tab and resistor.

## Extraction that read its own output

With `extracted = "build/layout/bank_inj_merged.spice"` in signoff/bank_inj.toml, `signoff extract`
copies that view to build/extracted/bank_inj.spice instead of running Magic, so `make extracted`
merged its own previous output: a changed layout kept the old netlist (seen as bank figures equal to
the digit after a layout change). Fix: the view is a [vars] entry, and `make extracted` runs
`signoff extract -D extracted_view= ...`, which extracts with Magic.

## The injection switch in place of the NMOS pair

The injection pair and its tail (XJp, XJn 200u, XJt 112u) gave way to a PMOS switch from outp to
outn, XSW (provisional 40u/0.13u, ng=20, bulk vdd), and its driver inverter XDIp/XDIn (16u and 8u,
input inj, output injb), the sizes named at the script's top. The block: XSW in its own NWell inside
an n-well tie ring on vdd, a substrate tap strip, the driver, and the substrate guard ring around
them all (the floorplan and its reasons: the script's header). The first GDS passed DRC and LVS at
once (`signoff run signoff/bank_inj.toml --only drc,lvs -j 2`). `make extracted` merges the 20
switch fingers into one device (m=20, the same junction sizes on outp and outn: 0.44 um2 a finger,
none wider, since the rows have an odd number of fingers) and the driver into m=8 and m=4;
tests/test_merge_fingers.py has a case of this shape (PMOS fingers, every other one source-for-drain,
bulk vdd).

injb's extracted coupling to outp and to outn, in fF, for the orders of the switch's rows tried (P: a
row with outp as drain, N: outn as drain; bottom row first; outp's strap from the bottom row to its
via stack and outn's from its via stack to the top row's drain bar, unless said):

| rows | injb-outp | injb-outn |
|------|-----------|-----------|
| PNPN | 3.806 | 3.493 |
| NPNP | 3.590 | 3.709 |
| PNNP | 3.822 | 3.477 |
| NPPN | 3.574 | 3.725 |
| NPNP, outp, outn and gate straps mirror images about y = 0 | 3.607 | 3.807 |
| PNPN, the same straps | 3.822 | 3.592 |

With four rows the gate bars have four neighbours below (their own row's drain bar) and three above
(the next row's source bar), so no order of the rows balances them; NPNP with the plain straps has
the least difference (0.12 fF, against about 3.6 fF each) and is drawn.

Figures of the drawn switch (`signoff run signoff/bank_inj.toml -j 2`, SIGNOFF PASS, at commit
8f166e2, and before it on the same drawing with older comments, with the same figures; the fault run
caught the planted missing Via4 by lvs): cell 296.72 x 98.00 um (29079 um2; the pair's cell was
294.3 x 98.0), 1309 fF of wiring capacitance (1438 with the pair), bank.dnl_lsb 0.040 / 0.036 /
0.046 at typical / slow / fast (the same to three digits as with the pair), mean step 29.99 / 33.44
/ 26.53 fF, C(0) 1095.60 / 1169.21 / 1022.08 fF and C(63) 2984.84 / 3275.99 / 2693.59 fF. C(0) at
typical is 63.8 fF less than with the pair (1159.40 fF): the off switch and its straps load the tank
less than the pair's 400u of drain and its straps did, so the tank runs higher at a given code
unless XCf or the bank takes that back; the tuning bench was not rerun on this layout.

## The switch in its own well, drawn as its own half-turn image

The switch's schematic then gave XSW 34u/0.13u (ng=17) with its bulk on its own net nw, two well
ties XWp and XWn (2u each, nw to outp with gate outn and nw to outn with gate outp: the well follows
the higher tank node, so the switch's p+ junctions are never forward biased), and the driver
XDIp/XDIn 20u and 10u; the switch's next sizes (its branch's commit bfc85d5, from its pull bench)
are XSW 42u (ng=21) and the driver 24u/12u (ng=12 and 6), which are drawn. Neither 17 nor 21
fingers is a whole number of rows of 5, and the four rows of the cell above left injb closer to
outn than to outp (3.59 against 3.71 fF) whatever their order.

- Floorplan: the switch and its ties are drawn as their own image under a half turn about the
  switch's centre, with outp and outn exchanged (the script's sw_half, drawn twice, the second time
  turned by 180 degrees). An odd finger count gets one odd row on y = 0 (an odd row is its own image
  when its gate bar runs on both sides of it), the rest in pairs of rows mirrored above and below;
  the rows are centred on x so that a shorter row has equal Metal2 runs to the outp and the outn
  strap. 21 fingers at most 7 a row: 7 / 7 / 7 (17 at most 6: 6 / 5 / 6). XWp sits above the rows,
  its drain strapped up to the ring's top strip; XWn is its image below. The tie ring is on nw and
  no longer reaches the vdd rail. A geometric XOR of the ring's inside against its half-turn image
  leaves only injb's Metal4 run to the driver and the kit PCell's Substrate marker of the middle
  row. The rows for 20 fingers at most 5 (5 / 5 / 5 / 5, no middle row), 21 at most 5 (4 / 4 / 5 /
  4 / 4) and 1 were drawn once each and are DRC clean (`signoff run signoff/bank_inj.toml --only
  drc`, the script's sizes edited in a copy); LVS was not run on them (the schematic has 21).
- DRC on the first GDS (17 fingers, `signoff run signoff/bank_inj.toml --only drc,lvs -j 2`; LVS
  matched at once): NBL.c (1), the switch's ring (now nw) and the driver's well tie (vdd) 2.70 um
  apart at their nBuLay, under the 3.2 um of p-well that those of two nets need (they were one net
  before). Fix: the substrate strips on both sides of the ring 1.3 um from it instead of 1.0, and
  the driver 1.3 um from its strip: 3.30 um. Cnt.b (12) and M1.b (4) at the ring's four corners:
  the ntap1 PCell centres as many contacts as fit 0.08 um in from a strip's ends, so how far the
  top and bottom strips' first contacts sit from the side strips' depends on their length; at 8.16
  um it was 0.09 um, 0.17 um from the side strips' contacts. Fix: the strips padded (the same on
  both sides) until that margin is at least 0.12 um (the script's tap_margin); then DRC was clean.
- Figures with 17 fingers (commit fb2bcfe, `signoff run signoff/bank_inj.toml -j 2`, SIGNOFF PASS):
  299.21 x 98.00 um, 1312 fF of wiring, bank.dnl_lsb 0.039746 / 0.035557 / 0.045911 at typical /
  slow / fast, C(0) 1095.59 fF at typical; injb 3.724 fF to outp and 3.745 fF to outn.
- Figures with 21 fingers and the driver 24u/12u (`signoff run signoff/bank_inj.toml -j 2`, SIGNOFF
  PASS; the fault run caught the planted missing Via4 by lvs): cell 300.68 x 98.00 um (29467 um2;
  296.72 x 98.00 with the provisional 20 fingers), 1317 fF of wiring capacitance (1309 then),
  bank.dnl_lsb 0.039751 / 0.035557 / 0.045911 at typical / slow / fast (worst steps 39 to 40, 23 to
  24 and 7 to 8), mean step 29.99 / 33.44 / 26.53 fF, C(0) 1099.46 / 1173.06 / 1025.97 fF, C(63)
  2988.70 / 3279.84 / 2697.48 fF: C(0) 3.9 fF above the provisional 20 fingers' (1095.60 fF at
  typical; 1095.59 fF with 17 fingers and the ties), the wider switch's load on the tank. Extracted (make extracted, merged:
  1193 fingers as 35 devices): XSW as one device of m=21 with the same junctions on outp and outn
  (a finger's mean: ad = as = 0.423 um2, pd = ps = 2.71 um), XWp and XWn as two devices of
  m=1 with the same junctions, XDIp m=12 and XDIn m=6; injb couples 4.179 fF to outp and 4.201 fF
  to outn, nw 2.193 fF to each, outp to outn 9.34 fF in all.
