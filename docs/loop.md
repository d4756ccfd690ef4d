# The closed loop on transistors (the loop bench: benches/model.py --loop)

The loop bench is the model bench's script continued (signoff's bench `loop`, a command bench with
every leaf block in cell). At one corner it

1. measures the model's parameters at the corner itself (onilck/params.py), in its own run folder:
   benches share no results and keep no cache, so the loop bench repeats the model bench's
   parameter decks (without the noise decks, which only the model bench's jitter needs; its
   calibration runs without the tank's phase walk, walk_s = 0);
2. runs the logic around the model from cold start (onilck/closedloop.py: onilck_ctrl in Icarus
   through cocotb): bank search, pull-in with its polarity test, divider alignment, the
   detector-zero calibration and drift tracking; of what it reaches, the bank, refd's trim, the
   polarity select pol and the stable zero of the pull curve the model locked at
   (benches/model.py lock_phase) are the transistor run's start: the deck runs at those codes
   (loopdeck.Codes, pol as Codes.pol) about that zero (looprun.run's zero_s). The model's DAC is
   not taken (step 3);
3. sets the preset's DAC where the product's calibration would leave the transistors: the zero
   calibration's DAC loop (ZCAL, rtl/zero_cal.sv) settles where the pulses gain no phase on the
   reference when skipped, that is where the tank's free-running frequency is 16 f_ref, so the
   preset is the code, whole and fraction (DAC and DAC_FRAC, 1/256 LSB), at which the transistors'
   own tank runs at 16 f_ref at the corner (onilck/looprun.py, step 1 of its docstring). Transients
   of the tank (onilck/tank.py's deck at the loop deck's 5 ps steps, started near their steady
   state: an 8 ns start run at the calibration's code gives the tail's level and vtune's rise, and
   each 58 ns check then measures cycles 20 to 110; notes/loop-check-start.md) measure f_tank at the
   calibration's code; the law, scaled there, estimates the code of 16 f_ref; and checks at the two
   whole codes either side of that estimate bracket it (the calibration's code is not run again when
   it is one of them; at most four more checks). The fraction is read on the line between the two
   (the logic's sigma-delta dithers the DAC between them, and the tank's mean frequency follows the
   mean code over one LSB), and preset_df_ppm is that line's frequency at the preset codes less 16
   f_ref, relative: the preset's residual, half of 1/256 LSB at most plus the checks' resolution
   (ngspice's .meas prints 6 digits: 5 ppm, 0.013 LSB at typical). The law is scaled once more to
   that frequency at the preset code for the model's runs (the start's side, the run's length, the
   comparison). Why this and not the others: the former preset, the DAC where the model's drift
   tracking settles (the detector's zero on the model's pull curve, loop: dac_model_tracker on
   stderr), carries the model's error of the detector's zero into the transistors' frequency: at
   slow in the sign-off run of 89f5975 it left the pulses 15.78 ps from the zero-pull point
   (inj_offset_ps), a drift of about 4.3 ps a reference cycle at the pull's slope of 0.274 there
   (540 ppm of frequency, about 1.7 LSB at the 630 kHz a code measured at slow below, where the
   model's tracker code lies 1.56 LSB below the transistors' 16 f_ref), so the tank's edges walked
   about 0.27 ps a tank cycle between pulses and the pulse put them back, which sets the spur and
   the period figures; the law's estimate from the one check (loop: dac_law_estimate) rests on the
   model's law and leaves the residual unmeasured (in the runs below 93.884 against the checks'
   93.883 at typical, the law's gain 0.3 % below the measured one, but 107.43 against 108.06 at
   slow, where the law's gain was a third low: its varactor table is linear between codes 94, 108
   and 127), for the cost of one to three more checks; ZCAL itself on transistors takes 355 to 435
   reference cycles at the model's corners (docs/datasheet.md, the sign-off run of 89f5975's
   cold-start table), hours of one core in this deck. The cost: one more 58 ns check when the
   estimate lands next to the calibration's code (more when not, at most four), each with the DAC's
   two operating points, counted on stderr (loop: preset_checks: the checks and their operating
   points took 75.9 core-seconds in the typical run below with one added check, 167.2 at slow with
   three);
