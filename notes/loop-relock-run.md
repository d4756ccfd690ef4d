# The loop bench's relock run: its first run, on the work-in-progress kick

What the step is: "The closed loop on transistors", section "The relock run". This note records the run that checked it end to
end on the tree of commit 2d0d01d (the kick's circuit, circuits/inj_pair.sp and pulse_gen's kick, as
it stood while being sized: work in progress) with this step's work on top. **Every figure below is
of that work-in-progress circuit, not of the product's kick**; the final figures come from the same
command on the final circuit.

## The bench's own path: no codes on this circuit

`build/venv/bin/python benches/model.py --loop-relock --corner typical` outside signoff (6 min 47 s
wall, 12.5 core-minutes) measured the Params at typical and stopped at the model's cold start:
"NoLock: the logic around the model did not lock from cold start" (PULLIN from cycle 1258, then
FAIL at 1819 with the DAC at a rail; cal_fail 1, FLAGS 8). The measured kick explains it: its zero
in the switch's phase lies at -94.2 ps (Params.kick_zero_s), 156 ps from the switch's zero at
-250 ps where it is meant to sit (pol = 1), its pulse 343 ps after the switch's (the scan's
delta_s), its pull up to +141 / -159 ps a pulse (slope 0.73 at its zero), its pulse 256 ps wide.
The kick pulls a tank in PULLIN to a phase that is neither of the switch's zeros, and the DAC runs
to a rail. So the bench's default path, whose codes and phase come from the model's calibration and
the held-codes grid, gives no figure on this circuit; neither would the loop bench (--loop), which
starts from the same calibration.

## The end-to-end check: codes and phase given

