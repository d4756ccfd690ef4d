# Buffer bench on the drawn bank: codes, start presets, reference and figures

Every run here simulates bank_inj as the netlist extracted from its layout (onilck.toml's [[cell]]
bank_inj: Magic's extraction, capacitance only, identical fingers merged, `make all`); the other
cells are schematics with their estimated wire loads. The kit's mismatch sections, fixed seeds.

## Codes
Where the model's calibration lands on the extracted bank (model bench on the tree of 1669aa7,
2026-12-20): typical bank 32 DAC 94, slow bank 28 DAC 107, fast bank 36 DAC 88. On the schematic
bank they were 36 / 114, 31 / 106 and 40 / 101.

## Start presets
`env PATH=$PWD/build/venv/bin:$PATH /usr/bin/time -v build/venv/bin/python tools/buffer_presets.py`
with the codes above (the tool and the codes as committed in b91e456): for each corner signoff
writes the bench's decks for samples 1 and 2 in a short run (3 ns, 2 cycles), and the tool runs
each of them from the plain start of notes/buffer-bench-start.md (only the kick in .ic), 30 ns at
2 ps, and averages each node at the falling crossings of 2*kick in the last 10 ns. 626.2
core-seconds (621.09 user + 5.10 system, 5 min 33 s wall, two runs at once). The values printed
went into benches/buffer.sp between its markers. `python3 tools/buffer_presets.py --write` on
6e3e03c (584.9 core-seconds, 5 min 8 s wall) printed the same values for every sample and left the
deck unchanged.

| node (V) | typical s1 / s2 | slow s1 / s2 | fast s1 / s2 | schematic bank, mean (typ / slow / fast) |
|---|---|---|---|---|
| tail | 0.7265 / 0.7307 | 0.6438 / 0.6478 | 0.7847 / 0.7910 | 0.6695 / 0.6001 / 0.7424 |
| vtune | 0.8789 / 0.8808 | 0.9510 / 0.9514 | 0.8596 / 0.8623 | 1.0655 / 0.9397 / 0.9813 |
| op2 | 1.0988 / 1.0940 | 1.0429 / 1.0379 | 1.1516 / 1.1471 | 1.1007 / 1.0448 / 1.1531 |
| a5 | 1.0435 / 1.0454 | 0.9070 / 0.9059 | 1.0758 / 1.0783 | 1.0466 / 0.9112 / 1.0778 |
| d | 0.0671 / 0.0737 | 0.6603 / 0.6960 | 0.0054 / 0.0063 | 0.0678 / 0.6647 / 0.0066 |
| clk_out | 0.7347 / 0.6659 | -0.0161 / -0.0151 | 1.2576 / 1.2567 | 0.6906 / -0.0160 / 1.2560 |

vtune (-186, +12, -120 mV at typical, slow, fast) and the tail (+46 to +59 mV) follow the new
codes; the buffer's nodes and clk_out move by 9.7 mV or less from the schematic bank's presets,
except d at slow (+13 mV, a node mid-edge there). The two seeds differ most where a node is mid-edge at the start's
instant (clk_out at typical, d at slow).

The generator against the schematic bank's presets (which came from runs outside signoff by the
same procedure, on earlier cells and at reltol 1e-3): `python3 tools/buffer_presets.py --corner
typical --schematic` with the typical codes set back to bank 36 DAC 114 in a copy of the deck not
committed (the tool as at 6e3e03c). Mean of seeds 1 and 2: tail 0.6694 (the
committed schematic preset 0.6695), vtune 1.0652 (1.0655), stages 3 to 6 and clk_out within 3.4 mV
(a3 0.7580, b 0.0738, a4 0.1715, c 1.1711, a5 1.0458, d 0.0707, clk_out 0.6874), the pairs' outputs
op1 1.1553 (1.1491), on1 0.9683 (0.9704), op2 1.0940 (1.1007), on2 0.6874 (0.6728). The pairs'
outputs are DC coupled and move fast at the start's instant (on2 reads 0.6966 and 0.6782 at the
two seeds), so they differ most; they hold no slow charge.

