# buf_cml2cmos: the tank's amplitude turned into clk_out delay

- Seen: in the locked loop the tank's amplitude follows each injection pulse (1.86 V, then 2.05 V,
  relaxing to 1.58 V peak-to-peak differential over ten tank cycles at typical), and the buffer's
  delay followed it: 31.1 ps peak to peak within each reference cycle (the loop's spur note). The
  buffer then was three AC-coupled, self-biased CMOS inverters per tank node, out taken from the inn
  side alone. Its block bench (benches/blocks/buf_cml2cmos.sp, schematic) gave a delay of 249 / 226
  / 215 ps at 0.2 / 0.4 / 0.6 V a side at typical (34 ps), 349 / 313 / 297 ps at slow (52 ps), 175 /
  162 / 156 ps at fast (19 ps); with the bench's amplitude-kick source (the pattern above, sine
  stand-in, amplitude only) it gave 6.75 ps peak to peak at typical (run with ngspice outside
  signoff with the old cell, in the work committed as a9031bd; not rerun since).
- Cause: a rail-to-rail inverter integrates its input's current into its load from the moment the
  input passes its trip point, so its delay grows as the input's slope falls; at 0.2 V a side the
  tank's slope is a third of that at 0.6 V. The inn side alone also sees the tank's common mode,
  which the injection pair's one-sided current kicks: likely why the loop's pattern (31 ps) is far
  larger than the amplitude-only bench's (6.75 ps).
- Tried (typical, same bench, run with ngspice outside signoff in the same work; figures are
  delay_rise over 0.2 to 0.6 V): one NMOS pair ahead of the inverters, 12.6 to 13 ps (the pair's own
  crossing stayed within 0.5 ps, the first inverter after it turned the pair's amplitude-dependent
  slope into delay); three pairs, 7.6 to 8.5 ps at typical but 15.5 ps and 45 to 62 % duty at slow
  (the third tail out of headroom, the swing collapsed); PMOS diode and cross-coupled loads, 60 to
  113 ps (the swing at 0.2 V collapsed). An NMOS pair with rppd loads at 1.2 V gives a gain of only
  1.2 to 1.7 at 2 GHz, so pairs keep the crossing but hardly steepen the edge, and the first
  rail-to-rail stage still sees a slope that follows the amplitude.
- Fix (partial): two NMOS pairs on the differential crossing, then two AC-coupled self-biased
  inverters and the driver (circuits/buf_cml2cmos.sp). That first version's spread over 0.2 to
  0.6 V was 15.05 / 16.07 / 12.82 ps (typical / slow / fast), the kick pattern 2.6 ps peak to peak
  at typical (from 6.75); the common mode no longer entered (0.6 ps over +-0.1 V). It failed the
  duty under mismatch at slow, 0.2 V (53.13 %); stages 3 and 4 were then made 1.5 times larger and
  stage 5 AC coupled too (notes/buffer-duty-slow-mismatch.md), which gave 15.08 / 15.53 / 12.68 ps
  and 2.63 / 2.56 / 2.22 ps of kick pattern (benches/blocks/buf_cml2cmos.sp, schematic). Current
  figures: the cell's header and the buffer's doc.
- Not reached: the ~5 ps spread over 0.2 to 0.6 V. What would: more gain ahead of the first
  rail-to-rail stage at 2 GHz than NMOS pairs with resistor loads give at 1.2 V (a CMOS
  linear-gain stage that does not clip, or a pair with more headroom), not tried.
