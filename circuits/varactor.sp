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
* in the DAC's upper codes. Sizes: W=84u L=0.5u ng=84 each side (1u fingers): about 530 fF to 110 fF
* a side small-signal. L=0.5u keeps the channel resistance low in inversion.
* Why W=84u: the DAC's room after the bank search must cover the free-running frequency's drift over
* 0 to 100 C both ways at SEARCH_DAC 96 (rtl/bank_search.sv's budget): a calibration at 0 C at the
* highest landing needs the drift at code 96 above it at 100 C, one at 100 C at the lowest landing
* the drift there below it at 0 C. The span grows with W, and so does the varactor's own share of
* the drift (its C-V moves with Vth), beside the rest of the tank's, about 0.7 % of f at typical at
* the flat codes. At this size, with typical, slow and fast devices at 1.14 and 1.26 V (the drift
* bench's rows drift_room_heating and drift_room_cooling, transistors with the drawn cells
* extracted; python3 benches/drift.py --corner C --vdd V on the tree of 32da6cb), cooling holds at
* all six with +0.248 % of 16 f_ref at least (fast, 1.26 V, to code 1) and heating at five with
* +0.008 % at least (typical, 1.14 V, to code 126); heating with fast devices at 1.14 V is short:
* code 126 falls 0.064 % below 16 f_ref (bank 34). The sizes tried: notes/tank-temperature-budget.md;
* the supply's ends and the search codes tried: notes/drift-budget-supply.md.
* A larger W moves f by more a DAC LSB, and the transistor loop's wander with the DAC's dither:
* 2.64 / 2.08 / 2.33 ps at typical / slow / fast at this size, against the 3 ps of lock_typical and
* lock_corners (the sign-off run of b67f84b).
* Junction areas: left at 0, the kit's formula gives as/ad/ps/pd from w and ng.
* Wire loads: vtune, 50 um at 0.1 fF/um = 5 fF.
* Bench: the tuning bench at typical (`signoff sim signoff/onilck.toml tuning --corner typical`, the
* tree of 67aa7d2 with this size, bank_inj and inj_pair extracted): span over DAC 0..127 6.16 bank
* steps at least (span_steps), 71 MHz at bank 32, 51 to 123 MHz over the bank codes; adjacent
* codes' ranges overlap by 516 % of a step at least.
.subckt varactor outp outn vtune vss
XVp vtune outp vtune vss sg13_lv_nmos w=84u l=0.5u ng=84 rfmode=0
XVn vtune outn vtune vss sg13_lv_nmos w=84u l=0.5u ng=84 rfmode=0
XWt vtune vss cap_cmim w=1.773u l=1.773u
.ends varactor
