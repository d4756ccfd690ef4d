* pulse_gen: injection pulse generator and the detector's delayed reference (refd).
* Ports: ref inj_en inj refd vdd vss.
* Topology:
*   ref -> input inverters i1 (2u/4u), i2 (4u/8u) -> rb (inverted), r: squares the off-chip edge (100 ps
*   edges through the source's 50 ohm in the bench).
*   Delay-and-AND with the AND in the output stage: inj = NOR(xa, xb), where
*     xa = NOT(r AND inj_en): NAND2(r, inj_en) and two inverters (16u/32u, 64u/128u), a plain step;
*     xb = r delayed: rb -> rppd (0.5u x 3.0u, about 1.6 kohm) -> cap_cmim (3.2u x 3.2u) -> three
*     inverters (2u/4u, 12u/24u, 64u/128u), a plain step.
*   inj rises when xa falls (r's rising edge) and falls when xb rises (the RC's delay later): one pulse
*   on each rising ref edge, none on the falling edge (xa is high again before xb falls) and none with
*   inj_en low (xa stays high). Both edges of the pulse come from full-swing steps through their own
*   driver chains, so no stage in the chain has to pass a 100 ps pulse into a large load: the first
*   cut, a NAND3 followed by a three-inverter driver into the tail, narrowed the pulse at every stage
*   and gave only a runt at the slow corner (notes/timing-pulse-slow-corner.md).
*   The RC sets the width with passive parts; rppd's and cap_cmim's corners widen the pulse at the
*   slow corner, where the tail is weakest, so the charge a pulse moves less than the width does.
*   refd: the detector's sampling edge, ref delayed through a chain of 18 inverter stages from r: q1..q4
*   (1u/2u, each with an idle 0.5u/1u gate as fan-out load), p1..p9 (1u/2u with a 3.8u/7.6u idle gate,
*   about 75 ps a stage), u1..u3 (like q1), q5 1.5u/3u and q6 4u/8u ng=2 (for bbpd's clk input, about
*   32 fF). It is a replica, in CMOS gate delays, of the path from ref to div's locked edge: the pulse
*   generator, the buffer and the divider, all gate delays that scale alike over corners. The first
*   cut (6 stages, 311 ps at typical) replicated the pulse generator only; in the loop its zero moved
*   by about 300 ps between corners (docs/timing.md). The chain's length was set from the locked loop
*   runs at the three corners, with div2_tspc toggling on the falling clk edge (half a tank period, so
*   that one chain length serves all three); what a fixed chain cannot follow is about 60 ps of
*   difference between the corners. Each p stage is four devices for 75 ps, so the chain adds little
*   to the loop deck's run time (a 28-stage chain of q-type stages made the loop run 1.7 times slower).
* Sizes: the NOR2 drives the injection tail's gate in bank_inj (XJt 160u/0.13u, about 2.5 times the
*   190 fF that inj_pull.sp measured for the 64u tail; scaled, not measured): its two series PMOS are 300u each (ng=100; the stack acts as a 150u PMOS, near
*   a 75u NMOS), its two parallel NMOS 80u each, for 10-90 % edges near 35 ps at typical. Each NOR
*   input is about 0.6 pF (a 300u PMOS and an 80u NMOS); the 64u/128u last inverter of each path
*   drives it at a fan-out near 2, the 16u/32u (path A) and 12u/24u (path B) before it at 4 to 5.
*   The series PMOS at the output node takes xa (the edge that starts the pulse arrives last there),
*   the one at vdd takes xb (low, on, before the pulse starts). NAND2: NMOS 8u (ng=4) in series, PMOS
*   6u. Path B's first inverter (2u/4u) is the RC's only load. The tail and this stage were sized
*   together from the loop: with a 64u tail (1.4 pC a pulse) the typical transistor loop run pulled in
*   by only 0.1 of the phase error a reference cycle; with 160u (3.0 pC) by 0.27 to 0.31
*   (notes/loop-not-locked.md).
* Junction areas: as/ad/ps/pd left 0, the kit's formula computes them from w and ng.
* Wire loads (cap_cmim sized to the estimate, 0.1 fF/um): r 2 fF (20 um to the NAND, RC and refd chain),
*   na 1 fF, xa 3 fF and xb 3 fF (30 um to the output stage), inj's 3 fF is in bank_inj's bench load.
* Measured (benches/blocks/pulse_gen.sp; inj loaded with bank_inj's tail XJt 160u/0.13u under XJp
* 200u/0.13u and 3 fF of wire; ref port at vdd/2 to inj at vdd/2; edges 10-90 %):
*   typical: inj peak 1.22 V, width 96.4 ps, delay to rise 257.2 ps, to pulse centre 305.4 ps, edges
*            36.0/35.5 ps, refd 1100.4 ps (33.4 ps a q stage), supply 523 uA, tail charge 2.96 pC; no
*            pulse with inj_en low (inj below 0.2 mV) or on ref's falling edge (below 30 mV); input
*            capacitance ref 7.9 to 9.1 fF, inj_en 16.2 to 18.9 fF.
*   slow:    inj peak 1.14 V, width 117.1 ps, delay 351.5 ps, centre 410.1 ps, edges 47.0/47.7 ps,
*            refd 1523.5 ps (46.6 ps a q stage), supply 475 uA, tail charge 2.27 pC.
*   fast:    inj peak 1.28 V, width 77.7 ps, delay 197.6 ps, centre 236.4 ps, edges 28.2/29.5 ps,
*            refd 825.7 ps (24.7 ps a q stage), supply 580 uA, tail charge 3.40 pC.
*   (slow and fast: the same deck with the corner's include swapped.) The first cut (NAND3 and a
*   three-inverter driver) gave 81.3 ps at typical and a 0.53 V runt at slow into a 64u tail.
.subckt pulse_gen ref inj_en inj refd vdd vss
* ---- input buffer: sharpens the off-chip edge ----
Xi1n rb ref vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xi1p rb ref vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
Xi2n r rb vss vss sg13_lv_nmos w=4u l=0.13u ng=1
Xi2p r rb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
* ---- path A: xa = NOT(r AND inj_en) ----
Xg1n na r s1 vss sg13_lv_nmos w=8u l=0.13u ng=4
Xg2n s1 inj_en vss vss sg13_lv_nmos w=8u l=0.13u ng=4
Xg1p na r vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
Xg2p na inj_en vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
Xa1n a1 na vss vss sg13_lv_nmos w=16u l=0.13u ng=4
Xa1p a1 na vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8
Xa2n xa a1 vss vss sg13_lv_nmos w=64u l=0.13u ng=16
Xa2p xa a1 vdd vdd sg13_lv_pmos w=128u l=0.13u ng=32
* ---- path B: xb = r delayed by the rppd-cap_cmim RC ----
Xrd rb nr vss rppd w=0.5u l=3.0u b=0
Xcd nr vss cap_cmim w=3.2u l=3.2u
Xb1n b1 nr vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xb1p b1 nr vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
Xb2n b2 b1 vss vss sg13_lv_nmos w=12u l=0.13u ng=3
Xb2p b2 b1 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6
Xb3n xb b2 vss vss sg13_lv_nmos w=64u l=0.13u ng=16
Xb3p xb b2 vdd vdd sg13_lv_pmos w=128u l=0.13u ng=32
* ---- output stage: inj = NOR(xa, xb) ----
Xotp ot xb vdd vdd sg13_lv_pmos w=300u l=0.13u ng=100
Xobp inj xa ot vdd sg13_lv_pmos w=300u l=0.13u ng=100
Xoan inj xa vss vss sg13_lv_nmos w=80u l=0.13u ng=20
Xobn inj xb vss vss sg13_lv_nmos w=80u l=0.13u ng=20
* ---- refd: replica delay chain of 18 inverter stages from r ----
* dstage: a 1u/2u inverter loaded by an idle inverter gate of fw (NMOS) / 2*fw (PMOS), as a fan-out
.subckt dstage a y vdd vss fw=0.5
Xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xfn vss y vss vss sg13_lv_nmos w={fw*1u} l=0.13u
Xfp vdd y vdd vdd sg13_lv_pmos w={2*fw*1u} l=0.13u
.ends dstage
Xq1 r q1 vdd vss dstage
Xq2 q1 q2 vdd vss dstage
Xq3 q2 q3 vdd vss dstage
Xq4 q3 q4 vdd vss dstage
Xp1 q4 p1 vdd vss dstage fw=3.8
Xp2 p1 p2 vdd vss dstage fw=3.8
Xp3 p2 p3 vdd vss dstage fw=3.8
Xp4 p3 p4 vdd vss dstage fw=3.8
Xp5 p4 p5 vdd vss dstage fw=3.8
Xp6 p5 p6 vdd vss dstage fw=3.8
Xp7 p6 p7 vdd vss dstage fw=3.8
Xp8 p7 p8 vdd vss dstage fw=3.8
Xp9 p8 p9 vdd vss dstage fw=3.8
Xu1 p9 u1 vdd vss dstage
Xu2 u1 u2 vdd vss dstage
Xu3 u2 u3 vdd vss dstage
Xq5n q5 u3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
Xq5p q5 u3 vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1
Xq6n refd q5 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
Xq6p refd q5 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
* ---- estimated wire loads (0.1 fF/um) ----
Xw1 r  vss cap_cmim w=1.103u l=1.103u
Xw2 na vss cap_cmim w=0.765u l=0.765u
Xw3 xa vss cap_cmim w=1.362u l=1.362u
Xw4 xb vss cap_cmim w=1.362u l=1.362u
.ends pulse_gen
