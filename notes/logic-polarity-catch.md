# Logic: the polarity select's FAST catch at PULL_MAX took the cold start over 20 us

- Seen (`python3 benches/logic.py --only switch_misread`, in the work committed as 8106280 before
  the fix below): the case where the tank is moved to the other zero in the middle of the polarity
  test's second half (so the test keeps pol 0 with the tank at the zero pol 1 reads) locked, at
  pol 1, but at 21.97 us against the limit of 20 us (a MISS).
- Cause: the only catch in FAST was FAST reaching PULL_MAX (1023 cycles) without alternating
  decisions. In the wrong polarity the loop's sign is reversed: the fast gear drove the phase to
  the pull range's end, the tank slipped, and the run of one sign turned into one of the other,
  about 200 and 360 cycles long in turn (the case's trace); the catch waited out all 1023 cycles.
- Fix: a second catch in FAST, a run of at least FAST_RUN (64) equal decisions followed by one of at
  least 64 of the other sign. In the right polarity the fast gear walks the phase to the detector's
  zero in one run and the decisions then alternate (notes/logic-false-lock-pullin.md), so two long
  runs of opposite signs do not happen there. The same case after it: 16.56 us, pol 1.
- Seen on the way: after the catch the DAC was left far off by the runaway, so with the codes held
  the tank sat 62 ps from its zero, beyond the trim's reach at typical (+-57 ps): the tests read one
  sign in both polarities, and the sequence went on after the third test with the catch's polarity,
  as ctrl_seq's rule says (its header); FAST then walked it to the zero. A test that read the size
  of the offset rather than only its sign at the trim's ends could tell those apart; not done.
