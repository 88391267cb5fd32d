# Offset bench

The input offset of a sense amplifier is the bitline split at which it reads one as often as zero. We write it as the trip point of vin = V(BL) - V(BLB). A positive offset means that BL must sit that much above BLB to read one, and every offset figure of this project uses that sign. A read of one is Q high, which follows SO high and SOB low.

benches/offset.sp measures lp_sa_deq and lp_sa_conv in one circuit, so that one run of one mismatch sample prints both figures, offset_mv and conv_offset_mv. signoff runs it on the extracted netlists at all 17 corners, once with no mismatch for offset_systematic and with 40 fixed seeds for offset_sigma, offset_total, conv_offset_sigma and our own row offset_sigma_floor.

## Stimulus

Each bitline sits at VDD less its own drop, and only one side drops, as under a cell that pulls one bitline down from its precharge. For vin > 0 BLB is at VDD - vin and BL at VDD. PD is low. SAE is low for 100 ps, long after the operating point has settled SO, SOB, SM and SMB onto the bitlines, and then rises in 20 ps. The inputs are held while the latch resolves. Q and QB each carry cload (10 fF in the rows).

| source | value |
|---|---|
| VDD | vdd of the corner |
| BL, BLB | VDD less a drop of max(0, -vin) and max(0, vin) |
| SAE | 0 V until 100 ps, then VDD after a 20 ps edge |
| PD | 0 V |
| Q, QB | cload each |

## Search

A read is V(SO) - V(SOB) at 2.5 ns, 2.39 ns after SAE has crossed VDD/2. Its sign decides: positive reads one. Near the trip point the latch of the first floorplan has not resolved by then, but it regenerates, and from there on the sign no longer changes. An earlier read at 1.6 ns was not far enough: at ss, 1.08 V, -55 C its sign still changed later at some inputs and moved the figure by about 1 mV (doc/runs/offset_sweep). The outputs are not read, because the mismatch of the small output inverters (sigma(Vth) of about 15 mV for the 0.5/0.13 um NMOS) could decide them while SO and SOB are still close. SO and SOB carry labels in the layout so that a run under a layout fault can probe them too.

The search is a bisection of vin over -100 to +100 mV with 8 transients, and each transient moves the searches of both variants.

1. Run 1 reads vin = 0.
2. Run 2 reads the end of the range on the side that run 1 points to (-100 mV after a one, +100 mV after a zero). It must read the other way. If it does not, the trip point lies outside the range, and the deck prints which amplifier and exits with an error, so that signoff voids the run. A measurement that fails (a read of exactly 0 V) voids the run the same way.
3. Runs 3 to 8 halve the 100 mV bracket to 1.5625 mV.

The reads are also kept at nine earlier times (0.2 to 2.0 ns). The figure is the straight-line zero between the two ends of the last bracket, taken at the latest read time at which both ends read less than 0.3 V with opposite signs and the slope between them is at least 10 V/V. Under those conditions the latch is regenerating but still linear, so the zero lies within a few tenths of a millivolt of the trip point. Otherwise the figure is the middle of the bracket, within 0.78 mV of the trip point. On the first floorplan the straight line applies in most runs. On the schematic, which regenerates about six times faster, it applies at the earlier read times.

One run on both extracted netlists takes 1.4 to 1.8 core-seconds (doc/runtime.md).

## Checks of the bench

| check | what it shows | where |
|---|---|---|
| stand-in cells | The deck finds trip points of ideal comparators at unequal values in both orders, and at +-99 mV. It voids the run at +-100.5 mV on either variant, with an inner node missing, with a cell missing, or with a cell that has no .ends. It takes exactly 8 transients, and the straight line applies on each side of its read and slope limits. | tests/test_offset_bench.py |
| sweep | At seed 1 a sweep of vin in 1 mV steps with the same stimulus and read puts the flip within 0.5 mV of the search, on both variants, at tt and at ss, 1.08 V, -55 C (limit 2 mV). A sweep read at 9.9 ns agrees with it as well. The search of this harness equals sample 1 of `signoff sim`, so both draw the same mismatch. | doc/runs/offset_sweep, tests/test_offset_sweep.py |
| skewed latch | A patch to a copy of the schematic netlists gives mn1 20 mV less gate drive through an ideal source, as a threshold 20 mV higher. With no mismatch at tt the trip point moves by -19.1 mV in lp_sa_conv, against -20 mV by hand (the currents of mn1 and mn3 balance when V(SOB) - Vth1 = V(SO) - Vth3), and by -16.4 mV in lp_sa_deq, against -11.3 mV by hand (the 9/16 that doc/sizing.md takes from Table 1 of the reference). The test allows a factor of 2 with the right sign. | tests/test_skewed_latch.py, tests/cases/offset/skewed_latch.patch |
| schematic | With no mismatch the schematic of both variants, which is symmetric, gives an offset below 0.001 mV at every corner. | `signoff sim signoff/readpath.toml offset --schematic --samples 0` |

