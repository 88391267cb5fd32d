* lp_sa_deq reduced to the VV net: two header fingers and two latch PMOS sources
.subckt lp_sa_deq BL BLB SAE PD Q QB VDD VSS
X0 vv PD VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=0.13u
X1 VDD PD vv VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=0.13u
X2 so sob vv VDD sg13_lv_pmos ad=0.1p pd=1u as=0.2p ps=2u w=0.3u l=0.26u
C0 vv VDD 2f
C1 vv PD 1f
C2 so VDD 1f
.ends lp_sa_deq
