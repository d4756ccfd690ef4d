# The logic: drift tracking, and the logic inside ngspice (d_cosim)

## rtl/drift_track.sv
Synthesisable SystemVerilog, clocked by the 125 MHz reference on port `clk` (`ref` is a
SystemVerilog keyword and cannot name a port), active-low asynchronous reset `rst_n`.

| port | dir | meaning |
|---|---|---|
| clk | in | reference clock, 125 MHz |
| rst_n | in | active-low asynchronous reset |
| bb | in | bang-bang decision: 1 = divided output early (oscillator fast) |
| hold | in | 1 freezes the code and the accumulator (the sigma-delta keeps running) |
| dac_init[6:0] | in | integer code loaded at reset (fraction 0) |
| dac[6:0] | out | varactor DAC code, registered; 0 = largest capacitance, lowest frequency |

The code is fractional: 7+F bits, {integer[6:0], fraction[F-1:0]}. Each clock an up/down
accumulator moves by +1 or -1 with bb; at +K or -K the code steps by one fractional LSB (1/2^F of a
DAC LSB) and the accumulator clears; the code saturates at 0 and at 127 + (2^F-1)/2^F. A whole DAC
LSB takes 2^F*K net decisions (64 with K = 4, F = 4).

The output is the integer part plus the carry of a first-order sigma-delta: an F-bit error-feedback
accumulator adds the fraction every clock (also under hold), and dac (a register, one clock behind
the code) = integer + carry, saturated at 127. Over any 2^F consecutive clocks at a constant code
the carries sum to exactly the fraction, so the mean of dac over 2^F clocks equals the code, and dac
takes only the integer part and the next value. At integer 127 dac stays 127 whatever the fraction.
The fastest pattern is a fraction of one half: the LSB alternates every clock, a 1-LSB square wave
at 62.5 MHz; a fraction of 1/16 puts the LSB up one clock in 16 (7.8 MHz). The DAC's output filter
(circuits/dac_r2r.sp, 3 pF, about 35 ns with the ladder and the varactor) averages the dither.

Why: at the operating code the varactor's gain is about 0.74 MHz/LSB (370 ppm of 2 GHz), so one DAC
LSB moves the free-running phase by about 2.9 ps a reference cycle and, with a per-pulse injection
correction of about 0.32, the locked injection phase by about 9 ps: the integer code's bang-bang
dither alone exceeded the specification's 3 ps peak-to-peak lock figure. With F = 4 the code's
step is 1/16 LSB (about 0.6 ps of locked phase); the ripple left by the filter is 0.10 LSB
peak-to-peak at 62.5 MHz and 0.20 LSB at 7.8 MHz (benches/blocks/dac_r2r.sp).

- `K` (default 4): the accumulator threshold. The code moves at most 1/2^F LSB each K reference
  cycles. K and F are to be set from the model for the specification's drift-tracking bandwidth (at
  most 100 kHz); 4 suits short transistor-level runs.
- `F` (default 4, at least 1): the code's fractional bits. The tracking slew is 1/(2^F*K) LSB a
  reference cycle; the sigma-delta's slowest pattern repeats every 2^F clocks.
- `BB_HIGH_LOWERS_CODE` (default 1): the loop's sign, in this one parameter. With 1, an excess of K
  decisions bb = 1 lowers the code (more capacitance, lower frequency). If the detector's or the
  DAC's polarity turns out the other way, set it to 0 (build.sh: `SIGN=0`).
