* ss, 1.08 V, -55 C
* the kit's .spiceinit puts the model folder on the sourcepath
.lib cornerMOSlv.lib mos_ss
.temp -55
.param vdd=1.08
