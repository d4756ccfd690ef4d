* The typical corner of the specification's limits: tt devices, 1.2 V, 27 C.
* Found through the kit's model folder on ngspice's sourcepath (build/spiceinit/.spiceinit).
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.temp 27
.param vdd=1.2
* the coil's Q at 2 GHz, read by circuits/coil.sp, as signoff's typical corner sets it (10 to 12 in the specification)
.param coil_q=11
* as signoff's header for its runs: the seed of any random source
.option seed=1
