* Stand-in for lp_sa_deq whose split stays linear in vin: so - sob is
* gain_deq times (vin - trip_deq) once SAE is high, clipped at 0.5 V

.subckt lp_sa_deq bl blb sae pd q qb vdd vss
Bfire fire vss V = max(0, min(1, v(sae, vss) / v(vdd, vss)))
Bsplit split vss V = max(-0.5, min(0.5, {gain_deq} * (v(bl, blb) - {trip_deq})))
Bso so vss V = v(vdd, vss) - v(fire, vss) * (0.6 - v(split, vss) / 2)
Bsob sob vss V = v(vdd, vss) - v(fire, vss) * (0.6 + v(split, vss) / 2)
Bq q vss V = v(vdd, vss) - v(sob, vss)
Bqb qb vss V = v(vdd, vss) - v(so, vss)
.ends lp_sa_deq