## The reference (1 ps)
`signoff sim signoff/onilck.toml buffer --corner typical,slow,fast --samples 2 -j 2 --at tstep=1p
--at tstop=31n --at nset=20 --at ncyc=40` on b91e456 (1204.4 core-seconds, 10 min 19 s wall):

| corner | duty_pct seed 1 / 2 | f_ghz seed 1 / 2 | off 2.000 GHz |
|---|---|---|---|
| typical | 50.4189 / 50.0811 | 1.99715 / 2.00021 | -0.14 / +0.01 % |
| slow | 50.2356 / 49.8130 | 1.99779 / 2.00074 | -0.11 / +0.04 % |
| fast | 50.3908 / 50.1335 | 1.9963 / 1.99974 | -0.19 / -0.01 % |

The codes put the extracted tank within -0.19 to +0.04 % of 2.000 GHz. Single cycles from edge 20
stay within 0.006 points of the window's figure at typical and fast; at slow, seed 1 still falls
from 50.260 to 50.231 % by cycle 40 and seed 2 climbs from 49.796 to 49.816 (their window figures
0.005 and 0.004 off the settled cycles).

## The bench
`/usr/bin/time -v env PATH=$PWD/build/venv/bin:$PATH signoff sim signoff/onilck.toml buffer
--corner C -j 2 --out build/buf_C`, one corner after another, on b91e456; mean and sd are those of
the 30 printed duty_pct values:

| corner | min | max | mean | sd | worst sample | f_ghz at 20 ps | core-seconds |
|---|---|---|---|---|---|---|---|
| typical | 49.643 | 50.366 | 49.986 | 0.187 | 1: 50.366 | 1.9877 to 1.9975 | 235.8 (231.63 + 4.13), 2 min 11 s wall |
| slow | 49.157 | 50.236 | 49.743 | 0.228 | 28: 49.157 | 1.9880 to 1.9967 | 247.9 (244.18 + 3.71), 2 min 16 s |
| fast | 49.759 | 50.331 | 50.040 | 0.151 | 1: 50.331 | 1.9859 to 1.9978 | 237.6 (233.74 + 3.84), 2 min 7 s |

Every sample lies within 47 to 53 %; the least margin is slow sample 28, 2.16 points above 47.
721.2 core-seconds for the 90 runs (12.0 core-minutes, about 8.0 s a run; the schematic bank's were
539 on 7c6ad0a). The machine's load average stood at 8.2 on 8 cores through these runs, and the
merged extracted bank costs about 1.2 times the schematic one in a tank transient
(notes/bank-inj-extracted-cost.md).

## The window against the reference
Seeds 1 and 2 of the bench against the 1 ps reference: typical 50.3664 / 50.0488 (-0.053 /
-0.032), slow 50.2364 / 49.7736 (+0.001 / -0.039), fast 50.3311 / 50.0833 (-0.060 / -0.050); on
the schematic bank they were -0.046 to +0.016. The worst samples at 1 ps (the deck signoff wrote
for the sample, run by ngspice -b outside signoff with tstep 1p, tstop 31n, nset 20 and ncyc 40
appended): typical 1 and fast 1 are seed 1 of the reference above (-0.053, -0.060); slow 28 reads
49.1985 (its single cycles climb from 49.173 at edge 20 to 49.204 from edge 40 on), the bench
0.041 lower; typical 28, the low end at typical, 49.6387 against the bench's 49.6431 (+0.004).

Single cycles of the bench's window (20 ps):
- typical seed 1: 50.43 at edge 3, down to 50.27 at 7, 50.39 +- 0.005 from 10 on; seed 2 the same
  shape (50.09, 49.96, 50.06). On the schematic bank seed 1 read 49.60 to 49.89 over cycles 3 to 22.
- slow: seeds 1 and 2 scatter +-0.05 about their figures from edge 10 with no trend; sample 28
  climbs from 49.08 to 49.21 through the window (its own charges are furthest from the presets).
- fast: +-0.07 scatter from cycle to cycle at every edge, no trend (the step, not the settling).

The settling is no slower than on the schematic bank and the bench stays within 0.06 points of the
1 ps figures, so the window starts stay as they were: rising edge 3 at typical and fast, 10 at slow.
