* Stand-in for lp_sa_deq: ideal comparator that trips at vin = trip_deq

.subckt lp_sa_deq bl blb sae pd q qb vdd vss
* 0 before SAE rises, 1 once it is high
Bfire fire vss V = max(0, min(1, v(sae, vss) / v(vdd, vss)))
* 1 when vin is above the trip point, 0 below, over a 0.1 mV width
Bside side vss V = 0.5 * (1 + tanh((v(bl, blb) - {trip_deq}) / 0.1m))

* both nodes sit at VDD until SAE fires, then the losing side falls
Bso so vss V = v(vdd, vss) * (1 - v(fire, vss) * (1 - v(side, vss)))
Bsob sob vss V = v(vdd, vss) * (1 - v(fire, vss) * v(side, vss))
Bq q vss V = v(vdd, vss) - v(sob, vss)
Bqb qb vss V = v(vdd, vss) - v(so, vss)
.ends lp_sa_deq
