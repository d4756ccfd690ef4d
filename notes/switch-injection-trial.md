# The switch injection: its trial, and the product

The PMOS switch across the tank is the product's injection since commit 89f5975 (bank_inj's XSW
40u with its well ties and driver, div2_tspc's polarity select, onilck_ctrl's polarity tests). What
the trial below left open was met on the way in: the pull curve folded by half a period, so the scan
stays at 7 + 6 pulses (notes/model-pull-fold.md); PULLIN's own polarity test for a tank caught at
the other zero (notes/logic-pullin-two-zeros.md); the loop bench's phase read before each pulse, its
start on the side away from the unstable zero, and the deck at the zero and polarity of the model's
calibration (notes/loop-agreement-phase-window.md); the planted slip of the new injection in its
polarity select (notes/fault-pulse-width.md); CI back under its budget (notes/ci-budget.md).
period_error stays open at fast (notes/loop-period-error.md).

## What the switch changed, row by row

The sign-off run of 15ec7a7 (the current injection: the NMOS pair over the 112u pulsed tail;
period_error from that of 4c123a5, the same design) against the sign-off run of 89f5975 (the switch),
both `.ci/run` on a fresh clone, typical / slow / fast:

| row | 15ec7a7 (current injection) | 89f5975 (switch) |
|---|---|---|
| range_low, range_high (GHz) | 1.697 / 1.638 / 1.758; 2.488 / 2.457 / 2.495 | 1.713 / 1.652 / 1.774; 2.546 / 2.508 / 2.572 |
| bank_overlap (%), varactor_span | 334 / 282 / 372; 4.34 | 339 / 281 / 394; 4.39 |
| jitter (ps, model) | 0.411 / 0.358 / 0.523 | 0.404 / 0.425 / 0.516 |
| spur (dBc) | -33.9 / -34.1 / -33.3, unmet | -49.3 / -44.4 / -51.7, met |
| period_error (ps) | 20.18 / 21.29 / 22.62, unmet | 1.92 / 4.22 / 6.35, unmet at fast |
| duty (%, 30 samples a corner) | 49.54-50.40 / 49.29-50.33 / 49.67-50.45 | 49.51-50.41 / 49.26-50.32 / 49.59-50.36 |
| pd_offset (ps, worst of 30) | 1.28 | 1.28 |
| track_bw (MHz) | 10.15 / 10.05 / 9.62 | 8.66 / 6.76 / 10.23 |
| drift_bw (kHz) | 63.4 / 61.3 / 60.4 | 68.7 / 79.8 / 58.1 |
| cold_start (us) | 7.35 / 13.64 / 13.99 | 15.24 / 14.54 / 9.99 |
| relock (cycles) | 16 / 20 / 19 (16 phases) | 17 / 21 / 11 (32 phases, 16 a polarity) |
| power (mW) | 10.84 / 9.54 / 12.90 | 10.20 / 9.01 / 12.25 |
| wander (ps) | 0.94 / 1.50 / 1.41 | 1.39 / 1.80 / 0.99 |
| agreement (%) | 9.30 / 4.63 / 9.58 | 5.82 / 5.00 / 6.62 |
| logic bench | 0 failures, 14 cases | 0 failures, 26 cases (4 listed misses) |
| setup, hold slack (ns) | 1.182, 0.117 | 0.831, 0.101 |
| bank_dnl (LSB) | 0.040 / 0.036 / 0.046 | 0.040 / 0.036 / 0.046 |
| inj_offset_ps (transistor loop) | -0.30 / +1.44 / -2.79 | +1.09 / -15.78 / +1.36 |
| detector's zero at trim code 16 (ps) | -1.7 / +22.1 / -13.1 | z0 -33.98 / -32.28 / -32.07 |
| calibration (bank, DAC, trim) | 32, 93.8, 16 / 28, 107.25, 20 / 36, 87.19, 11 | 34, 93.41, 7 / 30, 109.35, 10 / 40, 105.28, 4 (pol 1 / 1 / 0) |
| slope at the zero | 0.391 / 0.393 / 0.377 | 0.339 / 0.274 / 0.389 |

What moved, and why as far as known:
- The spur fell by 11 to 18 dB: the switch pulls the differential voltage toward zero at a zero
  crossing and draws no common-mode charge, where the current pulse added energy each time.
- The period error fell from 20 to 23 ps to 2 to 6 ps; what is left is the crossing under the
  pulse at the pol = 0 zero (notes/loop-period-error.md).
