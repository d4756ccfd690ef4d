# Logic: PULLIN ran to PULL_MAX when the pulses held the tank at the other zero

- Seen: the model bench at typical on the tree of 82161de (the switch at 40u; `signoff sim
  signoff/onilck.toml model --corner typical`) read coldstart_us = 22.548 against the limit of 20
  us (slow 15.444, fast 14.892); PULLIN ran its 1023 cycles. The same cold start from the command
  line through closedloop.run (seed 1, its parameter files copied to build/run/CORNER/, the RTL of
  6a0c2be, which has 82161de's logic) gave the same 22.548 us.
- Cause (from the trace): at PULLIN's start the frequency error at DAC 96 lay inside the pull range,
  and the pulses held the tank at the zero near T0/2, where pol 0's div sits half a tank period off
  the detector's slot. There the detector reads the sign opposite to the tank's offset from that
  zero, so the pull-in gear walked the DAC away; the tank left the zero at the end of its pull range
  (+7.6 ps), slipped on to the pol = 0 zero with the DAC already beyond that zero's range (+9.3 ps:
  1.7 ps, half a DAC step, of room), passed it, and was held at the other zero again: runs of 30 to
  34 equal decisions each way, two sign changes in 64 cycles, never the four of the exit rule.
  A second failure of the same rule, with the tank at the right zero (slow, seed 3): the pull gear's
  dither there has runs of 12 and 20 decisions, a period of 32 cycles, and a fixed 64-cycle window
  counted only three of its changes now and then; PULLIN ran to PULL_MAX (21.56 us). A third (slow,
  seed 2, where the bank search ended two codes off): the exit rule met while the tank slipped, and
  the tests and catches after it took 31.58 us with an offset of -10.6 ps.
- Fix (rtl/ctrl_seq.sv, commit 16cdd9d; its header argues it): PULLIN's polarity test. At the end of
  a run of 24 or more equal decisions, or when the decisions alternate, ALIGN and a three-phase test
  in POL (trim codes 0, 31, 0, four decisions each): right (unanimous) ends PULLIN and FAST goes on;
  wrong (one sign at all twelve) flips pol and PULLIN goes on; anything else goes on as it is; at
  most 6 tests a start. The flip rests on the walk: a tank caught at the other zero turns the reading
  at once, and in the flipped polarity the same side of that zero reads the walk's sign.
- Figures, `python3 tools/coldstart_sweep.py --seeds 16` (3 corners x 16 seeds x pol 0 and 1 from
  BIAS, the model bench's parameter files of 82161de's tree in build/run/CORNER/):
  - with the RTL of 16cdd9d: mean 13.54 us, worst 20.35 us, 3 runs over 17 us, 1 over 20 (fast,
    seed 3, where the bank search took 1273 cycles and PULLIN's six tests all came while the tank
    slipped); seed 1 from pol 0: typical 14.67, slow 14.54, fast 10.89 us.
  - with the RTL of 6a0c2be (`--rtl`, a copy of that commit's tree): mean 14.77 us, worst 31.58 us, 14 runs over 17 us, 9 over 20; per corner typical 15.82 / 23.07, slow 16.97 / 31.58, fast 11.52 / 18.85 us; seed 1
    from pol 0: typical 22.55, slow 15.44, fast 14.89 us.
- Variants tried on the way (working copies of ctrl_seq.sv, not committed; the same cold starts run
  through closedloop.run from a scratch script equal to the sweep, 8 or 16 seeds):
  - Flip on two long runs of opposite signs in PULLIN (as FAST's catch), then ALIGN, POL and FAST:
    typical seed 1 18.08 us, but POL's tests then read wrong in both polarities for a tank held out
    of the trim's reach and FAST ran 330 cycles to its catch (worst 31.58 us over 8 seeds).
  - The test with two phases of 8 (codes 0 and 31): 16 seeds mean 13.77 us, worst 19.01 us, 5 over
    17; a tank slipping up through the trim's reach read right (slow, seed 6, pol 1: it moved 220 ps
    during the test) and FAST then caught the wrong polarity. The third phase at code 0 reads 1
    there. With the three phases and PULL_RUN 16: mean 13.84 us, worst 21.09 us, 2 over 17.
  - Flip only when the other polarity's test reads right: 8 seeds mean 16.19 us, worst 29.02 us
    (the tank caught at the end of its pull range is out of the trim's reach in both polarities).
  - Ignore a run's end at the first decision after a divider realignment (a slip's jump): 8 seeds
    mean 14.34 us, worst 20.35 us; with a realignment of the divider inside the test as well: 16
    seeds mean 15.42 us, worst 30.31 us; the realignment alone: mean 14.19 us, worst 23.60 us, and
    with PULL_RUN 24 mean 13.99 us, worst 21.38 us. A new sign required to hold across the next realignment: mean 14.07 us,
    worst 27.39 us.
  - PULL_RUN 16 flipped relock_typical's cold start (a one-zero curve of the current injection,
    seed 4): a run of 20 ended with the tank held on that curve's plateau 230 ps off its zero, the
    test read wrong, pol flipped, the loop then held the tank on the plateau in pol 1 and the
    calibration ran to FAIL. PULL_RUN 24 waits that run out (13.59 us, pol 0).
- Left: a test while the tank slips reads one sign at every code and flips pol (in the 8-seed runs
  of the three-phase test with PULL_RUN 16, 73 of PULLIN's 123 tests came while the tank moved more
  than 30 ps); harmless for the walk, but it decides which zero the tank then meets.
  switch_coldstart_pol1 (the stand-in curve, pol 1 from BIAS, seed 2) now locks at pol 0 at 14.21
  us, where its check asks for pol 1: a listed miss of the logic bench (docs/logic.md). No variant
  above that kept its pol 1 was as good on the sweep.
