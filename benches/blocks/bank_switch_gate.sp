* bank_switch_gate: the gate capacitance of bank_inj's switches and the output impedance of their
* gate drivers, from which the drivers are sized (circuits/bank_inj.sp's header).
* Switches: bit 0's (16u/0.13u, ng=8) and bit 5's (512u, ng=256), each on (gate at vdd, drain and
* source at vss: the plates of an on bit) and off (gate at vss, drain and source at vdd), bulk at
* vss; a 1 V AC source on the gate, drain and source AC grounded: c_on_k_ff and c_off_k_ff are
* Im(I)/w (the gate's whole capacitance, to channel, overlaps and bulk) at 2 GHz.
* Drivers: bit 0's and bit 5's second-stage inverters (PMOS 16u x 2^k, NMOS 4u x 2^k, 2u fingers),
* input at vss (output high, the PMOS holds an on switch's gate) and at vdd (output low, the NMOS
* holds an off switch's gate), a 1 A AC test current into the output: z_hi_k_ohm and z_lo_k_ohm are
* |Z| at 2 GHz. The driver's own output capacitance is in Z; the switch's gate is not (the ratio
* against the gate's reactance is the sizing figure).
* Prints (name = value): c_on_0_ff c_off_0_ff c_on_5_ff c_off_5_ff z_hi_0_ohm z_lo_0_ohm z_hi_5_ohm
* z_lo_5_ohm and the ratios x_on_k/z_hi_k, x_off_k/z_lo_k at 2 and 4 GHz (ratio_*_2g, ratio_*_4g;
* 4 GHz is the tank's common-mode swing, the one that the plates of an on bit carry).
* Run at typical as written: make bench-bank_switch_gate (build/blocks/bank_switch_gate.log).
.include benches/corners/typical.spice
Vdd vdd 0 {vdd}
Vg0 g0 0 dc {vdd} ac 1
XS0 p0 g0 p0 0 sg13_lv_nmos w=16u l=0.13u ng=8
Vp0 p0 0 0
Vg1 g1 0 dc 0 ac 1
XS1 p1 g1 p1 0 sg13_lv_nmos w=16u l=0.13u ng=8
Vp1 p1 0 {vdd}
Vg2 g2 0 dc {vdd} ac 1
XS2 p2 g2 p2 0 sg13_lv_nmos w=512u l=0.13u ng=256
Vp2 p2 0 0
Vg3 g3 0 dc 0 ac 1
XS3 p3 g3 p3 0 sg13_lv_nmos w=512u l=0.13u ng=256
Vp3 p3 0 {vdd}
* bit 0's driver, output high and low
Vh0 ih0 0 0
XPh0 oh0 ih0 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
XNh0 oh0 ih0 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
Ih0 0 oh0 dc 0 ac 1
Vl0 il0 0 {vdd}
XPl0 ol0 il0 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
XNl0 ol0 il0 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
Il0 0 ol0 dc 0 ac 1
* bit 5's driver, output high and low
Vh5 ih5 0 0
XPh5 oh5 ih5 vdd vdd sg13_lv_pmos w=512u l=0.13u ng=256
XNh5 oh5 ih5 0 0 sg13_lv_nmos w=128u l=0.13u ng=64
Ih5 0 oh5 dc 0 ac 1
Vl5 il5 0 {vdd}
XPl5 ol5 il5 vdd vdd sg13_lv_pmos w=512u l=0.13u ng=256
XNl5 ol5 il5 0 0 sg13_lv_nmos w=128u l=0.13u ng=64
Il5 0 ol5 dc 0 ac 1
.control
set num_threads=1
op
ac lin 3 2g 4g
let c_on_0 = real(-imag(i(vg0))/(2*pi*frequency)*1e15)
let c_off_0 = real(-imag(i(vg1))/(2*pi*frequency)*1e15)
let c_on_5 = real(-imag(i(vg2))/(2*pi*frequency)*1e15)
let c_off_5 = real(-imag(i(vg3))/(2*pi*frequency)*1e15)
let zh0 = mag(v(oh0))
let zl0 = mag(v(ol0))
let zh5 = mag(v(oh5))
let zl5 = mag(v(ol5))
let c_on_0_ff = real(c_on_0[0])
let c_off_0_ff = real(c_off_0[0])
let c_on_5_ff = real(c_on_5[0])
let c_off_5_ff = real(c_off_5[0])
let z_hi_0_ohm = zh0[0]
let z_lo_0_ohm = zl0[0]
let z_hi_5_ohm = zh5[0]
let z_lo_5_ohm = zl5[0]
let ratio_on_0_2g = real(real(1/(2*pi*2e9*c_on_0[0]*1e-15)/zh0[0]))
let ratio_off_0_2g = real(real(1/(2*pi*2e9*c_off_0[0]*1e-15)/zl0[0]))
let ratio_on_5_2g = real(real(1/(2*pi*2e9*c_on_5[0]*1e-15)/zh5[0]))
let ratio_off_5_2g = real(real(1/(2*pi*2e9*c_off_5[0]*1e-15)/zl5[0]))
let ratio_on_0_4g = real(real(1/(2*pi*4e9*c_on_0[2]*1e-15)/zh0[2]))
let ratio_off_0_4g = real(real(1/(2*pi*4e9*c_off_0[2]*1e-15)/zl0[2]))
let ratio_on_5_4g = real(real(1/(2*pi*4e9*c_on_5[2]*1e-15)/zh5[2]))
let ratio_off_5_4g = real(real(1/(2*pi*4e9*c_off_5[2]*1e-15)/zl5[2]))
print c_on_0_ff c_off_0_ff c_on_5_ff c_off_5_ff
print z_hi_0_ohm z_lo_0_ohm z_hi_5_ohm z_lo_5_ohm
print ratio_on_0_2g ratio_off_0_2g ratio_on_5_2g ratio_off_5_2g
print ratio_on_0_4g ratio_off_0_4g ratio_on_5_4g ratio_off_5_4g
.endc
.end
