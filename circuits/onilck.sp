* onilck: every analog block of the clock generator, as transistors (a level above the cells).
*
* Ports: ref bank5..bank0 d6..d0 inj_en div bb clk_out vdd vss
*   ref      125 MHz CMOS reference (from its source impedance outside)
*   bank5..0 cap bank code (bank5 the MSB), from the logic
*   d6..d0   varactor DAC code (d6 the MSB), from the logic
*   inj_en   injection enable, from the logic
*   div      the divided output (2 GHz / 16), to the logic
*   bb       the bang-bang detector's decision, to the logic
*   clk_out  the CMOS clock into the 0.5 pF distribution load (the load is outside)
*
* Signal path: ref -> pulse_gen -> inj -> bank_inj's injection pair across the tank (osc);
* the tank -> buf_cml2cmos -> clk_out -> div2_tspc -> div8 -> div -> bbpd (d), sampled at
* refd, the reference delayed by pulse_gen's replica of the injection-to-divider path.
* bias_beta biases the oscillator's tail; dac_r2r sets the varactor through vtune.
* Holds no cell definitions and no includes: decks include the cells (or signoff's netlist).
.subckt onilck ref bank5 bank4 bank3 bank2 bank1 bank0 d6 d5 d4 d3 d2 d1 d0 inj_en div bb
+ clk_out vdd vss
xbias vbn vbp vdd vss bias_beta
xdac d6 d5 d4 d3 d2 d1 d0 vtune vdd vss dac_r2r
xosc outp outn bank5 bank4 bank3 bank2 bank1 bank0 inj vtune vbn vdd vss osc
xpg ref inj_en inj refd vdd vss pulse_gen
xbuf outp outn clk_out vdd vss buf_cml2cmos
xd2 clk_out q2 q2b vdd vss div2_tspc
xd8 q2 div vdd vss div8
xpd refd div bb bbb vdd vss bbpd
.ends onilck
