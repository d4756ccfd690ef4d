# bank_inj's header: figures not rerun after the gate drivers

bank_inj got its switches' gate drivers in commit a2f6354 (its first inverters resized in 6b627a1;
notes/loop-bank-gate-drive.md). The header now carries only figures rerun on that cell. These are
the older ones it carried, each with the run that made it; none was repeated on the cell with the
drivers. The drivers change nothing on the injection's side (XJp, XJn, XJt, js, inj), and at bank
35, DAC 98 the tank runs 0.039 % faster with them than before (bank_gate.sp), so the injection's
figures should hold to about that; the tuning figures are superseded by the tuning bench's rerun
named in the header.

- Tuning (benches/tuning.py, the real buffer and divide-by-2 as loads), the `.ci/run` sign-off of
  commit a9031bd: f 1.698 to 2.639 GHz over the bank at typical (1.637 to 2.601 slow, 1.759 to 2.655
  fast), overlap at least 283 % (243 % slow, 314 % fast), span at least 3.83 steps at typical. The
  sign-off run of 80d0295 (README) gave the same figures.
- The model bench's caps deck (onilck/params.py, typical, run outside signoff on 2026-12-19): 32.1 fF
  differential for bit 0 and 1062 fF for bit 5, binary within the deck's resolution, and 1.395 pF
  fixed with the tank's other cells; the law from them is 2.0 % high at bank 0
  (notes/model-law-error.md).
- XJt 144u: the model bench's pull slope at the zero-pull point 0.41 / 0.38 / 0.44 at typical / slow /
  fast and the tracking bandwidth 10.9 / 9.8 / 11.9 MHz (benches/model.py outside signoff,
  2026-12-19).
- q = 2.53 pC a pulse at typical, 1.87 slow, 2.96 fast (benches/blocks/pulse_gen.sp into this tail,
  first pulse; 2026-12-19). The injection paragraph's "about 1.3 pC a pulse" was older still.
- inj's load: XJt's gate, about 430 fF (scaled from the 190 fF charge-equivalent measured for a 64u
  tail; not measured at 144u).
- benches/blocks/inj_pull.sp (schematic), driven by pulse_gen itself (its NOR stage into XJt, trim
  code 16), bank 35, DAC 75 with the 25 fF buffer placeholders, free-run period 505.4 ps, typical,
  2026-12-19, XJt 144u: one pulse of 89.3 ps (vdd/2), tail peak 36.7 mA; beta 0.482 per pulse at the
  stable point, 297.2 ps after a rising zero crossing of v(outp)-v(outn); largest shift of one pulse
  (dmax) 70.6 ps; amplitude +21.0 % in the cycle after a pulse there; q 2.18 pC through XJt at that
  phase. Trains of 10 pulses, one every 16 free-run periods, from 100 ps early and 100 ps late, end
  at -15.3 and -14.2 ps: a lock point under the train 312.0 ps after the rising zero crossing, with
  the amplitude 5.2 % below the free run's. The slow corner was run with XJt 160u only (beta 0.411,
  dmax 52.8 ps, q 1.87 pC: notes/loop-injection-tail-144.md); fast not run.
- The first cut's figures (64u tail, 80u pair, a stand-in driver) are in
  notes/tank-inj-pull-first-cut.md.

## Figures taken out of the header with the layout

With the drawn cell (layout/bank_inj.py) the schematic lost its estimated wire loads, XCf went from
21u to 19.95u square and XJt from 92u (ng=46) to 112u (ng=56). The following figures were made on
the cell before those changes and were not rerun on it; the loop's configuration reruns them on the
extracted cell.

