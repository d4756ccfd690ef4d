* div8: static CMOS divide-by-8 with a reset, 1 GHz clk (div2_tspc's q) to the 125 MHz div.
* Ports: clk rstb div vdd vss. rstb: the divider reset, active low (pulse_gen's div_rstb, shared with
*   div2_tspc); while it is low the three stages hold q1 = q2 = q3 = 0 and div low.
* Topology: three ripple toggle stages, each a positive-edge transmission-gate master-slave flip-flop
*   with its QB (node s) fed back to D: local clock inverters cb = NOT(clock), ci = NOT(cb); master TG
*   (1u/1u) open while ci is low, slave TG open while ci is high, each latch held by a 0.5u/1u inverter
*   and a 0.5u/0.5u feedback TG; stage k's output qk = NOT(sk) clocks stage k+1. div = q3 through a
*   2u/4u and a 6u/12u (ng=2) inverter.
*   Reset: one PMOS (1u, gate rstb) from each slave node s1, s2, s3 to vdd. In reset every stage's
*   clock is low (div2_tspc holds q low, and each held stage gives q_k = 0 to the next), so each slave
*   is held by its keeper alone (0.5u through a 0.5u TG), which the 1u PMOS overturns; the keeper then
*   agrees (q_k low), and the master, transparent while the clock is low, follows s_k. No device
*   fights another in the held state. The divider's state in reset is (q, q1, q2, q3) = 0000: it
*   counts down one a counted clk edge and div rises at the wrap from 0000 to 1111, so the first
*   counted edge after the release ripples through all four stages and makes div's first rising edge;
*   the next comes 16 clk periods later. The timing of the release (pulse_gen) puts that first counted
*   edge on the one whose div edge meets refd in lock (docs/timing.md, "The divider's reset"), with
*   at least 170.9 ps to spare either way at every corner and in both pol states (below).
* Why ripple: each stage needs no logic between flip-flops and only the first runs at 1 GHz, so the
*   clock load on div2_tspc is one 1u/2u inverter and the power is the lowest; the price is the
*   three-stage q-to-div delay (about 524 ps at typical, below), a CMOS gate delay like refd's replica
*   chain (20 inversions in pulse_gen), which carries a replica of it (docs/timing.md).
* Sizes: minimum-length 1u/2u data inverters and 1u/1u TGs give clk-to-q well under the 500 ps half
*   period at the slow corner; weak keepers (0.5u) let the TGs and the reset PMOS overwrite the
*   latches; the output stage drives bbpd's d input (about 16 fF), the logic's input (about 5 fF) and
*   5 fF of wire at 30-56 ps edges (below).
* Junction areas: as/ad/ps/pd left 0, the kit's formula computes them from w and ng.
* Wire loads (cap_cmim sized to the estimate, 0.1 fF/um): q1, q2, q3 1 fF each (10 um between stages).
* Measured (benches/blocks/div8.sp on the tree of commit 15b7e2e, schematic, from the repository
* root: `SPICE_USERINIT_DIR=build/spiceinit PDK=ihp-sg13g2 ngspice -b FILE`, FILE a copy of the bench
* in build/blocks/ with its first .include swapped for benches/corners/C.spice, C typical (the bench
* as it is, as `make bench-div8` runs it), slow (100 C) or fast (0 C), one whole run at each corner.
* A 2 GHz clock stand-in (a PULSE with
* 30 ps edges through two kit inverters, not clk_out's own edges) -> two copies of div2_tspc -> div8
* (A and B, different start states), pol from a kit inverter, div_rstb from pulse_gen's retiming with
* inj into bank_inj (its driver inverter and switch), refd at trim code 16 into bbpd, div into bbpd's
* d and the logic's input. Delays at vdd/2 from the counted clk edge: the falling one with pol = 1,
* the rising one with pol = 0. Figures as pol = 1, then pol = 0 in brackets.)
*   typical: div period 16.000 clk periods steady [16.000], the first after a release 16.016
*            [16.012]; swing 1.28 V [1.28]; q rise -> div rise 524.2 ps [524.0]; counted clk edge
*            -> div rise 675.0 ps steady [674.3], 666.7 ps [668.5] for the first div edge after a
*            release; div edges 42.2/36.9 ps [42.4/36.9]; div8 supply 108 uA [108]; held in reset:
*            q, div, copy B below 0.019, 0.001, 0.019 V [0.020, 0.001, 0.020].
*   slow:    16.000 [16.000], first 15.999 [15.998]; 1.22 V [1.22]; 736.9 ps [736.5]; 947.5 ps
*            [945.9] steady, 947.1 ps [947.0] first; 56.8/49.8 ps [56.8/49.9]; 100 uA [100];
*            0.017, 0.004, 0.017 V [0.018, 0.004, 0.018].
*   fast:    16.000 [16.000], first 16.014 [16.013]; 1.34 V [1.34]; 387.9 ps [387.7]; 498.5 ps
*            [499.9] steady, 491.5 ps [493.4] first; 33.0/29.6 ps [33.1/29.5]; 117 uA [117];
*            0.024, 0.001, 0.024 V [0.028, 0.001, 0.028].
*   clk input capacitance (AC at 1 GHz, an idle copy): 4.53 / 3.98 fF at 0 V / vdd (typical),
*   4.37 / 3.85 (slow), 4.66 / 4.10 fF (fast).
*   The release and the detector's slot (the figures that follow pulse_gen: its release div_rstb at
*   vdd/2 and refd at code 16; the slot is the counted edge whose div edge meets refd; the margins
*   are how far the locked edges may come earlier / later than the slot with the slot's edge still
*   the first counted after the release, to 2 ps):
*   corner   state  release    slot's edge  first div rise - refd:     margins
*                   after ref  after ref    A / B; A's next            early / late
*   typical  pol 1  378.8 ps   555.4 ps     -8.5 / -7.7; +0.0 ps       235.4 / 264.6 ps
*            pol 0  379.0      556.9        -5.1 / -6.6; +1.0          239.3 / 260.7
*   slow     pol 1  529.0      773.0        -0.7 / -9.6; -0.7          325.2 / 174.8
*            pol 0  529.0      774.5        +0.7 / -9.5; +0.0          329.1 / 170.9
*   fast     pol 1  283.4      415.1        -7.2 / -6.7; +0.1          174.8 / 325.2
*            pol 0  283.3      413.7        -6.7 / -6.5; +0.1          176.8 / 323.2
*   The least is 170.9 ps (slow, pol 0, the late side); the release is placed for at least 150 ps
*   either way at every corner and in both states (pulse_gen's header; docs/timing.md, "The
*   divider's reset"; notes/div8-release-centred.md). The first div edge after a release comes
*   8.3 / 0.4 / 7.0 ps [5.8 / -1.1 / 6.5] before the steady ones at typical / slow / fast (the
*   first after a release depends on how near the release came to a counted edge), so the
*   detector's first decision after a release sees div that much early.
*   The figures of earlier runs (the cell before the polarity select, the former injection tail as
*   inj's load, earlier pulse_gen, and the run on a1811b1 before the release was moved) are in
*   notes/div8-header-figures.md.
.subckt div8 clk rstb div vdd vss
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
Xr1 s1 rstb vdd vdd sg13_lv_pmos w=1u l=0.13u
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
Xr2 s2 rstb vdd vdd sg13_lv_pmos w=1u l=0.13u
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
Xr3 s3 rstb vdd vdd sg13_lv_pmos w=1u l=0.13u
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
