# The drawn bank in the loop: cold start at slow over 20 us, and the pulse's width set by gate delays

- Seen (`signoff sim signoff/onilck.toml model --corner slow` with bank_inj's extracted netlist
  in onilck.toml, on the tree of commit 966daa0 (the drawn bank, XCf 19.95u, XJt 112u) with the
  injection pulse's width still set by pulse_gen's RC alone): cold start
  26.7 us (at most 20), relock 24 cycles (at most 24, on the limit), track_bw 8.26 MHz; the
  calibration landed at bank 28, DAC 106.9, trim 24, beta 0.336. The sequencer's trace
  (closedloop/coldstart.result.json) shows PULLIN and FAST each running to their 1023-cycle limit
  (PULL_MAX), 16.4 us of the 26.7.
- Two causes:
  1. The detector's zero sat 41 ps from trim code 16 at slow (z0 +41.3 ps in the model bench's
     log): the drawn bank's tank locks later after the pulse than the schematic's did (+21.1 ps at
     slow on the schematic, commit a9031bd), so the decisions in PULLIN and FAST do not alternate
     until the zero calibration has moved the trim by 8 codes.
  2. The pull is weakest at slow: the tail's charge a pulse falls with the corner (tail device
     ss, 100 C, 1.14 V), and the RC that set the width widens only by rppd's and cap_cmim's
     corners. The charge a pulse drawn from a node held at vdd (a deck of pulse_gen into XJp/XJn
     and XJt 112u, outp and outn at vdd; 1 ps steps): 2.13 / 1.59 / 2.47 pC at typical / slow /
     fast with the RC alone (widths 89.2 / 107.1 / 72.6 ps), a ratio slow to typical of 0.75.
- Fix, part 1 (pulse_gen, path B): the RC shortened (rppd 0.5u x 1.3u instead of 3.0u) and two
  inverters (2.5u/5u) after it, so that gate delays, which slow down with the tail at the slow
  corner, make up part of the width: 2.29 / 1.94 / 2.47 pC (interpolated between the 1.0u and
  1.4u runs of the same deck: 2.02 / 1.71 / 2.19 and 2.37 / 2.01 / 2.56 pC), a ratio of 0.85 at
  slow and 1.08 at fast. All gate delays (the RC replaced by two loaded inverters) gave 0.93 and
  1.01, which would have left fast the weakest corner: its tank swings about 19 % more (the pull
  a pulse per pC was lowest there on the RC alone: beta / q 0.157 at fast against 0.187 at typical
  and 0.182 at slow), so fast keeps some of the RC's widening.
  Model bench with it (the same command at each corner on the tree of commit 966daa0 with this
  change and the drawn bank in onilck.toml, the trim node as before): typical track_bw 9.96 MHz, relock 19, cold start 8.6 us, beta 0.388 (bank
  32, DAC 94.1, trim 21); slow 10.15 MHz, relock 19, cold start 27.7 us, beta 0.393 (bank 28, DAC
  106.8, trim 26, z0 +50.8 ps); fast 9.04 MHz, relock 21, cold start 15.3 us, beta 0.361 (bank 36,
  DAC 87.5, trim 16, z0 +2.7 ps). Relock is now met at every corner with room; cold start at slow
  is not, with the zero 50.8 ps out.
- Fix, part 2 (pulse_gen, refd): a fixed 8.5 fF (cap_cmim 2.33u square, Xcn) on the trim node tt,
  about 5.3 of the trim's 1.6 fF steps, chosen to move the zero at code 16 by about 20 ps at
  typical (27 at slow, 14 at fast, as a gate delay scales), so that it sits near 0 / +23 / -12 ps at
  typical / slow / fast, inside the trim's range with room both ways. Measured after it
  (benches/blocks/pulse_gen.sp at each corner on the devices of commit e555f08): refd at code 16
  1165.9 / 1611.7 / 873.2 ps, 29.3 / 40.3 / 21.3 ps later than the header's figures of commit
  a9031bd (which had other cells around it: those runs are not this change alone); the model
  bench's zero at code 16 came out at -1.7 / +22.1 / -13.1 ps (below).
  Model bench with both (`signoff sim signoff/onilck.toml model --corner C` at slow and fast, and
  the loop bench at typical, on the tree of commit 1669aa7, whose devices are those of e555f08):
  typical trim 15, beta 0.387, zero at code 16 -1.7 ps; slow cold start 13.6 us, relock 20,
  track_bw 10.05 MHz, trim 20 (z0 +22.1 ps), beta 0.391, bank 28, DAC 107.25; fast cold start
  14.0 us, relock 20, track_bw 9.62 MHz, trim 11 (z0 -13.1 ps), beta 0.379, bank 36, DAC 87.19.
  Every model row is met at slow and fast.
- The planted pulse-width fault follows the change: the resistor it doubles is now 1.3u long, so
  the patch draws it at 2.6u (the charge a pulse in the deck above: 3.17 / 2.67 / 3.43 pC at
  typical / slow / fast, about a third more at each corner).
