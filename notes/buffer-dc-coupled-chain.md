# buf_cml2cmos: mismatch spread of a DC-coupled chain after the self-biased input stage

- Circuit: self-biased input inverters, weak cross-coupled pairs at stages 1 and 2, stages 2 to 5
  DC coupled.
- Seen (benches/blocks/buf_cml2cmos.sp with the kit's mismatch sections, 10 seeds a point): slow
  0.2 V duty 49.61 to 53.17 % (sd 1.06), typical 0.2 V 49.90 to 51.88 %; the worst sample fails the
  specification's 47 to 53 %. Cause: stage 2 onwards slice a slow, not yet square waveform at their
  own trip points; a few mV of threshold offset and the difference between each trip point and the
  waveform's mid level move the crossings, and the duty error grew stage by stage (seen on the
  internal nodes: 50.5 % after stage 1 to 52.6 % at out). Removing the cross-coupled pairs left the
  spread as it was (slow 0.2 V: 49.32 to 52.75 %).
- Fix: stages 2 and 3 also AC coupled (cap_cmim 96 fF) and self-biased (rppd 21 kohm): each slices
  its input at the input's mean, so each stage's offset cancels and a duty error is pulled back.
- After (10 seeds, slow 0.2 V): 50.26 to 51.35 %, and supply power fell from 3.29 to 2.98 mW at
  typical 0.4 V.
