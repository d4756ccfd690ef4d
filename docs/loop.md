# The closed loop on transistors (benches/loop.py)

The loop bench is a command bench: one script (`benches/loop.py`, with `onilck/tank.py` and
`onilck/loopdeck.py`) that at one corner

1. **measures the tank** (tank, DAC, bias, the buffer into 0.5 pF and the divide-by-2's input, all
   transistors) and chooses the preset codes: f at DAC 64 over six banks, then the DAC over eight
   codes at the nearest bank and its two neighbours; among the crossings of 2.000 GHz inside DAC
   codes 12 to 116 the one with the least local DAC gain is taken, and measured once more
   (`onilck.tank.preset_codes`);
2. **runs a probe** of the whole transistor loop deck (every analog block in circuits/onilck.sp,
   the drift tracker held) for 5 reference cycles from any start (the pull-in is extrapolated), to
   find where the tank's phase settles against the reference and where div's rising edge falls
   against the detector's sampling edge refd;
3. **runs the loop**: the same deck with the reference moved by whole tank periods (so refd meets
   div's edge: the divider has no reset yet) and by a fine part that starts the tank 30 ps from the
   phase it locks to, for 30 reference cycles with the drift tracker acting through d_cosim;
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
- The detector's sampling edge refd is a fixed chain (6 stages, 311 ps at typical) that replicates
  the pulse generator's delay only. In the 30-cycle runs by hand the locked div edge came 2.8 ps after
  refd at typical but 203.4 ps before it at slow and 216.6 ps before it at fast: the buffer's and the
  divider's delay (about 814 ps at typical) change by +323 / -215 ps over the corners with no replica
  on refd's side. At slow and fast bb holds one value, so the drift tracker walks the code at its
  slowest rate; the lock figures of a 30-cycle run do not show it, a long run would (docs/timing.md,
  signoff/pending key refd).
- The spur is above the specification's -40 dBc at every corner (-31.7 typical, -34.1 slow, -30.4 fast
  in the runs by hand): the current pulse lands near the tank's voltage peak, where it kicks the
  amplitude, and the single-ended buffer turns that into edge timing. Not yet measured apart.
