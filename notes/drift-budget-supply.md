# The DAC's room for the drift at the ends of the supply range

- Seen (transistors: the tank level as onilck wires it, bank_inj and inj_pair extracted, bias_beta,
  dac_r2r, buf_cml2cmos into 0.5 pF and div2_tspc as loads; codes from sources; free-running; 300 ns
  runs): ff devices with the fast corner's passives and coil Q 12 at 1.14 V, bank 34, 2.008282 GHz at
  DAC 96 at 0 C and 2.007027 / 2.007802 GHz at 126 / 127 at 100 C. After a calibration at 0 C at the
  search's highest landing no code brought the tank back to 16 f_ref at 100 C (code 126 0.062 %
  short, 127 0.024 %; bank 35 0.051 / 0.012 %): the tracker rails, lock_detect's rail rule drops
  locked and the sequencer searches the bank again on a hot die.
- Cause: the fall of f at code 96 from 0 to 100 C grows as the supply falls (vtune is vdd code/128
  and the tank's common mode is vdd, so the varactor's bias at a code moves with the supply), and
  the reach above 96 at 100 C shrinks. SEARCH_DAC 96 and the varactor's W 84u were set on the budget
  at each corner's own supply only (typical 1.2 V, slow 1.14 V, fast 1.26 V), whose least upward
  margin was +0.041 %.
- The bench: benches/drift.py (onilck/drift.py), the rows drift_room_heating and drift_room_cooling
  at 1.14 and 1.26 V at every corner's devices. Each frequency is one 40 ns run at 5 ps with vtune
  held at the DAC's output through the start and let go slowly (onilck.tank.deck's vtune_hold_ns).
  Why: from the plain start the tank pumps up to 20 mV into vtune, which the DAC's filter takes some
  100 ns to let go of; 45 ns runs at 2.5 ps read frequencies 0.015 to 0.045 % above the settled
  ones, unequally at different codes. A hold let go at once left a step of 7 to 10 mV at vtune (the
  tank's 2f charge at the release); let go with a 2 ns time constant from 12 ns it left none, and the
  four codes of the case above read ratios within 0.003 % of the 300 ns runs' (each 0.026 % below
  them in absolute terms). 10 ps steps moved the ratios by up to 0.016 %, so 5 ps stays. With ss
  devices at 1.26 V and 0 C the operating point was not found (gmin and source stepping failed on
  the divider's TSPC loop, its clock near the buffer's threshold; ngspice's transient operating
  point ran for minutes): the runs hold the divider's node x at 0 while it is found (divider_ic).
- The budget with SEARCH_DAC 96 (`python3 benches/drift.py --corner C --vdd V` on the tree of
  32da6cb; typical and fast ran before divider_ic and source stepping were added, which the fast
  1.14 V run under `signoff sim ... drift --corner fast --at vdd=1.14` on 32da6cb read the same to
  six digits; margins in % of 16 f_ref, the worst of the two landings either side of the corner's
  chip, heating to code 126 and cooling to code 1):

  | devices, supply | banks 0 C / 100 C | heating | cooling |
  |---|---|---|---|
  | typical 1.14 V | 31 / 28 | +0.008 | +0.617 |
  | typical 1.26 V | 30 / 28 | +0.137 | +0.501 |
  | slow 1.14 V | 27 / 26 | +0.210 | +1.382 |
  | slow 1.26 V | 27 / 25 | +0.275 | +1.068 |
  | fast 1.14 V | 34 / 32 | -0.064 | +0.316 |
  | fast 1.26 V | 34 / 31 | +0.077 | +0.248 |

  Heating at fast 1.14 V fails (bank 34 -0.064, 35 -0.052: the 300 ns runs' -0.062 / -0.051 to
  126); typical 1.14 V holds by 0.008 %. The logic bench's ramp_heating_drift_fast_1v14 (the
  parameters and drift measured there) loses lock: the DAC runs from 95.9 to its top, the rail rule
  drops locked, and the sequencer searches again and relocks at DAC 77.8 on the hot die.
