bank_dnl: the differential capacitance of bank_inj alone at every bank code (2.0 GHz AC)
* The figure of the locked row bank.dnl_lsb (signoff/bank_inj.limits.toml): C(k), the capacitance
* between outp and outn at bank code k = 0..63, with inj low and outp, outn biased at vdd as in the
* tank (the coil's centre tap holds their common mode there). Vp and Vn drive the two nodes with a
* differential AC voltage of 1 V (+0.5 and -0.5 V): the differential current is (ip - in) / 2 into
* the cell, so C(k) = Im(Id) / (2 pi f). The bank bits come from sources set to 0 or to Vdd's value
* by alter in one ngspice run (no reset, so the netlist and models are read once): 64 operating
* points and AC points. Each code prints a line "code K cdiff_ff C" in femtofarads, from which
* benches/bank_dnl.py computes dnl_lsb.
.include circuits/bank_inj.sp
.param vdd=1.2
Vdd vdd 0 {vdd}
Vp outp 0 dc {vdd} ac 0.5
Vn outn 0 dc {vdd} ac 0.5 180
Vinj inj 0 0
Vb0 bank0 0 0
Vb1 bank1 0 0
Vb2 bank2 0 0
Vb3 bank3 0 0
Vb4 bank4 0 0
Vb5 bank5 0 0
Xdut outp outn bank5 bank4 bank3 bank2 bank1 bank0 inj vdd 0 bank_inj
.control
set num_threads=1
let f = 2e9
let vv = @vdd[dc]
let k = 0
while k < 64
  let c0 = vv * (k % 2)
  let c1 = vv * (floor(k / 2) % 2)
  let c2 = vv * (floor(k / 4) % 2)
  let c3 = vv * (floor(k / 8) % 2)
  let c4 = vv * (floor(k / 16) % 2)
  let c5 = vv * (floor(k / 32) % 2)
  alter vb0 dc = $&c0
  alter vb1 dc = $&c1
  alter vb2 dc = $&c2
  alter vb3 dc = $&c3
  alter vb4 dc = $&c4
  alter vb5 dc = $&c5
  ac lin 1 2e9 2e9
  let id = (-i(vp) + i(vn)) / 2
  let cf = imag(id) / (2 * pi * f) * 1e15
  echo "code $&k cdiff_ff $&cf"
  let k = k + 1
end
.endc
.end
