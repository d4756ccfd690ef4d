# buf_cml2cmos: the output clock buffer

`circuits/buf_cml2cmos.sp`, ports `inp inn out vdd vss` (no bias port). It turns the LC tank's
differential swing (common mode vdd through the coil's centre tap, 0.2 to 0.6 V amplitude a side)
into the CMOS clock `out` (clk_out) that drives the 0.5 pF distribution load and the TSPC
divide-by-2's clock input.

## Topology and why
- The timing is taken from the differential crossing of inp and inn, not from either node alone:
  two NMOS differential pairs (rppd loads, NMOS tails mirrored from an rppd-and-diode reference
  inside the cell) come first. The tank's common mode, vdd, is a good gate level for an NMOS pair,
  so the pair's gates are DC coupled to the tank; the common mode and its kicks from the injection
  pulses do not enter the timing (0.15 to 1.43 ps over +-0.1 V of common mode).
- The cell before sliced inn alone through AC-coupled self-biased inverters, and turned the tank's
  amplitude into delay: 34 ps between 0.2 and 0.6 V at typical (notes/buffer-amplitude-to-delay.md).
- After the pairs, three AC-coupled CMOS inverters self-biased at their own trip points (stages 3
  to 5: 3u/6u, 6u/12u, 12u/24u; cap_cmim 96, 150 and 216 fF; rppd 21 kohm) slice at their inputs'
  mean, which removes the pairs' output common mode and the inverters' own offsets; stage 6
  (36u/68u) drives the load. A DC-coupled chain spread the duty under mismatch
  (notes/buffer-dc-coupled-chain.md), and so did stage 5 while it was DC coupled: 53.13 % at slow,
  0.2 V, one seed of 30 (notes/buffer-duty-slow-mismatch.md).
- Why the delay still moves with amplitude: an NMOS pair with resistor loads at 1.2 V gains only
  about 1.2 to 1.7 at 2 GHz, so the pairs hold the crossing (their own delay moves under 3 ps) but
  barely steepen the edge, and the first rail-to-rail inverter turns the remaining change of slope
  into delay. A third pair helped at typical and failed at slow; see the note.

## Interface
- inp, inn: the gates of a 4u NMOS pair and 1 fF of wire; no DC current. About 7 to 9.4 fF a side at
  2 GHz (large-signal, over corners and amplitude), less than the 12 fF of the cell before, so the
  tank runs slightly higher at the same codes; inn within 0.02 fF of inp at every point measured.
- out: rail-to-rail, in phase with v(inp)-v(inn). Delay from the differential crossing to out at
  vdd/2 at 0.4 V: typical 233.6 ps, slow 330.1 ps, fast 167.4 ps (the cell before: 226, 313, 162).
  refd's replica chain in pulse_gen holds the buffer's delay: about +8 / +17 / +5 ps to make up.
- Supply power at 2 GHz, 0.5 pF included: typical 4.11 to 4.15 mW, slow 3.41 to 3.48 mW, fast 4.84
  to 4.86 mW (the cell before: about 3 mW at typical).

## Bench and figures
`benches/blocks/buf_cml2cmos.sp` (corners by changing its first .include) runs 0.2, 0.4 and 0.6 V
a side, then the common mode at vdd -+ 0.1 V, then the injection's amplitude pattern (kick), and
ends with exit code 1 when a measurement fails. `benches/blocks/buf_cml2cmos_mc.sp` is the same
source and load with the kit's mismatch sections and `.option seed`, three amplitudes a run. Source:
a stand-in for the tank, antiphase sines at vdd through about 100 ohm of rppd each; load: 0.5 pF of
cap_cmim and a 1u/2u inverter. All figures are from the schematic with estimated wire loads, from both
benches run outside CI at typical, slow and fast on the tree of commit a9031bd.

| corner | amp (V) | delay_rise_ps | duty_pct nominal | duty_pct, 30 mismatch seeds | trise / tfall (ps) | power_mw | cin_ff |
|---|---|---|---|---|---|---|---|
| typical | 0.2 | 245.4 | 50.03 | 49.72 to 50.56 | 46.6 / 41.3 | 4.11 | 8.87 |
| typical | 0.4 | 233.6 | 50.00 | 49.69 to 50.54 | 46.5 / 41.3 | 4.13 | 7.87 |
| typical | 0.6 | 230.3 | 49.99 | 49.67 to 50.53 | 46.5 / 41.2 | 4.15 | 7.45 |
| slow | 0.2 | 342.4 | 49.77 | 49.25 to 50.49 | 71.4 / 64.2 | 3.41 | 8.30 |
| slow | 0.4 | 330.1 | 49.77 | 49.30 to 50.45 | 69.9 / 62.6 | 3.46 | 7.43 |
| slow | 0.6 | 326.8 | 49.74 | 49.27 to 50.42 | 69.7 / 62.3 | 3.48 | 7.08 |
| fast | 0.2 | 177.0 | 50.06 | 49.82 to 50.56 | 32.3 / 29.6 | 4.84 | 9.42 |
| fast | 0.4 | 167.4 | 50.05 | 49.81 to 50.54 | 32.2 / 29.6 | 4.85 | 8.39 |
| fast | 0.6 | 164.4 | 50.05 | 49.81 to 50.54 | 32.2 / 29.5 | 4.86 | 7.89 |

| corner | delay_span_ps (0.2 to 0.6 V) | over 30 seeds | kick_pp_ps | delay_cm_span_ps |
|---|---|---|---|---|
| typical | 15.08 (cell before: 34) | 14.51 to 15.69 | 2.63 (cell before: 6.75) | 0.61 |
| slow | 15.53 (cell before: 52) | 14.92 to 16.34 | 2.56 | 1.18 |
| fast | 12.68 (cell before: 19) | 12.38 to 13.15 | 2.22 | 0.14 |

Mismatch spread of the duty (standard deviation over 30 seeds): typical 0.20, slow 0.25 to 0.26,
fast 0.18 points. Before stages 3 to 5 were changed (stages 3 and 4 at 2u/4u and 4u/8u, stage 5 DC
coupled): slow 0.2 V 49.28 to 53.13 % (sd 0.88), and the spread of the delay 15.05 / 16.07 / 12.82
ps at typical / slow / fast.

## The buffer bench (benches/buffer.sp, row duty)
The specification's bench: the oscillator as the loop has it drives this cell into its load, 30
fixed-seed mismatch samples at each corner, duty_pct judged at 47 to 53 %.
- Topology: the tank of circuits/osc.sp (coil, osc_core biased from bias_beta, bank_inj, varactor
  driven by dac_r2r through its own input inverters), free running with the injection off
  (bank_inj's inj held low); this cell on outp/outn, its out (clk_out) into 0.5 pF of cap_cmim and
  div2_tspc's clock input, the divider running, as in the loop.
- Codes, by corner (from {vdd}): bank 32 DAC 94 (typical), 28 / 107 (slow), 36 / 88 (fast), where
  the model's calibration lands on the drawn (extracted) bank (model bench on the tree of 1669aa7,
  2026-12-20). Frequency at these codes (1 ps reference, seeds 1 / 2, extracted bank): typical
  1.99715 / 2.00021, slow 1.99779 / 2.00074, fast 1.9963 / 1.99974 GHz, -0.19 to +0.04 % off 2.000
  GHz (`signoff sim signoff/onilck.toml buffer --corner typical,slow,fast --samples 2 -j 2 --at
  tstep=1p --at tstop=31n --at nset=20 --at ncyc=40` on b91e456).
- Start and window: the tank kicked at the operating point, the cell's internal nodes, clk_out,
  the tail and vtune preset at their values at that point of the steady cycle
  (notes/buffer-bench-start.md), generated for the drawn bank by `python3 tools/buffer_presets.py
  --write` (plain-start runs of samples 1 and 2 at each corner; its tests in
  tests/test_buffer_presets.py); duty_pct over 20 whole cycles of clk_out from rising edge 3
  (typical, fast) or 10 (slow), at 20 ps steps, reltol 3e-3: -0.060 to +0.001 points off the 1 ps
  reference at seeds 1 and 2 at every corner, -0.060 at the worst samples (below;
  notes/buffer-bench-drawn-bank.md). A missing edge voids the run.
- Figures (extracted bank_inj, the other cells schematics with estimated wire loads; `signoff sim
  signoff/onilck.toml buffer --corner C -j 2` at each corner on b91e456; mean and sd of the 30
  values):

| corner | duty_pct min | max | mean | sd | worst sample | f_ghz at 20 ps steps |
|---|---|---|---|---|---|---|
| typical | 49.643 | 50.366 | 49.986 | 0.187 | 1: 50.366 | 1.9877 to 1.9975 |
| slow | 49.157 | 50.236 | 49.743 | 0.228 | 28: 49.157 | 1.9880 to 1.9967 |
| fast | 49.759 | 50.331 | 50.040 | 0.151 | 1: 50.331 | 1.9859 to 1.9978 |

  Every sample at every corner lies within 47 to 53 %; the least margin is slow sample 28, 2.16
  points above 47. The worst samples at 1 ps steps: typical 1 50.4189 % and fast 1 50.3908 (seed 1
  of the reference; the bench 0.053 and 0.060 lower), slow 28 49.1985 (ngspice -b on the deck
  signoff wrote for it, 31 ns, 40 cycles from edge 20, outside signoff; the bench 0.041 lower, its
  cycles still climbing through the window). On the schematic bank (7c6ad0a) the bench read 49.090
  to 50.540 (typical), 48.754 to 50.255 (slow) and 49.415 to 50.614 % (fast), sd 0.25 to 0.33.
- Cost: 721 core-seconds for the 90 runs (typical 235.8, slow 247.9, fast 237.6 under
  /usr/bin/time, on a machine loaded at 8 of 8 cores), about 8.0 s a run; the presets' generator
  626 core-seconds for the three corners (notes/buffer-bench-drawn-bank.md).

## Open
- The delay's spread over 0.2 to 0.6 V, 12.7 to 15.5 ps, is over the ~5 ps aimed for.
- Not run: the buffer bench with the injection on (its common mode kicked by the one-sided
  injection current as well; the loop deck has it, with no mismatch), sf/fs corners, 1.96 and
  2.04 GHz, supply noise, the buffer's layout.
