* Stand-in for lp_sa_deq: one resistor from each of VDD, BL and BLB to VSS

.subckt lp_sa_deq bl blb sae pd q qb vdd vss
Rvdd vdd vss {r_vdd_deq}
Rbl bl vss {r_bl_deq}
Rblb blb vss {r_blb_deq}
Rq q vss 1meg
Rqb qb vss 1meg
.ends lp_sa_deq
