# The divider's release centred between the counted edges at every corner

Fixed (commits 29d34bd, 15b7e2e): pulse_gen's div_rstb through two more dstages; div8's block bench
reads at least 170.9 ps either way of the detector's slot at every corner and in both pol states.

- Seen: div8's block bench on the tree of commit a1811b1 gave, at slow, 8.8 ps (pol = 1) and 4.9 ps
  (pol = 0) on the late side of the detector's slot: a tank whose edges sat that much later than its
  lock when the release came had the counted edge one tank period early taken as the first, and div
  500 ps early against refd (notes/div8-release-margin-slow.md, with the figures).
- Cause: the slot's counted edge sits at refd less the whole divider's delay (mod one tank period),
  and the first counted edge is the first that comes no earlier than the release (div_rstb at vdd/2)
  less the magnitude of div2_tspc's negative set-up. The slot came later when refd's chain was
  lengthened for the switch's lock, by more than the divider's delay grew with div2_tspc's select;
  the release, two inverters after the latch rc, moved by a few ps only. Since that run refd came
  about 33 ps earlier at code 16 (commit 6fbca82, notes/refd-earlier.md), and the slot with it (no
  div8 bench ran on the tree just before the change; the runs below show the slot's move).
- Fix: two dstages (pulse_gen's delay stage, 1u/2u with an idle gate as fan-out) between Xr2 and the
  output inverter Xr3, fan-out fw = 1.6. The slot and the release are then both gate delays after
  ref: the added delay scales 1.39 / 0.74 of typical at slow / fast as the slot's position does, and
  its fan-out sets where the least margin over the three corners and both states is largest (the
  late side at slow, pol = 0, against the early side at fast, pol = 1). The latch behaviour is kept:
  div_rstb changes only after rc's latch opens on a rising ref edge, now 96.6 / 134.2 / 71.9 ps later
  than before (pulse_gen's block bench).
- The release's delay against the stages' fan-out, from a scratch copy of pulse_gen's block bench
  (div_rst's PWL and the dividers' stand-in load as in benches/blocks/pulse_gen.sp, only div_rstb
  measured; pulse_gen of the tree of commit 03e8b3f with Xr4 and Xr5 added and fw swept; ngspice -b
  from the repository root with the corner's include; schematic). div_rstb's rise after its ref
  edge, ps (274.3 / 384.7 / 205.8 without the two stages: pulse_gen's header on db26136):

  | fw | typical | slow | fast |
  |---|---|---|---|
  | 0.5 | 345.7 | 484.3 | 258.5 |
  | 1 | 359.1 | 502.7 | 268.7 |
  | 2 | 385.4 | 538.7 | 288.4 |
  | 3 | 411.2 | 574.2 | 307.6 |
  | 4 | 436.6 | 609.1 | 326.5 |
  | 5 | 461.6 | 643.6 | 345.0 |

- The first try (commit 29d34bd, fw = 2.7, about 129 ps at typical) was sized from the a1811b1
  run's margins and left out that refd had since come 33 ps earlier. Its div8 bench runs (the
  corner copies below, on 29d34bd) were stopped after their pol = 1 half: margins 206.1 early /
  293.9 ps late at typical, 284.2 / 215.8 ps at slow; fast was not run. From the fw = 1.6 runs below
  and the scratch deck's slope, fw = 2.7 leaves about 153 ps on the early side at fast, pol = 1 (an
  estimate, not run), so fw went to 1.6 (commit 15b7e2e), sized to balance the slow late side and
  the fast early side.
- Runs on the tree of commit 15b7e2e (schematic), from the repository root: `SPICE_USERINIT_DIR=
  build/spiceinit PDK=ihp-sg13g2 ngspice -b FILE`, FILE a copy of benches/blocks/div8.sp or
  benches/blocks/pulse_gen.sp in build/blocks/ with its first .include swapped for
  benches/corners/C.spice (C typical, slow, fast; the typical copy is the bench itself). div8's
  bench, margins at the slot (how far the locked edges may come earlier / later with the slot's edge
  still the first counted after the release, to 2 ps):

  | corner | pol = 1: early / late | pol = 0: early / late | release after ref (pol 1 / 0) | slot's edge after ref (pol 1 / 0) |
  |---|---|---|---|---|
  | typical | 235.4 / 264.6 ps | 239.3 / 260.7 ps | 378.8 / 379.0 ps | 555.4 / 556.9 ps |
  | slow | 325.2 / 174.8 ps | 329.1 / 170.9 ps | 529.0 / 529.0 ps | 773.0 / 774.5 ps |
  | fast | 174.8 / 325.2 ps | 176.8 / 323.2 ps | 283.4 / 283.3 ps | 415.1 / 413.7 ps |

  The least is 170.9 ps, at least 150 ps either way at every corner and state. div8's other figures
  (its header) are those of the a1811b1 run within 1.7 ps, 0.003 V and 1 uA, except the first div
  edge after a release and the first period after it (they depend on how near the release came to
  a counted edge): the first edge comes 8.3 / 0.4 / 7.0 ps (pol = 1) before the steady ones at
  typical / slow / fast, where it came 0.5 ps after / 12.4 / 1.7 ps before them.
  pulse_gen's bench: div_rstb falls 382.5 / 531.6 / 284.8 ps and rises 370.9 / 518.9 / 277.7 ps
  after its ref edge (typical / slow / fast; 61.5 / 84.8 / 46.0 ps rise, 62.6 / 86.7 / 46.5 before),
  and every other figure it prints (inj, injb, kick, kg, refd at every code, the skips, the supply,
  the input charges) is the same, to the digits of pulse_gen's header, as in its run on db26136:
  inj, kick and refd do not see the two stages.
- In lock: the loop bench prints div_refd_ps (the locked div edge less the refd edge that samples
  it, the mean over the last 16 reference cycles, positive when div comes later; onilck/loopdeck.py,
  div_refd). `signoff sim signoff/onilck.toml loop --corner typical` on the tree of commit 15b7e2e
  (extracted bank): the calibration set trim 16, pol 1; div_refd_ps = -3.06 ps (0.97 ps peak to
  peak over the 16 cycles): the release took the slot. The margin in lock is a figure of the docs,
  not of the bench (the loop bench bisects no release, and the release point rests on div2_tspc's
  set-up, another bench's figure): the div8 bench's margins at the corner and pol state, with the
  slot moved by the trim's code (refd's code steps, pulse_gen's bench) and by div_refd_ps. At
  typical (trim 16, pol 1): 235.4 - 3.1 = 232.3 ps earlier and 264.6 + 3.1 = 267.7 ps later.
  At slow (`signoff sim signoff/onilck.toml loop --corner slow` on the tree of commit 1c2f8c3, the
  circuits of 15b7e2e): trim 17, pol 1; div_refd_ps = -4.73 ps (1.10 peak to peak); refd at code 17
  is 4.64 ps later than at code 16 (pulse_gen's bench), so the locked edges sit 0.09 ps before the
  slot of div8's bench: 325.1 ps earlier and 174.9 ps later. Fast was not run.
- The loop's rows with the release moved, against the sign-off run of 01044ee (README's results;
  the commits between 01044ee and this branch's start change no circuit, bench or logic):

  | row's figure | typical, 15b7e2e | typical, 01044ee | slow, 1c2f8c3 | slow, 01044ee | slow, f33f33d (the former release) |
  |---|---|---|---|---|---|
  | wander_ps | 1.34 | 1.34 | 1.27 | 1.54 | 1.54 |
  | spur_dbc | -50.0 | -50.0 | -52.4 | -61.8 | -61.8 |
  | period_pp_ps | 1.75 | 1.75 | 2.79 | 2.34 | 2.34 |
  | duty_dev_pct | 0.58 | 0.58 | 0.96 | 0.96 | 0.96 |
  | power_mw | 10.28 | 10.28 | 9.05 | 9.05 | 9.05 |
  | agree_pct | 6.39 | 6.39 | 6.83 | 3.84 | 3.84 |
  | div_refd_ps | -3.06 | (not printed) | -4.73 | (not printed) | -499.3 |

  At typical every row is as in 01044ee's run to its printed digits (the release took the slot
  before and after). At slow the rows moved: a diagnostic commit (f33f33d, Xr4 and Xr5 taken out,
  restored in 44e4ea6) ran the same slow loop bench with the former release and gave 01044ee's slow
  rows to their printed digits and div_refd_ps = -499.3 ps (1.30 peak to peak): with the former
  release the slow loop's divider took the counted edge before the slot, and div sat a tank period
  early against refd, as notes/div8-release-margin-slow.md feared. So the slow column of the sign-off
  run of 01044ee was made with the divider a slot off (an inference from that reproduction: 01044ee's
  own run printed no div_refd_ps). With the divider in the slot, the slow loop's period_pp_ps, the
  stretch row's figure, is 2.79 ps (2 ps asked; the row stays in signoff/pending), its spur -52.4 dBc
  and agree_pct 6.83 %. The two slow runs differ in a second, small way: the model part printed the
  same calibration (bank 27, DAC 82.391, trim 17, pol 1; the pull scan's a0 468.20 against 468.21
  ps), but the transistor run's first check transient ran at DAC code 83 with the release moved and
  at 82 without, and the DAC presets came out 83.242 and 83.246 (preset_df_ppm -0.39 and -0.18). That
  the rows moved because the detector now sees div at refd (and steers the DAC both ways, where a
  divider a slot off gives one sign) is the likely reading; it was not separated from the preset's
  difference, and why the slot-off divider gave the lower period error and spur was not analysed.
- Not done: the margins are the three signed corners' only (no other supply or temperature, no
  mismatch); the first div edge after a release comes up to 8.3 ps before the steady ones, which
  the detector's first decision sees. The model's align_divider (onilck/model.py) still takes the
  nearest slot, 250 ps either way; the transistors' margins are now 170.9 to 329.1 ps, not
  symmetric about the slot.
