# The zero choice's slip: what went wrong on the way, and the fixes

All runs: the logic around the model (onilck/closedloop.py) on the cases' measured parameters of
tests/cases/ (typical, slow, fast), single cases run with `python3 benches/logic.py --only NAME`
or through closedloop.run on a working tree between 4ce2c70 and 4737cc4.

- **The tank ran on past the new zero.** The first slip (DAC offset of 12 codes, removed when the
  detector's decision turned, the trim left at 16) moved the tank from the pol = 0 zero to the
  pol = 1 zero in 12 to 14 cycles, but the tank ran on 98 ps past the zero-pull point at fast and
  at slow (e down to 152.5 ps against the zero at 250 ps), 27 ps short of slow's unstable zero.
  Cause: the DAC's output filter (dac_tau 31 to 44 ns, 4 to 5.5 reference cycles) still held most
  of the offset's drift after it was removed, on top of the decision's one-cycle latency and the
  detector's zero lying some 30 ps beyond the pull's zero on the side the tank came from. Fixes:
  the trim at the end that the tank's counted edge meets first while it moves (the decision turns
  up to the trim's reach sooner: 171 ps at fast), and the offset reversed for 3 cycles on the turn
  (SLIP_BRAKE), which takes back what the filter holds: the tank then stops 30 to 38 ps short of
  its lock point (182 to 190 ps), with 100 ps or more to the unstable zero.
- **A return at the other zero was tested twice.** After a reference loss the polarity test read
  pol 1 wrong, flipped to pol 0, realigned and tested again (25 cycles) before the slip flipped
  back. Fix: a wrong verdict at the chosen zero's polarity goes to the slip at once.
- **locked came back 1064 to 1832 cycles after a return.** The lock monitor's frequency count
  runs 1024-cycle windows in LOCKED; the one under way across the loss was waited out in SLOW
  (lock_detect drops its result, but the next count could only start after it), and SLOW's medium
  gear then left a fraction of an LSB. Fixes: freq_count's abort drops the count under way when
  the monitor starts, and SLOW runs in the final gear from its start after a return with the
  calibration finished. Then: 196 cycles after a return at the same zero, 248 to 260 after one at
  the other (the relock cases at the three corners).
- **The relock row and the slip.** The relock measure read the whole window after a return; with
  the slip, a return at the other zero is back at its lock point only after the slip (97 to 116
  cycles). The specification's relock is from held codes: the measure now reads the span in which
  the logic holds them (RELOCK 40 cycles, ALIGN and POL: 65 cycles or more), with the 32-cycle tail
  inside it, and the cycles back at the chosen zero are printed beside it (relock_zero_cycles).
  RELOCK_N went from 12 to 40 so that the span holds the measure's 64 cycles.
