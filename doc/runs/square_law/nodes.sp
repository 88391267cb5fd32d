lp_sa_deq node capacitance at precharge
.include corner.inc

* precharge state, SAE and PD low
Vdd vdd 0 {vdd}
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}
Vsae sae 0 0
Vpd pd 0 0

* SO and SM driven together, SOB and SMB held
Vso so 0 dc {vdd} ac 1
Vsm sm 0 dc {vdd} ac 1
Vsob sob 0 {vdd}
Vsmb smb 0 {vdd}
Vqb qb 0 dc 0 ac 0
Cq q 0 10f
Cqb qb 0 10f

* terminals on SO
Vso_mp1 so so_mp1 0
Vso_mp0 so so_mp0 0
Vso_mn1 so so_mn1 0
Vso_mp4a so so_mp4a 0
Vso_mn3 so so_mn3 0
Vso_mp2 so so_mp2 0
Vso_mpqb so so_mpqb 0
Vso_mnqb so so_mnqb 0

* terminals on SM
Vsm_mn1 sm sm_mn1 0
Vsm_mn4 sm sm_mn4 0
Vsm_mp4a sm sm_mp4a 0
Vsm_dummy sm sm_dummy 0

* starting sizes
Xmph vv pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
Xmp1 so_mp1 sae bl vdd sg13_lv_pmos w=1u l=0.13u ng=2
Xmp3 sob sae blb vdd sg13_lv_pmos w=1u l=0.13u ng=2
Xmp0 so_mp0 sob vv vdd sg13_lv_pmos w=1.2u l=0.26u ng=4
Xmp2 sob so_mp2 vv vdd sg13_lv_pmos w=1.2u l=0.26u ng=4
Xmp4a sm_mp4a sae so_mp4a vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xmp4b smb sae sob vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xmpq q sob vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
Xmpqb qb so_mpqb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
Xmn1 so_mn1 sob sm_mn1 0 sg13_lv_nmos w=2u l=0.26u ng=4
Xmn3 sob so_mn3 smb 0 sg13_lv_nmos w=2u l=0.26u ng=4
Xmn4 sm_mn4 sae 0 0 sg13_lv_nmos w=2u l=0.2u ng=4
Xmn5 smb sae 0 0 sg13_lv_nmos w=2u l=0.2u ng=4
Xmnq q sob 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
Xmnqb qb so_mnqb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1

* dummies
Xmp0_d1l vv vdd vv vdd sg13_lv_pmos w=0.3u l=0.26u ng=1
Xmp0_d1r vv vdd vv vdd sg13_lv_pmos w=0.3u l=0.26u ng=1
Xmp0_d2l vv vdd vv vdd sg13_lv_pmos w=0.3u l=0.26u ng=1
Xmp0_d2r vv vdd vv vdd sg13_lv_pmos w=0.3u l=0.26u ng=1
Xmp2_d1l vv vdd vv vdd sg13_lv_pmos w=0.3u l=0.26u ng=1
Xmp2_d1r vv vdd vv vdd sg13_lv_pmos w=0.3u l=0.26u ng=1
Xmp2_d2l vv vdd vv vdd sg13_lv_pmos w=0.3u l=0.26u ng=1
Xmp2_d2r vv vdd vv vdd sg13_lv_pmos w=0.3u l=0.26u ng=1
Xmn1_d1l sm_dummy 0 sm_dummy 0 sg13_lv_nmos w=0.5u l=0.26u ng=1
Xmn1_d1r sm_dummy 0 sm_dummy 0 sg13_lv_nmos w=0.5u l=0.26u ng=1
Xmn1_d2l sm_dummy 0 sm_dummy 0 sg13_lv_nmos w=0.5u l=0.26u ng=1
Xmn1_d2r sm_dummy 0 sm_dummy 0 sg13_lv_nmos w=0.5u l=0.26u ng=1
Xmn3_d1l smb 0 smb 0 sg13_lv_nmos w=0.5u l=0.26u ng=1
Xmn3_d1r smb 0 smb 0 sg13_lv_nmos w=0.5u l=0.26u ng=1
Xmn3_d2l smb 0 smb 0 sg13_lv_nmos w=0.5u l=0.26u ng=1
Xmn3_d2r smb 0 smb 0 sg13_lv_nmos w=0.5u l=0.26u ng=1
Xmn4_d1l 0 0 0 0 sg13_lv_nmos w=0.5u l=0.2u ng=1
Xmn4_d1r 0 0 0 0 sg13_lv_nmos w=0.5u l=0.2u ng=1
Xmn4_d2l 0 0 0 0 sg13_lv_nmos w=0.5u l=0.2u ng=1
Xmn4_d2r 0 0 0 0 sg13_lv_nmos w=0.5u l=0.2u ng=1
Xmn5_d1l 0 0 0 0 sg13_lv_nmos w=0.5u l=0.2u ng=1
Xmn5_d1r 0 0 0 0 sg13_lv_nmos w=0.5u l=0.2u ng=1
Xmn5_d2l 0 0 0 0 sg13_lv_nmos w=0.5u l=0.2u ng=1
Xmn5_d2r 0 0 0 0 sg13_lv_nmos w=0.5u l=0.2u ng=1

.control
let w = 2*pi*1e6
ac lin 1 1meg 1meg

* capacitance of each terminal
foreach t so_mp1 so_mp0 so_mn1 so_mp4a so_mn3 so_mp2 so_mpqb so_mnqb sm_mn1 sm_mn4 sm_mp4a sm_dummy
  let c = abs(imag(i(v$t)))/w
  echo "c_$t = $&c"
end
let c_so = abs(imag(i(vso)))/w
let c_sm = abs(imag(i(vsm)))/w
let c_sum = c_so + c_sm
let r_mp1 = 1/abs(real(i(vso_mp1)))
echo "c_so = $&c_so"
echo "c_sm = $&c_sm"
echo "c_so_sm = $&c_sum"
echo "r_mp1 = $&r_mp1"
let tau = r_mp1*c_sum
echo "tau_lag = $&tau"

* output node, SO and SM held
alter vso acmag=0
alter vsm acmag=0
alter vqb acmag=1
ac lin 1 1meg 1meg
let c_qb = abs(imag(i(vqb)))/w
echo "c_qb = $&c_qb"
.endc
.end
