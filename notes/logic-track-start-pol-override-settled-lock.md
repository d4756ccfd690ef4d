# Three paths back to lock that still broke: track_start while locked, POL's override at pol 0, locked soon after lock

Logic only (RTL in Icarus around the model, `python3 benches/logic.py`, the logic bench's harness
onilck/closedloop.py); no transistor run reads these paths. Each repair has a case of the project's
own (tests/cases/, written by tools/logic_cases.py from the parameters of the cold-start cases,
`python3 tools/logic_cases.py --only NAME`) that fails on the RTL before the repair and passes after
it. "Before" is the RTL of af31574 (`git archive af31574 rtl`, run with `--rtl DIR`) with the cases
and harness of the tree named; "after" is the tree itself.

## 1. track_start while locked took POL's value bit with no realignment and no test

Failure: CTRL.track_start went straight to SLOW and set pol from POL's value bit, 0 after reset. From
LOCKED at pol 1 that moved div by half a tank period with the divider not realigned and no polarity
test: the detector read one sign, no window of the lock monitor passed, and the run stood in SLOW
until SLOW_MAX (4097 cycles), then searched again. The listed misses track_locked_typical and
track_locked_late_typical were this (their analysis: notes/logic-listed-misses-analysed.md).

Fix (rtl/ctrl_seq.sv, ts_align): while the injection pulls the tank (PULLIN to LOCKED, RELOCK, POL,
SLIP) and POL's override does not hold the select, track_start goes through ALIGN and POL first, as
a return does: the divider realigned, the polarity tested (a flip where it reads wrong), the slip
where the tank sits at the other zero than the chosen one, then SLOW with the lock monitor's long
counts (mon_long kept through ALIGN, POL and SLIP). From IDLE, BIAS, INJOFF, BANK and FAIL, or under
the override, it goes straight to SLOW as before.

Why not through ALIGN and POL from every state: the loop deck (benches/cosim/loop_logic.sv) and the
drift_step scenario start from BIAS with the tank prepared at the preset codes' zero and the divider
aligned. Tried first: the d_cosim smoke test (tests/test_rtl_cosim.py) failed (div_rst high at
1.5 ns where the deck releases it, and the trim forced to 0 by the test), and drift_step's tank,
free-running at the search's DAC through BIAS, was caught at the other zero before the harness placed
it, so that the test slipped it (drift_step_slow did not reach SLOW within its wait). There is no
lock to realign or read in those states.

Case: track_same_typical (track_start 200 cycles into LOCKED with the cold start's own codes, bank 32
and DAC 91, POL left at pol_val 0): the lock again at bank 32, at pol 1 and the pol 1 zero, with no
new search, within 1500 cycles of the write and not before 128.

## 2. POL's override holding pol 0 ended its pull-in at the zero it does not count

Failure: with POL.pol_ovr and pol_val 0 the switch pulled everywhere (the kick's one stable zero is
pol 1's) and a start's pull-in ended at either of the switch's two zeros. At pol 1's zero, with the
select held at 0, the detector reads one sign at every trim code; with every test, catch and slip
off under the override, FAST ran one sign to PULL_MAX, ZCAL railed, SLOW timed out and a new start
began: pol_ovr_locked_typical locked only at its third start, 8736 cycles after the write (its checks
set no time limit then).

Tried first: the select held at 0 throughout, the test on, and PULLIN's test's wrong verdict under
the override taken to SLIP. It failed the same case worse (no lock by max_cycles): the test read
wrong on a tank still slipping through pol 0's zero (e from +30 to +143 ps within POL's 15 cycles),
the slip's realignment left div a whole tank period off (advance 540 ps), its offset never turned
the decision (three slips of 227 to 273 cycles), and SLOW timed out. The slip needs a tank held at
the other zero with the DAC centred, and with the select held at pol 0 nothing centres the DAC at
pol 1's zero.