- Reset: the registers reset to constants and a flag `loading` is set; while it is set the output
  is `dac_init`, and the first clock after reset copies `dac_init` into the code (fraction 0) and
  into the output register (that clock's decision is not counted). Only plain asynchronous-reset
  flip-flops are needed. In simulation the registers take their reset value at a falling edge of
  `rst_n` or at the first clock edge while `rst_n` is low; before that `dac` is unknown (in d_cosim
  the bits read 0 until then), so the reference must toggle at least once during reset.

Checked: `verilator --lint-only -Wall rtl/drift_track.sv` clean (K = 4 F = 4, K = 1 F = 1,
K = 16 F = 6); `yosys -p 'read_slang rtl/drift_track.sv; synth -top drift_track'` gives 27
flip-flops (26 with asynchronous reset, 1 with asynchronous set) and 171 gates (198 cells), 0 errors
and 0 warnings from read_slang (ABC's usual note that its network is combinational).
Unit test: tests/rtl/tb_drift_track.sv through tests/test_rtl_drift.py (Icarus, iverilog -g2012,
K = 4, F = 4). The code is read through dac, as its mean over 16 clocks under hold (and the values
dac takes): K-1 early decisions hold, K lower the code by 1/16, K late ones raise it back, three
fractional steps up from 64 give a mean of 64 + 3/16 with dac in 64..65, half an LSB, 64 net
decisions raise dac by one whole LSB (dac constant), alternating decisions hold, hold against early
and late decisions (the sigma-delta keeps the mean) and moving again after hold, saturation at 0
and leaving it by 1/16, saturation at the top (dac 127, the internal code 127 + 15/16) and leaving
it, dac_init loaded at reset (four values), no X or Z on dac at any clock after reset: 53 passed,
0 failed. The same bench with the sign parameter flipped fails 32 of its 53 checks; the second
test of tests/test_rtl_drift.py requires that it fails. The bench's step counts assume F >= 3.

## d_cosim with Icarus (ngspice 45)
- ngspice's Icarus shim is `ivlng.so` with its VPI module `ivlng.vpi` and Icarus's `libvvp.so`, all
  in ngspice's library folder (`lib/ngspice/` under ngspice's install prefix). `simulation="ivlng"`
  finds them there; nothing else is needed in the .model line.
- `sim_args` are the vvp's command line: the first is the compiled `.vvp` (a path relative to
  ngspice's working folder, or absolute), the others reach `$value$plusargs`. Plusargs work: the
  wrapper reads `+bank=`, `+dac_init=`, `+inj_en=` and `+hold=`.
- The vvp must be compiled by the Icarus whose libvvp ngspice loads (here 13.0); a vvp of another
  version stops with "VVP input file 12.0 can not be run with run time version 13.0" and the logic
  never runs. benches/cosim/build.sh takes the iverilog beside ngspice and checks the version.
- Ports: d_cosim maps the top module's input ports in declaration order, each vector MSB first, to
  the instance's input list, and the outputs likewise. One input and one output vector:
  `in_bits = {clk, bb, rst_n}`, `out_bits = {dac[6:0], bank[5:0], inj_en}`.
- The module needs a timescale; `timescale 1ps/1ps` makes the logic's tick 1 ps. Inputs start at 0,
  so rst_n is low from time 0 (see the reset note above).
- Bridges: XSPICE defaults are 1 ns; set them. Used here:
  `.model abr adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)` into the
  logic and `.model dbr dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
  t_rise=20p t_fall=20p)` out of it. An adc_bridge's event falls on the first time point past the
  threshold: up to one time step late.

Build and model line (from the project root):

    bash benches/cosim/build.sh          # K=4 F=4 SIGN=1 by default -> build/cosim/loop_logic.vvp
    .model logic d_cosim simulation="ivlng"
    + sim_args=["build/cosim/loop_logic.vvp" "+bank=32" "+dac_init=66" "+inj_en=1"]
    alogic [dref dbb drst] [d6 d5 d4 d3 d2 d1 d0 b5 b4 b3 b2 b1 b0 ien] logic

Under signoff a deck runs in its own folder; a command bench that writes the deck puts the vvp's
path as `$ROOT/build/cosim/loop_logic.vvp` resolved to the project's root. benches/cosim/smoke.sp,
run by tests/test_rtl_cosim.py, checks the plumbing (presets, reset load, steps) in ngspice: with
K = 4, F = 4, code 66 from reset, 65 exactly 64 decisions bb = 1 later (560 ns) and back to 66
exactly after as many net decisions bb = 0 (1185 ns).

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
