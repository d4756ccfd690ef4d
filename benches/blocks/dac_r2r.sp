* dac_r2r: block bench of the 7-bit R-2R DAC at typical.
* Bits: each DAC input is driven by a kit inverter (PMOS 2u / NMOS 1u) from a DC source (the logic's
* stand-in) with a pulse source in series for the step; the inverter inverts, so a bit of 1 is a
* source level of 0. Load: the varactor's vtune node (circuits/varactor.sp, gates held at vdd, the
* tank's common mode).
* 1) DC: all 128 codes by an alter loop; prints lsb_mv, gain_err_pct (full scale against
*    vdd*127/128), dnl_max_lsb, inl_max_lsb (end-point line), min_step_lsb (the smallest code step; > 0 is monotone).
* 2) Step 63 -> 64 (every bit switches, 25 ps edges): settle_ns (to within 0.1 LSB of the final
*    value) and glitch_lsb (largest excursion beyond the final value, in LSB); v63_0, v63_30,
*    v63_100: vtune just before the step and 30 ns and 100 ns after it.
* 3) Step 0 -> 127: settle_fs_ns (to within 0.5 LSB of code 127).
* 4) Sigma-delta dither: code 64 with bit 0 alternating at 62.5 MHz (8 ns at 1, 8 ns at 0: the
*    pattern of a first-order sigma-delta at a fraction of one half, clocked at 125 MHz), through
*    the bits' kit inverters: ripple_lsb (peak-to-peak on vtune over 2 periods after 400 ns) and
*    dither_mean_lsb (mean of vtune over those periods minus code 64's DC level, in LSB; ideal 0.5).
*    Then a fraction of 1/16 (bit 0 at 1 for 8 ns in every 128 ns, the slowest pattern of F = 4):
*    ripple16_lsb (peak-to-peak over one period after 400 ns) and dither16_mean_lsb (ideal 0.0625).
.include benches/corners/typical.spice
.include circuits/dac_r2r.sp
.include circuits/varactor.sp
Vdd vdd 0 {vdd}
Xd d6 d5 d4 d3 d2 d1 d0 vtune vdd 0 dac_r2r
Xv vdd vdd vtune 0 varactor
* bit 6: DC level (altered by the sweep) + step source in series, into a kit inverter
Vc6 c6 0 dc 0
Vs6 x6 c6 dc 0 pulse(0 0 2n 25p 25p 1u 2u)
XPi6 d6 x6 vdd vdd sg13_lv_pmos w=2u l=0.13u
XNi6 d6 x6 0 0 sg13_lv_nmos w=1u l=0.13u
* bit 5: DC level (altered by the sweep) + step source in series, into a kit inverter
Vc5 c5 0 dc 0
Vs5 x5 c5 dc 0 pulse(0 0 2n 25p 25p 1u 2u)
XPi5 d5 x5 vdd vdd sg13_lv_pmos w=2u l=0.13u
XNi5 d5 x5 0 0 sg13_lv_nmos w=1u l=0.13u
* bit 4: DC level (altered by the sweep) + step source in series, into a kit inverter
Vc4 c4 0 dc 0
Vs4 x4 c4 dc 0 pulse(0 0 2n 25p 25p 1u 2u)
XPi4 d4 x4 vdd vdd sg13_lv_pmos w=2u l=0.13u
XNi4 d4 x4 0 0 sg13_lv_nmos w=1u l=0.13u
* bit 3: DC level (altered by the sweep) + step source in series, into a kit inverter
Vc3 c3 0 dc 0
Vs3 x3 c3 dc 0 pulse(0 0 2n 25p 25p 1u 2u)
XPi3 d3 x3 vdd vdd sg13_lv_pmos w=2u l=0.13u
XNi3 d3 x3 0 0 sg13_lv_nmos w=1u l=0.13u
* bit 2: DC level (altered by the sweep) + step source in series, into a kit inverter
Vc2 c2 0 dc 0
Vs2 x2 c2 dc 0 pulse(0 0 2n 25p 25p 1u 2u)
XPi2 d2 x2 vdd vdd sg13_lv_pmos w=2u l=0.13u
XNi2 d2 x2 0 0 sg13_lv_nmos w=1u l=0.13u
* bit 1: DC level (altered by the sweep) + step source in series, into a kit inverter
Vc1 c1 0 dc 0
Vs1 x1 c1 dc 0 pulse(0 0 2n 25p 25p 1u 2u)
XPi1 d1 x1 vdd vdd sg13_lv_pmos w=2u l=0.13u
XNi1 d1 x1 0 0 sg13_lv_nmos w=1u l=0.13u
* bit 0: DC level (altered by the sweep) + step source in series, into a kit inverter
Vc0 c0 0 dc 0
Vs0 x0 c0 dc 0 pulse(0 0 2n 25p 25p 1u 2u)
XPi0 d0 x0 vdd vdd sg13_lv_pmos w=2u l=0.13u
XNi0 d0 x0 0 0 sg13_lv_nmos w=1u l=0.13u
.control
set num_threads=1
* every vector that outlives an analysis lives in the const plot, declared here
let vv = 0
let vt = vector(128)
let code = 0
let rest = 0
let k = 0
let w = 0
let bit = 0
let lvl = 0
let lsb = 0
let lsb_mv = 0
let gain_err_pct = 0
let dv = 0
let dnl = 0
let dnl_max_lsb = 0
let idx = vector(128)
let inl = 0
let inl_max_lsb = 0
let min_step_lsb = 0
let offset_mv = 0
let nv = 0
let vfin = 0
let hi = 0
let lo = 0
let g1 = 0
let g2 = 0
let glitch_lsb = 0
let settle_ns = 0
let settle_fs_ns = 0
op
let const.vv = v(vdd)
let const.vt = vector(128)
let const.code = 0
while const.code < 128
  let const.rest = const.code
  let const.k = 6
  while const.k >= 0
    let const.w = 2^const.k
    let const.bit = floor(const.rest/const.w)
    let const.rest = const.rest - const.bit*const.w
    let const.lvl = const.vv*(1-const.bit)
    alter vc$&k dc = $&lvl
    let const.k = const.k - 1
  end
  op
  let const.vt[const.code] = v(vtune)
  let const.code = const.code + 1
end
let const.lsb = (const.vt[127]-const.vt[0])/127
let const.lsb_mv = const.lsb*1e3
let const.gain_err_pct = 100*((const.vt[127]-const.vt[0])/(const.vv*127/128) - 1)
let const.dv = const.vt[1,127] - const.vt[0,126]
let const.dnl = const.dv/const.lsb - 1
let const.dnl_max_lsb = vecmax(abs(const.dnl))
let const.idx = vector(128)
let const.inl = (const.vt - const.vt[0])/const.lsb - const.idx
let const.inl_max_lsb = vecmax(abs(const.inl))
let const.min_step_lsb = vecmin(const.dv)/const.lsb
let const.offset_mv = const.vt[0]*1e3
print lsb_mv
print gain_err_pct
print dnl_max_lsb
print inl_max_lsb
print min_step_lsb
print offset_mv
* step 63 -> 64: code 63 from the DC sources (bits 5..0 = 1: levels 0; bit 6 = 0: level vdd)
alter vc6 dc = $&vv
let const.k = 5
while const.k >= 0
  alter vc$&k dc = 0
  let const.k = const.k - 1
end
let const.nv = -const.vv
alter @vs6[pulse] = [ 0 $&nv 2n 25p 25p 1u 2u ]
alter @vs5[pulse] = [ 0 $&vv 2n 25p 25p 1u 2u ]
alter @vs4[pulse] = [ 0 $&vv 2n 25p 25p 1u 2u ]
alter @vs3[pulse] = [ 0 $&vv 2n 25p 25p 1u 2u ]
alter @vs2[pulse] = [ 0 $&vv 2n 25p 25p 1u 2u ]
alter @vs1[pulse] = [ 0 $&vv 2n 25p 25p 1u 2u ]
alter @vs0[pulse] = [ 0 $&vv 2n 25p 25p 1u 2u ]
tran 2.5p 200n
let const.vfin = const.vt[64]
let const.hi = const.vfin + 0.5*const.lsb
let const.lo = const.vfin - 0.5*const.lsb
meas tran vpk max v(vtune) from=2n to=200n
meas tran vlo min v(vtune) from=2n to=200n
let const.g1 = (vpk - const.vfin)/const.lsb
let const.g2 = (const.vt[63] - vlo)/const.lsb
let const.glitch_lsb = (const.g1 + const.g2 + abs(const.g1 - const.g2))/2
let err = abs(v(vtune) - const.vfin) - 0.1*const.lsb
meas tran t_set when err=0 cross=last
meas tran v63_0 find v(vtune) at=1.9n
meas tran v63_30 find v(vtune) at=32n
meas tran v63_100 find v(vtune) at=102n
let const.settle_ns = (t_set - 2n)*1e9
print glitch_lsb
print settle_ns
* step 0 -> 127: all levels vdd at DC, every bit steps to 1 (level 0)
alter vc6 dc = $&vv
alter @vs6[pulse] = [ 0 $&nv 2n 25p 25p 1u 2u ]
alter vc5 dc = $&vv
alter @vs5[pulse] = [ 0 $&nv 2n 25p 25p 1u 2u ]
alter vc4 dc = $&vv
alter @vs4[pulse] = [ 0 $&nv 2n 25p 25p 1u 2u ]
alter vc3 dc = $&vv
alter @vs3[pulse] = [ 0 $&nv 2n 25p 25p 1u 2u ]
alter vc2 dc = $&vv
alter @vs2[pulse] = [ 0 $&nv 2n 25p 25p 1u 2u ]
alter vc1 dc = $&vv
alter @vs1[pulse] = [ 0 $&nv 2n 25p 25p 1u 2u ]
alter vc0 dc = $&vv
alter @vs0[pulse] = [ 0 $&nv 2n 25p 25p 1u 2u ]
tran 5p 400n
let errf = abs(v(vtune) - const.vt[127]) - 0.5*const.lsb
meas tran t_fs when errf=0 cross=last
let const.settle_fs_ns = (t_fs - 2n)*1e9
print settle_fs_ns
* dither: code 64 at DC (bit 6 = 1: level 0; the others level vdd), bit 0's source alternates
alter vc6 dc = 0
alter @vs6[pulse] = [ 0 0 2n 25p 25p 1u 2u ]
alter vc5 dc = $&vv
alter @vs5[pulse] = [ 0 0 2n 25p 25p 1u 2u ]
alter vc4 dc = $&vv
alter @vs4[pulse] = [ 0 0 2n 25p 25p 1u 2u ]
alter vc3 dc = $&vv
alter @vs3[pulse] = [ 0 0 2n 25p 25p 1u 2u ]
alter vc2 dc = $&vv
alter @vs2[pulse] = [ 0 0 2n 25p 25p 1u 2u ]
alter vc1 dc = $&vv
alter @vs1[pulse] = [ 0 0 2n 25p 25p 1u 2u ]
alter vc0 dc = $&vv
alter @vs0[pulse] = [ 0 $&nv 2n 25p 25p 7.975n 16n ]
tran 5p 432n
meas tran vrmax max v(vtune) from=400n to=432n
meas tran vrmin min v(vtune) from=400n to=432n
meas tran vravg avg v(vtune) from=400n to=432n
let ripple_lsb = (vrmax - vrmin)/const.lsb
let dither_mean_lsb = (vravg - const.vt[64])/const.lsb
print ripple_lsb
print dither_mean_lsb
* dither at a fraction of 1/16: bit 0 at 1 for one clock (8 ns) in 16 (128 ns)
alter @vs0[pulse] = [ 0 $&nv 2n 25p 25p 7.975n 128n ]
tran 5p 528n
meas tran vsmax max v(vtune) from=400n to=528n
meas tran vsmin min v(vtune) from=400n to=528n
meas tran vsavg avg v(vtune) from=400n to=528n
let ripple16_lsb = (vsmax - vsmin)/const.lsb
let dither16_mean_lsb = (vsavg - const.vt[64])/const.lsb
print ripple16_lsb
print dither16_mean_lsb
.endc
.end
