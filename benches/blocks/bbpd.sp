* onilck block bench: bbpd
* Drivers as in the loop: d from div8's output stage (2u/4u then 6u/12u) with the logic's input (about
* 5 fF) on it, clk from pulse_gen's refd output stage (1.5u/3u then 4u/8u); PWL sources with 60 ps edges.
* 1) bisection of the d edge against clk down to 0.01 ps of source delay; every trial must reach a full
*    decision (bb, bbb at the rails) before clk falls 4 ns later: the final bracket is the resolution.
* 2) clk-to-bb delay (vdd/2) for d 20 ps early (bb from low) and clk-to-bbb for d 20 ps late (bbb from
*    low), the SR latch preset by .ic to the opposite state.
* 3) mean supply current of one full 125 MHz cycle (d and clk rise and fall once).
* 4) input capacitance of d and clk (AC at 1 GHz on an idle copy, inputs at 0 V and at vdd).
.include benches/corners/typical.spice
.include circuits/bbpd.sp
.param tdl=0
.param tclk=0.6n icb=0
.option method=trap
Vdd vdd 0 {vdd}
Vss vss 0 0
Vdut vddd 0 {vdd}
Vck ckin vss PWL(0 0 {tclk} 0 {tclk+60p} {vdd} {tclk+4n} {vdd} {tclk+4n+60p} 0)
Vd  din  vss PWL(0 0 {tclk-tdl} 0 {tclk-tdl+60p} {vdd} {tclk-tdl+4n} {vdd} {tclk-tdl+4n+60p} 0)
Xdan d1 din vss vss sg13_lv_nmos w=2u l=0.13u
Xdap d1 din vdd vdd sg13_lv_pmos w=4u l=0.13u
Xdbn dd d1 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
Xdbp dd d1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2
Xdln dl dd vss vss sg13_lv_nmos w=1u l=0.13u
Xdlp dl dd vdd vdd sg13_lv_pmos w=2u l=0.13u
Xcan c1 ckin vss vss sg13_lv_nmos w=1.5u l=0.13u
Xcap c1 ckin vdd vdd sg13_lv_pmos w=3u l=0.13u
Xcbn cc c1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
Xcbp cc c1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
Xwd dd vss cap_cmim w=1.103u l=1.103u
Xwc cc vss cap_cmim w=1.103u l=1.103u
Xdut cc dd bb bbb vddd vss bbpd
* idle copy for the input capacitance
Vacd dq vss dc 0 ac 1
Vacc cq vss dc 0 ac 1
Xcopy cq dq bbq bbbq vdd vss bbpd
* the SR latch's start (its operating point is either state): bb low (icb = 0) or high (icb = 1),
* so that each delay run's output has an edge to measure
.ic v(bb)={icb*vdd} v(bbb)={(1-icb)*vdd}
.control
set num_threads=1
let lo = -60e-12
let hi = 60e-12
let gotlo = 0
let gothi = 0
let clean = 1
let dtlo = 0
let dthi = 0
let tdec = 0
let n = 0
while n < 40
  let mid = (lo + hi) / 2
  alterparam tdl = $&mid
  reset
  tran 0.5p 4.5n 0 1p
  let vh = v(vdd)[0] / 2
  let last = length(v(bb)) - 1
  let dec = v(bb)[last] gt vh
  let full = abs(v(bb)[last] - v(bbb)[last]) gt 0.9 * v(vdd)[0]
  if full eq 0
    let clean = 0
  end
  meas tran tdx when v(dd)=$&vh rise=1
  meas tran tcx when v(cc)=$&vh rise=1
  let dt = tcx - tdx
  if dec
    let hi = mid
    let dthi = dt
    let gothi = 1
  else
    let lo = mid
    let dtlo = dt
    let gotlo = 1
  end
  let n = n + 1
  if gotlo * gothi gt 0
    if abs(hi - lo) lt 0.01e-12
      break
    end
  end
end
let offset_ps = (dthi + dtlo) / 2 * 1e12
let resolution_ps = abs(dthi - dtlo) * 1e12
echo offset_signed_ps = $&offset_ps
echo resolution_ps = $&resolution_ps
echo decisions_full_swing = $&clean
* clk-to-bb delay, d 20 ps early (bb rises from low), and clk-to-bbb, d 20 ps late (bbb rises from low)
alterparam tdl = 20e-12
alterparam icb = 0
reset
tran 0.5p 8.6n 0 2.5p
let vh = v(vdd)[0] / 2
meas tran tcx when v(cc)=$&vh rise=1
meas tran tbr when v(bb)=$&vh rise=1
meas tran qcyc integ i(vdut) from=0.5n to=8.5n
let tcq_early_ps = (tbr - tcx) * 1e12
let idd_ua = -qcyc / 8e-9 * 1e6
echo clk_to_bb_early_ps = $&tcq_early_ps
echo idd_ua = $&idd_ua
alterparam tdl = -20e-12
alterparam icb = 1
reset
tran 0.5p 4.5n 0 2.5p
let vh = v(vdd)[0] / 2
meas tran tcx when v(cc)=$&vh rise=1
meas tran tbf when v(bbb)=$&vh cross=last
let tcq_late_ps = (tbf - tcx) * 1e12
echo clk_to_bbb_late_ps = $&tcq_late_ps
* input capacitance: C = Im(I)/(2 pi f), at 0 V and at vdd on the input
ac lin 1 1e9 1e9
let cd0 = abs(imag(i(vacd))) / (2 * pi * 1e9) * 1e15
let cc0 = abs(imag(i(vacc))) / (2 * pi * 1e9) * 1e15
echo cin_d_low_ff = $&cd0
echo cin_clk_low_ff = $&cc0
alter vacd dc = 1.2
alter vacc dc = 1.2
ac lin 1 1e9 1e9
let cd1 = abs(imag(i(vacd))) / (2 * pi * 1e9) * 1e15
let cc1 = abs(imag(i(vacc))) / (2 * pi * 1e9) * 1e15
echo cin_d_high_ff = $&cd1
echo cin_clk_high_ff = $&cc1
quit
.endc
.end
