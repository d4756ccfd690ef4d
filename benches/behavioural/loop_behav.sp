* loop_behav: behavioural closed loop that proves the loop deck, the d_cosim logic and the measurements.
*
* Not a circuit of the IP: behavioural stand-ins (B sources, ideal L and C, XSPICE gates) live in
* benches/behavioural/ only. What is behavioural here:
*   tank      ideal differential LC at 2.000 GHz (L = 1 nH, C = 6.3326 pF), Q = 10 (Rp = 125.7 ohm),
*             with a negative-resistance B source (-I0 tanh(v/Vs)) so that it oscillates at ~0.6 V peak
*   varactor  B-source capacitance C(vtune) across the tank: +100 ppm of frequency per DAC LSB,
*             code 64 at 2.000 GHz, DAC code 0 the largest capacitance (lowest frequency)
*   DAC       ideal: vtune = vdd * code / 127 from the seven bits (dac_bridge outputs)
*   injection conductance ginj across the tank while the injection pulse is high (B source),
*             gated by inj_en from the logic
*   pulse     inj = ref AND NOT ref delayed 100 ps (XSPICE gates, 10 ps delays): about 100 ps, once
*             per 8 ns reference cycle
*   divider   comparator (adc_bridge on the tank's differential voltage) and d_fdiv by 16; its
*             initial count (i_count = 13) puts div's rising edge about 380 ps after the reference
*             edge in lock, beside refd (a divider counts from an arbitrary tank cycle: the deck must
*             set its phase, here by i_count, in the transistor deck by .ic on the divider's nodes)
*   detector  d_dff samples div at refd (ref delayed by tbb + 20 ps of bridge and buffer delay):
*             bb = 1 when div is already high, i.e. divided output early, oscillator fast.
*             tbb = 357 ps puts the threshold at the locked phase of code 64 (zero frequency offset),
*             found with +hold=1 (open loop) at codes 64 and 66: tank crossing delay 358.0 ps at 64,
*             354.8 ps at 66 (1.6 ps per LSB with ginj = 40 mS), then trimmed by the closed-loop
*             runs (360 ps centred the code at 62; the XSPICE bridges quantise events to the 2.5 ps
*             time step)
*   logic     benches/cosim/loop_logic.sv (rtl/drift_track.sv) through d_cosim (Icarus, ivlng);
*             build first: bash benches/cosim/build.sh
*   reference 125 MHz PULSE with 20 ps edges through 100 ohm into 10 fF
*
* The run starts from dac_init (+200 ppm at 66; edit sim_args for other presets) and a tank voltage
* preset; it writes the reference,
* the tank's differential voltage and the DAC code to build/behavioural/loop_behav.raw.
* benches/behavioural/phase.py turns that into the delay from each reference edge to the next rising
* zero crossing of the tank, and the code, per reference cycle.
*
* Run from the project root:
*   bash benches/cosim/build.sh && ngspice -b benches/behavioural/loop_behav.sp
*   python3 benches/behavioural/phase.py
* Measured (K = 4, 1.2 us, 2.5 ps steps, about 25 s of wall time per simulated us): the code moves
* 66 -> 64 in 16 reference cycles and then dithers 63/64; the tank's crossing delay goes from
* 355.0 ps (+200 ppm, early) to a last-16-cycle mean of 358.4 ps, 1.6 ps peak-to-peak; from 62
* (-200 ppm) the same limit cycle, mean 358.3 ps. Injection lock held throughout (no cycle slip).

.param vdd=1.2
.param pi_=3.141592653589793 f0=2e9 ltank=1n ctank={1/(4*pi_*pi_*f0*f0*ltank)} rptank={10*2*pi_*f0*ltank}
.param cvmid=0.5p kppm=100e-6 dclsb={2*kppm*ctank}
.param i0=4m vs=0.05 ginj=40m
.param tbb=357p

* --- reference: ideal source through a resistor (real edges)
vrefs refs 0 PULSE(0 {vdd} 1n 20p 20p {4n-20p} 8n)
rref refs ref 100
cref ref 0 10f

* --- tank: ideal L, C and loss; common mode held by the loss resistors to ground
l1 outp outn {ltank}
c1 outp outn {ctank-cvmid}
rp1 outp 0 {rptank/2}
rp2 outn 0 {rptank/2}
bneg outp outn I = -{i0}*tanh(V(outp,outn)/{vs})
* varactor: C(vtune) = cvmid - dclsb * (code - 64), code = vtune*127/vdd
bvar outp outn I = ({cvmid} - {dclsb}*(V(vtune)*127/{vdd} - 64)) * ddt(V(outp,outn))
* injection switch: a conductance while inj (and inj_en) are high
binj outp outn I = {ginj} * V(ainj)/{vdd} * V(aien)/{vdd} * V(outp,outn)

* --- bridges: 10 ps delays, thresholds at vdd/2
.model abr adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model acmp adc_bridge(in_low=-1m in_high=1m rise_delay=10p fall_delay=10p)
.model dbr dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=20p t_fall=20p)
aref [ref] [dref] abr
acmp [%vd(outp outn)] [dtank] acmp

* --- injection pulse: ref AND NOT (ref delayed by 100 ps)
.model dly100 d_buffer(rise_delay=100p fall_delay=100p input_load=1f)
.model inv10 d_inverter(rise_delay=10p fall_delay=10p input_load=1f)
.model and10 d_and(rise_delay=10p fall_delay=10p input_load=1f)
adly dref drefd100 dly100
ainv drefd100 nrefd100 inv10
aand [dref nrefd100] dinj and10
ainjb [dinj] [ainj] dbr

* --- divider by 16 of the tank's rising zero crossings
.model div16 d_fdiv(div_factor=16 high_cycles=8 i_count=13 rise_delay=10p fall_delay=10p)
adiv dtank ddiv div16

* --- bang-bang detector: div sampled at refd = ref delayed by tbb (plus 10 ps)
.model dtbb d_buffer(rise_delay={tbb+10p} fall_delay={tbb+10p} input_load=1f)
.model dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=10p fall_delay=10p)
abbd dref drefbb dtbb
abb ddiv drefbb null null dbb dbbn dff
adbg [dbb ddiv dtank] [abb adiv atank] dbr

