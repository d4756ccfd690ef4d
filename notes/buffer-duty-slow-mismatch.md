# buf_cml2cmos: duty over 53 % under mismatch at slow, 0.2 V, from the DC-coupled stage 5

- Circuit: two NMOS pairs on the tank, then AC-coupled self-biased inverters 2u/4u (stage 3) and
  4u/8u (stage 4), then stage 5 (12u/24u) DC coupled from stage 4, stage 6 into 0.5 pF.
- Seen (benches/blocks/buf_cml2cmos_mc.sp, slow, 0.2 V a side, seeds 1 to 30, schematic): duty_pct
  49.28 to 53.13 % (seed 7), mean 51.04, sd 0.88; nominal (no mismatch) 50.98 %. Moving stage 2's
  tail from 8u to 12u had brought the nominal figure from 53.4 to 50.98 % but left seed 7 at 53.13 %.
- Cause, from the internal nodes of the same bench (slow, 0.2 V, run with ngspice outside signoff in
  the work committed as a9031bd): stages 3 and 4 gain only about 1.7 and 1.2 there (a3 0.33 V peak
  to peak, stage 3's output 0.58 V, stage 4's output 0.67 V, about 5 V/ns at its mid level), so
  stage 5 slices a slow, not yet square edge at its own trip point. Its mismatch against stage 4's
  self-bias point and the unequal rise and fall of a weak stage moved the duty there: stage 4's
  output 50.11 % -> stage 5's 51.02 % nominal, 50.65 % -> 52.69 % at seed 7. The pairs' own offsets
  came next (51.50 % at stage 2's differential output at seed 7), but the AC coupling into stage 3
  takes part of that back.
- Tried (slow, 0.2 V, 30 seeds; then the block bench's delay spread over 0.2 to 0.6 V at typical /
  slow / fast, against 15.05 / 16.07 / 12.82 ps before):
  - stage 5 AC coupled and self-biased (cap_cmim 12u x 12u, rppd 21 kohm): 49.04 to 50.31 %,
    sd 0.29; spread 14.88 / 17.66 / 12.48 ps (slow worse);
  - stages 3 and 4 doubled (4u/8u, 8u/16u): 49.78 to 51.17 %, sd 0.35; spread 15.70 / 14.44 /
    13.77 ps (typical and fast worse), 0.1 mW more;
  - stage 4 alone doubled: spread 11.96 / 14.78 / 14.44 ps, but nominal duty 51.78 % at slow 0.2 V
    (stage 3 into a fan-out of 4); with stage 5 AC coupled as well: 11.74 / 16.64 / 14.32 ps;
  - stages 3 and 4 at 1.5 times (3u/6u, 6u/12u) alone: spread 15.15 / 15.88 / 12.97 ps, nominal
    duty 50.42 % at slow 0.2 V (not run under mismatch).
- Fix: stages 3 and 4 at 3u/6u and 6u/12u (cap_cmim 8u and 10u square) and stage 5 AC coupled and
  self-biased like stages 3 and 4 (two devices more): each of stages 3 to 5 now slices at its own
  input's mean. Figures in the cell's header and the buffer's doc (benches/blocks/buf_cml2cmos.sp
  and buf_cml2cmos_mc.sp at typical, slow and fast).
- Also found: one line of the cell header's figures had lost its `*` in the first column, so the
  cell did not parse (ngspice: "incomplete or empty netlist"); fixed with the header's rewrite.
