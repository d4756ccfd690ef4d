# The LC tank and its tuning

Cells: `coil`, `osc_core`, `bank_inj`, `varactor`, `dac_r2r`, `bias_beta`; level `circuits/osc.sp`
(`.subckt osc outp outn bank5 bank4 bank3 bank2 bank1 bank0 inj vtune vbn vdd vss`: coil with its
centre tap at vdd, osc_core, bank_inj, varactor). All figures below are schematic simulations
(junction areas from the kit's formula, estimated wire loads), not an extracted layout.

## Interface
- Tank nodes outp/outn: common mode vdd (centre tap), single-ended swing 0.41 V peak at 2.000 GHz,
  typical (0.35 V at the slow corner, bank 35, DAC 75, 1.944 GHz). The swing grows with f (Rp goes as
  f^2): 0.67 V peak at bank 0, DAC 127 at the slow corner and 0.82 V at the fast corner, where the
  tank's peaks reach 1.8 to 2.1 V: device voltage stress there is not checked.
- Loads assumed on outp and outn: a cap_cmim of 25 fF each (w = l = 4.08u) to vss, a placeholder for
  the CML-to-CMOS buffer's inputs. The divider is driven by the buffer, not by the tank.
- bank5..bank0: CMOS levels, bit 1 adds capacitance (code 63 lowest f). Static gate load.
- d6..d0: CMOS levels into the DAC's input inverters (PMOS 1u / NMOS 0.5u gates).
- vtune: DAC output, about vdd*code/128, output resistance about 10 kohm; code 0 is the largest
  capacitance (lowest f). Full-scale step settles to 0.5 LSB in 16 ns.
- inj: gates of the injection pair (2 x 40u x 0.13u NMOS, about 2 x 60 fF with overlap). A stand-in
  driver of PMOS 24u / NMOS 12u gives a 101 ps pulse with 27 ps 20-80 % edges.
- vbn: from bias_beta (unit device 5u/0.5u, 58 uA at typical); osc_core's tail is 60 units (4.2 mA).
  vbp: PMOS mirror gate (unit 10u/0.5u, ng=2, 54 uA).

## Figures (bench, corner, value)
| figure | bench | corner | value |
|---|---|---|---|
| coil Q at 2 GHz | benches/blocks/tank.sp | any | 10.94 (L = 2.4 nH differential) |
| start-up margin, bank 35 DAC 75 | benches/blocks/tank.sp | typical / slow | 3.79 / 3.19 |
| start-up margin, bank 63 DAC 0 (1.68 GHz) | benches/blocks/tank.sp (bk, dk edited) | slow | 2.36 |
| Rp differential at f0 | benches/blocks/tank.sp | typical / slow | 285 / 261 ohm |
| total differential capacitance | benches/blocks/tank.sp | typical | 2.69 pF small-signal (2.64 pF from 2.000 GHz large-signal) |
| tail current | benches/blocks/tank.sp | typical / slow | 4.17 / 4.03 mA (core 5.0 mW at typical) |
| supply current, tank + bias + DAC | onilck/tank.py, bank 35 DAC 75 | typical / slow | 4.54 / 4.39 mA |
| f at bank 35, DAC 75 | onilck/tank.py | typical | 2.0004 GHz |
| f_lowest_ghz, f_highest_ghz | benches/tuning.py | typical | 1.708, 2.678 |
| overlap_pct, span_steps | benches/tuning.py | typical | 278, 3.78 |
| bank 0 DAC 127 / bank 63 DAC 0 | onilck/tank.py | slow | 2.633 / 1.645 GHz |
| bank 0 DAC 127 / bank 63 DAC 0 | onilck/tank.py | fast | 2.707 / 1.770 GHz |
| bank step at code 32 | benches/tuning.py | typical | 13.5 MHz (0.65 %) |
| DAC/varactor gain | onilck/tank.py DAC sweep, bank 35 | typical | 0.63 MHz/LSB at code 64 (0.85 largest, near 80-88) |
| DAC DNL / INL | benches/blocks/dac_r2r.sp | typical | 0.34 / 0.19 LSB, monotone |
| beta of one pulse | benches/blocks/inj_pull.sp | typical | 0.008 (asymmetry 0.007 ps, amplitude drop 0.8 %) |
| bias current over 1.14-1.26 V, 0/100 C | benches/blocks/bias_beta.sp | typical models | 56.1-60.5 uA; 53.7 / 72.7 uA |

2.000 GHz at typical: bank 35, DAC 75. The range 1.96 to 2.04 GHz is inside the bank's range at
every corner run (slow 1.645 to 2.633 GHz, fast 1.770 to 2.707 GHz) with at least 300 MHz to spare.

## Not done / not met
- The injection pair's beta is 0.008, far below the specification's 0.25 to 0.43: an NMOS pair gated
  to vdd across a tank whose common mode is vdd hardly conducts (notes/tank-injection-nmos.md, with
  a PMOS experiment at 0.14 to 0.18). This needs a change of the pair or of the tank's common mode.
- The varactor uses sg13_lv_nmos with rfmode=0: rfmode=1 aborted the transient
  (notes/tank-varactor-rfmode.md); its gate resistance, and so some loss, is missing.
- The tuning bench has been run at typical only; slow and fast were spot-checked at the two range
  ends. No mismatch run. The start-up margin is small-signal (AC at the DC operating point).
- The buffer's input is a 25 fF placeholder.
