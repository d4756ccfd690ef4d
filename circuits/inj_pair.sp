* inj_pair: the current kick, an NMOS injection pair across the tank with a pulsed tail (first cut).
* Ports: outp outn kick vdd vss.
.subckt inj_pair outp outn kick vdd vss
* driver: two inverters, kick -> kb -> kg (the tail's gate)
XK1n kb kick vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XK1p kb kick vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
XK2n kg kb vss vss sg13_lv_nmos w=24u l=0.13u ng=12
XK2p kg kb vdd vdd sg13_lv_pmos w=48u l=0.13u ng=24
* the pair: XJp steers the tail's current out of outp, XJn (gate vss) is its held-off dummy on outn
XJp outp vdd js vss sg13_lv_nmos w=200u l=0.13u ng=100
XJn outn vss js vss sg13_lv_nmos w=200u l=0.13u ng=100
XJt js kg vss vss sg13_lv_nmos w=144u l=0.13u ng=72
.ends inj_pair
