* Input offset of lp_sa_deq and lp_sa_conv: trip-point search on one mismatch sample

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

xdeq bl_deq blb_deq sae pd q_deq qb_deq vdd vss lp_sa_deq
Cq_deq q_deq 0 {cload}
Cqb_deq qb_deq 0 {cload}

xconv bl_conv blb_conv sae pd q_conv qb_conv vdd vss lp_sa_conv
Cq_conv q_conv 0 {cload}
Cqb_conv qb_conv 0 {cload}

.control
* Bisection of vin = V(BL) - V(BLB), in volts. Each transient moves both
* searches. Run 1 reads 0 V and run 2 the end of the range on the side
* that run 1 points to, which must read the other way. Runs 3 to 8 halve
* the 100 mV bracket to 1.5625 mV, and the figure is its middle.
* A read is the sign of V(SO) - V(SOB) at tread. Near the trip point the
* latch may not have resolved by then, but once it regenerates that sign
* no longer changes. The outputs are not read there, because the
* mismatch of the small output inverters could decide them.

* read and stop times in seconds
let tread = 1.6e-9
let tstop = 1.7e-9

* bookkeeping lives in the const plot, so that destroy keeps it
let lo_deq = -0.1
let hi_deq = 0.1
let lo_conv = -0.1
let hi_conv = 0.1
let vin_deq = 0
let vin_conv = 0
let read_deq = 0
let read_conv = 0
let first_deq = 0
let first_conv = 0
let drop_bl = 0
let drop_blb = 0
let run = 1
while run <= 8
  if vin_deq < 0
    let drop_bl = -vin_deq
    let drop_blb = 0
  else
    let drop_bl = 0
    let drop_blb = vin_deq
  end
  alter vdrop_bl_deq dc = $&drop_bl
  alter vdrop_blb_deq dc = $&drop_blb
  if vin_conv < 0
    let drop_bl = -vin_conv
    let drop_blb = 0
  else
    let drop_bl = 0
    let drop_blb = vin_conv
  end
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
  echo offset: run $&run lp_sa_deq $&vin_deq V reads $&read_deq V and lp_sa_conv $&vin_conv V reads $&read_conv V

  * a read of exactly zero is a measurement that failed
  if read_deq = 0
    echo offset: no read of lp_sa_deq in run $&run
    quit 1
  end
  if read_conv = 0
    echo offset: no read of lp_sa_conv in run $&run
    quit 1
  end

  * run 2 must read the other way from run 1
  if run = 2
    if read_deq * first_deq > 0
      echo offset: lp_sa_deq reads the same at 0 and $&vin_deq V, so the trip point is out of range
      quit 1
    end
    if read_conv * first_conv > 0
      echo offset: lp_sa_conv reads the same at 0 and $&vin_conv V, so the trip point is out of range
      quit 1
    end
  end
  if run = 1
    let first_deq = read_deq
    let first_conv = read_conv
  end

  * a read of one puts the trip point at or below vin
  if read_deq > 0
    let hi_deq = vin_deq
  else
    let lo_deq = vin_deq
  end
  if read_conv > 0
    let hi_conv = vin_conv
  else
    let lo_conv = vin_conv
  end
  destroy all

  if run = 1
    if read_deq > 0
      let vin_deq = lo_deq
    else
      let vin_deq = hi_deq
    end
    if read_conv > 0
      let vin_conv = lo_conv
    else
      let vin_conv = hi_conv
    end
  else
    let vin_deq = (lo_deq + hi_deq) / 2
    let vin_conv = (lo_conv + hi_conv) / 2
  end
  let run = run + 1
end

let offset_mv = 1000 * (lo_deq + hi_deq) / 2
let conv_offset_mv = 1000 * (lo_conv + hi_conv) / 2
echo offset_mv = $&offset_mv
echo conv_offset_mv = $&conv_offset_mv
.endc
.end
