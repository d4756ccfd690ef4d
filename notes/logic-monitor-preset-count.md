# The lock monitor passed preset codes three banks off

- Seen: the case track_locked_typical (track_start while locked, bank 30 and DAC 40 preset against
  the calibrated bank 33 or 34), on the tree with the monitor already off in SLOW's first cycle:
  locked rose 130 cycles after track_start and stood for 1046 cycles at bank 30, until LOCKED's first
  1024-cycle count saw the frequency off.
- Cause: lock_detect's SLOW check is two passing 64-cycle windows of decisions and a frequency count
  within one of its window. A 64-cycle count is within one of 64 for any tank within 1.6 % of 16
  f_ref, and a tank slipping by hundreds of ps a reference cycle gives decisions that alternate as a
  locked one's dither does. After a calibration the codes are close enough for this; preset codes
  need not be.
- Fix: after track_start or an override's change ctrl_seq sets mon_long, and the monitor's counts
  are 1024 cycles long in SLOW too (onilck_ctrl's fc_win), as in LOCKED: a count off by two is then
  0.2 % of f, inside the pull range (22 to 29 ps a cycle, 0.27 to 0.36 %). Cold starts and returns
  keep the 64-cycle count (locked about 0.5 us sooner). With it the case never locks at bank 30: a
  loss of lock, a new search, lock at the search's code (the logic bench on 25372c5).
