# The reference spur: attempts and their figures

The specification's limit is -40 dBc (largest +-125 MHz sideband of clk_out, after drift tracking,
locked). Each attempt names its run; all are schematic (transistor loop deck).

- Before (sign-off run of commit 8a0f6f1): -31.7 typical, -33.9 slow, -30.3 fast. The detector's
  zero sat tens of ps from the zero-pull point, so the tank drifted 0.6 ps a tank cycle and each
  pulse pulled about 10 ps back (a sawtooth), and the single-ended buffer turned the amplitude kick
  of each pulse into 31 ps of edge pattern (notes/loop-spur-sources.md).
- Attempt 1 (this revision): the buffer slices the tank's differential crossing (its delay over
  0.2 to 0.6 V moved 34 ps before, 15 ps now; over the injection's amplitude kick 2.6 ps:
  docs/buffer.md); the detector's zero is calibrated by pulse skipping, and the transistor run starts
  from the codes the model's calibration reached; the injection tail 144u (0.9 of the charge).
  Figures (the loop bench's transistor part by hand, 2026-12-19, from the sign-off run's model
  parameters): -35.3 dBc typical, -37.0 slow, -33.9 fast. The pulses landed -2.8, -1.4 and -7.4 ps
  from the model's zero-pull point, a residual drift of about 1.2, 0.5 and 3.3 ps a cycle (about
  -52, -60 and -44 dBc from the sawtooth alone by the model's rule), so most of what is left is the
  tank's own pattern after each amplitude kick. A first typical run by hand, with the bank's
  switch gates driven through 500 ohm, gave -29.6 dBc with the pulses 84 ps from the zero-pull point
  (notes/loop-bank-gate-drive.md).
- Next (not tried): the least charge that keeps the tracking bandwidth above 5 MHz at the slow
  corner (the model bench gives the trade), an injection into both tank nodes (a kick split
  symmetrically), and a finer trim step at the fast corner.
