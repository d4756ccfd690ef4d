# The planted pulse-width fault: half the resistor was not caught

- Seen (the working-tree sign-off run of 2026-12-19, and the fault's own runs): pulse_gen's
  pulse-width rppd at half its length moved the model bench's tracking bandwidth only to 5.43 MHz
  (typical) and 5.88 MHz (fast), still inside 5 to 12 MHz, and at slow the pulse vanished, so the
  noise bench stopped ("no injection pulse in the transient"): a crash, which is no catch.
- Cause: the pulse's width is the RC's delay plus the NOR's and the drivers' own delays, so halving
  the R narrows it by less than half, and the pull falls more slowly than the charge; at slow the
  shorter pulse no longer reached the tail's threshold at all.
- Fix: the fault is the same resistor at twice its length (tests/faults/pulse_width_double.patch):
  the model bench gave 16.9 / 15.5 / 14.6 MHz at typical / slow / fast with it (`python3
  benches/model.py --corner C` at each corner on a copy of the tree of commit a9031bd with the patch
  applied), over the 12 MHz at every corner.

## With the pulse's width from an RC and two inverters

- Since pulse_gen's path B became a shorter RC (rppd 0.5u x 1.3u) followed by two inverters
  (notes/loop-drawn-bank-pulse-width.md), the planted fault draws that resistor at twice its
  length, 2.6u (tests/faults/pulse_width_double.patch). Only the RC part of the width doubles; in
  the deck of that note (pulse_gen into the injection pair and tail, outp and outn held at vdd) the
  charge a pulse rose from 2.36 / 2.02 / 2.54 to 3.17 / 2.67 / 3.43 pC at typical / slow / fast,
  about a third more at each corner. In the sign-off runs of commits 4337c58 and 15ec7a7 the fault's model bench
  read track_bw 12.43 / 11.71 / 11.71 MHz at typical / slow / fast (the clean design 10.15 / 10.05 /
  9.62): caught at typical only, by 0.43 MHz. The pull grows less than the charge (the slope at
  the zero 0.455 against 0.391 at typical), so the catch is narrow; a slip that widens the pulse
  less than this one would pass at every corner.

## With the switch injection: the fault replaced

- Seen: with the PMOS switch across the tank in place of the current injection, pulse_gen's width
  resistor at twice its length moved the pull's slope only from 0.349 to 0.366 at typical
  (benches/blocks/inj_pull.sp at bank 38, DAC 96, schematic, outside signoff, the switch at 42u):
  track_bw about 9.2 MHz, inside 5 to 12, so the fault would not be caught.
- Cause: the switch's pull goes as (1/Ron) sin(omega t_on): at a 97 ps on-time (typical) the
  sine is at 0.94 of its top, so a wider pulse adds almost nothing. The design no longer feels this
  slip, which is a strength of it, not a fault to catch.
- Fix: the model-moving circuit fault is now the varactor pair drawn at twice its width
  (tests/faults/varactor_width_double.patch): the varactor's gain a DAC code about doubles and
  drift_bw must rise over its 100 kHz. The pulse-width patch is removed.

## The polarity select's slip in its place

- Seen: the varactor fault above is a tank fault, not the switch injection's; the switch's pull
  goes as the sine of its on-time over a quarter tank period (omega t_on with t_on = 97 ps at
  typical, 0.94 of its top), so a wider pulse is not felt and the injection itself offers no
  pulse-width slip to plant.
- Fix: the planted slip of the switch injection is now in its polarity select,
  tests/faults/logic_pol_keep.patch: PULLIN's polarity test (rtl/ctrl_seq.sv) counts a flip but
  keeps pol instead of inverting it. It replaces tests/faults/varactor_width_double.patch in
  signoff/onilck.toml (fails = "spec:logic_bench"); that patch file is deleted.
- Caught by: the logic bench. First, `patch -p1` on a copy of the tree of commit 16cdd9d outside the
  repository (the cases then carried the stand-in curves), then `python3 benches/logic.py` there:
  failures = 4 of 26 cases (pullin_other_slow_pol1 and switch_kick_align end in the other polarity
  than their checks ask, switch_coldstart_pol1 takes 22.41 us), against failures = 1 on the tree
  itself (switch_coldstart_pol1's polarity). With the cases written from the model bench runs of
  b29ff13 (the measured, folded two-zero curves) and the bench's listed misses
  (tests/cases/listed_misses.txt), the same on a copy of that tree with this patch: failures = 5
  (coldstart_slow and pullin_other_slow lock at 26.12 us and pullin_other_slow_pol1 at 20.59 us
  against the 20, relock_slow takes 33 cycles against the 24, and the listed miss switch_coldstart
  passes, which counts), against failures = 0 on the tree itself (its four listed misses aside).
