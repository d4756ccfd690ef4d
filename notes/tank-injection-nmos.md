# Injection pair: an NMOS pair gated to vdd barely conducts across a tank at vdd

- Cause: the tank's common mode is vdd (coil centre tap) and inj swings 0..vdd, so at the
  differential zero crossing both NMOS have Vgs = 0, and with a drain at or above the gate each device
  is in saturation: the pair carries equal currents from a common source node and has almost no
  differential conductance. Only near the swing's peaks (lower node below vdd - Vth) does it conduct.
- Measured (benches/blocks/inj_pull.sp, typical, bank 35, DAC 75, 2.000 GHz, 101 ps pulse, 27 ps
  20-80 % edges): W=40u each: beta 0.008 (d = -0.39, -0.19, 0.01, 0.21, 0.40 ps at e = -50, -20, 0,
  +20, +50 ps), asymmetry 0.007 ps, amplitude drop 0.8 %. W=400u and 1200u: no better (d at most
  2 ps for e = +-50 ps), and the gate load is more than the pulse driver can swing in 100 ps.
  The specification's window is beta 0.25 to 0.43.
- This pair (W=40u) missed the beta window by 30x.
- Experiment (build copy of bank_inj, not kept): a PMOS pair (bulk vdd, gates at an active-low
  pulse) is fully on across the tank (Vgs = -vdd): beta 0.14 at W=40u and 0.18 at W=100u (slope of d
  against the pulse time; that run's pulse-centre offset was not measured, so its asymmetry is not
  known). Ways to reach 0.3: a PMOS pair near W=200u with a stronger active-low pulse driver (an
  interface change for pulse_gen: inj active low), or a tank common mode well below vdd (a PMOS
  current source at the centre tap in place of the NMOS tail, which changes osc_core's ports).
- Since replaced by current injection with a pulsed tail: notes/tank-injection-current.md.
