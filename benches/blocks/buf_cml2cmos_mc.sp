* buf_cml2cmos block bench with mismatch (one sample a run): the tank's 2 GHz differential swing into the 0.5 pF clock load.
* Run from the project root:
*   SPICE_USERINIT_DIR=build/spiceinit PDK=ihp-sg13g2 ngspice -b benches/blocks/buf_cml2cmos_mc.sp
* Source: a stand-in for the tank (its cells are not used here): two antiphase sines of amplitude amp a
* side around the common mode vcm (vdd, the coil's centre tap), each through about 100 ohm of rppd
* (w=2u l=0.66u: 0.33 sq of about 260 ohm/sq plus the heads). The sines come from one behavioural
* source a side, vcm +- env*sin(2 pi fin t), so that the same source can step its amplitude: env is amp
* (kick=0) or, with kick=1, the pattern the injection pulse gives the tank once a reference cycle
* (the loop's figures at typical: 1.86 V peak-to-peak differential in the pulse's cycle, 2.05 V after
* it, relaxing to 1.58 V over ten cycles): a side 0.395 V rising to 0.5125 V over the first 500 ps of
* each 8 ns, then back towards 0.395 V with a 1.5 ns time constant, repeated.
* Load: 0.5 pF of cap_cmim (18.26 um square at about 1.5 fF/um2) from out to vss, and a div2-like
* input, a 1u/2u inverter (about 5 fF), on its own supply vddl so that power_mw is the buffer's own
* (the 0.5 pF load's CV^2f included).
* Prints, for each amplitude amp = 0.2, 0.4, 0.6 V a side (suffix _a2, _a4, _a6): duty_pct (high
* time over period of out at vdd/2, summed over the 20 cycles from the 20th rising edge, about 10 ns
* after start, to the 40th) and delay_rise_ps (from the rising crossing of v(inp)-v(inn) at the pins
* to the next rising crossing of out at vdd/2); then delay_span_ps (largest less smallest
* delay_rise_ps over the three amplitudes). A measurement that fails ends the run with exit code 1.
* The typical corner with the kit's mismatch sections (MOS, resistors, capacitors); the other corners:
* mos_ss_mismatch, res_wcs_mismatch, cap_wcs_mismatch, .temp 100, vdd=1.14 (slow) and
* mos_ff_mismatch, res_bcs_mismatch, cap_bcs_mismatch, .temp 0, vdd=1.26 (fast).
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.temp 27
.param vdd=1.2
* one fixed-seed mismatch sample a run: seeds 1 to 30 were run at each corner
.option seed=1
.include "circuits/buf_cml2cmos.sp"
.param amp=0.4
.param fin=2e9
.param kick=0
.param dvcm=0
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
* the injection's amplitude pattern, a side, repeated every reference cycle (8 ns)
Venv envk 0 pwl(0.000n 0.39500 0.500n 0.51250 0.750n 0.49446 1.000n 0.47919 1.250n 0.46627 1.500n 0.45533 1.750n 0.44607 2.000n 0.43823 2.250n 0.43159 2.500n 0.42597 2.750n 0.42122 3.000n 0.41719 3.250n 0.41379 3.500n 0.41090 3.750n 0.40846 4.000n 0.40639 4.250n 0.40464 4.500n 0.40316 4.750n 0.40191 5.000n 0.40085 5.250n 0.39995 5.500n 0.39919 5.750n 0.39855 6.000n 0.39800 6.250n 0.39754 6.500n 0.39715 6.750n 0.39682 7.000n 0.39654 7.250n 0.39631 7.500n 0.39610 7.750n 0.39594 8.000n 0.39579) r=0
* tank stand-in: antiphase sines around vcm = vdd + dvcm, 100 ohm rppd each side
Bsp bsp 0 V = {vdd+dvcm} + ({kick}*v(envk) + (1-{kick})*{amp})*sin(2*pi*{fin}*time)
Bsn bsn 0 V = {vdd+dvcm} - ({kick}*v(envk) + (1-{kick})*{amp})*sin(2*pi*{fin}*time)
Vip bsp sp dc 0
Vin bsn sn dc 0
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
let dmax = -1
let dmin = 1e9
foreach a 0.2 0.4 0.6
  alterparam amp=$a
  alterparam kick=0
  alterparam dvcm=0
  reset
  tran 1p 25n 0 2.5p
  let vsup = v(vdd)[0]
  let vth = vsup/2
  let vh = 0.8*vsup
  let vl = 0.2*vsup
  let t0 = -1
  let t1 = -1
  meas tran t0 when v(out)=$&vth rise=20
  meas tran t1 when v(out)=$&vth rise=40
  if t0 < 0 or t1 <= t0
    echo "buf_cml2cmos bench: out does not toggle at amp $a"
    quit 1
  end
  let hsum = 0
  let k = 20
  while k < 40
    let tr = -1
    let tf = -1
    meas tran tr when v(out)=$&vth rise=$&k
    meas tran tf when v(out)=$&vth fall=1 td=$&tr
    if tr < 0 or tf <= tr
      echo "buf_cml2cmos bench: edge $&k not found at amp $a"
      quit 1
    end
    let hsum = hsum + tf - tr
    let k = k + 1
  end
  let duty_pct = 100*hsum/(t1-t0)
  let vdif = v(inp)-v(inn)
  let tx = -1
  let txo = -1
  let txf = -1
  let txfo = -1
  meas tran tx when vdif=0 rise=30
  meas tran txo when v(out)=$&vth rise=1 td=$&tx
  meas tran txf when vdif=0 fall=30
  meas tran txfo when v(out)=$&vth fall=1 td=$&txf
  if tx < 0 or txo <= tx or txf < 0 or txfo <= txf
    echo "buf_cml2cmos bench: delay not measured at amp $a"
    quit 1
  end
  let delay_rise_ps = (txo-tx)*1e12
  let delay_fall_ps = (txfo-txf)*1e12
  if delay_rise_ps > dmax
    let dmax = delay_rise_ps
  end
  if delay_rise_ps < dmin
    let dmin = delay_rise_ps
  end
  echo "duty_pct_a$a = $&duty_pct"
  echo "delay_rise_ps_a$a = $&delay_rise_ps"
end
let delay_span_ps = dmax - dmin
echo "delay_span_ps = $&delay_span_ps"
.endc
.end
