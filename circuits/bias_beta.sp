* bias_beta: beta-multiplier current reference with start-up.
* Ports: vbn vbp vdd vss.
* Topology: M1 (diode, d=g=vbn, s=vss) and M2 (g=vbn, s=ns through Rs, d=vbp), M2 K=4 times M1;
* PMOS M3 (diode, d=g=vbp) feeds M2, M4 (g=vbp) feeds M1: I = 2/(un*Cox*(W/L)1*Rs^2)*(1-1/sqrt(K))^2.
* Start-up: M5 (PMOS, g=vss, long) pulls node st up; M6 (NMOS, g=vbn) pulls it down once vbn is up;
* M7 (NMOS, g=st, d=vbp) pulls vbp down while vbn is low, so the zero-current state cannot hold.
* Sizes: M1 W=5u L=0.5u (the unit that osc_core's tail mirrors by 60, same L), M2 20u/0.5u (K=4),
* PMOS 10u/0.5u (ng=2); Rs rppd w=1u l=7u (about 1.8 kohm): 58 uA at typical.
* Junction areas: left at 0, the kit's formula gives as/ad/ps/pd from w and ng.
* Wire loads: vbn and vbp, 100 um each to their users at 0.1 fF/um = 10 fF.
* Bench: benches/blocks/bias_beta.sp (typical models): unit current 58.4 uA at 1.20 V, 56.1 uA at
* 1.14 V, 60.5 uA at 1.26 V (7.4 % over the supply range), 53.7 uA at 0 C and 72.7 uA at 100 C
* (1.2 V); osc_core's tail copy 4.10 mA (27 C), 3.83 mA (0 C), 4.93 mA (100 C); PMOS unit 54.2 uA;
* starts from a 1 us supply ramp (58.4 uA at 5 us). It draws two branches, about 0.12 mA.
.subckt bias_beta vbn vbp vdd vss
XM1 vbn vbn vss vss sg13_lv_nmos w=5u l=0.5u
XM2 vbp vbn ns vss sg13_lv_nmos w=20u l=0.5u ng=4
XRs ns vss vss rppd w=1u l=7u
XM3 vbp vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
XM4 vbn vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
XM5 st vss vdd vdd sg13_lv_pmos w=0.3u l=5u
XM6 st vbn vss vss sg13_lv_nmos w=1u l=0.5u
XM7 vbp st vss vss sg13_lv_nmos w=1u l=0.13u
XWn vbn vss cap_cmim w=2.529u l=2.529u
XWp vbp vss cap_cmim w=2.529u l=2.529u
.ends bias_beta
