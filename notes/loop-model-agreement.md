# The model against the transistor loop: the start's transient spoiled the comparison

- Seen (working-tree sign-off run of 2026-12-19 and `.ci/run` of commit a9031bd, loop bench):
  agree_pct 739 / 552 / 261 % at typical / slow / fast. The transistors pulled in smoothly from
  their second cycle on, but the first cycle's measured advance (-68 / -183 / -60 ps) was not a
  phase error: the tank's first periods after t = 0 were 381 ps (2.6 GHz). The model, started from
  that first value, pulled the wrong way or slipped a cycle (at slow its pull curve's unstable zero
  lies near -165 ps).
- Cause: d_cosim's outputs are all zero until the logic's first event, and onilck_ctrl takes the
  preset codes (track_start) only at the reference's first edge: from the operating point to that
  edge the analog side saw bank 0 and DAC 0, and the first pulse came in the middle of the tank's
  settling. Bridges whose level before the first event is the preset (out_undef) did not help: the
  outputs are zero, not unknown, at the start.
- Fix (benches only): the wrapper (benches/cosim/loop_logic.sv) shows the preset codes until the
  first reference edge; pulse_gen's inj_en flip-flop starts at 0, so the first edge gives no pulse
  and the first pulse is the second edge's; the bench aims that pulse from the check transient's
  crossing after the tank's start, and compares from it on.
- Figures after the fix (the loop bench's transistor part, onilck/looprun.py, run outside signoff on
  the tree of commit b13faa8, 2026-12-19, from the sign-off run's model parameters at each corner):
  agree_pct 7.6 / 4.5 / 11.6 %, met at every corner.
- Still open: the first pulse meets the tank 73 / 94 / 45 ps from its lock point, not the 120 ps the
  bench aims at, nor the 100 ps asked for (signoff/pending, key loop-start-error): the tank's phase
  after its start is not yet predicted within 75 ps.
- Later: the start's miss was traced and fixed (notes/loop-start-error.md).
