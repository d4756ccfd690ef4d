# The switch's pull curve folded by half a period

- The change (onilck/model.py, onilck/params.py, commits 636aa54 and b851ac2): the model takes the
  switch's pull curve as periodic in T0/2. model.PullCurve.fold copies each scan sample half a
  period on; PullCurve.from_scan always folds, so e = 0 stays the pol = 0 zero (chord_zero's rule:
  of the folded scan's rising zeros, the one nearest the tank's rising zero crossing), the local
  cubic at e = 0 takes every sample within FIT_HALF_S = 40 ps of it after folding, and the other
  zero is at exactly -T0/2 with the same fit (evaluated there, not tabulated: the curve's `folded`
  flag makes P and P' near -T0/2 the fit's at the phase half a period on). The two zeros have one
  slope, one pull range and lock points exactly half a period apart. OTHER_PULSES,
  params.coarse_other_zero and PullCurve._other_zero_fit are gone. The scan: COARSE_PULSES = 7
  (folded on 7 phases 35.7 ps apart), DENSE_PULSES = 6 over +-25 ps of the pol = 0 estimate only,
  the free run as long as the coarse run.
- Why: the switch, its driver's gate coupling, the well ties, osc_core and the bank are differential
  and symmetric; only the loads break the symmetry, slightly. The model bench on the tree of 82161de
  (a dense run and a fit at each zero, each zero measured on its own; `signoff sim
  signoff/onilck.toml model --corner CORNER -j 1`, bank_inj extracted, model estimates) read the
  other zero 0.03 / 0.05 / 0.38 ps from half a period at typical / slow / fast, slopes 0.344 / 0.341,
  0.271 / 0.273, 0.402 / 0.391 at the two zeros (up to 3 % apart, within the 4 % to which this scan
  reads a slope: notes/model-pull-fit-window.md), pull ranges -23.9..+7.6 / -26.5..+9.3,
  -21.8..+6.6 / -19.9..+5.9, -30.9..+10.9 / -29.5..+9.5 ps, track_bw 8.80 / 8.71, 6.19 / 6.23,
  10.33 / 9.90 MHz. Folding those runs' own samples offline (from_scan on the record's arrivals and
  shifts, no simulation) gave one slope of 0.343 / 0.273 / 0.396 and the wider of the two ranges.
