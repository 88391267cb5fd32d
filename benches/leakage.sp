* Power-down leakage of lp_sa_deq and lp_sa_conv from VDD, BL and BLB

* power-down asserted, SAE low, shared by both cells
Vss vss 0 0
Vpd pd 0 {vdd}
Vsae sae 0 0

* each cell has its own supply and bitline sources, so that its currents can be read apart
Vdd_deq vdd_deq 0 {vdd}
Vbl_deq bl_deq 0 {vdd}
Vblb_deq blb_deq 0 {vdd}
Vdd_conv vdd_conv 0 {vdd}
Vbl_conv bl_conv 0 {vdd}
Vblb_conv blb_conv 0 {vdd}

xdeq bl_deq blb_deq sae pd q_deq qb_deq vdd_deq vss lp_sa_deq
Cq_deq q_deq 0 10f
Cqb_deq qb_deq 0 10f

xconv bl_conv blb_conv sae pd q_conv qb_conv vdd_conv vss lp_sa_conv
Cq_conv q_conv 0 10f
Cqb_conv qb_conv 0 10f

.control
* A read that fails leaves the sentinel of the const plot in place, and a
* failed operating point leaves an empty plot, which reads the same way.
let unread = 1e30
foreach source vdd_deq vbl_deq vblb_deq vdd_conv vbl_conv vblb_conv
  let leak_$source = unread
end

op

* ngspice counts the current of a source into its positive terminal, so a
* source that delivers current reads negative
foreach source vdd_deq vbl_deq vblb_deq vdd_conv vbl_conv vblb_conv
  let leak_$source = -1e9 * i($source)
end

* Every source must deliver current. A source that takes current back, or
* reads exactly zero, points at a wrong cell or a lost connection.
foreach source vdd_deq vbl_deq vblb_deq vdd_conv vbl_conv vblb_conv
  let current = leak_$source
  if current >= unread
    echo leakage: the current of $source cannot be read
    quit 1
  end
  if current = 0
    echo leakage: $source carries no current
    quit 1
  end
  * written with an else branch, so that a current that is not a number fails too
  if current > 0
  else
    let back = -current
    echo leakage: $source takes back $&back nA
    quit 1
  end
end

* figures in nA
let vdd_leak_na = leak_vdd_deq
let bl_leak_na = leak_vbl_deq
let blb_leak_na = leak_vblb_deq
let pd_leak_na = vdd_leak_na + bl_leak_na + blb_leak_na
let conv_vdd_leak_na = leak_vdd_conv
let conv_bl_leak_na = leak_vbl_conv
let conv_blb_leak_na = leak_vblb_conv
let conv_pd_leak_na = conv_vdd_leak_na + conv_bl_leak_na + conv_blb_leak_na
echo pd_leak_na = $&pd_leak_na
echo vdd_leak_na = $&vdd_leak_na
echo bl_leak_na = $&bl_leak_na
echo blb_leak_na = $&blb_leak_na
echo conv_pd_leak_na = $&conv_pd_leak_na
echo conv_vdd_leak_na = $&conv_vdd_leak_na
echo conv_bl_leak_na = $&conv_bl_leak_na
echo conv_blb_leak_na = $&conv_blb_leak_na
.endc
.end
