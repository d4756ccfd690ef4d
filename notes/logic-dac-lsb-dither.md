# The DAC's LSB was too coarse for the lock figure; fractional code with sigma-delta dither

- Cause: at the operating code the varactor's gain is about 0.74 MHz/LSB (370 ppm of 2 GHz). One DAC
  LSB moves the free-running phase by about 2.9 ps a reference cycle; with a per-pulse injection
  correction beta of about 0.32 (benches/blocks/inj_pull.sp, typical) the locked injection phase
  moves by about 9 ps per LSB. The integer drift tracker dithers the code by one LSB in lock, far
  above the specification's 3 ps peak-to-peak lock figure (wander over 16 reference cycles).
- Fix: rtl/drift_track.sv carries a 7+F bit code (F = 4) that moves 1/16 LSB every K net
  decisions, and dithers the DAC's LSB with a first-order sigma-delta (mean over 16 clocks = the
  code); circuits/dac_r2r.sp gains a 3.0 pF cap_cmim filter on vtune (about 30 ns with the ladder's
  9.9 kohm) that averages the dither.
- Figures (benches/blocks/dac_r2r.sp, typical): code step 1 LSB before, 1/16 LSB after (about
  0.6 ps of locked phase by the estimate above); ripple on vtune 0.104 LSB peak-to-peak for the LSB
  alternating at 62.5 MHz, 0.193 LSB for one clock in 16; full-scale step 16.3 ns before, 180.8 ns
  after (to 0.5 LSB). The closed loop was not rerun with the fractional code.
- Bench pitfall met on the way: the step sources' 100 ns pulse width was shorter than the filtered
  settling, so the first run's 63 -> 64 and full-scale settling times were wrong (139 ns, 0); the
  pulses are now 1 us wide.
