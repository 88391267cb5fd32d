Write-and-read pattern test of lp_array16x2: all-0, all-1, checkerboard and inverse checkerboard, every row written once and read twice

* One block a pattern: 16 write cycles (rows 0 to 15), a recovery gap, then two read
* passes over rows 0 to 15. A cell that a read disturbs reads wrong in the second pass.
* The cells start at Q = 1, so the first pattern must flip every one of them.
*
* Read timing, one for all corners and set by the slowest. sae_delay puts SAE at VDD/2
* about 80 ps after the wordline at ss, 1.08 V on the extracted array, which leaves
* about 107 mV of bitline split at 125 C. That is the low end of the replica timer's
* 110 to 130 mV and clears the 90 mV floor. The 0.6 um pass PMOS hand the latch only
* about 22 mV of it, so the slowest reads take a few hundred ps to settle, and
* sense_window holds SAE up 630 ps past VDD/2 before the strobe.
* The read cycle is set by the amplifier's restore through the same pass PMOS after
* SAE falls. At 2 ns SO and SOB start the next read within 2 mV of each other at
* ss, 1.08 V, 125 C, and recovery gives the first read after the writes as long.
*
* Write timing. write_pulse keeps the wordline up until the written cell has flipped
* at every corner, and the write cycle leaves the precharge about 400 ps to bring a
* bitline back from 0 V. guard lets the wordline fall at the slowest corner before
* the precharge or the write enable moves. The bench prints the margins behind these
* choices.
.param start=0.3n write_cycle=1n recovery=1.2n read_cycle=2n
.param edge=30p wordline_start=40p write_pulse=300p guard=120p
.param sae_delay=100p sae_ramp=60p sense_window=600p
.param read_pulse={sae_delay + sae_ramp}
.param write_precharge={wordline_start + write_pulse + 2 * guard}
.param read_precharge={wordline_start + read_pulse + guard}
.param strobe={wordline_start + sae_delay + sae_ramp + sense_window}
.param first_read={16 * write_cycle + recovery}
.param block={first_read + 32 * read_cycle}

Vss vss 0 0
Vdd vdd 0 {vdd}
Vpd pd 0 0

* Every control below is a sum of pulse trains in series, one train a block or a
* pass, so that each source is a plain PULSE.

* precharge, released in every write and read cycle
Vpcb_1 pcb_1 0 PULSE(0 {vdd} {start + 0 * block} {edge} {edge} {write_precharge - edge} {write_cycle} 16)
Vpcb_2 pcb_2 pcb_1 PULSE(0 {vdd} {start + 0 * block + first_read} {edge} {edge} {read_precharge - edge} {read_cycle} 32)
Vpcb_3 pcb_3 pcb_2 PULSE(0 {vdd} {start + 1 * block} {edge} {edge} {write_precharge - edge} {write_cycle} 16)
Vpcb_4 pcb_4 pcb_3 PULSE(0 {vdd} {start + 1 * block + first_read} {edge} {edge} {read_precharge - edge} {read_cycle} 32)
Vpcb_5 pcb_5 pcb_4 PULSE(0 {vdd} {start + 2 * block} {edge} {edge} {write_precharge - edge} {write_cycle} 16)
Vpcb_6 pcb_6 pcb_5 PULSE(0 {vdd} {start + 2 * block + first_read} {edge} {edge} {read_precharge - edge} {read_cycle} 32)
Vpcb_7 pcb_7 pcb_6 PULSE(0 {vdd} {start + 3 * block} {edge} {edge} {write_precharge - edge} {write_cycle} 16)
Vpcb_8 pcb pcb_7 PULSE(0 {vdd} {start + 3 * block + first_read} {edge} {edge} {read_precharge - edge} {read_cycle} 32)

