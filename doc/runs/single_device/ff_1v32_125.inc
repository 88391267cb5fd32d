* ff, 1.32 V, 125 C, no mismatch
* the kit's .spiceinit puts the model folder on the sourcepath
.lib cornerMOSlv.lib mos_ff
.temp 125
.param vdd=1.32
.param cload=10f