## Mismatch draws

The kit's sg13_lv_nmos and sg13_lv_pmos subcircuits draw w, l, delvto and factuo with agauss for every instance, in the order in which ngspice expands the netlist. With both cells in one circuit, lp_sa_deq (first) and lp_sa_conv therefore share no draw at a seed, and their two offsets in one sample are independent. offset_gain compares two independent sets of 40.

This was checked at seed 1 on the schematic netlists (76 instances) and the extracted ones (122), by printing the drawn delvto, factuo, w and l of every instance after an operating point, for example `@n.xdeq.xmn1.nsg13_lv_nmos[delvto]`, with scratch decks that are not kept. No value is shared. The committed run `make -C doc/runs/offset_sweep draws.tt` repeats it for mn1 and mp0 on the schematic: the delvto of mn1 is 0.385 mV in lp_sa_deq and -4.503 mV in lp_sa_conv. A run with the two instances swapped showed that a draw belongs to a place in the expanded netlist, not to a device. A device added to or removed from lp_sa_deq (as the deq_device_deleted fault does) changes every draw of lp_sa_conv, and so does a change of instance order.

## Results

From the sign-off run of this tree (`signoff run signoff/readpath.toml`, signoff 1.6c, 2026-12-23, build/signoff/readpath/spec/values.csv, tabulated by `python3 doc/runs/tables/tables.py`), on the extracted netlists of the strip floorplan drawn from the sizing module's record (Sizing of lp_sa_deq, section The chosen record). The sigma and the mean plus and minus three sigma come from the same 40 seeds at each corner. Figures in mV.

| corner | systematic | sigma | mean - 3 sigma | mean + 3 sigma | sigma, lp_sa_conv |
|---|---|---|---|---|---|
| tt | 0.68 | 6.54 | -17.6 | 21.7 | 10.81 |
| ff_1v32_m55 | 0.75 | 6.59 | -17.8 | 21.8 | 10.34 |
| fs_1v32_m55 | 0.75 | 6.65 | -17.9 | 22.0 | 10.50 |
| sf_1v32_m55 | 0.74 | 6.66 | -18.0 | 22.0 | 10.26 |
| ss_1v32_m55 | 0.74 | 6.80 | -18.3 | 22.5 | 10.35 |
| ff_1v32_125 | 0.74 | 6.84 | -18.3 | 22.7 | 10.13 |
| fs_1v32_125 | 0.75 | 6.64 | -17.7 | 22.2 | 10.24 |
| sf_1v32_125 | 0.74 | 6.68 | -17.9 | 22.1 | 10.36 |
| ss_1v32_125 | 0.75 | 6.54 | -17.4 | 21.8 | 10.46 |
| ff_1v08_m55 | 0.61 | 6.58 | -17.9 | 21.5 | 10.94 |
| fs_1v08_m55 | 0.61 | 6.82 | -18.5 | 22.4 | 10.93 |
| sf_1v08_m55 | 0.60 | 6.91 | -18.9 | 22.5 | 10.44 |
| ss_1v08_m55 | 0.60 | 7.32 | -20.1 | 23.8 | 10.65 |
| ff_1v08_125 | 0.62 | 6.40 | -17.3 | 21.1 | 10.10 |
| fs_1v08_125 | 0.61 | 6.38 | -17.2 | 21.1 | 10.03 |
| sf_1v08_125 | 0.60 | 6.38 | -17.3 | 21.0 | 10.03 |
| ss_1v08_125 | 0.62 | 6.53 | -17.7 | 21.5 | 10.32 |

| row | limit | worst | state |
|---|---|---|---|
| offset_sigma | at most 15 mV | 7.32 mV at ss_1v08_m55 | met |
| offset_sigma_floor (own) | at most 12 mV | 7.32 mV at ss_1v08_m55 | met |
| offset_total | -45 to 45 mV | 23.8 mV at ss_1v08_m55 | met |
| offset_systematic | -5 to 5 mV | 0.75 mV at fs_1v32_125, 0.68 mV at tt | met |
| conv_offset_sigma (stretch) | none | 10.81 mV at tt, 10.94 mV at most | measured |
| goal offset_gain | none | 1.48 (as signoff takes the two rows) | computed |

