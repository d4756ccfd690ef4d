* bank_inj: 6-bit binary switched cap_cmim bank with its switches' gate drivers, and the injection:
* a PMOS switch across the tank with its well switches, the well's reservoir and its gate's driver
* inverter.
* Ports: outp outn bank5 bank4 bank3 bank2 bank1 bank0 inj vdd vss (bank5 the MSB; bank bit 1 adds
* capacitance, so code 63 is the lowest frequency). bank5..bank0 are logic inputs: each drives only
* its bit's first inverter (6u of gate, about 10 fF), so a standard cell's output may drive it. inj
* (active high, pulse_gen's pulse of about 100 ps once a reference cycle) drives only the injection
* driver's gate (XDIp 12u and XDIn 24u, 36u of gate).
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
* 6c4054e, `.ci/run`): lowest frequency 1.698 / 1.636 / 1.758 GHz and highest 2.506 / 2.479 / 2.510
* GHz at typical / slow / fast, overlap of adjacent codes at least 346 / 279 / 379 % of a step, the
* varactor 4.46 steps at typical. The step figures of the cell before and the cell with the NMOS
* pair's figures are in
* notes/bank-inj-header-figures.md.
* Injection: a PMOS switch XSW (sg13_lv_pmos, outp to outn, gate injb, bulk nw) across the tank. The
* driver inverter XDIp/XDIn (input inj, output injb) turns pulse_gen's active-high pulse into an
* active-low one on the switch's gate: injb low turns XSW on (Vgs about -vdd, since the tank's common
* mode is vdd at the coil's centre tap) and it pulls the tank's differential voltage toward zero.
* Between pulses XDIp holds injb at nw (its source and well are on nw, not on vdd), so the switch's
* gate idles with the well near the tank's upper envelope instead of at the common mode.
* Why a PMOS switch: the tank's common mode is vdd, so an NMOS across the tank or an NMOS pair from a
* gate at vdd sees Vgs near 0 at the zero crossing and barely conducts (notes/tank-injection-nmos.md);
* a switch locks the tank at a zero crossing, where it moves the amplitude only to second order, and
* it draws no common-mode charge (notes/loop-spur-attempts.md, attempt 3 and "The switch in the
* product"). A switch across the symmetric tank pulls to either of two zero crossings half a tank
* period apart; div2_tspc's polarity select (pol) takes the one the tank sits at.
* Why the gate idles at nw: the tank's nodes reach vdd + 0.45 / 0.38 / 0.52 V at their peaks
* (typical / slow / fast), so a gate held at vdd turned XSW on at every peak between pulses (Vgs
* -0.45 / -0.38 / -0.52 V on the cell with XDIp on vdd): 86 / 16 / 505 uA at its peak and 18 / 3.2 /
* 135 uA on average through the switch between pulses. With the gate on nw the switch carries 0.068
* / 0.26 / 0.30 uA at its peak and 0.010 / 0.048 / 0.034 uA on average there. The tank's swing is
* 0.450 / 0.375 / 0.535 V against 0.451 / 0.376 / 0.519 V: 0.2 % less at typical and slow, 3.2 %
* more at fast; the ties' own loss (below) takes back at typical and slow what the switch no longer
* costs. On the extracted cells: 0.426 / 0.361 / 0.513 V against 0.431 / 0.365 / 0.502 V, 1.2 % and
* 1.0 % less at typical and slow, 2.0 % more at fast (the runs below). These
* are benches/blocks/inj_idle.sp's figures, pulsed once a reference cycle as the loop does (inj held
* low gives the same to 0.2 %).
* The well nw: XWp (nw to outp, gate outn) and XWn (nw to outn, gate outp), 4u/0.13u each (ng=2)
* with their bulk on nw, connect the well to whichever tank node is the higher (the node above the
* other by more than a threshold turns on the tie whose gate is at the lower node), and the reservoir
* XCr holds it between the peaks. A tie conducts both ways while it is on, so it both charges the
* reservoir near the peak and takes charge back while its node falls from it: nw settles below the
* peak, at a mean of the higher node over the ties' on-time, and the pulses' draw (below) sets it a
* little lower: between pulses nw is at 1.509 / 1.345 / 1.670 V (vdd + 0.31 / 0.21 / 0.41 V), 1.480 to
* 1.534, 1.314 to 1.367 and 1.617 to 1.692 V over four reference cycles, so the gate idles 0.13 /
* 0.17 / 0.14 V below the higher node at its peak (inj_idle.sp's gate_v; the switch is then in weak
* inversion: the currents above). The same offset forward biases the p+ junctions on the higher
* node, the switch's and the ties', against nw: 0.140 / 0.185 / 0.149 V at most over those cycles,
* pulses included (0.118 / 0.156 / 0.148 V through the on-time and the first peak after it; the cell
* with XDIp on vdd, whose well followed the higher node at every instant, read 0.053 / 0.044 / 0.065
* V). The ties' width is a trade between the charge they bring back and the loss of their two-way
* conduction: 2u ties left nw 0.3 V below the peaks at slow (1.217 V between pulses, the switch at 9
* uA at its peak, the junctions 0.34 V forward, with 1.35 pF; 1.158 V, 31 uA and 0.39 V with 2.4 pF:
* notes/bank-inj-switch-idle.md), 8u ties cost 0.8 % of the swing at typical and 1.4 % at fast
* against 4u; 4u holds the slow corner on the schematic at the cost of the typical gain, and on the
* extracted cell at slow, whose swing is smaller, it leaves nw 0.23 V below the peaks (below). At the
* crossings, where the pulse comes, both ties are off and nw is the reservoir's.
* XCr cap_cmim 20u x 80u (2.4 pF at typical) from nw to vss: the reservoir. At each pulse's end XDIp
* recharges injb from about 0 V to nw (XSW's gate and its drivers' drains, about 70 fF) out of nw, and
* while inj is high XDIp (gate at vdd, source at nw) conducts a little against XDIn; XCr holds that
* draw to a droop of 40.7 / 31.5 / 51.3 mV a pulse (nw's mean over the period before the pulse less
* that after it), which the ties bring back from the tank at the next peaks. 1.35 pF droops 69 / 56 mV
* (typical / slow) and 1.8 pF 54 / 42 / 64 mV (notes/bank-inj-switch-idle.md); with no reservoir (2u
* ties, the driver 24u / 12u) the well shares its charge with injb at each pulse's end, falls to
* 0.41 V with the switch's gate, and the tank stops (swing 0.010 V at typical): the reservoir is what
* makes the driver on nw work at all. XCr is a MIM capacitor (no thin-oxide stress); its bottom plate
* is on vss.
* XRw rhigh 0.5u x 30u (about 100 kohm) from vdd to nw: the well's operating point. With the tank at
* rest both ties are off, and without XRw nw and injb float at the leakages' balance (1.017 / 1.026 /
* 1.114 V at typical / slow / fast, XDIn's leakage through XDIp against the ties'): a node that
* high in impedance made two equal copies of the tank in one deck part by 1.2 uV before their first
* kick (the model bench's noise deck stopped: notes/bank-inj-switch-idle.md). XRw puts nw at vdd
* there (1.200 / 1.140 / 1.260 V), and from there the ties charge the reservoir over some 20 ns (nw
* 1.349 / 1.194 / 1.587 V after 5 ns, 1.532 / 1.323 / 1.688 V after 20 ns with inj held low; 1.177 /
* 1.089 / 1.498 V and 1.513 / 1.257 / 1.692 V without XRw). Running, it takes (nw - vdd) / R from nw,
* about 3 uA against the pulses' 12 uA: nw 7 mV lower at typical. Decks that start at the operating
* point run their first tens of ns with the gate below the peaks (onilck/loopdeck.py presets nw; the
* other decks do not).
* XSW 40u/0.13u (ng=20, 2u fingers): the width sets the injection's strength. The sizing figure is
* the model bench's pull slope at the lock point (benches/model.py, onilck's configuration), whose
* spread over the corners sets track_bw (under 12 MHz at every corner) and relock (within 24 cycles):
* the slope grows with the switch's width and with the pulse's on-time; its spread over the corners
* comes from the switch's on-resistance, high at slow (ss, 100 C, 1.14 V) and low at fast, and from
* the pulse's width, which widens at slow (pulse_gen's header), so the two partly offset; at 40u the
* model bench's slope and track_bw (below) sit inside 5 to 12 MHz at typical and slow, the corners
* run, slow nearest its 5 MHz (the widths run before, notes/bank-inj-header-figures.md). L minimum
* for the on-resistance a micron of width.
* XDIp 12u/0.13u (ng=6) from nw, XDIn 24u/0.13u (ng=12) to vss: they drive injb, XSW's gate (40u of
* PMOS gate plus its overlaps to outp and outn) and injb's wiring; XDIn pulls injb down to start the
* on-time and XDIp pulls it back up to end it, so both edges set the on-time. Their sum is the 36u of
* gate that pulse_gen's NOR stage drove before (24u / 12u with XDIp on vdd), so inj's load stays about
* the same; the ratio is what keeps the on-time: injb now falls from nw instead of vdd, and XDIp pulls
* it up with nw - 0 instead of vdd - 0 of gate drive, so 24u / 12u on nw shortened the time injb
* spends below vdd - 0.35 V from 106.5 to 87.7 ps at typical and the charge a pulse from 0.359 to
* 0.231 pC (1.35 pF, 2u ties); 16u / 20u gave 99.0 ps and 0.311 pC (1.35 pF, 8u ties); 12u / 24u
* gives 106.8 / 142.7 / 80.3 ps at typical / slow / fast (injb below vdd - 0.35 V; 106.5 / 135.3 /
* 82.9 ps on the cell before), injb below vdd/2 for 97.7 / 130.7 / 73.0 ps (95.3 / 121.6 / 73.5), down
* to -0.019 / -0.024 / -0.013 V, 0.365 / 0.376 / 0.361 pC through the switch a pulse (0.359 / 0.330 /
* 0.419 pC, which at fast includes the switch's 135 uA between pulses over the 0.4 ns window), 5.79 /
* 4.85 / 7.67 mA at its peak (5.97 / 4.25 / 7.47) and 56.9 / 76.2 / 41.6 ohm of on-resistance at
* injb's lowest (54.2 / 72.0 / 39.0: the well, higher at the crossing than before, raises the
* switch's threshold): the same charge at typical and fast and about 14 % more at slow, where the
* wider XDIn and the weaker XDIp lengthen the on-time most. The model bench's pull slope at the
* landing codes is 0.342 / 0.311 at typical / slow (0.372 / 0.324 on the cell before, the sign-off
* run of commit 01044ee): its decks start the well at its operating point (first pulse 5 ns in), and
* the slope at slow was 0.283 before XRw started it at vdd.
* Thin-oxide voltages that the driver on nw moves (inj_idle.sp over the last four reference cycles,
* pulses included): XDIp's gate to source (nw - inj) 1.626 / 1.463 / 1.773 V, XDIn's drain to gate
* (injb - inj) 1.620 / 1.462 / 1.763 V, XSW's gate to its well (nw - injb, during the pulse) 1.547 /
* 1.387 / 1.696 V; the largest of these, XDIp's gate oxide at fast, 1.773 V. On the cell with XDIp on
* vdd the driver's largest was its drain to gate, 1.290 / 1.237 / 1.334 V, and XSW's gate to its well
* 1.464 / 1.361 / 1.545 V (during the pulse only); XDIp's and XDIn's now hold about nw (1.51 / 1.35 /
* 1.67 V) for the whole time between pulses. The largest elsewhere in the tank was a bank switch's
* plate to its gate, 1.558 / 1.495 / 1.650 V in the loop bench of the sign-off run of commit e645b61
* (the cell before; notes/bank-inj-header-figures.md): the driver's 1.626 and 1.773 V at typical and
* fast lie above it. The kit's voltage ratings were not read (its process specification could not be
* read as text). Junctions that move: XDIp's p+ drain (injb) against its well nw, 0.083 / 0.088 /
* 0.071 V forward at most; XDIn's n+ drain, injb 0.019 / 0.024 / 0.013 V below vss at most in the
* pulse.
* Junction areas: left at 0 in this schematic: the kit's formula gives as/ad/ps/pd from w and ng
* (every device, the drivers and the injection included). The extracted netlist carries the drawn
* junctions (make extracted, below): XSW's merged device (m=20) has ad = as = 0.44 um2 and pd = ps =
* 2.84 um a finger, the same on outp and outn; XWp and XWn (m=2 each) 0.38 um2 on nw and 0.68 um2 on
* their tank node; XDIp 0.38 um2 and XDIn 0.38 um2 on injb.
* Layout: drawn by layout/bank_inj.py (its header gives the floorplan and its reasons;
* notes/bank-inj-layout.md gives the checks' findings and the switch's drawing; picture
* docs/bank_inj_layout.png): the outp plates in a row above the device band, the outn plates their
* mirror image below it, the reservoir XCr in a column at the left end between the spines' ends
* (its own mirror image about the band's middle) with XRw beside it, then the injection block (the
* switch XSW in four rows of 5 fingers with XWp above and XWn below, in their own n-well inside a tie
* ring on nw, drawn as their own image under a half turn with outp and outn exchanged so that both
* tank nodes see the same wiring; then the driver XDIp/XDIn, XDIp in a well of its own on nw; a
* substrate guard ring around them), XCf at the right end; each gate driver beside its switch, on
* the side away from the injection block. Every MOS is drawn in 2 um fingers; the bank's switches in
* rows of 8, bits 4 and 5 as 2 and 4 groups of 8 x 8 fingers, each group like bit 3's, so that each
* plate's wiring scales with its bit. This schematic has no wire loads: the extracted netlist
* (capacitance only, make extracted: build/layout/bank_inj_merged.spice, Magic's extraction with
* identical fingers as one device with m = N) carries the wiring.
* Figures of this cell (this header's devices and layout, commit 19a4ecb):
* make layout: 325.66 x 98.00 um, 31915 um2 (299.66 x 98.00 um before the reservoir's column).
* make extracted (signoff extract -D extracted_view= signoff/bank_inj.toml bank_inj, then
* layout/merge_fingers.py): 1194 fingers as 35 devices; 1346.6 fF of
* capacitors in the merged netlist in all; injb couples 3.847 fF to outp and 3.853 fF to outn, nw
* 3.735 fF to outp and 3.510 fF to outn, outp to outn 9.356 fF of wiring.
* signoff/bank_inj.toml in full (`signoff run signoff/bank_inj.toml -j 1` on the tree of commit
* 88f0579): SIGNOFF PASS, zero DRC errors in the kit's KLayout deck, an LVS match (62 devices, 11
* ports), 1347 fF of wiring, bank.dnl_lsb 0.040085 / 0.035562 / 0.045917 at typical / slow / fast
* (dnl_code 7 / 55 / 7) on the merged extraction, mean step 29.99 / 33.44 / 26.53 fF, C(0) 1102.68 /
* 1176.28 / 1029.20 fF, C(63) 2991.92 / 3283.05 / 2700.70 fF, and the planted fault (the missing via
* between bit 2's switch and its outn-side plate) caught by LVS.
* benches/blocks/inj_idle.sp (ngspice outside signoff on the tree of commit 19a4ecb; build copies with
* only the corner include, the bank_inj include and the switch's name changed): the schematic at
* typical / slow / fast, the figures above; this cell extracted (build/layout/bank_inj_merged.spice,
* sw = x30) at typical / slow / fast, beside the cell before extracted: swing 0.426 / 0.361 / 0.513 V
* pulsed (0.431 / 0.365 / 0.502 V: 1.2 % and 1.0 % less, 2.0 % more), the switch 0.051 / 1.5 / 0.16
* uA at its peak and 0.008 / 0.31 / 0.018 uA on average between pulses (25 / 6.0 / 309 and 5.3 /
* 1.4 / 84 uA), the gate 0.126 / 0.233 / 0.120 V below the higher node (0.388 / 0.338 / 0.475), nw
* 1.456 / 1.234 / 1.641 V between pulses with a droop of 44.8 / 34.9 / 55.3 mV a pulse, the junctions
* 0.135 / 0.264 / 0.143 V forward at most (0.039 / 0.067 / 0.058), injb below vdd - 0.35 V for 110.5 /
* 158.3 / 81.3 ps (107.0 / 136.0 / 83.4), 0.366 / 0.422 / 0.367 pC and 5.95 / 5.62 / 8.81 mA through
* the switch a pulse (0.344 / 0.315 / 0.389 and 6.34 / 4.27 / 7.41), 53.0 / 68.2 / 41.3 ohm (51.9 /
* 66.3 / 37.3), the driver's oxide 1.574 / 1.353 / 1.745 V at most. At slow the extracted tank's
* smaller swing (0.361 V) leaves the 4u ties short of the pulses' draw: the well sits only 0.09 V
* above vdd and its junctions reach 0.264 V forward. The cell before (circuits/bank_inj.sp as on commit
* 03e8b3f and its extraction, build copies), each corner, are in notes/bank-inj-switch-idle.md.
* benches/blocks/bank_switch_gate.sp (`make bench-bank_switch_gate`, on the tree of commit addaea4;
* a bit's switch and driver alone, which the injection does not touch): the gate capacitances and
* the drivers' impedances above.
* benches/blocks/bank_drive.sp (`make bench-bank_drive`, schematic, typical, on the tree of commit
* 88f0579): leakage 60.0 nA with every bit on and 53.6 nA with every bit off (inj at vss: injb at
* nw, XSW off; 59.8 and 53.4 nA on the cell before, the same bench on a build copy); bank5 through
* 500 ohm to g5 in 0.75 ns on and 0.93 ns off, 8.6 pC from the supply for both edges.
* benches/blocks/bank_gate.sp (`make bench-bank_gate`, schematic, on the tree of commit 88f0579),
* bank 35, DAC 98, the tuning decks' loads: free-running 2.02203 GHz with the bank bits from ideal
* sources and the same through 500 ohm of rppd (5e-7 % apart), swing 0.451 V single-ended peak in
* both; the cell before 2.02296 GHz and 0.454 V. Its 18 ns run ends before nw has settled from the
* operating point: benches/blocks/bank_tank_tran.sp (the same tank, 18 ns) gives 2.02203 GHz and
* 0.451 V from the operating point and 2.02188 GHz and 0.453 V with nw preset at vdd + 0.3 V (a build
* copy with the .ic added), the cell before 2.02296 GHz and 0.454 V: a deck that starts the well at
* its operating point reads the tank 0.007 % fast against the settled well (0.07 % before XRw).
* onilck's model and loop benches with this cell extracted (the sign-off run of commit 6c4054e,
* `.ci/run`; the loop at the chosen zero, pol = 1, at every corner): the pull's slope at its zero
* 0.342 / 0.311 / 0.345 at typical / slow / fast at the landing codes (bank 32, DAC 92 / bank 27,
* DAC 84 / bank 36, DAC 85; 0.372 / 0.324 / 0.408 on the cell before, the sign-off run of 01044ee),
* track_bw 8.37 / 7.25 / 8.11 MHz, relock 23 / 23 / 22 cycles, jitter 0.413 / 0.323 / 0.530 ps; spur
* -50.0 / -52.4 / -46.8 dBc, period_pp 1.81 / 3.06 / 2.51 ps, duty_dev 0.65 / 1.13 / 0.46 %; the largest
* voltage across a thin-oxide device of the tank while locked 1.567 / 1.421 / 1.738 V (XDIp's gate
* to its source nw at typical and fast, XDIn's drain at slow) and 1.588 / 1.514 / 1.738 V over the
* whole run; the largest forward junction bias while locked 0.132 / 0.174 / 0.137 V (XSW's p+ drain
* or source against nw) and 0.372 / 0.326 / 0.372 V over the whole run (a bank switch's plate in the
* deck's first nanosecond: notes/loop-start-bank-gates.md). The run on 19a4ecb of the model bench at
* typical and slow (this cell, before the harness's release was mended) and what each row moved
* against the cell before are in notes/switch-off-release-rows.md. signoff/bank_inj.toml in the same
* run: SIGNOFF PASS, zero DRC errors, an LVS match (62 devices, 11 ports), 1346.6 fF of wiring,
* 325.66 x 98.00 um, bank.dnl_lsb 0.040085 / 0.035562 / 0.045917, the planted missing via caught by
* LVS.
* Not rerun on this cell: benches/blocks/inj_pull.sp; its last figures, on the cell before, are in
* notes/bank-inj-header-figures.md with the run that made them.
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
* outn by XWp/XWn and by the reservoir XCr, its operating point set by XRw from vdd, and the driver
* inverter XDIp/XDIn (input inj, output injb; XDIp's source and well on nw, so that injb idles at nw)
XSW outp injb outn nw sg13_lv_pmos w=40u l=0.13u ng=20
XWp nw outn outp nw sg13_lv_pmos w=4u l=0.13u ng=2
XWn nw outp outn nw sg13_lv_pmos w=4u l=0.13u ng=2
XDIp injb inj nw nw sg13_lv_pmos w=12u l=0.13u ng=6
XDIn injb inj vss vss sg13_lv_nmos w=24u l=0.13u ng=12
XCr nw vss cap_cmim w=20u l=80u
XRw nw vdd vss rhigh w=0.5u l=30u b=0
.ends bank_inj
