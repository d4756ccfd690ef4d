* div2_tspc: true-single-phase-clock divide-by-2 with a reset and a polarity select, 2 GHz CMOS clk
*   to q/qb at 1 GHz.
* Ports: clk pol rstb q qb vdd vss.
*   pol: the polarity select, a static CMOS level from the logic (it changes only while the divider
*   is about to be reset and realigned). pol = 0: q toggles on each rising clk edge; pol = 1: on
*   each falling clk edge, so div's edges move by half a tank period (250 ps). pol = 0 is the state
*   the timing is designed for: with the switch injection the tank locks near its rising
*   differential zero crossing, and counting clk_out's rising edge then puts the detector's zero
*   (refd) and the divider's release where they were set (Timing blocks, "The divider's reset").
*   rstb: the divider reset, active low, from pulse_gen's retiming (div_rstb); while it is low the
*   cell holds q low (x high), whatever the clock does.
* Topology: the clock inverter (2u/4u, clk -> clkb), the select (ck = XNOR(clkb, pol), that is
*   ck = clk with pol = 0 and ck = clkb with pol = 1), and the TSPC flip-flop on ck (p-latch
*   Xp1/Xp2/Xn1, precharged stage Xp3/Xn2/Xn3, output stage Xp4/Xn4/Xn5) with its inverted output x
*   fed back to D; q = NOT(x) (1.5u/3u), qb = NOT(q) (1.5u/3u). The flip-flop toggles on ck's rising
*   edge; q drives div8, qb is a spare of equal drive.
*   The select is a static XNOR of two parts on clkb, both driving ck:
*   - an inverter with switched rails (Xsn/Xsp, sources on polt and polb): with pol = 0 its rails are
*     vss and vdd and ck = NOT(clkb) = clk (the rising clk edge is counted); with pol = 1 its rails
*     are swapped and it only follows (no static current: each device's terminals then sit at equal
*     levels), helping the pass gate;
*   - a transmission gate (Xtn/Xtp, gates on polt and polb) from clkb to ck, on with pol = 1 only:
*     ck = clkb = NOT(clk) (the falling clk edge is counted).
*   pol is buffered inside (polx 1u/2u, then polt and polb 8u/16u), so the logic's output only
*   drives one small inverter and the rails' switching current does not flow through its wire.
*   Why this form: (a) clk still sees only the clock inverter, so its load on clk_out is the same in
*   both states; a select on clk itself (an XNOR of clk and pol) put ck's load onto clk through the
*   pass gate in the state that passes clk (the rising edge counted): 25.9 fF at vdd against 11.3 fF
*   in the other state, in an exploratory copy at typical. (b) Both states start at the same
*   inverter and end at ck driven from clkb by one stage, so over corners their delays move
*   together: the counted edge's path is clk -> clkb (the inverter's NMOS for pol = 0, its PMOS for
*   pol = 1) -> ck (the switched-rail inverter's PMOS Xsp, or the pass gate from the inverter) -> the
*   TSPC's one clocked evaluation. A mux at ck that passes clk for one state and its complement for
*   the other has one inverter's delay more in one state by parity; here both states have the same
*   stage count ahead of ck.
*   The cost is one stage: clk to q is about 46 ps (pol = 0) and 47 ps (pol = 1) longer at typical
*   than with a single clock inverter ahead of the flip-flop.
*   Reset, on the p-latch only (the one stage whose output is not precharged): Xnr (2u) in series with
*   the p-latch's pull-down Xn1, and Xpr (1u) from a to vdd, both gated by rstb. With rstb low, a is
*   held high and cannot be pulled low, so each rising ck discharges b and x is pulled high (q low);
*   while ck is low x holds high dynamically (b precharged). No device fights another in the held
*   state. At the release Xpr turns off and Xnr on, a falls through Xn1 (x is high), and the first
*   counted clk edge after that (rising with pol = 0, falling with pol = 1) toggles x low and q high.
*   The release is taken at a fixed delay after a rising reference edge (pulse_gen), which the
*   timing places far from the counted edges (Timing blocks, "The divider's reset"); the set-up
*   below is measured against each state's own counted edge.
*   It is a dynamic circuit: it needs a running clock (it holds its state for a few ns only).
* Sizes: the TSPC core and its reset: series PMOS 2u and series NMOS 2u in the clocked stages; Xn1
*   2u in series with Xnr 2u; Xpr 1u only holds a against leakage.
*   Clock inverter 2u/4u (ng=2): the sizes of a single clock inverter ahead of the flip-flop, so
*   that clk's load stays that of one such gate (it drives the select's gates and, with pol = 1, ck
*   through the pass gate).
*   Switched-rail inverter 2u/4u (ng=2): with pol = 0 it drives ck (the four clocked gates, about
*   8 fF) at a fan-out near 1, as a single clock inverter would.
*   Pass gate 3u/3u: it sets the pol = 1 path (clock inverter through the pass gate) equal to the
*   pol = 0 path (clock inverter then the switched-rail inverter); in an exploratory sweep at
*   typical (rail buffers 8u/16u) 2u, 3u and 4u gave pol = 1 less pol = 0 (pass-gate path less
*   switched-rail path) of +7.7, +0.2 and -3.2 ps.
*   Rail buffers polt/polb 8u/16u (ng=4/8): they are in series with the switched-rail inverter, so
*   they are four times its width (4u/8u made the pol = 0 delay, the switched-rail path, 7.7 ps
*   longer at typical, exploratory).
*   polx 1u/2u: pol's input load is one small gate.
* Junction areas: as/ad/ps/pd left 0, the kit's formula computes them from w and ng.
* Wire loads (cap_cmim sized to the estimate, 0.1 fF/um): x 0.5 fF (internal, 5 um). rstb's wire from
*   pulse_gen (about 50 um, 5 fF) is in the benches.
* Measured (benches/blocks/div2_tspc.sp on commit 04a94db, schematic: `make bench-div2_tspc` at
*   typical, ngspice -b on a copy with benches/corners/slow.spice or fast.spice in place of the
*   typical include for the others; clk from two kit inverters fed by 30 ps edges, q into div8, pol and
*   rstb from kit inverters; delays at vdd/2 from the counted clk edge: the rising one with pol = 0,
*   the falling one with pol = 1; mismatch = (pol = 1: clk fall -> q rise) - (pol = 0: clk rise -> q
*   rise), nothing else subtracted):
*   corner   clk -> q rise at 2 GHz       mismatch  q fall (pol 0 / 1)  top speed (pol 0 / 1)  supply (pol 0 / 1)
*   typical  146.96 ps (0) / 148.20 ps (1) +1.24 ps  204.1 / 204.7 ps    6.5 / 5.0 GHz          213 / 186 uA
*   slow     204.85 ps (0) / 206.28 ps (1) +1.43 ps  284.1 / 286.0 ps    4.5 / 3.5 GHz          198 / 173 uA
*   fast     109.84 ps (0) / 108.58 ps (1) -1.26 ps  150.9 / 148.6 ps    >= 8.5 (the sweep's    229 / 199 uA
*                                                                        end) / 7.5 GHz
*   Top speed: divides correctly from 2 GHz up to it in 0.5 GHz steps. The clk -> q rise is the edge
*   div8 uses. The pass-gate state (pol = 1) is the slower at high rates; the switched-rail state
*   (pol = 0) draws 25 to 30 uA more at 2 GHz (not analysed).
*   Reset, in both states: in reset q stays below 0.021 / 0.018 / 0.028 V (pol = 0) and 0.019 /
*   0.017 / 0.024 V (pol = 1) (typical / slow / fast). Release set-up against the state's counted
*   edge (rstb may rise at vdd/2 up to that long after it and that edge is still the first counted;
*   q then rises that long after the edge, later than the steady clk -> q as the flip-flop resolves
*   slowly at the boundary; counted means q's rise within 400 ps of the edge):
*   corner   pol = 0 (clk rise)            pol = 1 (clk fall)
*   typical  -53.6 ps, q after 214.5 ps   -49.0 ps, q after 257.0 ps
*   slow     -72.6 ps, q after 299.2 ps   -66.1 ps, q after 326.4 ps
*   fast     -41.9 ps, q after 149.2 ps   -36.7 ps, q after 162.8 ps
*   The set-up is negative: the flip-flop sees the edge through the clock inverter and the select,
*   after clk.
*   clk input capacitance (AC at 1 GHz, idle copy): typical 8.64 fF at 0 V and 7.54 fF at vdd, slow
*   8.33 / 7.29 fF, fast 8.91 / 7.78 fF, in both states alike to 0.01 fF.
*   The buffer bench with this cell as clk_out's load (signoff sim signoff/onilck.toml buffer --corner
*   typical on commit 2a7ce72, the same devices with the select's rails and gates the other way
*   round; pol tied to 0, and clk's load is the same in both states to 0.01 fF; 30 mismatch
*   samples): duty 49.53 to 50.40 % (row duty, 47 to 53 %, met). Not rerun on the present sense.
.subckt div2_tspc clk pol rstb q qb vdd vss
* ---- clock input: one inverter, the only load on clk ----
Xcin clkb clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xcip clkb clk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
* ---- pol's buffers: polt follows pol, polb its complement (the select's rails and gates) ----
Xpxn polx pol vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xpxp polx pol vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xptn polt polx vss vss sg13_lv_nmos w=8u l=0.13u ng=4
Xptp polt polx vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
Xpbn polb polt vss vss sg13_lv_nmos w=8u l=0.13u ng=4
Xpbp polb polt vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
* ---- the select, ck = XNOR(clkb, pol): pol = 0 inverts clkb (ck = clk, the switched-rail inverter),
*      pol = 1 passes it (ck = NOT clk, the pass gate) ----
Xsn ck clkb polt vss sg13_lv_nmos w=2u l=0.13u ng=1
Xsp ck clkb polb vdd sg13_lv_pmos w=4u l=0.13u ng=2
Xtn ck polt clkb vss sg13_lv_nmos w=3u l=0.13u ng=1
Xtp ck polb clkb vdd sg13_lv_pmos w=3u l=0.13u ng=1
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
