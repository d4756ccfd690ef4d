# The tuning bench at half its core time, and the start bias it had

- Seen: the tuning bench cost about 10.9 core-minutes a corner (653 core-seconds, user plus sys of
  `python3 benches/tuning.py --corner typical --processes 2` at commit 97c8ac0), about a sixth of
  the project's 200 core-minute budget over three corners. One run (the bench's deck of bank 32, DAC
  0, a 9 ns transient, with acct added to its .options) took 5.7 s: 0.86 s to read and expand the
  netlist (the kit's libraries), 0.79 s for the operating point (the direct Newton run fails, then
  dynamic gmin stepping: 628 iterations in all) and about 0.48 s a nanosecond of transient (3.6
  iterations a time step, nearly all of it in the PSP models' load).
- Found on the way: the figures were not steady-state frequencies to within a bank step. From the old
  start (outp and outn 25 mV above and below vdd at the operating point) the tank's amplitude
  settles in about 1 ns, and as the tank swings, osc_core's tail node steps up by about 0.1 V (0.636
  V at the operating point, 0.742 V in the oscillating state, bank 32, DAC 127: the bench's deck run
  for 30 ns with the tail and vbn averaged over each nanosecond), which kicks vbn up by 8 mV through
  the tail device's gate-drain capacitance; the bias takes about 15 ns to recover, and the tank's
  amplitude and frequency move with it. Cycles 4 to 16 then read up to 0.23 % of f above the steady
  state at bank 0 (the amplitude still low, the tank fast) and up to 0.05 % below it in the middle
  of the bank (the bias still kicked), at typical; 0.39 % above at fast. The steady state here is
  the frequency over rising crossings 45 to 61 of a 40 ns run from the old start (17 to 23 ns at 2.6
  GHz, 28 to 38 ns at 1.6 GHz; `python3 -m onilck.tank --corner C BANK,DAC ...` at commit b9bc5e7),
  where the frequency has stopped moving to within 0.003 %.
- Cuts (onilck/tank.py, sweep and deck; every one compared at the same corner with the run before):
  1. The start near the oscillating state: each run's start (kick_mv) is the run before's scaled
     by that run's end amplitude over its first peak, and osc_core's tail node is held at the run
     before's mean tail voltage while the operating point is found. Each chain (one DAC code, bank
     63 down to 0) begins with a pilot run of bank 63 from the old start to learn both. A run whose
     first peak misses its end amplitude by more than 3 %, or whose vbn moves by more than 1 mV, is
     run again from the presets it gives (at most twice): banks 31 and 15 at both DAC ends at every
     corner (the bank's two largest bits change there), and bank 63 at fast, each run once more.
  2. 3 settling and 6 measured cycles instead of 4 and 12, and the transient only as long as that
     needs: (SETTLE + CYCLES) periods at the bound from bank b + 1 (its frequency less 1 %) and
     0.15 ns, instead of 17 periods and 0.4 ns.
  3. The operating point by source stepping at once (`.options noopiter gminsteps=0`): the same
     solution (within 12 uV on every node at bank 32, DAC 0, typical) in 125 iterations instead of
     628, 0.16 s instead of 0.86 s. A run that fails is run again with the default search.
  A first version had cuts 1 (amplitude only), 2 and 3 without the tail preset (typical:
  1.69816 / 2.63123 GHz, 280.278 %, 3.80278 steps, 386 core-seconds): its short window sat in the
  bias's kick, up to 24 % of a step below the steady state (bank 16, DAC 127), worse than the
  bench before it in the middle of the bank; it was not kept. The tail preset took that away.
- Judged: against the runs before, the step-based figures moved by 0.2 % (typical), 1.7 % (slow)
  and 0.7 % (fast) of a step; against the steady state, every point checked (30 at three corners)
  is within 5.1 % of its step after, and was up to 25 % (typical), 20 % (slow) and 46 % (fast)
  before. The largest single-point moves (22, 16 and 44 % of a step, all at the low banks' DAC 127
  end) are the old start's bias going away, so the cuts are kept. What is left is a slow
  drift at the high banks' DAC 127 end (bank 1: +4.2 % of a step at typical after 3.5 ns, still
  +2.6 % over cycles 8 to 16 of the preset start), most likely vtune's 30 ns filter; a longer
  window would buy little of it.
