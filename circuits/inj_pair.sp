* inj_pair: the current kick, an NMOS injection pair across the tank with a pulsed tail, and the
* tail's driver.
* Ports: outp outn kick vdd vss. outp, outn: the tank's nodes (bank_inj's, the coil's). kick: pulse_gen's
* kick (active high, about 100 ps once a reference cycle while the logic holds kick_en high), a CMOS
* level; it drives only the first inverter of the driver (XK1, 48u of gate).
* Use: pull-in and relock. The switch across the tank (bank_inj's XSW) pulls the differential voltage
* toward zero, so its pull curve repeats every half tank period and has two stable zeros (zero a near
* the rising crossing, zero b near the falling one, the pol 1 zero); this kick pulls charge out of
* one tank node, so its curve repeats once a tank period and has one stable zero, placed on the
* switch's zero b, so that the hand-over from the kick to the switch leaves the tank where it is.
* Topology: XJp (drain outp, gate vdd) and XJn (drain outn, gate vss) share their source js; the tail
* XJt (js to vss, gate kg) is the switch that pulses the current. While kg is high XJt pulls js low
* and XJp carries the tail's current out of outp; XJn stays off at every point of the swing (Vgs =
* -v(js)) and only mirrors XJp's drain junction and overlap on outn, so both tank nodes see the same
* load and the switch's two zeros stay half a period apart. Idle (kg low) js floats near vdd less a
* threshold and the cell draws leakage only. The driver XK1/XK2 (two inverters, kick -> kb -> kg)
* keeps kick a light net (48u of gate; bank_inj's inj port has 36u) and gives the tail's 120u of gate
* edges of about 20 ps.
* Why outp, and where the kick sits: an ideal current kick's stable zero sits at the differential
* voltage's extremum, a quarter period from the switch's; this one changes the amplitude by about
* 20 % there, and the amplitude's return over the following cycles turns into phase, which moves its
* zero by about 0.14 of a period, so that with the charge taken from outp the zero falls about 52 ps
* (typical) after the switch's zero b when the tail's gate and the switch's gate are at the same
* time (benches/blocks/kick_pull.sp against benches/blocks/inj_pull.sp, and the timing of both
* gates: the note "inj_pair and pulse_gen's kick: the sizing attempts"). pulse_gen's kick path
* places kg that much after the switch's gate; from outn the zero would sit half a period away,
* 190 ps before zero b.
* Sizes (L 0.13u everywhere, for speed and the on-resistance a micron):
*   XJt 120u (ng=60): sets the kick's strength. The tail's current falls to about 0.68 of typical's
*   at slow (ss, 100 C, 1.14 V) while the kick widens only to about 1.28, so slow's pull is the
*   weakest, and slow's relock sets the size: the kick's curve is not a sine (its lobe that delays
*   the tank is the weaker, +41 ps at slow against -60 ps), and a tank that returns next to the
*   kick's unstable zero on that side travels about 310 ps through it. 96u (peaks 50 to 70 ps, the
*   window first aimed at) left slow's relock at 26 cycles; 120u gives 23 (notes/relock-kick-attempts.md,
*   attempts 2 and 3; the sizing note, attempts 1 to 6).
*   XJp, XJn 200u (ng=100): XJp's Vgs = vdd - v(js) carries the tail's peak current (tens of mA) with js low
*   enough to keep XJt strong (the pair of commit 15ec7a7's bank_inj). Their drains load the tank:
*   the free-running frequency falls by about 1.1 % with them (kick_pull.sp with and without them,
*   attempt 1 of the sizing note; the tuning and model benches measure the tank with them).
*   XK2 32u / 64u (NMOS / PMOS, ng=16 / 32): drives kg (XJt's 120u of gate, its own drains and the
*   wire) with edges near the kick's own, so that kg's width follows the kick's at slow, where
*   24u / 48u and a weaker kick port left kg narrower than the kick.
*   XK1 16u / 32u (NMOS / PMOS, ng=8 / 16): drives kb, XK2's 96u of gate (a fan-out of 2) and the
*   drawn wiring of kb. It was 10u / 20u (fan-out near 3) while kb's wire was estimated at 2 fF; the
*   drawn kb carries 19.4 fF of wiring (most of it XK2's strapped gate bars), and at slow 10u / 20u
*   no longer switched XK2 within the 100 ps kick: the extracted charge at slow was 1.197 pC against
*   the row's 1.42. A sizing scan on scratch copies of the tree of 2a063e2 (its merged extraction
*   with XK1's, XK2's or XJt's finger counts changed and kb's and kg's wiring capacitances scaled by
*   the gate fingers they carry, the schematic changed alike; `signoff sim signoff/inj_pair.toml kick
*   --corner C` on each; an estimate, not a drawn cell) gave at slow: XK1 10u / 20u 1.197 pC,
*   12u / 24u 1.418, 14u / 28u 1.519, 16u / 32u 1.573; XK2 48u / 96u with XK1 10u / 20u 0.420 (kb
*   slower still); XK1 16u / 32u with XK2 48u / 96u 1.501; and XJt 150u on top 1.665. XK1 16u / 32u
*   alone gave 2.745 / 1.573 / 3.989 pC at typical / slow / fast, so XK1 grew and XK2 and the tail
*   did not. The kick port's load is 48u of gate (it was 30u): in pulse_gen's bench the kick's
*   edges slowed by 7 to 14 ps and its peak fell by 33 to 45 mV, and kg came 4.4 to 7.3 ps earlier
*   after ref over the corners (schematic, the tree of f79bad0 against 2a063e2:
*   notes/inj-pair-layout.md); the kick's place after the switch's gate was not retrimmed.
* Junction areas: as/ad/ps/pd left 0, the kit's formula computes them from w and ng.
* Drawn: layout/inj_pair.py (its floorplan in its header: the pair and the tail as an upper half and
* its mirror image about the tank's axis, js one strap between them, kg one strap from the driver's
* drains to the tail's strapped gates). This file has no wire loads of its own: the benches simulate
* the drawn cell's extraction (capacitance only, identical fingers merged: make extracted,
* build/layout/inj_pair_merged.spice), in place of the estimates this file carried before (cap_cmim
* at 0.1 fF/um: kb 2 fF, kg 5 fF, js 3 fF, outp and outn 2 fF each).
* Extracted loads (make extracted on the tree of commit f79bad0; wiring only, the drains' and
* sources' junctions are in the devices' ad/as/pd/ps): kb 22.44 fF (19.42 with XK1 10u / 20u, on
* f9f8781), kg 35.99 fF (3.81 of it to js and 2.60 to kb, both swinging against kg), js 110.09 fF
* (29.99 to outp and 29.99 to outn), outp 44.37 fF and outn 44.34 fF (0.034 fF apart; XJp's and
* XJn's merged drains the same, 0.38 um2 and 2.38 um a finger), kick 8.81 fF (6.24 on f9f8781; the
* benches' 3 fF of kick wire comes on top). Most of kb's and kg's is the strapped gate bars and the
* kit PCell's contact columns of XK2's 48 and XJt's 60 fingers, not the wires between them
* (notes/inj-pair-layout.md).
* The kick's charge, kick.charge_pc of signoff/inj_pair.limits.toml (at least 1.42 pC), at typical /
* slow / fast: extracted 2.742 / 1.566 / 3.986 pC (`signoff run signoff/inj_pair.toml -j 1` on
* f79bad0: SIGNOFF PASS), this schematic bare 2.908 / 1.765 / 4.121 pC (`signoff sim
* signoff/inj_pair.toml kick --corner C --schematic` on f79bad0). With XK1 10u / 20u (f9f8781):
* extracted 2.638 / 1.197 / 3.916 pC (slow missed the row), bare 2.832 / 1.515 / 4.073, and 2.81 /
* 1.48 / 4.06 pC on the schematic of 6ffa0f8 with the estimated wire loads (as the limits file
* quotes; benches/kick_charge.sp around it gives 2.815 / 1.479 / 4.063). At slow on f79bad0's
* extraction kg's pulse peaks at 1.163 V (of 1.14 V) and is 104.8 ps wide at half swing, against
* 1.066 V and 95.9 ps on f9f8781's, where the wiring on kb and kg took 0.34 pC of the devices' 1.537
* pC (ngspice -b on copies of benches/kick_charge.sp around the extraction, outside signoff:
* notes/inj-pair-layout.md).
* Every figure above this paragraph but the extracted ones, XK1's scan and pulse_gen's bench (the
* kick port's paragraph) comes from runs on the schematic with its estimated wire loads and XK1
* 10u / 20u, before the cell was drawn.
* Figures, the kick's pull curve on the tank at the landing codes (the model bench's kick scan:
* pulse_gen's kick into this cell on osc, one kick a run, 8 coarse and 6 dense runs, the shift of the
* tank 14 cycles on), run outside signoff as `python3 benches/model.py --corner C` on the tree of
* db26136 (schematic, estimated wire loads, XK1 10u / 20u; bank_inj extracted; not rerun since):
*   typical (bank 32, DAC 91): one stable zero 16.9 ps before the switch's chosen zero (pol 1),
*            slope 0.409 there, peak pull +47.2 / -65.5 ps, the kick 102.6 ps wide at its port
*   slow    (bank 27, DAC 83): 1.1 ps before it, slope 0.336, +41.4 / -60.3 ps, 131.8 ps wide
*   fast    (bank 36, DAC 82): 3.5 ps after it, slope 0.395, +34.6 / -77.8 ps, 81.4 ps wide
* The switch's own curve at the same codes peaks at -26.3 / -18.8 / -29.2 ps.
.subckt inj_pair outp outn kick vdd vss
* driver: kick -> kb -> kg
XK1n kb kick vss vss sg13_lv_nmos w=16u l=0.13u ng=8
XK1p kb kick vdd vdd sg13_lv_pmos w=32u l=0.13u ng=16
XK2n kg kb vss vss sg13_lv_nmos w=32u l=0.13u ng=16
XK2p kg kb vdd vdd sg13_lv_pmos w=64u l=0.13u ng=32
* the pair: XJp steers the tail's current out of outp, XJn (gate vss) is its held-off dummy on outn
XJp outp vdd js vss sg13_lv_nmos w=200u l=0.13u ng=100
XJn outn vss js vss sg13_lv_nmos w=200u l=0.13u ng=100
* the pulsed tail
XJt js kg vss vss sg13_lv_nmos w=144u l=0.13u ng=72
.ends inj_pair
