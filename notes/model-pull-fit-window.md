# Model parameters: five samples where the pull curve's fit needs six

- Seen: `signoff sim signoff/onilck.toml model --corner typical` on the tree of commit 1b06eda (the
  7-pulse coarse grid placed after its first pulse's landing; bank_inj's current injection, one
  stable zero) failed in measure(): "5 scan samples within 25 ps of the zero (2 before, 3 after it);
  the fit needs 6". The coarse chord's zero was 286.47 ps, the curve's (the dense samples' chord)
  278.1 ps: the dense run, placed at +-20 ps about the chord's zero, spanned 266.1 to 306.7 ps, and
  its last sample lay 28.5 ps from the zero, outside the fit's +-25 ps; the nearest coarse sample,
  305.8 ps, too.
- Cause: the chord between two coarse samples 71 ps apart lies off the zero by the curve's bend
  there (its slope falls from about 0.41 to 0.30 over 20 ps past the zero at typical). The run of
  59474e0 (the 8-pulse coarse run, `signoff sim ... model --corner typical` on a copy of that tree
  beside it) had its chord 7.1 ps off and passed with one sample to spare: a coarse sample, 22.4 ps
  from the zero, made the sixth. The margin was the 5 ps between the fit's +-25 ps and the dense
  run's +-20 ps.
- Fix: FIT_HALF_S 30 ps (onilck/params.py): the fit takes every sample within 30 ps of the zero, so
  a chord up to about 10 ps off still leaves the dense run's six inside it.
- What moves with it: the fit's span is where the samples fell, not symmetric about the zero, and
  the curve bends within it. On 59474e0's own samples the cubic's slope at the zero is 0.3914 with
  +-25 ps (its samples over -13 to +22 ps) and 0.3719 with +-30 ps (one more dense sample, to
  +27 ps); on the failed run's samples 0.380 with +-28 ps and 0.375 with +-30 ps (the zero within
  0.13 ps throughout). So the model bench's beta and track_bw move by about 5 % with the window
  (track_bw 10.15 MHz on 59474e0, 9.60 MHz with this change, below), most of it the window and not
  the scan. A coarse and a dense sample 0.9 ps apart in arrival differed by 0.6 ps of shift (8.39
  and 9.00 ps), about 0.35 ps more than the curve's slope there gives: the two runs' pulse histories
  differ, and the fit takes both. The slope at the zero is therefore read to about 4 % by this scan.

## With the switch's wider pulse at slow

- Seen: the model bench at slow (`signoff sim signoff/onilck.toml model --corner slow`, the switch at
  34u, pulse_gen's width from a pass gate into Xcd, 177 ps at slow) stopped with "5 scan samples
  within 30 ps of the zero (1 before, 4 after it); the fit needs 6, two on each side".
- Cause: the coarse run's chord zero (71 ps between its samples) sat about 15 ps from the curve's
  zero, so the dense run's +-20 ps left one sample on one side of it within the fit's +-30 ps.
- Fix: the dense run over +-25 ps (its six pulses 10 ps apart) and the fit over +-40 ps
  (params.DENSE_HALF_S, FIT_HALF_S).
