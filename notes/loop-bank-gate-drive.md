# Loop deck: the bank switches' gates, driven through 500 ohm, moved the tank 0.28 % up (fixed: a gate driver in bank_inj)

- Seen: the first transistor loop run of the calibrated codes (typical, bank 33, DAC 63 with a
  fraction of 30/256) locked (1.99 ps of wander) with the pulses landing 84 ps from the model's
  zero-pull point and a reference spur of -29.6 dBc: between pulses the tank ran 498.6 ps periods
  (2.0056 GHz), and each pulse pulled 22 ps back. The same deck with injection off ran at
  2.0061 GHz; the tank deck of onilck/tank.py and a deck of the onilck level with the codes from DC
  sources both gave 2.0002 GHz at the same codes (runs outside signoff, 2026-12-19).
- Cause: in that loop deck every logic output reached the analog through a 500 ohm rppd (a stand-in
  for a standard cell's output resistance). The bank's switches are wide (bit 5: 512u), and their
  gates, not held at an AC ground through 500 ohm, follow the tank's swing through the gate-to-plate
  capacitance: the switch's on-state then changes with the swing and the bank's effective
  capacitance falls by about 15 fF. With the bank bits from ideal sources the injection-off loop
  deck gave 2.00002 GHz, the tank deck's figure.
- Fix in the benches, first: the loop deck drove the bank bits straight from the bridge while the
  other logic outputs kept their 500 ohm (one of them, inj_en, stopped a run with "timestep too
  small" when driven straight from the bridge). That stand-in is gone (below).
- Measured before the fix (benches/blocks/bank_gate.sp on the cells of commit 97c8ac0, `make
  bench-bank_gate`, typical, bank 35, DAC 98, the tuning decks' loads): 1.99913 GHz with the bank
  bits from ideal sources, 2.00507 GHz through 500 ohm of rppd, +0.297 %; the single-ended swing
  fell from 0.461 to 0.429 V.
- What the gate sees: an on bit's plates carry the tank's common-mode swing at twice its frequency
  (0.14 V peak to peak on bit 5's plates; 0.17 V on outp and outn), and its switch's whole gate
  capacitance (819 fF at bit 5) couples the gate to it. Through 500 ohm the gate follows it; through a
  resistance well below the gate's reactance the gate holds still, but the resistance in series with
  that capacitance is a loss on the tank: the swing falls and, through the varactor and the
  junctions, the frequency rises (about 0.02 % of frequency for each 1 % of swing in the runs below).
  The on bits' gates carried most of it: with 8u x 2^k / 2u x 2^k drivers, giving the on bits'
  switches (5, 1, 0) ideal gates took the shift from +0.071 % to +0.017 %; giving the off bits'
  ideal gates instead took it to +0.061 %.
- Fix in the circuit (commits a2f6354 and 6b627a1): bank_inj drives each switch's gate from a
  driver of its own. bankk feeds a first inverter (4u/2u, as before it drives the plates' bias
  resistors from nbk), whose output feeds the gate driver (PMOS 16u x 2^k, NMOS 4u x 2^k), whose
  output is the gate: two inversions, so bank bit 1 still adds capacitance. The driver is sized to
  at most a tenth of the gate's reactance at 4 GHz, the common mode's frequency (12.3 to 12.7 times
  below it on, 18.9 to 20.1 off: benches/blocks/bank_switch_gate.sp). The first inverter grew from
  1u/0.5u to 4u/2u because with the drivers its output is also the driver's input: at 1u/0.5u the
  plates' bias current (up to 0.24 mA while they settle) held nb5 near mid-rail: bank5 through
  500 ohm reached g5 in 5.1 ns on and 2.0 ns off, and the supply gave 40 pC for the two edges, the
  driver's crowbar current; at 4u/2u it takes 0.76 ns on and 0.93 ns off and 8.6 pC
  (benches/blocks/bank_drive.sp; the 1u/0.5u figures from the same transient on a2f6354's cell).
  The drivers' off devices leak: 59 nA with every bit on and 53 nA with every bit off (bank_drive.sp
  on 6b627a1's devices), against 0.3 and 2.4 nA for the cell of 97c8ac0 in the same arrangement (a
  temporary copy of that bench's part 1).
- Sizing runs (bank_gate.sp, the variants in temporary copies of the cell; against 1.99913 GHz and
  0.461 V, the cell before the drivers with ideal bits): drivers 8u x 2^k / 2u x 2^k with the
  1u/0.5u first inverters: 2.00055 GHz (+0.071 %), swing 0.445 V, ideal and 500 ohm alike;
  16u x 2^k / 4u x 2^k with the same first inverters: 1.99989 GHz (+0.038 %), 0.451 V. Twice the
  driver halved the shift: it falls as the driver's resistance, while its area grows as the inverse;
  16u x 2^k leaves the bit-5 driver as wide as its switch, and the shift is a fixed offset that the
  bank search and the DAC take up.
- After (the cells of commit 6b627a1, `make bench-bank_gate`, typical, bank 35, DAC 98): 1.99990 GHz
  from ideal sources and 1.99990 GHz through 500 ohm (6e-7 % apart), swing 0.451 V in both. Against
  the cell before, with ideal sources, the tank runs 0.039 % faster (1.99913 to 1.99990 GHz) with
  its swing 2.1 % lower. Of that, +0.0045 % is the drivers' loading of the plates' nodes (the same
  cell with its switches' gates wired back to bank5..bank0, its drivers and first inverters left in
  place: 1.99922 GHz, a temporary copy); the rest is the drivers' output resistance at the gates
  (bit 5's gate ripples 11 mV peak to peak against 0.14 V on its plates).
- The tuning bench at typical after the change (`signoff sim signoff/onilck.toml tuning --corner
  typical` on commit 6b627a1): f_lowest 1.6984 GHz, f_highest 2.6395 GHz, overlap 283.5 %, span
  3.835 steps, against 1.698, 2.639, 283 and 3.83 in the sign-off run of 80d0295: the range's ends
  and the bank's steps are as before. Slow and fast not rerun.
- The loop deck now drives bank5..bank0 through the same 500 ohm of rppd as every other logic
  output (onilck/loopdeck.py; tests/test_loopdeck_logic_outputs.py checks it). The loop bench was
  not rerun after the change.
- signoff/pending's key bank_inj-gate-drive describes the cell before this fix and can go.
