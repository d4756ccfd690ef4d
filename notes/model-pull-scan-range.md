# Model parameters: the pulsed runs' end on the breakpoint lattice (Timestep too small inside the range)

- Seen: on 73f2cf5, at one point of typical process inside the specification's supply and
  temperature range (not one of the three signed corners; the point was not recorded), the model
  and the loop bench stopped in the dense pull run (pull_dense/pull.sp, written by
  onilck/params.py pulsed_body and run by _run_pull) with "Timestep too small; time =
  6.02415e-08 ... trouble with node vdiv_rst#branch" after its fifth placement, at the run's
  final time; the same point ran through on 02461e6 (notes/tools.md, "Found at the review of the
  zero choice"). The two trees write the same deck (params.py's pull parts are those of 636aa54 in
  both); only its numbers (the bank, the DAC code, the period, the targets) differ.
- Cause (reproduced, below): the final time fell on the lattice that the run's own stops made.
  - ngspice makes each `stop when time > t` a breakpoint at t, and the script writes t through
    `$&const.tnext`, six significant digits: a multiple of 0.1 ps at these times. tran's stop time,
    which params.py wrote as `{tstop:.6g}`, is a breakpoint of six digits too.
  - After a breakpoint ngspice restarts at a tenth of the step and doubles it: the accepted points
    go 0.5, 1, 2 and 4 ps and then STEP_PULL = 5 ps, and nothing in the tank's run shortens a step
    after that (the truncation error never limits a 5 ps step there: in all 24 pulsed runs of the
    sweep's first run below, every step from the last stop's restart to the end was 5 ps). So every
    later point lies on the 0.1 ps lattice of six-digit times, short of it by the rounding that the
    5 ps additions accumulate: 1.5e-21 s after 8 ns, 2.05e-21 s (155 ulps) after the 15 ns from
    the dense run's last stop to its end.
  - The final time is on that lattice in one pulsed run of 50 (5 ps / 0.1 ps): the last point lies
    2e-21 s before it. ngspice drops a breakpoint that close to an accepted point, but not the
    final one: it steps the 2e-21 s. At such a step Newton's iteration did not converge (our
    reading: the trapezoidal companion conductance 2C/dt is about 1e6 S per fF, so the rounding
    of the node voltages, 1e-16 V, is a change of 1e-10 A in a branch that carries none, above the
    1e-12 A absolute tolerance: Vdiv_rst's, the 0 V source on the pass gate of pulse_gen's
    divider-reset latch, is the first such branch the convergence test meets); cut to 6.25e-24 s,
    the step is below ngspice's least and the run ends "Timestep too small" at the final time.
  - A stop's own breakpoint on the lattice is harmless (ngspice drops it and the stop takes the next
    point), so only the end fails, and only where the points end short of the lattice. The
    rounding's sign is fixed by where a run's last segment lies (the sum of 5 ps steps in double
    precision, which a few lines of Python reproduce to the 1e-24 s): -2.06e-21 s for the dense run
    (its last restart near 44.9 ns, its end near 60.2 ns), -2.6e-21 s for a further dense run of 3
    pulses (ending near 34.8 ns), +9.1e-21 s for the coarse run (ending near 68.7 ns), whose last
    step then lands on its final time. In the old deck's run at the slow corner below, the coarse
    run's final time was on the lattice, and it ran through that way. So about one dense run in 50
    failed at a given point, wherever its numbers put the final time on the lattice (one bench in
    50, one in 25 where the calibration lands away from the scanned point and the pull is scanned
    again). The sweep's first run below (the old deck) hit none: the remainders from its 24 pulsed
    runs' last lattice point to their final time were 0.2 to 4.6 ps, multiples of 0.1 ps, none 0.
