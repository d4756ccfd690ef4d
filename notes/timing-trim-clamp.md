# refd trim: off bits clamped by their switch's junction

- Seen (scratch deck of pulse_gen run with ngspice outside signoff in the work committed as a9031bd,
  typical, schematic, the trim's node tt falling on refd's rising edge): refd's first edge after the
  operating point moved only 2.2 ps a code against 3.4 to 3.7 ps on the third edge, and the step
  fell toward the high codes.
- Cause: an off bit's cap_cmim bottom plate floats on its NMOS switch's drain. With tt falling by
  vdd, the plate is pushed about 1 V below vss, the drain junction conducts, and the off bit loads tt
  in part; the plate's level then pumps up over a few edges, so the first edges differ from the later.
- Fix: the trim stage moved one inversion earlier in refd's chain (an inverter added after the
  receiver) so that tt rises on refd's rising edge: an off plate is pushed up (junction reverse
  biased) and falls back to about vss, never below. The first edge then comes within about 1 to 5 ps
  of the later ones at every code alike (benches/blocks/pulse_gen.sp prints the difference).
