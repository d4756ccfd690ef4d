# Timing blocks: pulse_gen, div2_tspc, div8, bbpd

All four are schematics of sg13_lv devices at vdd (1.2 V nominal), CMOS levels, with junction areas from
the kit's formula and estimated wire loads (cap_cmim (sized to the estimate)). Figures below come from the block benches in
benches/blocks/ and from benches/pd.sp, run by hand at the corners of benches/corners/. Nothing here is
from an extracted layout.

## Ports and what connects where

| cell | ports | inputs (capacitance, AC at 1 GHz, input at 0 V / at vdd) | drives |
|---|---|---|---|
| pulse_gen | ref inj_en inj refd vdd vss | ref 9.1 / 7.9 fF, inj_en 7.4 / 9.4 fF | inj: bank_inj's injection tail XJt (64u/0.13u, about 190 fF charge-equivalent) + 3 fF wire; refd: bbpd clk (about 32 fF) |
| div2_tspc | clk q qb vdd vss | clk 9.6 / 12.5 fF | q: div8 clk (4.5 / 4.0 fF); qb: spare |
| div8 | clk div vdd vss | clk 4.5 / 4.0 fF | div: bbpd d (18.0 / 15.8 fF) and the logic's input (about 5 fF) |
| bbpd | clk d bb bbb vdd vss | d 18.0 / 15.8 fF, clk 20.2 / 31.7 fF | bb, bbb: the logic (1u NAND outputs) |

- pulse_gen: inj = ref AND NOT(ref delayed) AND inj_en, one pulse per rising ref edge. inj_en is a
  static CMOS level from the logic (high: inject).
- refd is ref delayed through a chain of 6 inverter stages (a count, not a parameter). The stages q1..q4
  are alike (1u/2u with a 0.5u/1u fan-out gate); add or remove them in pairs to keep refd in phase with
  ref. Per stage: 35.3 ps typical, 49.2 ps slow, 26.2 ps fast. Total ref to refd: 296.2 / 407.7 / 223.8 ps.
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
| inj peak (into the 64u tail) | 1.18 V | 0.53 V (runt, below vdd/2) | 1.27 V | blocks/pulse_gen |
| pulse width at vdd/2 | 81.3 ps | none | 66.7 ps | blocks/pulse_gen |
| ref (port, vdd/2) to inj rise | 239.8 ps | none | 181.7 ps | blocks/pulse_gen |
| ref to pulse centre | 280.4 ps | none | 215.1 ps | blocks/pulse_gen |
| inj edges 10-90 % (rise/fall) | 47.5/29.9 ps | none | 32.9/23.1 ps | blocks/pulse_gen |
| ref to refd | 296.2 ps | 407.7 ps | 223.8 ps | blocks/pulse_gen |
| refd per stage | 35.3 ps | 49.2 ps | 26.2 ps | blocks/pulse_gen |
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

Supply current at typical, each block on its own supply source: pulse_gen 81 uA (125 MHz reference,
into the injection tail's gate; 58 uA slow, 91 uA fast),
div8 108 uA (1 GHz in), bbpd 32 uA (one decision per 8 ns cycle), div2_tspc 96 uA (2 GHz in).

The offset that blocks/bbpd.sp finds with its finer search (to 0.01 ps of source delay) is -0.34 ps
against pd.sp's +0.18 ps: the two decks run different transient lengths, and the flip point moves by
about 0.5 ps with the time-step sequence. Read sub-ps offsets with that in mind.

## Setting refd for the loop

The detector's zero sits at d and clk crossing vdd/2 together at its ports. In lock the wanted refd delay
is (pulse centre delay + buffer delay + divider delay) modulo 500 ps, taken from the tank-side edge: the
divider's part is 587.7 ps at typical from the 2 GHz CMOS clock to div; the pulse centre is 280.4 ps
after ref (typical). Each pair of stages moves refd by about 71 ps at typical. The bbpd's own offset over
corners (-0.26 to +3.10 ps) and the divider's and chain's different corner slopes add to the residual.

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
- The pulse's delay from ref (240 ps typical) is not small: the 100 ps input edge and the NAND3 plus
  three driver inverters take most of it.
- bbpd's offset at the fast corner without mismatch is +3.10 ps, above the 3 ps limit if the row is
  read at every corner; at typical all 30 samples are within 1.2 ps.
- Supply current at slow and fast is measured for pulse_gen only.
- Not met: pulse_gen into bank_inj's 64u injection tail (benches/blocks/pulse_gen.sp): at the slow
  corner inj is a runt that peaks at 0.53 V, below vdd/2, so no pulse reaches the tail at full
  strength; at typical the pulse narrows to 81 ps (from about 108 ps with the earlier 40 fF load) with
  a 47 ps rise. The output stage (24u/48u) is strong enough in benches/blocks/inj_pull.sp, where a PWL
  through 125 ohm drives it; here it is driven by the cell's own NAND3 (PMOS 2u) and pre-drivers (3u/6u,
  9u/18u), which is the difference between the two benches; the cause was not analysed further and
  nothing is fixed yet.
