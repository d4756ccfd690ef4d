# The LC tank and its tuning

Cells: `coil`, `osc_core`, `bank_inj`, `varactor`, `dac_r2r`, `bias_beta`; level `circuits/osc.sp`
(`.subckt osc outp outn bank5 bank4 bank3 bank2 bank1 bank0 inj vtune vbn vdd vss`: coil with its
centre tap at vdd, osc_core, bank_inj, varactor). bank_inj is drawn (layout/bank_inj.py): its
schematic carries no wire loads, XCf is 19.95u square, and every bench under signoff simulates its
extracted netlist (capacitance only, fingers merged). Its injection is a PMOS switch XSW
(40u/0.13u, ng=20) across the tank, outp to outn, its n-well nw held near the higher tank node by
XWp and XWn and a 2.4 pF reservoir XCr (at vdd at rest through XRw), its gate injb pulled low for the pulse by the driver
inverter XDIp 12u / XDIn 24u from pulse_gen's inj and held at nw between pulses, XDIp's source and
well being on nw (circuits/bank_inj.sp's header). The figures table's rows are schematic simulations
(junction areas from the kit's formula, estimated wire loads), not an extracted layout, of the
cells before the drawn bank, before bank_inj got its switches' gate drivers and before the switch
(bank_inj with its estimated wire loads, XCf 21u, its injection an NMOS pair over a 144u pulsed
tail; each run named), except the rows that name a run with the switch. Which of them were rerun
with the switch, and which were not: "With the switch" below; the former injection's own figures
are under "Before the switch". The drawn bank's own figures (its step error, bank_gate.sp with the
switch) are in circuits/bank_inj.sp's header, its figures on the cell with the pair (the tank
transient, the tuning bench at typical) in notes/bank-inj-header-figures.md; the model's with the
switch in docs/model.md, "The fold" (with the pair: "On the drawn bank").

## Interface
- Tank nodes outp/outn: common mode vdd (centre tap), single-ended swing 0.41 V peak at 2.000 GHz,
  typical (0.35 V at the slow corner, bank 35, DAC 75, 1.944 GHz), on the cells before the switch
  (as the table). The swing grows with f (Rp goes as f^2): 0.67 V peak at bank 0, DAC 127 at the
  slow corner and 0.82 V at the fast corner (the same cells), where the tank's peaks reach 1.8 to
  2.1 V: device voltage stress there is not checked. With the switch at 40u: 0.453 V single-ended
  peak at bank 35, DAC 98 (2.04609 GHz, typical, the tuning decks' loads; benches/blocks/bank_gate.sp
  on the tree of commit e1c13b1, schematic: bank_inj's header); the swing at bank 0, DAC 127 was not
  rerun. The loop bench prints the tank's device stress at the codes it runs (oxide_max_v, the
  largest voltage across a thin-oxide device of the tank, and junction_fwd_v, the largest forward
  bias of the switch's and the bank switches' junctions: docs/loop.md); the switch's runs read 1.56 /
  1.48 / 1.64 V at typical / slow / fast (a bank switch's plate to its gate) and the switch's
  junctions at most 0.07 V forward at slow and fast (notes/switch-injection-trial.md, with the runs:
  typical with the switch at 42u on the tree of commit 3e1af40, slow and fast at 40u on e1c13b1).
- Loads on outp and outn: in the tuning decks (onilck/tank.py, benches/tuning.py) the real CML-to-CMOS
  buffer (buf_cml2cmos) driving 0.5 pF of cap_cmim and the divide-by-2's clock input (div2_tspc);
  benches/blocks/tank.sp and benches/blocks/inj_pull.sp still use a cap_cmim of 25 fF each
  (w = l = 4.08u) to vss as the buffer's stand-in. The divider is driven by the buffer, not by the tank.
- bank5..bank0: CMOS levels, bit 1 adds capacitance (code 63 lowest f). Static gate load.
- d6..d0: CMOS levels into the DAC's input inverters (PMOS 1u / NMOS 0.5u gates).
- vtune: DAC output, about vdd*code/128, output resistance about 10 kohm with a 3.0 pF filter
  capacitor to vss inside dac_r2r (time constant about 30 ns, 33 ns with the varactor), which
  averages the drift tracker's sigma-delta dither of the LSB; code 0 is the largest capacitance
  (lowest f). Full-scale step settles to 0.5 LSB in 181 ns.
- inj: the gate of bank_inj's driver inverter XDIp/XDIn (12u / 24u, L 0.13u: 36u of gate), whose
  output injb drives the switch XSW's gate (40u of PMOS gate and its overlaps to outp and outn) and
  injb's wiring (3.847 fF to outp and 3.853 fF to outn in the merged extraction of the cell with
  XDIp on nw: bank_inj's header). inj's capacitance was not measured (pulse_gen's bench measures
  the input charge of ref, inj_en and div_rst, not of inj). pulse_gen's NOR output stage (two series
  60u PMOS, two parallel 16u NMOS) drives it: inj 96.6 / 123.8 / 74.0 ps wide at vdd/2 at typical /
  slow / fast, edges 36.1/34.8 ps at typical; injb below vdd/2 for 97.2 / 124.8 / 74.7 ps and down
  to -0.049 V at typical (benches/blocks/pulse_gen.sp at each corner on the tree of commit e1c13b1,
  schematic, inj into bank_inj itself with both tank nodes held at vdd: docs/timing.md), on the cell
  before XDIp's source moved from vdd to nw (driver 24u / 12u); not rerun since (in that bench, with
  no tank swing, nw sits where the operating point leaves it). That bench measures no charge a pulse
  (with both tank nodes at vdd the switch carries none); in the tank, benches/blocks/inj_idle.sp
  (pulsed, schematic) gives the on-time, the charge a pulse and the switch's on-resistance of the
  present cell beside those of the cell before it (bank_inj's header and
  notes/bank-inj-switch-idle.md).
