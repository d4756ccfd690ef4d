# Loop deck: the bank switches' gates, driven through 500 ohm, move the tank 0.28 % up

- Seen: the first transistor loop run of the calibrated codes (typical, bank 33, DAC 63 with a
  fraction of 30/256) locked (1.99 ps of wander) with the pulses landing 84 ps from the model's
  zero-pull point and a reference spur of -29.6 dBc: between pulses the tank ran 498.6 ps periods
  (2.0056 GHz), and each pulse pulled 22 ps back. The same deck with injection off ran at
  2.0061 GHz; the tank deck of onilck/tank.py and a deck of the onilck level with the codes from DC
  sources both gave 2.0002 GHz at the same codes (runs by hand, 2026-12-19).
- Cause: in that loop deck every logic output reached the analog through a 500 ohm rppd (a stand-in
  for a standard cell's output resistance). The bank's switches are wide (bit 5: 512u), and their
  gates, not held at an AC ground through 500 ohm, follow the tank's swing through the gate-to-plate
  capacitance: the switch's on-state then changes with the swing and the bank's effective
  capacitance falls by about 15 fF. With the bank bits from ideal sources the injection-off loop
  deck gave 2.00002 GHz, the tank deck's figure.
- Fix in the benches: the loop deck drives the bank bits as every other bench does (the bridge's
  output straight in); the other logic outputs keep their 500 ohm (one of them, inj_en, stopped a
  run with "timestep too small" when driven straight from the bridge).
- Open, in the circuit: bank_inj's switch gates need a local driver (or a gate decoupling
  capacitor) so that the bank's capacitance does not depend on the logic's output resistance. That
  goes with the drawn bank_inj (signoff/pending, key bank_inj-gate-drive).
