# Injection: from an NMOS differential short to current injection with a pulsed tail

- Cause: an NMOS pair used as a differential short across the tank (gates at inj) sees Vgs = 0 at
  the zero crossing, because the tank's common mode is vdd (coil centre tap): beta 0.008 per pulse
  (notes/tank-injection-nmos.md).
- Fix (circuits/bank_inj.sp): current injection, as the specification describes. Pair XJp (drain
  outp, gate vdd) and XJn (drain outn, gate vss, a symmetry dummy) share js; the tail XJt (js to vss,
  gate inj) is the switch. Each pulse pulls a charge q out of outp; beta is about q/(2*Cd*A)
  (Cd 2.64 pF differential, A 0.84 V differential peak), so beta 0.3 needs about 1.3 pC.
- Sizing runs (benches/blocks/inj_pull.sp, typical, bank 35 DAC 75), tail / pair W at L 0.13u:
  40u/60u: beta 0.21, q 0.81 pC (weak driver: 24u/12u inverter behind 500 ohm);
  120u/160u: 0.34, q 1.35 pC, but inj's rise 59 ps with that driver; with a 48u/24u driver fed
  through 125 ohm, 120u/140u gave q 2.3 pC (beta near 0.5, too much); chosen 64u/80u: beta 0.318,
  q 1.33 pC, 23/17 ps edges, width 105 ps.
- Second failure on the way: with pulse_gen's first-cut output stage (PMOS 24u / NMOS 12u) a tail of
  120u slowed inj to a 60 ps rise at typical and, at the slow corner, to a runt pulse that never
  reached 80 % of vdd (q 0.28 pC, beta 0.07). Fix: twice the output stage (48u / 24u) with a driver
  strong enough for it (the bench's stand-in: 125 ohm rppd). After: slow q 0.86 pC, beta 0.21.
- Not met: at the slow corner beta is 0.21, below the 0.25 window (q falls from 1.33 to 0.86 pC:
  lower vdd and ss devices in both XJt and XJp). The typical-to-slow ratio is 1.5, so both corners
  fit 0.25 to 0.43 only near typical 0.38 / slow 0.25 (about 20 % more tail current than now).
- Found with the trains (same bench): a 10-pulse train does not settle at the single-pulse stable
  point. At typical, trains from 100 ps early and 100 ps late both head for a phase error near
  -51 ps (lock 367 ps after the rising zero crossing instead of 316 ps), the error falling 0.72 to
  0.82 a pulse near it; at the slow corner the trains stop at -87 and about -57 ps. Some effect of a
  pulse outlasts the 14 cycles at which the scan reads d; not identified. The loop should take its
  lock point and restoring rate from trains.