- The search's code: lowering it moves margin from cooling to heating, about 0.05 % a code up and
  0.04 % down at fast; the sum at fast 1.14 V (+0.25 %) and 1.26 V (+0.33 %) is what the varactor
  leaves. The same bench with --search-dac (the tree of 32da6cb):

  | devices, supply | S 93 heating / cooling | S 92 heating / cooling |
  |---|---|---|
  | typical 1.14 V | +0.145 / +0.489 | +0.202 / +0.442 |
  | typical 1.26 V | +0.298 / +0.368 | +0.356 / +0.320 |
  | slow 1.14 V | +0.376 / +1.237 | +0.421 / +1.185 |
  | slow 1.26 V | +0.438 / +0.918 | +0.507 / +0.863 |
  | fast 1.14 V | +0.077 / +0.198 | +0.128 / +0.158 |
  | fast 1.26 V | +0.212 / +0.131 | +0.264 / +0.090 |

- Attempt 1, SEARCH_DAC 92 (rtl/ctrl_seq.sv on the tree of 32da6cb): both directions hold at every
  crossing, least +0.128 % heating (fast 1.14 V) and +0.090 % cooling (fast 1.26 V). The drift
  cases written again from the budget and model bench runs at 92 all held (heating from 92.0 to
  123.2 at fast 1.14 V). The logic bench read 15 failures on the cases placed for 96 (seeds whose
  planted slips and losses no longer came, banks that are the rule's code at 96); with the seeds
  and the rule's banks placed again it read 0. But the loop bench (`signoff sim signoff/onilck.toml
  loop --corner C`) read wander 2.20 / 2.08 / 3.07 ps at typical / slow / fast: lock_corners missed
  at fast. At any code below 96 the fast corner's search lands on bank 33 (bank 34 runs 2.0000 GHz
  at 96 at fast devices, 1.26 V, 0 C: the edge), and the loop locks at DAC 86.0 (fraction 2/256),
  where an LSB moves f by 1.05 MHz: the sigma-delta's single LSB steps move the locked phase about
  0.9 ps each, and the transistors' overshoot after the bench's 100 ps step (+4.4 ps, then falling
  e-fold in about 7 cycles) still stands 1.65 ps high at the window's first cycle. At 96 the fast
  corner locked at bank 34 (2.33 ps in the sign-off run of b67f84b). S 93 lands fast on bank 33 too.
- Attempt 2, SEARCH_DAC 92 and the loop bench's window 8 cycles later (onilck/looprun.py's MARGIN
  1 to 8): fast 1.65 ps, typical 2.55, slow 3.04: missed at slow, whose later window held two of
  the sigma-delta's steps.
- Attempt 3, SEARCH_DAC 92 and the DAC's filter doubled (XCf 63.2u square, 6.0 pF; the DAC's block
  bench at typical: dither ripple 0.056 LSB from 0.104, the 63 to 64 step settled to 0.1 LSB in
  117.6 ns, full scale 350.9 ns): wander 2.22 / 2.02 / 3.42 ps: missed at fast.
- Kept: SEARCH_DAC 96, the varactor at W 84u. Heating at fast devices, 1.14 V stays short, -0.064 %
  of 16 f_ref (bank 34), the row drift_room_heating pending with it; the other eleven crossings and
  directions hold. What it would take: a room-and-wander pair that the varactor's one C-V curve and a
  7-bit DAC with a first-order sigma-delta do not give at once (a larger W or a lower search code
  buys room and, at the codes where the fast corner then locks, wander); the DAC's LSB in f at the
  steep codes is the term to cut.
- Not taken: a larger varactor raises both sides (about +0.08 % upward from W 84u to 100u at the
  corners' supplies), with the loop's wander at typical 2.89 ps at W 100u against 3; the DAC's reach
  is vdd 127/128 at most and scales with the supply, and a reference of its own would be a new block.
