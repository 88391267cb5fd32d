Restore of the bitline pair of lp_column64 by its precharge set, from one bitline 400 mV below VDD

* BL starts 400 mV below VDD and BLB at VDD, set by .ic on the two top-level nets.
* Without uic, ngspice holds them there only while it solves the operating point
* and releases them at time zero, so the transient sees no source on either line.
* Both lines are judged at the ports, which sit at the bottom of the column, the
* end away from the precharge set.
.param swing=0.4 tpcb=50p tedge=20p tstop=600p

Vss vss 0 0
Vdd vdd 0 {vdd}
Vpcb pcb 0 pwl(0 {vdd} {tpcb} {vdd} {tpcb + tedge} 0)
xcol bl blb pcb
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vdd vss lp_column64

.ic v(bl)={vdd - swing} v(blb)={vdd}

* The read that left BL low was of row 0, which holds Q = 0. Every other cell holds
* Q = 1, which gives a slower restore at ss, 1.08 V, -55 C than Q = 0 does.
.nodeset v(xcol.q0)=0 v(xcol.qb0)={vdd}
.nodeset v(xcol.q1)={vdd} v(xcol.qb1)=0
.nodeset v(xcol.q2)={vdd} v(xcol.qb2)=0
.nodeset v(xcol.q3)={vdd} v(xcol.qb3)=0
.nodeset v(xcol.q4)={vdd} v(xcol.qb4)=0
.nodeset v(xcol.q5)={vdd} v(xcol.qb5)=0
.nodeset v(xcol.q6)={vdd} v(xcol.qb6)=0
.nodeset v(xcol.q7)={vdd} v(xcol.qb7)=0
.nodeset v(xcol.q8)={vdd} v(xcol.qb8)=0
.nodeset v(xcol.q9)={vdd} v(xcol.qb9)=0
.nodeset v(xcol.q10)={vdd} v(xcol.qb10)=0
.nodeset v(xcol.q11)={vdd} v(xcol.qb11)=0
.nodeset v(xcol.q12)={vdd} v(xcol.qb12)=0
.nodeset v(xcol.q13)={vdd} v(xcol.qb13)=0
.nodeset v(xcol.q14)={vdd} v(xcol.qb14)=0
.nodeset v(xcol.q15)={vdd} v(xcol.qb15)=0
.nodeset v(xcol.q16)={vdd} v(xcol.qb16)=0
.nodeset v(xcol.q17)={vdd} v(xcol.qb17)=0
.nodeset v(xcol.q18)={vdd} v(xcol.qb18)=0
.nodeset v(xcol.q19)={vdd} v(xcol.qb19)=0
.nodeset v(xcol.q20)={vdd} v(xcol.qb20)=0
.nodeset v(xcol.q21)={vdd} v(xcol.qb21)=0
.nodeset v(xcol.q22)={vdd} v(xcol.qb22)=0
.nodeset v(xcol.q23)={vdd} v(xcol.qb23)=0
.nodeset v(xcol.q24)={vdd} v(xcol.qb24)=0
.nodeset v(xcol.q25)={vdd} v(xcol.qb25)=0
.nodeset v(xcol.q26)={vdd} v(xcol.qb26)=0
.nodeset v(xcol.q27)={vdd} v(xcol.qb27)=0
.nodeset v(xcol.q28)={vdd} v(xcol.qb28)=0
.nodeset v(xcol.q29)={vdd} v(xcol.qb29)=0
.nodeset v(xcol.q30)={vdd} v(xcol.qb30)=0
.nodeset v(xcol.q31)={vdd} v(xcol.qb31)=0
.nodeset v(xcol.q32)={vdd} v(xcol.qb32)=0
.nodeset v(xcol.q33)={vdd} v(xcol.qb33)=0
.nodeset v(xcol.q34)={vdd} v(xcol.qb34)=0
.nodeset v(xcol.q35)={vdd} v(xcol.qb35)=0
.nodeset v(xcol.q36)={vdd} v(xcol.qb36)=0
.nodeset v(xcol.q37)={vdd} v(xcol.qb37)=0
.nodeset v(xcol.q38)={vdd} v(xcol.qb38)=0
.nodeset v(xcol.q39)={vdd} v(xcol.qb39)=0
.nodeset v(xcol.q40)={vdd} v(xcol.qb40)=0
.nodeset v(xcol.q41)={vdd} v(xcol.qb41)=0
.nodeset v(xcol.q42)={vdd} v(xcol.qb42)=0
.nodeset v(xcol.q43)={vdd} v(xcol.qb43)=0
.nodeset v(xcol.q44)={vdd} v(xcol.qb44)=0
.nodeset v(xcol.q45)={vdd} v(xcol.qb45)=0
.nodeset v(xcol.q46)={vdd} v(xcol.qb46)=0
.nodeset v(xcol.q47)={vdd} v(xcol.qb47)=0
.nodeset v(xcol.q48)={vdd} v(xcol.qb48)=0
.nodeset v(xcol.q49)={vdd} v(xcol.qb49)=0
.nodeset v(xcol.q50)={vdd} v(xcol.qb50)=0
.nodeset v(xcol.q51)={vdd} v(xcol.qb51)=0
.nodeset v(xcol.q52)={vdd} v(xcol.qb52)=0
.nodeset v(xcol.q53)={vdd} v(xcol.qb53)=0
.nodeset v(xcol.q54)={vdd} v(xcol.qb54)=0
.nodeset v(xcol.q55)={vdd} v(xcol.qb55)=0
.nodeset v(xcol.q56)={vdd} v(xcol.qb56)=0
.nodeset v(xcol.q57)={vdd} v(xcol.qb57)=0
.nodeset v(xcol.q58)={vdd} v(xcol.qb58)=0
.nodeset v(xcol.q59)={vdd} v(xcol.qb59)=0
.nodeset v(xcol.q60)={vdd} v(xcol.qb60)=0
.nodeset v(xcol.q61)={vdd} v(xcol.qb61)=0
.nodeset v(xcol.q62)={vdd} v(xcol.qb62)=0
.nodeset v(xcol.q63)={vdd} v(xcol.qb63)=0

