# pulse_gen's header: figures and paragraphs that no longer hold

pulse_gen's NOR output stage drove bank_inj's injection tail (XJt, 112u) until the injection became
a PMOS switch with its own driver inverter inside bank_inj (commit 4ea0626). The stage and the last
inverter of each path were then resized for the driver's load, path B's Xcd went from 3.2u to 4.1u
square to keep the width near 97 ps, and refd's chain gained q7 and q8 with Xcn at 2.2u square
(commits f098089 and 4e9daf2). The header's paragraphs and figures of the former stage are kept here
as they stood (the devices of commit e555f08; the header was rewritten on the tree of commit
e1c13b1); none was rerun on the resized stage. The header's present figures are its own run.

## The width's split, written for the tail's charge

  The width is path B's delay less path A's: part RC (rppd and cap_cmim, which widen it by their
  own corners) and part the two inverters' gate delays, which slow down at the slow corner as the
  tail does, so the charge a pulse moves less over the corners than with either alone. The
  split is chosen for the pull a pulse, not the width: the tank swings about 19 % more at fast, so
  fast needs some 8 % more charge than typical and slow some 15 % less (its tank swings no less
  than typical's): an RC alone gave 0.75 and 1.16 times typical's charge at slow and fast, two
  inverters alone 0.93 and 1.01, this split 0.85 and 1.08 (notes/loop-drawn-bank-pulse-width.md).

## refd's placement at code 16 (the model bench with the tail) and the former Xcn

  refd: the detector's sampling edge, ref delayed through a chain of 18 inversions from r: q1..q4
  (1u/2u, each with an idle 0.5u/1u gate as fan-out load), p1..p7 (1u/2u with a 4.2u/8.4u idle gate,
  about 80 ps a stage; p7's 4.07u/8.14u), the trim stage,
  u1 (1u/2u), u2, u3 (like q1), q5 1.5u/3u and q6 4u/8u ng=2 (for bbpd's clk input, about 32 fF).
  It is a replica, in CMOS gate delays, of the path from ref to div's locked edge: the pulse
  generator, the buffer and the divider, all gate delays that scale alike over corners. The p
  stages' fan-out and a fixed capacitor on the trim node (Xcn, below) set code 16 so that the
  detector's zero at the three corners sits inside the trim's range with room both ways: the model
  bench's measured zero (benches/model.py, from the block delays of onilck/params.py; the drawn
  bank extracted) at code 16 is -1.7 / +22.1 / -13.1 ps at typical / slow / fast, and the
  calibration sets trim 15 / 20 / 11 (`signoff sim signoff/onilck.toml model --corner C`, and loop
  at typical, on the devices and benches of commit e555f08). What a fixed chain cannot follow the
  trim takes.

  The trim stage's fixed capacitor: ... (1u/2u) -> u0 -> inverter -> u1. On tt a fixed cap_cmim Xcn (2.33u square, about 8.5 fF, 5.3 of
  the trim's steps, about 20 ps at typical) moves the detector's zero at code 16 to the drawn
  bank's earlier zero-pull point after the tank's crossing (notes/loop-drawn-bank-pulse-width.md). On tt, five binary cap_cmim ...

## The former output stage's sizes

Sizes: the NOR2 drives the injection tail's gate in bank_inj (XJt, 112u/0.13u; the stage is sized
  for a 144u tail, which leaves room): its two series PMOS are 300u each (ng=100; the stack acts
  as a 150u PMOS, near a 75u NMOS), its two parallel NMOS 80u each, for 10-90 % edges near 35 ps
  at typical. Each NOR input is about 0.6 pF (a 300u PMOS and an 80u NMOS); the 64u/128u last
  inverter of each path drives it at a fan-out near 2, the 16u/32u (path A) and 12u/24u (path B)
  before it at 4 to 5. The series PMOS at the output node takes xa (the edge that starts the pulse
  arrives last there), the one at vdd takes xb. NAND2: NMOS 8u
  (ng=4) in series, PMOS 6u; lb's output inverter (1u/2u) drives its en input (about 20 fF) within
  the half cycle it has. The inverter after path B's RC (2.5u/5u) is its only load. The tail and this
  stage were sized together from the loop (notes/loop-not-locked.md). Latch TGs 1u against 0.15u
  keepers of 0.65u length: the TG's driver (the logic's output or the previous latch) overturns the
  keeper. rc's inverter 0.5u/1u, then 0.5u/1u and 1u/2u: div_rstb drives 2u + 1u in div2_tspc,
  3 x 1u in div8 and about 5 fF of wire at a 63 ps edge (typical).