- vbn: from bias_beta (unit device 5u/0.5u, 58 uA at typical); osc_core's tail is 60 units (4.2 mA).
  vbp: PMOS mirror gate (unit 10u/0.5u, ng=2, 54 uA); no block uses it (circuits/onilck.sp leaves
  it on bias_beta alone, with its 10 fF wire estimate).

## Figures (bench, corner, value)
| figure | bench | corner | value |
|---|---|---|---|
| coil Q at 2 GHz, Im(Z)/Re(Z) of the coil alone (L = 2.4 nH differential, R from the corner's coil_q 11 / 10 / 12, 30 fF an end) | `python3 benches/tuning.py --corner C --coil-only` (onilck.tank.coil_q, the tuning bench's coil_q; tank.sp's coil_q_2ghz is the same measure) on the tree of commit b4466fb, schematic | typical / slow / fast | 10.937 / 9.943 / 11.931 |
| start-up margin, bank 35 DAC 75 | benches/blocks/tank.sp | typical / slow | 3.75 / 3.15; with the switch at 42u (the switch branch's commit bfc85d5, schematic, the switch off at Vgs = 0) 3.87 at typical and 4.78 at fast (slow not recorded) |
| start-up margin, bank 63 DAC 0 (1.68 GHz) | benches/blocks/tank.sp (bk, dk edited) | slow | 2.36 |
| Rp differential at f0 | benches/blocks/tank.sp | typical / slow | 282 / 258 ohm; with the switch at 42u (the same run) 291.4 ohm at typical and 313.1 ohm at fast |
| total differential capacitance | benches/blocks/tank.sp | typical | 2.74 pF small-signal (2.64 pF from 2.000 GHz large-signal, earlier) |
| tail current | benches/blocks/tank.sp | typical / slow | 4.17 / 4.03 mA (core 5.0 mW at typical) |
| supply current, tank + bias + DAC | onilck/tank.py, bank 35 DAC 75 | typical / slow | 4.54 / 4.39 mA |
| f at bank 35, DAC 75 | onilck/tank.py | typical | 2.0004 GHz (the first cut's injection pair and 25 fF placeholders; with the pair over the tail: "Before the switch") |
| f and swing free-running with the switch at 40u, bank 35, DAC 98 (the tuning decks' loads) | benches/blocks/bank_gate.sp (`make bench-bank_gate` on the tree of commit e1c13b1, schematic) | typical | 2.04609 GHz, 0.453 V single-ended peak |
| swing free-running with the switch at 42u, bank 35, DAC 98, over the last 8 ns of 36 ns | benches/blocks/bank_tank_tran.sp (the switch branch's commit bfc85d5, schematic) | typical / fast | 0.4506 / 0.5067 V at 2.0459 / 2.1012 GHz; no injection device 0.4567 / 0.5347 V, the former pair and tail 0.4558 / 0.5219 V |
| f at bank 35, DAC 0 / DAC 127 (real buffer and divide-by-2) | benches/tuning.py | typical | 1.973 / 2.029 GHz (banks 33 to 37 span 2.000 GHz) |
| swing and supply at bank 35, DAC 0 to 127 (tank, bias, DAC, buffer, divide-by-2) | benches/tuning.py | typical | 0.40 to 0.42 V single-ended peak, 7.0 to 7.1 mA |
| f_lowest_ghz, f_highest_ghz | benches/tuning.py | typical | 1.706, 2.656 |
| overlap_pct, span_steps | benches/tuning.py | typical | 273, 3.73 |
| bank 0 DAC 127 / bank 63 DAC 0 | onilck/tank.py | slow | 2.633 / 1.645 GHz |
| bank 0 DAC 127 / bank 63 DAC 0 | onilck/tank.py | fast | 2.707 / 1.770 GHz |
| bank step at code 32 | benches/tuning.py | typical | 13.3 MHz (0.65 %); 8.2 to 27.0 MHz (0.47 to 1.03 %) over the codes |
| DAC/varactor gain | onilck/tank.py DAC sweep, bank 35 | typical | 0.63 MHz/LSB at code 64 (0.85 largest, near 80-88) |
| DAC DNL / INL | benches/blocks/dac_r2r.sp | typical | 0.34 / 0.19 LSB, monotone |
| DAC ripple of the sigma-delta dither at code 64 (LSB alternating at 62.5 MHz / 1 clock in 16) | benches/blocks/dac_r2r.sp | typical | 0.104 / 0.193 LSB peak-to-peak |
| pull slope at the pol = 0 zero / at the other zero; the other zero's place | the model bench's pull scan (pulse_gen into bank_inj, the drawn bank extracted, XSW 40u; `signoff sim signoff/onilck.toml model --corner C -j 1` on the tree of commit 82161de, a dense run and fit at each zero: docs/model.md, "The fold"; model) | typical / slow / fast | 0.341 / 0.273 / 0.391; 0.344 / 0.271 / 0.402; -249.97 / -249.95 / -249.62 ps (folded, one slope at both zeros, on the tree of commit b851ac2: 0.339 / 0.274 / 0.389) |
| pull range about the pol = 0 zero | the same runs | typical / slow / fast | -26.5 to +9.3 / -19.9 to +5.9 / -29.5 to +9.5 ps |
| beta of one pulse at each stable zero | benches/blocks/inj_pull.sp (pulse_gen into bank_inj, XSW 42u: the switch branch's commit bfc85d5, schematic; bank 38, DAC 96, 2.004 GHz, 25 fF placeholders) | typical | 0.349 at zero a, 0.350 at zero b |
| the stable zeros against a rising zero crossing of v(outp)-v(outn) | the same run | typical | zero a 20.19 ps before it, zero b 229.28 ps after it (249.47 ps apart) |
| beta over the codes on which 1.96, 2.0 and 2.04 GHz land (10 coarse runs) | benches/blocks/inj_pull.sp, the same cell | slow / typical / fast | 0.260 to 0.287 / 0.340 to 0.349 / 0.390 to 0.404 |
| charge through the switch a pulse; its peak current | benches/blocks/inj_pull.sp, the same run | typical | 0.375 pC; 7.9 mA |
| the pulse in this bench | benches/blocks/inj_pull.sp, the same run | typical | inj 95.4 ps wide at vdd/2, injb below vdd/2 for 95.4 ps |
| the p+ junctions of XSW, XWp and XWn against nw, most forward, under a pulse every reference cycle from the free-running state | the pull bench's netlist, 32 to 64 ns (the same 42u cell; bank 38 / 34 / 43) | typical / slow / fast | 0.097 / 0.055 / 0.057 V |
| bias current over 1.14-1.26 V, 0/100 C | benches/blocks/bias_beta.sp | typical models | 56.1-60.5 uA; 53.7 / 72.7 uA |

The coil's Q follows the corner from commit b4466fb on (11 / 10 / 12 at typical / slow / fast:
circuits/coil.sp). Every other row above, and every figure elsewhere made before that commit, ran
the coil at Q 11 (R 1.371 ohm a half) at every corner: at slow and fast they are the Q 11 figures
until rerun.

2.000 GHz with the switch: the logic's calibration around the model reached bank 34, DAC 93.410,
trim 7, pol 1 at typical, bank 30, DAC 109.352, trim 10, pol 1 at slow and bank 40, DAC 105.277,
trim 4, pol 0 at fast (the model bench on the tree of commit b851ac2: the present analog cells, the
drawn bank extracted, XSW 40u, and the logic before PULLIN's polarity test of commit 16cdd9d;
docs/model.md, "The fold"; model). The range 1.96 to 2.04 GHz is inside the bank's range on the
cells before the switch: on the drawn bank with the pair 1.697 to 2.488 GHz at typical (the tuning
bench on the extracted cell, the layout of commit 966daa0; notes/bank-inj-extracted-cost.md), 1.638
to 2.457 GHz at slow and 1.758 to 2.495 GHz at fast (the sign-off run of commit 4c123a5: README,
Results); on the schematic bank at every corner (the `.ci/run` sign-off of commit a9031bd: typical
1.698 to 2.639 GHz, slow 1.637 to 2.601, fast 1.759 to 2.655). The tuning bench has not been run on
the cell with the switch: the final sign-off run's gives its range.

## With the switch

What the tree gives for the tank with the switch (each run named in the table and above): at 40u,
bank_gate.sp's free-running frequency and swing at typical, the model bench's pull scan at the three
corners and its calibration's codes, and the loop bench's device stress at slow and fast (at typical
with the switch at 42u); on the switch branch's 42u cell (its commit bfc85d5, schematic;
notes/bank-inj-header-figures.md, "The switch branch's runs at 42u"), the start-up margin and Rp at
typical and fast, bank_tank_tran.sp's swing at typical and fast, inj_pull.sp's zeros, beta, charge
and pulse at typical (beta also at slow and fast, at the codes on which 1.96, 2.0 and 2.04 GHz land)
and the junctions under pulses. That note records no train, largest shift or amplitude change of
inj_pull.sp with the switch.

No run with the switch, at any width, is recorded for: the start-up margin at slow and at bank 63,
DAC 0; Rp at slow; the total differential capacitance; the tail current; the supply current of tank,
bias and DAC; f at bank 35, DAC 75; the tuning bench's rows (f at bank 35, DAC 0 and 127, the swing
and supply there, f_lowest_ghz, f_highest_ghz, overlap_pct, span_steps, the bank step);
onilck/tank.py's slow and fast range ends; the DAC/varactor gain; the swing at bank 0, DAC 127.
These rows are the cells' before the switch. The coil's Q, the DAC's DNL, INL and ripple and the
bias current do not involve bank_inj.

## Before the switch

bank_inj's injection was a current pulse: an NMOS pair XJp/XJn over a pulsed tail XJt (XJp, drain
outp, gate vdd, steered the tail current out of outp; XJn, drain outn, gate vss, an off dummy for
symmetry; XJt, js to vss, gate inj, switched it). The first cut had a 64u tail under an 80u pair;
after it the pair was 200u and the tail 160u, then 144u and 92u on the schematic, and 112u on the
drawn bank. The earlier differential short (the pair gated by inj) reached beta 0.008 only, because
the tank's common mode is vdd (notes/tank-injection-nmos.md, notes/tank-injection-current.md). Its
figures, each with its run, none rerun with the switch:

- inj: the gate of XJt, 112u x 0.13u (ng=56) on the drawn bank; its capacitance was not measured at
  that width (about 430 fF at 144u, scaled from the 190 fF charge-equivalent measured for the first
  cut's 64u tail). pulse_gen's NOR output stage of then (300u PMOS stack, 80u NMOS) drove it: 97.5
  ps at vdd/2, 33.2/33.3 ps 10-90 % edges, 2.36 pC through the tail a pulse at typical
  (benches/blocks/pulse_gen.sp, first pulse, on the devices and benches of commit e555f08,
  schematic).
- benches/blocks/inj_pull.sp with pulse_gen driving the tail (trim code 16, inj_en high), bank 35,
  DAC 75, the 25 fF placeholders, bank_inj's schematic with its estimated wire loads; typical with
  the 144u tail and the 200u pair, slow with the earlier 160u tail (notes/loop-injection-tail-144.md;
  the runs of 2026-12-19: notes/bank-inj-header-figures.md):

| figure | corner | value |
|---|---|---|
| f at bank 35, DAC 75 | typical | 1.9786 GHz (period 505.4 ps) |
| beta of one pulse at the stable point | typical / slow (160u) | 0.482 / 0.411 |
| stable point after a rising zero crossing of v(outp)-v(outn) (one pulse) | typical / slow (160u) | 297.2 / 319.2 ps (free-run period 505.4 / 519.8 ps) |
| lock point under a 10-pulse train (from 100 ps early and from 100 ps late) | typical / slow (160u) | 312.0 / 332.2 ps (errors after 10 pulses -15.3 and -14.2 ps / -14.1 and -11.9 ps) |
| largest shift of one pulse (lock range a reference cycle) | typical / slow (160u) | 70.6 / 52.8 ps |
| amplitude change after one pulse at the stable point | typical / slow (160u) | +21.0 / +19.7 % (under a 10-pulse train: -5.2 % / -4.0 % against the free run) |
| charge of one pulse through XJt at the stable point | typical / slow (160u) | 2.18 / 1.87 pC (tail peak 36.7 / 26.6 mA) |
| the pulse in this bench (vdd/2 width) | typical / slow (160u) | 89.3 ps / 107.0 ps |

- The single-pulse beta there (0.48 at typical, bank 35, from the shift 14 periods after the pulse)
  was larger than the model bench's pull slope at the zero-pull point (0.41 at typical, from the
  shift over the next 10 periods, docs/model.md); the two were not compared further.
- 2.000 GHz on the drawn bank with the 112u tail: the logic's calibration around the model reached
  bank 32, DAC 94.24, trim 15 at typical, bank 28, DAC 107.25 at slow and bank 36, DAC 87.19 at fast
  (the runs of the tree of commit 1669aa7 in docs/model.md, "On the drawn bank"; model).
- The first cut's figures (64u tail, 80u pair, stand-in driver) are in
  notes/tank-inj-pull-first-cut.md.

## Not done / not met
- Injection (circuits/bank_inj.sp): the PMOS switch XSW across the tank, its well on the higher
  node, its driver inverter (above); why a switch and not the former current injection:
  notes/loop-spur-attempts.md. Of the tank's own benches (benches/blocks/tank.sp, inj_pull.sp,
  bank_tank_tran.sp, bank_gate.sp and the tuning bench) only bank_gate.sp was run at the switch's
  present 40u ("With the switch").
- benches/blocks/inj_pull.sp drives the switch through pulse_gen itself (trim code 16, inj_en high)
  and reads its two stable zeros; its last runs are the switch branch's at 42u (above), not at 40u.
- The DAC code for 2.000 GHz with the real buffer and divide-by-2 as loads was not measured (the
  tuning bench runs DAC 0 and 127 only); bank 35, DAC 75 is from the 25 fF placeholders.
- The varactor uses sg13_lv_nmos with rfmode=0: rfmode=1 aborted the transient
  (notes/tank-varactor-rfmode.md); its gate resistance, and so some loss, is missing.
- The tuning bench runs at all three corners in sign-off (the drawn bank's tuning run recorded here
  is at typical only, on the cell with the pair); no mismatch run. The start-up margin is
  small-signal (AC at the DC operating point).
- benches/blocks/tank.sp and benches/blocks/inj_pull.sp still load the tank with 25 fF placeholders
  for the buffer, not the real buffer, and include bank_inj's schematic (no wiring), not its
  extraction.
