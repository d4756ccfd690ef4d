* buf_cml2cmos block bench: the tank's 2 GHz differential swing into the 0.5 pF clock load.
* Run from the project root:
*   SPICE_USERINIT_DIR=build/spiceinit PDK=ihp-sg13g2 ngspice -b benches/blocks/buf_cml2cmos.sp
* Source: a stand-in for the tank (its cells are not used here): two sines at the tank's common mode
* (vdd, the coil's centre tap), amplitude amp each side in antiphase, each through about 100 ohm of
* rppd (w=2u l=0.66u: 0.33 sq of about 260 ohm/sq plus the heads, about 103 ohm).
* Load: 0.5 pF of cap_cmim (18.26 um square at about 1.5 fF/um2) from out to vss, and a div2-like
* input, a 1u/2u inverter (about 5 fF), on its own supply vddl so that power_mw is the buffer's own
* (the 0.5 pF load's CV^2f included).
* Corner: change the first .include to benches/corners/slow.spice or fast.spice; amplitude: .param
* amp (0.2 to 0.6 V). Mismatch: benches/blocks/buf_cml2cmos_mc.sp.
* Prints: duty_pct (high time over period of out at vdd/2, summed over the 20 cycles from the 20th
* rising edge, about 10 ns after start, to the 40th), trise_ps and tfall_ps (20-80 %), delay_rise_ps
* and delay_fall_ps (from the crossing of v(inp)-v(inn) at the pins to the next crossing of out at
* vdd/2, same sense), power_mw (mean vdd power over the 20 cycles) and cin_ff (the capacitive part of
* the inp pin's admittance at the 2 GHz fundamental, from the pin current and voltage over the 20
* cycles: large-signal, at the run's amplitude).
.include "benches/corners/typical.spice"
.include "circuits/buf_cml2cmos.sp"
.param amp=0.4
.param fin=2e9
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
* tank stand-in: sine sources at vdd common mode, 100 ohm rppd each side
Vsp sp 0 dc {vdd} sin({vdd} {amp} {fin} 0 0 0)
Vsn sn 0 dc {vdd} sin({vdd} {-amp} {fin} 0 0 0)
XRsp sp inp 0 rppd w=2u l=0.66u
XRsn sn inn 0 rppd w=2u l=0.66u
Xdut inp inn out vdd 0 buf_cml2cmos
* load: 0.5 pF distribution (cap_cmim) and a div2-like inverter input on its own supply
XCl out 0 cap_cmim w=18.26u l=18.26u
XNl ol out 0 0 sg13_lv_nmos w=1u l=0.13u
XPl ol out vddl vddl sg13_lv_pmos w=2u l=0.13u ng=2
.control
set num_threads=1
option method=trap
tran 1p 25n 0 2.5p
let vsup = v(vdd)[0]
let vth = vsup/2
let vh = 0.8*vsup
let vl = 0.2*vsup
meas tran t0 when v(out)=$&vth rise=20
meas tran t1 when v(out)=$&vth rise=40
let hsum = 0
let k = 20
while k < 40
  meas tran tr when v(out)=$&vth rise=$&k
  meas tran tf when v(out)=$&vth fall=1 td=$&tr
  let hsum = hsum + tf - tr
  let k = k + 1
end
let duty_pct = 100*hsum/(t1-t0)
let te = t0 + 100p
meas tran trise trig v(out) val=$&vl rise=1 td=$&te targ v(out) val=$&vh rise=1 td=$&te
meas tran tfall trig v(out) val=$&vh fall=1 td=$&te targ v(out) val=$&vl fall=1 td=$&te
let vdif = v(inp)-v(inn)
meas tran tx when vdif=0 rise=30
meas tran txo when v(out)=$&vth rise=1 td=$&tx
meas tran txf when vdif=0 fall=30
meas tran txfo when v(out)=$&vth fall=1 td=$&txf
let delay_rise_ps = (txo-tx)*1e12
let delay_fall_ps = (txfo-txf)*1e12
let trise_ps = trise*1e12
let tfall_ps = tfall*1e12
meas tran iavg avg i(Vdd) from=$&t0 to=$&t1
let power_mw = -iavg*vsup*1e3
* input capacitance: fundamental of the inp pin current over the same 20 cycles
let wt = 2*pi*2e9*time
let vpc = (v(inp)-vsup)*cos(wt)
let vps = (v(inp)-vsup)*sin(wt)
let ipc = -i(Vsp)*cos(wt)
let ips = -i(Vsp)*sin(wt)
meas tran vc integ vpc from=$&t0 to=$&t1
meas tran vs integ vps from=$&t0 to=$&t1
meas tran ic integ ipc from=$&t0 to=$&t1
meas tran is integ ips from=$&t0 to=$&t1
* Y = I/V with phasors X = xc - j*xs; Im(Y) = (vc*(-is) - (-vs)*ic)/(vc^2+vs^2)
let cin_ff = 1e15*(vs*ic - vc*is)/(vc*vc+vs*vs)/(2*pi*2e9)
print duty_pct trise_ps tfall_ps delay_rise_ps delay_fall_ps power_mw cin_ff
.endc
.end
