# Loop deck: the start's phase error missed its aim by a third of a period

- Seen (`python3 benches/model.py --loop --corner typical` on the tree of commit 82dbe29,
  2026-12-19): the bench aimed the first pulse 120 ps early against the lock point and reported a
  start 73 ps from it; the pulses' own offsets (injection_offset over every pulse) put the first
  pulse 73.5 ps *late*: the aim missed by about 194 ps, not by the 25 to 75 ps thought before. The
  tank's first periods in the loop deck were 382, 381 and 484 ps, against about 500 ps in the check
  transient that the aim was taken from: its 10th rising crossing came 309 ps earlier than the
  check's.
- Cause: every output of the logic read zero for the first 1.01 ns: bank 0 (the bank empty, the tank
  near 2.6 GHz), DAC 0, inj_en and div_rst low. Two things made it. d_cosim's output delay was left
  at its default, so each output came 1 ns after the logic's event. And the wrapper showed the
  presets from time 0, so they never *changed*, and d_cosim hands over only outputs that change,
  at an input event: the bridges kept their all-zero start until the first reference edge's outputs.
- Fix: d_cosim's delay is set to 200 ps, about the kit's flip-flop's clock-to-output
  (sg13g2_dfrbp_1 at typical). The wrapper's outputs read zero until rst_n's first rise, which the
  deck now gives at 1 ps, and show the presets from there (benches/cosim/smoke.sp checks them at
  0.5 ns). The aim no longer comes from a separate transient: a start run (the loop deck's first
  4 ns from the same presets, no reference edge) gives the tank's last rising crossing, carried on
  at the check's frequency; the check transient now settles 40 cycles before its 40 measured ones.
  The bench reports the start as the run met it (start_from_lock_ps: the first pulse's offset from
  the settled offset).
