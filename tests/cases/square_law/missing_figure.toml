# small.toml without cd_zero in the row of sg13_lv_nmos at ng = 1, 1 um fingers, 0.26 um.
# Each vth and beta is a round number, and id_half and id_vdd follow from them at 1.2 V.

[corners.tt]
library = "mos_tt"
vdd = 1.2
temperature = 25

[[figures.sg13_lv_nmos.tt]]
ng = 1
finger_um = 0.5
length_um = 0.13
vth = 0.44
beta = 1.0e-3
id_half = 1.28e-5
id_vdd = 2.888e-4
ron = 800.0
cg_on = 2.2e-15
cg_off = 1.4e-15
cd_reverse = 0.9e-15
cd_zero = 1.1e-15

[[figures.sg13_lv_nmos.tt]]
ng = 1
finger_um = 0.5
length_um = 0.26
vth = 0.32
beta = 0.6e-3
id_half = 2.352e-5
id_vdd = 2.3232e-4
ron = 1100.0
cg_on = 3.8e-15
cg_off = 1.6e-15
cd_reverse = 0.9e-15
cd_zero = 1.1e-15

[[figures.sg13_lv_nmos.tt]]
ng = 1
finger_um = 1
length_um = 0.13
vth = 0.40
beta = 1.2e-3
id_half = 2.4e-5
id_vdd = 3.84e-4
ron = 730.0
cg_on = 2.0e-15
cg_off = 1.3e-15
cd_reverse = 0.8e-15
cd_zero = 1.0e-15

[[figures.sg13_lv_nmos.tt]]
ng = 1
finger_um = 1
length_um = 0.26
vth = 0.30
beta = 0.8e-3
id_half = 3.6e-5
id_vdd = 3.24e-4
ron = 1030.0
cg_on = 3.6e-15
cg_off = 1.5e-15
cd_reverse = 0.8e-15

[[figures.sg13_lv_nmos.tt]]
ng = 2
finger_um = 1
length_um = 0.13
vth = 0.40
beta = 1.2e-3
id_half = 2.4e-5
id_vdd = 3.84e-4
ron = 730.0
cg_on = 1.8e-15
cg_off = 1.1e-15
cd_reverse = 0.6e-15
cd_zero = 0.75e-15

[[figures.sg13_lv_nmos.tt]]
ng = 2
finger_um = 1
length_um = 0.26
vth = 0.30
beta = 0.8e-3
id_half = 3.6e-5
id_vdd = 3.24e-4
ron = 1030.0
cg_on = 3.4e-15
cg_off = 1.3e-15
cd_reverse = 0.6e-15
cd_zero = 0.75e-15

[[figures.sg13_lv_pmos.tt]]
ng = 1
finger_um = 1
length_um = 0.13
vth = 0.36
beta = 0.6e-3
id_half = 1.728e-5
id_vdd = 2.1168e-4
ron = 2000.0
cg_on = 1.6e-15
cg_off = 1.1e-15
cd_reverse = 0.66e-15
cd_zero = 0.86e-15

[[figures.sg13_lv_pmos.tt]]
ng = 1
finger_um = 1
length_um = 0.26
vth = 0.34
beta = 0.3e-3
id_half = 1.014e-5
id_vdd = 1.1094e-4
ron = 3800.0
cg_on = 3.3e-15
cg_off = 1.4e-15
cd_reverse = 0.66e-15
cd_zero = 0.86e-15
