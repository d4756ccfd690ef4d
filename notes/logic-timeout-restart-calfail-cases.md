# Logic: SLOW's time-out, the restart after a loss of lock and the calibration's failures as cases

- Seen: docs/logic.md and the datasheet's modes table made claims that no case of the logic bench
  read: SLOW's time-out (SLOW_MAX, 4095 cycles, then a loss of lock with FLAGS2[1]); the restart
  after a loss of lock (the case lossoflock reads only the loss, not the new search's lock or its
  polarity); and cal_fail with FLAGS.fail_high (a target above the bank's range), fail_dead (div
  not running) and fail_rail (the DAC at a rail in the pull-in). Only calfail (fail_low) ran.
- Cause: no scenario kept SLOW from locking; the harness had no dead oscillator and read neither
  FLAGS2 nor, in the sequence scenario, where the tank ends; the bench had no check for a flag
  that must be clear, for FLAGS2, or for a visit's least length.
- Fix: onilck/closedloop.py's "div_dead" (div held at a level from time 0, the detector reading
  it: tests/test_closedloop_dead.py), FLAGS2 read at the end of the coldstart and sequence
  scenarios, and end_offset (the sequence run's end zero and phase offset, from the model's
  phase over its last 256 cycles: tests/test_closedloop_sequence.py); benches/logic.py's checks
  flags_clear, flags2, visit_min, zero_end_pol and offset_end_abs_max_ps
  (tests/test_logic_sequence_checks.py); six cases, written by `python3 tools/logic_cases.py
  --only NAME ...` with params_like (each case's reason says how its scenario is made):
  slow_timeout_typical, lossoflock_restart_typical, lossoflock_restart_slow, calfail_high,
  calfail_dead, calfail_rail. No RTL was changed: every new case passes on the RTL of 03e8b3f.

## What the checks catch (RTL copies with one edit each, not committed)

`python3 benches/logic.py --rtl COPY --only slow_timeout_typical calfail_high calfail_dead
calfail_rail` on the tree committed as e75779c, COPY a copy of its rtl/ with one edit:

| edit | result |
|---|---|
| ctrl_seq: `slow_tmo_q <= lost` in SLOW (the flag's sense swapped) | failures = 1: slow_timeout_typical, FLAGS2 = 0x0, expected 0x2 |
| ctrl_seq: SLOW_MAX 2047 (half) | failures = 1: slow_timeout_typical, the longest SLOW visit 2049 cycles, expected 4095 or more |
| bank_search: fail_high and fail_dead swapped in the code-0 recount | failures = 2: calfail_high, FLAGS 0x4 (fail_high not set, fail_dead set) |
| ctrl_seq: fail_rail_q not set at PULLIN's rail | failures = 1: calfail_rail, FLAGS 0x0 |

The swapped flags of the code-0 recount leave calfail_dead passing: a dead div is caught in the
search's first count (its MEAS step), which the edit does not touch.

## The time-out against RUN_MAX

SLOW_MAX and lock_detect's RUN_MAX are both 4095, so a SLOW whose decisions read one sign from
its first cycle reaches both at about the same cycle. With the tank moved to the other zero at
SLOW's cycle 0, 1 or 2 (the kick of slow_timeout_typical at "after" 0, 1, 2), or at ZCAL's cycle
320, 321 or 322 of its first visit of 323 (so that SLOW starts at the other zero), the time-out
came first at each of the six: SLOW 4097 cycles, FLAGS2 = 2, then the new search and lock at bank
32 (closedloop.run from the command line on the tree of e75779c, the parameters of the case
coldstart_typical, seed 1, sequence scenario, hold 1200, max_cycles 14000). By the RTL (the
monitor's run counter cleared while it is off, SLOW's first cycle), a run of equal decisions from
the monitor's first enabled cycle, equal also to the last decision it held from before, would
reach RUN_MAX in the time-out's cycle, and SLOW would take the loss as the run's: FLAGS2[1] clear,
FLAGS.lock_lost_seen set. No run made that. The case moves the tank 20 cycles into SLOW, which
leaves the time-out 20 cycles ahead of the run.

## Found on the way: locked rose on a slipping tank after a step in the pull-in (not mended)

- Seen (closedloop.run from the command line on the tree of e75779c, the parameters of the case
  coldstart_typical, seed 2, coldstart scenario, max_cycles 16000, after 10, a step of the
  free-running frequency at PULLIN's first entry): +2 %: locked rose 53.6 us after the reset's
  release, at bank 31 and DAC 49, where the tank free-runs 1.40 % above the target (the case's
  law), far outside the pull range, and was still high when the run ended 20 cycles later (the
  scenario runs 10 cycles past lock and then reads three registers); the model's phase over the
  10 cycles after lock spread 128 ps (a slipping tank). +3 %: locked 12 cycles at bank 31, DAC
  34 (2.27 % above), spread 132 ps, then INJOFF and a new search. In neither did the DAC reach code 0 in PULLIN (its lowest
  codes there 45 and 34): PULLIN's polarity tests end its visits before the pull-in gear walks the
  DAC's 1.7 % of downward reach out, so no case makes fail_rail at code 0.
- Cause: after a calibration SLOW's lock monitor takes a 64-cycle frequency count, which is within
  one of 64 for any tank within 1.6 % of 16 f_ref and, at 2.27 %, on the phases where it reads 65;
  a slipping tank's decisions alternate like a locked one's dither, so two windows pass
  (rtl/ctrl_seq.sv's header, the rule on presets, says the same of preset codes and keeps the
  64-cycle count after a calibration because the calibration has checked the codes). Here the step
  came after the search had checked them. At +3 % locked fell again 12 cycles later (then
  INJOFF); which of lock_detect's rules took it was not read, nor how long the +2 % lock stood.
- Fix: none made. A 1024-cycle count in SLOW after every entry (as mon_long does after presets)
  would tell 0.1 % at about 0.5 us more of each cold start and return (the header's figure). Open.
