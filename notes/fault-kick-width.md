# The circuit fault that moves a row of the model: the kick's width resistor drawn square

The specification asks for two circuit faults, one of which must move a row of the model (a row the
model bench prints: track_bw, drift_bw, cold_start, relock, jitter). bbpd's trim
(tests/faults/bbpd_trim_tenfold.patch) is caught by the pd deck's pd_offset, a block row. This note
is the choice of the second one, tests/faults/pulse_gen_kick_square_r.patch, listed in
signoff/onilck.toml with fails = "spec:relock".

## First try: the varactor pair at twice its width (drift_bw), not caught

- The slip: circuits/varactor.sp's XVp and XVn at w=120u ng=120 instead of 60u / 60 (the fingers
  counted for the pair, drawn for each side), the patch of that name removed in abdfc4c and never
  run. Expected: with the bank search putting the tank back at 2.0 GHz on the same coil, the
  tank's gain in Hz a DAC code doubles, and drift_bw with it, over its 100 kHz.
- Seen: the gain at the drift step's code rose to 1.71 / 1.62 / 1.68 MHz/LSB (typical / slow /
  fast), about twice, but the model bench read drift_bw 79.0 / 82.8 / 71.9 kHz against the tree's
  66.8 / 73.5 / 57.2, all under 100; every other row met too (cold start 12.91 / 12.02 / 13.62 us,
  relock 22 / 22 / 23, track_bw 8.05 / 7.35 / 7.72 MHz, jitter 0.461 / 0.359 / 0.580 ps).
  `signoff sim signoff/onilck.toml model --corner C` (slow and fast with `--out
  build/signoff/onilck.sim.model.C`) at each corner on a clone of the tree of 9f39e16 with the
  patch applied (git apply). Not caught: the patch is deleted.
- Cause (the reading of these figures, not traced further): the drift loop is a bang-bang loop
  dithered mostly by the DAC's own sigma-delta. The drift step (closedloop's drift_step) is 1/16 LSB
  of the law's gain, and the phase that the DAC's dither moves the detector by scales with the same
  gain, so the loop's gain in LSB units hardly moves with the tank's Hz a code (+18 % here for
  twice the gain). The DAC's ladder sets no gain of its own either: its output is vdd times the
  code over 128, ratiometric in the resistors, and the model's law is measured at six DAC codes, so
  a wrong ladder resistor shows as a step error at one code, which the law between those codes does
  not carry (not run). drift_bw is not a row that a circuit slip moves over its limit while the
  rest still works.

## Which model parameters move a row (the model alone)

