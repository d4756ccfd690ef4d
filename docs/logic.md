# The logic: onilck_ctrl, its bench around the model, and the logic inside ngspice (d_cosim)

Synthesisable SystemVerilog in rtl/, one module a file, clocked by the 125 MHz reference on `clk`
(`ref` is a keyword), active-low asynchronous reset `rst_n`. Top: rtl/onilck_ctrl.sv.

## Ports of onilck_ctrl

| port | dir | meaning |
|---|---|---|
| clk | in | the reference, 125 MHz |
| rst_n | in | asynchronous, active low |
| div | in | the divided tank clock (125 MHz in lock), asynchronous to clk |
| bb | in | the detector's decision, sampled by the analog at refd (at trim code 16 0.95 / 1.26 / 1.75 ns after clk at fast / typical / slow, 0.90 to 1.82 ns over the trim's codes and the corners: pulse_gen's block bench on e1c13b1, docs/timing.md), valid before the next edge; 1 = div early = tank fast |
| bank[5:0] | out | cap bank, 1 adds capacitance (63 = lowest f) |
| dac[6:0] | out | varactor DAC, 0 = largest capacitance (lowest f) |
| ztrim[4:0] | out | detector-zero trim (refd's delay), 16 nominal, higher = refd later = the zero at a smaller div advance |
| inj_en | out | the switch's injection on (the analog takes it while ref is low: a change after an edge acts on the next edge's pulse) |
| kick_en | out | the kick's injection on (inj_pair's pulsed tail; taken as inj_en is): in PULLIN and RELOCK, from a reference loss's detection in the states that return through RELOCK, or wherever INJ's override names the kick; never high with inj_en |
| inj_hold | out | ref_hold with the kick acting (asynchronous, both domains): pulse_gen holds the switch's pulse off and the kick's on after their flip-flops, so the first edge after a loss gives the kick even where the reference stopped low |
| div_rst | out | divider reset request, active high (high from reset; the analog retimes its release to the next edge) |
| pol | out | divider clock polarity select: 0 = div2_tspc counts clk_out's rising edges (the tank's lock at its rising zero crossing puts div in the detector's slot), 1 = the falling edges, half a tank period (250 ps) away (0 from reset; the sequencer changes it only with div_rst high, or at track_start; POL.pol_ovr drives it from the register) |
| locked | out | lock (0 while ref_lost) |
| ref_lost | out | reference loss, from the div domain |
| cal_fail | out | calibration failed, codes parked |
| reg_we, reg_addr[4:0], reg_wdata[7:0] | in | register port, synchronous on clk |
| reg_rdata[7:0] | out | registered: the register at the reg_addr of the previous edge |

## Register map

