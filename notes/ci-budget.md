# CI over its budget: 291 core-minutes, and what was cut

- Seen: `.ci/run` on a fresh clone of 162b37a took 67 minutes on 8 cores and 291 core-minutes (user
  plus sys), over the project's 200.
- Where it went (core-minutes, from the benches run outside signoff with `--corner CORNER` on the tree of
  162b37a on a loaded machine on 2026-12-19, which add up to
  the 291 measured): the tuning bench 48 (128 transients a corner, about 7.5 s each); the model
  bench 39 (13 a corner: the parameters' decks 9.5, the noise decks 2, the logic around the model
  0.7); the loop bench 3 x 37: its own second copy of the model bench's work (13) and the loop deck at
  2.5 ps (about 20, 37 s of one core a reference cycle) with its check transient (2.3); the logic
  bench 12; the pd deck 18.5 (30 samples of a bisection, 11 transients each at 0.5 ps); the tests 2;
  and the faults 60: the pulse-width fault's model bench at three corners 39, the bbpd fault's pd
  deck 18.5, the logic fault 3.
- Cuts:
  1. The model bench's work at a corner is done once for both benches (onilck/shared.py): -39.
  2. A self-contained block deck is simulated once for every run with the same content
     (onilck/ngspice.py, reuse): in a fault's copy only the decks that hold the changed cell run
     again (about 7 of the 13 minutes a corner for a fault in pulse_gen): -18.
  3. The pd deck's transients at 1 ps steps (tstep 0.5 ps had halved ngspice's steps below the
     1 ps maximum) and 0.9 ns long with clk at 0.3 ns: the nominal flip point moved from 0.177 to
     0.183 ps, and not at all with the shorter run: -10 and -10 in its fault.
  4. The tuning bench cuts each transient to what the frequency of the next bank code bounds
     (onilck/tank.sweep): the same figures to every printed digit at typical (1.69831, 2.63899,
     282.959 %, 3.82959), 10.6 core-minutes a corner on an idle machine: about -9.
  5. The loop deck at 5 ps steps, the step of the model's pull runs: about 17 instead of 24 core-minutes
     a corner: -21. Its figures moved (`python3 benches/model.py --loop --corner CORNER` in the work committed as 18ac549, 2026-12-19; typical, slow, fast at 2.5 ps
     then 5 ps): wander 0.87 / 1.29 / 1.79 then 1.36 / 1.23 / 1.11 ps; spur -33.8 / -36.4 / -33.6
     then -33.6 / -36.5 / -33.0 dBc; agreement 2.7 / 2.3 / 7.1 then 4.0 / 1.8 / 9.1 %; injection
     phase offset -4.5 / -2.1 / -5.8 then -5.5 / -2.1 / -7.8 ps (the fast corner's model calibration
     also moved, from trim code 11 to 12, with the pd deck's new step). The project's note on
     ngspice asks for 200 steps a cycle for jitter; the loop's figures are deterministic timing, not
     random jitter, but the 5 ps figures carry that step's error, about 0.5 ps at typical by the
     wander.
  6. Under signoff each bench runs one ngspice at a time (onilck/ngspice.processes), as signoff runs
     as many benches at once as there are cores.
- Expected from those figures: about 185 core-minutes. Measured: the sign-off run of 18ac549 took
  42 min 53 s and 169.7 core-minutes (there the model bench's shared result was keyed with
  signoff's netlist comment, which names the bench, so the model and loop benches each did that
  work, sharing only its decks); that of 6fb2507, with the key fixed, 44 min 53 s and 181.9
  core-minutes, with the same figures. The second does less work (the logic around the model once
  a corner, not twice), so the 12 core-minutes between them come from the machine (its load or
  speed at the time), which was not measured. The run of 80d0295 (the same work) took 37 min 56 s
  and 154.8 core-minutes.

## The tuning bench (since b9bc5e7)

- Before: 128 transients a corner from a plain start, 4 settling and 12 measured cycles each: 653
  core-seconds at typical with two ngspice runs at once (commit 97c8ac0), 537 at slow and 617 at
  fast one at a time: about 30 core-minutes over the three corners.
- After: each run starts near the tank's oscillating state (the amplitude and osc_core's tail
  voltage from the run before), 3 settling and 6 measured cycles, the operating point by source
  stepping: 334, 281 and 357 core-seconds (typical two at once, slow and fast one at a time): 16
  core-minutes over the three corners, about 14 off CI. The figures moved toward the steady state
  of 40 ns runs (by up to 22, 16 and 44 % of a bank step at the low banks' DAC 127 end); the
  step-based figures by at most 1.7 % of a step. notes/tuning-bench-cost.md has the comparison.
- Since ee3f18f each DAC chain's runs after its pilot go to one ngspice process, which reads the
  kit's libraries once: 4 processes a corner instead of 134, about 1 s of CPU less a run (3.1 to 3.5
  s a run in the process against 3.8 to 4.4 s as decks of their own). Under signoff at typical, on
  a machine shared with other work: 394.6 and 453.3 core-seconds against 450.7 and 547.0 (two
  pairs run one after the other), about 14 % less, 3 to 4 core-minutes over the three corners; the
  figures within 0.19 % of a step (notes/tuning-bench-cost.md).
- Since a2349af bank codes 32 to 63, where the frequency has settled by crossing 5 at typical and
  slow, read 2 cycles from crossing 5 in a run about a quarter shorter; codes 0 to 31 and the pilots
  run as before (onilck.tank.window). Under signoff, each corner side by side with the bench before
  it (one ngspice each, a shared machine): 176.0 / 154.1 / 198.4 core-seconds at typical / slow /
  fast against 200.9 / 170.6 / 225.7, 11.5 % less, 1.1 core-minutes over the three corners here
  (about 2.3 on a machine twice as slow). range_high, bank_overlap, varactor_span and coil_q the same
  as in the sign-off run of 6c4054e to every printed digit; range_low 10 / 30 / 10 kHz lower
  (notes/tuning-bench-cost.md). The same short runs at every code would have saved about 22 % of the
  time points, but moved range_high by 0.4 to 0.8 MHz and bank_overlap by 1 to 2.4 % of a step.

## The model's parameter decks: the landing scan and its cuts

