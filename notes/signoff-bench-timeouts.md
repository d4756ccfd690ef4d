# CI: the tuning rows failed on a slower machine

- Seen: the CI run of commit c8228cd ended SIGNOFF FAIL after 1609 s, while the same commit's
  `.ci/run` here (8 cores) ended SIGNOFF OPEN. The printed part of that report listed three more
  failed rows ahead of lock_corners than the run here, which fits range_low, range_high and
  bank_overlap (rows over all corners) failing while varactor_span (typical only) passed. The full
  report was not available, so the cause is inferred, not read.
- Likely cause: the tuning bench (128 tank runs a corner, two at a time) takes about 10 minutes a
  corner here with the loop benches beside it; on a machine about twice as slow the slow and fast
  corners passed the bench's 20-minute time-out.
- Fix: tuning's time-out is 40 minutes and the loop's 55, and the loop bench runs 26 reference
  cycles with a 4-cycle probe (about 14.5 minutes alone at typical here). CI here: 18 to 20 minutes.