4. places the reference's first edge so that the first pulse meets the tank 100 ps from that lock
   point (looprun.ERROR_S, inside the quarter tank period within which the switch pulls the tank
   back to the zero it started from), on the side from which the model settles sooner, of the
   sides from which it comes back to the zero it left (looprun.settle_cycles; the bench stops with
   an error when neither does). The switch's curve is not symmetric about its stable zero: a start
   100 ps on the near side lay within some 15 ps of the unstable zero there at slow, where the time
   to leave grows without bound, and the comparison read where the model puts that zero rather than
   the loop's pull-in (notes/loop-agreement-phase-window.md, "The start's side"). The run's length
   comes from the model: one cycle, the cycles it takes from there to within 0.5 ps, plus 1
   (looprun.MARGIN), plus the 16 of the figures, at most 60. The first pulse is the second
   reference edge's: pulse_gen's inj_en flip-flop starts at 0, so the first edge, which comes while
   the tank is still settling from its start, gives none. The tank's phase comes from a start run,
   the loop deck's first 4 ns from the same presets with no reference edge (its last rising
   crossing, carried on at the preset's frequency, step 3); the bench reports the start as the run
   met it, start_from_lock_ps (the first pulse's injection offset from the settled one;
   notes/loop-start-error.md);
5. runs the whole transistor loop deck (onilck/loopdeck.py; circuits/onilck.sp with every analog
   block, bank_inj as its extracted netlist under signoff and outside it) with onilck_ctrl itself
   acting through d_cosim. The run starts in SLOW (drift tracking, GAIN_MED for its first 256
   cycles) from the preset codes through CTRL.track_start: the wrapper (benches/cosim/loop_logic.sv)
   writes BANK, DAC, DAC_FRAC, ZTRIM and POL through the register port at reset and then
   track_start; pol is not held. The bank search, the pull-in, the polarity tests and the
   zero calibration do not run on transistors: the preset stands in for where they leave the
   product (the bank, trim and pol of the model's calibration, the DAC at the transistors' 16
   f_ref). The divider starts in its reset state and the logic releases it at the first reference
   edge, the analog at the next (the alignment), so there is no reference shift and no probe run;
6. prints, over the last 16 reference cycles (from the 17th-last rising reference edge, 16 reference
   periods on): wander_ps, spur_dbc, period_pp_ps (the spread of clk_out's periods between its
   rising vdd/2 crossings), fall_period_pp_ps (the same between its falling vdd/2 crossings: the
   edge that the pulses move at the pol = 1 zero; printed, no row reads it), duty_dev_pct (for each
   clk_out period between successive rising vdd/2 crossings in that window, |100 (falling crossing -
   rising crossing) / period - 50|, the largest: the duty_locked row, meas.duty_dev_pct), power_mw
   and preset_df_ppm (step 3); the tank's device stress, oxide_max_v (the largest voltage across a
   thin-oxide device of the tank: the switch XSW's gate to its drain, source and well nw and its
   drain to source, the well ties XWp/XWn's gates and drains to nw, the driver XDIp/XDIn, osc_core's
   pair, the varactor and each bank bit's switch, loopdeck.OXIDE_PAIRS) and junction_fwd_v (the
   largest forward bias of the switch's and the ties' p+ junctions against nw, of the well against
   the substrate, of the driver's output injb, XDIn's n+ drain in the substrate and XDIp's p+ drain
   in its well nw, and of the bank switches' n+ junctions, loopdeck.JUNCTION_PAIRS), each also
   over the whole run from t = 0, the start from the presets and the pull-in included
   (oxide_max_run_v, junction_fwd_run_v), each of the four with a comment line on stderr that names
   the devices, the node pair and the time of its worst; the node names (injb, nw, the plates ak, bk
   and the gates gk) are nets of bank_inj's schematic and of its extracted netlist alike
   (build/layout/bank_inj_merged.spice), where only the devices' names are Magic's (the kit's
   voltage ratings were not read: its process specification, libs.doc, could not be read as text);
   agree_pct, the model run from the same first phase error with the DAC codes the logic drove,
   against the transistors' phase response from the first pulse on, the transistors' phase read
   before each pulse as the pull scan reads it (loopdeck.delays_before_pulses: the tank's rising
   differential zero crossings 4 to 1 tank periods before each pulse, params.WINDOW, carried on to
   the pulse's period at the tank's period, their mean less the pulse's reference edge; the crossing
   under a pulse, which the switch moves by more than the net shift it leaves, is not read:
   notes/loop-agreement-phase-window.md); inj_offset_ps (the mean injection phase offset of the last
   16 pulses against the zero-pull point of the stable zero the run locks at: how far the pulses
   land from where the free-running frequency is 16 f_ref); div_refd_ps (the locked div edge less
   the refd edge that samples it, div's and refd's rising vdd/2 crossings, each refd edge of the 16
   cycles paired with the div edge nearest it, their mean; positive when div comes later: near 0
   when the divider's release took the detector's slot, about 500 ps off when it took a counted
   edge next to it; printed, no row reads it; loopdeck.div_refd, with the peak to peak on stderr as
   div_refd_pp_ps; docs/timing.md, "The divider's reset", has the margin in lock from it); and
   model_inj_offset_ps (below).

