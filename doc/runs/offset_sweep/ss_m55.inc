* offset at ss, 1.08 V, -55 C, mismatch, seed 1
* the kit's .spiceinit puts the model folder on the sourcepath
.lib cornerMOSlv.lib mos_ss_mismatch
.option seed=1
.temp -55
.param vdd=1.08
.param cload=10f
