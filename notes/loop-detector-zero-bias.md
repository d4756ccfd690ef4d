# The detector's zero in the transistor loop: the pulses land 3.6 to 7.2 ps below the model's point

The attempts, each with its figures (the injection phase offset in the transistor loop against the
model's zero-pull point, typical / slow / fast; the row asks for +-5 ps):
1. The zero calibrated by the logic against the counter (pulse skipping), the loop run from the
   model's calibrated codes (sign-off run of b13faa8): -2.8 / -1.4 / -7.4 ps.
2. The bank search at DAC 96, the start's phase error and vtune's preset as aimed, the pull scan at
   the loop's 16-period spacing (`python3 benches/model.py --loop --corner CORNER` on the tree of 162b37a, 2026-12-19, 15:22 UTC): -4.5 / -2.1 / -5.8 ps;
   with the loop deck at 5 ps steps since (the same command on the tree of 18ac549, 19:08 UTC): -5.5 / -2.1 / -7.8 ps.
3. The pull curve scanned at the codes the calibration lands near (below): the offsets were not
   reached, because at those codes the injection is stronger and the tracking bandwidth reads over
   12 MHz at typical and fast; no tail width meets both that and relock. Not in the product.
What is left is a tail current that a reference sets, which narrows the injection's spread over
corners (below), and then the scan at the landing codes.


- Seen (`python3 benches/model.py --loop --corner CORNER` at each corner on the tree of 162b37a,
  2026-12-19, 15:22 UTC; the code of the revision that
  moved the search to DAC 96): the model's lock point at the codes its calibration reached is
  +1.05 / +1.46 / +1.39 ps from the zero-pull point (typical / slow / fast), and the transistor loop
  from those codes settles at -4.5 / -2.1 / -5.8 ps (inj_offset_ps): 5.6, 3.6 and 7.2 ps lower. The
  fast corner is outside the +-5 ps asked for. Before that revision (sign-off run of b13faa8, the
  search at 80): -2.8 / -1.4 / -7.4 ps against +0.2 / +0.9 / +2.4.
- What was ruled out on the way: the start (now 118 to 121 ps from the lock point, settled within
  the run: notes/loop-start-error.md), the check transient's window and vtune's preset
  (notes/loop-vtune-preset.md), and the pull scan's spacing (10 tank periods against the loop's 16:
  at 16 the zero-pull arrival a0 moved by 0.7 to 1.6 ps only).
- Not traced yet. The bias has one sign at every corner, as a frequency error of the settled tank
  against the law (0.017 to 0.040 % of f by the pull slope) or an error of a0 would give. One difference left between
  the model's measurement and the loop: the pull curve is scanned at the pull point (bank 32, DAC
  71 at typical: the bank and code nearest 2 GHz at the middle of the DAC), while the loop runs at
  the codes the calibration reaches (bank 35, DAC 95.5 at typical), where the varactor's vtune, and
  with it the tank's amplitude-to-phase conversion that sets a0, differ. The next step is to scan
  the pull curve at the codes the search lands on, and to compare a0 there.
- A first look (scratch pull scans run outside CI in the work committed as 41a597c, 2026-12-19, typical, onilck.params' pulsed and free
  decks at the loop's spacing): at the pull point (bank 32, DAC 71; free period 495.77 ps) the
  zero-pull arrival is 291.13 ps and the slope 0.419; at the landing codes (bank 35, DAC 95; free
  period 500.15 ps) 289.87 ps and 0.456. The model maps a0 onto T0 in proportion to the period, so
  the loop deck measures its offsets against about 293.5 ps, 3.6 ps later than the landing's own
  a0: against that, the typical run's pulses sit at about -0.9 ps, not -4.5, and the miss against
  the model's lock point (+1.05 ps) falls from 5.6 to about 2 ps. Neither slow nor fast was
  scanned. If it holds, the pull curve should be scanned at the codes the search lands on (or its
  phase kept in time rather than in proportion), and the tracking bandwidth then rises with the
  slope (0.456 against 0.419 at typical): the fast corner's 11.9 MHz against the 12 MHz bound
  would need the injection's charge looked at again.

## The pull scan at the landing codes: the injection's strength there, and why it is not in the product yet

- Tried (`python3 benches/model.py --corner CORNER` at each corner in the work committed as 18ac549,
  2026-12-19, about 18:20 UTC, the schematic with the 144u
  tail): the pull point chosen as the codes the calibration lands near (of the banks that reach
  2 GHz, the one whose DAC code for it lies nearest SEARCH_DAC), in place of the bank nearest 2 GHz at
  DAC 64. Pull points and what the scan gave: typical bank 35, DAC 92 (free period 500.74 ps, a0
  291.32 ps, slope at the zero 0.457); slow 30, 89 (499.52 ps, 294.55 ps, 0.408); fast 41, 96
  (503.74 ps, 289.66 ps, 0.519). The model bench from those: track_bw 12.5 / 10.7 / 15.3 MHz
  (typical / slow / fast), relock 14 / 18 / 14 cycles, cold start 13.8 / 14.9 / 10.9 us. At the codes
  the loop runs at, the injection is stronger than at the middle of the DAC (0.457 against 0.412 at
  typical), and the tracking bandwidth is over 12 MHz at typical and fast.
- The loop runs of that trial stopped after their check transient: the model bench's result, passed
  to the loop bench through JSON, had lost the pull curve's zero-pull arrival (an attribute that
  PullCurve.to_dict did not write). Fixed before it landed: to_dict and from_dict carry it, with a
  test of the round trip.
