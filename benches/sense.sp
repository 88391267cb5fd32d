* Delay and energy of lp_sa_deq and lp_sa_conv, reading +vdiff and -vdiff

* One cycle: a bitline falls by vdiff, SAE rises and falls, the bitline is
* restored. Each instance runs two equal cycles and the second is measured,
* so that SM and SMB of lp_sa_conv, which float while SAE is low, start from
* the state that a sense leaves and not from the operating point.
.param tcycle=2.5n tdrop=50p tramp=50p tsae=500p tedge=20p thigh=1n trestore=100p
.param tfall={tsae + tedge + thigh}
.param trise={tfall + tedge + trestore}
.csparam vsupply={vdd}
.csparam tcycle={tcycle}
.csparam tsae={tsae}
.csparam tedge={tedge}
.csparam tfall={tfall}

Vss vss 0 0
Vpd pd 0 0

* lp_sa_deq, reading one (BLB falls) and zero (BL falls)
Vdd_deq_one vdd_deq_one 0 {vdd}
Vbl_deq_one bl_deq_one 0 {vdd}
Vblb_deq_one blb_deq_one 0 PWL(0 {vdd} {tdrop} {vdd} {tdrop + tramp} {vdd - vdiff} {trise} {vdd - vdiff} {trise + tramp} {vdd}
+ {tcycle + tdrop} {vdd} {tcycle + tdrop + tramp} {vdd - vdiff} {tcycle + trise} {vdd - vdiff} {tcycle + trise + tramp} {vdd})
Vsae_deq_one sae_deq_one 0 PWL(0 0 {tsae} 0 {tsae + tedge} {vdd} {tfall} {vdd} {tfall + tedge} 0
+ {tcycle + tsae} 0 {tcycle + tsae + tedge} {vdd} {tcycle + tfall} {vdd} {tcycle + tfall + tedge} 0)
xdeq_one bl_deq_one blb_deq_one sae_deq_one pd q_deq_one qb_deq_one vdd_deq_one vss lp_sa_deq
Cq_deq_one q_deq_one 0 {cload}
Cqb_deq_one qb_deq_one 0 {cload}

Vdd_deq_zero vdd_deq_zero 0 {vdd}
Vbl_deq_zero bl_deq_zero 0 PWL(0 {vdd} {tdrop} {vdd} {tdrop + tramp} {vdd - vdiff} {trise} {vdd - vdiff} {trise + tramp} {vdd}
+ {tcycle + tdrop} {vdd} {tcycle + tdrop + tramp} {vdd - vdiff} {tcycle + trise} {vdd - vdiff} {tcycle + trise + tramp} {vdd})
Vblb_deq_zero blb_deq_zero 0 {vdd}
Vsae_deq_zero sae_deq_zero 0 PWL(0 0 {tsae} 0 {tsae + tedge} {vdd} {tfall} {vdd} {tfall + tedge} 0
+ {tcycle + tsae} 0 {tcycle + tsae + tedge} {vdd} {tcycle + tfall} {vdd} {tcycle + tfall + tedge} 0)
xdeq_zero bl_deq_zero blb_deq_zero sae_deq_zero pd q_deq_zero qb_deq_zero vdd_deq_zero vss lp_sa_deq
Cq_deq_zero q_deq_zero 0 {cload}
Cqb_deq_zero qb_deq_zero 0 {cload}

* lp_sa_conv, the same
Vdd_conv_one vdd_conv_one 0 {vdd}
Vbl_conv_one bl_conv_one 0 {vdd}
Vblb_conv_one blb_conv_one 0 PWL(0 {vdd} {tdrop} {vdd} {tdrop + tramp} {vdd - vdiff} {trise} {vdd - vdiff} {trise + tramp} {vdd}
+ {tcycle + tdrop} {vdd} {tcycle + tdrop + tramp} {vdd - vdiff} {tcycle + trise} {vdd - vdiff} {tcycle + trise + tramp} {vdd})
Vsae_conv_one sae_conv_one 0 PWL(0 0 {tsae} 0 {tsae + tedge} {vdd} {tfall} {vdd} {tfall + tedge} 0
+ {tcycle + tsae} 0 {tcycle + tsae + tedge} {vdd} {tcycle + tfall} {vdd} {tcycle + tfall + tedge} 0)
xconv_one bl_conv_one blb_conv_one sae_conv_one pd q_conv_one qb_conv_one vdd_conv_one vss lp_sa_conv
Cq_conv_one q_conv_one 0 {cload}
Cqb_conv_one qb_conv_one 0 {cload}

