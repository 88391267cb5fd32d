# Static noise margins and write margin

benches/cell_margins.sp measures the stability of lp_bitcell in rows 0 and 63 of lp_column64, and signoff runs it on the extracted column at every corner. These runs put the same bench on single cells, our schematic lp_bitcell and the kit's 6T cell, at all 17 corners, and give its figures a second reading at tt on the extracted column with other methods.

## The bench

The bench holds two instances of the column. In xq a source forces Q of rows 0 and 63 and the bench reads QB, and in xqb it forces QB and reads Q. The inverter whose output is forced only feeds the source, so each instance gives one half of the butterfly without any change to the cell. The sources sit on the nets Q0, QB0, Q63 and QB63, which carry the gates of the other inverter. In the extracted netlist the drains reach these nets through about 33 Ohm of wire pieces (nodes named like Q0__*), and every other cell of both columns holds Q = 1 through nodesets.

The static noise margin is the side of the largest square that fits in a lobe of the butterfly (Seevinck), and the smaller lobe counts. The bench turns the butterfly by 45 degrees, u = (Q - QB)/sqrt(2) and v = (Q + QB)/sqrt(2). For each u two loops of controlled sources solve for the v of each half-curve, and the difference of the two is the diagonal of the square that has one corner on each curve. A sweep of u in 30 steps over 1.1 times the full swing finds the three crossings and the peak of each lobe, and a sweep in sixths of a step over each peak and its neighbours gives its height. Read is measured with the wordlines of rows 0 and 63 on and both bitlines held at VDD, hold with the wordlines off.

For the write margin the forcing is released, row 0 of xq and row 63 of xqb hold Q = 1 with their wordline on and BLB at VDD, and BL falls from VDD. A DC sweep in steps of VDD/30 follows the held branch until it ends, and a second sweep in steps of VDD/1200 (1 mV at 1.2 V) runs from one coarse step above the last held point down to the first flipped one. The margin is the highest BL of the fine sweep at which the cell has flipped, so the true end of the held branch lies less than 1 mV above it.

| figure | meaning |
|---|---|
| read_snm_mv, read_snm_pct | smaller lobe of the read butterflies of rows 0 and 63, in mV and in % of the corner's VDD |
| hold_snm_mv, hold_snm_pct | the same with the wordlines off |
| write_mv, write_pct | the lower of the write margins of rows 0 and 63 |

The bench fails when a cell does not hold Q = 1 at the start or the operating point fails, when a sweep has too few points or a value that is not a number, when a read-back node moves the wrong way along a sweep, when the curves cross other than once or three times, when the finer sweep of a lobe peaks below its coarse sweep, and when the written cell does not hold at the top of a sweep, returns to Q = 1, or never flips down to BL = 0 V. A butterfly that crosses once belongs to a cell with one state, and its margin is printed as 0. tests/test_cell_margins.py runs the bench on columns of behavioural cells whose margins follow by hand.

## Runs

| run | deck | netlist |
|---|---|---|
| ours.CORNER | benches/cell_margins.sp | a column of 64 copies of build/netlist/lp_bitcell.spice |
| kit.CORNER | benches/cell_margins.sp | a column of 64 copies of the kit's bitcell |
| bench.tt | benches/cell_margins.sp | build/extracted/lp_column64.spice |
| second.tt | second.sp | build/extracted/lp_column64.spice |
| ramp.tt | ramp.sp | build/extracted/lp_column64.spice |

column.py writes the stand-in column: 64 copies of one cell, flattened, with the storage nodes named Q0 to Q63 and QB0 to QB63 as in the schematic of lp_column64, so that the bench runs on it unchanged. The copies share BL, BLB and the supplies and have no wiring, so rows 0 and 63 give the same figures. The kit's cell is the subcircuit RM_IHPSG13_64x64_c2_1P_BITKIT_CELL, which `python3 -m ledger_pair.kit_bitcell netlist` reads from the kit into each run folder. Its bottom and top bitline ports and its two wordline ports land on the same nets of the column, and column.py drops the 1 mOhm joins between them. The true node NT takes the place of our Q. The extracted netlist is written by `signoff extract signoff/readpath.toml lp_column64`, with wire resistance as in the sign-off run.

Each run folder holds the kit's .spiceinit with one ngspice thread, a corner.inc written by doc/runs/cell_read/corner.py (models, temperature and VDD), the netlist and run.sp. CORNER is tt or one of the 16 conditions, named like ss_1v08_m55.

