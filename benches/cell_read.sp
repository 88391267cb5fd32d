Read current of one bitcell of lp_column64, in row 0 at the far end from the precharge and in row 63 at the near end

* Each end has a column of its own, so that each BL source carries the current of one read cell.
* The precharge is off, and BLB is shared.
Vss vss 0 0
Vdd vdd 0 {vdd}
Vpcb pcb 0 {vdd}
Vwl wl 0 {vdd}
Vblb blb 0 {vdd}
Vbl_far bl_far 0 {vdd}
Vbl_near bl_near 0 {vdd}

* far end, row 0 read
xfar bl_far blb pcb
+ wl vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vdd vss lp_column64

* near end, row 63 read
xnear bl_near blb pcb
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl
+ vdd vss lp_column64

* The read cells hold Q = 0 and every other cell Q = 1. A cell that holds Q = 1 sees no
* voltage across its pass gate, so it adds no leakage to the current of BL.
.nodeset v(xfar.q0)=0 v(xfar.qb0)={vdd} v(xnear.q0)={vdd} v(xnear.qb0)=0
.nodeset v(xfar.q1)={vdd} v(xfar.qb1)=0 v(xnear.q1)={vdd} v(xnear.qb1)=0
.nodeset v(xfar.q2)={vdd} v(xfar.qb2)=0 v(xnear.q2)={vdd} v(xnear.qb2)=0
.nodeset v(xfar.q3)={vdd} v(xfar.qb3)=0 v(xnear.q3)={vdd} v(xnear.qb3)=0
.nodeset v(xfar.q4)={vdd} v(xfar.qb4)=0 v(xnear.q4)={vdd} v(xnear.qb4)=0
.nodeset v(xfar.q5)={vdd} v(xfar.qb5)=0 v(xnear.q5)={vdd} v(xnear.qb5)=0
.nodeset v(xfar.q6)={vdd} v(xfar.qb6)=0 v(xnear.q6)={vdd} v(xnear.qb6)=0
.nodeset v(xfar.q7)={vdd} v(xfar.qb7)=0 v(xnear.q7)={vdd} v(xnear.qb7)=0
.nodeset v(xfar.q8)={vdd} v(xfar.qb8)=0 v(xnear.q8)={vdd} v(xnear.qb8)=0
.nodeset v(xfar.q9)={vdd} v(xfar.qb9)=0 v(xnear.q9)={vdd} v(xnear.qb9)=0
.nodeset v(xfar.q10)={vdd} v(xfar.qb10)=0 v(xnear.q10)={vdd} v(xnear.qb10)=0
.nodeset v(xfar.q11)={vdd} v(xfar.qb11)=0 v(xnear.q11)={vdd} v(xnear.qb11)=0
.nodeset v(xfar.q12)={vdd} v(xfar.qb12)=0 v(xnear.q12)={vdd} v(xnear.qb12)=0
.nodeset v(xfar.q13)={vdd} v(xfar.qb13)=0 v(xnear.q13)={vdd} v(xnear.qb13)=0
.nodeset v(xfar.q14)={vdd} v(xfar.qb14)=0 v(xnear.q14)={vdd} v(xnear.qb14)=0
.nodeset v(xfar.q15)={vdd} v(xfar.qb15)=0 v(xnear.q15)={vdd} v(xnear.qb15)=0
.nodeset v(xfar.q16)={vdd} v(xfar.qb16)=0 v(xnear.q16)={vdd} v(xnear.qb16)=0
.nodeset v(xfar.q17)={vdd} v(xfar.qb17)=0 v(xnear.q17)={vdd} v(xnear.qb17)=0
.nodeset v(xfar.q18)={vdd} v(xfar.qb18)=0 v(xnear.q18)={vdd} v(xnear.qb18)=0
.nodeset v(xfar.q19)={vdd} v(xfar.qb19)=0 v(xnear.q19)={vdd} v(xnear.qb19)=0
.nodeset v(xfar.q20)={vdd} v(xfar.qb20)=0 v(xnear.q20)={vdd} v(xnear.qb20)=0
.nodeset v(xfar.q21)={vdd} v(xfar.qb21)=0 v(xnear.q21)={vdd} v(xnear.qb21)=0
.nodeset v(xfar.q22)={vdd} v(xfar.qb22)=0 v(xnear.q22)={vdd} v(xnear.qb22)=0
.nodeset v(xfar.q23)={vdd} v(xfar.qb23)=0 v(xnear.q23)={vdd} v(xnear.qb23)=0
.nodeset v(xfar.q24)={vdd} v(xfar.qb24)=0 v(xnear.q24)={vdd} v(xnear.qb24)=0
.nodeset v(xfar.q25)={vdd} v(xfar.qb25)=0 v(xnear.q25)={vdd} v(xnear.qb25)=0
.nodeset v(xfar.q26)={vdd} v(xfar.qb26)=0 v(xnear.q26)={vdd} v(xnear.qb26)=0
.nodeset v(xfar.q27)={vdd} v(xfar.qb27)=0 v(xnear.q27)={vdd} v(xnear.qb27)=0
.nodeset v(xfar.q28)={vdd} v(xfar.qb28)=0 v(xnear.q28)={vdd} v(xnear.qb28)=0
.nodeset v(xfar.q29)={vdd} v(xfar.qb29)=0 v(xnear.q29)={vdd} v(xnear.qb29)=0
.nodeset v(xfar.q30)={vdd} v(xfar.qb30)=0 v(xnear.q30)={vdd} v(xnear.qb30)=0
.nodeset v(xfar.q31)={vdd} v(xfar.qb31)=0 v(xnear.q31)={vdd} v(xnear.qb31)=0
.nodeset v(xfar.q32)={vdd} v(xfar.qb32)=0 v(xnear.q32)={vdd} v(xnear.qb32)=0
.nodeset v(xfar.q33)={vdd} v(xfar.qb33)=0 v(xnear.q33)={vdd} v(xnear.qb33)=0
.nodeset v(xfar.q34)={vdd} v(xfar.qb34)=0 v(xnear.q34)={vdd} v(xnear.qb34)=0
.nodeset v(xfar.q35)={vdd} v(xfar.qb35)=0 v(xnear.q35)={vdd} v(xnear.qb35)=0
.nodeset v(xfar.q36)={vdd} v(xfar.qb36)=0 v(xnear.q36)={vdd} v(xnear.qb36)=0
.nodeset v(xfar.q37)={vdd} v(xfar.qb37)=0 v(xnear.q37)={vdd} v(xnear.qb37)=0
.nodeset v(xfar.q38)={vdd} v(xfar.qb38)=0 v(xnear.q38)={vdd} v(xnear.qb38)=0
.nodeset v(xfar.q39)={vdd} v(xfar.qb39)=0 v(xnear.q39)={vdd} v(xnear.qb39)=0
.nodeset v(xfar.q40)={vdd} v(xfar.qb40)=0 v(xnear.q40)={vdd} v(xnear.qb40)=0
.nodeset v(xfar.q41)={vdd} v(xfar.qb41)=0 v(xnear.q41)={vdd} v(xnear.qb41)=0
.nodeset v(xfar.q42)={vdd} v(xfar.qb42)=0 v(xnear.q42)={vdd} v(xnear.qb42)=0
.nodeset v(xfar.q43)={vdd} v(xfar.qb43)=0 v(xnear.q43)={vdd} v(xnear.qb43)=0
.nodeset v(xfar.q44)={vdd} v(xfar.qb44)=0 v(xnear.q44)={vdd} v(xnear.qb44)=0
.nodeset v(xfar.q45)={vdd} v(xfar.qb45)=0 v(xnear.q45)={vdd} v(xnear.qb45)=0
.nodeset v(xfar.q46)={vdd} v(xfar.qb46)=0 v(xnear.q46)={vdd} v(xnear.qb46)=0
.nodeset v(xfar.q47)={vdd} v(xfar.qb47)=0 v(xnear.q47)={vdd} v(xnear.qb47)=0
.nodeset v(xfar.q48)={vdd} v(xfar.qb48)=0 v(xnear.q48)={vdd} v(xnear.qb48)=0
.nodeset v(xfar.q49)={vdd} v(xfar.qb49)=0 v(xnear.q49)={vdd} v(xnear.qb49)=0
.nodeset v(xfar.q50)={vdd} v(xfar.qb50)=0 v(xnear.q50)={vdd} v(xnear.qb50)=0
.nodeset v(xfar.q51)={vdd} v(xfar.qb51)=0 v(xnear.q51)={vdd} v(xnear.qb51)=0
.nodeset v(xfar.q52)={vdd} v(xfar.qb52)=0 v(xnear.q52)={vdd} v(xnear.qb52)=0
.nodeset v(xfar.q53)={vdd} v(xfar.qb53)=0 v(xnear.q53)={vdd} v(xnear.qb53)=0
.nodeset v(xfar.q54)={vdd} v(xfar.qb54)=0 v(xnear.q54)={vdd} v(xnear.qb54)=0
.nodeset v(xfar.q55)={vdd} v(xfar.qb55)=0 v(xnear.q55)={vdd} v(xnear.qb55)=0
.nodeset v(xfar.q56)={vdd} v(xfar.qb56)=0 v(xnear.q56)={vdd} v(xnear.qb56)=0
.nodeset v(xfar.q57)={vdd} v(xfar.qb57)=0 v(xnear.q57)={vdd} v(xnear.qb57)=0
.nodeset v(xfar.q58)={vdd} v(xfar.qb58)=0 v(xnear.q58)={vdd} v(xnear.qb58)=0
.nodeset v(xfar.q59)={vdd} v(xfar.qb59)=0 v(xnear.q59)={vdd} v(xnear.qb59)=0
.nodeset v(xfar.q60)={vdd} v(xfar.qb60)=0 v(xnear.q60)={vdd} v(xnear.qb60)=0
.nodeset v(xfar.q61)={vdd} v(xfar.qb61)=0 v(xnear.q61)={vdd} v(xnear.qb61)=0
.nodeset v(xfar.q62)={vdd} v(xfar.qb62)=0 v(xnear.q62)={vdd} v(xnear.qb62)=0
.nodeset v(xfar.q63)={vdd} v(xfar.qb63)=0 v(xnear.q63)=0 v(xnear.qb63)={vdd}

