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
* Junction areas: left at 0, the kit's formula gives as/ad/ps/pd from w and ng.
* Wire loads: vtune, 50 um at 0.1 fF/um = 5 fF; the ladder nodes are short (abutted resistors).
* Bench: benches/blocks/dac_r2r.sp, typical (figures below).
* Bench: benches/blocks/dac_r2r.sp, typical, loaded by the varactor's vtune node: LSB 9.371 mV
* (ideal 9.375), full-scale error -0.04 %, offset 0.32 mV, DNL max 0.34 LSB, INL max 0.19 LSB,
* smallest step 0.66 LSB (monotone over all 128 codes); step 63 -> 64 glitch 0.44 LSB, within 0.5 LSB
* at once; full-scale step 0 -> 127 settles to 0.5 LSB in 16.3 ns. Supply current at most 40 uA.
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
XWo vtune vss cparasitic c=5f
.ends dac_r2r
