# What the drawn inj_pair changed, row by row

The runs compared: the sign-off run of f148c19 (inj_pair a schematic with estimated wire loads, XK1
10u / 20u, the tail 120u; bank_inj extracted) and the sign-off run of 486c4b4 (`.ci/run` on a fresh
clone with an empty HOME: inj_pair drawn and extracted in every bench, XK1 16u / 32u, the tail 144u;
notes/inj-pair-layout.md). Both runs: SIGNOFF PASS on every configuration, every binding row met at
typical, slow and fast. Figures typical / slow / fast, from each run's spec/values.csv; the rows of
the model bench are model estimates, those of the tuning, loop and buffer benches transistors.

| row | unit | f148c19 | 486c4b4 |
|---|---|---|---|
| range_low | GHz | 1.698 / 1.636 / 1.758 | 1.690 / 1.629 / 1.750 |
| range_high | GHz | 2.506 / 2.479 / 2.510 | 2.486 / 2.459 / 2.490 |
| bank_overlap | % | 346.1 / 279.5 / 379.2 | 345.5 / 278.1 / 385.0 |
| varactor_span | steps | 4.461 | 4.455 |
| jitter (and its stretch row) | ps | 0.4131 / 0.3233 / 0.5295 | 0.4232 / 0.3295 / 0.5904 |
| spur | dBc | -50.32 / -52.37 / -46.83 | -44.20 / -51.93 / -48.58 |
| period_error (and its stretch row) | ps | 1.789 / 3.062 / 2.509 | 3.227 / 3.156 / 2.328 |
| duty_locked | % | 0.646 / 1.128 / 0.456 | 0.658 / 1.148 / 0.470 |
| duty (30 samples a corner) | % | 49.39-50.58 / 49.24-50.36 / 49.53-50.54 | 49.36-50.37 / 48.96-50.24 / 49.63-50.33 |
| pd_offset | ps | worst 1.276 | worst 1.276 |
| track_bw | MHz | 8.366 / 7.249 / 8.113 | 7.453 / 7.313 / 8.267 |
| drift_bw | kHz | 67.12 / 70.85 / 57.28 | 68.97 / 74.32 / 59.93 |
| cold_start | us | 14.45 / 11.62 / 12.20 | 11.86 / 11.72 / 14.44 |
| relock | cycles | 23 / 23 / 22 | 24 / 23 / 22 |
| power (typical) | mW | 10.26 | 10.28 |
| lock_typical, lock_corners (wander) | ps | 1.890 / 1.384 / 1.259 | 2.077 / 1.308 / 1.452 |
| agreement | % | 7.533 / 10.27 / 11.11 | 3.480 / 11.96 / 10.58 |
| logic_bench, logic_cases, logic_reset | | 0, 84, 0 | 0, 84, 0 |
| slack_setup, slack_hold, route_clean | | 0.327 ns, 0.115 ns, 0 | the same |
| bank_dnl (bank_inj alone) | LSB | 0.0401 / 0.0356 / 0.0459 | the same to every digit |
| kick_charge (inj_pair alone) | pC | (no row: not drawn) | 3.042 / 1.678 / 4.470 |

What moved and why, where it is known:

- The tank. Each tank node carries about 42 fF more wiring on the extraction than the estimates'
  2 fF (outp 44.42, outn 44.39 fF, most of it js's coupling to the drains), so the free-running
  frequency at the same codes is 0.51 to 0.53 % lower than on the bare schematic (`make
  pair-views`, docs/model.md). The range rows fall by 0.4 to 0.8 % and the calibration lands one
  bank code lower at every corner (bank 31 / 26 / 35 against 32 / 27 / 36). No range row is near
  its limit.
- The pulls. At the landing codes the switch's slope at the chosen zero is 0.318 / 0.308 / 0.349
  on the extraction (0.342 / 0.311 / 0.345 in f148c19's run, at its codes), and beta at the
  model bench's calibrated point 0.310 / 0.305 / 0.338: track_bw follows, -10.9 % at typical, +0.9 % at slow,
  +1.9 % at fast. drift_bw rises by 3 to 5 %, jitter by 2.4 / 1.9 / 11.5 % (fast's the most; not
  analysed further: the noise sources are measured at the new codes).
- Relock. The kick on the extraction is weaker in the tank than on the bare schematic (its slope
  at its zero 0.460 / 0.324 / 0.445 against 0.501 / 0.369 / 0.477; the delaying lobe 5 to 9 ps
  smaller); with the tail at 120u slow's relock reached 24, and the tail went to 144u (attempt 5 of
  notes/inj-pair-layout.md). Typical rose from 23 to 24, at its limit: every returning phase takes
  23 or 24 cycles there, the kick's 17 pulses and then the switch's pull from the kick's zero, 34.6
  ps from the switch's (32.5 ps on the schematic before), to within 3 ps. The lever left is the
  kick's place in time (pulse_gen's kick path, not retrimmed since XK1 grew and kg came 4 to 7 ps
  earlier).
- Cold start moves with the sequence that the new codes give (the bank search's path, PULLIN's
  polarity tests): -2.6 us at typical, +2.2 us at fast, all within 20 us; not broken down by state
  for this run.
- The typical transistor loop. spur -50.3 to -44.2 dBc, period_error 1.79 to 3.23 ps and wander
  1.89 to 2.08 ps, while slow and fast moved by under 2 dB and 0.2 ps (fast's spur and period
  improved). The typical loop now runs at bank 31, DAC preset 90 + fraction (it ran at bank 32,
  DAC 91.83), trim 14 (16 before); which of these sets the larger per-pulse correction was not
  traced. Both binding rows keep margin (spur 4.2 dB, period 1.8 ps); the stretch row
  period_error_stretch (2 ps) is now missed at every corner (signoff/pending, stretch-period-error).
- The agreement between model and transistors improved at typical (7.5 to 3.5 %) and moved by under
  2 points at slow and fast.
- Unchanged: pd_offset (bbpd alone), the logic's rows (RTL only), the flow's (routed logic), bank_dnl
  (bank_inj alone).

The faults, all caught in both runs: the two layout faults (bank_inj's missing via, inj_pair's
missing gate via, both by LVS); bbpd's tenfold trim (pd_offset 56.2 ps); the three logic faults
(their own tests); pulse_gen's kick-width resistor drawn square, by relock: 28 / 85 / 24 cycles at
typical / slow / fast in 486c4b4's run (81 / 87 / 269 in f148c19's; the stronger drawn kick brings
more of the returns back through the shortened kick, and typical and slow still miss the 24).