- A caveat on the figures themselves: overlap_pct and span_steps are least at k = 0 at every
  corner, where a step is 26 MHz and a 1 MHz error at one point moves span_steps by 0.15 steps.
  From the 40 ns runs, span(0) is 3.726 steps and overlap(0) 272.6 % at typical (3.371 and 237.1 %
  at slow, 3.959 and 295.9 % at fast); both bench versions read 0.08 to 0.17 step higher there
  (before: from the correlated bias of banks 0 and 1; after: from residuals of under 1 MHz, the
  drift above among them). The limits (2 steps, 30 %) are far away.

## Figures (`python3 benches/tuning.py --corner C`, commit 97c8ac0 before, b9bc5e7 after)

| corner | f_lowest_ghz | f_highest_ghz | overlap_pct | span_steps | worst single point (share of its step) |
|---|---|---|---|---|---|
| typical before | 1.69831 | 2.63899 | 282.959 | 3.82959 | |
| typical after | 1.69867 | 2.63332 | 282.781 | 3.82781 | bank 0, DAC 127: −5.67 MHz (−21.6 %) |
| slow before | 1.63746 | 2.60121 | 243.278 | 3.43278 | |
| slow after | 1.63753 | 2.59685 | 244.972 | 3.44972 | bank 0, DAC 127: −4.36 MHz (−16.1 %) |
| fast before | 1.75939 | 2.65511 | 313.605 | 4.13605 | |
| fast after | 1.75982 | 2.64451 | 312.865 | 4.12865 | bank 4, DAC 127: −8.68 MHz (−43.6 %) |

The share of a step is the point's difference over the smaller of the bank steps beside it (at DAC
127, from the run before). At typical, 90 of the 128 points moved by more than 5 % of a step and 16
by more than 10 %: banks 0 to 7 by −6 to −22 %, banks 32 to 63 by +4 to +9 %, toward the steady
state in both cases; at fast, 47 by more than 10 % and 27 by more than 20 % (banks 0 to 9 by −20
to −44 %).

