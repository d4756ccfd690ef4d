* onilck block bench: div8
* The chain as in the loop: a 2 GHz PULSE (30 ps edges) through two kit inverters (the CML-to-CMOS
* buffer's output stage), div2_tspc, then div8 clocked by div2_tspc's q. div drives the detector's d
* input (bbpd, clocked from a still clock) and the logic's digital input (a 1u/2u inverter, about 5 fF),
* with 5 fF of wire. Prints: div's period against 16 clk periods (division check, three div cycles),
* div's swing, delay q rise -> div rise (div8 alone) and clk fall -> div rise (the whole divider:
* div2_tspc toggles on the falling clk edge), div's 10-90 % edges, and div8's mean supply current.
.include benches/corners/typical.spice
.include circuits/div2_tspc.sp
.include circuits/div8.sp
.include circuits/bbpd.sp
.param per=500p
.option method=trap
Vdd vdd 0 {vdd}
Vss vss 0 0
Vdut vddd 0 {vdd}
Vck ck0 vss PULSE(0 {vdd} 100p 30p 30p {per/2-30p} {per})
Xa1n ck1 ck0 vss vss sg13_lv_nmos w=2u l=0.13u
Xa1p ck1 ck0 vdd vdd sg13_lv_pmos w=4u l=0.13u
Xa2n clk ck1 vss vss sg13_lv_nmos w=4u l=0.13u
Xa2p clk ck1 vdd vdd sg13_lv_pmos w=8u l=0.13u
Xwc clk vss cap_cmim w=1.103u l=1.103u
Xd2 clk q qb vdd vss div2_tspc
Xwq q vss cap_cmim w=1.103u l=1.103u
Xwb qb vss cap_cmim w=1.103u l=1.103u
Xdut q div vddd vss div8
Xwd div vss cap_cmim w=1.773u l=1.773u
Xlgn lg div vss vss sg13_lv_nmos w=1u l=0.13u
Xlgp lg div vdd vdd sg13_lv_pmos w=2u l=0.13u
Xpd vss div bbx bbbx vdd vss bbpd
* idle copy for the input capacitance (AC at 1 GHz, inputs at 0 V and at vdd)
Vacclk clkq vss dc 0 ac 1
Xcopy clkq divq vdd vss div8
.control
set num_threads=1
tran 2.5p 30n 0 2.5p
let p = 500e-12
let vh = v(vdd)[0] / 2
meas tran td2 when v(div)=$&vh rise=2
meas tran td3 when v(div)=$&vh rise=3
meas tran dmax max v(div) from=4n to=30n
meas tran dmin min v(div) from=4n to=30n
let div_ratio = (td3 - td2) / p
* walk back from div's third rise through the ripple: q3, q2, q1 (div8's stage outputs), q, clk;
* each cause is the last rising edge of the stage's clock before the effect (delays < that period)
meas tran f3 when v(xdut.q3)=$&vh rise=1
let n = floor((td3 - f3) / (16 * p)) + 1
meas tran t3 when v(xdut.q3)=$&vh rise=$&n
meas tran f2 when v(xdut.q2)=$&vh rise=1
let n = floor((t3 - f2) / (8 * p)) + 1
meas tran t2 when v(xdut.q2)=$&vh rise=$&n
meas tran f1 when v(xdut.q1)=$&vh rise=1
let n = floor((t2 - f1) / (4 * p)) + 1
meas tran t1 when v(xdut.q1)=$&vh rise=$&n
meas tran f0 when v(q)=$&vh rise=1
let n = floor((t1 - f0) / (2 * p)) + 1
meas tran tqm when v(q)=$&vh rise=$&n
meas tran fc when v(clk)=$&vh fall=1
let n = floor((tqm - fc) / p) + 1
meas tran tcn when v(clk)=$&vh fall=$&n
let v10 = v(vdd)[0] * 0.1
let v90 = v(vdd)[0] * 0.9
meas tran tr10 when v(div)=$&v10 rise=3
meas tran tr90 when v(div)=$&v90 rise=3
meas tran tf90 when v(div)=$&v90 fall=3
meas tran tf10 when v(div)=$&v10 fall=3
meas tran iavg avg i(vdut) from=6n to=30n
let clk_to_div_ps = (td3 - tcn) * 1e12
let clk_to_q_ps = (tqm - tcn) * 1e12
let q_to_div_ps = (td3 - tqm) * 1e12
let div_rise_ps = (tr90 - tr10) * 1e12
let div_fall_ps = (tf10 - tf90) * 1e12
let idd_ua = -iavg * 1e6
let div_swing_v = dmax - dmin
echo div_ratio = $&div_ratio
echo div_swing_v = $&div_swing_v
echo clk_to_div_ps = $&clk_to_div_ps
echo q_to_div_ps = $&q_to_div_ps
echo clk_to_q_ps = $&clk_to_q_ps
echo div_rise_ps = $&div_rise_ps
echo div_fall_ps = $&div_fall_ps
echo idd_ua = $&idd_ua
ac lin 1 1e9 1e9
let c_clk0 = abs(imag(i(vacclk))) / (2 * pi * 1e9) * 1e15
echo cin_clk_low_ff = $&c_clk0
alter vacclk dc = 1.2
ac lin 1 1e9 1e9
let c_clk1 = abs(imag(i(vacclk))) / (2 * pi * 1e9) * 1e15
echo cin_clk_high_ff = $&c_clk1
quit
.endc
.end