.csparam vsupply={vdd}
.csparam swing={swing}
.csparam tpcb={tpcb}
.csparam tstop={tstop}

.control
option noinit
tran 2p $&tstop 0 2p

* a read or measure that fails keeps the value unread that is set before it
let unread = 1e30
let half = vsupply / 2
let start_limit = 2m
let level_limit = 5m
let equal_limit = 0.2m

* the run must reach its stop time
let stopped = unread
let stopped = time[length(time) - 1]
let stop_ps = 1e12 * tstop
if stopped >= unread | stopped < tstop - 0.1p
  echo restore: the transient run does not reach $&stop_ps ps
  quit 1
end

* cell states at the operating point
let row = 0
while row < 64
  let split = unread
  let split = v(xcol.q$&row)[0] - v(xcol.qb$&row)[0]
  let held = split
  if row = 0
    let held = -split
  end
  if split < unread & held > half
  else
    echo restore: the cell in row $&row does not hold its data at the start
    quit 1
  end
  let row = row + 1
end

* start levels, as PCB begins to fall
let bl_start = unread
let blb_start = unread
meas tran bl_start find v(bl) at=$&tpcb
meas tran blb_start find v(blb) at=$&tpcb
let bl_target = vsupply - swing
if abs(bl_start - bl_target) < start_limit
else
  echo restore: BL starts at $&bl_start V and not within 2 mV of $&bl_target V
  quit 1
end
if abs(blb_start - vsupply) < start_limit
else
  echo restore: BLB starts at $&blb_start V and not within 2 mV of VDD
  quit 1
end

* the larger distance of the two lines from VDD, and their difference
let bl_low = abs(vsupply - v(bl))
let blb_low = abs(vsupply - v(blb))
let deficit = (bl_low + blb_low + abs(bl_low - blb_low)) / 2
let difference = abs(v(bl) - v(blb))

* Each time is the last crossing of its limit, which holds for good only
* if the run ends below the limit.
let t_pcb = unread
let bl_at_pcb = unread
let t_level = unread
let t_equal = unread
let deficit_end = unread
let difference_end = unread
meas tran t_pcb when v(pcb)=$&half fall=1
meas tran bl_at_pcb find v(bl) at=$&t_pcb
meas tran t_level when deficit=$&level_limit cross=last
meas tran t_equal when difference=$&equal_limit cross=last
let deficit_end = deficit[length(deficit) - 1]
let difference_end = difference[length(difference) - 1]

if t_pcb >= unread | bl_at_pcb >= unread
  echo restore: PCB does not fall through VDD/2
  quit 1
end
let deficit_mv = 1e3 * deficit_end
let difference_mv = 1e3 * difference_end
if deficit_end < level_limit
else
  echo restore: a bitline is still $&deficit_mv mV from VDD at the end of the run
  quit 1
end
if difference_end < equal_limit
else
  echo restore: BL and BLB still differ by $&difference_mv mV at the end of the run
  quit 1
end
if t_level >= unread | t_equal >= unread
  echo restore: the last crossing of the level or difference limit cannot be read
  quit 1
end
if t_level > t_pcb & t_equal > t_pcb
else
  echo restore: the bitlines are restored before PCB falls
  quit 1
end

* figures in mV and ps
let swing_mv = 1e3 * (vsupply - bl_at_pcb)
let level_ps = 1e12 * (t_level - t_pcb)
let equal_ps = 1e12 * (t_equal - t_pcb)
let restore_ps = level_ps
if equal_ps > level_ps
  let restore_ps = equal_ps
end
echo swing_mv = $&swing_mv
echo level_ps = $&level_ps
echo equal_ps = $&equal_ps
echo restore_ps = $&restore_ps
.endc
.end
