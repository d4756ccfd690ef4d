* smoke: d_cosim plumbing check of build/cosim/loop_logic.vvp (onilck_ctrl in Icarus through
* ngspice's ivlng), with the loop deck's reset (high from 1 ps, low at 50 ps, high at 110 ps) and its
* output delay (200 ps). A 125 MHz clock from 1 ns, div at 125 MHz 1.3 ns after it, bb high until
* 600 ns then low; presets by plusargs bank=33, dac=66, ztrim=20, pol=1. Prints the codes at fixed times as
* `name = value`. Expected (tests/test_rtl_cosim.py): before the first edge (0.5 ns) the wrapper's
* presets, bank 33, DAC 66, pol 1, inj_en and div_rst high; div_rst still high at 1.1 ns and low at 1.5 ns
* (the first edge, 1 ns, plus the delay), with bank 33 and DAC 66 held; at 3 ns bank 33, DAC 66, ztrim
* 20, pol 1 (the POL register's value bit, taken by track_start), inj_en high, div_rst low; pol 1
* still at 1200 ns (nothing in drift tracking flips it). Tracking starts in GAIN_MED (0x24: 1/16 LSB each 4 net decisions):
* the 64th decision bb = 1 (the edge at 513 ns) makes the code 65 exactly (dac = 65 at 530 ns); after
* bb falls the code climbs back and is 66 exactly at the edge of 1185 ns (dac = 66 at 1200 ns).
* Run from the project root after `bash benches/cosim/build.sh`: ngspice -b benches/cosim/smoke.sp
vclk clk 0 PULSE(0 1.2 1n 20p 20p 3.98n 8n)
vdiv div 0 PULSE(0 1.2 2.3n 20p 20p 3.98n 8n)
vbb bb 0 PWL(0 1.2 600n 1.2 600.02n 0)
vrst rst 0 PWL(0 0 1p 0 2p 1.2 50p 1.2 60p 0 100p 0 110p 1.2)
.model abr adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
.model dbr dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=20p t_fall=20p input_load=1f)
aadc [clk div bb rst] [dclk ddiv dbb drst] abr
.model logic d_cosim simulation="ivlng" delay=200p
+ sim_args=["build/cosim/loop_logic.vvp" "+bank=33" "+dac=66" "+dac_frac=0" "+ztrim=20" "+pol=1"]
alog [dclk ddiv dbb drst] [d6 d5 d4 d3 d2 d1 d0 b5 b4 b3 b2 b1 b0 z4 z3 z2 z1 z0 ien kic hol drs pol] logic
adac [d6 d5 d4 d3 d2 d1 d0 b5 b4 b3 b2 b1 b0 z4 z3 z2 z1 z0 ien kic hol drs pol]
+ [a6 a5 a4 a3 a2 a1 a0 ab5 ab4 ab3 ab2 ab1 ab0 az4 az3 az2 az1 az0 aien akic ahol adrs apol] dbr
.control
set num_threads=1
tran 100p 1210n
let code = (64*v(a6)+32*v(a5)+16*v(a4)+8*v(a3)+4*v(a2)+2*v(a1)+v(a0))/1.2
let bank = (32*v(ab5)+16*v(ab4)+8*v(ab3)+4*v(ab2)+2*v(ab1)+v(ab0))/1.2
let ztrim = (16*v(az4)+8*v(az3)+4*v(az2)+2*v(az1)+v(az0))/1.2
meas tran code_0n5 find code at=0.5n
meas tran bank_0n5 find bank at=0.5n
meas tran inj_en_0n5 find v(aien) at=0.5n
meas tran div_rst_0n5 find v(adrs) at=0.5n
meas tran pol_0n5 find v(apol) at=0.5n
meas tran inj_en_1n1 find v(aien) at=1.1n
meas tran div_rst_1n1 find v(adrs) at=1.1n
meas tran div_rst_1n5 find v(adrs) at=1.5n
meas tran code_1n5 find code at=1.5n
meas tran bank_1n5 find bank at=1.5n
meas tran inj_en_1n5 find v(aien) at=1.5n
meas tran code_3n find code at=3n
meas tran bank_3n find bank at=3n
meas tran ztrim_3n find ztrim at=3n
meas tran inj_en_3n find v(aien) at=3n
meas tran div_rst_3n find v(adrs) at=3n
meas tran pol_3n find v(apol) at=3n
meas tran code_30n find code at=30n
meas tran code_530n find code at=530n
meas tran code_1200n find code at=1200n
meas tran bank_1200n find bank at=1200n
meas tran inj_en_1200n find v(aien) at=1200n
meas tran pol_1200n find v(apol) at=1200n
.endc
.end
