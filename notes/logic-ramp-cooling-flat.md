# The cooling ramps lost lock in the varactor's flat part

- Seen: the ramp cases from the lowest landing the search's new decision allows (ramp_cooling,
  ramp_cooling_slow, ramp_cooling_fast: +0.735 % of free-running frequency over 320000 cycles, the
  logic bench on the tree of 3dbf754 and again after the merge) lost lock at all three corners,
  worst offset 250 ps (the tank on to the other zero, then a recalibration).
- Cause: from DAC 66 to 74 the ramp takes the code below 60, where the measured law gives 70 to
  99 ppm of f an LSB (4 to 6 times less than at its steepest); the final gear's slew, 1/8192 LSB a
  cycle, is 8 to 12 ppb a cycle there against the ramp's 23. The decisions then run one way, and
  lock_detect's rule (a run of 4095 equal decisions) declares the lock lost.
- Tried: the same ramps over 1280000 cycles (9.8 C/ms) pass at the three corners (worst offset
  0.95 to 1.34 ps, 3dbf754); that eases the stimulus and was not kept.
- Fix: below code 60 (the law's knee) the final gear takes 4 times its step (onilck_ctrl.sv): a
  loop gain of 280 to 396 ppm an LSB there against 361 to 406 at the steepest point, where
  drift_bw is measured. With the knee at 56 the three ramps still lost lock (the four codes above
  it at the law's 70 to 99 ppm an LSB); at 60 they pass at 320000 cycles: worst offset 1.51 / 1.01
  / 1.33 ps at typical / slow / fast, the DAC down to 17.3 / 6.0 / 20.8.
- Left: slow's ramp ends 6 codes above the integrator's rail; what the varactor does between the
  law's points (60 and 78) was not measured, and just below 60 its gain may lie above the law's.
