* bank_inj: 6-bit binary switched cap_cmim bank and the NMOS injection pair with its pulsed tail.
* Ports: outp outn bank5 bank4 bank3 bank2 bank1 bank0 inj vdd vss (bank5 the MSB; bank bit 1 adds
* capacitance, so code 63 is the lowest frequency).
* Topology of bit k: cap_cmim outp-ak, NMOS switch ak-bk (gate bankk), cap_cmim bk-outn. The floating
* plates ak and bk are held at DC by an rppd of 20u x 0.5u (about 10 kohm) from each plate to the
* bit's inverted control nbk (a small kit inverter in the cell): when the bit is on, nbk = vss holds
* the plates at vss (switch Vgs = vdd); when off, nbk = vdd holds them at vdd, so the switch is off
* with Vgs = -vdd and its junctions reverse biased. No static current in either state.
* Sizes: plate area of bit k is 2^k times 49 um2 (7u x 7u, 73.5 fF at typical, the kit's smallest
* cap_cmim): on, a bit adds half its plate capacitance differentially (36.8 fF for bit 0), off it
* leaves the plate in series with the switch's junctions. Switch W = 16u x 2^k (L 0.13u, 2u fingers):
* Ron about 35 ohm at bit 0 against 2.2 kohm of reactance, a switch Q about 60, scaled with the
* capacitance so every bit has the same Q (8u x 2^k cost Rp: notes/tank-startup-margin.md).
* Fixed capacitor XCf, cap_cmim 21u x 21u (0.66 pF) across outp-outn: places 2.000 GHz near the
* middle codes (bank 35 at typical) with a step near 0.6 % there.
* Injection: current injection by an NMOS differential pair with a pulsed tail. XJp (drain outp) and
* XJn (drain outn) have their sources joined at js; the tail XJt runs from js to vss with its gate at
* inj (pulse_gen's ~100 ps CMOS pulse). XJp's gate is tied to vdd: while inj is high it steers the
* tail current out of outp, a charge q of about 1.3 pC a pulse. XJn's gate is tied to vss: it stays
* off and only mirrors XJp's drain junction and overlap capacitance on outn, so the tank stays
* symmetric. A differential short (both gates at inj) cannot be an NMOS pair here: the tank's common
* mode is vdd (coil centre tap), so at the zero crossing the pair sees Vgs = 0 and barely conducts
* (beta 0.008: notes/tank-injection-nmos.md); the specification describes current pulses in any case.
* Sizes from q: a charge q out of one tank node moves the differential voltage by q/(2*Cd) (Cd about
* 2.7 pF differential, so one node has 2*Cd), and at the stable point beta is about q/(2*Cd*A) with A
* the differential amplitude; the closed loop wants a pull of about 0.35 to 0.45 a reference cycle,
* for relock within 24 cycles with the tracking bandwidth under 12 MHz at every corner
* (notes/loop-not-locked.md, notes/loop-injection-tail-144.md):
* XJt 144u/0.13u (ng=72): about 0.27 mA/um with Vgs = vdd and Vds near 0.3 V; its width sets the
* strength: the model bench's pull slope at the zero-pull point is then 0.41 / 0.38 / 0.44 at typical
* / slow / fast (benches/model.py runs by hand, 2026-12-19), and the tracking bandwidth 10.9 / 9.8 /
* 11.9 MHz. XJp and XJn 200u/0.13u (ng=100): XJp's Vgs = vdd - v(js) carries the tail current with js
* low enough to keep XJt strong. q = 2.53 pC a pulse at typical, 1.87 slow, 2.96 fast
* (benches/blocks/pulse_gen.sp into this tail, first pulse; runs by hand, 2026-12-19). L minimum
* everywhere for speed. Idle, js floats near vdd less a threshold (subthreshold through XJp); XJn's
* Vgs is -v(js), off at every point of the swing.
* inj's load: XJt's gate, about 430 fF (scaled from the 190 fF charge-equivalent measured for a 64u
* tail; not measured at 144u); pulse_gen's NOR output stage (300u PMOS stack, 80u NMOS) drives it.
* The switch gates bank5..bank0 are the inputs themselves: they must be driven from a low
* impedance. Through 500 ohm they follow the tank's swing and the bank's capacitance falls by about
* 15 fF (the loop deck at typical ran 0.28 % fast: notes/loop-bank-gate-drive.md); a local driver in
* the cell is to come with its layout.
* Junction areas: left at 0, the kit's formula gives as/ad/ps/pd from w and ng.
* Wire loads: plate nodes ak, bk: (2+k) fF each (20 um + 10 um per bit of plate routing at 0.1 fF/um);
* js: 3 fF (30 um from the pair to the tail at 0.1 fF/um); inj: 3 fF (30 um to XJt's gate at
* 0.1 fF/um); outp and outn: 10 fF each (the bank's 100 um spine at 0.1 fF/um).
* Benches: benches/tuning.py (the real buffer and divide-by-2 as the tank's loads) in the `.ci/run`
* sign-off of commit a9031bd: f 1.698 to 2.639 GHz over the bank at typical (1.637 to 2.601 slow,
* 1.759 to 2.655 fast), overlap at least 283 % (243 % slow), span at least 3.83 steps. The model
* bench's caps deck (onilck/params.py, typical, by hand, 2026-12-19): 32.1 fF differential for bit 0
* and 1062 fF for bit 5, binary within the deck's resolution, and 1.395 pF fixed with the tank's
* other cells; the law from them is 2.0 % high at bank 0 (notes/model-law-error.md).
* benches/blocks/inj_pull.sp (schematic), driven by pulse_gen itself (its NOR stage into XJt, trim
* code 16), bank 35, DAC 75 with the 25 fF buffer placeholders, free-run period 505.4 ps, typical, run
* by hand on 2026-12-19 with XJt 144u: one pulse of 89.3 ps (vdd/2), tail peak 36.7 mA; beta 0.482 per
* pulse at the stable point, 297.2 ps after a rising zero crossing of v(outp)-v(outn); largest shift
* of one pulse (dmax) 70.6 ps; amplitude +21.0 % in the cycle after a pulse there; q 2.18 pC through
* XJt at that phase. Trains of 10 pulses, one every 16 free-run periods, from 100 ps early and 100 ps
* late, end at -15.3 and -14.2 ps: a lock point under the train 312.0 ps after the rising zero
* crossing, with the amplitude 5.2 % below the free run's. The slow corner was run with XJt 160u only
* (beta 0.411, dmax 52.8 ps, q 1.87 pC: notes/loop-injection-tail-144.md); fast not run.
* The first cut's figures (64u tail, 80u pair, a stand-in driver) are in notes/tank-inj-pull-first-cut.md.
.subckt bank_inj outp outn bank5 bank4 bank3 bank2 bank1 bank0 inj vdd vss
* bit 0: plates 7u x 7u (73.5 fF typical), switch W=16u, gate driver 16u / 4u
XCa0 outp a0 cap_cmim w=7u l=7u
XCb0 outn b0 cap_cmim w=7u l=7u
XS0 a0 g0 b0 vss sg13_lv_nmos w=16u l=0.13u ng=8
XIp0 nb0 bank0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XIn0 nb0 bank0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XRa0 a0 nb0 vss rppd w=0.5u l=20u
XRb0 b0 nb0 vss rppd w=0.5u l=20u
XDp0 g0 nb0 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
XDn0 g0 nb0 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XWa0 a0 vss cap_cmim w=1.103u l=1.103u
XWb0 b0 vss cap_cmim w=1.103u l=1.103u
XWg0 g0 vss cap_cmim w=1.103u l=1.103u
XWnb0 nb0 vss cap_cmim w=1.103u l=1.103u
* bit 1: plates 7u x 14u (147.0 fF typical), switch W=32u, gate driver 32u / 8u
XCa1 outp a1 cap_cmim w=7u l=14u
XCb1 outn b1 cap_cmim w=7u l=14u
XS1 a1 g1 b1 vss sg13_lv_nmos w=32u l=0.13u ng=16
XIp1 nb1 bank1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XIn1 nb1 bank1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XRa1 a1 nb1 vss rppd w=0.5u l=20u
XRb1 b1 nb1 vss rppd w=0.5u l=20u
XDp1 g1 nb1 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=16
XDn1 g1 nb1 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XWa1 a1 vss cap_cmim w=1.362u l=1.362u
XWb1 b1 vss cap_cmim w=1.362u l=1.362u
XWg1 g1 vss cap_cmim w=1.362u l=1.362u
XWnb1 nb1 vss cap_cmim w=1.103u l=1.103u
* bit 2: plates 14u x 14u (294.0 fF typical), switch W=64u, gate driver 64u / 16u
XCa2 outp a2 cap_cmim w=14u l=14u
XCb2 outn b2 cap_cmim w=14u l=14u
XS2 a2 g2 b2 vss sg13_lv_nmos w=64u l=0.13u ng=32
XIp2 nb2 bank2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XIn2 nb2 bank2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XRa2 a2 nb2 vss rppd w=0.5u l=20u
XRb2 b2 nb2 vss rppd w=0.5u l=20u
XDp2 g2 nb2 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=32
XDn2 g2 nb2 vss vss sg13_lv_nmos w=16u l=0.13u ng=8
XWa2 a2 vss cap_cmim w=1.581u l=1.581u
XWb2 b2 vss cap_cmim w=1.581u l=1.581u
XWg2 g2 vss cap_cmim w=1.581u l=1.581u
XWnb2 nb2 vss cap_cmim w=1.103u l=1.103u
* bit 3: plates 14u x 28u (588.0 fF typical), switch W=128u, gate driver 128u / 32u
XCa3 outp a3 cap_cmim w=14u l=28u
XCb3 outn b3 cap_cmim w=14u l=28u
XS3 a3 g3 b3 vss sg13_lv_nmos w=128u l=0.13u ng=64
XIp3 nb3 bank3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XIn3 nb3 bank3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XRa3 a3 nb3 vss rppd w=0.5u l=20u
XRb3 b3 nb3 vss rppd w=0.5u l=20u
XDp3 g3 nb3 vdd vdd sg13_lv_pmos w=128u l=0.13u ng=64
XDn3 g3 nb3 vss vss sg13_lv_nmos w=32u l=0.13u ng=16
XWa3 a3 vss cap_cmim w=1.773u l=1.773u
XWb3 b3 vss cap_cmim w=1.773u l=1.773u
XWg3 g3 vss cap_cmim w=1.773u l=1.773u
XWnb3 nb3 vss cap_cmim w=1.103u l=1.103u
* bit 4: plates 28u x 28u (1176.0 fF typical), switch W=256u, gate driver 256u / 64u
XCa4 outp a4 cap_cmim w=28u l=28u
XCb4 outn b4 cap_cmim w=28u l=28u
XS4 a4 g4 b4 vss sg13_lv_nmos w=256u l=0.13u ng=128
XIp4 nb4 bank4 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XIn4 nb4 bank4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XRa4 a4 nb4 vss rppd w=0.5u l=20u
XRb4 b4 nb4 vss rppd w=0.5u l=20u
XDp4 g4 nb4 vdd vdd sg13_lv_pmos w=256u l=0.13u ng=128
XDn4 g4 nb4 vss vss sg13_lv_nmos w=64u l=0.13u ng=32
XWa4 a4 vss cap_cmim w=1.947u l=1.947u
XWb4 b4 vss cap_cmim w=1.947u l=1.947u
XWg4 g4 vss cap_cmim w=1.947u l=1.947u
XWnb4 nb4 vss cap_cmim w=1.103u l=1.103u
* bit 5: plates 28u x 56u (2352.0 fF typical), switch W=512u, gate driver 512u / 128u
XCa5 outp a5 cap_cmim w=28u l=56u
XCb5 outn b5 cap_cmim w=28u l=56u
XS5 a5 g5 b5 vss sg13_lv_nmos w=512u l=0.13u ng=256
XIp5 nb5 bank5 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XIn5 nb5 bank5 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XRa5 a5 nb5 vss rppd w=0.5u l=20u
XRb5 b5 nb5 vss rppd w=0.5u l=20u
XDp5 g5 nb5 vdd vdd sg13_lv_pmos w=512u l=0.13u ng=256
XDn5 g5 nb5 vss vss sg13_lv_nmos w=128u l=0.13u ng=64
XWa5 a5 vss cap_cmim w=2.108u l=2.108u
XWb5 b5 vss cap_cmim w=2.108u l=2.108u
XWg5 g5 vss cap_cmim w=2.108u l=2.108u
XWnb5 nb5 vss cap_cmim w=1.103u l=1.103u
* fixed differential capacitor (sets the middle code at 2.0 GHz with a 0.6 % step)
XCf outp outn cap_cmim w=21u l=21u
* injection: pulsed tail XJt (gate inj) under the pair XJp (gate vdd, steers the current out of outp)
* and XJn (gate vss, held off: the balancing dummy on outn)
XJp outp vdd js vss sg13_lv_nmos w=200u l=0.13u ng=100
XJn outn vss js vss sg13_lv_nmos w=200u l=0.13u ng=100
XJt js inj vss vss sg13_lv_nmos w=144u l=0.13u ng=72
XWj js vss cap_cmim w=1.362u l=1.362u
XWi inj vss cap_cmim w=1.362u l=1.362u
XWp outp vss cap_cmim w=2.529u l=2.529u
XWn outn vss cap_cmim w=2.529u l=2.529u
.ends bank_inj
