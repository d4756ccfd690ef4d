* bbpd: bang-bang phase detector, StrongARM latch and NAND SR latch.
* Ports: clk d bb bbb vdd vss. Samples d at clk's rising edge: bb = 1 when d was already high (d early),
*   bbb its complement; bb holds while clk is low (precharge: both latch outputs high, the SR latch holds).
* Topology:
*   d -> Xd1 (4u/8u ng=2) -> dn -> Xd2 (4u/8u ng=2) -> dp. The pair compares dp against dn, d's own
*   complement, not a mid-level: both pair gates then swing rail to rail with sharp edges, the
*   differential slope is doubled, and no static current or reference is needed. A static vdd/2 from
*   an rppd divider was tried: with one gate at 0.6 V the latch resolved slowly and d's later edge
*   overturned decisions up to 100 ps after clk (notes/timing-bbpd.md).
*   clk drives the tail (16u ng=4) and the four precharge PMOS directly: no clock buffer inside, so no
*   clock-path mismatch; refd's output stage in pulse_gen is sized for this load.
*   StrongARM: pair 4 x (4u ng=2) a side (four devices a side average the kit's per-device length
*   mismatch), cross NMOS 2 x 1u, cross PMOS 2 x 0.5u, precharge 1u (outputs) and 0.5u (xp, xq).
*   on falls when dp wins (d high) and sets bb through the NAND SR latch (1u devices).
* Matching: dp and dn each carry one 16u pair side; dp also carries a dummy gate (Xl1, equal to Xd2's
*   gate on dn). Xl2 (3.8u/7.6u gate on dn) is the offset trim: it slows dn so that bb flips when d
*   and clk cross vdd/2 together at their ports, with the loop's drivers (div8's and refd's output
*   stages) and wire loads in benches/pd.sp.
* Junction areas: as/ad/ps/pd left 0, the kit's formula computes them from w and ng.
* Wire loads (cap_cmim (sized to the estimate), 0.1 fF/um): d 1.5 fF and clk 1.5 fF (15 um of routing to 8 and 5 gates),
*   dn 1 fF, dp 1 fF, on and op 0.5 fF each.
* Measured:
*   benches/pd.sp (bisection to 0.25 ps): typical -> offset +0.18 ps (signed, d early positive),
*     slow -0.26 ps, fast +3.10 ps (no mismatch); 30 seeds of the kit's mos_tt_mismatch (.option seed
*     1..30): mean +0.18 ps, sigma 0.41 ps, range -0.59 to +1.14 ps, none above 3 ps in magnitude.
*   benches/blocks/bbpd.sp, typical (rerun with this revision's cells; the cell is unchanged): offset
*     +0.77 ps (signed; search to 0.01 ps of source delay), resolution <= 0.007 ps (full decisions: yes),
*     clk -> bb 147.5 ps (d 20 ps early), clk -> bbb 90.0 ps (d 20 ps late), supply 31.1 uA at
*     125 MHz, input capacitance d 18.0 fF (at 0 V) / 15.8 fF (at vdd), clk 20.2 / 31.7 fF.
*     The offset this bench finds differs from pd.sp's by the decks' transient lengths, starts and
*     time-step sequences: read offsets of a few ps or less from it with that in mind.
*   benches/pd.sp (the deck signoff reads), the `.ci/run` sign-off of commit b13faa8, typical, 30
*     fixed-seed mismatch samples: offset magnitude 0.055 to 1.31 ps.
.subckt bbpd clk d bb bbb vdd vss
* ---- d path: dn = d inverted, dp = dn inverted; Xl1 dummy on dp, Xl2 offset trim on dn ----
Xd1n dn d vss vss sg13_lv_nmos w=4u l=0.13u ng=2
Xd1p dn d vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
Xd2n dp dn vss vss sg13_lv_nmos w=4u l=0.13u ng=2
Xd2p dp dn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
Xl1n vss dp vss vss sg13_lv_nmos w=4u l=0.13u ng=2
Xl1p vdd dp vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
Xl2n vss dn vss vss sg13_lv_nmos w=3.8u l=0.13u ng=1
Xl2p vdd dn vdd vdd sg13_lv_pmos w=7.6u l=0.13u ng=1
Xt  tl clk vss vss sg13_lv_nmos w=16u l=0.13u ng=4
Xi1a xp dp tl vss sg13_lv_nmos w=4u l=0.13u ng=2
Xi1b xp dp tl vss sg13_lv_nmos w=4u l=0.13u ng=2
Xi1c xp dp tl vss sg13_lv_nmos w=4u l=0.13u ng=2
Xi1d xp dp tl vss sg13_lv_nmos w=4u l=0.13u ng=2
Xi2a xq dn tl vss sg13_lv_nmos w=4u l=0.13u ng=2
Xi2b xq dn tl vss sg13_lv_nmos w=4u l=0.13u ng=2
Xi2c xq dn tl vss sg13_lv_nmos w=4u l=0.13u ng=2
Xi2d xq dn tl vss sg13_lv_nmos w=4u l=0.13u ng=2
Xn1a on op xp vss sg13_lv_nmos w=1u l=0.13u ng=1
Xn1b on op xp vss sg13_lv_nmos w=1u l=0.13u ng=1
Xn2a op on xq vss sg13_lv_nmos w=1u l=0.13u ng=1
Xn2b op on xq vss sg13_lv_nmos w=1u l=0.13u ng=1
Xp1a on op vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xp1b on op vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xp2a op on vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xp2b op on vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xr1 on clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xr2 op clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xr3 xp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xr4 xq clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* ---- NAND SR latch: on low (d high at the clock edge) sets bb ----
Xa1n bb  on  sa vss sg13_lv_nmos w=1u l=0.13u ng=1
Xa2n sa  bbb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xa1p bb  on  vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xa2p bb  bbb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xb1n bbb op  sb vss sg13_lv_nmos w=1u l=0.13u ng=1
Xb2n sb  bb  vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xb1p bbb op  vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xb2p bbb bb  vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* estimated wire loads (0.1 fF/um)
Xw1 d   vss cap_cmim w=0.948u l=0.948u
Xw2 clk vss cap_cmim w=0.948u l=0.948u
Xw3 dn  vss cap_cmim w=0.765u l=0.765u
Xw6 dp  vss cap_cmim w=0.765u l=0.765u
Xw4 on  vss cap_cmim w=0.526u l=0.526u
Xw5 op  vss cap_cmim w=0.526u l=0.526u
.ends bbpd