- XJt 92u: its width sets the strength, less than in proportion (144u to 108u took the pull's slope
  at typical from 0.530 to 0.460). With the pull scanned where the calibration lands, 144u put the
  model's tracking bandwidth at 15.75 / 12.29 / 13.74 MHz (typical / slow / fast), over 12 at every
  corner; in the sweep of notes/loop-track-bw-tail-width.md 92u was the width with room on both sides
  at the two binding corners: track_bw 11.22 MHz at typical and relock 22 cycles at slow, where 100u
  gave 11.81 MHz and 24 cycles and 84u 10.55 MHz and 27 cycles (`signoff sim signoff/onilck.toml
  model --corner typical,slow` on the tree of commit 187b15d with only XJt's width changed).
- XCf 21u x 21u (0.66 pF) placed 2.000 GHz near the middle codes (bank 35 at typical) with a step
  near 0.6 % there (schematic with the estimated wire loads).
- The estimated wire loads themselves: plate nodes ak, bk (2+k) fF each, gate nodes gk (2+k) fF
  each, nbk 2 fF each, js 3 fF, inj 3 fF, outp and outn 10 fF each, each a cap_cmim to vss.
- benches/blocks/bank_gate.sp, bank 35, DAC 98 (commit 1b60ef2's devices, the 92u tail, wire
  loads): free-running 1.99990 GHz with ideal bank bits and through 500 ohm, swing 0.451 V.
- The tuning bench in the sign-off run of commit 1b60ef2 (`.ci/run`; benches/tuning.py): f 1.699
  to 2.634 GHz over the bank at typical, 1.637 to 2.597 slow, 1.760 to 2.645 fast; overlap at least
  284 / 246 / 312 % of a step; span at least 3.84 steps at typical.
- The model bench in that run: the pull's slope at the lock point 0.423 / 0.344 / 0.395 at typical /
  slow / fast, track_bw 11.22 / 8.51 / 10.17 MHz, relock 19 / 22 / 17 cycles.


## The cell with the NMOS pair and tail: paragraphs taken out with the switch

bank_inj's injection became a PMOS switch across the tank (XSW, its well ties XWp/XWn and the
driver inverter XDIp/XDIn) in commit 4ea0626; the header kept the former injection's paragraphs and
the former cell's figures until the rewrite on the tree of commit e1c13b1 (the switch at 40u,
ng=20). They are kept here as they stood; none was rerun with the switch. The bank's bits are
unchanged, so the bits' own figures (the gate drivers' impedances from bank_switch_gate.sp, the
bits' DNL) should hold to about what the switch's smaller junctions move; the fixed capacitance at
code 0, the frequencies and the leakage moved with the injection's devices (the two 200u NMOS drains
are gone). Where they were run again on a switch cell, the runs are named in the sections below.

The fixed capacitor's and the injection's paragraphs (the cell of commit addaea4):

