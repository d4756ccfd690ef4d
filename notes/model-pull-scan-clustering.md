# Model parameters: the pull scan's pulses clustered at two phases

- Seen (onilck/params.py, first cut, typical, `python3 benches/model.py --corner typical` in the work
  committed as a9031bd, before the fix below): nine pulses in one transient, one every 16
  tank periods plus 0.382 of a period (a golden-ratio rotation, meant to spread the arrivals), met
  the tank at only three places: 2 to 9 ps, 158 to 224 ps and 477 to 490 ps after its rising zero
  crossing. The pulls are large (-82 to +40 ps a pulse), so the arrival map a -> a + rotation -
  shift(a) locked onto a cycle of period 2, as an injection-locked oscillator does.
- Cause: a fixed spacing sets the arrivals only when the pulls are small against the rotation; here
  each pulse moves the next arrival by as much as the rotation itself.
- Fix: the pulsed runs stop before each reference edge (ngspice `stop when`, `alter` of the PWL,
  `delete all`, `resume`) and place the edge from the tank's own last rising zero crossing, its
  period over the last four cycles and the reference-to-pulse-centre delay of the pulse before, so
  each pulse lands on its target (a uniform grid over the period, two runs interleaved). Typical,
  the same command on the tree of a9031bd: the 14 placed arrivals came 31 to 37 ps apart; only each run's first pulse (no delay known
  yet) lands where it may.
- Also met: the first reference edge of a run gave no pulse: pulse_gen now takes inj_en on the
  reference's falling edge, and the runs started with the reference low. They now start with it
  high and let it fall at 1 ns.
