# The DAC's room for the temperature drift, on the drawn cells

- Seen (transistors, typical devices, coil Q 11, the tank level with bank_inj and inj_pair extracted,
  bias_beta, dac_r2r, buf_cml2cmos into 0.5 pF and div2_tspc as loads; codes from sources): at
  1.17 V bank 32 ran 2.000140 GHz at DAC 96 at 0 C and 1.999251 / 1.999698 GHz at DAC 126 / 127 at
  100 C: no code brought the tank back to 16 f_ref after a calibration at 0 C at the search's
  highest landing, so the tracker would rail, lock_detect's rail rule drop locked, and the
  sequencer start again from INJOFF.
- Cause: SEARCH_DAC 96 and its budget rested on a drift of 0.735 % (tools/temperature_drift.py at
  bank 34, DAC 82, the schematic bank, 162b37a) and on the room of older model laws. On the drawn
  cells the fall at fixed codes is 0.70 % at the varactor's flat codes (typical; 0.18 % at slow,
  0.75 % at fast) and grows to 0.98 to 1.04 % near 96, where the varactor's own shift with
  temperature adds; the room above 96 at 100 C is 0.94 to 0.96 %, and the cooling side (a
  calibration at 100 C at the lowest landing, then 0 C) is short too.
- The bench (tools/temperature_drift.py --budget --corner C --bank B; margins to 126 and to 1, in
  % of f), on the tree of b3cdda8 (varactor W 60u):

  | corner, bank | step | drift at 96 | up margin | lowest landing | drift there | down margin |
  |---|---|---|---|---|---|---|
  | typical 31 | 0.427 | 1.009 | -0.070 | 69.7 | 0.812 | -0.006 |
  | typical 32 | 0.551 | 0.982 | -0.036 | 65.7 | 0.748 | -0.096 |
  | slow 26 | 0.648 | 0.643 | +0.094 | 67.2 | 0.319 | +0.566 |
  | fast 35 | 0.457 | 1.042 | -0.082 | 64.4 | 0.834 | -0.282 |

  The logic bench's drift cases (ramp_{heating,cooling}_drift_CORNER: from preset codes at the
  two landings, each code's measured fall from 0 to 100 C over 640000 cycles) lost lock at typical
  and fast both ways and held at slow (67aa7d2).
- Attempt 1, SEARCH_DAC alone (the budget recomputed from the same measured curves at S = 96 to
  86, no new run): lowering S buys upward room and spends as much downward; the two margins' sum
  is -0.076 / -0.132 at typical (banks 31 / 32) and -0.364 at fast whatever S is. Out of reach:
  the varactor's span between codes 1 and 126 is smaller than the landing window (a step and
  1/256) and the two drifts together.
- Attempt 2, the varactor at W 78u (ng 78, 1.3 times the pair; the tree of b3cdda8 with that
  change): the span grows by 1.3 and so does the varactor's share of the drift (1.08 to 1.17 % at
  96). At S 96: typical b30 up +0.011, down +0.395; typical b32 +0.069 / +0.423; slow b26 +0.164 /
  +1.190; fast b34 +0.016 / +0.136. Recomputed at S 94: the least margin +0.061 (fast, down).
  The model bench at typical (outside signoff, the same tree): relock 23, relock_landings 24,
  drift_bw 71.7 kHz (the detector's dither grows with the LSB: the bandwidth does not scale with
  the varactor's gain), track_bw 7.77 MHz, jitter 0.451 ps.
- Attempt 3, the varactor at W 84u (ng 84, 1.4 times): S 96, margins to 126: typical b30 up +0.041,
  down +0.576; typical b32 +0.099 / +0.601; slow b26 +0.185 / +1.402; fast b34 +0.050 / +0.289 (to
  127: +0.072, +0.129, +0.190, +0.090). The transistor loop (`signoff sim signoff/onilck.toml loop
  --corner C` on that tree): every row met; wander 2.64 / 2.08 / 2.33 ps and agreement 6.46 / 18.88
  / 13.97 % at typical / slow / fast (1.42 ps and 2.78 % at typical on W 60u): the DAC's LSB now
  moves f by 1.4 times as much, and its dither the phase. The model bench (outside signoff): relock
  23 / 22 / 22, relock_landings 24 / 22 / 22, drift_bw 78.0 / 77.1 / 65.4 kHz. Kept.
- Tried beside it: W 100u (S 96: typical b30 +0.119 / +1.064, fast b34 +0.138 / +0.709), whose
  transistor loop at typical read wander 2.89 ps against its 3 (agreement 9.82 %): left. SEARCH_DAC
  94 with W 84u (+0.144 / +0.490 at typical b30, +0.148 / +0.209 at fast, from the same curves):
  the logic bench read 15 failures on its cases placed for 96 (python3 benches/logic.py on that
  tree, the landing and tie cases rewritten for 94): left.
- The logic bench's drift cases, rewritten from the W 84u tree's budget files and model bench runs
  (tools/logic_cases.py --only ...): all six pass (notes/logic-search-dac-temperature.md).
- Not moved with it: benches/buffer.sp's fixed codes (bank 32 DAC 94, bank 28 DAC 107, bank 36 DAC
  88, chosen on 1669aa7) and its start presets (b91e456): its tank now runs about 1 % below 2.000
  GHz there (the bench's f_ghz in the sign-off run of b67f84b; its header); the duty row is met.
  docs/tuning_curves.png is not redrawn either (README names its run).
- After: the budget at the corners' own supplies had left out the supply's ends; with fast devices
  at 1.14 V, W 84u and SEARCH_DAC 96 fall 0.064 % short heating. The drift bench now judges both
  ends at every corner's devices; the search codes tried against it: notes/drift-budget-supply.md.
