# The coil's Q from the corner's coil_q

## What changed (commit b4466fb)
- Before: circuits/coil.sp had R = 1.371 ohm a half at every corner (w*L/R = 10.9985 at 2 GHz, with
  L = 1.2 nH a half), so every bench ran the coil at Q 11 whatever the corner. The header's figure was
  benches/blocks/tank.sp at typical, coil_q_2ghz = 10.94 (Im(Z)/Re(Z) of the coil alone, its shunt
  capacitance included; the run's commit was not recorded).
- Now: R = w*L/coil_q a half at 2 GHz, from the .param coil_q of the deck's header. signoff's corners
  (the locked signoff/onilck.limits.toml) set 11 / 10 / 12 at typical / slow / fast, and so do the
  project's corner files benches/corners/*.spice for the runs outside signoff.
- The tuning bench prints coil_q, the Q measured in its own run from the coil alone
  (onilck.tank.coil_q), so the sign-off report shows the Q that reached the coil at each corner.
- Every figure in the tree made before b4466fb ran the coil at Q 11 at every corner. At slow (Q 10
  now) and fast (Q 12 now) the coil's parallel resistance Q*w*L moves by -9 % / +9 %, so the swing,
  the start-up margin, the supply and what rests on them (the pull, the loop's figures) are the Q 11
  ones until rerun. The frequency moves a little: the series R adds L/Q^2 to the inductance that
  resonates the tank, so f moves by -(1/Q^2 - 1/121)/2, -0.09 % at slow and +0.07 % at fast (an
  estimate, not run: a seventh of a bank step or less).

## Which ngspice construct: none gives a default
The aim was a cell that takes coil_q where the header defines it (before the cells, as signoff's
$SIGNOFF_HEADER is included before $SIGNOFF_NETLIST in the command benches) and 11 where nothing
defines it. Each construct below was run in ngspice-45 (`ngspice -b` on a small deck: a resistor of
value {coil_q} fed by 1 A, the header's `.param coil_q=10` first or absent):

| construct | header sets 10 | nothing set |
|---|---|---|
| the subcircuit's own parameter, `.subckt coil ... coil_q=11` | 11: the subcircuit's parameter masks the global one | 11 |
| the same under `set ngbehavior=` hs, hsa, ps, lt, ltpsa, kiki, a, and with `.options parhier=global` | 11 (ngspice has no parhier option) | 11 |
| `.param coil_q=11` at the top of the cell's file | 11: the last assignment wins (in one file and across .include files alike) | 11 |
| the same written `{11coil_q}` or `{11+0*vdd}` (so that a dependency might sort it before the header's) | 11 | 11 |
| `{defined(coil_q) ? coil_q : 11}` | error: undefined parameter [defined] (ngspice-45's expressions have no defined()) | the same |
| `.if (coil_q > 0)` ... `.else` ... `.endif` | 10 | fatal: undefined parameter [coil_q]; a .if block cannot hold .param anyway |
| `.param coil_q={coil_q*1}` after the header's | error: undefined parameter [coil_q] (an assignment cannot refer to itself) | the same |
| `.func coil_q() {11}`, `.csparam coil_q=11` | 10 | fatal: undefined parameter [coil_q] |
| `{coil_q}` alone (the cell as built) | 10 | fatal: undefined parameter [coil_q] |

The ngspice manual says the same: inside a .subckt, its params: symbols and .param assignments are
local and mask any global of the same name ("Symbol scope"); assignments run in order through the
expanded circuit and cannot be self-referential (".param line"); a .if block cannot hold .param
(".IF Condition-Controlled Netlist"). So any definition the cell makes either masks the header's
(inside the subcircuit) or replaces it (at the top level, after the header), and none is conditional.

The cell therefore reads coil_q with no default: a deck whose header sets none does not run
(tests/test_coil_q.py), rather than run at a Q that nobody chose. Every header in use sets it:
signoff's corners for onilck.toml, benches/corners/*.spice outside signoff (and the copies that
tools/pull_sweep.py and tools/temperature_drift.py make of typical.spice, which keep every other
line). signoff's deck benches get the corner's .param lines twice, in the header and after the deck.
A deck-writing script that wants 11 where its header sets none could add `.param coil_q=11` when the
header holds no coil_q line (onilck.ngspice.Run.includes does not do this). The configurations of the
drawn blocks (bank_inj.toml, and the osc_core and varactor ones to come) have corners without
coil_q; none of their benches instantiates the coil.

## The coil's Q at the three corners (commit b4466fb, schematic)
`python3 benches/tuning.py --corner C --coil-only` (onilck.tank.coil_q: an AC run of the coil alone,
its centre tap at vdd, 1 A into outp and out of outn; Q = Im(Z)/Re(Z) of v(outp) - v(outn) at 2.0 GHz):

| corner | coil_q | R a half (ohm) | Re(Z) (ohm) | Im(Z) (ohm) | Q |
|---|---|---|---|---|---|
| typical | 11 | 1.3708 | 2.7732 | 30.330 | 10.937 |
| slow | 10 | 1.5080 | 3.0505 | 30.330 | 9.943 |
| fast | 12 | 1.2566 | 2.5421 | 30.331 | 11.931 |

Under signoff, `signoff sim signoff/onilck.toml tuning --corner typical` on b4466fb (the tuning
bench, bank_inj extracted, the other cells schematics) printed coil_q = 10.937 beside f_lowest_ghz
1.7128, f_highest_ghz 2.5458, overlap_pct 338.81, span_steps 4.388; its header carried
`.param coil_q=11` before the cells. The slow and fast corners were not run under signoff.

Q reads 0.6 % under coil_q because the 30 fF an end are in Z: each half is (R + jwL) parallel to
1/(jwC). benches/blocks/tank.sp's coil_q_2ghz is the same measure: 10.937 at typical
(`make bench-tank` on b4466fb).

## The default of 11, where a deck sets none
With no construct inside the cell, the default sits in the project's deck writer: onilck.ngspice.Run's
includes add `.param coil_q=11` after the header where the header holds no `.param` line setting
coil_q (ngspice.header_sets; tests/test_ngspice.py). signoff's headers and benches/corners/*.spice
set it, so no deck of the project takes the default today; a hand-written deck with no coil_q still
fails in ngspice rather than run at a Q nobody chose.
