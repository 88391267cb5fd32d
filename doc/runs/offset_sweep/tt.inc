* offset at tt, 1.2 V, 25 C, mismatch, seed 1
* the kit's .spiceinit puts the model folder on the sourcepath
.lib cornerMOSlv.lib mos_tt_mismatch
.option seed=1
.temp 25
.param vdd=1.2
.param cload=10f
