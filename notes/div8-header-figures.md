# div8's header: figures that no longer hold

The header's figures are its block bench's run on the tree of commit a1811b1 (circuits/div8.sp, at the
three corners). What it gave before, and what changed, is kept here.

## The bench before its rerun with the switch's driver and the polarity select

- Seen: circuits/div8.sp gave the bench's run on the tree of commit a9031bd (2026-12-19). Since then
  div2_tspc got its polarity select (it counts clk's rising edge with pol = 0 and the falling one
  with pol = 1, and its clk -> q is about 46 / 65 / 33 ps longer at typical / slow / fast), and the
  injection became bank_inj's PMOS switch with its driver inverter. The bench still loaded inj with
  the former 144u tail under a 200u pair, tied pol to vss and timed from clk's falling edge, so with
  the present cell it timed from an edge that pol = 0 does not count: run on a0d5bef (`ngspice -b
  benches/blocks/div8.sp` at typical, stopped after its first run) it printed run1_clk_to_div_ps =
  421.3, the falling edge it took coming 103 ps after the q rise it was meant to have caused.
- Cause: the bench was not moved with its neighbours (pulse_gen's block bench loads inj with
  bank_inj itself; div2_tspc's bench drives pol and times each state from its own edge).
- Fix (commits 6dfe049, 02a360d, a1811b1): inj into bank_inj itself (its driver inverter XDIp/XDIn,
  the switch XSW on injb, both tank nodes at vdd, code 0) and 3 fF, as pulse_gen's bench; pol from a
  kit inverter a copy; the bench runs with pol = 1 and then pol = 0, each timed from the edge it
  counts, every figure named by its state; a measurement that finds no crossing stops the bench
  (exit 1); the idle copy's clk at the corner's vdd for the AC (it was 1.2 V at every corner).
- A slip of the rerun's own: the counted edge was taken as the first edge of the state's sense in
  the 250 ps (then 450 ps) before q's first rise after the release. Near the release's boundary the
  flip-flop resolves slowly: at slow a bisection run met q 458 ps after its edge, and the bench (which
  checks that the edge comes before q) stopped with "failed" on 02a360d. Fix (a1811b1): the last edge
  of the state's sense before q's rise, the one that made it (a window of one counted period). The
  typical run on 6dfe049 (250 ps) finished with every edge under 250 ps before q and gave the same
  figures as the run on a1811b1 in the header.
- The header's figures as they stood (a9031bd's bench and cells, schematic), against the rerun
  (a1811b1, pol = 1, the counted edge clk's fall in both):

  | figure (typical / slow / fast) | a9031bd | a1811b1, pol = 1 |
  |---|---|---|
  | counted clk edge -> div rise, steady | 627.6 / 879.9 / 466.0 ps | 674.9 / 946.7 / 498.6 ps |
  | q rise -> div rise (div8 alone) | 523.9 / 736.4 / 387.7 ps | 524.2 / 736.9 / 387.9 ps |
  | div edges (rise/fall) | 42.2/36.9, 56.8/49.9, 33.1/29.6 ps | 42.6/36.9, 55.8/49.9, 33.3/29.5 ps |
  | div8 supply | 108 / 100 / 118 uA | 108 / 100 / 118 uA |
  | held in reset: q, div, copy B | 0.022, 0.001, 0.022 / 0.019, 0.004, 0.019 / 0.031, 0.001, 0.031 V | 0.019, 0.004, 0.019 / 0.017, 0.004, 0.017 / 0.024, 0.001, 0.024 V |
  | the slot's counted edge after ref | 472.7 / 641.6 / 358.3 ps | 589.2 / 804.8 / 446.6 ps |
  | release margins early / late | 223.6/276.4, 292.0/208.0, 170.9/329.1 ps | 366.2/133.8, 491.2/8.8, 278.3/221.7 ps |

  The whole divider's delay grew by div2_tspc's select stage; div8's own figures did not move. The
  slot moved later (refd later, pulse_gen's chain lengthened for the switch's lock, by more than the
  divider's delay grew), the release did not: at slow the late margin is 8.8 ps
  (notes/div8-release-margin-slow.md).
  The header's paragraph as it stood:

    Measured (benches/blocks/div8.sp: a 2 GHz clock stand-in -> two copies of div2_tspc -> div8 (A and
    B, different start states), div_rstb from pulse_gen's retiming, div into bbpd's d and the logic's
    input; delays at vdd/2 from the clock's falling edge, the edge that the bench times from and on
    which div2_tspc of that tree, before its polarity select, toggled; ngspice outside signoff at each
    corner, its first .include changed, on the tree of commit a9031bd, 2026-12-19, schematic; div8
    unchanged since). div2_tspc now counts clk's rising edge with pol = 0 (the falling one with
    pol = 1), and its clk -> q is longer (circuits/div2_tspc.sp); the bench ties pol to vss but
    still times from the falling edge, and the figures below were not rerun with the present cell:
      typical: div period 16.000 clk periods steady, swing 1.28 V, q rise -> div rise 523.9 ps,
               counted clk fall -> div rise 627.6 ps steady, div edges 42.2/36.9 ps, div8 supply
               108 uA; held in reset: q, div, copy B below 0.022, 0.001, 0.022 V.
      slow:    div period 16.000 clk periods steady, swing 1.22 V, q rise -> div rise 736.4 ps,
               counted clk fall -> div rise 879.9 ps steady, div edges 56.8/49.9 ps, div8 supply
               100 uA; held in reset: q, div, copy B below 0.019, 0.004, 0.019 V.
      fast:    div period 16.000 clk periods steady, swing 1.34 V, q rise -> div rise 387.7 ps,
               counted clk fall -> div rise 466.0 ps steady, div edges 33.1/29.6 ps, div8 supply
               118 uA; held in reset: q, div, copy B below 0.031, 0.001, 0.031 V.
      clk input capacitance (AC at 1 GHz, idle copy): 4.5 fF at 0 V, 4.0 fF at vdd (typical).
      The slow run's q -> div walk-back picked the q edge after the one that caused div's rise (a bench
      bug since fixed); the 736.4 ps above is its raw -263.6 ps plus q's 1 ns period.
      The bench's figures that depend on pulse_gen's refd and div_rstb (the first div edge after a
      release, div against refd, the detector's slot and the release margins) were made with the
      pulse_gen of that tree, before its refd trim node got a fixed capacitor and its pulse width a
      new element; they are in notes/div8-header-figures.md, not rerun.

## The bench's figures against refd, made with an earlier pulse_gen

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
- Rerun with this tree's pulse_gen (and the switch's driver as inj's load) on a1811b1: the header's
  figures, and the table above.

## The run on a1811b1, before the release was moved

- Seen: the header gave the bench's run on the tree of commit a1811b1 (schematic; `make
  bench-div8` at typical, copies with the slow and fast corners' includes at the others). Since
  then refd came about 33 ps earlier at code 16 (commit 6fbca82: the slot's edge with it) and
  pulse_gen's release went through two more dstages (commits 29d34bd, 15b7e2e:
  notes/div8-release-centred.md). The divider's own figures did not move (the rerun on 15b7e2e is
  in the header).
- The release and the slot in that run (pol = 1, then pol = 0):

  | corner | release after ref | slot's edge after ref | first div rise - refd: A / B; A's next | margins early / late |
  |---|---|---|---|---|
  | typical | 281.2 / 281.2 ps | 589.2 / 590.1 ps | +0.3 / -3.3; +0.1 // +0.4 / -1.4; +0.3 ps | 366.2 / 133.8 // 370.1 / 129.9 ps |
  | slow | 394.8 / 394.4 | 804.8 / 805.6 | -12.9 / +1.7; +0.1 // -22.3 / +0.9; +0.1 | 491.2 / 8.8 // 495.1 / 4.9 |
  | fast | 211.3 / 211.2 | 446.6 / 445.3 | -1.7 / -7.5; +0.0 // -0.9 / -6.7; +0.2 | 278.3 / 221.7 // 280.3 / 219.7 |

  The divider's own figures of that run (pol = 1 [pol = 0]): the first period after a release
  15.999 [15.999] / 16.025 [16.043] / 16.003 [16.002] clk periods at typical / slow / fast; the
  counted edge -> the first div rise after a release 675.4 [674.7] / 934.3 [924.2] / 496.9 [499.0]
  ps; steady 674.9 [674.3] / 946.7 [945.9] / 498.6 [499.8] ps; held in reset q, div, copy B below
  0.019, 0.004, 0.019 [0.020, 0.004, 0.020] V at typical; q rise -> div rise 524.2 / 736.9 / 387.9
  ps (pol = 1); div edges 42.6/36.9, 55.8/49.9, 33.3/29.5 ps; div8 supply 108 / 100 / 118 uA.

## docs/timing.md's section on the divider's reset, before the rerun on 15b7e2e

- Seen: docs/timing.md ("The divider's reset") gave the div8 bench's slot and margins from the run
  on a9031bd (the divider that counted the falling edge, the current injection), and the loop's
  locked div edges against refd from the sign-off run of 8a0f6f1 (the current injection); none was
  a figure of the design since the switch, the polarity select and the present pulse_gen.
- Fix: the section now gives the div8 bench on 15b7e2e and the loop bench's div_refd_ps. The
  section's paragraphs as they stood:

    For div's edges to meet refd, that first counted edge must be the one whose div edge lands on refd in
    lock: the detector's slot, at ref + refd - D_div (D_div the whole divider's steady delay from its
    counted edge), 472.7 / 641.6 / 358.3 ps after ref (mod 500 ps) at typical / slow / fast in the div8 bench, where
    div then comes 0.1 / 0.1 / -0.1 ps from refd (steady edges). The release sits before it: the first counted edge is
    the first counted clk edge after the release point, which the div8 bench finds by moving the clk stand-in
    later until the first counted edge changes. The div8 bench's slot and margins below were made with
    the cell before the select, which counted the falling edge, and with the current injection; they
    were not rerun with the switch and the present sense (pol = 0: rising edge). div2_tspc's own
    release set-up is measured against each state's counted edge (Measured figures). The margins at the slot (how far the locked edges may move
    earlier or later and the slot edge is still the first counted) are 223.6 / 276.4 ps (typical),
    292.0 / 208.0 (slow) and 170.9 / 329.1 ps (fast). With the tank 100 ps off its lock point either way (the loop starts
    100 ps or so from lock) the least of them is 70.9 ps (fast, the edges earlier).

    These slot and margin figures are the div8 bench's with a9031bd's pulse_gen, the divider that
    counted the falling edge and the current injection's lock: they are not figures of the present
    design. The present pulse_gen's refd at code 16 is 1264.2 / 1751.5 / 945.2 ps and its release
    273.9 / 384.2 / 205.4 ps after ref (typical / slow / fast; its block bench on e1c13b1, above). On
    e555f08's pulse_gen (the 112u tail's) they were 1165.9 / 1611.7 / 873.2 and 266.8 / 371.0 / 201.4
    ps, and a9031bd's refd at code 16 came 29.3 / 40.3 / 21.3 ps and its release 7.9 / 11.5 / 5.6 ps
    earlier than e555f08's (their block benches). The slot moves with refd and the release point with
    div_rstb; no run of the div8 bench gives the slot and the margins for the present pulse_gen,
    div2_tspc and lock point.

    The lock in the loop is not exactly at the slot: at the end of the sign-off run of commit 8a0f6f1 (the
    current injection) the
    locked div edge came +25.8 / +10.8 / -34.7 ps after refd (typical / slow / fast), so the locked edges
    sat that much later than the slot, and the drift tracker moves them toward it over a long run. Taken
    there, the margins (earlier / later) are 249.4 / 250.6, 302.8 / 197.2 and 136.2 / 363.8 ps. The pulse
    centre of a9031bd's pulse_gen was 10.4 ps later at typical than in that run (the latches load r), and
    e555f08's 10.6 ps later again (325.9 against 315.3 ps). The loop bench then ran on the drawn bank
    with e555f08's pulse_gen and the 112u tail (`signoff sim signoff/onilck.toml loop --corner typical`
    on the tree of commit 1669aa7: injection phase offset +0.06 ps after the calibration set trim 15),
    but the locked div edge against refd was not read from that run. With the switch the tank locks
    near its rising zero crossing, a quarter tank period from the current injection's lock, and the
    present pulse_gen's pulse centre is 296.8 ps after ref at typical (injb's centre at vdd/2 320.9 ps;
    e1c13b1, above): the lock positions and margins of this section belong to the current injection,
    and no run in the tree gives them for the present design.

    These derive from the block benches' own figures (refd, D_div, the release point) and the loop's zero
    from the sign-off run above; the earlier figures (locked div at ref + 1126 / 1534 / 791 ps, D_div 612.6
    / 858.2 / 454.7 ps, from the cells before the reset devices) are superseded.
