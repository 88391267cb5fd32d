off-currents of one device of each kind at the power-down bias of lp_sa_deq and lp_sa_conv
.include corner.inc

* PD high, SAE low, BL and BLB at VDD
Vdd vdd 0 {vdd}
Vsm sm 0 {vdd}

* Every terminal has its own 0 V source from its bias node, so that
* i(v<device>_<terminal>) is the current into that terminal.

* footer mn4, 2.0 / 0.20 um: drain on SM, gate on SAE
Vfooter_d vdd footer_d 0
Vfooter_g 0 footer_g 0
Vfooter_s 0 footer_s 0
Vfooter_b 0 footer_b 0
Xfooter footer_d footer_g footer_s footer_b sg13_lv_nmos w=2u l=0.2u ng=4

* pass PMOS mp1, 1.0 / 0.13 um, on: SO and BL at VDD, gate on SAE
Vpass_d vdd pass_d 0
Vpass_g 0 pass_g 0
Vpass_s vdd pass_s 0
Vpass_b vdd pass_b 0
Xpass pass_d pass_g pass_s pass_b sg13_lv_pmos w=1u l=0.13u ng=2

* DEQ PMOS mp4a, 0.5 / 0.13 um, on: SM and SO at VDD
Vdeq_d vdd deq_d 0
Vdeq_g 0 deq_g 0
Vdeq_s vdd deq_s 0
Vdeq_b vdd deq_b 0
Xdeq deq_d deq_g deq_s deq_b sg13_lv_pmos w=0.5u l=0.13u ng=1

* latch NMOS mn1 of lp_sa_deq, 2.0 / 0.26 um: SO, SOB and SM at VDD
Vlatch_d vdd latch_d 0
Vlatch_g vdd latch_g 0
Vlatch_s vdd latch_s 0
Vlatch_b 0 latch_b 0
Xlatch latch_d latch_g latch_s latch_b sg13_lv_nmos w=2u l=0.26u ng=4

* inverter PMOS mpq, 1.0 / 0.13 um, off: gate on SOB, drain on Q at 0 V
Vinvp_d 0 invp_d 0
Vinvp_g vdd invp_g 0
Vinvp_s vdd invp_s 0
Vinvp_b vdd invp_b 0
Xinvp invp_d invp_g invp_s invp_b sg13_lv_pmos w=1u l=0.13u ng=2

* inverter NMOS mnq, 0.5 / 0.13 um, on: gate on SOB, Q at 0 V
Vinvn_d 0 invn_d 0
Vinvn_g vdd invn_g 0
Vinvn_s 0 invn_s 0
Vinvn_b 0 invn_b 0
Xinvn invn_d invn_g invn_s invn_b sg13_lv_nmos w=0.5u l=0.13u ng=1

* header mph, 2.4 / 0.13 um, off with VV pulled to 0 V, for reference
Vheader_d 0 header_d 0
Vheader_g vdd header_g 0
Vheader_s vdd header_s 0
Vheader_b vdd header_b 0
Xheader header_d header_g header_s header_b sg13_lv_pmos w=2.4u l=0.13u ng=8

* lp_sa_conv: footer and latch NMOS mn1 apart, each with SM on Vsm
Vcfooter_d sm cfooter_d 0
Vcfooter_g 0 cfooter_g 0
Vcfooter_s 0 cfooter_s 0
Vcfooter_b 0 cfooter_b 0
Xcfooter cfooter_d cfooter_g cfooter_s cfooter_b sg13_lv_nmos w=2u l=0.2u ng=4
Vclatch_d vdd clatch_d 0
Vclatch_g vdd clatch_g 0
Vclatch_s sm clatch_s 0
Vclatch_b 0 clatch_b 0
Xclatch clatch_d clatch_g clatch_s clatch_b sg13_lv_nmos w=2u l=0.26u ng=4

.control
op
foreach device footer pass deq latch invp invn header
  foreach terminal d g s b
    let current = 1e9 * i(v{$device}_{$terminal})
    echo {$device}_i{$terminal}_na = $&current
  end
end

* SM of lp_sa_conv settles where mn1 delivers what the footer draws
let step = 0.5m
dc vsm 0.6 $&vdd $&step
let balance = -i(vclatch_s) - i(vcfooter_d)
meas dc sm_conv when balance = 0
echo sm_conv_v = $&sm_conv
alter vsm dc = $&sm_conv
op
foreach device cfooter clatch
  foreach terminal d g s b
    let current = 1e9 * i(v{$device}_{$terminal})
    echo {$device}_i{$terminal}_na = $&current
  end
end
.endc
.end