- The parameter decks run 9 times a CI (the model bench and the loop bench at three corners, and the
  pulse-width fault's model bench at three). Before (the model bench of 97c8ac0 at typical,
  `signoff sim signoff/onilck.toml model --corner typical` on this machine, shared with other
  work): 546 core-seconds (the sign-off machine's runs gave 704): caps 36, pd 15, trim 28, the
  free run 53, the divider run 25, the two pulsed runs 113 and 136, and eleven frequency runs of
  16 ns, 9 to 16 s each, 139 in all.
- The landing scan adds no deck when the scanned point is where the calibration lands: the law is
  measured first, the logic's calibration on it (a cold start of the model, about 40 s of one core
  of Python and Icarus, no ngspice) locates the point, and the pull, free and divider decks run
  there once (notes/model-pull-landing-scan.md). Scanning at the law's prediction instead, the
  typical corner mispredicted the bank and scanned twice: 707 and 761 core-seconds.
- Cuts, each against the figures before it. The frequency cuts were measured by rebuilding the law
  from the 16 ns runs of 97c8ac0's model bench at typical (bank 32; a 12 ns run is the first 12 ns of
  a 16 ns one, the time step being fixed at 5 ps) and running the model's logic (cold start, relock,
  drift step) and step response on it with the landing scan's curve:
  1. VAR_CODES 9 -> 6 (0, 60, 78, 94, 108, 127; 40, 70 and 86 dropped): the calibrated code 98.312
     and trim 17 unchanged, cold start 13.54 us, relock 14 and track_bw 13.93 MHz unchanged;
     drift_bw 50.23 -> 51.09 kHz (+1.7 %: the steepest gain 0.7679 -> 0.7627 MHz/LSB). -3 runs.
  2. FREQ_TSTOP 16 -> 12 ns (the window 6 to 12 ns): the calibrated code 98.312 -> 98.578,
     cold start 13.54 -> 13.71 us, relock 14 -> 16 cycles, drift_bw 51.09 -> 48.66 kHz (-4.8 %),
     track_bw 13.925 -> 13.924 MHz. The 12 ns window reads 70 to 80 ppm below the 16 ns one at
     bank 32 (the tank still settling); the deck's resolution (notes/model-varactor-near-zero.md)
     reports that.
  3. The law's check runs at bank 0 and bank 63 (DAC 64) dropped (LAW_CHECK_BANKS): a record only,
     no parameter; no figure moves. The law's error is still read at the scanned point (the divider
     run). -2 runs.
  4. The dense pulsed run has 7 pulses (the coarse 8): its transient 7.5 against 8.5 pulse spacings.
  5. Tried and undone: div8, bbpd and the logic's input in the free and pulsed runs, so that the
     free run gives the divider's delay and the divider run goes. The free run took 92 s and the
     pulsed ones 150 and 132 (53, 113 and 136 before): the divider's edges cost more than its run
     saves (as in notes/model-params-cost.md).
- After (the model bench of this change at typical, this machine; the version that scanned at the
  prediction, its first point): 442.6 core-seconds, caps 34, pd 14, trim 29, free 51, divider 26,
  coarse run 122, dense run 111, six frequency runs of 12 ns 56 in all; the loop bench's run beside
  it 458.0. About 17 to 19 % lighter, not the 35 % aimed at: what is left is the pull decks (284 of
  443 s). Their cost is the pulse count times the 16-period spacing (the loop's own); fewer coarse
  pulses would leave relock's large-signal curve 80 ps or more between samples.

## Without any sharing: the sign-off run of 1b60ef2

- `.ci/run` on a fresh clone of commit 1b60ef2 with an empty HOME, timed by `/usr/bin/time -v`:
  58 min 23 s on 8 cores, 202.6 core-minutes (user 200.9 + sys 1.7), SIGNOFF OPEN, 3 of 3 faults
  caught. The spec check took 2104 s of wall time and the faults 1326 s: the pulse-width fault's
  model bench ran its typical and slow corners side by side and its fast corner after them, alone.
- Over the budget by 2.6 core-minutes. Where it went, from the run's own logs: the parameter decks
  nine times (535 to 558 s a run, about 82 core-minutes: the pull decks about half of each), the loop
  decks with their check transients (about 11 a corner), the tuning bench (5 to 8 a corner), the
  noise decks (about 2 a corner, the model bench only), the logic bench (12), the pd deck twice
  (about 8.5 each), the tests (1).
- Cuts not yet made, each to be measured against the figures before it:
  1. The tuning bench's runs of one DAC chain in one ngspice process (about 0.9 s of netlist
     reading a run, a third of what is left there: notes/tuning-bench-cost.md).
  2. The loop bench's check transient (150 ns at 5 ps) started with vtune at its settled value, so
     that it can be shorter. Made: the section after next.
  3. The pull decks: the coarse and dense runs and the free run are 20 to 25 % of every bench that
     measures the parameters.
  4. The pd deck's bisection from a narrower bracket (it starts at +-150 ps for an offset of about
     1 ps; the planted fault's is 53 ps). Made: the next section.
  5. The logic's calibration on the provisional Params that locates the pull decks (about 40 s of
     one core in each of the nine runs). Not so: that run's folder (closedloop_locate) took 4 to 5 s
     in each bench of the sign-off run of 1b60ef2; the 40 s is the model bench's own closed-loop
     run after the scan (cold start, relock and the drift step), which no cut here touches.
- Where a loop bench's time went in that run (typical, from its run folder's file times): the
  parameter decks 535 s (caps 39, pd 12, six frequency runs 64, trim 24, the locating cold start 5,
  free 64, coarse pulsed 155, divider 34, dense pulsed 136), the model's cold start 5, the check
  transient 130, the start run 16 and the loop deck 840 s; the model bench beside it 786 s (the same
  parameter decks, the noise decks 208 and the model's closed-loop runs 40).

## Cut: the pd deck's bracket (commit 95d01f5)

- The change: benches/pd.sp's first trial is at tdl = 0 (the d edge's source delay), the next
  4.6875 ps (150/32) out on the side its decision points to, then x4 (18.75, 75, 150 ps) on that
  side only while the flip point is still beyond the trials; then the same bisection to a bracket
  under 0.25 ps of the port-measured d-to-clk difference. A flip point not bracketed within +-150 ps
  prints no figure, as before. Within +-4.6875 ps the trials are points the bisection from +-150 ps
  also tried, so the final bracket and the figures are the same, in 7 trials instead of 11.
