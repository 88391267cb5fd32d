lp_column64: write of rows 0 and 63 by a slow fall of BL, the second reading of the write margin
.include corner.inc
.include lp_column64.spice

* Row 0 of xq and row 63 of xqb hold Q = 1 with their wordline on and BLB at VDD while BL
* falls. A first fall from VDD to 0 V over 30 ns finds each flip roughly, late by the time
* the cell takes to leave the end of its held branch. A second run takes BL quickly to VDD/30
* above the higher rough flip, lets the cells settle, and then lowers it by VDD/20 over 1 us,
* about 0.06 mV/ns at 1.2 V, which leaves a lag of a few tenths of a mV.
Vss vss 0 0
Vdd vdd 0 {vdd}
Vpcb pcb 0 {vdd}
Vbl bl 0 pwl(0 {vdd} 10n {vdd} 40n 0)
Vblb blb 0 {vdd}
Vwl wl 0 {vdd}
xq bl blb pcb
+ wl vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vdd vss lp_column64
xqb bl blb pcb
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl
+ vdd vss lp_column64

.nodeset v(xq.q0)={vdd} v(xq.qb0)=0 v(xqb.q0)={vdd} v(xqb.qb0)=0
.nodeset v(xq.q1)={vdd} v(xq.qb1)=0 v(xqb.q1)={vdd} v(xqb.qb1)=0
.nodeset v(xq.q2)={vdd} v(xq.qb2)=0 v(xqb.q2)={vdd} v(xqb.qb2)=0
.nodeset v(xq.q3)={vdd} v(xq.qb3)=0 v(xqb.q3)={vdd} v(xqb.qb3)=0
.nodeset v(xq.q4)={vdd} v(xq.qb4)=0 v(xqb.q4)={vdd} v(xqb.qb4)=0
.nodeset v(xq.q5)={vdd} v(xq.qb5)=0 v(xqb.q5)={vdd} v(xqb.qb5)=0
.nodeset v(xq.q6)={vdd} v(xq.qb6)=0 v(xqb.q6)={vdd} v(xqb.qb6)=0
.nodeset v(xq.q7)={vdd} v(xq.qb7)=0 v(xqb.q7)={vdd} v(xqb.qb7)=0
.nodeset v(xq.q8)={vdd} v(xq.qb8)=0 v(xqb.q8)={vdd} v(xqb.qb8)=0
.nodeset v(xq.q9)={vdd} v(xq.qb9)=0 v(xqb.q9)={vdd} v(xqb.qb9)=0
.nodeset v(xq.q10)={vdd} v(xq.qb10)=0 v(xqb.q10)={vdd} v(xqb.qb10)=0
.nodeset v(xq.q11)={vdd} v(xq.qb11)=0 v(xqb.q11)={vdd} v(xqb.qb11)=0
.nodeset v(xq.q12)={vdd} v(xq.qb12)=0 v(xqb.q12)={vdd} v(xqb.qb12)=0
.nodeset v(xq.q13)={vdd} v(xq.qb13)=0 v(xqb.q13)={vdd} v(xqb.qb13)=0
.nodeset v(xq.q14)={vdd} v(xq.qb14)=0 v(xqb.q14)={vdd} v(xqb.qb14)=0
.nodeset v(xq.q15)={vdd} v(xq.qb15)=0 v(xqb.q15)={vdd} v(xqb.qb15)=0
.nodeset v(xq.q16)={vdd} v(xq.qb16)=0 v(xqb.q16)={vdd} v(xqb.qb16)=0
.nodeset v(xq.q17)={vdd} v(xq.qb17)=0 v(xqb.q17)={vdd} v(xqb.qb17)=0
.nodeset v(xq.q18)={vdd} v(xq.qb18)=0 v(xqb.q18)={vdd} v(xqb.qb18)=0
.nodeset v(xq.q19)={vdd} v(xq.qb19)=0 v(xqb.q19)={vdd} v(xqb.qb19)=0
.nodeset v(xq.q20)={vdd} v(xq.qb20)=0 v(xqb.q20)={vdd} v(xqb.qb20)=0
.nodeset v(xq.q21)={vdd} v(xq.qb21)=0 v(xqb.q21)={vdd} v(xqb.qb21)=0
.nodeset v(xq.q22)={vdd} v(xq.qb22)=0 v(xqb.q22)={vdd} v(xqb.qb22)=0
.nodeset v(xq.q23)={vdd} v(xq.qb23)=0 v(xqb.q23)={vdd} v(xqb.qb23)=0
.nodeset v(xq.q24)={vdd} v(xq.qb24)=0 v(xqb.q24)={vdd} v(xqb.qb24)=0
.nodeset v(xq.q25)={vdd} v(xq.qb25)=0 v(xqb.q25)={vdd} v(xqb.qb25)=0
.nodeset v(xq.q26)={vdd} v(xq.qb26)=0 v(xqb.q26)={vdd} v(xqb.qb26)=0
.nodeset v(xq.q27)={vdd} v(xq.qb27)=0 v(xqb.q27)={vdd} v(xqb.qb27)=0
.nodeset v(xq.q28)={vdd} v(xq.qb28)=0 v(xqb.q28)={vdd} v(xqb.qb28)=0
.nodeset v(xq.q29)={vdd} v(xq.qb29)=0 v(xqb.q29)={vdd} v(xqb.qb29)=0
.nodeset v(xq.q30)={vdd} v(xq.qb30)=0 v(xqb.q30)={vdd} v(xqb.qb30)=0
.nodeset v(xq.q31)={vdd} v(xq.qb31)=0 v(xqb.q31)={vdd} v(xqb.qb31)=0
.nodeset v(xq.q32)={vdd} v(xq.qb32)=0 v(xqb.q32)={vdd} v(xqb.qb32)=0
.nodeset v(xq.q33)={vdd} v(xq.qb33)=0 v(xqb.q33)={vdd} v(xqb.qb33)=0
.nodeset v(xq.q34)={vdd} v(xq.qb34)=0 v(xqb.q34)={vdd} v(xqb.qb34)=0
.nodeset v(xq.q35)={vdd} v(xq.qb35)=0 v(xqb.q35)={vdd} v(xqb.qb35)=0
.nodeset v(xq.q36)={vdd} v(xq.qb36)=0 v(xqb.q36)={vdd} v(xqb.qb36)=0
.nodeset v(xq.q37)={vdd} v(xq.qb37)=0 v(xqb.q37)={vdd} v(xqb.qb37)=0
.nodeset v(xq.q38)={vdd} v(xq.qb38)=0 v(xqb.q38)={vdd} v(xqb.qb38)=0
.nodeset v(xq.q39)={vdd} v(xq.qb39)=0 v(xqb.q39)={vdd} v(xqb.qb39)=0
.nodeset v(xq.q40)={vdd} v(xq.qb40)=0 v(xqb.q40)={vdd} v(xqb.qb40)=0
.nodeset v(xq.q41)={vdd} v(xq.qb41)=0 v(xqb.q41)={vdd} v(xqb.qb41)=0
.nodeset v(xq.q42)={vdd} v(xq.qb42)=0 v(xqb.q42)={vdd} v(xqb.qb42)=0
.nodeset v(xq.q43)={vdd} v(xq.qb43)=0 v(xqb.q43)={vdd} v(xqb.qb43)=0
.nodeset v(xq.q44)={vdd} v(xq.qb44)=0 v(xqb.q44)={vdd} v(xqb.qb44)=0
.nodeset v(xq.q45)={vdd} v(xq.qb45)=0 v(xqb.q45)={vdd} v(xqb.qb45)=0
.nodeset v(xq.q46)={vdd} v(xq.qb46)=0 v(xqb.q46)={vdd} v(xqb.qb46)=0
.nodeset v(xq.q47)={vdd} v(xq.qb47)=0 v(xqb.q47)={vdd} v(xqb.qb47)=0
.nodeset v(xq.q48)={vdd} v(xq.qb48)=0 v(xqb.q48)={vdd} v(xqb.qb48)=0
.nodeset v(xq.q49)={vdd} v(xq.qb49)=0 v(xqb.q49)={vdd} v(xqb.qb49)=0
.nodeset v(xq.q50)={vdd} v(xq.qb50)=0 v(xqb.q50)={vdd} v(xqb.qb50)=0
.nodeset v(xq.q51)={vdd} v(xq.qb51)=0 v(xqb.q51)={vdd} v(xqb.qb51)=0
.nodeset v(xq.q52)={vdd} v(xq.qb52)=0 v(xqb.q52)={vdd} v(xqb.qb52)=0
.nodeset v(xq.q53)={vdd} v(xq.qb53)=0 v(xqb.q53)={vdd} v(xqb.qb53)=0
.nodeset v(xq.q54)={vdd} v(xq.qb54)=0 v(xqb.q54)={vdd} v(xqb.qb54)=0
.nodeset v(xq.q55)={vdd} v(xq.qb55)=0 v(xqb.q55)={vdd} v(xqb.qb55)=0
.nodeset v(xq.q56)={vdd} v(xq.qb56)=0 v(xqb.q56)={vdd} v(xqb.qb56)=0
.nodeset v(xq.q57)={vdd} v(xq.qb57)=0 v(xqb.q57)={vdd} v(xqb.qb57)=0
.nodeset v(xq.q58)={vdd} v(xq.qb58)=0 v(xqb.q58)={vdd} v(xqb.qb58)=0
.nodeset v(xq.q59)={vdd} v(xq.qb59)=0 v(xqb.q59)={vdd} v(xqb.qb59)=0
.nodeset v(xq.q60)={vdd} v(xq.qb60)=0 v(xqb.q60)={vdd} v(xqb.qb60)=0
.nodeset v(xq.q61)={vdd} v(xq.qb61)=0 v(xqb.q61)={vdd} v(xqb.qb61)=0
.nodeset v(xq.q62)={vdd} v(xq.qb62)=0 v(xqb.q62)={vdd} v(xqb.qb62)=0
.nodeset v(xq.q63)={vdd} v(xq.qb63)=0 v(xqb.q63)={vdd} v(xqb.qb63)=0