* wordline drivers: one inverter a row, its input low for one write and two reads a block
Vwl_write0 wlb0_write vdd PULSE(0 {-vdd} {start + 0 * write_cycle + wordline_start} {edge} {edge} {write_pulse} {block})
Vwl_read0 wlb0_read wlb0_write PULSE(0 {-vdd} {start + first_read + 0 * read_cycle + wordline_start} {edge} {edge} {read_pulse} {block})
Vwl_again0 wlb0 wlb0_read PULSE(0 {-vdd} {start + first_read + 16 * read_cycle + wordline_start} {edge} {edge} {read_pulse} {block})
Xwl_p0 wl0 wlb0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
Xwl_n0 wl0 wlb0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
Vwl_write1 wlb1_write vdd PULSE(0 {-vdd} {start + 1 * write_cycle + wordline_start} {edge} {edge} {write_pulse} {block})
Vwl_read1 wlb1_read wlb1_write PULSE(0 {-vdd} {start + first_read + 1 * read_cycle + wordline_start} {edge} {edge} {read_pulse} {block})
Vwl_again1 wlb1 wlb1_read PULSE(0 {-vdd} {start + first_read + 17 * read_cycle + wordline_start} {edge} {edge} {read_pulse} {block})
Xwl_p1 wl1 wlb1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
Xwl_n1 wl1 wlb1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
Vwl_write2 wlb2_write vdd PULSE(0 {-vdd} {start + 2 * write_cycle + wordline_start} {edge} {edge} {write_pulse} {block})
Vwl_read2 wlb2_read wlb2_write PULSE(0 {-vdd} {start + first_read + 2 * read_cycle + wordline_start} {edge} {edge} {read_pulse} {block})
Vwl_again2 wlb2 wlb2_read PULSE(0 {-vdd} {start + first_read + 18 * read_cycle + wordline_start} {edge} {edge} {read_pulse} {block})
Xwl_p2 wl2 wlb2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
Xwl_n2 wl2 wlb2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
Vwl_write3 wlb3_write vdd PULSE(0 {-vdd} {start + 3 * write_cycle + wordline_start} {edge} {edge} {write_pulse} {block})
Vwl_read3 wlb3_read wlb3_write PULSE(0 {-vdd} {start + first_read + 3 * read_cycle + wordline_start} {edge} {edge} {read_pulse} {block})
Vwl_again3 wlb3 wlb3_read PULSE(0 {-vdd} {start + first_read + 19 * read_cycle + wordline_start} {edge} {edge} {read_pulse} {block})
Xwl_p3 wl3 wlb3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
Xwl_n3 wl3 wlb3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
Vwl_write4 wlb4_write vdd PULSE(0 {-vdd} {start + 4 * write_cycle + wordline_start} {edge} {edge} {write_pulse} {block})
Vwl_read4 wlb4_read wlb4_write PULSE(0 {-vdd} {start + first_read + 4 * read_cycle + wordline_start} {edge} {edge} {read_pulse} {block})
Vwl_again4 wlb4 wlb4_read PULSE(0 {-vdd} {start + first_read + 20 * read_cycle + wordline_start} {edge} {edge} {read_pulse} {block})
Xwl_p4 wl4 wlb4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
Xwl_n4 wl4 wlb4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
Vwl_write5 wlb5_write vdd PULSE(0 {-vdd} {start + 5 * write_cycle + wordline_start} {edge} {edge} {write_pulse} {block})
Vwl_read5 wlb5_read wlb5_write PULSE(0 {-vdd} {start + first_read + 5 * read_cycle + wordline_start} {edge} {edge} {read_pulse} {block})
Vwl_again5 wlb5 wlb5_read PULSE(0 {-vdd} {start + first_read + 21 * read_cycle + wordline_start} {edge} {edge} {read_pulse} {block})
Xwl_p5 wl5 wlb5 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
Xwl_n5 wl5 wlb5 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
Vwl_write6 wlb6_write vdd PULSE(0 {-vdd} {start + 6 * write_cycle + wordline_start} {edge} {edge} {write_pulse} {block})
Vwl_read6 wlb6_read wlb6_write PULSE(0 {-vdd} {start + first_read + 6 * read_cycle + wordline_start} {edge} {edge} {read_pulse} {block})
Vwl_again6 wlb6 wlb6_read PULSE(0 {-vdd} {start + first_read + 22 * read_cycle + wordline_start} {edge} {edge} {read_pulse} {block})
Xwl_p6 wl6 wlb6 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
Xwl_n6 wl6 wlb6 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
Vwl_write7 wlb7_write vdd PULSE(0 {-vdd} {start + 7 * write_cycle + wordline_start} {edge} {edge} {write_pulse} {block})
Vwl_read7 wlb7_read wlb7_write PULSE(0 {-vdd} {start + first_read + 7 * read_cycle + wordline_start} {edge} {edge} {read_pulse} {block})
Vwl_again7 wlb7 wlb7_read PULSE(0 {-vdd} {start + first_read + 23 * read_cycle + wordline_start} {edge} {edge} {read_pulse} {block})
Xwl_p7 wl7 wlb7 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
Xwl_n7 wl7 wlb7 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
Vwl_write8 wlb8_write vdd PULSE(0 {-vdd} {start + 8 * write_cycle + wordline_start} {edge} {edge} {write_pulse} {block})
Vwl_read8 wlb8_read wlb8_write PULSE(0 {-vdd} {start + first_read + 8 * read_cycle + wordline_start} {edge} {edge} {read_pulse} {block})
Vwl_again8 wlb8 wlb8_read PULSE(0 {-vdd} {start + first_read + 24 * read_cycle + wordline_start} {edge} {edge} {read_pulse} {block})
Xwl_p8 wl8 wlb8 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
Xwl_n8 wl8 wlb8 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
Vwl_write9 wlb9_write vdd PULSE(0 {-vdd} {start + 9 * write_cycle + wordline_start} {edge} {edge} {write_pulse} {block})
Vwl_read9 wlb9_read wlb9_write PULSE(0 {-vdd} {start + first_read + 9 * read_cycle + wordline_start} {edge} {edge} {read_pulse} {block})
Vwl_again9 wlb9 wlb9_read PULSE(0 {-vdd} {start + first_read + 25 * read_cycle + wordline_start} {edge} {edge} {read_pulse} {block})
Xwl_p9 wl9 wlb9 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
Xwl_n9 wl9 wlb9 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
Vwl_write10 wlb10_write vdd PULSE(0 {-vdd} {start + 10 * write_cycle + wordline_start} {edge} {edge} {write_pulse} {block})
Vwl_read10 wlb10_read wlb10_write PULSE(0 {-vdd} {start + first_read + 10 * read_cycle + wordline_start} {edge} {edge} {read_pulse} {block})
Vwl_again10 wlb10 wlb10_read PULSE(0 {-vdd} {start + first_read + 26 * read_cycle + wordline_start} {edge} {edge} {read_pulse} {block})
Xwl_p10 wl10 wlb10 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
Xwl_n10 wl10 wlb10 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
Vwl_write11 wlb11_write vdd PULSE(0 {-vdd} {start + 11 * write_cycle + wordline_start} {edge} {edge} {write_pulse} {block})
Vwl_read11 wlb11_read wlb11_write PULSE(0 {-vdd} {start + first_read + 11 * read_cycle + wordline_start} {edge} {edge} {read_pulse} {block})
Vwl_again11 wlb11 wlb11_read PULSE(0 {-vdd} {start + first_read + 27 * read_cycle + wordline_start} {edge} {edge} {read_pulse} {block})
Xwl_p11 wl11 wlb11 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
Xwl_n11 wl11 wlb11 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
Vwl_write12 wlb12_write vdd PULSE(0 {-vdd} {start + 12 * write_cycle + wordline_start} {edge} {edge} {write_pulse} {block})
Vwl_read12 wlb12_read wlb12_write PULSE(0 {-vdd} {start + first_read + 12 * read_cycle + wordline_start} {edge} {edge} {read_pulse} {block})
Vwl_again12 wlb12 wlb12_read PULSE(0 {-vdd} {start + first_read + 28 * read_cycle + wordline_start} {edge} {edge} {read_pulse} {block})
Xwl_p12 wl12 wlb12 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
Xwl_n12 wl12 wlb12 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
Vwl_write13 wlb13_write vdd PULSE(0 {-vdd} {start + 13 * write_cycle + wordline_start} {edge} {edge} {write_pulse} {block})
Vwl_read13 wlb13_read wlb13_write PULSE(0 {-vdd} {start + first_read + 13 * read_cycle + wordline_start} {edge} {edge} {read_pulse} {block})
Vwl_again13 wlb13 wlb13_read PULSE(0 {-vdd} {start + first_read + 29 * read_cycle + wordline_start} {edge} {edge} {read_pulse} {block})
Xwl_p13 wl13 wlb13 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
Xwl_n13 wl13 wlb13 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
Vwl_write14 wlb14_write vdd PULSE(0 {-vdd} {start + 14 * write_cycle + wordline_start} {edge} {edge} {write_pulse} {block})
Vwl_read14 wlb14_read wlb14_write PULSE(0 {-vdd} {start + first_read + 14 * read_cycle + wordline_start} {edge} {edge} {read_pulse} {block})
Vwl_again14 wlb14 wlb14_read PULSE(0 {-vdd} {start + first_read + 30 * read_cycle + wordline_start} {edge} {edge} {read_pulse} {block})
Xwl_p14 wl14 wlb14 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
Xwl_n14 wl14 wlb14 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
Vwl_write15 wlb15_write vdd PULSE(0 {-vdd} {start + 15 * write_cycle + wordline_start} {edge} {edge} {write_pulse} {block})
Vwl_read15 wlb15_read wlb15_write PULSE(0 {-vdd} {start + first_read + 15 * read_cycle + wordline_start} {edge} {edge} {read_pulse} {block})
Vwl_again15 wlb15 wlb15_read PULSE(0 {-vdd} {start + first_read + 31 * read_cycle + wordline_start} {edge} {edge} {read_pulse} {block})
Xwl_p15 wl15 wlb15 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
Xwl_n15 wl15 wlb15 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* sense enable in every read cycle, 60 ps edges
Vsae_1 sae_1 0 PULSE(0 {vdd} {start + 0 * block + first_read + wordline_start + sae_delay} {sae_ramp} {sae_ramp} {sense_window} {read_cycle} 32)
Vsae_2 sae_2 sae_1 PULSE(0 {vdd} {start + 1 * block + first_read + wordline_start + sae_delay} {sae_ramp} {sae_ramp} {sense_window} {read_cycle} 32)
Vsae_3 sae_3 sae_2 PULSE(0 {vdd} {start + 2 * block + first_read + wordline_start + sae_delay} {sae_ramp} {sae_ramp} {sense_window} {read_cycle} 32)
Vsae_4 sae sae_3 PULSE(0 {vdd} {start + 3 * block + first_read + wordline_start + sae_delay} {sae_ramp} {sae_ramp} {sense_window} {read_cycle} 32)

