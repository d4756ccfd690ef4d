* bank_inj: 6-bit binary switched cap_cmim bank with its switches' gate drivers, and the NMOS
* injection pair with its pulsed tail.
* Ports: outp outn bank5 bank4 bank3 bank2 bank1 bank0 inj vdd vss (bank5 the MSB; bank bit 1 adds
* capacitance, so code 63 is the lowest frequency). bank5..bank0 are logic inputs: each drives only
* its bit's first inverter (6u of gate, about 10 fF), so a standard cell's output may drive it.
* Topology of bit k: cap_cmim outp-ak, NMOS switch XSk ak-bk (gate gk), cap_cmim bk-outn. Each bit has
* two inverters in series: the first (XIpk/XInk) takes bankk and gives nbk; the second, the gate
* driver (XDpk/XDnk), takes nbk and drives gk, so gk = bankk. The floating plates ak and bk are held
* at DC by an rppd of 20u x 0.5u (about 10 kohm) from each plate to nbk: when the bit is on, nbk = vss
* holds the plates at vss and gk = vdd (switch Vgs = vdd); when off, nbk = vdd holds them at vdd and
* gk = vss, so the switch is off with Vgs = -vdd and its junctions reverse biased. Every path is a
* CMOS inverter or a resistor into a gate or a plate: no static current in either state (leakage
* only: below).
* Sizes: plate area of bit k is 2^k times 49 um2 (7u x 7u, 73.5 fF at typical, the kit's smallest
* cap_cmim): on, a bit adds half its plate capacitance differentially (36.8 fF for bit 0), off it
* leaves the plate in series with the switch's junctions. Switch W = 16u x 2^k (L 0.13u, 2u fingers):
* sized for Ron about 35 ohm at bit 0 against 2.2 kohm of reactance (a switch Q about 60; design
* estimates, not rerun), scaled with the capacitance so every bit has the same Q (8u x 2^k cost Rp:
* notes/tank-startup-margin.md).
* Gate drivers, sized from the switch's gate capacitance (benches/blocks/bank_switch_gate.sp, an AC
* run of the switch alone with drain and source at the plates' DC level): 26.4 fF on and 12.8 fF off
* at bit 0, 819 fF on and 385 fF off at bit 5 (about 1.6 and 0.75 fF per um of width). A gate must
* be an AC ground against what the plates carry: an on bit's plates carry the tank's common-mode
* swing at twice the frequency (0.14 V peak to peak on bit 5's plates at bank 35, DAC 98, typical:
* bank_gate.sp below), an off bit's plates nearly the tank's whole single-ended swing (0.81 V peak
* to peak on bit 4's). The driver's output resistance in series with the gate's capacitance is a
* loss on the tank, so the rule is an output impedance at most a tenth of the gate's reactance at
* 4 GHz (a twentieth at 2 GHz), each bit scaled with its switch:
* XDpk PMOS 16u x 2^k (2u fingers) holds an on gate at vdd: 123 ohm at bit 0, 3.84 ohm at bit 5 (the
* same bench: the inverter's |Z| at 2 GHz), against 1.51 kohm and 48.6 ohm of the on gate at 4 GHz
* (ratio 12.3 and 12.7; 24.6 and 25.3 at 2 GHz). The loss falls as the driver's resistance and its
* area grows as the inverse: half this width doubled the driver's effect on the tank's frequency and
* swing (notes/loop-bank-gate-drive.md has those runs); at this width bit 5's driver is as wide as
* its switch.
* XDnk NMOS 4u x 2^k holds an off gate at vss: 165 ohm at bit 0, 5.16 ohm at bit 5, against 3.11 kohm
* and 104 ohm of the off gate at 4 GHz (ratio 18.9 and 20.1). The NMOS is three times the PMOS's
* strength a micron, so a quarter of its width meets the rule with room.
* XIpk/XInk 4u/2u at every bit: the first inverter feeds the driver's input (20u x 2^k of gate, about
* 1 pF at bit 5) and the plates' rppd, whose bias current (up to 0.24 mA while the plates settle after
* a change of the bit) is the same at every bit; at 4u/2u it holds nbk near its rail against that
* current, so the driver's input does not dwell at mid-rail with crowbar current in the driver
* (1u/0.5u did not: notes/loop-bank-gate-drive.md): bank5 through 500 ohm reaches g5 in under 1 ns
* (bank_drive.sp below), short against the plates' own settling through 10 kohm (about 24 ns at
* bit 5).
* Fixed capacitor XCf, cap_cmim 19.95u x 19.95u (0.60 pF) across outp-outn, with what the drawn
* cell's wiring adds (its extraction holds 278 fF more than this schematic between outp and outn at
* bank code 0: 1159.40 against 881.71 fF, typical, benches/bank_dnl.sp below): the extracted tank at
* bank 35, DAC 98 runs at 1.968 GHz (benches/blocks/bank_tank_tran.sp below).
* Injection: current injection by an NMOS differential pair with a pulsed tail. XJp (drain outp) and
* XJn (drain outn) have their sources joined at js; the tail XJt runs from js to vss with its gate at
* inj (pulse_gen's ~100 ps CMOS pulse). XJp's gate is tied to vdd: while inj is high it steers the
* tail current out of outp. XJn's gate is tied to vss: it stays off and only mirrors XJp's drain
* junction and overlap capacitance on outn, so the tank stays symmetric. A differential short (both
* gates at inj) cannot be an NMOS pair here: the tank's common mode is vdd (coil centre tap), so at
* the zero crossing the pair sees Vgs = 0 and barely conducts (notes/tank-injection-nmos.md); the
* specification describes current pulses in any case.
* Sizes from q, the charge a pulse: a charge q out of one tank node moves the differential voltage by
* q/(2*Cd) (Cd about 2.7 pF differential, so one node has 2*Cd), and at the stable point the pull a
* pulse (beta) is about q/(2*Cd*A) with A the differential amplitude; the closed loop wants a pull of
* about 0.35 to 0.45 a reference cycle, for relock within 24 cycles with the tracking bandwidth under
* 12 MHz at every corner (notes/loop-not-locked.md, notes/loop-track-bw-tail-width.md):
* XJt 112u/0.13u (ng=56): its width sets the strength, less than in proportion. It is wider than
* the 92u that the sweep of notes/loop-track-bw-tail-width.md chose on the schematic with estimated
* wire loads, since the drawn cell puts more capacitance on the tank and a pulse's charge moves a
* larger capacitance less; its pull, tracking bandwidth and relock on the extracted cell are the
* loop benches' (onilck's configuration), not rerun here (the 92u figures:
* notes/bank-inj-header-figures.md).
* XJp and XJn 200u/0.13u (ng=100): XJp's Vgs = vdd - v(js) carries the tail current with js
* low enough to keep XJt strong. L minimum everywhere for speed. Idle, js floats near vdd less a
* threshold (subthreshold through XJp); XJn's Vgs is -v(js), off at every point of the swing.
* inj's load: XJt's gate (pulse_gen's NOR output stage, 300u PMOS stack and 80u NMOS, drives it).
* Junction areas: left at 0, the kit's formula gives as/ad/ps/pd from w and ng (drivers included).
* Layout: drawn by layout/bank_inj.py (its header gives the floorplan and its reasons; picture
* docs/bank_inj_layout.png), 300.68 x 98.00 um: the outp plates in a row above the device band, the
* outn plates their mirror image below it, the injection block at the left end between the spines'
* ends (the switch XSW in three rows of 7 fingers with XWp above and XWn below, in their own
* n-well inside a tie ring on nw, drawn as their own image under a half turn with outp and outn
* exchanged so that both tank nodes see the same wiring; then the driver XDIp/XDIn; a substrate guard
* ring around them), XCf at the right end; each gate driver beside its switch, on the side away from
* the injection block. Every MOS is drawn in 2 um fingers; the bank's switches in rows of 8, bits 4
* and 5 as 2 and 4 groups of 8 x 8 fingers, each group like bit 3's, so that each plate's wiring
* scales with its bit. This schematic has no wire loads: the extracted netlist (capacitance only,
* make extracted: build/layout/bank_inj_merged.spice, Magic's extraction with identical fingers as
* one device with m = N) carries the wiring: 1317 fF of wiring capacitance in all (signoff's
* bank_inj.wiring_fF, `signoff run signoff/bank_inj.toml -j 2` on this layout).
* Figures rerun on this cell, each on the tree of commit addaea4 (this header's sizes and layout;
* "schematic" is this file, "extracted" the layout's netlist):
* benches/bank_dnl.sp (signoff/bank_inj.toml's bench; `signoff run signoff/bank_inj.toml -j 1`,
* extracted; `signoff sim signoff/bank_inj.toml bank --schematic --corner typical,slow,fast`):
* bank.dnl_lsb 0.040 / 0.036 / 0.046 extracted at typical / slow / fast (the worst steps 55 to 56,
* 39 to 40 and 23 to 24, each one that sets bit 3 and clears bits 0 to 2), 0.026 / 0.022 / 0.033 on
* the schematic; mean step 29.99 fF extracted at typical (33.27 schematic), C(0) 1159.40 fF and
* C(63) 3048.65 fF extracted at typical. Magic's own extraction (every finger a device,
* -D extracted_view=) gives the same 64 capacitances to every printed digit at each corner.
* benches/blocks/bank_tank_tran.sp (one tank with the tuning decks' loads, bank 35, DAC 98, typical,
* ngspice outside signoff, notes/bank-inj-extracted-cost.md): 1.968 GHz and 0.427 V single-ended
* peak extracted, 2.028 GHz and 0.459 V on the schematic.
* benches/tuning.py (`signoff sim` of onilck's configuration with bank_inj given this layout and
* its merged extraction, typical; notes/bank-inj-extracted-cost.md, at commit 966daa0 before the
* guard ring, which adds 0.13 fF at code 0): f 1.697 to 2.488 GHz over the bank, overlap at least
* 334 % of a step, span 4.34 steps.
* benches/blocks/bank_switch_gate.sp (`make bench-bank_switch_gate`, schematic): the gate
* capacitances and the drivers' impedances above.
* benches/blocks/bank_drive.sp (`make bench-bank_drive`, schematic): leakage 59 nA with every bit
* on and 53 nA with every bit off (most of it the drivers' off devices); bank5 through 500 ohm to g5
* in 0.75 ns on and 0.93 ns off, 8.6 pC from the supply for both edges.
* benches/blocks/bank_gate.sp (`make bench-bank_gate`, schematic), bank 35, DAC 98, the tuning
* decks' loads: free-running 2.02817 GHz with the bank bits from ideal sources and the same through
* 500 ohm of rppd (6e-7 % apart), swing 0.459 V single-ended peak in both.
* Figures not rerun on this cell (the model bench, the tuning bench at slow and fast, the
* injection's charge, pull and tail sizing runs, the model bench's caps deck) are in
* notes/bank-inj-header-figures.md with the runs that made them; notes/loop-bank-gate-drive.md has
* the cell before its gate drivers.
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
* fixed differential capacitor (sets the middle code at 2.0 GHz with a 0.6 % step)
XCf outp outn cap_cmim w=19.95u l=19.95u
* injection: PMOS switch XSW across the tank (gate injb), its well nw held at the higher of outp and
* outn by XWp/XWn, and the driver inverter XDIp/XDIn (input inj, output injb)
XSW outp injb outn nw sg13_lv_pmos w=40u l=0.13u ng=20
XWp nw outn outp nw sg13_lv_pmos w=2u l=0.13u ng=1
XWn nw outp outn nw sg13_lv_pmos w=2u l=0.13u ng=1
XDIp injb inj vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12
XDIn injb inj vss vss sg13_lv_nmos w=12u l=0.13u ng=6
.ends bank_inj
