* dac_r2r: 7-bit R-2R ladder in rppd with CMOS inverter bit switches.
* Ports: d6 d5 d4 d3 d2 d1 d0 vtune vdd vss (d6 the MSB). vtune = vdd*code/128 (ideal).
* Topology: bit k: a small inverter (d -> db) and a switch inverter (db -> sk) that puts sk at vdd when
* dk = 1 and at vss when 0; sk drives the 2R leg (two units in series) into ladder node nk; R units
* join nk to nk+1; the LSB end n0 has a 2R termination to vss through a
* dummy switch inverter (input at vdd, output low), so that every 2R leg carries the same switch; vtune is the MSB node.
* Sizes: unit R = rppd w=1u l=38u, about 10 kohm (260 ohm/sq; 1u wide for matching, 2R as two units
* for the same reason): 3R*vdd draws at most 40 uA, and the output resistance is R = 10 kohm.
* Switch inverters PMOS 4u / NMOS 2u (L 0.13u): about 150 ohm either way, 0.75 % of 2R, equal in every
* bit so it scales the gain and adds no DNL to first order.
* Output filter: cap_cmim XCf from vtune to vss, w = l = 44.7u (2000 um2 at 1.5 fF/um2: 3.00 pF, AC
* at 1 MHz, typical). With the ladder's output resistance (9.9 kohm, AC at vtune; one rppd unit
* 9.83 kohm at DC) it sets a time constant of 29.7 ns, 33 ns with the varactor's vtune load. Reason:
* the drift tracker (rtl/drift_track.sv) dithers the LSB with a first-order sigma-delta at 125 MHz
* so that the mean code moves in 1/16 LSB steps; the filter averages the dither. A 1-LSB square wave
* at 62.5 MHz (fraction 1/2) leaves tanh(16 ns/(4 tau)), about 0.13 LSB at 30 ns, of ripple; one
* clock in 16 (fraction 1/16) about 0.2 LSB. At 2 GHz the cap also holds vtune (26 ohm). The pole (about 5 MHz) sits far above the drift loop's
* bandwidth (at most 100 kHz). Cost: 2000 um2, and a full-scale step now takes about 180 ns.
* Junction areas: left at 0, the kit's formula gives as/ad/ps/pd from w and ng.
* Wire loads: vtune, 50 um at 0.1 fF/um = 5 fF; the ladder nodes are short (abutted resistors).
* Bench: benches/blocks/dac_r2r.sp, typical, loaded by the varactor's vtune node, bits driven by kit
* inverters: LSB 9.371 mV (ideal 9.375), full-scale error -0.04 %, offset 0.32 mV, DNL max 0.34 LSB,
* INL max 0.19 LSB, smallest step 0.66 LSB (at 63 -> 64; monotone over all 128 codes).
* With the filter: step 63 -> 64 glitch 0.0004 LSB, settles to 0.1 LSB in 54.4 ns; full-scale step
* 0 -> 127 settles to 0.5 LSB in 180.8 ns (16.3 ns without the filter). Sigma-delta dither at code
* 64, bit 0 from a kit inverter: alternating at 62.5 MHz, ripple 0.104 LSB peak-to-peak (0.98 mV),
* mean 64.509 (ideal 64.5); at 1 clock in 16 (8 ns every 128 ns), ripple 0.193 LSB peak-to-peak,
* mean 64.064 (ideal 64.0625). Supply current at most 40 uA (static; unchanged by the filter).
.subckt dac_r2r d6 d5 d4 d3 d2 d1 d0 vtune vdd vss
XA0 db0 d0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XB0 db0 d0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XP0 s0 db0 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6
XN0 s0 db0 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XL0a s0 m0 vss rppd w=1u l=38u
XL0b m0 n0 vss rppd w=1u l=38u
XA1 db1 d1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XB1 db1 d1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XP1 s1 db1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6
XN1 s1 db1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XL1a s1 m1 vss rppd w=1u l=38u
XL1b m1 n1 vss rppd w=1u l=38u
XA2 db2 d2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XB2 db2 d2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XP2 s2 db2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6
XN2 s2 db2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XL2a s2 m2 vss rppd w=1u l=38u
XL2b m2 n2 vss rppd w=1u l=38u
XA3 db3 d3 vdd vdd sg13_lv_pmos w=1u l=0.13u
XB3 db3 d3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XP3 s3 db3 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6
XN3 s3 db3 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XL3a s3 m3 vss rppd w=1u l=38u
XL3b m3 n3 vss rppd w=1u l=38u
XA4 db4 d4 vdd vdd sg13_lv_pmos w=1u l=0.13u
XB4 db4 d4 vss vss sg13_lv_nmos w=0.5u l=0.13u
XP4 s4 db4 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6
XN4 s4 db4 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XL4a s4 m4 vss rppd w=1u l=38u
XL4b m4 n4 vss rppd w=1u l=38u
XA5 db5 d5 vdd vdd sg13_lv_pmos w=1u l=0.13u
XB5 db5 d5 vss vss sg13_lv_nmos w=0.5u l=0.13u
XP5 s5 db5 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6
XN5 s5 db5 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XL5a s5 m5 vss rppd w=1u l=38u
XL5b m5 n5 vss rppd w=1u l=38u
XA6 db6 d6 vdd vdd sg13_lv_pmos w=1u l=0.13u
XB6 db6 d6 vss vss sg13_lv_nmos w=0.5u l=0.13u
XP6 s6 db6 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6
XN6 s6 db6 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XL6a s6 m6 vss rppd w=1u l=38u
XL6b m6 vtune vss rppd w=1u l=38u
* termination 2R at the LSB end
XTP st vdd vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6
XTN st vdd vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XT0a n0 t0 vss rppd w=1u l=38u
XT0b t0 st vss rppd w=1u l=38u
XR0 n0 n1 vss rppd w=1u l=38u
XR1 n1 n2 vss rppd w=1u l=38u
XR2 n2 n3 vss rppd w=1u l=38u
XR3 n3 n4 vss rppd w=1u l=38u
XR4 n4 n5 vss rppd w=1u l=38u
XR5 n5 vtune vss rppd w=1u l=38u
XWo vtune vss cap_cmim w=1.773u l=1.773u
* output filter: 3.0 pF (44.7u x 44.7u at 1.5 fF/um2), about 30 ns with the 10 kohm ladder
XCf vtune vss cap_cmim w=44.7u l=44.7u
.ends dac_r2r