* The judging times need time points of their own. These sources only add
* breakpoints as SAE crosses VDD/2, so that the split is read at a computed
* point and not between two steps of 100 ps.
Vmark_1 mark_1 0 PULSE(0 1 {start + 0 * block + first_read + wordline_start + sae_delay + sae_ramp / 2} 1p 1p {sae_ramp / 2 + sense_window} {read_cycle} 32)
Vmark_2 mark_2 mark_1 PULSE(0 1 {start + 1 * block + first_read + wordline_start + sae_delay + sae_ramp / 2} 1p 1p {sae_ramp / 2 + sense_window} {read_cycle} 32)
Vmark_3 mark_3 mark_2 PULSE(0 1 {start + 2 * block + first_read + wordline_start + sae_delay + sae_ramp / 2} 1p 1p {sae_ramp / 2 + sense_window} {read_cycle} 32)
Vmark_4 mark mark_3 PULSE(0 1 {start + 3 * block + first_read + wordline_start + sae_delay + sae_ramp / 2} 1p 1p {sae_ramp / 2 + sense_window} {read_cycle} 32)

* write enable in every write cycle, held until the wordline is down
Vwe_1 we_1 0 PULSE(0 {vdd} {start + 0 * block + wordline_start} {edge} {edge} {write_pulse + guard} {write_cycle} 16)
Vwe_2 we_2 we_1 PULSE(0 {vdd} {start + 1 * block + wordline_start} {edge} {edge} {write_pulse + guard} {write_cycle} 16)
Vwe_3 we_3 we_2 PULSE(0 {vdd} {start + 2 * block + wordline_start} {edge} {edge} {write_pulse + guard} {write_cycle} 16)
Vwe_4 we we_3 PULSE(0 {vdd} {start + 3 * block + wordline_start} {edge} {edge} {write_pulse + guard} {write_cycle} 16)

