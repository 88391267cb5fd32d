# Offset sweep

The offset bench finds the trip point of lp_sa_deq and lp_sa_conv by bisection in 8 transients. These runs check it against a plain sweep of vin = V(BL) - V(BLB) from -100 to +100 mV in 1 mV steps, with the same stimulus, the same read (the sign of V(SO) - V(SOB) at 2.5 ns) and the same two instances in the same order, so that both see the same mismatch draws. The sweep figure is the middle of the one step where the read changes from zero to one. More than one change, or none, is an error.

Both decks run on the extracted netlists of build/extracted under a header like the one signoff writes for a mismatch sample. At seed 1 the search figure of search.tt equals that of sample 1 of the offset bench in signoff at tt, which shows that the header gives the same draws.

## Use

    make -C doc/runs/offset_sweep
    make -C doc/runs/offset_sweep ss_m55
    make -C doc/runs/offset_sweep settled_tt settled_ss_m55

The first line runs search.tt and sweep.tt and compares them, the second the same pair at the slow corner. The third compares each search with a settled run, a sweep that reads the latch at 9.9 ns instead of 2.5 ns. Each run gets its own folder under /tmp/offset_sweep (RUN=... moves it) with the kit's .spiceinit, PDK=ihp-sg13g2 and one thread. The netlists are extracted first if the layouts are newer. Each comparison prints one `name = value` line per figure, and make fails if a sweep figure differs from its search figure by more than 2 mV. On one core the search takes about 2 s and a sweep or a settled run about 40 s.

| run | deck | header |
|---|---|---|
| search.tt | the offset bench as it is | tt.inc: mos_tt_mismatch, seed 1, 25 C, VDD = 1.2 V, cload = 10 fF |
| sweep.tt | sweep.sp, read at 2.5 ns | tt.inc |
| settled.tt | sweep.sp, read at 9.9 ns | tt.inc |
| search.ss_m55 | the offset bench as it is | ss_m55.inc: mos_ss_mismatch, seed 1, -55 C, VDD = 1.08 V, cload = 10 fF |
| sweep.ss_m55 | sweep.sp, read at 2.5 ns | ss_m55.inc |
| settled.ss_m55 | sweep.sp, read at 9.9 ns | ss_m55.inc |

The read time of sweep.sp comes from `.csparam tsettle`, which the Makefile sets to 0 (read at 2.5 ns) or 9.9 ns. The time step is at most 50 ps in both, as in the bench.

| figure | meaning |
|---|---|
| search_deq_mv, search_conv_mv | offset_mv and conv_offset_mv of the search run |
| sweep_deq_mv, sweep_conv_mv | flip point of the sweep or settled run |
| difference_deq_mv, difference_conv_mv | sweep less search |

## Results at seed 1

From `make -C doc/runs/offset_sweep RUN=/tmp/osw search.tt sweep.tt settled.tt search.ss_m55 sweep.ss_m55 settled.ss_m55` on this tree, compared with compare.py. Figures in mV.

| figure | tt | ss 1.08 V -55 C |
|---|---|---|
| lp_sa_deq, search | 6.28 (search.tt) | 6.41 (search.ss_m55) |
| lp_sa_deq, sweep read at 2.5 ns | 6.5 (sweep.tt) | 6.5 (sweep.ss_m55) |
| lp_sa_deq, sweep read at 9.9 ns | 6.5 (settled.tt) | 6.5 (settled.ss_m55) |
| lp_sa_conv, search | -1.73 (search.tt) | -2.00 (search.ss_m55) |
| lp_sa_conv, sweep read at 2.5 ns | -1.5 (sweep.tt) | -2.5 (sweep.ss_m55) |
| lp_sa_conv, sweep read at 9.9 ns | -1.5 (settled.tt) | -1.5 (settled.ss_m55) |

The search lies within 0.5 mV of the sweep at both corners, well inside the 2 mV that the comparison allows, and within 0.5 mV of the settled sweep too.

The latch regenerates slowly in the extracted netlists of the first floorplan. An earlier version of the bench read at 1.6 ns. At ss, 1.08 V, -55 C the read there still grew by only about 15 mV per mV of input, and its sign differed from the settled read at one input of each variant, which moved both flip points by 1 mV. With the read at 2.5 ns the sign of lp_sa_deq agrees with the settled read at every input at both corners, and that of lp_sa_conv at every input but one at ss, 1.08 V, -55 C, where the flip moves from -2.5 to -1.5 mV.

## Mismatch draws

`make -C doc/runs/offset_sweep draws.tt` runs the bench's circuit on the schematic netlists at tt, seed 1, with an operating point in place of the search, and prints the drawn threshold step of mn1 and mp0 in both cells. The two cells draw different numbers (mn1: 0.385 mV in lp_sa_deq, -4.503 mV in lp_sa_conv; mp0: 4.152 and 3.513 mV), because every instance draws its own in the order of the expanded netlist.

