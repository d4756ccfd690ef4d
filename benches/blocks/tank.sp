* tank: small-signal bench of the LC tank at one bank and DAC code.
* Part 1 (passive tank): coil (ct at vdd), bank_inj, varactor and the buffer-input placeholders,
* vtune from dac_r2r (bits from DC sources through the DAC's own input inverters), bias from
* bias_beta; a 1 A AC differential test current into outp/outn gives Ytank(f) = 1/Z(f).
* Part 2 (core): a copy of osc_core, biased by the same vbn, its outp/outn held at vdd by DC sources
* carrying a differential AC test voltage of 1 V, gives its differential admittance Ycore(f).
* f0 is where Im(Ytank + Ycore) = 0 (the core's capacitance included); Rp = 1/Re(Ytank) there, the
* total differential capacitance is 1/(w0^2 L), and the start-up margin is -Re(Ycore)/Re(Ytank).
* Prints: i_tail_ma, f0_ghz, rp_diff_ohm, c_diff_pf, g_core_ms, startup_margin, coil_q_2ghz.
* Run at typical as written; at slow or fast with the corner include changed (build copy).
* The placeholder loads (cap_cmim 25 fF from outp and from outn to vss) stand for the CML-to-CMOS
* buffer's inputs until its cell exists.
.include benches/corners/typical.spice
.include circuits/coil.sp
.include circuits/osc_core.sp
.include circuits/bank_inj.sp
.include circuits/varactor.sp
.include circuits/dac_r2r.sp
.include circuits/bias_beta.sp
.param bk=35 dk=75
Vdd vdd 0 {vdd}
Xb vbn vbp vdd 0 bias_beta
Xd d6 d5 d4 d3 d2 d1 d0 vt vdd 0 dac_r2r
Vd6 d6 0 {vdd*(floor(dk/64)-2*floor(dk/128))}
Vd5 d5 0 {vdd*(floor(dk/32)-2*floor(dk/64))}
Vd4 d4 0 {vdd*(floor(dk/16)-2*floor(dk/32))}
Vd3 d3 0 {vdd*(floor(dk/8)-2*floor(dk/16))}
Vd2 d2 0 {vdd*(floor(dk/4)-2*floor(dk/8))}
Vd1 d1 0 {vdd*(floor(dk/2)-2*floor(dk/4))}
Vd0 d0 0 {vdd*(floor(dk/1)-2*floor(dk/2))}
Vb5 bk5 0 {vdd*(floor(bk/32)-2*floor(bk/64))}
Vb4 bk4 0 {vdd*(floor(bk/16)-2*floor(bk/32))}
Vb3 bk3 0 {vdd*(floor(bk/8)-2*floor(bk/16))}
Vb2 bk2 0 {vdd*(floor(bk/4)-2*floor(bk/8))}
Vb1 bk1 0 {vdd*(floor(bk/2)-2*floor(bk/4))}
Vb0 bk0 0 {vdd*(floor(bk/1)-2*floor(bk/2))}
* part 1: passive tank (inj held low through a kit inverter whose input is at vdd)
Xc outp outn vdd 0 coil
Xk outp outn bk5 bk4 bk3 bk2 bk1 bk0 inj vdd 0 bank_inj
Xv outp outn vt 0 varactor
XIp inj vdd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XIn inj vdd 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
* placeholder for the buffer inputs
XLp outp 0 cap_cmim w=4.08u l=4.08u
XLn outn 0 cap_cmim w=4.08u l=4.08u
Itest outn outp dc 0 ac 1
* part 2: core admittance
Xq cp cn vbn 0 osc_core
Vcp cp 0 dc {vdd} ac 0.5
Vcn cn 0 dc {vdd} ac 0.5 180
* a coil alone for its Q
Xc2 qp qn vdd 0 coil
Iq qn qp dc 0 ac 1
.control
set num_threads=1
op
let itail = -i(vcp)-i(vcn)
let i_tail_ma = itail*1e3
print i_tail_ma
ac lin 801 1.2g 3.2g
let ytank = 1/(v(outp)-v(outn))
let ycore = -(i(vcp)-i(vcn))/2
let ysum = ytank + ycore
let ysi = imag(ysum)
let ytr = real(ytank)
let ycr = real(ycore)
meas ac f0 when ysi=0 cross=1
meas ac gtank find ytr at=f0
meas ac gcore find ycr at=f0
let zq = v(qp)-v(qn)
let zqr = real(zq)
let zqi = imag(zq)
meas ac zq_r find zqr at=2e9
meas ac zq_i find zqi at=2e9
let f0_ghz = f0/1e9
let rp_diff_ohm = 1/gtank
let c_diff_pf = 1e12/((2*pi*f0)^2*2.4e-9)
let g_core_ms = gcore*1e3
let startup_margin = -gcore/gtank
let coil_q_2ghz = zq_i/zq_r
print f0_ghz
print rp_diff_ohm
print c_diff_pf
print g_core_ms
print startup_margin
print coil_q_2ghz
.endc
.end
