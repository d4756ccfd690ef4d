* osc: the LC tank (level above the cells; no cell definitions, no includes).
* Ports: outp outn bank5 bank4 bank3 bank2 bank1 bank0 inj vtune vbn vdd vss.
* Instances: coil (centre tap at vdd, so the tank's common mode is vdd), osc_core (pair and tail from
* vbn), bank_inj (6-bit bank and the current injection: NMOS pair XJp/XJn with gates at vdd and vss
* over the pulsed tail XJt, whose gate is inj), varactor (vtune from dac_r2r).
* Loads outside this level: the CML-to-CMOS buffer's inputs on outp and outn. The tuning decks
* (onilck/tank.py, benches/tuning.py) load the tank with the real buffer (buf_cml2cmos) into 0.5 pF of
* cap_cmim and the divide-by-2's clock input (div2_tspc); benches/blocks/tank.sp and
* benches/blocks/inj_pull.sp still use a 25 fF cap_cmim from each node as the buffer's stand-in.
* Figures (schematic, estimated wire loads): benches/tuning.py at typical, with the current injection
* and the real buffer and divide-by-2: f 1.706 to 2.656 GHz, overlap at least 273 % of a step, span
* at least 3.73 steps; 2.000 GHz lies inside the DAC range of banks 33 to 37 (bank 35: 1.973 GHz at
* DAC 0 to 2.029 GHz at DAC 127, single-ended swing 0.40 to 0.42 V peak, 7.0 to 7.1 mA from vdd with
* bias, DAC, buffer and divide-by-2).
* Earlier figures, with the 25 fF placeholders and the earlier injection pair (not rerun): 2.0004 GHz
* at bank 35, DAC 75 (0.41 V single-ended peak, 4.54 mA with bias and DAC); slow corner 1.645 to
* 2.633 GHz, fast 1.770 to 2.707 GHz (range ends only, onilck/tank.py).
* benches/blocks/tank.sp, bank 35 DAC 75 (schematic, 25 fF placeholders; rerun by hand on the tree of
* commit caee1c9, cells of the tank unchanged): start-up margin 3.75 (typical), 3.15 (slow); total
* differential capacitance 2.74 pF (typical, small-signal; 2.90 pF slow), Rp 282 ohm differential
* (typical; 258 ohm slow), small-signal f0 1.964 GHz (typical).
.subckt osc outp outn bank5 bank4 bank3 bank2 bank1 bank0 inj vtune vbn vdd vss
Xcoil outp outn vdd vss coil
Xcore outp outn vbn vss osc_core
Xbank outp outn bank5 bank4 bank3 bank2 bank1 bank0 inj vdd vss bank_inj
Xvar outp outn vtune vss varactor
.ends osc
