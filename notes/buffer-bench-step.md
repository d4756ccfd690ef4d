# Buffer bench: the step, the window and the cost

All runs here are of the schematic (estimated wire loads), with the kit's mismatch sections and
fixed seeds, on the cells of 98df45d, the bank at its schematic codes. The same figures with the
drawn (extracted) bank and its codes are in notes/buffer-bench-drawn-bank.md.

## The reference
The bench's own deck at 1 ps steps, a 31 ns run and a 40-cycle window from rising edge 20 (about
10 to 30 ns): `signoff sim signoff/onilck.toml buffer --corner C --samples 2 -j 2 --at tstep=1p
--at tstop=31n --at nset=20 --at ncyc=40` at each corner on baf0263 (the presets and the deck as at
7c6ad0a; only the slow corner's window start moved since). Single cycles there stay within 0.004
points of the window's figure from edge 20 on. Runs of the first form of the deck (the plain start
of notes/buffer-bench-start.md, 2 ps steps, reltol 1e-3, cycles 40 to 59 of 30 ns, outside
signoff) agree with it within 0.004 points at every corner and both seeds.

| corner | seed 1 duty_pct | seed 2 duty_pct | f_ghz seed 1 / 2 |
|---|---|---|---|
| typical | 49.7776 | 49.6578 | 1.99892 / 2.0016 |
| slow | 49.3791 | 49.3277 | 1.99865 / 2.00105 |
| fast | 49.9414 | 49.7823 | 1.99645 / 1.99945 |

So the codes of the table in benches/buffer.sp put the schematic tank within -0.18 to +0.08 % of
2.000 GHz.

## Step and tolerances tried (typical, seeds 1 and 2, presets of the deck, outside signoff)
ngspice -b on the deck signoff wrote for the bench (trap, one thread), 20 cycles from rising edge 4
(3 where given); iterations are ngspice's total for the run.

| max step, options | seed 1 | seed 2 | iterations |
|---|---|---|---|
| 15 ps | 49.726 | 49.666 | 3824 / 3960 |
| 20 ps | 49.677 | 49.605 | 3132 / 3296 |
| 25 ps | 49.739 | 49.683 | 3225 / 3376 (rejected steps; single cycles scatter +-0.1) |
| 20 ps, reltol 3e-3 | 49.727 | 49.674 | 2897 / 3037 |
| 20 ps, reltol 3e-3, edge 3 | 49.733 | 49.673 | 2782 / 2923 |
| 20 ps, reltol 5e-3, edge 3 | 49.694 | 49.625 | 2625 / 2765 |
| 20 ps, reltol 3e-3, chgtol 1e-13, edge 3 | 49.695 | 49.625 | 2589 / 2705 |
| 20 ps, reltol 3e-3, trtol 15, edge 3 | 49.704 | 49.631 | 2651 / 2785 |
| 20 ps, reltol 4e-3, edge 3 | 49.712 | 49.629 | 2714 / 2810 |

The bench takes 20 ps and reltol 3e-3 (the kit's others at ngspice's defaults), 20 cycles from
rising edge 3 (typical, fast) or 10 (slow, notes/buffer-bench-start.md). Each looser setting saved
5 to 7 % of the iterations and moved the duty by about 0.04 points more.

## The bench against the reference
`signoff sim signoff/onilck.toml buffer --corner C -j 2` on 7c6ad0a, seeds 1 and 2 of its 30:

| corner | seed 1 | seed 2 | off the reference |
|---|---|---|---|
| typical | 49.7341 | 49.6736 | -0.044 / +0.016 |
| slow | 49.3333 | 49.3363 | -0.046 / +0.009 |
| fast | 49.9143 | 49.7592 | -0.027 / -0.023 |

The worst sample of each corner, its deck as signoff wrote it run by ngspice -b outside signoff
with tstep 1p, tstop 31n, nset 20, ncyc 40 (the reference's settings):

| corner, sample | bench | 1 ps | off |
|---|---|---|---|
| typical 23 | 49.0903 | 49.2054 | -0.115 |
| slow 23 | 48.7544 | 48.8295 | -0.075 |
| fast 12 | 50.6141 | 50.6057 | +0.008 |

Typical sample 23's single cycles climb from 49.07 to 49.17 % through the bench's window (and
from 49.18 to 49.21 % from 10 to 30 ns at 1 ps): its own charges are furthest from the presets,
and the settling, not the step, is most of its 0.115 points. Every corner's least margin to the
limits is 1.75 points or more, so no verdict turns on it; a window from a later edge at typical
would cost about 0.5 ns of transient an edge.

With the slow corner's window from edge 3, as every corner's was just before baf0263 (the same
command, --samples 2), the same seeds read 49.241 and 49.479 (-0.138 / +0.151).

The bench's f_ghz reads 0.4 to 0.6 % below the reference (typical seed 1: 1.98781 at 20 ps,
1.9954 at 10 ps, 1.99795 at 2 ps, 1.99892 at 1 ps): trap's phase error at 25 steps a cycle. It is
printed so that a wrong code table shows (a bank step is near 0.6 %), not as the tank's frequency;
the frequency of the codes is the reference's.

## Cost
One run (typical, seed 1, `rusage all` added to the deck signoff wrote, outside signoff): 5.3 s,
of which 1.27 s to read, expand and parse the netlist and the kit's libraries, 0.2 s for the
operating point (source stepping, 103 iterations), 4.0 s of transient (2693 iterations at 623
accepted and 35 rejected time points), 3.5 s of it in the devices' load (107 PSP transistors and 43
rppd), 0.24 s in the matrix.

The 90 runs under signoff (`/usr/bin/time -f "%e s wall %U user %S sys" signoff sim
signoff/onilck.toml buffer --corner C -j 2`, one corner after another, on 7c6ad0a, on a shared
machine): typical 178.7 core-seconds (175.74 user + 2.93 sys, 95.8 s wall), slow 192.8 (189.75 +
3.00, 103.4 s), fast 167.5 (164.96 + 2.57, 92.3 s): 539 core-seconds, 9.0 core-minutes, about
6.0 s a run. That is over the 6 core-minutes aimed for: the load of the devices at 20 ps steps over
the 20 cycles the figure needs is about 3.5 s a run, and the kit's libraries about 1.3 s, before any
settling. What would cut further, each at a price in accuracy: the slow corner's window from edge 3
(about 45 core-seconds, up to 0.22 points off), reltol 5e-3 (about 6 %, some 0.04 points).
