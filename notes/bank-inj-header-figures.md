# bank_inj's header: figures not rerun after the gate drivers

bank_inj got its switches' gate drivers in commit a2f6354 (its first inverters resized in 6b627a1;
notes/loop-bank-gate-drive.md). The header now carries only figures rerun on that cell. These are
the older ones it carried, each with the run that made it; none was repeated on the cell with the
drivers. The drivers change nothing on the injection's side (XJp, XJn, XJt, js, inj), and at bank
35, DAC 98 the tank runs 0.039 % faster with them than before (bank_gate.sp), so the injection's
figures should hold to about that; the tuning figures are superseded by the tuning bench's rerun
named in the header.

- Tuning (benches/tuning.py, the real buffer and divide-by-2 as loads), the `.ci/run` sign-off of
  commit a9031bd: f 1.698 to 2.639 GHz over the bank at typical (1.637 to 2.601 slow, 1.759 to 2.655
  fast), overlap at least 283 % (243 % slow, 314 % fast), span at least 3.83 steps at typical. The
  sign-off run of 80d0295 (README) gave the same figures.
- The model bench's caps deck (onilck/params.py, typical, run outside signoff on 2026-12-19): 32.1 fF
  differential for bit 0 and 1062 fF for bit 5, binary within the deck's resolution, and 1.395 pF
  fixed with the tank's other cells; the law from them is 2.0 % high at bank 0
  (notes/model-law-error.md).
- XJt 144u: the model bench's pull slope at the zero-pull point 0.41 / 0.38 / 0.44 at typical / slow /
  fast and the tracking bandwidth 10.9 / 9.8 / 11.9 MHz (benches/model.py outside signoff,
  2026-12-19).
- q = 2.53 pC a pulse at typical, 1.87 slow, 2.96 fast (benches/blocks/pulse_gen.sp into this tail,
  first pulse; 2026-12-19). The injection paragraph's "about 1.3 pC a pulse" was older still.
- inj's load: XJt's gate, about 430 fF (scaled from the 190 fF charge-equivalent measured for a 64u
  tail; not measured at 144u).
- benches/blocks/inj_pull.sp (schematic), driven by pulse_gen itself (its NOR stage into XJt, trim
  code 16), bank 35, DAC 75 with the 25 fF buffer placeholders, free-run period 505.4 ps, typical,
  2026-12-19, XJt 144u: one pulse of 89.3 ps (vdd/2), tail peak 36.7 mA; beta 0.482 per pulse at the
  stable point, 297.2 ps after a rising zero crossing of v(outp)-v(outn); largest shift of one pulse
  (dmax) 70.6 ps; amplitude +21.0 % in the cycle after a pulse there; q 2.18 pC through XJt at that
  phase. Trains of 10 pulses, one every 16 free-run periods, from 100 ps early and 100 ps late, end
  at -15.3 and -14.2 ps: a lock point under the train 312.0 ps after the rising zero crossing, with
  the amplitude 5.2 % below the free run's. The slow corner was run with XJt 160u only (beta 0.411,
  dmax 52.8 ps, q 1.87 pC: notes/loop-injection-tail-144.md); fast not run.
- The first cut's figures (64u tail, 80u pair, a stand-in driver) are in
  notes/tank-inj-pull-first-cut.md.

## Figures taken out of the header with the layout

With the drawn cell (layout/bank_inj.py) the schematic lost its estimated wire loads, XCf went from
21u to 19.95u square and XJt from 92u (ng=46) to 112u (ng=56). The following figures were made on
the cell before those changes and were not rerun on it; the loop's configuration reruns them on the
extracted cell.

- XJt 92u: its width sets the strength, less than in proportion (144u to 108u took the pull's slope
  at typical from 0.530 to 0.460). With the pull scanned where the calibration lands, 144u put the
  model's tracking bandwidth at 15.75 / 12.29 / 13.74 MHz (typical / slow / fast), over 12 at every
  corner; in the sweep of notes/loop-track-bw-tail-width.md 92u was the width with room on both sides
  at the two binding corners: track_bw 11.22 MHz at typical and relock 22 cycles at slow, where 100u
  gave 11.81 MHz and 24 cycles and 84u 10.55 MHz and 27 cycles (`signoff sim signoff/onilck.toml
  model --corner typical,slow` on the tree of commit 187b15d with only XJt's width changed).
- XCf 21u x 21u (0.66 pF) placed 2.000 GHz near the middle codes (bank 35 at typical) with a step
  near 0.6 % there (schematic with the estimated wire loads).
- The estimated wire loads themselves: plate nodes ak, bk (2+k) fF each, gate nodes gk (2+k) fF
  each, nbk 2 fF each, js 3 fF, inj 3 fF, outp and outn 10 fF each, each a cap_cmim to vss.
- benches/blocks/bank_gate.sp, bank 35, DAC 98 (commit 1b60ef2's devices, the 92u tail, wire
  loads): free-running 1.99990 GHz with ideal bank bits and through 500 ohm, swing 0.451 V.
- The tuning bench in the sign-off run of commit 1b60ef2 (`.ci/run`; benches/tuning.py): f 1.699
  to 2.634 GHz over the bank at typical, 1.637 to 2.597 slow, 1.760 to 2.645 fast; overlap at least
  284 / 246 / 312 % of a step; span at least 3.84 steps at typical.
- The model bench in that run: the pull's slope at the lock point 0.423 / 0.344 / 0.395 at typical /
  slow / fast, track_bw 11.22 / 8.51 / 10.17 MHz, relock 19 / 22 / 17 cycles.