Vdd_conv_zero vdd_conv_zero 0 {vdd}
Vbl_conv_zero bl_conv_zero 0 PWL(0 {vdd} {tdrop} {vdd} {tdrop + tramp} {vdd - vdiff} {trise} {vdd - vdiff} {trise + tramp} {vdd}
+ {tcycle + tdrop} {vdd} {tcycle + tdrop + tramp} {vdd - vdiff} {tcycle + trise} {vdd - vdiff} {tcycle + trise + tramp} {vdd})
Vblb_conv_zero blb_conv_zero 0 {vdd}
Vsae_conv_zero sae_conv_zero 0 PWL(0 0 {tsae} 0 {tsae + tedge} {vdd} {tfall} {vdd} {tfall + tedge} 0
+ {tcycle + tsae} 0 {tcycle + tsae + tedge} {vdd} {tcycle + tfall} {vdd} {tcycle + tfall + tedge} 0)
xconv_zero bl_conv_zero blb_conv_zero sae_conv_zero pd q_conv_zero qb_conv_zero vdd_conv_zero vss lp_sa_conv
Cq_conv_zero q_conv_zero 0 {cload}
Cqb_conv_zero qb_conv_zero 0 {cload}

.control
* A read resolves when the expected output crosses VDD/2 after SAE has, the
* other output stays below VDD/2 until then, and at the end of the SAE pulse
* the expected output is above 90% of VDD and the other below 10%. A variant
* with a read that does not resolve, or resolves the wrong way, prints no
* figure, and for lp_sa_deq the run then ends in an error. A resolved read
* counts for the delay only when the other output is below 10% of VDD as the
* expected one crosses VDD/2, and a variant with a read that does not count
* prints no delay.
* A measure that fails keeps the value none that is set before it.
* Energy is drawn from VDD, BL and BLB over the whole second cycle, and the
* four latch nodes must end it within 1 mV of where they started. SAE energy
* runs from the start of its rising edge to the start of its falling edge,
* because over the cycle the SAE source takes back what it gave.
let tstop = tcycle * 2
tran 5p $&tstop

let half = vsupply / 2
let low = vsupply / 10
let high = vsupply * 9 / 10
let start = tcycle
let stop = tstop
let edge = tcycle + tsae
let strobe = tcycle + tfall
let settled = 1e-3
let none = -1e30

* one: Q rises, SOB loses and SO wins; zero: the mirror
set reads = ( deq_one deq_zero conv_one conv_zero )
set variants = ( deq deq conv conv )
set outputs = ( q qb q qb )
set others = ( qb q qb q )
set losers = ( sob so sob so )
set sources = ( smb sm smb sm )
set winners = ( so sob so sob )

