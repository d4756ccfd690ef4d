* osc_core: NMOS cross-coupled pair with an NMOS tail mirrored from vbn.
* Ports: outp outn vbn vss. The tank common mode (vdd) comes through the coil's centre tap.
* Topology: Mp (d=outp g=outn) and Mn (d=outn g=outp) share the source node tail; Mt (d=tail g=vbn
* s=vss) mirrors bias_beta's reference device (W=5u L=0.5u, 58 uA at typical) by 60: 4.2 mA.
* Sizes: pair W=320u L=0.13u ng=160 each (2u fingers): at 2.1 mA a device is near weak inversion
* (gm/Id about 13: -Re(Ycore) = gm/2 = 13.3 mS at 2.1 mA a device), for a start-up margin -Re(Ycore)/Re(Ytank) above
* 2.5 at the slow corner; the narrower pairs tried (24u, 80u, 160u) gave 1.25 to 2.3
* (notes/tank-startup-margin.md). The pair's capacitance is part of the tank's (the fixed bank
* capacitor was cut to match). Tail W=300u L=0.5u ng=30 (60 times the reference device, same L):
* the pair's source node leaves it the headroom of a 0.5u device at 4 mA.
* Junction areas: left at 0, the kit's formula gives as/ad/ps/pd from w and ng.
* Wire loads: tail node, 20 um at 0.1 fF/um = 2 fF; the cross connections, 30 um each at
* 0.1 fF/um = 3 fF on outp and on outn.
* Bench: benches/blocks/tank.sp at bank 35, DAC 75 with the drawn bank (bank_inj's extracted netlist,
* build/layout/bank_inj_merged.spice from make extracted, in place of circuits/bank_inj.sp; the other
* cells schematics), run with ngspice -b outside signoff on copies of the bench with that include and
* each corner's file, on the tree of commit 6a0c2be (the switch injection's bank_inj): differential
* conductance -13.28 mS, start-up margin 3.74, tail 4.17 mA (typical); -12.21 mS, margin 3.15, tail
* 4.03 mA (slow: ss, 1.14 V, 100 C).
* Core power 5.0 mW at typical (4.17 mA x 1.2 V).
.subckt osc_core outp outn vbn vss
XMp outp outn tail vss sg13_lv_nmos w=320u l=0.13u ng=160
XMn outn outp tail vss sg13_lv_nmos w=320u l=0.13u ng=160
XMt tail vbn vss vss sg13_lv_nmos w=300u l=0.5u ng=30
XCt tail vss cap_cmim w=1.103u l=1.103u
XCp outp vss cap_cmim w=1.362u l=1.362u
XCn outn vss cap_cmim w=1.362u l=1.362u
.ends osc_core
