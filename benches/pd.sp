* onilck pd: bbpd timing offset by a bracketed bisection of the d edge against clk
* d comes from div8's output stage, clk from pulse_gen's refd output stage, both kit inverters fed by
* PWL sources with 60 ps edges. Each trial is one transient (with a reset) with the d edge moved by
* tdl (the sources' delay, d early positive); bb's level at the end is the decision. The search:
* the first trial at tdl = 0 says on which side the flip point lies, the next is 150/32 = 4.6875 ps
* out on that side, and while the flip point is still beyond the trials that side's trial moves out
* x4 (18.75, 75, then 150 ps). Once two trials straddle the flip point it is bisected until the
* bracket of the d-to-clk time difference, measured at the ports' vdd/2 crossings, is under
* 0.25 ps. A flip point not bracketed within +-150 ps prints no figure, so the run fails.
* The trials are points of a bisection from +-150 ps (0, +-150/32 ps and the halvings between), so
* a flip point within +-4.6875 ps takes 7 trials (0, 4.6875 ps and five halvings, to 0.146 ps of
* tdl); further out the x4 steps leave that grid and the bracket ends anywhere under 0.25 ps: 9
* trials for a flip point 4.6875 to 18.75 ps out, 12 to 75 ps, 14 to 150 ps, and 5 to fail. The
* model bench runs this deck too (onilck/params.py: the last bracket stands as det_sigma_s).
* Cost: 218 trials and 305 core-seconds for the 30 samples at typical (`signoff sim
* signoff/onilck.toml pd --corner typical -j 2` under /usr/bin/time on 95d01f5); the planted trim
* fault (about 53 ps) 12 trials a sample. notes/ci-budget.md has the runs and the search before.
* Each transient runs 0.9 ns at 1 ps steps, clk rising at 0.3 ns (the comparison with 0.5 ps steps
* and a 1.2 ns run is in notes/ci-budget.md). Prints offset_ps, the magnitude of the bracket's centre
* (and offset_signed_ps, positive when bb flips with d early). signoff supplies models, seed and cell.
.param tdl=0
.param tclk=0.3n
.option method=trap
Vdd vdd 0 {vdd}
Vss vss 0 0
* sources: clk rises at tclk, d rises tdl earlier (tdl > 0: d early)
Vck ckin vss PWL(0 0 {tclk} 0 {tclk+60p} {vdd})
Vd  din  vss PWL(0 0 {tclk-tdl} 0 {tclk-tdl+60p} {vdd})
* d driver: div8's output stage (2u/4u, then 6u/12u)
Xdan d1 din vss vss sg13_lv_nmos w=2u l=0.13u
Xdap d1 din vdd vdd sg13_lv_pmos w=4u l=0.13u
Xdbn dd d1 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
Xdbp dd d1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2
* the logic's digital input on div: an inverter of about 5 fF gate
Xdln dl dd vss vss sg13_lv_nmos w=1u l=0.13u
Xdlp dl dd vdd vdd sg13_lv_pmos w=2u l=0.13u
* clk driver: pulse_gen's refd output stage (1.5u/3u, then 4u/8u)
Xcan c1 ckin vss vss sg13_lv_nmos w=1.5u l=0.13u
Xcap c1 ckin vdd vdd sg13_lv_pmos w=3u l=0.13u
Xcbn cc c1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
Xcbp cc c1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
* wires from the drivers to the detector: 20 um at 0.1 fF/um each
Xwd dd vss cap_cmim w=1.103u l=1.103u
Xwc cc vss cap_cmim w=1.103u l=1.103u
Xdut cc dd bb bbb vdd vss bbpd
.control
set num_threads=1
* tlim: the search range; tstart: the first step out from tdl = 0 (150/32 ps, on the grid of a
* bisection from +-150 ps)
let tlim = 150e-12
let tstart = 150e-12 / 32
let t = 0
let lo = 0
let hi = 0
let dtlo = 0
let dthi = 0
let gotlo = 0
let gothi = 0
let n = 0
while n < 24
  alterparam tdl = $&t
  reset
  tran 1p 0.9n 0 1p
  let vh = v(vdd)[0] / 2
  meas tran tdx when v(dd)=$&vh rise=1
  meas tran tcx when v(cc)=$&vh rise=1
  let dt = tcx - tdx
  let last = length(v(bb)) - 1
  let dec = v(bb)[last] gt vh
  echo trial $&n tdl $&t dt $&dt bb $&dec
  if dec
    let hi = t
    let dthi = dt
    let gothi = 1
  else
    let lo = t
    let dtlo = dt
    let gotlo = 1
  end
  let n = n + 1
  if gotlo * gothi gt 0
    if abs(dthi - dtlo) lt 0.25e-12
      break
    end
    let t = (lo + hi) / 2
  else
    * every trial so far on one side: the next further out on the side the last decision points to
    * (bb high: the flip point lies at a smaller tdl), none beyond +-tlim
    if abs(t) ge tlim
      break
    end
    if n eq 1
      if dec
        let t = -tstart
      else
        let t = tstart
      end
    else
      let t = 4 * t
    end
    if t gt tlim
      let t = tlim
    end
    if t lt -tlim
      let t = -tlim
    end
  end
end
* a flip point not bracketed by the search range prints no figure, so the run fails
if gotlo * gothi gt 0
  let off = (dthi + dtlo) / 2 * 1e12
  let offset_ps = abs(off)
  echo offset_signed_ps = $&off
  echo offset_ps = $&offset_ps
else
  echo no flip point between -150 and +150 ps
end
quit
.endc
.end
