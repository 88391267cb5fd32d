# ledger-pair

Read-path cells of a small SRAM on IHP SG13G2, built from our own Python layout primitives with sg13_lv_nmos and sg13_lv_pmos at 1.2 V. The central cell is lp_sa_deq, a double-equalised (DEQ) latch sense amplifier after the SRAM macro paper "An Ultra-High Speed 1.7ns Access 1Mb CMOS SRAM macro" (section "A New Sense Amplifier"). lp_sa_conv, the conventional latch, is the same cell without the two DEQ PMOS and serves as the reference for its offset. lp_bitcell is our own 6T tile under the kit's ordinary layout rules, and lp_column64 stacks 64 of them on one uncut bitline pair with strap rows and the precharge set lp_bl_precharge on top (doc/bitcell.md). lp_array16x2 holds 16 rows by 2 columns of the tile, a precharge set and an lp_sa_deq on each column, and carries the write-and-read pattern test (doc/array.md). A replica sense-enable timer follows in later steps.

The package `ledger_pair` writes every view from one sizing record per cell in ledger_pair/data/ (lp_sa_deq.toml, lp_sa_conv.toml, lp_bitcell.toml and lp_bl_precharge.toml). `python3 -m ledger_pair.sizing choose` writes the two amplifier records from the square law of the kit's models, the kit's mismatch library and the floorplan (doc/sizing.md), and `python3 -m ledger_pair.sizing check` predicts the budgets of the committed records. The bitcell record holds the plan's starting sizes, and `make -C doc/runs/precharge choose` writes the precharge record from the restore time of the bitline (doc/bitcell.md). The xschem writer draws the schematic and symbol, and the layout writers (ledger_pair/sa_layout.py for the amplifiers, ledger_pair/column_layout.py for the tile, precharge set and column, ledger_pair/array_layout.py for the array) emit Magic Tcl, which Magic turns into .mag and GDS. Neither writer reads the other's output.

## Use

Set up once, then build every view and sign off:

    python3 -m pip install -e ".[test]"
    make signoff

Run the tests:

    make test

`make` alone builds the views into build/ (xschem/, netlist/, mag/, gds/). `.ci/run` does all three steps on a fresh clone and prints the open items. `make layouts` prints the size of every row of the amplifiers' floorplan, the tile pitch, strap rows and size of the column, and the size of the array, and `make pictures` renders the layouts into doc/*.png with KLayout's Python module (the lower end only of lp_column64).

## Tools

The machine must provide the IHP SG13G2 kit under `$PDK_ROOT`, Magic, xschem, ngspice, KLayout with its Python module, and `signoff`, the sign-off command of this workplace. `signoff run signoff/readpath.toml` runs DRC, LVS, extraction, the specification's rows, the goals and the planted faults. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending with its reason.

## Sign-off configuration

| file | contents |
|---|---|
| signoff/readpath.toml | cells, layouts, schematics, own rows and the planted faults |
| signoff/readpath.limits.toml | the specification: corners and rows (locked copy) |
| signoff/pending | open items, each with its reason (narrowed from the locked list) |

signoff signs off lp_sa_deq, lp_sa_conv, lp_bl_precharge, lp_column64 and lp_array16x2. lp_bitcell has no taps and is signed off only inside the column and the array.

The amplifier benches are in benches/, and each holds both amplifiers in one run. benches/offset.sp finds the input offset on one mismatch sample and runs at every corner, without mismatch and with 40 fixed seeds (doc/offset.md). benches/sense.sp measures the delay from SAE to the output and the energy of one sense cycle, and benches/wake.sp the time from the power-down release to the first correct read, both at every corner (doc/sense.md). benches/leakage.sp reads the power-down leakage at ff and 125 C (doc/leakage.md). The symmetry test, `python3 -m ledger_pair.cap_match`, reads the extracted netlist of each cell and holds every mirrored pair of nets (SO and SOB, SM and SMB, BL and BLB, Q and QB) to each other in junctions, wiring and every coupling. signoff runs it as the benches match_deq and match_conv, and `make check-matching` runs it on both cells outside signoff.

benches/bitline_cap.sp measures the capacitance of BL and BLB of the extracted column, and our own row bitline_match holds them within 1% of each other. benches/cell_read.sp reads the current of one cell in row 0 and in row 63 at every corner, and benches/restore.sp times the precharge set's restore of the bitline pair (doc/bitcell.md). benches/cell_margins.sp measures the read and hold static noise margins and the write margin of the cells in rows 0 and 63, and our own rows hold the read and write margins to at least 10% of VDD (doc/bitcell.md, section Stability).

benches/pattern.sp writes and reads all-0, all-1, a checkerboard and its inverse into every cell of the extracted lp_array16x2 through wordline and write drivers of kit devices, reads each row twice and prints the wrong bits at every corner, with our own row pattern_split holding the lowest bitline split at SAE at 90 mV or more (doc/array.md).

The faults are patches in tests/faults/ that signoff applies to a copy of the project. deq_device_deleted removes mp4a from the layout and must fail LVS. guard_ring_removed leaves out the p+ ring and must fail `make check-guard-ring`, our own KLayout check that every gate sits inside a closed, contacted and strapped p+ ring. latch_nmos_longer draws mn1 of lp_sa_deq 20% longer in both views and must fail offset_systematic.

## Documents

| document | contents |
|---|---|
| doc/lp_sa_deq.md | the amplifier and the conventional latch, their ports, floorplan and sign-off results |
| doc/offset.md | the offset bench, its sign convention, its checks and the offset of both amplifiers |
| doc/sense.md | the sense and wake benches, the delay, energy and wake time of both amplifiers, and the cost of the DEQ |
| doc/leakage.md | the leakage bench, the leakage paths in power-down and what each would cost to cut |
| doc/bitcell.md | the bitcell tile, the precharge set and lp_column64: sizes, layout, bitline capacitance, read current and stability margins beside the kit's cell |
| doc/array.md | lp_array16x2: ports, floorplan and the pattern test |
| doc/sizing.md | the sizing module, its budgets with the chosen record's numbers, the second simulations and the probes |
| doc/design_review.rst | each finding of the design review, and the test or run that covers it |
| doc/runtime.md | time of each bench, of the sign-off run and of CI on two cores |
| doc/runs/ | small runs behind figures of the documents, each with its Makefile |
