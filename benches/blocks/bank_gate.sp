* bank_gate: does the tank's free-running frequency depend on the output resistance of the logic
* that drives bank_inj's bank5..bank0? Two copies of the tank, each the tuning decks' set (circuits/
* osc.sp with dac_r2r and bias_beta of its own, the buffer buf_cml2cmos into 0.5 pF of cap_cmim and
* the divide-by-2's clock input div2_tspc as loads, inj held low by a kit inverter, as in
* onilck/tank.py), at bank 35, DAC 98 (where the loop runs at typical). Tank a takes its bank bits
* straight from DC sources (ideal); tank b takes them from the same sources through a kit rppd of
* w=1u l=2u each (about 500 ohm, the loop deck's stand-in for a standard cell's output resistance).
* The copies share only the ideal supply and ground, so they do not pull each other. Each starts
* with outp - outn = 50 mV at the operating point (a zero crossing with about its steady amplitude)
* and its frequency is taken over 24 whole cycles after 8 settling cycles, between rising
* differential zero crossings, at 10 ps steps (trap) as in the tuning decks.
* Prints (name = value): fghz_a (ideal bits), fghz_b (through 500 ohm), dfb_pct (100 (fb - fa) / fa),
* swing_a_v and swing_b_v (single-ended peak over the last 40 % of the run).
* Run at typical as written: make bench-bank_gate (build/blocks/bank_gate.log).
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
* the codes as DC sources (shared: a source holds its node whatever it drives)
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
* tank a: bank bits straight from the sources
Xba vbna vbpa vdd 0 bias_beta
Xda d6 d5 d4 d3 d2 d1 d0 vta vdd 0 dac_r2r
Xoa outpa outna bk5 bk4 bk3 bk2 bk1 bk0 inja kicka vta vbna vdd 0 osc
* the kick's tail gate held low
Vka kicka 0 0
XIpa inja vdd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XIna inja vdd 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
Xbufa outpa outna clka vdd 0 buf_cml2cmos
Xla clka 0 cap_cmim w=18.25u l=18.25u
Xd2a clka 0 vdd q2a q2ba vdd 0 div2_tspc
* tank b: bank bits through about 500 ohm of rppd each
XR5 bk5 rb5 0 rppd w=1u l=2u
XR4 bk4 rb4 0 rppd w=1u l=2u
XR3 bk3 rb3 0 rppd w=1u l=2u
XR2 bk2 rb2 0 rppd w=1u l=2u
XR1 bk1 rb1 0 rppd w=1u l=2u
XR0 bk0 rb0 0 rppd w=1u l=2u
Xbb vbnb vbpb vdd 0 bias_beta
Xdb d6 d5 d4 d3 d2 d1 d0 vtb vdd 0 dac_r2r
Xob outpb outnb rb5 rb4 rb3 rb2 rb1 rb0 injb kickb vtb vbnb vdd 0 osc
Vkb kickb 0 0
XIpb injb vdd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XInb injb vdd 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
Xbufb outpb outnb clkb vdd 0 buf_cml2cmos
Xlb clkb 0 cap_cmim w=18.25u l=18.25u
Xd2b clkb 0 vdd q2b q2bb vdd 0 div2_tspc
.ic v(outpa)={vdd+0.025} v(outna)={vdd-0.025} v(outpb)={vdd+0.025} v(outnb)={vdd-0.025}
.options method=trap
.tran 10p 18n 0 10p
.meas tran ta1 when v(outpa)=v(outna) rise=8
.meas tran ta2 when v(outpa)=v(outna) rise=32
.meas tran tb1 when v(outpb)=v(outnb) rise=8
.meas tran tb2 when v(outpb)=v(outnb) rise=32
.meas tran fghz_a param='24/(ta2-ta1)/1e9'
.meas tran fghz_b param='24/(tb2-tb1)/1e9'
.meas tran dfb_pct param='100*(fghz_b-fghz_a)/fghz_a'
.meas tran vmaxa max v(outpa) from=10.8n to=18n
.meas tran vmina min v(outpa) from=10.8n to=18n
.meas tran vmaxb max v(outpb) from=10.8n to=18n
.meas tran vminb min v(outpb) from=10.8n to=18n
.meas tran swing_a_v param='(vmaxa-vmina)/2'
.meas tran swing_b_v param='(vmaxb-vminb)/2'
.control
set num_threads=1
.endc
.end
