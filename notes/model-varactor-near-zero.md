# The large-signal varactor law near zero: the deck's resolution, and a point beyond it

- Seen: the model bench stopped with "the large-signal varactor capacitance is not positive" at a
  supply and temperature inside the specification's range that is not a signed corner; its last DAC
  point read -0.23 fF, after values from 146 fF falling towards zero. c_var is what the law's L and
  the small-signal rest (c_fixed and the bank's bits) leave of the tank's capacitance at the
  transient's frequency; near the varactor's smallest end the rest takes nearly all of it, and the
  frequency's own resolution then decides the sign.
- First fix (commit 1be0ed8, onilck/params.py): a c_var at or below zero accepted down to minus the
  deck's resolution at that code, dC = 2 C df / f, df from the drift of the frequency between the
  two halves of the run's window. It did not make the reported point hold (below).
- The resolution the decks give (model bench of this change at typical, bank 36, 12 ns runs):
  118 to 217 ppm of f, 0.65 to 1.14 fF (0.75, 0.65, 0.72, 0.93, 1.14, 1.09 fF at codes 0, 60, 78,
  94, 108, 127). The 16 ns runs before (the model bench of 97c8ac0 at typical, bank 32) gave 176 to
  291 ppm, 0.91 to 1.46 fF: the tank's frequency is still settling in these runs (the 6 to 12 ns
  window reads 70 to 80 ppm below the 6 to 16 ns one at bank 32), which this resolution reports.
- Where it stands at the supply and temperature ends (`signoff sim signoff/onilck.toml model
  --corner CORNER --at vdd=V --at temp=T` at commit 1be0ed8, its parameter part; c_var at codes 0
  and 127, the floor at 127, at the bank the search would end on):
  1. typical, 1.14 V, 0 C (bank 36): 146.7 fF falling to -4.48 fF, floor -1.16 fF: stops. This is
     the reported point by its first value (146 fF); its last value read -0.23 fF there at another
     bank (the middle-DAC point's), while at the search's bank the small-signal bank bits leave
     4.5 fF less. Not fixed: -4.48 fF is beyond the deck's resolution.
  2. slow, 1.14 V, 0 C (bank 31): 129.8 fF to -16.8 (code 108) and -25.4 fF (127): stops.
  3. slow, 1.26 V, 0 C (bank 31): 131.1 fF to -7.8 (108) and -21.4 fF (127): stops.
  4. typical, 1.26 V, 0 C (bank 36): 153.4 to 3.67 fF: passes.
  5. slow, 1.26 V, 100 C: 158.4 to 18.7 fF; typical, 1.26 V, 100 C: 189.5 to 56.3 fF; fast, 1.26 V,
     100 C: 225.6 to 100.6 fF: pass.
- So at 0 C with the slow or typical process the law's decomposition, not the frequency's
  resolution, goes below zero by 4 to 25 fF: the tank's large-signal capacitance at the varactor's
  smallest end is that much below the small-signal rest (c_fixed and the bank's bits at the tank's
  operating point). The law itself still reproduces each transient frequency and its total stays
  near 2.6 pF. What would make it hold there is a check on what the law needs, the total
  capacitance at every code of the bank, with c_var free to go below zero; that relaxes the
  varactor's own plausibility check beyond the deck's resolution, and is left for a decision.
- Cause: the split of the tank's capacitance into a fixed part and the varactor's table is the
  small-signal one, and the tank's swing moves the fixed part's capacitance too (the buffer's and
  the switches' junctions, the core's). At 0 C with the slow or typical process the large-signal
  fixed part is 4 to 25 fF below the small-signal one, and the varactor's smallest end shows it.
- Fix (onilck/params.large_signal_varactor, after 1be0ed8): when the least c_var is at or below
  zero, that amount moves into the fixed part (c_fixed + min c_var, the table c_var - min c_var, its
  least value zero). The whole capacitance at every code and bank, and so every frequency of the
  law, is unchanged; the record gives the move (split_shift_f). A move of more than 5 % of the
  fixed capacitance (about 70 fF) is a frequency that the fixed part cannot give and still fails,
  as does a missing, non-finite or garbled frequency (tests/test_params.py:
  test_varactor_at_or_below_zero_moves_into_the_fixed_part). The resolution is kept in the record
  (c_var_resolution_f) and bounds nothing.
