* buf_cml2cmos: CML-to-CMOS clock buffer, from the LC tank's differential swing to clk_out into 0.5 pF.
*
* Ports: inp inn (tank nodes, common mode vdd through the coil's centre tap, 0.2 to 0.6 V amplitude a
* side), out (CMOS clock, in phase with inp: five inversions), vdd, vss. No bias input.
*
* Topology: each tank node is AC coupled through cap_cmim into a chain of CMOS inverters. The first
* three stages are each AC coupled and self-biased by an rppd feedback resistor from output to input,
* so each sits at its own trip point: its own threshold mismatch is cancelled, and the coupling makes
* each stage slice its input at the input's mean, which pulls a duty error of the previous stage back
* towards 50 %. Stages 4 and 5 are a tapered chain (fan-out about 3) into the load. Only the inn side
* drives out; the inp side is a replica of stages 1 to 3, so that the tank sees equal loads on both
* nodes. A first cut with weak cross-coupled inverters between the phases and DC-coupled stages 2 to 5
* reached 53.2 % duty under mismatch at slow with 0.2 V (notes/buffer-dc-coupled-chain.md); taking
* the cross-coupled pair out did not change that spread (49.3 to 52.8 %), so it was left out.
*
* Sizes (L = 0.13 um, the kit's minimum, throughout: the gain at 2 GHz at the slow corner sets it):
* - XCp/XCn, XC2*, XC3* cap_cmim 8 um x 8 um, about 96 fF: several times a stage's input (12 fF
*   measured at the pin), so most of the swing reaches the gate (0.19 V of 0.2 V at slow, measured).
*   The first pair's bottom plate (MINUS) is on the tank side, so that its substrate parasitic
*   loads the tank and not the gate.
* - XR* rppd w=0.5u l=40u, about 21 kohm: with the stage's gain and the 96 fF coupling the high-pass
*   corner is estimated at about 0.5 GHz (a phase advance at 2 GHz, alike on both sides) and the
*   bias settles within a few ns.
* - Stages 1 and 2: n 2u, p 4u (ng 2): p twice n puts the trip point near vdd/2; fan-out 1 from stage 1
*   to stage 2 for the most gain at 2 GHz (with fan-out 2.5 stage 1 gave only 1.5 at slow,
*   notes/buffer-low-gain-first-cut.md); 0.2 V of input is then near full swing after stage 3.
* - Stage 3: n 4u, p 8u; stage 4: n 12u, p 24u; stage 5: n 36u (ng 12), p 68u (ng 24) into 0.5 pF.
*   p5 = 68u sets the balance of out's rising and falling edges: 72u gave +0.4 to +0.6 % duty, 60u
*   gave -0.9 to -1.4 % (notes/buffer-final-stage-ratio.md).
* Junction areas: left at 0, so the kit's formula gives them from w and ng (e.g. stage 5: n as 7.7,
* ad 6.8 um2; p as 13.8, ad 12.9 um2; stage 1: n as = ad = 0.68 um2; p as 1.36, ad 0.76 um2).
* Estimated wire loads (cap_cmim (sized to the estimate) to vss, about 0.1 fF/um): inp, inn 1 fF each (the coupling cap's
* bottom plate and 5 um of wire); bp bn cp cn 1 fF (10 um); dp dn 1.5 fF (15 um); en 3 fF (30 um to the
* 68u/36u stage); out 3 fF (30 um inside the cell; the distribution wire is the 0.5 pF load).
*
* Measured (benches/blocks/buf_cml2cmos.sp, 2.0 GHz, 0.5 pF cap_cmim plus a 1u/2u inverter):
*   duty_pct typical 50.00 to 50.11, slow 49.99 to 50.14, fast 50.21 to 50.25 over 0.2 to 0.6 V;
*   benches/blocks/buf_cml2cmos_mc.sp (the kit's mismatch sections, seeds 1 to 30, at 0.2, 0.4 and
*   0.6 V): typical 49.10 to 50.76, slow 48.84 to 51.08, fast 49.50 to 50.74 (sd 0.34, 0.47, 0.28);
*   1.96 and 2.04 GHz (nominal, 0.2 and 0.6 V): 49.99 to 50.25 at every corner;
*   power_mw typical 2.95 to 3.01 (0.5 pF CV^2f included), slow 2.63 to 2.75, fast 3.28 to 3.29;
*   trise_ps / tfall_ps (20-80 %) typical 44.9 / 39.4, slow 67.1 / 59.6, fast 31.1 / 28.4;
*   delay_rise_ps (v(inp)-v(inn) crossing to out at vdd/2) typical 249 / 226 / 215 at 0.2 / 0.4 /
*   0.6 V, slow 349 / 313 / 297, fast 175 / 162 / 156;
*   cin_ff (inp pin, large-signal at 2 GHz) typical 11.6 to 12.0, slow 10.2 to 11.1, fast 13.0 to 14.3.
.subckt buf_cml2cmos inp inn out vdd vss
XCp ap inp cap_cmim w=8u l=8u
XCn an inn cap_cmim w=8u l=8u
* stage 1, self-biased
XN1p bp ap vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XP1p bp ap vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XR1p bp ap vss rppd w=0.5u l=40u
XN1n bn an vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XP1n bn an vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XR1n bn an vss rppd w=0.5u l=40u
* stage 2, AC coupled, self-biased
XC2p a2p bp cap_cmim w=8u l=8u
XC2n a2n bn cap_cmim w=8u l=8u
XN2p cp a2p vss vss sg13_lv_nmos w=2u l=0.13u
XP2p cp a2p vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XR2p cp a2p vss rppd w=0.5u l=40u
XN2n cn a2n vss vss sg13_lv_nmos w=2u l=0.13u
XP2n cn a2n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XR2n cn a2n vss rppd w=0.5u l=40u
* stage 3, AC coupled, self-biased (p side: dummy)
XC3p a3p cp cap_cmim w=8u l=8u
XC3n a3n cn cap_cmim w=8u l=8u
XN3p dp a3p vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XP3p dp a3p vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XR3p dp a3p vss rppd w=0.5u l=40u
XN3n dn a3n vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XP3n dn a3n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XR3n dn a3n vss rppd w=0.5u l=40u
* stage 4
XN4n en dn vss vss sg13_lv_nmos w=12u l=0.13u ng=4
XP4n en dn vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8
* stage 5
XN5 out en vss vss sg13_lv_nmos w=36u l=0.13u ng=12
XP5 out en vdd vdd sg13_lv_pmos w=68u l=0.13u ng=24
* estimated wire loads
XWip inp vss cap_cmim w=0.765u l=0.765u
XWin inn vss cap_cmim w=0.765u l=0.765u
XWbp bp vss cap_cmim w=0.765u l=0.765u
XWbn bn vss cap_cmim w=0.765u l=0.765u
XWcp cp vss cap_cmim w=0.765u l=0.765u
XWcn cn vss cap_cmim w=0.765u l=0.765u
XWdp dp vss cap_cmim w=0.948u l=0.948u
XWdn dn vss cap_cmim w=0.948u l=0.948u
XWen en vss cap_cmim w=1.362u l=1.362u
XWout out vss cap_cmim w=1.362u l=1.362u
.ends
