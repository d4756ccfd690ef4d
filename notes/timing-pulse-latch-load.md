# pulse_gen: a narrower, later pulse once the latches were added

- Seen (benches/blocks/pulse_gen.sp, schematic, first pulse; before: the cell of commit caee1c9 in the
  same bench's earlier version, third pulse): width 96.4 -> 91.0 ps, charge through the tail 2.96 ->
  2.70 pC, pulse centre 305.4 -> 315.8 ps after ref (typical); slow 117.1 -> 108.8 ps, 2.27 -> 1.99 pC,
  410.1 -> 424.7 ps; fast 77.7 -> 74.0 ps, 3.40 -> 3.16 pC, 236.4 -> 244.4 ps.
- Cause (likely, not isolated by a run): the five latches' TGs (1u each) load r and rb, the nodes that
  start both edges of the pulse; r's rise (the pulse's start) slows more than rb's fall into the RC
  (its end). The NAND's en input now comes from a latch's 1u/2u inverter instead of the bench's
  inverter.
- Consequence: about 9 to 12 % less charge a pulse, and the lock point about 10 ps later against ref
  (so the detector's zero at typical about 10 ps further from refd than the +25.8 ps of the last
  sign-off run).
- Not fixed in this revision. Candidates: clock the latches from their own two small inverters off
  ref (4 devices; the pulse path's loads as before), or halve the latch TGs to 0.5u (the keepers,
  0.15u/0.65u, still yield); then refd's p7 load and the release delay want a retune.
