kick_charge: the charge one kick of inj_pair draws out of outp (outp and outn at vdd, kick a 100 ps pulse through 100 ohm)
* The figure of the locked row kick.charge_pc (signoff/inj_pair.limits.toml), on inj_pair alone.
* Vp and Vn hold outp and outn at vdd (ideal sources, as the coil's centre tap holds the tank's
* common mode). Vk drives kick from vss to vdd through Rk (100 ohm): one pulse, 20 ps edges, 100 ps
* wide at half its swing (its rising half-swing point at 2 ns, its falling one at 2.1 ns), long
* after the operating point, where js floats near vdd less a threshold and kg is low.
* The kick's input edge is the rising half-swing crossing of Vk's own voltage (src, ahead of Rk),
* measured here (kick_edge_s). The deck then prints every time point of the transient from 1.1 ns
* before that edge to 1.6 ns after it as "sample T I": T in s, I = -i(vp) in A, the current that
* the cell draws out of outp. benches/kick_charge.py integrates I over the row's window (1 ns
* before the edge to 1.5 ns after it) and prints charge_pc.
* trap (signoff's [spice] options for the cell), 1 ps maximum step over the whole 3.6 ns.
.include circuits/inj_pair.sp
.param vdd=1.2
Vdd vdd 0 {vdd}
Vp outp 0 {vdd}
Vn outn 0 {vdd}
Vk src 0 PULSE(0 {vdd} 1.99n 20p 20p 80p 100n)
Rk src kick 100
Xdut outp outn kick vdd 0 inj_pair
.control
set num_threads=1
tran 1p 3.6n 0 1p
let vh = v(vdd)[0] / 2
meas tran tedge when v(src)=$&vh rise=1
let iout = -i(vp)
let t0 = tedge - 1.1e-9
let t1 = tedge + 1.6e-9
echo "kick_edge_s $&tedge"
let n = length(time)
let k = 0
while k < n
  let tk = time[k]
  if tk >= t0
    if tk <= t1
      let ik = iout[k]
      echo "sample $&tk $&ik"
    end
  end
  let k = k + 1
end
.endc
.end
