* Saturation current of the header mph, 2.4 um / 0.13 um in eight fingers

.include corner.inc
.csparam vdd={vdd}

Vs s 0 {vdd}
Vg g 0 0
* current from the header into the grounded drain, counted into the + node of Vd
Vd d 0 0
Xmph d g s s sg13_lv_pmos w=2.4u l=0.13u ng=8

.control
op
let id_sat = i(vd)
echo id_sat = $&id_sat
.endc
.end
