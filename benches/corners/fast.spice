* The fast corner of the specification's limits: ff devices, bcs passives, 1.26 V, 0 C.
.lib cornerMOSlv.lib mos_ff
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.lib cornerHBT.lib hbt_bcs
.lib cornerDIO.lib dio_ff
.temp 0
.param vdd=1.26
* the coil's Q at 2 GHz, read by circuits/coil.sp, as signoff's fast corner sets it (10 to 12 in the specification)
.param coil_q=12
* as signoff's header for its runs: the seed of any random source
.option seed=1
