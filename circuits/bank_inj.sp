* bank_inj: 6-bit binary switched cap_cmim bank with its switches' gate drivers, and the injection:
* a PMOS switch across the tank with its well switches and its gate's driver inverter.
* Ports: outp outn bank5 bank4 bank3 bank2 bank1 bank0 inj vdd vss (bank5 the MSB; bank bit 1 adds
* capacitance, so code 63 is the lowest frequency). bank5..bank0 are logic inputs: each drives only
* its bit's first inverter (6u of gate, about 10 fF), so a standard cell's output may drive it. inj
* (active high, pulse_gen's pulse of about 100 ps once a reference cycle) drives only the injection
* driver's gate (XDIp 24u and XDIn 12u, 36u of gate).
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
* bank_gate.sp on the cell with the NMOS pair: notes/bank-inj-header-figures.md), an off bit's
* plates nearly the tank's whole single-ended swing (0.81 V peak to peak on bit 4's). The driver's output resistance in series with the gate's capacitance is a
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
* Fixed capacitor XCf, cap_cmim 19.95u x 19.95u (0.60 pF) across outp-outn: with the bank and what
* the drawn cell's wiring adds, it places the tuning range about 2.0 GHz (19.95u from 21u when the
* drawn cell's wiring came in). The tuning bench on this cell extracted (the sign-off run of commit
* 89f5975, `.ci/run`): lowest frequency 1.713 / 1.652 / 1.774 GHz and highest 2.546 / 2.508 / 2.572
* GHz at typical / slow / fast, overlap of adjacent codes at least 339 / 281 / 394 % of a step, the
* varactor 4.39 steps at typical; the step at DAC 127 0.48 to 0.60 % at typical over the banks that
* reach 1.96 to 2.04 GHz (28 to 39). The cell with the NMOS pair's figures are in
* notes/bank-inj-header-figures.md.
* Injection: a PMOS switch XSW (sg13_lv_pmos, outp to outn, gate injb, bulk nw) across the tank. The
* driver inverter XDIp/XDIn (input inj, output injb) turns pulse_gen's active-high pulse into an
* active-low one on the switch's gate: injb low turns XSW on (Vgs about -vdd, since the tank's common
* mode is vdd at the coil's centre tap) and it pulls the tank's differential voltage toward zero.
* Why a PMOS switch: the tank's common mode is vdd, so an NMOS across the tank or an NMOS pair from a
* gate at vdd sees Vgs near 0 at the zero crossing and barely conducts (notes/tank-injection-nmos.md);
* a switch locks the tank at a zero crossing, where it moves the amplitude only to second order, and
* it draws no common-mode charge (notes/loop-spur-attempts.md, attempt 3 and "The switch in the
* product"). A switch across the symmetric tank pulls to either of two zero crossings half a tank
* period apart; div2_tspc's polarity select (pol) takes the one the tank sits at.
* The well nw: XWp (nw to outp, gate outn) and XWn (nw to outn, gate outp), 2u/0.13u each with their
* bulk on nw, connect the well to whichever tank node is the higher: the node above the other by
* more than a threshold turns on the tie whose gate is at the lower node. The tank's nodes swing
* above vdd, so a well at vdd would forward bias XSW's p+ junctions on the high node; on nw they are
* not forward biased by that swing, and nw follows the tank's upper envelope to within the ties'
* drop: at 40u, in the loop bench of the sign-off run of commit 89f5975 (this cell extracted), the
* switch's p+ junctions to nw reached 0.150 / 0.136 / 0.145 V forward at typical / slow / fast over
* the whole run, its start included, and the largest forward bias of the junctions that bench read
* while locked was 0.097 / 0.073 / 0.073 V (the figures below; the 42u runs of the switch branch,
* schematic, are in notes/bank-inj-header-figures.md). The ties only charge the well's own
* capacitance (junctions and ring), so one 2u finger each serves.
* XSW 40u/0.13u (ng=20, 2u fingers): the width sets the injection's strength. The sizing figure is
* the model bench's pull slope at the lock point (benches/model.py, onilck's configuration), whose
* spread over the corners sets track_bw (under 12 MHz at every corner) and relock (within 24 cycles):
* the slope grows with the switch's width and with the pulse's on-time; its spread over the corners
* comes from the switch's on-resistance, high at slow (ss, 100 C, 1.14 V) and low at fast, and from
* the pulse's width, which widens at slow (pulse_gen's header), so the two partly offset; at 40u the
* sign-off run's slope and track_bw (below) sit inside 5 to 12 MHz at every corner, slow nearest its
* 5 MHz (the widths run before, notes/bank-inj-header-figures.md). L minimum for the on-resistance a
* micron of width.
* XDIp 24u/0.13u (ng=12), XDIn 12u/0.13u (ng=6): they drive injb, XSW's gate (40u of PMOS gate plus
* its overlaps to outp and outn) and injb's wiring; XDIn pulls injb down to start the on-time and
* XDIp pulls it back up to end it, so both edges set the on-time; PMOS twice the NMOS as in the
* project's other inverters. injb's edges and the on-time are measured in pulse_gen's block bench
* (it loads inj with this cell): pulse_gen's header. pulse_gen's NOR stage drives this inverter's
* 36u of gate. Idle (inj low) injb is at vdd and XSW is off; the cell draws leakage only.
* Junction areas: left at 0 in this schematic: the kit's formula gives as/ad/ps/pd from w and ng
* (every device, the drivers and the injection included). The extracted netlist carries the drawn
* junctions (make extracted, below): XSW's merged device (m=20) has ad = as = 0.44 um2 and pd = ps =
* 2.84 um a finger, the same on outp and outn; XWp and XWn 0.68 um2 and 4.68 um on each side; XDIp
* and XDIn 0.38 um2 on injb.
* Layout: drawn by layout/bank_inj.py (its header gives the floorplan and its reasons;
* notes/bank-inj-layout.md gives the checks' findings and the switch's drawing; picture
* docs/bank_inj_layout.png): the outp plates in a row above the device band, the outn plates their
* mirror image below it, the injection block at the left end between the spines' ends (the switch
* XSW in four rows of 5 fingers with XWp above and XWn below, in their own n-well inside a tie ring on
* nw, drawn as their own image under a half turn with outp and outn exchanged so that both tank nodes
* see the same wiring; then the driver XDIp/XDIn; a substrate guard ring around them), XCf at the
* right end; each gate driver beside its switch, on the side away from the injection block. Every
* MOS is drawn in 2 um fingers; the bank's switches in rows of 8, bits 4 and 5 as 2 and 4 groups of
* 8 x 8 fingers, each group like bit 3's, so that each plate's wiring scales with its bit. This
* schematic has no wire loads: the extracted netlist (capacitance only, make extracted:
* build/layout/bank_inj_merged.spice, Magic's extraction with identical fingers as one device with
* m = N) carries the wiring.
* Figures of this cell (the tree of commit e1c13b1, this header's devices):
* make layout (layout/bank_inj.py with SW_NG = 20, SW_ROW_NF = 5): 299.66 x 98.00 um, 29367 um2
* (300.68 x 98.00 um with 21 fingers in rows of 7: notes/bank-inj-layout.md).
* make extracted (signoff extract -D extracted_view= signoff/bank_inj.toml bank_inj, then
* layout/merge_fingers.py): 1192 fingers as 35 devices; 1316.6 fF of capacitors in the merged
* netlist in all; injb couples 3.801 fF to outp and 3.807 fF to outn, nw 2.385 fF to each, outp to
* outn 9.285 fF of wiring.
* benches/bank_dnl.sp (signoff/bank_inj.toml's bench, extracted: `signoff sim signoff/bank_inj.toml
* bank --corner typical,slow,fast -j 1` on this layout's merged extraction): bank.dnl_lsb 0.039746 /
* 0.035557 / 0.045911 at typical / slow / fast (dnl_code 7 at each), mean step 29.99 / 33.44 /
* 26.53 fF, C(0) 1098.83 / 1172.44 / 1025.34 fF, C(63) 2988.08 / 3279.22 / 2696.85 fF. The full
* sign-off of this cell, signoff/bank_inj.toml (DRC, LVS, the bank bench and the planted fault),
* ran on this 20-finger layout in the sign-off run of commit 89f5975 (`.ci/run`, as CI runs it):
* SIGNOFF PASS, zero DRC errors in the kit's KLayout deck, an LVS match (60 devices, 11 ports),
* bank.dnl_lsb 0.040 / 0.036 / 0.046 at typical / slow / fast, and the fault (the missing via
* between bit 2's switch and its outn-side plate) caught by LVS; the 21-finger cell's run is in
* notes/bank-inj-layout.md.
* benches/blocks/bank_switch_gate.sp (`make bench-bank_switch_gate`, on the tree of commit addaea4;
* a bit's switch and driver alone, which the injection does not touch): the gate capacitances and
* the drivers' impedances above.
* benches/blocks/bank_drive.sp (`make bench-bank_drive`, schematic, typical, on this tree): leakage
* 59.8 nA with every bit on and 53.4 nA with every bit off (inj at vss: injb at vdd, XSW off);
* bank5 through 500 ohm to g5 in 0.75 ns on and 0.93 ns off, 8.6 pC from the supply for both edges.
* benches/blocks/bank_gate.sp (`make bench-bank_gate`, schematic, on this tree), bank 35, DAC 98,
* the tuning decks' loads: free-running 2.04609 GHz with the bank bits from ideal sources and the
* same through 500 ohm of rppd (5.6e-7 % apart), swing 0.453 V single-ended peak in both.
* onilck's model and loop benches with this cell extracted (the sign-off run of commit e645b61,
* `.ci/run`; the loop at the chosen zero, pol = 1, at every corner, from the preset DAC where the
* transistors' free-running frequency is 16 f_ref): the pull's slope at its zero 0.339 / 0.274 /
* 0.396 at typical / slow / fast (at the landing banks 34 / 29 / 38), track_bw 8.66 / 6.61 / 10.30
* MHz, relock from held codes 17 / 20 / 16 cycles (32 returning phases), spur -53.2 / -54.7 / -65.4
* dBc, period_pp 1.39 / 2.72 / 0.65 ps, duty_dev 0.58 / 0.98 / 0.44 %, the largest voltage across a
* thin-oxide device of the tank 1.558 / 1.495 / 1.650 V while locked (a bank switch's plate to its
* gate) and 1.571 / 1.509 / 1.663 V over the whole run, the largest forward junction bias 0.097 /
* 0.101 / 0.088 V while locked and 0.381 / 0.357 / 0.362 V over the whole run (the deck's first
* nanosecond: notes/loop-start-bank-gates.md).
* onilck's loop bench with this cell extracted, the stress pairs with XSW's gate to nw, the ties and
* the driver (`build/venv/bin/python benches/model.py --loop --corner C` outside signoff on the tree
* of commit 464aac4, typical / slow, pol = 1 at both): oxide_max_v 1.558 / 1.480 V while locked (a
* bank switch's plate to its gate: bit 4, bit 5) and 1.571 / 1.494 V over the whole run;
* junction_fwd_v 0.097 / 0.095 V (bank bit 5's plate below vss; XDIp's drain above vdd); read from
* those runs' waveforms with the bench's reduction: XSW's gate to nw 1.542 / 1.468 V at most (1.394
* / 1.347 V locked), the ties' gates and drains to nw 0.765 / 0.755 V, XDIn's drain 0.061 / 0.062 V
* forward, the switch's p+ junctions to nw 0.150 / 0.136 V after the first reference edge
* (docs/loop.md, Figures). The kit's voltage ratings were not read (its process specification
* could not be read as text).
* Not rerun on this cell: benches/blocks/bank_tank_tran.sp (the free-running tank with this cell
* extracted); its last figures, on the cell with the NMOS pair and on the switch branch's 42u cell,
* are in notes/bank-inj-header-figures.md with the runs that made them.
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
* outn by XWp/XWn and by the reservoir XCr, and the driver inverter XDIp/XDIn (input inj, output
* injb; XDIp's source and well on nw, so that injb idles at nw)
XSW outp injb outn nw sg13_lv_pmos w=40u l=0.13u ng=20
XWp nw outn outp nw sg13_lv_pmos w=4u l=0.13u ng=2
XWn nw outp outn nw sg13_lv_pmos w=4u l=0.13u ng=2
XDIp injb inj nw nw sg13_lv_pmos w=12u l=0.13u ng=6
XDIn injb inj vss vss sg13_lv_nmos w=24u l=0.13u ng=12
XCr nw vss cap_cmim w=20u l=80u
.ends bank_inj
