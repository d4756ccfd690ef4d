# The model bench's and the loop bench's cost, deck by deck, and what could be cut

The aim was the model bench at a corner, and the loop bench's part before its transistor deck, in a
third of their time (a planted fault on a model row reruns the whole model bench at every corner).
It was not reached: the cuts that leave every figure where it was (both benches, three corners,
the same to the printed digit as the sign-off run of 6c4054e) take about 6 % off the model bench
and about 6 % off the loop bench's part before its deck. This note gives where the time goes, what was
cut, and what was tried and why it was not kept.

All runs: `PATH=$PWD/build/venv/bin:$PATH /usr/bin/time -v signoff sim signoff/onilck.toml BENCH
--corner CORNER [--out DIR]`, each on a copy of the named commit's tracked files (its own folder, the
build's venv, spiceinit, cosim and layout linked in), on this machine on 2026-12-22 between 05:13
and 07:00 UTC. The machine was shared with other work the whole time (load average 5 to 8 on its 8
cores, up to 7 ngspice processes at once): a deck's time moved by up to 25 % between runs of the
same deck (kick_coarse 90.2 to 95.3 s of CPU, its wall time 90.5 to 120.6 s), so the times below
compare the decks' simulated spans as well. Every figure is from the schematic (the drawn bank as
extracted, the other blocks with estimated wire loads) through the model, as the benches print them.

## Before: where the time goes (typical)

