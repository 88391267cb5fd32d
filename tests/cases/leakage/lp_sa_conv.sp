* Stand-in for lp_sa_conv: one resistor from each of VDD, BL and BLB to VSS

.subckt lp_sa_conv bl blb sae pd q qb vdd vss
Rvdd vdd vss {r_vdd_conv}
Rbl bl vss {r_bl_conv}
Rblb blb vss {r_blb_conv}
Rq q vss 1meg
Rqb qb vss 1meg
.ends lp_sa_conv