The mismatch sigma of 6.4 to 7.3 mV is close to the 6.4 to 7.2 mV of the starting sizes. The sizing module shortened the latch PMOS from 0.26 to 0.13 um, which raises their term, and the footers from 0.20 to 0.13 um. A first record with 0.20 um footers gave 7.9 to 8.5 mV in a sign-off run during this issue (commit 150f5e3), so the shorter footers lower the sigma on the extracted netlist. The module predicts 9.3 mV at tt and 10.06 mV at ss, 1.08 V, -55 C, 43% and 37% above the bench (Sizing of lp_sa_deq, section Second simulations). The DEQ gains 40% over the conventional latch in sigma. The skewed-latch check (tests/test_skewed_latch.py) gives lp_sa_deq 0.86 of the threshold step of lp_sa_conv on the schematic, where the first hand estimate took 9/16, and the module uses 0.86.

The systematic offset is the layout's. Both schematics give under 0.001 mV. On the extracted netlist lp_sa_deq sits 0.60 to 0.75 mV positive (0.58 to 0.82 mV with the starting sizes), within our target of 1 mV at tt (0.68 mV). The same record gave 0.31 to 0.48 mV (0.36 mV at tt) in the sign-off run of commit f2bc47a, and the edge pins (the lp_sa_deq document, section Pins at the edges) are the only change to the amplifiers between that run and this one of commit 2a18935, so the pins halved the margin to that target. On the first floorplan it was 4.9 to 7.5 mV. There SO coupled 7.2 fF to VDD and its mirror SOB only 2.3 fF. The symmetry test now holds every coupling of each pair against its mirror within 1% or 0.02 fF (doc/lp_sa_deq.md), and what is left comes from the two crossings at the axis. The sizing module predicts 1.60 mV from the wiring difference that it reads on the floorplan with the pins (1.49 mV before them), as the sum of both pairs' worst cases.

## The latch_nmos_longer fault

The fault draws mn1 of lp_sa_deq 20% longer than its record, 0.31 um instead of 0.26 um with the present record, in both views (tests/faults/latch_nmos_longer.patch), and must fail offset_systematic. The layout draws each strip's gates from the device list, so only the NMOS part of the latch gates in the two side A strips grows. The strip columns take the longer gate, so DRC passes on the patched copy too. The offset with no mismatch on the extracted netlist, with and without the patch, in mV (the unpatched figures from the offset_systematic row of the sign-off run, the patched ones from the same run's fault copy under build/signoff/readpath/faults/latch_nmos_longer):

| corner | extracted | extracted, patched |
|---|---|---|
| tt | 0.68 | -9.30 |
| ss_1v08_m55 | 0.60 | 3.83 |
| ff_1v32_125 | 0.74 | -29.2 |

The patched layout fails the row at 12 of 17 corners and meets it only at ss_1v32_m55 and at the four corners at 1.08 V and -55 C, where the offset stays within -4.1 to 3.8 mV. The sign-off run counts the catch. With the starting sizes the schematic moved by -19.9, -5.2 and -44.3 mV at these three corners under the patch. The schematic was not run on the present record.

## Single-device errors that no row catches

The review draw of issue 13 (section "Review draw") made single devices of lp_sa_deq 20% longer, one at a time, in the extracted netlist of commit 363ec8e, with seed 20261222, no mismatch and at tt. Four left the systematic offset inside the 5 mV of offset_systematic, and the other eight moved it by 5.3 to 16.4 mV. That draw was made on commit 363ec8e and its figures are reported in the issue. It is not in this repository. Our figures come from `make -C doc/runs/single_device`, which repeats the four on the extracted netlist of the starting sizes, whose layout is that of commit 363ec8e. It draws every finger of the device 20% longer in a copy of the netlist and runs this bench on the copy with no mismatch. The unchanged netlist gives 0.70 mV there (run reference.tt), the figure of the sign-off run of commit 2aea215. The figures of the other corners come from `make -C doc/runs/single_device -j2 every_corner`. Figures in mV, each with the name of its run.

