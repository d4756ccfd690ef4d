# buf_cml2cmos: the output clock buffer

`circuits/buf_cml2cmos.sp`, ports `inp inn out vdd vss`. It turns the LC tank's differential swing
(common mode vdd through the coil's centre tap, 0.2 to 0.6 V amplitude a side) into the CMOS clock
`out` (clk_out) that drives the 0.5 pF distribution load and the TSPC divide-by-2's clock input.

## Topology and why
- Each tank node is AC coupled (cap_cmim, 96 fF) into a CMOS inverter self-biased at its own trip
  point by an rppd feedback resistor (21 kohm). The tank's common mode and amplitude therefore do
  not move the slicing point, and the inverter's own threshold mismatch cancels.
- Stages 2 and 3 are AC coupled and self-biased in the same way. A DC-coupled chain after the first
  stage let each stage's offset, and the gap between its trip point and a not yet square waveform's
  mid level, add up: 53.2 % duty under mismatch at slow with 0.2 V (notes/buffer-dc-coupled-chain.md).
  With every front stage slicing at its input's mean, a duty error is pulled back at each stage.
- Stages 4 and 5 (12u/24u, 36u/68u) taper into the load. The final p/n ratio sets the balance of
  out's edges into 0.5 pF and with it the duty at vdd/2 (about 0.1 % a micron of p width;
  notes/buffer-final-stage-ratio.md).
- A differential pair first was not chosen: it needs a bias current and a level shift, and its load
  resistors' and pair's offsets enter the duty directly; the self-biased chain needs no bias input.
- Weak cross-coupled inverters between the phases were tried and did not narrow the spread; they
  are not in the cell. `out` is taken from the inn side (five inversions, so out is in phase with
  inp); the inp side is a replica of stages 1 to 3 so that the tank sees equal loads.

## Interface
- inp, inn: capacitive only (no DC path to the tank), about 12 fF a side at 2 GHz (large-signal,
  10.2 to 14.3 fF over corners and amplitude; inn measured within 0.1 fF of inp at typical, 0.2 and
  0.6 V); no bias input.
- out: rail-to-rail, in phase with v(inp)-v(inn); delay from the differential crossing at the pins
  to out at vdd/2: typical 215 to 249 ps, slow 297 to 349 ps, fast 156 to 175 ps (less at larger
  amplitude).
- Supply power at 2 GHz, 0.5 pF load included: typical 2.95 to 3.01 mW, slow 2.63 to 2.75 mW,
  fast 3.28 to 3.29 mW.

## Bench and figures
`benches/blocks/buf_cml2cmos.sp` (corners by changing its first .include, amplitude by .param amp)
and `benches/blocks/buf_cml2cmos_mc.sp` (the kit's mismatch sections, .option seed). Source: two
antiphase sines at vdd through about 100 ohm of rppd each (a stand-in for the tank); load: 0.5 pF of
cap_cmim and a 1u/2u inverter. Figures are from the schematic, with estimated wire loads.

| corner | amp (V) | duty_pct nominal | duty_pct, 30 mismatch seeds | trise / tfall (ps) | power_mw |
|---|---|---|---|---|---|
| typical | 0.2 | 50.11 | 49.21 to 50.76 | 44.9 / 39.5 | 2.95 |
| typical | 0.4 | 50.04 | 49.15 to 50.67 | 44.8 / 39.4 | 2.99 |
| typical | 0.6 | 50.00 | 49.10 to 50.63 | 44.9 / 39.4 | 3.01 |
| slow | 0.2 | 50.14 | 48.94 to 51.08 | 67.1 / 59.6 | 2.63 |
| slow | 0.4 | 50.01 | 48.85 to 50.89 | 66.8 / 59.2 | 2.72 |
| slow | 0.6 | 49.99 | 48.84 to 50.87 | 66.8 / 59.2 | 2.75 |
| fast | 0.2 | 50.25 | 49.54 to 50.74 | 31.1 / 28.4 | 3.29 |
| fast | 0.4 | 50.24 | 49.54 to 50.72 | 31.1 / 28.4 | 3.28 |
| fast | 0.6 | 50.21 | 49.50 to 50.68 | 31.1 / 28.4 | 3.29 |

Mismatch spread (standard deviation over the 30 seeds): typical 0.34, slow 0.44 to 0.47, fast 0.28
points. Worst of all 270 samples: 48.84 % (slow, 0.6 V, seed 21) and 51.08 % (slow, 0.2 V, seed 16),
against the specification's 47 to 53 %. At 1.96 and 2.04 GHz (nominal, 0.2 and 0.6 V) the duty is
49.99 to 50.25 % at every corner.

## Not done
- The specification's buffer bench (the oscillator driving this cell) is not written here; the
  figures above come from the sine-and-resistor stand-in for the tank.
- Not run: the sf and fs process corners; the tank's amplitude modulation by the injection pulses
  once a reference cycle; supply noise; layout (the cell is schematic with estimated wire loads).
- The inp-side stage 3 could be removed (it loads nothing that out depends on) to save a little
  power; not tried.
