# Buffer bench: the duty read 0.8 points high from the operating point start

- Seen (benches/buffer.sp's first form: the tank started as onilck.tank's decks start it, outp and
  outn 36 mV above and below vdd while the operating point is found, nothing else preset; typical,
  seed 1, 2 ps steps, 30 ns; ngspice -b on the deck signoff wrote, run outside signoff on the cells
  of 98df45d): the duty of single cycles read 52.1 % at 2 ns, 50.68 at 4, 50.05 at 6, 49.83 at 8
  and 49.77 % from 10 ns on (49.775 % over cycles 40 to 59). A window of cycles 2 to 21 read
  50.58 %, 0.80 points high; the slow corner's first cycles read 54.8 % and settled only by 18 ns.
- Cause (the same run's internal nodes, means over a cycle against the operating point):
  - the start's 76 mV across the tank goes through the DC-coupled pairs: op2 sits 75 mV above
    its mean in the oscillating state (0.9676 against 0.8898 V), so stage 3's coupling capacitor
    XC3 starts with a charge some 70 mV off, which XR3 (21 kohm) lets go of over a few ns;
  - every AC-coupled stage starts at its own trip point, mid-rail, where its output swings square
    rail to rail once the tank runs: the means of a3, a4 and a5 settle 10 to 12 mV below their
    operating points, and over the first half nanosecond the stages' outputs average far from
    their steady means (stage 4's output c 0.43 V against 0.59 V, in the run with op2 preset
    below, 5 ps steps), which recharges XC4 and XC5 as well.
- Tried: op2 alone held at its steady mean (0.8974 V at typical): cycle 2 still at 53.5 %, within
  0.02 points of the settled duty only after cycle 10; op2 held 10 to 30 mV higher or lower moved
  the slower part of the settling only (typical, seed 1, 20 ps steps, outside signoff).
- Fix: the buffer's nodes (op1, on1, op2, on2, a3, b, a4, c, a5, d), clk_out, osc_core's tail and
  vtune are held, while the operating point is found, at the values they pass through at the
  start's point of the steady cycle: the instants where the tank's difference falls through
  2*kick, averaged over the last 10 ns of 30 ns runs of seeds 1 and 2 at each corner (2 ps steps,
  the plain start above). The capacitors then start with their steady charges and the stages on
  their steady waveforms: in the bench as it stands (`signoff sim signoff/onilck.toml buffer
  --corner typical --samples 2 -j 2`, the typical settings as at baf0263 and since, 20 ps steps) single cycles 3 to 22 read 49.60
  to 49.89 % (seed 1; 49.78 % at 1 ps) and 49.60 to 49.72 % (seed 2; 49.66 %).
- What is left: the presets are the mean of two samples, and a sample's own charges differ from
  them by some mV (its stages' trip points move under mismatch). At slow the stages are weakest and
  pull such an offset back most slowly: seeds 1 to 4 (20 ps steps, `signoff sim
  signoff/onilck.toml buffer --corner slow --samples 4 -j 2 --at ncyc=44 --at tstop=25n --at
  nset=3` on baf0263) read 48.73 to 50.93 % in single cycles 3 to 10. Against their mean over
  cycles 30 to 46, a 20-cycle window from rising edge 3 read -0.12 to +0.22 points off, from edge
  9 -0.05 to +0.03, from edge 12 -0.05 to +0.01 (seeds 3 and 4 still creep up by some 0.03 points
  after cycle 30). The slow corner's window starts at rising edge 10, the others at edge 3.
- The step, the window and the cost are in notes/buffer-bench-step.md.
