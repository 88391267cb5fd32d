lp_sa_deq: SO behind a 100 mV bitline step while SAE is low
.include corner.inc
.include cells.spice

.param tstep=100p tedge=1p step=0.1
.csparam vsupply={vdd}
.csparam tstep={tstep}
.csparam tedge={tedge}
.csparam step={step}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Vsae sae 0 0
Vbl bl 0 PWL(0 {vdd} {tstep} {vdd} {tstep + tedge} {vdd - step})
Vblb blb 0 {vdd}
xdut bl blb sae pd q qb vdd vss lp_sa_deq
Cq q 0 {cload}
Cqb qb 0 {cload}

.control
let tstop = tstep + 2e-9
tran 0.1p $&tstop 0 0.1p

* SO must rest at VDD before the step and settle on BL after it
let none = -1e30
let so_rest = none
let so_end = none
let sm_end = none
meas tran so_rest find v(xdut.so) at=$&tstep
meas tran so_end find v(xdut.so) at=$&tstop
meas tran sm_end find v(xdut.sm) at=$&tstop
if so_rest = none | so_end = none | sm_end = none
  echo lag: no level of SO or SM
  quit 1
end
let settle = abs(so_rest - vsupply) + abs(so_end - (vsupply - step)) + abs(sm_end - (vsupply - step))
if settle > 1e-3
  echo lag: SO rests at $&so_rest V and ends at $&so_end V, SM ends at $&sm_end V, not at VDD and VDD - 100 mV
  quit 1
end

* 63% of the step, timed from the middle of the bitline edge
let target = vsupply - step * 0.632121
let t_so = none
let t_sm = none
meas tran t_so when v(xdut.so)=$&target fall=1
meas tran t_sm when v(xdut.sm)=$&target fall=1
if t_so = none | t_sm = none
  echo lag: SO or SM does not cover 63% of the step
  quit 1
end
let lag_ps = 1e12 * (t_so - tstep - tedge / 2)
let sm_lag_ps = 1e12 * (t_sm - tstep - tedge / 2)
echo lag_ps = $&lag_ps
echo sm_lag_ps = $&sm_lag_ps
.endc
.end