Fix (rtl/ctrl_seq.sv, chosen, sel_held, pull_own): the override names the chosen zero (the held
polarity's) and holds the select, except during the pull-in of a start while it holds the other
polarity than the kick's zero's (pull_own, from BANK's end to the slip, SLOW or a new start): that
pull-in runs as without the override (the kick, PULLIN's tests, FAST and its catches in whichever
polarity counts the tank's zero), and FAST's end slips the tank to the held polarity's zero, from
which the select follows the override. POL's test now runs under the override too, never flipping
the held select: a tank it reads at the other zero (a return with the switch pulling) is slipped to
the held one.

Cases: pol_ovr_locked_typical now checks the lock within the specification's cold start, 2500 cycles,
of the write, at the pol 0 zero (lock_cycles_max, zero_end_pol); pol_ovr_coldstart_typical (the
override holding pol 0 from the first edge after reset) checks the same from reset with one search
and the zero choice's miss bit clear. pol_ovr_locked_typical's pol_flips_max (0) now misses: the slip
from the kick's zero to the held one changes pol once, which POL_RD counts (listed, with that reading).

## 3. locked rose late after a return soon after lock

Failure: SLOW's medium gear (1/16 LSB each 4 decisions) holds the code in a limit cycle about the
detector's zero (traces on the RTL of af31574: 81.94 to 82.13 at fast, about 32 cycles a period;
90.94 to 91.25 at typical), and locked rose wherever the swing stood: at fast at 82.125, 0.07 LSB
above the code the final gear settled at later (82.05). The final gear (at most 1/8192 LSB a cycle)
unwinds that in some 800 cycles; a loss 200 cycles after lock came back, SLOW in the final gear
from its start, to windows of 57 to 61 ones of 64 against the lock monitor's 56, and locked rose 363
cycles after the return against the relock cases' 300. Every relock case's first loss comes 1000
cycles after lock, where it read 171.

Fix (rtl/drift_track.sv centre, rtl/lock_detect.sv win_end, rtl/ctrl_seq.sv trk_centre): at LOCKED's
entry after the medium gear the tracker's code is loaded with its mean over the lock monitor's two
64-cycle windows that just passed (rounded to 1/256 LSB; 82.023 and 91.103 in those traces, within
0.03 LSB of the settled codes). No load after a return in the final gear from SLOW's start: loaded
there too, the code's trajectory in switch_relock_slow moved by 1/256 LSB and its return 17, whose
first pulse meets the kick's unstable zero (57.46 ps) within 1.0 ps, went the long way round: 25
cycles against its 24 (17 on af31574, where it landed 0.14 ps from that zero on the other side). The
specification's relock grid leaves such returns out (within 1 ps of an unstable zero); the logic
bench's relock cases do not, so that case stays a knife edge.

Cases: relock_soon_typical, relock_soon_slow and relock_soon_fast (the relock cases with the first
loss 200 cycles after lock, the scenario's settle): locked again within 300 cycles of every return.
tests/rtl/tb_drift_end.sv checks the mean (60 and 62 give 61, the last two windows only, 60 + 1/256
and 60 + 2/256 give 60 + 2/256, rounded; a truncating copy fails it).

## The runs

| case | before: the RTL of af31574 | after: 456dae8 |
|---|---|---|
| track_same_typical | MISS: not locked at the run's end (state 7, ZCAL of a new start), 2 searches | pass: locked again 1141 cycles after the write, bank 32, pol 1 |
| pol_ovr_locked_typical | MISS: locked 8736 cycles after the write, limit 2500 | lock 1920 cycles after the write at the pol 0 zero; pol_flips_max listed |
| pol_ovr_coldstart_typical | pass (this seed's pull-in ends at pol 0's zero: 1797 cycles) | pass (1955 cycles, one slip) |
| relock_soon_fast | MISS: locked back 363 cycles after the first return, limit 300 | pass: 171 at every return |
| relock_soon_typical, relock_soon_slow | pass (171) | pass (171) |
| relock_soon_handover_fast (a second loss 3 cycles into the ALIGN after the first return) | MISS: locked 363 cycles after the last return | pass: 171 (on ef61565, `--only relock_soon_handover_fast`, failures = 1 before with `--rtl DIR`, 0 after) |

Both columns: `python3 benches/logic.py --only track_same_typical pol_ovr_locked_typical
pol_ovr_coldstart_typical relock_soon_typical relock_soon_slow relock_soon_fast` on the tree of
456dae8, before with `--rtl DIR` (DIR from `git archive af31574 rtl`): failures = 7 before
(track_same_typical 4 checks, pol_ovr_locked_typical 1 and its listed pol_flips_max, which passed
there, 1, relock_soon_fast 1), 0 after. The whole bench on 456dae8: docs/logic.md, "The run on
456dae8".

Variants run from the command line, not cases (closedloop.run with coldstart_fast's parameters, seed
4, a first loss of 50 cycles 200 cycles into LOCKED): a second loss 5 cycles into RELOCK, locked
back 171 cycles after the last event on 456dae8's RTL and 299 on af31574's; a second loss 20 cycles
into the SLOW after the first return, 171 and 299; the second loss just after the hand-over, 171 and
363 (made the case relock_soon_handover_fast). And relock_soon_fast's scenario with 5000-cycle losses (loss_cycles 5000,
closedloop.run from the command line with the case's parameters): locked back 171 cycles after every
return on 456dae8's RTL, 235 after the first return on af31574's (171 after the others); relock_soon's
typical and slow with the same losses on af31574's: 171 at every return.

## What moved elsewhere, and the model bench

The cold starts lock at the same cycle (no cold-start time moved in the logic bench), and their
offsets after lock now cluster: at typical +0.85 to +0.94 ps over the cold-start cases at ztrim 16,
against +0.96 to +1.66 ps on af31574, where they read wherever the medium gear's swing stood at lock
(docs/logic.md has every corner's). drift_step's drift_bw moved by up to 2.3 kHz (its code is centred
at its LOCKED's entry too). The model bench runs the same RTL: `signoff sim signoff/onilck.toml model
--corner typical` on 456dae8 read coldstart_us 14.452 (README, the sign-off run: 14.45), relock_cycles
23 (23), drift_bw 67.12 kHz (66.8), track_bw 8.366 MHz (8.37), jitter 0.413 ps (0.413), locked back
171 cycles after a return. Slow and fast were not run: their coldstart_us should not move (the lock
comes at the same cycle), relock_cycles is read after 1000 cycles of lock with the codes held (the
returns next to the kick's unstable zero can move by some cycles either way), drift_bw by a few kHz.
The transistor loop deck starts by track_start from BIAS, which goes straight to SLOW as before (the
d_cosim smoke test reads the same outputs); where its run reaches LOCKED after the medium gear, its
code is centred there too. The loop bench was not run.

## A loss in the ALIGN that track_start enters (track_same_loss_typical)

Written after the sign-off run of f148c19, so that the new path from LOCKED through ALIGN has a
case with a reference loss in it: track_same_typical's writes, and a 50-cycle loss 1 cycle into the
sequence's second ALIGN. `python3 benches/logic.py --only track_same_loss_typical` on 3bf0a16:
pass. The loss is never seen (ref_lost stays low through it): ALIGN holds the divider in reset
until pulse_gen releases it at a reference edge, so div makes no edge for the loss detector to count,
and the logic, clocked by the reference, stands still with its codes. At the return ALIGN ends, the
polarity test and SLOW follow, and the sequence locks 1138 cycles after the loss's first cycle at
bank 32, pol 1, with no RELOCK and no new search. The kick does not act for such a loss; the switch
and the polarity test bring the tank back, as after track_start without a loss. A loss in the ALIGN
of a cold start or of a return is the same path and has no case of its own.
