# Behavioural loop: failures met and their fixes

- Detector threshold at the wrong delay. With refd sampling div at the reference edge (tbb = 0), div
  (rising about 6.9 ns after the reference) was always high: bb = 1 every cycle and the code ran
  down from 66 to 59 in 37 cycles. Fix: set the divider's initial count (d_fdiv i_count = 13) so
  that div rises about 380 ps after the reference, and refd's delay to the locked div edge
  measured open loop (+hold=1) at code 64.
- Injection too weak or too strong. 20 mS: the tank's crossing delay drifted about 3 ps a cycle at
  -400 ppm (not held). 150 mS: the locked phase moved only 10 ps over 34 LSB, below the resolution
  of the XSPICE detector path (events on 2.5 ps time steps), so the code ran from 66 to 31 without
  bb changing. 60 mS with a misplaced threshold: the code ran to 45 and the tank slipped a cycle.
  Fix: 40 mS (1.6 ps of locked phase per LSB).
- Threshold 3 ps late (tbb = 360 ps): the loop settled at code 61 to 63, mean locked delay 361.3 ps
  against 358.0 ps at zero offset. tbb = 357 ps: code 63/64, mean 358.4 ps.
- ngspice expressions: `lt` cannot name a parameter (it reads as an operator) and `pi` is not defined
  in .param expressions here; the deck uses ltank and pi_.
