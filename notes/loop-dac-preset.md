# Loop bench: the transistor loop's DAC preset left slow's pulses 15.78 ps off

- Seen (the sign-off run of 89f5975, loop bench at slow): inj_offset_ps -15.78 ps, where typical
  and fast read +1.09 and +1.36 ps; period_pp_ps 4.22 ps and spur -44.4 dBc, slow's worst.
- Cause: the transistor run starts in SLOW from preset codes through CTRL.track_start and the zero
  calibration never runs on transistors, so the run locks where its preset DAC puts the tank's
  free-running frequency: the SLOW tracker moves the DAC too slowly to matter within the run's few
  tens of cycles. The preset DAC was the model's: where the model's drift tracking settles (the
  detector's zero on the model's pull curve), carried from the one check transient at the
  calibration's code by the law's local gain. At slow the law's gain there is a third low (417
  against a measured 630 kHz a code: its varactor table is linear between codes 94, 108 and 127),
  and the model's detector zero is its own: the preset lay 1.56 LSB, about 490 ppm, below the
  code at which the transistors run at 16 f_ref (`build/venv/bin/python benches/model.py --loop
  --corner slow` outside signoff on the tree of commit 464aac4, which prints the former preset as
  loop: dac_model_tracker, 106.50, beside the new 108.06). A drift of 490 to 540 ppm is 4 ps a
  reference cycle, which the pull takes back at a phase some 15 ps from the zero-pull point.
- Fix (onilck/looprun.py, docs/loop.md step 3): the preset DAC, whole and fraction, where the
  transistors' own tank runs at 16 f_ref, as the product's zero calibration leaves it: check
  transients at the two whole codes that bracket 16 f_ref (the law's estimate from the first check
  says where to look), the fraction read between them; the residual is printed (preset_df_ppm).
  Bank, trim and pol stay the model's calibration's.
- After (the same command at typical and slow on the tree of commit 464aac4; docs/loop.md,
  Figures): preset_df_ppm -0.70 / -0.31; inj_offset_ps +1.27 / -2.44 ps; at slow period_pp_ps
  3.54 ps, spur -50.0 dBc, wander 1.51 ps, agreement 1.96 % (against 4.22 ps, -44.4 dBc, 1.80 ps
  and 5.00 % in the sign-off run of 89f5975, the same design and codes under signoff). The
  cost: one more 58 ns check at typical, three at slow (75.9 and 167.2 core-seconds for all the
  checks with their operating points). Fast was not run.
