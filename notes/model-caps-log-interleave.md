# Model bench: the caps deck's state echoes cut by ngspice's notes

- Seen: in the sign-off run of 2026-12-19 (working tree before this fix) the model and loop benches
  stopped at typical with "the caps deck printed 40 operating points, not 41"; slow and fast ran.
- Cause: onilck/params.py checked the caps deck's order by reading each state's echo ("state bank
  B dac D") from the log, which holds ngspice's stdout and stderr together. At typical one
  operating point needed gmin stepping, and ngspice's stderr notes ("Note: Starting dynamic gmin
  stepping") landed inside that echo's line, pushing its "dac D" part lines later, so the
  whole-line pattern missed it.
- Fix: the echoes are counted and checked by their bank code alone (reduce_caps); a test in
  tests/test_params.py feeds a log with such a cut line, and one with an echo missing (which must
  fail).
