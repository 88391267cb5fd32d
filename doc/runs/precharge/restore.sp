precharge restore of a lumped bitline pair
* corner.inc: the kit's library, temperature and vdd
* run.inc: bitline load, start level of BL and the precharge set
.include corner.inc
.include run.inc

Vdd vdd 0 {vdd}
Vpcb pcb 0 pwl(0 {vdd} 100p {vdd} 130p 0)
Xpre bl blb pcb vdd lp_bl_precharge
Cbl bl 0 {cbl}
Cblb blb 0 {cbl}

* the operating point holds BL at its start level and BLB at VDD while PCB is high
.ic v(bl)={blstart} v(blb)={vdd}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 0.5p 3n 0 1p
wrdata wave.txt v(bl) v(blb) v(pcb) v(vdd)
.endc
.end