The model bench on a copy of af31574: 584.9 s wall, 577.2 core-seconds (user 572.7 + sys 4.5). The
same decks, each timed by the deck timing that 2e98bf3 added (onilck/ngspice.py: wall, and the
process's own CPU from wait4), on the tree of 269b0d1 (which also cut pulse_edge, below): 605.4 s
wall, 596.1 core-seconds, every figure the same to the printed digit (jitter 0.41309 ps, track_bw
8.37059 MHz, drift_bw 66.7837 kHz, cold start 14.452 us, relock 23 cycles).

| deck (folder) | simulated | af31574, wall (file times) | 269b0d1, wall / CPU s |
| --- | --- | --- | --- |
| pd | 7 trials of 0.9 ns | 6.7 | 7.3 / 7.1 |
| caps (AC) | 17 AC states | 5.3 | 6.3 / 6.0 |
| freq_chain_0 (6 codes) | 6 x 12 ns | 36.7 | 48.4 / 45.4 |
| trim | 3.6 ns at 2.5 ps, 3 pulse_gen | 23.7 | 25.6 / 24.0 |
| free | 77.2 ns | 45.7 | 49.3 / 46.9 |
| pull_coarse (7 pulses) | 68.8 ns | 73.5 | 92.4 / 92.2 |
| kick_coarse (8 pulses) | 77.2 ns | 97.7 | 90.5 / 90.2 |
| div | 16 ns | 13.8 | 13.8 / 13.8 |
| pull_dense (6 pulses) | 60.3 ns | 74.2 | 71.0 / 70.9 |
| kick_dense (6 pulses) | 60.3 ns | 77.4 | 78.4 / 77.9 |
| noise/isf (two tanks) | 67.2 ns | 68.2 | 68.9 / 67.3 |
| noise/pulse_edge | DC sweep, 18 ns (269b0d1: 10.5 ns) | 24.9 | 17.0 / 16.8 |
| noise/pulse_noise, bias_noise, buf_noise | .noise | 9.7 | 9.5 / 9.3 |
| the logic around the model (Icarus, Python) | | about 28 | about 27 |

The parameters are 455 of the 585 s (the pull scans with their free run 369), the noise decks 103,
the closed-loop runs about 28. A pulsed deck costs 1.2 to 1.35 s of CPU a simulated ns at 5 ps
steps and the free run (no pulse_gen) 0.6 (269b0d1's run). Most of it is ngspice's device loading:
the sign-off run of 6c4054e's free deck at typical, run again by `ngspice -b` with `rusage all`
added, spent 35.6 of 41.4 s loading devices (48349 iterations, 0.74 ms each), its dense deck at 10
ps steps 38.6 of 44.5 s (23197 iterations, 1.66 ms each): pulse_gen's 129 instances cost about as
much as the whole tank with its loads. Reading the kit's libraries is about 1 s a deck.

The loop bench on a copy of af31574: 821.0 s wall, 808.1 core-seconds (user 801.7 + sys 6.3); its
transistor deck started 357.5 s after the run's first file. By the decks' file times: pd 7.7, caps
4.4, freq_chain_0 39.5, trim 20.5, free 42.1, pull_coarse 72.5, div 12.4, pull_dense 74.4, the
preset's start run 5.3, its two check transients 32.4 and 28.4, the DAC's operating points 0.5, the
start run of the loop deck 11.8, the loop deck 458.9 s.

## What was cut (every Params figure the same to the bit)

1. noise.pulse_edge's transient ends at 10.5 ns, after the reference's second rising edge (9 ns)
   and its pulse, not at 18 ns: the slew is r's at that edge in both (269b0d1). 24.9 -> 17.0 and
   12.4 s of wall time in the two runs after it; jitter the same to the printed digit.
2. Each pulsed run ends 1 ns past where its last pulse's shift window can end (pull.run_end:
   T_FIRST + pulses (SPACING + 0.5) periods + 1 ns), not at T_FIRST + (pulses + 0.5) (SPACING + 1)
   periods: 4.75 to 5.25 ns less of each pulsed run (7 to 8 % of it), nothing of what is read
   (6750b12). The waveforms up to the new end are the same to the bit (the coarse run at typical:
   12764 points, the same times and voltages as the first 12764 of the 13764 before).
3. The free run keeps its end (pull.free_end, T_FIRST + 8.5 (SPACING + 1) periods, 77.2 ns at 2
   GHz), also at the loop bench (9a20646). 6750b12 had cut it to the longest pulsed run's run_end
   (72 ns, and 64 ns at the loop bench); its period, h and buffer delay are means over the whole
   run, and the shorter run moved them by 7 ppm, 0.002 ps and 0.009 ps (the copy of 89b3f3a at
   typical). No Params figure moved by more than 0.01 ps or 0.01 %, but the figures of the logic
   around the model did (next section).
4. The divider run to 12 ns, not 16: its one div edge after 3 ns lies at 10.16 / 10.54 / 9.92 ns
   at typical / slow / fast (the sign-off run of 6c4054e's div decks) and the run to 16 ns held no
   other; the frequency over the cycles after 6 ns goes to the record only (89b3f3a).

After, the model bench on a copy of 9a20646 at typical: 578.3 s wall, 529.3 core-seconds (user
525.3 + sys 4.0), on a busier machine than the before runs (kick_coarse's 95.3 s of CPU took 120.6
s of wall time). Figures: jitter 0.41309 ps, track_bw 8.37059 MHz, drift_bw 66.7837 kHz, cold
start 14.452 us, relock 23 cycles: the sign-off run of 6c4054e's to every printed digit.

| deck | simulated, before -> after | 9a20646, wall / CPU s |
| --- | --- | --- |
| pd, caps | the same | 3.9 / 3.9, 3.2 / 3.1 |
| freq_chain_0 | the same | 30.5 / 30.4 |
| trim | the same | 19.1 / 19.1 |
| free | the same (77.2 ns) | 34.4 / 34.2 |
| pull_coarse | 68.8 -> 63.8 ns | 81.9 / 77.2 |
| kick_coarse | 77.2 -> 72.0 ns | 120.6 / 95.3 |
| div | 16 -> 12 ns | 10.4 / 10.4 |
| pull_dense | 60.3 -> 55.5 ns | 70.8 / 65.9 |
| kick_dense | 60.3 -> 55.5 ns | 82.6 / 71.4 |
| noise/isf | the same | 75.4 / 72.3 |
| noise/pulse_edge | 18 -> 10.5 ns | 12.4 / 12.4 |
| noise, the rest | the same | 8.4 / 8.4 |

From the simulated spans and the CPU a simulated ns of each deck before, the cuts are about 37
core-seconds of the model bench (the four pulsed runs 24, pulse_edge 9, div 3.5), 6 % of its 596,
and about 21 of the loop bench's part before its deck (its two pulsed runs 12, div 3.5 and one
frequency run fewer, item 5, about 5.5), 6 % of its 358.

The model bench on the same copy at slow and fast: 563.4 and 607.5 s wall (491.5 and 534.7
core-seconds); every figure the same to the printed digit as the sign-off run's (jitter 0.323292 /
0.529698 ps, track_bw 7.24865 / 8.10703 MHz, drift_bw 73.4573 / 57.1932 kHz, cold start 11.62 /
12.204 us, relock 23 / 22 cycles).

