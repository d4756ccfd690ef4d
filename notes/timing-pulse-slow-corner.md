# pulse_gen: no injection pulse at the slow corner into the real tail

- Seen (benches/blocks/pulse_gen.sp with inj loaded by bank_inj's tail XJt 64u/0.13u under XJp
  80u/0.13u): typical 81.3 ps wide with a 1.18 V peak, fast 66.7 ps, slow a runt peaking at 0.53 V,
  under vdd/2 (0.57 V). The first cut (output stage 12u/24u into 40 fF) made 108 to 128 ps.
- Cause: the NAND3 (2u PMOS, three 4u NMOS in series) and the pre-drivers were sized for the first
  cut's 40 fF load; with the 24u/48u output stage that the 190 fF tail needs, the chain narrows the
  100 ps pulse at every stage, most at the slow corner. (inj_pull.sp, whose stand-in drives the
  24u/48u stage through 125 ohm, gets 23/17 ps edges: the output stage itself is strong enough.)
- Not fixed yet: the NAND3 and the driver chain want sizing together for the tail (and a wider
  delay-and-AND pulse at the slow corner), then the loop at slow and fast. Until then the loop at
  the slow corner cannot lock, and lock_corners stays pending.
- Fixed: the AND moved into the output stage (inj = NOR of two full-swing steps, each with its own
  driver chain), so the pulse's edges come from steps and nothing narrows it. benches/blocks/pulse_gen.sp
  with the 160u tail: slow 117.1 ps wide, 1.14 V peak; typical 96.4 ps; fast 77.7 ps.
