* coil: differential tank coil, pi model (ideal L, R and C; the one cell allowed them).
* Ports: outp outn ct vss. ct is the centre tap (to vdd in osc).
* Topology: outp - L1 - R1 - ct - R2 - L2 - outn; each end has its shunt capacitance to vss
* (oxide capacitance of the winding to substrate, half of the pi's shunt on each end).
* Sizes:
* - L = 2.4 nH differential (1.2 nH a half, no mutual term), chosen from power: at Q 11 the
*   parallel resistance Q*w*L is 332 ohm differential (302 at Q 10, 362 at Q 12), so 3 mA of tail
*   gives about 1 V differential swing; 2.4 nH resonates 2.0 GHz with 2.64 pF differential.
* - R = w*L/coil_q a half at w = 2*pi*2 GHz (coil_q 11: 1.3708 ohm; 10: 1.5080; 12: 1.2566): the
*   specification's Q of 10 to 12, as the corner gives it, set by the series loss alone (the shunt
*   capacitance is lossless). R is fixed in frequency, so w*L/R goes with f (0.85 coil_q at 1.7 GHz).
* - Cpar = 30 fF an end (estimate for a 2.4 nH octagon in top metal over substrate).
* Q: R reads the .param coil_q, which every deck's corner header sets (benches/corners/*.spice:
*   11 / 10 / 12 at typical / slow / fast, as signoff's corners of signoff/onilck.limits.toml).
*   ngspice has no default inside the cell that a definition in the header, before the cells,
*   would override (notes/coil-q-parameter.md), so the default of 11 is the deck writer's: the
*   project's decks written through onilck.ngspice.Run add `.param coil_q=11` where the header sets
*   none; a hand-written deck that sets none fails in ngspice (undefined parameter coil_q).
* No junctions, no wire loads (the coil is outside the drawn block).
* Figures (schematic; Q = Im(Z)/Re(Z) of the coil alone at 2.0 GHz, centre tap at vdd, 1 A AC
*   into outp and out of outn, its 30 fF an end in Z, so 0.6 % under coil_q):
*   typical 10.937 (coil_q 11), slow 9.943 (10), fast 11.931 (12): `python3 benches/tuning.py
*   --corner C --coil-only` (onilck.tank.coil_q through benches/corners/C.spice) on b4466fb;
*   typical 10.937 under signoff too, the tuning bench's coil_q (`signoff sim signoff/onilck.toml
*   tuning --corner typical` on b4466fb); benches/blocks/tank.sp's coil_q_2ghz, the same measure,
*   10.937 at typical (`make bench-tank` on b4466fb).
.subckt coil outp outn ct vss
L1 outp m1 1.2n
R1 m1 ct {2*3.14159265358979*2e9*1.2e-9/coil_q}
L2 outn m2 1.2n
R2 m2 ct {2*3.14159265358979*2e9*1.2e-9/coil_q}
C1 outp vss 30f
C2 outn vss 30f
.ends coil
