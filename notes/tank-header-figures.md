# Tank headers: figures that the tank bench no longer bore out

- Seen: osc.sp and osc_core.sp gave a start-up margin of 3.79 (typical) / 3.19 (slow), 2.69 pF and
  285 ohm; benches/blocks/tank.sp rerun with ngspice outside signoff on the tree of commit caee1c9
  (schematic, bank 35, DAC 75) gives 3.75 / 3.15, 2.74 pF and 282 ohm (258 ohm slow).
- Cause: not traced; the header figures came from an earlier run of the bench that was not repeated
  after later changes to the tank's cells.
- Fix: the headers and docs/tank.md carry the rerun's figures with the run named.
- osc.sp's header also carried figures of earlier tank configurations (the 25 fF placeholders, the
  earlier injection pair, not rerun): 2.0004 GHz at bank 35, DAC 75 (0.41 V single-ended peak,
  4.54 mA with bias and DAC); slow 1.645 to 2.633 GHz, fast 1.770 to 2.707 GHz (range ends only,
  onilck/tank.py); and benches/tuning.py at typical with the first current injection: 1.706 to
  2.656 GHz, overlap at least 273 %, span at least 3.73 steps, bank 35 from 1.973 GHz at DAC 0 to
  2.029 GHz at DAC 127. They moved here; the header now holds the sign-off run's tuning figures.
- circuits/osc.sp's tuning figures before the tuning bench's start near the oscillating state
  (b9bc5e7) and bank_inj's gate drivers: the `.ci/run` sign-off of commit a9031bd (4 settling and 12
  measured cycles from a plain start): f 1.698 to 2.639 GHz at typical, 1.637 to 2.601 slow, 1.759 to
  2.655 fast; overlap at least 283 / 243 / 314 % of a step; span at least 3.83 steps at typical.

## osc.sp's figures of bank_inj's former schematic

With bank_inj drawn (its schematic without wire loads, XCf 19.95u, XJt 112u, and its extraction in
every bench of onilck.toml) circuits/osc.sp's header carries the drawn bank's figures. These, of the
tank with bank_inj's former schematic (estimated wire loads, XCf 21u, the 92u tail), were not rerun
on the drawn cell and moved here:

- benches/tuning.py in the `.ci/run` sign-off of commit 1b60ef2: f 1.699 to 2.634 GHz at typical,
  1.637 to 2.597 slow, 1.760 to 2.645 fast; adjacent codes overlap by at least 284 / 246 / 312 % of
  a step; the varactor spans at least 3.84 steps at typical.
- benches/blocks/tank.sp, bank 35 DAC 75 (schematic, 25 fF placeholders; ngspice outside signoff on
  the tree of commit caee1c9, before bank_inj's gate drivers): start-up margin 3.75 (typical), 3.15
  (slow); total differential capacitance 2.74 pF (typical, small-signal; 2.90 pF slow), Rp 282 ohm
  differential (typical; 258 ohm slow), small-signal f0 1.964 GHz (typical).
- osc_core's header figures before the drawn bank (benches/blocks/tank.sp on the schematic bank,
  ngspice outside signoff on the tree of commit caee1c9): -13.3 mS, margin 3.75, tail 4.17 mA
  (typical); -12.2 mS, margin 3.15, tail 4.03 mA (slow). The same bench with the drawn bank
  (bank_inj's extracted netlist with the switch, the tree of 6a0c2be) gives -13.28 mS, 3.74, 4.17 mA
  and -12.21 mS, 3.15, 4.03 mA: the drawn bank's wiring moves f0 (1.954 GHz at typical, 2.764 pF
  differential, Rp 281 ohm) but not the core's figures.
