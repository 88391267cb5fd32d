lp_column64: butterfly half-curves of rows 0 and 63 in read and hold, the inner nets forced by voltage sources
.include corner.inc
.include lp_column64.spice

* the bench's two columns, but each forced net held straight by one source from the sweep
Vss vss 0 0
Vdd vdd 0 {vdd}
Vpcb pcb 0 {vdd}
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}
Vwl wl 0 {vdd}
xq bl blb pcb
+ wl vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl
+ vdd vss lp_column64
xqb bl blb pcb
+ wl vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl
+ vdd vss lp_column64
Vsweep sweep 0 0
Vq0 xq.q0 sweep 0
Vq63 xq.q63 sweep 0
Vqb0 xqb.qb0 sweep 0
Vqb63 xqb.qb63 sweep 0

* the cells that nothing forces hold Q = 1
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

.option klu pivrel=0.1 reltol=1e-4
.csparam vsupply={vdd}

.control
* steps of VDD/600 from VDD/20 below 0 to VDD/20 above VDD, so that a stable point on a
* rail lies inside; the stop is half a step past the last point, which rounding must keep
let step = vsupply / 600
let start = -vsupply / 20
let stop = vsupply + vsupply / 20 + step / 2
dc vsweep $&start $&stop $&step
wrdata read.txt v(xq.qb0) v(xqb.q0) v(xq.qb63) v(xqb.q63)
alter vwl dc = 0
dc vsweep $&start $&stop $&step
wrdata hold.txt v(xq.qb0) v(xqb.q0) v(xq.qb63) v(xqb.q63)
.endc
.end
