# The transistor loop at typical did not lock (first attempt)

- Run: `python3 benches/loop.py --corner typical` on the tree of commit 9c7db82 (preset bank 33, DAC
  38 at 1.99986 GHz free-running; probe 5 cycles; 30 reference cycles with the drift tracker at K =
  4, F = 4). Figures over the last 16 cycles: wander_ps 39.4, spur_dbc -33.1, power_mw 8.93.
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

## Fix (third attempt): a step-driven pulse generator and a 2.5 times larger tail

- pulse_gen now makes the AND in its output stage, inj = NOR(xa, xb), where xa (NOT(ref AND inj_en))
  and xb (ref delayed by the rppd-cap_cmim RC) are plain steps through their own inverter chains; no
  stage has to pass a 100 ps pulse into a large load. With bank_inj's tail at 64u it gave 100 to
  109 ps at typical and a full pulse at slow, and the typical loop run then pulled in, but by only
  about 0.1 of the phase error a reference cycle (wander_ps 7.09 over the last 16 of 30 cycles, still
  settling).
- The same topology scales: tail XJt 64u to 160u, pair 80u to 200u, pulse_gen's output stage to
  300u/80u with 64u/128u pre-drivers. benches/blocks/pulse_gen.sp: 96.4 ps, 2.96 pC a pulse at
  typical. The loop deck's reset is now released at 110 ps (d_cosim passes the logic's output change
  on at the next input event: with the release at 1 ns the DAC sat at code 0 until then and pulled
  vtune 10 mV low).
- Typical loop run (signoff sim of the loop bench, preset bank 32, DAC 28, 1.99993 GHz): the delay
  from the reference edge to clk_out pulled in from 187.4 to 218.9 ps, each step 0.62 to 0.73 of the
  last (a pull of 0.27 to 0.38 a cycle); wander_ps 0.37, power_mw 9.61. Locked. spur_dbc -31.7: worse
  than -33.4 before, since the larger pulse kicks the amplitude harder (open, in signoff/pending).
