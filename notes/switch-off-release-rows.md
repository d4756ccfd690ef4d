# The rows after the switch was held off between pulses and the divider's release was centred

What moved, row by row, from the sign-off run of commit 01044ee to the sign-off run of commit
6c4054e (`.ci/run` on a fresh clone with an empty HOME, both runs; the figures are signoff's
spec/values.csv and the benches' logs of each run). Every binding row is met in both; the stretch
row period_error_stretch now misses at slow and at fast (signoff/pending, stretch-period-error).

## The three changes between the two runs

1. bank_inj: the switch off between pulses. The driver's PMOS XDIp has its source and well on the
   switch's well nw, a 2.4 pF MIM reservoir XCr holds nw, XRw (about 100 kohm) sets its rest level,
   the ties are 4u and the driver 12u / 24u (bank_inj's header, notes/bank-inj-switch-idle.md). It
   moves the pull's on-time and so its slope at the zero, and the tank's loading.
2. pulse_gen: div_rstb through two more delay stages (notes/div8-release-centred.md), so that the
   divider's first counted edge after a release is the detector's slot's at every corner. It moves
   nothing in lock except which edge the divider counts.
3. onilck/closedloop.py: the harness no longer feeds the logic a div edge at the divider's stale
   alignment in the cycle after div_rst falls (notes/logic-harness-div-release.md). It moves the
   model bench's and the logic bench's runs of the logic, not the transistor decks.

Runs that separate them (each outside CI, one bench at one corner, `signoff sim
signoff/onilck.toml BENCH --corner C`):
- the loop bench at typical on 15b7e2e (change 2 alone): every loop row of 01044ee's typical column
  to its printed digits, div_refd_ps −3.06 ps;
- the loop bench at slow on 1c2f8c3 (change 2 alone) and on f33f33d (neither change: the former
  release): the former release read div_refd_ps −499.3 ps and 01044ee's slow rows to their printed
  digits, so 01044ee's slow loop ran with div a tank period early against refd; the new release
  read wander 1.27 ps, spur −52.4 dBc, period_pp 2.79 ps, agree 6.83 %;
- the model bench at typical and slow on 19a4ecb (change 1 alone; notes/bank-inj-switch-idle.md):
  track_bw 8.37 / 7.25 MHz, relock 23 / 23, cold start 14.45 / 13.80 us, jitter 0.413 / 0.323 ps.
No run at fast separates change 1 from change 2; at fast the former release already left at least
219.7 ps either way of the slot (div8's block bench on a1811b1), so the fast column's moves are
put down to change 1, by that reading and not by a run.

## Row by row (typical / slow / fast; 01044ee → 6c4054e)

| row | 01044ee | 6c4054e | what moved it |
|---|---|---|---|
| range_low (GHz) | 1.699 / 1.637 / 1.759 | 1.698 / 1.636 / 1.758 | change 1, the only one the tuning bench sees (its mechanism not separated) |
| range_high (GHz) | 2.508 / 2.478 / 2.528 | 2.506 / 2.479 / 2.510 | change 1 (as above); at fast the highest code moved 18 MHz down |
| bank_overlap (%) | 343 / 283 / 395 | 346 / 279 / 379 | change 1 (as above) |
| varactor_span (steps) | 4.43 | 4.46 | change 1 |
| jitter (ps) | 0.399 / 0.327 / 0.502 | 0.413 / 0.323 / 0.530 | change 1 (0.413 / 0.323 with change 1 alone), through beta (0.341 / 0.303 / 0.332 at the lock point) among others; the terms of this run are in docs/noise.md |
| spur (dBc) | −50.0 / −61.8 / −66.4 | −50.0 / −52.4 / −46.8 | slow: change 2 (−52.4 with change 2 alone); fast: change 1 |
| period_error (ps) | 1.75 / 2.34 / 0.96 | 1.81 / 3.06 / 2.51 | slow: change 2 (2.79) then change 1; fast: change 1; stretch ≤ 2 now missed at slow and fast |
| duty_locked (%) | 0.58 / 0.96 / 0.45 | 0.65 / 1.13 / 0.46 | change 1 (change 2 alone left 0.58 at typical and 0.96 at slow) |
| duty (%) | 48.92 to 50.50 | 49.24 to 50.58 | change 1, the only one the buffer bench sees |
| pd_offset (ps) | 1.28 | 1.28 | none (bbpd unchanged) |
| track_bw (MHz) | 9.24 / 7.77 / 10.72 | 8.37 / 7.25 / 8.11 | change 1: the pull's slope 0.372 / 0.324 / 0.408 → 0.342 / 0.311 / 0.345 |
| drift_bw (kHz) | 61.7 / 70.1 / 52.6 | 66.8 / 73.5 / 57.2 | change 1 (65.0 / 71.1 at typical / slow with change 1 alone), then change 3 |
| cold_start (us) | 15.43 / 14.13 / 12.28 | 14.45 / 11.62 / 12.20 | typical: change 1 (14.45 with change 1 alone); slow: change 3 (13.80 with change 1 alone; the harness's false reference loss in the first INJOFF is gone) |
| relock (cycles) | 21 / 23 / 20 | 23 / 23 / 22 | change 1 (23 / 23 with change 1 alone); with it the kick's zero sits 32.5 / 4.2 / 25.4 ps before the switch's chosen zero (16.9 / 1.1 ps before and 3.5 ps after in 01044ee); how that sets the worst return was not traced |
| power (mW) | 10.28 / 9.05 / 12.29 | 10.26 / 9.04 / 12.29 | within 0.2 %: not separated |
| wander (ps) | 1.34 / 1.54 / 2.03 | 1.86 / 1.38 / 1.26 | slow: change 2 (1.27) then change 1; typical and fast: change 1 |
| agreement (%) | 6.39 / 3.84 / 6.97 | 7.60 / 10.27 / 11.11 | slow: change 2 (6.83) then change 1; see "Open" |
| logic (failures, cases, unknowns) | 0, 71, 0 | 0, 77, 0 | six new cases (docs/logic.md); change 3 moved one case's figures (lossoflock_restart_slow) |
| slack_setup, slack_hold (ns), violations | 0.433, 0.104, 0 | 0.433, 0.104, 0 | none (the RTL is unchanged) |
| bank_dnl (LSB) | 0.040 / 0.036 / 0.046 | 0.040 / 0.036 / 0.046 | none to three digits |

The loop bench's other prints (not rows): div_refd_ps −6.36 / −8.18 / −3.43 ps (not printed in
01044ee's run); oxide_max_v 1.51 / 1.42 / 1.64 → 1.567 / 1.421 / 1.738 V, now XDIp's gate to its
source on nw at typical and fast (it holds nw against vss between pulses); junction_fwd_v 0.097 /
0.105 / 0.083 → 0.132 / 0.174 / 0.137 V, the switch's p+ against nw, which sits below the tank's
peaks by the ties' drop and each pulse's droop.

## Open

- The model's pull decks (onilck/params.py) start the tank from 50 mV with nw at its rest level
  (vdd, through XRw) and place the first pulse 5 ns in, when nw is still about 0.16 V below its
  level in lock at typical (notes/bank-inj-switch-idle.md). A lower well turns the switch on
  sooner and off later, so the scanned pull is likely stronger than the locked tank's. The
  agreement at slow and fast grew by 3.4 and 4.1 points with change 1 (the transistor loop's well is
  preset and settled); whether that is the cause was not run. A preset of nw in those decks, or a
  longer settling before the first pulse, is the next step.
- The fast corner's spur (−46.8 dBc) and period_pp (2.51 ps) are the worst of the three corners
  now; they meet their rows, and their cause beyond "change 1" was not analysed.
