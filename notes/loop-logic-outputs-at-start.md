# Loop deck: the logic's outputs are unknown at the operating point

- Seen (first transistor probe run at typical, bank 34, DAC 60): div's edges came 6.3 ns apart in
  the first reference cycles (the tank near 2.53 GHz) and the delay from the reference edge to
  clk_out never settled in 5 cycles. Cause: d_cosim's outputs are unknown at the operating point
  and until the logic's first event, so the bridges drove every bank and DAC bit to vdd/2 and then
  to 0; bank 0 is the highest frequency, and a bank bit once switched on settles its plates through
  the 10 kohm bias resistors over tens of ns.
- Fix (onilck/loopdeck.py): a reset pulse at 20 to 60 ps gives the logic its first event (bank and
  inj_en appear) and resets the drift tracker (dac = the preset) at 60 ps; the preset voltages put
  the bank's plates where the preset code holds them and vtune at the DAC's output for the preset
  code. After: the tank ran at 2.0024 GHz from the start and div's edges came 8.01 ns apart.
- Later (loop runs of the step-driven pulse generator): the DAC still sat at code 0 until about
  1 ns, and vtune started 10 mV low and settled through the DAC's 33 ns filter for tens of ns, a
  slow frequency drift that the injection had to follow. Cause: d_cosim passes an output change to
  the bridges only at the logic's next input event, and after the reset's assertion at 60 ps the
  next event was its release at 1 ns. Fix: the release moved to 110 ps, so the preset DAC code is
  on the bridges from then on.
