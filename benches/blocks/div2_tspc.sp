* onilck block bench: div2_tspc
* clk: a PULSE source with 30 ps edges through two kit inverters (2u/4u, 4u/8u), standing in for the
* CML-to-CMOS buffer's output stage; q drives div8 (its next stage), qb a div8-sized inverter and wire.
* rstb (the retimed reset, active low) from a kit inverter (0.5u/1u) fed by a PWL; the load of div8's
* reset gates and 5 fF of wire come with div8 and the wire cap. pol (the polarity select, a static
* level from the logic) from a kit inverter (0.5u/1u) fed by a DC source; polv = 0 or 1 sets it.
* Frequency sweep, in each state of pol (rstb high from 50 ps): the division is correct when q's
* period over 10 cycles is twice clk's (within 1 %) and q swings rail to rail. Prints the highest
* correct frequency, and at 2 GHz the delays from the counted clk edge (pol = 0: clk's rising edge;
* pol = 1: its falling edge) to q's rise and fall, all at vdd/2, and the supply current.
* pol_mismatch_ps = tcq_rise_pol1_ps - tcq_rise_ps: the pol = 1 delay (clk fall -> q rise) less the
* pol = 0 delay (clk rise -> q rise), nothing else subtracted (the half clk period between the two
* counted edges is not in either delay).
* Reset at 2 GHz, in each state of pol: rstb low for 3 ns: held_q_max_v (q's highest level from
* 0.5 ns to the release: the held state is q low); then the release is moved against a counted clk
* edge tc by bisection to 1 ps (pol = 0: the 7th rising clk edge, at about 3.15 ns, the release swept
* over 2.55 to 3.25 ns; pol = 1: the 6th falling one, at about 2.9 ns, swept over 2.3 to 3.0 ns):
* release_setup_ps = tc - (the latest rstb rise at vdd/2 after which tc is still the first counted
* edge), release_to_q_ps = the delay from tc to q's rise at that point. tc counts as the first
* counted edge when q's first rise after 2 ns comes less than 400 ps after it (the next counted
* edge's q rise comes 500 ps plus a clk -> q delay after it). The pol = 0 figures print as
* held_q_max_v, release_setup_ps, release_to_q_ps, the pol = 1 ones with _pol1 added.
* clk input capacitance: an idle copy (rstb at vdd, no clock), AC at 1 GHz, clk at 0 V and at vdd, in
* each state of pol.
.include benches/corners/typical.spice
.include circuits/div2_tspc.sp
.include circuits/div8.sp
.param per=500p trl=50p polv=0 cdc=0 cpol=0
.option method=trap
Vdd vdd 0 {vdd}
Vss vss 0 0
Vck ck0 vss PULSE(0 {vdd} 100p 30p 30p {per/2-30p} {per})
Xa1n ck1 ck0 vss vss sg13_lv_nmos w=2u l=0.13u
Xa1p ck1 ck0 vdd vdd sg13_lv_pmos w=4u l=0.13u
Xa2n clk ck1 vss vss sg13_lv_nmos w=4u l=0.13u
Xa2p clk ck1 vdd vdd sg13_lv_pmos w=8u l=0.13u
Xwc clk vss cap_cmim w=1.103u l=1.103u
Vrs rsrc vss PWL(0 {vdd} {trl} {vdd} {trl+20p} 0)
Xrsn rstb rsrc vss vss sg13_lv_nmos w=0.5u l=0.13u
Xrsp rstb rsrc vdd vdd sg13_lv_pmos w=1u l=0.13u
Xwrs rstb vss cap_cmim w=1.773u l=1.773u
Vps psrc vss {vdd*(1-polv)}
Xpsn pol psrc vss vss sg13_lv_nmos w=0.5u l=0.13u
Xpsp pol psrc vdd vdd sg13_lv_pmos w=1u l=0.13u
Vdut vddd 0 {vdd}
Xdut clk pol rstb q qb vddd vss div2_tspc
Xwq q vss cap_cmim w=1.103u l=1.103u
Xwb qb vss cap_cmim w=1.103u l=1.103u
Xld q rstb div vdd vss div8
Xlbn qbl qb vss vss sg13_lv_nmos w=1u l=0.13u
Xlbp qbl qb vdd vdd sg13_lv_pmos w=2u l=0.13u
* idle copy for the input capacitance (AC at 1 GHz, inputs at 0 V and at vdd)
Vacclk clkq vss dc {cdc*vdd} ac 1
Vpq polq vss {cpol*vdd}
Xcopy clkq polq vdd qq qbq vdd vss div2_tspc
.control
set num_threads=1
let lo = 0
let hi = 0
let mid = 0
let n = 0
let tslo = 0
let tqlo = 0
let tflo = 0
let fl = vector(14)
let fl[0] = 2e9
let k = 1
while k < 14
  let fl[k] = 2e9 + k * 0.5e9
  let k = k + 1
