# Loop bench: the check transient from a start near the steady state

- Before: the loop bench's check transient (onilck/looprun.py: the tank at the calibrated codes, at
  the loop deck's 5 ps step, whose frequency carries the law's scale to those codes) ran 150 ns from
  the tank deck's plain start and measured cycles 200 to 290: about 130 s of one core a corner in
  the sign-off run of 1b60ef2, a third of the loop bench's work outside its loop deck.
- What the 150 ns were for (the check's deck of that run at typical, bank 36, DAC 114, run again by
  `ngspice -b` with its waveforms written, on this machine; frequency over two-cycle windows against
  the settled one of cycles 200 to 290, 2.0023243 GHz):
  - the tail's step as the tank starts kicks the bias vbn up by 8 mV (0.4505 to 0.4584 V), which
    recovers in about 20 ns: the frequency reads -740 ppm at 4 ns, -97 ppm at 15 ns;
  - the tank's first cycles pump 3.4 mV into vtune (1.0677 V at t = 0, 1.0712 V from 3 to 6 ns),
    which the DAC's filter lets go of over about 100 ns: +34 ppm at 35 ns, +17 at 50, +7 at 75,
    +3 at 100 ns.
- After: a start run of 8 ns from the plain start measures the tail's mean over its last 0.6 ns
  (tail_end_v) and vtune's rise (its mean over the run's last 40 %, 4.8 to 8 ns, less its value at
  t = 0); the check then starts with the tail preset at that level (onilck.tank's tail_v, as the
  tuning bench does) and vtune preset that rise below its start (tank.deck's vtune_ic), runs 58 ns
  and measures cycles 20 to 110. With the tail and vtune preset at values read from that run's
  waveforms (0.7447 V, 1.064293 V; the same deck, `ngspice -b`, on this machine), the two-cycle windows read
  within 5 ppm of the 150 ns run's settled frequency from 8 ns on, vtune 1.0681 V at 5 ns; cycles
  20 to 110 read 2.0023183 GHz, 3.0 ppm below the 150 ns run's (whose own last windows were still
  falling by about 2 ppm).
- The check as the loop bench now runs it (onilck.tank.point twice, as onilck/looprun.py does,
  outside signoff at typical, bank 36, DAC 114, on the work committed with this note): a vtune rise
  of 3.39 mV, a tail of 0.7495 V, and fghz 2.00232 GHz, the same as the 150 ns run's to the six
  digits that ngspice's .meas prints (a resolution of 5 ppm, about 0.013 LSB of the DAC at the
  steepest varactor gain, which the check had before too); the mean vtune over the check's last
  40 % 1.067833 V against 1.067812 V, so the swing shift that the loop deck's preset carries moves
  by 0.02 mV.
- Cost: 66 ns of simulated tank instead of 150 (the start run and the check), about 56 % less.
  The loop bench's figures at every corner, before and after, are those of the sign-off runs
  (notes/ci-budget.md).
