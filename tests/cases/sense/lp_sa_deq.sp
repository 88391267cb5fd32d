* Stand-in for lp_sa_deq in the sense bench: each read resolves at set times after SAE

.subckt lp_sa_deq bl blb sae pd q qb vdd vss
* edges in ns, as the clock below
.param edge=0.04

* loads that set the energy
Rvdd vdd vss {deq_rvdd}
Rbl bl vss {deq_rbl}
Rblb blb vss {deq_rblb}
Rsae sae vss {deq_rsae}

* time since SAE crossed VDD/2, 1 V a nanosecond
* The clock integrates SAE over VDD from the start of its edge, which on a
* straight edge lands exactly on the time from its midpoint. It is cleared
* while SAE is low.
Bfire fire vss V = max(0, min(1, v(sae, vss) / v(vdd, vss)))
Bclock vss clock I = 1m * v(fire, vss)
Bclear clock vss I = v(clock, vss) * max(0, 1 - 1000 * v(fire, vss))
Cclock clock vss 1p

* the first sense after the operating point runs first_extra late and draws
* first_current from VDD, until half a nanosecond of SAE has been counted
Bpulses vss pulses I = 1m * v(fire, vss)
Cpulses pulses vss 1p
Rpulses pulses vss 1T
Bsince since vss V = v(clock, vss) - 1e9 * {deq_first_extra} * u(0.5 - v(pulses, vss))
Bfirst vdd vss I = {deq_first_current} * u(0.5 - v(pulses, vss))

* 1 reading one (BL above BLB), 0 reading zero; wins is 1 when SO wins
Bread read vss V = 0.5 * (1 + tanh(v(bl, blb) / 1m))
Bwins wins vss V = v(read, vss) * {deq_one_right} + (1 - v(read, vss)) * (1 - {deq_zero_right})

* times of this read in ns, and the sag of the winning node in volts
Bdelay delay vss V = 1e9 * (v(read, vss) * {deq_one_delay} + (1 - v(read, vss)) * {deq_zero_delay})
Bsource source vss V = 1e9 * (v(read, vss) * {deq_one_source} + (1 - v(read, vss)) * {deq_zero_source})
Bloser loser vss V = 1e9 * (v(read, vss) * {deq_one_loser} + (1 - v(read, vss)) * {deq_zero_loser})
Bsag sag vss V = v(read, vss) * {deq_one_sag} + (1 - v(read, vss)) * {deq_zero_sag}
Bflip flip vss V = v(read, vss) * {deq_one_flip} + (1 - v(read, vss)) * {deq_zero_flip}

* straight edges centred on each time, and a dip flat for an edge either side of the output crossing
Bout out vss V = max(0, min(1, (v(since, vss) - v(delay, vss)) / {edge} + 0.5))
Bdrop drop vss V = max(0, min(1, (v(since, vss) - v(source, vss)) / {edge} + 0.5))
Bfall fall vss V = max(0, min(1, (v(since, vss) - v(loser, vss)) / {edge} + 0.5))
Bdip dip vss V = max(0, min(1, 2 - abs(v(since, vss) - v(delay, vss)) / {edge}))

* a pulse of flip volts on the other output, flat from 30 ps to 70 ps after SAE
Bpulse pulse vss V = v(flip, vss) * max(0, min(1, min((v(since, vss) - 0.01) / 0.02, (0.09 - v(since, vss)) / 0.02)))

* SMB loses drift volts a nanosecond of SAE high and never gets them back
Bdrift vss drift I = 1p * {deq_drift} * 1e9 * v(fire, vss)
Cdrift drift vss 1p
Rdrift drift vss 1T

* latch nodes at VDD until the losing side falls
Bso so vss V = v(vdd, vss) * (1 - (1 - v(wins, vss)) * v(fall, vss)) - v(wins, vss) * v(sag, vss) * v(dip, vss)
Bsob sob vss V = v(vdd, vss) * (1 - v(wins, vss) * v(fall, vss)) - (1 - v(wins, vss)) * v(sag, vss) * v(dip, vss)
Bsm sm vss V = v(vdd, vss) * (1 - (1 - v(wins, vss)) * v(drop, vss))
Bsmb smb vss V = v(vdd, vss) * (1 - v(wins, vss) * v(drop, vss)) - v(drift, vss)

* the expected output rises on its own edge, the other follows the winning node
Bq q vss V = v(wins, vss) * v(vdd, vss) * v(out, vss) + (1 - v(wins, vss)) * (v(vdd, vss) - v(sob, vss) + v(pulse, vss))
Bqb qb vss V = (1 - v(wins, vss)) * v(vdd, vss) * v(out, vss) + v(wins, vss) * (v(vdd, vss) - v(so, vss) + v(pulse, vss))
.ends lp_sa_deq
