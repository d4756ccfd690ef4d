# Model parameters: the small-signal frequency law misses the large-signal capacitance

- Seen (onilck/params.py at typical, outside signoff, in the work committed as a9031bd, before the
  fix below): the law from small-signal capacitances at 2 GHz, scaled by one factor (1.0040) fitted
  to four transients, is off against them by -0.17 % at bank 32 DAC 16, -0.43 % at bank 32 DAC 71
  (the pull point), +1.05 % at bank 0 DAC 64 and -0.45 % at bank 63 DAC 64.
- Cause: two parts. The error falls with the bank code (too high where the total capacitance is
  smallest): a capacitance that the tank has at its swing and not at its operating point, about
  constant, not a scale. And it moves by 0.26 % between DAC 16 and 71 on one bank: the varactor's
  small-signal C-V is sharp (190 fF to 40 fF differential between codes 72 and 100) while the tank's
  0.4 V swing averages it, so the law's DAC gain is too steep in the middle codes and too flat at
  the ends.
- Fix for the varactor (params.large_signal_varactor): the varactor's table is taken from nine
  transients at the pull point's bank, the capacitance that L and the fixed and bank capacitances
  leave at each code's transient frequency, so the law gives the transient frequency at those
  codes exactly and its DAC gain is the large-signal one (0.80 MHz/LSB at the steepest code at
  typical, where the small-signal table said 2.8: with that, the drift loop's measured bandwidth
  was set against a gain three times too steep).
- Not fixed: the bank's small-signal capacitances; the law is 1.8 to 2.1 % high at bank 0 and 0.2 to
  0.3 % low at bank 63 (DAC 64) at the three corners (`python3 benches/model.py --corner C` at each
  corner on the tree of commit a9031bd, 2026-12-19). The bank search in the model then chooses from
  a law that is right near the pull point only; the loop bench calibrates the law's scale at the
  calibrated codes once more with one transient.
