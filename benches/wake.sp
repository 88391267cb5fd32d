* Wake from power-down of lp_sa_deq and lp_sa_conv: first correct read after PD falls

* PD is high at the operating point, with VV and the latch nodes held at
* 0 V by .ic, and falls at time zero. SAE first fires at tsae, which the
* control block moves over the grid, one transient a grid time.
.param tsae=2n tedge=20p
.csparam vsupply={vdd}
.csparam tedge={tedge}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 PWL(0 {vdd} {tedge} 0)
Vsae sae 0 PWL(0 0 {tsae} 0 {tsae + tedge} {vdd})

* reading one: BLB sits vdiff below VDD; reading zero: BL does
Vbl_low bl_low 0 {vdd - vdiff}

xdeq_one vdd bl_low sae pd q_deq_one qb_deq_one vdd vss lp_sa_deq
Cq_deq_one q_deq_one 0 {cload}
Cqb_deq_one qb_deq_one 0 {cload}
xdeq_zero bl_low vdd sae pd q_deq_zero qb_deq_zero vdd vss lp_sa_deq
Cq_deq_zero q_deq_zero 0 {cload}
Cqb_deq_zero qb_deq_zero 0 {cload}
xconv_one vdd bl_low sae pd q_conv_one qb_conv_one vdd vss lp_sa_conv
Cq_conv_one q_conv_one 0 {cload}
Cqb_conv_one qb_conv_one 0 {cload}
xconv_zero bl_low vdd sae pd q_conv_zero qb_conv_zero vdd vss lp_sa_conv
Cq_conv_zero q_conv_zero 0 {cload}
Cqb_conv_zero qb_conv_zero 0 {cload}

.ic v(xdeq_one.vv)=0 v(xdeq_one.so)=0 v(xdeq_one.sob)=0 v(xdeq_one.sm)=0 v(xdeq_one.smb)=0
.ic v(xdeq_zero.vv)=0 v(xdeq_zero.so)=0 v(xdeq_zero.sob)=0 v(xdeq_zero.sm)=0 v(xdeq_zero.smb)=0
.ic v(xconv_one.vv)=0 v(xconv_one.so)=0 v(xconv_one.sob)=0 v(xconv_one.sm)=0 v(xconv_one.smb)=0
.ic v(xconv_zero.vv)=0 v(xconv_zero.so)=0 v(xconv_zero.sob)=0 v(xconv_zero.sm)=0 v(xconv_zero.smb)=0

.control
* A read at a grid time is right when, for both polarities, the expected
* output crosses VDD/2 after SAE has, the other output stays below VDD/2
* until then and is below 10% of VDD at that moment, and window after SAE
* the expected output is above 90% of VDD and the other below 10%. The outputs start high, because the latch
* nodes start at 0 V, so a crossing before SAE is the wake-up glitch and is
* never taken. The first correct read is the earliest grid time from which
* every later grid time reads right too. The figure runs from the release
* (PD at VDD/2) to the later of the two expected outputs at VDD/2.
* A measure that fails keeps the value none that is set before it.
compose grid values 0.05e-9 0.1e-9 0.15e-9 0.2e-9 0.25e-9 0.3e-9 0.35e-9 0.4e-9 0.45e-9 0.5e-9 0.6e-9 0.7e-9 0.8e-9 0.9e-9 1e-9 1.2e-9 1.4e-9 1.6e-9 1.8e-9 2e-9
let points = length(grid)
let window = 0.5e-9

let half = vsupply / 2
let low = vsupply / 10
let high = vsupply * 9 / 10
let none = -1e30

let right_deq = vector(points) * 0
let right_conv = vector(points) * 0
let out_deq = vector(points) * 0
let out_conv = vector(points) * 0
let vv_deq = none
let vv_conv = none
let release = none

* one: Q rises; zero: QB rises
set reads = ( deq_one deq_zero conv_one conv_zero )
set outputs = ( q qb q qb )
set others = ( qb q qb q )