end
let tcq_rise_pol1_ps = 0
let tcq_fall_pol1_ps = 0
let idd_pol1_ua = 0
let pol_mismatch_ps = 0
let top_ghz = 0
let top_pol1_ghz = 0
let ftop_s = vector(2)
let tqr_s = vector(2)
let tqf_s = vector(2)
let idd_s = vector(2)
let held_s = vector(2)
let setup_s = vector(2)
let rq_s = vector(2)
let held_q_max_v = 0
let held_q_max_pol1_v = 0
let release_setup_ps = 0
let release_to_q_ps = 0
let release_setup_pol1_ps = 0
let release_to_q_pol1_ps = 0
let pv = 0
while pv < 2
alterparam polv = $&pv
let ftop = 0
let tcq_rise_ps = 0
let tcq_fall_ps = 0
let idd_ua = 0
let k = 0
while k < 14
  let f = fl[k]
  let p = 1 / f
  alterparam per = $&p
  reset
  let ts = p / 200
  let tstop = 26 * p
  tran $&ts $&tstop 0 $&ts
  let vh = v(vdd)[0] / 2
  meas tran tq5 when v(q)=$&vh rise=3
  meas tran tq15 when v(q)=$&vh rise=8
  meas tran qmax max v(q) from=$&p to=$&tstop
  meas tran qmin min v(q) from=$&p to=$&tstop
  let ratio = (tq15 - tq5) / 5 / (2 * p)
  let ok = 0
  if abs(ratio - 1) lt 0.01
    if qmax gt 0.9 * v(vdd)[0]
      if qmin lt 0.1 * v(vdd)[0]
        let ok = 1
      end
    end
  end
  echo freq_ghz $&f ratio $&ratio ok $&ok
  if ok
    let ftop = f
  else
    break
  end
  if k eq 0
*   clk-to-q at 2 GHz, rising and falling q, at vdd/2
    meas tran tqr when v(q)=$&vh rise=6
    meas tran tqf when v(q)=$&vh fall=6
*   from the counted clk edge: rising with pol = 0, falling with pol = 1
    let tc1 = -1
    let tcr = -1
    let tcf = -1
    if pv eq 0
      meas tran tc1 when v(clk)=$&vh rise=1
    else
      meas tran tc1 when v(clk)=$&vh fall=1
    end
    let nr = floor((tqr - tc1) / p) + 1
    let nf = floor((tqf - tc1) / p) + 1
    if pv eq 0
      meas tran tcr when v(clk)=$&vh rise=$&nr
      meas tran tcf when v(clk)=$&vh rise=$&nf
    else
      meas tran tcr when v(clk)=$&vh fall=$&nr
      meas tran tcf when v(clk)=$&vh fall=$&nf
    end
    if tc1 lt 0
      echo failed: no counted clk edge
      quit 1
    end
    let tcq_rise_ps = (tqr - tcr) * 1e12
    let tcq_fall_ps = (tqf - tcf) * 1e12
    meas tran iavg avg i(vdut) from=$&p to=$&tstop
    let idd_ua = -iavg * 1e6
  end
  let k = k + 1
end
let ftop_s[pv] = ftop
let tqr_s[pv] = tcq_rise_ps
let tqf_s[pv] = tcq_fall_ps
let idd_s[pv] = idd_ua
let pv = pv + 1
end
alterparam polv = 0
let top_ghz = ftop_s[0] / 1e9
let top_pol1_ghz = ftop_s[1] / 1e9
echo top_speed_ghz = $&top_ghz
echo top_speed_pol1_ghz = $&top_pol1_ghz
if ftop_s[0] lt 2e9
  echo failed: no correct division with pol = 0 at 2 GHz
  quit 1
end
if ftop_s[1] lt 2e9
  echo failed: no correct division with pol = 1 at 2 GHz
  quit 1
