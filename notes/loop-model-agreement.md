# The model against the transistor loop: the phase-step response does not agree yet

- Seen (working-tree sign-off run of 2026-12-19, loop bench): agree_pct 552 % at slow and 261 % at
  fast. The transistors pulled in smoothly from their first measured error (slow: 112.9, 89.6, 65.3,
  43.9, 27.6, 16.3, 9.1, 4.5 ps ... after the first cycle), but the first cycle's measured advance
  (-183 ps at slow, -60 ps at fast) was not a phase error: the tank's first periods after t = 0
  were short (386 ps), because d_cosim's outputs are unknown until the logic's first event, so the
  operating point and the first tens of ps saw the bank and DAC bits at vdd/2. The model, started
  from that first advance, slipped a cycle (its pull curve has its unstable zero near -165 ps).
- Fix (in the deck): each logic output has a bridge whose level before the first event is its
  preset bit (loopdeck.body: two bridge models, out_undef 0 or vdd), so the operating point sees
  the preset codes and the first cycle is the set phase error.
- Still open: far from lock the model's pull curve (single pulses on the free tank, the shift over
  the next 10 periods: onilck/params.py) need not be the locked loop's; the final run's figure is in
  the README.
