# refd earlier at trim code 16: the detector's zero about 33 ps off at every corner

- Seen: the model bench read the detector's zero at trim code 16 (z0, the divider output's advance
  against its designed position at which the detector's decision flips) at -34.0 / -32.3 / -32.1 ps
  at typical / slow / fast. These are the figures this change started from; their run is not on
  this branch and was not repeated here. So refd sampled about 33 ps too late against the
  injection's zero, by about the same time at every corner, and the zero calibration set the trim
  at 7 / 11 / 4, not near 16. A kick injection used during pull-in turns that offset into a
  frequency offset at the hand-over to the switch.
- Aim: refd 33 +- 3 ps earlier at code 16 at typical, slow and fast alike, so that z0 stays equal
  over the corners (within 2 ps), with the chain's parity, the trim's range and step, q5 and q6,
  inj, the pulse's width, div_rstb and the latches as they were.
- Why a plain gate-delay change does not do: a change of gate fan-outs moves refd as a gate delay
  does, and Xcn does the same through the trim's driver and receiver. So 33 ps at typical comes out
  about 45 ps at slow and 25 ps at fast, outside the +-3 ps. z0 is flat over the corners, so the
  change must be flat too, and flat is not how the chain's own gate delays scale.

## The tries

A scratch deck held pulse_gen copies side by side at code 16 (the z ports tied to the rails), each
with its own source resistor and with refd into bbpd and 3 fF as in the block bench, and it read
refd's second edge. Its unchanged copy read 1264.17 / 1751.5 / 945.12 ps; the block bench reads
1264.2 / 1751.5 / 945.2. Changes of refd at code 16, typical / slow / fast, in ps:

| change | typical | slow | fast |
|---|---|---|---|
| p1..p6 idle gates 4.2u to 3.1u | -87.3 | -119.5 | -65.9 |
| p1..p6 idle gates 4.2u to 3.78u (fan-out alone, for 33 at typical) | -33.3 | -45.6 | -25.1 |
| Xcn removed (the most Xcn can give) | -19.3 | -26.1 | -14.1 |
| Xcn removed, p1..p6 at 4.03u | -32.8 | -44.6 | -24.3 |
| cap_cmim 3.5u square on p3, fan-outs as they were | +51.3 | +82.9 | +33.8 |
| p1..p6 at 3.1u, cap_cmim 3.86u square on p3 | -26.0 | -20.2 | -25.6 |
| p1..p6 at 3.0u, 3.7u square on p3 | -38.7 | -38.8 | -34.7 |
| p1..p6 at 3.0u, 3.85u square on p3 (taken) | -34.3 | -31.7 | -31.8 |
| p1..p6 at 2.9u, 3.85u square on p3 | -42.3 | -42.6 | -37.9 |
| p1..p6 at 2.9u, 4.0u square on p3 | -37.7 | -35.2 | -34.9 |
| p1..p6 at 3.0u, 2.7u square on p2 and on p5 | -31.6 | -29.4 | -30.9 |

A fan-out change scales 1.37 / 0.75 of its typical move at slow / fast, and Xcn 1.35 / 0.73. A
cap_cmim load on a 1u/2u stage scales 1.62 / 0.66, because cap_cmim's own wcs/bcs corner (+-10 %)
comes on top of the driver's. A second scratch deck of 6-stage chains showed the same: per stage,
4.2u idle gates gave 77.4 / 106.9 / 58.2 ps, no load 25.9 / 36.3 / 19.1, and a 3.5u square
cap_cmim 76.5 / 116.7 / 51.9. Read linearly, an equal change is about 94 ps less fan-out delay and
about 60 ps more cap_cmim delay at typical. The cap's size sets the balance between slow and fast,
and the fan-out sets the amount. p1..p6 at 3u with 3.85u square on p3 came closest to z0's own
pattern.

## The result

benches/blocks/pulse_gen.sp on the tree of commit 6fbca82, one whole run at each corner, against
the same bench on c2a76e2 (the command in pulse_gen's header):

- refd at code 16: 1264.2 to 1230.0 ps (-34.2) at typical, 1751.5 to 1719.9 (-31.6) at slow, 945.2
  to 913.4 (-31.8) at fast. Codes 0 and 31 move by the same to 0.05 ps.
- If the model bench's other terms stay, z0 at code 16 becomes about +0.2 / -0.7 / -0.3 ps. This
  was not rerun, and neither were the calibration's trims.
- Trim: step 3.528 / 4.816 / 2.556 ps before, 3.528 / 4.815 / 2.556 after (min to max 3.22 to 4.02,
  4.30 to 5.51, 2.38 to 2.86). The range about code 16 is -59.4 / +50.0, -81.5 / +67.8 and
  -42.7 / +36.5 ps (within 0.05 ps of before). Monotone at every corner.
- inj (peak, width, delay, centre, edges), injb, the skip test, div_rstb's fall, rise and edge, the
  inj_en changes and the input charges equal before to the printed digit. The supply drops by 1.5 /
  0.9 / 2.2 uA.
- Off the three corners, from the scratch deck (the same two copies), refd moved by -37.2 ps at tt
  with 1.14 V and 100 C, -31.5 ps at tt with 1.26 V and 0 C, and -29.1 ps at ss with wcs passives,
  1.2 V and 27 C. The equal change is a fit to the three corners, in which cap_wcs comes with ss and
  cap_bcs with ff. Whether z0 itself stays flat at such points was not measured: the model bench
  runs the three corners only.
- Not updated here: docs/timing.md (the p stages' sizes), docs/datasheet.md and docs/logic.md
  (refd's delays at code 16 and over the codes) and the README (the trim step at slow, 4.82 ps, now
  4.81) still give the former figures.
