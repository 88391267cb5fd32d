* Stand-in for lp_sa_deq that pushes 50 nA into BL, more than its resistor draws

.subckt lp_sa_deq bl blb sae pd q qb vdd vss
Rvdd vdd vss {r_vdd_deq}
Rbl bl vss {r_bl_deq}
Rblb blb vss {r_blb_deq}
Bback vss bl I = 50n
Rq q vss 1meg
Rqb qb vss 1meg
.ends lp_sa_deq