end
let tcq_rise_ps = tqr_s[0]
let tcq_fall_ps = tqf_s[0]
let idd_ua = idd_s[0]
let tcq_rise_pol1_ps = tqr_s[1]
let tcq_fall_pol1_ps = tqf_s[1]
let idd_pol1_ua = idd_s[1]
let pol_mismatch_ps = tcq_rise_pol1_ps - tcq_rise_ps
* ---- reset at 2 GHz, in each state: held state, then the release's set-up against a counted edge ----
let pv = 0
while pv < 2
alterparam polv = $&pv
alterparam per = 500p
alterparam trl = 3n
reset
tran 2.5p 3.6n 0 2.5p
let vh = v(vdd)[0] / 2
let qhx = -1
meas tran qhx max v(q) from=0.5n to=2.9n
if qhx lt 0
  echo failed: no held level
  quit 1
end
let held_s[pv] = qhx
* pol = 0: the 7th rising clk edge; pol = 1: the 6th falling one
let const.lo = 2.3e-9 + (1 - pv) * 250e-12
let const.hi = 3.0e-9 + (1 - pv) * 250e-12
let tstop = 3.8e-9 + (1 - pv) * 250e-12
let const.tslo = -1
let const.n = 0
while const.n < 10
  let const.mid = (const.lo + const.hi) / 2
  alterparam trl = $&const.mid
  reset
  tran 2.5p $&tstop 0 2.5p
  let vh = v(vdd)[0] / 2
  let tc = -1
  let ts = -1
  let tqr = -1
  if pv eq 0
    meas tran tc when v(clk)=$&vh rise=7
  else
    meas tran tc when v(clk)=$&vh fall=6
  end
  meas tran ts when v(rstb)=$&vh rise=1
  meas tran tqr when v(q)=$&vh rise=1 from=2n
  if tc lt 0
    echo failed: no counted clk edge in the reset run
    quit 1
  end
  if ts lt 0
    echo failed: no rstb release in the reset run
    quit 1
  end
  if tqr gt 0
    if tqr lt tc + 400e-12
      let const.lo = const.mid
      let const.tslo = ts
      let const.tqlo = tqr
      let const.tflo = tc
    else
      let const.hi = const.mid
    end
  else
    let const.hi = const.mid
  end
  let const.n = const.n + 1
end
if const.tslo lt 0
  echo failed: the release never counted the edge in the sweep
  quit 1
end
if const.hi - const.lo gt 2e-12
  echo failed: the release bisection did not close
  quit 1
end
let setup_s[pv] = (const.tflo - const.tslo) * 1e12
let rq_s[pv] = (const.tqlo - const.tflo) * 1e12
let pv = pv + 1
end
alterparam polv = 0
let held_q_max_v = held_s[0]
let held_q_max_pol1_v = held_s[1]
let release_setup_ps = setup_s[0]
let release_to_q_ps = rq_s[0]
let release_setup_pol1_ps = setup_s[1]
let release_to_q_pol1_ps = rq_s[1]
echo held_q_max_v = $&held_q_max_v
echo held_q_max_pol1_v = $&held_q_max_pol1_v
echo release_setup_ps = $&release_setup_ps
echo release_to_q_ps = $&release_to_q_ps
echo release_setup_pol1_ps = $&release_setup_pol1_ps
echo release_to_q_pol1_ps = $&release_to_q_pol1_ps
echo tcq_rise_ps = $&tcq_rise_ps
echo tcq_fall_ps = $&tcq_fall_ps
echo idd_2ghz_ua = $&idd_ua
echo tcq_rise_pol1_ps = $&tcq_rise_pol1_ps
echo tcq_fall_pol1_ps = $&tcq_fall_pol1_ps
echo idd_2ghz_pol1_ua = $&idd_pol1_ua
echo pol_mismatch_ps = $&pol_mismatch_ps
ac lin 1 1e9 1e9
let c_clk0 = abs(imag(i(vacclk))) / (2 * pi * 1e9) * 1e15
echo cin_clk_low_ff = $&c_clk0
alterparam cdc = 1
reset
ac lin 1 1e9 1e9
let c_clk1 = abs(imag(i(vacclk))) / (2 * pi * 1e9) * 1e15
echo cin_clk_high_ff = $&c_clk1
alterparam cdc = 0
alterparam cpol = 1
reset
ac lin 1 1e9 1e9
let c_clk2 = abs(imag(i(vacclk))) / (2 * pi * 1e9) * 1e15
echo cin_clk_pol1_low_ff = $&c_clk2
alterparam cdc = 1
reset
ac lin 1 1e9 1e9
let c_clk3 = abs(imag(i(vacclk))) / (2 * pi * 1e9) * 1e15
echo cin_clk_pol1_high_ff = $&c_clk3
quit
.endc
.end
