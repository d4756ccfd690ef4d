# The divider's release at slow: 9 ps from taking the edge before the slot's

Fixed (commits 29d34bd, 15b7e2e: pulse_gen's release through two more dstages): div8's block bench
now reads at least 170.9 ps either way of the slot at every corner and in both pol states; the
fix, its runs and the lock's div edge against refd are in notes/div8-release-centred.md. Below, the
problem as it was found (the release's timing is pulse_gen's).

- Seen: div8's block bench on the tree of commit a1811b1 (schematic: `make bench-div8` at typical,
  a copy with the slow or fast corner's include at the others; circuits/div8.sp has the run) gives
  the release margins at the detector's slot, how far the locked edges may come earlier / later
  than the slot with the slot's edge still the first counted after the release:

  | corner | pol = 1 (early / late) | pol = 0 (early / late) | release after ref (pol = 1) | slot's edge after ref (pol = 1) |
  |---|---|---|---|---|
  | typical | 366.2 / 133.8 ps | 370.1 / 129.9 ps | 281.2 ps | 589.2 ps |
  | slow | 491.2 / 8.8 ps | 495.1 / 4.9 ps | 394.8 ps | 804.8 ps |
  | fast | 278.3 / 221.7 ps | 280.3 / 219.7 ps | 211.3 ps | 446.6 ps |

  The release is placed to land far from the counted clk_out edges at every corner with the tank
  locked and 100 ps either way of lock (pulse_gen's header; docs/timing.md, "The divider's
  reset"). At slow the late side has 8.8 ps (pol = 1) and 4.9 ps (pol = 0).
- Cause: the slot's counted edge sits at refd less the whole divider's delay (mod one tank period);
  the release (div_rstb at vdd/2) takes as the first counted edge the first one that comes no
  earlier than div2_tspc's set-up before it, and that set-up is negative (rstb may rise 66.1 / 72.6
  ps after the edge at slow, pol = 1 / 0: div2_tspc's header). At slow the counted edge before the
  slot's comes 304.8 ps after ref, 90.0 ps before the release (typical 192.0, fast 264.7 ps), which
  leaves 90.0 less 66.1, 23.9 ps, by div2_tspc's own bench and 8.8 ps in this one (the rest, 6 to
  15 ps at the three corners, is this bench's: div_rstb from pulse_gen carrying two dividers,
  against a kit inverter in div2_tspc's bench; not separated). Against the run on a9031bd (slot 641.6 ps after
  ref at slow, margins 292.0 / 208.0 ps) the slot came 163.2 ps later: refd came later (pulse_gen's
  chain lengthened for the switch's lock, q7, q8 and Xcn), by more than the whole divider's delay
  grew (div2_tspc's select stage, +66.8 ps at slow), while the release moved by a few ps only;
  notes/div8-header-figures.md has both runs.
- In lock the edges sit off this slot by what the calibration's trim moves refd: the model's
  calibration in the sign-off run of 89f5975 (README) set trim 7 / 10 / 4 at typical / slow / fast, with steps of 3.53 / 4.82 / 2.56 ps
  (pulse_gen's header) that is refd 31.8 / 28.9 / 30.7 ps earlier than at code 16, so the locked div
  edges come about that much before this slot and the late margin at the lock is about 166 / 38 /
  250 ps (an estimate from figures of different runs, not run). At slow that is still under the
  100 ps asked.
- What it does: the logic aligns the divider with the tank locked (ALIGN) and again after a
  polarity flip or a reference loss. At slow, a tank whose edges sit more than that margin later
  than its lock when the release comes has the counted edge one tank period early taken as the
  first: div sits 500 ps early against refd, beyond the trim's reach, and the polarity test reads one
  sign at both ends of the trim (docs/logic.md, the test). The model's align_divider
  (onilck/model.py) takes the nearest slot, a symmetric 250 ps either way, so neither the model bench
  nor the logic bench can show it. The transistor loop deck releases the divider at its start
  (docs/loop.md), but no run in the tree reads its locked div edge against refd (docs/timing.md),
  so whether the sign-off run's slow loop aligned to the slot is not known (it did not, by a rerun
  of that design that reads the locked div edge: notes/div8-release-centred.md).
- Fix (as it was planned here; the one made and run is in notes/div8-release-centred.md): centring
  the release's effective point (the release less the set-up's magnitude) half a tank period before the slot's edge would give 250 ps each way: from this bench's figures
  the release would come about 107 / 226 / 22 ps later at typical / slow / fast (slot's edge - 250
  ps + |set-up| - release, pol = 1). A later release that scales as a gate delay (about 107 ps at
  typical) would leave, by the same arithmetic, at least about 150 ps either way at each corner
  (an estimate, not run). Either is a pulse_gen change (the two inverters after its latch rc set
  the release's delay), with its block bench, this one and the loop to rerun.
