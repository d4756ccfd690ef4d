# Model parameters: the first pull decks cost four times the budget

- Seen (typical, outside signoff in the work committed as a9031bd, two ngspice runs side by side on
  a shared 8-core machine): one pulsed run with the whole loop's blocks around the tank (pulse_gen,
  div8, bbpd, the logic's input) and nine pulses 16 periods apart at 2.5 ps steps took 232 s; the
  free run beside it 247 s. The budget of the whole measure() is about 240 core-seconds a corner.
- Cause: about 7 ms a time point with pulse_gen, div8 and bbpd in the deck (the tank with its loads
  alone is about 2 ms), and 32000 points at 2.5 ps over 80 ns.
- Fix: 5 ps steps (100 a period; both the pulsed and the free runs, so trap's phase error is alike
  in both and drops out of the shift); div8 and bbpd out of the pull runs (the divider's delay has
  its own 16 ns run, ref to refd comes from the trim run); the free run without pulse_gen (a kit
  inverter holds inj low; it agreed with the pulsed runs to 2 fs before their first pulse); 8 pulses
  a run about 10 periods apart (the shift settles to within about 0.5 ps of its 15-period value by
  6 to 9 periods, from the 2.5 ps run). Result: about 210 core-seconds, 110 s wall with two
  processes, at typical.
- Trap's frequency warping: a trap step h lowers an LC tank's frequency by about (2 pi f h)^2 / 12,
  0.13 % at 10 ps and 0.03 % at 5 ps; the law's calibration runs at 5 ps like the pull runs
  (onilck/tank.py and the tuning bench run at 10 ps, the loop deck at 2.5 ps).