* Write data of each column, high to write Q = 1: the all-1 block, then Q = 1 where
* row + column is odd in the checkerboard and where it is even in its inverse.
Vdata_ones0 data0_ones 0 PULSE(0 {vdd} {start + block} {edge} {edge} {16 * write_cycle - edge} {4 * block})
Vdata_checker0 data0_checker data0_ones PULSE(0 {vdd} {start + 2 * block + 1 * write_cycle} {edge} {edge} {write_cycle - edge} {2 * write_cycle} 8)
Vdata_inverse0 data0 data0_checker PULSE(0 {vdd} {start + 3 * block + 0 * write_cycle} {edge} {edge} {write_cycle - edge} {2 * write_cycle} 8)
Vdata_ones1 data1_ones 0 PULSE(0 {vdd} {start + block} {edge} {edge} {16 * write_cycle - edge} {4 * block})
Vdata_checker1 data1_checker data1_ones PULSE(0 {vdd} {start + 2 * block + 0 * write_cycle} {edge} {edge} {write_cycle - edge} {2 * write_cycle} 8)
Vdata_inverse1 data1 data1_checker PULSE(0 {vdd} {start + 3 * block + 1 * write_cycle} {edge} {edge} {write_cycle - edge} {2 * write_cycle} 8)

* write drivers: an inverter for the complement, and a two-high NMOS stack on each
* bitline with the write enable next to the line
Xdata_p0 zero0 data0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Xdata_n0 zero0 data0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xwrite_bl0 bl0 we stack_bl0 vss sg13_lv_nmos w=2u l=0.13u ng=1
Xzero_bl0 stack_bl0 zero0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xwrite_blb0 blb0 we stack_blb0 vss sg13_lv_nmos w=2u l=0.13u ng=1
Xone_blb0 stack_blb0 data0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xdata_p1 zero1 data1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Xdata_n1 zero1 data1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xwrite_bl1 bl1 we stack_bl1 vss sg13_lv_nmos w=2u l=0.13u ng=1
Xzero_bl1 stack_bl1 zero1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xwrite_blb1 blb1 we stack_blb1 vss sg13_lv_nmos w=2u l=0.13u ng=1
Xone_blb1 stack_blb1 data1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* The outputs carry no load of the bench's own, so an output that nothing drives
* has no node and fails the run.
xarray bl0 blb0 bl1 blb1 pcb
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ sae pd do0 dob0 do1 dob1 vdd vss lp_array16x2

