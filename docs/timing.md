# Timing blocks: pulse_gen, div2_tspc, div8, bbpd

All four are schematics of sg13_lv devices at vdd (1.2 V nominal), CMOS levels, with junction areas from
the kit's formula and estimated wire loads (cap_cmim sized to the estimate). Every figure below is from
the schematic: the block benches in benches/blocks/ and benches/pd.sp, run with ngspice outside
signoff at the corners of benches/corners/ (slow and fast: the same deck with the corner's include
swapped; the pulse_gen and divider runs' commits under Measured figures). Nothing here is from an
extracted layout, and none of it is from the model, except the detector's zero that the model bench
reads from the block delays (below), which runs on the extracted bank.

## Ports and what connects where

| cell | ports | inputs | drives |
|---|---|---|---|
| pulse_gen | ref inj_en div_rst z4 z3 z2 z1 z0 inj refd div_rstb vdd vss | ref, inj_en, div_rst: 12.0 / 13.3 / 12.1 fF (charge over a rising edge over vdd, typical); z4..z0: static gates (NMOS switches 0.25u x 2^k) | inj: bank_inj's driver inverter XDIp/XDIn (12u / 24u, 36u of gate, XDIp's source on the well nw; its output injb is the gate of the switch XSW, 40u) + 3 fF wire (this row's bench on 16f824d, with this driver); refd: bbpd clk (about 32 fF); div_rstb: div2_tspc and div8's reset gates (2u + 1u + 3 x 1u) + about 5 fF wire |
| div2_tspc | clk pol rstb q qb vdd vss | clk 8.6 / 7.5 fF (AC at 1 GHz, at 0 V / at vdd), rstb 2u NMOS + 1u PMOS gates | q: div8 clk (4.5 / 4.0 fF); qb: spare |
| div8 | clk rstb div vdd vss | clk 4.5 / 4.0 fF, rstb three 1u PMOS gates | div: bbpd d (18.0 / 15.8 fF) and the logic's input (about 5 fF) |
| bbpd | clk d bb bbb vdd vss | d 18.0 / 15.8 fF, clk 20.2 / 31.7 fF | bb, bbb: the logic (1u NAND outputs) |

The level onilck (circuits/onilck.sp) has the ports ref bank5..bank0 d6..d0 z4..z0 inj_en div_rst pol
div bb clk_out vdd vss (pol: the divider's polarity select, div2_tspc's pol); div_rstb is internal (pulse_gen to the two divider cells).

## The cells

- pulse_gen: inj = r AND NOT(r delayed) AND en, one pulse a rising ref edge. The AND is the output
  stage, a NOR2 of two full-swing steps, xa = NOT(r AND en) and xb = r delayed by an rppd-cap_cmim RC
  (rppd 0.5u x 1.3u, cap_cmim 4.1u square) and two 2.5u/5u inverters, each through its own inverter
  chain (the first cut, a NAND3 and three drivers, gave a runt at the slow corner:
  notes/timing-pulse-slow-corner.md). The NOR2 (two series 60u PMOS, two parallel 16u NMOS) drives
  bank_inj's driver inverter, whose output injb is the switch's gate, so the pulse becomes the
  switch's on-time (injb low). The width is part RC, part the two inverters' gate delay, which
  slows at the slow corner: it widens at slow and narrows at fast, against the switch's
  on-resistance, which is high at slow and low at fast (circuits/pulse_gen.sp's header). Xcd at 4.1u
  square sets the width near 97 ps at typical with the switch's driver as the load; it was 3.2u
  with the former injection tail as the load, for which the split between RC and gate delay was
  chosen (the tail's charge a pulse over the corners: notes/pulse-gen-header-figures.md,
  notes/loop-drawn-bank-pulse-width.md). r is ref squared by two inverters; it and its complement rb
  clock five static latches (a TG, an inverter and a weak keeper each).
- en: inj_en through a flip-flop on r's falling edge. The logic changes inj_en 0.1 to 0.5 ns after a
  rising ref edge, while that edge's pulse is being formed; the flip-flop takes it 4 ns later and holds
  it through the next rising edge, so a change after edge n acts on edge n+1 as a whole pulse or none.
  A latch transparent while r is low alone was not enough: it closes at r's rise, which at typical
  already comes about 0.1 ns after ref's (105 ps in a scratch deck of pulse_gen run with ngspice
  outside signoff, in the work committed as a9031bd), later at slow: inside the window in which
  inj_en may change (notes/timing-latch-hold.md).
- div_rstb: div_rst through a flip-flop on r's falling edge and a latch transparent while r is high,
  then an inverter, two dstages (1u/2u, each with a 1.6u/3.2u idle gate) and an inverter: it changes
  only at a fixed delay after a rising ref edge (its release 370.9 ps at typical, 518.9 slow, 277.7
  fast, at vdd/2 into the dividers' reset gates: the block bench on 15b7e2e, below), one reference
  cycle after the logic's change (a full cycle of set-up either way). The two dstages place the
  release between the counted edges (The divider's reset, below).
- refd: ref delayed through 20 inversions from r (q1..q4 and u2, u3: 1u/2u with a 0.5u/1u idle gate;
  q7, q8: 1u/2u with a 1.5u/3u idle gate; p1..p7: 1u/2u with a 4.2u/8.4u idle gate (p7
  4.07u/8.14u), about 80 ps each; the trim stage, three inversions: its driver, its receiver and
  u1; q5 1.5u/3u and q6 4u/8u for bbpd's clk). It replicates in gate delays the path from ref to
  div's locked edge.
- The detector-zero trim (z4..z0): in refd's chain, a 2u/4u driver into rppd (0.5u x 3.2u, about
  1.8 kohm) into node tt, which carries a fixed cap_cmim Xcn (2.2u square, 4.84 um2, five times the
  area of the trim's LSB capacitor) and five binary cap_cmim (1.6 fF x 2^k) each to vss through an
  NMOS switch (0.25u x 2^k, gate z_k), then a 1u/2u receiver. The chain's length and fan-outs and
  Xcn set where code 16 sits: with the switch the tank locks at a zero crossing, a quarter tank
  period from where the current injection locked, and q7, q8 and Xcn at 2.2u square moved refd for
  it (notes/loop-switch-detector-slot.md; on e555f08's tree, with the tail, there were no q7 and q8
  and Xcn was 2.33u square, about 8.5 fF). A higher code is later. The RC was meant to make the
  step follow rppd and cap_cmim (+-10 % each at the corners) rather than a gate's drive; measured,
  it moves nearly as a gate delay does (below). tt rises on refd's rising edge, so an off bit's
  floating plate is pushed up (reverse biased) and never clamps (notes/timing-trim-clamp.md).
- div2_tspc: toggles on the rising clk edge with pol = 0, on the falling one with pol = 1 (a clock
  inverter, then ck = XNOR(clkb, pol) from a switched-rail inverter, which drives ck with pol = 0,
  and a pass gate, which passes clkb with pol = 1, ahead of the TSPC flip-flop; the two states' clk
  -> q delays within 1.5 ps at every corner). The sense was swapped for the switch injection (commit
  12ace53): the tank now locks near its rising differential zero crossing, and with clk_out's
  rising edge counted at pol = 0 the detector's zero (refd) and the divider's release sit where
  they were designed; with the former sense the model bench's detector zero at code 16 came half a
  tank period off (-245.6 / -231.6 / +245.9 ps at typical / slow / fast). Reset
  (rstb low): a series NMOS in the p-latch's pull-down and a PMOS holding its node a high, so x is
  high and q low; nothing fights in the held state. It is dynamic and needs a running clock.
- div8: a ripple of three toggle flip-flops (transmission-gate master-slave, QB fed back to D). Reset:
  one 1u PMOS from each slave node to vdd (q1 = q2 = q3 = 0): in reset every stage's clock is low, so
  each slave is held only by its weak keeper, which the PMOS overturns.
- bbpd: bb = 1 when d was already high at clk's rising edge (d early); bb and bbb hold while clk is low.
  In lock it is clocked by refd and samples div.

## Measured figures

The pulse_gen rows are from benches/blocks/pulse_gen.sp on the tree of commit e1c13b1, run from the
repository root with ngspice and the project's start-up file
(`SPICE_USERINIT_DIR=build/spiceinit PDK=ihp-sg13g2 ngspice -b FILE`, FILE a copy of the bench with
its first .include swapped for benches/corners/C.spice; at fast two copies side by side, each
figure from the run that measures it), schematic: inj into bank_inj itself (its driver inverter
XDIp/XDIn and, on injb, the switch XSW, with outp and outn both held at vdd and bank code 0) and
3 fF of wire; the supply current is pulse_gen's own (bank_inj's driver is on the bench's vdd).
The bench measures no charge a pulse (the former tail's charge has no counterpart with both tank
nodes at vdd); the rows on injb, the switch's gate, take its place. The inj and injb rows are from
the same bench on the tree of commit 16f824d (bank_inj's driver XDIp 12u with its source on the well
nw, XDIn 24u; on this bench nw rests at vdd, so injb's rise is that of the driver's PMOS from vdd,
slower than on the locked tank, where nw sits above vdd: the on-time on the tank is
benches/blocks/inj_idle.sp's, in bank_inj's header), and so are circuits/pulse_gen.sp's header's
figures; the div_rstb rows are from that run and the run on 15b7e2e (the release through two more
dstages), which read them alike to the digits given; the other pulse_gen rows here are e1c13b1's. The div2_tspc rows are from its bench on commit 04a94db (the cell
with the polarity select pol in its present sense: pol = 0 counts the rising clk edge), at each
corner, schematic. The div8 rows are from its bench on the tree of commit 15b7e2e (this div2_tspc
and pulse_gen), at each corner, schematic, with both pol states, each timed from the edge it counts
(pol = 1: clk's fall; pol = 0: its rise).

| figure | typical | slow | fast | bench |
|---|---|---|---|---|
| inj peak (into bank_inj's driver inverter) | 1.25 V | 1.18 V | 1.30 V | blocks/pulse_gen |
| pulse width at vdd/2 | 98.0 ps | 126.0 ps | 75.2 ps | blocks/pulse_gen |
| ref (port, vdd/2) to inj rise | 248.2 ps | 345.2 ps | 188.8 ps | blocks/pulse_gen |
| ref to pulse centre | 297.3 ps | 408.2 ps | 226.4 ps | blocks/pulse_gen |
| inj edges 10-90 % (rise/fall) | 39.3/33.8 ps | 51.9/45.3 ps | 30.2/28.3 ps | blocks/pulse_gen |
| injb (the switch's gate): lowest level | -0.054 V | -0.056 V | -0.043 V | blocks/pulse_gen |
| injb below vdd/2 | 120.3 ps | 156.1 ps | 92.4 ps | blocks/pulse_gen |
| injb below vdd - 0.35 V, from (after ref) | 135.3 ps, from 260.8 ps | 174.2 ps, from 363.0 ps | 105.2 ps, from 197.6 ps | blocks/pulse_gen |
| injb's centre at vdd/2 after ref | 324.9 ps | 446.0 ps | 247.2 ps | blocks/pulse_gen |
| injb edges 10-90 % (fall/rise) | 16.8/46.6 ps | 22.4/61.2 ps | 13.6/36.6 ps | blocks/pulse_gen |
| skip test (whole pulses within 2 ps and 2 %, skipped pulses under 50 mV) | passed | passed | passed | blocks/pulse_gen |
| inj on ref's falling edge (highest level) | 0.047 V | 0.041 V | 0.058 V | blocks/pulse_gen |
| ref to refd, code 16 (steady: second edge) | 1264.2 ps | 1751.5 ps | 945.2 ps | blocks/pulse_gen |
| ref to refd, code 0 / code 31 | 1204.8 / 1314.2 ps | 1670.0 / 1819.3 ps | 902.5 / 981.8 ps | blocks/pulse_gen |
| trim range around code 16 (below / above) | -59.4 / +50.0 ps | -81.5 / +67.8 ps | -42.7 / +36.6 ps | blocks/pulse_gen |
| trim step: mean (0 to 31), least, largest; monotone | 3.53, 3.23, 4.00 ps; yes | 4.82, 4.32, 5.51 ps; yes | 2.56, 2.37, 2.87 ps; yes | blocks/pulse_gen |
| refd per q stage | 33.3 ps | 46.6 ps | 24.7 ps | blocks/pulse_gen |
| div_rstb's fall (hold) / rise (release) after its ref edge, the dividers' load (15b7e2e) | 382.5 / 370.9 ps | 531.6 / 518.9 ps | 284.8 / 277.7 ps | blocks/pulse_gen |
| div_rstb's rise 10-90 % (15b7e2e) | 61.5 ps | 84.8 ps | 46.0 ps | blocks/pulse_gen |
| input charge over a rising edge / vdd: ref, inj_en, div_rst | 12.0, 13.3, 12.1 fF | 11.4, 12.1, 8.9 fF | 12.5, 13.8, 13.0 fF | blocks/pulse_gen |
| pulse_gen supply current (125 MHz, its own supply; bank_inj's driver on the bench's) | 228 uA | 209 uA | 249 uA | blocks/pulse_gen |
| div2_tspc top speed, pol = 0 / pol = 1 | 6.5 / 5.0 GHz | 4.5 / 3.5 GHz | at least 8.5 (the sweep's end) / 7.5 GHz | blocks/div2_tspc |
| 2 GHz clk rise to q rise / q fall (pol = 0) | 146.96 / 204.1 ps | 204.85 / 284.1 ps | 109.84 / 150.9 ps | blocks/div2_tspc |
| 2 GHz clk fall to q rise / q fall (pol = 1) | 148.20 / 204.7 ps | 206.28 / 286.0 ps | 108.58 / 148.6 ps | blocks/div2_tspc |
| pol_mismatch_ps (pol = 1 clk fall to q rise, less pol = 0 clk rise to q rise) | +1.24 ps | +1.43 ps | -1.26 ps | blocks/div2_tspc |
| div2_tspc supply current at 2 GHz, pol = 0 / pol = 1 | 213 / 186 uA | 198 / 173 uA | 229 / 199 uA | blocks/div2_tspc |
| div2_tspc held q (highest level in reset), pol = 0 / pol = 1 | 0.021 / 0.019 V | 0.018 / 0.017 V | 0.028 / 0.024 V | blocks/div2_tspc |
| release set-up against the counted edge, pol = 0 (clk rise) / pol = 1 (clk fall) (negative: rstb may rise that much after it and the edge still counts) | -53.6 / -49.0 ps | -72.6 / -66.1 ps | -41.9 / -36.7 ps | blocks/div2_tspc |
| q's rise after that edge at the set-up's boundary, pol = 0 / pol = 1 | 214.5 / 257.0 ps | 299.2 / 326.4 ps | 149.2 / 162.8 ps | blocks/div2_tspc |
| div2_tspc clk input capacitance at 0 V / at vdd (AC at 1 GHz, both states alike to 0.01 fF) | 8.64 / 7.54 fF | 8.33 / 7.29 fF | 8.91 / 7.78 fF | blocks/div2_tspc |
| q rise to div rise (div8, steady), pol = 1 / pol = 0 | 524.2 / 524.0 ps | 736.9 / 736.5 ps | 387.9 / 387.7 ps | blocks/div8 |
| counted clk edge to div rise (whole divider, steady), pol = 1 / pol = 0 | 675.0 / 674.3 ps | 947.5 / 945.9 ps | 498.5 / 499.9 ps | blocks/div8 |
| the same, first div edge after a release, pol = 1 / pol = 0 | 666.7 / 668.5 ps | 947.1 / 947.0 ps | 491.5 / 493.4 ps | blocks/div8 |
| div period / clk period, steady (first period after a release), pol = 1 / pol = 0 | 16.000 (16.016) / 16.000 (16.012) | 16.000 (15.999) / 16.000 (15.998) | 16.000 (16.014) / 16.000 (16.013) | blocks/div8 |
| div edges 10-90 % (rise/fall), pol = 1 | 42.2/36.9 ps | 56.8/49.8 ps | 33.0/29.6 ps | blocks/div8 |
| div8 supply current (1 GHz in), pol = 1 / pol = 0 | 108.1 / 107.8 uA | 100.1 / 100.2 uA | 117.4 / 117.5 uA | blocks/div8 |
| held in reset: q, div, copy B (highest level), pol = 1 | 0.019, 0.001, 0.019 V | 0.017, 0.004, 0.017 V | 0.024, 0.001, 0.024 V | blocks/div8 |
| div A against div B before the reset (different start states), pol = 1 / pol = 0 | 5359.8 / 5500.6 ps | 5795.8 / 5499.8 ps | 5485.7 / 5500.6 ps | blocks/div8 |
| div's first rise after the release against refd: copy A / copy B; A's next rise, pol = 1 // pol = 0 | -8.5 / -7.7; +0.0 // -5.1 / -6.6; +1.0 ps | -0.7 / -9.6; -0.7 // +0.7 / -9.5; +0.0 ps | -7.2 / -6.7; +0.1 // -6.7 / -6.5; +0.1 ps | blocks/div8 |
| div_rstb's release after ref with two dividers on it, pol = 1 / pol = 0 | 378.8 / 379.0 ps | 529.0 / 529.0 ps | 283.4 / 283.3 ps | blocks/div8 |
| the detector's slot: its counted clk edge after ref (mod 500 ps), refd at code 16, pol = 1 / pol = 0 | 555.4 / 556.9 ps | 773.0 / 774.5 ps | 415.1 / 413.7 ps | blocks/div8 |
| release margin at the slot: the locked edges may come earlier / later by, pol = 1 // pol = 0 | 235.4 / 264.6 // 239.3 / 260.7 ps | 325.2 / 174.8 // 329.1 / 170.9 ps | 174.8 / 325.2 // 176.8 / 323.2 ps | blocks/div8 |
| bbpd offset, no mismatch (signed) | +0.18 ps | -0.27 ps | +2.21 ps | pd, outside signoff on the tree of 03e8b3f (below) |
| bbpd offset, 30 seeds of mos_tt_mismatch (signed) | mean -0.03, sigma 0.53, worst -1.28 ps (magnitudes 0.08 to 1.28 ps) | | | pd, the sign-off run of 6c4054e (its 30 samples' offset_signed_ps) |
| bbpd offset (search to 0.01 ps), resolution | +0.77 ps (with the SR latch preset; -1.27 ps without), 0.007 ps | | | blocks/bbpd |
| bbpd clk to bb (d 20 ps early) / to bbb (d 20 ps late) | 147.5 / 90.0 ps | | | blocks/bbpd |

In the div8 bench the copy B's reset comes through two bench inverters (about 40 ps later than A's), so
that div_rstb carries one divider, as in the loop; its first div edge after the release lands within
0.8 / 1.5 ps of A's at typical (pol = 1 / pol = 0), 0.5 / 0.2 ps at fast and 8.9 / 10.2 ps from it at
slow: the first div edge after a release depends by some ps on how long before the counted edge the
release came, and A's comes up to 8.3 ps before the steady edges (typical, pol = 1; 1.1 ps after them
at slow, pol = 0), so the detector's first decision after a release sees div that much early. The
steady edges of A and B agree.

## The divider's reset

The logic asks for a reset with div_rst (active high) 0.1 to 0.5 ns after a rising ref edge; pulse_gen
takes it at r's fall 4 ns later and passes it on after the next rising edge, so div_rstb changes at a
fixed delay after a rising reference edge. While it is low the divider holds (q, q1, q2, q3) = 0000 and
div low. The divider counts down one a counted clk_out edge (rising with pol = 0, falling with
pol = 1: div2_tspc's select) and div rises at the wrap from
0000 to 1111, so the first counted edge after the release makes div's first rising edge, one whole
divider delay later, and the following ones come 16 clk periods apart.

For div's edges to meet refd, that first counted edge must be the one whose div edge lands on refd in
lock: the detector's slot, at ref + refd - D_div (mod 500 ps; D_div the whole divider's steady delay
from its counted edge), 555.4 / 773.0 / 415.1 ps after ref at typical / slow / fast with pol = 1 (556.9
/ 774.5 / 413.7 with pol = 0) in the div8 bench on 15b7e2e, refd at code 16 (1230.4 / 1720.5 / 913.7
ps: pulse_gen's bench on 15b7e2e). The release sits before it: the first counted edge is the first
counted clk edge after the release point (div_rstb at vdd/2 less the magnitude of div2_tspc's negative
set-up, measured against each state's counted edge: Measured figures), which the div8 bench finds by
moving the clk stand-in later until the first counted edge changes. The margins at the slot (how far
the locked edges may move earlier or later and the slot edge is still the first counted):

| corner | pol = 1: earlier / later | pol = 0: earlier / later |
|---|---|---|
| typical | 235.4 / 264.6 ps | 239.3 / 260.7 ps |
| slow | 325.2 / 174.8 ps | 329.1 / 170.9 ps |
| fast | 174.8 / 325.2 ps | 176.8 / 323.2 ps |

The least is 170.9 ps (slow, pol = 0, later). The slot and the release are both gate delays after
ref and scale alike over the corners (the slot 1.39 / 0.75 of its typical delay at slow / fast,
the release's two dstages 1.39 / 0.74 of theirs), and the dstages' fan-out places the release so
that the slow corner's late side and the fast corner's early side balance (circuits/pulse_gen.sp's
header; notes/div8-release-centred.md; the release before them left 8.8 / 4.9 ps on the late side at
slow: notes/div8-release-margin-slow.md). The margins are the three corners' alone: no other supply
or temperature, no mismatch. The model's alignment (onilck/model.py, align_divider) takes the nearest
slot, 250 ps either way.

The lock is not exactly at the slot: the trim moves refd (3.53 / 4.82 / 2.55 ps a code about code 16)
and the slot with it, and the locked div edge sits off refd by what is left of the loop's offsets. The
loop bench prints div_refd_ps, the locked div edge less the refd edge that samples it, the mean over
the last 16 reference cycles (positive when div comes later; onilck/loopdeck.py, div_refd). The
margin in lock is a figure of these docs, not of the bench (the loop bench bisects no release, and
the release point rests on div2_tspc's set-up, another bench's figure): the div8 bench's margins at
the corner and pol state with the slot moved by the trim's code (refd's steps in pulse_gen's bench)
and by div_refd_ps. From the loop bench in the sign-off run of commit 6c4054e (the extracted bank,
bank_inj's switch off between pulses; refd's code steps from pulse_gen's bench on 16f824d):

| corner | the calibration's trim, pol | refd at that code less at code 16 | div_refd_ps (peak to peak over the 16 cycles) | margin in lock: earlier / later |
|---|---|---|---|---|
| typical | 16, pol = 1 | 0 | -6.36 ps (1.47) | 229.0 / 271.0 ps |
| slow | 17, pol = 1 | +4.64 ps | -8.18 ps (1.18) | 321.7 / 178.3 ps |
| fast | 12, pol = 1 | -10.16 ps | -3.43 ps (0.91) | 161.2 / 338.8 ps |

Before the switch's change, `signoff sim signoff/onilck.toml loop --corner C` at typical on the tree
of commit 15b7e2e and at slow on 1c2f8c3 read div_refd_ps -3.06 ps (trim 16) and -4.73 ps (trim 17),
margins 232.3 / 267.7 and 325.1 / 174.9 ps.

In every one of these runs the divider's release took the slot (div within 9 ps of refd, not a tank period off).
With the release as it was before its two dstages, the same slow loop bench (on the diagnostic
commit f33f33d) read div_refd_ps = -499.3 ps: the divider took the counted edge before the slot, and
that run gave the slow rows of the sign-off run of 01044ee to their printed digits
(notes/div8-release-centred.md).
The loop deck releases the divider at its start, with the tank 100 ps from its lock point
(docs/loop.md); the margins in lock are wider than that on either side. These margins combine
figures of three runs (the loop's, div8's and pulse_gen's block benches, whose clk stand-in is not
clk_out): an estimate, not a run of the release in the loop.

The figures of earlier designs in this section's place (the current injection's lock positions, the
div8 bench with a9031bd's and e555f08's pulse_gen, the cells before the reset devices) are in
notes/div8-header-figures.md.

## The detector-zero trim

refd at code 16 is 1264.2 ps at typical; the step is 3.53 ps on average (3.23 to 4.00) at typical, 4.82
(4.32 to 5.51) slow and 2.56 (2.37 to 2.87) fast, monotone over the 32 codes at each corner; the range
around code 16 is -59.4 / +50.0 ps (typical), -81.5 / +67.8 (slow), -42.7 / +36.6 (fast) (the block
bench on e1c13b1, above). Over the corners the step moves about as a gate delay does: the driver's
and switches' resistance and the receiver's threshold on tt's slow edge weigh as much as the rppd. A
larger rppd against a stronger driver would weigh the passive part more; not tried.
No run in the tree gives the model bench's detector zero at code 16, or the trim that the
calibration sets, for the present design (the switch, the present refd chain, div2_tspc's select).
On the tree of commit 1669aa7 (the devices of e555f08: the 112u tail, the chain without q7 and q8,
Xcn 2.33u square; bank_inj extracted) the model bench's zero at code 16 (from the block delays,
onilck/params.py) was -1.7 / +22.1 / -13.1 ps at typical / slow / fast, and the logic's calibration
around the model set trim 15 / 20 / 11 (`signoff sim signoff/onilck.toml model --corner C` at slow
and fast and the loop bench at typical; model), inside that chain's range at every corner. On
a9031bd's pulse_gen (no Xcn) and the schematic bank it was +0.3 / +21.1 / -13.5 ps
(notes/timing-refd-retune.md has how the chain's code 16 was set then;
notes/loop-drawn-bank-pulse-width.md why the drawn bank needed Xcn;
notes/loop-switch-detector-slot.md how q7, q8 and Xcn moved refd for the switch).
The sweep reads refd's first edge after the operating point, which came 0.8 ps (typical, the bench
on a9031bd) before the steady edges at every code alike; the steps and the monotonicity are from it,
the delays at codes 0, 16 and 31 from second edges.

## What a loop deck must preset

- The trim code: z4..z0 = 1 0 0 0 0 (code 16) from the logic or levels.
- pulse_gen's latches (storage node n of each plat; their operating point is otherwise either state):
  inj_en long high: v(xtop.xpg.xla.n) = vdd (lb follows, transparent while r is low at t = 0);
  inj_en long low: v(xtop.xpg.xla.n) = 0 (onilck/loopdeck.py presets this, so that the first
  reference edge gives no pulse);
  div_rst long low (div_rstb high, divider running): v(xtop.xpg.xra.n) = 0, v(xtop.xpg.xrc.n) = 0;
  div_rst long high (div_rstb low, divider held from the start): both at vdd.
- The divider in its reset state (div_rstb low at t = 0): v(xtop.xd2.x) = vdd, v(xtop.xd2.a) = vdd,
  v(xtop.xd8.s1) = v(xtop.xd8.s2) = v(xtop.xd8.s3) = vdd (q2, q1..q3 and div then settle low). The
  logic then drops div_rst 0.1 to 0.5 ns after a rising ref edge and the divider is released one cycle
  later at the delay above; the loop no longer needs to move the reference by whole tank periods.

## Setting refd for the loop (how the chain's length was found)

The detector's zero sits at d and clk crossing vdd/2 together at its ports. In lock the wanted refd
delay is the delay from ref to div's locked edge modulo the 500 ps tank period: the pulse generator's
delay to the pulse centre, the tank's lock point after the pulse, the buffer's delay and the whole
divider's. All but the lock point are CMOS gate delays, which scale alike over corners, so refd is a
chain of gate delays of about the same total, now with an RC trim inside it. With the current
injection div2_tspc counted the falling clock edge (half a period), without which no single chain
length fitted the three corners; with the switch the tank locks near its rising differential zero
crossing, about a quarter period from the current injection's lock, and pol = 0 counts the rising
edge (div2_tspc under The cells).
The history (a 6-stage first cut whose zero moved by about 300 ps, a 28-stage chain too slow to
simulate) is in notes/timing-refd-corners.md.

## benches/pd.sp (signoff's detector deck) and running it outside signoff

The deck has a title line and no includes: signoff supplies models, temperature, seed and the cell. It
builds the loop's drivers (div8's and refd's output stages from PWL sources), brackets the d edge's
flip point against clk from tdl = 0 outward (4.6875 ps, then x4 up to 150 ps, on one side only) and
bisects it, one reset transient per trial, until the bracket of the port-measured d-to-clk difference
is under 0.25 ps, and prints `offset_ps` (and `offset_signed_ps`). A run keeps its mismatch across
alterparam and reset, so one run is one sample. Outside signoff, from the project root:

```
bash tools/spiceinit.sh
mkdir -p build/pd
printf '* pd outside signoff\n.include benches/corners/typical.spice\n.include circuits/bbpd.sp\n.include benches/pd.sp\n' > build/pd/hand.sp
SPICE_USERINIT_DIR=build/spiceinit PDK=ihp-sg13g2 ngspice -b build/pd/hand.sp | grep offset
```

For a mismatch sample, use a copy of the corner file with `mos_tt_mismatch` in place of `mos_tt` and
add `.option seed=N` to the wrapper. The 30 samples above are signoff's own (its fixed seeds, the
sign-off run of 6c4054e), not this command's.

## Not done
- The pd deck without mismatch (outside signoff, the commands above with each corner's file, on the
  tree of commit 03e8b3f) reads +0.18265 / -0.26545 / +2.20525 ps at typical / slow / fast (the
  former +3.10 ps at fast was an older bbpd's run); the row pd_offset is read at typical only, over
  its 30 mismatch samples (signoff/onilck.toml), so slow and fast are not signed with mismatch.
- The loop bench run named above under the trim (1669aa7, typical, the drawn bank) was on
  e555f08's devices (the 112u tail). The pulse_gen rows of Measured figures other than div_rstb's
  are e1c13b1's (before refd came about 33 ps earlier and before the kick's path; pulse_gen's header
  has the figures of the present cell).
- The latches' clock gates load r and rb, which made the RC-only pulse 5.4 ps narrower
  (notes/timing-pulse-latch-load.md); the present width (above) includes that load. Path B's split
  between RC and gate delay was set for the former tail's charge a pulse over the corners on the
  drawn bank (notes/loop-drawn-bank-pulse-width.md); for the switch Xcd was resized to keep the
  width near 97 ps, and a pass gate in the rppd's place was run and taken back
  (circuits/pulse_gen.sp's header).
- The trim's step moves with the corner about as a gate delay does (3.53 / 4.82 / 2.56 ps); whether
  the present range (42.7 ps below code 16 at fast, the least) holds the present design's detector
  zero is not shown by any run in the tree (the model bench's zero of -13.1 ps at fast is
  1669aa7's, with the tail).
- The loop deck gained 38 MOS devices with the latches and resets (pulse_gen 90 -> 123, then 127
  with path B's two inverters, now 135 with q7 and q8; div2_tspc 15 -> 17, now 27 with the
  polarity select; div8 64 -> 67; the present counts from the netlists in circuits/): the five
  static latches are 30 of them. refd's idle fan-out gates (30 MOS) could become cap_cmim loads to win
  them back; not tried (it changes the chain's corner behaviour).
- Supply current at slow and fast is measured for pulse_gen, div2_tspc and div8 only.
