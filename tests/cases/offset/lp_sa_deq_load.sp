* Stand-in for lp_sa_deq whose trip point shows the load on Q

.subckt lp_sa_deq bl blb sae pd q qb vdd vss
Bfire fire vss V = max(0, min(1, v(sae, vss) / v(vdd, vss)))

* Q is charged by 0.5 uA once SAE fires, and the trip point follows half of V(Q).
* With SAE rising from 100 ps to 120 ps, V(Q) at the 2.5 ns read is
* 1.195 fC over the load, so the figure is 59.75 mV at 10 fF and 29.875 mV at 20 fF.
Bq vss q I = 0.5u * v(fire, vss)
Rleak q vss 1G
Bside side vss V = 0.5 * (1 + tanh((v(bl, blb) - 0.5 * v(q, vss)) / 0.1m))

Bso so vss V = v(vdd, vss) * (1 - v(fire, vss) * (1 - v(side, vss)))
Bsob sob vss V = v(vdd, vss) * (1 - v(fire, vss) * v(side, vss))
Bqb qb vss V = v(vdd, vss) - v(so, vss)
.ends lp_sa_deq