.csparam vsupply={vdd}

.control
* A read that fails leaves the sentinels in place, and a failed operating
* point leaves an empty plot, which reads the same way.
let unread = 1e30
let ua_far = unread
let ua_near = unread
let split_far = -unread
let split_near = -unread

op

* ngspice counts the current of a source into its positive terminal, so a
* source that delivers current reads negative
let ua_far = -1e6 * i(vbl_far)
let ua_near = -1e6 * i(vbl_near)
let split_far = v(xfar.qb0) - v(xfar.q0)
let split_near = v(xnear.qb63) - v(xnear.q63)

foreach end far near
  let current = ua_$end
  if current >= unread
    echo cell_read: the current of vbl_$end cannot be read
    quit 1
  end
  if current = 0
    echo cell_read: vbl_$end carries no current
    quit 1
  end
  * written with an else branch, so that a current that is not a number fails too
  if current > 0
  else
    let back = -current
    echo cell_read: vbl_$end takes back $&back uA
    quit 1
  end
end

* the read cells must still hold Q = 0 with their wordline on
foreach end far near
  let split = split_$end
  if split > vsupply / 2
  else
    echo cell_read: the read cell at the $end end does not hold Q = 0, QB - Q is $&split V
    quit 1
  end
end

* and every other cell Q = 1
let row = 0
while row < 64
  let held_far = -unread
  let held_near = -unread
  let held_far = v(xfar.q$&row) - v(xfar.qb$&row)
  let held_near = v(xnear.q$&row) - v(xnear.qb$&row)
  if row > 0
    if held_far > vsupply / 2
    else
      echo cell_read: row $&row of the far column does not hold Q = 1, Q - QB is $&held_far V
      quit 1
    end
  end
  if row < 63
    if held_near > vsupply / 2
    else
      echo cell_read: row $&row of the near column does not hold Q = 1, Q - QB is $&held_near V
      quit 1
    end
  end
  let row = row + 1
end

* figures in uA
echo far_ua = $&ua_far
echo near_ua = $&ua_near
.endc
.end
