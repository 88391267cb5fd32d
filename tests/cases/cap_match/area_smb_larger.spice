* lp_sa_deq, hand-written, SMB nmos junction area 1.1% over SM
.subckt lp_sa_deq BL BLB SAE VDD VSS
X0 so sob sm VSS sg13_lv_nmos ad=0.175p pd=1.2u as=0.25p ps=1.5u w=0.5u l=0.26u pre_layout=0
X1 sob so smb VSS sg13_lv_nmos ad=0.175p pd=1.2u as=0.175p ps=1.1u w=0.5u l=0.26u pre_layout=0
X2 so SAE BL VDD sg13_lv_pmos ad=0.2075p pd=1.33u as=0.2825p ps=2.13u w=0.5u l=0.13u pre_layout=0
X3 BLB SAE sob VDD sg13_lv_pmos ad=0.2825p pd=2.13u as=0.2075p ps=1.33u w=0.5u l=0.13u pre_layout=0
X4 sm SAE VSS VSS sg13_lv_nmos ad=0 pd=0 as=0.19p ps=1.26u w=0.5u l=0.2u pre_layout=0
X5 smb SAE VSS VSS sg13_lv_nmos ad=0.1789p pd=1.1u as=0.19p ps=1.26u w=0.5u l=0.2u pre_layout=0
X6 sm VSS sm VSS sg13_lv_nmos ad=0.05p pd=0.35u
+ as=0.05p ps=0.35u w=0.5u l=0.26u pre_layout=0
Cw0 BL so 0.7f
Cw1 BLB sob 7e-16
Cw2 so sob 1.0e-16
Cw3 so VSS 0.2f
Cw4 sob VSS 2e-16
Cw5 sm VSS 2.4e-16
Cw6 SMB VSS 0.24f
Cw7 BL BLB 1.5e-16
.ends lp_sa_deq
