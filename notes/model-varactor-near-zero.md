# The large-signal varactor law near zero: the deck's resolution, and a point beyond it

- Seen: the model bench stopped with "the large-signal varactor capacitance is not positive" at a
  supply and temperature inside the specification's range that is not a signed corner; its last DAC
  point read -0.23 fF, after values from 146 fF falling towards zero. c_var is what the law's L and
  the small-signal rest (c_fixed and the bank's bits) leave of the tank's capacitance at the
  transient's frequency; near the varactor's smallest end the rest takes nearly all of it, and the
  frequency's own resolution then decides the sign.
- Fix (onilck/params.py): a c_var at or below zero is accepted, and kept as measured, down to minus
  the deck's resolution at that code, dC = 2 C df / f with C = 1 / (L (2 pi f)^2); df is the
  frequency run's resolution (params.frequency_and_resolution): the difference between the
  frequencies over the first and the second half of the whole cycles after FREQ_FROM, the amount by
  which the deck's frequency still moves within its window. The law only needs the tank's whole
  capacitance positive, which c_var above minus a femtofarad leaves by three orders of magnitude. A
  frequency or a resolution that is missing or not finite, a code without a resolution, or a value
  below the floor still fails (tests/test_params.py: test_varactor_near_zero_is_accepted_within_
  the_decks_resolution, test_frequency_resolution_is_the_drift_within_the_window).
- The resolution the decks give (model bench of this change at typical, bank 36, 12 ns runs):
  118 to 217 ppm of f, 0.65 to 1.14 fF (0.75, 0.65, 0.72, 0.93, 1.14, 1.09 fF at codes 0, 60, 78,
  94, 108, 127). The 16 ns runs before (the model bench of 97c8ac0 at typical, bank 32) gave 176 to
  291 ppm, 0.91 to 1.46 fF: the tank's frequency is still settling in these runs (the 6 to 12 ns
  window reads 70 to 80 ppm below the 6 to 16 ns one at bank 32), which this resolution reports.
