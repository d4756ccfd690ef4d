* div2_tspc: true-single-phase-clock divide-by-2, 2 GHz CMOS clk to q/qb at 1 GHz.
* Ports: clk q qb vdd vss.
* Topology: the nine-transistor TSPC flip-flop (p-latch Xp1/Xp2/Xn1, precharged stage Xp3/Xn2/Xn3,
*   output stage Xp4/Xn4/Xn5) with its inverted output x fed back to D; q = NOT(x) (1.5u/3u),
*   qb = NOT(q) (1.5u/3u). q toggles on each rising clk edge; q drives div8, qb is a spare of equal drive.
*   No reset: the state at power-up is arbitrary (either phase of q is a valid divide-by-2).
*   It is a dynamic circuit: it needs a running clock (it holds its state for a few ns only).
* Sizes: series PMOS 2u and series NMOS 2u in the clocked stages, 1u NMOS in the p-latch, for a top
*   speed well above 2 GHz at the slow corner.
* Junction areas: as/ad/ps/pd left 0, the kit's formula computes them from w and ng.
* Wire loads (cap_cmim (sized to the estimate), 0.1 fF/um): x 0.5 fF (internal, 5 um).
* Measured (benches/blocks/div2_tspc.sp, clk from two kit inverters fed by 30 ps edges, q into div8):
*   typical: top speed 7.5 GHz (divides correctly from 2 to 7.5 GHz, fails at 8 GHz); at 2 GHz clk rise
*            -> q rise 73.0 ps (the edge div8 uses), q fall 131.3 ps; supply 96 uA at 2 GHz; clk input
*            capacitance 9.6 fF (clk at 0 V) to 12.5 fF (at vdd).
*   slow:    top speed 5.5 GHz (fails at 6 GHz); clk -> q rise 101.1 ps, q fall 182.0 ps at 2 GHz.
*   fast:    clk -> q rise 55.7 ps (benches/blocks/div8.sp).
.subckt div2_tspc clk q qb vdd vss
* ---- TSPC flip-flop, D = x (its own inverted output) ----
Xp1 n1 x vdd vdd sg13_lv_pmos w=2u l=0.13u
Xp2 a clk n1 vdd sg13_lv_pmos w=2u l=0.13u
Xn1 a x vss vss sg13_lv_nmos w=1u l=0.13u
Xp3 b clk vdd vdd sg13_lv_pmos w=2u l=0.13u
Xn2 b a n2 vss sg13_lv_nmos w=2u l=0.13u
Xn3 n2 clk vss vss sg13_lv_nmos w=2u l=0.13u
Xp4 x b vdd vdd sg13_lv_pmos w=2u l=0.13u
Xn4 x clk n3 vss sg13_lv_nmos w=2u l=0.13u
Xn5 n3 b vss vss sg13_lv_nmos w=2u l=0.13u
* ---- output inverters ----
Xo1n q x vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
Xo1p q x vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1
Xo2n qb q vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
Xo2p qb q vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1
* ---- estimated wire loads (0.1 fF/um) ----
Xw1 x vss cap_cmim w=0.526u l=0.526u
.ends div2_tspc
