* onilck block bench: pulse_gen
* ref: 125 MHz PULSE with 100 ps edges through a 50-ohm rppd (the off-chip source impedance).
* inj: loaded with bank_inj itself (Xbk, the schematic), whose inj port drives only its injection
* driver inverter XDIp/XDIn (24u / 12u, 36u of gate); the inverter's output injb is the gate of the
* switch XSW (40u/0.13u ng=20), with the inverter on the bench's vdd, not on the block's supply. Both
* tank nodes of Xbk (outp and outn) are the node tank, held at vdd (the tank's common mode) by Vtank,
* so the switch's channel carries no current, and every bank bit is at vss (code 0); and inj's 3 fF
* of wire (cap_cmim sized to the estimate). refd: loaded with the detector (bbpd) and 3 fF of wire.
* div_rstb: loaded with the divider's reset gates (div2_tspc's 2u NMOS and 1u PMOS, div8's three 1u
* PMOS, as idle gates) and 5 fF of wire.
* kick: loaded with inj_pair itself (Xkp, the schematic), whose kick port drives only its driver's
* first inverter, and 3 fF of wire; its tank nodes are the node tank, at vdd, so the pair's XJp
* carries the tail's current from Vtank during a kick.
* inj_en, kick_en, div_rst and the trim code z4..z0 each from a kit inverter (0.5u/1u) fed by a PWL
* or a level, as the logic's outputs would drive them; kick_en follows the same PWL as inj_en
* through its own inverter. inj_hold tied to vss (the switch's pulses not held; its NOR2 is in the
* path, its hold not exercised here).
* inj_en (the skip test): high, then low from 0.1 ns after the third rising ref edge, high again from
* 0.5 ns after the fourth, low from 0.5 ns after the fifth, high from 0.1 ns after the sixth (each time
* at the source; the port's crossing is printed). Each change acts on the next rising edge as a whole
* pulse or none: pulses 1-3, 5 and 7 whole, 4 and 6 absent. kick_en makes the same changes: kicks
* 1-3, 5 and 7 whole, 4 and 6 absent.
* div_rst: high from 0.1 ns after the first rising edge, low from 0.5 ns after the third: div_rstb
* falls after the second rising edge and rises after the fourth (a full cycle of set-up either way).
* Prints: for the first pulse (inj_en high): inj's peak, width at vdd/2, delay ref->inj rise and to
* the pulse centre, 10-90 % edges (inj_peak_v, pulse_width_ps, pulse_delay_ps, pulse_centre_ps,
* inj_rise_ps, inj_fall_ps); the switch's gate injb: its lowest level (injb_min_v), its time below
* vdd/2 (sw_on_half_ps) and below vdd - 0.35 V (sw_on_vth_ps, from sw_on_start_ps after ref), its
* centre at vdd/2 after ref (sw_on_centre_ps) and its 10-90 % edges (injb_fall_ps, injb_rise_ps); no
* charge a pulse (with both tank nodes at vdd the switch carries none); inj's highest level after
* ref's falling edge (inj_at_ref_fall_max_v);
* for each pulse k = 1..7 its peak (pk_k_v) and width (w_k_ps, 0 when below vdd/2); skip_ok (1 when
* pulses 1-3, 5, 7 are within 2 ps of pulse 1's width and 2 % of its peak and 4, 6 peak under 50 mV);
* the inj_en changes at the port after their ref edges (inj_en_change_K_ps); refd's delay per q
* stage; div_rst's changes at the port and div_rstb's fall and rise after their ref edges and its
* rising edge (10-90 %); the mean supply current of the block over pulse 1's cycle (idd_ua); the input
* capacitance of ref, inj_en, kick_en and div_rst as the charge their drivers deliver over a rising
* edge over vdd (through 0 V probes).
* kick, for the first pulse: its peak, width at vdd/2, delay ref->kick rise and to its centre, 10-90 %
* edges (kick_peak_v, kick_width_ps, kick_delay_ps, kick_centre_ps, kick_rise_ps, kick_fall_ps),
* kick_after_inj_ps (the kick's centre less inj's), the tail's gate kg in inj_pair: its peak
* (kg_peak_v), its time above vdd/2 (kg_width_ps) and its centre after ref (kg_centre_ps); for each
* kick k = 1..7 its peak and width (kpk_k_v, kw_k_ps); kick_skip_ok (as skip_ok, for the kicks); the
* kick_en changes at the port (kick_en_change_K_ps); kick's highest level after ref's falling edge
* (kick_at_ref_fall_max_v).
* Trim sweep: codes 0..31, one short run each, refd's first edge after the operating point (which comes
* a few ps earlier than the later edges, by the same amount at every code): refd_code_K_ps; step_mean_ps
* (code 0 to 31 over 31), step_min_ps, step_max_ps, monotone (1 when every step is above 0). Then
* runs to the second edge at codes 0 and 31 and the main run at 16 give refd's steady delay:
* refd_c0_ps, refd_c16_ps (the main run's second edge), refd_c31_ps, range_below_c16_ps,
* range_above_c16_ps, first_edge_offset_ps (steady minus first edge, at code 16).
.include benches/corners/typical.spice
.include circuits/pulse_gen.sp
.include circuits/bbpd.sp
.include circuits/bank_inj.sp
.include circuits/inj_pair.sp
.param code=16
.option method=trap
Vdd vdd 0 {vdd}
Vss vss 0 0
Vtank tank vss {vdd}
Vsrc src vss PULSE(0 {vdd} 1n 100p 100p 3.9n 8n)
Xrs src refs vss rppd w=2u l=0.4u b=0
* current probes (0 V) at the three logic-level inputs, for their input charge
Vpref refs ref 0
* inj_en and div_rst: kit inverters from PWLs (the PWL is the inverse of the port)
Ven enb vss PWL(0 0 17.125n 0 17.145n {vdd} 25.525n {vdd} 25.545n 0 33.525n 0 33.545n {vdd} 41.125n {vdd} 41.145n 0)
Xenn ens enb vss vss sg13_lv_nmos w=0.5u l=0.13u
Xenp ens enb vdd vdd sg13_lv_pmos w=1u l=0.13u
Vpen ens en 0
Xkenn kens enb vss vss sg13_lv_nmos w=0.5u l=0.13u
Xkenp kens enb vdd vdd sg13_lv_pmos w=1u l=0.13u
Vpken kens ken 0
Vrs rsb vss PWL(0 {vdd} 1.125n {vdd} 1.145n 0 17.525n 0 17.545n {vdd})
Xrsn drsts rsb vss vss sg13_lv_nmos w=0.5u l=0.13u
Xrsp drsts rsb vdd vdd sg13_lv_pmos w=1u l=0.13u
Vprs drsts drst 0
* the trim code: z_k = NOT(zb_k)
Vzb4 zb4 vss {vdd*(1-floor(code/16)+2*floor(code/32))}
Vzb3 zb3 vss {vdd*(1-floor(code/8)+2*floor(code/16))}
Vzb2 zb2 vss {vdd*(1-floor(code/4)+2*floor(code/8))}
Vzb1 zb1 vss {vdd*(1-floor(code/2)+2*floor(code/4))}
Vzb0 zb0 vss {vdd*(1-floor(code/1)+2*floor(code/2))}
Xz4n z4 zb4 vss vss sg13_lv_nmos w=0.5u l=0.13u
Xz4p z4 zb4 vdd vdd sg13_lv_pmos w=1u l=0.13u
Xz3n z3 zb3 vss vss sg13_lv_nmos w=0.5u l=0.13u
Xz3p z3 zb3 vdd vdd sg13_lv_pmos w=1u l=0.13u
Xz2n z2 zb2 vss vss sg13_lv_nmos w=0.5u l=0.13u
Xz2p z2 zb2 vdd vdd sg13_lv_pmos w=1u l=0.13u
Xz1n z1 zb1 vss vss sg13_lv_nmos w=0.5u l=0.13u
Xz1p z1 zb1 vdd vdd sg13_lv_pmos w=1u l=0.13u
Xz0n z0 zb0 vss vss sg13_lv_nmos w=0.5u l=0.13u
Xz0p z0 zb0 vdd vdd sg13_lv_pmos w=1u l=0.13u
Vdut vddd 0 {vdd}
Xdut ref en ken vss drst z4 z3 z2 z1 z0 inj kick refd rstb vddd vss pulse_gen
* loads
Xbk tank tank vss vss vss vss vss vss inj vdd vss bank_inj
Xwi inj vss cap_cmim w=1.362u l=1.362u
Xkp tank tank kick vdd vss inj_pair
Xwk kick vss cap_cmim w=1.362u l=1.362u
Xwr refd vss cap_cmim w=1.362u l=1.362u
Xpd refd vss bbx bbbx vdd vss bbpd
Xlrn vss rstb vss vss sg13_lv_nmos w=2u l=0.13u
Xlrp vdd rstb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
Xwrs rstb vss cap_cmim w=1.773u l=1.773u
* the latches start as if div_rst had long been low and inj_en and kick_en high (div_rstb high, en
* and ken high)
.ic v(xdut.xra.n)=0 v(xdut.xrc.n)=0 v(xdut.xla.n)={vdd} v(xdut.xlc.n)={vdd}
.control
set num_threads=1
let nc = 32
let rc = vector(32)
let rs = vector(2)
let r0 = 0
let r31 = 0
let r16f = 0
let k = 0
* ---- the trim sweep: one short run a code, refd's first edge ----
let const.k = 0
while const.k < 32
  alterparam code = $&const.k
  reset
  tran 2.5p 3.3n 0 2.5p
  let vh = v(vdd)[0] / 2
  meas tran tref when v(ref)=$&vh rise=1
  meas tran trefd when v(refd)=$&vh rise=1
  let const.rc[const.k] = (trefd - tref) * 1e12
  let dd = const.rc[const.k]
  let kk = const.k
  echo refd_code_$&kk""_ps = $&dd
  let const.k = const.k + 1
end
let smin = 1e9
let smax = -1e9
let k = 1
while k < 32
  let s = const.rc[k] - const.rc[k - 1]
  if s lt smin
    let smin = s
  end
  if s gt smax
    let smax = s
  end
  let k = k + 1
end
let r0f = const.rc[0]
let const.r16f = const.rc[16]
let r31f = const.rc[31]
let smean = (r31f - r0f) / 31
let mono = smin gt 0
echo step_mean_ps = $&smean
echo step_min_ps = $&smin
echo step_max_ps = $&smax
echo monotone = $&mono
* steady delay (second edge) at codes 0 and 31
let const.k = 0
while const.k < 2
  let cc = 31 * const.k
  alterparam code = $&cc
  reset
  tran 2.5p 11.3n 0 2.5p
  let vh = v(vdd)[0] / 2
  meas tran tref when v(ref)=$&vh rise=2
  meas tran trefd when v(refd)=$&vh rise=2
  let const.rs[const.k] = (trefd - tref) * 1e12
  let const.k = const.k + 1
end
let const.r0 = const.rs[0]
let const.r31 = const.rs[1]
* ---- the main run at code 16: pulses, the skip, the reset retiming ----
alterparam code = 16
reset
tran 2.5p 50.5n 0 2.5p
let vh = v(vdd)[0] / 2
let vv = v(vdd)[0]
let v10 = vv * 0.1
let v90 = vv * 0.9
meas tran tref when v(ref)=$&vh rise=1
meas tran vpk max v(inj) from=0.9n to=1.9n
meas tran tinr when v(inj)=$&vh rise=1
meas tran tinf when v(inj)=$&vh fall=1
meas tran tr10 when v(inj)=$&v10 rise=1
meas tran tr90 when v(inj)=$&v90 rise=1
meas tran tf90 when v(inj)=$&v90 fall=1
meas tran tf10 when v(inj)=$&v10 fall=1
meas tran trefd when v(refd)=$&vh rise=1
meas tran tref2 when v(ref)=$&vh rise=2
meas tran trefd2 when v(refd)=$&vh rise=2
meas tran tq2 when v(xdut.q2)=$&vh rise=2
meas tran tq4 when v(xdut.q4)=$&vh rise=2
meas tran iavg avg i(vdut) from=0.9n to=8.9n
let vgt = vv - 0.35
meas tran tgf when v(xbk.injb)=$&vh fall=1
meas tran tgr when v(xbk.injb)=$&vh rise=1
meas tran tvf when v(xbk.injb)=$&vgt fall=1
meas tran tvr when v(xbk.injb)=$&vgt rise=1
meas tran tg90f when v(xbk.injb)=$&v90 fall=1
meas tran tg10f when v(xbk.injb)=$&v10 fall=1
meas tran tg10r when v(xbk.injb)=$&v10 rise=1
meas tran tg90r when v(xbk.injb)=$&v90 rise=1
meas tran vgmin min v(xbk.injb) from=0.9n to=1.9n
meas tran vmaxfall max v(inj) from=5n to=8.5n
let width_ps = (tinf - tinr) * 1e12
let delay_ps = (tinr - tref) * 1e12
let centre_ps = ((tinr + tinf) / 2 - tref) * 1e12
let rise_ps = (tr90 - tr10) * 1e12
let fall_ps = (tf10 - tf90) * 1e12
let refd_ps = (trefd2 - tref2) * 1e12
let r16 = refd_ps
let rlo = r16 - const.r0
let rhi = const.r31 - r16
let foff = r16 - const.r16f
let r0v = const.r0
let r31v = const.r31
echo refd_c0_ps = $&r0v
echo refd_c16_ps = $&r16
echo refd_c31_ps = $&r31v
echo range_below_c16_ps = $&rlo
echo range_above_c16_ps = $&rhi
echo first_edge_offset_ps = $&foff
let stage_ps = (tq4 - tq2) / 2 * 1e12
let idd_ua = -iavg * 1e6
let on_half_ps = (tgr - tgf) * 1e12
let on_vth_ps = (tvr - tvf) * 1e12
let on_start_ps = (tvf - tref) * 1e12
let on_centre_ps = ((tgf + tgr) / 2 - tref) * 1e12
let injb_fall_ps = (tg10f - tg90f) * 1e12
let injb_rise_ps = (tg90r - tg10r) * 1e12
echo inj_peak_v = $&vpk
echo pulse_width_ps = $&width_ps
echo pulse_delay_ps = $&delay_ps
echo pulse_centre_ps = $&centre_ps
echo inj_rise_ps = $&rise_ps
echo inj_fall_ps = $&fall_ps
echo refd_stage_ps = $&stage_ps
echo inj_at_ref_fall_max_v = $&vmaxfall
echo idd_ua = $&idd_ua
echo injb_min_v = $&vgmin
echo sw_on_half_ps = $&on_half_ps
echo sw_on_vth_ps = $&on_vth_ps
echo sw_on_start_ps = $&on_start_ps
echo sw_on_centre_ps = $&on_centre_ps
echo injb_fall_ps = $&injb_fall_ps
echo injb_rise_ps = $&injb_rise_ps
* the kick: its first pulse, and the tail's gate in inj_pair
meas tran kpk max v(kick) from=0.9n to=1.9n
meas tran tkr when v(kick)=$&vh rise=1
meas tran tkf when v(kick)=$&vh fall=1
meas tran tk10 when v(kick)=$&v10 rise=1
meas tran tk90 when v(kick)=$&v90 rise=1
meas tran tkf90 when v(kick)=$&v90 fall=1
meas tran tkf10 when v(kick)=$&v10 fall=1
meas tran gpk max v(xkp.kg) from=0.9n to=1.9n
meas tran tkgr when v(xkp.kg)=$&vh rise=1
meas tran tkgf when v(xkp.kg)=$&vh fall=1
meas tran kmaxfall max v(kick) from=5n to=8.5n
let kwidth_ps = (tkf - tkr) * 1e12
let kdelay_ps = (tkr - tref) * 1e12
let kcentre_ps = ((tkr + tkf) / 2 - tref) * 1e12
let krise_ps = (tk90 - tk10) * 1e12
let kfall_ps = (tkf10 - tkf90) * 1e12
let kafter_ps = kcentre_ps - centre_ps
let kgw_ps = (tkgf - tkgr) * 1e12
let kgc_ps = ((tkgr + tkgf) / 2 - tref) * 1e12
echo kick_peak_v = $&kpk
echo kick_width_ps = $&kwidth_ps
echo kick_delay_ps = $&kdelay_ps
echo kick_centre_ps = $&kcentre_ps
echo kick_rise_ps = $&krise_ps
echo kick_fall_ps = $&kfall_ps
echo kick_after_inj_ps = $&kafter_ps
echo kg_peak_v = $&gpk
echo kg_width_ps = $&kgw_ps
echo kg_centre_ps = $&kgc_ps
echo kick_at_ref_fall_max_v = $&kmaxfall
* every pulse: peak and width, in the 1 ns after its ref edge
let pk = vector(7)
let wd = vector(7)
let k = 0
while k < 7
  let ta = 0.9e-9 + k * 8e-9
  let tb = ta + 1e-9
  meas tran pkk max v(inj) from=$&ta to=$&tb
  let pk[k] = pkk
  let wd[k] = 0
  if pkk gt vh
    meas tran ta1 when v(inj)=$&vh rise=1 from=$&ta
    meas tran tb1 when v(inj)=$&vh fall=1 from=$&ta
    let wd[k] = (tb1 - ta1) * 1e12
  end
  let kk = k + 1
  let pv = pk[k]
  let wv = wd[k]
  echo pk_$&kk""_v = $&pv
  echo w_$&kk""_ps = $&wv
  let k = k + 1
end
let ok = 1
let k = 0
while k < 7
  if k eq 3
    if pk[k] gt 0.05
      let ok = 0
    end
  else
    if k eq 5
      if pk[k] gt 0.05
        let ok = 0
      end
    else
      if abs(wd[k] - wd[0]) gt 2
        let ok = 0
      end
      if abs(pk[k] - pk[0]) gt 0.02 * pk[0]
        let ok = 0
      end
    end
  end
  let k = k + 1
end
echo skip_ok = $&ok
* every kick: peak and width, and the same skip check
let kp = vector(7)
let kw = vector(7)
let k = 0
while k < 7
  let ta = 0.9e-9 + k * 8e-9
  let tb = ta + 1e-9
  meas tran pkk max v(kick) from=$&ta to=$&tb
  let kp[k] = pkk
  let kw[k] = 0
  if pkk gt vh
    meas tran ta1 when v(kick)=$&vh rise=1 from=$&ta
    meas tran tb1 when v(kick)=$&vh fall=1 from=$&ta
    let kw[k] = (tb1 - ta1) * 1e12
  end
  let kk = k + 1
  let pv = kp[k]
  let wv = kw[k]
  echo kpk_$&kk""_v = $&pv
  echo kw_$&kk""_ps = $&wv
  let k = k + 1
end
let kok = 1
let k = 0
while k < 7
  if k eq 3
    if kp[k] gt 0.05
      let kok = 0
    end
  else
    if k eq 5
      if kp[k] gt 0.05
        let kok = 0
      end
    else
      if abs(kw[k] - kw[0]) gt 2
        let kok = 0
      end
      if abs(kp[k] - kp[0]) gt 0.02 * kp[0]
        let kok = 0
      end
    end
  end
  let k = k + 1
end
echo kick_skip_ok = $&kok
* the inj_en changes at the port against their ref edges
meas tran te1 when v(en)=$&vh fall=1
meas tran te2 when v(en)=$&vh rise=1
meas tran te3 when v(en)=$&vh fall=2
meas tran te4 when v(en)=$&vh rise=2
meas tran tr3 when v(ref)=$&vh rise=3
meas tran tr4 when v(ref)=$&vh rise=4
meas tran tr5 when v(ref)=$&vh rise=5
meas tran tr6 when v(ref)=$&vh rise=6
let e1 = (te1 - tr3) * 1e12
let e2 = (te2 - tr4) * 1e12
let e3 = (te3 - tr5) * 1e12
let e4 = (te4 - tr6) * 1e12
echo inj_en_change_3_ps = $&e1
echo inj_en_change_4_ps = $&e2
echo inj_en_change_5_ps = $&e3
echo inj_en_change_6_ps = $&e4
meas tran tk1 when v(ken)=$&vh fall=1
meas tran tk2 when v(ken)=$&vh rise=1
meas tran tk3 when v(ken)=$&vh fall=2
meas tran tk4 when v(ken)=$&vh rise=2
let g1 = (tk1 - tr3) * 1e12
let g2 = (tk2 - tr4) * 1e12
let g3 = (tk3 - tr5) * 1e12
let g4 = (tk4 - tr6) * 1e12
echo kick_en_change_3_ps = $&g1
echo kick_en_change_4_ps = $&g2
echo kick_en_change_5_ps = $&g3
echo kick_en_change_6_ps = $&g4
* div_rst's retiming: changes at the port, div_rstb's edges after their ref edges
meas tran tdr1 when v(drst)=$&vh rise=1
meas tran tdr2 when v(drst)=$&vh fall=1
meas tran tr1 when v(ref)=$&vh rise=1
meas tran tr2 when v(ref)=$&vh rise=2
meas tran tsf when v(rstb)=$&vh fall=1 from=1.5n
meas tran tsr when v(rstb)=$&vh rise=1 from=$&tsf
meas tran rs10 when v(rstb)=$&v10 rise=1 from=$&tsf
meas tran rs90 when v(rstb)=$&v90 rise=1 from=$&tsf
let c1 = (tdr1 - tr1) * 1e12
let c2 = (tdr2 - tr3) * 1e12
let a1 = (tsf - tr2) * 1e12
let a2 = (tsr - tr4) * 1e12
let a3 = (rs90 - rs10) * 1e12
echo div_rst_rise_after_ref_ps = $&c1
echo div_rst_fall_after_ref_ps = $&c2
echo div_rstb_fall_after_ref_ps = $&a1
echo div_rstb_rise_after_ref_ps = $&a2
echo div_rstb_rise_edge_ps = $&a3
* input charge over one rising edge at each input (C = Q / vdd, the driver's view, large signal)
let t1 = tr1 - 0.2e-9
let t2 = tr1 + 0.4e-9
meas tran qref integ i(vpref) from=$&t1 to=$&t2
let t1 = tdr1 - 0.1e-9
let t2 = tdr1 + 0.2e-9
meas tran qrs integ i(vprs) from=$&t1 to=$&t2
meas tran tie when v(en)=$&vh rise=1
let t1 = tie - 0.1e-9
let t2 = tie + 0.2e-9
meas tran qen integ i(vpen) from=$&t1 to=$&t2
meas tran tike when v(ken)=$&vh rise=1
let t1 = tike - 0.1e-9
let t2 = tike + 0.2e-9
meas tran qken integ i(vpken) from=$&t1 to=$&t2
let c_ken = qken / vv * 1e15
let c_ref = qref / vv * 1e15
let c_rst = qrs / vv * 1e15
let c_en = qen / vv * 1e15
echo cin_ref_ff = $&c_ref
echo cin_div_rst_ff = $&c_rst
echo cin_inj_en_ff = $&c_en
echo cin_kick_en_ff = $&c_ken
quit
.endc
.end
