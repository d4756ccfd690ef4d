# The transistor loop at typical did not lock (first attempt)

- Run: benches/loop.py at typical by hand (preset bank 33, DAC 38 at 1.99986 GHz free-running;
  probe 5 cycles; 30 reference cycles with the drift tracker at K = 4, F = 4). Figures over the last
  16 cycles: wander_ps 39.4, spur_dbc -33.1, power_mw 8.93.
- Seen: the delay from each reference edge to clk_out fell from 115.3 to 52.1 ps over the 30
  cycles, 1.5 ps a cycle at first and 3.5 at the end: the tank's phase slides under the pulses
  instead of holding. The DAC code stayed at 37/38 (the sigma-delta dither), so the drift tracker
  (64 net decisions a DAC LSB) did not act within the run.
- Causes found so far: the pulse that pulse_gen makes into the real injection tail is 81 ps wide
  with a 47 ps rise at typical (benches/blocks/pulse_gen.sp), against the 105 ps and 23 ps of the
  stand-in driver with which benches/blocks/inj_pull.sp measured beta 0.318, so the charge a pulse
  and the restoring pull are smaller; in pulse trains even the stand-in's pull was only 0.72 to 0.82
  a pulse; and the pulses' own effect on the tank (18 % amplitude a pulse, its recovery) moves the
  frequency that the injection has to hold away from the free-running one that the preset measured.
- Next: a pulse generator whose NAND3 and drivers are sized together for the tail (more charge a
  pulse, at the slow corner too), the lock point and pull taken from pulse trains of the real
  pulse_gen, and the preset measured with the pulses running.
