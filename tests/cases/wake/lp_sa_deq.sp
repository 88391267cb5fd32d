* Stand-in for lp_sa_deq in the wake bench: reads right once SAE fires at or after a ready time

.subckt lp_sa_deq bl blb sae pd q qb vdd vss
* edges in ns, as the clock below
.param edge=0.04

* virtual supply, an RC behind the header
Bheader header vss V = v(vdd, vss) * (1 - max(0, min(1, v(pd, vss) / v(vdd, vss))))
Rvv header vv {deq_vv_tau * 1e15}
Cvv vv vss 1f

* supply of the latch node on the lower bitline's side, which wakes at the glitch time
Blate late vss V = v(vv, vss) * max(0, min(1, (time * 1e9 - ({deq_glitch} * 1e9)) / {edge}))

* time since SAE crossed VDD/2, 1 V a nanosecond, as in the sense stand-in
Bfire fire vss V = max(0, min(1, v(sae, vss) / v(vdd, vss)))
Bclock vss clock I = 1m * v(fire, vss)
Bclear clock vss I = v(clock, vss) * max(0, 1 - 1000 * v(fire, vss))
Cclock clock vss 1p

* SAE time at VDD/2 in ns, which holds once SAE is up
Bfired fired vss V = time * 1e9 - v(clock, vss)

* right from the ready time on and outside the wrong window, else the stuck side wins (1 for SO)
Bread read vss V = 0.5 * (1 + tanh(v(bl, blb) / 1m))
Bright right vss V = u(v(fired, vss) - {deq_ready} * 1e9)
+ * (1 - u(v(fired, vss) - {deq_wrong_from} * 1e9) * u({deq_wrong_to} * 1e9 - v(fired, vss)))
Bwins wins vss V = v(right, vss) * v(read, vss) + (1 - v(right, vss)) * {deq_stuck}
Bdelay delay vss V = 1e9 * (v(read, vss) * {deq_one_delay} + (1 - v(read, vss)) * {deq_zero_delay})
* the losing side falls delay after SAE, or by itself at the time alone
Bfall fall vss V = max(max(0, min(1, (v(clock, vss) - v(delay, vss)) / {edge} + 0.5)),
+ max(0, min(1, (time * 1e9 - {deq_alone} * 1e9) / {edge} + 0.5)))

* the winning node dips by sag while SAE fires before sag_until, flat for an edge either side of the crossing
Bsag sag vss V = {deq_sag} * u({deq_sag_until} * 1e9 - v(fired, vss))
Bdip dip vss V = v(sag, vss) * max(0, min(1, 2 - abs(v(clock, vss) - v(delay, vss)) / {edge}))

* the winning node falls too, two edges after the crossing, while SAE fires before hold_from
Bdroop droop vss V = u({deq_hold_from} * 1e9 - v(fired, vss)) * max(0, min(1, (v(clock, vss) - v(delay, vss)) / {edge} - 2))

* Latch nodes wake with their supply until the losing side falls. They are
* sources, and start at 0 V because the deck's .ic holds VV there.
Bso so vss V = (v(read, vss) * v(vv, vss) + (1 - v(read, vss)) * v(late, vss)) * (1 - (1 - v(wins, vss)) * v(fall, vss))
+ * (1 - v(wins, vss) * v(droop, vss)) - v(wins, vss) * v(dip, vss)
Bsob sob vss V = (v(read, vss) * v(late, vss) + (1 - v(read, vss)) * v(vv, vss)) * (1 - v(wins, vss) * v(fall, vss))
+ * (1 - (1 - v(wins, vss)) * v(droop, vss)) - (1 - v(wins, vss)) * v(dip, vss)
Bsm sm vss V = v(vv, vss)
Bsmb smb vss V = v(vv, vss)
Bq q vss V = v(vdd, vss) - v(sob, vss)
Bqb qb vss V = v(vdd, vss) - v(so, vss)
.ends lp_sa_deq