| device | role | 20% longer at tt, the issue's draw on 363ec8e | 20% longer at tt, our run | worst of the 17 corners, our run | should a row catch it |
|---|---|---|---|---|---|
| mp4a | DEQ PMOS, ties SM to SO while SAE is low | -2.7 | -2.72 (mp4a.tt) | -3.71 (mp4a.ff_1v32_125) | No. LVS catches it. |
| mp4b | DEQ PMOS, ties SMB to SOB while SAE is low | 4.1 | 4.11 (mp4b.tt) | 5.34 (mp4b.ff_1v32_125) | No. LVS catches it, and offset_systematic fails at ff_1v32_125 and sf_1v32_125. |
| mnq | output inverter NMOS, gate on SOB, pulls Q low | 4.3 | 4.28 (mnq.tt) | 5.38 (mnq.ff_1v32_125) | No. LVS catches it, and offset_systematic fails at ff_1v32_m55, ff_1v32_125 and fs_1v32_125. |
| mnqb | output inverter NMOS, gate on SO, pulls QB low | -3.0 | -2.90 (mnqb.tt) | -3.74 (mnqb.ff_1v32_125) | No. LVS catches it. |

At tt all four stay inside the row, as the draw found, and our figures agree with the draw within 0.1 mV. Each device moves the offset by about 3.5 mV from the 0.70 mV of the unchanged layout. The sign follows the side. A longer device on the SO side (mp4a, or mnqb with its gate on SO) moves the offset negative, and one on the SOB side moves it positive. A gate 0.5 um wide and 20% longer has 0.013 um2 more area. For mnq and mnqb that area hangs on a latch node as extra load, and it is the only way in which they reach the figure, because the bench reads V(SO) - V(SOB) and not the outputs. For mp4a the added gate lies between SO, SM and SAE, and for mp4b between SOB, SMB and SAE.

Over the 17 corners the shift grows from about 2.6 mV at ss_1v08_m55 to about 4.5 mV at ff_1v32_125, and the layout's own positive offset adds to mp4b and mnq. So offset_systematic, which is judged at every corner, fails mp4b at two corners and mnq at three, all at 1.32 V, by 0.11 to 0.38 mV. That margin is about the accuracy of the bench's straight-line figure. A single transient at vin = +5 mV on each of the five, in a scratch deck that is not kept, read zero at 2.5 ns and at 9.9 ns, so their trip points do lie above the limit. The catch still depends on the sign of an offset that the layout gives by chance. mp4a and mnqb stay at least 1.26 mV inside the row at every corner. The title of this section thus holds at tt, and at every corner for mp4a and mnqb.

A 20% error like these cannot reach the extracted netlist of a layout that passes LVS. The layout generator draws the pass and DEQ chain and the output inverter at each row end with a fixed 0.13 um gate, not from the device list as it draws the strips. A gate drawn longer in the layout alone differs from the schematic, and LVS compares the W and L of every device within 1%. This was checked in a scratch copy of the tree with the starting sizes, with the gate of mnq drawn 0.155 um long over its N diffusion only (0.156 um is off the 5 nm grid). There `signoff run signoff/readpath.toml --only lvs` failed lp_sa_deq with "Xmnq is sg13_lv_nmos W=0.5 L=0.13 in the schematic and W=0.5 L=0.155 in the layout" and passed lp_sa_conv. DRC failed as well, with two Cnt.f errors, because the end gates are drawn at the minimum space to their contacts. The sizing record cannot make one of these devices longer alone, because mp4a and mp4b share the entry deq, and mnq and mnqb share inv_n. Such a change reaches the schematic only. In a second scratch copy with both entries at 0.156 um, LVS failed all four devices in lp_sa_deq and mnq and mnqb in lp_sa_conv. One device longer in both views would need matching edits to the device list and to the layout generator. The symmetry test does not see these errors, because it compares wiring, couplings and junctions and not the size of a gate. On the four copies it prints the same figures as on the unchanged netlist (`make -C doc/runs/single_device symmetry`).

We want each of the four caught, and LVS catches each, so none of them needs an offset row. A 20% longer device is a drawing error, which is the business of LVS, while the 5 mV of offset_systematic is the layout's budget for the asymmetry that LVS cannot see, such as wiring and the crossings. The read can also carry the effect. At most 4.6 mV added to the worst mean plus three sigma of 23.8 mV in the sign-off run of this tree (22.5 mV with the starting sizes) stays well inside the -45 to 45 mV of offset_total. To catch all four at every corner, offset_systematic would need a limit of about 2 mV (mp4a gives -2.03 mV in run mp4a.ss_1v08_m55). That would leave the layout only about 1 mV of room above the 0.75 mV of its worst corner in the sign-off run of this tree (0.82 mV with the starting sizes), less than the crossing drafts of the strip floorplan moved it (-4.4 and +3.6 mV, the lp_sa_deq document, section The crossing of each pair). We keep the row as it is. A longer mnq or mnqb also pulls Q or QB down more slowly, which this bench does not read.