## Second reading

second.sp builds the bench's two columns on the extracted netlist at tt, but holds each forced net straight with a voltage source from one sweep, from VDD/20 below 0 V to VDD/20 above VDD in steps of VDD/600, and writes the plain half-curves of rows 0 and 63 in read and hold. second.py finds the squares on these curves without turning the axes. It finds the three crossings from the fixed points of Q -> QB -> Q, and in the lobe with Q low it places the lower left corner of the square on the curve of Q against QB and solves for the upper right corner on the curve of QB against Q, and the other way round in the lobe with Q high. A lobe read off the wrong curve or a square turned onto the other diagonal gives a different figure.

ramp.sp writes rows 0 and 63 in a transient. A first fall of BL from VDD to 0 V over 30 ns finds the flip roughly. A second run takes BL quickly to VDD/30 above it, lets the cells settle and lowers BL by VDD/20 over 1 us, and prints BL where Q crosses QB.

second.py holds every lobe within 0.5 mV of the bench and each write within 2 mV. At tt a run of the bench with four times as many steps of u raised its lobes by at most 0.08 mV, and halving the step of second.sp moved no square by more than 0.03 mV, so 0.5 mV leaves room for both and still catches any mix-up of curves or corners, which moves a lobe by tens of mV. For the write, the bench's figure lies up to one fine step (1 mV) below the end of the held branch, which a scratch DC sweep in steps of 0.1 mV put at 396.7 mV, and the slow fall flips the cells 0.2 to 0.3 mV after that end. A missing or garbled log or curve file, a sweep over the wrong range or with uneven steps, a curve that rises, and curves that do not cross once or three times all fail. tests/test_cell_margins_runs.py covers second.py, column.py and table.py.

## Running

    make -C doc/runs/cell_margins -j3
    make -C doc/runs/cell_margins -j3 VALUES=$PWD/build/signoff/readpath/spec/values.csv

The default target runs both parts. `table` runs the 34 single-cell runs and prints the three margins of both cells at every corner, and with VALUES, the values.csv of a sign-off run that holds the six rows of the bench, it adds the extracted figures beside them. `second` makes the layouts, extracts the column again, runs bench.tt, second.tt and ramp.tt and compares them. BITCELL=... runs another netlist of lp_bitcell and RUN=... moves the run folders from /tmp/cell_margins. With -j3 at most three ngspice processes run at a time, and the whole target took 172 s on 2026-12-23, of which bench.tt, second.tt and ramp.tt take about 20, 25 and 31 s each and the single-cell runs about 9 s each.

## Results

From `make -C doc/runs/cell_margins -j3 VALUES=...` on 2026-12-23, with the values.csv of the `signoff run signoff/readpath.toml --only spec` of the same tree, on the record with pass gate 0.30/0.13 um, pull-down 0.45/0.13 um and pull-up 0.15/0.13 um. Margins in mV, with % of VDD in parentheses.

