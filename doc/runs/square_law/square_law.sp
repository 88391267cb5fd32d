square-law fit of sg13_lv_nmos and sg13_lv_pmos
.include corner.inc
.csparam vdd={vdd}

* supply and gate sweep
Vdd vdd 0 {vdd}
Vg g 0 0
Ep gp 0 vdd g 1

* saturation, Vds = VDD
Vn13 vdd dn13 0
Vn20 vdd dn20 0
Vn26 vdd dn26 0
Vp13 dp13 0 0
Vp26 dp26 0 0
Xn13 dn13 g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
Xn20 dn20 g 0 0 sg13_lv_nmos w=1u l=0.20u ng=1
Xn26 dn26 g 0 0 sg13_lv_nmos w=1u l=0.26u ng=1
Xp13 dp13 gp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xp26 dp26 gp vdd vdd sg13_lv_pmos w=1u l=0.26u ng=1

* pmos on-resistance, Vgs = -VDD, Vds = -50 mV
Vron dron 0 {vdd-0.05}
Xron dron 0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* gate capacitance, channel on
Vcn13 cn13 0 dc {vdd} ac 1
Vcn26 cn26 0 dc {vdd} ac 1
Vcp13 cp13 0 dc 0 ac 1
Vcp26 cp26 0 dc 0 ac 1
Xcn13 0 cn13 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
Xcn26 0 cn26 0 0 sg13_lv_nmos w=1u l=0.26u ng=1
Xcp13 vdd cp13 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xcp26 vdd cp26 vdd vdd sg13_lv_pmos w=1u l=0.26u ng=1

* gate capacitance, channel off
Vfn13 fn13 0 dc 0 ac 1
Vfn26 fn26 0 dc 0 ac 1
Vfp13 fp13 0 dc {vdd} ac 1
Vfp26 fp26 0 dc {vdd} ac 1
Xfn13 0 fn13 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
Xfn26 0 fn26 0 0 sg13_lv_nmos w=1u l=0.26u ng=1
Xfp13 vdd fp13 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xfp26 vdd fp26 vdd vdd sg13_lv_pmos w=1u l=0.26u ng=1

.control
let half = vdd/2
let step = vdd/20
dc vg 0 $&vdd $&step

* Id at VDD/2 (index 10) and VDD (index 20)
foreach dev n13 n20 n26 p13 p26
  let ia = abs(i(v$dev)[10])
  let ib = abs(i(v$dev)[20])
  let slope = (sqrt(ib) - sqrt(ia))/half
  let vth = half - sqrt(ia)/slope
  let beta = 2*slope*slope
  echo "id_a_$dev = $&ia"
  echo "id_b_$dev = $&ib"
  echo "vth_$dev = $&vth"
  echo "beta_$dev = $&beta"
end

op
let ron = 0.05/abs(i(vron))
echo "ron_p13 = $&ron"

* capacitance from the gate current at 1 MHz
ac lin 1 1meg 1meg
foreach dev cn13 cn26 cp13 cp26 fn13 fn26 fp13 fp26
  let c = abs(imag(i(v$dev)))/(2*pi*1e6)
  echo "cg_$dev = $&c"
end
let cox_n = (abs(imag(i(vcn26))) - abs(imag(i(vcn13))))/(2*pi*1e6)/0.13
let cox_p = (abs(imag(i(vcp26))) - abs(imag(i(vcp13))))/(2*pi*1e6)/0.13
echo "cg_area_n = $&cox_n"
echo "cg_area_p = $&cox_p"
.endc
.end