let point = 0
while point < points
  let fire = grid[point]
  alterparam tsae = $&fire
  reset
  let strobe = fire + tedge + window
  let tstop = strobe + 20e-12
  tran 10p $&tstop

  let release = none
  meas tran release when v(pd)=$&half fall=1

  let k = 1
  while k <= 4
    set n = "$&k"
    set read = $reads[$n]
    set output = $outputs[$n]
    set other = $others[$n]

    let t_sae = none
    let t_out = none
    let other_at_out = none
    let other_peak = none
    let out_end = none
    let other_end = none
    meas tran t_sae when v(sae)=$&half rise=1
    meas tran t_out when v({$output}_$read)=$&half rise=1 from=$&t_sae
    if t_out > none
      meas tran other_at_out find v({$other}_$read) at=$&t_out
      meas tran other_peak max v({$other}_$read) from=$&t_sae to=$&t_out
    end
    meas tran out_end find v({$output}_$read) at=$&strobe
    meas tran other_end find v({$other}_$read) at=$&strobe

    let right = 0
    if t_sae = none | t_out = none | other_at_out = none | other_peak = none
      echo wake: $read with SAE at $&fire s has no $output crossing VDD/2 after SAE
    else
      if other_peak > half
        echo wake: $read with SAE at $&fire s has $other up to $&other_peak V before $output crosses VDD/2
      else
        if other_at_out > low
          echo wake: $read with SAE at $&fire s has $other at $&other_at_out V as $output crosses VDD/2
        else
          if out_end = none | out_end < high | other_end = none | other_end > low
            echo wake: $read with SAE at $&fire s ends with $output at $&out_end V and $other at $&other_end V
          else
            let right = 1
          end
        end
      end
    end
    let right_$read = right
    let out_$read = t_out
    let k = k + 1
  end

  let right_deq[point] = right_deq_one & right_deq_zero
  let right_conv[point] = right_conv_one & right_conv_zero
  let out_deq[point] = out_deq_one
  if out_deq_zero > out_deq_one
    let out_deq[point] = out_deq_zero
  end
  let out_conv[point] = out_conv_one
  if out_conv_zero > out_conv_one
    let out_conv[point] = out_conv_zero
  end
  let deq_right = right_deq[point]
  let conv_right = right_conv[point]
  echo wake: SAE at $&fire s reads right on lp_sa_deq $&deq_right and on lp_sa_conv $&conv_right

  * VV at 90% of VDD, from the last transient, where SAE fires latest
  if point = points - 1
    let ninety = vsupply * 0.9
    meas tran vv_deq when v(xdeq_one.vv)=$&ninety rise=1
    meas tran vv_conv when v(xconv_one.vv)=$&ninety rise=1
  end
  let point = point + 1
end

* earliest grid time from which every later one reads right
foreach variant deq conv
  let rights = right_$variant
  let first_$variant = -1
  let point = points - 1
  while point >= 0
    if rights[point] = 0
      break
    end
    let first_$variant = point
    let point = point - 1
  end
end

* a variant with no first read or no VV edge prints no figure, and for
* lp_sa_deq the run then ends in an error
if release = none
  echo wake: PD never falls through VDD/2
  quit 1
end
if first_conv < 0
  echo wake: lp_sa_conv does not read right at the last grid time
end
if vv_conv = none
  echo wake: VV of lp_sa_conv does not reach 90% of VDD
end
if first_conv < 0 | vv_conv = none
  echo wake: lp_sa_conv gives no figure
else
  let conv_first_read_ns = 1e9 * (out_conv[first_conv] - release)
  let conv_sae_ns = 1e9 * grid[first_conv]
  let conv_vv_ps = 1e12 * (vv_conv - release)
  echo conv_first_read_ns = $&conv_first_read_ns
  echo conv_sae_ns = $&conv_sae_ns
  echo conv_vv_ps = $&conv_vv_ps
end
if first_deq < 0
  echo wake: lp_sa_deq does not read right at the last grid time
end
if vv_deq = none
  echo wake: VV of lp_sa_deq does not reach 90% of VDD
end
if first_deq < 0 | vv_deq = none
  echo wake: lp_sa_deq gives no figure
  quit 1
end
let first_read_ns = 1e9 * (out_deq[first_deq] - release)
let sae_ns = 1e9 * grid[first_deq]
let vv_ps = 1e12 * (vv_deq - release)
echo first_read_ns = $&first_read_ns
echo sae_ns = $&sae_ns
echo vv_ps = $&vv_ps
.endc
.end
