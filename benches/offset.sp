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
* the 100 mV bracket to 1.5625 mV.
* A read is V(SO) - V(SOB), and its sign at the last read time decides.
* Near the trip point the latch may not have resolved by then, so that
* time must lie well into the regeneration: on the first floorplan at ss,
* 1.08 V, -55 C a read at 1.6 ns still changed sign later. The outputs
* are not read, because the mismatch of the small output inverters could
* decide them while SO and SOB are close.
* The figure is the straight-line zero between the ends of the last
* bracket, at the latest read time at which both ends still read less
* than linear_read with opposite signs and a gain of at least min_gain,
* which holds only while the latch regenerates linearly. Otherwise it is
* the middle of the bracket.

* read times after the start, the last decides; stop time
compose read_times values 0.2e-9 0.25e-9 0.3e-9 0.4e-9 0.6e-9 0.9e-9 1.2e-9 1.6e-9 2e-9 2.5e-9
let reads = length(read_times)
let last = reads - 1
let tstop = 2.6e-9
let linear_read = 0.3
let min_gain = 10

* bookkeeping lives in the const plot, so that destroy keeps it
let lo_deq = -0.1
let hi_deq = 0.1
let lo_conv = -0.1
let hi_conv = 0.1
let vin_deq = 0
let vin_conv = 0
let read_deq = vector(reads) * 0
let read_conv = vector(reads) * 0
let read_lo_deq = vector(reads) * 0
let read_hi_deq = vector(reads) * 0
let read_lo_conv = vector(reads) * 0
let read_hi_conv = vector(reads) * 0
let first_deq = 0
let first_conv = 0
let drop_bl = 0
let drop_blb = 0
let at = 0
let last_deq = 0
let last_conv = 0
let k = 0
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
  let read_deq = read_deq * 0
  let read_conv = read_conv * 0
  let split_deq = v(xdeq.so) - v(xdeq.sob)
  let split_conv = v(xconv.so) - v(xconv.sob)
  let k = 0
  while k < reads
    let at = read_times[k]
    meas tran at_deq find split_deq at=$&at
    meas tran at_conv find split_conv at=$&at
    let read_deq[k] = at_deq
    let read_conv[k] = at_conv
    let k = k + 1
  end
  let last_deq = read_deq[last]
  let last_conv = read_conv[last]
  echo offset: run $&run lp_sa_deq $&vin_deq V reads $&last_deq V and lp_sa_conv $&vin_conv V reads $&last_conv V

  * a read of exactly zero is a measurement that failed
  if read_deq[last] = 0
    echo offset: no read of lp_sa_deq in run $&run
    quit 1
  end
  if read_conv[last] = 0
    echo offset: no read of lp_sa_conv in run $&run
    quit 1
  end

  * run 2 must read the other way from run 1
  if run = 2
    if read_deq[last] * first_deq > 0
      echo offset: lp_sa_deq reads the same at 0 and $&vin_deq V, so the trip point is out of range
      quit 1
    end
    if read_conv[last] * first_conv > 0
      echo offset: lp_sa_conv reads the same at 0 and $&vin_conv V, so the trip point is out of range
      quit 1
    end
  end
  if run = 1
    let first_deq = read_deq[last]
    let first_conv = read_conv[last]
  end

  * a read of one puts the trip point at or below vin
  if read_deq[last] > 0
    let hi_deq = vin_deq
    let read_hi_deq = read_deq
  else
    let lo_deq = vin_deq
    let read_lo_deq = read_deq
  end
  if read_conv[last] > 0
    let hi_conv = vin_conv
    let read_hi_conv = read_conv
  else
    let lo_conv = vin_conv
    let read_lo_conv = read_conv
  end
  destroy all

  if run = 1
    if read_deq[last] > 0
      let vin_deq = lo_deq
    else
      let vin_deq = hi_deq
    end
    if read_conv[last] > 0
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

echo offset: lp_sa_deq reads $&read_lo_deq V at $&lo_deq V and $&read_hi_deq V at $&hi_deq V
echo offset: lp_sa_conv reads $&read_lo_conv V at $&lo_conv V and $&read_hi_conv V at $&hi_conv V

* figures in mV
let offset_mv = 1000 * (lo_deq + hi_deq) / 2
let k = last
while k >= 0
  if read_lo_deq[k] < 0 & read_hi_deq[k] > 0 & read_hi_deq[k] < linear_read & -read_lo_deq[k] < linear_read & read_hi_deq[k] - read_lo_deq[k] >= min_gain * (hi_deq - lo_deq)
    let offset_mv = 1000 * (lo_deq - read_lo_deq[k] * (hi_deq - lo_deq) / (read_hi_deq[k] - read_lo_deq[k]))
    break
  end
  let k = k - 1
end
let conv_offset_mv = 1000 * (lo_conv + hi_conv) / 2
let k = last
while k >= 0
  if read_lo_conv[k] < 0 & read_hi_conv[k] > 0 & read_hi_conv[k] < linear_read & -read_lo_conv[k] < linear_read & read_hi_conv[k] - read_lo_conv[k] >= min_gain * (hi_conv - lo_conv)
    let conv_offset_mv = 1000 * (lo_conv - read_lo_conv[k] * (hi_conv - lo_conv) / (read_hi_conv[k] - read_lo_conv[k]))
    break
  end
  let k = k - 1
end
echo offset_mv = $&offset_mv
echo conv_offset_mv = $&conv_offset_mv
.endc
.end