| corner | read, extracted | read, schematic | read, kit | hold, extracted | hold, kit | write, extracted | write, kit |
|---|---|---|---|---|---|---|---|
| tt | 236.0 (19.7) | 237.5 (19.8) | 213.9 (17.8) | 479.8 (40.0) | 486.4 (40.5) | 396.0 (33.0) | 420.0 (35.0) |
| ff_1v32_m55 | 253.8 (19.2) | 256.3 (19.4) | 228.2 (17.3) | 513.6 (38.9) | 515.0 (39.0) | 449.9 (34.1) | 473.0 (35.8) |
| fs_1v32_m55 | 248.4 (18.8) | 250.8 (19.0) | 220.1 (16.7) | 526.7 (39.9) | 534.9 (40.5) | 477.4 (36.2) | 502.7 (38.1) |
| sf_1v32_m55 | 296.9 (22.5) | 298.5 (22.6) | 273.3 (20.7) | 544.3 (41.2) | 542.8 (41.1) | 381.7 (28.9) | 404.8 (30.7) |
| ss_1v32_m55 | 290.1 (22.0) | 291.7 (22.1) | 263.1 (19.9) | 564.3 (42.8) | 571.5 (43.3) | 410.3 (31.1) | 436.7 (33.1) |
| ff_1v32_125 | 182.0 (13.8) | 184.4 (14.0) | 154.3 (11.7) | 446.2 (33.8) | 453.5 (34.4) | 523.6 (39.7) | 562.1 (42.6) |
| fs_1v32_125 | 179.0 (13.6) | 181.3 (13.7) | 148.7 (11.3) | 457.2 (34.6) | 471.1 (35.7) | 556.6 (42.2) | 592.9 (44.9) |
| sf_1v32_125 | 238.7 (18.1) | 240.4 (18.2) | 212.5 (16.1) | 486.5 (36.9) | 491.4 (37.2) | 443.3 (33.6) | 475.2 (36.0) |
| ss_1v32_125 | 236.2 (17.9) | 237.8 (18.0) | 206.9 (15.7) | 502.3 (38.1) | 514.8 (39.0) | 479.6 (36.3) | 510.4 (38.7) |
| ff_1v08_m55 | 230.7 (21.4) | 231.8 (21.5) | 213.6 (19.8) | 443.9 (41.1) | 444.6 (41.2) | 315.9 (29.2) | 333.9 (30.9) |
| fs_1v08_m55 | 218.7 (20.3) | 219.7 (20.3) | 199.0 (18.4) | 450.4 (41.7) | 457.8 (42.4) | 350.1 (32.4) | 369.9 (34.2) |
| sf_1v08_m55 | 263.7 (24.4) | 264.2 (24.5) | 249.3 (23.1) | 466.4 (43.2) | 463.4 (42.9) | 250.2 (23.2) | 267.3 (24.8) |
| ss_1v08_m55 | 249.9 (23.1) | 250.4 (23.2) | 232.1 (21.5) | 483.6 (44.8) | 490.0 (45.4) | 285.3 (26.4) | 306.0 (28.3) |
| ff_1v08_125 | 172.1 (15.9) | 173.4 (16.1) | 153.8 (14.2) | 384.6 (35.6) | 389.8 (36.1) | 386.1 (35.8) | 411.3 (38.1) |
| fs_1v08_125 | 163.6 (15.2) | 164.9 (15.3) | 143.0 (13.2) | 391.7 (36.3) | 403.6 (37.4) | 424.8 (39.3) | 450.0 (41.7) |
| sf_1v08_125 | 217.9 (20.2) | 218.7 (20.2) | 202.0 (18.7) | 417.2 (38.6) | 419.2 (38.8) | 315.9 (29.2) | 337.5 (31.2) |
| ss_1v08_125 | 210.5 (19.5) | 211.2 (19.6) | 191.5 (17.7) | 432.2 (40.0) | 441.9 (40.9) | 353.7 (32.8) | 377.1 (34.9) |

The schematic cell gives the same hold margin as the extracted column within 0.2 mV, and a write margin at most 2.2 mV lower. Its read margin lies 0.5 to 2.5 mV (at most 1.3%) above the extracted one. In % of VDD the lowest read margin is at fs, 1.32 V, 125 C, and in mV at fs, 1.08 V, 125 C, the corner where the hand estimate of "Bitcell tile and column" (section Read stability) leaves the least room to the trip point. The lowest write margin is at sf, 1.08 V, -55 C, with a slow pass gate against a fast pull-up, as in the hand estimate. The kit's cell keeps 6 to 18% less read margin than our schematic cell, because its pull-down is as wide as its pass gate (a cell ratio of 1 against our 1.5). The same weak pull-down lets BLB lift its QB further during a write, and its write margin is 5 to 8% higher. Their hold margins agree within 3%.

The second reading at tt (`make -C doc/runs/cell_margins -j3 second`, the same day):

| figure | second reading, mV | bench, mV | difference, mV |
|---|---|---|---|
| read, row 0, lobe with Q low | 236.866 | 236.848 | 0.018 |
| read, row 0, lobe with Q high | 236.050 | 236.033 | 0.017 |
| read, row 63, lobe with Q low | 236.898 | 236.865 | 0.033 |
| read, row 63, lobe with Q high | 236.969 | 236.934 | 0.035 |
| hold, row 0, lobe with Q low | 480.075 | 480.049 | 0.026 |
| hold, row 0, lobe with Q high | 479.839 | 479.817 | 0.022 |
| hold, row 63, lobe with Q low | 480.775 | 480.747 | 0.028 |
| hold, row 63, lobe with Q high | 481.023 | 481.000 | 0.023 |
| write, row 0 | 396.551 | 396.0 | 0.551 |
| write, row 63 | 396.399 | 396.0 | 0.399 |

Every lobe agrees within 0.04 mV, and the second reading lies above the bench, as it must for a bench that takes the largest of its samples. The bench.tt figures equal those of the sign-off run at tt.
