* smoke_frac: the fraction preset through d_cosim. Like smoke.sp (its clock, div, reset and bridges), with
* +dac=66 +dac_frac=128 (half an LSB: onilck_ctrl's DAC_FRAC register, taken by track_start) and the
* slowest gears (+gain_med=127 +gain_slow=127: 1/256 LSB each 128 net decisions), bb high throughout.
* The sigma-delta then dithers the DAC between 66 and 67 with a mean of 66.5 over any 16 clocks (the
* code moves by at most 1/256 LSB before 1 us). Expected (tests/test_rtl_cosim.py): code_avg = 66.5
* over 16 clocks from 100 ns; 66.0 if the fraction were not taken.
* Run from the project root after `bash benches/cosim/build.sh`: ngspice -b benches/cosim/smoke_frac.sp
vclk clk 0 PULSE(0 1.2 1n 20p 20p 3.98n 8n)
vdiv div 0 PULSE(0 1.2 2.3n 20p 20p 3.98n 8n)
vbb bb 0 DC 1.2
vrst rst 0 PWL(0 0 1p 0 2p 1.2 50p 1.2 60p 0 100p 0 110p 1.2)
.model abr adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
.model dbr dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=20p t_fall=20p input_load=1f)
aadc [clk div bb rst] [dclk ddiv dbb drst] abr
.model logic d_cosim simulation="ivlng" delay=200p
+ sim_args=["build/cosim/loop_logic.vvp" "+bank=33" "+dac=66" "+dac_frac=128" "+ztrim=20" "+gain_med=127" "+gain_slow=127"]
alog [dclk ddiv dbb drst] [d6 d5 d4 d3 d2 d1 d0 b5 b4 b3 b2 b1 b0 z4 z3 z2 z1 z0 ien kic hol drs pol] logic
adac [d6 d5 d4 d3 d2 d1 d0 b5 b4 b3 b2 b1 b0 z4 z3 z2 z1 z0 ien kic hol drs pol]
+ [a6 a5 a4 a3 a2 a1 a0 ab5 ab4 ab3 ab2 ab1 ab0 az4 az3 az2 az1 az0 aien akic ahol adrs apol] dbr
.control
set num_threads=1
tran 100p 300n
let code = (64*v(a6)+32*v(a5)+16*v(a4)+8*v(a3)+4*v(a2)+2*v(a1)+v(a0))/1.2
meas tran code_avg avg code from=100n to=228n
meas tran code_3n find code at=3n
.endc
.end