- Measured with `env PATH=$PWD/build/venv/bin:$PATH signoff sim signoff/onilck.toml pd --corner
  typical -j 2 --out build/pd_before` under `/usr/bin/time -v` on the clean tree of 91fd487 (before),
  and the same with `--out build/pd_after` on the clean tree of 95d01f5 (after), this machine,
  2026-12-20, shared with other work (load average 1.2 at the start of the before run, 3.2 at the
  after run's), `make all` run first:
  - offsets of the 30 samples: 26 the same to every printed digit; the other 4 (samples 6, 8, 13
    and 27, whose flip points lie at tdl -4.7 to -5.7 ps, beyond the first step) by at most
    0.038 ps, inside the 0.25 ps resolution (their final brackets 0.222 to 0.225 ps wide instead of
    0.148 to 0.150). Worst magnitude 1.31375 ps before, 1.27615 ps after, both at sample 13; the
    30 flip points lay at tdl -5.71 to +1.46 ps (the before run's final brackets).
  - trials: 11 in every sample before (330); after 7 in 26 samples and 9 in 4 (218).
  - core time (user + sys): 427.2 s before (423.8 + 3.4; 3 min 36 s of wall time), 305.0 s after
    (302.1 + 2.9; 2 min 37 s): -122 s, -29 %.
- The planted fault (tests/faults/bbpd_trim_tenfold.patch applied with `git apply` to a scratch
  worktree of each commit, outside the project's tree; the same command with `--out build/pd_fault`
  there): the row still misses its 3 ps limit in all 30 samples, offsets 50.35 to 56.22 ps after
  (50.24 to 56.18 before; the largest change of a sample 0.11 ps, final brackets up to 0.221 ps);
  12 trials a sample after (0, 4.6875, 18.75 and 75 ps, then eight halvings of the 56.25 ps
  bracket) against 11 before; core time 463.8 s after (460.1 + 3.7) against 455.1 s before
  (451.2 + 3.9; load average 3.6 at the after run's start, 5.7 at the before run's). Its flip
  points lie far out, where a search that starts narrow pays one trial more: a twelfth of its run,
  more than the 9 s these two runs on a shared machine show.
- Net for a CI (the deck at typical plus the fault's copy): -113 core-seconds, about 1.9
  core-minutes, from these two pairs of runs; with the fault's extra trial costed at a twelfth of
  its run after (39 s), about -83 core-seconds, 1.4 core-minutes.
- The model bench runs the same deck at each corner with no mismatch (onilck/params.py; its
  det_sigma_s is the final bracket). Run outside signoff with the wrapper of docs/timing.md
  (benches/corners/CORNER.spice, not signoff's header, so not the model bench's own figures),
  ngspice under `/usr/bin/time`, the decks of 91fd487 and 95d01f5: the flip points lie within
  +-4.6875 ps at typical, slow and fast, so the offsets (+0.18265, -0.26545, +2.20525 ps) and the
  final brackets are the same, in 7 trials instead of 11: 10.4, 10.8 and 10.8 core-seconds a run
  against 17.0, 15.8 and 15.4.

## Cut: the caps deck's varactor table, the dense run, the loop bench's check (commit d817333)

- The changes:
  1. The caps deck's small-signal varactor table at every 16th DAC code and 127 (9 AC states instead
     of 33). That table gives the search's bank at SEARCH_DAC (96, on the grid: the same value) and
     the fixed capacitance at code 0 (on the grid); the law the model runs on is the large-signal
     one from the six frequency runs, which is unchanged.
  2. The dense pulsed run with 6 pulses over a0 +- 20 ps instead of 7 (6 is the least the local
     cubic takes: degree + 3). Leaving each of the 7 dense samples out of the scans of the sign-off
     run of 1b60ef2 in turn (model.PullCurve.from_scan on the record's arrivals and shifts) moved
     the slope at the zero by -1.6 to +1.1 % at typical (0.4208 to 0.4323 against 0.4275), -2.0 to
     +0.8 % at slow and -2.0 to +0.1 % at fast, and a0 by at most 0.2 ps.
  3. The loop bench's check transient from a start near its steady state: an 8 ns start run, then
     58 ns with the tail and vtune preset, instead of 150 ns (notes/loop-check-start.md).
- Measured with `env PATH=$PWD/build/venv/bin:$PATH signoff sim signoff/onilck.toml model --corner
  typical --out build/cut_model` and the same with `loop` and `--out build/cut_loop`, the two side by
  side under `/usr/bin/time -v` on the tree of d817333 (before the pd deck's cut above was merged),
  this machine, 2026-12-20, shared with other work (load average about 5), against the same benches
  in the sign-off run of 1b60ef2 (8 benches at once on this machine):
  - the parameter decks: 446 s in the loop bench (caps 13 instead of 39, dense run 100 instead of
    136) against 535; 481 s in the model bench against 538. The check transient and its start run
    53 s against 130.
  - core time: the model bench 725 s (12.1 core-minutes; 786 s of wall time in the sign-off run),
    the loop bench 1437 s (24.0; 1529 s of wall time there; its loop deck took 921 s here against
    840 there, the machine's load).
  - the model's figures at typical, before and after: track_bw 11.22 -> 11.11 MHz, relock 19 -> 19
    cycles, cold start 11.4 -> 11.7 us, drift_bw 58.2 -> 54.3 kHz, jitter 0.404 -> 0.405 ps; the
    pull's slope at the zero 0.428 -> 0.424, beta at the lock point 0.423 -> 0.420, a0 288.51 ->
    288.53 ps, the detector's zero z0 +2.63 -> +2.60 ps; the calibration's landing bank 36, DAC
    113.73 -> 113.72. drift_bw moves most: the logic's drift step on the model dithers between codes
    (its ten steps in the logic bench spread by 6 %), so it moves with any small change of the
    parameters.
  - the loop's figures at typical, before and after: wander 1.36 -> 0.92 ps, spur -32.77 -> -32.70
    dBc, power 10.74 -> 10.74 mW, agree_pct 1.45 -> 1.48 %, inj_offset -3.62 -> -3.82 ps; the check's
    frequency 2.00232 GHz in both (the six digits that ngspice's .meas prints), the swing shift of
    vtune 0.089 -> 0.110 mV. Wander is the peak-to-peak of the last 16 cycles' phase: the two runs'
    transistor phase responses (adv_tr) agree within 0.2 ps up to cycle 25, and after it the old run
    drifted up steadily (0.17 to 0.71 ps over its last 7 cycles) where the new one turned back
    (0.47 to -0.01 and up to 0.36 ps), the drift tracker's DAC steps falling on other cycles. The
    cause of that difference was not traced further.
- The slow and fast corners' figures of this change are those of the next sign-off run, compared
  with 1b60ef2's in the README.

## Cut: the logic bench's per-cycle cost (since cf97782)

- Measured with `/usr/bin/time -v env PATH=$PWD/build/venv/bin:$PATH python3 benches/logic.py`
  after `make all`, two cases at once (the bench's default), on this machine shared with other
  work (load average 2 to 5), on 2026-12-20. Core time is user plus sys; a ramp case's time a
  cycle is the REAL TIME of its log (build/run/logic/logic/ramp_*.log) over its cycles (324169
  cooling, 324247 heating).

  | tree | wall | core-seconds | ramp_cooling | ramp_heating |
  | --- | --- | --- | --- | --- |
  | 91fd487, first run | 5 min 04 s | 610.8 (608.9 + 1.9) | 0.68 ms a cycle | 0.78 ms |
  | 91fd487, second run | 5 min 25 s | 645.5 (643.4 + 2.1) | 0.75 ms | 0.72 ms |
  | cf97782, first run | 2 min 16 s | 276.7 (274.7 + 2.0) | 0.29 ms | 0.31 ms |

  About 10.5 core-minutes before and 4.6 after: about 6 less a run of the bench, 2.3 times cheaper. The
  model bench's logic (the calibration, relock and drift runs at each corner) and the logic fault
  run through the same harness and model step, so they are cut too (not measured here).
- Where the time went: cProfile through cocotb
  (`COCOTB_ENABLE_PROFILING=1 python3 benches/logic.py --cases DIR` on 91fd487, DIR holding
  logic_ramp_cooling.json with ramp_cycles 40000, 44169 cycles): seven Timer waits and six writes
  a cycle, each time step with a write also costing cocotb a ReadWrite callback; twelve signal
  reads a cycle through cocotb's Logic and LogicArray objects (17.8 of the profile's 74.2 s);
  np.interp on a scalar in the pull curve (with period=, which sorts and pads the table on every
  call) and in the frequency law (5.5 s); the handles of the logic's inputs looked up by name at
  every write; the register port's operations filtered by list comprehension twice a cycle. The
  same profile on cf97782: 22.1 s, five waits and four writes a cycle.
- What changed, in onilck/closedloop.py: the outputs, the sequencer's state and the tracker's code
  are read from the simulator's bit string (converted with int(bits, 2) when it holds only 0 and 1,
  through cocotb's get() otherwise, as before); the input handles are looked up once; one Timer is
  made for each delay and awaited again; the register port's operations are kept by cycle; a write
  of the value an input already has is left out with its wait (bb unchanged, reg_we low with no
  operation for the next edge): five waits and four writes a cycle, the logic's input events at the
  same times and in the same order. In onilck/model.py: the pull curve and the frequency law
  evaluate in plain floats, np.interp's arithmetic (model._interp) on tables made once (the
  pull curve's periodic table as np.interp builds it on each call), the fit's polynomial by
  Horner's rule as numpy evaluates it, the bank's capacitance sum once a bank code; a test
  (tests/test_model.py) checks these against numpy bit for bit. The RTL and the cases are
  unchanged.
- The results are identical: every case's result file (build/run/logic/logic/NAME.result.json, the
  whole result dict with its trace where the case keeps one) is byte for byte the same from
  91fd487 and cf97782, and so are the bench's stdout and stderr. The nine cases whose files turn
  the trace off (the ramps, relock, drift steps, loss of lock) were also run from a copy of their
  files with the trace on (the last 4096 cycles of the ramps and the drift steps, every cycle of
  relock and loss of lock): the same bytes from both trees.
- What is left a cycle is mostly cocotb's scheduling: the five waits, and the ReadWrite phase in
  which it applies the four writes. cocotb's COCOTB_TRUST_INERTIAL_WRITES would leave that phase
  out, but it changes how every write reaches Icarus; it is not taken.

## The sign-off run of c73aa2a, beside other work

- `.ci/run` on a fresh clone of c73aa2a (the cuts above) with an empty HOME, timed by
  `/usr/bin/time -v`: SIGNOFF OPEN (17 of 22 spec items, 3 of 3 faults caught), 71 min 45 s and
  218.5 core-minutes (user 216.4 + sys 2.0), 304 % of a core on average. The machine was not
  quiet: a sign-off of the drawn bank_inj (its DRC, LVS, extraction, bank bench and faults), an
  OpenROAD run of the logic and tank transients of the extracted bank (one of 392 s) ran beside it,
  up to 12 runnable processes on the 8 cores.
- The same work ran slower in core time, not only in wall time: the parameter decks took 705 to 803
  s of ngspice and reduction a run in its six spec benches (446 s for the loop bench at typical
  alone with about five other runs beside it, 529 to 552 s in the sign-off run of 1b60ef2) and 569
  to 621 s in the fault's three. That run's 218.5 therefore does not measure the cuts; the next
  sign-off run, with nothing beside it, does.

## The sign-off run of 6821533, alone on the machine

- `.ci/run` on a fresh clone of commit 6821533 (the tree of c73aa2a and this note's section before)
  with an empty HOME, timed by `/usr/bin/time -v`, nothing else running: SIGNOFF OPEN (lock passed;
  17 of 22 spec items, the same figures to every printed digit as the run of c73aa2a beside other
  work; 3 of 3 faults caught), exit 0, 56 min 6 s and 186.9 core-minutes (user 185.3 + sys 1.6),
  333 % of a core on average. The spec check took 1932 s of wall time (2104 in the run of 1b60ef2)
  and the faults 1360 s (1326).
- Against the run of 1b60ef2 (202.6): 15.7 core-minutes less. The parameter decks took 510 to 531
  s a run in the six spec benches (529 to 552 before): the caps deck's and the dense run's cuts,
  measured at 89 s a run alone, came out at about 20 s a run with eight benches side by side, where
  every ngspice run is slower; the rest came from the check transient, the pd deck and the logic
  bench.
- Under the 200 core-minutes allowed by 13, and within the 60 minutes on 8 cores (not the 30 aimed
  at). The pending row ci-budget is removed. What will add to it: the logic's OpenROAD flow (about
  28 core-minutes in its first runs, most of it detailed routing), the buffer bench, and the drawn
  bank_inj's sign-off and extraction; the cuts left above (the tuning bench in one ngspice process
  a chain) and the flow's routing time are where room can come from.

## The buffer bench (since 7c6ad0a)

- benches/buffer.sp, 30 samples at each of the three corners: 539 core-seconds, 9.0 core-minutes
  (`/usr/bin/time` on `signoff sim signoff/onilck.toml buffer --corner C -j 2`, one corner after
  another on 7c6ad0a, on a shared machine: typical 178.7, slow 192.8, fast 167.5), about 6.0 s a
  run. Not yet in a sign-off run; with the run of 6821533's 186.9 it comes to about 196.
- Where a run goes (notes/buffer-bench-step.md): 1.3 s reading the kit's libraries, 0.2 s for the
  operating point, about 3.5 s of device load over the 20 cycles at 20 ps steps (2700 iterations),
  some 0.6 s in signoff around it. The slow corner's later window is about 45 of the 539 seconds.

## The sign-off run of 4337c58: the drawn bank, the flow and the buffer bench in CI, over the budget

- `.ci/run` on a fresh clone of commit 4337c58 with an empty HOME, timed by `/usr/bin/time -v`,
  nothing else running: bank_inj SIGNOFF PASS, onilck SIGNOFF OPEN (21 of 22 spec items, the spur
  open; 3 of 3 faults caught; bank_inj's layout fault caught), exit 0, 60 min 33 s and 213.2
  core-minutes (user 211.0 + sys 2.2): over the 200 core-minutes by 13.2 and over the 60 minutes on
  8 cores by 33 s.
- Against the run of 6821533 (186.9): the buffer bench (about 9), the flow (about 7), bank_inj's
  sign-off (about 1.3) and more tests are new; the tuning bench's chains in one process took about
  3 to 4 off. The parameter decks took 474 to 605 s a run (510 to 531 before): the drawn bank costs
  a tank transient about what the schematic bank did once its end fingers are joined
  (notes/bank-inj-extracted-cost.md), so most of that is the run's load and the new pulse_gen's
  two inverters.
- Wall time: the spec check ended with the fast corner's loop deck running alone for 17 minutes,
  and the faults' check ran the pulse-width fault's fast corner after its typical and slow ones
  (12 minutes alone).
- Cuts not made, each to be measured against this run:
  1. The coarse pull run at 7 pulses instead of 8 (the free run, which covers both pulsed runs,
     shortens with it): about 8 % of each parameter run, about 7 core-minutes over the nine; relock's
     large-signal curve sampled more coarsely.
  2. The loop deck's MARGIN of 4 cycles beyond the model's settling (onilck/looprun.py) cut to 1:
     3 of about 37 cycles, about 3.5 core-minutes, and 1.4 minutes off the fast corner's wall time.
     Made after this run (the model settles to within 0.5 ps; the transistor loop's phase step
     agrees with it to within 10 % in this run, and its lock transient at typical is flat from
     cycle 17 of 37); the next section's run measures it.
  3. The pd deck's trials by `alter` of the d source in place of `alterparam` and `reset`: tried
     on 3 samples at typical (31.3 against 35.5 core-seconds, 12 % less), the offsets moved in
     their fourth digit (0.59875 against 0.59885 ps), not kept; about 1.5 core-minutes with its
     fault.
  4. The model bench's six frequency runs in one ngspice process, as the tuning bench's chains:
     about 1 s of library reading each, about 1 core-minute over the nine parameter runs.

## The sign-off run of 15ec7a7: the loop deck's margin at 1 cycle

- `.ci/run` on a fresh clone of commit 15ec7a7 (4337c58 with the loop deck's MARGIN at 1 cycle
  and the review's refactors, whose outputs were checked equal: the tank deck's text, the merged
  netlist, the tuning bench at typical to every printed digit) with an empty HOME, nothing else
  running: bank_inj SIGNOFF PASS, onilck SIGNOFF OPEN (21 of 22 spec items, the spur open; 3 of 3
  faults caught; bank_inj's layout fault caught), exit 0, 52 min 54 s and 201.1 core-minutes (user
  199.1 + sys 1.9): within the 60 minutes on 8 cores, over the 200 core-minutes by 1.1.
- Against 4337c58 (213.2, 60 min 33 s): 12.1 core-minutes and 7.7 minutes of wall time less. The
  spec check took 1866 s (2051) and the faults 1216 s (1415). The model's, tuning's and the other
  benches' figures are the same to every printed digit; the loop's moved with its shorter run
  (wander 1.05 / 1.60 / 1.59 to 0.94 / 1.50 / 1.41 ps, spur -33.91 / -33.97 / -33.38 to -33.85 /
  -34.06 / -33.30 dBc, agreement 9.44 / 4.46 / 9.77 to 9.30 / 4.63 / 9.58 %, power the same to 0.01
  mW).
- Left: cuts 1, 3 and 4 of the section before (about 9.5 core-minutes together).

## The sign-off run of 4c123a5: the design of 15ec7a7 with period_error

- `.ci/run` on a fresh clone of commit 4c123a5 (15ec7a7's design; the loop bench also prints
  period_pp_ps, the locked limits' new row) with an empty HOME, nothing else running: bank_inj
  SIGNOFF PASS, onilck SIGNOFF OPEN (21 of 23 spec items: the spur and period_error open; 3 of 3
  faults caught; bank_inj's layout fault caught), exit 0, 58 min 32 s and 200.5 core-minutes (user
  198.6 + sys 1.9): over the 200 by 0.5. The spec check took 1945 s (1866) and the faults 1426 s
  (1216); every figure but the new one is the same to the printed digit as 15ec7a7's, so the extra
  wall time is the machine's, not the work's.
- The switch injection's trial (notes/switch-injection-trial.md) would add to it: the pull scan at
  11 coarse pulses and 6 more dense ones took 580 to 632 s a parameter run against 412 to 459 s with
  7 + 7 (`signoff sim` of the model bench at each corner on its trees), about 25 core-minutes over a
  CI's nine parameter runs, and its logic bench 23 cases against 14.

## The sign-off run of 89f5975: the switch injection, 188.2 core-minutes

- `.ci/run` on a fresh clone of commit 89f5975 with an empty HOME, beside the shared lock, nothing
  else running: bank_inj SIGNOFF PASS, onilck SIGNOFF OPEN (lock passed; 22 of 23 spec items, the
  row period_error open at fast; 3 of 3 faults caught; bank_inj's layout fault caught), exit 0, 43
  min 20 s and 188.2 core-minutes (user 185.9 + sys 2.2): under the 200 by 11.8, and within the 60
  minutes on 8 cores. The pending row ci-budget is removed. The spec check took 2159 s and the
  faults 296 s.
- Against the run of 4c123a5 (200.5, 58 min 32 s; the current injection): the pulse-width fault's
  model bench at three corners (about 37 core-minutes and some 20 minutes of the faults' wall time)
  is gone with the fault (the switch no longer feels it; its place is taken by a slip of the
  polarity select that the logic bench catches, about 6 core-minutes: notes/fault-pulse-width.md).
  The switch's two-zero pull curve folded by half a period (notes/model-pull-fold.md) kept the scan
  at 7 coarse and 6 dense pulses: the parameter decks took 504 to 585 s of ngspice and reduction a
  run in this run's six (the trial's 11 + 12 pulses had taken 841 to 892 s a run in its model bench
  runs on 82161de, on a shared machine). The logic bench has 26 cases (14 before): 5.8 core-minutes
  on the tree of bf56084. The loop bench's start on the side from which the model settles sooner
  runs 29 to 34 cycles a corner (fast, slow, typical: 29, 34, 31).

## The run of e645b61 (the zero choice, the search's new decision)

- `.ci/run` on a fresh clone of e645b61 with an empty HOME, beside the shared lock: 30 min 36 s on 8
  cores, 137.1 core-minutes (user 135.4 + sys 1.7 min of `time .ci/run`), both configurations
  SIGNOFF PASS; onilck's spec check 1493 s, its three faults 239 s. One other ngspice process (div8's
  block bench) ran beside it for part of the time.
- What changed in the work against 89f5975's run (188.2 core-minutes): the loop bench's preset
  checks (2 to 3 transients of 58 ns a corner, 63 to 130 core-seconds with their operating points),
  the logic bench at 54 cases (7.6 core-minutes outside signoff on 846597f, against 5.8 for 26) and
  its two faults, the flow with one antenna repair after routing (5.3 core-minutes outside
  signoff). None of these is less work; the 51 core-minutes less were not traced to a bench, and
  the machine's speed or load at the time of either run was not measured.

## The run of 03d9149 (the recovery paths), over the budget, and the cut

- `.ci/run` on a fresh clone of 03d9149 with an empty HOME, beside the shared lock: 44 min 19 s on 8
  cores, 200.5 core-minutes (user 198.2 + sys 2.3 min of `time .ci/run`), exit 0: bank_inj SIGNOFF
  PASS, onilck SIGNOFF OPEN (relock open in signoff/pending); onilck's spec check 2071 s, its five
  faults 399 s. Three ngspice processes of the pull sweep (tools/pull_sweep.py) ran beside it for
  about its first ten minutes.
- What it ran more than e645b61's run: five faults (three of them the logic bench again, about 12
  core-minutes each: the logic bench's cases took 741 s of case time in that run, 500 of them the six
  temperature ramps), 70 logic cases (16 recovery cases, about 40 s in all), the relock grid and the
  logic at 34 returning phases in the model and loop benches, 517 tests (2 minutes), the coil at Q 10
  and 12 at slow and fast.
- The cut: four faults in all, as before this work (the logic's two, the detector's, and the drawn
  bank's in signoff/bank_inj.toml): the bank search's swapped sign (tests/faults/logic_bank_sign.patch)
  is no [[fault]] of signoff/onilck.toml any more, about 12 core-minutes; the search's unit test
  still plants it (tests/test_rtl_bank_search.py).

## The run of eb59562, with four faults

- `.ci/run` on a fresh clone of eb59562 with an empty HOME, beside the shared lock, nothing else
  running: 40 min 47 s on 8 cores, 203.5 core-minutes (user 201.4 + sys 2.0 min), exit 0: bank_inj
  SIGNOFF PASS, onilck SIGNOFF OPEN (relock); onilck's spec check 1865 s, its three faults 431 s.
  Over the project's 200 core-minutes by 3.5, though it ran one logic bench fewer than 03d9149's run
  (200.5): the same work's core-minutes moved by about 15 between the two runs, which the machine's
  speed or load, not measured, must account for. Wall times of the benches in this run (one process
  each, mostly): the loop bench 1415 / 1474 / 1479 s at typical / slow / fast, the model bench 743 /
  719 / 759 s, the tuning bench 387 / 381 / 383 s; the logic bench's cases 741 s of case time in
  CI's first run, 500 of them the six temperature ramps, in each of its three runs (the bench and two
  faults).
- Open (signoff/pending, ci-budget): a cut of 10 core-minutes or more that changes no figure. The
  candidates, none made: the closed loop harness's cost a cycle (about 280 us, most of it cocotb's
  timer callbacks), which the ramps' 320000 cycles each multiply, six times in each of three logic
  bench runs; or the logic faults aimed at a bench without the ramps.

## The logic faults on their own tests (since 552c4b9)

- Tried first and taken back: a top level around onilck_ctrl for the closed-loop harness (a
  module that applied each cycle's bb, clk, div, reset and register events at their times from one
  packed write, and packed every output into one read), so that the harness woke twice a cycle
  instead of five times and made two writes and four reads instead of four and thirteen. Every
  case's result file of the whole logic bench was byte for byte the same as the tree's, but its
  time was not less: 6 min 50 s and 14.3 core-minutes against 6 min 17 s and 13.3 (the whole
  bench, one after the other on this machine), and a 34645-cycle ramp took 11.3 and 14.4 s against
  11.8 and 13.0 s. perf on the running vvp process put 55 % of its time in Python's interpreter,
  24 % in vvp and 10 % in the C++ runtime's casts under VPI: the cocotb calls that cProfile showed
  as most of the time are not, once the profiler's own cost a call is gone; the model's step, the
  trace record and the cycle's arithmetic are what is left.
- The cut: the two logic faults (tests/faults/logic_pol_keep.patch and logic_search_abort.patch)
  are caught by their own tests, `python3 benches/logic.py --strict --only CASES` on the cases that
  each fails (signoff/onilck.toml), in place of the whole logic bench through its row, which cost
  13 core-minutes a fault. signoff runs each command on a clean copy (where it must pass) and on
  the patched one (where it must fail and print `failed checks`): about 11 s and 7 s of two cores
  each.

## The run of c2a76e2, with the logic faults on their own tests

- `.ci/run` on a fresh clone of c2a76e2 with an empty HOME, beside the shared lock: 48 min 29 s on 8
  cores, 183.9 core-minutes (user 182.0 + sys 1.9 min of `time .ci/run`), exit 0: bank_inj SIGNOFF
  PASS, onilck SIGNOFF OPEN (relock, 86 / 91 / 87 cycles, the only row open; the other 23 items
  with the same figures as eb59562's run); onilck's spec check 2530 s, its three faults 215 s (431
  in eb59562's run). Two block benches of other work (up to four ngspice processes) ran beside it
  for most of its time, which the wall time shows (the spec check 2530 s against 1865); their own
  processes are not in its core-minutes. Under the 200 by 16.1; the pending row ci-budget is removed.

## The run of 5fb516f

- `.ci/run` on a fresh clone of 5fb516f (c2a76e2's work, one more test) with an empty HOME, beside
  the shared lock: 38 min 3 s on 8 cores, 162.5 core-minutes (user 160.8 + sys 1.7 min), exit 0:
  bank_inj SIGNOFF PASS, onilck SIGNOFF OPEN (relock 86 / 91 / 87 cycles, open; 23 of 24 spec
  items); onilck's spec check 1931 s, its three faults 208 s. One block bench of other work (two
  ngspice processes) ran beside it. The same work took 183.9 core-minutes in the run of c2a76e2 with
  more beside it: about 21 core-minutes between two runs, which the machine's load, not measured in
  either, must account for.

## The run of cd85199

- `.ci/run` on a fresh clone of cd85199 (5fb516f's work, SLOW's lock fix and one more logic case)
  with an empty HOME, beside the shared lock: 45 min 32 s on 8 cores, 190.7 core-minutes (user
  188.8 + sys 2.0 min), exit 0: bank_inj SIGNOFF PASS, onilck SIGNOFF OPEN (relock 86 / 91 / 87
  cycles, open; 23 of 24 spec items; 71 logic cases, 0 failures); onilck's spec check 2334 s, its
  three faults 238 s. A block bench of other work (up to three ngspice processes) ran beside it.
  Three runs of nearly the same work gave 183.9, 162.5 and 190.7 core-minutes: the margin under
  the 200 is smaller than that spread.

## The run of 01044ee, with the kick

- What the kick adds: the model bench's parameter decks scan the kick's pull curve at the landing
  codes (8 coarse and 6 dense pulsed runs), 296 s of its 761 s at typical (the model bench outside
  signoff on db26136: kick_coarse 162.6 s, kick_dense 133.4 s), about 15 core-minutes over the
  three corners. The loop bench measured it too at first (it runs the model's cold start, whose
  PULLIN selects the kick): its logic now runs with INJ's override naming the switch, so it scans
  no kick (benches/model.py, model_part; its loop rows at typical to every printed digit as with the
  kick: `signoff sim signoff/onilck.toml loop --corner typical` on the tree of f973cfe, 1145
  core-seconds). The fourth fault (logic_kick_relock) runs the three relock cases, about 10 s of two
  cores.
- `.ci/run` on a fresh clone of 01044ee with an empty HOME, beside the shared lock: 38 min 4 s on 8
  cores, 190.9 core-minutes (user 189.2 + sys 1.7 min), exit 0: bank_inj SIGNOFF PASS, onilck
  SIGNOFF PASS (24 of 24 spec items, 4 of 4 faults); onilck's spec check 1943 s, its four faults
  162 s; 555 tests. The transistor relock run (one ngspice process) ran beside it for its first 16
  minutes. Under the 200 by 9.1; the runs of the same work before the kick spread by about 28
  core-minutes (162.5 to 190.7), so a busier machine could take this work over the 200.
- `.ci/run` on a fresh clone of d071278 (01044ee's design, the docs of its run merged) with an empty
  HOME, nothing else on the machine: 31 min 34 s on 8 cores, 155.9 core-minutes (user 154.4 + sys
  1.5 min), exit 0, bank_inj and onilck SIGNOFF PASS; onilck's spec check 1593 s, its four faults
  166 s; 555 tests; both configurations' spec/values.csv line for line as in 01044ee's run. The
  same work took 190.9 core-minutes in 01044ee's run, with one ngspice process beside it for its
  first 16 minutes: 35 core-minutes between two runs of the same figures, more than the margin
  under the 200 that the slower one left.

## The run of 6c4054e: the switch off between pulses, the divider's release centred, six cases

- What the work adds: six short logic cases (23038 cycles together, about 5 s of the logic bench),
  nothing else that runs in CI; the benches' decks and counts are those of 01044ee.
- `.ci/run` on a fresh clone of 6c4054e with an empty HOME, beside the shared lock, timed by
  `/usr/bin/time` around it: 20 min 25 s on 8 cores (an AMD EPYC machine), 97.9 core-minutes (user
  96.7 + sys 1.2 min), exit 0: bank_inj SIGNOFF PASS, onilck SIGNOFF PASS (24 of 24 spec items, 4 of
  4 faults); onilck's spec check 988 s, its four faults 128 s; 578 tests. One transistor loop deck
  (one ngspice process, outside CI) ran beside it for about its first 10 minutes.
- Under signoff the model bench measured its parameters in 416.8 / 404.7 / 426.8 s at typical /
  slow / fast and the loop bench its own in 279.8 / 275.2 / 277.4 s (their logs). The run took
  about half the core-minutes of the runs of 01044ee's design (155.9 to 190.9) with no less work;
  the cause (the machine's speed, its load) was not measured, so the budget is better read from
  those slower runs: on them this work would stand near 156 to 191 core-minutes, under the 200.

## The model and loop benches deck by deck (since 9b3d1ff)

- Before, at typical under signoff on a copy of af31574 (this machine, shared with other work, load
  average 5 to 8): the model bench 584.9 s wall, 577.2 core-seconds; the loop bench 821.0 s and
  808.1, its transistor deck starting after 357.5 s. Where each deck's time goes, and the CPU of
  each (the deck timing of 2e98bf3): notes/bench-cost-model-loop.md.
- Cut, with every figure of both benches the same to the printed digit at the three corners as in
  the sign-off run of 6c4054e: the pulsed runs end 1 ns past their last shift window (7 to 8 % of
  each), the divider run at 12 ns, noise.pulse_edge's transient at 10.5 ns, and the loop bench's
  large-signal law without code 127, which its logic never reaches (9b3d1ff). About 37 core-seconds
  of the model bench (6 %) and 21 of the loop bench's part before its deck (6 %), from the decks'
  simulated spans; the runs' own times moved more than that with the machine's load. After: the
  model bench 578.3 / 563.4 / 607.5 s wall at typical / slow / fast (9a20646), the loop bench
  702.2 / 742.8 / 797.8 s (9b3d1ff), its transistor deck 405 to 435 s of CPU of it.
- Not reached: a third. The pull scans and their free run are about 345 core-seconds of each model
  bench and 190 of each loop bench; any change to what their decks read (a 10 ps step, fewer
  placements, a shorter spacing, a shorter free run, fewer noise kicks) moved either a figure
  directly (track_bw +3.5 % at 10 ps) or the logic's dithering figures (drift_bw -2.4 to -3.7 %,
  cold start +1.3 us for a 7 ppm change of the free run's period; jitter +3.8 % at slow with 16
  noise kicks instead of 24). The note says what was tried.

## The second circuit fault, and further decks on idle cores (7dd6d7a, f148c19)

- `.ci/run` on a fresh clone of 7dd6d7a with an empty HOME, beside the shared lock (`/usr/bin/time`
  around it; this machine, 8 cores): 41 min 26 s, 116.5 core-minutes (115.1 user + 1.4 sys), exit 0,
  both SIGNOFF PASS (24 of 24 spec items, 5 of 5 faults); onilck's spec check 999 s, its faults
  1399 s. The new fault, pulse_gen's kick-width resistor drawn square (fails = "spec:relock"), reruns
  the model bench at every corner, and signoff ran them one deck at a time a bench: slow 07:19:47 to
  07:27:16, typical to 07:34:58, fast to about 07:42, over the 30 minutes.
- f148c19 lets a bench's further decks take idle cores (ngspice.deck_pool, ngspice.spare_slot;
  notes/bench-cost-model-loop.md, "Further decks on idle cores") and runs the model bench's noise
  decks beside its pull decks. `.ci/run` on a fresh clone of f148c19, the same way: 26 min 54 s,
  120.5 core-minutes (119.0 user + 1.4 sys), exit 0, both SIGNOFF PASS; spec 1000 s, faults 528 s
  (the model bench's rerun: slow 08:03:08 to 08:06:01 and typical to 08:08:46 side by side, fast
  08:06:01 to 08:11:49); 604 tests. Every figure of both runs' spec/values.csv the same, every
  sample included. The order of the benches in signoff/onilck.toml (model and loop before tuning
  since f148c19) did not change which started first: signoff ran tuning's three corners among its
  first eight jobs in both runs, and the loop at fast started when the first of them ended (07:49:00
  in the run of f148c19), so the spec check took as long.
- cd8c5ad (f148c19 with one logic case more, track_same_loss_typical; 84 cases): `.ci/run` on a
  fresh clone with an empty HOME, beside the shared lock, this machine (8 cores): 21 min 25 s,
  94.2 core-minutes (93.0 user + 1.1 sys), exit 0, both SIGNOFF PASS (24 of 24 spec items, 5 of 5
  faults); spec 750 s, faults 458 s; 604 tests. Every row of spec/values.csv the same as in the
  sign-off run of f148c19. The same work took 26 min 54 s and 120.5 core-minutes on f148c19 in an
  earlier session: the machine's speed, not the tree, moved the time.
- 0bf8e79 (cd8c5ad with a Session's teardown that kills a process which does not end after quit;
  605 tests): the same way, 21 min 36 s, 94.7 core-minutes (93.6 user + 1.1 sys), exit 0, both
  SIGNOFF PASS; spec 752 s, faults 470 s. The datasheet table written from this run is the one
  written from cd8c5ad's, row for row.
- 486c4b4 (inj_pair drawn and extracted in every bench, its own configuration signoff/inj_pair.toml
  with its layout fault, the transistor relock run's settled lock; 638 tests): `.ci/run` on a fresh
  clone with an empty HOME, beside the shared lock, this machine (8 cores): 21 min 35 s, 96.2
  core-minutes (95.1 user + 1.2 sys), exit 0, all three SIGNOFF PASS (onilck 24 of 24 spec items,
  5 of 5 faults; inj_pair about 15 s whole); spec 738 s, faults 466 s. The extracted inj_pair (7
  merged devices and 20 wiring capacitors for 7 schematic devices and 5 wire loads) left the benches'
  cost where it was.
- c961ffa (486c4b4 with docs, notes and comments only): the same way, 21 min 12 s, 94.7
  core-minutes (93.6 user + 1.1 sys), exit 0, all three SIGNOFF PASS; spec 729 s, faults 457 s; 638
  tests. The datasheet table written from this run is the one written from 486c4b4's, row for row.
- 52293c5 (c961ffa with pulse_gen's header figures rerun, comments only): the same way, 21 min 29 s,
  96.4 core-minutes (95.3 user + 1.2 sys), exit 0, all three SIGNOFF PASS; spec 745 s, faults 458 s;
  638 tests; the datasheet table the same as 486c4b4's, row for row.
- b67f84b (the held divider read low by the harness and PULLIN's void decisions skipped, the model
  bench's sweep of cold starts and relocks over start phases and landings with four own rows, the
  varactor at W 84u, the logic bench's six drift cases; 671 tests): `.ci/run` on a fresh clone with
  an empty HOME, on a path with no shared lock beside it (the lock check N/A), this machine (8
  cores): 25 min 13 s, 117.4 core-minutes (115.8 user + 1.6 sys), exit 0, all three SIGNOFF PASS
  (onilck 28 of 28 spec items, 5 of 5 faults); spec 802 s, faults 580 s.
- 11512c7 (b67f84b with docs only): the same way, beside the shared lock: 25 min 17 s, 118.0
  core-minutes (116.4 user + 1.6 sys), exit 0, all three SIGNOFF PASS, lock passed; spec 822 s,
  faults 587 s; 671 tests; every value of spec/values.csv the same as b67f84b's.
- 4e8b1ec (the model bench's sweep without its 9 repeated runs a corner, headers; 672 tests): the
  same way, beside the shared lock: 28 min 51 s, 131.6 core-minutes (129.8 user + 1.7 sys), exit 0,
  all three SIGNOFF PASS, lock passed; spec 897 s, faults 715 s; every value of spec/values.csv the
  same as b67f84b's. A CI run on 4d17b83 was stopped a minute before it started (a failing test),
  and processes of it may have run beside this one; the cause of the longer time was not traced.
- 7805902 (the drift bench and its two rows at 1.14 and 1.26 V at three corners, the logic bench's
  case at fast 1.14 V; no circuit or logic changed; 685 tests): `.ci/run` on a fresh clone with an
  empty HOME beside the shared lock, this machine (8 cores): 60 min 8 s, 305.7 core-minutes (303.0
  user + 2.7 sys), exit 0; bank_inj and inj_pair SIGNOFF PASS, onilck SIGNOFF OPEN (29 of 30 spec
  items, drift_room_heating pending; 5 of 5 faults); spec 2077 s, faults 1264 s; every value of
  spec/values.csv that b67f84b's run had the same, logic_cases 91. Over the 200 core-minutes. The
  drift bench took 29 core-minutes of ngspice (six runs of 8 to 10 transients, about 32 s each); the
  faults, the same work as 4e8b1ec's, took 1264 s against 715 s: the machine ran about 1.8 times slower than at that run. ngspice by bench (the decks'
  timing lines): loop 75, model 54, the kick fault's model reruns 46, drift 29, tuning 20
  core-minutes; the logic bench about 37 more in Icarus (37.2 alone on an 8-core machine, 18 min
  9 s of wall time with its two workers).
- fb70985 (7805902 with docs and comments only): the same way, 62 min 9 s, 308.8 core-minutes (306.2
  user + 2.7 sys), exit 0; bank_inj and inj_pair SIGNOFF PASS, onilck SIGNOFF OPEN; spec 2066 s,
  faults 1411 s; 685 tests in 168 s; the datasheet's table written from it the same as from
  7805902's, row for row.
- 2df2173 (fb70985 with the review's mends: onilck.drift.measure removed, an import, the datasheet
  table's sort): the same way, 57 min 33 s, 288.2 core-minutes (285.7 user + 2.5 sys), exit 0;
  bank_inj and inj_pair SIGNOFF PASS, onilck SIGNOFF OPEN; spec 1857 s, faults 1361 s; 685 tests in
  156 s; the datasheet's table the same as 7805902's, row for row.
