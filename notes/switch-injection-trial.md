# The switch injection: built and run, not yet in the product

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