- The tail swept at the landing codes (the scan alone, slope at the zero; fast unless named): XJt
  144u 0.519, 120u 0.494, 104u 0.479, 88u 0.451 (slow 0.328, typical 0.387), 76u 0.427, 72u 0.415;
  XJp and XJn 150u (tail 144u) 0.502. The slope falls far slower than the tail's width. The model
  bench with a 76u tail: track_bw 9.04 / 7.15 / 8.30 MHz, but relock 26 / 30 / 22 cycles, over the 24
  allowed at typical and slow.
- Why no tail width serves: relock within 24 cycles needs a slope near 0.36 or more at slow (18
  cycles at 0.408, 30 at 0.299), and a tracking bandwidth under 12 MHz needs about 0.43 or less at
  fast; the injection's strength spreads 1.27 times from slow to fast at 144u (1.38 at 88u). The
  tail is a switch with its gate at vdd: its peak current follows the corner (the charge a pulse
  moves is 1.87 pC at slow and 2.96 pC at fast at 144u), although the RC-set pulse is about 1.5
  times wider at slow (107 against 72 ps). A tail whose current a reference sets (the switch as a
  cascode over a device mirrored from bias_beta's vbn, whose unit current moves -8 to +25 % over 0
  to 100 C) would narrow the spread; it changes bank_inj's ports and comes with the drawn cell.
- Until then the model bench keeps its pull scan at the middle of the DAC, where the product's
  figures were measured, and this note and the README say plainly that at the landing codes the
  tracking bandwidth read over 12 MHz at typical and fast.
- Seen on the way: the model's slope at a lock point is the chord between the scan's two samples
  around it. With the 76u tail at fast a sample fell 0.8 ps from the zero, and the lock point at
  +2.1 ps read 0.338 (the chord to the next sample, 26 ps on) against 0.427 on the other side of the
  zero, so track_bw read 8.3 MHz. A smooth interpolant of the pull curve would make that figure
  depend less on where the samples fall.

## The pull scanned where the loop runs (notes/model-pull-landing-scan.md)

4. The pull, free and divider decks run at the codes the logic's calibration lands on (located by
   the logic's cold start on the measured law, before the pull decks), the zero and the slope from a
   cubic fit of a dense scan near the zero: the loop bench at typical (`signoff sim
   signoff/onilck.toml loop --corner typical`, the working tree of that change) reads
   inj_offset_ps -1.08 ps (a0 285.66 ps at bank 36, DAC 114, against 291.0 at the middle-DAC
   point), within the +-5 ps. Slow and fast were not run through the loop bench. The tracking
   bandwidth there reads 15.75 MHz (model) and about 12.9 MHz by the transistors' decay
   (notes/loop-model-step-comparison.md), over the 12 MHz limit.
5. With the 92u tail (notes/loop-track-bw-tail-width.md), the sign-off run of commit 1b60ef2
   (`.ci/run` on a fresh clone, every corner): inj_offset_ps -3.62 / -0.57 / +0.15 ps at typical /
   slow / fast, within the +-5 ps at every corner, against -5.5 / -2.1 / -5.0 ps with the pull
   scanned at the middle of the DAC. The model's calibration put the lock point at +2.66 / +1.70 /
   +1.19 ps (e_ss_ps of the loop bench). The pending item is closed.
