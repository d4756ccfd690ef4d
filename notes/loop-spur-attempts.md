# The reference spur: attempts and their figures

The specification's limit is -40 dBc (largest +-125 MHz sideband of clk_out, after drift tracking,
locked). Each attempt names its run and whether it is the loop bench (the whole transistor loop with
the logic) or the injection deck below; all are schematic.

The injection deck (a deck run with ngspice outside signoff for attempts 2 and 3, not a bench of the
project): the tank at bank 34 with its loads (circuits/osc.sp, buf_cml2cmos into 0.5 pF of cap_cmim,
div2_tspc's clock input), pulse_gen driven by the reference (100 ps edges behind about 50 ohm of
rppd, inj_en high, trim code 16), vtune from an ideal source set where two 24 ns free runs put the
tank at 2.000 GHz (linear interpolation), 30 reference cycles at 2.5 ps steps, trap, typical; the
spur by onilck.meas.spur_dbc over the last 16 reference cycles. The tank locks with the offset that
its residual frequency error leaves (no drift tracking), so the deck compares injections with each
other, not with the limit.

- Before (sign-off run of commit 8a0f6f1): -31.7 typical, -33.9 slow, -30.3 fast (loop bench).
- Attempt 1 (commit b13faa8): the buffer slices the tank's differential crossing; the detector's
  zero calibrated by pulse skipping; the run from the codes the model's calibration reached; the
  injection tail 144u. The loop bench's transistor part (onilck/looprun.py), run outside signoff on
  the tree of commit b13faa8 from the sign-off run's model parameters, 2026-12-19: -35.3 dBc
  typical, -37.0 slow, -33.9 fast. What is left, read off the typical run's last 16 cycles: each
  pulse lifts the tank's differential amplitude from 0.815 to 1.013 V (+24 %), and it relaxes over
  about ten cycles; the tank's rising crossings move -12.8 ps in the cycle after the pulse and then
  lag back by about 15 ps over the next fourteen (the amplitude's excess turns into phase: a longer
  period while it is high), 15.2 ps peak to peak by position; the buffer takes that to 6.6 ps at
  clk_out, whose 125 MHz part (2.26 ps) alone gives -36.9 dBc. The pulse also drops the tank's
  common mode from 1.2 to 0.65 V and rings it up to 1.85 V (outp falls to 0.25 V and outn rises to
  2.25 V in the cycle after the pulse): the current is drawn from outp alone.
- Attempt 2 (injection deck, 2026-12-19): the common mode stiffened. The fixed capacitor XCf
  (0.66 pF across the tank) replaced by two cap_cmim of twice its area from outp and from outn to vss
  (the same differential capacitance, about 2.6 pF more common-mode). The common mode then moved
  0.90 to 1.53 V (0.64 to 1.84 V with the present bank_inj in the same deck), but the amplitude kick
  grew (to 1.074 V from 0.809) and the spur got worse: -32.9 dBc against -37.2 dBc for the present
  bank_inj in the same deck. Not kept.
- Attempt 3 (injection deck, 2026-12-19): a PMOS switch across the tank in place of the current
  injection (sg13_lv_pmos from outp to outn, bulk vdd, its gate at injb from a kit inverter driven by
  inj; the tank's common mode at vdd gives it Vgs = -vdd): -45.5 dBc with W = 100u (inverter
  30u/60u), -47.0 dBc with 200u, -49.4 dBc with 400u, against -37.2 dBc for the present bank_inj;
  the amplitude's kick 7 % at 100u, the common mode within 1.04 to 1.34 V. A switch pulls the tank's
  voltage towards zero, so it locks at a zero crossing, where it moves the amplitude only to second
  order, and it draws no common-mode charge. The pull is strong: near lock the error fell to 0.35 of
  itself a cycle at 100u (a pull slope near 0.65, where 0.41 now gives 10.9 MHz), so a smaller
  switch (about 40u) would be needed for the 12 MHz bound. Not carried into the product: a switch
  across a symmetric tank pulls it to either zero crossing, so its pull curve repeats every half
  tank period and the tank can lock in either polarity. The divider counts clk_out's edges and the
  detector's trim spans about +-57 ps, so in the other polarity div sits half a period from refd and
  the detector reads one sign; and after a reference loss the returning phase would choose the
  polarity, so the phase would not come back (the relock row). It needs a polarity select in the
  divider's clock (or a half-period range in refd's trim) that the sequencer drives, and a model
  with two lock points: work for a later revision.