- Reproduction (schematic cells, the drawn bank extracted; the dense deck that params.py wrote at
  the typical corner, bank 34, DAC 94 (the law's predicted landing), its targets, period and delay
  as written, its cells included from the tree of ec3ab30; its last stop's breakpoint at
  4.49291e-08 s, so that 6.02416e-08 s = 4.49291e-08 + 7.5 ps + 3061 x 5 ps is on the lattice;
  `ngspice -b` on copies in build/run/pullsweep-repro/, one thread each):

  | the deck | its final time (s) | gap to the last point before it | outcome |
  |---|---|---|---|
  | as written (in the run that wrote it) | 6.02431e-08 | - (off the lattice: a last step of 1.6 ps) | ran through |
  | the final time moved onto the lattice | 6.02416e-08 | 2.05e-21 s | Timestep too small; time = 6.02416e-08, timestep = 6.25e-24: trouble with node "vdiv_rst#branch" |
  | the same, the new script (placement_control) on the same circuit, targets and delay | 6.02416e-08 (its end) | - | ran through, the six pulses placed within 0.1 ps of the old deck's |
  | the old deck, its last stop moved onto a lattice point (4.49258e-08, 4.49208e-08) | 6.02431e-08 | 1.5e-21 s at the stop | ran through (the stop's breakpoint dropped) |

  On the circuits of b4466fb the same deck with its final time 2.0, 2.05 and 2.16e-21 s after the
  last point before it (at 6.02416e-08 s), and 3e-21 s after one (at 4.8457e-08 and 4.8467e-08 s,
  during the reference's fall), failed the same way; 3e-21 s after a third point, and 5e-21, 2e-20,
  1e-18 and 1e-16 s after the point at 6.02416e-08 s, ran through, the short step taken. On a
  deck of ideal elements (a resistor and a capacitor, the same stop and resume) a final time 76
  ulps after the last point ended the run there and 113 ulps or more were stepped: ngspice's
  tolerance is 100 ulps, 1.3e-21 s at 60 ns. So the gaps of 2 to 3e-21 s that the lattice leaves
  are the ones that fail.
- Fix (7c85610, onilck/params.py placement_control, which pulsed_body writes; the coarse, dense
  and further dense runs all use it): every stop is on v(run_t), a PWL source rising 1 V a second
  from 0 V with no load (params.RUN_CLOCK: the run's time as a voltage), not on `time`; a stop on
  a node's value sets no breakpoint, and the run pauses at the first point past it, wherever that
  falls. The run ends at a stop too, at the first point past its end (the old tran stop time), and tran's
  own stop time, END_MARGIN_S = 1 ns later, is never reached: no final breakpoint is approached.
  The only breakpoints left are the reference's first corners at 1 and 1.1 ns; the placed edges'
  corners never were any (no step was shortened at them in the old runs or the new: after `alter`
  the source's next breakpoint stays where the first PWL put it, its last corner, beyond the
  run). The reductions are unchanged (the windows of pull_scan end a spacing after the last pulse,
  well before the end), and the deck costs what it did (one source more, one comparison a time
  point). tests/test_pull_placement.py runs the script in ngspice on ideal elements (a 2 GHz sine
  for the tank, an RC for inj): each pulse lands on its target plus the placement's fixed offset,
  every step after the reference's first corners is a full 5 ps step (the old script fails this at
  its first stop), and the run ends within a step past its end.
- What moves with it: the run's time points (no restart at each stop: 17 to 22 fewer points a run)
  and so, through the six-digit placement, where each pulse lands, by up to 0.17 ps; the shifts
  move with the arrivals along the curve (a sample 168 fs earlier has a shift 54 fs smaller at
  slope 0.34), not about it. At the three signed corners (`python3 tools/pull_sweep.py --header
  benches/corners/typical.spice benches/corners/slow.spice benches/corners/fast.spice` on 7c85610,
  the old deck by the same tool with params.pulsed_body replaced by 7c85610~1's; schematic, the
  drawn bank extracted; the law's predicted landing):

  | corner (bank, DAC) | slope at the zero, old / new | pull range (ps), old / new | a0 (ps), old / new |
  |---|---|---|---|
  | typical (34, 94) | 0.3393 / 0.3389 | -25.234 to +9.273 / -25.229 to +9.268 | 479.694 / 479.701 |
  | slow (30, 107) | 0.2900 / 0.2897 | -19.547 to +8.381 / -19.548 to +8.382 | 470.656 / 470.639 |
  | fast (40, 109) | 0.3870 / 0.3871 | -30.333 to +10.738 / -30.345 to +10.744 | 483.056 / 483.045 |

  The same to the figures' printed digits (slope 0.339 / 0.290 / 0.387, pull range -25.2 to +9.3,
  -19.5 to +8.4, -30.3 to +10.7 ps). The slow corner's landing (30, 107) is the law's prediction on
  this tree (the coil at Q 10 there since b4466fb), not the calibration's.

## The sweep

`make pull-sweep PULL_SWEEP_FLAGS="--point 1.17:45 1.23:85"` (tools/pull_sweep.py, the new deck)
on 03d9149, and for the old deck `python3 tools/pull_sweep.py --name before-grid --jobs 3` on
f8e47eb, whose circuits, corner files, onilck/ngspice.py and onilck/model.py are 03d9149's; both
from the schematic cells with the drawn bank's extracted netlist, typical process (benches/corners/
typical.spice with .temp and .param vdd replaced, its coil_q kept), the pull decks at the bank and
DAC code of the law's predicted landing (params.predict_landing on the caps deck and the
large-signal varactor at the search's bank), 3 ngspice processes of one thread. Each point runs the
caps deck, the frequency chain, and the pull decks of _run_pull: the free run, the coarse and the
dense pulsed runs (no point needed a further dense run) and the divider run. The figures are the
measured pull curve's (model.PullCurve.from_scan): its slope at the pol = 0 zero, the pull range on
that zero's branch, the zero-pull arrival a0 after the tank's rising zero crossing, and the free
run's period.

| vdd (V) | temp (C) | bank, DAC | old deck: ran through; slope; pull range (ps) | new deck: ran through | slope at the zero | pull range (ps) | a0 (ps) | period (ps) |
|---|---|---|---|---|---|---|---|---|
| 1.14 | 0 | 35, 100 | yes; 0.346; -24.0 to +9.3 | yes | 0.346 | -24.0 to +9.3 | 477.27 | 499.80 |
| 1.14 | 27 | 35, 106 | yes; 0.327; -25.0 to +8.3 | yes | 0.327 | -25.0 to +8.3 | 477.68 | 499.74 |
| 1.14 | 60 | 34, 97 | yes; 0.312; -23.8 to +8.2 | yes | 0.312 | -23.8 to +8.2 | 477.60 | 499.99 |
| 1.14 | 100 | 34, 107 | yes; 0.302; -23.5 to +7.8 | yes | 0.302 | -23.5 to +7.8 | 476.89 | 499.92 |
| 1.2 | 0 | 35, 104 | yes; 0.353; -26.3 to +9.2 | yes | 0.353 | -26.3 to +9.2 | 479.95 | 499.74 |
| 1.2 | 27 | 34, 94 | yes; 0.339; -25.2 to +9.3 | yes | 0.339 | -25.2 to +9.3 | 479.70 | 499.93 |
| 1.2 | 60 | 34, 100 | yes; 0.326; -25.9 to +8.5 | yes | 0.326 | -25.9 to +8.5 | 479.59 | 500.08 |
| 1.2 | 100 | 33, 92 | yes; 0.323; -23.8 to +8.9 | yes | 0.323 | -23.8 to +8.9 | 478.64 | 500.24 |
| 1.26 | 0 | 34, 92 | yes; 0.364; -27.2 to +10.5 | yes | 0.364 | -27.2 to +10.5 | 481.53 | 500.07 |
| 1.26 | 27 | 34, 97 | yes; 0.352; -27.9 to +9.3 | yes | 0.353 | -27.9 to +9.3 | 481.58 | 500.01 |
| 1.26 | 60 | 34, 103 | yes; 0.344; -27.3 to +8.2 | yes | 0.344 | -27.3 to +8.2 | 481.21 | 500.07 |
| 1.26 | 100 | 33, 95 | yes; 0.339; -24.4 to +8.4 | yes | 0.338 | -24.4 to +8.4 | 480.11 | 500.19 |
| 1.17 | 45 | 34, 95 | not run | yes | 0.332 | -25.7 to +7.9 | 478.85 | 500.08 |
| 1.23 | 85 | 33, 91 | not run | yes | 0.329 | -23.2 to +8.7 | 479.48 | 500.14 |

Every point ran through both decks; the 28 new pulsed runs ended within one 5 ps step past their
end, and no step after 1.2 ns was shortened but two (by the truncation error). The old deck's
figures are the new one's to the printed digits but for the slope at 1.26 V, 27 C (0.352 / 0.353)
and 100 C (0.339 / 0.338), the samples moving along the curve as at the signed corners. The old
deck ran through here because none of its final times fell on its lattice (above); the run of
either deck at a point is one draw of that, so the table shows the fix by the mechanism and the
reproduction, not by a failing row. Cost: 2106 s wall, 6142 s of ngspice and reduction for the 14
points (439 s a point) with the new deck; 1560 s and 4578 s for the 12 with the old (382 s a
point), on a machine shared with other work whose load differed between the two runs: the free
run, the same deck in both, took 15 % longer in the second, the coarse and dense runs 23 and 18 %.

## Left open

- The free run, the divider run and the law's frequency runs still end at tran's stop time. Their
  points do not lie on a lattice: the first step the truncation error limits, from the tank's
  start 50 mV apart, is 3.53, 4.07 and 3.42 ps at typical, slow and fast, and nothing makes a
  breakpoint after it, so their final time falls 2 to 3e-21 s after a point with a chance of about
  1e-9. A start whose first limited step were a whole 5 ps would put them on a lattice too.
- The sweep runs the pull decks at the law's predicted landing; the benches run them where the
  logic's cold start around the model lands (locate), and once more at the calibration's landing
  when that differs. Both use the same decks, so the fix covers them; the figures at those points
  are the benches' own.
