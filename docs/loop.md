# The closed loop on transistors (the loop bench: benches/model.py --loop)

The loop bench is the model bench's script continued (signoff's bench `loop`, a command bench with
every leaf block in cell). At one corner it

1. measures the model's parameters at the corner itself (onilck/params.py), in its own run folder:
   benches share no results and keep no cache, so the loop bench repeats the model bench's
   parameter decks (without the noise decks, which only the model bench's jitter needs; its
   calibration runs without the tank's phase walk, walk_s = 0);
2. runs the logic around the model from cold start (onilck/closedloop.py: onilck_ctrl in Icarus
   through cocotb): bank search, pull-in, divider alignment, the detector-zero calibration and drift
   tracking; the codes it reaches (bank, DAC with its fraction, refd's trim) are the transistor
   run's presets;
3. calibrates the law's scale once more at those codes with one transient of the tank
   (onilck/tank.py's deck at the loop deck's 5 ps steps, started near its steady state: an 8 ns
   start run gives the tail's level and vtune's rise, and the 58 ns check then measures cycles 20
   to 110; notes/loop-check-start.md) and sets the DAC's fraction where drift tracking settles in the model (the detector's
   zero on the pull curve): onilck/looprun.py;
4. places the reference's first edge so that the first pulse meets the tank 120 ps from that lock
   point (the side on which the model pulls in more slowly), and sets the run's length from the
   model: one cycle, the cycles it takes from there to within 0.5 ps, plus 4, plus the 16 of the
   figures. The first pulse is the second reference edge's: pulse_gen's inj_en flip-flop starts at
   0, so the first edge, which comes while the tank is still settling from its start, gives none.
   The tank's phase comes from a start run, the loop deck's first 4 ns from the same presets with
   no reference edge (its last rising crossing, carried on at the check's frequency); the bench
   reports the start as the run met it, start_from_lock_ps (the first pulse's injection offset
   from the settled one; notes/loop-start-error.md);
5. runs the whole transistor loop deck (onilck/loopdeck.py; circuits/onilck.sp with every analog
   block, bank_inj as its extracted netlist under signoff) with onilck_ctrl itself acting through d_cosim, started in drift tracking from the
   presets; the divider starts in its reset state and the logic releases it at the first reference
   edge, the analog at the next (the alignment), so there is no reference shift and no probe run;
6. prints wander_ps, spur_dbc and power_mw over the last 16 reference cycles, agree_pct (the model
   run from the same first phase error with the DAC codes the logic drove, against the transistors'
   phase response from the first pulse on) and inj_offset_ps (the mean injection phase offset of the last 16 pulses against
   the model's zero-pull point: how far the pulses land from where the free-running frequency is
   16 f_ref).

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
  bits, the bank bits, the trim bits, inj_en and div_rst) reaches the analog through an rppd of
  about 500 ohm (w = 1u, l = 2u), about a standard cell's output resistance; bank5..bank0 drive
  only bank_inj's own first inverters, which drive the switches' gates
  (notes/loop-bank-gate-drive.md).
- Preset voltages (loopdeck.start_ic): the tank 50 mV apart at the operating point (it starts at a
  zero crossing with about its steady amplitude), the bank's plates where the preset code holds
  them, vtune at its settled value under the tank's swing (the DAC's DC output at the run's code,
  whole and fraction, plus the shift that the swing gives at the check's code: the check's mean
  vtune over 90 to 150 ns against the DC output there; notes/loop-vtune-preset.md), the divider in
  its reset state, pulse_gen's latches holding the reset and inj_en = 0 (the first edge gives no
  pulse).
- trap, 5 ps steps at most (100 a 2 GHz cycle), the step of the model's pull runs; ngspice takes
  shorter steps at the pulses and the logic's edges. About 22 s of one core a reference cycle at
  typical on a loaded machine (about 37 s at 2.5 ps; both from runs on bank_inj's schematic).

## Figures on the drawn bank

`signoff sim signoff/onilck.toml loop --corner typical` on the tree of commit 1669aa7 (bank_inj
extracted, the other blocks schematics with estimated wire loads; the devices of commit e555f08):
the calibration's codes bank 32, DAC 94.24, trim 15; wander 1.21 ps, spur -34.0 dBc (the limit is
-40: unmet), power 10.84 mW, agreement 10.4 % (the model against the transistors), injection phase
offset +0.06 ps. Slow and fast come with the final sign-off run; the README's results table has
the sign-off run of 6821533 on bank_inj's schematic.
