* osc: the LC tank (level above the cells; no cell definitions, no includes).
* Ports: outp outn bank5 bank4 bank3 bank2 bank1 bank0 inj vtune vbn vdd vss.
* Instances: coil (centre tap at vdd, so the tank's common mode is vdd), osc_core (pair and tail from
* vbn), bank_inj (6-bit bank and the injection pair, gates at inj), varactor (vtune from dac_r2r).
* Loads outside this level: the CML-to-CMOS buffer's inputs on outp and outn (a 25 fF cap_cmim each
* stands for them in the benches until that cell exists).
* Figures (schematic, estimated wire loads): benches/tuning.py at typical: f 1.708 to 2.678 GHz,
* overlap at least 278 % of a step, span at least 3.78 steps; 2.000 GHz at bank 35, DAC 75 with a
* single-ended swing of 0.41 V peak and 4.54 mA from vdd with bias and DAC (onilck/tank.py).
* Slow corner: 1.645 to 2.633 GHz; fast: 1.770 to 2.707 GHz (range ends only).
* benches/blocks/tank.sp, bank 35 DAC 75: start-up margin 3.79 (typical), 3.19 (slow), total
* differential capacitance 2.69 pF, Rp 285 ohm differential (typical).
.subckt osc outp outn bank5 bank4 bank3 bank2 bank1 bank0 inj vtune vbn vdd vss
Xcoil outp outn vdd vss coil
Xcore outp outn vbn vss osc_core
Xbank outp outn bank5 bank4 bank3 bank2 bank1 bank0 inj vdd vss bank_inj
Xvar outp outn vtune vss varactor
.ends osc
