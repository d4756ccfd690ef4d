# The switch moved the lock a quarter period: the detector's slot and the divider's edge

- Seen: with the switch in bank_inj (the branch's first sizes, 34u) and div2_tspc's select, the
  model bench at typical (`python3 benches/model.py --corner typical`, schematic bank) put the
  detector's zero at trim code 16 at -196.3 ps, out of the trim's reach (-140.5 to -248.6 ps), and
  the logic around the model did not lock from cold start (the zero calibration at trim 0, six
  polarity flips): notes/model-switch-detector-zero.md.
- Cause: the current injection locked with the pulse's centre about 278 ps after the tank's rising
  differential zero crossing (its charge in phase with the node's voltage, a quarter period from a
  crossing); the switch locks at a crossing (the pulse 19 ps before the rising one at typical). div's
  edge moved by that quarter period against refd, and div2_tspc's select added about 47 ps (typical)
  to the divider's delay.
- First fix, not enough: refd 54 ps later at typical (two more q stages of pulse_gen's replica chain,
  Xcn 8.5 fF to about 3 fF). The model bench with the drawn bank extracted (`signoff sim
  signoff/onilck.toml model --corner C`, the switch at 42u) then read the zero at trim 16 at -245.6 /
  -231.6 / +245.9 ps (typical / slow / fast): centred on the lock, but half a tank period from div's
  designed position, where the divider's release falls next to a counted edge. The cold start did
  not lock at typical and fast (PULLIN read the slip against a zero half a period off, the polarity
  test flipped six times), and at slow took 21.8 us (over the 20) with relock 25 cycles.
- Fix: div2_tspc's select sense swapped, so that pol = 0 counts clk_out's rising edge (half a tank
  period from the falling one, a shift fixed in the tank's own time, which no gate delay gives over
  the corners). The zero at trim 16 then sits a few ps from div's designed position at every corner
  and the release is far from the counted edges.

## Figures of the fixed tree

This note was written with "Figures of the fixed tree: below" and none followed. The detector-zero
figures in docs/timing.md, which points to this note, are not the fixed tree's: the zero at trim
code 16 of -1.7 / +22.1 / -13.1 ps at typical / slow / fast, the calibration's trims 15 / 20 / 11
and the loop bench's injection phase offset of +0.06 ps at typical are the tail design's (the NMOS
pair over the 112u pulsed tail, before the switch: the tree of commit 1669aa7, docs/model.md, "On
the drawn bank"); the README's "Where the loop runs" gives the same zero from the sign-off run of
4c123a5, of that design too. The switch's own figures of the fixed tree, the detector zero z0 at
trim code 16 and the injection phase offset after tracking, are the sign-off run's model bench
(README). Until that run, the nearest in the tree is the model bench on the tree of commit b851ac2
(the switch at 40u with the select's present sense and refd's present chain, the logic before
PULLIN's polarity test of commit 16cdd9d; docs/model.md, "The fold"; model): the calibration set
trim 7 / 10 / 4 at typical / slow / fast, and the injection phase offset from the zero the lock sat
at was -2.32 / -3.69 / -1.66 ps; that table does not give z0 at trim code 16.
