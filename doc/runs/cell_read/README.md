# Read current of one bitcell

The read current is what a cell holding Q = 0 draws from BL while its wordline and both bitlines sit at VDD. It flows through the pass gate mpgl and the pull-down mpdl, whose gate QB is held at VDD by the pull-up mpur. benches/cell_read.sp measures it in the column, and these runs give the second simulation behind it: one lp_bitcell from its schematic netlist at all 17 corners, with the same bias. The same runs on the kit's own 6T cell set our cell beside the kit's. compare.py holds our figures within a factor of 2 of the plan's DC table and, when a sign-off table is given, the extracted column within a factor of 2 of the single cell.

## Runs

| run | deck | cell |
|---|---|---|
| ours.CORNER | ours.sp | build/netlist/lp_bitcell.spice |
| kit.CORNER | kit.sp | the kit's bitcell, written into the run folder by `python3 -m ledger_pair.kit_bitcell netlist` |

CORNER is tt or one of the 16 conditions, ff, fs, sf and ss at 1.32 V and 1.08 V and at -55 C and 125 C (named like ss_1v08_m55). corner.py writes each run's models (`.lib cornerMOSlv.lib mos_ss`), temperature and supply. Both decks hold WL, BL and BLB at VDD with sources, set the cell to Q = 0 with .nodeset and take one DC operating point. They print read_ua, the current that the BL source delivers, and q_mv, the level of Q during the read. A deck quits with an error when that current cannot be read or is not positive, or when QB - Q is not above VDD/2 at the operating point, which means the read has flipped the cell or left it half way.

The bench uses the same bias in lp_column64. It reads row 0, at the far end from the precharge, and row 63, next to it, each in a column instance of its own (xfar and xnear), so that each BL source carries the current of one read cell. Every other cell holds Q = 1, so its pass gate sees no voltage and adds nothing to the current of BL. The precharge is off (PCB at VDD). The bench fails when a current cannot be read, is zero or flows back into the source, when a read cell does not hold Q = 0 or when any other cell does not hold Q = 1.

## The kit's cell

The kit's cell is the subcircuit RM_IHPSG13_64x64_c2_1P_BITKIT_CELL of its 64x64 SRAM macro (RM_IHPSG13_1P_64x64_c2_bm_bist), read at run time and never copied. Each of its bitlines has a BOT and a TOP port, and each pass gate a wordline port of its own (LWL and RWL). Inside the cell these pairs are joined by lvsres elements, which only tell LVS that the two names share one piece of metal. kit_bitcell.py gives every MOS line an X name, since the kit's models are subcircuits, and turns each lvsres element into a 1 mOhm resistor. It keeps m=1, nrd and nrs, which ngspice accepts. kit.sp ties BOT and TOP of each bitline together and drives LWL and RWL from the one wordline source. The true node NT sits on BLT, so NT takes the part of our Q and BLT that of BL.

All four NMOS of the kit's cell are 0.30/0.13 um and both PMOS 0.15/0.13 um, so its cell ratio is 1 against our 1.5.

The kit's cell has no boundary shape that gives its footprint. Its own extent (3.11 by 1.99 um, also covered by its DigiBnd and SRAM marker shapes) reaches into its neighbours, because the array shares the contacts at the cell edges. `python3 -m ledger_pair.kit_bitcell area` therefore takes the pitch of its placements in the macro's layout, the most common step between neighbouring columns and rows, which must also be the smallest. It refuses placements that do not form a regular grid. Our area per bit is the tile of the layout generator (ledger_pair.column_layout), read when compare.py runs.

## Comparison

The plan "Read-path cells for SG13G2" (section "Replica sense-enable timer") gives a DC table of a pass gate of 0.3/0.13 um in series with a pull-down of 0.45/0.13 um at Vds = VDD, and only its span over the 16 conditions, 39 to 123 uA. compare.py therefore holds the lowest and the highest figure of the 16 conditions to those two ends. With `VALUES=build/signoff/readpath/spec/values.csv` (from a sign-off run that has the rows cell_read_far and cell_read_near), it also holds the far and the near figure at every corner to the single cell, and their lowest and highest to the plan. The kit's cell is shown and not judged. A ratio outside 0.5 to 2, a missing run or corner, a log line or a table line that cannot be read, or runs of ours made from different netlists all fail the comparison.

## Running

    make -C doc/runs/cell_read -j3
    make -C doc/runs/cell_read -j3 VALUES=$PWD/build/signoff/readpath/spec/values.csv

