* onilck buffer: the free-running oscillator drives buf_cml2cmos into 0.5 pF; duty_pct of clk_out
*
* Topology: the tank as the loop has it (circuits/osc.sp: coil, osc_core, bank_inj, varactor), its
* tail biased from bias_beta's vbn, the varactor from dac_r2r (its bits from DC sources through the
* DAC's own input inverters), the injection off (bank_inj's inj held low by a kit inverter, as in
* onilck.tank's decks; the specification allows it off or on). The tank's loads as in the loop:
* buf_cml2cmos on outp/outn, its out (clk_out) into 0.5 pF of cap_cmim and div2_tspc's clock input
* (the divider running, rstb at vdd). signoff supplies the models, the mismatch seed and the cells.
*
* Codes: the corner is told by {vdd} (1.2 typical, 1.14 slow, 1.26 fast), and each corner runs at
* the bank and DAC codes where the model's calibration lands on the schematic bank (model bench,
* sign-off run of 6821533: bank 36 DAC 113.7, bank 31 DAC 105.6, bank 40 DAC 100.6), the DAC code
* rounded to the nearest integer. When the drawn bank replaces the schematic one, the table takes
* the new landings, and the frequency is checked again by the reference run below.
*
*   corner   vdd    bank  dac   f (GHz), 1 ps reference, seeds 1 / 2
*   typical  1.20   36    114   1.99892 / 2.0016
*   slow     1.14   31    106   1.99865 / 2.00105
*   fast     1.26   40    101   1.99645 / 1.99945
*   (`signoff sim signoff/onilck.toml buffer --corner C --samples 2 -j 2 --at tstep=1p --at
*   tstop=31n --at nset=20 --at ncyc=40` on baf0263, schematic; notes/buffer-bench-step.md)
*
* Figures: duty_pct, the high time over the period of clk_out at vdd/2, summed over 20 whole cycles
* from rising edge nset (3, at slow 10: notes/buffer-bench-start.md), and f_ghz, 20 over the same
* window. f_ghz at the bench's 20 ps steps reads 0.4 to 0.6 % below the 1 ps figures above (trap's
* phase error): it shows a wrong code table, not the tank's frequency. A missing or out-of-order
* edge, or a cycle more than 10 % off the window's mean period, prints neither figure and ends
* the run with exit code 1 (the run is void).
* Step: 20 ps, reltol 3e-3. Against the 1 ps reference (notes/buffer-bench-step.md): -0.046 to
* +0.016 points at seeds 1 and 2 at every corner; at the worst samples -0.115 (typical 23, whose
* cycles still climb from the presets through the window), -0.075 (slow 23), +0.008 (fast 12).
*
* Measured (schematic, estimated wire loads; `signoff sim signoff/onilck.toml buffer --corner C -j 2`
* at typical, slow and fast on 7c6ad0a, 30 fixed-seed mismatch samples each):
*   typical  49.090 to 50.540 %, mean 49.972, sd 0.319; worst sample 23 (49.090)
*   slow     48.754 to 50.255 %, mean 49.623, sd 0.330; worst sample 23 (48.754)
*   fast     49.415 to 50.614 %, mean 50.034, sd 0.254; worst sample 12 (50.614)
* Cost: 539 core-seconds for the 90 runs under /usr/bin/time (typical 178.7, slow 192.8, fast
* 167.5), about 6.0 s a run, most of it the devices' load at 20 ps over the 20 cycles.
.include "circuits/osc.sp"
.param cs = {vdd < 1.17 ? 1 : (vdd > 1.23 ? 2 : 0)}
.param bank = {cs == 1 ? 31 : (cs == 2 ? 40 : 36)}
.param dac = {cs == 1 ? 106 : (cs == 2 ? 101 : 114)}
* Start: the tank's nodes kick above and below vdd while the operating point is found (so that the
* coil holds the current of the steady amplitude and the tank starts near a falling zero crossing,
* as onilck.tank's decks start), and the buffer's nodes, osc_core's tail and vtune held at the
* values they pass through at that same point of the steady cycle, so that the AC-coupled stages'
* capacitors start with their steady charge (from the operating point alone every stage sits at its
* trip point, and the duty read 52.8 % in the second cycle and came within 0.05 points of its
* settled figure only after some 8 ns). The values (V): the mean over the last 10 ns of two 30 ns
* runs (seeds 1 and 2, 2 ps steps, a plain start) of each node at the instants the tank's
* difference falls through 2*kick (notes/buffer-bench-start.md); each line gives slow, then fast,
* then typical.
.param kick = {cs == 1 ? 0.037 : (cs == 2 ? 0.043 : 0.038)}
.param ic_tail = {cs == 1 ? 0.6001 : (cs == 2 ? 0.7424 : 0.6695)}
.param ic_vtune = {cs == 1 ? 0.9397 : (cs == 2 ? 0.9813 : 1.0655)}
.param ic_op1 = {cs == 1 ? 1.1004 : (cs == 2 ? 1.2021 : 1.1491)}
.param ic_on1 = {cs == 1 ? 0.9489 : (cs == 2 ? 0.9884 : 0.9704)}
.param ic_op2 = {cs == 1 ? 1.0448 : (cs == 2 ? 1.1531 : 1.1007)}
.param ic_on2 = {cs == 1 ? 0.7120 : (cs == 2 ? 0.6335 : 0.6728)}
.param ic_a3 = {cs == 1 ? 0.7070 : (cs == 2 ? 0.8065 : 0.7588)}
.param ic_b = {cs == 1 ? 0.2554 : (cs == 2 ? 0.0515 : 0.0772)}
.param ic_a4 = {cs == 1 ? 0.2978 : (cs == 2 ? 0.1857 : 0.1733)}
.param ic_c = {cs == 1 ? 0.9605 : (cs == 2 ? 1.2441 : 1.1723)}
.param ic_a5 = {cs == 1 ? 0.9112 : (cs == 2 ? 1.0778 : 1.0466)}
.param ic_d = {cs == 1 ? 0.6647 : (cs == 2 ? 0.0066 : 0.0678)}
.param ic_clk = {cs == 1 ? -0.0160 : (cs == 2 ? 1.2560 : 0.6906)}
* The window and the step (a reference run sets them with --at): 20 cycles from rising edge nset,
* the run long enough for edge nset + 20 with about 0.3 ns to spare.
.param tstep = 20p
.param tstop = {cs == 1 ? 15.0e-9 : 11.9e-9}
.param nset = {cs == 1 ? 10 : 3}
.param ncyc = 20
.option method=trap reltol=3e-3 noopiter gminsteps=0
Vdd vdd 0 {vdd}
Xbias vbn vbp vdd 0 bias_beta
Xdac d6 d5 d4 d3 d2 d1 d0 vtune vdd 0 dac_r2r
Vd6 d6 0 {vdd*(floor(dac/64) - 2*floor(dac/128))}
Vd5 d5 0 {vdd*(floor(dac/32) - 2*floor(dac/64))}
Vd4 d4 0 {vdd*(floor(dac/16) - 2*floor(dac/32))}
Vd3 d3 0 {vdd*(floor(dac/8) - 2*floor(dac/16))}
Vd2 d2 0 {vdd*(floor(dac/4) - 2*floor(dac/8))}
Vd1 d1 0 {vdd*(floor(dac/2) - 2*floor(dac/4))}
Vd0 d0 0 {vdd*(dac - 2*floor(dac/2))}
Vb5 bk5 0 {vdd*(floor(bank/32) - 2*floor(bank/64))}
Vb4 bk4 0 {vdd*(floor(bank/16) - 2*floor(bank/32))}
Vb3 bk3 0 {vdd*(floor(bank/8) - 2*floor(bank/16))}
Vb2 bk2 0 {vdd*(floor(bank/4) - 2*floor(bank/8))}
Vb1 bk1 0 {vdd*(floor(bank/2) - 2*floor(bank/4))}
Vb0 bk0 0 {vdd*(bank - 2*floor(bank/2))}
Xosc outp outn bk5 bk4 bk3 bk2 bk1 bk0 inj vtune vbn vdd 0 osc
XIp inj vdd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XIn inj vdd 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
Xbuf outp outn clk_out vdd 0 buf_cml2cmos
Xload clk_out 0 cap_cmim w=18.25u l=18.25u
Xd2 clk_out vdd q2 q2b vdd 0 div2_tspc
* the window's settings, read in .control
Vpset pset 0 {nset}
Vpcyc pcyc 0 {ncyc}
.ic v(outp)={vdd+kick} v(outn)={vdd-kick} v(xosc.xcore.tail)={ic_tail} v(vtune)={ic_vtune}
+ v(xbuf.op1)={ic_op1} v(xbuf.on1)={ic_on1} v(xbuf.op2)={ic_op2} v(xbuf.on2)={ic_on2}
+ v(xbuf.a3)={ic_a3} v(xbuf.b)={ic_b} v(xbuf.a4)={ic_a4} v(xbuf.c)={ic_c} v(xbuf.a5)={ic_a5}
+ v(xbuf.d)={ic_d} v(clk_out)={ic_clk}
.tran {tstep} {tstop} 0 {tstep}
.control
set num_threads=1
run
let vth = v(vdd)[0] / 2
let k0 = v(pset)[0]
let nc = v(pcyc)[0]
let ok = 1
let t0 = -1
meas tran t0 when v(clk_out)=$&vth rise=$&k0
if t0 < 0
  let ok = 0
end
let tr = t0
let hsum = 0
let pmin = 1
let pmax = 0
let k = k0
while k < k0 + nc
  if ok
    let tf = -1
    let tn = -1
    meas tran tf when v(clk_out)=$&vth fall=1 td=$&tr
    let kn = k + 1
    meas tran tn when v(clk_out)=$&vth rise=$&kn
    if tf <= tr or tn <= tf
      let ok = 0
    else
      let hsum = hsum + tf - tr
      let per = tn - tr
      if per < pmin
        let pmin = per
      end
      if per > pmax
        let pmax = per
      end
      let dk = 100 * (tf - tr) / per
      echo cycle $&k duty $&dk
      let tr = tn
    end
  end
  let k = k + 1
end
if ok
  let span = tr - t0
  let duty_pct = 100 * hsum / span
  let f_ghz = nc / span / 1e9
  if pmax > 1.1 * span / nc or pmin < 0.9 * span / nc
    let ok = 0
  end
end
if ok
  echo duty_pct = $&duty_pct
  echo f_ghz = $&f_ghz
else
  echo buffer: clk_out has no clean window of $&nc cycles from rising edge $&k0
  quit 1
end
quit
.endc
.end