## The injection phase offset of the calibrated product

The product's injection phase offset is the model's: the logic around the model (onilck_ctrl in
Icarus through cocotb) runs the whole calibration from cold start, ZCAL included, and then drift
tracking; the cold start's offset_mean_ps is the mean of the pulses' phase against the zero-pull
point of the zero it locks at over the 3000 cycles after lock (onilck/closedloop.py). The loop
bench prints its own calibration's as model_inj_offset_ps (walk_s = 0); the model bench's, with
the tank's phase walk, is in its cold-start record: in the sign-off run of 89f5975 it was -2.41 /
-3.69 / -1.65 ps at typical / slow / fast (docs/datasheet.md, the cold-start table, read from
that run's coldstart traces). The transistors' inj_offset_ps is not that figure: the transistor
run starts in SLOW from the preset, and over its few tens of cycles it reads the preset's residual
(preset_df_ppm) and what the tracker moved from it, not where SLOW settles with the trim that
ZCAL chose. In the sign-off run of e645b61 (`.ci/run`, this design) model_inj_offset_ps is -2.42 /
-2.29 / -0.53 ps at typical / slow / fast, and the transistors' inj_offset_ps from the preset
-0.60 / -2.93 / -0.45 ps (the runs on 464aac4 below: +0.91 / -3.62 and +1.27 / -2.44 at typical /
slow).

## The deck
- Supply: one ideal source at the corner's vdd; its current is the power figure.
- Reference: a 125 MHz PULSE with 100 ps edges behind a kit rppd of about 50 ohm.
- Load: 0.5 pF of cap_cmim on clk_out.
- Logic: rtl/onilck_ctrl.sv wrapped by benches/cosim/loop_logic.sv (which writes the presets through
  the register port at reset and starts drift tracking), compiled for Icarus; adc_bridge in
  (threshold vdd/2, 10 ps), dac_bridge out (0 to vdd, 20 ps edges); d_cosim's output delay 200 ps
  (about the kit's flip-flop's clock-to-output). d_cosim's outputs are unknown until the deck's
  first input event (rst_n high at 1 ps); each output bridge is given its bit's preset level for
  then (out_undef), and the wrapper shows the presets from that event until the first reference
  edge. The operating point does not see those levels, though: every output reads 0 V until the
  first event's outputs arrive, 0.224 ns into the run, and the on bank bits' gates follow through
  bank_inj's inverters within 1 ns (notes/loop-start-bank-gates.md). Every output bit of the
  logic (the DAC bits, the bank bits, the trim bits, inj_en, div_rst and pol) reaches the analog
  through an rppd of about 500 ohm (w = 1u, l = 2u), about a standard cell's output resistance;
  bank5..bank0 drive only bank_inj's own first inverters, which drive the switches' gates
  (notes/loop-bank-gate-drive.md).
- Preset voltages (loopdeck.start_ic): the tank 50 mV apart at the operating point (it starts at a
  zero crossing with about its steady amplitude), the bank's plates where the preset code holds
  them, vtune at its settled value under the tank's swing (the DAC's DC output at the run's code,
  whole and fraction, plus the shift that the swing gives at the preset's whole code: that code's
  check's mean vtune over its last 40 % against the DC output there; notes/loop-vtune-preset.md),
  the divider in its reset state, pulse_gen's latches holding the reset and inj_en = 0 (the first
  edge gives no pulse). pol's bridge is given its preset like the other outputs.
