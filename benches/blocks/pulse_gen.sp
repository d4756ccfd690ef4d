* onilck block bench: pulse_gen
* ref: 125 MHz PWL with 100 ps edges through a 50-ohm rppd (the off-chip source impedance).
* inj: loaded with what it drives in bank_inj: the injection tail XJt (sg13_lv_nmos 160u/0.13u ng=80,
* gate inj, source vss, drain js) under the pair device XJp (200u/0.13u ng=100, gate vdd, drain on the
* vdd-level node tank, source js) as in the cell, js's 3 fF and inj's 3 fF of wire (cap_cmim (sized to the estimate)); the
* tail current comes from Vtank, not from the block's supply. refd: loaded with the detector (bbpd) and
* 3 fF of wire. inj_en from a kit inverter, high for three reference cycles, then low for one (no pulse
* may appear).
* Prints: inj's peak in the third pulse, pulse width at vdd/2, delay ref->inj rise and to the pulse
* centre, 10-90 % edges, refd delay (total and per stage), the mean supply current, and the charge
* the third pulse draws through the tail from the tank node (q_pc, the integral of Vtank's current
* from 0.1 ns before to 0.6 ns after the reference edge).
.include benches/corners/typical.spice
.include circuits/pulse_gen.sp
.include circuits/bbpd.sp
.option method=trap
Vdd vdd 0 {vdd}
Vss vss 0 0
Vtank tank vss {vdd}
Vsrc src vss PULSE(0 {vdd} 1n 100p 100p 3.9n 8n)
Xrs src ref vss rppd w=2u l=0.4u b=0
* inj_en: a kit inverter from a PWL (low in the fourth cycle)
Ven enb vss PWL(0 0 24.5n 0 24.6n {vdd})
Xenn en enb vss vss sg13_lv_nmos w=0.5u l=0.13u
Xenp en enb vdd vdd sg13_lv_pmos w=1u l=0.13u
Vdut vddd 0 {vdd}
Xdut ref en inj refd vddd vss pulse_gen
* loads
Xjt js inj vss vss sg13_lv_nmos w=160u l=0.13u ng=80
Xjp tank vdd js vss sg13_lv_nmos w=200u l=0.13u ng=100
Xwj js vss cap_cmim w=1.362u l=1.362u
Xwi inj vss cap_cmim w=1.362u l=1.362u
Xwr refd vss cap_cmim w=1.362u l=1.362u
Xpd refd vss bbx bbbx vdd vss bbpd
* idle copy for the input capacitance (AC at 1 GHz, inputs at 0 V and at vdd)
Vacref refq vss dc 0 ac 1
Vacinj_en inj_enq vss dc 0 ac 1
Xcopy refq inj_enq injq refdq vdd vss pulse_gen
.control
set num_threads=1
tran 1p 33n 0 2.5p
let vh = v(vdd)[0] / 2
let v10 = v(vdd)[0] * 0.1
let v90 = v(vdd)[0] * 0.9
meas tran tref when v(ref)=$&vh rise=3
meas tran tinr when v(inj)=$&vh rise=3
meas tran tinf when v(inj)=$&vh fall=3
meas tran tr10 when v(inj)=$&v10 rise=3
meas tran tr90 when v(inj)=$&v90 rise=3
meas tran tf90 when v(inj)=$&v90 fall=3
meas tran tf10 when v(inj)=$&v10 fall=3
meas tran trefd when v(refd)=$&vh rise=3
meas tran tq2 when v(xdut.q2)=$&vh rise=3
meas tran tq4 when v(xdut.q4)=$&vh rise=3
meas tran vpk max v(inj) from=17n to=18n
meas tran vmaxoff max v(inj) from=28.6n to=33n
meas tran vmaxfall max v(inj) from=21n to=24.5n
meas tran iavg avg i(vdut) from=9n to=17n
meas tran qt integ i(vtank) from=16.9n to=17.6n
let width_ps = (tinf - tinr) * 1e12
let delay_ps = (tinr - tref) * 1e12
let centre_ps = ((tinr + tinf) / 2 - tref) * 1e12
let rise_ps = (tr90 - tr10) * 1e12
let fall_ps = (tf10 - tf90) * 1e12
let refd_ps = (trefd - tref) * 1e12
let stage_ps = (tq4 - tq2) / 2 * 1e12
let idd_ua = -iavg * 1e6
let q_pc = -qt * 1e12
let off_v = vmaxoff
let fall_edge_v = vmaxfall
echo inj_peak_v = $&vpk
echo pulse_width_ps = $&width_ps
echo pulse_delay_ps = $&delay_ps
echo pulse_centre_ps = $&centre_ps
echo inj_rise_ps = $&rise_ps
echo inj_fall_ps = $&fall_ps
echo refd_delay_ps = $&refd_ps
echo refd_stage_ps = $&stage_ps
echo inj_disabled_max_v = $&off_v
echo inj_at_ref_fall_max_v = $&fall_edge_v
echo idd_ua = $&idd_ua
echo q_pc = $&q_pc
ac lin 1 1e9 1e9
let c_ref0 = abs(imag(i(vacref))) / (2 * pi * 1e9) * 1e15
echo cin_ref_low_ff = $&c_ref0
let c_inj_en0 = abs(imag(i(vacinj_en))) / (2 * pi * 1e9) * 1e15
echo cin_inj_en_low_ff = $&c_inj_en0
alter vacref dc = 1.2
alter vacinj_en dc = 1.2
ac lin 1 1e9 1e9
let c_ref1 = abs(imag(i(vacref))) / (2 * pi * 1e9) * 1e15
echo cin_ref_high_ff = $&c_ref1
let c_inj_en1 = abs(imag(i(vacinj_en))) / (2 * pi * 1e9) * 1e15
echo cin_inj_en_high_ff = $&c_inj_en1
quit
.endc
.end
