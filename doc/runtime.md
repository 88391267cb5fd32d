# Run time

CI must end within 60 minutes on a machine of 2 cores, and we plan the whole run for 45. The sign-off run is almost all of it. Within that the offset bench (17 corners, each with 40 mismatch samples and one run without mismatch) is 697 runs of about 1.2 core-seconds, the wake bench 17 runs of about 16 core-seconds, and the restore bench on lp_column64 17 runs of about 12 core-seconds.

## Benches

One run of each bench, on one core (`taskset -c 6`), in a copy of the run folder that signoff writes, with the kit's .spiceinit and one ngspice thread. Measured on 2026-12-22 on the strip floorplan (the tree after commit 623a030), three runs each.

| bench | run | core-seconds | runs in a sign-off |
|---|---|---|---|
| offset | both extracted netlists, tt, sample 1 | 1.17 to 1.24 | 697, and 17 more under the latch_nmos_longer fault |
| offset | both extracted netlists, ss_1v08_m55, sample 1 | 1.19 to 1.26 | (as above) |
| match_deq, match_conv | `python3 -m ledger_pair.cap_match --figures --cell lp_sa_deq build/extracted/lp_sa_deq.spice` | 0.11 to 0.12 | 1 each |
| sense | both extracted netlists, tt | 3.1 to 3.3 | 17 |
| sense | both extracted netlists, ss_1v08_125 | 3.1 to 4.6 | (as above) |
| wake | both extracted netlists, tt | 15.3 to 17.3 | 17 |
| wake | both extracted netlists, ss_1v08_125 | 16.6 to 17.5 | (as above) |
| leakage | both extracted netlists, ff_1v32_125 and ff_1v08_125 | 0.33 to 0.41 | 2 |
| cell_read | two instances of the extracted lp_column64 with wire resistance, ss_1v08_m55 | 3.1 to 3.3 | 17 |
| bitline_cap | the extracted lp_column64, ss_1v08_m55 | 2.5 to 2.6 | 1 |
| restore | the extracted lp_column64, ss_1v08_m55 and ss_1v08_125 | 10.3 to 12.5 | 17 |
| cell_margins | two instances of the extracted lp_column64 with wire resistance, tt | 19.3 to 22.9 | 17 |
| cell_margins | the same, sf_1v08_m55 | 22.2 | (as above) |
| pattern | the extracted lp_array16x2 with the bench's drivers, tt and ss_1v08_125 | 86.1 to 86.3 | 17 |

On the first floorplan the same runs took 1.44 to 1.77 core-seconds.

The offset bench must stay under 2 core-seconds a run. It runs 8 transients of 2.6 ns, of about 70 time points each, and ngspice takes about 0.4 s to read the models.

The cell_read and bitline_cap rows were measured on 2026-12-23 with `taskset -c 6`, three runs each, in copies of the run folders of `signoff sim`. cell_read takes one DC operating point of two columns of 387 devices and about 1,400 wire resistors each, and bitline_cap two AC points of one column. The restore row was measured the same way, once at each of two corners and once more at the first; it runs one transient of 600 ps with a 2 ps step.

The cell_margins rows were measured on 2026-12-23 with `taskset -c 6`, three runs at tt and one at sf_1v08_m55, in copies of the run folders of `signoff sim`, while other jobs kept the machine's load near 2. A run solves two columns of 387 devices and about 1,400 wire resistors each through eight DC sweeps: 31 and twice 13 points of u for read and again for hold, then 31 and 81 points of BL for the write, about 1,050 Newton steps in all. The first point past the end of the held branch in the fine write sweep takes about 300 of them.

The pattern row was measured on 2026-12-23 with `taskset -c 5`, once at each of the two corners, in copies of the run folders of `signoff sim`. A run is one transient of 325 ns with a 100 ps step through 4 blocks of 16 writes and 32 reads, on the array's 260 devices and about 900 wiring capacitors. Its 17 corners take about 24 core-minutes, the largest part of a sign-off run now.

The sense, wake and leakage rows were measured on the tree of issue 13 (sense and wake with `taskset -c 6`, leakage as given in the leakage document). The sense bench runs one transient of 5 ns with four instances and a 5 ps step. The wake bench runs 20 transients of 0.6 to 2.5 ns, one for each SAE time of its grid, with four instances and a 10 ps step.

## Whole runs on two cores

Measured on this machine restricted to two cores with `taskset`, on 2026-12-22 and, for the first three rows, 2026-12-23. The first two ran at the same time as each other on separate cores.