Against the steady state (40 ns runs; in brackets the share of the point's step):

| corner, bank, DAC | steady GHz | before − steady | after − steady |
|---|---|---|---|
| typical 0, 0 | 2.535010 | +3.30 MHz (+12.6 %) | +0.05 MHz (+0.2 %) |
| typical 0, 127 | 2.632900 | +6.09 MHz (+23.2 %) | +0.42 MHz (+1.6 %) |
| typical 1, 0 | 2.511270 | +3.29 MHz (+13.6 %) | +0.36 MHz (+1.5 %) |
| typical 1, 127 | 2.606630 | +6.07 MHz (+25.1 %) | +1.02 MHz (+4.2 %) |
| typical 16, 0 | 2.227110 | +0.39 MHz (+2.4 %) | +0.22 MHz (+1.4 %) |
| typical 16, 127 | 2.301530 | +0.23 MHz (+1.4 %) | −0.19 MHz (−1.2 %) |
| typical 32, 0 | 1.998880 | −0.93 MHz (−7.3 %) | −0.18 MHz (−1.4 %) |
| typical 32, 127 | 2.055880 | −0.93 MHz (−7.3 %) | +0.00 MHz (+0.0 %) |
| typical 48, 0 | 1.825990 | −0.58 MHz (−5.8 %) | +0.00 MHz (+0.0 %) |
| typical 48, 127 | 1.872500 | −0.75 MHz (−7.6 %) | −0.06 MHz (−0.6 %) |
| typical 63, 0 | 1.698660 | −0.35 MHz (−4.3 %) | +0.01 MHz (+0.1 %) |
| typical 63, 127 | 1.736110 | −0.43 MHz (−5.3 %) | −0.05 MHz (−0.6 %) |
| slow 0, 0 | 2.504930 | +3.08 MHz (+11.3 %) | +0.33 MHz (+1.2 %) |
| slow 0, 127 | 2.596020 | +5.19 MHz (+19.1 %) | +0.83 MHz (+3.1 %) |
| slow 1, 0 | 2.480250 | +2.89 MHz (+11.4 %) | +0.46 MHz (+1.8 %) |
| slow 1, 127 | 2.569000 | +5.06 MHz (+19.9 %) | +1.30 MHz (+5.1 %) |
| slow 32, 0 | 1.941230 | −0.57 MHz (−4.4 %) | +0.10 MHz (+0.8 %) |
| slow 32, 127 | 1.994180 | −0.78 MHz (−6.0 %) | +0.00 MHz (+0.0 %) |
| slow 63, 0 | 1.637540 | −0.08 MHz (−1.0 %) | −0.01 MHz (−0.1 %) |
| slow 63, 127 | 1.669130 | −0.09 MHz (−1.1 %) | +0.00 MHz (+0.0 %) |
| fast 0, 0 | 2.547650 | +5.92 MHz (+24.1 %) | −0.70 MHz (−2.9 %) |
| fast 0, 127 | 2.644920 | +10.19 MHz (+41.5 %) | −0.41 MHz (−1.7 %) |
| fast 1, 0 | 2.525710 | +5.88 MHz (+26.2 %) | −0.22 MHz (−1.0 %) |
| fast 1, 127 | 2.620350 | +10.21 MHz (+45.5 %) | +0.53 MHz (+2.4 %) |
| fast 4, 127 | 2.556240 | +8.71 MHz (+43.8 %) | +0.03 MHz (+0.2 %) |
| fast 5, 127 | 2.534120 | +8.65 MHz (+42.5 %) | +0.66 MHz (+3.2 %) |
| fast 32, 0 | 2.052300 | −0.03 MHz (−0.3 %) | −0.23 MHz (−2.1 %) |
| fast 32, 127 | 2.112000 | +0.09 MHz (+0.8 %) | −0.20 MHz (−1.8 %) |
| fast 63, 0 | 1.759790 | −0.40 MHz (−5.0 %) | +0.03 MHz (+0.4 %) |
| fast 63, 127 | 1.801450 | −0.36 MHz (−4.5 %) | +0.04 MHz (+0.5 %) |

## Core time a corner (user plus sys of the whole command; the machine shared with other work)

| corner, ngspice runs at once | before (97c8ac0) | after (b9bc5e7) |
|---|---|---|
| typical, 2 | 653 s | 334 s (51 %; 134 runs: 128, 2 pilots, 4 repeated) |
| slow, 1 | 537 s | 281 s (52 %; 134 runs) |
| fast, 1 | 617 s | 357 s (58 %; 136 runs: 128, 2 pilots, 6 repeated) |
| typical under signoff, 1 (`signoff sim signoff/onilck.toml tuning --corner typical`) | | 306 s, 5 min 5 s wall; the same four figures as `python3 benches/tuning.py --corner typical` |

Each pair ran with the same number of ngspice runs at once, as two at a time may cost more core time
than one on a shared machine.

- Not done: the 0.86 s of netlist reading a run (about 115 core-seconds a corner now, a third of
  what is left) would go if each chain ran in one ngspice process (`alter` of the bank sources and
  a `tran` a code in a control loop), with the presets, the bound and the repeated runs computed in
  ngspice's control language; that is a larger change to review than this one.

## Each DAC chain in one ngspice process (since ee3f18f)

- The change: tank.sweep runs each chain (one DAC code, bank 63 down to 0) after its pilot in one
  ngspice process in pipe mode (onilck/ngspice.Session, onilck/tank.TankChain): the deck
  (tank.chain_deck) is read and the kit's libraries expanded once, and every run is a set of
  control commands (tank.chain_commands): `alter` of the six bank-bit sources and of the presets,
  `tran`, the deck's measures over the same windows with `meas`, the derived figures by `let`,
  printed to the 6 digits that .meas param printed, then `destroy all`. Python keeps the per-point
  logic as it was (next_kick, next_tail, started_steady, at most two repeats, the bound from the
  bank before). The pilot (no tail preset) and a run that fails in the process (run again at the
  floor's length with the default operating-point search) are decks of their own, as before; after
  such a failure the chain goes on in a new process. 4 ngspice processes a corner (2 pilots, 2
  chains) instead of 134; the per-point folders are now one folder a chain (tuning/d0, tuning/d127:
  the chain's deck and log, pilot/), and tuning_points.csv is written as before.
- The presets without .ic: .ic values can change only by `alterparam` and `reset`, and reset
  builds the circuit again: 0.5 s of CPU each (four resets in one process: 2.9 s against 0.9 s for
  reading the deck alone, this machine, the deck of bank 62, DAC 0), more than half of the 0.9 to
  1.0 s that reading the deck costs; that would have saved about 0.4 s a run. Instead each preset is
  a B source that pulls its node to a DC source with 1e10 S while time = 0 (the operating point)
  and gives no current after it, as .ic holds a node while the operating point is found (1e10 S to
  its target, or the target in the node's row), the target stepped with the other sources; `alter`
  sets the DC sources. Checked against the
  decks of the bench of 9c61686 at typical (bank 62 from its own presets, then bank 61 in the same
  process): t_a, t_b, the first and end peaks, tail_end_v and vbn_start_v the same to the 7 digits
  printed. A preset's node that nothing else connects to (a renamed tail node) leaves the matrix
  singular; tank.chain_found fails such a run (.ic warns of a missing node and ignores it; the B
  source makes the node anew).
- Measured: `/usr/bin/time -v env PATH=$PWD/build/venv/bin:$PATH signoff sim signoff/onilck.toml
  tuning --corner typical --out build/tun_X`, after `make all`, on the clean tree of 9c61686 (before)
  and of ee3f18f (after), this machine, 2026-12-20, shared with other work (load average 7 to 10 on
  8 cores), in two pairs, each one run after the other:

  | run | f_lowest_ghz | f_highest_ghz | overlap_pct | span_steps | core-seconds (user + sys) | wall |
  |---|---|---|---|---|---|---|
  | pair 1, before (9c61686) | 1.69873 | 2.63363 | 284.042 | 3.84042 | 450.7 (444.0 + 6.7) | 7 min 35 s |
  | pair 1, after (ee3f18f) | 1.69873 | 2.63364 | 284.231 | 3.84231 | 394.6 (391.4 + 3.2) | 6 min 36 s |
  | pair 2, after (ee3f18f) | 1.69873 | 2.63364 | 284.231 | 3.84231 | 453.3 (450.0 + 3.4) | 7 min 37 s |
  | pair 2, before (9c61686) | 1.69873 | 2.63363 | 284.042 | 3.84042 | 547.0 (538.1 + 8.9) | 9 min 27 s |

  Core time down by 12 % and 17 % in the two pairs: about 14 %, 1 to 1.5 core-minutes a corner, 3
  to 4 over the three corners. The same-load runs vary by 20 % between pairs; the direct
  measures below show where the saving is. The figures (from the schematic) are each bench's own,
  the same in both of its runs.
- Where the time goes now (the tree of ee3f18f, signoff's header and cells of the runs above, bank
  62, DAC 0, from its presets): the chain's process spends 0.86 to 1.0 s of CPU reading the deck,
  then 3.1 to 3.5 s a run (five runs in one process, the process's own CPU time after each); the same
  run as a deck of its own (the bench of 9c61686) took 3.8 to 4.4 s (three runs), on the same load.
  Two chains of DAC 0, banks 63 to 48 (17 runs), by tank.sweep of 9c61686 and of ee3f18f, one after
  the other, twice: 57.5 and 73.7 core-seconds before, 53.7 and 62.4 after. What is left a run is
  the operating point and the transient itself.
- The figures: f_lowest the same; f_highest +10 kHz (0.04 % of the bank 0 step); overlap_pct
  +0.189 (its unit is already % of a step) and span_steps +0.00189 steps: 0.19 % of a step, inside
  the 0.2 % allowed. Point by point (tuning_points.csv of the two pair 1 runs): 103 of the 128 the
  same, 25 apart by 10 to 60 kHz (0.04 to 0.31 % of the smaller step beside the point), of both
  signs; 21 of them at DAC 127 (banks 0 to 22 and 43 to 48), 3 at DAC 0 (banks 28, 40 and 52) by
  10 kHz, the last printed digit. In the DAC 127 chain the first 15 runs agree to every printed
  digit; at bank 45 tail_end_v moves by 0.44 mV with f and the end peak unchanged, goes back within
  0.1 uV by bank 39, and moves again from bank 21 on (up to 1.1 mV). tail_end_v is the mean over
  the last period of a node with a large ripple at twice the tank's frequency, so it moves with the
  transient's time points, which a different matrix (3 B sources and 3 sources added, the 2 B
  sources of .meas par() gone) and a different .ic solution within the Newton tolerance can move;
  the next run's tail preset carries it on to the bias and the frequency. The spread is a small
  part of the bench's error against the steady state (up to 5.1 % of a step, above).
- Slow and fast: the same command with `--corner slow` and `--corner fast` and `--out
  build/tun_after_C` (ee3f18f's bench, on the tree of d0bcf66, whose bench code is the same), the
  two corners side by side, then the two of 9c61686 side by side (load average 8.7 at the start,
  falling to 4 in the before pair):

  | corner | f_lowest_ghz | f_highest_ghz | overlap_pct | span_steps | core-seconds | runs |
  |---|---|---|---|---|---|---|
  | slow before | 1.63749 | 2.59733 | 246.363 | 3.46363 | 487.5 | 133 decks |
  | slow after | 1.63749 | 2.59733 | 246.4 | 3.464 | 438.8 | 2 pilots, 131 runs in 2 processes |
  | fast before | 1.76001 | 2.64513 | 312.442 | 4.12442 | 535.0 | 136 decks |
  | fast after | 1.76001 | 2.64513 | 312.442 | 4.12442 | 462.3 | 2 pilots, 134 runs in 2 processes |

  At slow span_steps moved by 0.037 % of a step (3 points by 10 kHz, the last digit, at most
  0.074 % of a step); at fast the figures are the same (3 points by 10 kHz, at most 0.12 % of a
  step). Core time 10 % and 14 % less, the before pair on the lighter load.

## Short runs where the frequency has settled (since a2349af)

- Before (the bench of af31574, `/usr/bin/time -v env PATH=$PWD/build/venv/bin:$PATH signoff sim
  signoff/onilck.toml tuning --corner C --out build/tun_base_C` after `make all`, one corner after
  another on 2026-12-22, the machine shared with other work): 211.7 core-seconds (user 209.7 + sys
  2.0) and 3 min 32 s at typical, 205.7 and 3 min 26 s at slow, 216.3 and 3 min 36 s at fast; 132, 131 and 133 transients (128, 2 pilots, 2, 1 and 3 repeated).
  Every figure and every point of tuning_points.csv the same as in the sign-off run of 6c4054e.
- Where a run's time goes (ngspice's `rusage all` sent after the chain's runs of bank 63 and 62, DAC
  0, typical, by a script outside the repository on af31574's tank.py, outside signoff): 1.9 s a
  run, of which the transient 1.77 s (570 time points of 10 ps, 3.5 Newton iterations a point, 1.56
  s of it the devices' load) and the operating point about 0.12 s; the deck's reading 0.54 s once a
  process. A run costs its time points: (SETTLE + CYCLES) periods of its bound and MARGIN_NS, 5.5
  ns at bank 63 and 3.9 ns at bank 0 before this change. The step stays 10 ps (tools.md's 50 steps
  a cycle at 2.0 GHz); a step set from each code's own period would move every reading by the
  trapezoidal rule's frequency error, about (2 pi f h)^2 / 12 (from the rule, not run): 0.2 % at
  2.5 GHz and 10 ps.
- How the runs settle (`python3 tools/tuning_settling.py --corner C --dac D` on e7f5754: the
  chain as the bench runs it, each run going on 15 periods of its bound past the bench's length,
  every rising crossing from the run's waveform; drift = the mean period of cycles 17 to 20 over
  that of cycles 5 to 8, less 1; "late" = the frequency from crossing 9 to the run's last):

  | corner, DAC | codes 32-63: drift | reading - late | codes 0-31: drift | reading - late | bank 0: drift, reading - late | repeated codes |
  |---|---|---|---|---|---|---|
  | typical, 0 | -0.008 to +0.008 % | -0.16 to +0.16 MHz | +0.020 to +0.248 % | +0.28 to +5.91 MHz | +0.248 %, +5.91 MHz | 31 |
  | typical, 127 | -0.007 to +0.001 % | -0.13 to -0.01 MHz | +0.009 to +0.372 % | +0.07 to +9.34 MHz | +0.372 %, +9.34 MHz | 31 |
  | slow, 0 | -0.006 to -0.000 % | -0.14 to +0.02 MHz | -0.005 to +0.129 % | -0.23 to +2.93 MHz | +0.129 %, +2.93 MHz | 31 |
  | slow, 127 | -0.005 to -0.000 % | -0.08 to +0.02 MHz | -0.008 to +0.208 % | -0.24 to +5.00 MHz | +0.208 %, +5.00 MHz | none |
  | fast, 0 | +0.002 to +0.124 % | +0.02 to +2.32 MHz | +0.143 to +0.364 % | +2.91 to +9.73 MHz | +0.364 %, +9.73 MHz | 63, 31 |
  | fast, 127 | +0.026 to +0.164 % | +0.37 to +3.06 MHz | +0.192 to +0.498 % | +3.90 to +13.88 MHz | +0.498 %, +13.88 MHz | 63, 31 |

  ("reading" is the bench's own window in these runs, which read each point within 0.06 MHz of the
  bench of a2349af under signoff.) Periods scatter by 0.011 ps (median; at most 0.023) about a line
  over cycles 5 to 20 at codes 32 to 63, typical: a 2-cycle count resolves about 15 to 25 kHz
  there, a 6-cycle one 5 to 10 kHz.

  Where bank bit 5 is on (codes 32 to 63) the frequency has settled by crossing 5 at typical and
  slow; below code 32, and at fast everywhere, it still drifts, the period growing, and the
  bench's reading is the frequency at its window's time, up to 13.9 MHz above the same run's later
  cycles (bank 0, DAC 127, fast; 9.3 MHz at typical). A window centred on the same crossing reads
  the same frequency of a drift that is linear, and a shorter run hands its end presets (the
  amplitude for the next start, the tail's mean) from an earlier time to the next run.
- Tried first (a trial, not committed: af31574's tank.py with SETTLE 5, CYCLES 2 and MARGIN_NS 0.15
  for every run and both pilots, `python3 benches/tuning.py`'s sweep through a script outside the
  repository, two chains at once, outside signoff): 22.7 / 21.5 / 22.1 % less simulated time in
  the chains' transients (typical / slow / fast), but the rows moved: f_highest_ghz +0.41 / +0.45
  / +0.81 MHz, overlap_pct +1.01 / +1.21 / -2.38 (its unit is % of a step), span_steps +0.0101 /
  +0.0121 / -0.0238, f_lowest_ghz -30 / -40 / 0 kHz at typical / slow / fast, and slow's least k
  from 21 to 24. The points below code 32 moved by up to 0.43 / 0.45 / 0.81 MHz
  (3.2 / 2.1 / 10.0 % of their step), most of it from the presets: the same run read over either
  window differs by -0.18 to +0.19 / -0.28 to +0.19 / -0.46 to +0.17 MHz at any code
  (tools/tuning_settling.py above), so the rest came from each run's end presets (the amplitude for
  the next start, the tail's mean) taken two periods earlier in a run whose frequency still moves.
  The same trial with MARGIN_NS 0.05 at typical: the same to within 0.04 MHz a point. Not kept.
- The bench's own resolution (a trial, not committed: af31574's bench with MARGIN_NS 0.14 in place
  of 0.15, which moves each run's preset window by 10 ps and nothing else; the same script): points
  within 0.03 / 0.03 / 0.06 MHz, f_lowest_ghz the same, f_highest_ghz +20 / +10 / -10 kHz,
  overlap_pct -0.43 / +0.12 / -0.11 at typical / slow / fast. A chain carries any change of a
  preset to the codes after it, so a row moves by this much for no change of the design.
- The change (a2349af, onilck.tank.window): codes 32 to 63 read 2 cycles from crossing 5 (centred
  on crossing 6, as the 6 cycles from crossing 3 are) in a run of (5 + 2) periods of the bound and
  0.05 ns; codes 0 to 31 and each chain's pilot keep the 6 cycles from crossing 3, 9 periods and
  0.15 ns. The repeated runs and their rule are unchanged: a repeat can move its code's reading by
  more than the bench's resolution (bank 31, DAC 0, fast: 0.37 MHz, below).
- After (`/usr/bin/time env PATH=$PWD/build/venv/bin:$PATH signoff sim signoff/onilck.toml tuning
  --corner C --out build/tun_pa_C` on a2349af, each corner side by side with the bench of af31574
  run the same way from a copy of that commit, one ngspice process each, the machine shared with
  other work, whose load was not measured):

  | corner | f_lowest_ghz | f_highest_ghz | overlap_pct | span_steps | coil_q | core-seconds | wall | transients |
  |---|---|---|---|---|---|---|---|---|
  | typical, before | 1.69782 | 2.50583 | 346.087 | 4.46087 | 10.9369 | 200.9 (199.1 + 1.8) | 3 min 22 s | 132 |
  | typical, after | 1.69781 | 2.50583 | 346.087 | 4.46087 | 10.9369 | 176.0 (174.1 + 1.9) | 2 min 58 s | 132 |
  | slow, before | 1.63563 | 2.47872 | 279.484 | 3.79484 | 9.94258 | 170.6 (168.7 + 1.9) | 2 min 50 s | 131 |
  | slow, after | 1.6356 | 2.47872 | 279.484 | 3.79484 | 9.94258 | 154.1 (152.4 + 1.7) | 2 min 34 s | 131 |
  | fast, before | 1.75773 | 2.50952 | 379.193 | 4.79193 | 11.9313 | 225.7 (223.7 + 2.0) | 3 min 50 s | 133 |
  | fast, after | 1.75772 | 2.50952 | 379.193 | 4.79193 | 11.9313 | 198.4 (196.5 + 1.9) | 3 min 23 s | 134 |

  The chains' transients simulate 12.6 / 12.7 / 12.0 % less time (611.8 to 534.9 ns at typical).
  Core time 12.4 / 9.7 / 12.1 % less, 11.5 % over the three corners (597.1 to 528.5
  core-seconds, 1.1 core-minutes here, about 2.3 on a machine twice as slow). Each before run's
  figures and points are those of the sign-off run of 6c4054e; each after run's points are those of
  `python3 benches/tuning.py --corner C` on the same code (two chains at once, outside signoff), and
  of the same signoff command on 0ff291d (sweep's chain_type added, docs): 165.9 / 158.4 / 196.4
  core-seconds there (typical and slow side by side, then fast alone).
- Each row against the sign-off run of 6c4054e (the figures are from the schematic with bank_inj
  extracted, as there):
  - range_low (f_lowest_ghz, bank 63, DAC 0): -10 / -30 / -10 kHz at typical / slow / fast. The
    resolution of a 2-cycle count there is about 15 kHz (above). The reason from runs: in the
    code's own run (tools/tuning_settling.py) the old window reads 23 kHz below / 15 kHz above /
    82 kHz above the later cycles at typical / slow / fast, the new one 35 below / 19 below / 52
    above: the new window is as near the later cycles as the old one, on the other side at slow.
  - range_high (f_highest_ghz, bank 0, DAC 127), bank_overlap (overlap_pct) and varactor_span
    (span_steps): the same to every printed digit at the three corners, as is coil_q. Their least k
    is the same (0 / 21 / 0).
- Each point: codes 0 to 31 the same at typical and slow (within 10 kHz, the last digit); at fast
  bank 31, DAC 0 -0.37 MHz (5.0 % of its step), 30 -0.12, 29 -0.02, and 28 to 31 at DAC 127 up to
  +0.05 MHz: bank 31's first run started 3.86 % off its end amplitude (the presets of bank 32's
  shorter run) and was run again (1.24 % off), where before it started 2.99 % off and counted, just
  inside the 3 % rule. Codes 32 to 63: -0.05 to +0.17 MHz (typical), -0.05 to +0.07 (slow), -0.04 to
  +0.34 (fast), up to 1.5 / 0.6 / 4.6 % of a step. In the same runs (tools/tuning_settling.py) the
  new window reads -0.07 to +0.16 / -0.05 to +0.07 / -0.08 to +0.17 MHz off the old one at these
  codes, and stands as near the later cycles: the old window -0.21 to +0.04 / -0.21 to +0.03 /
  +0.03 to +2.93 MHz from them, the new one -0.16 to +0.16 / -0.14 to +0.02 / +0.02 to +3.06. The
  rest of the move at fast (up to 0.2 MHz) is the presets of runs whose frequency still drifts.
- Open: below code 32 (and at fast everywhere) the bench reads a drifting frequency, up to 13.9
  MHz above the same run's later cycles at bank 0, DAC 127, fast (9.3 MHz at typical), and the
  period still grows at crossing 20. From the default start (`python3 -m onilck.tank --corner
  typical 0,127 1,127 0,0`, 40 ns, crossings 45 to 61; and with `--tstop 80 --settle 140 --cycles
  40`, crossings 140 to 180; on e7f5754, outside signoff) the three points that set bank_overlap at
  typical read 2.49171 / 2.47129 / 2.40443 GHz and 2.49153 / 2.47112 / 2.40445 GHz: settled to
  0.2 MHz by 20 ns, and 14.3 / 14.0 / 9.0 MHz below the bench's 2.50583 / 2.48513 / 2.41349. From
  those three points overlap(0) would read 327 % against the bench's 346 %, and range_high 2.4915
  GHz against 2.5058. The rows' definitions name the free-running frequency, so the bench's
  low-code readings, and with them range_high, bank_overlap and varactor_span, carry that start
  bias; the limits are far (2.04 GHz, 30 %, 2 steps). Taking it away needs longer runs or presets
  for the nodes that drift (not found here), and would move those rows by far more than their
  resolution; not done in this change.