- What the fold takes as the model's error: the zeros' asymmetry of a few tenths of a ps (about a
  tenth of a trim code between the two zeros' trims) and up to 3 % in the slope.

## A dense run that leaves the fit short

- Seen: the model bench at points beyond the three corners stopped twice in measure() with "5 scan
  samples within 25 ps of the zero (2 before, 3 after it); the fit needs 6, two on each side"
  (reported to this work; those points were not rerun here).
- Cause: the dense run is placed about the coarse chord's zero, which the curve's bend puts off the
  zero; where the zero falls between two samples with one side of it short, the fit has too few.
- Fix: after the dense run the scan applies the fit's own acceptance rule
  (model.PullCurve.fit_window, which from_scan applies too); while it fails, a further dense run of
  EXTRA_PULSES = 3 goes on the short side (the side with fewer than two, else the one with fewer),
  at 0.2, 0.45 and 0.7 of FIT_HALF_S from the zero as the folded scan so far gives it
  (params.extra_targets), at most EXTRA_RUNS = 2 times; still short, from_scan fails with the same
  message as before. Tests: tests/test_model.py (the rule, a zero between two samples with one alone
  on its side), tests/test_params.py (the placement on each side, the scan's loop with its decks
  patched: no further run when the window holds, one run on the short side, at most two and then
  the failure). In the three runs below the dense run held 4 samples on each side of the zero: the
  repair did not run in any simulation.

## The runs

`env PATH=$PWD/build/venv/bin:$PATH /usr/bin/time -v signoff sim signoff/onilck.toml model --corner
CORNER --out build/sim_model_CORNER -j 1` on the tree of b851ac2, the three corners side by side on
this machine (shared with other work, load average up to about 10); bank_inj extracted, the other
cells schematics; model estimates. In brackets the 82161de runs.

| | typical | slow | fast |
|---|---|---|---|
| calibrated: bank, DAC, trim, pol | 34, 93.410, 7, 1 (34, 93.395, 7, 1) | 30, 109.352, 10, 1 (30, 110.141, 9, 1) | 40, 105.277, 4, 0 (40, 105.582, 3, 1) |
| stable zeros | e -250.00 and +0.00 ps: slope 0.339, range -25.2 to +9.3 ps | slope 0.274, range -21.9 to +6.3 ps | slope 0.389, range -29.4 to +10.9 ps |
| a0; the folded coarse chord's estimate | 479.69; 481.21 ps | 473.17; 475.74 ps | 483.33; 484.81 ps |
| lock: zero; offset; beta | -250.00; -2.32 ps; 0.349 | -250.00; -3.69 ps; 0.287 | 0.00; -1.66 ps; 0.397 |
| coldstart_us | 17.732 (22.548) | 15.34 (15.444) | 9.66 (14.892) |
| relock_cycles | 17 (20) | 20 (23) | 15 (15) |
| track_bw_mhz | 8.659 at both zeros (8.80 / 8.71) | 6.762 (6.19 / 6.23) | 10.226 (10.33 / 9.90) |
| drift_bw_khz | 68.70 (65.17) | 79.83 (75.69) | 58.08 (58.45) |
| jitter_ps | 0.404 (0.403) | 0.425 (0.446) | 0.516 (0.515) |
| params line: wall; ngspice and reduction | 524.0; 520.3 s (867.3; 863.4) | 507.8; 504.8 s (843.7; 840.6) | 540.8; 538.4 s (895.3; 891.8) |
| free, coarse, dense | 57.5, 167.5, 125.9 s (155.3, 243.6, 255.9) | 60.2, 153.9, 127.5 s (152.0, 258.2, 218.3) | 66.8, 159.1, 130.1 s (166.0, 249.6, 242.6) |
| pd, caps, frequency chain, trim, divider | 12.6, 6.7, 79.3, 33.3, 37.4 s (12.5, 9.5, 123.1, 35.6, 27.9) | 11.6, 6.8, 80.0, 32.1, 32.6 s (15.1, 8.5, 110.2, 41.5, 36.9) | 9.9, 11.2, 79.0, 46.1, 36.1 s (15.2, 7.7, 121.6, 52.9, 36.1) |
| the bench: user + sys; wall | 751.6 + 5.4 s; 12:49.8 | 754.6 + 5.6 s; 12:52.8 | 794.4 + 5.8 s; 13:33.0 |

The relock cycles at the 32 phases (RELOCK_PHASES_S in order):
- typical: 10, 8, 9, 16, 11, 6, 0, 3, 7, 8, 9, 4, 16, 2, 10, 9, 8, 9, 14, 17, 11, 9, 0, 8, 7, 6, 10, 4,
  16, 4, 7, 10 (82161de: 10, 8, 7, 7, 6, 5, 0, 4, 6, 7, 10, 12, 20, 14, 12, 9, 8, 9, 8, 7, 7, 9, 0, 4,
  5, 6, 9, 12, 18, 14, 11, 10);
- slow: 6, 9, 8, 13, 4, 3, 16, 13, 12, 14, 20, 8, 14, 6, 12, 2, 5, 9, 9, 6, 4, 4, 7, 9, 12, 14, 9, 17,
  14, 12, 5, 10 (82161de: 18, 7, 12, 15, 21, 18, 15, 12, 12, 11, 10, 9, 9, 12, 6, 2, 18, 8, 11, 15,
  23, 19, 15, 13, 12, 11, 10, 10, 9, 8, 6, 0);
- fast: 11, 6, 5, 9, 0, 3, 6, 6, 9, 11, 15, 11, 6, 8, 8, 10, 6, 6, 10, 8, 8, 4, 6, 7, 5, 11, 15, 0, 10,
  8, 8, 7 (82161de: 14, 14, 9, 9, 7, 7, 6, 6, 5, 4, 14, 0, 6, 9, 7, 7, 14, 13, 10, 6, 1, 4, 7, 7, 9, 4,
  15, 11, 9, 9, 10, 10).

Reading them:
- The slopes sit where the two zeros' were (0.339 against 0.344 / 0.341 at typical); the ranges
  are one of the two as before, the wider at each end the samples give. track_bw is now one figure
  for both zeros; it moved by -2 %, +9 % and -1 %: at slow the lock sits 3.69 ps before the zero
  (+1.08 ps after it before), where the fit's curve is steeper (beta 0.287 against 0.266).
- Cold start: 17.73 us at typical, under the 20 this time, 22.55 before. The known PULLIN problem
  with two zeros (the logic's, worked on elsewhere) is not touched by this change; the figure moves
  with where the calibration's trajectory meets the curve, and one run at each corner does not show
  that it is gone. At fast the lock is now at the pol = 0 zero (pol 0) where it was at the other
  before: the curves are alike there, and which zero the cold start meets first is the trajectory's.
- Relock's worst moved 20 -> 17, 23 -> 20, 15 -> 15; the curve between the zeros is now linear
  between folded samples 35.7 ps apart (45 ps unfolded with 11).
- Cost: the other decks, the same in both trees, took 20 to 22 % less in these runs, so the
  machine's load differed between the two sets. Scaled by that ratio, the 82161de pull decks would
  have taken 483 to 531 s under this load against 342 to 356 s here: about 140 to 180 s a parameter
  run, some 21 to 27 core-minutes over a CI's nine parameter runs (an estimate by that scaling; the
  two trees were not run side by side). The transients simulate 21.5 pulse spacings against 36.5.
  The figure given to this work for the scan before the fold (580 to 632 s a parameter run:
  notes/ci-budget.md) is not that of the 82161de runs above (841 to 892 s), which ran under another
  load.
- Not run: the loop bench, the other benches, the points beyond the corners where the dense run fell
  short, and any run in which the repair's further dense runs were simulated.