| addr | name | access | bits | reset |
|---|---|---|---|---|
| 0x0 | CTRL | rw | [0] seq_en, [1] zcal_en, [2] bank_ovr, [3] dac_ovr, [4] ztrim_ovr, [5] inj_off, [6] track_start (command: to SLOW with BANK, DAC, ZTRIM, injection on, divider released; while the injection pulls the tank (PULLIN to LOCKED, RELOCK, POL, SLIP) and POL's override does not hold the select, through ALIGN and POL first (the divider realigned, the polarity tested, the slip where the tank sits at the other zero); reads 0), [7] restart (command: to BIAS; reads 0) | 0x03 |
| 0x1 | BANK | rw | [5:0] override and preset bank code | 32 |
| 0x2 | DAC | rw | [6:0] override (dac_ovr holds the DAC there) and preset DAC code | 64 |
| 0x3 | ZTRIM | rw | [4:0] override and preset ztrim | 16 |
| 0x4 | GAIN_PULL | rw | pull-in gear {k_log2[7:4], step_log2[3:0]} | 0x06 |
| 0x5 | GAIN_FAST | rw | fast gear | 0x04 |
| 0x6 | GAIN_MED | rw | gear of the first 256 cycles of SLOW (SLOW_FAST_N), after the zero calibration; the calibration itself holds the bang-bang tracker and steps the DAC by GAIN_ZCAL | 0x24 |
| 0x7 | GAIN_SLOW | rw | final gear | 0x50 |
| 0x8 | STATUS | ro | [3:0] state (0 to 13: 14 of its 16 codes used), [4] locked, [5] ref_lost, [6] cal_fail, [7] zcal_done | |
| 0x9 | BANK_RD | ro | bank applied | |
| 0xA | DAC_RD | ro | DAC code applied | |
| 0xB | ZTRIM_RD | ro | ztrim applied | |
| 0xC | FLAGS | ro | [0] fail_low (target below the bank's range), [1] fail_high (above), [2] fail_dead (div not running), [3] fail_rail (DAC rail in pull-in), [4] ztrim_rail, [5] lock_lost_seen, [6] ref_loss_seen | |
| 0xD, 0xE | FCOUNT_LO, FCOUNT_HI | ro | the frequency detector's last count, [7:0] and [12:8]; a read of FCOUNT_LO takes [12:8] of the same count into FCOUNT_HI's shadow, so LO then HI give one 13-bit count | |
| 0xF | ID | ro | 0x6C | |
| 0x10 | DAC_FRAC | rw | [7:0] the tracker's fractional code (1/256 LSB) that track_start takes with DAC | 0 |
| 0x11 | GAIN_ZCAL | rw | the zero calibration's DAC-loop steps {first[7:4], final[3:0]}, 2^n/256 LSB (0x74: 1/2 LSB first, 1/16 LSB final) | 0x74 |
| 0x12 | FRAC_RD | ro | the tracker's fractional code [7:0] | |
| 0x13 | POL | rw | [0] pol_ovr (override enable: the chosen zero is [1]'s, and the select follows [1] (pol is a register) and no test or catch flips it, except during the pull-in of a start while [1] is not the kick's zero's polarity (1): that pull-in runs as without the override, the select the sequencer's, and its slip brings the tank to [1]'s zero, from which the select follows [1]; the polarity tests run (a tank found at the other zero is slipped to the held one); an override asking for the other polarity while the tank is pulled starts again from INJOFF, locked falling at once), [1] pol_val (the override's value, and the polarity the select starts from: BIAS and track_start take it) | 0 |
| 0x14 | POL_RD | ro | the polarity select's state: [0] pol applied, [1] the last polarity test's clear majority at trim code 0 was 1, [2] at trim code 31 (PULLIN's test too: its majority of 8 at code 0 and of 4 at 31), [3] a catch (FAST or ZCAL) flipped pol since the last start, [6:4] flips since the last start (POL's and PULLIN's tests, catches and slips, saturating at 7), [7] zero_miss: the last step after a polarity verdict went on at the other zero than the chosen one (the slips spent, SLIP_TRIES; no case of the logic bench reads it) | |
| 0x15 | FLAGS2 | ro | [0] bank_timeout (the last bank search stopped at BANK_MAX, 4095 cycles: FAIL), [1] slow_timeout (the last loss of lock was SLOW's time-out, SLOW_MAX) | |
| 0x16 | INJ | rw [1:0], ro [2] | [0] inj_ovr (override enable: the injection that acts in every state that injects is [1]), [1] inj_kick (the override's value: 1 the kick, 0 the switch; with the switch named, PULLIN and RELOCK pull with the switch and the zero choice's polarity tests and slip bring a tank at the other zero to the chosen one), [2] the kick acts now (kick_en). Without the override, the kick acts in PULLIN and RELOCK and from a reference loss's detection in the states that return through RELOCK, unless POL's override holds pol 0 (the kick's one zero is pol 1's): then the switch acts everywhere but in a start's pull-in, whose kick pulls the tank to pol 1's zero before the slip to pol 0's | 0 |

Other addresses read 0. FLAGS[7] is zcal_timeout (the calibration stopped at its period limit).

A gear {k_log2, step_log2} makes the drift tracker step its code by 2^step_log2 / 256 LSB each
2^k_log2 net decisions (k_log2 at most 7, step_log2 at most 14: a register value of 15 steps as 14;
F = 8 fractional bits; below code 60 the final gear's k_log2 is 2 less). 0x06: 1/4 LSB a decision; 0x04:
1/16 LSB a decision; 0x24: 1/16 LSB each 4; 0x50: 1/256 LSB each 32 (1/8192 LSB a cycle at most).

## States (ctrl_seq, STATUS[3:0])

0 IDLE (seq_en = 0: clearing it stops the sequence in any state, injection off, codes held; setting it again goes to BIAS), 1 BIAS (32 cycles, divider held), 2 INJOFF (injection off, divider released,
16 cycles), 3 BANK (bank search, DAC at 96; 4095 cycles without its end is FAIL, FLAGS2[0], met only on the planted fault
logic_search_abort; leaving BANK otherwise drops the search and its count), 4 PULLIN (injection on, a divider reset at once and every
16 cycles, GAIN_PULL; PULLIN's polarity test when a run of 24 or more equal decisions ends or bb's sign
changes 4 times within 64 decisions: right ends PULLIN, wrong flips pol and PULLIN goes on; after 6
tests, the old exit: 4 sign changes within 64 decisions, or 1023 cycles; the two decisions that
each divider reset voids, read while the held divider is low, neither count nor change a run:
bb_void), 5 ALIGN (a two-cycle div_rst with
the tank locked; then POL), 6 FAST (GAIN_FAST: 64 cycles at least, then until the decisions alternate as in
PULLIN, at most 1023), 7 ZCAL (detector-zero calibration: its DAC loop and zero loop, the bang-bang tracker held), 8 SLOW
(256 cycles in GAIN_MED, then GAIN_SLOW, until lock; after a return with the calibration finished
GAIN_SLOW from the start; no lock within 4095 cycles is a loss of lock, FLAGS2[1] (the case
slow_timeout_typical); the lock monitor is off in
SLOW's first cycle, so that track_start, an override's change and a return start it clean), 9 LOCKED (entered
after the medium gear, the tracker's code is loaded with its mean over the lock monitor's two 64-cycle windows that
passed, so that the final gear starts from the settled code and not from where the medium gear's swing stood), 10 RELOCK (after a
reference loss: the kick from the first returning edge (onilck_ctrl's inj_hold), codes and tracker held RELOCK_N (14) cycles, then
ALIGN and POL, or PULLIN at once if the pull-in had not finished), 11 FAIL (cal_fail; parked at
bank 32, DAC 64, ztrim 16, injection off, divider running; left by reset, CTRL.restart or seq_en cleared;
the cases calfail, calfail_high, calfail_dead and calfail_rail reach it), 12 POL
(the polarity test, 18 cycles, codes and tracker held, injection on; then the step after a verdict,
or with the polarity found wrong pol flipped and ALIGN again, or, found wrong at the chosen zero's
polarity, SLIP at once; PULLIN's test there lasts 15 cycles and goes on to FAST or back to PULLIN),
13 SLIP (the zero choice's slip: the tank moved half a tank period to the chosen zero by a DAC offset, or a
bank step in the varactor's flat part, then ALIGN and POL). POL and SLIP are numbered 12 and 13 so that 0 to 11 keep their numbers. The step after a
polarity verdict (POL right, FAST's end): SLIP when the tank sits at the other zero than the chosen
one, else the first calibration step not finished since the last start (FAST, then ZCAL), else
SLOW; so a reference loss in any state is followed by every step that had not finished before it.
Loss of lock in SLOW or LOCKED goes to INJOFF (a new bank search, ztrim kept, every catch re-armed;
its POL decides the polarity and the zero again). The header of rtl/ctrl_seq.sv has the details, and
the rules the sequencer keeps, each read by a recovery case of the logic bench:

- every state has an exit or a time-out, and a time-out says where it goes;
- every count starts clean, and a count under way is dropped when its state is left (the frequency
  detector's count at each change of the lock monitor's enable and when BANK is left; the search
  starts a count only on an idle detector);
- a reference loss holds every code, the slip's offset and step included (the codes without them from
  the loss's detection until RELOCK), and spoils no count that is used after it;
- an override or a preset never raises locked before the lock monitor has checked it (track_start and
  an override's change while tracking go through SLOW's first cycle), and a preset taken while the
  injection pulls the tank is realigned and tested first (track_start's ALIGN and POL: the polarity
  it takes from POL's value bit may count the other tank edge);
- locked means settled: the final gear starts from the medium gear's mean code (LOCKED's entry),
  so that a reference loss soon after lock returns to the same lock as one long after it.

What stands, with its reason there: a reference loss is not seen while div_rst holds the divider (no
clock of the logic runs then; the logic, frozen, holds its codes, and the divider's release at the
return aligns it); locked is an AND of two registers of two domains; bank shows the search's last code
for one cycle at BANK's start.

### The zero choice

At the pol = 0 zero the pulse sits on the tank crossing that makes clk_out's rising edge, and the
switch moves that crossing; at the pol = 1 zero it sits on the falling edge's, and the rising edges,
which the processor's flip-flops time, keep their period (notes/loop-period-error.md). The sequencer
reads the zero from the polarity test (the polarity at which div is in the detector's slot names it)
and moves the tank to the chosen one, pol = 1, after pull-in (at FAST's end), after a return (at
POL's verdict) and after a loss of lock (a new start): SLIP (entered in one place) sets pol to 1,
realigns the divider, reads the side div sits on (5 decisions), offsets the DAC by 12 codes the way
that moves the tank's counted edge toward the detector's slot, with the trim at the end that the edge
meets first, and on the decision's turn reverses the offset for 3 cycles (the DAC's output filter) and
removes it; in the varactor's flat part (the tracker's code below 60, where 12 codes move f by only
0.06 to 0.10 %) it steps the bank by one code instead (0.48 to 0.64 % of f), removed at the turn;
ALIGN and POL then test the new zero. A failed slip reads wrong in the test and slips again, at most 3
times a start or a return; POL_RD[7] says when the sequence went on at the other zero. It is logic
only: clk_out's phase moves through the tank's own frequency and the pulses, and no output is switched
(no bench reads clk_out's edges through a slip). The header of rtl/ctrl_seq.sv argues the choice against an output polarity select
and gives its costs, from the model bench's runs.

### The polarity select

A switch across the tank locks it at either of two zero crossings, 250 ps apart; pol picks the
tank edge the divide-by-2 counts, so that div comes back into the detector's slot at either. In the
wrong polarity div sits about 250 ps from refd, beyond the trim's reach (+-57 ps at typical,
+-40 ps at fast), and bb reads one sign at every trim code.

- The test (POL, after every ALIGN: after pull-in, after a reference loss, after a flip): the trim
  code forced to 0 (refd earliest) for 9 cycles, then to 31 (latest) for 9; the first decision at
  each code is dropped, bb's ones over the other 8 counted. A majority is clear above or below 4.
  Both clear and equal (one sign at both ends of the trim): wrong, pol flips, ALIGN realigns the
  divider and POL tests again, at most 3 tests in a row (a divider aligned while the tank still moved
  can be a whole tank period off and read wrong in both polarities until it is aligned again);
  after the third the sequence goes on with the last test's polarity. Anything else (0 at code 0
  and 1 at code 31, or a tie, or the reversed order) keeps pol. The tracker is held through ALIGN and
  POL: nothing moves the DAC before the polarity is right. With CTRL.ztrim_ovr the test is skipped
  (POL lasts one cycle). With POL.pol_ovr holding the select the test runs but never flips it: wrong
  at the held polarity is a tank at the other zero, slipped to the held one (the zero choice's chosen
  zero is then the held polarity's); PULLIN's tests and the catches are off while the select is held.
- PULLIN's test (the pulses can hold the tank at either zero, and at the one the present polarity
  does not count the detector reads the sign opposite to the tank's offset: the pull-in gear walks
  the DAC away, the tank slips round to the other zero past its range and back; before this rule
  PULLIN then ran to 1023 cycles: notes/logic-pullin-two-zeros.md). When a run of at least 24
  equal decisions ends (PULL_RUN), or the decisions alternate (4 sign changes within 64 cycles),
  ALIGN and a test in POL of 15 cycles: trim code 0, 31, then 0 again, 4 decisions each after one
  dropped. Right (no one at code 0 in 8, 4 ones of 4 at code 31) ends PULLIN: FAST next. Wrong (one
  sign at all 12) flips pol and PULLIN goes on, its divider reset at once. Anything else (the tank
  moving through the trim's reach) goes on as it is. At most 6 tests a start (PULL_TESTS), then the
  old exit (ALIGN and POL's test of up to 3 tries). Why a flip: a walk's run ends when the tank is
  caught; caught at the zero the polarity counts, the reading goes on until the detector's zero, where
  the test reads right; caught at the other, it turns at once, and in the flipped polarity the same
  side of that zero reads the walk's sign, so the walk goes on toward the detector's zero there. A
  tank caught at the end of its pull range is often beyond the trim's reach in both polarities, so
  a test of the other polarity first would not decide (tried: slower). Why the third phase: a tank
  slipping up through the trim's reach reads 0 then 1 like a held one; at code 0 again it reads 1.
  A test while the tank slips reads one sign and flips too: harmless for the walk (a slip reads its
  direction in either polarity) but it decides which zero the tank then meets. Cost: 22 cycles a
  test (ALIGN 7, POL 15), the codes held.
  Figures, `python3 tools/coldstart_sweep.py --run build/sweep_params --seeds 16 --threads 2` on
  the tree of cb555d0 with the RTL that skips the void decisions of the divider's resets (the
  commit after it; 96 cold starts: 3 corners x 16 seeds x pol 0 and 1 from BIAS; RTL and model;
  build/sweep_params/CORNER/model_params.json holds the "params" of the case coldstart_CORNER, this
  tree's cases' parameters, from db26136's model bench runs): 96 of 96 locked, mean 13.98 us, worst
  16.65 us (slow, seed 13, from pol 1: the bank search 1209 cycles), none over 17 us; typical mean
  14.83 us, worst 15.65; slow 14.70, worst 16.65; fast 12.40, worst 13.24. Every run locked at
  pol 1 (the kick pulls in PULLIN, no override); the bank search took 1208 cycles in every typical
  run, 1138 to 1209 at slow, 876 at fast; the offsets lie within -3.09 to +1.85 ps. Cost: 134.2 s
  user and 7.2 s sys, 58 s of wall time with two runs at once. The model bench's own sweep rows
  (16 start phases and 8 landings within a bank step a corner, on the parameters it measures) are in
  the sign-off run's table (README). What the sweep read before the void decisions were skipped,
  on the harness that reads the held divider low: notes/logic-pullin-void-decisions.md.
- Catches (a wrong first decision, or the tank moved to the other zero after the test), at most 2
  since the last start, each flipping pol, parking ztrim at 16 and going to ALIGN, POL and FAST
  again: FAST reading a run of 64 or more equal decisions followed by one of 64 or more of the
  other sign (in the wrong polarity the decisions give the loop the wrong sign: the phase runs to
  the pull range's end, the tank slips, the run turns, again and again; in the right one the fast
  gear walks to the zero in one run and the decisions then alternate); FAST at 1023 cycles with the
  decisions not alternating; ZCAL stopped at a trim rail. A loss of lock goes through the bank
  search and its POL.
- Cost: 18 cycles (0.14 us) of cold start when the first test reads right; after a reference loss
  the codes stay held 14 + 7 + 18 cycles (RELOCK for RELOCK_N = 14 in rtl/ctrl_seq.sv, ALIGN,
  POL), 25 more for each flip, while the tank's phase settles through the pulses alone; the
  specification's relock, from held codes, is read over that span. The relock cases of the
  logic bench on the tree of commit 8ce20c5 (`signoff sim signoff/onilck.toml logic`; RTL and
  model) read 41 cycles of held codes from the first returning edge at every return
  (closedloop's held_cycles), every return back at the chosen zero (pol 1).

## Blocks

- freq_count: counts div's edges in the div domain over 2^w clk cycles; the window crosses by two
  flops, its acknowledge back by two, the count is taken only when it is stable. In lock div runs at
  f_ref, so the count is the window within one. abort drops the count under way (no done for it,
  busy until the div side has stopped): onilck_ctrl drops it when the lock monitor starts, so that a
  1024-cycle count that LOCKED had under way across a reference loss is not waited out in SLOW.
- bank_search: binary search over the six bits, windows widening as it narrows; a count above its
  window is surely faster and one below surely slower at any phase of div against the window (the
  count is compared with the window plus one half, in half counts, so it never ties); an equal count
  is counted again over twice the window, up to 256 cycles, where it drops the bit; bits 1 and 0
  count 256 cycles at once. The search never ends below the target, and ends one code below its
  stated rule (the largest code at or above the target at SEARCH_DAC) only where the rule's code lies
  within 1/256 above the target (rtl/bank_search.sv's header, notes/logic-search-tie.md; 740 cycles
  with no recount). Fails (cal_fail) at code 63 still fast, at code 0 slow, or with div dead; codes
  parked as above. The search runs with the DAC at 96 (SEARCH_DAC of ctrl_seq), so the DAC then
  lowers f by up to a bank step and 1/256; the room this leaves for the temperature drift both ways
  is in ctrl_seq's header and notes/logic-search-dac-temperature.md (tools/dac_room.py).
- drift_track: the bang-bang decisions into a fractional code (7 + 8 bits) with a first-order
  sigma-delta on the DAC's LSB; gear (threshold and step) at run time, the step setting clamped to
  14 (F + 6: a setting of 15 made no step); at_end (the code at 0, or 127 and its whole fraction)
  for the rail rules; below code 60 the final gear takes 4 times its step (onilck_ctrl's header); load (with a fraction preset)
  and hold; a nudge input steps the code at once (the zero calibration's DAC loop). Its own unit
  test (tests/rtl/tb_drift_track.sv, F = 4, fixed gear) passes.
- zero_cal: two loops that run together in ZCAL (the header of rtl/zero_cal.sv has the details).
  Every 16 cycles 2 pulses are dropped, 8 (the wide skip) once the DAC loop is at its final step or
  has seen no flip for 4 periods while ztrim went back and forth. The DAC loop compares the decision
  before the skip with the first one after it: a flip 0 -> 1 (d > 0) steps the DAC's fractional code
  down, 1 -> 0 up; the step starts at 1/2 LSB (GAIN_ZCAL 0x74) and halves at each reversal down to
  1/16 LSB; taking the wide skip after 4 quiet periods also limits the step to 1/2 LSB. The zero
  loop takes the ordinary decisions (p >= 13 and p < 2) and moves ztrim one code at the end of a
  period once 3 net decisions have gathered (bb = 1: ztrim down). It stops when ztrim has gone back
  and forth 6 times and the DAC loop has reversed 3 times at its final step or made no move for 4
  periods with the wide skip (its dead zone); MAXPER = 80 periods at most (FLAGS[7]). Freeze rule: of the two codes, the one on the side
  the DAC loop's evidence points to over the back-and-forth (more steps down: d > 0, the zero-pull
  point below the phase: the higher trim code), on a tie the one that held longer.
- lock_detect: windows of 64 cycles: decisions high 1/8 to 7/8 of the time, no run of 4095 equal
  decisions, the frequency count within one; two windows in a row give lock. Loss: a run of 4095
  equal decisions, the tracker's integrator at an end (drift_track's at_end: code 0, or 127 and its
  whole fraction), a frequency count (1024 cycles in lock) off by two or more.
  A count under way when en rose is not used (dropped by freq_count's abort, or, if it ends, its
  result left out).
- ref_loss (div domain): clk toggles a flop; 4 div cycles without a change raise ref_lost, the first
  change clears it; a toggle crosses to clk so the sequencer relocks. From the loss's detection
  until the sequencer takes it (ref_hold), in the states that return through RELOCK, the injection
  selected is the kick, and inj_hold holds pulse_gen's switch off and its kick on after their
  flip-flops (which a reference stopped low leaves on the enables from before the loss), so the
  first returning edge gives the kick: with the switch's pulses first (the sequencer takes the loss
  two to three edges after the return) the tank was moved toward the switch's other zero, where
  the kick's unstable zero lies (notes/relock-kick-attempts.md). `locked` stays gated by ref_lost.
- ctrl_regs, sync2.

On the tree of commit 8ce20c5: `verilator --lint-only -Wall --top-module onilck_ctrl` on the RTL
files (closedloop.RTL's list): clean (Verilator 5.046); `yosys -p 'read_slang <rtl files>; synth
-top onilck_ctrl; stat'`: "Build succeeded: 0 errors, 0 warnings" from read_slang, 4261 cells of
which 479 flip-flops ($_DFFE_PN0P_ 322, $_DFFE_PN1P_ 24, $_DFF_PN0_ 131, $_DFF_PN1_ 2: all with
asynchronous reset or set), no latch; `build/venv/bin/python -m pytest -q tests/test_rtl_logic.py
tests/test_logic_misses.py` (which assert the lint and the synthesis without latches): 51 passed.
The flow (OpenROAD, the stock cells): "The flow" below. (History: 2821 cells of which 368
flip-flops before the polarity select, commit b354ba9.)

## The flow

flow/run.sh WORKDIR takes onilck_ctrl through OpenROAD-flow-scripts (ORFS, $FLOW_HOME, platform
ihp-sg13g2, IHP SG13G2's stock cells): synthesis (Yosys with read_slang), floorplan, placement,
clock tree, global and detailed routing, fillers, and the final stage's extraction (OpenRCX) and
timing, all in WORKDIR (the flow's WORK_HOME); nothing is written under $FLOW_HOME. Its settings are
flow/config.mk, its constraints flow/onilck_ctrl.sdc, and small hooks: post_cts.tcl, pre_grt.tcl,
pre_route.tcl, post_route.tcl, final_timing.tcl, make_tracks.tcl, fastroute.tcl. The flow bench
(benches/flow.py, command bench `flow`, no corners) runs it in its own folder and prints
setup_slack_ns, hold_slack_ns and violations from the flow's reports (onilck/flowreport.py,
tests/test_flowreport.py).

### Settings and why

- Timing at both corners in every stage: CORNERS = slow fast with the kit's
  sg13g2_stdcell_slow_1p08V_125C and sg13g2_stdcell_fast_1p32V_m40C Liberty; HOLD_SLACK_MARGIN
  0.1 ns. The SDC derates cells and nets by 5 % early and late.
- The SDC: clk at 125 MHz; div a clock of its own (6.0 ns, the highest free-running frequency over
  16), asynchronous to clk by set_clock_groups. bb's input delay from pulse_gen's refd and bbpd's
  clk-to-bb (1.822 ns late, slow; 0.977 ns early, fast; the SDC's comments give the benches and
  runs); the register port and rst_n 2.4 / 0 ns; inj_en and div_rst are taken by pulse_gen's
  flip-flop on the reference's falling edge (output delay against clk's fall, 0.2 ns); the other
  outputs 2.0 / 0 ns; 10 fF on every output (a bank bit drives 6u of gate).
- Clock tree: CTS_CLUSTER_SIZE 8 (Liberty's fanout limit of 8 binds the tree too), CTS_BUF_DISTANCE
  100 um; SKIP_CTS_REPAIR_TIMING 1 with POST_CTS_TCL (post_cts.tcl): ::clock_tree_built set, the
  SDC read again (clocks propagated), repair_timing at both corners, detailed_placement.
- Synthesis maps for area (ABC_AREA 1): 125 MHz leaves over 1 ns of setup slack at the slow corner.
  Placement is not timing-driven (GPL_TIMING_DRIVEN 0).
- Routing cost (notes/flow-routing-cost.md has each trial): CORE_UTILIZATION 15, PLACE_DENSITY
  0.27, one free site each side of every cell (CELL_PAD_IN_SITES_GLOBAL_PLACEMENT 2,
  _DETAIL_PLACEMENT 1); tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5 (the cells'
  site and a ninth of the row), none on TopMetal1/2 (power grid only); global routing on Metal2 to
  Metal5 with each layer's capacity lowered by 0.3; Via1_YY as Via1's default from pin access on;
  the detailed router takes the access points stored by the global-routing stage
  (`-no_pin_access`) and routes Metal2 to Metal5 without wrong-way jogs.
- FILL_CELLS sg13g2_fill_1/2/4/8, no decap cells, placed before detailed routing (pre_route.tcl).
- Reports: SKIP_REPORT_METRICS 1 and REPORT_CLOCK_SKEW 0 (no per-stage metric reports), no drop
  analysis (PWR_NETS_VOLTAGES empty). The bench reads 6_timing_slow.rpt and 6_timing_fast.rpt
  (final_timing.tcl: OpenSTA's worst_slack at each corner on the extracted parasitics, then each
  path group's worst endpoints and paths), 5_route_drc.rpt (the detailed router's markers) and
  5_route_unrouted.rpt (post_route.tcl: signal nets of two or more pins with no wire).

### Results

The flow bench on the tree of commit 456dae8 (`env PATH=$PWD/build/venv/bin:$PATH /usr/bin/time -v
signoff sim signoff/onilck.toml flow --out build/sim_flow -j 1`, one thread, no corners; the layout is
the flow's own routed and extracted database, timed with the slow and fast Liberty): setup slack
0.3270 ns (slow; fast 2.3247 ns), the worst path the output kick_en again (group clk, 6_timing_slow.rpt),
whose select now also reads pull_own (POL's override's pull-in); hold slack 0.1152 ns (fast; slow
0.2728 ns); violations 0 (route_clean met: 5_route_drc.rpt empty, 0 unrouted nets); 5333 cells after
synthesis (538 flip-flops: the 59 more are drift_track's window sums and mean, 57, pull_own and
trk_centre), 67175 um2 (synth_stat.txt); placed and routed, fillers aside, 5769 cells (3740
combinational, 714 inverters, 538 flip-flops, 340 buffers, 326 timing repair buffers, 105 clock
buffers, 5 clock inverters, 1 antenna cell; 6_report.log) and 31339 fillers. Cost: 325.2 s user,
13.9 s sys (5.65 core-minutes), 5 min 51 s of wall time, on a machine shared with other work. The
table below is the run before it (history, not rerun on this tree).

The flow bench on the tree of commit 8ce20c5 (`env PATH=$PWD/build/venv/bin:$PATH /usr/bin/time -v
signoff sim signoff/onilck.toml flow --out build/sim_flow -j 1`, one thread, no corners; the
layout is the flow's own routed and extracted database, timed with the slow and fast Liberty):

| figure | value |
|---|---|
| setup slack | 0.4329 ns (slow; fast 2.4024 ns): the worst path is the output kick_en (group clk, 6_timing_slow.rpt) |
| hold slack | 0.1037 ns (fast; slow 0.2394 ns) |
| violations | 0 (route_clean met: 5_route_drc.rpt empty, 0 unrouted of 5040 signal nets); the detailed router's passes left 1368, 65, 35, 0 markers |
| cells after synthesis | 4663 (479 flip-flops, sg13g2_dfrbpq_1), 58916 um2 (synth_stat.txt) |
| cells placed and routed, fillers aside | 5032: 3226 combinational, 644 inverters, 479 flip-flops, 315 buffers, 265 timing repair buffers, 101 clock buffers, 2 clock inverters (6_report.log's cell type report); 65888 um2 of cells, 17 % of the core |
| core, die | core 390686 um2 (15 % utilisation set); die 661.73 x 661.73 um; 27509 fillers |
| clock tree | clk 453 sinks, div 26 |
| wire length | 259 mm (detailed routes) |
| cost | /usr/bin/time -v on signoff sim: 205.9 s user, 16.7 s sys (3.71 core-minutes), 3 min 40 s of wall time, on a machine shared with other work. The stage logs' CPU (user + sys, s): synthesis 9.9, floorplan 3.5, placement 11.4, clock tree 6.8, global routing 25.9, detailed routing 124.9, fillers and the final stage 7.5; the rest, about 32 s, is ORFS's make and Python around each stage and the bench |

The setup slack, 0.8307 ns on 16cdd9d (below), is 0.4329 ns here, with the worst check on the
output kick_en, which came with the kick after that run; the sign-off run of 01044ee read the same
0.433 / 0.104 ns (README's results table). Why the cost fell from about 6 to 7 core-minutes to
3.7 was not looked into.

Earlier runs (history, not rerun): with PULLIN's polarity test, `env PATH=$PWD/build/venv/bin:$PATH
/usr/bin/time -v signoff sim signoff/onilck.toml flow --out build/sim_flow -j 1` on the tree of
commit 16cdd9d (one thread):
setup slack 0.8307 ns (slow; fast 2.9156 ns), hold slack 0.1007 ns (fast; slow 0.2713 ns), 0
violations (route_clean met); 3663 cells after synthesis (403 flip-flops), 47028 um2; 350.5 s user
and 17.2 s sys (6.13 core-minutes), 6 min 15 s of wall time. The setup slack fell from 1.1731 ns
(the run below); the worst check was then the recovery of u_seq.last_bb's asynchronous reset
(6_timing_slow.rpt); why it moved was not looked into.

Before it, with the polarity select, `env PATH=$PWD/build/venv/bin:$PATH signoff sim signoff/onilck.toml flow
--out build/sim_flow` on the tree of commit b354ba9: setup slack 1.1731 ns (slow; fast 2.9960 ns),
hold slack 0.0878 ns (fast; slow 0.2709 ns), 0 violations; 3558 cells after synthesis (399
flip-flops), 46146 um2. The table below is the run before it (commit 1ac6de3).

From `env PATH=$PWD/build/venv/bin:$PATH /usr/bin/time -v signoff sim signoff/onilck.toml flow
--out build/flowsim4` on the tree of commit 1ac6de3, 2026-12-20 (one thread; the layout is the
flow's own routed and extracted database, timed with the slow and fast Liberty):

| figure | value |
|---|---|
| cells after synthesis | 3253 (368 flip-flops), 42622 um2 |
| cells placed and routed, fillers aside | 3711: 2251 combinational, 439 inverters, 368 flip-flops, 196 buffers from synthesis, 212 buffers from the flow (41 at the ports, 131 from repair_design for fanout and slew, 38 for hold after the tree, 2 for setup after global routing), 181 clock buffers and 64 clock inverters |
| cell area, core, die | 53095 um2; core 281958 um2 (531 um square); die 568 x 568 um |
| utilisation | 15 % set, 19 % after buffering; the rest 19604 fillers |
| clock tree | clk: 342 sinks, 167 buffers, 5 levels; div: 26 sinks, 5 buffers, 2 levels |
| setup slack | 1.0745 ns (slow; fast 2.9781 ns), the worst over both: 1.0745 ns |
| hold slack | 0.1168 ns (fast; slow 0.2754 ns), the worst over both: 0.1168 ns |
| violations | 0 (0 DRC markers, 0 unrouted nets); the detailed router's passes left 988, 33, 16, 0 markers |
| wire length | 168 mm (detailed routes) |
| cost | 6.85 core-minutes (user + sys of the bench's processes), 6.9 min of wall time; /usr/bin/time -v on signoff sim: 388.0 s user, 26.0 s sys (6.90 core-minutes) |

Where the 6.9 core-minutes go (the flow's stage logs, same run, seconds of CPU): synthesis 11,
floorplan 6, placement 14, clock tree 11, global routing 62 (pin access about 30 of it), detailed
routing 240 (four passes: 988, 33, 16, 0 markers), fillers and the final stage 15; the rest, about
55 s, is ORFS's make and Python around each stage and the bench. The same settings with two threads
(build/flowsim, the tree of commit c3c1828, which differs in the default thread count and comments):
6.75 core-minutes and 4.35 min of wall time; with one thread on 93679ba (build/flowsim3): 7.01
core-minutes; every figure the same to the last digit in the three runs. All shared the 8-core
machine with other work (a load of 8 to 9), which slows each core. The first cut (a1) had spent
about 11 core-minutes when it was stopped in its second detailed-routing pass. The 6.9 is over the
6 core-minutes aimed at; notes/flow-routing-cost.md has where the rest would have to come from.

## Gains and why

- Final gear GAIN_SLOW 0x50: 1/8192 LSB a cycle at most. drift_bw from the drift_step scenario at
  the steepest varactor gain with the model bench's measured parameters (model; the logic bench's
  drift_step cases on the tree of commit 8ce20c5, `signoff sim signoff/onilck.toml logic`, "The run
  on 8ce20c5" below): 61.7 kHz typical, 70.1 kHz slow, 52.6 kHz fast, against the specification's
  100 kHz; the sign-off run of 01044ee read the same 61.7 / 70.1 / 52.6 kHz (the row drift_bw, model
  with onilck_ctrl, on its own parameters), and the sign-off run of 6c4054e 66.8 / 73.5 / 57.2 kHz
  (on the parameters its model bench measured with bank_inj's switch held off between pulses). On bf56084's cases (b29ff13's parameters; history) they read 68.7, 79.8 and
  58.1 kHz, on d69cfa2's (the current injection's parameters; history) 54.9, 62.1 and 49.3 kHz. The
  slew also bounds the ramp the loop follows: 0.735 % of f needed about 155000 cycles at the steep
  part of the W 60u varactor, and the older ramp cases take 320000; the drift cases (1.1 to 1.2 %
  at code 96 on the W 84u varactor, whose LSB moves f 1.4 times as much) take 640000 and hold lock
  both ways at each corner (notes/logic-search-dac-temperature.md).
- GAIN_MED 0x24 (1/16 LSB each 4 net decisions): fast enough to follow a 4 ps move of the zero in
  48 cycles, with a dither of about one step; GAIN_PULL 0x06 and GAIN_FAST 0x04 for pull-in.
- GAIN_ZCAL 0x74 (the DAC loop's first step 1/2 LSB, final 1/16 LSB): at the operating codes now
  (the steep part of the varactor, about 0.75 MHz/LSB) one LSB moves the locked phase by about
  7 ps, two to three trim steps; the first cut's 2 LSB (0x93) overshot by several trim steps at
  fast and the zero loop, one code a period, walked after it (fast, seed 1, search at DAC 80 in
  both: 643 cycles of ZCAL with 0x93 and 6 wide-skip pulses, 355 with 0x74 and 8). A final step of
  1/16 LSB moves the phase by about 0.45 ps, a fifth of the smallest trim step (2.65 ps at
  fast in a9031bd's cases' parameters, that tree's pulse_gen; 2.55 ps in pulse_gen's block bench on
  the devices of commit e555f08; 2.54 ps in this tree's cases, written from db26136's model bench
  runs, as in bf56084's).

## The closed-loop harness: onilck/closedloop.py

cocotb 2.1.0 with Icarus. `results = closedloop.run(params, scenario, workdir)`: params an
onilck.model.Params, scenario a dict (kinds coldstart, relock, drift_step, ramp, lossoflock,
registers; the module's docstring documents each, its inputs and its results). The logic is compiled
once per workdir; one vvp run a scenario; fixed seeds. Example:

    from pathlib import Path
    from onilck import closedloop, model
    p = model.Params.from_dict(json.load(open("tests/cases/logic_coldstart_typical.json"))["params"])
    r = closedloop.run(p, {"kind": "coldstart", "seed": 1}, Path("build/run/cl"))
    r["coldstart_us"], r["offset_mean_ps"], r["reset_unknowns"]

It makes clk (8 ns) and steps the model once a cycle (the pulse at edge n when inj_en or kick_en
just before it allows it, at the first edge after a loss as they stood before it, the switch off
and the kick on while inj_hold is high; the bank and DAC after it), gives bb for the phase before pulse n 1.3 ns after edge n,
makes div's edges from the model's div advance by index (edges slip when the advance wraps), aligns the
model's divider at the edge after div_rst falls (no div edge comes before it: pulse_gen retimes the
release to that edge; notes/logic-harness-div-release.md), reads the held divider as the circuit
does (at an edge at which pulse_gen's latch takes div_rst high, div_rstb holds the divider low
before refd samples: bb 0, the trace's held), stops clk for a reference loss and brings it back
at a given phase. div's pulses (closedloop.div_pulses): a rise due at a cycle's last picosecond,
where the cycle's falls are driven, comes at the next cycle's start, so that every edge reaches
the logic (notes/logic-pullin-void-decisions.md). Every output bit is checked for X or Z at every
cycle after reset.

The polarity select in the harness: the logic's pol, as driven after each edge, is the model's
Oscillator.pol from that edge on (the divider's alignment at that edge, the decision and div's
edges use it), and the trace carries it. A scenario's "kicks" move the tank's phase by a given
amount at the nth visit of a state (a stand-in for the tank slipping to a switch's other zero); a
kick that never comes is an error. The cold start's injection phase offset is taken against the
zero-pull point of the zero the tank sits at (0, or the switch curve's other zero near T0/2).

Register writes and frequency steps during a run: a scenario's "writes" (addr, data, and a cycle,
the nth visit of a state and cycles into it, or cycles after an earlier write) and "law_steps" (a
relative step of the free-running frequency at a cycle or a state's visit); an event that never
comes is an error. The kind "sequence" runs them (with "kicks" and "losses", and a "preset" start
through track_start) until max_cycles, or until locked has risen after the last event and stood
"hold" cycles, and returns what the recovery cases' checks read: the final codes and flags, each
state's visits, for each event the cycles to locked and to its fall, to injection off and to each
state's entry, the banks it locked at, for each reference loss the cycles until the logic saw it
(ref_lost) and the cycles after that with a code off the held one (the tracker's code without the
slip's offset, the bank without its step), each slip's offset or bank step, and where the run ends
(end_offset, from the model's phase over its last 256 cycles, not from the logic's reading: the
zero the tank sits at, pol 0's at e = 0 or pol 1's near T0/2, and the injection phase offset from
it) (tests/test_closedloop_sequence.py, tests/test_logic_sequence_checks.py). The coldstart and
sequence kinds also read FLAGS2 at the run's end. A scenario's "div_dead" (0 or 1) stands for an
oscillator that never starts: div stays at that level from time 0, so the logic's div domain
stays in its reset and the frequency detector counts nothing, and bb reads that level at every
edge but those at which the divider is held in reset, 0 (the detector sampling a static div;
tests/test_closedloop_dead.py).

The relock measure reads relock_cycles to its definition (onilck/relock.py; notes/relock-definition.md;
tests/test_relock_grid.py): over the whole window from the first returning edge (RELOCK, ALIGN, POL,
a slip with its ALIGN and POL, tracking and lock), the cycles until the phase the pulses meet is
within 3 ps of its value before the loss (the mean of the 32 cycles before it), at the same zero,
for good; a return that never settles there is not relocked, never a pass. The model bench also runs
the model alone with the codes held over a grid of 992 returning phases 0.5 ps apart (those within
1 ps of an unstable zero left out), and the row is the worse of the two.

## The logic bench: benches/logic.py

Command bench (no corners): runs every tests/cases/logic_NAME.json, prints `failures = N`, `cases = N`,
`reset_unknowns = N` on stdout, one line a case on stderr (pass, or MISS with what failed, then the
case's results; drift_bw_hz on the drift_step cases' lines); a run that cannot start exits non-zero.
Each failed check counts one in failures, unless tests/cases/listed_misses.txt lists that check of
that case. A listed miss (a line `NAME CHECK[,CHECK...] reason`: a check of a case, a key of its
"checks" object, that the design does not pass yet, with its reason) is still run; its miss is
printed with "(listed)" and not counted, while the case's other checks count. Each listed check
the bench ran gets its own stderr line with its reason. A listed check that passes counts as one
failure (it must then come off the list), and so do a listed check that its case does not have
and a listed name with no case file; a line without a check the bench knows, or without a reason
of three words or more, stops the bench as a garbled list. A check with nothing to read (absent,
None, an empty list, a string where a number or a list is expected, None inside a list) is a miss
with a clear message that no listing excuses (tests/test_logic_misses.py). The bench runs two
cases at once (WORKERS), one Icarus process each.

### The recovery cases

Twenty-seven cases are of kind "sequence" (track_same_typical, pol_ovr_coldstart_typical and
relock_soon_handover_fast came with the repairs of "The run on ef61565", below, which gives this tree's figures of the rows that moved:
track_locked_typical, track_locked_late_typical and pol_ovr_locked_typical among these). Seventeen
run the paths back to lock (each case's "note"
gives what it read on the RTL of 73f2cf5, before the recovery paths were mended, and on the mended
tree of 25372c5, both on the cases' parameters of that time; the last column is the logic bench on
the tree of commit 8ce20c5, `signoff sim signoff/onilck.toml logic`, on this tree's cases, whose
parameters are the model bench runs of db26136: research_step_slow, track_locked_typical and
track_locked_late_typical have listed checks there, tests/cases/listed_misses.txt):

| case | path | 73f2cf5 | 25372c5 | 8ce20c5 (this tree's cases) |
|---|---|---|---|---|
| research_lock_typical / _slow / _fast | a 250 ps kick while locked: loss of lock, a new search | pass / FAIL (bank 32) / locked 2696 cycles after INJOFF | pass | pass: INJOFF 4092 / 4075 / 4097 cycles after the kick, locked again 1768 / 1694 / 1516 cycles after INJOFF at bank 32 / 27 / 36 |
| research_step_slow | a -1 % step of the free-running frequency while locked | FAIL | pass (bank 27) | MISS, listed (bank): locked fell 841 cycles after the step; locked again 1480 cycles after INJOFF at bank 25, where the rule's code is 26 |
| research_restart_slow | CTRL.restart while locked | FAIL | pass | pass: BIAS 1 cycle after the write, locked again 1788 cycles after it at bank 27 |
| loss_bank_typical | a 50-cycle reference loss during bit 4's trial | pass (this placement does not show the spoilt search) | pass | pass: the loss seen (FLAGS 0x40), INJOFF 2 cycles after the return, a new search of 946 cycles, locked again 1422 cycles after the return at bank 32 |
| track_in_bank_typical | track_start during BANK, DAC preset 0 | BANK 7829 cycles, never locked | pass | pass: SLOW 2 cycles at the preset codes, then INJOFF and a new search of 1208 cycles, locked 1770 cycles after track_start at bank 32 |
| track_locked_typical | track_start while locked, bank 30 and DAC 40 preset | locked 2 cycles after, at bank 30 | pass: never locked at bank 30 | MISS, listed (locked, state): SLOW 4097 cycles at the preset codes, then INJOFF and a new search; the run ends in SLOW at max_cycles (8009 cycles), bank 32, FLAGS2 0 |
| track_locked_late_typical | the same, 1000 cycles into LOCKED | (not run on 73f2cf5; on 5fb516f: locked 2 cycles after, at bank 30) | pass after SLOW's fix (lock_ok not taken in SLOW's first cycle): locked again 3080 cycles after, at bank 33 | MISS, listed (locked, state, bank): SLOW 4097 cycles at the preset codes, FLAGS2 0x2 (SLOW's time-out), then INJOFF; the run ends in the new search's BANK at max_cycles (8009 cycles), bank 33 |
| slip_flat_typical / _slow | a return 250 ps away from preset codes in the varactor's flat part (DAC 17 / 6) | a 223-cycle slip / pass | pass (a bank step) | pass: a bank step of one code, no DAC offset (the slip 20 / 19 cycles); locked again 216 / 215 cycles after the return at bank 34 / 29, DAC 18 / 8 |
| slip_brake_fast | the slip after a return mid-slip | a 3-cycle slip with no offset | pass | pass: two slips (69 and 48 cycles, DAC offset 12 each); locked again 583 cycles after the return at bank 36 |
| loss_slip_held_fast | a reference loss during a slip | 44 of 50 loss cycles at DAC 75 (87 - 12) | pass: held from the loss's detection | pass: the loss seen 6 cycles after the reference stopped, no cycle after that with a code off the held one (the tracker's 82; the DAC at 70 with the slip's offset); locked again 510 cycles after the return at bank 36 |
| ztrim_ovr_typical | a cold start with CTRL.ztrim_ovr and zcal_en | 2 ZCAL visits, 2 flips by catches | pass: no ZCAL, no flip | pass: no ZCAL, no flip (POL_RD 0x01), POL 1 cycle; locked 1647 cycles after the write at bank 32 |
| pol_ovr_locked_typical | POL.pol_ovr to the other polarity while locked | locked fell after 4097 cycles, never relocked | pass: INJOFF at once, locked again at pol 0 | pass: INJOFF 1 cycle after the write; locked again at pol 0 8736 cycles after it, in the third start (the second's SLOW timed out after 4097 cycles, FLAGS2 0x2), no flip (POL_RD 0x04) |
| seq_en_off_typical | CTRL.seq_en cleared 200 cycles into LOCKED, set again 200 cycles later | never in IDLE | pass | pass: IDLE and injection off 1 cycle after CTRL 0x02, 200 cycles in IDLE; BIAS 1 cycle after CTRL 0x03, locked 1848 cycles after it at bank 32 |
| loss_divrst_typical | reference losses while div_rst holds the divider (BIAS, ALIGN, PULLIN) | pass | pass (it stands: ctrl_seq's header) | pass: none of the three losses seen (FLAGS 0x00); locked 784 cycles after the last return at bank 32, pol 1 |

Six more read SLOW's time-out, the restart after a loss of lock to its lock and zero, and the
calibration's failures other than calfail's (each case's reason says how its scenario is made
and why it is physically honest; notes/logic-timeout-restart-calfail-cases.md has what their
checks catch on edited RTL copies):

| case | path | what it asks | result on 9fb46b5 and on 8ce20c5 (the same figures) |
|---|---|---|---|
| slow_timeout_typical | the tank moved to the switch's other zero (+250 ps) 20 cycles into SLOW's first visit: held there, the detector reads one sign, no catch acts in SLOW, no lock | SLOW's visit 4095 to 4097 cycles, INJOFF within 4080 cycles of the move, FLAGS2 0x2 (slow_timeout), FLAGS.lock_lost_seen; then INJOFF, BANK, PULLIN, the rule's bank [31, 32], no FAIL, lock within 2500 cycles of INJOFF, pol 1, POL_RD[7] clear, the model's phase at the pol 1 zero within 5 ps | pass: SLOW 4097 cycles, INJOFF 4076 cycles after the move, FLAGS2 0x2, FLAGS 0x20; locked again 1800 cycles (14.40 us) after INJOFF at bank 32, DAC 91, ztrim 16, pol 1, POL_RD 0x05, offset +0.93 ps (spread 0.25 ps); 8907 cycles run |
| lossoflock_restart_typical | lossoflock's +2 % step of the free-running frequency 200 cycles into LOCKED, kept | locked falls within 2000 cycles, FLAGS.lock_lost_seen, FLAGS2 0; then INJOFF, BANK, PULLIN, the rule's bank at the stepped law (35), no FAIL, lock within 2500 cycles of INJOFF, pol 1, POL_RD[7] clear, the model's phase at the pol 1 zero within 5 ps | pass: locked fell 841 cycles after the step; locked again 1706 cycles (13.65 us) after INJOFF at bank 35, DAC 82, ztrim 17, pol 1, POL_RD 0x05, FLAGS 0x20, FLAGS2 0, offset -2.52 ps (0.18 ps); 5854 cycles |
| lossoflock_restart_slow | the same at slow with a -2 % step | the same, bank 24 | pass: locked fell 841 cycles after the step; locked again 1421 cycles (11.37 us) after INJOFF at bank 24, DAC 85, ztrim 16, pol 1, POL_RD 0x05, FLAGS 0x20, FLAGS2 0, offset +1.60 ps (0.21 ps); 5398 cycles |
| calfail_high | the typical law scaled (0.769, tools/logic_cases.py's tie: bank 0 at SEARCH_DAC 8 counts of 256 below the target): the target above the whole range, bank 0 at DAC 127 1.65 % below it | FAIL, cal_fail, parked (bank 32, DAC 64, ztrim 16, injection off), FLAGS.fail_high alone of FLAGS[3:0], FLAGS2 0, no PULLIN, no lock | pass: BANK 1004 cycles, then FAIL, FLAGS 0x02, FLAGS2 0; 1127 cycles |
| calfail_dead | div_dead 0: an oscillator that never starts, div low from time 0 | the same with FLAGS.fail_dead alone, BANK's visit 45 cycles at most (its first count) | pass: BANK 37 cycles, then FAIL, FLAGS 0x04, FLAGS2 0; 160 cycles |
| calfail_rail | a -2 % step of the free-running frequency at PULLIN's first entry: the target 0.873 % above the landed bank's DAC-127 frequency | the same with FLAGS.fail_rail alone, FAIL within 400 cycles of the step, no FAST, ZCAL or SLOW | pass: FAIL 260 cycles after the step (PULLIN's visits 52, 52 and 113 cycles, two of its polarity tests between), FLAGS 0x08, FLAGS2 0; 1592 cycles |

The results are the logic bench's on the tree of 9fb46b5 (`signoff sim signoff/onilck.toml logic
--corner typical`, outside a sign-off: failures = 0, cases = 77, reset_unknowns = 0, the twelve
listed checks of nine cases run and not counted; RTL and model, no transistors); the logic bench
on the tree of commit 8ce20c5 (`signoff sim signoff/onilck.toml logic`, "The run on 8ce20c5"
below) read every figure of the table the same. The six cases run
23038 cycles together; the bench took 3 min 22 s of wall time with its two workers (395.4 s user,
6.5 s sys) against 2 min 51 s (336.1 s, 5.6 s) for its 71 cases on 03e8b3f, both on a machine
shared with other work; the six alone, `python3 benches/logic.py --only` on the same cases and
harness before the last harness change (e75779c), took 5.0 s of wall time (9.2 s user).

### Where the cases' parameters come from

Every case's parameters are the model bench's, written into the case by tools/logic_cases.py
(below, "Measured parameters"). On this tree they come from the model bench runs `python3
benches/model.py --corner C` outside signoff at typical, slow and fast on the tree of commit
db26136 (the tank with inj_pair's drains, the kick's pull curve measured), each run's
model_params.json in build/run/CORNER/ (dated 2026-12-21 19:38 UTC at typical and slow, 19:39 at
fast); each case's "source" names the run ("Schematic figures with estimated wire loads, through
the model"). The switch's pull curves are the ones those runs measured for the PMOS switch
injection, folded by half a tank period (docs/model.md, "The fold"); every corner's curve has two
stable zeros, at -250.00 and 0 ps. The curves were measured at bank 32, DAC 91 (typical), bank 27,
DAC 83 (slow) and bank 36, DAC 82 (fast). The cases also carry the kick's measured pull curve
(params "kick", placed by "kick_zero_s"), which acts wherever the logic selects the kick.

- Corner cases ("params_from"): typical for calfail, coldstart_typical, drift_step_typical,
  lossoflock, pullin_other_typical, registers and relock_typical; slow for coldstart_slow,
  drift_step_slow, pullin_other_slow, pullin_other_slow_pol1 and relock_slow; fast for
  coldstart_fast, drift_step_fast and relock_fast.
- Every other case takes a case's parameters ("params_like"): coldstart_typical (34 cases),
  coldstart_slow (14), coldstart_fast (13) or lossoflock (lossoflock_restart_typical, the same
  as coldstart_typical's): the corner the case's name ends with, typical's where it names none,
  and typical's for switch_slip_fast (its "fast" is the state FAST).
- The nine switch_ cases also carry the stand-in two-zero pull shape ("pull_shape":
  tools/logic_cases.py, switch_pull), which is used only where the measured curve lacks two
  stable zeros. None of db26136's curves lacks them, so no case takes the stand-in: every switch_
  case's source says its measured curve is used and the stand-in left out. A switch_ case thus
  runs the same parameters as its corner's coldstart case. The cases that pull in with the
  switch name it through INJ's override (the scenario's "inj": the pullin_other, zero_coldstart,
  zero_misread, loss_slip, loss_slip_held, slip_brake and slip_flat cases); the others pull in
  with the kick, as the sequencer selects it from reset.
- Law scales (tools/logic_cases.py, each case's source says which): calfail 1.45 (the target
  below the bank's range); calfail_high 0.76857 (its "tie": bank 0 at SEARCH_DAC 8 counts of a
  256-cycle window below the target); the search_tie cases 1.01381 (bank 35 0.15 counts of a
  128-cycle window below the target); the landing cases and the ramp cases, which take the same
  scales, the highest landing (landing_high_*, ramp_heating*: 0.99885 / 0.99524 / 0.99992
  at typical / slow / fast) or the lowest (landing_low_*, ramp_cooling*: 1.00753 / 1.00534 /
  1.00810).
- The ramp cases ramp_heating* and ramp_cooling* step the law by 0.735 % of f (the drift measured
  on the schematic bank, 162b37a) from the landing their cold starts reach. The drift cases
  ramp_heating_drift_CORNER and ramp_cooling_drift_CORNER take their corner's parameters from the
  model bench runs on the tree of 67aa7d2 with the varactor at W 84u (params_from), and their drift
  (each code's fall from 0 to 100 C) and their landing (the highest, SEARCH_DAC, and the lowest, a
  step and 1/256 below) from tools/temperature_drift.py --budget's files of that tree (drift_from):
  they start from preset codes through track_start (notes/logic-search-dac-temperature.md).

### The run on this tree

The logic bench on the tree of 32da6cb (`python3 benches/logic.py`, outside a sign-off; RTL in
Icarus around the model, no transistors): failures = 0, cases = 91, reset_unknowns = 0, sixteen
listed checks of eleven cases run and not counted ("The listed misses", above); 18 min 9 s of wall
time with its two workers, 37.2 core-minutes, alone on an 8-core machine. New against the sign-off
run of b67f84b: ramp_heating_drift_fast_1v14, heating with fast devices at 1.14 V (its parameters
from `python3 benches/model.py --corner fast --vdd 1.14` and its drift from `python3
tools/temperature_drift.py --budget --corner fast --vdd 1.14 --bank 34`, both on 32da6cb), which
loses lock and is listed (notes/drift-budget-supply.md). The logic bench in the sign-off run of
b67f84b (`signoff run`, through `.ci/run`; the cases' parameters those of "The run on 8ce20c5", the
model bench runs of db26136, but for the six drift cases, whose parameters are the model bench's on
the tree of 67aa7d2 with the varactor at W 84u) read failures = 0, cases = 90, reset_unknowns = 0,
fourteen listed checks of ten cases run and not counted. The drift cases
(ramp_heating_drift_CORNER, ramp_cooling_drift_CORNER: notes/logic-search-dac-temperature.md) are
new; outside signoff they cost 9.5 core-minutes of the bench's 18 (`python3 benches/logic.py
--only ...`, 4 min 46 s of wall time with its two workers). What moved against the run on ef61565:
the harness reads the held divider low (bb 0 at an edge after one where div_rst was driven high)
and gives every div edge to the logic (a rise due at a cycle's last picosecond comes at the next
cycle's start), and PULLIN skips the void decisions of its divider resets
(notes/logic-pullin-void-decisions.md). PULLIN's course changed in most cold starts, and with it
the landing cases' cold-start times (each still on one of its rule's two codes: table above);
slip_brake_fast's scenario lost its second kick (the return now comes back at the other zero by
itself, and the kick as RELOCK is entered moved it to the chosen one: no slip after the return to
read), and track_locked_typical's flags2 is listed.

### The run on ef61565

The logic bench on the tree of commit ef61565 (`env PATH=$PWD/build/venv/bin:$PATH /usr/bin/time -v
signoff sim signoff/onilck.toml logic --out build/sim_logic -j 2`, outside a sign-off; RTL in Icarus
around the model, no transistors): failures = 0, cases = 83, reset_unknowns = 0, thirteen listed
checks of ten cases run and not counted ("The listed misses", below). Cost: 415.5 s user + 7.0 s sys
(7.04 core-minutes), 3 min 39 s of wall time with its two workers, on a machine shared with other
work. The same bench on 456dae8 (the same RTL but for comments, without relock_soon_handover_fast):
failures = 0, cases = 82, every other case's figures the same. The cases' parameters are those of
"The run on 8ce20c5" (the model bench runs of db26136).

The repairs (notes/logic-track-start-pol-override-settled-lock.md), each with its case, `python3
benches/logic.py --only track_same_typical pol_ovr_locked_typical pol_ovr_coldstart_typical
relock_soon_typical relock_soon_slow relock_soon_fast` on the tree of 456dae8, before with `--rtl DIR`
(DIR: `git archive af31574 rtl`): failures = 7 before, 0 after.

| case | before (the RTL of af31574) | after (456dae8; relock_soon_handover_fast on ef61565) |
|---|---|---|
| track_same_typical (track_start while locked at the locked codes, POL at pol_val 0) | MISS: state 7 at the run's end, not locked, a second search (SLOW's time-out at pol 0) | pass: ALIGN, POL (a flip to pol 1), ALIGN, POL, SLOW; locked again 1141 cycles after the write at bank 32, pol 1, no new search |
| pol_ovr_locked_typical (POL.pol_ovr to pol 0 while locked) | MISS: locked again 8736 cycles after the write (limit 2500), at the third start; its pol_flips_max passed, so its listing counted one | locked again 1920 cycles after the write at the pol 0 zero, one slip (POL_RD 0x14); pol_flips_max listed |
| pol_ovr_coldstart_typical (the override at pol 0 from reset) | pass: 1797 cycles (this seed's pull-in ends at pol 0's zero) | pass: 1955 cycles, one slip from the kick's zero |
| relock_soon_fast / _slow / _typical (the first loss 200 cycles after lock) | MISS: locked back 363 cycles after the first return (limit 300) / pass / pass (171) | pass: 171 cycles after every return at the three corners; worst relock 20 / 18 / 21 cycles |
| relock_soon_handover_fast (a second loss just after the first return's hand-over) | MISS: locked 363 cycles after the last return (limit 300); `--only relock_soon_handover_fast` on ef61565 with `--rtl DIR`: failures = 1 | pass: 171 cycles |
| track_same_loss_typical (track_same_typical with a 50-cycle loss 1 cycle into the ALIGN that track_start enters; written after the sign-off run of f148c19) | not run | pass (`python3 benches/logic.py --only track_same_loss_typical` on 3bf0a16): the loss is never seen (ref_lost low: ALIGN's divider reset is released only at a reference edge, so div is held and the logic, clocked by the reference, stands still with its codes); at the return ALIGN ends, POL and SLOW follow, locked 1138 cycles after the loss at bank 32, pol 1, no RELOCK, no new search |

The rows of the tables of "The run on 8ce20c5" that moved (the others read the same): the
cold starts' offsets, since locked now stands on the medium gear's mean code (the typical
parameters' cold starts at ztrim 16 read +0.85 to +0.94 ps, against +0.96 to +1.66 ps on 8ce20c5;
slow's +1.58 to +1.66, against +0.71 to +2.05; fast's -0.69 to -0.54, against -0.87 to -0.25; those at
ztrim 15 at fast +1.86, against +1.73 to +2.09; at ztrim 17 at slow -3.19 and -3.18, against -3.06
and -3.05; search_tie_s12 -2.44, against -1.88), none of their cold-start times; a DAC code of one
more or less at lock in some (coldstart_typical 92); the drift_step cases' drift_bw, 50.6 / 70.0 /
64.0 kHz at fast / slow / typical (52.6 / 70.1 / 61.7); the ramps' worst offsets, 1.10 to 1.19 ps
(1.01 to 1.43);
switch_relock_fast's worst relock 20 cycles (19); seq_en_off_typical's lock at bank 31, DAC 76
(32, 91; the case allows 31 and 32); lossoflock_restart_typical's lock 2475 cycles after its step
(2547); research_step_slow two flips in its new start (POL_RD 0x25); track_locked_typical FLAGS2
0x2 and track_locked_late_typical's run ending at trial bank 34 (33), both with one slip after
track_start; pol_ovr_locked_typical as above.

The model bench on the tree of 456dae8 (`signoff sim signoff/onilck.toml model --corner typical`, outside a
sign-off; the model with onilck_ctrl, its parameters measured on the schematic with the extracted
bank): coldstart_us 14.452, relock_cycles 23 (grid 23, logic 23; locked back 171 cycles after a
return), drift_bw 67.12 kHz, track_bw 8.366 MHz, jitter 0.413 ps; the sign-off run's figures in
README are 14.45 us, 23 cycles, 66.8 kHz, 8.37 MHz and 0.413 ps. Slow and fast were not run.

### The run on 8ce20c5

The logic bench on the tree of commit 8ce20c5 (`signoff sim signoff/onilck.toml logic`; run as
`env PATH=$PWD/build/venv/bin:$PATH /usr/bin/time -v signoff sim signoff/onilck.toml logic --out
build/sim_logic -j 2`, outside a sign-off; RTL in Icarus around the model, no transistors) gave
failures = 0, cases = 77, reset_unknowns = 0, with twelve listed checks of nine cases run and not
counted ("logic: listed misses run: 12 checks of 9 cases"; "The listed misses", below). Cost:
436.7 s user + 7.5 s sys (7.40 core-minutes), 3 min 44 s of wall time with its two workers, on a
machine shared with other work. The cases' parameters are the model bench runs of db26136 ("Where
the cases' parameters come from", above). The 23 sequence cases' results are under "The recovery
cases" (above, the column 8ce20c5); the table below has the other 54.

Offsets are the injection phase offset's mean against the zero-pull point of the zero the tank sits
at (every cold start ends at the chosen zero, pol 1, near T0/2). POL_RD[7] is the zero choice's miss
bit, [6:4] the flips, [3] a catch, [2] and [1] the last test's majorities, [0] pol. A listed miss
gives what it missed. For the relocks: the worst relock from held codes (the row's measure), how
many returns the held codes left at the other zero, the cycles until every return was back at the
chosen zero, and until locked rose again. FLAGS 0x40 is ref_loss_seen, 0x20 lock_lost_seen.

| case | scenario | result on 8ce20c5 |
|---|---|---|
| calfail | coldstart, seed 2 | pass: cal_fail, state 11, parked at bank 32, DAC 64, ztrim 16, FLAGS 0x01, FLAGS2 0 |
| coldstart_fast | coldstart, seed 1 | pass: 12.28 us, bank 36, DAC 82, ztrim 16, pol 1, POL_RD 0x05, offset -0.69 ps |
| coldstart_slow | coldstart, seed 1 | pass: 14.13 us, bank 27, DAC 83, ztrim 16, pol 1, POL_RD 0x05, offset +2.05 ps |
| coldstart_typical | coldstart, seed 1 | pass: 15.43 us, bank 32, DAC 91, ztrim 16, pol 1, POL_RD 0x05, offset +1.23 ps |
| drift_step_fast | drift_step, seed 1 | pass: drift_bw 52.6 kHz at bank 35, code 107.5, 791 kHz/LSB, settled at 1.01 (0.97 to 1.09 over the 10 steps) |
| drift_step_slow | drift_step, seed 1 | pass: drift_bw 70.1 kHz at bank 26, code 93.5, 782 kHz/LSB, settled at 1.00 (0.92 to 1.04 over the 10 steps) |
| drift_step_typical | drift_step, seed 1 | pass: drift_bw 61.7 kHz at bank 30, code 93.5, 807 kHz/LSB, settled at 1.00 (0.93 to 1.04 over the 10 steps) |
| landing_high_fast | coldstart, seed 2 | MISS, listed: parked bank = 36, expected 37: 12.00 us, bank 36, DAC 82, ztrim 16, pol 1, POL_RD 0x05, offset -0.25 ps |
| landing_high_slow | coldstart, seed 2 | MISS, listed: parked bank = 26, expected 27: 12.85 us, bank 26, DAC 79, ztrim 16, pol 1, POL_RD 0x05, offset +0.90 ps |
| landing_high_typical | coldstart, seed 3 | MISS, listed: parked bank = 31, expected 32: 14.25 us, bank 31, DAC 79, ztrim 16, pol 1, POL_RD 0x05, offset +1.51 ps |
| landing_low_fast | coldstart, seed 1 | MISS, listed: parked bank = 38, expected 37: 10.86 us, bank 38, DAC 88, ztrim 16, pol 1, POL_RD 0x05, offset -0.87 ps |
| landing_low_slow | coldstart, seed 1 | MISS, listed: parked bank = 28, expected 27: 12.13 us, bank 28, DAC 86, ztrim 16, pol 1, POL_RD 0x05, offset +1.68 ps |
| landing_low_typical | coldstart, seed 2 | MISS, listed: parked bank = 33, expected 32: 11.15 us, bank 33, DAC 86, ztrim 16, pol 1, POL_RD 0x05, offset +0.52 ps |
| loss_fast_fast | coldstart, seed 1 | pass: 12.21 us, bank 36, DAC 82, ztrim 16, pol 1, POL_RD 0x05, offset -0.29 ps, reference lost in state 6, FLAGS 0x40 |
| loss_fast_slow | coldstart, seed 1 | pass: 14.64 us, bank 27, DAC 83, ztrim 16, pol 1, POL_RD 0x05, offset +1.73 ps, reference lost in state 6, FLAGS 0x40 |
| loss_fast_typical | coldstart, seed 1 | pass: 15.56 us, bank 32, DAC 92, ztrim 16, pol 1, POL_RD 0x05, offset +1.22 ps, reference lost in state 6, FLAGS 0x40 |
| loss_pol_typical | coldstart, seed 1 | pass: 15.70 us, bank 32, DAC 91, ztrim 16, pol 1, POL_RD 0x05, offset +1.66 ps, reference lost in state 12, FLAGS 0x40 |
| loss_pullin_typical | coldstart, seed 1 | pass: 15.04 us, bank 32, DAC 92, ztrim 16, pol 1, POL_RD 0x05, offset +0.98 ps, reference lost in state 4, FLAGS 0x40 |
| loss_slip_fast | coldstart, seed 4 | pass: 15.40 us, bank 36, DAC 82, ztrim 15, pol 1, POL_RD 0x35, offset +2.09 ps, 1 slip, reference lost in state 13, FLAGS 0x40 |
| loss_zcal_fast | coldstart, seed 1 | pass: 16.12 us, bank 36, DAC 82, ztrim 16, pol 1, POL_RD 0x05, offset -0.50 ps, reference lost in state 7, FLAGS 0x40 |
| loss_zcal_slow | coldstart, seed 1 | pass: 14.90 us, bank 27, DAC 82, ztrim 16, pol 1, POL_RD 0x05, offset +1.53 ps, reference lost in state 7, FLAGS 0x40 |
| loss_zcal_typical | coldstart, seed 1 | pass: 16.71 us, bank 32, DAC 91, ztrim 16, pol 1, POL_RD 0x05, offset +1.23 ps, reference lost in state 7, FLAGS 0x40 |
| lossoflock | lossoflock, seed 6 | pass: locked fell after 841 cycles, FLAGS 0x20, state 9 3000 cycles after the step |
| pullin_other_slow | coldstart, seed 1 | pass: 17.75 us, bank 27, DAC 82, ztrim 16, pol 1, POL_RD 0x35, offset +1.71 ps, 1 slip |
| pullin_other_slow_pol1 | coldstart, seed 10 | pass: 16.76 us, bank 27, DAC 83, ztrim 16, pol 1, POL_RD 0x25, offset +0.71 ps, 1 slip |
| pullin_other_typical | coldstart, seed 1 | pass: 15.46 us, bank 32, DAC 91, ztrim 16, pol 1, POL_RD 0x15, offset +1.23 ps, 1 slip |
| ramp_cooling | ramp, seed 2 | pass: lock held: True, FLAGS 0x00, worst offset 1.31 ps, DAC code 86.10 to 64.47 |
| ramp_cooling_fast | ramp, seed 1 | pass: lock held: True, FLAGS 0x00, worst offset 1.30 ps, DAC code 87.15 to 64.95 |
| ramp_cooling_slow | ramp, seed 1 | pass: lock held: True, FLAGS 0x00, worst offset 1.03 ps, DAC code 86.11 to 64.07 |
| ramp_heating | ramp, seed 3 | pass: lock held: True, FLAGS 0x00, worst offset 1.43 ps, DAC code 79.32 to 98.20 |
| ramp_heating_fast | ramp, seed 2 | pass: lock held: True, FLAGS 0x00, worst offset 1.31 ps, DAC code 82.27 to 101.58 |
| ramp_heating_slow | ramp, seed 2 | pass: lock held: True, FLAGS 0x00, worst offset 1.01 ps, DAC code 78.80 to 98.21 |
| registers | registers, seed 5 | pass: all its checks |
| relock_fast | relock, seed 4 | pass: worst 19 cycles from held codes over 16 returns (0 to the other zero), back at the chosen zero within 19, locked again within 171, every relock ending at pol [1] |
| relock_slow | relock, seed 4 | pass: worst 18 cycles from held codes over 16 returns (0 to the other zero), back at the chosen zero within 18, locked again within 171, every relock ending at pol [1] |
| relock_typical | relock, seed 4 | pass: worst 21 cycles from held codes over 16 returns (0 to the other zero), back at the chosen zero within 21, locked again within 171, every relock ending at pol [1] |
| search_tie_s12 | coldstart, seed 12 | pass: 10.65 us, bank 34, DAC 84, ztrim 17, pol 1, POL_RD 0x05, offset -1.88 ps |
| search_tie_s2 | coldstart, seed 2 | pass: 10.52 us, bank 34, DAC 84, ztrim 16, pol 1, POL_RD 0x05, offset +1.20 ps |
| search_tie_s9 | coldstart, seed 9 | pass: 11.16 us, bank 34, DAC 85, ztrim 16, pol 1, POL_RD 0x05, offset +1.20 ps |
| switch_coldstart | coldstart, seed 1 | pass: 15.43 us, bank 32, DAC 91, ztrim 16, pol 1, POL_RD 0x05, offset +1.23 ps |
| switch_coldstart_pol1 | coldstart, seed 2 | pass: 14.52 us, bank 32, DAC 91, ztrim 16, pol 1, POL_RD 0x05, offset +1.23 ps |
| switch_kick_align | coldstart, seed 1 | pass: 17.15 us, bank 32, DAC 91, ztrim 16, pol 1, POL_RD 0x25, offset +1.23 ps |
| switch_misread | coldstart, seed 1 | pass: 16.15 us, bank 32, DAC 91, ztrim 16, pol 1, POL_RD 0x05, offset +0.99 ps |
| switch_relock_fast | relock, seed 4 | pass: worst 19 cycles from held codes over 32 returns (0 to the other zero), back at the chosen zero within 19, locked again within 171, every relock ending at pol [1] |
| switch_relock_slow | relock, seed 4 | pass: worst 18 cycles from held codes over 32 returns (0 to the other zero), back at the chosen zero within 18, locked again within 171, every relock ending at pol [1] |
| switch_relock_typical | relock, seed 4 | pass: worst 21 cycles from held codes over 32 returns (0 to the other zero), back at the chosen zero within 21, locked again within 171, every relock ending at pol [1] |
| switch_slip_fast | coldstart, seed 3 | pass: 18.04 us, bank 32, DAC 91, ztrim 16, pol 1, POL_RD 0x2d, offset +1.66 ps, 1 slip |
| switch_slip_zcal | coldstart, seed 1 | pass: 18.43 us, bank 32, DAC 91, ztrim 16, pol 1, POL_RD 0x2d, offset +0.96 ps, 1 slip |
| zero_coldstart_fast | coldstart, seed 4 | pass: 15.12 us, bank 36, DAC 82, ztrim 15, pol 1, POL_RD 0x35, offset +1.90 ps, 1 slip |
| zero_coldstart_slow | coldstart, seed 2 | pass: 19.48 us, bank 27, DAC 83, ztrim 17, pol 1, POL_RD 0x3d, offset -3.06 ps, 1 slip |
| zero_coldstart_typical | coldstart, seed 1 | pass: 15.46 us, bank 32, DAC 91, ztrim 16, pol 1, POL_RD 0x15, offset +1.23 ps, 1 slip |
| zero_misread_fast | coldstart, seed 4 | pass: 15.71 us, bank 36, DAC 82, ztrim 15, pol 1, POL_RD 0x35, offset +1.73 ps, 2 slips |
| zero_misread_slow | coldstart, seed 2 | pass: 19.89 us, bank 27, DAC 82, ztrim 17, pol 1, POL_RD 0x3d, offset -3.05 ps, 2 slips |
| zero_misread_typical | coldstart, seed 1 | pass: 15.81 us, bank 32, DAC 91, ztrim 16, pol 1, POL_RD 0x15, offset +1.66 ps, 2 slips |

The cold starts with neither a reference loss nor a scenario kick lock within 10.52 to 17.75 us (the
longest pullin_other_slow, the switch named by INJ's override, one slip), those with a scenario kick
(the stand-in for a tank at the other zero) within 15.12 to 19.89 us (the longest zero_misread_slow:
two kicks, two slips), those with a reference loss within 12.21 to 16.71 us; their offsets lie
within -3.06 to +2.09 ps. Every cold start ends at pol 1; those with the kick pulling in (no
override) and no stand-in kick read POL_RD 0x05 (no flip, no catch) and no slip. Every relock case
returns to the same zero at every phase and locks again 171 cycles after the first returning edge.
The ramp cases run the cold start of the landing case with the same law scale and seed, and those
cold starts end a bank off the landing they aim at (the landing cases' listed misses); the ramps
start at DAC 79 to 82 (heating) and 86 to 87 (cooling), the landing cases' locked codes within one
(the ramp scenario reads no bank): no ramp of this run starts from an extreme landing.

### The run on 846597f (history: the cases of b29ff13's model bench runs)

`python3 benches/logic.py` (with the project's venv, outside signoff) on the tree of commit 846597f
gave failures = 0, cases = 54, reset_unknowns = 0, with one listed check run and not counted
(relock_fast's relock_max). Cost: 451.9 s user + 6.0 s sys (7.63 core-minutes) and 3 min 38 s of
wall time with its two workers. The cases' parameters were the model bench's of b29ff13 (their
source lines then); the RTL was that tree's: the zero choice, the search's new decision, the
integrator's rail rules and the final gear's step below code 60, without the kick.

Offsets are the injection phase offset's mean against the zero-pull point of the zero the tank sits
at (every case ends at the chosen zero, pol 1, near T0/2). POL_RD[7] is the zero choice's miss bit,
[6:4] the flips, [3] a catch. For the relocks: the worst relock from held codes (the row's
measure), how many returns the held codes left at the other zero, the cycles until every return
was back at the chosen zero (the slip included), and until locked rose again.

| case | scenario | result on 846597f |
|---|---|---|
| calfail | coldstart, seed 2 | pass: cal_fail, state 11, parked at bank 32, DAC 64, ztrim 16 |
| coldstart_fast | coldstart, seed 1 | pass: 18.08 us, bank 38, DAC 79, ztrim 3, pol 1, POL_RD 0x35, offset +0.54 ps |
| coldstart_slow | coldstart, seed 1 | pass: 14.27 us, bank 29, DAC 89, ztrim 10, pol 1, POL_RD 0x15, offset -3.33 ps |
| coldstart_typical | coldstart, seed 1 | pass: 12.66 us, bank 34, DAC 94, ztrim 7, pol 1, POL_RD 0x15, offset -2.53 ps, 1 slip |
| drift_step_fast | drift_step, seed 1 | pass: drift_bw 58.1 kHz at bank 37, code 93.5 |
| drift_step_slow | drift_step, seed 1 | pass: drift_bw 79.8 kHz at bank 28, code 93.5 |
| drift_step_typical | drift_step, seed 1 | pass: drift_bw 68.7 kHz at bank 32, code 93.5 |
| landing_high_fast | coldstart, seed 2 | pass: 15.05 us, bank 39, DAC 95, ztrim 3, pol 1, POL_RD 0x15, offset +0.99 ps, 1 slip |
| landing_high_slow | coldstart, seed 2 | pass: 18.55 us, bank 29, DAC 95, ztrim 10, pol 1, POL_RD 0x35, offset -4.44 ps, 1 slip |
| landing_high_typical | coldstart, seed 3 | pass: 13.91 us, bank 34, DAC 94, ztrim 6, pol 1, POL_RD 0x15, offset -0.33 ps |
| landing_low_fast | coldstart, seed 1 | pass: 18.83 us, bank 39, DAC 74, ztrim 3, pol 1, POL_RD 0x55, offset +0.45 ps, 1 slip |
| landing_low_slow | coldstart, seed 1 | pass: 14.31 us, bank 29, DAC 66, ztrim 10, pol 1, POL_RD 0x35, offset -3.54 ps |
| landing_low_typical | coldstart, seed 2 | pass: 17.10 us, bank 34, DAC 71, ztrim 6, pol 1, POL_RD 0x35, offset +0.33 ps |
| loss_fast_fast | coldstart, seed 1 | pass: 18.50 us, bank 38, DAC 79, ztrim 3, pol 1, POL_RD 0x35, offset +0.54 ps, 1 slip, reference lost in state 6 |
| loss_fast_slow | coldstart, seed 1 | pass: 15.09 us, bank 29, DAC 90, ztrim 9, pol 1, POL_RD 0x15, offset +0.33 ps, reference lost in state 6 |
| loss_fast_typical | coldstart, seed 1 | pass: 14.14 us, bank 34, DAC 93, ztrim 6, pol 1, POL_RD 0x15, offset +1.37 ps, 1 slip, reference lost in state 6 |
| loss_pol_typical | coldstart, seed 1 | pass: 14.05 us, bank 34, DAC 94, ztrim 7, pol 1, POL_RD 0x15, offset -2.08 ps, 1 slip, reference lost in state 12 |
| loss_pullin_typical | coldstart, seed 1 | pass: 14.30 us, bank 34, DAC 94, ztrim 6, pol 1, POL_RD 0x15, offset +1.37 ps, 1 slip, reference lost in state 4 |
| loss_slip_fast | coldstart, seed 4 | pass: 14.32 us, bank 39, DAC 91, ztrim 4, pol 1, POL_RD 0x15, offset -1.87 ps, 3 slips, reference lost in state 13 |
| loss_zcal_fast | coldstart, seed 1 | pass: 18.28 us, bank 38, DAC 79, ztrim 3, pol 1, POL_RD 0x35, offset +0.82 ps, reference lost in state 7 |
| loss_zcal_slow | coldstart, seed 1 | pass: 15.50 us, bank 29, DAC 90, ztrim 9, pol 1, POL_RD 0x15, offset +1.34 ps, reference lost in state 7 |
| loss_zcal_typical | coldstart, seed 1 | pass: 14.06 us, bank 34, DAC 94, ztrim 7, pol 1, POL_RD 0x15, offset -2.09 ps, 2 slips, reference lost in state 7 |
| lossoflock | lossoflock, seed 6 | pass: locked fell after 841 cycles, FLAGS 0x20, then state 4 |
| pullin_other_slow | coldstart, seed 1 | pass: 14.27 us, bank 29, DAC 89, ztrim 10, pol 1, POL_RD 0x15, offset -3.33 ps |
| pullin_other_slow_pol1 | coldstart, seed 10 | pass: 14.76 us, bank 29, DAC 91, ztrim 9, pol 1, POL_RD 0x25, offset +0.88 ps |
| pullin_other_typical | coldstart, seed 1 | pass: 12.66 us, bank 34, DAC 94, ztrim 7, pol 1, POL_RD 0x15, offset -2.53 ps, 1 slip |
| ramp_cooling | ramp, seed 2 | pass: lock held: True, worst offset 1.51 ps, DAC code 70.75 to 17.34 |
| ramp_cooling_fast | ramp, seed 1 | pass: lock held: True, worst offset 1.33 ps, DAC code 73.73 to 20.84 |
| ramp_cooling_slow | ramp, seed 1 | pass: lock held: True, worst offset 1.01 ps, DAC code 65.98 to 5.99 |
| ramp_heating | ramp, seed 3 | pass: lock held: True, worst offset 1.75 ps, DAC code 93.87 to 116.95 |
| ramp_heating_fast | ramp, seed 2 | pass: lock held: True, worst offset 1.22 ps, DAC code 95.49 to 116.52 |
| ramp_heating_slow | ramp, seed 2 | pass: lock held: True, worst offset 1.09 ps, DAC code 94.87 to 122.20 |
| registers | registers, seed 5 | pass: all its checks |
| relock_fast | relock, seed 4 | MISS, listed: worst 25 cycles from held codes over 16 returns (9 to the other zero), back at the chosen zero within 106, locked again within 257, every relock ending at pol [1] |
| relock_slow | relock, seed 4 | pass: worst 15 cycles from held codes over 16 returns (7 to the other zero), back at the chosen zero within 114, locked again within 255, every relock ending at pol [1] |
| relock_typical | relock, seed 4 | pass: worst 13 cycles from held codes over 16 returns (7 to the other zero), back at the chosen zero within 108, locked again within 255, every relock ending at pol [1] |
| search_tie_s12 | coldstart, seed 12 | pass: 13.63 us, bank 34, DAC 85, ztrim 6, pol 1, POL_RD 0x15, offset +1.40 ps |
| search_tie_s2 | coldstart, seed 2 | pass: 13.33 us, bank 34, DAC 85, ztrim 6, pol 1, POL_RD 0x15, offset +1.97 ps, 1 slip |
| search_tie_s9 | coldstart, seed 9 | pass: 12.32 us, bank 34, DAC 84, ztrim 7, pol 1, POL_RD 0x15, offset -1.98 ps |
| switch_coldstart | coldstart, seed 1 | pass: 12.66 us, bank 34, DAC 94, ztrim 7, pol 1, POL_RD 0x15, offset -2.53 ps, 1 slip |
| switch_coldstart_pol1 | coldstart, seed 2 | pass: 12.48 us, bank 34, DAC 94, ztrim 7, pol 1, POL_RD 0x05, offset -2.53 ps |
| switch_kick_align | coldstart, seed 1 | pass: 12.97 us, bank 34, DAC 93, ztrim 7, pol 1, POL_RD 0x15, offset -2.36 ps |
| switch_misread | coldstart, seed 1 | pass: 14.60 us, bank 34, DAC 93, ztrim 7, pol 1, POL_RD 0x35, offset -2.38 ps, 1 slip |
| switch_relock_fast | relock, seed 4 | pass: worst 20 cycles from held codes over 32 returns (15 to the other zero), back at the chosen zero within 105, locked again within 257, every relock ending at pol [1] |
| switch_relock_slow | relock, seed 4 | pass: worst 24 cycles from held codes over 32 returns (16 to the other zero), back at the chosen zero within 115, locked again within 255, every relock ending at pol [1] |
| switch_relock_typical | relock, seed 4 | pass: worst 16 cycles from held codes over 32 returns (16 to the other zero), back at the chosen zero within 108, locked again within 255, every relock ending at pol [1] |
| switch_slip_fast | coldstart, seed 3 | pass: 17.28 us, bank 34, DAC 93, ztrim 7, pol 1, POL_RD 0x3d, offset -2.83 ps |
| switch_slip_zcal | coldstart, seed 1 | pass: 16.86 us, bank 34, DAC 94, ztrim 7, pol 1, POL_RD 0x3d, offset -2.54 ps, 2 slips |
| zero_coldstart_fast | coldstart, seed 4 | pass: 13.03 us, bank 39, DAC 91, ztrim 4, pol 1, POL_RD 0x15, offset -1.67 ps, 1 slip |
| zero_coldstart_slow | coldstart, seed 2 | pass: 14.44 us, bank 29, DAC 90, ztrim 10, pol 1, POL_RD 0x35, offset -3.75 ps, 1 slip |
| zero_coldstart_typical | coldstart, seed 1 | pass: 12.66 us, bank 34, DAC 94, ztrim 7, pol 1, POL_RD 0x15, offset -2.53 ps, 1 slip |
| zero_misread_fast | coldstart, seed 4 | pass: 14.22 us, bank 39, DAC 92, ztrim 3, pol 1, POL_RD 0x15, offset +1.10 ps, 2 slips |
| zero_misread_slow | coldstart, seed 2 | pass: 14.88 us, bank 29, DAC 90, ztrim 10, pol 1, POL_RD 0x35, offset -3.75 ps, 2 slips |
| zero_misread_typical | coldstart, seed 1 | pass: 13.08 us, bank 34, DAC 94, ztrim 7, pol 1, POL_RD 0x15, offset -2.08 ps, 2 slips |

The cold starts with no loss lock within 12.32 to 18.83 us (the longest at fast, landing_low_fast
and coldstart_fast: the search's new decision ends there on the rule's code, bank 38 or 39, with the
DAC near 79, where the old one stopped two codes off on bank 40 near 105); those with a reference
loss in a state within 14.05 to 18.50 us. Every relock case ends every return at pol 1.

### The run on bf56084 (history: before the zero choice and the search's new decision)

`/usr/bin/time -v build/venv/bin/python benches/logic.py` (`python3 benches/logic.py` with the
project's venv) on the tree of commit bf56084 gave failures = 0, cases = 26, reset_unknowns = 0,
with the four listed misses run and not counted (its stderr: "logic: 4 listed misses run"). Cost:
345.66 s user + 3.52 s sys (5.82 core-minutes) and 2 min 59.82 s of wall time with its two workers
(194 % of a core).

In the table, offsets are the injection phase offset's mean, with its spread, against the zero-pull
point of the zero the tank sits at: "at 0" is the pol = 0 zero, "at -250 ps" the zero near T0/2.
Flips are POL_RD[6:4]; "a catch" is POL_RD[3]. A kick moves the tank's phase by the amount given at
the nth visit of a state; every kick of this run came.

| case | parameters, start | result on bf56084 |
|---|---|---|
| coldstart_typical | typical, seed 1, pol 0 | pass: locked at 15.24 us, bank 34, DAC 93, ztrim 7, pol 1 at -250 ps (1 flip, POL_RD 0x15), offset -2.37 ps (spread 0.18 ps) |
| coldstart_slow | slow, seed 1, pol 0 | pass: 14.54 us, bank 30, DAC 110, ztrim 10, pol 1 at -250 ps (1 flip, 0x15), offset -3.87 ps (0.18 ps) |
| coldstart_fast | fast, seed 1, pol 0 | pass: 9.99 us, bank 40, DAC 106, ztrim 4, pol 0 at 0 (2 flips, 0x24), offset -1.70 ps (0.20 ps) |
| pullin_other_typical | typical, seed 1, pol 0; asks for a flip or more | pass: the same parameters and seed as coldstart_typical, and the same result: 15.24 us, pol 1 at -250 ps, 1 flip, offset -2.37 ps |
| pullin_other_slow | slow, seed 1, pol 0; asks for pol 1 and a flip | pass: the same as coldstart_slow: 14.54 us, pol 1 at -250 ps, 1 flip, offset -3.87 ps |
| pullin_other_slow_pol1 | slow, seed 10, pol 1 from BIAS; asks for pol 0 and a flip | pass: 15.17 us, bank 29, DAC 90, ztrim 9, pol 0 at 0 (1 flip, 0x14), offset +1.33 ps (0.23 ps) |
| calfail | typical, the law scaled by 1.45, seed 2 | pass: cal_fail, FAIL (state 11), parked at bank 32, DAC 64, ztrim 16, injection off, FLAGS 0x01 (fail_low), no lock |
| drift_step_typical | typical, seed 1 | pass: drift_bw 68.7 kHz (limit 100 kHz) at bank 32, code 93.5 (805 kHz/LSB); settled at 1.01 of the cancelling code change (0.96 to 1.09 over the 10 steps); locked throughout |
| drift_step_slow | slow, seed 1 | pass: 79.8 kHz at bank 28, code 93.5 (736 kHz/LSB); settled at 1.01 (0.99 to 1.04) |
| drift_step_fast | fast, seed 1 | pass: 58.1 kHz at bank 37, code 93.5 (825 kHz/LSB); settled at 1.03 (0.98 to 1.07) |
| lossoflock | typical, seed 6, a 2 % step | pass: locked fell after 841 cycles, FLAGS 0x20 (lock_lost_seen), then BANK (state 3) |
| ramp_heating | typical, highest landing, seed 3: -0.735 % of f over 320000 cycles | MISS, listed: lock lost (kept_lock False), worst offset 249.82 ps (limit 10 ps), DAC code 108.69 to 97.17, FLAGS 0x20, pol 1 at the end |
| ramp_cooling | typical, lowest landing, seed 3: +0.735 % of f over 320000 cycles | pass: lock held, worst offset 1.25 ps, DAC code 98.90 to 79.47 |
| relock_typical | typical, seed 4, 16 returning phases | pass: worst 14 cycles (limit 24); 6 of the 16 returns to the other zero; locked again after every loss; relocks ending in pol 0 and pol 1 |
| relock_slow | slow, seed 4, 16 phases | pass: worst 19 cycles; 6 of 16 to the other zero; both polarities |
| relock_fast | fast, seed 4, 16 phases | pass: worst 12 cycles; 9 of 16 to the other zero; both polarities |
| registers | typical, seed 5 | pass: all its checks |
| switch_coldstart | typical, seed 1, pol 0; asks for pol 0 | MISS, listed: the same parameters and seed as coldstart_typical, and the same result (15.24 us, pol 1 at -250 ps, 1 flip, offset -2.37 ps): pol = 1, expected 0 |
| switch_coldstart_pol1 | typical, seed 2, pol 1 from BIAS; asks for pol 1 | pass: 16.78 us, bank 34, DAC 94, ztrim 6, pol 1 at -250 ps (2 flips, 0x25), offset +1.86 ps (0.40 ps) |
| switch_kick_align | typical, seed 1, +250 ps at the first entry to ALIGN; asks for pol 1 and a flip | MISS, listed: 15.24 us, pol 0 at 0, no flip (POL_RD 0x04), offset -2.37 ps (0.18 ps): pol = 0, expected 1; 0 flips, expected 1 or more |
| switch_misread | typical, seed 1, +250 ps 12 cycles into the first POL | pass: 14.71 us, bank 34, DAC 94, ztrim 7, pol 0 at 0 (2 flips, no catch, 0x24), offset -1.60 ps (0.36 ps) |
| switch_slip_fast | typical, seed 3, -250 ps 40 cycles into FAST | pass: 17.55 us, bank 34, DAC 93, ztrim 7, pol 0 at 0 (2 flips, a catch, 0x2C), offset -2.83 ps (0.29 ps) |
| switch_slip_zcal | typical, seed 1, +250 ps 60 cycles into ZCAL | pass: 17.89 us, bank 34, DAC 93, ztrim 7, pol 0 at 0 (2 flips, a catch, 0x2C), offset -2.53 ps (0.19 ps) |
| switch_relock_typical | typical, seed 4, 32 returning phases over a tank period | pass: worst 16 cycles; 14 of the 32 returns to the other zero; locked again after every loss; both polarities |
| switch_relock_slow | slow, seed 4, 32 phases | MISS, listed: worst 25 cycles (limit 24), at k = 23 of k = 0..31; 15 of 32 to the other zero; locked again after every loss; both polarities |
| switch_relock_fast | fast, seed 4, 32 phases | pass: worst 14 cycles; 17 of 32 to the other zero; both polarities |

On the measured curves the cold starts at typical and slow end at the zero near T0/2 (pol 1, after
one flip, no catch) and fast's at 0 (pol 0, after two); the relock cases of every corner now return
to either zero too. switch_coldstart_pol1, the one failure of the run on 16cdd9d (below, "Earlier
runs"), passes here. The locked cold starts' offsets lie within -3.87 to +1.86 ps. The trim step in
these cases' parameters (ztrim_step_s) is 3.50 / 4.78 / 2.54 ps at typical / slow / fast.

### The listed misses (tests/cases/listed_misses.txt)

Sixteen listed checks of eleven cases, each analysed (notes/logic-listed-misses-analysed.md, with the
frequency detector's counts and the traces that read them): none is a relock check, and each is one
whose scenario cannot give it, kept listed with that reading and a check beside it that the scenario
meets, or (research_step_slow, track_locked_typical's flags2, and ramp_heating_drift_fast_1v14, a
design miss of the DAC's room) kept with its cause found.
Figures: the logic bench on this tree ("The run on this tree", below).

| case | listed checks | the reading | beside it |
|---|---|---|---|
| landing_high_typical | parked | the rule's code 32 lies 0.2 counts of the 256-cycle window above the target: its trial counted 32, 64, 128 and 256 (each its window) and was dropped, bank 31, as the search's rule says for that count; a count above 256 comes at about 20 % of div's phases | bank [31, 32], cold start within 20 us: met (31, 14.13 us) |
| landing_high_slow | parked | the rule's 27, 0.06 counts above: 256 in 256, dropped, bank 26 (257 at about 6 % of phases) | [26, 27], 20 us: met (26, 11.94 us) |
| landing_high_fast | parked | the rule's 37, 0.06 counts above: 256 in 256, dropped, bank 36 (about 6 %) | [36, 37], 20 us: met (36, 12.67 us) |
| landing_low_typical | parked | 33, 0.98 counts above: 257 in 256, kept, where the drop to 32 needs 256 (about 2 %) | [32, 33], 20 us: met (33, 10.76 us) |
| landing_low_slow | parked | 28, 0.96 counts above: 65 in 64, kept at once; the drop to 27 needs the window's count at 64, 128 and 256 (about 4 %) | [27, 28], 20 us: met (28, 12.08 us) |
| landing_low_fast | parked | 38, 0.84 counts above: 257 in 256, kept; the drop to 37 needs 256 (about 16 %) | [37, 38], 20 us: met (38, 13.58 us) |
| research_step_slow | bank | after the -1 % step the rule's code 26 (0.35 counts above the stepped target) counted 256 in 256 and was dropped, 25 counted 258 and was kept: bank 25, as the rule says for that count (257 at about 35 % of phases) | kept with its cause (the rule's two codes would be this check's key) |
| track_locked_typical | locked, state, flags2 | BANK 30 and DAC 40 lie 0.10 % below the target, inside the pull range: after track_start's realignment, test and slip the pulses hold div 20.4 ps from the detector's zero, every decision 0, the gears walk the code 40 to 46 in the varactor's flat part, SLOW ends at 4097 cycles; the new search reaches SLOW again at 7891 cycles, and the run ends at max_cycles (8000). FLAGS2 reads 0: SLOW's time-out and lock_detect's run of 4095 equal decisions come in the same cycle (lock_detect's last decision before the write, kept while it was off, was 0 like SLOW's), and slow_tmo_q takes !lost | INJOFF within 4600 cycles of the write: met (4168) |
| track_locked_late_typical | locked, state, bank | the same 1000 cycles into LOCKED; the run ends in the new search's BANK (trial bank 33) at max_cycles | the same: met |
| pol_ovr_locked_typical | pol_flips_max | the override holding pol 0 pulls in at the kick's zero with the sequencer's select and slips to pol 0's: one flip (POL_RD 0x14); a select held at 0 could not bring the tank there | the lock at the pol 0 zero within 2500 cycles of the write: met (1927) |
| ramp_heating_drift_fast_1v14 | kept_lock, worst_offset_max_ps | with fast devices at 1.14 V the DAC's reach above SEARCH_DAC 96 at 100 C falls short of the drift there (1.296 % of f at 96, 1.231 % to code 126): the DAC runs from 95.93 to its top, the rail rule drops locked, and the sequencer searches again and relocks at DAC 77.84, 249.93 ps from the phase at lock | none: the drift bench's drift_room_heating reads -0.064 % there (pending) |

The landing cases' outcomes are each the one the search's rule gives for the count read: which side
of its edge a count falls is the seed's phase of div against the window, and the cases' seeds were
chosen on the parameters of their time. A seed that reads the asked side would swap the case for one
that passes, and is not taken.

History: the run on 25372c5 (`python3 benches/logic.py`, outside signoff, on the cases of
b29ff13's model bench runs and RELOCK_N 16) read failures = 0 over 70 cases with six listed
checks, all relock_max (relock_typical, relock_slow, relock_fast and switch_relock_typical, _slow,
_fast: 86 / 85 / 84 cycles at the returns the held codes left at the other zero, before the kick).
The four misses of bf56084 came off by passing: ramp_heating with the search's new decision (the
landing on its rule, the rail rule on the integrator), switch_coldstart and switch_kick_align with
the zero choice (their polarity checks ask for the chosen zero, pol 1), switch_relock_slow with the
relock read from held codes (24 cycles, the limit).

### The planted fault

signoff/onilck.toml runs three logic faults, each with its own test: the logic bench with
--strict on the few cases that the fault fails. Each was run on a patched copy of the tree of
commit 3647430 (`git clone` of the worktree, `git apply` with the fault, then the [[fault]]'s command
with the project's venv, outside signoff; RTL and model), with the same results as on 8ce20c5's copy:
every command exits 1, failures = 1, 11 and 3 with the misses below (tests/faults/logic_kick_relock.patch
was written again on 3647430's parent series, e50f4f9, its context having moved; the same fault).

| fault | command (in the patched copy) | result on 8ce20c5 (and 3647430) |
|---|---|---|
| tests/faults/logic_pol_keep.patch (PULLIN's polarity test counts a flip but keeps pol) | `python3 benches/logic.py --strict --only switch_slip_fast zero_misread_slow` | exit 1, failures = 1: zero_misread_slow one slip of the zero choice where it asks for two or more; switch_slip_fast passes (18.04 us); 2.9 s of wall time |
| tests/faults/logic_search_abort.patch (bank_search's abort tied low) | `python3 benches/logic.py --strict --only loss_bank_typical track_in_bank_typical research_restart_slow seq_en_off_typical` | exit 1, failures = 11: loss_bank_typical and track_in_bank_typical end in FAIL (cal_fail) after BANK's time-out (a BANK visit of 4097 cycles), never locked; research_restart_slow and seq_en_off_typical pass; 5.8 s |
| tests/faults/logic_kick_relock.patch (the kick left out of RELOCK) | `python3 benches/logic.py --strict --only relock_typical relock_slow relock_fast` | exit 1, failures = 3: relock 80 / 85 / 93 cycles at worst at typical / slow / fast (limit 24); 6.3 s |

The tree itself passes those cases (the run on 8ce20c5, above). The figures in signoff/onilck.toml's
comments (patched copies of f973cfe and a50cc98) are the same.

Earlier runs of the faults (history): tests/faults/logic_pol_keep.patch on a copy of the tree of
bf56084, then `python3 benches/logic.py` there: failures = 5, against 0 on the tree
itself (notes/fault-pulse-width.md). coldstart_slow and pullin_other_slow lock at 26.12 us and
pullin_other_slow_pol1 at 20.59 us, against the limit of 20 us; relock_slow takes 33 cycles, against
the 24; and the listed miss switch_coldstart passes, which counts. The note gives no cost for that
run.

The fourth logic fault, tests/faults/logic_bank_sign.patch (the bank search's decision sign
swapped), is no [[fault]] of signoff/onilck.toml: tests/test_rtl_bank_search.py plants it in a copy
of rtl/bank_search.sv and requires the search's own bench to fail (`build/venv/bin/python -m pytest
-q tests/test_rtl_bank_search.py` on 8ce20c5: 7 passed). It applies to a copy (`patch -p1`). With it
the cases coldstart_typical and coldstart_fast, run from the command line through closedloop.run on
a patched copy of the tree of commit a9031bd, miss (no lock). The whole bench was not run on that
patched copy. No run of this fault on the cases of bf56084 is given here.

tests/faults/logic_search_abort.patch (bank_search's abort tied low: a search left by a loss or
track_start goes on, and the next BANK hangs to its time-out) on a patched copy of rtl/ of 5a252b7,
`python3 benches/logic.py --rtl COPY --only loss_bank_typical track_in_bank_typical
research_restart_slow seq_en_off_typical`: failures = 13, loss_bank_typical and
track_in_bank_typical in FAIL after BANK's 4095 cycles; the whole bench was not run on it.

tests/test_rtl_logic.py runs the lint and synthesis checks, the bench's registers and calfail cases,
the case evaluation on known answers and garbled case files, which must fail, and drift_bw_from and
cancel_lsb on known answers (a first-order response gives model.bandwidth_hz exactly; a response
that settles at 0.5 or 1.3 of the step, a short or garbled one, fails). tests/test_logic_misses.py
checks what the listed misses count.

### Earlier runs (history, not this tree's cases)

The figures below are older runs' and are kept as history. Their cases had the current injection's
one-zero curves, or the stand-in two-zero shape, or the two-zero curves of 82161de's model bench.
benches/logic.py had no list of misses in these runs: every failing case counted in failures.

With PULLIN's polarity test: `/usr/bin/time -v build/venv/bin/python benches/logic.py` on the tree
of commit 16cdd9d: failures = 1, cases = 26, reset_unknowns = 0; CPU 345.4 s user + 3.4 s sys
(5.81 core-minutes), 2 min 55 s of wall time with its two workers. The same on the tree of
6a0c2be (the commit before it): failures = 0, cases = 23, 295.9 + 2.6 s (4.98 core-minutes), 2 min
27 s. The one failure on 16cdd9d: switch_coldstart_pol1 (the stand-in curve, pol 1 from BIAS,
seed 2) locked at 14.21 us at pol 0, where its check asks for pol 1 (with 6a0c2be: 13.86 us at pol
1). A test of PULLIN while the tank slipped read one sign and flipped pol, and the tank then met the
pol = 0 zero (notes/logic-pullin-two-zeros.md); the case was left as it was. On bf56084, on
typical's measured curve, it passes (above). The three cases new on 16cdd9d took the measured
two-zero curves of the model bench's runs on the tree of 82161de (tools/logic_cases.py
--only, the parameter files copied to build/run/CORNER/):

| case | result on 16cdd9d | with 6a0c2be's RTL |
|---|---|---|
| pullin_other_typical (typical, seed 1, pol 0) | pass: 14.67 us, pol 0, offset +0.90 ps, 2 flips (POL_RD 0x24) | 22.55 us: PULLIN to 1023 cycles |
| pullin_other_slow (slow, seed 1, pol 0) | pass: 14.54 us, pol 1, offset -3.91 ps, 1 flip | 15.44 us, pol 1 |
| pullin_other_slow_pol1 (slow, seed 10, pol 1) | pass: 13.66 us, pol 0, offset -3.74 ps, 1 flip | 20.13 us, pol 0 |

The other cold starts on 16cdd9d (against 6a0c2be): coldstart_typical 13.39 us (12.54),
coldstart_slow 13.65 (13.86), coldstart_fast 12.95 (13.73), switch_coldstart 15.12 (13.63),
switch_kick_align 14.06 (14.82), switch_misread 16.08 (16.56), switch_slip_fast 17.94 (18.24),
switch_slip_zcal 17.38 (16.79); relock worst 16 / 21 / 17 cycles (16 / 21 / 18), the switch
relocks 15 / 15 / 18 (14 / 15 / 15); drift_bw unchanged. So three cold starts are slower by 0.6 to
1.5 us: PULLIN's tests (22 cycles each) come where the rule of before went straight on.

Results of `env PATH=$PWD/build/venv/bin:$PATH signoff sim signoff/onilck.toml logic --out
build/sim_logic` (that is, `python3 benches/logic.py`) on the tree of commit d69cfa2 (the
commit after it, b354ba9, changes the harness's docstrings, tests, docs and the d_cosim wrapper
only): failures = 0, cases = 23, reset_unknowns = 0. The 14 cases of before keep the parameters
tools/logic_cases.py wrote from the model bench's runs (`python3 benches/model.py --corner C` at each
corner, 2026-12-19, about 14:42 UTC; one-zero current-injection pull curves); the 9 switch_ cases
take a corner's case's parameters (params_like) with the pull curve replaced by the stated two-zero
switch shape (tools/logic_cases.py, switch_pull: slope 0.33 for 90 ps either side of the zeros at
e = 0 and T0/2, falling linearly through zero halfway between, the second half 0.97 times the
first), not a measured curve. Offsets are against the zero-pull point of the zero the tank sits at.

| case | result |
|---|---|
| coldstart_typical | pass: locked at 12.54 us, bank 35, DAC 98, ztrim 16, pol 0, injection phase offset +1.00 ps (spread 0.16 ps) |
| coldstart_slow | pass: locked at 13.86 us, bank 30, DAC 90, ztrim 20, pol 0, offset +1.51 ps (spread 0.17 ps) |
| coldstart_fast | pass: locked at 13.73 us, bank 40, DAC 104, ztrim 12, pol 0, offset -1.56 ps (spread 0.24 ps) |
| calfail | pass (the typical law scaled by 1.45): cal_fail, FAIL, parked bank 32, DAC 64, ztrim 16, injection off, FLAGS.fail_low |
| drift_step_typical | pass: drift_bw 54.9 kHz (limit 100 kHz) at bank 33, code 93.5; settled at 1.00 of the cancelling code change; locked throughout |
| drift_step_slow | pass: 62.1 kHz at bank 29, code 93.5; settled at 0.99 |
| drift_step_fast | pass: 49.3 kHz at bank 38, code 107.5; settled at 1.04 |
| lossoflock | pass: a 2 % step: locked fell after 841 cycles, FLAGS.lock_lost_seen |
| ramp_heating | pass: -0.735 % of f over 320000 cycles (the temperature run's 0 to 100 C), lock held, worst phase excursion 1.42 ps, DAC code 93.6 to 114.6 |
| ramp_cooling | pass: +0.735 % of f over 320000 cycles, lock held, worst excursion 1.03 ps, DAC code 98.8 to 79.5 |
| relock_typical | pass: 16 returning phases, worst 16 cycles (limit 24), every return to the same zero, locked again after every loss |
| relock_slow | pass: worst 21 cycles |
| relock_fast | pass: worst 18 cycles |
| registers | pass (53 checks): reset values (DAC_FRAC, GAIN_ZCAL 0x74, POL, POL_RD and an unmapped address too), two patterns on each rw register (POL too), ID read-only, overrides (bank, DAC, ztrim, pol, with POL_RD[0]), the fraction and POL's value bit taken by track_start, inj_off, restart, commands read 0 |
| switch_coldstart | pass: locked at 13.63 us, pol 0 (the test read 0 at trim 0 and 1 at 31), offset +1.32 ps |
| switch_coldstart_pol1 | pass: POL.pol_val = 1 from BIAS: locked at 13.86 us at the zero near T0/2, pol 1, offset +1.36 ps |
| switch_kick_align | pass: the tank moved to the other zero at ALIGN's entry: the test read wrong, one flip, locked at 14.82 us, pol 1, offset -2.22 ps |
| switch_misread | pass: the tank moved in the middle of the test's second half (the first decision wrong): FAST's runs catch, locked at 16.56 us, pol 1, 3 flips, offset +0.56 ps |
| switch_slip_fast | pass: the tank moved to the other zero 40 cycles into FAST: FAST's runs catch, locked at 18.24 us, pol 1, 3 flips, offset -2.52 ps |
| switch_slip_zcal | pass: moved 60 cycles into ZCAL: the zero loop railed, ZCAL's catch, locked at 16.79 us, pol 1, offset +0.91 ps |
| switch_relock_typical | pass: 32 returning phases over a tank period, worst 14 cycles, 14 returns to the other zero, locked again after every loss, relocks ending in pol 0 and pol 1 |
| switch_relock_slow | pass: worst 15 cycles, 15 returns to the other zero |
| switch_relock_fast | pass: worst 15 cycles, 15 returns to the other zero |

No case missed in that run. benches/logic.py then had no list of misses: a case that failed
counted in failures (the row logic_bench), with its MISS line on stderr. The list
(tests/cases/listed_misses.txt) came with bf56084 (above).

Found on the way (the same bench, before the FAST rule of notes/logic-false-lock-pullin.md):
relock_typical (seed 4) missed with 474 cycles, the loop falsely locked 59 ps off its zero; a
stricter pull-in rule (12 sign changes in 64 cycles) mended that but took every cold start over
20 us (20.07 / 20.71 / 20.48 us), and was not kept.

The model bench's own closed-loop calls (coldstart seed 1 with 3000 cycles after lock, relock seed 1,
drift_step seed 1), repeated from the command line with the same parameter files on the tree of
commit a9031bd (model):

| corner | cold start | injection phase offset | relock worst | drift_bw |
|---|---|---|---|---|
| typical | 12.93 us | +0.19 ps | 15 cycles | 61.0 kHz |
| slow | 14.10 us | +0.88 ps | 21 cycles | 62.8 kHz |
| fast | 13.96 us | +2.21 ps | 18 cycles | 49.1 kHz |

Spread over seeds 1 to 8 of coldstart (from the command line, same files, the tree of commit
a9031bd): cold start 12.4 to 14.0 us typical, 13.6 to 15.0 us slow, 13.8 to 15.0 us fast;
injection phase offset within -0.8 to +1.8 ps at every corner. Cold start was 14.7 / 13.2 /
21.5 us (typical / slow / fast) before that change. Where
the time went on a9031bd (typical, seed 1, cycles): bank search 1010, pull-in 132, detector-zero
calibration 227, SLOW to lock 129, the rest 50. The bank search's 1010 cycles (two 256-cycle
recounts: the target lies near trial 32 and near one of the bit-2 trials at every corner) is the
largest part left.

drift_step (the module's docstring has the method; the figures of this paragraph are the work
committed as a9031bd): the tank starts at the middle of the
steepest LSB (code + 1/2, through DAC_FRAC), 10 steps of 1/16 LSB (5 periods of 2 x 3000 cycles)
averaged, each normalised by the code change that cancels it (from the law at the code before it),
and the average must settle within 15 % of that (DRIFT_SETTLE_TOL) for a figure; about 10 to 15 s
of CPU a call. Why the middle of an LSB: with the code's fraction near 0 the DAC's sigma-delta
carries kick the tank one way every few tens of cycles, near 1 the other way; the kicks skew the
phase's distribution, the decisions hold its median at the zero, so its mean, and with it the pull,
moves with the fraction. A step across an integer code changed that skew, and the code settled at
1.26 to 1.34 (typical) or 0.82 (fast) of the cancelling change (the model bench's runs before this
change, and a Python copy of the tracker around the model run from the command line, both in the
work committed as a9031bd); from the middle of the LSB the steps settle at 0.91 to 1.10 of it.
drift_bw over seeds 1 to 4: 57.8 to 61.0 kHz typical, 61.4 to 65.0 slow, 44.4 to 49.1 fast.

The detector-zero calibration: the DAC loop's dead zone (with the trim step s and the wide skip's
excursion NSKIP_F d, a d below about s / NSKIP_F gives no flip at either neighbouring code) lets the
pulses settle up to about s / (NSKIP_F beta) from the zero-pull point, 1.7 ps at slow with 8 pulses;
the freeze rule then has no evidence to choose between the two codes around the phase, so the
offset is within about one trim step of zero (2.65 / 3.67 / 5.03 ps at fast / typical / slow in
a9031bd's cases' parameters, that tree's pulse_gen; 2.55 / 3.51 / 4.79 ps in pulse_gen's block bench
on e555f08). a9031bd's measured figures above are within -0.8 to +2.2 ps (the note "The logic with
the model bench's measured parameters"). On bf56084 the cold starts' offsets are within -3.87 to
+1.86 ps, against trim steps of 3.50 / 4.78 / 2.54 ps at typical / slow / fast ("The run on
bf56084", above).

## Measured parameters (tools/logic_cases.py)

`python3 tools/logic_cases.py` gives every case that names a corner in "params_from" (the cold-start
cases always their own) that corner's parameters from build/run/CORNER/model_params.json. The model
bench writes that file into build/run/CORNER/ when it runs outside signoff (`python3
benches/model.py --corner CORNER`); a signoff run's file is copied there, and `--made-by "RUN"`
names that run in the cases' source (CORNER stands for the corner). The script adds "law_scale"
where a case asks for it (calfail: 1.45) or the scale of a case's "landing" (the ramp cases) or
"tie" (the search_tie cases, calfail_high), and a "source" that says so, with the file's date. A
case with "params_like" takes another case's parameters. A case's stand-in "pull_shape" is used
only while the measured curve has fewer than two stable zeros, or when the case keeps it with
"pull_shape_keep" and a reason. The script fails with
nothing written when a file is missing, not JSON or incomplete, a case names an unknown corner or
case, or a pull shape is garbled (tests/test_logic_cases.py).

The cases of a50cc98 and after: every case written from the model bench runs `python3
benches/model.py --corner C` outside signoff at typical, slow and fast on the tree of db26136 (the
tank with inj_pair's drains, the kick's pull curve measured), `--made-by` naming those runs in
every case's source. The checks and scenarios that the new landing moved (the banks, the stand-in
kicks of seven zero-choice cases) and the nine cases with listed checks are in
notes/logic-cases-kick-tank.md. Which case takes which corner is under "Where the cases'
parameters come from" (above).

History: the first run of the script wrote the 14 cases of that time (typical: calfail, coldstart,
drift_step, lossoflock, ramp_heating, ramp_cooling, registers, relock; slow and fast: coldstart,
drift_step, relock), from `python3 benches/model.py --corner C` runs outside signoff. It made the
relock and drift_step cases one a corner (logic_relock_CORNER.json, logic_drift_step_CORNER.json),
in place of the single typical-like stand-in each.

## Not done or not working

- The polarity select is exercised on the switch's measured two-zero pull curves (db26136's model
  bench, folded by half a tank period: the two zeros alike, so no case has the real asymmetry
  between them). With the kick pulling in (no override) no cold start of the logic bench on 8ce20c5
  without a stand-in kick met the other zero (POL_RD 0x05, no slip), so the tests' flips, the
  catches and the slips are exercised by stand-in kicks (the tank moved by half a tank period:
  switch_kick_align, switch_misread, switch_slip_fast and switch_slip_zcal at typical's parameters;
  zero_coldstart_slow and _fast, zero_misread at all three corners', loss_slip_fast,
  loss_slip_held_fast and slip_brake_fast at fast's) and by INJ's override naming the switch (the
  pullin_other cold starts at typical's and slow's, zero_coldstart_typical, slip_flat; the relocks
  at all three corners read the kick). lossoflock checks only the loss; the full restart after a
  loss of lock is read to its lock by lossoflock_restart_typical (lossoflock's +2 % step, kept) and
  lossoflock_restart_slow (-2 %), and after SLOW's time-out by slow_timeout_typical: each asks for
  INJOFF, BANK and PULLIN after the event, the rule's bank, lock within 2500 cycles of INJOFF, pol 1
  with POL_RD[7] clear, and the model's phase at the pol 1 zero within 5 ps of it ("The recovery
  cases"). The restarts run at typical and slow only, from one seed each. The model's pol = 1
  divider is exactly half a tank period from pol = 0; the analog's opposite edge also carries the
  output buffer's duty error, which the model leaves out.
- The listed misses (tests/cases/listed_misses.txt; "The listed misses", above), sixteen checks
  of eleven cases, each analysed (notes/logic-listed-misses-analysed.md): the six landing cases and
  research_step_slow end on the search's other allowed code (the 256-cycle count at the landing's
  edge read the other side at their seeds; each cold start locks, within the rule's two codes);
  the preset codes of track_locked_typical and track_locked_late_typical lie 0.10 % of f off the
  target on these parameters, inside the pull range but beyond what SLOW's gears walk in the
  varactor's flat part, so SLOW times out and the new search's lock comes after max_cycles (and
  in track_locked_typical lock_detect's run of 4095 equal decisions comes in the time-out's cycle,
  so FLAGS2 reads a loss of lock, not the time-out); pol_ovr_locked_typical's select changes once, at the slip from the kick's zero to the held pol 0
  zero; ramp_heating_drift_fast_1v14 loses lock where, with fast devices at 1.14 V, the DAC's reach
  above SEARCH_DAC is short of the drift (notes/drift-budget-supply.md). Preset codes that the pulses hold but SLOW cannot centre are given up only by SLOW's time-out
  (4095 cycles), not tracked: a FAST gear after track_start would take them, and is not done. PULLIN's
  tests also come while the tank slips and then flip pol at random as far as the tank's zero is
  concerned (with the switch pulling in); the variants that told a slip from a held tank (a
  realignment inside the test, a new sign held across a realignment) were slower on the sweep
  (notes/logic-pullin-two-zeros.md). Over 96 cold starts (tools/coldstart_sweep.py --seeds 16 on
  this tree's case parameters: "The polarity select", above) the worst is 16.65 us (slow, seed 13,
  from pol 1), none over 17 us.
- The polarity test reads only signs at the trim's two ends: a tank held beyond the trim's reach
  in the right polarity (the codes far off, e.g. after a catch's runaway) reads wrong in both, and
  the sequence then goes on with the last test's polarity (notes/logic-polarity-catch.md).
- Cold start: the bank search (876 / 876 / 1210 cycles at fast / slow / typical in the cold
  starts of the sign-off run of 6c4054e, 876 / 1138 / 1208 in that of 01044ee; 1208 in every typical run of the sweep on this tree's case
  parameters, 1138 to 1209 at slow, 876 at fast) is the largest part, and it
  depends on where the target falls among the trials' frequencies: three unsure counts (bits 5, 3
  and 2) make 1535 cycles, and with the longest calibration seen (580 cycles) that is about 2420
  cycles, 19.4 us, inside the limit of 20 us without margin (seen at fast with the search at DAC 88;
  not seen at 80 with these laws). A search that reads the size of a 256-cycle count's error, not only its
  sign, could skip trials; not done.
- The ramp cases (ramp_heating and ramp_cooling at each corner's parameters) run the cold start of
  the landing case with the same law scale and seed; their landing option aims the search at its
  highest or lowest landing, but the counter's coarse counts can end the search a code off its rule,
  and on 8ce20c5 every landing case does (listed misses): the ramps start at DAC 79 to 82 (heating)
  and 86 to 87 (cooling), the landing cases' locked codes within one (the ramp scenario reads no
  bank), and all six hold lock, but none starts from an extreme landing. The reach from the extreme
  landings at every corner is the law table's (above), not a closed-loop run. The temperature drift
  is measured at typical only; the ramps take its size at every corner.
- The freeze rule's choice is weak in the DAC loop's dead zone: either code is then within about one
  trim step.
- The relock figure is the kick's pull curve's (the circuit's): the worst phases return next to
  the kick's unstable zero; the logic selects the kick from the loss's detection (inj_hold) and
  holds the codes through RELOCK's 14 cycles, 17 kicks from the first returning edge. With INJ's
  override naming the switch, the returns at the other zero are slipped to the chosen one, 84 to
  86 cycles after the first edge (the relock cases on 25372c5, before the kick). On 8ce20c5 the
  relock cases (the kick) read 21 / 18 / 19 cycles at worst at typical / slow / fast, every return
  at the same zero.
- SLOW's time-out (4095 cycles, then a loss of lock, FLAGS2[1]) is read by slow_timeout_typical,
  where a tank moved to the switch's other zero (a stand-in kick, as the zero choice's cases use)
  keeps SLOW from locking, and by track_locked_typical and track_locked_late_typical, whose preset
  codes SLOW cannot centre (their checks beside the listed ones read FLAGS2 0x2 and INJOFF within
  4600 cycles of the write). SLOW_MAX equals lock_detect's RUN_MAX: a SLOW whose every decision
  from the monitor's first cycle is one sign, and equal to the last one it held, would end by the
  run in the time-out's cycle, with FLAGS2[1] clear (a reading of the RTL; six runs that moved the
  tank to the other zero at SLOW's start or just before it all ended by the time-out:
  notes/logic-timeout-restart-calfail-cases.md). In the logic bench's run on 8ce20c5 (history, before
  track_start's realignment) track_locked_typical went to INJOFF after 4097 cycles in SLOW with
  FLAGS2[1] clear, the monitor's loss taken in the time-out's cycle; on this tree both track_locked
  cases read FLAGS2 0x2.
  BANK's time-out (FLAGS2[0]) is not reached on this tree: a dead div ends the search's first count
  as fail_dead (calfail_dead), and the longest search is 2726 cycles; it is met only on the planted
  fault logic_search_abort.
- The calibration's failures are read by calfail (fail_low), calfail_high, calfail_dead and
  calfail_rail, each at typical's parameters and one seed. The DAC's rail at code 0 in the
  pull-in is made by no case: a step up of 2 or 3 % at PULLIN's entry does not walk the DAC out
  (PULLIN's polarity tests end its visits first: notes/logic-timeout-restart-calfail-cases.md).
- locked rose on a tank slipping 1.40 % and 2.27 % off the target after a step of the free-running
  frequency of +2 and +3 % at PULLIN's entry (closedloop.run from the command line, not a case;
  notes/logic-timeout-restart-calfail-cases.md): after a calibration the lock monitor's 64-cycle
  count passes any tank within 1.6 % and a slipping tank's decisions alternate like a locked one's
  dither, so a step after the search has checked the codes can raise locked for some cycles (12 at
  +3 %, then INJOFF). Not mended: a 1024-cycle count after every entry to SLOW would tell 0.1 %,
  at about 0.5 us of each cold start and return.
- Modes the bench does not exercise: a start-up with the detector-zero calibration off
  (CTRL.zcal_en = 0: FAST goes straight to SLOW and ztrim keeps its value, 16 after reset) is
  never run: every case runs with CTRL.zcal_en set (the scenarios write CTRL 0x02, 0x03, 0x13,
  0x43 and 0x83; the registers case also 0x1F and 0x23 while it reads the outputs). IDLE is run
  by seq_en_off_typical: CTRL written 0x02 (seq_en cleared) 200 cycles into LOCKED, 0x03 200
  cycles later; the case asks for IDLE and injection off within 2 cycles of the
  first write, BIAS within 2 of the second, and lock within 2500 cycles at bank 31 or 32 (on
  8ce20c5: IDLE and injection off 1 cycle after the first write, BIAS 1 cycle after the second,
  locked 1848 cycles after it at bank 32). The gears run in closed loop at their reset values only
  (the registers case sets GAIN_SLOW 0x7F and GAIN_MED 0x70 only to hold the code while it reads
  it).
- Cold start is counted from the release of rst_n (onilck/closedloop.py: reset release to `locked`
  rising), not from the supply: the model has no supply ramp, and the bias is taken as settled
  when the logic leaves BIAS after 32 cycles (256 ns). bias_beta's own bench starts it from a 1 us
  supply ramp (58.4 uA at 5 us, circuits/bias_beta.sp); the supply's ramp and the bias's start with
  the logic were not simulated, so rst_n must be held low until both have settled.

## d_cosim with Icarus (ngspice 45)
- ngspice's Icarus shim is `ivlng.so` with its VPI module `ivlng.vpi` and Icarus's `libvvp.so`, all
  in ngspice's library folder (`lib/ngspice/` under ngspice's install prefix). `simulation="ivlng"`
  finds them there; nothing else is needed in the .model line.
- `sim_args` are the vvp's command line: the first is the compiled `.vvp` (a path relative to
  ngspice's working folder, or absolute), the others reach `$value$plusargs`. Plusargs work: the
  wrapper reads `+bank=`, `+dac=` (or `+dac_init=`), `+ztrim=`, `+gain_med=`, `+gain_slow=`,
  `+inj_en=`, `+hold=` and `+pol=` (0 or 1: the polarity select's preset, written into POL's
  value bit, which track_start takes; the select is not held).
- The vvp must be compiled by the Icarus whose libvvp ngspice loads (here 13.0); a vvp of another
  version stops with "VVP input file 12.0 can not be run with run time version 13.0" and the logic
  never runs. benches/cosim/build.sh takes the iverilog beside ngspice and checks the version.
- Ports: d_cosim maps the top module's input ports in declaration order, each vector MSB first, to
  the instance's input list, and the outputs likewise. One input and one output vector:
  `in_bits = {clk, div, bb, rst_n}`, `out_bits = {dac[6:0], bank[5:0], ztrim[4:0], inj_en, div_rst, pol}`
  (21 bits: pol is the last, out_bits[0], after div_rst; the 20 before it keep their places)
  (benches/cosim/loop_logic.sv, onilck_ctrl in a wrapper; its header says how the presets arrive).
  The loop deck (onilck/loopdeck.py) instantiates the wrapper with all 21 outputs: pol's node qpol
  has its own bridge (preset to the codes' polarity, which also reaches the wrapper as `+pol=`) and
  kit resistor into onilck's pol port.
  Until the reference's first rising edge the wrapper's outputs show the presets (with inj_en and
  div_rst high), as the deck's preset voltages do; from that edge they are onilck_ctrl's own. Without
  this the analog side saw all-zero codes (an empty bank: the tank at 2.6 GHz) from the operating
  point to the first edge, and the loop's first phase error was not the one set.
- The module needs a timescale; `timescale 1ps/1ps` makes the logic's tick 1 ps. Inputs start at 0,
  so rst_n is low from time 0 (see the reset note above).
- Bridges: XSPICE defaults are 1 ns; set them. Used here:
  `.model abr adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)` into the
  logic and dac_bridges (out_low=0 out_high={vdd} input_load=1f t_rise=20p t_fall=20p, out_undef
  each bit's preset level) out of it, one a bit (onilck/loopdeck.py). An adc_bridge's event falls on the first time point past the
  threshold: up to one time step late.

Build and model line (from the project root):

    bash benches/cosim/build.sh          # -> build/cosim/loop_logic.vvp
    .model logic d_cosim simulation="ivlng"
    + sim_args=["build/cosim/loop_logic.vvp" "+bank=32" "+dac=66" "+ztrim=16" "+pol=0"]
    alogic [dref ddiv dbb drst] [d6 .. d0 b5 .. b0 z4 .. z0 ien drs pol] logic

Under signoff a deck runs in its own folder; a command bench that writes the deck puts the vvp's
path as `$ROOT/build/cosim/loop_logic.vvp` resolved to the project's root. benches/cosim/smoke.sp,
run by tests/test_rtl_cosim.py, checks the plumbing in ngspice: the wrapper's preset outputs before the handover (div_rst high,
inj_en high) at 1.5 ns, the presets with inj_en high and div_rst low from the first edge (handed over
at div's edge, 2.3 ns), code 65 exactly 64 decisions bb = 1 later (530 ns) and 66 again at 1200 ns
(GAIN_MED 0x24, 1/16 LSB each 4 net decisions, the old deck's K = 4, F = 4 slew). On the tree of
commit 8ce20c5, `build/venv/bin/python -m pytest -q tests/test_rtl_cosim.py` (smoke.sp and
smoke_frac.sp in ngspice): 2 passed. d_cosim hands the logic's outputs over at its next input
event: the outputs of an edge reach the analog at the next div or bb event.

## Behavioural closed loop (benches/behavioural/loop_behav.sp)
These runs were made with the earlier integer code (one DAC LSB every K decisions, no sigma-delta);
they were not rerun with the fractional code.

Ideal 2 GHz LC tank with a negative-resistance B source, a B-source varactor of +100 ppm per DAC LSB
(code 64 = 2.000 GHz), an ideal DAC of the seven bits, a 40 mS injection conductance across the tank
during a 100 ps pulse each reference cycle, a comparator and d_fdiv by 16, a d_dff detector sampling
div at refd, and the logic through d_cosim. `benches/behavioural/phase.py` prints, for each
reference edge, the delay to the next rising zero crossing of the tank (onilck.meas.phase_offsets),
the delay to div, the decision and the code.

Runs (K = 4, 1.2 us, 150 reference cycles, trap, 2.5 ps steps; about 25 s of wall time per simulated
microsecond, two runs at once):

| start | code | tank crossing delay after the reference edge |
|---|---|---|
| open loop (+hold=1), code 64 | 64 | 358.0 ps (zero frequency offset) |
| open loop (+hold=1), code 66 (+200 ppm) | 66 | 354.8 ps (1.6 ps early per LSB) |
| closed, from 66 (+200 ppm) | 66 -> 64 in 16 cycles, then 63/64 | 355.0 ps -> last 16 cycles mean 358.4 ps, 1.6 ps pp |
| closed, from 62 (-200 ppm) | 62 -> 64 in 16 cycles, then 63/64 | 361.6 ps -> last 16 cycles mean 358.3 ps, 1.6 ps pp |

Lock: the tank stayed injection-locked in every run above (no cycle slip); the drift loop centred
the free-running frequency to within one LSB (100 ppm) and the injection phase offset settled to
0.3 to 0.4 ps of its zero-offset value, dithering 1.6 ps peak-to-peak (one LSB of code).

What the transistor loop deck must copy:
1. Build the vvp first (`bash benches/cosim/build.sh`), with the iverilog that matches ngspice's
   libvvp; give `sim_args` the vvp path (from `$ROOT` under signoff) and the presets as plusargs.
2. Set every bridge's delays and thresholds explicitly (vdd/2; 10 to 30 ps).
3. Let the reference toggle during reset (the logic's registers reset on a clock edge if rst_n was
   low from time 0); release rst_n from a PWL through an adc_bridge.
4. The divider's phase: a divide-by-16 counts from an arbitrary tank cycle, so in lock div's edge
   can sit at any of 16 positions 500 ps apart (and the tank may lock on either zero crossing).
   The detector reads the injection phase only if div's edge lands at refd: preset the divider's
   state (.ic) so that it does; with div 500 ps off, bb never changes sign and the code runs to a
   rail.
5. The detector's threshold (refd's delay) sets the frequency the loop settles on: here a 3 ps
   error of the threshold moved the settled code by 2 LSB (1.6 ps of locked phase per LSB at the
   40 mS injection, whose locked phase moved 10 ps over 34 LSB at 150 mS). The stronger the
   injection, the finer the detector must resolve.
6. Not done here: the drift bandwidth against the specification (K from the model), and the
   transistor deck itself.
