* ss, 1.08 V, 125 C, no mismatch
* the kit's .spiceinit puts the model folder on the sourcepath
.lib cornerMOSlv.lib mos_ss
.temp 125
.param vdd=1.08
.param cload=10f
