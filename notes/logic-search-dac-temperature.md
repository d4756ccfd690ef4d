# The bank search's DAC code and the temperature drift it must leave room for

- The search runs at SEARCH_DAC 96 and ends on a code at or above the target there and below it by
  less than a step and 1/256 of f (a trial within 1/256 above the target whose 256-cycle count reads
  256 is dropped; no trial below the target is kept: notes/logic-search-tie.md). So the DAC lands
  between 96 (the highest landing) and the code that lowers the frequency by a step and 1/256 (the
  lowest, about 74 to 76 at the three corners).
- The drift: the free-running frequency falls with temperature at fixed codes, by more at the
  varactor's steep codes than at its flat ones (its C-V moves with Vth), beside the rest of the
  tank's fall (about 0.7 % of f at typical at the flat codes, 0.2 % at slow, 0.75 % at fast).
  Measured (python3 tools/temperature_drift.py --budget --corner C --bank B: the tank with bank_inj
  and inj_pair extracted, the DAC, bias and loads as transistors, at the corner's devices and
  supply at 0 and 100 C; the tree of 67aa7d2 with the varactor at W 84u, the size of this tree):
  1.163 / 1.113 % at code 96 at typical (banks 30 / 32), 0.757 % at slow, 1.202 % at fast; at the
  lowest landing 0.954 / 0.896, 0.487 and 0.993 %.
- The budget: a calibration at 0 C at the highest landing, heated to 100 C, needs the DAC to raise
  f by the drift at 96 at 100 C; one at 100 C at the lowest landing, cooled to 0 C, needs it to lower
  f by the drift there at 0 C. Margins (room less need, % of f, to codes 126 and 1; in brackets to
  127 and 0, the rail of the tracker's integrator):

  | corner, bank | step | up room | up margin | lowest landing | down room | down margin |
  |---|---|---|---|---|---|---|
  | typical 30 | 0.557 | 1.204 | +0.041 (+0.072) | 75.1 | 1.521 | +0.576 (+0.579) |
  | typical 32 | 0.549 | 1.212 | +0.099 (+0.129) | 75.6 | 1.490 | +0.601 (+0.604) |
  | slow 26 | 0.644 | 0.942 | +0.185 (+0.190) | 76.0 | 1.887 | +1.402 (+1.405) |
  | fast 34 | 0.488 | 1.252 | +0.050 (+0.090) | 74.3 | 1.273 | +0.289 (+0.292) |

  The upward side is the thin one: the room above 96 and the drift at 96 both grow with the
  varactor (notes/tank-temperature-budget.md has the sizes tried). SEARCH_DAC lower would move
  margin from the downward side to the upward one; at 94 the logic bench's cases, whose stand-ins
  are placed by state visits of the cold starts at 96, read 15 failures (zero_misread, loss_slip and
  slip_brake lose the kicks and losses they place, switch_relock_slow 26 cycles), so 96 stays.
- Closed loop (the logic bench's cases ramp_heating_drift_CORNER and ramp_cooling_drift_CORNER,
  written by tools/logic_cases.py from the budget files and the model bench runs of the same tree:
  from preset codes at the two landings, each code's own measured fall, linear in temperature, over
  640000 cycles, 5.12 ms, for 0 to 100 C; `python3 benches/logic.py --only ...`): heating held lock
  within 1.27 / 1.25 / 1.45 ps at typical / slow / fast, the DAC from 95.9 to 124.1 / 118.0 / 123.9;
  cooling within 1.47 / 1.41 / 1.21 ps, from 75.0 / 76.0 / 74.3 to 47.4 / 68.4 / 27.5.
- At the supply's ends (notes/drift-budget-supply.md): the drift bench judges both directions at
  1.14 and 1.26 V at every corner's devices; heating with fast devices at 1.14 V is short (-0.064 %
  of 16 f_ref at bank 34), and the case ramp_heating_drift_fast_1v14 (that supply's parameters and
  drift, python3 tools/temperature_drift.py --budget --corner fast --vdd 1.14 --bank 34 and python3
  benches/model.py --corner fast --vdd 1.14 on the tree of 32da6cb) loses lock, a listed miss. A
  search at 92 holds both ways at every crossing but moves the fast corner's lock to bank 33, where
  the loop's wander misses lock_corners.
- The older ramp cases (ramp_heating{,_slow,_fast}, ramp_cooling{,_slow,_fast}) stay: a uniform
  0.735 % step of the law (the drift measured on the schematic bank at bank 34, DAC 82, 162b37a)
  over 320000 cycles from the landing their cold starts reach (the DAC at 79 to 82 before heating
  and 86 to 87 before cooling); they do not start from the extreme landings.
- Ramp rate: the final gear's slew (1/8192 LSB a cycle) bounds the rate the tracker follows; in the
  varactor's flat part (below code 60) the final gear takes four times the step (onilck_ctrl's
  FLAT_CODE). A die's temperature moves far more slowly than the cases' ramps.
- Earlier cuts of SEARCH_DAC: 64 left less than one bank step of varactor below it at every corner;
  80 left too little downward room for a calibration at 100 C; 88 put the fast law's target near
  three trials of the search (a cold start of 19.4 us against 20).
