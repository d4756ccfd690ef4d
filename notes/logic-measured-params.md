# The logic with the model bench's measured parameters: failures met and their fixes

All runs: onilck/closedloop.py (cocotb 2.1, Icarus 13) with the parameter files of the model bench's
runs of 2026-12-19, `python3 benches/model.py --corner C` at each corner
(build/run/CORNER/model_params.json; schematic, estimated wire loads, through the model), run from
the command line in the work committed as a9031bd.

- Cold start 21.5 us at fast (limit 20). Seen (trace, seed 1): bank search 1272 cycles, pull-in 255
  (DAC 64 to 26), detector-zero calibration 851, SLOW 193. Causes: (1) the bank search ran with the
  DAC at 64, and from 64 the varactor's capacitance down to code 0 is less than one bank step at all
  three measured laws, so the DAC had to reach to the varactor's flat end (code 26 at fast, about
  0.2 MHz/LSB) and the pull-in and the calibration's DAC loop slewed there slowly; a target just
  above the next bank's frequency would have been out of reach. (2) In the calibration's dead zone
  the DAC loop halved its step every 4 periods without a flip, from 2 LSB to 1/32 LSB (about 24
  periods), though the evidence depends on the skip's excursion, not on the step. (3) The first step
  of 2 LSB (GAIN_ZCAL 0x93) moved the locked phase by about 14 ps at the steep codes, several trim
  steps, and the zero loop walked after it one code a period. Fixes: the search at DAC 80 (one bank
  step then ends at codes 53 to 80, the steeper part); 4 quiet periods take the wide skip at once
  (8 pulses) and stop the calibration after 4 more; GAIN_ZCAL 0x74 (1/2 LSB first, 1/16 LSB final).
  Now 12.9 / 14.1 / 14.0 us at typical / slow / fast (seed 1), at most 15.0 us over seeds 1 to 8.
  Tried and left: the search at DAC 88 (more reach downward) put the fast law's target near three
  trials: three 256-cycle recounts, 1535 cycles, 19.4 us at seed 1. The search's time depends on
  where the target falls among the trials; its worst case (three recounts) stays open.
- Injection phase offset 5.9 ps at slow (2 of 8 seeds) with the wide skip of 6 pulses: the pulses
  sat 1.6 ps from the zero-pull point between codes at +0.9 and +5.9 ps, in the DAC loop's dead zone
  (about s / (NSKIP_F beta) = 2.2 ps at slow), and the freeze rule, with no evidence either way, kept
  the farther one. Fix: 8 pulses in the wide skip (dead zone 1.7 ps; four pulses still recover the
  excursion before the ordinary decisions). Now within -0.8 to +1.8 ps over seeds 1 to 8 at every
  corner; the choice between the two codes in the dead zone stays a guess (within about one trim
  step).
- drift_step gave no drift_bw at typical: the code settled at 1.26 to 1.34 of the step (0.82 at
  fast, where the figure came out regardless). Cause: the steps crossed an integer code (the tracker
  settled at 93.05 and 92.97); the DAC's sigma-delta kicks the tank up every few tens of cycles at a
  fraction near 0 and down near 1, which skews the phase's distribution; the decisions hold its
  median at the detector's zero, so the mean phase (and the pull) moved with the step and the code
  made up the difference. A Python copy of the tracker around the model gave the same 1.33. Fix:
  start at the middle of the LSB (DAC_FRAC = 128, the law offset there), average 10 steps, normalise
  each by the code change that cancels it (from the law), and require the average to settle within
  15 %: settled 0.97 to 1.04, drift_bw 49 to 63 kHz over the three corners. A first try that preset
  the fraction but left the law offset at the integer code drifted back to the integer in the first
  cycles and showed the same 1.28.
- Relock 24 cycles at slow (limit 24): after a reference loss the first three returning edges gave no
  pulse, because inj_en was gated by ref_lost until div had seen the reference again. Fix: inj_en is
  not gated by ref_lost (no reference, no pulse; the register keeps its value while clk is stopped).
  Now 21 / 15 / 18 at slow / typical / fast (the model bench's seed); what is left is the pull curve
  near the tank's unstable point.
- Earlier (second round, stand-in parameters), kept here from the logic document: drift_step lost lock
  while its model started at bank 32, DAC 64 during the reset cycles (the tank ran 1.3 % off and met
  the pulses 190 ps away); the tank now starts at the preset codes and at the zero of the trim code
  nearest the zero-pull point.
