# The closed loop on transistors (benches/loop.py)

The loop bench is a command bench: one script (`benches/loop.py`, with `onilck/tank.py` and
`onilck/loopdeck.py`) that at one corner

1. **measures the tank** (tank, DAC, bias, the buffer into 0.5 pF and the divide-by-2's input, all
   transistors) and chooses the preset codes: f at DAC 64 over six banks, then the DAC over eight
   codes at the nearest bank and its two neighbours; among the crossings of 2.000 GHz inside DAC
   codes 12 to 116 the one with the least local DAC gain is taken, and measured once more
   (`onilck.tank.preset_codes`);
2. **runs a probe** of the whole transistor loop deck (every analog block in circuits/onilck.sp,
   the drift tracker held) for 4 reference cycles from any start (the pull-in is extrapolated), to
   find where the tank's phase settles against the reference and where div's rising edge falls
   against the detector's sampling edge refd;
3. **runs the loop**: the same deck with the reference moved by whole tank periods (so refd meets
   div's edge: the divider has no reset yet) and by a fine part that starts the tank 30 ps from the
   phase it locks to, for 26 reference cycles with the drift tracker acting through d_cosim;
4. **prints** wander_ps, spur_dbc and power_mw over the last 16 reference cycles
   (`onilck.loopdeck.figures`, with the measurements of `onilck/meas.py`).

Nothing is read from another bench; every run measures what it uses. A failed simulation or
measurement exits non-zero.

## The deck
- Supply: one ideal source at the corner's vdd; its current is the power figure.
- Reference: a 125 MHz PULSE with 100 ps edges behind a kit rppd of about 50 ohm.
- Load: 0.5 pF of cap_cmim on clk_out.
- Logic: `rtl/drift_track.sv` wrapped by `benches/cosim/loop_logic.sv`, compiled for Icarus
  (`benches/cosim/build.sh`), in d_cosim; adc_bridge in (threshold vdd/2, 10 ps), dac_bridge out
  (0 to vdd, 20 ps edges). The bank code, the initial DAC code and inj_en are plusargs.
- Preset voltages (`start_ic`): the tank 50 mV apart at the operating point (an inductor current of
  tens of mA at t = 0, so it starts at a zero crossing with about its steady amplitude), the bank's
  plates where the preset code holds them, vtune at the DAC's output for the preset code.
- trap, 2.5 ps steps at most (200 a 2 GHz cycle).

## What is not right yet
- The divider has no reset, so the slot that div's edge falls on is found by the probe and the
  reference is moved to it; a product needs the divider's start set by the logic.
- The detector's sampling edge refd is a fixed chain (18 stages, 1100.4 ps at typical) that
  replicates the pulse generator's, the buffer's and the divider's delays in gate delays. In the
  sign-off run of commit 8a0f6f1 the locked div edge came +25.8 / +10.8 / -34.7 ps after refd at
  typical / slow / fast: bb holds one value in each 26-cycle run, so the drift tracker moves the code
  at its slowest rate (a quarter of an LSB over the last 16 cycles), and over a long run it settles
  the injection phase offset to that residual (docs/timing.md, signoff/pending key refd).
- The spur is above the specification's -40 dBc at every corner (-31.7 typical, -33.9 slow, -30.3 fast
  in the sign-off run of commit 8a0f6f1): the current pulse lands near the tank's voltage peak, where
  it kicks the amplitude, and both the tank and the single-ended buffer turn that into edge timing
  (notes/loop-spur-sources.md).
