* bank_drive: bank_inj's bank-bit path as the logic sees it: the static current in each state and
* the delay from a bank bit to its switch's gate.
* The cell alone, outp and outn held at vdd (the tank's common mode), inj at vss. Part 1: two copies,
* every bank bit high in one and low in the other, each on its own supply: idd_on_na and idd_off_na
* are their supply currents at the operating point (leakage: the cell has no bias current). Part 2:
* a third copy with bank4..bank0 high and bank5 from a 0-to-vdd pulse (50 ps edges, high from 1 ns to
* 21 ns) through 500 ohm of rppd (w=1u l=2u, a standard cell's output resistance): d_on_ns and d_off_ns
* run from the source's 50 % point to g5's vdd/2 crossing; q_pc is that copy's supply charge over the
* 40 ns run (both edges: the plates' and the gate's charge, and any crowbar current in the drivers).
* Prints (name = value): idd_on_na idd_off_na d_on_ns d_off_ns q_pc.
* Run at typical as written: make bench-bank_drive (build/blocks/bank_drive.log).
.include benches/corners/typical.spice
.include circuits/bank_inj.sp
Vo outp 0 {vdd}
Vn outn 0 {vdd}
Vi inj 0 0
Vhi hi 0 {vdd}
Vlo lo 0 0
* part 1: static current, every bit on and every bit off
Vdon vddon 0 {vdd}
Xon outp outn hi hi hi hi hi hi inj vddon 0 bank_inj
Vdoff vddoff 0 {vdd}
Xoff outp outn lo lo lo lo lo lo inj vddoff 0 bank_inj
* part 2: bank5 switched through 500 ohm
Vde vdde 0 {vdd}
Vb5 b5s 0 PULSE(0 {vdd} 1n 50p 50p 20n 40n)
XR5 b5s b5 0 rppd w=1u l=2u
Xe outp outn b5 hi hi hi hi hi inj vdde 0 bank_inj
.options method=trap
.tran 5p 40n
.meas tran idd_on_na find par('-i(vdon)*1e9') at=0
.meas tran idd_off_na find par('-i(vdoff)*1e9') at=0
.meas tran t_on when v(xe.g5)={vdd/2} rise=1
.meas tran t_off when v(xe.g5)={vdd/2} fall=1
.meas tran d_on_ns param='(t_on-1.025e-9)*1e9'
.meas tran d_off_ns param='(t_off-21.075e-9)*1e9'
.meas tran q_sw integ i(vde) from=0 to=40n
.meas tran q_pc param='-q_sw*1e12'
.control
set num_threads=1
.endc
.end
