# Single-device errors

The review draw of issue 13 (section "Review draw") made single devices of lp_sa_deq 20% longer, one at a time, in the extracted netlist of commit 363ec8e, and ran the offset bench at tt with no mismatch. Four of them left the systematic offset inside the 5 mV of offset_systematic: mp4a, mp4b, mnq and mnqb. These runs repeat the four on the extracted netlist of this tree, whose layout sources are those of commit 363ec8e. Each run writes a copy of build/extracted/lp_sa_deq.spice with every finger of one device 20% longer and runs benches/offset.sp on it as it is, with lp_sa_conv beside it as extracted. The run named reference takes the netlist unchanged.

## Use

    make -C doc/runs/single_device
    make -C doc/runs/single_device -j2 corners
    make -C doc/runs/single_device -j2 every_corner
    make -C doc/runs/single_device symmetry selftest

The first line runs the reference and the four devices at tt. The second runs the reference, mp4a and mnq at ss, 1.08 V, -55 C and at ff, 1.32 V, 125 C, and the third all five at each of the 17 corners of the offset rows. A run is named device.corner, for example mnq.ff_1v32_125, and can be repeated by that name. Each run gets its own folder under /tmp/single_device (RUN=... moves it) with the kit's .spiceinit, PDK=ihp-sg13g2 and one thread, and prints one `run offset_mv = value` line. The netlists are extracted first if the layouts are newer. A run fails when ngspice fails or prints an error, or when its log does not hold exactly one offset_mv line.

A run takes about 1.4 s on one core, so the five at tt take about 9 s and all 85 about 110 core-seconds (one minute with -j2). Do not use more than two jobs.

## The copy

lengthen.py takes the drain, gate, source, bulk and model of the named device from the device list of lp_sa_deq (ledger_pair/cells.py) and finds every instance of the extracted netlist with the same model, gate and bulk and the same drain and source in either order. Magic often swaps drain and source, and writes the inner nets in lower case, so both are compared that way. mnq, for example, is the sg13_lv_nmos from Q to VSS with its gate on SOB, which Magic writes as

    X19 VSS sob Q VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0

The l of every finger found is multiplied by 1.2 (FACTOR=... changes it), so 0.13 um becomes 0.156 um. Width, junction areas and perimeters are left as extracted.

The script stops with an error that names the device when no finger matches, when the fingers found do not add up to the device's width within 1%, when the device is a dummy or shares its terminals with another device, or when the netlist does not hold exactly one lp_sa_deq. It writes the copy to a temporary file and renames it, so a failed run leaves no netlist behind. `make selftest` feeds it a netlist without mnq and one with a finger of mn1 removed, each of which must fail, and checks that the copy for mnq differs from the extracted netlist in one line only.

## Headers

Each corner has its own header, named after the corner as in the specification. Unlike those of doc/runs/offset_sweep, they use the kit's corner without mismatch and set no seed.

| header | models | temperature | VDD | cload |
|---|---|---|---|---|
| tt.inc | mos_tt | 25 C | 1.2 V | 10 fF |
| ss_1v08_m55.inc | mos_ss | -55 C | 1.08 V | 10 fF |
| ff_1v32_125.inc | mos_ff | 125 C | 1.32 V | 10 fF |
| PROCESS_VDD_TEMP.inc, the other 14 | mos_PROCESS | TEMP (m55 is -55 C) | VDD (1v32 is 1.32 V) | 10 fF |

The reference run gives 0.697389 mV at tt, the figure that `signoff sim signoff/readpath.toml offset --samples 0` prints for this tree, and at each of the other 16 corners it equals the systematic offset of the sign-off run to the 0.01 mV printed in the offset document (section Results).

## Results

From `make -C doc/runs/single_device -j2 every_corner` on this tree. Figures are offset_mv in mV, and the five over the +5 mV limit of offset_systematic are marked with an asterisk.

| corner | reference | mp4a | mp4b | mnq | mnqb |
|---|---|---|---|---|---|
| tt | 0.70 | -2.72 | 4.11 | 4.28 | -2.90 |
| ff_1v32_m55 | 0.79 | -3.33 | 4.89 | 5.11 * | -3.56 |
| fs_1v32_m55 | 0.78 | -2.99 | 4.53 | 4.92 | -3.38 |
| sf_1v32_m55 | 0.77 | -3.28 | 4.80 | 4.63 | -3.11 |
| ss_1v32_m55 | 0.75 | -2.93 | 4.42 | 4.45 | -2.96 |
| ff_1v32_125 | 0.82 | -3.71 | 5.34 * | 5.38 * | -3.74 |
| fs_1v32_125 | 0.82 | -3.20 | 4.82 | 5.18 * | -3.56 |
| sf_1v32_125 | 0.80 | -3.59 | 5.17 * | 4.81 | -3.24 |
| ss_1v32_125 | 0.79 | -3.15 | 4.72 | 4.65 | -3.08 |
| ff_1v08_m55 | 0.61 | -2.38 | 3.59 | 3.92 | -2.71 |
| fs_1v08_m55 | 0.60 | -2.06 | 3.26 | 3.77 | -2.57 |
| sf_1v08_m55 | 0.58 | -2.33 | 3.49 | 3.44 | -2.28 |
| ss_1v08_m55 | 0.59 | -2.03 | 3.20 | 3.30 | -2.13 |
| ff_1v08_125 | 0.66 | -2.69 | 4.00 | 4.14 | -2.84 |
| fs_1v08_125 | 0.66 | -2.29 | 3.59 | 4.02 | -2.73 |
| sf_1v08_125 | 0.63 | -2.61 | 3.86 | 3.63 | -2.39 |
| ss_1v08_125 | 0.62 | -2.27 | 3.50 | 3.51 | -2.28 |

At tt the four agree with the draw in the issue (-2.7, 4.1, 4.3 and -3.0 mV) within 0.1 mV. Against the reference each device moves the offset by 2.6 to 4.6 mV, most at ff_1v32_125 and least at ss_1v08_m55. A longer device on the SO side (mp4a between SO and SM, mnqb with its gate on SO) moves it negative, and one on the SOB side positive. The reference's own +0.6 to +0.8 mV therefore takes mp4b and mnq over the limit at five points, by 0.11 to 0.38 mV, while mp4a and mnqb stay at least 1.26 mV inside it everywhere.

`make symmetry` runs the symmetry test (ledger_pair/cap_match.py) on the four copies at tt and counts the figures that differ from those of the reference. It prints 0 for each, because the test reads wiring capacitance, couplings and junctions, and not the size of a gate.
