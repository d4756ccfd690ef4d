# The model's step against the transistor loop's decay, at the landing scan

The loop bench at typical on the working tree of this change (`signoff sim signoff/onilck.toml loop
--corner typical`; the version that scanned first at the law's prediction, then again at the
landing: the scan it used is the landing's, as in the committed version). The transistor deck runs
from the model's calibrated codes (bank 36, DAC 114, the fraction where the tracking settles:
110.89 after the check transient's scale), the first pulse 116.1 ps from the settled phase.

- The transistor loop's decay: adv_tr_ps (the tank's advance over its settled phase at each
  reference edge) 116.09, 82.69, 52.92, 30.65, 16.58, 8.72, 4.66, 2.62, 1.33, 0.41, ... ps. The
  ratios of successive advances while the advance lay 2 to 50 ps: 0.541, 0.526, 0.534, 0.562,
  0.508, median 0.534: a pull slope near 0.466 and, by H(z), a tracking bandwidth near 12.9 MHz.
- The model on the same start (adv_model_ps): 115.86, 83.45, 51.77, 30.56, 16.2, 7.1, 2.68, 0.7,
  ... ps; its ratios over 2 to 50 ps 0.53, 0.438, 0.377, 0.261 (median 0.408). Its slope at the lock
  point (+3.24 ps), from the fit: beta 0.530, and its step response gives track_bw 15.75 MHz (the
  model bench). The model decays about as the transistors do from 116 to 30 ps and faster below
  16 ps: its small-signal slope is about 14 % steeper than the transistors' (0.530 against 0.466),
  so its track_bw reads about 2.8 MHz above what the transistor decay implies.
- agree_pct 1.71 % (the largest difference, a share of the step), against 4.0 % at the sign-off run
  of 80d0295, where the loop ran at bank 35, DAC 98 from a curve scanned at bank 32, DAC 71.
- The injection phase offset (inj_offset_ps): -1.08 ps, against -5.5 ps before: with a0 read at the
  codes the loop runs at, the pulses sit where the model's detector zero puts them within the +-5 ps
  asked for (the bias of notes/loop-detector-zero-bias.md). The model's lock point is +3.24 ps; the
  transistors settle 4.3 ps below it.
- Other loop figures of that run: wander 1.05 ps, spur -31.97 dBc (unmet: -40 asked for; -33.6
  before), power 10.82 mW.
- Both say the same about the limit: at this landing the tracking bandwidth is over 12 MHz at
  typical, about 12.9 MHz by the transistors' decay and 15.75 MHz by the model. The loop decks of
  the sign-off run of 80d0295 (bank 35, DAC 98) decayed by a median 0.605 a cycle (about 10.2 MHz):
  one bank code and 16 DAC codes apart, the injection's pull differs by about 30 %. The calibration's
  bank is itself a near thing at typical (notes/model-pull-landing-scan.md: bank 36 lies 0.59 % below
  the target at DAC 96, at the edge of the search's near-enough window), so which of the two the
  product lands on is decided by a count of 254 or 255.
- Not compared: slow and fast (the loop bench was run at typical only).

## With the 92u tail, at every corner (the sign-off run of commit 1b60ef2)

The loop bench of `.ci/run` on a fresh clone of 1b60ef2. The ratios of successive advances
(adv_tr_ps) while the advance lay 2 to 50 ps, and what they imply by H(z), against the model's beta
at its lock point (model bench of the same run) and its track_bw:

| corner | transistor decay (median) | slope; bandwidth implied | model's beta; track_bw | agree_pct |
|---|---|---|---|---|
| typical | 0.598 | 0.402; 10.45 MHz | 0.423; 11.22 MHz | 1.45 % |
| slow | 0.705 | 0.295; 7.01 MHz | 0.344; 8.51 MHz | 1.36 % |
| fast | 0.643 | 0.357; 8.92 MHz | 0.395; 10.17 MHz | 15.75 % |

- The model's small-signal slope is 5 % (typical), 17 % (slow) and 11 % (fast) steeper than the
  transistors' decay; both say the tracking bandwidth is within 5 to 12 MHz.
- At fast the transistors' first pulse pulled 6.3 ps (110.75 to 104.43 ps) where the model's pulled
  22.3 ps (110.93 to 88.62); from the second cycle the two decay alike (the transistors' 104.43,
  84.12, 64.41, 46.83 ps against the model's 88.62, 66.68, 48.60, 34.32, one cycle behind). That one
  cycle is most of the 15.75 % (7.8 % with the 144u tail in the sign-off run of 80d0295). Why the
  first pulse at fast is weak was not found in this run; the first pulse comes one reference cycle
  after the preset start, so the tank's amplitude or the tail's source node may not have settled.