* --- reset: low for the first 40 ns
vrst rst 0 PWL(0 0 40n 0 40.02n {vdd})
arst [rst] [drst] abr

* --- logic through d_cosim (Icarus): inputs {clk, bb, rst_n}, outputs {dac[6:0], bank[5:0], inj_en}
.model logic d_cosim simulation="ivlng"
+ sim_args=["build/cosim/loop_logic.vvp" "+bank=32" "+dac_init=66" "+inj_en=1"]
alogic [dref dbb drst] [d6 d5 d4 d3 d2 d1 d0 b5 b4 b3 b2 b1 b0 ien] logic
adacb [d6 d5 d4 d3 d2 d1 d0 ien] [a6 a5 a4 a3 a2 a1 a0 aien] dbr
bdac vtune 0 V = {vdd}/127 * (64*V(a6)+32*V(a5)+16*V(a4)+8*V(a3)+4*V(a2)+2*V(a1)+V(a0))/{vdd}

.param tstop=1.2u
.ic v(outp)=0.3 v(outn)=-0.3
.tran 2.5p {tstop} 0 2.5p uic
.options method=trap
.control
set num_threads=1
save v(ref) v(outp) v(outn) v(vtune) v(abb) v(adiv) v(ainj)
run
let vd = v(outp) - v(outn)
let code = v(vtune)*127/1.2
shell mkdir -p build/behavioural
write build/behavioural/loop_behav.raw v(ref) vd code v(abb) v(adiv) v(ainj)
.endc
.end
