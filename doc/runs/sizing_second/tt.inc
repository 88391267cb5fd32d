* tt, 1.2 V, 25 C, no mismatch, with the rows' vdiff and cload
* the kit's .spiceinit puts the model folder on the sourcepath
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.param cload=10f
.param vdiff=0.1
