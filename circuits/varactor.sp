* varactor: inversion-mode MOS varactor pair of sg13_lv_nmos.
* Ports: outp outn vtune vss.
* Device choice: the kit's svaricap stops a transient above 50 C, so the varactor is sg13_lv_nmos,
* gate at outp/outn, source and drain tied to vtune, bulk at vss. Its RF form (rfmode=1) was tried
* first and aborted the tank's transient ("timestep too small" at vtune and at the model's internal
* gate node, bank 32, DAC 0, typical; notes/tank-varactor-rfmode.md), so the plain model (rfmode=0)
* is used; it has no gate resistance, so the varactor's loss is underestimated. With the tank's common mode at vdd, vtune = 0 gives Vgs = vdd (inverted
* channel, largest capacitance, lowest f); vtune = vdd gives Vgs about 0 (depleted, smallest).
* C-V (AC, gate at 1.2 V, typical, W=40u): 253 fF at vtune 0, 52 fF at vtune 1.2; the change sits
* between vtune 0.7 and 0.95 V (Vgs near Vth with the body effect of vtune), so most of the tuning is
* in the DAC's upper codes. Sizes: W=60u L=0.5u ng=60 each side (1u fingers): about 380 fF to 80 fF a
* side small-signal; sized so that the span over the DAC's range is at least 2.5 bank steps at every
* bank code (benches/tuning.py). L=0.5u keeps the channel resistance low in inversion.
* Junction areas: left at 0, the kit's formula gives as/ad/ps/pd from w and ng.
* Wire loads: vtune, 50 um at 0.1 fF/um = 5 fF.
* Bench: benches/tuning.py and the DAC sweep of onilck/tank.py (typical): span over DAC 0..127 is
* 3.8 to 5.5 bank steps (least 3.78, at bank 0), 58 MHz at bank 32, 37 to 100 MHz over the bank
* codes; at bank 35 the gain is 0.05 MHz/LSB at codes 0-16, 0.63 at 56-64, 0.85 at 80-88 (largest),
* 0.19 at 120-127: monotone, but most of the range is in codes 56 to 112.
.subckt varactor outp outn vtune vss
XVp vtune outp vtune vss sg13_lv_nmos w=60u l=0.5u ng=60 rfmode=0
XVn vtune outn vtune vss sg13_lv_nmos w=60u l=0.5u ng=60 rfmode=0
XWt vtune vss cap_cmim w=1.773u l=1.773u
.ends varactor