.nodeset v(xarray.q0_0)={vdd} v(xarray.qb0_0)=0 v(xarray.q0_1)={vdd} v(xarray.qb0_1)=0
.nodeset v(xarray.q1_0)={vdd} v(xarray.qb1_0)=0 v(xarray.q1_1)={vdd} v(xarray.qb1_1)=0
.nodeset v(xarray.q2_0)={vdd} v(xarray.qb2_0)=0 v(xarray.q2_1)={vdd} v(xarray.qb2_1)=0
.nodeset v(xarray.q3_0)={vdd} v(xarray.qb3_0)=0 v(xarray.q3_1)={vdd} v(xarray.qb3_1)=0
.nodeset v(xarray.q4_0)={vdd} v(xarray.qb4_0)=0 v(xarray.q4_1)={vdd} v(xarray.qb4_1)=0
.nodeset v(xarray.q5_0)={vdd} v(xarray.qb5_0)=0 v(xarray.q5_1)={vdd} v(xarray.qb5_1)=0
.nodeset v(xarray.q6_0)={vdd} v(xarray.qb6_0)=0 v(xarray.q6_1)={vdd} v(xarray.qb6_1)=0
.nodeset v(xarray.q7_0)={vdd} v(xarray.qb7_0)=0 v(xarray.q7_1)={vdd} v(xarray.qb7_1)=0
.nodeset v(xarray.q8_0)={vdd} v(xarray.qb8_0)=0 v(xarray.q8_1)={vdd} v(xarray.qb8_1)=0
.nodeset v(xarray.q9_0)={vdd} v(xarray.qb9_0)=0 v(xarray.q9_1)={vdd} v(xarray.qb9_1)=0
.nodeset v(xarray.q10_0)={vdd} v(xarray.qb10_0)=0 v(xarray.q10_1)={vdd} v(xarray.qb10_1)=0
.nodeset v(xarray.q11_0)={vdd} v(xarray.qb11_0)=0 v(xarray.q11_1)={vdd} v(xarray.qb11_1)=0
.nodeset v(xarray.q12_0)={vdd} v(xarray.qb12_0)=0 v(xarray.q12_1)={vdd} v(xarray.qb12_1)=0
.nodeset v(xarray.q13_0)={vdd} v(xarray.qb13_0)=0 v(xarray.q13_1)={vdd} v(xarray.qb13_1)=0
.nodeset v(xarray.q14_0)={vdd} v(xarray.qb14_0)=0 v(xarray.q14_1)={vdd} v(xarray.qb14_1)=0
.nodeset v(xarray.q15_0)={vdd} v(xarray.qb15_0)=0 v(xarray.q15_1)={vdd} v(xarray.qb15_1)=0

