# The tracking bandwidth over 12 MHz once the pull is scanned where the loop runs: the tail at 92u

- Seen: with the pull curve scanned at the codes the calibration lands on, and its slope from a fit
  at its zero (notes/model-pull-landing-scan.md), the model's track_bw read 15.75 / 12.29 /
  13.74 MHz at typical / slow / fast with the 144u injection tail (`signoff sim
  signoff/onilck.toml model --corner C` at commit 1be0ed8), over the specification's 12 MHz at
  every corner. The transistor loop at typical agrees that it is over (its decay implies about
  12.9 MHz: notes/loop-model-step-comparison.md).
- Cause: the injection is stronger at the landing than at the middle of the DAC, where the tail was
  sized. The landing's DAC code is high (113 to 115 at typical, where the varactor's C-V is steep),
  and the strongest pull is at typical, not at fast.
- Fix: the tail's width. Each run below is `signoff sim signoff/onilck.toml model --corner ...`
  with only XJt's width changed (ng = width / 2u). The 144u runs are at commit 1be0ed8 (before the
  gate drivers); those for 124u, 116u and 108u on the tree of commit 6581c34 (with the gate
  drivers); those for 100u, 92u and 84u on the tree of commit 187b15d. Each corner is
  track_bw in MHz, relock in cycles, cold start in us, and beta at the lock point. All are model
  figures on the schematic.

| XJt | typical | slow | fast |
|---|---|---|---|
| 144u | 15.75, 15, 12.07, 0.530 | 12.29, 18, 13.78, 0.451 | 13.74, 15, 11.64, 0.488 |
| 124u | 13.59, 11, 12.68, 0.483 | 10.15, 22, 15.71, 0.394 | 11.91, 16, 11.21, 0.443 |
| 116u | 13.14, 15, 10.95, 0.472 | 9.79, 22, 15.87, 0.383 | 11.65, 17, 10.95, 0.436 |
| 108u | 12.62, 16, 12.64, 0.460 | 9.50, 21, 14.71, 0.374 | 11.36, 16, 10.69, 0.428 |
| 100u | 11.81, 18, 11.18, 0.439 | 8.95, 24, 18.12, 0.358 | not run |
| 92u | 11.22, 19, 11.44, 0.423 | 8.51, 22, 15.61, 0.344 | not run |
| 84u | 10.55, 20, 11.58, 0.405 | 7.99, 27, 21.46, 0.327 | not run |

- The two binding rows pull the width in opposite directions: track_bw at typical (the strongest
  pull) and relock at slow (the weakest). 100u meets both only just (11.81 MHz; 24 cycles, on the
  limit). 84u misses relock (27) and cold start (21.5 us) at slow. 92u leaves 0.78 MHz at typical
  and two cycles at slow; relock at slow does not fall smoothly with the width (24 at 100u, 22 at
  92u), so those two cycles are about what the bench resolves. The fast corner at 92u is for the
  sign-off run: from the sweep, about 11 MHz.
- Left as it is: the injection's strength still follows the corner and the landing code (beta
  0.423 at typical against 0.344 at slow at 92u). A tail current set by a reference (a mirror from
  bias_beta with the switch as a cascode) would take the corner out of the tail's current but not
  the landing code's effect through the varactor. It would change bank_inj's ports, and it was not
  tried here.
