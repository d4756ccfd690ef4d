# Timing blocks: pulse_gen, div2_tspc, div8, bbpd

All four are schematics of sg13_lv devices at vdd (1.2 V nominal), CMOS levels, with junction areas from
the kit's formula and estimated wire loads (cap_cmim (sized to the estimate)). Figures below come from the block benches in
benches/blocks/ and from benches/pd.sp, run by hand at the corners of benches/corners/. Nothing here is
from an extracted layout.

## Ports and what connects where

| cell | ports | inputs (capacitance, AC at 1 GHz, input at 0 V / at vdd) | drives |
|---|---|---|---|
| pulse_gen | ref inj_en inj refd vdd vss | ref 9.1 / 7.9 fF, inj_en 16.2 / 18.9 fF | inj: bank_inj's injection tail XJt (160u/0.13u, about 475 fF scaled from the 64u tail's measured 190 fF) + 3 fF wire; refd: bbpd clk (about 32 fF) |
| div2_tspc | clk q qb vdd vss | clk 9.6 / 12.5 fF | q: div8 clk (4.5 / 4.0 fF); qb: spare |
| div8 | clk div vdd vss | clk 4.5 / 4.0 fF | div: bbpd d (18.0 / 15.8 fF) and the logic's input (about 5 fF) |
| bbpd | clk d bb bbb vdd vss | d 18.0 / 15.8 fF, clk 20.2 / 31.7 fF | bb, bbb: the logic (1u NAND outputs) |

- pulse_gen: inj = ref AND NOT(ref delayed) AND inj_en, one pulse per rising ref edge. inj_en is a
  static CMOS level from the logic (high: inject). The AND is the output stage itself, a NOR2 of two
  full-swing steps, xa = NOT(ref AND inj_en) and xb = ref delayed by an rppd-cap_cmim RC, each through
  its own inverter chain: the pulse's two edges come from steps, so no stage has to pass a 100 ps pulse
  into a large load (the first cut, a NAND3 and three drivers, gave a runt at the slow corner).
- refd is ref delayed through a chain of 6 inverter stages (a count, not a parameter). The stages q1..q4
  are alike (1u/2u with a 0.5u/1u fan-out gate); add or remove them in pairs to keep refd in phase with
  ref. Per stage: 35.3 ps typical, 49.1 ps slow, 26.1 ps fast. Total ref to refd: 311.0 / 431.2 / 235.0 ps.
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
| ref to refd | 311.0 ps | 431.2 ps | 235.0 ps | blocks/pulse_gen |
| refd per stage | 35.3 ps | 49.1 ps | 26.1 ps | blocks/pulse_gen |
| div2_tspc top speed | 7.5 GHz | 5.5 GHz | not run | blocks/div2_tspc |
| 2 GHz clk rise to q rise | 73.0 ps | 101.1 ps | 55.7 ps | blocks/div2_tspc, blocks/div8 |
| 2 GHz clk rise to q fall | 131.3 ps | 182.0 ps | not run | blocks/div2_tspc |
| q rise to div rise (div8) | 514.8 ps | 723.0 ps | 380.9 ps | blocks/div8 |
| 2 GHz clk rise to div rise (whole divider) | 587.7 ps | 824.0 ps | 436.7 ps | blocks/div8 |
| div period / clk period | 16.000 | 16.000 | 16.000 | blocks/div8 |
| div edges 10-90 % (rise/fall) | 41.1/36.8 ps | 55.2/50.0 ps | 32.5/29.5 ps | blocks/div8 |
| bbpd offset, no mismatch (signed) | +0.18 ps | -0.26 ps | +3.10 ps | pd |
| bbpd offset, 30 seeds of mos_tt_mismatch | mean +0.18, sigma 0.41, worst +1.14 ps | | | pd |
| bbpd resolution | <= 0.008 ps (full decisions at the 0.0076 ps bracket) | | | blocks/bbpd |
| bbpd clk to bb (d 20 ps early) / to bbb (d 20 ps late) | 110.9 / 60.1 ps | | | blocks/bbpd |

Supply current at typical, each block on its own supply source: pulse_gen 481 uA (125 MHz reference,
into the injection tail's gate; 437 uA slow, 534 uA fast),
div8 108 uA (1 GHz in), bbpd 32 uA (one decision per 8 ns cycle), div2_tspc 96 uA (2 GHz in).

The offset that blocks/bbpd.sp finds with its finer search (to 0.01 ps of source delay) is -0.34 ps
against pd.sp's +0.18 ps: the two decks run different transient lengths, and the flip point moves by
about 0.5 ps with the time-step sequence. Read sub-ps offsets with that in mind.

## Setting refd for the loop

The detector's zero sits at d and clk crossing vdd/2 together at its ports. In lock the wanted refd delay
is (pulse centre delay + buffer delay + divider delay) modulo 500 ps, taken from the tank-side edge: the
divider's part is 587.7 ps at typical from the 2 GHz CMOS clock to div; the pulse centre is 305.4 ps
after ref (typical). Each pair of stages moves refd by about 71 ps at typical. The bbpd's own offset over
corners (-0.26 to +3.10 ps) and the divider's and chain's different corner slopes add to the residual.

In the loop runs by hand (benches/loop.py, 30 cycles) the locked div edge came 2.8 ps after refd at
typical, but 203.4 ps before it at slow and 216.6 ps before it at fast. The refd chain replicates
only the pulse generator's part of the path; the buffer and the divider (about 814 ps at typical,
1137 ps at slow, 599 ps at fast) have no replica, so their change over corners (+323 / -215 ps) lands
whole on the detector's zero. At slow and fast bb then holds one value and the drift tracker walks the
code at its slowest rate (one DAC LSB every 64 cycles); within a 30-cycle run that moves the mean code
by under half an LSB, but a long run would walk the tank out of lock. Not fixed: a few-ps zero over
corners needs a detector whose two inputs share their path (or a replica of the whole path), which
is a design change of the detector's inputs still to be made (signoff/pending, key refd).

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
