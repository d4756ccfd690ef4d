# period_error with the switch: the crossing under the pulse, and three attempts

The row (loop.period_pp_ps at most 5 ps; the spread of clk_out's rising-edge periods over the loop
run's last 16 locked reference cycles) read 20.18 / 21.29 / 22.62 ps at typical / slow / fast with
the current injection (the sign-off run of 4c123a5). With the switch, every figure below is from
`signoff sim signoff/onilck.toml loop --corner C` (the drawn bank extracted; the tree named), read
from the run's loop.raw where a crossing or a width is given.

- What sets it: the switch moves the tank crossing that it conducts on. Locked, each pulse sits
  within some 35 ps of one of the tank's differential zero crossings, and that crossing comes early
  and the next one late (at slow, the pulse 33 ps after the rising crossing: clk_out's periods 500.26,
  495.19, 506.00, 498.45 ps around it; the tree of 228b4ca). Which crossing depends on the zero the
  tank is locked at: at one (the pol = 0 zero) it is the tank's rising crossing, which makes
  clk_out's rising edge and so the row's periods; at the other (pol = 1) it is the falling one, and
  the rising edges keep their period.
- The design of 228b4ca (the switch at 40u, pulse_gen's Xcd 4.1u), the deck at the pol = 0 zero:
  10.95 ps at slow (clk_out's falling edges 3.37 ps in the same run), 6.38 ps at fast (falling
  1.19 ps).

Attempts, each a loop run at slow with the deck at the pol = 0 zero (where it misses most), against
the 10.95 ps above:

1. The switch at 32u (ng = 16, the layout redrawn with it; the tree of 08dfa58): 8.75 ps (falling
   edges 2.23 ps). A fifth less width moved the crossing a fifth less, and weakens the pull that
   track_bw needs at slow (6.76 MHz with 40u in the model bench on the tree of b29ff13, limit 5);
   the wander rose to 2.98 ps against its limit of 3.
2. A narrower pulse (pulse_gen's Xcd 3.0u for 4.1u: 109.0 ps at vdd/2 at slow against 122.5; the
   tree of 4dc49c2): 8.77 ps. The switch's on-time is near a quarter tank period, where its pull
   saturates (notes/fault-pulse-width.md), but the crossing's move grows with the whole on-time;
   cutting 13.5 ps of it took 2.2 ps off.
3. The lock at the other zero, where the pulse sits at clk_out's falling edge: the loop deck at the
   zero the model's calibration reached (the pol = 1 zero at typical and slow; the tree of 40b8a31):
   0.70 ps at typical and 3.60 ps at slow (the falling edges now 9.95 ps at slow), met; fast's
   calibration reached the pol = 0 zero, 6.35 ps.

So the row is met where the calibration lands on the pol = 1 zero and missed where it lands on the
pol = 0 one; nothing in the design chooses the zero: the tank is caught at whichever it reaches
in pull-in, and after a reference loss where the returning phase puts it. In the sign-off run of commit
89f5975 (`.ci/run` on a fresh clone) the row read 1.92 / 4.22 / 6.35 ps at typical / slow / fast
(typical and slow at the pol = 1 zero, fast at the pol = 0 one): unmet at fast, in signoff/pending. What is left: a step of the sequencer that moves the tank to the pol = 1
zero when it is caught at the other (a half-period slip under injection, for example the DAC
offset a few codes until the polarity test reads the other zero, then back; after a reference loss
that slip would move a running clock's phase by half a period over some tens of cycles), or a
polarity select in buf_cml2cmos so that clk_out's rising edge always comes from the crossing
without the pulse (a change of that select while the clock runs would need a glitch-free
changeover).

## The zero chosen by the sequencer (what closed it)

- The sequencer now ends at the pol = 1 zero at every corner (rtl/ctrl_seq.sv, the zero choice:
  a tank at the other zero is slipped by half a tank period with a DAC offset).
- `python3 benches/model.py --loop --corner fast` outside signoff on the tree of 03b7824 (the zero
  choice, the DAC preset from the transistors' f_tank, the search's old decision: bank 40, DAC
  105.61, trim 3, pol 1): period_pp_ps 1.15, fall_period_pp_ps 6.35, duty_dev_pct 0.45, spur
  -57.9 dBc, wander 1.25 ps, agree 5.61 % (against 6.35 ps at the pol = 0 zero there).
- The sign-off run of e645b61 (`.ci/run`, the search's new decision: bank 34 / 29 / 38): period_pp
  1.39 / 2.72 / 0.65 ps at typical / slow / fast, met; the falling edges take the pulse there
  (fall_period_pp 7.59 / 9.47 / 6.47 ps), and each cycle's duty stays within 0.44 to 0.98 % of 50 %
  (duty_locked). The stretch of 2 ps is still missed at slow.