let failed_deq = 0
let failed_conv = 0
let k = 1
while k <= 4
  set n = "$&k"
  set read = $reads[$n]
  set variant = $variants[$n]
  set output = $outputs[$n]
  set other = $others[$n]
  set loser = $losers[$n]
  set source = $sources[$n]
  set winner = $winners[$n]

  * energy
  let power = -(v(vdd_$read) * i(vdd_$read) + v(bl_$read) * i(vbl_$read) + v(blb_$read) * i(vblb_$read))
  let sae_power = -v(sae_$read) * i(vsae_$read)
  let energy = none
  let sae_energy = none
  meas tran energy integ power from=$&start to=$&stop
  meas tran sae_energy integ sae_power from=$&edge to=$&strobe

  * crossings after SAE
  let t_sae = none
  let t_out = none
  let t_source = none
  let t_loser = none
  meas tran t_sae when v(sae_$read)=$&half rise=2
  meas tran t_out when v({$output}_$read)=$&half rise=1 from=$&t_sae
  meas tran t_source when v(x{$read}.$source)=$&half fall=1 from=$&t_sae
  meas tran t_loser when v(x{$read}.$loser)=$&half fall=1 from=$&t_sae

  * outputs and winning node
  let other_at_out = none
  let other_peak = none
  let win_low = none
  let out_end = none
  let other_end = none
  if t_out > none
    meas tran other_at_out find v({$other}_$read) at=$&t_out
    meas tran other_peak max v({$other}_$read) from=$&t_sae to=$&t_out
  end
  meas tran win_low min v(x{$read}.$winner) from=$&t_sae to=$&strobe
  meas tran out_end find v({$output}_$read) at=$&strobe
  meas tran other_end find v({$other}_$read) at=$&strobe

  * latch nodes at the start and end of the measured cycle
  let moved = 0
  foreach node so sob sm smb
    let node_start = none
    let node_stop = none
    meas tran node_start find v(x{$read}.$node) at=$&start
    meas tran node_stop find v(x{$read}.$node) at=$&stop
    if node_start = none | node_stop = none
      let moved = 1
    end
    if abs(node_stop - node_start) > moved
      let moved = abs(node_stop - node_start)
    end
  end

  let delay = t_out - t_sae
  echo sense: $read delay $&delay s with $other at $&other_at_out V then $output at $&out_end V and $other at $&other_end V at the strobe and $&energy J from the supplies and $&sae_energy J from SAE and latch nodes moved by $&moved V

  * reads that did not resolve
  if t_sae = none | t_out = none
    echo sense: $read has no $output crossing VDD/2 after SAE
    let failed_$variant = 1
  end
  if out_end = none | out_end < high | other_end = none | other_end > low
    echo sense: $read ends the SAE pulse with $output at $&out_end V and $other at $&other_end V
    let failed_$variant = 1
  end
  if other_peak > half
    echo sense: $read has $other up to $&other_peak V before $output crosses VDD/2
    let failed_$variant = 1
  end
  if other_at_out = none | other_peak = none | t_source = none | t_loser = none | win_low = none
    echo sense: $read has no crossing of $source or $loser, or no level of $other or $winner, after SAE
    let failed_$variant = 1
  end
  if energy = none | energy <= 0 | sae_energy = none | sae_energy <= 0
    echo sense: $read has no energy
    let failed_$variant = 1
  end
  if moved > settled
    echo sense: $read ends the cycle with a latch node $&moved V from where it started
    let failed_$variant = 1
  end

  * resolved reads that do not count for the delay
  let counted_$read = 1
  if other_at_out > low
    echo sense: $read has $other at $&other_at_out V when $output crosses VDD/2, not below 10% of VDD, so it gives no delay
    let counted_$read = 0
  end

  let delay_$read = delay
  let energy_$read = energy
  let sae_energy_$read = sae_energy
  let source_$read = t_source - t_sae
  let loser_$read = t_loser - t_sae
  let win_low_$read = win_low
  let other_$read = other_at_out
  let k = k + 1
end

if failed_conv
  echo sense: lp_sa_conv gives no figure
end
if failed_deq
  echo sense: lp_sa_deq gives no figure
  quit 1
end

* the worse read of each variant, in ps, fJ and V
foreach variant deq conv
  set worse = {$variant}_one
  let one = delay_{$variant}_one
  let zero = delay_{$variant}_zero
  if zero > one
    set worse = {$variant}_zero
  end
  let counted_$variant = counted_{$variant}_one & counted_{$variant}_zero
  let delay_ps_$variant = 1e12 * delay_$worse
  let source_ps_$variant = 1e12 * source_$worse
  let loser_ps_$variant = 1e12 * loser_$worse
  let win_low_v_$variant = win_low_$worse

  let one = other_{$variant}_one
  let zero = other_{$variant}_zero
  let other_v_$variant = one
  if zero > one
    let other_v_$variant = zero
  end
  let one = energy_{$variant}_one
  let zero = energy_{$variant}_zero
  let energy_fj_$variant = 1e15 * one
  if zero > one
    let energy_fj_$variant = 1e15 * zero
  end
  let one = sae_energy_{$variant}_one
  let zero = sae_energy_{$variant}_zero
  let sae_energy_fj_$variant = 1e15 * one
  if zero > one
    let sae_energy_fj_$variant = 1e15 * zero
  end
end

if counted_deq
  echo delay_ps = $&delay_ps_deq
end
echo energy_fj = $&energy_fj_deq
echo sae_energy_fj = $&sae_energy_fj_deq
echo source_ps = $&source_ps_deq
echo loser_ps = $&loser_ps_deq
echo win_low_v = $&win_low_v_deq
echo other_output_v = $&other_v_deq
if failed_conv = 0
  if counted_conv
    echo conv_delay_ps = $&delay_ps_conv
  end
  echo conv_energy_fj = $&energy_fj_conv
  echo conv_sae_energy_fj = $&sae_energy_fj_conv
  echo conv_source_ps = $&source_ps_conv
  echo conv_loser_ps = $&loser_ps_conv
  echo conv_win_low_v = $&win_low_v_conv
  echo conv_other_output_v = $&other_v_conv
end
.endc
.end