- The range moved up by 15 to 60 MHz, with the tank's loads: the 200u pair and the 112u tail
  gave way to the 40u switch, its 2u well ties and its driver (not traced further).
- track_bw fell, at slow most (6.76 MHz, limit 5): the switch's on-resistance is 1.33 times
  typical's at slow, and the pulse's width no longer adds pull there (the pull saturates near a
  quarter period). cold_start rose at typical, mostly in the bank search (1010 cycles against 302:
  where the target falls among its trials; tools/coldstart_states.py on the run's model bench
  folder), then PULLIN's polarity tests (44 cycles). drift_bw rose at typical and slow (not traced; the landing codes moved with the
  tank's loads).
- The detector's zero moved by about -32 ps: refd is two stages later (the switch's lock moved a
  quarter tank period against refd: notes/loop-switch-detector-slot.md), and z0 is now read at the
  pol = 0 zero. The slow corner's injection offset, -15.8 ps in the transistor loop against -3.6 ps
  in the model there, is the loop deck started at the model's trim code without ZCAL on transistors:
  the transistors' detector zero sits about 12 ps from the model's at slow (not traced).

## The trial (commits up to 908a60e)

The PMOS switch across the tank (the spur's third attempt, notes/loop-spur-attempts.md) was carried
through the whole design in commits that main's history holds (their last tree is commit 908a60e,
merged with main's tree unchanged): bank_inj's switch
XSW with its well following the higher tank node (XWp, XWn) and a driver inverter, drawn
(layout/bank_inj.py, SIGNOFF PASS of signoff/bank_inj.toml at 40u); div2_tspc's polarity select
pol (pol = 0 counts clk_out's rising edge, pol = 1 the falling one); onilck_ctrl's polarity test
(state POL, registers POL and POL_RD, and its catches); the model's two stable zeros (the pull scan
at 11 coarse pulses and a dense run and local fit at each zero, relock at 32 returning phases); the
loop deck with the logic's pol, the tank's oxide and junction figures. It is not in the product
because, at the last sizes run, rows that the product meets today were missed. The figures below are
from `signoff sim signoff/onilck.toml BENCH --corner C` on those trees (the drawn bank extracted),
2026-12-20.

- What it gives (loop bench, transistors): spur -55.0 dBc at typical (the switch at 42u, tree
  3e1af40), -48.9 at slow and -52.4 at fast (40u, the coarse run at 11 pulses, tree e1c13b1); period_pp_ps 1.62 / 10.9 / 6.4 ps; wander 2.19 / 1.40 /
  1.12 ps; power 10.25 / 9.04 / 12.25 mW; the largest voltage across a thin-oxide device of the tank
  1.56 / 1.48 / 1.64 V (a bank switch's plate to its gate), the switch's junctions at most 0.07 V
  forward at slow and fast.
- What it missed (model bench at 40u on the tree of 82161de, the other zero's dense run and fit): cold start 22.5 us at typical
  (PULLIN ran to its 1023-cycle limit: with two zeros the divider, reset every 16 cycles, can count
  the edge half a period from the detector's slot, so the slip direction it reads is wrong half the
  time), relock 20 / 23 / 15 cycles (slow within the 24 by one), track_bw 8.80 / 6.19 / 10.33 MHz;
  agreement 23.6 % at fast in the loop bench (tree e1c13b1); and its model-moving fault (the
  varactor at twice its width, the model bench at typical on 82161de with the patch applied)
  raised drift_bw only to 73 kHz, though relock then read 313 cycles (not traced).
- Causes found on the way, each with its fix in those commits: the lock moved a quarter tank period
  against refd (notes/loop-switch-detector-slot.md in 908a60e; the select's sense swapped and refd two
  stages later); the coarse run's 7 pulses read relock 34 cycles at slow where 11 read 18; the other
  zero's slope from one pulse was a chord's (0.452 against 0.391 at e = 0 at fast); a pass-gate width
  element gave the pull +2.6 ps at most on the early side at slow (the amplitude's kick grows faster
  than the pull with the on-time); the pulse-width fault is not felt by the switch (its pull goes as
  the sine of the on-time over a quarter period, near its top).
- Left for it: PULLIN's reading with two zeros (for example the polarity test before the pull-in
  gear's last steps, or PULLIN's divider resets with both polarities), the spread of the pull over
  the corners (the switch's on-resistance: 1.33 times typical's at slow, 0.74 at fast), the
  model-moving fault, and the CI cost of the pull scan (the parameter decks 580 to 630 s a run with
  11 + 12 pulses against 412 to 459 s with 7 + 7).