The repository's Makefile first brings the schematic netlist up to date. BITCELL=... runs another netlist of lp_bitcell, and RUN=... moves the run folders from /tmp/cell_read. Each run has the kit's .spiceinit, PDK=ihp-sg13g2 and one thread, so -j3 keeps at most three ngspice processes. The 34 runs and the comparison take about 5 s with -j3. One run of benches/cell_read.sp on the schematic column takes about 2 to 3 s on one core.

## Results

From `make -C doc/runs/cell_read -j3` on the schematic netlist of the record with pass gate 0.3/0.13 um, pull-down 0.45/0.13 um and pull-up 0.15/0.13 um. Currents are in uA, and Q is the level of Q (NT in the kit's cell) during the read.

| corner | schematic | kit's cell | kit over ours | Q ours, mV | Q kit, mV |
|---|---|---|---|---|---|
| tt | 73.87 | 60.95 | 0.825 | 146 | 195 |
| ff_1v32_m55 | 123.01 | 101.89 | 0.828 | 182 | 237 |
| fs_1v32_m55 | 112.57 | 93.31 | 0.829 | 170 | 224 |
| sf_1v32_m55 | 93.52 | 77.53 | 0.829 | 148 | 201 |
| ss_1v32_m55 | 85.17 | 70.59 | 0.829 | 139 | 192 |
| ff_1v32_125 | 101.92 | 84.02 | 0.824 | 211 | 277 |
| fs_1v32_125 | 94.34 | 77.94 | 0.826 | 197 | 262 |
| sf_1v32_125 | 79.18 | 65.62 | 0.829 | 173 | 235 |
| ss_1v32_125 | 71.93 | 59.65 | 0.829 | 162 | 224 |
| ff_1v08_m55 | 65.11 | 53.71 | 0.825 | 132 | 170 |
| fs_1v08_m55 | 57.70 | 47.51 | 0.823 | 123 | 160 |
| sf_1v08_m55 | 45.05 | 36.86 | 0.818 | 108 | 144 |
| ss_1v08_m55 | 39.84 | 32.47 | 0.815 | 102 | 136 |
| ff_1v08_125 | 60.39 | 49.67 | 0.822 | 158 | 205 |
| fs_1v08_125 | 54.69 | 44.96 | 0.822 | 148 | 194 |
| sf_1v08_125 | 43.90 | 36.00 | 0.820 | 130 | 174 |
| ss_1v08_125 | 38.96 | 31.88 | 0.818 | 122 | 165 |

| over the 16 conditions | plan | schematic | ratio | kit's cell |
|---|---|---|---|---|
| lowest | 39 | 38.96 at ss_1v08_125 | 0.999 | 31.88 at ss_1v08_125 |
| highest | 123 | 123.01 at ff_1v32_m55 | 1.000 | 101.89 at ff_1v32_m55 |

The single cell lands on the plan's span to within 0.1% at both ends. That is expected, since with QB at VDD the read path is exactly the plan's series pair, and the pull-up mpul is off. The kit's cell gives 17 to 19% less current at every corner, because its pull-down is 0.30 um wide against our 0.45 um. For the same reason its Q rises about a third higher during the read (195 against 146 mV at tt), which leaves it less margin against a read upset.

| area per bit | tile or pitch, um | um2 |
|---|---|---|
| lp_bitcell | 3.78 by 1.05 | 3.97 |
| the kit's cell | 2.81 by 1.07, over 4096 placements | 3.01 |

The kit's cell takes 24% less area. It is drawn under the kit's SRAM rules (it carries the SRAM marker layer), while lp_bitcell is drawn under the ordinary layout rules with no marker. The tile is the one that the layout generator drew at the time of the run, and compare.py reads it afresh each time.

The bench itself, run by `signoff sim` with --schematic at all 17 corners on the schematic netlist of lp_column64 (the [[bench]] entry cell_read with the rows cell_read_far and cell_read_near), gave far and near figures within 2 nA of the single cell at every corner (73.8743 uA at tt, 38.9597 to 123.006 uA over the 16 conditions). The small excess at 125 C is the leakage of the other devices on BL. The schematic has no wiring, so far and near can only differ in the extracted column, through the resistance of the bitline.

On the extracted column, from the sign-off run of the tree that added lp_column64 to signoff (`make -C doc/runs/cell_read -j3 VALUES=...` on its values.csv), row 0 reads 38.75 to 121.60 uA and row 63 38.65 to 120.91 uA over the 16 conditions, 73.26 and 72.96 uA at tt. All 34 figures lie within 1.7% of the single cell, and the comparison passes. Row 63 reads less than row 0 because the bench holds the bitline at the column's bottom end, 70 um of bitline and ground rail away from row 63. doc/bitcell.md (section Read current) gives the table.