Fixed capacitor XCf, cap_cmim 19.95u x 19.95u (0.60 pF) across outp-outn, with what the drawn
cell's wiring adds (its extraction holds 278 fF more than this schematic between outp and outn at
bank code 0: 1159.40 against 881.71 fF, typical, benches/bank_dnl.sp below): the extracted tank at
bank 35, DAC 98 runs at 1.968 GHz (benches/blocks/bank_tank_tran.sp below).
Injection: current injection by an NMOS differential pair with a pulsed tail. XJp (drain outp) and
XJn (drain outn) have their sources joined at js; the tail XJt runs from js to vss with its gate at
inj (pulse_gen's ~100 ps CMOS pulse). XJp's gate is tied to vdd: while inj is high it steers the
tail current out of outp. XJn's gate is tied to vss: it stays off and only mirrors XJp's drain
junction and overlap capacitance on outn, so the tank stays symmetric. A differential short (both
gates at inj) cannot be an NMOS pair here: the tank's common mode is vdd (coil centre tap), so at
the zero crossing the pair sees Vgs = 0 and barely conducts (notes/tank-injection-nmos.md); the
specification describes current pulses in any case.
Sizes from q, the charge a pulse: a charge q out of one tank node moves the differential voltage by
q/(2*Cd) (Cd about 2.7 pF differential, so one node has 2*Cd), and at the stable point the pull a
pulse (beta) is about q/(2*Cd*A) with A the differential amplitude; the closed loop wants a pull of
about 0.35 to 0.45 a reference cycle, for relock within 24 cycles with the tracking bandwidth under
12 MHz at every corner (notes/loop-not-locked.md, notes/loop-track-bw-tail-width.md):
XJt 112u/0.13u (ng=56): its width sets the strength, less than in proportion. It is wider than
the 92u that the sweep of notes/loop-track-bw-tail-width.md chose on the schematic with estimated
wire loads, since the drawn cell puts more capacitance on the tank and a pulse's charge moves a
larger capacitance less; its pull, tracking bandwidth and relock on the extracted cell are the
loop benches' (onilck's configuration), not rerun here (the 92u figures:
notes/bank-inj-header-figures.md).
XJp and XJn 200u/0.13u (ng=100): XJp's Vgs = vdd - v(js) carries the tail current with js
low enough to keep XJt strong. L minimum everywhere for speed. Idle, js floats near vdd less a
threshold (subthreshold through XJp); XJn's Vgs is -v(js), off at every point of the swing.
inj's load: XJt's gate (pulse_gen's NOR output stage, 300u PMOS stack and 80u NMOS, drives it).

The layout and figures paragraphs (the drawn cell of commit addaea4, with the pair and tail; the
layout sentence had been updated for the 21-finger switch in commit 95cd116):

Layout: drawn by layout/bank_inj.py (its header gives the floorplan and its reasons; picture
docs/bank_inj_layout.png), 300.68 x 98.00 um: the outp plates in a row above the device band, the
outn plates their mirror image below it, the injection block at the left end between the spines'
ends (the switch XSW in three rows of 7 fingers with XWp above and XWn below, in their own
n-well inside a tie ring on nw, drawn as their own image under a half turn with outp and outn
exchanged so that both tank nodes see the same wiring; then the driver XDIp/XDIn; a substrate guard
ring around them), XCf at the right end; each gate driver beside its switch, on the side away from
the injection block. Every MOS is drawn in 2 um fingers; the bank's switches in rows of 8, bits 4
and 5 as 2 and 4 groups of 8 x 8 fingers, each group like bit 3's, so that each plate's wiring
scales with its bit. This schematic has no wire loads: the extracted netlist (capacitance only,
make extracted: build/layout/bank_inj_merged.spice, Magic's extraction with identical fingers as
one device with m = N) carries the wiring: 1317 fF of wiring capacitance in all (signoff's
bank_inj.wiring_fF, `signoff run signoff/bank_inj.toml -j 2` on this layout).
Figures rerun on this cell, each on the tree of commit addaea4 (this header's sizes and layout;
"schematic" is this file, "extracted" the layout's netlist):
benches/bank_dnl.sp (signoff/bank_inj.toml's bench; `signoff run signoff/bank_inj.toml -j 1`,
extracted; `signoff sim signoff/bank_inj.toml bank --schematic --corner typical,slow,fast`):
bank.dnl_lsb 0.040 / 0.036 / 0.046 extracted at typical / slow / fast (the worst steps 55 to 56,
39 to 40 and 23 to 24, each one that sets bit 3 and clears bits 0 to 2), 0.026 / 0.022 / 0.033 on
the schematic; mean step 29.99 fF extracted at typical (33.27 schematic), C(0) 1159.40 fF and
C(63) 3048.65 fF extracted at typical. Magic's own extraction (every finger a device,
-D extracted_view=) gives the same 64 capacitances to every printed digit at each corner.
benches/blocks/bank_tank_tran.sp (one tank with the tuning decks' loads, bank 35, DAC 98, typical,
ngspice outside signoff, notes/bank-inj-extracted-cost.md): 1.968 GHz and 0.427 V single-ended
peak extracted, 2.028 GHz and 0.459 V on the schematic.
benches/tuning.py (`signoff sim` of onilck's configuration with bank_inj given this layout and
its merged extraction, typical; notes/bank-inj-extracted-cost.md, at commit 966daa0 before the
guard ring, which adds 0.13 fF at code 0): f 1.697 to 2.488 GHz over the bank, overlap at least
334 % of a step, span 4.34 steps.
benches/blocks/bank_switch_gate.sp (`make bench-bank_switch_gate`, schematic): the gate
capacitances and the drivers' impedances above.
benches/blocks/bank_drive.sp (`make bench-bank_drive`, schematic): leakage 59 nA with every bit
on and 53 nA with every bit off (most of it the drivers' off devices); bank5 through 500 ohm to g5
in 0.75 ns on and 0.93 ns off, 8.6 pC from the supply for both edges.
benches/blocks/bank_gate.sp (`make bench-bank_gate`, schematic), bank 35, DAC 98, the tuning
decks' loads: free-running 2.02817 GHz with the bank bits from ideal sources and the same through
500 ohm of rppd (6e-7 % apart), swing 0.459 V single-ended peak in both.
Figures not rerun on this cell (the model bench, the tuning bench at slow and fast, the
injection's charge, pull and tail sizing runs, the model bench's caps deck) are in
notes/bank-inj-header-figures.md with the runs that made them; notes/loop-bank-gate-drive.md has
the cell before its gate drivers.
## The switch's widths before 40u, and the 21-finger cell

The switch's width went 34u (ng=17, commit 4ea0626 and the layout of fb2bcfe), 42u (ng=21, the
switch branch's commit bfc85d5, drawn in 95cd116), 34u again (4e9daf2, with pulse_gen's pass-gate
width element), 48u (ng=24, ccc29bc, back to the rppd width element) and 40u (ng=20, e1c13b1). The
runs behind each step are in those commit messages (`git log -- circuits/bank_inj.sp`): among them,
the 48u circuit's fast corner read track_bw 12.5 / 14.0 MHz at its two zeros, over the 12, and
relock 18 cycles at slow with 11 coarse pulses (notes/model-pull-two-zeros.md has the 48u relock
with 7 and 11 coarse pulses). The pull slope, track bandwidth and relock of the 40u cell are the
sign-off run's model bench (README).

The drawn 21-finger cell (XSW 42u, driver 24u/12u; commit 95cd116, `signoff run
signoff/bank_inj.toml -j 2`, SIGNOFF PASS; notes/bank-inj-layout.md has the whole list): 300.68 x
98.00 um, 1317 fF of wiring capacitance, bank.dnl_lsb 0.039751 / 0.035557 / 0.045911 at typical /
slow / fast, C(0) 1099.46 fF at typical; make extracted: injb 4.179 fF to outp and 4.201 fF to
outn, nw 2.193 fF to each, XSW's merged finger ad = as = 0.423 um2, pd = ps = 2.71 um.

## The switch branch's runs at 42u (schematic)

The worker who put the switch in ran these on the devices of its branch's commit bfc85d5 (XSW 42u
ng=21, XWp/XWn 2u, XDIp/XDIn 24u/12u; the schematic, ngspice outside signoff; build copies of the
benches named with only the corner include, the .param line or the injection's lines changed).
They are that cell's figures, not the present 40u cell's, and were not rerun here.

- The well's choice (benches/blocks/bank_tank_tran.sp, bank 35, DAC 98, 36 ns runs, single-ended
  swing over the last 8 ns, typical / fast): the well at vdd 0.4433 / 0.4886 V; at vdd through 21
  kohm of rppd 0.4438 / 0.4904 V; at the higher node (the cell's XWp/XWn) 0.4506 / 0.5067 V
  (2.0459 / 2.1012 GHz); two 84u switches in series 0.4504 / 0.5069 V; no injection device 0.4567
  / 0.5347 V; the former pair and tail 0.4558 / 0.5219 V. With the gate held at 2.2 V (channel
  off) and the well at vdd the swing was 0.4580 / 0.5359 V though each p+ junction was forward
  biased by up to 0.48 / 0.57 V: that worker reads the cost between pulses as the channel's
  conduction at the peaks (gate at vdd, the upper node 0.46 to 0.57 V above it), 1.3 % of the
  swing at typical and 5.2 % at fast against no injection device, and the well at the higher node
  as what takes away the forward body bias at the peak.
- Start-up margin (benches/blocks/tank.sp, bank 35, DAC 75, small signal with the switch off at
  Vgs = 0): 3.87 at typical and 4.78 at fast (Rp 291.4 / 313.1 ohm), against 3.89 / 4.80 with no
  injection device and 3.83 / 4.72 with the former pair and tail.
- Junctions and oxide under pulses (the pull bench's netlist with a pulse every reference cycle
  from the free-running state, 32 to 64 ns, bank 38 / 34 / 43 at typical / slow / fast): each p+
  junction of XSW and XWp/XWn against nw at most 0.097 V forward at typical (0.055 slow, 0.057
  fast), nw within 1.34 to 1.76 V; XSW gate to outp 1.58 / 1.42 / 1.48 V, gate to nw 1.60 / 1.44 /
  1.45 V; the driver 1.29 / 1.24 / 1.34 V; the bank switches' off gates against their plates 1.62
  / 1.54 / 1.72 V, the largest.
- The pull (`make bench-inj_pull`, typical, bank 38, DAC 96, 2.004 GHz): zero a 20.19 ps before the
  rising zero crossing with beta 0.349, zero b 229.28 ps after it with beta 0.350 (249.47 ps
  apart); 0.375 pC through the switch, 7.9 mA at its peak; inj 95.4 ps wide, injb below vdd/2 for
  95.4 ps. With 10 coarse runs at the codes on which 1.96, 2.0 and 2.04 GHz land: beta 0.260 to
  0.287 at slow, 0.340 to 0.349 at typical, 0.390 to 0.404 at fast. Beta went 0.250 at 30u and
  0.279 at 34u with a 20u/10u driver.
- benches/blocks/bank_drive.sp (`make bench-bank_drive`): leakage 59.8 nA with every bit on and
  53.4 nA with every bit off; bank5 through 500 ohm to g5 in 0.75 ns on and 0.93 ns off, 8.6 pC.
  bank_gate.sp: 2.04592 GHz with ideal and 500-ohm bank bits, swing 0.453 V.
- The switch's widths before 40u (from bank_inj's header): 34u, 42u and 48u were run before 40u,
  their runs in the commit messages of main (`git log --oneline -- circuits/bank_inj.sp`): 48u read
  a fast track_bw of 12.5 / 14.0 MHz at the two zeros, over the 12; notes/model-pull-two-zeros.md
  has the 48u relock with 7 and 11 coarse pulses. The 32u switch was run at slow as an attempt on
  period_error (notes/loop-period-error.md).

