# The closed loop on transistors (the loop bench: benches/model.py --loop)

The loop bench is the model bench's script continued (signoff's bench `loop`, a command bench with
every leaf block in cell). At one corner it

1. measures the model's parameters at the corner itself (onilck/params.py), in its own run folder:
   benches share no results and keep no cache, so the loop bench repeats the model bench's
   parameter decks (without the noise decks, which only the model bench's jitter needs; its
   calibration runs without the tank's phase walk, walk_s = 0);
2. runs the logic around the model from cold start (onilck/closedloop.py: onilck_ctrl in Icarus
   through cocotb): bank search, pull-in with its polarity test, divider alignment, the
   detector-zero calibration and drift tracking; what it reaches (the bank, the DAC with its
   fraction, refd's trim, the polarity select pol, and the stable zero of the pull curve the model
   locked at: benches/model.py lock_phase) is the transistor run's start: the deck runs at those
   codes (loopdeck.Codes, pol as Codes.pol) about that zero (looprun.run's zero_s);
3. calibrates the law's scale once more at those codes with one transient of the tank
   (onilck/tank.py's deck at the loop deck's 5 ps steps, started near its steady state: an 8 ns
   start run gives the tail's level and vtune's rise, and the 58 ns check then measures cycles 20
   to 110; notes/loop-check-start.md) and sets the DAC's fraction where drift tracking settles in
   the model (the detector's zero on the pull curve, about that stable zero): onilck/looprun.py;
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
   crossing, carried on at the check's frequency); the bench reports the start as the run met it,
   start_from_lock_ps (the first pulse's injection offset from the settled one;
   notes/loop-start-error.md);
5. runs the whole transistor loop deck (onilck/loopdeck.py; circuits/onilck.sp with every analog
   block, bank_inj as its extracted netlist under signoff) with onilck_ctrl itself acting through
   d_cosim, started in drift tracking from the presets (pol among them: the wrapper writes it into
   the POL register, which track_start takes; the select is not held); the divider starts in its
   reset state and the logic releases it at the first reference edge, the analog at the next (the
   alignment), so there is no reference shift and no probe run;
6. prints wander_ps, spur_dbc, period_pp_ps (the spread of clk_out's periods between its rising
   vdd/2 crossings) and power_mw over the last 16 reference cycles; over the same cycles the tank's
   device stress, oxide_max_v (the largest voltage across a thin-oxide device of the tank: the switch, osc_core's
   pair, the varactor and each bank bit's switch, loopdeck.OXIDE_PAIRS) and junction_fwd_v (the
   largest forward bias of the switch's p+ junctions against its well nw, of the well against the
   substrate and of the bank switches' n+ junctions, loopdeck.JUNCTION_PAIRS), both also over the
   whole run after the first reference edge on stderr; agree_pct, the model run from the same first
   phase error with the DAC codes the logic drove, against the transistors' phase response from the
   first pulse on, the transistors' phase read before each pulse as the pull scan reads it
   (loopdeck.delays_before_pulses: the tank's rising differential zero crossings 4 to 1 tank
   periods before each pulse, params.WINDOW, carried on to the pulse's period at the tank's period,
   their mean less the pulse's reference edge; the crossing under a pulse, which the switch moves
   by more than the net shift it leaves, is not read: notes/loop-agreement-phase-window.md); and
   inj_offset_ps (the mean injection phase offset of the last 16 pulses against the zero-pull point
   of the stable zero the run locks at: how far the pulses land from where the free-running
   frequency is 16 f_ref).

## The deck
- Supply: one ideal source at the corner's vdd; its current is the power figure.
- Reference: a 125 MHz PULSE with 100 ps edges behind a kit rppd of about 50 ohm.
- Load: 0.5 pF of cap_cmim on clk_out.
- Logic: rtl/onilck_ctrl.sv wrapped by benches/cosim/loop_logic.sv (which writes the presets through
  the register port at reset and starts drift tracking), compiled for Icarus; adc_bridge in
  (threshold vdd/2, 10 ps), dac_bridge out (0 to vdd, 20 ps edges); d_cosim's output delay 200 ps
  (about the kit's flip-flop's clock-to-output). d_cosim's outputs are unknown until the deck's
  first input event (rst_n high at 1 ps); each output bridge holds its bit's preset level until
  then (out_undef), so the operating point already sees the preset codes, and the wrapper shows the
  presets from that event until the first reference edge. Every output bit of the logic (the DAC
  bits, the bank bits, the trim bits, inj_en, div_rst and pol) reaches the analog through an rppd of
  about 500 ohm (w = 1u, l = 2u), about a standard cell's output resistance; bank5..bank0 drive
  only bank_inj's own first inverters, which drive the switches' gates
  (notes/loop-bank-gate-drive.md).
- Preset voltages (loopdeck.start_ic): the tank 50 mV apart at the operating point (it starts at a
  zero crossing with about its steady amplitude), the bank's plates where the preset code holds
  them, vtune at its settled value under the tank's swing (the DAC's DC output at the run's code,
  whole and fraction, plus the shift that the swing gives at the check's code: the check's mean
  vtune over its last 40 % against the DC output there; notes/loop-vtune-preset.md), the divider in
  its reset state, pulse_gen's latches holding the reset and inj_en = 0 (the first edge gives no
  pulse). pol's bridge holds its preset like the other outputs.
- trap, 5 ps steps at most (100 a 2 GHz cycle), the step of the model's pull runs; ngspice takes
  shorter steps at the pulses and the logic's edges. About 22 s of one core a reference cycle at
  typical on a loaded machine (about 37 s at 2.5 ps; both from runs on bank_inj's schematic with the
  current injection, the NMOS pair over the pulsed tail; not recorded with the switch).

## Figures

The present design's loop figures (the switch XSW 40u, div2_tspc's polarity select, the logic's
polarity tests) are the sign-off run's: README, Results. The table there now holds the sign-off run
of commit 4c123a5, whose design had the current injection (the NMOS pair over the pulsed 112u
tail); the sign-off run on this design replaces it. The switch's first loop runs, each `signoff sim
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
