# relock_cycles read to its definition

The blocks page's definition ("Definitions", relock_cycles) counts from the first edge after a
reference loss until the tank's phase against the reference is back within 3 ps of its value in
lock before the loss, at the same zero, for good: a slip, realignment or output change that moves it
later counts, and a tank held at the other zero is not relocked. It is the worst over returning
phases at most 1 ps apart over one tank period, those within 1 ps of an unstable zero of the pull
curve acting at the return left out, with the share over 24 cycles beside it; where the model runs
alone over that grid, the logic runs the whole sequence on at least 32 of the phases, the grid's
worst among them, and the row is the worse of the two.

## What the figure read before

The model bench's relock_cycles was the worst of 32 returning phases (RELOCK_PHASES_S) of the logic
around the model, each read only over the span in which the logic holds the codes (held_span:
RELOCK's 40 cycles, ALIGN and POL, 65 cycles or more), up to the zero choice's slip, and against
the mean of that span's last 32 cycles, at either zero. A return that the held codes left at the
other zero counted as relocked when it got there; the slip that brings it back, 107 to 115 cycles
after the first edge (ctrl_seq's header, the model bench on 4737cc4), was printed beside the row
(relock_zero_cycles), not in it. 32 phases 15.6 ps apart could step past the slow returns near the
pull curve's unstable zeros.

## What it reads now

- onilck/relock.py, measure: the cycles from the first returning edge until |e - e_before| <= 3 ps
  for good, e_before the mean of e over the 32 cycles before the loss; the window's last 32 cycles
  must all be there, or the return is not relocked (no figure), never a pass. The other zero lies
  250 ps away, so a tank there never passes.
- closedloop._relock reads it over the whole window from the first returning edge to the next loss
  (RELOCK, ALIGN, POL, the slip with its ALIGN and POL, tracking, lock and 64 cycles on: 664 cycles
  in these runs). It can also take a target for the phase the first returning pulse meets
  (targets_s), so the logic can be run at the grid's worst phases.
- onilck/relock.py, held_grid: the model alone (Oscillator stepped as the closed loop steps it: a
  locked cycle, 50 loss cycles with no pulse, the return `phase` later, one pulse a cycle) with the
  codes held (the bank and the tracker's code with its fraction) and the noise off, from 1000
  returning phases 0.5 ps apart over a tank period. The pull curve acting at the return is P with
  the drift d of the held codes; its zeros where P(e) = d are stable where 0 < P' < 2 (the step
  e[n+1] = e[n] - P(e[n]) + d has the multiplier 1 - P' there), and a phase whose first pulse
  meets e within 1 ps of an unstable one is left out (8 phases). Each phase ends at the same zero
  (the cycles to within 3 ps of e_before, and to within 20 and 40 ps) or at the other (not relocked
  by held codes: the logic's slip brings it back). The grid starts from a chosen state: locked at
  e_before at the held codes.
- The model bench (benches/model.py, relock_and_drift): held codes from the logic's cold start; the
  grid; the logic at RELOCK_PHASES_S plus the grid's worst at the same zero and its slowest to the
  other (34 phases); relock_cycles = the worse of relock_grid_worst and relock_logic_worst, with
  relock_share_over_24_pct (the grid's phases over 24 cycles, those left at the other zero among
  them), relock_grid_phases and relock_locked_cycles beside it. relock_zero_cycles is no longer
  printed: the row now counts the slip.

## Figures (model)

The model bench at typical, `python3 benches/model.py --corner typical` run outside signoff with
its run folder moved to build/run/typical_relock, on the tree of 239b5cf with this change's
onilck/closedloop.py (the relock paragraph of its docstring, relock_measure's and held_span's
docstrings, _relock: as committed later in f1ecc71), RTL and the rest of onilck/closedloop.py as in
239b5cf. Parameters measured in that run at typical from transistor
runs of the blocks (bank_inj extracted, the others schematic with estimated wire loads); the
figures are the model's with onilck_ctrl:

| figure | typical |
|---|---|
| relock_cycles | 108 (from the logic) |
| relock_grid_worst | 20 (992 phases; median 8) |
| relock_logic_worst | 108 (the slip; returns left at the same zero 0 to 19) |
| relock_share_over_24_pct | 50.0 (all of them the phases left at the other zero) |
| relock_grid_phases | 992 |
| relock_locked_cycles | 255 |

The logic's 34 returns: 11 left at the other zero by the held codes, back at e_before after 107 or
108 cycles; 23 at the same zero in 0 to 19 cycles; all end at the chosen zero, pol 1, locked again
196 or 255 cycles after the first edge.

The grid with the model alone at the parameters of tests/cases/logic_relock_C.json (the model bench's
measured parameters, their source fields naming the run), the held codes from the logic's cold
start around the model there (onilck.closedloop.run, kind coldstart, seed 1, after 3000, RTL of
239b5cf: bank 34 / 29 / 38, tracker code 93.41 / 89.74 / 79.09, the pol = 1 zero), then
onilck.relock.held_grid and distribution; model, from that chosen locked state:

| | typical | slow | fast |
|---|---|---|---|
| phases kept (left out) | 992 (8) | 992 (8) | 992 (8) |
| at the other zero | 496 | 496 | 496 |
| worst at the same zero, cycles to 3 ps | 19 | 29 | 18 |
| median / 90th / 99th percentile | 8 / 13 / 18 | 10 / 16 / 24 | 7 / 11 / 16 |
| same-zero phases over 24 | 0 | 5 | 0 |
| share over 24 (the other zero's among them) | 50.0 % | 50.5 % | 50.0 % |
| worst to within 20 ps (median, 90th) | 15 (4, 8) | 22 (4, 11) | 14 (3, 7) |
| worst to within 40 ps (median, 90th) | 14 (2, 7) | 19 (2, 8) | 12 (2, 6) |
| unstable zeros at the held drift (slope) | -155.6, +94.4 ps (-0.44) | -161.1, +88.9 ps (-0.22) | -158.5, +91.5 ps (-0.48) |

The slowest returns are those next to the unstable zeros, whose slope sets the escape: slow's is
the shallowest, and its worst is the largest. On the folded curves the returns to the other zero
take the same cycles to its own lock point (19 / 29 / 18 at worst).

## The row stays unmet

About half of the returning phases end at the other zero with the codes held, and the zero choice's
slip takes them back in about 107 (typical), 114 (slow) and 105 (fast) cycles: relock_cycles is
about 105 to 115 cycles at every corner against the 24. The logic bench's relock cases
(relock_C, switch_relock_C) read the same through _relock: 108 / 114 / 106 and 108 / 115 / 105
cycles (`python3 benches/logic.py --only relock_typical relock_slow relock_fast switch_relock_typical
switch_relock_slow switch_relock_fast` on the tree above, its work folder moved through
SIGNOFF_DIR); their other checks (every return
at the chosen zero and pol 1, locked within 300 cycles) pass.

## Open

- The logic's DAC output stops at an integer code with the reference clock (its sigma-delta is
  clocked by it), so during the loss the varactor runs to floor or ceil of the held code, and after
  the return back through the DAC's filter. That moves the boundary between the returning phases
  that end at either zero (the phases the tank never leaves) by 0.3 to 4.2 ps from the unstable
  zeros of the held drift, on which the exclusion is centred (the model alone at the parameters
  above, its phases 0.25 ps apart). In the model bench's run the grid's two worst phases, 1.1 ps
  beside the unstable zeros, crossed over in the logic: the one that the held drift brings back to
  the same zero went to the other and was slipped back (107 cycles), the one that it leaves at the
  other came back to the same zero in 19 cycles. The model alone
  with the loss at the frozen integer (held_grid's loss_code, a variant, not the figure) reads a
  worst of 28 / 27 (typical, floor / ceil), 41 / 42 (slow) and 18 / 22 (fast) at the same zero,
  at the phases next to the moved boundary, and within 20 ps by 24 / 23, 35 / 37 and 14 / 18.
- Docs that quote the old reading (README's results table and relock paragraph, docs/logic.md,
  notes/logic-zero-choice-slip.md, ctrl_seq's header, the listed miss of relock_fast and its entry
  in signoff/pending, the model bench's module docstring) are left as they were.
