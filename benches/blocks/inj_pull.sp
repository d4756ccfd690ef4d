* inj_pull: phase response of bank_inj's injection switch on the free tank, and a 10-pulse pull-in.
* The tank (circuits/osc.sp) at bank BK, DAC DK with dac_r2r, bias_beta and the buffer-input
* placeholders (cap_cmim about 25 fF from outp and from outn to vss) runs free. A rising zero crossing
* tz of the differential voltage vd = v(outp) - v(outn) (the 12th) is the time origin.
* Scan: 20 runs, one pulse each, its centre (the mean of inj's vdd/2 crossings at bank_inj's inj
* port) at e = tz + 0, 25, .. 475 ps (one tank period); the shift d of the 26th rising zero crossing
* (14 cycles after the pulse) against the free run (d > 0: the tank is delayed). Phase error x is the
* tank's lateness against a lock point: a tank late by x sees its pulse at e0 - x, so after a pulse
* x' = x + d(e0 - x), about (1 - beta) x with beta = dd/de at a stable zero e0 (= -dd/dx, a zero
* where d rises through 0). A switch across the tank pulls vd towards 0 at either crossing, so the
* curve has two stable zeros half a period apart: zero a, the one nearest the rising crossing (the
* model's pol = 0 zero, e = 0), and zero b, the next one (near the falling crossing). Each zero's e0
* and beta come from the linear interpolation between the two scan points around it.
* Prints (name = value): period_ps (free run), amp_v (differential peak before the pulse), tpk_ps
* (the peak's offset after tz); per scan run a line "scan K e_ps d_ps am_pct q_pc" (am: differential
* peak in the cycle after the pulse against the peak before; q: the charge through the switch XSW
* over the pulse, the integral of |ids|); lock_e_ps and beta (zero a), lock_e_b_ps and beta_b (zero
* b), zero_gap_ps (lock_e_b_ps - lock_e_ps: half a period for a symmetric pull), nzeros (stable
* zeros found: 2 expected), dmax_ps (largest |d|: the most one pulse can pull), am_lock_pct and
* q_pc (interpolated at zero a), inj_width_ps (at vdd/2), inj_rise_ps and inj_fall_ps (20-80 %),
* sw_on_ps (the switch's gate injb below vdd/2), sw_on_vth_ps (injb below vdd - 0.35 V, about the
* switch's |Vth|), ipk_ma (the switch's peak current), tpd_ps (reference edge to pulse centre),
* pg_charge_pc (pulse_gen's supply charge over one pulse, 0.4 ns before to 0.6 ns after inj's rise).
* Trains (when dotrains = 1 in the control block): 10 pulses each, one every 16 free-run periods (so
* no frequency error), train a from the tank 100 ps early (first pulse at tz + e0 + 100 ps), train b
* from 100 ps late, both about zero a. xa_ps_N, xb_ps_N: the phase error after pulse N (N = 1..10;
* N = 0 before the first): the rising zero crossing 2 periods before the next pulse against its place
* in lock (pulse centre - e0 - 2 periods). train_amp_a_pct, train_amp_b_pct: differential peak in
* the cycle before the 10th pulse against the free run; train_lock_e_ps: e0 minus the mean of the two
* trains' last errors, the lock point under a train.
* Pulse source: pulse_gen itself (its NOR output stage into bank_inj's inj port, whose driver
* inverter XDIp/XDIn drives the switch's gate), fed from a reference source behind the 50-ohm rppd
* of the other benches: a PWL (0 V idle, one rising edge of 100 ps for a scan run) plus a PULSE in
* series (the trains); inj_en high, div_rst low, trim code 16; refd loaded with bbpd's clk input (an
* idle bbpd) and 3 fF of wire. The scan places the reference edge so that the pulse centre lands at
* tz + 25k ps: the delay from the edge to the pulse centre is taken as 300 ps for the first run, then
* as the mean measured so far (tpd); the printed e_ps are the measured pulse centres.
* Measurement checks: the run stops with an error (no beta printed) when the scan finds no stable
* zero or more than two.
* trap, 2.5 ps maximum step. 21 transients (23 with the trains). Other corners: swap the corner
* include; other codes: the .param line.
.include benches/corners/typical.spice
.include circuits/coil.sp
.include circuits/osc_core.sp
.include circuits/bank_inj.sp
.include circuits/varactor.sp
.include circuits/dac_r2r.sp
.include circuits/bias_beta.sp
.include circuits/inj_pair.sp
.include circuits/osc.sp
.include circuits/pulse_gen.sp
.include circuits/bbpd.sp
.param bk=38 dk=96
Vdd vdd 0 {vdd}
Xbias vbn vbp vdd 0 bias_beta
Xdac d6 d5 d4 d3 d2 d1 d0 vtune vdd 0 dac_r2r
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
Xosc outp outn bk5 bk4 bk3 bk2 bk1 bk0 inj kick vtune vbn vdd 0 osc
XLp outp 0 cap_cmim w=4.08u l=4.08u
XLn outn 0 cap_cmim w=4.08u l=4.08u
* pulse_gen, driven from the reference source
Vpw pw 0 pwl(0 0 100n 0)
Vtr pw2 pw pulse(0 0 1n 100p 100p 3.9n 8n)
XRs pw2 ref 0 rppd w=2u l=0.4u b=0
Vdrv vdrv 0 {vdd}
Xpg ref vdrv 0 0 0 vdrv 0 0 0 0 inj kick refd rstb vdrv 0 pulse_gen
Xwr refd 0 cap_cmim w=1.362u l=1.362u
Xpd refd 0 bbx bbbx vdd 0 bbpd
.ic v(outp)={vdd+0.4} v(outn)={vdd-0.4} v(xpg.xra.n)=0 v(xpg.xrc.n)=0 v(xpg.xla.n)={vdd}
.options method=trap
.control
set num_threads=1
* every vector that outlives an analysis lives in the const plot, declared here
let nk = 20
let ntot = nk + 4
let tgt = vector(44)
let retry = 0
let tzc = 0
let trefc = 0
let per = 0
let period_ps = 0
let amp = 0
let tpk_ps = 0
let vv = 0
let half = 0
let lo20 = 0
let hi80 = 0
let evec = vector(44)
let dvec = vector(44)
let amvec = vector(44)
let qvec = vector(44)
let tpdv = vector(44)
let tpd = 300p
let ntp = 0
let k = 0
let tc = 0
let t1 = 0
let t2 = 0
let t3 = 0
let t4 = 0
let tlo = 0
let thi = 0
let tp1 = 0
let tp2 = 0
let inj_width_ps = 0
let inj_rise_ps = 0
let inj_fall_ps = 0
let ipk_ma = 0
let inj_cload_ff = 0
let gvth = 0
let sw_on_ps = 0
let sw_on_vth_ps = 0
let nz = 0
let zwrap = 0
let zev = vector(2)
let zbv = vector(2)
let zamv = vector(2)
let zqv = vector(2)
let lock_e_b_ps = 0
let beta_b = 0
let zero_gap_ps = 0
let ia = 0
let ib = 1
let dotrains = 1
let found = 0
let kn = 0
let ea = 0
let eb = 0
let da = 0
let db = 0
let lock_e = 0
let lock_e_ps = 0
let beta = 0
let dmax_ps = 0
let am_lock_pct = 0
let q_pc = 0
let fr = 0
let pw0 = 0
let tg = 0
let nvv = 0
let tdtr = 0
let tper = 0
let train_period_ps = 0
let tr = 0
let ampv = vector(2)
let xend = vector(2)
let train_amp_a_pct = 0
let train_amp_b_pct = 0
let train_lock_e_ps = 0
let kk = 0
let kz = 0
save v(outp) v(outn) v(inj) v(xosc.xbank.injb) v(vdd) i(vdrv) @n.xosc.xbank.xsw.nsg13_lv_pmos[ids]
* ---- free run ----
tran 2.5p 14n 0 2.5p
let vd = v(outp) - v(outn)
meas tran tz when vd=0 rise=12
meas tran tref when vd=0 rise=26
let const.tzc = tz
let const.trefc = tref
let const.per = (tref - tz)/14
let const.period_ps = const.per*1e12
let const.tlo = const.tzc - const.per
meas tran amp_v max vd from=$&tlo to=$&tzc
let const.amp = amp_v
let const.thi = const.tzc + const.per
meas tran tpk max_at vd from=$&tzc to=$&thi
let const.tpk_ps = (tpk - const.tzc)*1e12
let const.vv = v(vdd)[0]
let const.half = const.vv/2
let const.lo20 = 0.2*const.vv
let const.hi80 = 0.8*const.vv
let const.gvth = const.vv - 0.35
print period_ps
print amp_v
print tpk_ps
* ---- scan of the pulse centre over one period (runs 0 .. nk-1, targets k*period/nk after tz; run 0
* repeated once when its centre misses its target by more than 3 ps, the delay then measured), then
* the refinement: two runs about each of the two stable zeros, 10 ps either side (runs nk .. nk+3) ----
let const.k = 0
while const.k < const.nk
  let const.tgt[const.k] = const.k*const.per/const.nk
  let const.k = const.k + 1
end
let const.k = 0
while const.k < const.ntot
  if const.k = const.nk
    * ---- the stable zeros: d rises through 0 (cyclic over the period); at most two kept ----
    let const.dmax_ps = 1e12*maximum(abs(const.dvec[0,const.nk - 1]))
    let const.kz = 0
    while const.kz < const.nk
      let const.kn = const.kz + 1
      let const.ea = const.evec[const.kz]
      let const.da = const.dvec[const.kz]
      if const.kn = const.nk
        let const.kn = 0
        let const.eb = const.evec[0] + const.per
      else
        let const.eb = const.evec[const.kn]
      end
      let const.db = const.dvec[const.kn]
      if const.da < 0
        if const.db >= 0
          if const.nz < 2
            let const.fr = -const.da/(const.db - const.da)
            let const.zev[const.nz] = const.ea + const.fr*(const.eb - const.ea)
            let const.zbv[const.nz] = (const.db - const.da)/(const.eb - const.ea)
            let const.zamv[const.nz] = 100*(const.amvec[const.kz] + const.fr*(const.amvec[const.kn] - const.amvec[const.kz]))
            let const.zqv[const.nz] = 1e12*(const.qvec[const.kz] + const.fr*(const.qvec[const.kn] - const.qvec[const.kz]))
          end
          let const.nz = const.nz + 1
        end
      end
      let const.kz = const.kz + 1
    end
    let nzeros = const.nz
    print nzeros
    if const.nz <> 2
      echo "inj_pull: error: $&const.nz stable zeros in the scan, 2 expected"
      quit 1
    end
    * zero a: the one nearest the rising crossing (its offset wrapped into -period/2 .. period/2)
    let const.zwrap = const.zev[0]
    if const.zwrap > const.per/2
      let const.zwrap = const.zwrap - const.per
    end
    let const.ea = abs(const.zwrap)
    let const.zwrap = const.zev[1]
    if const.zwrap > const.per/2
      let const.zwrap = const.zwrap - const.per
    end
    if abs(const.zwrap) < const.ea
      let const.ia = 1
      let const.ib = 0
    end
    let const.lock_e = const.zev[const.ia]
    if const.lock_e > const.per/2
      let const.lock_e = const.lock_e - const.per
    end
    let const.beta = const.zbv[const.ia]
    let const.am_lock_pct = const.zamv[const.ia]
    let const.q_pc = const.zqv[const.ia]
    let const.eb = const.zev[const.ib]
    if const.eb < const.lock_e
      let const.eb = const.eb + const.per
    end
    let const.lock_e_b_ps = const.eb*1e12
    let const.beta_b = const.zbv[const.ib]
    let const.zero_gap_ps = (const.eb - const.lock_e)*1e12
    let const.tgt[const.nk] = const.lock_e - 10p
    let const.tgt[const.nk + 1] = const.lock_e + 10p
    let const.tgt[const.nk + 2] = const.eb - 10p
    let const.tgt[const.nk + 3] = const.eb + 10p
  end
  let const.tc = const.tzc + const.tgt[const.k] - const.tpd
  let const.t1 = const.tc - 50p
  let const.t2 = const.tc + 50p
  alter @vpw[pwl] = [ 0 0 $&t1 0 $&t2 $&vv 100n $&vv ]
  tran 2.5p 14n 0 2.5p
  let vd = v(outp) - v(outn)
  let isw = abs(@n.xosc.xbank.xsw.nsg13_lv_pmos[ids])
  let const.tlo = const.tzc - const.per
  meas tran tir when v(inj)=$&half rise=1 from=$&tlo
  meas tran tif when v(inj)=$&half fall=1 from=$&tlo
  meas tran tlate when vd=0 rise=26
  let const.evec[const.k] = (tir + tif)/2 - const.tzc
  let const.tpdv[const.k] = (tir + tif)/2 - const.tc
  let const.ntp = const.ntp + 1
  let const.tpd = mean(const.tpdv[0,const.k])
  let const.dvec[const.k] = tlate - const.trefc
  let const.tp1 = tif + 30p
  let const.tp2 = const.tp1 + const.per
  meas tran amp_after max vd from=$&tp1 to=$&tp2
  let const.amvec[const.k] = amp_after/const.amp - 1
  let const.t1 = tir - 100p
  let const.t2 = tif + 200p
  meas tran qk integ isw from=$&t1 to=$&t2
  let const.qvec[const.k] = qk
  if const.k = 0
    meas tran t20 when v(inj)=$&lo20 rise=1 from=$&tlo
    meas tran t80 when v(inj)=$&hi80 rise=1 from=$&tlo
    meas tran f80 when v(inj)=$&hi80 fall=1 from=$&tlo
    meas tran f20 when v(inj)=$&lo20 fall=1 from=$&tlo
    let const.t3 = tir - 400p
    let const.t4 = tir + 600p
    meas tran qdrv integ i(vdrv) from=$&t3 to=$&t4
    let const.inj_cload_ff = -1e12*qdrv
    meas tran ipk max isw from=$&t1 to=$&t2
    let const.inj_width_ps = (tif - tir)*1e12
    let const.inj_rise_ps = (t80 - t20)*1e12
    let const.inj_fall_ps = (f20 - f80)*1e12
    let const.ipk_ma = ipk*1e3
    meas tran tgf when v(xosc.xbank.injb)=$&half fall=1 from=$&tlo
    meas tran tgr when v(xosc.xbank.injb)=$&half rise=1 from=$&tlo
    meas tran tvf when v(xosc.xbank.injb)=$&gvth fall=1 from=$&tlo
    meas tran tvr when v(xosc.xbank.injb)=$&gvth rise=1 from=$&tlo
    let const.sw_on_ps = (tgr - tgf)*1e12
    let const.sw_on_vth_ps = (tvr - tvf)*1e12
  end
  let const.t1 = const.evec[const.k]*1e12
  let const.t2 = const.dvec[const.k]*1e12
  let const.t3 = const.amvec[const.k]*100
  let const.t4 = const.qvec[const.k]*1e12
  echo "scan $&const.k e_ps = $&const.t1 d_ps = $&const.t2 am_pct = $&const.t3 q_pc = $&const.t4"
  let const.kk = 1
  if const.k = 0
    if const.retry = 0
      if abs(const.evec[0] - const.tgt[0]) > 3p
        let const.retry = 1
        let const.kk = 0
        let const.ntp = 0
        echo "scan 0 repeated: centre $&const.t1 ps, delay now measured"
      end
    end
  end
  let const.k = const.k + const.kk
end
* ---- the refinement: each zero's slope from its two runs, its place where their chord crosses 0 ----
let const.beta = (const.dvec[const.nk + 1] - const.dvec[const.nk])/(const.evec[const.nk + 1] - const.evec[const.nk])
let const.lock_e = const.evec[const.nk] - const.dvec[const.nk]/const.beta
let const.beta_b = (const.dvec[const.nk + 3] - const.dvec[const.nk + 2])/(const.evec[const.nk + 3] - const.evec[const.nk + 2])
let const.eb = const.evec[const.nk + 2] - const.dvec[const.nk + 2]/const.beta_b
let const.lock_e_b_ps = const.eb*1e12
let const.zero_gap_ps = (const.eb - const.lock_e)*1e12
let const.lock_e_ps = const.lock_e*1e12
let const.tpd = mean(const.tpdv[0,const.ntot - 1])
let tpd_ps = const.tpd*1e12
print tpd_ps
print lock_e_ps
print beta
print lock_e_b_ps
print beta_b
print zero_gap_ps
print dmax_ps
print am_lock_pct
print q_pc
print inj_width_ps
print inj_rise_ps
print inj_fall_ps
print sw_on_ps
print sw_on_vth_ps
print ipk_ma
let pg_charge_pc = const.inj_cload_ff
print pg_charge_pc
* ---- trains: 10 pulses each, one every 16 free-run periods (8.02 ns at typical, no frequency
* error), train a from the tank 100 ps early (x_0 = -100 ps), train b from 100 ps late ----
if const.dotrains = 1
let const.nvv = -const.vv
alter @vpw[pwl] = [ 0 0 100n 0 ]
let const.tper = 16*const.per
let const.train_period_ps = const.tper*1e12
let const.tr = 0
while const.tr < 2
  if const.tr = 0
    let const.tdtr = const.tzc + const.lock_e + 100p - const.tpd - 50p
  else
    let const.tdtr = const.tzc + const.lock_e - 100p - const.tpd - 50p + const.per
  end
  let const.pw0 = const.tper/2 - 100p
  alter @vtr[pulse] = [ 0 $&vv $&tdtr 100p 100p $&pw0 $&tper ]
  tran 2.5p 100n 0 2.5p
  let vd = v(outp) - v(outn)
  let const.tlo = const.tzc - const.per
  let const.k = 0
  while const.k < 11
    if const.k < 10
      let const.kk = const.k + 1
      meas tran tir when v(inj)=$&half rise=$&kk from=$&tlo
      meas tran tif when v(inj)=$&half fall=$&kk from=$&tlo
      let const.tg = (tir + tif)/2 - const.lock_e - 2*const.per
    else
      let const.tg = const.tg + const.tper
      let const.t3 = tir - const.per - 50p
      let const.t4 = tir - 50p
      meas tran amp_tr max vd from=$&t3 to=$&t4
      let const.ampv[const.tr] = 100*(amp_tr/const.amp - 1)
    end
    let const.t1 = const.tg - const.per/2
    meas tran tx when vd=0 rise=1 from=$&t1
    let const.t2 = (tx - const.tg)*1e12
    if const.tr = 0
      echo "xa_ps_$&const.k = $&const.t2"
    else
      echo "xb_ps_$&const.k = $&const.t2"
    end
    let const.xend[const.tr] = const.t2
    let const.k = const.k + 1
  end
  let const.tr = const.tr + 1
end
let const.train_amp_a_pct = const.ampv[0]
let const.train_amp_b_pct = const.ampv[1]
let const.train_lock_e_ps = const.lock_e_ps - (const.xend[0] + const.xend[1])/2
print train_period_ps
print train_amp_a_pct
print train_amp_b_pct
print train_lock_e_ps
end
.endc
.end
