# Injection: a doubled tail with a larger driver stopped the pulse

- Tried (to raise the per-pulse correction, which in pulse trains is about 0.14 to 0.2 against the
  single pulse's 0.318): bank_inj's tail XJt 64u to 128u and the pair 80u to 120u, and pulse_gen's
  drivers 3u/9u/24u to 4u/12u/36u (NMOS).
- Seen: the probe run's delay from the reference edge to clk_out grew by a steady 21.6 ps every
  reference cycle through a whole tank period (not locked); benches/blocks/pulse_gen.sp then gave a
  pulse 24 ps wide with a 0.65 V peak: the larger first driver stage loads the NAND3, whose 2u PMOS
  and three-high NMOS stack cannot shape a 100 ps pulse into it, and the pulse died in the chain.
- Fix for now: back to XJt 64u, pair 80u, drivers 3u/9u/24u (pulse 81 ps wide, 1.18 V peak into
  the tail). Still open: the correction in trains is below the single-pulse beta, so the tracking
  bandwidth wants more charge a pulse, which needs a NAND3 and driver chain sized together for it.
- Later fixed by the step-driven pulse generator (notes/loop-not-locked.md, third attempt): with the
  AND in the output stage, the tail could grow to 160u and the pair to 200u.
