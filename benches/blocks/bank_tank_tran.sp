* bank_tank_tran: one free-running tank as the tuning decks load it, for the cost and the frequency
* of a short transient with bank_inj's schematic or its extracted netlist. circuits/osc.sp with
* dac_r2r and bias_beta of its own, the buffer buf_cml2cmos into 0.5 pF of cap_cmim and the
* divide-by-2's clock input div2_tspc as loads, inj held low by a kit inverter, bank 35 and DAC 98
* (where the loop runs at typical), as tank a of benches/blocks/bank_gate.sp. It starts with
* outp - outn = 50 mV at the operating point, and its frequency is taken over 24 whole cycles after
* 8 settling cycles between rising differential zero crossings, at 10 ps steps (trap).
* Prints (name = value): fghz (the free-running frequency), swing_v (single-ended peak over the last
* 40 % of the run).
* Run at typical as written (make bench-bank_tank_tran) with the schematic; for the extracted bank the
* include of circuits/bank_inj.sp is replaced by build/extracted/bank_inj.spice (Magic's, every
* finger a device) or build/layout/bank_inj_merged.spice (make extracted): notes/bank-inj-extracted-cost.md.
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
* the kick's tail gate held low
Vk kick 0 0
XIp inj vdd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XIn inj vdd 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
Xbuf outp outn clk vdd 0 buf_cml2cmos
Xl clk 0 cap_cmim w=18.25u l=18.25u
Xd2 clk 0 vdd q2 q2b vdd 0 div2_tspc
.ic v(outp)={vdd+0.025} v(outn)={vdd-0.025}
.options method=trap
.tran 10p 18n 0 10p
.meas tran t1 when v(outp)=v(outn) rise=8
.meas tran t2 when v(outp)=v(outn) rise=32
.meas tran fghz param='24/(t2-t1)/1e9'
.meas tran vmax max v(outp) from=10.8n to=18n
.meas tran vmin min v(outp) from=10.8n to=18n
.meas tran swing_v param='(vmax-vmin)/2'
.control
set num_threads=1
.endc
.end
