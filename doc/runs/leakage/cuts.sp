leakage cuts: footer and inverter PMOS length, and stacked off devices
.include corner.inc

Vdd vdd 0 {vdd}

* footer NMOS, W = 2 um in four fingers, off (gate 0) and on (gate VDD)
Voff13 vdd doff13 0
Voff16 vdd doff16 0
Voff20 vdd doff20 0
Voff26 vdd doff26 0
Voff30 vdd doff30 0
Voff40 vdd doff40 0
Voff50 vdd doff50 0
Xoff13 doff13 0 0 0 sg13_lv_nmos w=2u l=0.13u ng=4
Xoff16 doff16 0 0 0 sg13_lv_nmos w=2u l=0.16u ng=4
Xoff20 doff20 0 0 0 sg13_lv_nmos w=2u l=0.20u ng=4
Xoff26 doff26 0 0 0 sg13_lv_nmos w=2u l=0.26u ng=4
Xoff30 doff30 0 0 0 sg13_lv_nmos w=2u l=0.30u ng=4
Xoff40 doff40 0 0 0 sg13_lv_nmos w=2u l=0.40u ng=4
Xoff50 doff50 0 0 0 sg13_lv_nmos w=2u l=0.50u ng=4
Von13 vdd don13 0
Von16 vdd don16 0
Von20 vdd don20 0
Von26 vdd don26 0
Von30 vdd don30 0
Von40 vdd don40 0
Von50 vdd don50 0
Xon13 don13 vdd 0 0 sg13_lv_nmos w=2u l=0.13u ng=4
Xon16 don16 vdd 0 0 sg13_lv_nmos w=2u l=0.16u ng=4
Xon20 don20 vdd 0 0 sg13_lv_nmos w=2u l=0.20u ng=4
Xon26 don26 vdd 0 0 sg13_lv_nmos w=2u l=0.26u ng=4
Xon30 don30 vdd 0 0 sg13_lv_nmos w=2u l=0.30u ng=4
Xon40 don40 vdd 0 0 sg13_lv_nmos w=2u l=0.40u ng=4
Xon50 don50 vdd 0 0 sg13_lv_nmos w=2u l=0.50u ng=4

* inverter PMOS, W = 1 um in two fingers, off and on
Vpoff13 dpoff13 0 0
Vpoff18 dpoff18 0 0
Vpoff26 dpoff26 0 0
Xpoff13 dpoff13 vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
Xpoff18 dpoff18 vdd vdd vdd sg13_lv_pmos w=1u l=0.18u ng=2
Xpoff26 dpoff26 vdd vdd vdd sg13_lv_pmos w=1u l=0.26u ng=2
Vpon13 dpon13 0 0
Vpon18 dpon18 0 0
Vpon26 dpon26 0 0
Xpon13 dpon13 0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
Xpon18 dpon18 0 vdd vdd sg13_lv_pmos w=1u l=0.18u ng=2
Xpon26 dpon26 0 vdd vdd sg13_lv_pmos w=1u l=0.26u ng=2

* footer over a sleep NMOS of 1, 2 and 4 um at L = 0.13 um, both off
Vstack1 vdd dstack1 0
Vstack2 vdd dstack2 0
Vstack4 vdd dstack4 0
Xfoot1 dstack1 0 mid1 0 sg13_lv_nmos w=2u l=0.2u ng=4
Xfoot2 dstack2 0 mid2 0 sg13_lv_nmos w=2u l=0.2u ng=4
Xfoot4 dstack4 0 mid4 0 sg13_lv_nmos w=2u l=0.2u ng=4
Xsleep1 mid1 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=2
Xsleep2 mid2 0 0 0 sg13_lv_nmos w=2u l=0.13u ng=4
Xsleep4 mid4 0 0 0 sg13_lv_nmos w=4u l=0.13u ng=8

* both inverter PMOS behind the header, all off, Q and QB at 0 V
Vbehind vdd vbehind 0
Xhead vv vdd vbehind vdd sg13_lv_pmos w=2.4u l=0.13u ng=8
Xinv1 0 vdd vv vdd sg13_lv_pmos w=1u l=0.13u ng=2
Xinv2 0 vdd vv vdd sg13_lv_pmos w=1u l=0.13u ng=2

.control
op
foreach length 13 16 20 26 30 40 50
  let current = 1e9 * i(voff{$length})
  echo footer_off_l{$length}_na = $&current
  let current = 1e6 * i(von{$length})
  echo footer_on_l{$length}_ua = $&current
end
foreach length 13 18 26
  let current = 1e9 * i(vpoff{$length})
  echo invp_off_l{$length}_na = $&current
  let current = 1e6 * i(vpon{$length})
  echo invp_on_l{$length}_ua = $&current
end
foreach width 1 2 4
  let current = 1e9 * i(vstack{$width})
  let middle = 1e3 * v(mid{$width})
  echo stack_w{$width}_na = $&current
  echo stack_w{$width}_mid_mv = $&middle
end
let current = 1e9 * i(vbehind)
let middle = v(vv)
echo behind_header_na = $&current
echo behind_header_vv_v = $&middle
.endc
.end
