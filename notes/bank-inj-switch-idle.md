# bank_inj's switch between pulses: the driver on the well, the reservoir and the well's bias

The injection switch XSW (PMOS, outp to outn, gate injb, bulk nw) had its gate held at vdd between
pulses by the driver XDIp (source and well on vdd). The tank's common mode is vdd and its upper
node reaches vdd + 0.38 to 0.52 V at its peaks, so the switch conducted at every peak between
pulses. The cell now holds the gate at the well: XDIp's source and well on nw, a reservoir XCr
(cap_cmim 20 x 80 um, 2.4 pF) from nw to vss, the ties XWp/XWn 4u (2u before), the driver 12u /
24u (24u / 12u before) and a bias resistor XRw (rhigh 0.5 x 30 um, about 100 kohm) from vdd to nw
(commits 7d4adc8 and 19a4ecb; layout d6fac76 and 19a4ecb). This note has the runs behind each
choice, the comparison with the cell before (circuits/bank_inj.sp as on commit 03e8b3f), and what
failed on the way. "Before" is that cell throughout; every figure is from ngspice outside signoff
unless a signoff command is named.

## The bench

benches/blocks/inj_idle.sp (plain ngspice; `make bench-inj_idle` runs it at typical): the tank as
the tuning decks load it (osc.sp with dac_r2r, bias_beta, buf_cml2cmos into 0.5 pF and
div2_tspc), bank 35, DAC 98, pulse_gen driving inj from a reference behind 50 ohm. Two transients
from the operating point (outp - outn = 50 mV; nw not preset): 48 ns with inj held low (inj_en low,
no reference edge), then 106 ns with a reference edge every 16 measured free-running periods, so
that the tank locks at its zero with no frequency error; the pulsed figures are taken over the last
four reference cycles (pulses 9 to 13), the switch's current between pulses from 1 ns after pulse
12 to 0.5 ns before pulse 13. The switch's current is the PSP instance's ids, which counts every
finger of an m = N device. The deck checks that it reads the switch on a known case: a second cell
at DC, inj high, outp and outn 0.2 V apart from sources through ammeters, the switch the only DC
path between them; chk_ratio (ids over the ammeter's current) was 1.0000 in every run below, on
the schematics and on Magic's extractions alike, and the deck stops unless it is within 1 +- 0.02.
PSP gives ids the same sign whichever terminal the netlist names drain (a PMOS written with drain
and source swapped read the same ids at the same bias, a two-device op deck), so the figures use
magnitudes; Magic's X30 has outn as its drain.

Runs: build copies of the bench with only the corner include, the bank_inj include and the switch's
name (x30 in Magic's extractions) changed. The cell before: a copy of circuits/bank_inj.sp of
commit 03e8b3f, and its extraction made from that commit's layout/bank_inj.py (`signoff extract -D
extracted_view= signoff/bank_inj.toml bank_inj --to build/old/extracted`, with the old GDS and
schematic in place for the few seconds it takes, then layout/merge_fingers.py: 1192 fingers as 35
devices, as that cell's header says). The present cell's runs are on the tree of commit 19a4ecb.

## The present cell against the cell before (schematic)

Typical / slow / fast; held: inj low, 40 to 48 ns; the rest pulsed. ox_drv_v on the cell before
counts nw - inj, which is across no device there (XDIp's source was vdd): its own driver pairs were
1.290 / 1.237 / 1.334 V (injb - inj) and 1.464 / 1.361 / 1.545 V (nw - injb, XSW's gate to its
well in the pulse). jdrv_vdd_v is the cell before's XDIp drain junction (injb - vdd); the present
cell's is jdrv_fwd_v (injb - nw).

| figure | before, typical | now, typical | before, slow | now, slow | before, fast | now, fast |
|---|---|---|---|---|---|---|
| chk_ratio | 1 | 1 | 1 | 1 | 1 | 1 |
| chk_ron_ohm | 51.31 | 50.09 | 68.98 | 67.27 | 37.69 | 36.76 |
| fghz | 2.026 | 2.025 | 1.97 | 1.969 | 2.076 | 2.07 |
| held_swing_v | 0.4505 | 0.4506 | 0.3752 | 0.3752 | 0.5187 | 0.5364 |
| held_isw_pk_ua | 85.85 | 0.02048 | 15.48 | 0.05657 | 506 | 0.1381 |
| held_isw_mean_ua | 18.62 | 0.003731 | 3.412 | 0.01016 | 136.6 | 0.02329 |
| held_nw0_v | - | 1.2 | - | 1.14 | - | 1.26 |
| held_nw5_v | 1.56 | 1.349 | 1.452 | 1.194 | 1.657 | 1.587 |
| held_nw20_v | 1.554 | 1.532 | 1.445 | 1.323 | 1.654 | 1.688 |
| held_nw_v | 1.552 | 1.544 | 1.445 | 1.408 | 1.652 | 1.687 |
| held_fwd_v | 0.05313 | 0.09988 | 0.04276 | 0.1169 | 0.06522 | 0.1171 |
| held_gate_v | -0.4449 | -0.09419 | -0.3769 | -0.1104 | -0.5204 | -0.114 |
| swing_v | 0.4506 | 0.4498 | 0.3758 | 0.3749 | 0.5187 | 0.5354 |
| isw_pk_ua | 85.66 | 0.06816 | 15.51 | 0.2607 | 505.2 | 0.3009 |
| isw_mean_ua | 17.82 | 0.009666 | 3.221 | 0.04818 | 135.3 | 0.03401 |
| gate_v | -0.4449 | -0.1337 | -0.377 | -0.1672 | -0.5204 | -0.1392 |
| fwd_v | 0.05308 | 0.1398 | 0.04373 | 0.1847 | 0.0652 | 0.1486 |
| fwd_on_v | 0.04002 | 0.1183 | 0.04372 | 0.1563 | 0.05564 | 0.1481 |
| nw_v | 1.55 | 1.509 | 1.441 | 1.345 | 1.652 | 1.67 |
| nw_min_v | 1.396 | 1.48 | 1.3 | 1.314 | 1.488 | 1.617 |
| nw_max_v | 1.659 | 1.534 | 1.524 | 1.367 | 1.787 | 1.692 |
| droop_mv | 12.76 | 40.65 | 13.03 | 31.45 | 8.03 | 51.3 |
| sw_on_ps | 95.31 | 97.7 | 121.6 | 130.7 | 73.51 | 72.96 |
| sw_on_vth_ps | 106.5 | 106.8 | 135.3 | 142.7 | 82.94 | 80.34 |
| injb_low_v | -0.05622 | -0.01854 | -0.05712 | -0.02423 | -0.05067 | -0.01274 |
| ipk_ma | 5.974 | 5.788 | 4.247 | 4.847 | 7.473 | 7.665 |
| q_pc | 0.3591 | 0.3647 | 0.3299 | 0.3759 | 0.4187 | 0.3607 |
| ron_ohm | 54.22 | 56.9 | 72.04 | 76.19 | 39 | 41.62 |
| ox_drv_v | 1.736 | 1.626 | 1.565 | 1.463 | 1.86 | 1.773 |
| jdrv_fwd_v | -0.2316 | 0.08257 | -0.2173 | 0.08781 | -0.2405 | 0.07087 |
| jdrv_vdd_v | 0.1051 | 0.4152 | 0.1061 | 0.3139 | 0.09183 | 0.5015 |

(The cell before's schematic runs used the bench of commit 7d4adc8, which did not yet print
held_nw0_v; the deck is otherwise the same.) The switch's current between pulses falls by three
orders of magnitude at every corner; the swing is 0.2 % lower at typical and slow and 3.2 % higher
at fast; the on-time, the charge a pulse and the on-resistance stay within a few per cent at
typical and fast, and the charge grows by 14 % at slow.

## The present cell against the cell before (extracted)

The same bench on the merged extractions (build/layout/bank_inj_merged.spice of commit 19a4ecb's
layout; the cell before's from its own layout, as above), sw = x30 in both. The cell before's own
driver pairs: 1.295 / 1.239 / 1.339 V (injb - inj, typical / slow / fast) and 1.398 / 1.342 /
1.496 V (nw - injb).

| figure | before, typical | now, typical | before, slow | now, slow | before, fast | now, fast |
|---|---|---|---|---|---|---|
| chk_ratio | 1 | 1 | 1 | 1 | 1 | 1 |
| chk_ron_ohm | 51.31 | 50.09 | 68.98 | 67.27 | 37.69 | 36.76 |
| fghz | 1.972 | 1.972 | 1.918 | 1.916 | 2.02 | 2.016 |
| held_swing_v | 0.431 | 0.427 | 0.364 | 0.3619 | 0.5025 | 0.514 |
| held_isw_pk_ua | 25.13 | 0.0103 | 6.013 | 0.07295 | 310.4 | 0.0581 |
| held_isw_mean_ua | 5.604 | 0.002185 | 1.468 | 0.01427 | 86.05 | 0.01136 |
| held_nw0_v | 1.219 | 1.2 | 1.154 | 1.14 | 1.279 | 1.26 |
| held_nw5_v | 1.543 | 1.319 | 1.434 | 1.18 | 1.655 | 1.558 |
| held_nw20_v | 1.536 | 1.482 | 1.427 | 1.276 | 1.651 | 1.663 |
| held_nw_v | 1.535 | 1.503 | 1.427 | 1.354 | 1.652 | 1.662 |
| held_fwd_v | 0.03915 | 0.08212 | 0.03041 | 0.1312 | 0.05794 | 0.09192 |
| held_gate_v | -0.388 | -0.07373 | -0.3379 | -0.121 | -0.4755 | -0.08773 |
| swing_v | 0.4309 | 0.4257 | 0.3647 | 0.3612 | 0.5024 | 0.5125 |
| isw_pk_ua | 24.97 | 0.05061 | 6.021 | 1.513 | 308.8 | 0.16 |
| isw_mean_ua | 5.346 | 0.008058 | 1.375 | 0.3089 | 84.09 | 0.01763 |
| gate_v | -0.3877 | -0.1259 | -0.338 | -0.233 | -0.475 | -0.1204 |
| fwd_v | 0.03909 | 0.135 | 0.06723 | 0.2643 | 0.05788 | 0.1432 |
| fwd_on_v | 0.03211 | 0.1225 | 0.03423 | 0.2219 | 0.04307 | 0.1418 |
| nw_v | 1.533 | 1.456 | 1.424 | 1.234 | 1.65 | 1.641 |
| nw_min_v | 1.305 | 1.425 | 1.243 | 1.189 | 1.428 | 1.585 |
| nw_max_v | 1.624 | 1.483 | 1.492 | 1.259 | 1.741 | 1.664 |
| droop_mv | 11.5 | 44.78 | 8.609 | 34.91 | 7.421 | 55.33 |
| sw_on_ps | 94.9 | 99.73 | 120.8 | 141.6 | 73.25 | 73.02 |
| sw_on_vth_ps | 107 | 110.5 | 136 | 158.3 | 83.4 | 81.25 |
| injb_low_v | -0.05913 | -0.02224 | -0.06542 | -0.04647 | -0.04952 | -0.01367 |
| ipk_ma | 6.34 | 5.953 | 4.265 | 5.62 | 7.407 | 8.812 |
| q_pc | 0.3444 | 0.3657 | 0.3145 | 0.4222 | 0.389 | 0.3669 |
| ron_ohm | 51.86 | 53.04 | 66.3 | 68.17 | 37.33 | 41.25 |
| ox_drv_v | 1.694 | 1.574 | 1.518 | 1.353 | 1.82 | 1.745 |
| jdrv_fwd_v | -0.2379 | 0.085 | -0.2093 | 0.1031 | -0.2795 | 0.06804 |
| jdrv_vdd_v | 0.09383 | 0.3666 | 0.09969 | 0.2161 | 0.07982 | 0.4711 |

On the extracted cells the swing is 1.2 % and 1.0 % lower at typical and slow and 2.0 % higher at
fast. The extracted tank swings less than the schematic's (0.426 against 0.450 V at typical), so
the cell before's switch conducted less between pulses there (25 against 86 uA at its peak) and
there is less to win, while the ties' two-way conduction into the reservoir costs about the same.
At slow the ties fall short of the pulses' draw: nw 1.234 V between pulses, 0.09 V above vdd, the
gate 0.233 V below the higher node's peak, the switch 1.5 uA at its peak (6.0 uA before), the
junctions 0.264 V forward (0.067 V before), and a longer on-time (158 against 136 ps) with 34 % more
charge a pulse, since injb falls from a lower nw.

## The choices, run by run (schematic, typical unless named)

Copies of the cell of commit 03e8b3f with only the injection's lines changed (XDIp's source and
well on nw in all; the reservoir a cap_cmim from nw to vss of the area given, square; the ties'
width; the driver's widths XDIp/XDIn in um), on the bench of commit 7d4adc8 (held_nw20_v and
held_nw0_v not yet printed; N had held_nw20_v). No run here has XRw.

| run | reservoir, ties, XDIp/XDIn | corner | held_swing_v | held_nw5_v | held_fwd_v | swing_v | isw_pk_ua | gate_v | fwd_v | nw_v | droop_mv | sw_on_vth_ps | ipk_ma | q_pc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A | none, 2u, 24/12 | typical | 0.4537 | 1.568 | 0.06274 | 0.009737 | 0.1484 | -1.132 | 0.7845 | 0.4617 | 85.6 | - | 0.001293 | 0.0002939 |
| B | 0.6 pF, 2u, 24/12 | typical | 0.4531 | 1.264 | 0.09222 | 0.4525 | 0.8486 | -0.2155 | 0.2414 | 1.488 | 145.8 | 87.4 | 4.419 | 0.2242 |
| C | 1.35 pF, 2u, 24/12 | typical | 0.453 | 1.11 | 0.0967 | 0.4523 | 0.2544 | -0.1763 | 0.1799 | 1.488 | 69.08 | 87.65 | 4.585 | 0.2306 |
| D | 1.35 pF, 8u, 16/20 | typical | 0.4475 | 1.49 | 0.08775 | 0.447 | 0.03879 | -0.1161 | 0.1271 | 1.533 | 62.66 | 98.97 | 5.422 | 0.3114 |
| E | 1.35 pF, 8u, 12/24 | typical | 0.4474 | 1.487 | 0.08769 | 0.4469 | 0.03637 | -0.1139 | 0.1241 | 1.532 | 63.26 | 106.2 | 5.728 | 0.3582 |
| F | 2.4 pF, 8u, 12/24 | typical | 0.4472 | 1.377 | 0.08888 | 0.4465 | 0.0298 | -0.107 | 0.113 | 1.529 | 39.89 | 105.9 | 5.725 | 0.3578 |
| G | 1.35 pF, 4u, 12/24 | typical | 0.4509 | 1.291 | 0.09217 | 0.4503 | 0.07618 | -0.1374 | 0.1437 | 1.518 | 69.45 | 106.5 | 5.75 | 0.3603 |
| H | 0.6 pF, 4u, 12/24 | typical | 0.4512 | 1.485 | 0.08936 | 0.4508 | 0.1825 | -0.1656 | 0.2124 | 1.522 | 134.2 | 107.7 | 5.752 | 0.3635 |
| I | 1.35 pF, 2u, 12/24 | fast | 0.5418 | 1.37 | 0.1189 | 0.5408 | 0.9126 | -0.1744 | 0.1998 | 1.665 | 90.8 | 80.67 | 7.561 | 0.3619 |
| I | 1.35 pF, 2u, 12/24 | slow | 0.3759 | 1.053 | 0.1648 | 0.3755 | 9.025 | -0.2993 | 0.3404 | 1.217 | 50.15 | 155.9 | 5.274 | 0.4491 |
| I | 1.35 pF, 2u, 12/24 | typical | 0.4528 | 1.056 | 0.09742 | 0.452 | 0.2186 | -0.1714 | 0.1779 | 1.485 | 69.98 | 107.8 | 5.956 | 0.3707 |
| J | 2.4 pF, 2u, 12/24 | fast | 0.5416 | 1.237 | 0.1198 | 0.5404 | 0.5763 | -0.1596 | 0.1651 | 1.662 | 55.26 | 80.36 | 7.734 | 0.3633 |
| J | 2.4 pF, 2u, 12/24 | slow | 0.3753 | 1.029 | 0.2794 | 0.3746 | 30.61 | -0.3491 | 0.3927 | 1.158 | 27.14 | 164.4 | 5.495 | 0.4978 |
| K | 2.4 pF, 4u, 12/24 | fast | 0.5368 | 1.498 | 0.1131 | 0.5359 | 0.2665 | -0.1353 | 0.1453 | 1.675 | 51.59 | 80.17 | 7.611 | 0.3586 |
| K | 2.4 pF, 4u, 12/24 | slow | 0.3751 | 1.089 | 0.1333 | 0.3749 | 0.2017 | -0.1576 | 0.1874 | 1.355 | 31.26 | 141.9 | 4.734 | 0.3705 |
| K | 2.4 pF, 4u, 12/24 | typical | 0.4508 | 1.177 | 0.09375 | 0.45 | 0.05531 | -0.1269 | 0.1329 | 1.516 | 40.92 | 106.4 | 5.734 | 0.3619 |
| L | 2.4 pF, 8u, 12/24 | fast | 0.5289 | 1.648 | 0.1023 | 0.5283 | 0.1223 | -0.111 | 0.1295 | 1.676 | 43.52 | 80.34 | 7.726 | 0.3618 |
| L | 2.4 pF, 8u, 12/24 | slow | 0.3743 | 1.185 | 0.07635 | 0.3738 | 0.05177 | -0.1077 | 0.1147 | 1.404 | 33.14 | 137.9 | 4.66 | 0.3477 |
| M | 1.35 pF, 4u, 12/24 | slow | 0.3756 | 1.133 | 0.08065 | 0.3752 | 0.1899 | -0.1555 | 0.1657 | 1.364 | 56.18 | 140.7 | 4.807 | 0.3631 |
| N | 1.8 pF, 4u, 12/24 | fast | 0.5369 | 1.576 | 0.1128 | 0.5362 | 0.2941 | -0.1388 | 0.1623 | 1.676 | 63.71 | 80.36 | 7.641 | 0.3597 |
| N | 1.8 pF, 4u, 12/24 | slow | 0.3755 | 1.109 | 0.09781 | 0.3751 | 0.1766 | -0.1528 | 0.1702 | 1.363 | 42.24 | 141 | 4.757 | 0.3653 |
| N | 1.8 pF, 4u, 12/24 | typical | 0.4509 | 1.228 | 0.0928 | 0.4502 | 0.06298 | -0.1312 | 0.1372 | 1.517 | 53.56 | 106.4 | 5.745 | 0.3609 |

- The driver on nw with no reservoir (A) is not a cell: at each pulse's end XDIp shares the well's
  charge (some tens of fF) with injb (about 70 fF), nw falls to 0.41 V with the switch's gate, the
  switch shorts the tank at the next peaks, the ties cannot recharge a well that the tank no longer
  swings above, and the tank stops (swing 0.010 V). Failure met; fix: the reservoir.
- The reservoir's size sets the droop a pulse: 146 mV at 0.6 pF (B), 69 mV at 1.35 pF (C, G), 54 mV
  at 1.8 pF (N), 41 mV at 2.4 pF (K) at typical; and how slowly the well charges from a start: nw
  after 5 ns 1.49 / 1.29 / 1.23 / 1.18 V for 0.6 / 1.35 / 1.8 / 2.4 pF with 4u ties (H, G, N, K).
  2.4 pF was taken for the droop; the start is what XRw (below) and the loop deck's preset answer.
- The driver 24u / 12u on nw (B, C) shortened the on-time (injb below vdd - 0.35 V 87.7 ps against
  106.5 ps before) and the charge a pulse (0.231 against 0.359 pC): injb falls from nw, not vdd,
  and XDIp pulls it up with nw of gate drive. Failure met; fix: 12u / 24u (E, and every run after
  it), which gives 106.4 ps and 0.362 pC at typical; 16u / 20u (D) gave 99.0 ps and 0.311 pC.
- The ties: a tie conducts both ways while it is on, so with a reservoir nw settles at a mean of
  the higher node over the ties' on-time, not at its peak, and the ties lose energy charging and
  discharging against it: the held swing is 0.4528 / 0.4508 / 0.4472 V with 2u / 4u / 8u ties at
  typical (I, K, F; the driver 12u / 24u, 1.35 / 2.4 / 2.4 pF). At slow, 2u ties left the well short of the pulses' draw (I: nw 1.217 V
  between pulses, the switch 9.0 uA at its peak, the junctions 0.340 V forward; J, with 2.4 pF:
  1.158 V, 31 uA, 0.393 V). Failure met; fix: 4u ties (K: 1.355 V, 0.20 uA, 0.187 V). 8u ties (L)
  hold slow better (1.404 V, 0.115 V) but cost 0.8 % of the swing at typical and 1.4 % at fast.
- A longer slow run (30 pulses instead of 13, a build copy of the bench, the cell of 7d4adc8) moved
  nw between pulses from 1.355 to 1.366 V and the junctions' largest forward bias from 0.187 to
  0.154 V: 13 pulses are near enough to the settled state.

## The well's bias XRw

The first model bench run on the cell with XCr (`signoff sim signoff/onilck.toml model --corner
typical` on the tree of commit 37f1b9a) stopped: "NoiseError: the copies differ before the first
kick" (onilck/noise.py requires two equal copies of the tank in one deck to cross zero within 1e-16 s
of each other until the first kick). The copies' differential voltages differed by 1.18 uV before 5
ns and their crossings by up to 1.14e-16 s; the same deck with the cell before's extraction in
place differed by 6.0e-11 V and 3.8e-21 s (a copy of the run's deck, build/noisetest/). Cause: with
the tank at rest both ties are off, and nw (with injb, through XDIp) floats at the leakages'
balance, about 1.02 V, through gigaohms; the two copies' operating points part there by the
solver's tolerance, and the reservoir carries the difference into the start, where the switch's
gate, below the peaks, couples nw into the tank's phase. The same run at slow passed (crossings
7e-18 s apart). Tried on the same deck: a 1 Mohm resistor from vdd to nw, 2.2e-10 V and 1.9e-20 s;
nw preset by .ic in both copies, 2.9e-10 V and 2.8e-20 s; a diode-connected 2u PMOS from vdd to nw
(conducting only while nw is below vdd), 1.7e-7 V and 1.6e-17 s, too near the limit. Fix: XRw,
rhigh 0.5 x 30 um (about 100 kohm) from vdd to nw, in the cell, so that every deck gets an
operating point for the well, at vdd; it takes (nw - vdd) / R, about 3 uA, from the well in
operation (nw 7 mV lower at typical, the swing within 0.05 %: the table above against runs on the
cell of 7d4adc8, `rw` in build/idle/), and the well starts from vdd instead of 1.02 V (1.349 V after
5 ns at typical instead of 1.177 V). The model bench then ran at typical and at slow (below).

A variant not taken: the well and the reservoir apart, the ties (2u) on the switch's well and XDIp
and XCr on a node of their own behind 2.2 kohm of rppd from the well, with XRw on that node
(`s2k`, schematic, typical): swing 0.4510 V pulsed and 0.4522 V held (0.4498 and 0.4506 V on the
cell as drawn), the gate 0.225 V below the peaks, the switch 0.61 uA at its peak, the well's
junctions 0.114 V forward, 0.412 pC a pulse. It gains 0.3 % of the swing at typical and draws a
stronger pulse; it was not drawn, and slow and fast were not run.

## The model bench

`signoff sim signoff/onilck.toml model --corner typical` and `--corner slow` (the slow one with
--out build/signoff/onilck.sim.model.slow, run beside it), the extracted cell, on the tree of commit
19a4ecb. Beside them the sign-off run of 01044ee (README's results table; the slopes from README's
text), whose cell is that of 03e8b3f:

| figure | typical | slow | 01044ee typical | 01044ee slow |
|---|---|---|---|---|
| jitter_ps | 0.41309 | 0.32330 | 0.399 | 0.327 |
| track_bw_mhz | 8.3706 | 7.2470 | 9.24 | 7.77 |
| drift_bw_khz | 64.978 | 71.098 | 61.7 | 70.1 |
| coldstart_us | 14.452 | 13.804 | 15.43 | 14.13 |
| relock_cycles | 23 | 23 | 21 | 23 |
| relock_grid_worst / relock_logic_worst | 23 / 23 | 23 / 23 | | |
| the pull's slope at its zero | 0.342 | 0.311 | 0.372 | 0.324 |
| landing (bank, DAC, trim, pol) | 32, 91.953, 15, 1 | 27, 85.031, 16, 1 | | |

Every row met at both corners (the limits: track_bw 5 to 12 MHz, relock at most 24 cycles). The
slope fell by 8 % at typical and 4 % at slow, and relock at typical went from 21 to 23 cycles; at slow
it stays at 23, one cycle inside the 24. The transistor benches above give the same charge a pulse
at typical (0.365 against 0.359 pC) and more at slow, so the model's lower slope is not the pulse's
strength alone; the model's pull decks start the well at its operating point with their first pulse
5 ns in, when nw is still 0.16 V short of its level at typical: the slow slope was 0.283 (track_bw
6.69 MHz, relock 23, cold start 13.21 us, jitter 0.331 ps, drift_bw 77.2 kHz) in the run on the cell
without XRw (the tree of 37f1b9a), whose well started 0.11 V lower, and 0.311 with it. The model's
decks were not given a preset of nw (onilck/params.py and onilck/tank.py were not changed). Fast was
not run.

## Not run

onilck's loop bench (the transistor loop with the new presets and stress pairs), the tuning bench,
the model bench at fast, benches/blocks/inj_pull.sp, pulse_gen's and div8's block benches (which
load inj with the driver; their injb figures are of the cell before, and with no tank swing nw sits
there at its operating point, vdd with XRw).
