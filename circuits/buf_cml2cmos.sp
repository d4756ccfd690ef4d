* buf_cml2cmos: CML-to-CMOS clock buffer, from the LC tank's differential swing to clk_out into 0.5 pF.
*
* Ports: inp inn (tank nodes, common mode vdd through the coil's centre tap, 0.2 to 0.6 V amplitude a
* side), out (CMOS clock, in phase with v(inp)-v(inn)), vdd, vss. No bias input (the tails are biased
* inside from an rppd and a diode-connected NMOS).
*
* Topology: the first two stages slice the differential crossing of inp and inn; CMOS stages follow.
* - Stage 1: NMOS differential pair XM1p/XM1n, gates DC coupled to the tank (its common mode, vdd, is
*   a good NMOS gate level: the common-source node sits near 0.45 V at typical), rppd loads to vdd,
*   NMOS tail XMt1. Its output crossing follows v(inp)-v(inn) and not either node alone, so the tank's
*   common mode (and the injection's kick of it) does not enter the timing.
* - Stage 2: a second NMOS pair XM2p/XM2n on stage 1's outputs (common mode about 1.0 V), rppd loads,
*   tail XMt2: more limiting, so that stage 3 sees an edge whose height and slope depend less on the
*   tank's amplitude. op2 is in phase with inp.
* - Bias: XRb (rppd) into the diode XMb sets vb; both tails mirror it. Iref = (vdd - Vgs)/R(rppd), and
*   each load is rppd too, so the stages' swings (I times R) follow vdd - Vgs, not rppd's corner.
* - Stages 3, 4 and 5: op2 is AC coupled (cap_cmim) into a CMOS inverter self-biased at its own trip
*   point by an rppd from output to input, and stage 3's output likewise into stage 4, stage 4's into
*   stage 5. Each slices at its input's mean, so the pairs' output common mode and the inverters' own
*   threshold offsets drop out and a duty error is pulled back at each stage (a DC-coupled chain
*   spread the duty: notes/buffer-dc-coupled-chain.md). Stage 5 DC coupled from stage 4 put the slow
*   corner's 0.2 V case at 53.13 % under mismatch: stage 4's edge is still slow there and stage 5
*   sliced it at its own trip point (notes/buffer-duty-slow-mismatch.md). Stage 6 drives the load.
* - Inversions: op2 (in phase) -> 3 -> 4 -> 5 -> 6: out is in phase with inp. on2 is left without a
*   CMOS load (nothing downstream of it); stage 2 sits between it and the tank, so inp and inn still see
*   equal loads (cin below, at both pins).
* Why two pairs and not one or three (notes/buffer-amplitude-to-delay.md): an NMOS pair at 1.2 V with
* rppd loads gives a gain near 1.2 to 1.7 a stage at 2 GHz, so the pairs keep the crossing but barely
* steepen the edge; the first rail-to-rail inverter then still turns slope into delay. A third pair
* made the typical figure better (8.5 ps over 0.2 to 0.6 V) but its tail ran out of headroom at slow
* (62 % duty at 0.2 V); one pair gave about 13 ps at typical.
*
* Sizes (L = 0.13 um unless given):
* - XM1p/XM1n 4u (ng 2): input capacitance about 7 fF a side at typical (below the 12 fF of the
*   AC-coupled inverters this cell replaced); 8u gave 13 to 17 fF for the same delay spread.
* - XR1p/XR1n rppd w=1u l=2.5u, about 0.8 kohm; XMt1 8u ng 2 L 0.26u (4 times XMb): about 0.4 mA at
*   typical, a swing near 0.4 V differential peak with a pole near 9 GHz (fast: little delay of its own).
* - XM2p/XM2n 8u (ng 4), XR2p/XR2n rppd w=1u l=3.5u (about 1.1 kohm), XMt2 12u ng 2 L 0.26u (6 times
*   XMb, about 0.6 mA): with 8u of tail the slow corner's 0.2 V case came out at 53.4 % duty (the
*   swing into stage 3 too small); 12u gives 50.98 % (no mismatch).
* - XMb 2u L 0.26u, XRb rppd w=0.5u l=10u (about 5.5 kohm): Iref about 0.1 mA at typical. L 0.26u
*   in the mirror for a higher output resistance of the tails.
* - XC3 cap_cmim 8u x 8u (about 96 fF), XC4 10u x 10u (about 150 fF), XC5 12u x 12u (about 216 fF):
*   three to five times the next gate; XR3, XR4, XR5 rppd w=0.5u l=40u (about 21 kohm), bias settling
*   within a few ns, high-pass corner well under 2 GHz.
* - Stage 3 n 3u (ng 2), p 6u (ng 3); stage 4 n 6u (ng 3), p 12u (ng 6): 1.5 times the first cut's
*   2u/4u and 4u/8u, for more gain at 2 GHz at slow (there the first cut's stages gave 1.7 and 1.2);
*   twice (4u/8u, 8u/16u) spread the delay over amplitude more at typical and fast, and stage 4 alone
*   doubled left stage 3 too weak (51.78 % nominal at slow 0.2 V). Stage 5 n 12u, p 24u; stage 6 n
*   36u (ng 12), p 68u (ng 24) into 0.5 pF; p 68u balances out's edges into the load
*   (notes/buffer-final-stage-ratio.md).
* Junction areas: left at 0, so the kit's formula gives them from w and ng.
* Estimated wire loads (cap_cmim sized to the estimate, about 0.1 fF/um): inp, inn 1 fF each (10 um
* to the pair); cs1, cs2 0.5 fF (5 um); op1, on1, op2, on2 1 fF (10 um); b (stage 3 out) 1 fF; c
* (stage 4 out) 1.5 fF (15 um); d 3 fF (30 um to the 68u/36u stage); out 3 fF (30 um inside the
* cell; the distribution wire is the 0.5 pF load).
*
* Measured (schematic; benches/blocks/buf_cml2cmos.sp, 2.0 GHz, two antiphase sines at vdd through
* about 100 ohm of rppd each, 0.5 pF cap_cmim plus a 1u/2u inverter; corner by the bench's include;
* run with ngspice outside signoff at typical, slow and fast on the tree of commit a9031bd, after the
* change of stages 3 to 5):
* delay_rise_ps (v(inp)-v(inn) crossing to out at vdd/2) at 0.2 / 0.4 / 0.6 V a side: typical
*   245.4 / 233.6 / 230.3 (delay_span_ps 15.08), slow 342.4 / 330.1 / 326.8 (15.53), fast 177.0 /
*   167.4 / 164.4 (12.68): the target of about 5 ps is NOT met (the cell before: 34 / 52 / 19 ps);
*   kick_pp_ps (the injection's amplitude pattern, amplitude only) typical 2.63, slow 2.56, fast 2.22;
*   delay_cm_span_ps (vcm = vdd -+ 0.1 V at 0.4 V) typical 0.61, slow 1.18, fast 0.14;
*   duty_pct nominal typical 49.99 to 50.03, slow 49.74 to 49.77, fast 50.05 to 50.06;
*   power_mw typical 4.11 to 4.15 (0.5 pF CV^2f included), slow 3.41 to 3.48, fast 4.84 to 4.86;
*   trise_ps / tfall_ps (20-80 %, at 0.4 V) typical 46.5 / 41.3, slow 69.9 / 62.6, fast 32.2 / 29.6;
*   cin_ff (large-signal at 2 GHz) typical 8.87 / 7.87 / 7.45, slow 8.30 / 7.43 / 7.08, fast 9.42 /
*   8.39 / 7.89; inn within 0.02 fF of inp at every corner and amplitude.
*   benches/blocks/buf_cml2cmos_mc.sp (the kit's mismatch sections, seeds 1 to 30 a corner, each run
*   at 0.2, 0.4 and 0.6 V, same runs): duty_pct typical 49.67 to 50.56 (sd 0.20), slow 49.25 to
*   50.49 (sd 0.25 to 0.26), fast 49.81 to 50.56 (sd 0.18), within the specification's 47 to 53 %
*   over all 270 cases; delay_span_ps over the seeds: typical 14.51 to 15.69, slow 14.92 to 16.34,
*   fast 12.38 to 13.15.
.subckt buf_cml2cmos inp inn out vdd vss
* stage 1: NMOS pair on the tank, rppd loads, mirrored tail
XM1p on1 inp cs1 vss sg13_lv_nmos w=4u l=0.13u ng=2
XM1n op1 inn cs1 vss sg13_lv_nmos w=4u l=0.13u ng=2
XR1p vdd on1 vss rppd w=1u l=2.5u
XR1n vdd op1 vss rppd w=1u l=2.5u
XMt1 cs1 vb vss vss sg13_lv_nmos w=8u l=0.26u ng=2
* stage 2: NMOS pair on stage 1, rppd loads, mirrored tail (op2 in phase with inp)
XM2p on2 op1 cs2 vss sg13_lv_nmos w=8u l=0.13u ng=4
XM2n op2 on1 cs2 vss sg13_lv_nmos w=8u l=0.13u ng=4
XR2p vdd on2 vss rppd w=1u l=3.5u
XR2n vdd op2 vss rppd w=1u l=3.5u
XMt2 cs2 vb vss vss sg13_lv_nmos w=12u l=0.26u ng=2
* bias: rppd into a diode-connected NMOS
XRb vdd vb vss rppd w=0.5u l=10u
XMb vb vb vss vss sg13_lv_nmos w=2u l=0.26u
* stage 3: AC coupled, self-biased inverter
XC3 a3 op2 cap_cmim w=8u l=8u
XN3 b a3 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XP3 b a3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
XR3 b a3 vss rppd w=0.5u l=40u
* stage 4: AC coupled, self-biased inverter
XC4 a4 b cap_cmim w=10u l=10u
XN4 c a4 vss vss sg13_lv_nmos w=6u l=0.13u ng=3
XP4 c a4 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6
XR4 c a4 vss rppd w=0.5u l=40u
* stage 5
XC5 a5 c cap_cmim w=12u l=12u
XN5 d a5 vss vss sg13_lv_nmos w=12u l=0.13u ng=4
XP5 d a5 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8
XR5 d a5 vss rppd w=0.5u l=40u
* stage 6
XN6 out d vss vss sg13_lv_nmos w=36u l=0.13u ng=12
XP6 out d vdd vdd sg13_lv_pmos w=68u l=0.13u ng=24
* estimated wire loads
XWip inp vss cap_cmim w=0.765u l=0.765u
XWin inn vss cap_cmim w=0.765u l=0.765u
XWs1 cs1 vss cap_cmim w=0.53u l=0.53u
XWs2 cs2 vss cap_cmim w=0.53u l=0.53u
XWp1 op1 vss cap_cmim w=0.765u l=0.765u
XWn1 on1 vss cap_cmim w=0.765u l=0.765u
XWp2 op2 vss cap_cmim w=0.765u l=0.765u
XWn2 on2 vss cap_cmim w=0.765u l=0.765u
XWb b vss cap_cmim w=0.765u l=0.765u
XWc c vss cap_cmim w=0.948u l=0.948u
XWd d vss cap_cmim w=1.362u l=1.362u
XWout out vss cap_cmim w=1.362u l=1.362u
.ends
