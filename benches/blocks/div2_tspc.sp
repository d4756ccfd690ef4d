* onilck block bench: div2_tspc
* clk: a PULSE source with 30 ps edges through two kit inverters (2u/4u, 4u/8u), standing in for the
* CML-to-CMOS buffer's output stage; q drives div8 (its next stage), qb a div8-sized inverter and wire.
* Frequency sweep: the division is correct when q's period over 10 cycles is twice clk's (within 1 %)
* and q swings rail to rail. Prints the highest correct frequency, and clk-to-q delays at 2 GHz (from
* the falling clk edge, on which the cell toggles).
.include benches/corners/typical.spice
.include circuits/div2_tspc.sp
.include circuits/div8.sp
.param per=500p
.option method=trap
Vdd vdd 0 {vdd}
Vss vss 0 0
Vck ck0 vss PULSE(0 {vdd} 100p 30p 30p {per/2-30p} {per})
Xa1n ck1 ck0 vss vss sg13_lv_nmos w=2u l=0.13u
Xa1p ck1 ck0 vdd vdd sg13_lv_pmos w=4u l=0.13u
Xa2n clk ck1 vss vss sg13_lv_nmos w=4u l=0.13u
Xa2p clk ck1 vdd vdd sg13_lv_pmos w=8u l=0.13u
Xwc clk vss cap_cmim w=1.103u l=1.103u
Vdut vddd 0 {vdd}
Xdut clk q qb vddd vss div2_tspc
Xwq q vss cap_cmim w=1.103u l=1.103u
Xwb qb vss cap_cmim w=1.103u l=1.103u
Xld q div vdd vss div8
Xlbn qbl qb vss vss sg13_lv_nmos w=1u l=0.13u
Xlbp qbl qb vdd vdd sg13_lv_pmos w=2u l=0.13u
* idle copy for the input capacitance (AC at 1 GHz, inputs at 0 V and at vdd)
Vacclk clkq vss dc 0 ac 1
Xcopy clkq qq qbq vdd vss div2_tspc
.control
set num_threads=1
let fl = vector(14)
let fl[0] = 2e9
let k = 1
while k < 14
  let fl[k] = 2e9 + k * 0.5e9
  let k = k + 1
end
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
    meas tran tc1 when v(clk)=$&vh fall=1
    let nr = floor((tqr - tc1) / p) + 1
    let nf = floor((tqf - tc1) / p) + 1
    meas tran tcr when v(clk)=$&vh fall=$&nr
    meas tran tcf when v(clk)=$&vh fall=$&nf
    let tcq_rise_ps = (tqr - tcr) * 1e12
    let tcq_fall_ps = (tqf - tcf) * 1e12
    meas tran iavg avg i(vdut) from=$&p to=$&tstop
    let idd_ua = -iavg * 1e6
  end
  let k = k + 1
end
let top_ghz = ftop / 1e9
echo tcq_rise_ps = $&tcq_rise_ps
echo tcq_fall_ps = $&tcq_fall_ps
echo top_speed_ghz = $&top_ghz
echo idd_2ghz_ua = $&idd_ua
ac lin 1 1e9 1e9
let c_clk0 = abs(imag(i(vacclk))) / (2 * pi * 1e9) * 1e15
echo cin_clk_low_ff = $&c_clk0
alter vacclk dc = 1.2
ac lin 1 1e9 1e9
let c_clk1 = abs(imag(i(vacclk))) / (2 * pi * 1e9) * 1e15
echo cin_clk_high_ff = $&c_clk1
quit
.endc
.end
