# The pull curve with two stable zeros: how the scan samples it

- The change (onilck/model.py, onilck/params.py, benches/model.py, commit 1b06eda and after): a
  switch across the tank gives a pull curve with two stable zeros about half a tank period apart.
  model.PullCurve takes e = 0 at the pol = 0 zero (of the rising zeros, the one at which the pulse's
  centre lands nearest the tank's rising differential zero crossing; before, the steepest rising
  chord, which between two near-equal zeros is a matter of where the samples fell), keeps the whole
  period as sampled (no folding, no symmetry), and gives the other zero, each zero's slope and pull
  range, and the lock point on either branch.
- The scan, at the cost it had: the coarse run has 7 pulses (8 before: one unplaced, 7 on a grid),
  all on a uniform grid over the period, the first landing where it may and the others placed
  j/7 of a period after its landing (the deck's control script learns the first pulse's delay from
  it); 7 is odd, so folded by half a period the pulses fall on 7 phases T0/14 apart. The dense run
  has 7 (6 before): 6 within +-20 ps of the pol = 0 zero's coarse estimate, as before, and one at
  the other zero's coarse estimate. The free run covers 7 pulse spacings (8 before).
- How the placement was chosen: a study outside the project's tree (the model's own PullCurve and
  step, no simulation; 2026-12-20, this machine). Three synthetic two-zero curves of shift(a):
  "sym" 0.40 T0/(4 pi) sin 2x (slopes 0.40 and 0.40, zeros 250 ps apart), "asym" that plus 0.10
  T0/(2 pi) sin x + 3 ps (1 - cos x) (slopes 0.50 and 0.26, the other zero 229 ps from the first,
  its branch's pull range -5.3 to +15.9 ps), "sharp" 0.25 T0/(4 pi) (sin 2x + 0.3 sin 4x) + 0.05
  T0/(2 pi) sin x (slopes 0.45 and 0.35), x = 2 pi (a - 30 ps)/T0. Each scanned at 16 grid phases
  (the first pulse's landing) as the decks scan (the coarse samples, the chord's pol = 0 zero, the
  dense run there, PullCurve.from_scan with the +-30 ps fit), and relocked by the model's step alone
  (e' = e - P(e) + d, d = 0.5 ps) from the pol = 0 lock at 64 returning phases, counting the cycles
  until e stays within 3 ps of the lock point it settles at. Figures: the other zero's error (ps,
  max over the 16 grid phases), its slope's error, and the worst relock (range over the grid
  phases; the synthetic curve's own worst in brackets):

  | scheme | sym | asym | sharp |
  | --- | --- | --- | --- |
  | 8 coarse (1 unplaced + 7 on a grid), 6 dense (before) | 4.4 ps; -42 to -13 %; 20..29 (19) | 27.7 ps; -97 to +9 %; 23..123 (19) | 12.6 ps; -73 to -28 %; 38..60 (28) |
  | 7 coarse on a grid, 6 dense | 4.2 ps; -43 to -13 %; 21..39 | 29.1 ps; -90 to -3 %; 23..126 | 11.9 ps; -75 to -28 %; 38..65 |
  | 7 coarse on a grid, 6 + 1 dense (taken) | 0.2 ps; -11 to 0 %; 21..42 | 3.6 ps; -27 to +6 %; 21..123 | 0.9 ps; -24 to 0 %; 35..58 |
  | 7 coarse on a grid, 6 + 2 dense (+-10 ps about the other zero) | 0.1 ps; -2 to -1 %; 21..35 | 1.7 ps; -21 to +7 %; 22..50 | 0.2 ps; -9 to -1 %; 38..70 |
  | 7 coarse (1 unplaced + 6 on a grid, which fold onto 3 phases), 6 dense | 7.5 ps; -53 to -2 %; 21..32 | 229 ps (missed); -60 to +93 %; 27..600 | 24.3 ps; -85 to -5 %; 31..120 |

  The dense pulse at the other zero is what resolves it (its position within 0.2 to 3.6 ps, its
  slope within -27 to +6 %); an even coarse grid folds onto the same phases and can miss a zero of
  the asymmetric curve altogether. A second dense pulse there would cost one pulse spacing more than
  before (the dense run then the longest, the free run with it).
- What is not resolved: the curve between the zeros, which a relock from far crosses, is 71 ps
  chords in every scheme, and the model's relock from it reads longer than the synthetic curve's own
  (up to 2.2 times for sym and sharp, 6.5 times for the asymmetric curve's worst grid phase, where
  its shallow branch's unstable zero lies between two samples). The relock figure on a two-zero
  curve is therefore an estimate on the pessimistic side by up to about 2 (more for a strongly
  asymmetric curve). More coarse pulses or a smooth interpolation between them would narrow it; not
  done (the budget; a smooth fit over the period was set aside before for the current injection's
  curve, whose far features a few harmonics would smear).
- Cost, measured with `signoff sim signoff/onilck.toml model --corner typical -j 1` under
  `/usr/bin/time -v` on this machine (shared with other work, load average 3 to 4) on bank_inj's
  current injection (one stable zero): 59474e0 on a copy of its tree, 443.5 core-seconds of
  parameter decks (free 68.2, coarse 146.4, dense 96.8, six frequency runs 56.0, caps 13.6, trim
  25.7, divider 28.6, pd 8.2), 644.2 s of the whole bench (user + sys); this change (1b06eda with
  the fit at +-30 ps and the frequency runs in one process), 440.7 (free 54.3, coarse 129.6, dense
  116.6, the frequency chain 60.9, caps 17.9, trim 23.3, divider 30.2, pd 8.0), 675.3 s of the whole
  bench (the relock at 32 phases instead of 16 and the track bandwidth at each zero, in Python and
  Icarus). The caps deck, the same in both, took 13.6 and 17.9 s: the load moves a deck by about a
  third, so the difference of 2.8 s between the two parameter runs is within it.

## Seven coarse pulses against eleven, on the switch

- Seen: the model bench with the switch at 48u (`signoff sim signoff/onilck.toml model --corner C`
  on the tree of commit ccc29bc, the drawn bank extracted) read relock_cycles 19 / 34 at typical /
  slow with the coarse run at 7 pulses, and 14 / 18 with 11 (the same tree with COARSE_PULSES = 11;
  the same landing codes, slope at the zero 0.395 / 0.398 at typical, 0.329 / 0.329 at slow). The
  worst phases with 7 pulses lay near the unstable zeros, where the curve is a chord between coarse
  samples 71 ps apart; cold start 30.5 us at typical with 7 (the polarity test read a tank that was
  still slipping) against 16.7 with 11.
- Cause: relock's worst returning phases sit near the unstable zeros, whose position and slope set
  how long the tank takes to leave them; 7 coarse samples over the period leave them to linear
  interpolation over 71 ps (45 ps with 11).
- Fix: COARSE_PULSES = 11. Cost: the parameter decks 580 to 632 s a run against 412 to 459 s with 7
  (the same runs), about 25 core-minutes more over a CI's nine parameter runs (notes/ci-budget.md).

## Since: the fold

- The curve is now folded by half a period (notes/model-pull-fold.md): the two zeros carry one fit,
  the coarse run is back at 7 pulses (folded on 7 phases 35.7 ps apart) and the dense run has 6,
  at the pol = 0 zero only. The figures above are of the unfolded scans.
