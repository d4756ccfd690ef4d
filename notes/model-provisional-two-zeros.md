# The model bench's provisional cold start did not lock at slow

- Seen: `signoff sim signoff/onilck.toml model --corner slow` on the tree of 20597ff (the recovery
  paths mended, the coil at Q 10 at slow) failed in its first step: the logic's cold start around
  provisional_params (onilck/params.py, the Params that locate the pull decks before the pull is
  measured) did not lock within 5000 cycles (bank 28, DAC 55 at the end, POL_RD 0x79: seven flips, a
  catch). Three slips each ran both SLIP_MAX time-outs (398 cycles), then tests and catches ran on.
- Cause: provisional_params' pull curve was a sine over a whole tank period, one stable zero. The
  zero choice slips a tank at the other zero by half a period to the chosen one; on a one-zero curve
  the tank comes back to the same zero, the polarity test reads it wrong again, and the sequence
  runs its slips, tests and catches out. The sine's 40 ps peak also held the tank against the slip's
  drift (33 to 39 ps a cycle). With the coil at Q 11 at slow (before) the run had still reached lock
  in its 5000 cycles; at Q 10 the law's landing moved (bank 28, the code below the rule's) and it did
  not.
- Fix: a sine over half a tank period (two stable zeros, as the switch's measured curves), 20 ps
  peak, the zeros' slope still 0.5, below the slip's drift. The same provisional cold start at slow
  (closedloop.run on that run's provisional Params with the new curve) locked in 13.70 us at bank 28,
  DAC 71, pol 1. tests/test_params.py checks the curve.
- After it: `signoff sim signoff/onilck.toml model --corner slow` (and `--corner fast --out
  build/signoff/model_fast`) on the tree of dd61ddf with this change (as committed in dedd225; the
  pull scan of 7c85610 not yet in) ran through, the model with onilck_ctrl on parameters measured
  from the schematic with the extracted bank: at slow / fast jitter 0.309 / 0.492 ps, track_bw
  7.30 / 10.12 MHz, drift_bw 76.0 / 56.3 kHz, cold start 15.57 / 14.08 us, relock 91 / 87 cycles
  (missed: the definition's figure, the returns left at the other zero back after the slip; the
  model alone with the codes held 23 at slow).
