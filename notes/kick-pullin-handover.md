# The kick in PULLIN: the polarity at its entry, and the detector's zero at the hand-over

The kick (inj_pair) pulls in PULLIN and RELOCK, the switch everywhere else (rtl/ctrl_seq.sv, "The
two injections"). Two failures on the way, both seen with the logic around the model on the logic
cases' parameters (tests/cases, the model bench's runs of b29ff13) with a provisional kick added to
each case's parameters: a sine of 60 ps peak over one tank period, its stable zero at the switch's
pol = 1 zero (e = -250 ps), `python3 benches/logic.py --cases DIR` on copies of the cases, on the
RTL of this work before each fix. These are runs of the model, not of transistors.

## 1. pol 0 through PULLIN: the pull-in gear pushed the DAC against the kick

- Seen (coldstart_typical): PULLIN from bank 34, DAC 96, pol 0 (BIAS takes POL.pol_val, 0 from
  reset). The kick held the tank at e = -248 ps, the pol = 1 zero; at pol 0 div sat half a tank
  period from refd, bb read 0 (div late) on every cycle, and the pull-in gear raised the DAC from 93
  to 121 in 180 cycles, moving the kick's lock point along its curve (-248 to -32 ps) until the
  tank slipped; four polarity tests, 709 cycles of PULLIN, cold start 18.14 us (slow 19.92 us,
  against 12.68 and 15.57 us with the switch in PULLIN).
- Cause: the switch's pull-in left the tank at either zero and PULLIN's polarity test found which;
  the kick's one stable zero is the chosen one, so the polarity that the divider must count is known
  before the first pulse, and the wrong one turns the pull-in gear against the kick.
- Fix: at PULLIN's entry from BANK, pol = ZERO_POL (unless POL.pol_ovr holds it, or INJ's override
  names the switch for PULLIN). Cold start 14.31 / 15.92 us at typical / slow; relock_typical still
  failed (below).

## 2. The detector's zero 33 ps off at trim code 16: the kick's slope made it a frequency offset

- Seen (after fix 1): PULLIN still took three polarity tests at typical and slow, and relock_typical
  ended "no lock before the reference losses" with three slips; landing_low_slow did not lock.
- Cause: the pull-in gear moves the frequency until the tank sits at the detector's zero. Before the
  zero calibration, at trim code 16, that zero lay -34.0 / -32.3 / -32.1 ps from the switch's zero
  (typical / slow / fast, the cases' z0). The kick, whose slope at its zero is near 0.75 (60 ps
  peak), holds the tank there only with a drift of about 0.75 x 33 = 25 ps a cycle: at the
  hand-over the switch, whose pull range on that side is -25.2 / -21.9 / -29.4 ps, lets the tank
  slip. With the switch in PULLIN the same offset cost only its own slope's share (0.34 x 33 = 11
  ps).
- Fix: refd about 33 ps earlier at trim code 16 at every corner (pulse_gen's p1..p6 fan-out and a
  capacitor on p3: notes/refd-earlier.md), so that the detector's zero at code 16 sits on the
  injection's zero before the calibration. Tried first in the model by moving each case's z0 by +33
  ps: every cold start with one polarity test (11.95 / 11.74 / 15.15 us at typical / slow / fast),
  relock 13 / 13 / 14 cycles, every coldstart, landing and relock case passing.
- The figures with the kick measured on transistors and the new refd are the model bench's and the
  logic bench's (the datasheet and the sign-off run).

## Found on the way, open: track_locked_typical with the detector's zero at the injection's

- Seen: the logic bench's cases with the provisional kick and each case's z0 moved by +33 ps (the
  refd change emulated in the model), on this work's RTL and on the RTL of main's 5fb516f alike
  (`python3 benches/logic.py --cases DIR --rtl DIR --only track_locked_typical`): after
  CTRL.track_start while locked, with preset codes three banks off (bank 30, DAC 40), SLOW lasted
  one cycle and locked stood again two cycles after the write, at bank 30; the case asks for locked
  low for more than 128 cycles. With the cases' own z0 (-34 ps at trim code 16) both pass.
- Not yet traced: the lock monitor's restart after track_start (ctrl_seq's mon_long and lock_en in
  SLOW's first cycle, lock_detect's lock_ok) passes the preset codes at once when the detector's
  zero sits on the injection's.
- The zero-choice cases (zero_coldstart_*, zero_misread_*, slip_*, pullin_other_*, loss_slip_*) run
  with INJ's override naming the switch (their scenario's inj); on the provisional kick 11 of those
  14 pass, zero_coldstart_slow and zero_misread_slow read no slip (the switch's pull-in ended at the
  chosen zero with the moved z0) and slip_brake_fast no slip ended by a turn; their parameters are
  to be generated again from the model bench's runs on the final kick (tools/logic_cases.py).

## 3. POL's override at the other polarity: the kick pulls to the zero it cannot lock at

- Seen: the logic bench's pol_ovr_locked_typical on the cases written from the model bench runs of
  db26136 (`python3 benches/logic.py`, the RTL of db26136): POL written 0x01 while locked (pol_ovr
  with pol_val 0) started again from INJOFF, and every pull-in ended at the kick's one zero, the
  pol = 1 zero, where div sits half a tank period from refd at the held pol 0; the sequence started
  again four times and ended in FAST, not locked, at max_cycles.
- Cause: the kick's zero is ZERO_POL's; with the polarity held at the other value no zero of the
  kick can lock, while the switch's other zero can.
- Fix: ctrl_seq's kick_ok: with POL.pol_ovr holding the polarity other than ZERO_POL the kick is
  left out of PULLIN, RELOCK and the loss's selection (kick_st, loss_kick), and the switch pulls
  everywhere, as before the kick. pol_ovr_locked_typical passes on the fixed RTL (the logic bench
  on a50cc98).
