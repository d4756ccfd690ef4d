# The pull curve scanned where the loop runs, with a fit at its zero

## What changed (onilck/params.py, onilck/model.py, benches/model.py)

- The pull was scanned at the bank nearest 2 GHz at DAC 64 on the small-signal law (bank 32, DAC 71
  at typical), while the logic's calibration lands elsewhere (the search at SEARCH_DAC = 96 ends on
  the largest bank at or above the target, then the detector-zero calibration steps the DAC until
  the free-running frequency is 16 f_ref). The model's lock point, track_bw, relock and the
  detector's zero (through a0) were read from a curve 3 banks and about 27 codes away.
- Now: the varactor's large-signal law is measured at the bank the search would end on (on the
  small-signal law), and then the logic's own calibration (onilck_ctrl around the model, the cold
  start) is run on that law with provisional Params (params.provisional_params: a sine pull of
  40 ps, the detector's zero at the zero-pull point). The bank it ends on depends on the law alone
  (the search runs with injection off); its DAC code moves by about a code with the detector's zero.
  The pull, free and divider decks, and the model bench's noise decks, run at that bank and the
  nearest whole code. After the model's cold start on the measured Params the bench compares the
  landing with the scanned point (another bank, or the DAC more than DAC_TOL = 4 codes off) and, if
  it differs, scans once more there (params.remeasure_pull) and takes the figures from there; both
  points go in the record (pull_points) and on stderr.
- Why the logic's calibration and not the law's prediction alone (params.predict_landing, kept in
  the record): the search's near-enough stop makes the landing bank a coin toss when a trial lies
  near 2 counts of 256 from the target. At typical the law puts bank 36 at -0.590 % at DAC 96, a
  count of 254.49 over 256 cycles: the likeliest count (254) says "sure, slow" and predicts bank 35,
  DAC 94.4; the model's logic counted 255 and stopped on bank 36, DAC 114.4. The first version of
  this change scanned at the prediction, and the rescan then cost 265 to 303 core-seconds more
  (707 and 761 s in all, against 546 s before: the model bench and the loop bench at typical).
- The scan: a coarse run (8 pulses, the first unplaced, 7 on a uniform grid over the period) gives
  a first zero-pull arrival (the chord's zero) and the deck's placement offset (each placed pulse
  lands a fixed 50.6 ps after its target as the reduction reads arrivals: params.placement_offset);
  a dense run of 7 pulses, all placed (the first from the coarse run's reference-to-centre delay),
  spreads evenly over +-20 ps of that estimate. The first try without the offset correction put the
  dense pulses 30 to 71 ps after the zero, and the fit refused it (1 sample within 25 ps).
- The curve (model.PullCurve.from_scan with fit_half_s): the samples within 25 ps of the chord's
  zero are replaced by a least-squares cubic through them (a0 its rising root, P and P' there from
  the cubic, tabulated every 0.25 ps), the rest linearly interpolated. A local cubic rather than a
  periodic fit: the curve is far from a sine (-77 to +33 ps at typical), and a few harmonics would
  carry its far features into the region near the zero. The fit refuses fewer than 6 samples within
  the span or fewer than 2 on a side.

## How the figures moved at typical (the middle-DAC scan, then the landing scan)

Before: the sign-off run of 80d0295 (README, docs/model.md). After: `signoff sim
signoff/onilck.toml model --corner typical` at commit 1be0ed8 (its docstrings aside: the run
started before their last edit), and `... loop --corner typical` on the working tree before it (the
version that scanned at the law's prediction, then again at the landing: the same landing scan, to
the digit, as 1be0ed8's single one). All model figures are estimates from the model.

| | middle-DAC scan | landing scan |
|---|---|---|
| scanned point (bank, DAC) | 32, 71 | 36, 114 (35, 94 first, then rescanned) |
| calibration (bank, DAC, trim) | 35, 98.26, 16 | 36, 114.98, 17 |
| free period at the point | 495.8 ps | 499.6 ps |
| a0 (zero-pull arrival) | 291.0 ps | 285.66 ps |
| slope at the zero | 0.412 (chord) | 0.539 (fit) |
| model's lock point; beta there | +1.18 ps; 0.412 | +3.24 ps; 0.530 |
| z0 (trim 16) | +1.0 ps | +6.92 ps |
| track_bw | 10.8 MHz | 15.75 MHz: over the 12 MHz limit |
| relock | 15 cycles | 15 cycles |
| cold start | 12.7 us | 12.07 us |
| drift_bw | 54.9 kHz | 47.56 kHz |
| jitter | 0.383 ps | 0.412 ps |
| inj_offset (loop bench) | -5.5 ps | -1.08 ps |
| agree (loop bench) | 4.0 % | 1.71 % |

Slow and fast (`signoff sim signoff/onilck.toml model --corner slow` and `--corner fast` at
1be0ed8; before: the sign-off run of 80d0295):

| | slow before | slow after | fast before | fast after |
|---|---|---|---|---|
| scanned point | 28, 72 | 31, 106 | 37, 64 | 40, 101 |
| calibration (bank, DAC, trim) | 30, 89.21, 20 | 31, 106.35, 21 | 40, 105.01, 11 | 40, 101.05, 14 |
| a0 | 294.1 ps | 290.93 ps | 288.5 ps | 283.72 ps |
| slope at the zero; beta at the lock point | 0.379; 0.379 | 0.451; 0.451 | 0.441; 0.441 | 0.487; 0.488 |
| z0 (trim 16) | +21.6 ps | +26.03 ps | -11.2 ps | -5.48 ps |
| model's lock point | +1.32 ps | +0.82 ps | +2.00 ps | -0.15 ps |
| track_bw | 9.66 MHz | 12.29 MHz: over | 11.9 MHz | 13.74 MHz: over |
| relock | 21 | 18 | 17 | 15 |
| cold start | 14.1 us | 13.78 us | 13.2 us | 11.64 us |
| drift_bw | 62.1 kHz | 55.11 kHz | 50.4 kHz | 42.97 kHz |
| jitter | 0.342 ps | 0.372 ps | 0.499 ps | 0.515 ps |
| inj_offset, agree (loop bench) | -2.1 ps, 1.8 % | not run | -5.0 ps, 7.8 % | not run |

track_bw misses the 5 to 12 MHz at every corner with the landing scan: 15.75 (typical), 12.29
(slow) and 13.74 MHz (fast).

At (35, 94), the law's prediction, the scan read a0 288.79 ps and a slope of 0.494 at the zero; at
(36, 114) 285.66 ps and 0.539: over one bank and 20 codes a0 moved 3.1 ps and the slope 9 %.

## track_bw over 12 MHz at typical: what was tried (all at typical, model estimates)

1. The middle-DAC scan, the chord between samples 31 ps apart (sign-off run of 80d0295): 10.8 MHz.
2. An earlier landing-code scan with the chord (notes/loop-detector-zero-bias.md): 12.5 MHz.
3. The landing scan of this change at (36, 114), the cubic over +-25 ps: 15.75 MHz (beta 0.530).
4. The same samples with other reductions (a script on the run's record, the model's step response
   at the calibrated codes): the chord 16.08 MHz (slope 0.555 at the lock point); a quadratic over
   +-15 ps 15.34, +-20 ps 15.57, +-25 ps 15.65 MHz; a cubic over +-20 ps 16.20 MHz. Every reduction
   of these samples reads 15.3 to 16.2 MHz: the miss is in the curve the scan measures at the
   landing, not in where its samples fell.
5. The law's prediction (35, 94), scanned by the first version: slope 0.494 at the zero (about
   14 MHz by H(z)); the calibration does not run there.

No circuit was changed. The injection's strength at the codes the loop runs at is what sets the
figure (the pulsed tail's current follows the corner, the RC-set pulse width 72 to 107 ps, the
tank's amplitude); the tail current set by a reference is the proposal on record
(notes/loop-detector-zero-bias.md).
