* RC low-pass driven by a PULSE source, ideal elements only: a test input for onilck/raw.py.
* tests/test_raw.py runs it in a temporary folder; it writes the transient (time, v(in), v(a),
* i(vdd)) and the AC response (frequency, v(a)) in binary and in ascii:
*   rc_tran_bin.raw rc_tran_asc.raw rc_ac_bin.raw rc_ac_asc.raw
* Known answers: tau = r1*c1 = 100 ps; v(in) rises through 0.6 V at 0.11, 1.11 and 2.11 ns;
* vdd feeds 1 kOhm only, so i(vdd) = -1.2 mA (the source delivers 1.44 mW);
* v(a)/v(in) in AC = 1/(1 + j*2*pi*f*100p).
vdd vdd 0 dc 1.2
vin in 0 dc 0 pulse(0 1.2 0.1n 20p 20p 0.48n 1n) ac 1
r1 in a 1k
c1 a 0 100f
r2 vdd 0 1k
.control
set num_threads=1
tran 5p 3n
set filetype=binary
write rc_tran_bin.raw v(in) v(a) i(vdd)
set filetype=ascii
write rc_tran_asc.raw v(in) v(a) i(vdd)
ac dec 4 1e6 1e11
set filetype=binary
write rc_ac_bin.raw v(a)
set filetype=ascii
write rc_ac_asc.raw v(a)
.endc
.end
