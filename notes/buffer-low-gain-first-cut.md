# buf_cml2cmos: too little gain at 0.2 V in the slow corner

- Circuit: AC-coupled self-biased inverter (n 2u, p 4u) on each tank node, weak cross-coupled
  inverters, then inverters of 4u/8u, 12u/24u, 36u/72u into 0.5 pF (four stages).
- Seen (benches/blocks/buf_cml2cmos.sp, slow, 0.2 V a side): duty_pct 46.33, and trise_ps read
  1067: out did not cross 80 % of vdd on every cycle. The first stage gave a gain of only about 1.5 at
  2 GHz, because it drove a stage twice its size plus the cross-coupled pair (0.19 V in, 0.29 V out).
- Fix: stage 2 the same size as stage 1 (fan-out 1) and one more stage (five in all, out taken from
  the inn side to stay in phase with inp).
- After: slow 0.2 V duty_pct 51.12, trise_ps 63.2; typical 50.41 to 50.80 over 0.2 to 0.6 V.
