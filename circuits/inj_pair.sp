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
* keeps kick a light net (48u of gate; bank_inj's inj port has 36u) and gives the tail's 144u of gate
* edges of about 20 ps.
* Why outp, and where the kick sits: an ideal current kick's stable zero sits at the differential
* voltage's extremum, a quarter period from the switch's; this one changes the amplitude by about
* 20 % there, and the amplitude's return over the following cycles turns into phase, which moves its
* zero by about 0.14 of a period, so that with the charge taken from outp the zero falls about 52 ps
* (typical) after the switch's zero b when the tail's gate and the switch's gate are at the same
* time (benches/blocks/kick_pull.sp against benches/blocks/inj_pull.sp, and the timing of both
* gates: the note "inj_pair and pulse_gen's kick: the sizing attempts"). pulse_gen's kick path
* places kg that much after the switch's gate; from outn the zero would sit half a period away,
* 190 ps before zero b. On the drawn cell the zero sits -34.6 / -0.4 / -24.3 ps from zero b at
* typical / slow / fast (below): kg comes 4 to 7 ps earlier since XK1 grew, and pulse_gen's kick
* path was not retrimmed for it.
* Sizes (L 0.13u everywhere, for speed and the on-resistance a micron):
*   XJt 144u (ng=72): sets the kick's strength. The tail's current falls to about 0.68 of typical's
*   at slow (ss, 100 C, 1.14 V) while the kick widens only to about 1.28, so slow's pull is the
*   weakest and slow's relock sets the size. On the schematic with estimated wire loads 96u left
*   slow's relock at 26 cycles and 120u gave 23; on the drawn cell 120u gave 24 (the limit) and
*   144u 23 (the model bench at slow; notes/inj-pair-layout.md, attempt 5).
*   XJp, XJn 200u (ng=100): XJp's Vgs = vdd - v(js) carries the tail's peak current (tens of mA)
*   with js low enough to keep XJt strong. Their drains and the drawn wiring load the tank: the
*   free-running frequency at the landing codes is 0.52 % lower on the extraction than on this
*   schematic bare (below).
*   XK2 32u / 64u (NMOS / PMOS, ng=16 / 32): drives kg (XJt's 144u of gate and kg's wiring) with
*   edges near the kick's own, so that kg's width follows the kick's at slow.
*   XK1 16u / 32u (NMOS / PMOS, ng=8 / 16): drives kb, XK2's 96u of gate (a fan-out of 2) and kb's
*   drawn wiring; 10u / 20u, sized for an estimated 2 fF on kb, no longer switched XK2 within the
*   100 ps kick at slow on the drawn cell (notes/inj-pair-layout.md, attempt 4). The kick port's
*   load is 48u of gate.
* Junction areas: as/ad/ps/pd left 0, the kit's formula computes them from w and ng.
* Drawn: layout/inj_pair.py (its floorplan in its header: the pair and the tail as an upper half and
* its mirror image about the tank's axis, js one strap between them, kg one strap from the driver's
* drains to the tail's strapped gates). This file has no wire loads: the benches simulate the drawn
* cell's extraction (capacitance only, identical fingers merged: make extracted,
* build/layout/inj_pair_merged.spice).
* Extracted wiring (make extracted on the tree of commit 240fe52; the junctions are in the devices'
* ad/as/pd/ps): kb 22.44 fF, kg 39.28 fF, js 113.21 fF (29.98 of it to outp and 29.98 to outn),
* outp 44.42 fF and outn 44.39 fF (0.03 fF apart; XJp's and XJn's merged drains the same), kick
* 8.81 fF (the benches' 3 fF of kick wire comes on top).
* The kick's charge, kick.charge_pc of signoff/inj_pair.limits.toml (at least 1.42 pC), at typical /
* slow / fast on the extraction: 3.042 / 1.678 / 4.470 pC (`signoff run signoff/inj_pair.toml` on
* 240fe52: SIGNOFF PASS).
* The kick's pull on the tank, on this schematic bare and on the extraction at the extraction's pull
* point (`make pair-views CORNER=C PAIR_VIEWS_FLAGS="--processes 1"` on 240fe52; the Params as the
* model bench measures them, bank_inj extracted, the other cells schematic; the chosen zero from the
* model's cold start), schematic / extracted:
*   typical (bank 31, DAC 90): free-running 2.008143 / 1.997835 GHz; the kick's stable zero -31.03 /
*            -34.62 ps from the switch's chosen zero (pol 1), slope 0.501 / 0.460 there; peak pull
*            +53.68 / +54.36 and -74.79 / -66.73 ps; the switch's peaks +9.18 / +9.32 and -28.87 /
*            -28.72 ps; the kick 100.73 / 101.27 ps wide at its port
*   slow    (bank 26, DAC 81): 2.010909 / 2.000419 GHz; +2.96 / -0.37 ps, slope 0.369 / 0.324;
*            +50.82 / +50.09 and -68.08 / -59.52 ps; switch +13.87 / +14.65 and -18.37 / -18.22 ps;
*            128.65 / 129.18 ps wide
*   fast    (bank 35, DAC 85): 2.006858 / 1.996354 GHz; -21.39 / -24.34 ps, slope 0.477 / 0.445;
*            +42.70 / +44.48 and -85.18 / -80.37 ps; switch +10.04 / +10.09 and -34.50 / -34.14 ps;
*            80.18 / 80.67 ps wide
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
