# Loop deck: the check transient measured the tank before vtune had settled

- Seen (`python3 benches/model.py --loop --corner typical`, 2026-12-19, in the work committed as
  162b37a, before the fix below, with the start run of notes/loop-start-error.md): the pulses
  settled -5.4 ps from the model's zero-pull point, where the model's lock point was +0.4 ps. Tank
  transients at bank 34, DAC 79 (onilck.tank's deck, 2.5 ps steps, typical, run outside signoff in
  the same work): 1.99932 GHz over cycles 10 to 38 of a 20 ns run, 1.99955 over cycles 40 to 80 of
  45 ns, 1.99911 over cycles 200 to 290 of 150 ns; the mean vtune over the last 40 % of each run
  0.7496, 0.7454 and 0.7406 V. The DAC's DC output at code 79 with the tank at rest is 0.7401 V.
- Cause: after the tank's preset start vtune sits some mV above the DAC's output and settles back
  through the DAC's filter (about 33 ns) over about 100 ns, and the frequency follows it (the
  varactor couples the tank's start to vtune; the mechanism was not traced further). The check
  transient that carries the law's scale to the calibrated codes measured the frequency within the
  first 45 ns (20 ns before), about 0.02 % high, so the DAC's fraction was set too low for the
  settled tank, and the loop, whose figures come from its last 16 cycles (after 130 ns), locked off
  the model's point.
- Fix: the check transient runs 150 ns (200 cycles settled, 90 measured); the loop deck's vtune
  starts at its settled value under the tank's swing (below). (Since then the check starts near its
  steady state and runs 58 ns: notes/loop-check-start.md.)
- Not changed: the model's laws (the model bench's nine varactor transients) come from short runs;
  the check carries their scale to the settled tank at the calibrated codes only.
- A slip in the first version of the fix (`python3 benches/model.py --loop --corner C` at each
  corner, 2026-12-19 14:01 UTC, in the work committed as 162b37a, the search at DAC 96): the preset
  took the check's settled vtune as it stood, but the check runs at the model's calibrated code and
  the loop at the fractional code found from it, 2.6 to 4 LSB lower (98 against 95.37 at typical).
  vtune then started 27, 36 and 50 mV above the DAC's output at the run's code (typical, slow,
  fast), which pulls it down through the run: the pulses settled -5.8, -3.1 and -8.7 ps from the
  model's zero-pull point, and agree_pct was 5.7, 16.7 and 21.5 % (fast over its 20 %). Fixed: the
  preset is the DAC's DC output at the run's code plus the shift that the tank's swing gives at the
  check's code (the check's settled mean against the DC output there). The same runs started 125.7,
  125.0 and 128.9 ps from the lock point.
- In the same change the pull scan's pulses went from 10 tank periods apart to the loop's 16, so
  that each shift holds the whole of a pulse's aftermath.