- trap, 5 ps steps at most (100 a 2 GHz cycle), the step of the model's pull runs; ngspice takes
  shorter steps at the pulses and the logic's edges. About 22 s of one core a reference cycle at
  typical on a loaded machine (about 37 s at 2.5 ps; both from runs on bank_inj's schematic with the
  current injection, the NMOS pair over the pulsed tail; not recorded with the switch).

## Figures

`build/venv/bin/python benches/model.py --loop --corner typical` outside signoff on the tree of
commit 464aac4 (this bench: the DAC preset at the transistors' 16 f_ref, the new figures; every
analog block as transistors, bank_inj's extracted netlist, the other blocks schematics; 15 min 5 s
wall, 16.5 core-minutes): the model's calibration bank 34, DAC 93.80, trim 6, pol 1 (the zero at
-250 ps); the checks 1.99931 GHz at DAC 93 and 2.00009 GHz at 94, the preset DAC 93 + 226/256
(93.883; the model's tracker would have settled at 94.000), preset_df_ppm -0.70; a 31-cycle run
from 100 ps below the lock point. Printed: wander_ps 1.497, spur_dbc -48.60, period_pp_ps 1.973,
fall_period_pp_ps 7.529, duty_dev_pct 0.586, power_mw 10.20, oxide_max_v 1.558 (bank bit 4's
switch XS4, plate a4 to gate g4), junction_fwd_v 0.0966 (bank bit 5's switch XS5, plate b5 below
vss), oxide_max_run_v 1.571 (XS4, b4 to g4, at 5.96 ns), junction_fwd_run_v 0.381 (XS5, plate a5
below vss at 0.49 ns: the deck's start, notes/loop-start-bank-gates.md), agree_pct 10.46,
inj_offset_ps +1.27, model_inj_offset_ps +0.91. From the same run's raw file (the bench's own
reductions, loopdeck.worst_pair, run by hand): over the run after the first reference edge the
largest forward bias is 0.150 V (XSW's drain p+ to nw at 9.18 ns), as the former figure's window
read it; XSW's gate to its well reaches 1.542 V (9.24 ns; 1.394 V locked), the ties' gates and
drains to nw 0.765 V, and XDIn's drain junction 0.061 V forward (0.059 V locked). The falling
edges spread four times as much as the rising ones at this pol = 1 zero, where the pulse sits on
clk_out's falling edge; their duty stays within 0.6 % of 50 %.

The same at slow (`... --corner slow`, the same tree; 16 min 47 s wall, 18.1 core-minutes): the
model's calibration bank 30, DAC 109.35, trim 10, pol 1 (the zero at -250 ps), the codes the README
gives for the sign-off run of 89f5975; the checks 1.99933 / 1.99996 / 2.00059 / 2.00121 GHz at DAC
107 / 108 / 109 / 110, the preset DAC 108 + 16/256 (108.063; the model's tracker would have settled
at 106.50, 1.56 LSB below, about 490 ppm), preset_df_ppm -0.31; a 35-cycle run. Printed: wander_ps
1.511, spur_dbc -50.00, period_pp_ps 3.537, fall_period_pp_ps 9.464, duty_dev_pct 0.979, power_mw
9.00, oxide_max_v 1.480 (bank bit 5's switch XS5, a5 to g5), junction_fwd_v 0.0952 (XDIp's p+ drain,
injb above vdd), oxide_max_run_v 1.494 (XS5, b5 to g5, at 6.51 ns), junction_fwd_run_v 0.349 (bank
bit 4's plate b4 below vss at 0.29 ns, the deck's start), agree_pct 1.96, inj_offset_ps -2.44,
model_inj_offset_ps -3.62. From the raw file as above: 0.136 V forward after the first reference
edge (XSW's drain p+ to nw, 9.23 ns); XSW's gate to its well 1.468 V (1.347 V locked), the ties
0.755 V, XDIn's drain 0.062 V forward. Against the sign-off run of 89f5975 at slow (the same design:
since then only bank_inj's header comments changed; the same codes, the preset DAC at the model's
tracker, under signoff): wander 1.80, spur -44.4 dBc, period_pp 4.22 ps, agreement 5.00 %, injection
phase offset -15.78 ps (notes/loop-dac-preset.md).


The sign-off run of commit e645b61 (`.ci/run` on a fresh clone: the zero choice, the search's new
decision, this bench; transistors, bank_inj extracted) at typical / slow / fast: the model's
calibration at bank 34, DAC 93.41, trim 7 / bank 29, DAC 89.87, trim 10 / bank 38, DAC 78.90, trim
4, pol 1 at each; the preset DAC 93 + 226/256, 90 + 235/256, 81 + 80/256 (2, 2 and 3 check
transients, 72.8 / 63.3 / 130.0 core-seconds), preset_df_ppm -0.70 / -0.35 / +0.31; wander_ps
2.18 / 2.46 / 1.51, spur_dbc -53.19 / -54.68 / -65.44, period_pp_ps 1.387 / 2.718 / 0.654,
fall_period_pp_ps 7.59 / 9.47 / 6.47, duty_dev_pct 0.584 / 0.979 / 0.437, power_mw 10.21 / 9.02 /
12.23, oxide_max_v 1.558 / 1.495 / 1.650, junction_fwd_v 0.097 / 0.101 / 0.088, oxide_max_run_v
1.571 / 1.509 / 1.663, junction_fwd_run_v 0.381 / 0.357 / 0.362 (the deck's start), agree_pct
9.29 / 7.43 / 7.81.

The sign-off run of commit 89f5975 is of the bench before this change: its
transistor loop started at the DAC where the model's drift tracking settles, and its stress
figures left out XSW's gate to nw, the ties' gates to nw and the driver, and read the whole run
from the first reference edge. The switch's first loop runs, each `signoff sim
signoff/onilck.toml loop --corner C` on a tree named there with the bench as it stood on that tree,
are in notes/loop-spur-attempts.md ("The switch in the product": typical, the switch at 42u) and
notes/loop-period-error.md (period_pp_ps at the three corners, and three attempts on it), with the
agreement's runs in notes/loop-agreement-phase-window.md and the switch's trial runs in
notes/switch-injection-trial.md. Each of those runs is of a tree before the present one: the
switch at 42u or a width or pulse tried there, the loop bench before its present start side (commit
a3d05c1), or the logic before PULLIN's polarity test (commit 16cdd9d).

## Figures of the current injection (before the switch)

`signoff sim signoff/onilck.toml loop --corner typical` on the tree of commit 1669aa7 (bank_inj
extracted with the NMOS pair over the 112u pulsed tail, the other blocks schematics with estimated
wire loads; the devices of commit e555f08; the bench of then: the start 120 ps on the side from
which the model pulled in more slowly, the transistors' phase read at the first clk_out rising edge
after each reference edge, the injection phase offset against the one zero-pull point): the
calibration's codes bank 32, DAC 94.24, trim 15; wander 1.21 ps, spur -34.0 dBc (the limit is -40:
unmet), power 10.84 mW, agreement 10.4 % (the model against the transistors), injection phase
offset +0.06 ps. The sign-off run of commit 4c123a5 (README, Results) is of the same injection at
the three corners; the sign-off run of 6821533 had bank_inj's schematic.

## The relock run (benches/model.py --loop-relock)

One transistor loop deck from held codes at a far returning phase, whose relock is printed beside
the model's for the same return; outside CI and sign-off, run once at a corner (`make loop-relock`,
typical by default; onilck/looprelock.py):

- The model bench's part as the loop bench runs it (its Params at the corner, the kick's pull
  scans too, the model's calibration from cold start), then the loop bench's own presets (looprun.prepare: the check
  transients for the DAC preset, the preset voltages, the start run) and the reference's first
  edge placed so that the first pulse meets the tank at the lock point (no start error). The logic
  starts in SLOW by CTRL.track_start with the calibration flags set and GAIN_MED written with
  GAIN_SLOW's value (looprelock.LOCK_GAIN): its tracker holds the code before the loss as
  LOCKED's final gear does, where the product takes a loss, and after the return the sequencer
  tracks in the final gear anyway. With SLOW's medium gear the code walked toward the detector's
  zero before the loss and was held after it, and the phase before the loss was no lock
  (notes/loop-relock-run.md, "The 3 ps after the return, traced").
- The reference is a PWL (loopdeck.ref_pwl): 24 cycles (the tank's swing, its switch's well
  and its phase settle from the deck's start over some 15), then 8 edges left out (held low; ref_loss
  raises ref_lost after LOSS_N = 4 div cycles without a change, which its three div flops see 2 to
  3 div cycles after the last edge), then the edges again `phase` later than the old ones would
  have come, for 30 cycles or more (the model's relock there plus 12, at most 60; `--after-cycles
  N` sets it). The logic selects the kick from the loss's detection and holds pulse_gen's switch
  off and its kick on (inj_hold) until the sequencer takes the loss, so the kick pulls from the
  first returning edge; then RELOCK (the kick's pulses), ALIGN, POL and SLOW (the switch's).
- The phase: the worst returning phase at the same zero of relock.held_grid at the deck's own
  codes (the bank, the preset code and fraction, the law scaled to the transistors' frequency
  there, the 8-cycle loss), with the kick's returning pulses where the logic around the model gives
  them for this return (closedloop's sequence scenario from the same presets and GAIN_MED, the
  loss in SLOW); or `--phase-ps`.
- The transistors' relock: the tank's phase before each pulse as the loop bench reads it
  (loopdeck.delays_before_pulses), the pulses of both injections (v(xtop.inj) and v(xtop.kick),
  one a reference cycle), against the mean phase before the last 4 pulses before the loss,
  relock.measure over the returning cycles with a tail of 8 (the definition's 32 would need a run
  twice as long). That phase must be a lock: the mean before the 4 pulses ahead of them within
  0.5 ps of it (looprelock.SETTLED_PS), else the run gives no relock_transistor_cycles and exits
  non-zero.
- The trace (onilck/looptrace.py): one row a reference cycle, in loop_relock_trace.tsv in the run
  folder and as `loop_relock_trace:` lines on stderr: the tank's phase before the pulse against
  the phase before the loss, the model given the run's pulses and DAC codes (replayed from the
  lock point) and the held-codes model, the logic's state, tracker code, gear and decision (the
  cosim wrapper's trace line at each reference fall), the DAC, vtune, the trim, pol, div_rst,
  inj_hold and div's edge against refd; its summary (trace_summary) beside the figures.
- The model's: relock.held_phase (held_grid's loop at one phase) with the returning pulses as the
  transistors got them, the codes held through the loss (relock_model_cycles) or the DAC at the
  integer code that the deck's logic froze with the reference clock (relock_model_frozen_cycles),
  each also over the transistors' window and tail (..._window_cycles); and the logic around the
  model at the same phase (relock_logic_model_cycles).

It prints relock_transistor_cycles, the model's figures and the phase each first returning pulse
met (relock_*_e_return_ps, against the phase before the loss); the phases a cycle, the kick's
pulses and the codes go to stderr, and everything to loop_relock.json in the run folder
(build/run/CORNER-relock/ outside signoff). A transistor run not back within 3 ps for its last 8
cycles gives no relock_transistor_cycles and exits non-zero. `--codes BANK,DAC,POL[,ZTRIM]` starts
from given codes instead of the model's calibration, for a circuit on which the model's cold start
does not lock; its figures are then not the bench's. The run on the work-in-progress kick is in
the note "The loop bench's relock run: its first run, on the work-in-progress kick".

The runs on this design, `python3 benches/model.py --loop-relock --corner C --after-cycles 60`
outside signoff on the tree of 8951d66 (transistors: bank_inj extracted, every other cell
schematic, inj_pair's with its estimated wire loads; the model's parameters measured in the same
run; 18 min 23 s wall and 1229 s of CPU at typical, 17 min 10 s and 1152 s at slow, 20 min 40 s
and 1367 s at fast):

- typical: from bank 32, DAC 91 + 213/256 (the transistors' own 16 f_ref), trim 16, pol 1, a loss
  of 8 cycles and a return 269 ps later (the grid's worst at the deck's codes). The phase before
  the loss moved 0.33 ps between the last two 4-pulse means (settled). The transistors took the kick
  from the first returning edge for 17 pulses, as the logic around the model gives them, and then
  the switch's.
- slow: from bank 27, DAC 84 + 131/256, trim 17, pol 1, back 305.5 ps later, the kick for 17 pulses,
  the phase before the loss settled to 0.08 ps.
- fast: from bank 36, DAC 89 + 161/256, trim 12, pol 1, back 292 ps later, the kick for 17 pulses,
  the phase before the loss settled to 0.30 ps.

The phase a cycle against the phase before the loss (ps), transistors / the model with the codes held:

| returning pulse | 0 | 3 | 6 | 9 | 12 | 16 (last kick) | 17 (first switch) | 20 | 25 | 30 | 40 | 59 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical, transistors | -231.5 | 132.0 | 42.2 | -8.9 | -27.3 | -32.4 | -32.7 | -8.2 | -0.8 | 0.0 | -0.1 | 0.1 |
| typical, model | -231.0 | -207.7 | -61.7 | -34.9 | -32.8 | -32.5 | -32.5 | -7.4 | -0.9 | -0.1 | 0.0 | 0.0 |
| slow, transistors | -200.9 | 215.7 | 112.7 | 53.1 | 18.0 | -1.4 | -3.7 | -0.9 | 0.1 | 0.0 | -0.1 | 0.0 |
| slow, model | -194.5 | -205.1 | -254.6 | -363.9 | -431.1 | -480.1 | -487.0 | -495.6 | -499.3 | -499.9 | 0.0 | 0.0 |
| fast, transistors | -208.6 | -110.9 | -34.4 | -28.1 | -27.4 | -27.8 | -27.7 | -6.0 | -0.7 | -0.1 | -0.2 | -0.2 |
| fast, model | -208.0 | -194.9 | -70.2 | -30.1 | -26.3 | -25.5 | -25.5 | -5.5 | -0.6 | -0.1 | 0.0 | 0.0 |

(the phase before each pulse; -500 ps is the next tank period's 0, where the phases wrap. At
typical the transistors' kick carries the tank down through the period to the kick's zero, some 32
ps below the switch's, while the model's takes it up to the same zero, both there by about pulse
12; at slow both go down, the transistors' faster: within 3 ps for good from pulse 18, the model's
from pulse 22.)
Printed: relock_transistor_cycles 23 / 18 / 22 at typical / slow / fast (the last 8 cycles within
0.24 / 0.08 / 0.24 ps), relock_model_cycles 23 / 22 / 22, relock_model_frozen_cycles 23 / 17 / 22
(the DAC frozen at 92 / 84 / 90), relock_logic_model_cycles 22 / 17 / 22. From cycle 30 on the
transistors stay within 0.31 ps of the phase before the loss. The model given the run's pulses and DAC codes stays within 0.45 ps. The run
on f973cfe with SLOW's medium gear and 12 cycles before the loss stayed 2.6 to 3.4 ps off; its
cause and the trace are in notes/loop-relock-run.md ("The 3 ps after the return, traced").

On the drawn inj_pair (`make loop-relock CORNER=C`, i.e. `python3 benches/model.py --loop-relock
--corner C`, outside signoff on the tree of a3f8246: bank_inj and inj_pair extracted, the other
cells schematic; from the run's own calibration and presets and the grid's worst returning phase
at the deck's codes): relock_transistor_cycles 23 at typical and 15 at slow, beside
relock_model_cycles 23 / 22, relock_model_frozen_cycles 23 / 18 and relock_logic_model_cycles
23 / 18 (14 min 44 s wall and 1009 s of CPU at typical, 13 min 47 s and 950 s at slow; the
presets, returns and settling in notes/loop-relock-run.md, "On the drawn inj_pair").
