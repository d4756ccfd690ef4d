* kick_pull: phase response of the current kick (inj_pair) on the free tank, alone and with the switch.
* The tank (circuits/osc.sp, with bank_inj's switch and inj_pair, Xkick) at bank BK, DAC DK with
* dac_r2r, bias_beta and the buffer-input placeholders (cap_cmim about 25 fF from outp and from outn
* to vss), as in inj_pull.sp, runs free. A rising zero crossing tz of the differential
* voltage vd = v(outp) - v(outn) (the 12th) is the time origin.
* Pulse source: pulse_gen itself, fed from a reference source behind the 50-ohm rppd of the other
* benches (a PWL: 0 V idle, one rising edge of 100 ps a run); its inj drives bank_inj's inj port (the
* switch's driver inverter), its kick drives inj_pair's kick port with 3 fF of wire (cap_cmim); div_rst
* low, trim code 16; refd loaded with bbpd's clk input (an idle bbpd) and 3 fF of wire. inj_en and
* kick_en are levels set for each scan (the parameters ien, ken), and pulse_gen's enable latches start
* at those levels (.ic), as if each had long been so.
* Scans, one pulse a run, the shift d of the 26th rising zero crossing (14 cycles after the pulse)
* against the free run (d > 0: the tank is delayed); the sign conventions are inj_pull.sp's: a tank
* late by x sees its pulse at e0 - x, so after a pulse x' = x + d(e0 - x), about (1 - s) x with s =
* dd/de, and a stable zero is one where d rises through 0.
*   scan k (kick alone: inj_en low, kick_en high): nk runs with the kick's centre (the mean of its
*     vdd/2 crossings at inj_pair's kick port) at e = tz + k*period/nk (k = 0 .. nk-1, one tank
*     period), then two runs 10 ps either side of the stable zero, whose chord gives its place
*     k_e0_ps and slope k_slope (k_nzeros stable zeros are counted on the nk runs; one expected).
*   scan b (both: inj_en and kick_en high): nk runs with inj's centre at tz + k*period/nk (the kick
*     follows it by kick_delay_ps), then two runs about each stable zero (at most four kept).
*   scan s (switch alone, inj_en high, kick_en low; only when doswitch = 1 in the control block, 0
*     as committed, which saves 22 runs): as scan b with the kick off: the switch's zeros on this
*     tank, loaded by inj_pair's drains (inj_pull.sp has the tank without them): zero a is the one
*     nearest the rising crossing (the model's pol 0 zero), zero b the next (the pol 1 zero). The
*     kick's zero against zero b is otherwise read against inj_pull.sp at the same codes and corner:
*     k_e0_inj_ps less its lock_e_b_ps.
* Prints (name = value): period_ps (free run), amp_v (differential peak before the pulse), tpk_ps; per run a line "scan X K e_ps d_ps am_pct q_pc"
* (X = k, b or s; e the placed pulse's centre after tz: the kick's in scan k, inj's in b and s; am:
* differential peak in the cycle after the (last) pulse against the peak before; q: the charge of the
* pulse through the pair's XJp (k, b) or the switch XSW (s), the integral of |ids|); then
* k_nzeros, k_e0_ps, k_slope, k_dmax_ps (largest |d|), k_dmin_ps, k_dmaxpos_ps (largest d > 0),
* k_am_pct and k_q_pc (interpolated at the zero), k_am_max_pct (largest |am| of the scan);
* kick_width_ps (at vdd/2 at the kick port), kick_rise_ps and kick_fall_ps (20-80 %), kick_peak_v,
* kg_width_ps (the tail's gate kg above vdd/2), itail_pk_ma (XJt's peak current), kick_tpd_ps (ref
* edge to the kick's centre), kick_delay_ps (kick centre less inj centre, scan b's mean),
* k_e0_inj_ps (the kick's zero placed as inj's centre would be: k_e0_ps - kick_delay_ps, in 0 ..
* period); b_nzeros, b_e0_N_ps and b_slope_N (each stable zero of scan b, as inj's centre), b_dmax_ps;
* with scan s: s_zero_a_ps, s_slope_a, s_zero_b_ps, s_slope_b, s_dmax_ps, and kick_vs_zero_b_ps
* (k_e0_inj_ps less s_zero_b_ps, wrapped into -period/2 .. period/2).
* Measurement checks: the run stops with an error when scan k finds no stable zero.
* trap, 2.5 ps maximum step. 1 free run, nk + 2 runs for scan k and nk + 2 a stable zero for
* scans b and s, each scan's first run repeated once when its centre misses its target by more than 3
* ps (the delay from the reference edge is then measured): 48 transients with one zero in scan b
* (about 50 minutes of one core at typical). doboth = 0 skips scan b (kick_delay_ps and
* k_e0_inj_ps then read 0 and the kick's own zero). Other corners: swap the corner include; other
* codes: the .param line.
.include benches/corners/typical.spice
.include circuits/coil.sp
.include circuits/osc_core.sp
.include circuits/bank_inj.sp
.include circuits/varactor.sp
.include circuits/dac_r2r.sp
.include circuits/bias_beta.sp
.include circuits/osc.sp
.include circuits/pulse_gen.sp
.include circuits/bbpd.sp
.include circuits/inj_pair.sp
.param bk=34 dk=93
.param ien=0 ken=1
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
Xwk kick 0 cap_cmim w=1.362u l=1.362u
* pulse_gen, driven from the reference source
Vpw pw 0 pwl(0 0 100n 0)
XRs pw ref 0 rppd w=2u l=0.4u b=0
Vdrv vdrv 0 {vdd}
Vien ien 0 {ien*vdd}
Vken ken 0 {ken*vdd}
Xpg ref ien ken 0 0 vdrv 0 0 0 0 inj kick refd rstb vdrv 0 pulse_gen
Xwi inj 0 cap_cmim w=1.362u l=1.362u
Xwr refd 0 cap_cmim w=1.362u l=1.362u
Xpd refd 0 bbx bbbx vdd 0 bbpd
.ic v(outp)={vdd+0.4} v(outn)={vdd-0.4} v(xpg.xra.n)=0 v(xpg.xrc.n)=0 v(xpg.xla.n)={ien*vdd} v(xpg.xlc.n)={ken*vdd}
.options method=trap
.control
set num_threads=1
* every vector that outlives an analysis lives in the const plot, declared here
let nk = 20
let doboth = 1
let doswitch = 0
let nmax = 40
let tgt = vector(40)
let evec = vector(40)
let dvec = vector(40)
let amvec = vector(40)
let qvec = vector(40)
let tpdv = vector(40)
let dlyv = vector(40)
let zev = vector(4)
let zbv = vector(4)
let zamv = vector(4)
let zqv = vector(4)
let mode = 0
let nz = 0
let nzk = 0
let ntot = 0
let retry = 0
let tzc = 0
let trefc = 0
let per = 0
let period_ps = 0
let amp = 0
let vv = 0
let half = 0
let lo20 = 0
let hi80 = 0
let tpd = 0
let tpd_k = 450p
let tpd_i = 300p
let kdly = 0
let ndly = 0
let k = 0
let kk = 0
let kz = 0
let kn = 0
let tc = 0
let t1 = 0
let t2 = 0
let t3 = 0
let t4 = 0
let tlo = 0
let thi = 0
let tp1 = 0
let tp2 = 0
let ea = 0
let eb = 0
let da = 0
let db = 0
let fr = 0
let zw = 0
let ia = 0
let ib = 1
let j = 0
let k_e0 = 0
let k_slope = 0
let k_am = 0
let k_q = 0
let k_dmax_ps = 0
let k_dmin_ps = 0
let k_dmaxpos_ps = 0
let k_am_max_pct = 0
let kick_width_ps = 0
let kick_rise_ps = 0
let kick_fall_ps = 0
let kick_peak_v = 0
let kg_width_ps = 0
let itail_pk_ma = 0
let b_dmax_ps = 0
let s_za = 0
let s_zb = 0
let s_sa = 0
let s_sb = 0
let s_dmax_ps = 0
let bz = vector(4)
let bs = vector(4)
let b_nz = 0
save v(outp) v(outn) v(inj) v(kick) v(ref) v(xosc.xkick.kg) v(xosc.xbank.injb) @n.xosc.xkick.xjp.nsg13_lv_nmos[ids] @n.xosc.xkick.xjt.nsg13_lv_nmos[ids] @n.xosc.xbank.xsw.nsg13_lv_pmos[ids] v(vdd)
* ---- free run with inj_pair ----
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
let tpk_ps = (tpk - const.tzc)*1e12
let const.vv = v(vdd)[0]
let const.half = const.vv/2
let const.lo20 = 0.2*const.vv
let const.hi80 = 0.8*const.vv
let period_ps = const.period_ps
let f_ghz = 1e-9/const.per
print period_ps
print f_ghz
print amp_v
print tpk_ps
* ---- the scans: mode 0 kick alone (k), 1 both (b), 2 switch alone (s) ----
let const.mode = 0
while const.mode < 3
  if const.mode = 1
    alterparam ien = 1
    alterparam ken = 1
    reset
    save v(outp) v(outn) v(inj) v(kick) v(ref) v(xosc.xkick.kg) v(xosc.xbank.injb) @n.xosc.xkick.xjp.nsg13_lv_nmos[ids] @n.xosc.xkick.xjt.nsg13_lv_nmos[ids] @n.xosc.xbank.xsw.nsg13_lv_pmos[ids] v(vdd)
  end
  if const.mode = 2
    alterparam ien = 1
    alterparam ken = 0
    reset
    save v(outp) v(outn) v(inj) v(kick) v(ref) v(xosc.xkick.kg) v(xosc.xbank.injb) @n.xosc.xkick.xjp.nsg13_lv_nmos[ids] @n.xosc.xkick.xjt.nsg13_lv_nmos[ids] @n.xosc.xbank.xsw.nsg13_lv_pmos[ids] v(vdd)
  end
  if const.mode = 0
    let const.tpd = const.tpd_k
  else
    let const.tpd = const.tpd_i
  end
  let const.k = 0
  while const.k < const.nk
    let const.tgt[const.k] = const.k*const.per/const.nk
    let const.k = const.k + 1
  end
  let const.retry = 0
  let const.ntot = const.nk + 2
  let const.nz = 0
  let const.k = 0
  while const.k < const.ntot
    if const.k = const.nk
      * ---- the stable zeros of the nk runs: d rises through 0 (cyclic); at most four kept ----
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
            if const.nz < 4
              let const.fr = -const.da/(const.db - const.da)
              let const.zw = const.ea + const.fr*(const.eb - const.ea)
              if const.zw >= const.per
                let const.zw = const.zw - const.per
              end
              let const.zev[const.nz] = const.zw
              let const.zbv[const.nz] = (const.db - const.da)/(const.eb - const.ea)
              let const.zamv[const.nz] = 100*(const.amvec[const.kz] + const.fr*(const.amvec[const.kn] - const.amvec[const.kz]))
              let const.zqv[const.nz] = 1e12*(const.qvec[const.kz] + const.fr*(const.qvec[const.kn] - const.qvec[const.kz]))
            end
            let const.nz = const.nz + 1
          end
        end
        let const.kz = const.kz + 1
      end
      if const.mode = 0
        let k_nzeros = const.nz
        print k_nzeros
        if const.nz = 0
          echo "kick_pull: error: no stable zero in the kick's scan"
          quit 1
        end
        let const.k_dmax_ps = 1e12*maximum(abs(const.dvec[0,const.nk - 1]))
        let const.k_dmaxpos_ps = 1e12*maximum(const.dvec[0,const.nk - 1])
        let const.k_dmin_ps = 1e12*minimum(const.dvec[0,const.nk - 1])
        let const.k_am_max_pct = 100*maximum(abs(const.amvec[0,const.nk - 1]))
        let const.k_am = const.zamv[0]
        let const.k_q = const.zqv[0]
      end
      if const.mode = 1
        let b_nzeros = const.nz
        print b_nzeros
        let const.b_dmax_ps = 1e12*maximum(abs(const.dvec[0,const.nk - 1]))
      end
      if const.mode = 2
        let s_nzeros = const.nz
        print s_nzeros
        let const.s_dmax_ps = 1e12*maximum(abs(const.dvec[0,const.nk - 1]))
        if const.nz <> 2
          echo "kick_pull: error: $&const.nz stable zeros in the switch's scan, 2 expected"
          quit 1
        end
        * zero a: the one nearest the rising crossing (its offset wrapped into -period/2 .. period/2)
        let const.zw = const.zev[0]
        if const.zw > const.per/2
          let const.zw = const.zw - const.per
        end
        let const.ea = abs(const.zw)
        let const.zw = const.zev[1]
        if const.zw > const.per/2
          let const.zw = const.zw - const.per
        end
        if abs(const.zw) < const.ea
          let const.ia = 1
          let const.ib = 0
        end
      end
      if const.nz > 4
        let const.nz = 4
      end
      let const.ntot = const.nk + 2*const.nz
      let const.j = 0
      while const.j < const.nz
        let const.tgt[const.nk + 2*const.j] = const.zev[const.j] - 10p
        let const.tgt[const.nk + 2*const.j + 1] = const.zev[const.j] + 10p
        let const.j = const.j + 1
      end
      if const.mode = 0
        let const.ntot = const.nk + 2
      end
    end
    let const.tc = const.tzc + const.tgt[const.k] - const.tpd
    let const.t1 = const.tc - 50p
    let const.t2 = const.tc + 50p
    alter @vpw[pwl] = [ 0 0 $&t1 0 $&t2 $&vv 100n $&vv ]
    tran 2.5p 14n 0 2.5p
    let vd = v(outp) - v(outn)
    let const.tlo = const.tzc - const.per
    meas tran trf when v(ref)=$&half rise=1 from=$&tlo
    if const.mode = 0
      meas tran tkr when v(kick)=$&half rise=1 from=$&tlo
      meas tran tkf when v(kick)=$&half fall=1 from=$&tlo
      let tpc = (tkr + tkf)/2
      let tend = tkf
      let iq = abs(@n.xosc.xkick.xjp.nsg13_lv_nmos[ids])
    else
      meas tran tir when v(inj)=$&half rise=1 from=$&tlo
      meas tran tif when v(inj)=$&half fall=1 from=$&tlo
      let tpc = (tir + tif)/2
      let tend = tif
      if const.mode = 1
        meas tran tkr when v(kick)=$&half rise=1 from=$&tlo
        meas tran tkf when v(kick)=$&half fall=1 from=$&tlo
        let const.dlyv[const.ndly] = (tkr + tkf)/2 - tpc
        let const.ndly = const.ndly + 1
        let tend = tkf
        let iq = abs(@n.xosc.xkick.xjp.nsg13_lv_nmos[ids])
      else
        let iq = abs(@n.xosc.xbank.xsw.nsg13_lv_pmos[ids])
      end
    end
    meas tran tlate when vd=0 rise=26
    let const.evec[const.k] = tpc - const.tzc
    let const.tpdv[const.k] = tpc - const.tc
    let const.tpd = mean(const.tpdv[0,const.k])
    let const.dvec[const.k] = tlate - const.trefc
    let const.tp1 = tend + 30p
    let const.tp2 = const.tp1 + const.per
    meas tran amp_after max vd from=$&tp1 to=$&tp2
    let const.amvec[const.k] = amp_after/const.amp - 1
    let const.t1 = tpc - 200p
    let const.t2 = tend + 200p
    meas tran qk integ iq from=$&t1 to=$&t2
    let const.qvec[const.k] = qk
    if const.mode = 0
      if const.k = 0
        meas tran t20 when v(kick)=$&lo20 rise=1 from=$&tlo
        meas tran t80 when v(kick)=$&hi80 rise=1 from=$&tlo
        meas tran f80 when v(kick)=$&hi80 fall=1 from=$&tlo
        meas tran f20 when v(kick)=$&lo20 fall=1 from=$&tlo
        meas tran kpk max v(kick) from=$&t1 to=$&t2
        meas tran tgr when v(xosc.xkick.kg)=$&half rise=1 from=$&tlo
        meas tran tgf when v(xosc.xkick.kg)=$&half fall=1 from=$&tlo
        let itl = abs(@n.xosc.xkick.xjt.nsg13_lv_nmos[ids])
        meas tran ipk max itl from=$&t1 to=$&t2
        let const.kick_width_ps = (tkf - tkr)*1e12
        let const.kick_rise_ps = (t80 - t20)*1e12
        let const.kick_fall_ps = (f20 - f80)*1e12
        let const.kick_peak_v = kpk
        let const.kg_width_ps = (tgf - tgr)*1e12
        let const.itail_pk_ma = ipk*1e3
      end
    end
    let const.t1 = const.evec[const.k]*1e12
    let const.t2 = const.dvec[const.k]*1e12
    let const.t3 = const.amvec[const.k]*100
    let const.t4 = const.qvec[const.k]*1e12
    if const.mode = 0
      echo "scan k $&const.k e_ps = $&const.t1 d_ps = $&const.t2 am_pct = $&const.t3 q_pc = $&const.t4"
    end
    if const.mode = 1
      echo "scan b $&const.k e_ps = $&const.t1 d_ps = $&const.t2 am_pct = $&const.t3 q_pc = $&const.t4"
    end
    if const.mode = 2
      echo "scan s $&const.k e_ps = $&const.t1 d_ps = $&const.t2 am_pct = $&const.t3 q_pc = $&const.t4"
    end
    let const.kk = 1
    if const.k = 0
      if const.retry = 0
        if abs(const.evec[0] - const.tgt[0]) > 3p
          let const.retry = 1
          let const.kk = 0
          echo "scan 0 repeated: centre $&const.t1 ps, delay now measured"
        end
      end
    end
    let const.k = const.k + const.kk
  end
  * ---- each stable zero from its two refinement runs: the chord's zero and slope ----
  let const.j = 0
  while const.j < const.nz
    let const.kz = const.nk + 2*const.j
    let const.zbv[const.j] = (const.dvec[const.kz + 1] - const.dvec[const.kz])/(const.evec[const.kz + 1] - const.evec[const.kz])
    let const.zw = const.evec[const.kz] - const.dvec[const.kz]/const.zbv[const.j]
    if const.zw < 0
      let const.zw = const.zw + const.per
    end
    if const.zw >= const.per
      let const.zw = const.zw - const.per
    end
    let const.zev[const.j] = const.zw
    let const.j = const.j + 1
    if const.mode = 0
      let const.j = const.nz
    end
  end
  if const.mode = 0
    let const.tpd_k = mean(const.tpdv[0,const.ntot - 1])
    let const.k_e0 = const.zev[0]
    let const.k_slope = const.zbv[0]
    let const.nzk = const.nz
  end
  if const.mode = 1
    let const.tpd_i = mean(const.tpdv[0,const.ntot - 1])
    let const.kdly = mean(const.dlyv[0,const.ndly - 1])
    let const.b_nz = const.nz
    let const.j = 0
    while const.j < const.nz
      let const.bz[const.j] = const.zev[const.j]
      let const.bs[const.j] = const.zbv[const.j]
      let const.j = const.j + 1
    end
  end
  if const.mode = 2
    let const.s_za = const.zev[const.ia]
    let const.s_sa = const.zbv[const.ia]
    let const.s_zb = const.zev[const.ib]
    let const.s_sb = const.zbv[const.ib]
  end
  let const.mode = const.mode + 1
  if const.mode = 1
    if const.doboth = 0
      let const.mode = 2
    end
  end
  if const.mode = 2
    if const.doswitch = 0
      let const.mode = 3
    end
  end
end
* ---- figures ----
let k_e0_ps = const.k_e0*1e12
let k_slope = const.k_slope
let k_dmax_ps = const.k_dmax_ps
let k_dmaxpos_ps = const.k_dmaxpos_ps
let k_dmin_ps = const.k_dmin_ps
let k_am_pct = const.k_am
let k_am_max_pct = const.k_am_max_pct
let k_q_pc = const.k_q
let kick_width_ps = const.kick_width_ps
let kick_rise_ps = const.kick_rise_ps
let kick_fall_ps = const.kick_fall_ps
let kick_peak_v = const.kick_peak_v
let kg_width_ps = const.kg_width_ps
let itail_pk_ma = const.itail_pk_ma
let kick_tpd_ps = const.tpd_k*1e12
let inj_tpd_ps = const.tpd_i*1e12
let kick_delay_ps = const.kdly*1e12
let const.zw = const.k_e0 - const.kdly
if const.zw < 0
  let const.zw = const.zw + const.per
end
let k_e0_inj_ps = const.zw*1e12
print k_e0_ps
print k_slope
print k_dmax_ps
print k_dmaxpos_ps
print k_dmin_ps
print k_am_pct
print k_am_max_pct
print k_q_pc
print kick_width_ps
print kick_rise_ps
print kick_fall_ps
print kick_peak_v
print kg_width_ps
print itail_pk_ma
print kick_tpd_ps
print inj_tpd_ps
print kick_delay_ps
print k_e0_inj_ps
let b_dmax_ps = const.b_dmax_ps
print b_dmax_ps
let const.j = 0
while const.j < const.b_nz
  let const.t1 = const.bz[const.j]*1e12
  let const.t2 = const.bs[const.j]
  echo "b_e0_$&const.j""_ps = $&const.t1"
  echo "b_slope_$&const.j = $&const.t2"
  let const.j = const.j + 1
end
if const.doswitch = 1
  let s_zero_a_ps = const.s_za*1e12
  let s_slope_a = const.s_sa
  let s_zero_b_ps = const.s_zb*1e12
  let s_slope_b = const.s_sb
  let s_dmax_ps = const.s_dmax_ps
  let const.zw = const.k_e0 - const.kdly - const.s_zb
  while const.zw > const.per/2
    let const.zw = const.zw - const.per
  end
  while const.zw <= -const.per/2
    let const.zw = const.zw + const.per
  end
  let kick_vs_zero_b_ps = const.zw*1e12
  print s_zero_a_ps
  print s_slope_a
  print s_zero_b_ps
  print s_slope_b
  print s_dmax_ps
  print kick_vs_zero_b_ps
end
quit
.endc
.end
