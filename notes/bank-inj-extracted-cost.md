# bank_inj's extracted netlist: cost and sameness of the merged fingers

Magic's extraction of the drawn bank_inj (`signoff extract -D extracted_view= signoff/bank_inj.toml
bank_inj`, build/extracted/bank_inj.spice) lists every 2 um finger as its own device: 1408 MOS
fingers, with 12 rppd, 13 cap_cmim and 288 wiring capacitors. layout/merge_fingers.py (`make
extracted`) writes build/layout/bank_inj_merged.spice with each set of identical fingers (same
model, nets, w, l, as/ad/ps/pd; a finger drawn source-for-drain counts as the same) as one device
with m = N: 52 devices, every other line unchanged. The runs below are of the tree of commit
b76f485 (layout and schematic as committed there), at typical, one ngspice thread each, CPU times
from /usr/bin/time.

## A short tank transient

benches/blocks/bank_tank_tran.sp: one tank with the tuning decks' loads (buf_cml2cmos into 0.5 pF,
div2_tspc), bank 35, DAC 98, 18 ns at 10 ps steps (trap). The extracted runs replace its include of
circuits/bank_inj.sp:

    for v in schematic magic merged; do ... sed "s|^.include circuits/bank_inj.sp|.include NETLIST|" \
      benches/blocks/bank_tank_tran.sp > build/cost/tank_$v.sp
    SPICE_USERINIT_DIR=build/spiceinit PDK=ihp-sg13g2 /usr/bin/time ngspice -b build/cost/tank_$v.sp

| bank_inj netlist | devices | CPU s (user) | fghz | swing_v |
|---|---|---|---|---|
| schematic (circuits/bank_inj.sp, no wire loads) | 58 | 12.6 | 2.02817 | 0.458859 |
| Magic's extraction | 1408 fingers + 25 | 154.1 | 1.96793 | 0.427325 |
| merged (m = N) | 52 + 25 | 15.5 | 1.96793 | 0.427325 |

The merged netlist gives the same frequency and swing as Magic's to every printed digit, at a tenth
of its cost and 1.23 times the schematic's.

## The bank bench (bank.dnl_lsb)

benches/bank_dnl.sp, 64 operating points and AC points in one run:

- merged: 2.2 to 2.6 s of CPU at typical (ngspice alone); `signoff run signoff/bank_inj.toml -j 2`,
  the whole configuration (DRC, LVS, extraction, the bench at three corners, the fault), 1 min 6 s,
  91.2 core-seconds (85.9 user + 5.3 system).
- Magic's: 54 s of CPU at typical (ngspice alone); `signoff sim signoff/bank_inj.toml bank -D
  extracted_view= --corner typical,slow,fast -j 2`, 140.7 s wall, 205 core-seconds.
- The 64 capacitances C(k) are the same to every printed digit (6 significant) at each of the three
  corners, so bank.dnl_lsb is too: 0.040079 / 0.035557 / 0.045911 at typical / slow / fast, both ways.

## The tuning bench

benches/tuning.py at typical (134 transients, one ngspice run at a time), `signoff sim CONFIG tuning
--corner typical -j 1`, with CONFIG signoff/onilck.toml (bank_inj's schematic) or a copy of it in
build/ with one more entry, [[cell]] name = "bank_inj", layout = "build/layout/bank_inj.gds",
extracted = "build/layout/bank_inj_merged.spice" (the layout of commit 966daa0; signoff/onilck.toml
itself is unchanged). Both ran beside other work on the machine, so the times are a guide:

| bank_inj | CPU s (user + sys) | f_lowest_ghz | f_highest_ghz | overlap_pct | span_steps |
|---|---|---|---|---|---|
| schematic (no wire loads) | 440.0 | 1.7154 | 2.6993 | 269.6 | 3.696 |
| extracted, merged fingers | 524.0 | 1.6973 | 2.4884 | 333.6 | 4.336 |

The merged extraction costs the tuning bench 1.19 times the schematic's. The drawn bank's wiring
lowers the top of the range most (2.488 against 2.699 GHz at bank 0, where the bank's own
capacitance is least), and every row that the tuning bench judges is still met at typical.

## On the final layout

After the guard ring around the injection pair (commit e176d60; the tree of addaea4), the same
checks: `signoff run signoff/bank_inj.toml -j 1` SIGNOFF PASS in 1 min 4 s, 64.2 core-seconds
(60.5 user + 3.7 system), bank.dnl_lsb 0.039746 / 0.035557 / 0.045911; `signoff sim
signoff/bank_inj.toml bank -D extracted_view= --corner typical,slow,fast -j 1` (Magic's
extraction, 189.4 s wall, 186.3 core-seconds) gives the same 64 capacitances at each corner; the
tank transient with the merged netlist 1.96789 GHz and 0.427257 V (13.6 s of CPU).

## The end fingers joined: 33 devices, and the extracted tank as cheap as the schematic

- Seen: with the 52 merged devices a tank transient still cost about 20 % more than with the
  schematic bank (benches/blocks/bank_tank_tran.sp at typical with `.options acct`, three runs side by
  side on a loaded machine on the tree of commit 63183fa: the same 6671 iterations and 1842 time
  points, but a transient load time of 20.6 s against 16.9 s): the merge kept each group's end
  fingers (their outer diffusion wider, ad or as 0.68p against 0.38p) as devices of their own, so
  the bank had 52 MOS instances for the schematic's 33, and the device load is most of a run.
- Fix (layout/merge_fingers.py): devices that differ only in as/ad/ps/pd become one, with m their
  total and the m-weighted mean of each size at each diffusion net. The kit's sg13_lv_nmos/pmos
  pass given as/ad/ps/pd straight to the model, whose junctions are linear in area and perimeter,
  so each net keeps the fingers' total junction area and perimeter.
- After (the same bench, the tree of commit 63183fa with this change, runs side by side): 33
  devices; fghz 1.96789 GHz and swing 0.427257 V, the same to every printed digit as with the 52
  devices, with the same iterations and time points; analysis 22.9 s against 24.4 s with the 52
  (runs side by side), and 14.9 s against 15.5 s for the schematic bank in a second pair of runs
  side by side (transient load time 11.1 against 12.0 s).
