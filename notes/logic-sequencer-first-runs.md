# The whole logic around the model: failures met in its first closed-loop runs

All runs: onilck/closedloop.py (cocotb 2.1, Icarus 13) with the stand-in parameter sets of
tests/cases/logic_coldstart_*.json (not measured; model, not schematic).

- Pull-in ran the DAC to a rail. Seen: after the bank search (injection off, div's advance having
  wandered by tens of ns) injection came on with the pull-in gear and bb stayed 1 until the DAC
  reached code 0 (cal_fail with fail_rail). Cause: bb reads div's advance, which holds every tank period
  the tank slipped; with the frequency already corrected the advance was still positive, so the
  tracker kept lowering the code (a phase integrator with no phase correction). Fix: ctrl_seq's
  PULLIN resets the divider at once and every 16 cycles, so the advance stays within a few tank
  periods of the tank's own phase and bb reads the direction of the slip, or the phase once locked.
- Bank search too slow (1476 of the 20 us budget's 2500 cycles at typical). Cause: an unsure count
  (within one of its window) doubled the window and counted again, up to 512 cycles, so the bits
  near the target cost 32 + 64 + ... + 512. Fix: an unsure count is counted again at once over the
  longest window (256); still unsure there, the trial is within 0.8 % of the target and the search
  stops on it (the DAC covers that). About 1100 cycles at typical now.
- Lock lost right after it was declared. Cause: the frequency detector's window changed from 128 to
  1024 cycles at the LOCKED state while a 128-cycle count was in flight, and the lock detector
  compared that count with 1024. Fix: freq_count returns the window of its count (win_q), which
  the lock detector uses.
- Lock lost after every relock (a new bank search each time). Cause: a count that began before the
  reference loss ended after it: div went on counting with clk stopped, so the count was 50 over.
  Fix: lock_detect ignores the first count that ends after it is enabled.
- Detector-zero calibration walked ztrim to its rail (typical) and stopped one code off (slow).
  Cause: the vote read after a skip is sign(e - z + 2d): it tells the sign of d only when the
  tracker holds e at z. With a gear of 1/32 LSB a decision the phase had not followed a 4 ps move of
  z within 16 cycles; with 1/16 LSB a decision (K = 1) its dither through the DAC filter's lag was
  +-4 ps at slow, as large as 2d. Fix: 48 cycles of settling after each move and a gear of 1/16 LSB
  each 4 net decisions (GAIN_MED 0x24), whose dither is about one step. Open: the fast-like set
  still stops at a wrong code (docs/logic.md); the votes need more margin against the tracker's
  dither or more votes near the end.
- A lock that never came in SLOW. Cause: the final gear (1/8192 LSB a cycle) takes about 800 cycles
  to centre the 1 ps that the calibration's gear leaves, and the lock windows wanted 25 to 75 % of
  decisions high. Fix: the first 256 cycles of SLOW run in GAIN_MED, the windows accept 1/8 to 7/8.
