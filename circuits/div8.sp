* div8: static CMOS divide-by-8, 1 GHz clk (div2_tspc's q) to the 125 MHz div.
* Ports: clk div vdd vss.
* Topology: three ripple toggle stages, each a positive-edge transmission-gate master-slave flip-flop
*   with its QB (node s) fed back to D: local clock inverters cb = NOT(clock), ci = NOT(cb); master TG
*   (1u/1u) open while ci is low, slave TG open while ci is high, each latch held by a 0.5u/1u inverter
*   and a 0.5u/0.5u feedback TG; stage k's output qk = NOT(sk) clocks stage k+1. div = q3 through a
*   2u/4u and a 6u/12u (ng=2) inverter.
* Why ripple: each stage needs no logic between flip-flops and only the first runs at 1 GHz, so the
*   clock load on div2_tspc is one 1u/2u inverter and the power is the lowest; the price is the
*   three-stage clk-to-div delay (about 515 ps at typical), which is a CMOS gate delay like refd's
*   replica chain, whose 28 stages carry a replica of it (docs/timing.md). No reset: the phase of div
*   against the 2 GHz clock is one of 16 at power-up, as with any divider; the loop only needs div's
*   edge, not its count.
* Sizes: minimum-length 1u/2u data inverters and 1u/1u TGs give clk-to-q well under the 500 ps half
*   period at the slow corner; weak keepers (0.5u) let the TGs overwrite the latches; the output stage
*   drives bbpd's d input (about 16 fF), the logic's input (about 5 fF) and 5 fF of wire at 30-55 ps edges.
* Junction areas: as/ad/ps/pd left 0, the kit's formula computes them from w and ng.
* Wire loads (cap_cmim (sized to the estimate), 0.1 fF/um): q1, q2, q3 1 fF each (10 um between stages).
* Measured (benches/blocks/div8.sp, 2 GHz clock -> div2_tspc -> div8 -> bbpd d + logic input; the
* whole divider's delay from the clock's falling edge, on which div2_tspc toggles):
*   typical: div period 16.000 clock periods, q rise -> div rise 514.8 ps, 2 GHz clock -> div 612.6 ps,
*            div edges 41.1/36.8 ps (10-90 %), div8 supply 108 uA.
*   slow:    division correct (16.000), swing 1.22 V, q -> div 722.8 ps, 2 GHz clock -> div 858.2 ps.
*   fast:    q -> div 381.1 ps, 2 GHz clock -> div 454.7 ps.
.subckt div8 clk div vdd vss
* ---- toggle stage 1: clocked by clk ----
Xc1an cb1 clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xc1ap cb1 clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xc1bn ci1 cb1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xc1bp ci1 cb1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xt1an s1 cb1 m1 vss sg13_lv_nmos w=1u l=0.13u
Xt1ap s1 ci1 m1 vdd sg13_lv_pmos w=1u l=0.13u
Xi1an mb1 m1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xi1ap mb1 m1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xf1an mf1 mb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xf1ap mf1 mb1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
Xt1bn mf1 ci1 m1 vss sg13_lv_nmos w=0.5u l=0.13u
Xt1bp mf1 cb1 m1 vdd sg13_lv_pmos w=0.5u l=0.13u
Xt1cn mb1 ci1 s1 vss sg13_lv_nmos w=1u l=0.13u
Xt1cp mb1 cb1 s1 vdd sg13_lv_pmos w=1u l=0.13u
Xi1bn q1 s1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xi1bp q1 s1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xf1bn sf1 q1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xf1bp sf1 q1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
Xt1dn sf1 cb1 s1 vss sg13_lv_nmos w=0.5u l=0.13u
Xt1dp sf1 ci1 s1 vdd sg13_lv_pmos w=0.5u l=0.13u
* ---- toggle stage 2: clocked by q1 ----
Xc2an cb2 q1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xc2ap cb2 q1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xc2bn ci2 cb2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xc2bp ci2 cb2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xt2an s2 cb2 m2 vss sg13_lv_nmos w=1u l=0.13u
Xt2ap s2 ci2 m2 vdd sg13_lv_pmos w=1u l=0.13u
Xi2an mb2 m2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xi2ap mb2 m2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xf2an mf2 mb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xf2ap mf2 mb2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
Xt2bn mf2 ci2 m2 vss sg13_lv_nmos w=0.5u l=0.13u
Xt2bp mf2 cb2 m2 vdd sg13_lv_pmos w=0.5u l=0.13u
Xt2cn mb2 ci2 s2 vss sg13_lv_nmos w=1u l=0.13u
Xt2cp mb2 cb2 s2 vdd sg13_lv_pmos w=1u l=0.13u
Xi2bn q2 s2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xi2bp q2 s2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xf2bn sf2 q2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xf2bp sf2 q2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
Xt2dn sf2 cb2 s2 vss sg13_lv_nmos w=0.5u l=0.13u
Xt2dp sf2 ci2 s2 vdd sg13_lv_pmos w=0.5u l=0.13u
* ---- toggle stage 3: clocked by q2 ----
Xc3an cb3 q2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xc3ap cb3 q2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xc3bn ci3 cb3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xc3bp ci3 cb3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xt3an s3 cb3 m3 vss sg13_lv_nmos w=1u l=0.13u
Xt3ap s3 ci3 m3 vdd sg13_lv_pmos w=1u l=0.13u
Xi3an mb3 m3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xi3ap mb3 m3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xf3an mf3 mb3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xf3ap mf3 mb3 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
Xt3bn mf3 ci3 m3 vss sg13_lv_nmos w=0.5u l=0.13u
Xt3bp mf3 cb3 m3 vdd sg13_lv_pmos w=0.5u l=0.13u
Xt3cn mb3 ci3 s3 vss sg13_lv_nmos w=1u l=0.13u
Xt3cp mb3 cb3 s3 vdd sg13_lv_pmos w=1u l=0.13u
Xi3bn q3 s3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xi3bp q3 s3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xf3bn sf3 q3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xf3bp sf3 q3 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
Xt3dn sf3 cb3 s3 vss sg13_lv_nmos w=0.5u l=0.13u
Xt3dp sf3 ci3 s3 vdd sg13_lv_pmos w=0.5u l=0.13u
* ---- output buffer ----
Xo1n ob q3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xo1p ob q3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
Xo2n div ob vss vss sg13_lv_nmos w=6u l=0.13u ng=2
Xo2p div ob vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2
* ---- estimated wire loads (0.1 fF/um) ----
Xw1 q1 vss cap_cmim w=0.765u l=0.765u
Xw2 q2 vss cap_cmim w=0.765u l=0.765u
Xw3 q3 vss cap_cmim w=0.765u l=0.765u
.ends div8