.option klu pivrel=0.1 reltol=1e-4
.csparam vsupply={vdd}

.control
let unread = 1e30
let top = 0
let bottom = 0
let fall = 0
let held = 0
let rough0 = unread
let rough63 = unread
let ramp0 = unread
let ramp63 = unread

* rough flips, in steps of at most 0.1 ns
tran 0.1n 40n 0 0.1n
meas tran rough0 find v(bl) when v(xq.q0)=v(xq.qb0)
meas tran rough63 find v(bl) when v(xqb.q63)=v(xqb.qb63)
if (rough0 < vsupply) & (rough63 < vsupply)
else
  echo ramp: the fast fall does not flip both cells
  quit 1
end
let top = rough0
if rough63 > top
  let top = rough63
end
let top = top + vsupply / 30
let bottom = top - vsupply / 20
alter @vbl[pwl] = [ 0 $&vsupply 10n $&vsupply 20n $&top 60n $&top 1060n $&bottom ]

* slow fall in steps of at most 1 ns; both cells must still hold Q = 1 when it starts
tran 1n 1060n 0 1n
meas tran held0 find v(xq.q0) at=60n
meas tran held63 find v(xqb.q63) at=60n
if (held0 > vsupply / 2) & (held63 > vsupply / 2)
else
  echo ramp: a cell does not hold Q = 1 at BL = $&top V, where the slow fall starts
  quit 1
end
meas tran ramp0 find v(bl) when v(xq.q0)=v(xq.qb0)
meas tran ramp63 find v(bl) when v(xqb.q63)=v(xqb.qb63)
let fall = 1000 * ramp0
echo ramp_row0_mv = $&fall
let fall = 1000 * ramp63
echo ramp_row63_mv = $&fall
let fall = 1000 * rough0
echo rough_row0_mv = $&fall
let fall = 1000 * rough63
echo rough_row63_mv = $&fall
.endc
.end