- Attempt 1's charge trade, for the record (injection deck, 2026-12-19): the tail at 108u (0.75 of
  its width) did not settle within the deck's 30 cycles from its start far from lock (its delays
  still moved 0.6 ps over the last cycles), so it gave no spur figure; nor did the present bank_inj
  settle fully there (14 ps of wander over the last 16 cycles), so its -37.2 dBc is the deck's
  reference for attempts 2 and 3 only. The model bench puts relock at the slow corner at 21 cycles
  against 24 with 144u, so the charge can fall by about an eighth at most, about 1.2 dB of spur.

After the three attempts, the loop bench of this revision (`python3 benches/model.py --loop --corner
C` at each corner on the tree of commit 162b37a, 2026-12-19, 15:22 UTC; the search at DAC 96, the
start 118 to 121 ps from the lock point, the pull scan at the loop's spacing) gives -33.8 dBc
typical, -36.4 slow, -33.6 fast, with the pulses -4.5, -2.1 and -5.8 ps from the model's zero-pull
point (a sawtooth of 1.9, 0.8 and 2.6 ps a cycle by the pull slope). The row stays pending with
those figures; attempt 1's run (-35.3 / -37.0 / -33.9 dBc) is the best the product's design has
given. With the loop deck at 5 ps steps (the step of the model's pull runs, taken for the CI budget:
notes/ci-budget.md; `python3 benches/model.py --loop --corner C` at each corner on the tree of
commit 18ac549, 2026-12-19, 19:08 UTC) the same design reads -33.6 / -36.5 / -33.0 dBc.

Why the current injection of this design cannot reach -40 dBc: an injected charge at its stable
lock point adds energy to the tank (its current is in phase with the node's voltage there), so each
pulse raises the amplitude, and with a tank whose common mode is vdd the half of a differential
current that would flow into the upper node cannot come from vdd: the charge is drawn from one node
alone, which kicks the common mode as well. The tracking bandwidth (at least 5 MHz at every corner)
and relock (at most 24 cycles) fix the charge within about an eighth. So what the pulse leaves is
set by the tank's amplitude-to-phase conversion, which attempt 2 did not lower.

## Re-measured after the pull was scanned where the loop runs

The sign-off run of commit 1b60ef2 (`.ci/run` on a fresh clone; the 92u tail, the pulses at the
detector's zero read at the landing codes): spur_dbc -32.8 / -35.8 / -35.3 dBc at typical / slow /
fast, against -33.6 / -36.5 / -34.0 with the 144u tail and the middle-DAC scan (the sign-off run of
80d0295). A weaker tail did not lower the spur: what the pulse leaves is still the amplitude kick
turned into phase. The row stays unmet with its three attempts above.

## Re-measured on the drawn bank

With bank_inj's extracted netlist in the tank, the 112u tail and pulse_gen's width from an RC and
two inverters (notes/loop-drawn-bank-pulse-width.md): spur_dbc -34.0 / -34.0 / -33.4 dBc at
typical / slow / fast (`signoff sim signoff/onilck.toml loop --corner C` at each corner on the tree
of commit 1669aa7, whose devices are those of e555f08; the pulses at +0.06 / +1.11 / -2.54 ps from
the model's zero-pull point). The drawn bank moved the spur by about 1 dB at typical and 2 dB at
slow, in opposite directions; nothing in it touches the amplitude kick that sets the spur, and the
row stays unmet with its three attempts above. The sign-off run's figures stand in
signoff/pending.

## The switch in the product

The third attempt's PMOS switch became the product's injection (bank_inj's XSW, its well following
the higher tank node, a driver inverter inside bank_inj; div2_tspc's polarity select and the
logic's polarity test for the two lock points). The first transistor loop with it (`signoff sim
signoff/onilck.toml loop --corner typical` on the tree of commit 3e1af40: the switch at 42u, the
drawn bank extracted, pulse_gen's rppd width element, refd two q stages later than before): spur
-55.0 dBc, period_pp_ps 1.62 ps, wander 2.19 ps, power 10.25 mW, agreement 13.7 %. That run's
start (100 ps early of the lock point) lay beyond the switch's unstable zero on that side (about
95 ps at typical), so the tank locked at the other zero, half a period away (inj_offset_ps 244 ps);
the loop bench now takes the start on the side from which the tank comes back to the zero it left
(onilck/looprun.py). In the sign-off run of commit 89f5975 (`.ci/run` on a fresh clone; the
switch at 40u, the drawn bank extracted, the loop deck at the zero and polarity of the model's
calibration): spur_dbc -49.3 / -44.4 / -51.7 dBc at typical / slow / fast, the row met, against
-33.9 / -34.1 / -33.3 dBc with the current injection (the sign-off run of 15ec7a7).