## The former block bench figures (inj into the tail XJt 112u under XJp 200u)

Measured (benches/blocks/pulse_gen.sp: inj into bank_inj's tail XJt 112u/0.13u under XJp 200u/0.13u
and 3 fF of wire, refd into bbpd and 3 fF, div_rstb into the divider's reset gates and 5 fF; inj_en,
div_rst and z from kit inverters; ref port at vdd/2 to inj at vdd/2; edges 10-90 %; schematic; the
bench at each corner (its first .include changed) on the devices and benches of commit e555f08):
  typical: inj peak 1.23 V, width 97.5 ps, delay to rise 277.1 ps, to pulse centre 325.9 ps, edges
           33.2/33.3 ps, tail charge 2.36 pC (first pulse), supply 528 uA; refd at code 16 1165.9 ps
           (33.4 ps a q stage), code 0 1106.9, code 31 1215.8 ps (-59.0 / +49.8 ps about code 16),
           step 3.51 ps mean (3.19 to 3.96), monotone over the 32 codes; skip test passed;
           on ref's fall 0.030 V at most; div_rstb rises 266.8 ps after its ref edge (62.5 ps
           rise); input charge over a rising edge / vdd: ref 12.0, inj_en 13.3, div_rst 12.2 fF.
  slow:    inj peak 1.16 V, width 127.7 ps, delay 380.4 ps, centre 444.2 ps, edges 43.6/44.4 ps,
           tail charge 2.00 pC, supply 483 uA; refd at code 16 1611.7 ps (46.7 ps a q stage), code 0
           1530.8, code 31 1679.3 ps (-81.0 / +67.6 ps), step 4.79 ps mean (4.29 to 5.46),
           monotone; skip test passed; div_rstb rises 371.0 ps after its ref edge.
  fast:    inj peak 1.28 V, width 75.0 ps, delay 211.9 ps, centre 249.4 ps, edges 25.9/27.8 ps,
           tail charge 2.54 pC, supply 583 uA; refd at code 16 873.2 ps (24.7 ps a q stage), code 0
           830.7, code 31 909.6 ps (-42.5 / +36.5 ps), step 2.55 ps mean (2.37 to 2.84), monotone;
           skip test passed; div_rstb rises 201.4 ps after its ref edge.
  inj_en changed 0.10 to 0.53 ns after its ref edge in the skip test (ports).
## Between the tail and the present stage

- Commit 4ea0626 (the NOR stage and the last inverters resized, Xcd 4.1u; the bench without the
  trim sweep): width 96.9 / 124.3 / 74.2 ps at typical / slow / fast.
- Commit 4e9daf2 put a pass gate (1u/2u) in Xrd's place with Xcd 2.5u, so that the on-time would
  follow the switch's own on-resistance: width 123 / 177 / 87 ps at typical / slow / fast in this
  bench, against 97 / 124 / 74 with the rppd. Commit ccc29bc took the rppd back: the pass gate's
  wider pulse at slow gave a pull of +2.6 ps at most on the early side (the amplitude's kick grows
  faster than the pull with the on-time).
- refd's chain: first two more q stages and Xcn 1.41u square (f098089), then the two q stages at
  fan-out 1.5 and Xcn 2.2u square (4e9daf2); notes/loop-switch-detector-slot.md has why.
