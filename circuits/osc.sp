* osc: the LC tank (level above the cells; no cell definitions, no includes).
* Ports: outp outn bank5 bank4 bank3 bank2 bank1 bank0 inj vtune vbn vdd vss.
* Instances: coil (centre tap at vdd, so the tank's common mode is vdd), osc_core (pair and tail from
* vbn), bank_inj (6-bit bank and the current injection: NMOS pair XJp/XJn with gates at vdd and vss
* over the pulsed tail XJt, whose gate is inj), varactor (vtune from dac_r2r).
* Loads outside this level: the CML-to-CMOS buffer's inputs on outp and outn. The tuning decks
* (onilck/tank.py, benches/tuning.py) load the tank with the real buffer (buf_cml2cmos) into 0.5 pF of
* cap_cmim and the divide-by-2's clock input (div2_tspc); benches/blocks/tank.sp and
* benches/blocks/inj_pull.sp still use a 25 fF cap_cmim from each node as the buffer's stand-in.
* Figures (schematic, estimated wire loads): benches/tuning.py (the real buffer and divide-by-2 as
* loads; each bank code at DAC 0 and 127, each run started near the oscillating state of the run
* before; 3 settling and 6 measured cycles at 10 ps steps: notes/tuning-bench-cost.md) in the
* `.ci/run` sign-off of commit 1b60ef2: f 1.699 to 2.634 GHz at typical, 1.637 to 2.597 slow, 1.760
* to 2.645 fast; adjacent codes overlap by at least 284 / 246 / 312 % of a step; the varactor spans
* at least 3.84 steps at typical. (Earlier configurations' figures: notes/tank-header-figures.md.)
* benches/blocks/tank.sp, bank 35 DAC 75 (schematic, 25 fF placeholders; rerun with ngspice outside
* signoff on the tree of commit caee1c9, cells of the tank unchanged): start-up margin 3.75 (typical),
* 3.15 (slow); total differential capacitance 2.74 pF (typical, small-signal; 2.90 pF slow), Rp 282
* ohm differential (typical; 258 ohm slow), small-signal f0 1.964 GHz (typical).
.subckt osc outp outn bank5 bank4 bank3 bank2 bank1 bank0 inj vtune vbn vdd vss
Xcoil outp outn vdd vss coil
Xcore outp outn vbn vss osc_core
Xbank outp outn bank5 bank4 bank3 bank2 bank1 bank0 inj vdd vss bank_inj
Xvar outp outn vtune vss varactor
.ends osc
