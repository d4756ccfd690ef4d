* inj_idle: bank_inj's injection switch XSW between pulses, with inj held low and with inj pulsed once
* a reference cycle as the loop does: the tank's swing, the switch's current away from the pulses,
* its well nw and its gate injb against the tank's nodes, and the pulse's on-time, charge and
* on-resistance.
* Circuit: the tank as the tuning decks load it (circuits/osc.sp with dac_r2r and bias_beta of its
* own, the buffer buf_cml2cmos into 0.5 pF of cap_cmim and the divide-by-2's clock input div2_tspc
* as loads; as benches/blocks/bank_tank_tran.sp), bank 35 and DAC 98 (where the loop runs at
* typical), inj from pulse_gen itself (trim code 16, kick_en and inj_hold low, so the kick's gate is
* held low by pulse_gen as in the loop), its reference from a PULSE source behind the 50 ohm rppd of
* the other benches, refd loaded with an idle bbpd and 3 fF of wire.
* Two transients, each from the operating point with outp - outn = 50 mV (no preset of nw or injb:
* the cell starts from what the operating point gives and settles in the run), 5 ps steps (trap):
* 1. held: inj_en low and no reference edge, so pulse_gen holds inj low (the loop between
*    calibration's pulses); 48 ns. The free-running period is taken over the cycles from 16 to 40 ns.
* 2. pulsed: inj_en high and a reference edge every 16 free-running periods (so the tank locks with
*    no frequency error, at its zero of the pull), the first at 2 ns; 13 pulses (106 ns).
* The switch's current is the device's own channel current (the PSP instance's ids, which counts
* every finger of an m = N device; PSP gives it the same sign whichever terminal the netlist names
* drain, so only its magnitude is used). The switch's name is set once in the .control block
* (variable sw: xsw in circuits/bank_inj.sp; a copy of this bench on the extracted netlist sets
* Magic's name) and checked there against a known case: a second bank_inj, Xchk, at DC with inj
* high (injb low, the switch on), outp at vdd + 0.1 V and outn at vdd - 0.1 V from sources through
* ammeters: the only DC path from its outp to its outn is the switch (XRw, the well's bias, adds a
* leak from outp through a tie and nw to vdd: 17 nA of the 3.99 mA at typical), so its ids must
* equal the current the ammeter reads.
* Prints (name = value):
*   chk_ratio (ids of Xchk's switch over the ammeter's current from outp into the cell: +1 for the
*   schematic's XSW, drain outp, and for Magic's X30, drain outn; the run stops with an error unless
*   its magnitude is within 1 +- 0.02, as it is when the name reads another device, whose current
*   here is far from the switch's), chk_ron_ohm (0.2 V over that current: the switch's on-resistance
*   at DC with injb at its driven low level);
*   held run: fghz (the free-running frequency), held_swing_v (v(outp)'s (max - min) / 2 over 40 to
*   48 ns), held_isw_pk_ua and held_isw_mean_ua (the switch's largest |ids| and its mean |ids| over
*   40 to 48 ns), held_nw_v (nw's mean over 40 to 48 ns), held_nw0_v (nw at the operating point
*   the run starts from), held_nw5_v (nw's mean over the tank period after 5 ns, the pulsed model
*   decks' first reference edge), held_nw20_v (the same after 20 ns), held_fwd_v (the largest of
*   max(outp, outn) - nw over 40 to 48 ns: the forward bias of the switch's and the ties' p+
*   junctions on the higher node), held_gate_v (the least of injb - max(outp, outn) over 40 to 48 ns: the
*   switch is off at or above 0, its Vgs from its higher terminal when negative);
*   pulsed run: the pulses are inj's rising vdd/2 crossings t1 .. t13; between pulses is the window
*   from t12 + 1 ns to t13 - 0.5 ns; the pulse is pulse 12: swing_v (v(outp)'s (max - min) / 2 from t9
*   to t13), isw_pk_ua and isw_mean_ua (the switch's largest and mean |ids| between pulses), gate_v
*   (the least of injb - max(outp, outn) between pulses), fwd_v (the largest of max(outp, outn) - nw
*   from t9 to t13, pulses included), fwd_on_v (the same from 50 ps before pulse 12's rise to 300 ps
*   after its fall), nw_v (nw's mean between pulses), nw_min_v and nw_max_v (from t9 to t13),
*   droop_mv (nw's mean over the tank period that ends 100 ps before pulse 12's rise, less its mean
*   over the period that starts 300 ps after inj's fall), sw_on_ps (injb below vdd/2) and
*   sw_on_vth_ps (injb below vdd - 0.35 V, about the switch's |Vth|) for pulse 12, injb_low_v
*   (injb's least value in it), ipk_ma (the switch's largest |ids| in it), q_pc (the integral of its
*   |ids| from 100 ps before inj's rise to 300 ps after its fall), ron_ohm (|outp - outn| over |ids|
*   when injb is at its least), ox_drv_v (the largest of nw - inj, injb - inj and nw - injb from t9 to
*   t13: the driver's gate oxides and the switch's gate to its well; on a cell with XDIp's source on
*   vdd, nw - inj is across no device: read ox_drv_b and ox_drv_c, printed before it), jdrv_fwd_v
*   (the largest of injb - nw from t9 to t13: XDIp's p+ drain to its well, where the well is nw;
*   on a cell with XDIp's well at vdd, read injb - vdd instead, jdrv_vdd_v).
* Run at typical as written (make bench-inj_idle); other corners: swap the corner include; the
* extracted cell: the include of circuits/bank_inj.sp replaced by build/layout/bank_inj_merged.spice
* and sw set to the switch's name in it.
.include benches/corners/typical.spice
.include circuits/coil.sp
.include circuits/osc_core.sp
.include circuits/bank_inj.sp
.include circuits/varactor.sp
.include circuits/dac_r2r.sp
.include circuits/bias_beta.sp
.include circuits/buf_cml2cmos.sp
.include circuits/div2_tspc.sp
.include circuits/inj_pair.sp
.include circuits/osc.sp
.include circuits/pulse_gen.sp
.include circuits/bbpd.sp
.param bk=35 dk=98
Vdd vdd 0 {vdd}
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
Xb vbn vbp vdd 0 bias_beta
Xd d6 d5 d4 d3 d2 d1 d0 vt vdd 0 dac_r2r
Xo outp outn bk5 bk4 bk3 bk2 bk1 bk0 inj kick vt vbn vdd 0 osc
Xbuf outp outn clk vdd 0 buf_cml2cmos
Xl clk 0 cap_cmim w=18.25u l=18.25u
Xd2 clk 0 vdd q2 q2b vdd 0 div2_tspc
* pulse_gen from the reference; inj_en from Vinjen (0 in the held run, vdd in the pulsed run)
Vrefs refs 0 PULSE(0 0 1 100p 100p 1n 2n)
XRs refs ref 0 rppd w=2u l=0.4u b=0
Vinjen inj_en 0 0
Xpg ref inj_en 0 0 0 vdd 0 0 0 0 inj kick refd rstb vdd 0 pulse_gen
Xwr refd 0 cap_cmim w=1.362u l=1.362u
Xpd refd 0 bbx bbbx vdd 0 bbpd
* the known case for the switch's current: a second cell at DC, inj high, outp and outn 0.2 V apart
Vcp cp 0 {vdd+0.1}
Vcn cn 0 {vdd-0.1}
Xchk cp cn 0 0 0 0 0 0 vdd vdd 0 bank_inj
.ic v(outp)={vdd+0.025} v(outn)={vdd-0.025} v(xpg.xra.n)=0 v(xpg.xrc.n)=0 v(xpg.xla.n)={vdd}
.options method=trap
.control
set num_threads=1
* the switch's instance name in the bank_inj netlist included above (circuits/bank_inj.sp: xsw)
set sw = xsw
let vv = 0
let half = 0
let gvth = 0
let per = 0
let tref = 0
let tdel = 0
let pw = 0
let t1 = 0
let t2 = 0
let t3 = 0
let t4 = 0
let tp12 = 0
let tf12 = 0
let tp9 = 0
let tp13 = 0
save v(outp) v(outn) v(inj) v(ref) v(xo.xbank.nw) v(xo.xbank.injb) v(vdd) i(vcp) i(vcn) @n.xo.xbank.{$sw}.nsg13_lv_pmos[ids] @n.xchk.{$sw}.nsg13_lv_pmos[ids]
* ---- 1. held: inj low ----
tran 5p 48n 0 5p
let const.vv = v(vdd)[0]
let const.half = const.vv/2
let const.gvth = const.vv - 0.35
* the known case (Xchk at DC)
meas tran ichk_dev find @n.xchk.{$sw}.nsg13_lv_pmos[ids] at=1n
meas tran ichk_src find i(vcp) at=1n
let chk_ratio = ichk_dev/(-ichk_src)
let chk_ron_ohm = 0.2/abs(ichk_src)
print chk_ratio
print chk_ron_ohm
if abs(abs(chk_ratio) - 1) > 0.02
  echo "inj_idle: error: the switch's ids (sw = $sw) is not the current through it in the known case"
  quit 1
end
let vd = v(outp) - v(outn)
let hi = (v(outp) + v(outn) + abs(vd))/2
let isw = abs(@n.xo.xbank.{$sw}.nsg13_lv_pmos[ids])
let fwd = hi - v(xo.xbank.nw)
let gate = v(xo.xbank.injb) - hi
meas tran held_nw0_v find v(xo.xbank.nw) at=0
meas tran tz when vd=0 rise=1 from=5n
let const.t1 = tz
meas tran tzz when vd=0 rise=2 from=5n
let const.per = tzz - tz
let const.t2 = const.t1 + const.per
meas tran held_nw5_v avg v(xo.xbank.nw) from=$&t1 to=$&t2
meas tran tz20 when vd=0 rise=1 from=20n
let const.t1 = tz20
let const.t2 = const.t1 + const.per
meas tran held_nw20_v avg v(xo.xbank.nw) from=$&t1 to=$&t2
meas tran tr1 when vd=0 rise=1 from=16n
meas tran tr2 when vd=0 rise=41 from=16n
let const.per = (tr2 - tr1)/40
let fghz = 1e-9/const.per
print fghz
meas tran vmax max v(outp) from=40n to=48n
meas tran vmin min v(outp) from=40n to=48n
let held_swing_v = (vmax - vmin)/2
print held_swing_v
meas tran ipk max isw from=40n to=48n
meas tran imean avg isw from=40n to=48n
let held_isw_pk_ua = ipk*1e6
let held_isw_mean_ua = imean*1e6
print held_isw_pk_ua
print held_isw_mean_ua
meas tran held_nw_v avg v(xo.xbank.nw) from=40n to=48n
meas tran held_fwd_v max fwd from=40n to=48n
meas tran held_gate_v min gate from=40n to=48n
* ---- 2. pulsed: inj_en high, a reference edge every 16 free-running periods from 2 ns ----
let const.tref = 16*const.per
let const.pw = const.tref/2 - 100p
alter @vinjen[dc] = $&vv
alter @vrefs[pulse] = [ 0 $&vv 2n 100p 100p $&pw $&tref ]
let const.t1 = 2n + 13*const.tref + 1n
tran 5p $&t1 0 5p
let vd = v(outp) - v(outn)
let hi = (v(outp) + v(outn) + abs(vd))/2
let isw = abs(@n.xo.xbank.{$sw}.nsg13_lv_pmos[ids])
let fwd = hi - v(xo.xbank.nw)
let gate = v(xo.xbank.injb) - hi
let oxa = v(xo.xbank.nw) - v(inj)
let oxb = v(xo.xbank.injb) - v(inj)
let oxc = v(xo.xbank.nw) - v(xo.xbank.injb)
let jdrv = v(xo.xbank.injb) - v(xo.xbank.nw)
let jvdd = v(xo.xbank.injb) - v(vdd)
meas tran npulse when v(inj)=$&half rise=13
meas tran p9 when v(inj)=$&half rise=9
meas tran p12 when v(inj)=$&half rise=12
meas tran f12 when v(inj)=$&half fall=12
meas tran p13 when v(inj)=$&half rise=13
let const.tp9 = p9
let const.tp12 = p12
let const.tf12 = f12
let const.tp13 = p13
meas tran pvmax max v(outp) from=$&tp9 to=$&tp13
meas tran pvmin min v(outp) from=$&tp9 to=$&tp13
let swing_v = (pvmax - pvmin)/2
print swing_v
let const.t1 = const.tp12 + 1n
let const.t2 = const.tp13 - 0.5n
meas tran pipk max isw from=$&t1 to=$&t2
meas tran pimean avg isw from=$&t1 to=$&t2
let isw_pk_ua = pipk*1e6
let isw_mean_ua = pimean*1e6
print isw_pk_ua
print isw_mean_ua
meas tran gate_v min gate from=$&t1 to=$&t2
meas tran nw_v avg v(xo.xbank.nw) from=$&t1 to=$&t2
meas tran fwd_v max fwd from=$&tp9 to=$&tp13
meas tran nw_min_v min v(xo.xbank.nw) from=$&tp9 to=$&tp13
meas tran nw_max_v max v(xo.xbank.nw) from=$&tp9 to=$&tp13
meas tran ox_drv_a max oxa from=$&tp9 to=$&tp13
meas tran ox_drv_b max oxb from=$&tp9 to=$&tp13
meas tran ox_drv_c max oxc from=$&tp9 to=$&tp13
let oxab = (ox_drv_a + ox_drv_b + abs(ox_drv_a - ox_drv_b))/2
let ox_drv_v = (oxab + ox_drv_c + abs(oxab - ox_drv_c))/2
print ox_drv_v
meas tran jdrv_fwd_v max jdrv from=$&tp9 to=$&tp13
meas tran jdrv_vdd_v max jvdd from=$&tp9 to=$&tp13
let const.t1 = const.tp12 - 50p
let const.t2 = const.tf12 + 300p
meas tran fwd_on_v max fwd from=$&t1 to=$&t2
let const.t2 = const.tp12 - 100p
let const.t1 = const.t2 - const.per
meas tran nwpre avg v(xo.xbank.nw) from=$&t1 to=$&t2
let const.t1 = const.tf12 + 300p
let const.t2 = const.t1 + const.per
meas tran nwpost avg v(xo.xbank.nw) from=$&t1 to=$&t2
let droop_mv = (nwpre - nwpost)*1e3
print droop_mv
let const.t1 = const.tp12 - 200p
let const.t2 = const.tf12 + 400p
meas tran tgf when v(xo.xbank.injb)=$&half fall=1 from=$&t1
meas tran tgr when v(xo.xbank.injb)=$&half rise=1 from=$&t1
meas tran tvf when v(xo.xbank.injb)=$&gvth fall=1 from=$&t1
meas tran tvr when v(xo.xbank.injb)=$&gvth rise=1 from=$&t1
let sw_on_ps = (tgr - tgf)*1e12
let sw_on_vth_ps = (tvr - tvf)*1e12
print sw_on_ps
print sw_on_vth_ps
meas tran injb_low_v min v(xo.xbank.injb) from=$&t1 to=$&t2
meas tran tlow min_at v(xo.xbank.injb) from=$&t1 to=$&t2
meas tran ipk1 max isw from=$&t1 to=$&t2
let ipk_ma = ipk1*1e3
print ipk_ma
let const.t1 = const.tp12 - 100p
let const.t2 = const.tf12 + 300p
meas tran qsw integ isw from=$&t1 to=$&t2
let q_pc = qsw*1e12
print q_pc
meas tran vdl find vd at=tlow
meas tran isl find isw at=tlow
let ron_ohm = abs(vdl)/isl
print ron_ohm
.endc
.end
