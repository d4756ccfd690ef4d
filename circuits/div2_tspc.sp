* div2_tspc: true-single-phase-clock divide-by-2 with a reset, 2 GHz CMOS clk to q/qb at 1 GHz.
* Ports: clk rstb q qb vdd vss. rstb: the divider reset, active low, from pulse_gen's retiming
*   (div_rstb); while it is low the cell holds q low (x high), whatever the clock does.
* Topology: a clock inverter (2u/4u) and the TSPC flip-flop (p-latch Xp1/Xp2/Xn1, precharged stage
*   Xp3/Xn2/Xn3, output stage Xp4/Xn4/Xn5) with its inverted output x fed back to D; q = NOT(x)
*   (1.5u/3u), qb = NOT(q) (1.5u/3u). q toggles on each falling clk edge; q drives div8, qb is a
*   spare of equal drive. The inverter puts div's edge half a tank period from where the rising edge
*   put it: with that, refd's replica chain (which tracks the buffer's and the divider's delay over
*   corners) meets div's locked edge at all three corners (docs/timing.md, "Setting refd").
*   Reset, on the p-latch only (the one stage whose output is not precharged): Xnr (2u) in series with
*   the p-latch's pull-down Xn1, and Xpr (1u) from a to vdd, both gated by rstb. With rstb low, a is
*   held high and cannot be pulled low, so each rising ck discharges b and x is pulled high (q low);
*   while ck is low x holds high dynamically (b precharged). No device fights another in the held
*   state. At the release Xpr turns off and Xnr on, a falls through Xn1 (x is high), and the first
*   falling clk edge after that toggles x low and q high: the first counted edge. The release is
*   taken at a fixed delay after a rising reference edge (pulse_gen), which the timing places far
*   from the counted edges (docs/timing.md, "The divider's reset").
*   It is a dynamic circuit: it needs a running clock (it holds its state for a few ns only).
* Sizes: series PMOS 2u and series NMOS 2u in the clocked stages; Xn1 2u in series with Xnr 2u (the
*   pull-down the 1u Xn1 was alone), for a top speed well above 2 GHz at the slow corner; Xpr 1u only
*   holds a against leakage; the clock inverter 2u/4u (ng=2) drives the four clocked gates (about
*   8 fF) at a fan-out near 1.
* Junction areas: as/ad/ps/pd left 0, the kit's formula computes them from w and ng.
* Wire loads (cap_cmim sized to the estimate, 0.1 fF/um): x 0.5 fF (internal, 5 um). rstb's wire from
*   pulse_gen (about 50 um, 5 fF) is in the benches.
* Measured (benches/blocks/div2_tspc.sp, clk from two kit inverters fed by 30 ps edges, q into div8,
* rstb from a kit inverter; delays from clk's falling edge at vdd/2):
*   typical: top speed 6.5 GHz (divides correctly from 2 GHz up to it, 0.5 GHz steps); at 2 GHz clk fall ->
*            q rise 101.1 ps (the edge div8 uses), q fall 158.8 ps; supply 144 uA at 2 GHz; in reset q
*            stays below 0.023 V; release set-up -7.9 ps (rstb may rise at vdd/2 up to 7.9 ps after
*            a falling clk edge and that edge is still the first counted; q then rises 149.2 ps after it).
*   slow:    top speed 4.5 GHz (divides correctly from 2 GHz up to it, 0.5 GHz steps); at 2 GHz clk fall ->
*            q rise 139.8 ps (the edge div8 uses), q fall 220.0 ps; supply 134 uA at 2 GHz; in reset q
*            stays below 0.019 V; release set-up -8.3 ps (rstb may rise at vdd/2 up to 8.3 ps after
*            a falling clk edge and that edge is still the first counted; q then rises 220.1 ps after it).
*   fast:    top speed at least 8.5 GHz (the sweep's end; 0.5 GHz steps from 2 GHz); at 2 GHz clk fall ->
*            q rise 76.3 ps (the edge div8 uses), q fall 117.8 ps; supply 155 uA at 2 GHz; in reset q
*            stays below 0.032 V; release set-up -8.9 ps (rstb may rise at vdd/2 up to 8.9 ps after
*            a falling clk edge and that edge is still the first counted; q then rises 111.2 ps after it).
*   clk input capacitance (AC at 1 GHz, idle copy, typical): 8.6 fF at 0 V, 7.5 fF at vdd.
.subckt div2_tspc clk rstb q qb vdd vss
* ---- clock inverter: the flip-flop toggles on clk's falling edge ----
Xcin ck clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xcip ck clk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
* ---- TSPC flip-flop, D = x (its own inverted output) ----
Xp1 n1 x vdd vdd sg13_lv_pmos w=2u l=0.13u
Xp2 a ck n1 vdd sg13_lv_pmos w=2u l=0.13u
Xn1 a x nr vss sg13_lv_nmos w=2u l=0.13u
Xnr nr rstb vss vss sg13_lv_nmos w=2u l=0.13u
Xpr a rstb vdd vdd sg13_lv_pmos w=1u l=0.13u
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