`build/venv/bin/python benches/model.py --loop-relock --corner typical --codes 32,91,1 --phase-ps 200`
outside signoff: the codes of the pull point that the first run's calibration on the provisional
law chose (bank 32, DAC 91), pol 1, the trim whose detector zero lies nearest that zero (9); the
returning phase given, 200 ps (relock.held_grid at the deck's codes, with the kick's returning pulses
3 to 18, had no phase back at the zero the tank left: the kick takes every return to its own zero,
from which the switch pulls the tank on to the other zero). 27 min 14 s wall, 1995 core-seconds
(33.2 core-minutes: user 1982.6 s, sys 12.0 s, ngspice and the logic's runs; 800 s of them the
model bench's Params), exit 1 (not relocked, below). The deck: 12 + 8 + 30 reference cycles,
395.6 ns, 17 min 44 s of one core on a machine shared with other runs (about 22 s a reference
cycle).

- Presets: the checks 1.99951 GHz at DAC 90 and 2.00030 GHz at 91 (790 kHz an LSB against the
  law's 778), the preset 90 + 159/256 (90.621), 2.0000007 GHz; the lock point e_ss -249.99 ps.
- Before the loss: the last 4 pulses' phases within 0.96 ps peak to peak of their mean (the target);
  over the 11 pulses before the loss the phase still moved by about 2 ps (from the preset start).
- The logic: the loss read as 8 edges, back 200.00 ps later; kick_en high from the 3rd to the 18th
  returning edge and inj_en again from the 19th; the pulses seen: the switch's at returning cycles
  0 to 2, the kick's at 3 to 18 (16), the switch's from 19 on, the same as the logic around the
  model gave for this loss (3 to 18). The switch's pulse centre 296 ps after its reference edge, the
  kick's 639 ps. The DAC held 91 through the loss.
- The phase each returning pulse met, against the phase before the loss (ps), transistors:
  204.4, 223.5, 234.7 (the switch's), 241.0, 190.8, 168.0, 159.7, 157.0, 156.0, 155.4, 155.3 ...
  155.1 (the kick's, 3 to 18), 153.7, 178.1, 203.8, 222.2, 233.0, 239.1, 242.8, 245.3, 246.9,
  248.1, 248.7 (the switch's again).
  The model alone (relock.held_phase, those pulses, the DAC at 91 through the loss as the deck's
  logic froze it): 205.4, 224.1, 235.4, 241.7, 191.0, 168.6, 159.9, 157.2, 156.4, 156.1, 156.0 ...
  155.9, 182.0, 206.5, 224.0, 234.7, 240.8, 244.4, 246.5, 247.8, 248.7, 249.2; with the code held
  at 90.621 through the loss: first pulse at 200.0. The transistors and the model (frozen code) 1.04 ps
  apart at the first pulse, within 1 ps while the kick acts, 3.9 ps apart at most (the second switch
  pulse after the kick's); with the code held, 4.3 ps at most. The kick holds the tank 155.0 to
  155.4 ps (transistors) and 155.9 to 156.0 ps (model) from the switch's zero; the switch then takes
  it on to the other zero.
- Figures (printed): relock_phase_ps 200, relock_transistor_e_return_ps 204.364,
  relock_model_e_return_ps 200.021, relock_model_frozen_e_return_ps 205.403,
  relock_logic_model_cycles 83 (the logic around the model, the same presets and loss: RELOCK,
  ALIGN, POL, the zero choice's slip and its ALIGN and POL, back within 3 ps from cycle 83). No
  relock_transistor_cycles: the transistors' last 8 cycles lie up to 248.7 ps from the phase before
  the loss (at the other zero), not relocked within the run's 30 returning cycles, and the command
  exits non-zero; the model alone with the codes held is not relocked either (no
  relock_model_cycles), as the grid said.

What the check shows: the deck with its PWL reference runs; the logic takes the loss and goes
through RELOCK with the kick and back to the switch as the logic around the model does; the
reduction reads the pulses of both injections and the phase before each; the model alone given the
transistors' pulses follows the transistors' phase within a few ps. On this circuit the kick's zero
is 156 ps from the switch's, so no return relocks at the same zero within the run.

## The run on the kick from the first returning edge (tree of f973cfe)

- Run: `python3 benches/model.py --loop-relock --corner typical --after-cycles 60` outside signoff
  (transistors, bank_inj extracted, the other cells schematic; the model's parameters measured in
  the same run). A first run on the same design with the default window (33 returning cycles,
  the model's 21 plus the tail and margin) ended with the transistors 2.73 to 3.44 ps from the
  phase before the loss; the 60-cycle run was made to see whether they come back within 3 ps.
- Gave: the kick from the first returning edge for 17 edges on transistors (inj_hold), then the
  switch; the transistors' phase crossed the tank period 3 pulses before the model's and the kick
  held it 20 ps from the phase before the loss (the model's 15 ps); after the hand-over the
  transistors came within 3.4 ps by cycle 25 and stayed 2.6 to 3.4 ps off to cycle 59, with dips of
  about 0.8 ps every 14 cycles. No relock_transistor_cycles (the last 8 cycles up to 3.36 ps off);
  relock_model_cycles 21, relock_model_frozen_cycles 21, relock_logic_model_cycles 20. docs/loop.md
  has the phases a cycle.
- Open: the 3 ps that the transistors keep after the return is not in the model. Not traced; the
  DAC frozen at 91 against the preset 91 + 13/256 accounts for about 0.4 ps (0.05 LSB of 780 kHz,
  over the switch's slope 0.37), not 3. (It was a pending row, relock-transistor-offset, until the trace below found the cause.)

## The 3 ps after the return, traced (trees of 1d5776e and 8951d66)

Every run below is `python3 benches/model.py --loop-relock --corner C --after-cycles 60` outside
signoff (transistors: bank_inj's extracted netlist, every other cell its schematic, inj_pair's
schematic with its estimated wire loads; the model's parameters measured in the same run), one
ngspice thread a deck. The trace is the bench's own (onilck/looptrace.py): one row a reference
cycle in loop_relock_trace.tsv in the run folder and as `loop_relock_trace:` lines on stderr, with
the tank's phase before each pulse against the phase before the loss, the model replayed with the
run's pulses and the DAC codes the logic drove, the held-codes model, the logic's state, tracker
code, gear and decision (the cosim wrapper's trace line at each reference fall), the DAC, vtune,
the trim, pol, div_rst, inj_hold and div's edge against refd.

- On 02ac65a the bench stopped before its deck, at the logic around the model ("these parameters
  have no kick"): since f973cfe the loop bench's parameters leave out the kick's scans, and the
  relock run took the loop bench's path. 1d5776e measures the kick for the relock run.
- Run A, typical, tree of 1d5776e (the trace's parse of ngspice's carriage returns as in 8951d66):
  16 min 31 s wall, 1114 s CPU, the deck 769 s. Presets bank 32, DAC 91 + 213/256 (checks
  1.99935 GHz at 91, 2.00013 GHz at 92), trim 16, pol 1; 12 cycles, 8 edges lost, back 269 ps
  later (the grid's worst); the kick from the first returning edge for 17 pulses, then the switch.

What A printed, the phase a cycle against the mean before the last 4 pulses before the loss (ps):

| | cycles before the loss (1 to 11) | returning 25 to 59 |
|---|---|---|
| transistors | 0.34 0.50 1.18 1.57 1.65 1.54 1.13 0.43 0.03 -0.18 -0.28 | -2.13 to -2.60, a 7-cycle pattern |
| model, the run's pulses and codes | -0.27 to +0.37 | -0.44 to -1.04 (mean of the last 8: -0.82) |
| model, codes held | | 0.00 |

- The tracker before the loss: SLOW's medium gear (GAIN_MED 0x24, 1/16 LSB each 4 net decisions),
  bb = 1 in all 12 cycles (div 7.1 to 8.7 ps ahead of refd), the code 91.832, 91.770 at the 6th,
  91.707 at the 10th. From RELOCK on the final gear (ctrl_seq: a return with the calibration
  finished is tracked in the final gear from SLOW's start), the code held at 91.707 to the end.
- The tank before the loss: its peak swing 0.785 V in the first cycle, 0.774 V in the third,
  0.7817 V in the twelfth (settled 0.7828 V); the switch's well nw 1.494, 1.444, 1.4469 V (settled
  1.4475 V).
- After the return the phase is steady (0.47 ps peak to peak from cycle 41 on), div 5.1 to 5.6 ps
  ahead of refd; its 7-cycle pattern is the sigma-delta's (a 92 in 5 cycles of 7 at the fraction
  181/256) through the DAC's filter, and the model replayed with the same codes has it too.
- The old reduction read relock_transistor_cycles 26 on this tree (the last 8 up to 2.60 ps off),
  relock_model_cycles 23, relock_model_frozen_cycles 23, relock_logic_model_cycles 23.

The cause: the phase "before the loss" was no lock, in two parts.

1. The deck's start. The tank's swing and its switch's well settle from their presets over some
   15 cycles, and the phase with them. Run B (below) holds the code from the start, so its first 24
   cycles show the start alone: +1.7, +1.9, +2.6, +3.0, +3.0, +2.9, +2.5, +1.8, +1.4, +1.2, +1.1,
   +1.1, +0.8, +0.4, +0.2 ps, then within 0.45 ps of its target. The mean over cycles 8 to 11 (A's
   target) lies 1.38 ps above B's settled lock. A's first 11 phases are B's first 11 less 1.382 ps,
   to within 0.001 ps.
2. SLOW's medium gear. It walked the code 0.125 LSB down in 12 cycles, toward a detector zero some
   7 ps away. The DAC's driven sequence before the loss was still B's, all but the last cycle, so
   the walk acted only after the return. There the final gear held the walked code (a 91 in 2
   cycles of 7, against B's 1 in 6), whose lock point lies 1.1 ps lower: 0.125 LSB at 780 kHz an
   LSB is -0.39 ps of drift a cycle, and the pull's slope is 0.356. The model replayed with A's
   codes gives 0.82 ps of it against its own phase before the loss.

1.38 ps and about 1 ps make the 2.4 ps. The tank does settle after the return, at the lock point
of the code it holds. The model has neither part: it starts at its lock point, and its held codes
do not walk. With the DAC frozen at the integer through the loss (91 in A, 92 in B, 84 in C, 90 in D) the model's
figure is the held-codes one at typical (23 in A and B) and 5 cycles less at slow (17 against 22). The dips every 14 cycles on f973cfe fit the same walk: from 91 + 13/256 down 0.125 LSB to
about 90.93, where the sigma-delta drives a 90 in about one cycle of 13.5. That is inferred; that
tree was not rerun and its raw data were not kept.

The mend is in the bench (8951d66; the design is untouched). The product takes a loss in LOCKED,
whose tracker runs in the final gear on a settled code, and after the return the sequencer tracks
in the final gear too. The relock run now:

- writes GAIN_MED with GAIN_SLOW's 0x50 (looprelock.LOCK_GAIN, the deck's `+gain_med` plusarg), so
  that SLOW's first cycles hold the code as LOCKED does;
- runs 24 cycles before the loss, not 12;
- gives no figure when the phase before the loss still moves: the mean before the last 4 pulses
  must lie within 0.5 ps (SETTLED_PS) of the mean before the 4 before them. A's would not: 1.47 ps;
- gives the logic around the model the same GAIN_MED write.

The definition is as before: 3 ps about the mean phase before the last 4 pulses before the loss.

- Run B, typical, tree of 8951d66: 18 min 23 s wall, 1229 s CPU, the deck 878 s (92 reference
  cycles). The same presets and return. The code 91.832 before the loss (91.828 at the end), bb = 1
  throughout (div 6.1 to 6.5 ps ahead of refd before the loss and after the return). Before the
  loss: drift -0.33 ps, spread 0.21 ps. The first returning pulse met -231.48 ps (the model
  -231.03). Printed: relock_transistor_cycles 23 (the last 8 within 0.24 ps), relock_model_cycles
  23, relock_model_frozen_cycles 23 (the DAC frozen at 92), relock_logic_model_cycles 22. The last
  35 returning phases lie within -0.27 to +0.24 ps; the model replayed with the same codes within
  -0.16 to +0.43 ps.
- Run C, slow, tree of 8951d66: 17 min 10 s wall, 1152 s CPU, the deck 812 s. Presets bank 27,
  DAC 84 + 131/256 (checks 1.99961 GHz at 84, 2.00037 GHz at 85), trim 17, pol 1; back 305.5 ps
  later; the kick for 17 pulses. Before the loss: drift -0.08 ps, spread 0.09 ps, div 7.8 ps
  ahead of refd. Printed: relock_transistor_cycles 18 (the last 8 within 0.08 ps),
  relock_model_cycles 22, relock_model_frozen_cycles 17 (the DAC frozen at 84),
  relock_logic_model_cycles 17.
- Run D, fast, tree of 8951d66: 20 min 40 s wall, 1367 s CPU, the deck 980 s. Presets bank 36,
  DAC 89 + 161/256 (checks 1.99739 GHz at 86, 1.99954 GHz at 89, 2.00027 GHz at 90), trim 12, pol 1;
  back 292 ps later; the kick for 17 pulses. Before the loss: drift -0.30 ps, spread 0.23 ps, div
  2.2 ps ahead of refd. Printed: relock_transistor_cycles 22 (the last 8 within 0.24 ps),
  relock_model_cycles 22, relock_model_frozen_cycles 22 (the DAC frozen at 90),
  relock_logic_model_cycles 22. From cycle 30 on the transistors stay within 0.31 ps of the phase
  before the loss.

Also found, not worked on: on transistors the tank at the preset code sits ahead of the detector's
zero at the calibration's trim. div leads refd by 6.3 / 7.8 / 2.2 ps at typical / slow / fast, with
bb = 1 in every cycle before the loss. The model's calibration puts its own tracker -2.99 / +1.32 /
+2.32 ps from the zero-pull point (z0 -3.01 / +6.10 / -7.83 ps at trim 16). So SLOW's tracker on transistors walks
toward a zero that the model places elsewhere. On transistors ZCAL, which this deck does not run,
would set the trim; the relock figure does not depend on it.

## On the drawn inj_pair (tree of a3f8246)

`python3 benches/model.py --loop-relock --corner C` (`make loop-relock CORNER=C`) outside signoff on
the tree of a3f8246: bank_inj and inj_pair extracted (inj_pair with XK1 16u / 32u and the tail 144u),
the other cells schematic; the run starts from the model's calibration, preset codes and a chosen
returning phase (the worst of the held-codes grid at the deck's codes), as described above. Typical
and slow ran side by side.

| corner | presets (DAC, the run's own calibration) | returning phase | relock_transistor_cycles | relock_model_cycles | relock_model_frozen_cycles | relock_logic_model_cycles | before the loss: drift / spread | the last 8 within | wall / CPU |
|---|---|---|---|---|---|---|---|---|---|
| typical | 93 + 27/256 (1.9999991 GHz) | 267 ps | 23 | 23 | 23 | 23 | +0.27 / 0.52 ps | 0.58 ps | 14 min 44 s / 1009 s |
| slow | 80 + 188/256 (2.0000008 GHz) | 301 ps | 15 | 22 | 18 | 18 | -0.24 / 0.21 ps | 0.30 ps | 13 min 47 s / 950 s |

Both runs read a relock to the definition (3 ps about the mean phase before the last 4 pulses
before the loss, the phase settled before it within the 0.5 ps check). At typical the transistors,
the model with the codes held and the logic around the model agree at 23 cycles. At slow the
transistors come back in 15, the model with the DAC frozen as the deck's logic froze it and the
logic around the model in 18, the model with the codes held in 22: the first returning pulse met
the tank 9.6 ps (modulo the tank period) from where the model put it, nearer the kick's zero.
These are single returns; the relock row is the model bench's worst over the grid (23 cycles at
slow on this cell: notes/inj-pair-layout.md, attempt 5).
