# The logic bench's listed misses, analysed (tests/cases/listed_misses.txt)

Twelve listed checks of nine cases carried "not analysed further" or a reason without the reading
behind it; one more (pol_ovr_locked_typical's pol_flips_max) came with the override's repair
(notes/logic-track-start-pol-override-settled-lock.md). Each is one of: mended in the RTL; a check
that asks for what its scenario cannot give, kept listed with that reading and a check beside it
that the scenario can meet; or kept listed with its cause found. Logic only (RTL in Icarus around
the model). The frequency detector's counts below were read from its done pulses (u_fc.count,
u_fc.win_q, the bank at each) in runs of the cases on the tree of b9f4c8c, with a cocotb probe
around onilck/closedloop.py's test that is not part of the project (the bank search's decisions
are the same on af31574: the search did not change); the cases' results are the logic bench's
(`python3 benches/logic.py`) on that tree (its RTL is that of 447adee but for comments).

## The six landing cases and research_step_slow: the 256-cycle count at the landing's edge

The landing cases place the target a fraction m of a count (landing_counts) from the edge that the
search's rule turns on (tools/logic_cases.py). A count of W reference cycles lies within one of r W
(bank_search's header): a trial m/W above the target counts W + 1 at a fraction m of div's phases
against the window and W at the others, and the rule keeps the trial only on W + 1 (on W it is
counted again up to 256 cycles and then dropped, ending on the code below). Which side a run reads
is its seed's phase; the cases were written for seeds that read the side they ask for on the
parameters of their time, and on the model bench runs of db26136 none does:

| case | landing_counts | the trial that decides | its count | outcome | the case asks for (at about this share of phases) |
|---|---|---|---|---|---|
| landing_high_typical | 0.2 | 32 (bit 5) | 32, 64, 128, 256 (each its window) | dropped: bank 31 | 32 (about 20 %) |
| landing_high_slow | 0.06 | 27 (bit 0) | 256 in 256 | dropped: 26 | 27 (about 6 %) |
| landing_high_fast | 0.06 | 37 (bit 0) | 256 in 256 | dropped: 36 | 37 (about 6 %) |
| landing_low_typical | 0.02 | 33 (bit 0), 0.98 counts above | 257 in 256 | kept: 33 | 32, the drop (about 2 %) |
| landing_low_slow | 0.04 | 28 (bit 2), 0.96 counts above | 65 in 64 | kept at once: 28 | 27 (W at 64, 128 and 256: about 4 % at the last) |
| landing_low_fast | 0.16 | 38 (bit 1), 0.84 counts above | 257 in 256 | kept: 38 | 37 (about 16 %) |

Every outcome is the one bank_search's rule gives for the count read: the checks (parked bank) ask
for the other side of a count that this scenario's phase does not give. They stay listed with that
reading; beside each the case now checks bank in the rule's two codes ([31, 32], [26, 27], [36, 37],
[32, 33], [27, 28], [37, 38]) and the cold start within the specification's 20 us, both met (14.25,
12.85, 12.00, 11.15, 12.13, 10.86 us). Changing a seed to one that reads the asked side would swap the
case for one that passes, and is not done.

