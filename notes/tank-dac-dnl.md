# DAC: MSB-transition DNL from the termination leg and unequal switch resistance

- Cause: the 2R termination at the LSB end had no switch in series while every other 2R leg had a
  switch inverter's resistance (about 1 % of 2R), and the PMOS (4u) and NMOS (2u) switches differed.
- Fix: a dummy switch inverter (input at vdd, output low) in series with the termination, and
  larger switches (PMOS 12u, NMOS 4u) so that the difference is a smaller share of 2R.
- Before: DNL max 0.84 LSB, INL 0.61 LSB, smallest step 0.16 LSB (code 63 to 64). After: DNL 0.34 LSB,
  INL 0.19 LSB, smallest step 0.66 LSB (benches/blocks/dac_r2r.sp, typical).
