# bbpd: design failures met on the way to the offset

Measured with benches/pd.sp at typical; spreads over the kit's mos_tt_mismatch with .option seed.

- Clock buffered inside (two inverters, 1u/2u then 3u/6u, to the tail): the buffer's 75 ps of delay
  put the flip point at -90 ps, and its delay mismatch alone spread the offset by about 3 ps over 4 seeds.
  Fix: clk drives the tail and precharge gates directly (refd's output stage drives the 32 fF).
- d against a static vdd/2 (rppd divider): with one pair gate at 0.6 V the latch resolved slowly, and
  d's later edge overturned decisions up to 100-135 ps after clk (offset -97 ps, seeds spread -55 to -110 ps).
  Fix: compare d against its own complement.
- One small inverter for dn and a heavy trim load (dn slow): offset centred, but its slow edge made the
  latch's own mismatch count: sigma 1.28 ps over 30 seeds, two samples at -4.2 and -3.1 ps.
  Fix: dn and dp from two strong inverters in series (4u/8u ng=2, sharp edges), a four-device pair
  (4 x 4u a side) against the kit's per-device length mismatch, and a small trim: sigma 0.41 ps,
  worst -0.59/+1.14 ps over 30 seeds.
- The driver in front of d sets the flip point: moving benches/pd.sp's d driver from a 4u/8u to div8's
  real 6u/12u output stage moved the offset from +0.3 ps to -2.2 ps; the trim (Xl2) was re-set to 3.8u.
- Not solved: at the fast corner (no mismatch) the offset is +3.10 ps, just over 3 ps.
- benches/blocks/bbpd.sp without the SR latch's preset (.ic) gave an offset of -1.27 ps, 90.0 ps clk
  to bbb and 29.6 uA (the deck run with ngspice outside signoff, 2026-12-19, in the work committed
  as a9031bd, before the bench's preset went in): the latch's unset start state spoiled the clk to
  bb measurement. With the preset the bench gives +0.77 ps; the preset moved the flip point by 2 ps.
