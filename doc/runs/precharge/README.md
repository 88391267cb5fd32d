# Restore of a bitline pair by the precharge set

These runs size lp_bl_precharge and check the hand estimate of its restore time. Each run simulates the three precharge PMOS (mprl, mprr and mpeq, one finger each, L = 0.13 um) as they appear in the schematic, with a lumped capacitance on BL and on BLB. The operating point holds BL below VDD and BLB at VDD while PCB is high. PCB then falls at 100 ps with a 30 ps edge, and precharge.py reads the waveform. The restore time runs from PCB at VDD/2 until both lines stay within 5 mV of VDD and |BL - BLB| stays within 0.2 mV for the rest of the run. A run that ends before both hold, a run that starts already restored, a waveform that does not start at the intended levels, and a missing or garbled waveform all fail.

The hand estimate is the linear RC of "Bitcell tile and column", section "Precharge". R is the on-resistance of one PMOS at full gate drive, from the square-law fit at the finger width (the fit stops at 1 um fingers, so wider devices take the 1 um figure per um), and C is the bitline capacitance plus the two PMOS drains on each line.

## Runs

| run | corner | sizes | BL at the start | judged |
|---|---|---|---|---|
| sweep/0.50 to sweep/3.00 | ss, 1.08 V, -55 C | finger widths in steps of 0.05 um | VDD - 400 mV | the choice of width |
| restore.ss_1v08_m55 | ss, 1.08 V, -55 C | the record | VDD - 400 mV | at most 250 ps, and within a factor of 2 of the hand estimate |
| restore.tt | tt, 1.2 V, 25 C | the record | VDD - 400 mV | within a factor of 2 of the hand estimate |
| restore.ss_1v08_125 | ss, 1.08 V, 125 C | the record | VDD - 400 mV | printed |
| write.ss_1v08_m55 | ss, 1.08 V, -55 C | the record | 0 V, after a write | printed |
| amp.ss_1v08_m55 | ss, 1.08 V, -55 C | the record, with lp_sa_deq on the bitlines | VDD - 400 mV | printed |

In amp.sp the schematic of lp_sa_deq hangs on the bitlines with 10 fF on each output. SO and SOB follow the bitlines until SAE rises at 200 ps, the latch resolves, and SAE falls together with PCB at 1.1 ns. The run prints the restore of BL and BLB and, apart, the same figures for SO and SOB.

## Running

    make -C doc/runs/precharge -j3 choose
    make -C doc/runs/precharge -j3

`choose` runs the sweep and writes the narrowest width that meets 245 ps at ss, 1.08 V, -55 C into ledger_pair/data/lp_bl_precharge.toml, keeping 2% of the 250 ps budget for the extracted column. It refuses a sweep in which no width meets the budget, and one whose narrowest width already meets it, because that sweep does not bracket the choice. `make -C doc/runs/precharge -j3 sweep` prints the same table without writing the record. The default target runs the five runs at the record's width and compares them with the hand estimate. It fails when a judged figure misses, or when a run was made with another width than the record's.

CBL_FF=... sets the lumped capacitance of each line (36 fF, the extracted bitline of lp_column64 less its precharge drains). Each run gets its own folder under /tmp/precharge (RUN=... moves it) with the kit's .spiceinit, PDK=ihp-sg13g2 and one thread, so -j3 keeps at most three ngspice processes. The amp run takes the schematic netlist from build/netlist/lp_sa_deq.spice, which the repository's Makefile brings up to date first, and AMP_NETLIST=... points it elsewhere. The 51 sweep runs take about 9 s with -j3 and the other five about 3 s. `python3 precharge.py hand --width 1.8 --corner tt --cbl-ff 36` prints the hand estimate alone. tests/test_precharge.py covers the measurement, the hand estimate, the choice and the comparison, and runs one deck on the kit.

## Results

From `make -C doc/runs/precharge -j3 choose` and `make -C doc/runs/precharge -j3` on 2026-12-23 with 36 fF on each line, the extracted bitline of lp_column64 less its precharge drains. The sweep at ss, 1.08 V, -55 C:

| finger width, um | hand, ps | simulated, ps |
|---|---|---|
| 0.50 | 657.1 | 712.9 |
| 1.00 | 345.5 | 389.2 |
| 1.50 | 235.7 | 278.3 |
| 1.75 | 204.3 | 246.3 |
| 1.80 | 199.1 | 241.0 |
| 2.00 | 180.7 | 222.2 |
| 3.00 | 125.8 | 165.3 |

The record holds 1.80 um, the narrowest width that meets 245 ps on the schematic. The sweep keeps 2% of the 250 ps budget for the extracted column: at 1.75 um the schematic gave 246.3 ps and the restore bench on the extracted column 250.14 ps, because the column's bitline resistance and distributed load slow it by about 1.5%. At 1.80 um:

| run | swing at PCB = VDD/2, mV | hand, ps | simulated, ps | ratio | level, ps | difference, ps |
|---|---|---|---|---|---|---|
| restore.ss_1v08_m55 | 423 | 199.1 | 241.0 | 1.21 | 241.0 | 177.5 |
| restore.tt | 426 | 158.3 | 192.2 | 1.21 | 192.2 | 134.4 |
| restore.ss_1v08_125 | 422 | 234.6 | 279.6 | 1.19 | 279.6 | 200.3 |
| write.ss_1v08_m55 | 1100 | 252.6 | 330.3 | 1.31 | 330.3 | 258.8 |
| amp.ss_1v08_m55 | 418 | | 823.2 | | 567.0 | 823.2 |

In amp.ss_1v08_m55, SO and SOB come within 5 mV of VDD 710.3 ps and within 0.2 mV of each other 984.0 ps after PCB falls.

The plan's lumped 30 fF had chosen 1.45 um (246.3 ps), and the first extraction of the column, whose VSS rails still ran 0.22 um from the bitlines, 2.2 um on 45 fF. benches/restore.sp repeats the restore on the extracted column at every corner in each sign-off run (doc/bitcell.md, section Precharge).
