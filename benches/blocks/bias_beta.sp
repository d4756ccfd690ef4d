* bias_beta: block bench of the beta-multiplier reference.
* Loads: vbn drives osc_core's tail (a copy of its 300u/0.5u device, drain at 0.6 V, the tail node's
* level in the running tank) and a unit NMOS (5u/0.5u) whose drain current is the reference read-out;
* vbp drives a unit PMOS (10u/0.5u, ng=2) into 0.6 V.
* 1) DC: unit current at vdd 1.14, 1.20, 1.26 V (27 C) and at 0 and 100 C (1.2 V): i_ua_*,
*    tail_ma_27c; supply sensitivity line_pct (change 1.14 -> 1.26 V over the 1.2 V value).
* 2) Start-up: vdd ramps 0 -> vdd in 1 us through a kit resistor (rppd, about 50 ohm); i_start_ua is
*    the unit current at 5 us (the DC value when it starts; near 0 if it stays off).
.include benches/corners/typical.spice
.include circuits/bias_beta.sp
Vsup sup 0 dc {vdd} pwl(0 0 1u {vdd})
XRs sup vdd 0 rppd w=10u l=1.9u
Xb vbn vbp vdd 0 bias_beta
Vt tl 0 dc 0.6
XMt tl vbn 0 0 sg13_lv_nmos w=300u l=0.5u ng=30
Vu un 0 dc 0.6
XMu un vbn 0 0 sg13_lv_nmos w=5u l=0.5u
Vp upp 0 dc 0.6
XMp upp vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
.control
set num_threads=1
* every vector that outlives an analysis lives in the const plot, declared here
let i_ua_120 = 0
let tail_ma_27c = 0
let ip_ua_120 = 0
let i_ua_114 = 0
let i_ua_126 = 0
let line_pct = 0
let i_ua_0c = 0
let tail_ma_0c = 0
let i_ua_100c = 0
let tail_ma_100c = 0
let i_start_ua = 0
op
let const.i_ua_120 = -i(vu)*1e6
let const.tail_ma_27c = -i(vt)*1e3
let const.ip_ua_120 = i(vp)*1e6
alter vsup dc = 1.14
op
let const.i_ua_114 = -i(vu)*1e6
alter vsup dc = 1.26
op
let const.i_ua_126 = -i(vu)*1e6
alter vsup dc = 1.2
let const.line_pct = 100*(const.i_ua_126 - const.i_ua_114)/const.i_ua_120
option temp=0
op
let const.i_ua_0c = -i(vu)*1e6
let const.tail_ma_0c = -i(vt)*1e3
option temp=100
op
let const.i_ua_100c = -i(vu)*1e6
let const.tail_ma_100c = -i(vt)*1e3
option temp=27
print i_ua_120
print i_ua_114
print i_ua_126
print line_pct
print i_ua_0c
print i_ua_100c
print tail_ma_27c
print tail_ma_0c
print tail_ma_100c
print ip_ua_120
tran 1n 5u uic
meas tran i_start find i(vu) at=5u
let const.i_start_ua = -i_start*1e6
print i_start_ua
.endc
.end
