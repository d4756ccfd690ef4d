# Loop deck: the on bits' gates start at 0 V, and the whole-run junction figure reads it

- Seen (`build/venv/bin/python benches/model.py --loop --corner typical` outside signoff on the
  tree of commit 464aac4, bank 34 = bits 5 and 1 on, bank_inj extracted; read from that run's
  loop.raw with loopdeck.worst_pair): junction_fwd_run_v 0.381 V, bank bit 5's drain plate a5
  below vss at 0.486 ns, before the first reference edge (0.892 ns). At t = 0 the on bits' gates
  g1 and g5 are at 0 V, not at vdd: g1 rises through vdd/2 at about 0.31 ns, g5 at about 0.77 ns
  and reaches 1.1 V at 1.0 ns. Until then those switches are off, and their plates, preset at
  0 V, swing with the tank through their cap_cmim plates: a5 and b5 between -0.37 and +0.31 V.
  After the first reference edge the largest forward bias over the run is 0.150 V (XSW's drain p+
  to nw, 9.18 ns), and 0.097 V while locked.
- Cause, in part: the deck's presets hold the on bits' plates at vss, as a settled on bit holds
  them, but the bits' gates are not preset, and the operating point has every logic output low:
  in the same raw file the DAC bits d6..d0 (93 = 1011101), inj_en and div_rst read 0 V from t = 0
  to 0.224 ns, the logic's first input event (rst_n's rise at 1 to 2 ps, through the input bridge's
  10 ps) plus d_cosim's 200 ps, and only then their presets; the bank bits the same, and bank_inj's
  two inverters then take the gates up (819 fF at bit 5: under 1 ns from a step, bank_inj's header,
  bank_drive.sp). So the bridges' out_undef levels, which docs/loop.md ("The deck") said give the
  operating point the preset codes, do not hold there; why was not traced. vtune, preset at
  0.88056 V, is not moved by the DAC's 0.22 ns at code 0 (its mean over the first 4 ns 0.88115 V:
  the DAC's filter is 37 ns).
- Not fixed here: a fix (the gates gk and the inverters' nodes nbk in the presets, or the bridges'
  levels at the operating point) moves the deck's start and so the start run, the phase placement
  and every figure of the run; it wants its own runs. Until then junction_fwd_run_v, which reads
  the whole run from t = 0, reads this start at a bank with bit 5 on; its comment line on stderr
  gives the time of the worst, and junction_fwd_v (the locked window) does not see it.
