* The slow corner of the specification's limits: ss devices, wcs passives, 1.14 V, 100 C.
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerHBT.lib hbt_wcs
.lib cornerDIO.lib dio_ss
.temp 100
.param vdd=1.14
* the coil's Q at 2 GHz, read by circuits/coil.sp, as signoff's slow corner sets it (10 to 12 in the specification)
.param coil_q=10
* as signoff's header for its runs: the seed of any random source
.option seed=1
