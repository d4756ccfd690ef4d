# Logic: pull-in ended while the tank slipped, and the loop locked 59 ps off its zero

- Seen (`python3 benches/logic.py`, 2026-12-19, in the work committed as 162b37a before the fix
  below, with the bank search moved to DAC 96 and the model bench's parameters of that day):
  relock_typical (seed 4) missed with a worst relock of 474 cycles. Its trace: the search ended on
  bank 34 (seed 1's cold start ends on 35), where the DAC had to lower the frequency by about 0.7 %;
  PULLIN left after 117 cycles with the DAC at 94.5 while the tank still slipped; the tank was then
  held by the injection at e = +221 ps, on the pull curve's plateau (22 to 30 ps of pull from +100
  to +250 ps) at a frequency error of about 0.27 %; the detector read one sign, so the detector-zero
  calibration walked refd's trim to its rail (code 0) and the slow gear left the loop at e = +59 ps,
  where the railed trim's zero sits, with the tank's free-running frequency still about 0.25 % off.
  lock_detect passed it (the decisions alternate there), and each reference loss then relocked
  slowly.
- Cause: PULLIN's exit rule, 4 sign changes of bb within 64 cycles, is met by a slipping tank (two
  changes a slip, a slip every 20 or so cycles at that error), not only by a tank near the
  detector's zero.
- First fix, not kept: PULL_CHANGES 12 (of at most 15 counted). relock_typical then passed, but
  the pull gear's dither near the zero gives fewer changes than that, so pull-in ran to PULL_MAX
  and every cold start took over 20 us (20.07, 20.71, 20.48 us at typical, slow, fast).
- Fix: PULL_CHANGES stays 4, and the fast gear after ALIGN runs FAST_N cycles at least and then
  until the decisions alternate by the same rule (at most PULL_MAX cycles). A tank held at the
  plateau by the injection is locked, does not slip, and reads one sign: the fast gear walks the DAC
  on until the tank comes to the detector's zero. `python3 benches/logic.py` after it, in the same
  work: 0 failures of 14 cases, cold starts 12.84 / 13.42 / 13.95 us, relock 15 / 21 / 16 cycles
  (docs/logic.md).
- Not done: a calibration that ends with refd's trim at a rail is still taken as good; a rule that
  treats it as a failed calibration (and restarts) would catch any other way into such a false lock.
