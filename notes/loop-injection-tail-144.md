# Injection strength: the tracking bandwidth over 12 MHz at the fast corner

- Seen: with the injection tail XJt at 160u, the model bench's measured pull curve had a slope of
  0.43 / 0.40 / 0.45 at the zero-pull point (typical / slow / fast; `python3 benches/model.py
  --corner C` at each corner, 2026-12-19, in the work committed as a9031bd), and the exact -3 dB of
  H at 0.45 is 12.25 MHz, over the specification's 12 MHz.
- Cause: the pulse moves the most charge at the fast corner (3.2 pC against 2.0 at slow), so the
  strength that keeps the slow corner well inside 5 MHz puts the fast corner at the top.
- Fix: XJt 144u (0.9 times). The model bench's tracking bandwidth is then 10.9 / 9.8 / 11.9 MHz (the
  same command at each corner, same day, same work), and relock from the worst of 16 returning
  phases 19 / 24 / 20 cycles before the logic's relock path was sped up (the returning edge's pulse
  was gated for three cycles). A weaker pull slows relock: the slow corner sets how far it can go.
- The amplitude kick (spur) falls with the charge only in proportion: inj_pull at typical gives
  +21.0 % against +21.9 % at 160u.
- benches/blocks/inj_pull.sp with the 160u tail (pulse_gen driving it, bank 35, DAC 75), run with
  ngspice outside signoff on 2026-12-19, in the work committed as a9031bd, before the change:
  typical beta 0.494 at 296.9 ps after the rising zero crossing, dmax 78.1 ps, amplitude +21.9 %, q
  2.28 pC, trains locking at 311.0 ps; slow beta 0.411 at 319.2 ps, dmax 52.8 ps, amplitude +19.7 %,
  q 1.87 pC, trains at 332.2 ps. With 144u at typical: beta 0.482, dmax 70.6 ps, +21.0 %, 2.18 pC,
  trains at 312.0 ps. Slow was not rerun at 144u.
