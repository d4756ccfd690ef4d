# Detector-zero calibration as two loops: failures met in the first runs

All runs: onilck/closedloop.py with the stand-in sets of tests/cases/logic_coldstart_*.json (model,
not measured).

- The zero loop locked to the skip period. Seen: with ztrim moving on any ordinary decision, the
  code pattern repeated every 16 cycles, so the decision before the skip always met one code and the
  one after it the same code: no flip, no DAC move, and the quiet rule stopped the calibration with
  the pulses 23 ps from the zero-pull point (fast set). Cause: the move could fall between bb_before
  and bb_after, and its timing was locked to the period. Fix: ztrim moves only at the end of a period.
- A dead zone of the DAC loop. Seen: the pulses settled 3 ps from the zero-pull point between codes at
  +1.3 and +5.3 ps (fast set) and the freeze chose +5.3 (offset 5.1 ps). Cause: a flip needs a trim
  code between the phase e and e + NSKIP*d; with a 4 ps step and NSKIP = 2 no code lies there for
  |d| below about 2 ps, so e may stay up to s/(NSKIP beta) away. Fix: 6 pulses dropped once the DAC
  loop is at its final step (d is small then), the coarse steps halved after 4 periods without a
  flip, and the freeze rule takes the side the DAC loop's last evidence points to. Remaining:
  -3.6 ps at the slow set (beta 0.21) with z0 = 0.
