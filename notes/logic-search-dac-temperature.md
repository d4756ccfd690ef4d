# The bank search's DAC code and the temperature drift it must leave room for

- Measured (tools/temperature_drift.py, `make temperature` on the tree of commit 162b37a,
  2026-12-19; schematic, the typical corner's devices and supply at 0, 27 and 100 C, bank 34, DAC
  82): 2.005300, 2.001830 and 1.990590 GHz, a fall of 0.735 % of f from 0 to 100 C at fixed codes.
  The logic bench's ramp case had used 0.3 % as a stand-in.
- Found: with the search at DAC 80, a search ends on the largest bank code whose frequency at 80 is
  at or above the target, so the DAC lands up to one bank step below 80. From one step below, the
  DAC's reach downward (to code 0) was 0.51, 0.55 and 0.39 % of f at typical, slow and fast (the
  three corners' laws of the model bench's runs, `python3 benches/model.py --corner C` at each
  corner, 2026-12-19, in the logic cases of commit 162b37a). A calibration at 100 C that then cools
  to 0 C needs 0.735 % downward: out of reach, the tracker would rail and the loss-of-lock rule
  would restart the calibration (a break in the clock).
- Fix: SEARCH_DAC 96. From one step below 96 the reach downward is 1.13, 1.11 and 0.90 %, and from
  96 upward 0.99, 0.84 and 1.17 % (the same laws): both ways more than the 0.735 % swing. The
  landing codes move into the varactor's steepest and most linear part (about 0.039 % of f a code
  at typical), where the drift loop's bandwidth is measured in any case.
- The counter's coarse counts can end the search up to about one code off its rule (docs/logic.md),
  so the landing's spread is wider than one step; the margins above (0.1 to 0.4 % beyond the swing)
  cover part of that, not all of it.
- Cases: logic_ramp_heating and logic_ramp_cooling replace the stand-in, each the measured 0.735 %
  over 320000 cycles (100 C in 2.56 ms) at the typical corner's parameters. Their landing option
  (tools/logic_cases.py) aims the search at its highest or lowest landing; in a first run at 80
  with the earlier parameters the cooling case landed at 82.6, not low: the counter's rule ended
  the search on the bank 0.1 % below the target. What the cases show is the reach from the
  landing they reach, printed by the bench (dac_before, dac_after).
- Risk kept in view: with the search at 88 (an earlier trial) the fast law's target fell near three
  trials and the cold start took 19.4 us against 20 (docs/logic.md); the model bench's cold start
  at 96 is in the sign-off run.
- Earlier cuts of SEARCH_DAC: 64 (the first) left less than one bank step of varactor below it at
  every corner, so a target just above the next bank's frequency lay out of reach; 80 was the
  answer to that; 88 was tried and left because the fast law's target then fell near three trials
  of the search (three 256-cycle recounts, a cold start of 19.4 us against 20).
- Ramp rate: the final gear's slew (1/8192 LSB a cycle) bounds the rate the tracker follows. With
  the cases at 200000 cycles (100 C in 1.6 ms; `python3 benches/logic.py`, 2026-12-19, in the work
  committed as 162b37a) the cooling ramp held lock but the heating ramp lost it (the phase ran off
  253 ps; the DAC climbs from 93 into the varactor's flatter part, where each LSB moves less); at
  320000 cycles (2.56 ms) both held lock with under 1.2 ps of phase excursion. A die's temperature
  moves far more slowly than either.
