* Input offset of lp_sa_deq and lp_sa_conv: read at every millivolt from -100 to +100 mV

.param tfire=100p tedge=20p

* supplies, SAE and power-down
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Vsae sae 0 PWL(0 0 {tfire} 0 {tfire + tedge} {vdd})

* each bitline sits at VDD less its own drop
Vdrop_bl_deq vdd bl_deq 0
Vdrop_blb_deq vdd blb_deq 0
Vdrop_bl_conv vdd bl_conv 0
Vdrop_blb_conv vdd blb_conv 0

* same instances in the same order as the offset bench, so the same mismatch draws
xdeq bl_deq blb_deq sae pd q_deq qb_deq vdd vss lp_sa_deq
Cq_deq q_deq 0 {cload}
Cqb_deq qb_deq 0 {cload}

xconv bl_conv blb_conv sae pd q_conv qb_conv vdd vss lp_sa_conv
Cq_conv q_conv 0 {cload}
Cqb_conv qb_conv 0 {cload}

.control
* Both variants see the same vin = V(BL) - V(BLB) in each transient, and a
* read is the sign of V(SO) - V(SOB) at tread, as in the offset bench.
* A header with tsettle above zero moves the read to that time instead, to
* see where the latch settles. The time step stays at 50 ps either way, so
* the transient up to the bench's read is the same.
let tread = 2.5e-9
let tstop = 2.6e-9
if tsettle > 0
  let tread = tsettle
  let tstop = tsettle + 0.1e-9
end

let step = -100
let drop_bl = 0
let drop_blb = 0
let read_deq = 0
let read_conv = 0
while step <= 100
  if step < 0
    let drop_bl = -step / 1000
    let drop_blb = 0
  else
    let drop_bl = 0
    let drop_blb = step / 1000
  end
  alter vdrop_bl_deq dc = $&drop_bl
  alter vdrop_blb_deq dc = $&drop_blb
  alter vdrop_bl_conv dc = $&drop_bl
  alter vdrop_blb_conv dc = $&drop_blb

  tran 50p $&tstop
  let read_deq = 0
  let read_conv = 0
  meas tran so_deq find v(xdeq.so) at=$&tread
  meas tran sob_deq find v(xdeq.sob) at=$&tread
  meas tran so_conv find v(xconv.so) at=$&tread
  meas tran sob_conv find v(xconv.sob) at=$&tread
  let read_deq = so_deq - sob_deq
  let read_conv = so_conv - sob_conv
  echo sweep: $&step mV lp_sa_deq $&read_deq V lp_sa_conv $&read_conv V
  destroy all
  let step = step + 1
end
.endc
.end
