* Stand-in for lp_sa_conv with nothing on BLB

.subckt lp_sa_conv bl blb sae pd q qb vdd vss
Rvdd vdd vss {r_vdd_conv}
Rbl bl vss {r_bl_conv}
Rq q vss 1meg
Rqb qb vss 1meg
.ends lp_sa_conv