A scratch script (not committed) ran benches/model.py's cold_start and relock_and_drift and
model.step_response on the Params of the tree's own model bench runs (`signoff sim
signoff/onilck.toml model --corner C` on 9f39e16, the circuits of af31574: the same figures as the
sign-off run of 6c4054e at each corner) with one parameter changed at a time. What it showed, at
typical unless said:

| change | cold start (us) | relock (cycles) | track_bw (MHz) | drift_bw (kHz) |
|---|---|---|---|---|
| none | 14.45 | 23 | 8.37 | 66.8 |
| the switch's pull x 0.8 | 15.75 | 25 | 6.03 | 73.3 |
| the switch's pull x 1.3 | 15.80 | 21 | 11.91 | 52.9 |
| the varactor's capacitance table x 2 | 13.88 | 23 | 8.85 | 67.2 |
| the DAC filter's time constant x 10 | 18.80 | 23 | 8.37 | 93.1 |
| the kick's pull x 0.5 | 14.57 | 24 | 8.37 | 66.8 |
| the kick's pull x 0.4 | 14.16 | 29 | 8.37 | 66.8 |
| the kick's pull x 0.3 | 14.74 | 84 | 8.85 | 66.8 |
| the kick's pull x 2 | no lock (cal_fail) | | | |
| the kick's zero (kick_zero_s) 50 ps lower | no lock | | | |

The kick's pull x 0.5 gave relock 85 at slow and 269 at fast, x 0.3 86 and 79. The switch's pull
is the lever for track_bw and relock, but the switch is in bank_inj, whose extraction the benches
simulate, and its on-time from pulse_gen is near the top of the switch's sin(omega t_on) law
(notes/fault-pulse-width.md), so a wrong pulse width moves it little. The kick's strength moves
relock far at every corner and leaves cold start, track_bw and drift_bw where they were: a slip
that weakens the kick by more than half is caught by relock and by nothing else.

## The slip: Xrk drawn square

- pulse_gen's kick ends when xd rises: krb through path D's RC (Xrk, rppd 0.5u x 1.6u, and Xck)
  into Xm1. The slip draws Xrk 0.5u x 0.5u, its length entered as its width: one square in place
  of 3.2. The kick ends earlier; inj_pair's driver (XK1, XK2) passes a narrower and lower pulse to
  the tail's gate, and the tail conducts for much less of it.
- A scratch deck (not committed): pulse_gen driving bank_inj's inj port and inj_pair's kick port
  with their tank nodes held at vdd, as benches/blocks/pulse_gen.sp loads them, kick_en high and
  inj_en low, one rising reference edge, ngspice at each corner on the circuits of af31574 (the
  schematics). The kick at its port 102.6 / 131.6 / 81.3 ps wide at vdd/2, the tail's gate 108.8
  / 134.8 / 86.3 ps, 2.77 / 2.19 / 3.12 pC drawn from the tank's supply (typical / slow / fast);
  with the slip 78.9 / 104.7 / 60.9 ps, 64.0 / 71.4 / 51.8 ps and 0.95 / 0.43 / 1.32 pC (0.34 /
  0.20 / 0.42 of the charge). Other slips tried in the same deck: Xrk at a tenth of its length
  (0.16u) left 0.07 / 0.02 / 0.12 of the charge, and w and l swapped (1.6u x 0.5u) 0.012 / 0.001
  / 0.024, a kick too weak for its scan to be sure of a zero at slow; Xck left out 0.49 / 0.10 /
  0.67 and Xrk at half its length 0.61 / 0.48 / 0.65, too little at typical.
- Caught: `PATH=$PWD/build/venv/bin:$PATH signoff sim signoff/onilck.toml model --corner C` (slow
  and fast with `--out build/signoff/onilck.sim.model.C`, three at once) on a clone of the tree of
  a751af6 with the patch applied (git apply), and again on a clone of 5ed3820 with the patch as
  committed (its text lines reworded, its change the same): the same figures to every printed
  digit.

| corner | relock (cycles) | grid worst | share over 24 | kick slope (tree) | cold start (us) | track_bw (MHz) | drift_bw (kHz) | jitter (ps) |
|---|---|---|---|---|---|---|---|---|
| typical | 81 | 33 | 5.2 % | 0.225 (0.471) | 13.94 | 8.37 | 63.5 | 0.413 |
| slow | 87 | 43 | 42.1 % | 0.099 (0.344) | 17.77 | 7.59 | 73.5 | 0.322 |
| fast | 269 | 33 | 3.1 % | 0.265 (0.424) | 13.19 | 8.54 | 59.1 | 0.525 |

  relock missed at every corner (the logic's worst, after returns that the weak kick leaves at the
  other zero and the zero choice's slip brings back); every other row met. The kick's peak pull
  fell from +50.6 / -62.2 ps to +19.3 / -31.8 ps at typical.
- The fault lives only in the patch: no circuit, block bench, tuning or loop bench changed. The
  model bench on the tree itself (9f39e16, above) gave the figures of the sign-off run of 6c4054e
  at every corner; no other bench was run. Its cost in a sign-off run is the model
  bench once a corner: 10.0 / 9.3 / 10.0 minutes of one core (user and system time under
  /usr/bin/time, the varactor copy's runs above, three at once on a machine shared with other
  work), about 29 core-minutes over the three corners, which the CI budget (notes/ci-budget.md)
  has not yet counted.
