# Logic: the bank search ended a code, at times two, off its rule

- Seen: the ramp_heating case (typical, its law scaled for the highest landing) ended the search
  on bank 35 where the rule (the largest code at or above the target at SEARCH_DAC) asks for 34;
  the DAC landed at 108.7, with 0.46 % of f left upward against the ramp's 0.735 %, and the loop
  lost lock at the top of the DAC (the listed miss). The same was behind the row bank-search-rule
  of signoff/pending: at slow and fast, and on some seeds of tools/coldstart_sweep.py, the search
  ended a code, once two, off its rule.
- Cause: the first cut decided bits 1 and 0 on one 128-cycle count by its sign, and a count equal
  to the window kept the bit. The count lies within one of r W (r, div's frequency over the
  target; freq_count), so a trial a fraction of a count slower than the target reads W on part of
  the phases of div against the window and was kept: bank 35 at 127.4 counts of 128
  (ramp_heating's law) reads 128 on about 40 % of them. Bits 5 to 2 stopped the search on a
  256-cycle recount within one of 256, with the trial as the code: a trial up to 2/256 slower than
  the target was taken, two codes off where the next lower trial was the rule's. Both errors fell
  on the slow side, the side where the DAC's room (upward, from the highest landing) is the
  smaller one: 0.066 % beyond the drift's need at slow.
- Measured on the first cut (cold starts of onilck/closedloop.py's coldstart scenario run from the
  command line through closedloop.run on a copy of a0d5bef's rtl/, seeds 1 to 16, the logic cases'
  parameters of b29ff13's model bench runs): at typical's law scaled so bank 35 sits 0.15 counts
  of a 128-cycle window below the target, the search ended on bank 36 at 12 seeds (bit 2's
  recount) and on 35 at 4, never on 34; at fast's own law on 40 at 15 of 16 seeds (the rule's 39),
  in 410 to 673 cycles. The unit bench tests/rtl/tb_bank_search.sv, run on the first cut, read 167
  failed checks of 577.
- Fix (rtl/bank_search.sv, its header has the argument and the figures): a count above W is sure
  fast and one below W sure slow at any phase; the decision compares the count with W + 1/2, so it
  never ties; a count equal to W is counted again over twice the window up to 256 cycles, where it
  drops the bit. Bits 1 and 0 count over 256 cycles at once. The search never ends below the
  target; it ends one code below the rule's (faster) only where the rule's code lies within 1/256
  above the target, which the downward room carries (tools/dac_room.py). The early stop of bits 5
  to 2 is gone.
- Cost: a search without recounts takes 740 cycles (704 of windows); the longest in the unit
  bench's laws is 1208. Closed loop (`python3 tools/coldstart_sweep.py --seeds 16 --pols 0` on
  parameter files equal to the logic cases', the model bench's runs of b29ff13; the first cut
  through `--rtl` on a copy of a0d5bef's rtl/, the fix on the tree of e7c0a84), search cycles and
  cold start mean / worst:

  | corner | first cut: search | cold start | fix: search | cold start |
  |---|---|---|---|---|
  | typical | 1010 | 15.29 / 17.09 us | 812 to 947 | 14.33 / 23.22 us |
  | slow | 742 to 1012 | 15.03 / 17.06 us | 812 to 876 | 14.56 / 15.88 us |
  | fast | 410 to 1273 | 10.68 / 18.04 us | 876 to 1141 | 16.81 / 18.75 us |

  In all, mean 13.67 / 15.23 us, worst 18.04 / 23.22 us, 3 / 12 runs over 17 us, 0 / 1 over 20.
  Fast's first cut was quick because it stopped early on bank 40, off its rule (slow side, DAC
  105); the fix counts fast's trial 40 (0.35 % below the target) over 64, 128 and 256 cycles. The
  run over 20 us (typical, seed 12) is the search ending one code below the rule (bank 33, its
  frequency 0.67 % above the target at DAC 96, the rule's 34 being 0.085 % above): PULLIN ran six
  polarity tests and FAST went to PULL_MAX before a catch; the pull-in from the upper end of the
  landing's range is the sequencer's to mend (the DAC could start PULLIN nearer the middle of the
  range the search leaves, below 96).
- Found on the way, in the logic bench's harness (onilck/closedloop.py, Loop.cycle): a div edge
  whose time falls within about 1.5 ps of a reference cycle's end gets its falling edge at the
  cycle's last picosecond, at or before its rise, and the edge is lost (rise and fall in one time
  step). A count over W cycles then reads one low on about 1.5 W / 8000 of windows (5 % at 256):
  seen as 256 edges counted where the tank gave 257.13 (typical's law scaled so bank 35 sits 0.15
  counts below the 128-cycle window, seeds 1, 4 and 10), so the search ended a further code low in
  the bench, which silicon's counter does not do. The cases on the search use seeds where it does
  not happen; the harness is not changed here.
- Also found: the seeds barely move the phase of div against the count windows. The divider is
  released by a reset retimed to the reference (the harness aligns it: Oscillator.align_divider),
  so div starts within one tank period (1/16 of a reference cycle) of the same phase at every
  seed, and the phase at a count is set by the law and the search's path. The cases reach a given
  phase by the law's scale (landing_counts in tools/logic_cases.py), and the unit bench sweeps 16
  phases over a whole reference cycle.
- The whole logic bench on the tree of 3dbf754 (`python3 benches/logic.py`, 7 min 47 s of wall
  time with two cases at once): failures = 6 of 39 cases, reset_unknowns = 0. Three listed misses
  now pass and count until they come off tests/cases/listed_misses.txt: ramp_heating,
  switch_coldstart (pol 0, 12.24 us) and switch_kick_align (pol 1, 12.97 us). Three cases miss:
  - relock_slow: 304 and 183 cycles at its returning phases k = 3 and 4 of 16 (the rest 5 to 17),
    against 24. Traced at k = 3: the tank comes back at e = +86 ps, slips to the other zero within
    30 cycles, POL flips the polarity, SLOW starts at cycle 64 and the phase stays within 1 to 3 ps
    of its final mean, which moves by about 2 ps when the medium gear hands over to the slow one
    (256 cycles into SLOW): the relock measure's 3 ps "for good" is met at cycle 304. The cold start
    now lands on slow's rule bank 29 at DAC 90 (the first cut: bank 30, off its rule, at DAC 110),
    where an LSB moves the frequency 0.036 % against 0.027 %. Run with the new search alone (the
    other blocks of a0d5bef) it reads the same 304; with a0d5bef's RTL, 19.
  - pullin_other_slow_pol1 (pol 1 where it asks for 0) and pullin_other_typical (no polarity flip
    where it asks for one or more): both lock (14.76 and 12.24 us); the search's new length moves
    the tank's phase at PULLIN's start, and the pull-in no longer meets the other zero first, which
    is what these cases were written to exercise.
