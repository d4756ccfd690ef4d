# Timing blocks: pulse_gen, div2_tspc, div8, bbpd

All four are schematics of sg13_lv devices at vdd (1.2 V nominal), CMOS levels, with junction areas from
the kit's formula and estimated wire loads (cap_cmim (sized to the estimate)). Figures below come from the block benches in
benches/blocks/ and from benches/pd.sp, run by hand at the corners of benches/corners/. Nothing here is
from an extracted layout.

## Ports and what connects where

| cell | ports | inputs (capacitance, AC at 1 GHz, input at 0 V / at vdd) | drives |
|---|---|---|---|
| pulse_gen | ref inj_en inj refd vdd vss | ref 9.1 / 7.9 fF, inj_en 16.2 / 18.9 fF | inj: bank_inj's injection tail XJt (160u/0.13u, about 475 fF scaled from the 64u tail's measured 190 fF) + 3 fF wire; refd: bbpd clk (about 32 fF) |
| div2_tspc | clk q qb vdd vss | clk 8.6 / 7.5 fF | q: div8 clk (4.5 / 4.0 fF); qb: spare |
| div8 | clk div vdd vss | clk 4.5 / 4.0 fF | div: bbpd d (18.0 / 15.8 fF) and the logic's input (about 5 fF) |
| bbpd | clk d bb bbb vdd vss | d 18.0 / 15.8 fF, clk 20.2 / 31.7 fF | bb, bbb: the logic (1u NAND outputs) |

- pulse_gen: inj = ref AND NOT(ref delayed) AND inj_en, one pulse per rising ref edge. inj_en is a
  static CMOS level from the logic (high: inject). The AND is the output stage itself, a NOR2 of two
  full-swing steps, xa = NOT(ref AND inj_en) and xb = ref delayed by an rppd-cap_cmim RC, each through
  its own inverter chain: the pulse's two edges come from steps, so no stage has to pass a 100 ps pulse
  into a large load (the first cut, a NAND3 and three drivers, gave a runt at the slow corner).
- refd is ref delayed through a chain of 18 inverter stages (a count, not a parameter): q1..q4 and
  u1..u3 (1u/2u with a 0.5u/1u fan-out gate, about 33 ps each at typical), p1..p9 (1u/2u with a
  3.8u/7.6u fan-out gate, about 75 ps each), and two output stages. It replicates, in gate delays,
  the path from ref to div's locked edge. Total ref to refd: 1100.4 / 1523.5 / 825.7 ps.
- div2_tspc toggles on the falling clk edge (a clock inverter ahead of the TSPC flip-flop): that
  puts div's edge half a tank period from where the rising edge would, which lets one refd chain length
  meet div's locked edge at all three corners (below).
- div2_tspc has no reset: its state at power-up is arbitrary, and so is div8's (any of the 16 phases of
  div against the 2 GHz clock). It is dynamic and needs a running clock.
- div8 is a ripple of three toggle flip-flops (transmission-gate master-slave, QB fed back to D): the
  lowest clock load and power, no logic between stages; its delay is a CMOS gate delay that refd's
  replica chain tracks in kind.
- bbpd: bb = 1 when d was already high at clk's rising edge (d early); bb and bbb hold while clk is low.
  In lock it is clocked by refd and samples div.

## Measured figures

| figure | typical | slow | fast | bench |
|---|---|---|---|---|
| inj peak (into the 160u tail) | 1.22 V | 1.14 V | 1.28 V | blocks/pulse_gen |
| pulse width at vdd/2 | 96.4 ps | 117.1 ps | 77.7 ps | blocks/pulse_gen |
| ref (port, vdd/2) to inj rise | 257.2 ps | 351.5 ps | 197.6 ps | blocks/pulse_gen |
| ref to pulse centre | 305.4 ps | 410.1 ps | 236.4 ps | blocks/pulse_gen |
| inj edges 10-90 % (rise/fall) | 36.0/35.5 ps | 47.0/47.7 ps | 28.2/29.5 ps | blocks/pulse_gen |
| charge a pulse through the tail | 2.96 pC | 2.27 pC | 3.40 pC | blocks/pulse_gen |
| ref to refd | 1100.4 ps | 1523.5 ps | 825.7 ps | blocks/pulse_gen |
| refd per q stage | 33.4 ps | 46.6 ps | 24.7 ps | blocks/pulse_gen |
| div2_tspc top speed | 5.5 GHz | 4.0 GHz | not run | blocks/div2_tspc |
| 2 GHz clk fall to q rise | 97.8 ps | 135.5 ps | 73.6 ps | blocks/div2_tspc, blocks/div8 |
| 2 GHz clk fall to q fall | 157.6 ps | 218.2 ps | not run | blocks/div2_tspc |
| q rise to div rise (div8) | 514.8 ps | 722.8 ps | 381.1 ps | blocks/div8 |
| 2 GHz clk fall to div rise (whole divider) | 612.6 ps | 858.2 ps | 454.7 ps | blocks/div8 |
| div period / clk period | 16.000 | 16.000 | 16.000 | blocks/div8 |
| div edges 10-90 % (rise/fall) | 41.1/36.8 ps | 55.2/50.0 ps | 32.5/29.5 ps | blocks/div8 |
| bbpd offset, no mismatch (signed) | +0.18 ps | -0.26 ps | +3.10 ps | pd |
| bbpd offset, 30 seeds of mos_tt_mismatch | mean +0.18, sigma 0.41, worst +1.14 ps | | | pd |
| bbpd resolution | <= 0.008 ps (full decisions at the 0.0076 ps bracket) | | | blocks/bbpd |
| bbpd clk to bb (d 20 ps early) / to bbb (d 20 ps late) | 110.9 / 60.1 ps | | | blocks/bbpd |