The loop bench on the same copy of 9a20646: 821.1 / 822.1 / 903.9 s wall at typical / slow / fast
(749.6 / 750.0 / 798.4 core-seconds); its decks before the transistor deck 339.8 / 327.8 / 346.0 s
of CPU, the transistor deck 400.5 / 412.5 / 443.9. Every row the same to the printed digit as the
sign-off run's: spur -49.9824 / -52.367 / -46.8291 dBc, period_error 1.81313 / 3.06167 / 2.50926
ps, duty_locked 0.64601 / 1.12843 / 0.456122 %, power 10.2618 / 9.04192 / 12.2875 mW, lock
1.85873 / 1.38353 / 1.25922 ps, agreement 7.60219 / 10.2664 / 11.1103 %.

5. The loop bench's large-signal law from the DAC codes its logic around the model runs at
   (varactor.LOOP_VAR_CODES), not VAR_CODES. The logic's codes stay within 73 to 98 after the bank
   search at the three corners, but the model's vtune passes every code from 0 up to the search's
   96 through the DAC's filter in the first cycles. The first cut (19315ff: 0, 78, 94, 108, two
   runs fewer) kept the law to the bit only at 0 and from 78 to 108 (the freq chain's frequencies
   do not depend on the codes run before them in its process: the chain at typical, bank 35, run
   with and without 60 and 127 gave the same frequencies to the bit), and at slow the cold start's
   first cycles went otherwise (the cold start 16.38 -> 13.244 us, its last whole DAC code 84 ->
   85), the preset's first check ran at 85 instead of 84, and the deck started from a vtune 0.03
   mV higher: spur -52.3663 dBc, period_error 3.06178 ps, lock 1.385 ps, agreement 10.2854 %
   (typical and fast the same to the digit; 728.8 / 723.7 / 782.1 s wall). 9b3d1ff keeps 60
   (LOOP_VAR_CODES 0, 60, 78, 94, 108: the law from 0 to 108 VAR_CODES' to the bit, none of the
   logic's codes above it), one run fewer. The loop bench on a copy of 9b3d1ff: 702.2 / 742.8 /
   797.8 s wall at typical / slow / fast (701.8 / 742.3 / 797.4 core-seconds), its decks before the
   transistor deck 287.2 /
   311.8 / 353.5 s of CPU (the freq chain 25.1 / 24.8 / 26.6 s against 30.8 / 30.7 / 34.1 with six
   codes on 9a20646), the transistor deck 405.2 / 420.8 / 434.6; every row the same to the printed
   digit as the sign-off run's (above).

## Why no more: the logic around the model reads a change of 7 ppm as a different run

The copy of 89b3f3a (cut 3 not yet made: the free run 72 ns) moved the Params by at most 7 ppm (the
free run's period) and 0.01 ps (z0, h, the buffer's delay, a0 by 0.00005 ps), the slope at the
zero by 0.006 %, beta by 0.3 %; the calibration landed at DAC 91.957 against 91.953, the same bank,
trim and polarity. The figures (typical / slow / fast, against 6c4054e's sign-off run):

| figure | 6c4054e | 89b3f3a | |
| --- | --- | --- | --- |
| jitter, ps | 0.41309 / 0.323292 / 0.529698 | 0.413424 / 0.323294 / 0.529668 | +0.08 / 0 / -0.01 % |
| track_bw, MHz | 8.37059 / 7.24865 / 8.10703 | 8.36518 / 7.24867 / 8.11563 | -0.06 / 0 / +0.11 % |
| drift_bw, kHz | 66.7837 / 73.4573 / 57.1932 | 65.1810 / 70.7264 / 55.7237 | -2.4 / -3.7 / -2.6 % |
| cold start, us | 14.452 / 11.62 / 12.204 | 15.708 / 11.62 / 12.204 | +1.256 / 0 / 0 |
| relock, cycles | 23 / 23 / 22 | 23 / 23 / 22 | |

drift_bw (the logic's drift step on the model, which dithers between DAC codes) and the cold start
(the logic's whole sequence, seeded) moved by 2.4 to 3.7 % and by 1.3 us
for a change of the parameters far below any measurement's resolution: they are the outcome of one
seeded run of a sequence with discrete decisions, and a parameter's last digits pick another path
through it. Any cut that changes what a deck reads by any amount (a step, a window, a pulse count,
the noise's kicks) can move them so; only cuts that leave the Params the same to the bit keep them.
Which run's cold start is "right" is not a question a longer run answers: the spread of the figure
under changes of this size is its resolution, about 1.3 us and 4 % here, and it would need several
seeded runs to read.

## Tried and not kept

- The pulsed and free runs at 10 ps steps (STEP_PULL 5 -> 10 ps; af31574 with 2e98bf3's deck
  timing and 269b0d1's pulse_edge, typical and slow): at typical the free run took 27.1 s against
  45.7, the pulsed runs 56.1 / 81.2 / 57.8 / 69.0 s against 73.5 / 97.7 / 74.2 / 77.4 (11 to 24 %
  less: ngspice takes 3.7 iterations a time point at 10 ps against 3.1 at 5 ps), the model bench 540
  and 509 s of wall time. track_bw moved by +3.5 % at typical (8.37059 -> 8.66209
  MHz) and +3.2 % at slow (7.24865 -> 7.48361), over the 3 %; drift_bw -2.0 / -4.2 %, cold start
  -0.14 / +0.75 us, relock 23 / 23 -> 23 / 24 cycles, jitter -0.8 / -0.2 %. Trap's frequency warping
  is 4 times larger at 10 ps (the free run's period 500.363 against 499.930 ps, 0.09 %), h, the
  buffer's delay and ref to the pulse centre move by 0.2, 0.4 and 0.6 ps. track_bw is not one of
  the figures that dither: the move is the step's, the 5 ps step is the nearer to a converged one
  (its warping a quarter), and the loop deck that the model is compared with runs at 5 ps too.
- Fewer dense placements: the scans of the sign-off run of 6c4054e refitted
  (model.PullCurve.from_scan on the record's arrivals and shifts) without two of the switch's six
  dense samples moved the slope at the zero by -5.5 to +6.3 % (typical and fast), without one of
  the kick's six by -9.0 to +8.5 %; with four of the kick's six its fit's window is short (five
  samples) and a further run of three pulses follows. The fit needs the six.
- A shorter spacing (the shift read sooner after its pulse): the pulsed tank's phase against the
  free run after each pulse of the sign-off run's scans still moves by 0.3 to 0.5 ps between 8 and
  16 periods after the pulse (e.g. the dense run's last pulse at typical: 8.07 ps 8 periods after
  it, 7.89 after 10, 7.60 after 16),
  2 to 4 % of the shifts near the zero's window; the slope at the zero would move as much. The loop's
  own spacing (16) stays.
- Both injections' scans in one deck: the free run must cover the longest pulsed run. The two
  coarse runs in one deck of 15 pulses and the two dense runs in one of 12 would save two starts
  (about 14 s) and make the free run about 50 ns longer (about 30 s): more, not less.
- The noise's ISF transient with 16 kicks instead of 24 (noise.KICKS; the model bench on a copy of
  8001e2a with that one change, the three corners at once): the ISF deck 45 ns instead of 67 (42.5
  to 46.2 s against 68.9 to 75.4 before);
  jitter 0.419462 / 0.3355 / 0.533579 ps at typical / slow / fast (+1.5 / +3.8 / +0.7 % against
  0.41309 / 0.323292 / 0.529698), drift_bw 66.7837 / 73.545 / 58.0753 kHz (0 / +0.12 / +1.5 %),
  track_bw, cold start and relock the same to the digit. The slow corner's jitter is over the 3 %;
  not kept. (Reduced offline from the 24-kick runs' isf.raw cut after the 16th kick, with the bias
  points of the longer run, the jitter had moved by +0.3 / +1.3 / +1.0 % only: the shorter
  transient also moves the reference copy's last whole cycle, where the bias points are taken.)
- The loop bench's check transients (58 ns each, two a corner) with fewer measured cycles: they set
  the preset's DAC fraction and vtune, which the transistor deck starts from, so its rows would
  change; not tried.

## What would reach the third

A pulsed deck costs about twice the free run a simulated ns, and its count of pulses (27 at the
model bench, 13 at the loop bench) times the loop's spacing is most of both benches; most of a
pulsed deck's time is device loading, pulse_gen's 129 instances about as much as the tank with its
loads. Replaying the scan's pulses into bank_inj's and inj_pair's inputs from one short pulse_gen
run would put an ideal source between two of the IP's analog blocks, which the specification rules
out for its benches; that lever is not open. No cut of the cost to a third was found that leaves the
figures within their bounds (3 % for track_bw, drift_bw and jitter, 0.5 us for the cold start):
the attempts above are the record (a 10 ps step, fewer placements, a shorter spacing, one deck for
both injections, fewer noise kicks, a shorter free run).

## Further decks on idle cores (f148c19)

The cost stays; the wall time a bench takes when the machine has cores to spare falls. signoff runs
as many benches side by side as the machine has cores and gives each one; when fewer are left (at
the end of its spec check, and in a fault's rerun of the model bench, whose corners signoff ran one
after another in the sign-off run of 7dd6d7a: slow 07:19:47 to 07:27:16, typical to 07:34:58, fast to
about 07:42, 1399 s for the faults of which those were most) the cores stand idle. Since f148c19 a
bench's pool of independent decks is up to three wide under signoff (ngspice.deck_pool): its first
ngspice starts at once, on the core signoff gives it, and each further one waits until the kernel's
count of runnable tasks (the fourth field of its loadavg) leaves a core idle (ngspice.spare_slot, with tests); the
model bench's noise decks run beside its pull decks (at the pull point, known once the logic's
calibration has located it). No deck reads another's run, so the figures do not depend on how many
run at once: the model bench at typical on f148c19 (`signoff sim signoff/onilck.toml model --corner
typical`, the machine otherwise about idle) printed every figure of the sign-off run of 7dd6d7a's
(one deck at a time) to every printed digit, in 187.3 s of wall time and 466.8 core-seconds (463.2
user, 3.7 sys), against about 580 s one deck at a time. Its critical path is then caps and pd,
the varactor's chain in three parts, the trim, the logic's locate, the kick's coarse and dense scans
(75.5 and 54.4 s) and the logic around the model; the noise decks (87.9 s) and the switch's scans
run beside them. On a 2-core machine nothing changes: no core is idle.

In the sign-off run of f148c19 (`.ci/run` on a fresh clone with an empty HOME) the faults took
528 s of wall time, against 1399 s in the run of 7dd6d7a, the tree before it, whose decks ran one
at a time: the model bench's rerun on the patched copy ran slow (08:03:08 to 08:06:01) and typical
(to 08:08:46) side by side and fast after slow (to 08:11:49), each with its further decks on the
idle cores. The spec check took 1000 s (999 before); every figure of spec/values.csv, every sample
included, was the same as in the run of 7dd6d7a. CI: 26 min 54 s and 120.5 core-minutes, against
41 min 26 s and 116.5 (notes/ci-budget.md).
