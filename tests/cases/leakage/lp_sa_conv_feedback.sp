* Stand-in for lp_sa_conv that pushes 50 nA into BLB, more than its resistor draws

.subckt lp_sa_conv bl blb sae pd q qb vdd vss
Rvdd vdd vss {r_vdd_conv}
Rbl bl vss {r_bl_conv}
Rblb blb vss {r_blb_conv}
Bback vss blb I = 50n
Rq q vss 1meg
Rqb qb vss 1meg
.ends lp_sa_conv