Supply current at typical, each block on its own supply source: pulse_gen 523 uA (125 MHz reference,
into the injection tail's gate; 475 uA slow, 580 uA fast),
div8 108 uA (1 GHz in), bbpd 32 uA (one decision per 8 ns cycle), div2_tspc 141 uA (2 GHz in, with its clock inverter).

The offset that blocks/bbpd.sp finds with its finer search (to 0.01 ps of source delay) is -0.34 ps
against pd.sp's +0.18 ps: the two decks run different transient lengths, and the flip point moves by
about 0.5 ps with the time-step sequence. Read sub-ps offsets with that in mind.

## Setting refd for the loop

The detector's zero sits at d and clk crossing vdd/2 together at its ports. In lock the wanted refd
delay is the delay from ref to div's locked edge modulo the 500 ps tank period: the pulse generator's
delay to the pulse centre (305.4 ps at typical), the tank's lock point after the pulse, the buffer's
delay (about 226 ps at 0.4 V) and the whole divider's (612.6 ps from the falling clock edge). All but
the lock point are CMOS gate delays, which scale alike over corners (slow/typical about 1.39, fast
about 0.74), so refd is a chain of gate delays of about the same total.

The first cut (6 stages, 311 ps at typical) replicated the pulse generator alone. In the loop runs by
hand (benches/loop.py, 30 cycles) the locked div edge came 2.8 ps after refd at typical but 203.4 ps
before it at slow and 216.6 ps before it at fast: the buffer's and divider's change over corners
landed whole on the detector's zero, so at slow and fast bb held one value and the drift tracker would
walk the tank out of lock over a long run.

The chain is now 18 stages (1100.4 ps at typical), set from two loop runs at all three corners with
div2_tspc toggling on the falling clock edge: without that half-period shift no single chain length
fits all three corners (the typical corner wants a whole number of periods where the slow and fast
corners want about 800 ps more). In the sign-off run of commit 8a0f6f1 the locked div edge came
+25.8 ps (typical), +10.8 ps (slow) and -34.7 ps (fast) after refd at the end of the 26 cycles. That
residual is what a fixed chain cannot follow (the fast corner's path is about 60 ps shorter against
the others than gate scaling gives); the drift tracker settles the injection phase offset to it, which
adds a sawtooth to the spur. A few-ps zero over corners needs a detector whose two inputs share their
path, or a trimmed delay; neither is built (signoff/pending, key refd). The bbpd's own offset over
corners (-0.26 to +3.10 ps without mismatch) comes on top.

## benches/pd.sp (signoff's detector deck) and running it by hand

The deck has a title line and no includes: signoff supplies models, temperature, seed and the cell. It
builds the loop's drivers (div8's and refd's output stages from PWL sources), bisects the d edge against
clk with one reset transient per trial until the bracket of the port-measured d-to-clk difference is
under 0.25 ps, and prints `offset_ps` (and `offset_signed_ps`). A run keeps its mismatch across
alterparam and reset, so one run is one sample. By hand, from the project root:

```
bash tools/spiceinit.sh
mkdir -p build/pd
printf '* pd by hand\n.include benches/corners/typical.spice\n.include circuits/bbpd.sp\n.include benches/pd.sp\n' > build/pd/hand.sp
SPICE_USERINIT_DIR=build/spiceinit PDK=ihp-sg13g2 ngspice -b build/pd/hand.sp | grep offset
```

For a mismatch sample, use a copy of the corner file with `mos_tt_mismatch` in place of `mos_tt` and
add `.option seed=N` to the wrapper. That was run for seeds 1 to 30 (the figures above).

## Not done

- div2_tspc's top speed at the fast corner was not run (typical and slow were).
- The pulse's delay from ref (257 ps typical to its rise) is not small: the 100 ps input edge, the
  NAND2 and the two inverters before the NOR take most of it.
- bbpd's offset at the fast corner without mismatch is +3.10 ps, above the 3 ps limit if the row is
  read at every corner; at typical all 30 samples are within 1.2 ps.
- Supply current at slow and fast is measured for pulse_gen only.
