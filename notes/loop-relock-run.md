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
  over the switch's slope 0.37), not 3. signoff/pending, relock-transistor-offset.
