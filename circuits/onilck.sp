* onilck: every analog block of the clock generator, as transistors (a level above the cells).
*
* Ports: ref bank5..bank0 d6..d0 z4..z0 inj_en kick_en inj_hold div_rst pol div bb clk_out vdd vss
*   ref      125 MHz CMOS reference (from its source impedance outside)
*   bank5..0 cap bank code (bank5 the MSB), from the logic
*   d6..d0   varactor DAC code (d6 the MSB), from the logic
*   z4..z0   the detector-zero trim code (refd's delay; z4 the MSB, code 16 nominal, a higher code
*            makes refd later), from the logic
*   inj_en   the switch's injection enable, from the logic; pulse_gen takes it at r's falling edge,
*            so a change 0.1 to 0.5 ns after rising edge n acts on edge n+1 as a whole pulse or none
*   kick_en  the kick's enable (inj_pair's pulsed tail), from the logic, taken as inj_en is; never
*            high with inj_en
*   inj_hold from the logic, asynchronous (its div domain): high while a reference loss is held with
*            the kick acting; pulse_gen holds the switch's pulse off and the kick's on with it, after
*            their flip-flops, so the first edge after a loss in which the reference stopped low
*            gives the kick
*   div_rst  divider reset request (active high), from the logic; pulse_gen retimes it (taken at r's
*            falling edge, passed on after the next rising edge) into div_rstb, which holds div2_tspc
*            and div8 in their reset state (q and div low) and releases them at a fixed delay after a
*            rising reference edge
*   pol      the divider's polarity select, from the logic (a static CMOS level, changed only while
*            the divider is about to be reset and realigned): 0, div2_tspc counts clk_out's rising
*            edges (the state the timing is designed for); 1, its falling edges, which moves div's
*            edges by half a tank period (250 ps), so that div comes back into the detector's slot
*            whichever of the tank's two stable zeros the injection holds
*   div      the divided output (2 GHz / 16), to the logic
*   bb       the bang-bang detector's decision, to the logic
*   clk_out  the CMOS clock into the 0.5 pF distribution load (the load is outside)
*
* Signal path: ref -> pulse_gen -> inj -> bank_inj's driver inverter XDIp/XDIn -> injb -> its PMOS
* switch XSW across the tank (osc); ref -> pulse_gen -> kick -> inj_pair's driver -> its pulsed tail
* and the NMOS pair on the tank (osc);
* the tank -> buf_cml2cmos -> clk_out -> div2_tspc -> div8 -> div -> bbpd (d), sampled at
* refd, the reference delayed by pulse_gen's replica of the injection-to-divider path (trimmed by z).
* pulse_gen's div_rstb resets div2_tspc and div8; pol picks the clk_out edge that div2_tspc counts.
* bias_beta biases the oscillator's tail; dac_r2r sets the varactor through vtune.
* Holds no cell definitions and no includes: decks include the cells (or signoff's netlist).
.subckt onilck ref bank5 bank4 bank3 bank2 bank1 bank0 d6 d5 d4 d3 d2 d1 d0 z4 z3 z2 z1 z0
+ inj_en kick_en inj_hold div_rst pol div bb clk_out vdd vss
xbias vbn vbp vdd vss bias_beta
xdac d6 d5 d4 d3 d2 d1 d0 vtune vdd vss dac_r2r
xosc outp outn bank5 bank4 bank3 bank2 bank1 bank0 inj kick vtune vbn vdd vss osc
xpg ref inj_en kick_en inj_hold div_rst z4 z3 z2 z1 z0 inj kick refd div_rstb vdd vss pulse_gen
xbuf outp outn clk_out vdd vss buf_cml2cmos
xd2 clk_out pol div_rstb q2 q2b vdd vss div2_tspc
xd8 q2 div_rstb div vdd vss div8
xpd refd div bb bbb vdd vss bbpd
.ends onilck
