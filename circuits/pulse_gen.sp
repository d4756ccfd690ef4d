* pulse_gen: injection pulse generator and the detector's delayed reference (refd).
* Ports: ref inj_en inj refd vdd vss.
* Topology:
*   ref -> input inverters i1 (2u/4u), i2 (4u/8u) -> r: squares the off-chip edge (100 ps edges through
*   the source's 50 ohm in the bench).
*   Delay-and-AND: r -> rppd (0.5u x 2.6u, about 1.4 kohm) -> cap_cmim (3.2u x 3.2u) -> inverter b -> rdn
*   = NOT(r delayed); NAND3(r, rdn, inj_en) -> three inverters (3u/6u, 9u/18u, 24u/48u) -> inj.
*   inj = ref AND NOT(delayed ref) AND inj_en: one pulse on each rising ref edge, none on the falling edge.
*   The RC sets part of the width with passive parts, so the width moves less over corners than an
*   inverter chain of the same delay.
*   refd: a chain of 6 inverter stages from r (stages q1..q4 1u/2u, each with an idle 0.5u/1u gate as
*   fan-out load; q5 1.5u/3u; q6 4u/8u ng=2, sized for bbpd's clk input of about 32 fF). The delay knob
*   is the stage count: add or remove stages in pairs (like q1..q4, keeping refd in phase with ref) at
*   about 35 ps a stage at typical (26 fast, 49 slow).
* Sizes: the output stage 24u/48u (ng=8/16) drives the injection tail's gate in bank_inj (XJt
*   64u/0.13u, about 190 fF charge-equivalent with the driver's crowbar, measured by
*   benches/blocks/inj_pull.sp) in about 23/17 ps; the first cut's 12u/24u, sized for a 40 fF load
*   before the injection became a pulsed tail, gave a 60 ps rise at typical and no full swing at slow
*   (notes/tank-injection-current.md). The taper 3-9-24 keeps each stage near a fan-out of 2.7.
*   NAND3 NMOS 4u (ng=2) in series, PMOS 2u.
* Junction areas: as/ad/ps/pd left 0, the kit's formula computes them from w and ng.
* Wire loads (cap_cmim (sized to the estimate), 0.1 fF/um): r 2 fF (20 um to the NAND, RC and chain), nd 1 fF, o2 1 fF, rdn 1 fF.
* Measured (benches/blocks/pulse_gen.sp; inj loaded with bank_inj's tail XJt 64u/0.13u under XJp
* 80u/0.13u and 3 fF of wire; ref port at vdd/2 to inj at vdd/2; edges 10-90 %):
*   typical: inj peak 1.18 V, width 81.3 ps, delay to rise 239.8 ps, to pulse centre 280.4 ps, edges
*            47.5/29.9 ps, refd 296.2 ps (35.3 ps a stage), supply 81 uA, no pulse with inj_en low or
*            on ref's falling edge (inj below 0.03 mV), input capacitance ref 7.9 to 9.1 fF, inj_en
*            7.4 to 9.4 fF.
*   slow:    NOT MET: a runt pulse, inj peaks at 0.53 V (below vdd/2, 0.57 V): no width, delay or edge
*            figures; refd 407.7 ps (49.2 ps a stage), supply 58 uA.
*   fast:    inj peak 1.27 V, width 66.7 ps, delay 181.7 ps, centre 215.1 ps, edges 32.9/23.1 ps,
*            refd 223.8 ps (26.2 ps a stage), supply 91 uA.
*   The 23/17 ps edges in Sizes are inj_pull.sp's stand-in driver (a PWL through 125 ohm into the
*   output stage alone); behind this cell's own NAND3 and pre-drivers the pulse narrows from the RC's
*   width (about 108 ps) and does not reach vdd/2 at the slow corner.
.subckt pulse_gen ref inj_en inj refd vdd vss
* ---- input buffer: sharpens the off-chip edge ----
Xi1n rb ref vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xi1p rb ref vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
Xi2n r rb vss vss sg13_lv_nmos w=4u l=0.13u ng=1
Xi2p r rb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
* ---- pulse delay: rppd-cap_cmim RC from r, then one inverter: rdn = NOT(r delayed) ----
Xrd r nr vss rppd w=0.5u l=2.6u b=0
Xcd nr vss cap_cmim w=3.2u l=3.2u
Xbn rdn nr vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
Xbp rdn nr vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
* ---- AND: NAND3(r, rdn, inj_en) and the output driver ----
Xg1n nd r s1 vss sg13_lv_nmos w=4u l=0.13u ng=2
Xg2n s1 rdn s2 vss sg13_lv_nmos w=4u l=0.13u ng=2
Xg3n s2 inj_en vss vss sg13_lv_nmos w=4u l=0.13u ng=2
Xg1p nd r vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xg2p nd rdn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xg3p nd inj_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xx1n o1 nd vss vss sg13_lv_nmos w=3u l=0.13u ng=1
Xx1p o1 nd vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
Xx2n o2 o1 vss vss sg13_lv_nmos w=9u l=0.13u ng=3
Xx2p o2 o1 vdd vdd sg13_lv_pmos w=18u l=0.13u ng=6
Xx3n inj o2 vss vss sg13_lv_nmos w=24u l=0.13u ng=8
Xx3p inj o2 vdd vdd sg13_lv_pmos w=48u l=0.13u ng=16
* ---- refd: replica delay chain of 6 inverter stages from r ----
Xq1n q1 r vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xq1p q1 r vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xf1n vss q1 vss vss sg13_lv_nmos w=0.5u l=0.13u
Xf1p vdd q1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
Xq2n q2 q1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xq2p q2 q1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xf2n vss q2 vss vss sg13_lv_nmos w=0.5u l=0.13u
Xf2p vdd q2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
Xq3n q3 q2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xq3p q3 q2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xf3n vss q3 vss vss sg13_lv_nmos w=0.5u l=0.13u
Xf3p vdd q3 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
Xq4n q4 q3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xq4p q4 q3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xf4n vss q4 vss vss sg13_lv_nmos w=0.5u l=0.13u
Xf4p vdd q4 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
Xq5n q5 q4 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
Xq5p q5 q4 vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1
Xq6n refd q5 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
Xq6p refd q5 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
* ---- estimated wire loads (0.1 fF/um) ----
Xw1 r   vss cap_cmim w=1.103u l=1.103u
Xw2 nd  vss cap_cmim w=0.765u l=0.765u
Xw4 o2  vss cap_cmim w=0.765u l=0.765u
Xw3 rdn vss cap_cmim w=0.765u l=0.765u
.ends pulse_gen
