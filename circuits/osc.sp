* osc: the LC tank (level above the cells; no cell definitions, no includes).
* Ports: outp outn bank5 bank4 bank3 bank2 bank1 bank0 inj vtune vbn vdd vss.
* Instances: coil (centre tap at vdd, so the tank's common mode is vdd), osc_core (pair and tail from
* vbn), bank_inj (6-bit bank and the injection: a PMOS switch XSW 40u across the tank, outp to outn,
* whose gate injb the driver inverter XDIp 12u / XDIn 24u pulls low while pulse_gen's inj is high
* and holds at nw between pulses; its n-well nw held near the higher tank node by XWp/XWn and a
* 2.4 pF reservoir XCr, at vdd at rest through XRw), varactor (vtune from dac_r2r).
* Loads outside this level: the CML-to-CMOS buffer's inputs on outp and outn. The tuning decks
* (onilck/tank.py, benches/tuning.py) load the tank with the real buffer (buf_cml2cmos) into 0.5 pF of
* cap_cmim and the divide-by-2's clock input (div2_tspc); benches/blocks/tank.sp and
* benches/blocks/inj_pull.sp still use a 25 fF cap_cmim from each node as the buffer's stand-in.
* bank_inj is drawn: every bench under signoff simulates its extracted netlist (capacitance only,
* fingers merged: signoff/onilck.toml's [[cell]] bank_inj); the other cells are schematics with
* estimated wire loads.
* Tuning (benches/tuning.py: the real buffer and divide-by-2 as loads; each bank code at DAC 0 and
* 127, each run started near the oscillating state of the run before: notes/tuning-bench-cost.md),
* in the sign-off run of b67f84b (bank_inj and inj_pair extracted, the varactor at W 84u): f 1.673
* to 2.472 GHz at typical, 1.614 to 2.447 at slow, 1.731 to 2.474 at fast; adjacent codes overlap by
* at least 516 / 427 / 574 % of a step; the varactor spans 6.16 steps at typical.
* Figures with the drawn bank on the cell before the switch (its injection then the NMOS pair
* XJp/XJn over the pulsed tail XJt 112u), not rerun since: benches/blocks/bank_tank_tran.sp (bank 35,
* DAC 98, the tuning decks' loads, typical, ngspice outside signoff on the tree of commit addaea4
* with the merged extraction in place of the schematic): 1.968 GHz, 0.427 V single-ended peak. Slow
* and fast on the drawn bank with the pair: the sign-off run of commit 4c123a5 (README, Results).
* With the switch at 40u (the tree of commit e1c13b1), of the tank's own benches only
* benches/blocks/bank_gate.sp was rerun (schematic: bank_inj's header); the tuning bench and
* bank_tank_tran.sp were not (bank_tank_tran.sp's runs on the switch branch's 42u cell are in
* notes/bank-inj-header-figures.md), and the final sign-off run's tuning bench gives the range.
* The figures of the tank with bank_inj's former schematic (estimated wire loads, XCf 21u) are in
* notes/tank-header-figures.md.
.subckt osc outp outn bank5 bank4 bank3 bank2 bank1 bank0 inj kick vtune vbn vdd vss
Xcoil outp outn vdd vss coil
Xcore outp outn vbn vss osc_core
Xbank outp outn bank5 bank4 bank3 bank2 bank1 bank0 inj vdd vss bank_inj
Xvar outp outn vtune vss varactor
Xkick outp outn kick vdd vss inj_pair
.ends osc
