# The kick, row by row against the sign-off run before it

Every row of onilck's locked limits, in the sign-off run of eb59562 (the last before the kick,
the switch pulling in PULLIN and RELOCK; the README's table until this work) and in the sign-off
run of 01044ee (`.ci/run` on a fresh clone with an empty HOME: the kick in PULLIN and RELOCK from
the first returning edge, inj_pair's drains on the tank, refd 33 ps earlier at trim code 16),
typical / slow / fast. What changed and why, row by row.

| row | eb59562 | 01044ee | what moved it |
|---|---|---|---|
| range_low (GHz) | 1.713 / 1.649 / 1.773 | 1.699 / 1.637 / 1.759 | inj_pair's drains on the tank (about 1.1 % of f lower at fixed codes) |
| range_high (GHz) | 2.546 / 2.515 / 2.568 | 2.508 / 2.478 / 2.528 | the same load |
| bank_overlap (%) | 339 / 285 / 392 | 343 / 283 / 395 | the same load, the steps' ratio to the DAC's span |
| varactor_span (steps) | 4.39 | 4.43 | the same load |
| jitter (ps, model) | 0.404 / 0.309 / 0.492 | 0.399 / 0.327 / 0.502 | the new landing codes and pull curves |
| spur (dBc) | -52.5 / -69.6 / -66.8 | -50.0 / -61.8 / -66.4 | the loop at the new codes; the tracking injection is the switch's as before, kick_en low |
| period_error (ps) | 1.38 / 2.04 / 0.70 | 1.75 / 2.34 / 0.96 | the loop at the new codes (met; its stretch of 2 ps missed at slow, as before) |
| duty_locked (%) | 0.58 / 0.96 / 0.45 | 0.58 / 0.96 / 0.45 | |
| duty (%) | 49.26 to 50.41 | 48.92 to 50.50 | the buffer bench at its own presets (30 samples a corner) |
| pd_offset (ps) | 1.28 | 1.28 | |
| track_bw (MHz, model) | 8.65 / 7.30 / 10.12 | 9.24 / 7.77 / 10.72 | the switch's slope at the new landing codes |
| drift_bw (kHz, model) | 68.9 / 76.0 / 56.3 | 61.7 / 70.1 / 52.6 | the varactor's gain at the new codes |
| cold_start (us, model) | 12.68 / 15.57 / 14.08 | 15.43 / 14.13 / 12.28 | the kick's pull-in ends at the chosen zero with one polarity test and no slip (slow and fast faster); the bank search takes 1208 cycles at typical against 812 (docs/datasheet.md's table of states) |
| relock (cycles, model) | 86 / 91 / 87 (missed) | 21 / 23 / 20 (met) | the kick's one stable zero: no return left at the other zero, no slip (notes/relock-kick-attempts.md) |
| power (mW, typical) | 10.21 | 10.28 | pulse_gen's kick path and inj_pair's driver idle |
| lock (wander, ps) | 1.83 / 2.05 / 1.66 | 1.34 / 1.54 / 2.03 | the loop at the new codes |
| agreement (%) | 9.44 / 6.48 / 8.73 | 6.39 / 3.84 / 6.97 | the same |
| logic_bench, cases, reset | 0 (six listed), 70, 0 | 0 (twelve listed), 71, 0 | the relock checks pass; nine cases read the new landing (notes/logic-cases-kick-tank.md) |
| slack_setup / hold (ns) | 0.788 / 0.105 | 0.433 / 0.104 | the logic's new outputs (kick_en, inj_hold) and the selection's gates |
| route_clean | 0 | 0 | |

bank_inj's row (bank_dnl 0.040 / 0.036 / 0.046 LSB) is the same: its cell did not change. Faults:
3 of 3 caught before, 4 of 4 now (the kick left out of RELOCK, caught by the three relock cases).