.csparam vsupply={vdd}
.csparam start={start}
.csparam block={block}
.csparam first_read={first_read}
.csparam write_cycle={write_cycle}
.csparam write_pulse={write_pulse}
.csparam read_cycle={read_cycle}
.csparam wordline_start={wordline_start}
.csparam sae_delay={sae_delay}
.csparam sae_ramp={sae_ramp}
.csparam strobe={strobe}

.control
option noinit

* a read or measure that fails keeps the value unread that is set before it
let unread = 1e30
let high = 0.9 * vsupply
let low = 0.1 * vsupply
let half = vsupply / 2
let stop = start + 4 * block

* Every output and probed amplifier net must exist before the long run starts.
* An output that nothing drives has no node at all, and a missing cell net
* already fails its .nodeset.
op
foreach net do0 dob0 do1 dob1 xarray.so_0 xarray.sob_0 xarray.so_1 xarray.sob_1
  let level = unread
  let level = v($net)
  if level >= unread
    echo pattern: the array has no net $net
    quit 1
  end
end

tran 100p $&stop

* the run must reach its stop time
let stopped = unread
let stopped = time[length(time) - 1]
let stop_ns = 1e9 * stop
if stopped >= unread | stopped < stop - 1p
  echo pattern: the transient run does not reach $&stop_ns ns
  quit 1
end

let split0 = unread
let split1 = unread
let rest0 = unread
let rest1 = unread
let split0 = v(bl0) - v(blb0)
let split1 = v(bl1) - v(blb1)
let rest0 = abs(v(xarray.so_0) - v(xarray.sob_0))
let rest1 = abs(v(xarray.so_1) - v(xarray.sob_1))

* Stored values are all-0, all-1, Q = 1 where row + column is odd
* (checkerboard), and its inverse.
set names = ( all-0 all-1 checkerboard inverse )

* Writes. Q - QB of the written cell as its wordline driver's input starts to
* rise, signed so that a cell that has taken the new value is positive.
let least_write = unread
let pattern = 0
while pattern < 4
  let index = pattern + 1
  set index = "$&index"
  set name = $names[$index]
  let row = 0
  while row < 16
    set r = "$&row"
    let at_release = start + pattern * block + row * write_cycle + wordline_start + write_pulse
    foreach column 0 1
      let odd = row + $column - 2 * floor((row + $column) / 2)
      let stored = 0
      if pattern = 1
        let stored = 1
      end
      if pattern = 2
        let stored = odd
      end
      if pattern = 3
        let stored = 1 - odd
      end
      let q_level = unread
      let qb_level = unread
      meas tran q_level find v(xarray.q{$r}_{$column}) at=$&at_release
      meas tran qb_level find v(xarray.qb{$r}_{$column}) at=$&at_release
      if q_level >= unread | qb_level >= unread
        echo pattern: the cell of row $&row in column $column cannot be read after its write in $name
        quit 1
      end
      let written = q_level - qb_level
      if stored = 0
        let written = -written
      end
      if written < least_write
        let least_write = written
        set write_at = "row $&row in column $column of $name"
      end
    end
    let row = row + 1
  end
  let pattern = pattern + 1
end

