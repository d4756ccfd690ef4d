# div8's header: the bench's figures against refd, made with an earlier pulse_gen

- Seen: circuits/div8.sp's header gave the div8 bench's figures that depend on pulse_gen (its refd
  and its retimed reset div_rstb) from the run on the tree of commit a9031bd (benches/blocks/div8.sp
  with ngspice outside signoff at each corner, 2026-12-19, schematic). pulse_gen has changed since
  (commit e555f08: a fixed 8.5 fF on refd's trim node, the pulse's width from a shorter RC and two
  inverters): refd at code 16 is 29.3 / 40.3 / 21.3 ps later and div_rstb's release 7.9 / 11.5 /
  5.6 ps later at typical / slow / fast (pulse_gen's block bench on e555f08 against its run on
  a9031bd). The div8 bench was not rerun with the present pulse_gen.
- Cause: the bench instantiates pulse_gen itself, so these figures follow it.
- Fix: the header keeps the divider's own figures (div2_tspc and div8 are unchanged since a9031bd);
  these moved here, with their run (a9031bd's pulse_gen):
  - typical: the first div period after a release 16.014 clk periods; counted clk fall -> div rise
    620.5 ps for the first div edge after a release; first div rise after the release -7.4 (A) /
    -7.2 (B) ps from refd, the next 0.1 ps; the slot's counted edge 472.7 ps after ref; release
    margins 223.6 ps earlier / 276.4 ps later.
  - slow: 16.002; 878.8 ps; -1.3 (A) / -8.7 (B) ps, the next 0.1 ps; 641.6 ps; 292.0 / 208.0 ps.
  - fast: 16.012; 459.8 ps; -6.5 (A) / -6.4 (B) ps, the next -0.1 ps; 358.3 ps; 170.9 / 329.1 ps.
  - Copy B's release came about 40 ps after A's (bench inverters): its first div edge then differed
    from A's by up to 7.4 ps (slow), the first edge after a release depending by some ps on how long
    before the counted edge the release came; the steady edges agreed.
  docs/timing.md carries the same figures, marked as of a9031bd's pulse_gen.