## The loop figures of the sign-off run of 89f5975 (moved from the header)

From bank_inj's header before the zero choice: onilck's model and loop benches with this cell extracted (the sign-off run of commit 89f5975, `.ci/run`; the loop bench of that tree, whose transistor loop started at the model's DAC and whose stress pairs left out XSW's gate to nw, the ties' gates to nw and the driver XDIp/XDIn): the pull's slope at its zero 0.339 / 0.274 / 0.389 at typical / slow / fast, track_bw 8.66 / 6.76 / 10.23 MHz, relock 17 / 21 / 11 cycles (32 returning phases), spur -49.3 / -44.4 / -51.7 dBc, period_pp 1.92 / 4.22 / 6.35 ps (the loop at the pol = 1, 1 and 0 zeros, where the model's calibration landed at typical, slow and fast: at the pol = 0 zero the switch moves the crossing that makes clk_out's rising edge), the largest voltage across a thin-oxide device of the tank 1.56 / 1.48 / 1.64 V (a bank switch's plate to its gate) and the largest forward junction bias 0.097 / 0.073 / 0.073 V while locked (the switch's p+ junctions to nw 0.150 / 0.136 / 0.145 V over the whole run, its start included).

## The cell with XDIp on vdd: the injection paragraphs taken out with the reservoir

bank_inj's driver XDIp moved its source and well from vdd to nw, and the well got a reservoir XCr
(2.4 pF), the ties 4u and the driver 12u / 24u, in commit 7d4adc8 (notes/bank-inj-switch-idle.md has
the runs). The header's injection paragraphs and figures of the cell before it (circuits/bank_inj.sp as
on commit 03e8b3f: XSW 40u, XWp/XWn 2u, XDIp 24u on vdd, XDIn 12u, no reservoir) are kept here as
they stood; the bank bits' paragraphs did not change. Each figure names its run; none was rerun on
the cell with the reservoir unless the header names it again.

