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
- The budget with the landing the search leaves (rtl/bank_search.sv as of bfb3476, whose header
  has the same table). The search ends on a code at or above the target at SEARCH_DAC and below it
  by less than a step and 1/256 of f (a trial within 1/256 above the target whose 256-cycle count
  reads 256 is dropped; no trial below the target is kept: notes/logic-search-tie.md). So the DAC
  lands between 96 (the highest landing) and the code that lowers the frequency by a step and
  1/256 (the lowest). The drift's need: calibrated cold, +0.740 % of f upward from the highest
  landing (1/(1 - 0.00735) - 1); calibrated hot, 0.730 % downward from the lowest (1 - 1/1.00735).
  At the three corners' laws (the logic cases' parameters, the model bench's files of b29ff13;
  `python3 tools/dac_room.py`, figures of the law, no simulation):

  | corner | rule's code at 96 | step | up, 96 to 127 | margin (to 126) | lowest landing | down to 0 | margin (to 1) |
  |---|---|---|---|---|---|---|---|
  | typical | 34, +0.085 % | 0.561 % | 0.924 % | +0.183 (+0.157) | DAC 70.4 | 0.865 % | +0.135 (+0.127) |
  | slow | 29, +0.208 % | 0.646 % | 0.807 % | +0.066 (+0.045) | DAC 65.9 | 0.786 % | +0.056 (+0.046) |
  | fast | 39, +0.179 % | 0.531 % | 1.059 % | +0.318 (+0.286) | DAC 71.8 | 0.807 % | +0.077 (+0.070) |

  The margins to 126 and 1 are what lock_detect's loss-of-lock rule leaves: it reads the dithered
  DAC code, which touches 127 from a code above 126 and 0 from a code below 1. The budget holds
  with one bank code at every corner, by 0.045 % of f at slow (about two LSB at either end of the
  DAC). Its parts: upward, the varactor's reach from 96 alone (the landing spends none of it);
  downward, the step (0.53 to 0.65 %) and the 1/256 (0.39 %) that a dropped trial may leave: a
  search exactly on its rule would leave 1.250, 1.172 and 1.193 %. Keeping a trial whose count
  equals the window instead (the error on the other side) would take up to 0.39 % from the upward
  room, more than slow's margin there. Thin at slow: a corner whose target falls a few codes
  higher on the bank, where the varactor's reach upward from 96 is smaller (slow's law at bank 33:
  0.767 %, +0.027), would not hold; the tracker could then re-centre (a bank step with the DAC
  jumping by the matching amount), which is not built.
- Closed loop from those landings (the cases logic_ramp_{heating,cooling}{,_slow,_fast}, each cold
  start checked by logic_landing_{high,low}_CORNER): heating over 320000 cycles from DAC 93.9 /
  94.9 / 95.5 (typical / slow / fast) held lock within 1.75 / 1.12 / 1.16 ps; cooling over 320000
  cycles from 70.7 / 66.0 / 73.4 lost lock at every corner: the DAC runs into the varactor's flat
  part below code 60 (0.0069 to 0.0099 % of f an LSB at the three laws, against 0.033 to 0.039 %
  near 96), where the final gear's slew, 1/8192 LSB a cycle, moves the frequency by 8.4 to 12 ppb a
  cycle at most against the ramp's 23. Over 1280000 cycles (10.24 ms) cooling held lock, the DAC
  from 70.7 / 66.0 / 73.4 down to 17.4 / 6.0 / 19.1 within 1.34 / 0.95 / 1.20 ps.
  (`python3 benches/logic.py --only ...` on the tree of e7c0a84.)
