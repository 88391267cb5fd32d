* lp_sa_deq, hand-written, X1 without its bulk terminal
.subckt lp_sa_deq BL BLB SAE PD Q QB VDD VSS
X0 vv PD VDD VDD sg13_lv_pmos ad=0.415p pd=1.83u as=0.565p ps=3.13u w=1u l=0.13u pre_layout=0
X1 so SAE BL sg13_lv_pmos ad=0.2075p pd=1.33u as=0.2825p ps=2.13u w=0.5u l=0.13u pre_layout=0
X2 sob SAE BLB VDD sg13_lv_pmos ad=0.2075p pd=1.33u as=0.2825p ps=2.13u w=0.5u l=0.13u pre_layout=0
X3 so sob vv VDD sg13_lv_pmos ad=0.105p pd=1u as=0.105p ps=1u w=0.3u l=0.26u pre_layout=0
X4 sob so vv VDD sg13_lv_pmos ad=0.105p pd=1u as=0.105p ps=1u w=0.3u l=0.26u pre_layout=0
X5 so sob sm VSS sg13_lv_nmos ad=0.175p pd=1.2u as=0.25p ps=1.5u w=0.5u l=0.26u pre_layout=0
X6 sob so smb VSS sg13_lv_nmos ad=0.175p pd=1.2u as=0.25p ps=1.5u w=0.5u l=0.26u pre_layout=0
X7 sm SAE VSS VSS sg13_lv_nmos ad=0.19p pd=1.26u as=0.19p ps=1.26u w=0.5u l=0.2u pre_layout=0
X8 smb SAE VSS VSS sg13_lv_nmos ad=0.19p pd=1.26u as=0.19p ps=1.26u w=0.5u l=0.2u pre_layout=0
X9 sm SAE so VDD sg13_lv_pmos ad=0.2825p pd=2.13u as=0.2825p ps=2.13u w=0.5u l=0.13u pre_layout=0
X10 smb SAE sob VDD sg13_lv_pmos ad=0.2825p pd=2.13u as=0.2825p ps=2.13u w=0.5u l=0.13u pre_layout=0
X11 QB so VDD VDD sg13_lv_pmos ad=0.2075p pd=1.33u as=0.2825p ps=2.13u w=0.5u l=0.13u pre_layout=0
X12 QB so VSS VSS sg13_lv_nmos ad=0.2825p pd=2.13u as=0.2825p ps=2.13u w=0.5u l=0.13u pre_layout=0
X13 Q sob VDD VDD sg13_lv_pmos ad=0.2075p pd=1.33u as=0.2825p ps=2.13u w=0.5u l=0.13u pre_layout=0
X14 Q sob VSS VSS sg13_lv_nmos ad=0.2825p pd=2.13u as=0.2825p ps=2.13u w=0.5u l=0.13u pre_layout=0
X15 sm VSS sm VSS sg13_lv_nmos ad=0.05p pd=0.35u
+ as=0.05p ps=0.35u w=0.5u l=0.26u pre_layout=0
X16 smb VSS smb VSS sg13_lv_nmos ad=0.1p pd=0.7u as=0 ps=0 w=0.5u l=0.26u pre_layout=0
Cw0 BL so 0.7f
Cw1 BLB sob 7e-16
Cw2 BL SAE 0.83f
Cw3 BLB SAE 0.83f
Cw4 so VDD 2.5f
Cw5 sob VDD 1.5f
Cw6 sob VDD 1.0f
Cw7 so VSS 0.2f
Cw8 sob VSS 2e-16
Cw9 so smb 0.6f
Cw10 sob sm 0.6f
Cw11 so sob 1.0e-16
Cw12 sm VSS 2.4e-16
Cw13 SMB VSS 0.24f
Cw14 sm SAE 0.5f
Cw15 smb SAE 0.5f
Cw16 Q sob 0.9f
Cw17 QB so 0.9f
Cw18 Q VDD 0.8f
Cw19 QB VDD 0.8f
Cw20 BL BLB 1.5e-16
Cw21 Q QB 1.1f
Cw22 so vv 1.3f
Cw23 sob vv 1.3f
Cw24 PD vv 1.0f
Cw25 PD VDD 1.6f
Cw26 VDD VSS 2.2f
Cw27 sm smb 0.3f
.ends lp_sa_deq
