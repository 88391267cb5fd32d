* Stand-in for lp_sa_deq that has no operating point

.subckt lp_sa_deq bl blb sae pd q qb vdd vss
Rvdd vdd vss {r_vdd_deq}
Rbl bl vss {r_bl_deq}
Rblb blb vss {r_blb_deq}
Bbroken broken vss V = sqrt(-1 - v(vdd, vss))
Rbroken broken vss 1meg
Rq q vss 1meg
Rqb qb vss 1meg
.ends lp_sa_deq