* Reads. A bit is right when the output of the stored value (DO for Q = 1, DOB
* for Q = 0) is below 90% of VDD as SAE crosses VDD/2 and above it at the strobe
* just before SAE falls, with the other output below 10% at the strobe. Anything
* else, a read that has not resolved included, is a wrong bit. The split is
* V(BL) - V(BLB) as SAE crosses VDD/2, signed so that a split towards the stored
* value is positive, and the wordline of the row must have crossed VDD/2 before
* it. A right bit settles when its output last rises through 90% of VDD, and the
* restore is |V(SO) - V(SOB)| of each amplifier as the read's wordline driver
* input starts to fall.
let errors = 0
let judged = 0
let least = unread
let soonest = unread
let slowest = 0
let worst_rest = 0
let pattern = 0
while pattern < 4
  let index = pattern + 1
  set index = "$&index"
  set name = $names[$index]
  let pass = 0
  while pass < 2
    let row = 0
    while row < 16
      let begin = start + pattern * block + first_read + (16 * pass + row) * read_cycle
      let at_wordline = begin + wordline_start
      let at_sae = at_wordline + sae_delay + sae_ramp / 2
      let at_strobe = begin + strobe
      let read = pass + 1
      let wordline_up = unread
      meas tran wordline_up when v(wl$&row)=$&half rise=1 from=$&begin
      if wordline_up < at_sae
      else
        echo pattern: the wordline of row $&row does not rise before SAE in read $&read of $name
        quit 1
      end
      if at_sae - wordline_up < soonest
        let soonest = at_sae - wordline_up
      end
      foreach column 0 1
        let odd = row + $column - 2 * floor((row + $column) / 2)
        let stored = 0
        if pattern = 1
          let stored = 1
        end
        if pattern = 2
          let stored = odd
        end
        if pattern = 3
          let stored = 1 - odd
        end
        set expected = do$column
        set other = dob$column
        if stored = 0
          set expected = dob$column
          set other = do$column
        end

        let split = unread
        let rest = unread
        let before = unread
        let level = unread
        let level_other = unread
        meas tran split find split$column at=$&at_sae
        meas tran rest find rest$column at=$&at_wordline
        meas tran before find v($expected) at=$&at_sae
        meas tran level find v($expected) at=$&at_strobe
        meas tran level_other find v($other) at=$&at_strobe
        if split >= unread | rest >= unread | before >= unread | level >= unread | level_other >= unread
          echo pattern: read $&read of row $&row in column $column of $name cannot be read
          quit 1
        end

        let toward = split
        if stored = 0
          let toward = -split
        end
        if toward < least
          let least = toward
          set least_at = "read $&read of row $&row in column $column of $name"
        end
        if rest > worst_rest
          let worst_rest = rest
        end
        if before < high & level > high & level_other < low
          let settled = unread
          meas tran settled when v($expected)=$&high cross=last from=$&begin to=$&at_strobe
          if settled >= unread
            echo pattern: the settle of read $&read of row $&row in column $column of $name cannot be timed
            quit 1
          end
          if settled - at_sae > slowest
            let slowest = settled - at_sae
            set slowest_at = "read $&read of row $&row in column $column of $name"
          end
        else
          let errors = errors + 1
          echo pattern: wrong bit in read $&read of row $&row in column $column of $name holding $&stored with $expected at $&before V as SAE crosses VDD/2 then $expected at $&level V and $other at $&level_other V at the strobe
        end
        let judged = judged + 1
      end
      let row = row + 1
    end
    let pass = pass + 1
  end
  let pattern = pattern + 1
end

* figures in mV and ps
let least_mv = 1e3 * least
let soonest_ps = 1e12 * soonest
let slowest_ps = 1e12 * slowest
let rest_mv = 1e3 * worst_rest
let write_mv = 1e3 * least_write
echo pattern: lowest split at $least_at
echo pattern: slowest settle at $slowest_at
echo pattern: least written at $write_at
echo bit_errors = $&errors
echo bits_judged = $&judged
echo min_split_mv = $&least_mv
echo wordline_to_sae_ps = $&soonest_ps
echo settle_ps = $&slowest_ps
echo restore_mv = $&rest_mv
echo write_mv = $&write_mv
.endc
.end
