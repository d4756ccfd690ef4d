# The detector's zero in the transistor loop: the pulses land 3.6 to 7.2 ps below the model's point

- Seen (loop benches by hand at each corner, 2026-12-19, 15:22 UTC; the code of the revision that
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
- A first look (scratch pull scans by hand, 2026-12-19, typical, onilck.params' pulsed and free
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
