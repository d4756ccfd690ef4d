* div2_tspc: true-single-phase-clock divide-by-2, 2 GHz CMOS clk to q/qb at 1 GHz.
* Ports: clk q qb vdd vss.
* Topology: a clock inverter (2u/4u) and the nine-transistor TSPC flip-flop (p-latch Xp1/Xp2/Xn1,
*   precharged stage Xp3/Xn2/Xn3, output stage Xp4/Xn4/Xn5) with its inverted output x fed back to D;
*   q = NOT(x) (1.5u/3u), qb = NOT(q) (1.5u/3u). q toggles on each falling clk edge; q drives div8, qb
*   is a spare of equal drive. The inverter puts div's edge half a tank period from where the rising
*   edge put it: with that, refd's replica chain (which tracks the buffer's and the divider's delay
*   over corners) meets div's locked edge at all three corners (docs/timing.md, "Setting refd").
*   No reset: the state at power-up is arbitrary (either phase of q is a valid divide-by-2).
*   It is a dynamic circuit: it needs a running clock (it holds its state for a few ns only).
* Sizes: series PMOS 2u and series NMOS 2u in the clocked stages, 1u NMOS in the p-latch, for a top
*   speed well above 2 GHz at the slow corner; the clock inverter 2u/4u (ng=2) drives the four
*   clocked gates (about 8 fF) at a fan-out near 1.
* Junction areas: as/ad/ps/pd left 0, the kit's formula computes them from w and ng.
* Wire loads (cap_cmim (sized to the estimate), 0.1 fF/um): x 0.5 fF (internal, 5 um).
* Measured (benches/blocks/div2_tspc.sp, clk from two kit inverters fed by 30 ps edges, q into div8;
* delays from clk's falling edge at vdd/2):
*   typical: top speed 5.5 GHz (divides correctly from 2 to 5.5 GHz); at 2 GHz clk fall -> q rise
*            97.8 ps (the edge div8 uses), q fall 157.6 ps; supply 141 uA at 2 GHz; clk input
*            capacitance 8.6 fF (clk at 0 V) to 7.5 fF (at vdd).
*   slow:    top speed 4.0 GHz; clk fall -> q rise 135.5 ps, q fall 218.2 ps at 2 GHz.
*   fast:    clk fall -> q rise 73.6 ps (benches/blocks/div8.sp).
*   Without the clock inverter (the first cut) the top speed was 7.5 GHz typical, 5.5 GHz slow.
.subckt div2_tspc clk q qb vdd vss
* ---- clock inverter: the flip-flop toggles on clk's falling edge ----
Xcin ck clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xcip ck clk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
* ---- TSPC flip-flop, D = x (its own inverted output) ----
Xp1 n1 x vdd vdd sg13_lv_pmos w=2u l=0.13u
Xp2 a ck n1 vdd sg13_lv_pmos w=2u l=0.13u
Xn1 a x vss vss sg13_lv_nmos w=1u l=0.13u
Xp3 b ck vdd vdd sg13_lv_pmos w=2u l=0.13u
Xn2 b a n2 vss sg13_lv_nmos w=2u l=0.13u
Xn3 n2 ck vss vss sg13_lv_nmos w=2u l=0.13u
Xp4 x b vdd vdd sg13_lv_pmos w=2u l=0.13u
Xn4 x ck n3 vss sg13_lv_nmos w=2u l=0.13u
Xn5 n3 b vss vss sg13_lv_nmos w=2u l=0.13u
* ---- output inverters ----
Xo1n q x vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
Xo1p q x vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1
Xo2n qb q vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
Xo2p qb q vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1
* ---- estimated wire loads (0.1 fF/um) ----
Xw1 x vss cap_cmim w=0.526u l=0.526u
.ends div2_tspc
