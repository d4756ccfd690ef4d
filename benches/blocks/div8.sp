* onilck block bench: div8 (the whole divider, div2_tspc and div8, with its reset)
* ref: 125 MHz PULSE with 100 ps edges through a 50-ohm rppd into pulse_gen, whose retiming
* flip-flop makes div_rstb from div_rst (a kit inverter from a PWL: in run 2 high from 0.3 ns after the
* first rising ref edge to 0.3 ns after the second, so the divider is held from the second edge and
* released at the third; in run 1 and the bisection div_rst stays low and the latches start preset
* (.ic, ias = 1) as if it had been high, so the divider is held from the start and released at the
* second). refd (trim code 16) clocks the detector bbpd, whose d input is copy A's div.
* inj: loaded as in pulse_gen's block bench, with bank_inj itself (Xbk, the schematic): its inj port
* drives only the injection driver inverter XDIp/XDIn (on the bench's vdd), whose output injb is the
* gate of the switch XSW; both tank nodes are the node tank, held at vdd (the tank's common mode) by
* Vtank, every bank bit at vss (code 0); and inj's 3 fF of wire.
* clk, the stand-in for clk_out: a 2 GHz PULSE (30 ps edges) through two kit inverters (the buffer's
* output stage), into two copies of the divider (A and B, each div2_tspc -> div8, sharing clk; A on
* div_rstb, B behind two bench inverters from it), which start from different states (.ic): before
* the reset their div edges differ.
* pol (div2_tspc's polarity select, a static level from the logic): each copy's from its own kit
* inverter (0.5u/1u) fed by a DC level, polv = 1 or 0 sets it. The whole bench runs twice, first with
* pol = 1 (div2_tspc counts clk's falling edges) and then with pol = 0 (its rising edges); every delay
* is timed from the edge the state counts (the counted edge), and every figure prints with the
* state in its name (NAME_pol1_UNIT, NAME_pol0_UNIT; div_ratio_pol1 and the like with no unit).
* div of each copy drives the logic's input (a 1u/2u inverter, about 5 fF) and 5 fF of wire.
* Run 1 (clk phase 0, the divider held from the start and released after the second rising ref edge):
* the whole divider's steady delay from the counted clk edge to div's second rise, and refd, from
* which the clk phase at the detector's slot follows: the phase at which a counted clk edge plus the
* divider's delay meets refd (the locked position with the detector's zero at 0).
* Run 2 (clk at that phase): div period (steady: the second to the third rise after the release; and
* the first period after the release), swing, edges, delays (div8 alone, whole divider), supply;
* div's first rise after the release against refd for copy A and copy B (the slot after release
* from two start states), and the release time (div_rstb at vdd/2) against ref.
* Bisection: the clk is moved later by x (0 to 500 ps) from the slot's phase until the first counted
* edge after the release changes: margin_late = x at the change (the locked edges may come that much
* later and the slot edge is still the first counted), margin_early = 500 - x; to 2 ps.
* A measurement that finds no crossing stops the bench with exit status 1 ("failed: ...").
* clk input capacitance: div8 alone (an idle copy, rstb at vdd), AC at 1 GHz, clk at 0 V and at vdd.
* Cost: 26.5 / 31.0 / 30.7 minutes of one core at typical / slow / fast, both states (on a1811b1).
.include benches/corners/typical.spice
.include circuits/pulse_gen.sp
.include circuits/bank_inj.sp
.include circuits/div2_tspc.sp
.include circuits/div8.sp
.include circuits/bbpd.sp
.param tck=0 tsa=1.35n tsr=9.35n ias=0 polv=1 cdc=0
.option method=trap
Vdd vdd 0 {vdd}
Vss vss 0 0
Vdut vddd 0 {vdd}
Vtank tank vss {vdd}
* the reference and pulse_gen (code 16, inj_en high)
Vsrc src vss PULSE(0 {vdd} 1n 100p 100p 3.9n 8n)
Xrs src ref vss rppd w=2u l=0.4u b=0
Vrst rsrc vss PWL(0 {vdd} {tsa} {vdd} {tsa+20p} 0 {tsr} 0 {tsr+20p} {vdd})
Xrsn drst rsrc vss vss sg13_lv_nmos w=0.5u l=0.13u
Xrsp drst rsrc vdd vdd sg13_lv_pmos w=1u l=0.13u
Xpg ref vdd vss vss drst vdd vss vss vss vss inj kick refd rstb vdd vss pulse_gen
* inj's load: bank_inj (its driver inverter, and on injb the switch), tank nodes at vdd, code 0
Xbk tank tank vss vss vss vss vss vss inj vdd vss bank_inj
Xwi inj vss cap_cmim w=1.362u l=1.362u
Xwr refd vss cap_cmim w=1.362u l=1.362u
Xpd refd diva bbx bbbx vdd vss bbpd
* div_rstb's wire to the divider: 50 um at 0.1 fF/um
Xwrs rstb vss cap_cmim w=1.773u l=1.773u
* the clock (falling edge of the source at tck + 250 ps + 500k, rising at tck + 500k)
Vck ck0 vss PULSE(0 {vdd} {tck} 30p 30p 220p 500p)
Xa1n ck1 ck0 vss vss sg13_lv_nmos w=2u l=0.13u
Xa1p ck1 ck0 vdd vdd sg13_lv_pmos w=4u l=0.13u
Xa2n clk ck1 vss vss sg13_lv_nmos w=4u l=0.13u
Xa2p clk ck1 vdd vdd sg13_lv_pmos w=8u l=0.13u
Xwc clk vss cap_cmim w=1.103u l=1.103u
* pol: one kit inverter a copy (the source is pol's complement)
Vps psrc vss {vdd*(1-polv)}
Xpan pla psrc vss vss sg13_lv_nmos w=0.5u l=0.13u
Xpap pla psrc vdd vdd sg13_lv_pmos w=1u l=0.13u
Xpbn plb psrc vss vss sg13_lv_nmos w=0.5u l=0.13u
Xpbp plb psrc vdd vdd sg13_lv_pmos w=1u l=0.13u
* copy A (its div8 on its own supply, for the current)
Xd2a clk pla rstb qa qba vdd vss div2_tspc
Xwqa qa vss cap_cmim w=1.103u l=1.103u
Xdut qa rstb diva vddd vss div8
Xwda diva vss cap_cmim w=1.773u l=1.773u
Xlan lga diva vss vss sg13_lv_nmos w=1u l=0.13u
Xlap lga diva vdd vdd sg13_lv_pmos w=2u l=0.13u
* copy B: its reset through two bench inverters from div_rstb (about 40 ps later than A's), so that
* div_rstb carries one divider's reset gates, as in the loop
Xbi1n rsb1 rstb vss vss sg13_lv_nmos w=0.5u l=0.13u
Xbi1p rsb1 rstb vdd vdd sg13_lv_pmos w=1u l=0.13u
Xbi2n rstbb rsb1 vss vss sg13_lv_nmos w=1u l=0.13u
Xbi2p rstbb rsb1 vdd vdd sg13_lv_pmos w=2u l=0.13u
Xd2b clk plb rstbb qb qbb vdd vss div2_tspc
Xwqb qb vss cap_cmim w=1.103u l=1.103u
Xd8b qb rstbb divb vdd vss div8
Xwdb divb vss cap_cmim w=1.773u l=1.773u
Xlbn lgb divb vss vss sg13_lv_nmos w=1u l=0.13u
Xlbp lgb divb vdd vdd sg13_lv_pmos w=2u l=0.13u
* B's div carries a detector's d input too (its clk idle at vss), so both copies see the same load
Xpdb vss divb bby bbby vdd vss bbpd
* different start states: A with q, q1, q2, q3 low, B with q high, q1 high, q2 low, q3 high
.ic v(xd2a.x)={vdd} v(xdut.s1)={vdd} v(xdut.s2)={vdd} v(xdut.s3)={vdd}
.ic v(xd2b.x)=0 v(xd8b.s1)=0 v(xd8b.s2)={vdd} v(xd8b.s3)=0
* pulse_gen's latches start as if inj_en had long been high and div_rst low (ias = 0: div_rstb high) or
* high (ias = 1: div_rstb low, the divider held from the start)
.ic v(xpg.xra.n)={ias*vdd} v(xpg.xrc.n)={ias*vdd} v(xpg.xla.n)={vdd}
* idle copy for the input capacitance (AC at 1 GHz, clk at 0 V or at vdd: cdc = 0 or 1)
Vacclk clkq vss dc {cdc*vdd} ac 1
Xcopy clkq vdd divq vdd vss div8
.control
set num_threads=1
let p = 500e-12
let x = 0
let lo = 0
let hi = 0
let c0 = 0
let tlock = 0
let xm = 0
let n = 0
let ip = 0
let pv = 0
* ---- each state of pol: pol = 1 first, then pol = 0 ----
let const.ip = 0
while const.ip < 2
let const.pv = 1 - const.ip
alterparam polv = $&const.pv
if const.pv eq 1
  set cedge = fall
  set sfx = _pol1
else
  set cedge = rise
  set sfx = _pol0
end
echo state pol $&const.pv counted clk edge $cedge
* ---- run 1: the divider's delay and refd, clk phase 0 ----
alterparam tck = 0
alterparam tsa = 40n
alterparam tsr = 41n
alterparam ias = 1
reset
tran 2.5p 19.8n 0 2.5p
let vh = v(vdd)[0] / 2
let tr2 = -1
let trl = -1
let tq = -1
let tcf = -1
let tdv = -1
let tfd = -1
meas tran tr2 when v(ref)=$&vh rise=2
meas tran trl when v(rstb)=$&vh rise=1 from=8.9n
meas tran tq when v(qa)=$&vh rise=1 from=$&trl
* the counted edge: the last one of the state's sense before q's first rise, the one that made it
* (clk -> q is 150 to 210 ps steady and longer when the release sits near the set-up's boundary,
* where the flip-flop resolves slowly: 458 ps met at slow; the counted edges are 500 ps apart)
let tb = tq - 500e-12
meas tran tcf when v(clk)=$&vh $cedge=1 from=$&tb
meas tran tdv when v(diva)=$&vh rise=2 from=$&trl
meas tran tfd when v(refd)=$&vh rise=3
let ok = (tr2 gt 0) * (trl gt 0) * (tq gt 0) * (tcf gt 0) * (tdv gt 0) * (tfd gt 0)
if ok eq 0
  echo failed: run 1 found no ref, release, q, counted clk, div or refd crossing
  quit 1
end
if tcf gt tq
  echo failed: run 1's counted clk edge after q's rise
  quit 1
end
* the divider's steady delay: div's second rise after the release, 16 clk periods after the first
* counted edge (the first edge after a release can sit close to it in this run)
let ddiv = tdv - tcf - 16 * p
* phase error of run 1: a counted clk edge plus the divider's delay against refd, within +-250 ps
let e1 = (tcf + ddiv - tfd) / p
let e1 = (e1 - floor(e1 + 0.5)) * p
let const.tlock = -e1
let const.tlock = const.tlock - floor(const.tlock / p) * p
let td_ps = ddiv * 1e12
echo run1_clk_to_div{$sfx}_ps = $&td_ps
let tl_ps = const.tlock * 1e12
echo slot_clk_phase{$sfx}_ps = $&tl_ps
* ---- run 2: at the slot's phase ----
alterparam tck = $&const.tlock
alterparam tsa = 1.35n
alterparam tsr = 9.35n
alterparam ias = 0
reset
tran 2.5p 35n 0 2.5p
let vh = v(vdd)[0] / 2
let vv = v(vdd)[0]
let v10 = vv * 0.1
let v90 = vv * 0.9
let tr1 = -1
let tr2 = -1
let tr3 = -1
let tas = -1
let trl = -1
let tq = -1
let tcf = -1
let tda1 = -1
let tda2 = -1
let tda3 = -1
let tdb1 = -1
let tfd = -1
let tfd4 = -1
let tab0 = -1
let tbb0 = -1
meas tran tr1 when v(ref)=$&vh rise=1
meas tran tr3 when v(ref)=$&vh rise=3
meas tran tas when v(rstb)=$&vh fall=1 from=8.9n
meas tran tr2 when v(ref)=$&vh rise=2
meas tran trl when v(rstb)=$&vh rise=1 from=16.9n
meas tran tq when v(qa)=$&vh rise=1 from=$&trl
let tb = tq - 500e-12
meas tran tcf when v(clk)=$&vh $cedge=1 from=$&tb
meas tran tda1 when v(diva)=$&vh rise=1 from=$&trl
meas tran tda2 when v(diva)=$&vh rise=2 from=$&trl
meas tran tda3 when v(diva)=$&vh rise=3 from=$&trl
meas tran tdb1 when v(divb)=$&vh rise=1 from=$&trl
meas tran tfd when v(refd)=$&vh rise=3
meas tran tfd4 when v(refd)=$&vh rise=4
meas tran tab0 when v(diva)=$&vh rise=1
meas tran tbb0 when v(divb)=$&vh rise=1
let ok = (tr1 gt 0) * (tr2 gt 0) * (tr3 gt 0) * (tas gt 0) * (trl gt 0) * (tq gt 0) * (tcf gt 0)
let ok = ok * (tda1 gt 0) * (tda2 gt 0) * (tda3 gt 0) * (tdb1 gt 0) * (tfd gt 0) * (tfd4 gt 0)
let ok = ok * (tab0 gt 0) * (tbb0 gt 0)
if ok eq 0
  echo failed: run 2 found no ref, reset, q, counted clk, div or refd crossing
  quit 1
end
if tcf gt tq
  echo failed: run 2's counted clk edge after q's rise
  quit 1
end
let th = tas + 1e-9
let qmx = -1
let dmx = -1
let qbmx = -1
let dbmx = -1
let dmax = -1
let dmin = 99
meas tran qmx max v(qa) from=$&th to=$&trl
meas tran dmx max v(diva) from=$&th to=$&trl
meas tran qbmx max v(qb) from=$&th to=$&trl
meas tran dbmx max v(divb) from=$&th to=$&trl
meas tran dmax max v(diva) from=18n to=35n
meas tran dmin min v(diva) from=18n to=35n
let tr10 = -1
let tr90 = -1
let tf90 = -1
let tf10 = -1
let iavg = 1
meas tran tr10 when v(diva)=$&v10 rise=1 from=$&trl
meas tran tr90 when v(diva)=$&v90 rise=1 from=$&trl
meas tran tf90 when v(diva)=$&v90 fall=1 from=$&trl
meas tran tf10 when v(diva)=$&v10 fall=1 from=$&trl
meas tran iavg avg i(vdut) from=$&tda1 to=$&tda2
* walk back from div's second rise after the release through the ripple (div8 alone: q -> div)
let tqm = -1
meas tran tqm when v(qa)=$&vh rise=1 from=$&trl
let n = floor((tda2 - tqm) / (16 * p))
let tq2 = tqm + n * 16 * p - 100e-12
let tqx = -1
meas tran tqx when v(qa)=$&vh rise=1 from=$&tq2
let ok = (qmx gt -0.5) * (dmx gt -0.5) * (qbmx gt -0.5) * (dbmx gt -0.5) * (dmax gt 0) * (dmin lt 9)
let ok = ok * (tr10 gt 0) * (tr90 gt 0) * (tf90 gt 0) * (tf10 gt 0) * (iavg lt 0.5) * (tqm gt 0)
let ok = ok * (tqx gt 0)
if ok eq 0
  echo failed: run 2 found no held level, swing, div edge, supply or q edge for the walk-back
  quit 1
end
let div_ratio = (tda3 - tda2) / p
let first_ratio = (tda2 - tda1) / p
let div_swing_v = dmax - dmin
let clk_to_div_ps = (tda1 - tcf) * 1e12
let clk_to_q_ps = (tq - tcf) * 1e12
let q_to_div_ps = (tda2 - tqx) * 1e12
let div_rise_ps = (tr90 - tr10) * 1e12
let div_fall_ps = (tf10 - tf90) * 1e12
let idd_ua = -iavg * 1e6
let release_ps = (trl - tr3) * 1e12
let assert_ps = (tas - tr2) * 1e12
let slot_a_ps = (tda1 - tfd) * 1e12
let slot_b_ps = (tdb1 - tfd) * 1e12
let slot_a2_ps = (tda2 - tfd4) * 1e12
let apart_ps = (tbb0 - tab0) * 1e12
let counted_ps = (tcf - tr3) * 1e12
let held_q_max_v = qmx
let held_div_max_v = dmx
let held_b_max_v = qbmx
if dbmx gt qbmx
  let held_b_max_v = dbmx
end
echo div_ratio{$sfx} = $&div_ratio
echo first_period_ratio{$sfx} = $&first_ratio
echo div_swing{$sfx}_v = $&div_swing_v
echo clk_to_div{$sfx}_ps = $&clk_to_div_ps
echo q_to_div{$sfx}_ps = $&q_to_div_ps
echo clk_to_q{$sfx}_ps = $&clk_to_q_ps
echo div_rise{$sfx}_ps = $&div_rise_ps
echo div_fall{$sfx}_ps = $&div_fall_ps
echo idd{$sfx}_ua = $&idd_ua
echo reset_assert{$sfx}_ps = $&assert_ps
echo release{$sfx}_ps = $&release_ps
echo first_counted_edge{$sfx}_ps = $&counted_ps
echo held_q_max{$sfx}_v = $&held_q_max_v
echo held_div_max{$sfx}_v = $&held_div_max_v
echo held_copy_b_max{$sfx}_v = $&held_b_max_v
echo div_apart_before_reset{$sfx}_ps = $&apart_ps
echo slot_a{$sfx}_ps = $&slot_a_ps
echo slot_b{$sfx}_ps = $&slot_b_ps
echo slot_a_next{$sfx}_ps = $&slot_a2_ps
let const.c0 = tcf - tr3
* ---- bisection: clk later by x until the first counted edge changes ----
let const.lo = 0
let const.hi = 500e-12
let const.n = 0
while const.n < 8
  let const.xm = (const.lo + const.hi) / 2
  let const.x = const.tlock + const.xm
  alterparam tck = $&const.x
  alterparam tsa = 40n
  alterparam tsr = 41n
  alterparam ias = 1
  reset
  tran 2.5p 10.4n 0 2.5p
  let vh = v(vdd)[0] / 2
  let tr2 = -1
  let trl = -1
  let tq = -1
  let tcf = -1
  meas tran tr2 when v(ref)=$&vh rise=2
  meas tran trl when v(rstb)=$&vh rise=1 from=8.9n
  meas tran tq when v(qa)=$&vh rise=1 from=$&trl
  let tb = tq - 500e-12
  meas tran tcf when v(clk)=$&vh $cedge=1 from=$&tb
  let ok = (tr2 gt 0) * (trl gt 0) * (tq gt 0) * (tcf gt 0)
  if ok eq 0
    echo failed: a bisection run found no ref, release, q or counted clk crossing
    quit 1
  end
  if tcf gt tq
    echo failed: a bisection run's counted clk edge after q's rise
    quit 1
  end
* the same edge moved by xm, or the one before it (xm - 500 ps)
  let moved = (tcf - tr2) - const.c0 - const.xm
  if moved gt -250e-12
    let const.lo = const.xm
  else
    let const.hi = const.xm
  end
  let mv_ps = moved * 1e12
  let xm_ps = const.xm * 1e12
  echo trial $&const.n x_ps $&xm_ps moved_ps $&mv_ps
  let const.n = const.n + 1
end
let ml = (const.lo + const.hi) / 2 * 1e12
let me = 500 - ml
echo margin_late{$sfx}_ps = $&ml
echo margin_early{$sfx}_ps = $&me
let const.ip = const.ip + 1
end
alterparam polv = 1
alterparam cdc = 0
reset
ac lin 1 1e9 1e9
let c_clk0 = abs(imag(i(vacclk))) / (2 * pi * 1e9) * 1e15
echo cin_clk_low_ff = $&c_clk0
alterparam cdc = 1
reset
ac lin 1 1e9 1e9
let c_clk1 = abs(imag(i(vacclk))) / (2 * pi * 1e9) * 1e15
echo cin_clk_high_ff = $&c_clk1
quit
.endc
.end