Injection: a PMOS switch XSW (sg13_lv_pmos, outp to outn, gate injb, bulk nw) across the tank. The
driver inverter XDIp/XDIn (input inj, output injb) turns pulse_gen's active-high pulse into an
active-low one on the switch's gate: injb low turns XSW on (Vgs about -vdd, since the tank's common
mode is vdd at the coil's centre tap) and it pulls the tank's differential voltage toward zero.
Why a PMOS switch: the tank's common mode is vdd, so an NMOS across the tank or an NMOS pair from a
gate at vdd sees Vgs near 0 at the zero crossing and barely conducts (notes/tank-injection-nmos.md);
a switch locks the tank at a zero crossing, where it moves the amplitude only to second order, and
it draws no common-mode charge (notes/loop-spur-attempts.md, attempt 3 and "The switch in the
product"). A switch across the symmetric tank pulls to either of two zero crossings half a tank
period apart; div2_tspc's polarity select (pol) takes the one the tank sits at.
The well nw: XWp (nw to outp, gate outn) and XWn (nw to outn, gate outp), 2u/0.13u each with their
bulk on nw, connect the well to whichever tank node is the higher: the node above the other by
more than a threshold turns on the tie whose gate is at the lower node. The tank's nodes swing
above vdd, so a well at vdd would forward bias XSW's p+ junctions on the high node; on nw they are
not forward biased by that swing, and nw follows the tank's upper envelope to within the ties'
drop: at 40u, in the loop bench of the sign-off run of commit 89f5975 (this cell extracted), the
switch's p+ junctions to nw reached 0.150 / 0.136 / 0.145 V forward at typical / slow / fast over
the whole run, its start included, and the largest forward bias of the junctions that bench read
while locked was 0.097 / 0.073 / 0.073 V (the figures below; the 42u runs of the switch branch,
schematic, are in notes/bank-inj-header-figures.md). The ties only charge the well's own
capacitance (junctions and ring), so one 2u finger each serves.
XSW 40u/0.13u (ng=20, 2u fingers): the width sets the injection's strength. The sizing figure is
the model bench's pull slope at the lock point (benches/model.py, onilck's configuration), whose
spread over the corners sets track_bw (under 12 MHz at every corner) and relock (within 24 cycles):
the slope grows with the switch's width and with the pulse's on-time; its spread over the corners
comes from the switch's on-resistance, high at slow (ss, 100 C, 1.14 V) and low at fast, and from
the pulse's width, which widens at slow (pulse_gen's header), so the two partly offset; at 40u the
sign-off run's slope and track_bw (below) sit inside 5 to 12 MHz at every corner, slow nearest its
5 MHz (the widths run before, notes/bank-inj-header-figures.md). L minimum for the on-resistance a
micron of width.
XDIp 24u/0.13u (ng=12), XDIn 12u/0.13u (ng=6): they drive injb, XSW's gate (40u of PMOS gate plus
its overlaps to outp and outn) and injb's wiring; XDIn pulls injb down to start the on-time and
XDIp pulls it back up to end it, so both edges set the on-time; PMOS twice the NMOS as in the
project's other inverters. injb's edges and the on-time are measured in pulse_gen's block bench
(it loads inj with this cell): pulse_gen's header. pulse_gen's NOR stage drives this inverter's
36u of gate. Idle (inj low) injb is at vdd and XSW is off; the cell draws leakage only.
Junction areas: left at 0 in this schematic: the kit's formula gives as/ad/ps/pd from w and ng
(every device, the drivers and the injection included). The extracted netlist carries the drawn
junctions (make extracted, below): XSW's merged device (m=20) has ad = as = 0.44 um2 and pd = ps =
2.84 um a finger, the same on outp and outn; XWp and XWn 0.68 um2 and 4.68 um on each side; XDIp
and XDIn 0.38 um2 on injb.
Layout: drawn by layout/bank_inj.py (its header gives the floorplan and its reasons;
notes/bank-inj-layout.md gives the checks' findings and the switch's drawing; picture
docs/bank_inj_layout.png): the outp plates in a row above the device band, the outn plates their
mirror image below it, the injection block at the left end between the spines' ends (the switch
XSW in four rows of 5 fingers with XWp above and XWn below, in their own n-well inside a tie ring on
nw, drawn as their own image under a half turn with outp and outn exchanged so that both tank nodes
see the same wiring; then the driver XDIp/XDIn; a substrate guard ring around them), XCf at the
right end; each gate driver beside its switch, on the side away from the injection block. Every
MOS is drawn in 2 um fingers; the bank's switches in rows of 8, bits 4 and 5 as 2 and 4 groups of
8 x 8 fingers, each group like bit 3's, so that each plate's wiring scales with its bit. This
schematic has no wire loads: the extracted netlist (capacitance only, make extracted:
build/layout/bank_inj_merged.spice, Magic's extraction with identical fingers as one device with
m = N) carries the wiring.
Figures of this cell (the tree of commit e1c13b1, this header's devices):
make layout (layout/bank_inj.py with SW_NG = 20, SW_ROW_NF = 5): 299.66 x 98.00 um, 29367 um2
(300.68 x 98.00 um with 21 fingers in rows of 7: notes/bank-inj-layout.md).
make extracted (signoff extract -D extracted_view= signoff/bank_inj.toml bank_inj, then
layout/merge_fingers.py): 1192 fingers as 35 devices; 1316.6 fF of capacitors in the merged
netlist in all; injb couples 3.801 fF to outp and 3.807 fF to outn, nw 2.385 fF to each, outp to
outn 9.285 fF of wiring.
benches/bank_dnl.sp (signoff/bank_inj.toml's bench, extracted: `signoff sim signoff/bank_inj.toml
bank --corner typical,slow,fast -j 1` on this layout's merged extraction): bank.dnl_lsb 0.039746 /
0.035557 / 0.045911 at typical / slow / fast (dnl_code 7 at each), mean step 29.99 / 33.44 /
26.53 fF, C(0) 1098.83 / 1172.44 / 1025.34 fF, C(63) 2988.08 / 3279.22 / 2696.85 fF. The full
sign-off of this cell, signoff/bank_inj.toml (DRC, LVS, the bank bench and the planted fault),
ran on this 20-finger layout in the sign-off run of commit 89f5975 (`.ci/run`, as CI runs it):
SIGNOFF PASS, zero DRC errors in the kit's KLayout deck, an LVS match (60 devices, 11 ports),
bank.dnl_lsb 0.040 / 0.036 / 0.046 at typical / slow / fast, and the fault (the missing via
between bit 2's switch and its outn-side plate) caught by LVS; the 21-finger cell's run is in
notes/bank-inj-layout.md.
benches/blocks/bank_switch_gate.sp (`make bench-bank_switch_gate`, on the tree of commit addaea4;
a bit's switch and driver alone, which the injection does not touch): the gate capacitances and
the drivers' impedances above.
benches/blocks/bank_drive.sp (`make bench-bank_drive`, schematic, typical, on this tree): leakage
59.8 nA with every bit on and 53.4 nA with every bit off (inj at vss: injb at vdd, XSW off);
bank5 through 500 ohm to g5 in 0.75 ns on and 0.93 ns off, 8.6 pC from the supply for both edges.
benches/blocks/bank_gate.sp (`make bench-bank_gate`, schematic, on this tree), bank 35, DAC 98,
the tuning decks' loads: free-running 2.04609 GHz with the bank bits from ideal sources and the
same through 500 ohm of rppd (5.6e-7 % apart), swing 0.453 V single-ended peak in both.
onilck's model and loop benches with this cell extracted (the sign-off run of commit e645b61,
`.ci/run`; the loop at the chosen zero, pol = 1, at every corner, from the preset DAC where the
transistors' free-running frequency is 16 f_ref): the pull's slope at its zero 0.339 / 0.274 /
0.396 at typical / slow / fast (at the landing banks 34 / 29 / 38), track_bw 8.66 / 6.61 / 10.30
MHz, relock from held codes 17 / 20 / 16 cycles (32 returning phases), spur -53.2 / -54.7 / -65.4
dBc, period_pp 1.39 / 2.72 / 0.65 ps, duty_dev 0.58 / 0.98 / 0.44 %, the largest voltage across a
thin-oxide device of the tank 1.558 / 1.495 / 1.650 V while locked (a bank switch's plate to its
gate) and 1.571 / 1.509 / 1.663 V over the whole run, the largest forward junction bias 0.097 /
0.101 / 0.088 V while locked and 0.381 / 0.357 / 0.362 V over the whole run (the deck's first
nanosecond: notes/loop-start-bank-gates.md).
onilck's loop bench with this cell extracted, the stress pairs with XSW's gate to nw, the ties and
the driver (`build/venv/bin/python benches/model.py --loop --corner C` outside signoff on the tree
of commit 464aac4, typical / slow, pol = 1 at both): oxide_max_v 1.558 / 1.480 V while locked (a
bank switch's plate to its gate: bit 4, bit 5) and 1.571 / 1.494 V over the whole run;
junction_fwd_v 0.097 / 0.095 V (bank bit 5's plate below vss; XDIp's drain above vdd); read from
those runs' waveforms with the bench's reduction: XSW's gate to nw 1.542 / 1.468 V at most (1.394
/ 1.347 V locked), the ties' gates and drains to nw 0.765 / 0.755 V, XDIn's drain 0.061 / 0.062 V
forward, the switch's p+ junctions to nw 0.150 / 0.136 V after the first reference edge
(docs/loop.md, Figures). The kit's voltage ratings were not read (its process specification
could not be read as text).
Not rerun on this cell: benches/blocks/bank_tank_tran.sp (the free-running tank with this cell
extracted); its last figures, on the cell with the NMOS pair and on the switch branch's 42u cell,
are in notes/bank-inj-header-figures.md with the runs that made them.