research_step_slow (bank): after the -1 % step, the new search's trial of the rule's code 26 (bit 1,
0.136 % above the stepped target, 0.35 counts of the 256-cycle window) counted 256 in 256 cycles and
was dropped; the trial of 25 counted 258 and was kept: bank 25, the code below the rule's that the
rule takes for a count of exactly 256 (the search after the step: 32, 16, 24, 28 then 26 and 25; the
lock 2350 cycles after the step). The count gives 257 at about 35 % of phases. Kept listed with its
cause found: the check that the scenario can meet (the rule's two codes) would take this check's key.

## track_locked_typical and track_locked_late_typical: a lock later than max_cycles

Both write BANK 30, DAC 40 and track_start while locked (200 and 1000 cycles into LOCKED). On the
parameters of the model bench runs of db26136 these codes free-run 0.10 % of f below the target, inside
the pull range (0.88 % above on the parameters the cases were written for). Trace of
track_locked_typical on the tree of b9f4c8c (onilck/closedloop.py's trace):

- the write at cycle 2134: ALIGN, POL at pol 0 (taken from POL's value bit; the bank's and DAC's step
  moves the tank through the DAC filter's lag to near pol 0's zero), the verdict keeps pol 0, the slip
  to the chosen zero (20 cycles), ALIGN and POL at pol 1 right, SLOW at 2205;
- in SLOW the pulses hold div 20.4 ps from the detector's zero: every decision is 0 (0 ones in every
  64-cycle window), and the gears walk the code from 40.0 to 45.9 in 4097 cycles in the varactor's
  flat part, where 12 codes move f by 0.06 to 0.10 % (a medium-gear 4.1 LSB in 256 cycles, then the
  final gear's 1/4 LSB each 512); no window passes and SLOW times out (FLAGS2 0x2);
- INJOFF at 6302 (4168 cycles after the write), the new search ends at bank 32, SLOW at 7955, and
  locked would rise about 130 cycles later: after max_cycles (8000, the run ends at 8008).

On af31574 the same codes stood in SLOW for the same time-out with pol 0 (the failure mended by the
first repair of the note above); the mended sequence reaches the same time-out by another way, since
the codes themselves cannot be tracked in SLOW. The checks locked and state (and track_locked_late's
bank, read in the new search's BANK at trial bank 34) ask for the lock after a new search, which this
scenario's max_cycles does not reach: kept listed with that reading. Beside them each case now checks
the time-out that gives the preset codes up: flags2 2 (slow_timeout at the run's end) and INJOFF within
4600 cycles of the write (SLOW_MAX, 4095, and at most 447 before it: ALIGN's 7 and POL's 18 twice and
the longest slip, 397); both met (4168 cycles). Their other checks (no lock within 128 cycles, never
locked at bank 30, two searches, the new search's bank in [31, 32]) pass, or in the late case are
read before the run's end.

On the tree whose PULLIN skips the void decisions of its divider resets (the harness reading the
held divider low; notes/logic-pullin-void-decisions.md) the cold start before the write takes
another course (PULLIN 133 cycles, locked at bank 32, DAC 91) and the same codes give the same
SLOW: the write at 2053, SLOW at 2124 with every decision 0, the code from 40 to 46, SLOW ended at
4097 cycles (INJOFF at 6221, 4168 after the write), the new search's SLOW at 7891, the run's end at
8009 still in SLOW. There track_locked_typical's flags2 reads 0, not 0x2: SLOW's time-out (tmo at
SLOW_MAX) and lock_detect's loss of lock on a run of RUN_MAX (4095) equal decisions come in the same
cycle (lost high at tmo 4095, read by a debug trace of u_seq's slow_tmo_q, lost and tmo), and
slow_tmo_q takes !lost. Which comes first is a cycle: lock_detect's run counts from SLOW's first
enabled cycle when its last_bb, kept while the monitor was off, equals SLOW's first decision; that
last_bb is LOCKED's last decision before the write, 0 here (1 on the RTL before, where the run began
a cycle later and the time-out came alone). Kept listed with that reading; the late case's flags2
still reads 0x2 (its trial bank at the run's end is now 33).

## pol_ovr_locked_typical: pol_flips_max

The override holding pol 0 now pulls in with the sequencer's own select at the kick's zero (pol 1)
and slips to pol 0's zero (POL_RD 0x14: one flip, the slip's). The check (0 flips) asks for a select
held through the pull-in, which the kick's one zero rules out: a select held at pol 0 cannot bring
the tank from the kick's zero to pol 0's (the detector reads one sign there at every trim code, and
no walk or FAST can centre the DAC for a slip). Kept listed with that reading; beside it the case
checks the lock at the pol 0 zero within 2500 cycles of the write (met: 1920, zero_end_pol 0; 1927 on
the tree that skips PULLIN's void decisions).

## ramp_heating_drift_fast_1v14 (kept_lock, worst_offset_max_ps)

Heating from the search's highest landing with fast devices at 1.14 V, the parameters (python3
benches/model.py --corner fast --vdd 1.14) and each code's drift (python3
tools/temperature_drift.py --budget --corner fast --vdd 1.14 --bank 34) measured there on the tree
of 32da6cb. Read (python3 benches/logic.py --only ramp_heating_drift_fast_1v14): the tracker ran
the DAC from 95.93 to its top as the law fell, lock_detect's rail rule dropped locked (FLAGS 0x20),
and the sequencer searched again and relocked at DAC 77.84 at the other zero, 249.93 ps from the
phase at lock. Cause: a design miss, not the scenario: the DAC's reach above 96 at 100 C (1.231 %
to code 126) is short of the drift at 96 (1.296 %), as the drift bench's drift_room_heating reads
(-0.064 %, pending; notes/drift-budget-supply.md).