| run | wall time | core time | command |
|---|---|---|---|
| whole CI, fresh clone, empty HOME, commit aa2268d (bitcell tile, precharge set and lp_column64) | 16 min 6 s | 29.4 min | `taskset -c 4,5 .ci/run` (pip install, tests, clean build, sign-off) |
| of that, the tests | 101 s | | `make test` |
| of that, the spec group of the sign-off | 818 s | | |
| of that, the faults group | 35 s | | |
| whole CI, fresh clone, empty HOME, commit 3fb575e | 16 min 43 s | 30.1 min | `taskset -c 2,3 .ci/run` |
| whole CI, fresh clone, empty HOME, commit 769de4a (sizing module and record-driven floorplan) | 12 min 46 s | not measured | `taskset -c 2,3 .ci/run` (pip install, tests, clean build, sign-off), 2026-12-23 |
| of that, the tests | 66 s | | `make test` |
| of that, the spec group of the sign-off | 665 s | | |
| of that, the faults group | 28 s | | |
| whole CI, fresh clone, empty HOME, commit 7295504 (sense, wake and leakage benches) | 12 min 14 s | 22.4 min | `taskset -c 2,3 .ci/run` (pip install, tests, clean build, sign-off) |
| of that, the tests | 56 s | | `make test` |
| of that, the spec group of the sign-off | 641 s | | |
| of that, the faults group | 29 s | | |
| whole CI, fresh clone, empty HOME, commit e319546 (strip floorplan) | 9 min 15 s | 17.1 min | `taskset -c 2,3 .ci/run` (pip install, tests, clean build, sign-off) |
| of that, the tests | 28 s | | `make test` |
| of that, the spec group of the sign-off | 491 s | | |
| of that, the faults group | 29 s | | |
| whole CI, fresh clone, empty HOME, commit 9685b4d | 9 min 54 s | 18.3 min | `taskset -c 2,3 .ci/run` (pip install, tests, clean build, sign-off) |
| of that, the tests | 39 s | | `make test` |
| of that, the spec group of the sign-off | 518 s | | |
| of that, the faults group | 30 s | | |
| sign-off, whole, commit 4a01925 | 9 min 32 s | 18.2 min | `taskset -c 0,1 signoff run signoff/readpath.toml` after `make all` |

## Runs behind the documents

These are not part of CI, apart from the sweep at tt and the second reading of the sense bench, which tests/test_offset_sweep.py and tests/test_sense_second.py run on a fresh build.

| run | wall time, one core | command |
|---|---|---|
| square-law fit and node capacitance, six runs | about 1 s | `make -C doc/runs/square_law` |
| offset search against a 1 mV sweep, tt | about 40 s | `make -C doc/runs/offset_sweep` |
| the same at ss, 1.08 V, -55 C, and the settled sweeps | about 40 s each | `make -C doc/runs/offset_sweep ss_m55 settled_tt settled_ss_m55` |
| latch split behind a falling bitline, eight runs | about 41 s | `make -C doc/runs/latch_split` |
| second reading of the sense bench at tt, and the same run at a 1 ps step | about 4 s and 12 s | `make -C doc/runs/sense_second`, `make -C doc/runs/sense_second fine` |
| VV against the hand estimate, with the wake bench at tt | about 19 s | `make -C doc/runs/wake_vv` |
| leakage paths, hand sum and cuts | about 6 s | `make -C doc/runs/leakage` |
| single-device errors at tt, and at all 17 corners | about 9 s, about 110 s | `make -C doc/runs/single_device`, `make -C doc/runs/single_device -j2 every_corner` |
| sizing search over 4032 records and writing both records | 84 s | `python3 -m ledger_pair.sizing choose` |
| square-law fit at 4 corners, 9 lengths, 5 finger widths, 1, 2 and 4 fingers | 29 s | `python3 -m ledger_pair.square_law fit FILE` |
| second simulations of the sizing module's figures | 34 s on two cores | `make -C doc/runs/sizing_second -j2` |
| referral of a threshold step on the footer, DEQ and pass PMOS | 31 s | `make -C doc/runs/referral` |
| read current of one cell and of the kit's cell at 17 corners, 34 runs | about 5 s on three cores | `make -C doc/runs/cell_read -j3` |
| hand figures of the bitcell at 17 corners | about 3 s | `make -C doc/runs/bitcell_hand` |
| precharge width sweep, 51 widths at ss_1v08_m55 | about 9 s on three cores | `make -C doc/runs/precharge -j3 choose` |
| precharge restore at three corners, after a write and with the amplifier | about 3 s on three cores | `make -C doc/runs/precharge -j3` |
| stability margins of our cell and the kit's cell at 17 corners, and the second reading at tt, 37 runs | 172 s on three cores | `make -C doc/runs/cell_margins -j3` |

The four rows above the last were measured on 2026-12-23 with `taskset -c 6` (the second simulations with `taskset -c 2,3`), each once. The last row is the wall time of one run on 2026-12-23, without `taskset`, with at most three ngspice processes, including the layout build and the extraction of lp_column64.
