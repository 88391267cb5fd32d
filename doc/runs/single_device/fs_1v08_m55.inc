* fs, 1.08 V, -55 C, no mismatch
* the kit's .spiceinit puts the model folder on the sourcepath
.lib cornerMOSlv.lib mos_fs
.temp -55
.param vdd=1.08
.param cload=10f
