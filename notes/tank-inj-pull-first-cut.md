# inj_pull: the first cut's single-pulse figures (64u tail, 80u pair, a stand-in driver)

- What was run: benches/blocks/inj_pull.sp with bank_inj's first cut (tail XJt 64u, pair 80u) and a
  stand-in for pulse_gen's output stage (a PWL through 125 ohm into a 48u/24u kit inverter: one
  105 ps pulse, 23 ps 20-80 % rise), bank 35, DAC 75, 25 fF buffer placeholders (schematic).
- Typical: beta 0.318 a pulse at the stable point, 316 ps after a rising zero crossing of
  v(outp)-v(outn) (57 ps before its negative peak), largest shift of one pulse 33.6 ps, amplitude
  +18 % after a pulse there, q 1.33 pC, tail peak 17 mA, free-run period 501.0 ps. Trains of 10
  pulses (one every 16 free-run periods) headed for a phase error near -51 ps from both sides, a lock
  point near 367 ps after the rising zero crossing, falling by 0.72 to 0.82 a pulse near it.
- Slow: beta 0.212, stable point 339 ps (period 515.6 ps), largest shift 22.7 ps, q 0.86 pC; the two
  trains stopped at -87 and about -57 ps after 10 pulses (a flat, weakly restoring region).
- Why they were replaced: the closed transistor loop pulled in by only about 0.1 a reference cycle
  with that injection (notes/loop-not-locked.md); the tail went to 160u and the pair to 200u, and
  pulse_gen's NOR stage drives it. The bench now drives the tail with pulse_gen itself; its figures
  are in bank_inj's header and the tank page.
