# Restore of a bitline pair by the precharge set

These runs size lp_bl_precharge and check the hand estimate of its restore time. Each run simulates the three precharge PMOS (mprl, mprr and mpeq, one finger each, L = 0.13 um) as they appear in the schematic, with a lumped capacitance on BL and on BLB. The operating point holds BL below VDD and BLB at VDD while PCB is high. PCB then falls at 100 ps with a 30 ps edge, and precharge.py reads the waveform. The restore time runs from PCB at VDD/2 until both lines stay within 5 mV of VDD and |BL - BLB| stays within 0.2 mV for the rest of the run. A run that ends before both hold, a run that starts already restored, a waveform that does not start at the intended levels, and a missing or garbled waveform all fail.

The hand estimate is the linear RC of "Bitcell tile and column", section "Precharge". R is the on-resistance of one PMOS at full gate drive, from the square-law fit at the finger width (the fit stops at 1 um fingers, so wider devices take the 1 um figure per um), and C is the bitline capacitance plus the two PMOS drains on each line.

## Runs

| run | corner | sizes | BL at the start | judged |
|---|---|---|---|---|
| sweep/0.50 to sweep/2.00 | ss, 1.08 V, -55 C | finger widths in steps of 0.05 um | VDD - 400 mV | the choice of width |
| restore.ss_1v08_m55 | ss, 1.08 V, -55 C | the record | VDD - 400 mV | at most 250 ps, and within a factor of 2 of the hand estimate |
| restore.tt | tt, 1.2 V, 25 C | the record | VDD - 400 mV | within a factor of 2 of the hand estimate |
| restore.ss_1v08_125 | ss, 1.08 V, 125 C | the record | VDD - 400 mV | printed |
| write.ss_1v08_m55 | ss, 1.08 V, -55 C | the record | 0 V, after a write | printed |
| amp.ss_1v08_m55 | ss, 1.08 V, -55 C | the record, with lp_sa_deq on the bitlines | VDD - 400 mV | printed |

In amp.sp the schematic of lp_sa_deq hangs on the bitlines with 10 fF on each output. SO and SOB follow the bitlines until SAE rises at 200 ps, the latch resolves, and SAE falls together with PCB at 1.1 ns. The run prints the restore of BL and BLB and, apart, the same figures for SO and SOB.

## Running

    make -C doc/runs/precharge -j2 choose
    make -C doc/runs/precharge -j2

`choose` runs the sweep and writes the narrowest width that meets 250 ps at ss, 1.08 V, -55 C into ledger_pair/data/lp_bl_precharge.toml. It refuses a sweep in which no width meets the budget, and one whose narrowest width already meets it, because that sweep does not bracket the choice. `make -C doc/runs/precharge -j2 sweep` prints the same table without writing the record. The default target runs the five runs at the record's width and compares them with the hand estimate. It fails when a judged figure misses, or when a run was made with another width than the record's.

CBL_FF=... sets the lumped capacitance of each line (30 fF, the plan's figure, until the extraction of lp_column64 gives its own). Each run gets its own folder under /tmp/precharge (RUN=... moves it) with the kit's .spiceinit, PDK=ihp-sg13g2 and one thread, so -j2 keeps at most two ngspice processes. The amp run takes the schematic netlist from build/netlist/lp_sa_deq.spice, which the repository's Makefile brings up to date first, and AMP_NETLIST=... points it elsewhere. The 31 sweep runs take about 8 s with -j2 and the other five about 3 s. `python3 precharge.py hand --width 1.45 --corner tt` prints the hand estimate alone. tests/test_precharge.py covers the measurement, the hand estimate, the choice and the comparison, and runs one deck on the kit.

## Results

From `make -C doc/runs/precharge -j2 choose` and `make -C doc/runs/precharge -j2` on 2026-12-23 with 30 fF on each line. The sweep at ss, 1.08 V, -55 C:

| finger width, um | hand, ps | simulated, ps |
|---|---|---|
| 0.50 | 550.2 | 602.1 |
| 1.00 | 290.6 | 332.3 |
| 1.25 | 235.7 | 277.0 |
| 1.40 | 212.1 | 253.2 |
| 1.45 | 205.4 | 246.3 |
| 1.50 | 199.1 | 239.9 |
| 1.75 | 172.9 | 213.2 |
| 2.00 | 153.3 | 193.1 |

The record holds 1.45 um. At that width:

| run | swing at PCB = VDD/2, mV | hand, ps | simulated, ps | ratio | level, ps | difference, ps |
|---|---|---|---|---|---|---|
| restore.ss_1v08_m55 | 422 | 205.4 | 246.3 | 1.20 | 246.3 | 181.6 |
| restore.tt | 425 | 163.3 | 196.1 | 1.20 | 196.1 | 137.3 |
| restore.ss_1v08_125 | 421 | 242.0 | 285.5 | 1.18 | 285.5 | 204.8 |
| write.ss_1v08_m55 | 1099 | 260.6 | 338.5 | 1.30 | 338.5 | 265.4 |
| amp.ss_1v08_m55 | 416 | | 859.5 | | 612.5 | 859.5 |

In amp.ss_1v08_m55, SO and SOB come within 5 mV of VDD 732.6 ps and within 0.2 mV of each other 1009.8 ps after PCB falls.
