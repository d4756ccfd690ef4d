# The LC tank and its tuning

Cells: `coil`, `osc_core`, `bank_inj`, `varactor`, `dac_r2r`, `bias_beta`; level `circuits/osc.sp`
(`.subckt osc outp outn bank5 bank4 bank3 bank2 bank1 bank0 inj vtune vbn vdd vss`: coil with its
centre tap at vdd, osc_core, bank_inj, varactor). bank_inj is drawn (layout/bank_inj.py): its
schematic carries no wire loads, XCf is 19.95u square and the injection tail XJt 112u, and every
bench under signoff simulates its extracted netlist (capacitance only, fingers merged). All figures
below are schematic simulations (junction areas from the kit's formula, estimated wire loads), not
an extracted layout, of the cells before that and before bank_inj got its switches' gate drivers
(bank_inj with its estimated wire loads, XCf 21u, the 144u tail; each run named). The drawn bank's
own figures (its step error, the tank transient and the tuning bench at typical on the extracted
cell) are in circuits/bank_inj.sp's header; the model's and the loop's on the drawn bank in
docs/model.md, "On the drawn bank".

## Interface
- Tank nodes outp/outn: common mode vdd (centre tap), single-ended swing 0.41 V peak at 2.000 GHz,
  typical (0.35 V at the slow corner, bank 35, DAC 75, 1.944 GHz). The swing grows with f (Rp goes as
  f^2): 0.67 V peak at bank 0, DAC 127 at the slow corner and 0.82 V at the fast corner, where the
  tank's peaks reach 1.8 to 2.1 V: device voltage stress there is not checked.
- Loads on outp and outn: in the tuning decks (onilck/tank.py, benches/tuning.py) the real CML-to-CMOS
  buffer (buf_cml2cmos) driving 0.5 pF of cap_cmim and the divide-by-2's clock input (div2_tspc);
  benches/blocks/tank.sp and benches/blocks/inj_pull.sp still use a cap_cmim of 25 fF each
  (w = l = 4.08u) to vss as the buffer's stand-in. The divider is driven by the buffer, not by the tank.
- bank5..bank0: CMOS levels, bit 1 adds capacitance (code 63 lowest f). Static gate load.
- d6..d0: CMOS levels into the DAC's input inverters (PMOS 1u / NMOS 0.5u gates).
- vtune: DAC output, about vdd*code/128, output resistance about 10 kohm with a 3.0 pF filter
  capacitor to vss inside dac_r2r (time constant about 30 ns, 33 ns with the varactor), which
  averages the drift tracker's sigma-delta dither of the LSB; code 0 is the largest capacitance
  (lowest f). Full-scale step settles to 0.5 LSB in 181 ns.
- inj: gate of the injection tail XJt, 112u x 0.13u (ng=56); its capacitance was not measured at
  this width (about 430 fF at 144u, scaled from the 190 fF charge-equivalent measured for the first
  cut's 64u tail). pulse_gen's NOR output stage (300u PMOS stack, 80u NMOS) drives it: 97.5 ps at
  vdd/2, 33.2/33.3 ps 10-90 % edges, 2.36 pC through the tail a pulse at typical
  (benches/blocks/pulse_gen.sp, first pulse, on the devices and benches of commit e555f08,
  schematic, docs/timing.md).
- vbn: from bias_beta (unit device 5u/0.5u, 58 uA at typical); osc_core's tail is 60 units (4.2 mA).
  vbp: PMOS mirror gate (unit 10u/0.5u, ng=2, 54 uA); no block uses it (circuits/onilck.sp leaves
  it on bias_beta alone, with its 10 fF wire estimate).

## Figures (bench, corner, value)
| figure | bench | corner | value |
|---|---|---|---|
| coil Q at 2 GHz | benches/blocks/tank.sp | any | 10.94 (L = 2.4 nH differential) |
| start-up margin, bank 35 DAC 75 | benches/blocks/tank.sp | typical / slow | 3.75 / 3.15 |
| start-up margin, bank 63 DAC 0 (1.68 GHz) | benches/blocks/tank.sp (bk, dk edited) | slow | 2.36 |
| Rp differential at f0 | benches/blocks/tank.sp | typical / slow | 282 / 258 ohm |
| total differential capacitance | benches/blocks/tank.sp | typical | 2.74 pF small-signal (2.64 pF from 2.000 GHz large-signal, earlier) |
| tail current | benches/blocks/tank.sp | typical / slow | 4.17 / 4.03 mA (core 5.0 mW at typical) |
| supply current, tank + bias + DAC | onilck/tank.py, bank 35 DAC 75 | typical / slow | 4.54 / 4.39 mA |
| f at bank 35, DAC 75 | onilck/tank.py | typical | 2.0004 GHz (the first cut's injection pair and 25 fF placeholders); with the 200u pair and pulse_gen on the tail 1.9786 GHz (period 505.4 ps, benches/blocks/inj_pull.sp, 25 fF placeholders) |
| f at bank 35, DAC 0 / DAC 127 (real buffer and divide-by-2) | benches/tuning.py | typical | 1.973 / 2.029 GHz (banks 33 to 37 span 2.000 GHz) |
| swing and supply at bank 35, DAC 0 to 127 (tank, bias, DAC, buffer, divide-by-2) | benches/tuning.py | typical | 0.40 to 0.42 V single-ended peak, 7.0 to 7.1 mA |
| f_lowest_ghz, f_highest_ghz | benches/tuning.py | typical | 1.706, 2.656 |
| overlap_pct, span_steps | benches/tuning.py | typical | 273, 3.73 |
| bank 0 DAC 127 / bank 63 DAC 0 | onilck/tank.py | slow | 2.633 / 1.645 GHz |
| bank 0 DAC 127 / bank 63 DAC 0 | onilck/tank.py | fast | 2.707 / 1.770 GHz |
| bank step at code 32 | benches/tuning.py | typical | 13.3 MHz (0.65 %); 8.2 to 27.0 MHz (0.47 to 1.03 %) over the codes |
| DAC/varactor gain | onilck/tank.py DAC sweep, bank 35 | typical | 0.63 MHz/LSB at code 64 (0.85 largest, near 80-88) |
| DAC DNL / INL | benches/blocks/dac_r2r.sp | typical | 0.34 / 0.19 LSB, monotone |
| DAC ripple of the sigma-delta dither at code 64 (LSB alternating at 62.5 MHz / 1 clock in 16) | benches/blocks/dac_r2r.sp | typical | 0.104 / 0.193 LSB peak-to-peak |
| beta of one pulse at the stable point | benches/blocks/inj_pull.sp (pulse_gen driving the tail, bank 35, DAC 75; typical with the 144u tail, slow with the earlier 160u) | typical / slow | 0.482 / 0.411 |
| stable point after a rising zero crossing of v(outp)-v(outn) (one pulse) | benches/blocks/inj_pull.sp | typical / slow (160u) | 297.2 / 319.2 ps (free-run period 505.4 / 519.8 ps) |
| lock point under a 10-pulse train (from 100 ps early and from 100 ps late) | benches/blocks/inj_pull.sp | typical / slow (160u) | 312.0 / 332.2 ps (errors after 10 pulses -15.3 and -14.2 ps / -14.1 and -11.9 ps) |
| largest shift of one pulse (lock range a reference cycle) | benches/blocks/inj_pull.sp | typical / slow (160u) | 70.6 / 52.8 ps |
| amplitude change after one pulse at the stable point | benches/blocks/inj_pull.sp | typical / slow (160u) | +21.0 / +19.7 % (under a 10-pulse train: -5.2 % / -4.0 % against the free run) |
| charge of one pulse through XJt at the stable point | benches/blocks/inj_pull.sp | typical / slow (160u) | 2.18 / 1.87 pC (tail peak 36.7 / 26.6 mA) |
| the pulse in this bench (vdd/2 width) | benches/blocks/inj_pull.sp | typical / slow (160u) | 89.3 ps / 107.0 ps |
| bias current over 1.14-1.26 V, 0/100 C | benches/blocks/bias_beta.sp | typical models | 56.1-60.5 uA; 53.7 / 72.7 uA |

2.000 GHz on the drawn bank: the logic's calibration around the model reaches bank 32, DAC 94.24,
trim 15 at typical, bank 28, DAC 107.25 at slow and bank 36, DAC 87.19 at fast (the runs of 1669aa7
in docs/model.md, "On the drawn bank"; model). The range 1.96 to 2.04 GHz is inside the bank's
range: on the drawn bank 1.697 to 2.488 GHz at typical (the tuning bench on the extracted cell,
the layout of commit 966daa0; notes/bank-inj-extracted-cost.md), on the schematic bank at every
corner (the `.ci/run` sign-off of commit a9031bd: typical 1.698 to 2.639 GHz, slow 1.637 to 2.601,
fast 1.759 to 2.655); the drawn bank's slow and fast ranges come with the final sign-off run.

## Not done / not met
- Injection (circuits/bank_inj.sp): current injection, an NMOS pair with a pulsed tail: XJp (drain
  outp, gate vdd) steers the tail current out of outp, XJn (drain outn, gate vss) is an off dummy for
  symmetry, XJt (js to vss, gate inj) switches it. The earlier differential short (pair gated by inj)
  reached beta 0.008 only, because the tank's common mode is vdd (notes/tank-injection-nmos.md,
  notes/tank-injection-current.md).
- benches/blocks/inj_pull.sp now drives the tail with pulse_gen itself (trim code 16, inj_en high);
  its typical figures above are from that bench with the tail at 144u (the pair 200u); the slow ones
  with the tail at 160u, not rerun (notes/loop-injection-tail-144.md). The single-pulse beta (0.48 at
  typical, bank 35, from the shift 14 periods after the pulse) is larger than the model bench's pull
  slope at the zero-pull point (0.41 at typical, from the shift over the next 10 periods,
  docs/model.md); the two were not compared further.
  The first cut's figures (64u tail, 80u pair, stand-in driver) are in notes/tank-inj-pull-first-cut.md.
- The DAC code for 2.000 GHz with the real buffer and divide-by-2 as loads was not measured (the
  tuning bench runs DAC 0 and 127 only); bank 35, DAC 75 is from the 25 fF placeholders.
- The varactor uses sg13_lv_nmos with rfmode=0: rfmode=1 aborted the transient
  (notes/tank-varactor-rfmode.md); its gate resistance, and so some loss, is missing.
- The tuning bench runs at all three corners in sign-off (the drawn bank's tuning run recorded here is at typical only); no mismatch run. The start-up margin is small-signal (AC at the DC operating point).
- benches/blocks/tank.sp and benches/blocks/inj_pull.sp still load the tank with 25 fF placeholders
  for the buffer, not the real buffer, and include bank_inj's schematic (no wiring), not its
  extraction.
