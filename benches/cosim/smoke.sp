* smoke: d_cosim plumbing check of build/cosim/loop_logic.vvp (Icarus through ngspice's ivlng).
* A 125 MHz clock, bb held high for 600 ns then low, reset released at 20 ns; presets by plusargs
* bank=33, dac_init=66. Prints the DAC code at fixed times and the bank and inj_en bits as
* `name = value`. Expected with K = 4, F = 4 (tests/test_rtl_cosim.py): code 66 from reset; while bb
* is high the code falls by 1/16 LSB every 4 clocks (dac dithers between two values), and 64
* decisions after reset the code is 65 exactly (dac = 65 at 560 ns); after bb falls the code climbs
* back and is 66 exactly at 1185 ns.
* Run from the project root after `bash benches/cosim/build.sh`: ngspice -b benches/cosim/smoke.sp
vclk clk 0 PULSE(0 1.2 1n 20p 20p 3.98n 8n)
vbb bb 0 PWL(0 1.2 600n 1.2 600.02n 0)
vrst rst 0 PWL(0 0 20n 0 20.02n 1.2)
.model abr adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
.model dbr dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=20p t_fall=20p input_load=1f)
aadc [clk bb rst] [dclk dbb drst] abr
.model logic d_cosim simulation="ivlng"
+ sim_args=["build/cosim/loop_logic.vvp" "+bank=33" "+dac_init=66"]
alog [dclk dbb drst] [d6 d5 d4 d3 d2 d1 d0 b5 b4 b3 b2 b1 b0 ien] logic
adac [d6 d5 d4 d3 d2 d1 d0 b5 b4 b3 b2 b1 b0 ien]
+ [a6 a5 a4 a3 a2 a1 a0 ab5 ab4 ab3 ab2 ab1 ab0 aien] dbr
.control
set num_threads=1
tran 100p 1200n
let code = (64*v(a6)+32*v(a5)+16*v(a4)+8*v(a3)+4*v(a2)+2*v(a1)+v(a0))/1.2
let bank = (32*v(ab5)+16*v(ab4)+8*v(ab3)+4*v(ab2)+2*v(ab1)+v(ab0))/1.2
meas tran code_15n find code at=15n
meas tran code_30n find code at=30n
meas tran code_560n find code at=560n
meas tran code_1185n find code at=1185n
meas tran bank_1200n find bank at=1200n
meas tran inj_en_1200n find v(aien) at=1200n
.endc
.end
