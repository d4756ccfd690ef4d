# Tank headers: figures that the tank bench no longer bore out

- Seen: osc.sp and osc_core.sp gave a start-up margin of 3.79 (typical) / 3.19 (slow), 2.69 pF and
  285 ohm; benches/blocks/tank.sp rerun by hand (schematic, bank 35, DAC 75) gives 3.75 / 3.15,
  2.74 pF and 282 ohm (258 ohm slow).
- Cause: not traced; the header figures came from an earlier run of the bench that was not repeated
  after later changes to the tank's cells.
- Fix: the headers and docs/tank.md carry the rerun's figures with the run named.
