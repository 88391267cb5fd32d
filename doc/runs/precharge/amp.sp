precharge restore with lp_sa_deq on the bitlines after a sense
* corner.inc: the kit's library, temperature and vdd
* run.inc: bitline load, start level of BL and the precharge set
* amp.spice: schematic netlist of lp_sa_deq
.include corner.inc
.include run.inc
.include amp.spice

Vdd vdd 0 {vdd}
Vpd pd 0 0
Vsae sae 0 pwl(0 0 200p 0 230p {vdd} 1100p {vdd} 1130p 0)
Vpcb pcb 0 pwl(0 {vdd} 1100p {vdd} 1130p 0)
Xpre bl blb pcb vdd lp_bl_precharge
Xsa bl blb sae pd q qb vdd 0 lp_sa_deq
Cbl bl 0 {cbl}
Cblb blb 0 {cbl}
Cq q 0 10f
Cqb qb 0 10f

* SO and SOB follow the bitlines until SAE rises at 200 ps, the latch resolves, and SAE
* falls with PCB at 1.1 ns, so the pass PMOS hand the losing latch node to the bitline
.ic v(bl)={blstart} v(blb)={vdd}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 0.5p 4n 0 1p
wrdata wave.txt v(bl) v(blb) v(pcb) v(vdd) v(xsa.so) v(xsa.sob)
.endc
.end
