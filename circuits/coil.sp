* coil: differential tank coil, pi model (ideal L, R and C; the one cell allowed them).
* Ports: outp outn ct vss. ct is the centre tap (to vdd in osc).
* Topology: outp - L1 - R1 - ct - R2 - L2 - outn; each end has its shunt capacitance to vss
* (oxide capacitance of the winding to substrate, half of the pi's shunt on each end).
* Sizes: L = 2.4 nH differential (1.2 nH a half, no mutual term), chosen from power: at Q = 11 the
* parallel resistance is Q*w*L = 332 ohm differential, so 3 mA of tail gives about 1 V differential
* swing; 2.4 nH resonates 2.0 GHz with 2.64 pF differential.
* R = w*L/Q a half = 2*pi*2e9*1.2e-9/11 = 1.371 ohm, Q = 11 at 2 GHz (series loss only; the shunt
* capacitance is lossless, so Q is set by R alone, Q 10 to 12 from 1.8 to 2.2 GHz).
* Cpar = 30 fF an end (estimate for a 2.4 nH octagon in top metal over substrate).
* No junctions, no wire loads (the coil is outside the drawn block).
* Bench: benches/blocks/tank.sp, typical: coil_q_2ghz = 10.94 (differential Z of the coil alone).
.subckt coil outp outn ct vss
L1 outp m1 1.2n
R1 m1 ct 1.371
L2 outn m2 1.2n
R2 m2 ct 1.371
C1 outp vss 30f
C2 outn vss 30f
.ends coil
