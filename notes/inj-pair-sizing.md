# inj_pair and pulse_gen's kick: the sizing attempts

The current kick (circuits/inj_pair.sp, pulse_gen's kick output) is sized on its block bench
benches/blocks/kick_pull.sp against the switch's zero b from benches/blocks/inj_pull.sp, both at
bank 34 DAC 93 (typical), 28 / 71 (slow), 38 / 81 (fast). Every run below is ngspice outside
signoff on a build copy of the bench with the corner include and the .param line changed (and
inj_pull's trains off: dotrains = 0, and kick_pull's scan b off for the kick-alone runs), on the
working tree of branch kick after commit c2a76e2, before this note was first committed; each
attempt's runs included frozen copies of that attempt's cells. The timing decks are a build
deck of pulse_gen into bank_inj and inj_pair (the tank nodes at vdd, as in pulse_gen's bench),
reading each pulse's centre at vdd/2 and the centres of kg and injb. The zeros of the switch were
read with the pulse_gen of commit c2a76e2 (no kick port); the final runs are in inj_pair's
header.

## The switch's zeros (inj_pull.sp, pulse_gen before the kick was added)

| corner | period (ps) | zero a (ps) | zero b (ps) | slope at b | peak pull (ps) | inj width (ps) |
|---|---|---|---|---|---|---|
| typical | 487.13 | -18.91 | 224.77 | 0.337 | 26.5 | 95.4 |
| slow | 484.95 | -28.23 | 214.30 | 0.288 | 17.0 | 122.4 |

## Attempt 1: the old pair and tail behind a driver, the kick a quarter period after inj

- Tried: the pair and tail of commit 15ec7a7 (XJp/XJn 200u, XJt 112u) with a driver of two
  inverters (16u/8u, 48u/24u) on the tail's gate; pulse_gen's kick from its own input inverters,
  an RC delay and a second delay-and-AND, 81 ps wide at the kick port, its centre 159 ps after
  inj's (typical).
- Gave (kick_pull.sp, kick alone, typical): one stable zero at e0 = 233.4 ps (the kick's centre
  after the rising zero crossing), slope 0.33, peak pull 37.8 ps (negative lobe; the positive lobe
  is +16.8 ps), q 1.38 pC a kick; the pair's drains slow the free-running tank by 1.14 %.
- Found: the kick's stable zero is not a quarter period from the switch's zero b (224.8 ps) but
  8.6 ps after it, measured at the two ports. The ideal current kick's zero sits at the
  differential voltage's trough (0.75 of a period after the rising crossing); this one sits at
  0.61 of a period at the tail's gate: the kick moves the amplitude by tens of percent, and the
  amplitude's return over the 14 cycles to the reading turns into phase.

## Attempt 2: the kick beside inj, a stronger tail

- Tried: XJt 144u; pulse_gen's kick path without the RC delay (input inverters 2u/4u and 4u/8u,
  NAND2 and two inverters, path D's RC with a 5u cap_cmim, NOR2 of 40u / 10u): the kick 101 ps
  wide at typical, its centre 0.3 ps before inj's; 128.7 ps and 3.7 ps after at slow, 78.3 ps and
  1.5 ps before at fast. The kick's input inverters' nodes were named k1 and k2, the names of the
  trim's switch nodes, so they also drove the bottom plates of the trim's capacitors 1 and 2 (refd
  moved by about 20 ps in a timing deck; the kick's own figures stand, measured where they were):
  renamed after attempt 3's first timing deck.
- Gave (kick alone): typical e0 231.6 ps, slope 0.516, peak pull 89.3 ps (the positive lobe +35.8
  ps), q 2.44 pC at the zero, amplitude +23.3 % at the zero; slow e0 205.7 ps, slope 0.425, peak
  65.0 ps, q 2.13 pC; fast e0 260.8 ps, slope 0.471, peak 85.3 ps, q 2.40 pC. One stable zero at
  each corner. Too strong at typical and fast, and slow's peak only 0.73 of typical's.
- The kick's zero against the switch's, at the tail's gate and the switch's gate (the centres of
  kg and injb above vdd/2 and below it, from a timing deck of pulse_gen into bank_inj and inj_pair
  with the tank nodes at vdd, on the same cells): P = (e0 + kick -> kg) - (zero b + inj -> injb)
  = (231.6 + 70.3) - (224.8 + 24.1) = 53.0 ps at typical, (205.7 + 94.6) - (214.3 + 33.1) = 53.0
  ps at slow, (260.8 + 53.4) - (227.2 + 18.2) = 68.8 ps at fast. The kick's zero sits where it
  changes the amplitude most (+21 to +25 % here), so the amplitude's return turns into phase, and
  that conversion differs at fast (0 C, Q 12, DAC 81): its zero is 16 ps later there.
- What the delay must do: the tail's gate must follow the switch's gate by P at each corner, 53 /
  53 / 69 ps, while every gate delay shrinks to about 0.76 at fast and grows to 1.37 at slow
  (inj -> injb: 321 / 441 / 245 ps after ref), and an rppd-cap_cmim RC to about 0.81 and 1.22.
  With the kick made of gates beside inj (attempt 2's timing: kg - injb 45.8 / 65.2 / 33.7 ps)
  the misses after a shift at typical would be 0 / +19 / -28 ps.

## Attempt 3: a passive delay in the kick's path, the tail at 104u

- Tried: XJt 104u (the driver as before); pulse_gen's kick from one input inverter (2u/4u) into an
  rppd 0.5u x 6u and a 2u-square cap_cmim, a 2u/4u receiver, the NAND2 straight into the NOR2 and
  path D as an rppd 0.5u x 1.6u, a 2.5u-square cap_cmim and one inverter: the kick 94.6 / 124.0 /
  73.8 ps wide, kg - injb 47.0 / 40.1 / 41.0 ps at typical / slow / fast (timing deck). A timing
  deck of pulse_gen's first try of this path (the RC's cap_cmim 6u square, path D's 5u) had put the
  kick 256 ps wide and 343 ps after inj: the rppd-cap_cmim RCs are far slower than estimated from
  the sheet resistance and the area alone, so every later size came from a timing deck.
- Gave (kick alone): typical e0 233.5 ps, slope 0.435, peak 60.2 ps, q 1.86 pC; slow e0 208.8 ps,
  slope 0.344, peak 46.0 ps, q 1.55 pC; fast e0 261.2 ps, slope 0.409, peak 58.5 ps, q 1.95 pC.
  P = 51.8 / 52.4 / 66.7 ps: the strength moves it little. Slow's peak is under 50 ps.
- Timing decks of variants on this one (all with the tail at 104u or 116u): a stronger driver
  (12u/24u and 32u/64u) gave kg - injb 43.9 / 28.6 / 43.7 ps, and 4u more of the first rppd on top
  of it 103.5 / 99.7 / 93.5 ps: each picosecond of that RC adds 1.19 at slow and 0.84 at fast.
  With P as measured, the best shift of that variant misses by about +9 / -3 / -9 ps: the kick's
  lag must shrink at slow and grow at fast against typical, and the RC only shrinks less at fast
  than gates do. A long-channel inverter (0.2u and 0.39u) after path D's RC did not widen the kick
  more at slow than at typical (1.26 of typical at slow against 1.30 with 0.13u).

## Attempt 4: the kick's gates sized for whole pulses at slow

- Tried: the stronger driver of attempt 3's variant pulled the kick port down to 1.08 V at
  typical and 1.02 V at slow with the NOR2 at 40u / 10u (kg 97 ps wide at slow against the kick's
  114 ps); the NOR2 went to 56u / 14u, the NAND2 to 16u / 10u, path D's inverter to 6u/12u, the
  driver's first inverter to 10u/20u; estimated wire loads on kr, xc, xd (pulse_gen) and kb, kg,
  js, outp, outn (inj_pair); XJt 104u.
- Gave (kick alone): typical e0 234.7 ps, slope 0.485, peak 72.3 ps, q 2.23 pC, the kick 102.4 ps
  wide; slow e0 210.1 ps, slope 0.388, peak 55.4 ps, q 1.88 pC, 131.4 ps wide. Typical's peak is over
  70 ps; slow's stays at 0.77 of typical's.

## Attempt 5: the tail at 96u, the delay set at the balance of the misses

- Tried: attempt 4 with XJt 96u (ng=48) and the first rppd at 7.1u.
- Gave (kick alone): typical e0 235.1 ps, slope 0.472, peak 68.5 ps, q 2.14 pC, the kick 102.4 ps
  wide (kg 108.1 ps); slow e0 211.0 ps, slope 0.375, peak 52.3 ps, q 1.80 pC (131.4 / 133.8 ps);
  fast e0 263.2 ps, slope 0.441, peak 66.9 ps, q 2.19 pC (81.2 / 85.8 ps). One stable zero at
  each corner; the peak pull inside 50 to 70 ps at each, by 1.5 to 2.3 ps at typical and slow.
- Timing deck: kick -> kg 66.7 / 90.0 / 50.5 ps, kg - injb 63.6 / 52.1 / 59.2 ps, so P = 52.9 /
  53.6 / 68.3 ps and the kick's zero less zero b (P less kg - injb) -10.6 / +1.5 / +9.1 ps. One
  picosecond less of the RC moves these by +1, +1.19 and +0.84: the balance of typical against
  fast is about 0.8 ps less, -9.8 / +2.5 / +9.8 ps, the rppd 7.05u.
- pulse_gen.sp's bench at typical with it, against the same bench on the tree before the kick:
  inj's width 96.534 against 96.552 ps, refd at code 16 1264.66 against 1264.20 ps, and every edge
  after ref about 0.46 ps later (inj's delay, div_rstb's edges): the kick's 2u/4u input inverter on
  ref doubled ref's input charge (23.9 against 12.0 fF) and slowed the pin's edge behind its 50 ohm.
  Within the 0.5 ps asked, by 0.04 ps.

## Attempt 6: the tail at 120u, for slow's relock

- Tried: attempt 5 with XJt 120u (ng=60), after the relock row read 26 cycles at slow with 96u
  (notes/relock-kick-attempts.md, attempt 2: the worst returns start next to the kick's unstable
  zero on the side of its weaker lobe).
- Gave (the model bench's kick scan at the landing codes, `python3 benches/model.py --corner C` on
  the tree of db26136, not the block bench): typical one stable zero 16.9 ps before the switch's
  chosen zero, slope 0.409, peak pull +47.2 / -65.5 ps, the kick 102.6 ps wide; slow 1.1 ps before
  it, 0.336, +41.4 / -60.3 ps, 131.8 ps; fast 3.5 ps after it, 0.395, +34.6 / -77.8 ps, 81.4 ps.
  Relock 21 / 23 / 20 cycles at typical / slow / fast. The block bench kick_pull.sp was not rerun
  on this size.
