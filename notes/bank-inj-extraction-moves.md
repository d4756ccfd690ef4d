# What the drawn bank's extraction moved, against its schematic

The same code on both sides: bank_inj's schematic (no wire loads, as drawn: XCf 19.95u, XJt 112u)
against its extracted netlist (Magic, capacitance only, fingers merged: make extracted), everything
else alike, at typical. Each figure names its run.

| figure | schematic bank | extracted bank | run |
|---|---|---|---|
| f at bank 35, DAC 98 (free-running tank, the tuning decks' loads) | 2.02817 GHz | 1.96789 GHz (-3.0 %) | benches/blocks/bank_tank_tran.sp at typical, with the include swapped, on the tree of commit 63183fa (notes/bank-inj-extracted-cost.md) |
| f_lowest / f_highest (bank 63, DAC 0 / bank 0, DAC 127) | 1.7154 / 2.6993 GHz | 1.6973 / 2.4884 GHz | tuning bench at typical on the layout of commit 966daa0 (notes/bank-inj-extracted-cost.md) |
| overlap_pct / span_steps (least over the bank) | 269.6 % / 3.696 | 333.6 % / 4.336 | the same runs: the bank's step is smaller against the varactor's span once the wiring's fixed capacitance is added (278 fF between outp and outn at code 0, notes/bank-inj-layout.md) |
| where the calibration lands | bank 37, DAC 89.1 | bank 32, DAC 94.2 | model bench (`signoff sim signoff/onilck.toml model --corner typical --schematic`) and loop bench (`... loop --corner typical`) on the tree of commit 1669aa7 |
| the pull's slope at its zero (beta a pulse) | 0.452 | 0.391 | the same runs (the pull scanned where the calibration lands) |
| the zero-pull arrival after the tank's rising crossing (a0) | 292.8 ps | 278.2 ps | the same runs |
| the detector's zero at trim code 16 (z0) and the calibrated trim | -17.9 ps, trim 11 | -1.7 ps, trim 15 | the same runs |
| track_bw (model) | 12.35 MHz | 9.96 MHz | the same schematic run; the extracted figure from `signoff sim signoff/onilck.toml model --corner typical` on the tree of commit 966daa0 with pulse_gen's new width element and the drawn bank in onilck.toml, before refd's fixed trim cap, which does not touch the pull (beta 0.388 there) |
| relock, cold start (model) | 13 cycles, 13.85 us | 19 cycles, 8.6 us | the same runs as track_bw |
| the injection's charge a pulse | 2.36 pC (typical) | not separable | pulse_gen's block bench drives a schematic copy of the tail and pair with the tank nodes held at vdd; in the tank the charge is the same devices' and only the nodes js and inj carry the drawn wiring |

- The extraction lowers the tank's frequency at every code (3 % at bank 35), most at the low bank
  codes, where the bank's own capacitance is least (the range's top falls from 2.70 to 2.49 GHz),
  and the calibration lands five bank codes lower.
- The pull a pulse falls by 13 % (0.452 to 0.391): the same charge into a tank with more
  capacitance. With the schematic bank's wire loads gone, the schematic alone would have put
  track_bw over its 12 MHz (12.35); on the extracted bank it is 9.96.
- The drawn bank's zero-pull point is 14.6 ps earlier after the tank's crossing; refd's fixed trim
  cap (notes/loop-drawn-bank-pulse-width.md) was sized on the extracted bank, so on the schematic
  the detector's zero sits 18 ps off code 16.
- The sign-off run (`.ci/run`) gives every row on the extracted bank at the three corners; the
  README's results table has them.
