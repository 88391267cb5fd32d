# Power-down leakage of lp_sa_deq

In power-down PD is high and SAE is low, and the bitlines stay precharged at VDD. The header mph is off, but the pass PMOS mp1 and mp3 are on, so SO and SOB sit at the bitline voltage, and in lp_sa_deq the DEQ PMOS mp4a and mp4b pull SM and SMB up to them as well. Two kinds of device then have the full supply across them while off: the footers mn4 and mn5 (SM and SMB at VDD, gate at 0 V) and the output inverter PMOS mpq and mpqb (gate at VDD, Q and QB at 0 V). Together they draw almost all of the leakage. The header draws next to nothing, because VV is held at VDD from SO and SOB through the latch PMOS.

The specification has a stretch row of at most 10 nA at ff and 125 C. Both variants draw more than ten times that.

## The bench

benches/leakage.sp holds both variants at the power-down bias and reads the operating point. Each cell has its own VDD, BL and BLB source, so every current below belongs to one cell and one source. PD, SAE and VSS are shared. SAE and PD drive only gates, so their small gate currents are not part of the figure.

| figure | lp_sa_conv figure | current |
|---|---|---|
| pd_leak_na | conv_pd_leak_na | sum of the three below, the figure of the stretch row |
| vdd_leak_na | conv_vdd_leak_na | drawn from VDD |
| bl_leak_na | conv_bl_leak_na | drawn from BL |
| blb_leak_na | conv_blb_leak_na | drawn from BLB |

ngspice gives a source that delivers current a negative branch current, so the bench prints the negated value in nA. If any current cannot be read (no operating point), is exactly zero (an open port) or is negative (a cell that feeds current back), the bench prints a message and ends with `quit 1` before any figure is printed. tests/test_leakage_bench.py runs the deck on resistor stand-ins: unequal currents from all six sources, once in each order, a cell that pushes current back into BL and one into BLB, an open BLB, a cell without an operating point, a missing cell and a missing ngspice.

## Results

Extracted netlists of the starting sizes, `signoff sim signoff/readpath.toml leakage -j 2` (2026-12-22), in nA:

| corner | pd_leak_na | vdd_leak_na | bl_leak_na | blb_leak_na | conv_pd_leak_na | conv_vdd_leak_na | conv_bl_leak_na | conv_blb_leak_na |
|---|---|---|---|---|---|---|---|---|
| ff, 1.32 V, 125 C | 118.14 | 33.98 | 42.08 | 42.08 | 111.79 | 33.98 | 38.91 | 38.91 |
| ff, 1.08 V, 125 C | 103.77 | 29.03 | 37.37 | 37.37 | 97.91 | 29.03 | 34.44 | 34.44 |

At tt the bench reads 0.37 nA for lp_sa_deq and 0.34 nA for lp_sa_conv (`signoff sim signoff/readpath.toml leakage --corner tt`, 2026-12-22).

lp_sa_conv draws 6.3 nA less at 1.32 V. Without the DEQ PMOS, SM and SMB are fed only through the latch NMOS, which is on with its gate at VDD, and they settle 168 mV below VDD (nodes.ff_1v32_125). The footers then see 1.15 V instead of 1.32 V and leak 8% less.

The sign-off run of this tree, with the sizing module's record, reads 74.21 nA at 1.32 V and 63.72 nA at 1.08 V for lp_sa_deq, of which VDD supplies 47.52 and 40.37 nA, and 72.48 and 62.26 nA for lp_sa_conv. The paths, the hand sum and the cuts below were measured on the starting sizes.

## Leakage paths

The path currents are the bench's own device currents at ff, 1.32 V, 125 C and ff, 1.08 V, 125 C, the magnitude of the channel current summed over the fingers of each device in the extracted netlist (nodes.ff_1v32_125 and nodes.ff_1v08_125). The gate currents come from the hand sum below. The share is of pd_leak_na at each corner.

| path | devices | 1.32 V | 1.08 V | share |
|---|---|---|---|---|
| BL to SO, SM and VSS, and BLB the same way | mp1, mp4a, mn4 and mp3, mp4b, mn5 | 2 x 41.8 nA | 2 x 37.3 nA | 71%, 72% |
| VDD to Q and QB and VSS | mpq, mpqb off, mnq, mnqb on | 2 x 16.8 nA, 34.0 nA with the n-well current | 2 x 14.4 nA, 29.0 nA | 29%, 28% |
| gate tunnelling from SO and SOB | mnq, mnqb (on) into VSS, mp1, mp3, mp4a, mp4b into SAE | 0.61 nA | 0.24 nA | 0.5%, 0.2% |
| VDD through the header to VV and SO | mph, mp0, mp2 | 0.009 nA | 0.010 nA | none |
| junctions of the latch NMOS | mn1, mn3 | 0.006 nA | 0.005 nA | none |

The bitline path dominates, but in lp_sa_deq it does not pass the latch NMOS. The DEQ PMOS hold SM within 0.12 mV of SO, so mn1 sits at Vgs = Vds = 0.12 mV and carries 1 pA, while mp4a carries 41.8 nA. In lp_sa_conv the same current, 38.7 nA, runs through mn1. The footer is the device that sets the current in both variants.

Channel currents of each device in the bench at ff, 1.32 V, 125 C, in nA (nodes.ff_1v32_125):

| device | lp_sa_deq | lp_sa_conv |
|---|---|---|
| mp1, mp3 (pass) | 42.04 | 38.86 |
| mp4a, mp4b (DEQ) | 41.83 | |
| mn1, mn3 (latch) | 0.001 | 38.68 |
| mn4, mn5 (footer) | 41.78 | 38.66 |
| mpq, mpqb | 16.84 | 16.84 |
| mnq, mnqb | 17.06 | 17.06 |
| mph | 0.009 | 0.008 |

## Hand sum

One device of each kind and size was run alone at the bias it has in power-down, with every terminal on its own 0 V source, so that drain, gate, source and bulk current read apart (devices.ff_1v32_125 and devices.ff_1v08_125). The PSP models of the kit have gate and GIDL currents switched on, so those are in the figures. The devices are drawn as in the schematic, with the junction areas that the model computes from the finger count.

| device | W / L (um) | bias | 1.32 V | 1.08 V |
|---|---|---|---|---|
| footer mn4 | 2.0 / 0.20 | gate, source 0, drain VDD | 41.82 nA into the drain | 37.28 nA |
| inverter PMOS mpq | 1.0 / 0.13 | gate, source VDD, drain 0 | 16.83 nA from the source, 0.15 nA from the n-well, 0.007 nA into the gate | 14.38, 0.11, 0.005 nA |
| inverter NMOS mnq | 0.5 / 0.13 | gate VDD, drain and source 0 | 0.146 nA into the gate | 0.039 nA |
| pass PMOS mp1 | 1.0 / 0.13 | gate 0, the rest at VDD | 0.101 nA to the gate | 0.050 nA |
| DEQ PMOS mp4a | 0.5 / 0.13 | gate 0, the rest at VDD | 0.052 nA to the gate | 0.026 nA |
| latch NMOS mn1 | 2.0 / 0.26 | gate, drain, source VDD, bulk 0 | 0.003 nA to the bulk | 0.003 nA |
| header mph | 2.4 / 0.13 | gate, source VDD, drain 0 | 43.1 nA, for reference only | 37.1 nA |

Each bitline feeds one footer and the gate and junction currents of its side. At 1.32 V that is 41.82 + 0.101 + 0.052 + 0.146 + 0.007 + 0.003 = 42.13 nA, against 42.08 nA from the bench. VDD feeds two inverter PMOS, 2 x (16.83 + 0.15) = 33.94 nA, against 33.98 nA. The sum is 2 x 42.13 + 33.94 = 118.20 nA against 118.14 nA from the bench, a ratio of 1.000. At 1.08 V it is 2 x 37.40 + 28.99 = 103.79 nA against 103.77 nA.

For lp_sa_conv the same run finds SM where the latch NMOS (drain and gate at VDD) delivers what the footer draws, by sweeping SM under both devices alone. That gives 1.152 V at 1.32 V, the value of the extracted cell in nodes.ff_1v32_125, and 38.69 nA. The hand sum is 2 x 38.94 + 33.94 = 111.83 nA against 111.79 nA from the bench, and 97.91 nA against 97.91 nA at 1.08 V.

The hand sum thus agrees with the bench within 0.1% at both corners, well inside a factor of 2. Junction leakage is negligible in this kit's models, so the junction areas of the extracted layout do not matter here.

The header would leak 43 nA with VV at 0 V. In power-down VV settles 0.02 mV below VDD, because its only other connections are the off latch PMOS to SO and SOB, which sit at VDD too (nodes.ff_1v32_125).

## What each cut costs

Leakage figures are for the path they cut, at ff 125 C, from cuts.ff_1v32_125 and cuts.ff_1v08_125. Delays are SAE at VDD/2 to Q at VDD/2 on the schematic, with a 100 mV input and 10 fF on each output, at ss 1.08 V (delay.ss_1v08_125 and delay.ss_1v08_m55). These runs leave out the wiring and the dummies, so only the change against the present cell in the same run counts. The present cell of these runs has the starting sizes. Area changes are hand estimates from the strip floorplan (gate pitch of 0.38 um plus the gate length, two footer fingers in each NMOS strip, two strips side by side in each row, cell height 8.0 um).

| cut | path, 1.32 V / 1.08 V | delay, 125 C / -55 C | area (hand estimate) | other cost |
|---|---|---|---|---|
| present cell | footers 83.6 / 74.6 nA, inverters 34.0 / 29.0 nA | 190 / 183 ps | 116.48 um2 | |
| sleep NMOS 1 um / 0.13 um under each footer | footers 4.1 / 4.0 nA | +52 / +55 ps | +8 to +16 um2 and the PDB net | a PDB port, or an inverter of PD |
| sleep NMOS 2 um / 0.13 um under each footer | footers 7.5 / 7.4 nA | +24 / +26 ps | +16 um2 and the PDB net | as above |
| sleep NMOS 4 um / 0.13 um under each footer | footers 13.5 / 13.2 nA | +12 / +12 ps | +32 um2 and the PDB net | as above |
| footers at L = 0.13 um | footers 26.4 / 23.2 nA | -5 / +1 ps | up to -4.5 um2 | offset sigma 7.2 to 8.3 mV at tt (hand) |
| footers at L = 0.26 um | footers 132 / 119 nA | +6 / +2 ps | about +4 um2 | leaks more |
| inverter PMOS at L = 0.18 um | inverters 12.4 / 11.6 nA | +31 / +18 ps | under +1 um2 | |
| inverter PMOS at L = 0.26 um | inverters 6.9 / 6.7 nA | +71 / +42 ps | about +2 um2 | |
| inverter PMOS on VV, behind the header | inverters 12.4 / 11.7 nA | +36 / +37 ps | none, one VV connection at each row end | VV droop while the output rises |

A sleep NMOS in series with each footer, gated by the inverse of PD, makes an off stack. The node between the two devices rises to 65 to 115 mV, which gives the footer a negative gate-source voltage and takes the drain-induced barrier lowering off the sleep device, so the path drops by 6 to 20 times. We give each footer its own sleep device so that SM and SMB stay apart, because a shared one would tie the footer sources together while SAE is high. The delay cost comes from the series resistance under the footer during regeneration. With one sleep finger per footer finger (2 um a side) each NMOS strip gets one more gate and diffusion per footer finger, about 1 um, and the cell about 2 um wider. The delay runs drive the sleep gates from an ideal inverse of PD.

Longer footers do not help. The NMOS off-current in this kit rises with length over the whole range we ran, not only between 0.13 and 0.26 um where the threshold falls (the square-law fit that the sizing module reads). A 2 um footer in four fingers draws (cuts runs at each corner):

| L (um) | 0.13 | 0.16 | 0.20 | 0.26 | 0.30 | 0.40 | 0.50 |
|---|---|---|---|---|---|---|---|
| off, ff 1.32 V 125 C (nA) | 13.2 | 23.9 | 41.8 | 66.2 | 78.5 | 96.9 | 103.9 |
| off, ff 1.08 V 125 C (nA) | 11.6 | 21.2 | 37.3 | 59.4 | 70.7 | 87.8 | 94.7 |
| on at Vgs = Vds = VDD, ss 1.08 V 125 C (uA) | 409 | 402 | 383 | 345 | 321 | 269 | 230 |

A shorter footer is therefore the cheap cut. At 0.13 um it leaks a third of the present footer and is about as fast, and the price is offset. The sizing module's record took this cut: its 0.13 um footers bring the cell to 74.2 and 63.7 nA at ff, 125 C (sign-off run of this tree), against 118.1 and 103.8 nA with the starting sizes, and its offset sigma stayed at 6.4 to 7.3 mV on the extracted netlist (doc/offset.md). The length of 0.20 um was chosen for offset, and the first hand estimate of the starting sizes puts the footer term at 6.2 mV instead of 4.7 mV and the total sigma at tt at 8.3 mV instead of 7.2 mV, still inside 10.5 mV.

The inverter PMOS path can be cut by a longer PMOS, which costs output drive directly, or by taking the inverter sources from VV, so that the off header sits in series with them. VV then settles at 1.28 V and the path drops to 12.4 nA, but the rising output draws its current through the header.

No single cut that we ran reaches 10 nA. Even with the 1 um sleep devices the footer path keeps 4.1 nA, and the gate currents add 0.6 nA, which leaves about 5 nA for the inverters, less than any inverter cut above reaches alone. The sizing step will have to cut both paths, for example 2 um sleep devices and inverter PMOS at 0.26 um (7.5 + 6.9 + 0.6 = 15 nA by hand, from separate runs), and weigh that against the delay row of 200 ps, against which the schematic alone already reads 190 ps at ss, 1.08 V, 125 C. Letting the bitlines float in power-down would remove the bitline path from the amplifier, at no delay or area in the cell, but the precharge would then have to restore both bitlines inside the wake time. That lies outside this cell and has no run here.

## Run time

One leakage run on both extracted netlists takes 0.33 to 0.41 core-seconds, most of it reading the models. It was measured on 2026-12-22 with `taskset -c 6 ngspice -b run.sp` in a copy of the run folder that signoff writes, with the kit's .spiceinit and one ngspice thread, three runs each at ff, 1.32 V, 125 C (0.41, 0.40, 0.33 s) and ff, 1.08 V, 125 C (0.34, 0.36, 0.36 s). A sign-off runs it at the two corners of the row.

## Runs

`make -C doc/runs/leakage` runs every deck below, each in its own folder under /tmp/leakage with the kit's .spiceinit, PDK=ihp-sg13g2 and one ngspice thread, and prints `run name = value` lines. A run is repeated by its name, for example `make -C doc/runs/leakage devices.ff_1v32_125`. The corner files are ff_1v32_125.inc and ff_1v08_125.inc (mos_ff of cornerMOSlv.lib, 125 C, 1.32 V and 1.08 V) and ss_1v08_125.inc and ss_1v08_m55.inc (mos_ss, 1.08 V). All the figures above come from the runs of 2026-12-22, about 6 s on one core in all.

| run | deck | what it prints |
|---|---|---|
| devices.ff_1v32_125, .ff_1v08_125 | devices.sp | drain, gate, source and bulk current of one footer, pass PMOS, DEQ PMOS, latch NMOS, inverter PMOS and NMOS and header at the power-down bias, and SM of lp_sa_conv with its footer and latch NMOS currents |
| nodes.ff_1v32_125, .ff_1v08_125 | the bench's circuit with nodes.control | SO, SOB, SM, SMB and VV below VDD, Q and QB, and the channel current of each device of both extracted cells (the control lines are written by fingers.py) |
| cuts.ff_1v32_125, .ff_1v08_125, .ss_1v08_125 | cuts.sp | off and on current of a 2 um footer from L = 0.13 to 0.50 um and of a 1 um inverter PMOS from 0.13 to 0.26 um, a footer over a sleep NMOS of 1, 2 and 4 um, and both inverter PMOS behind the header |
| delay.ss_1v08_125, .ss_1v08_m55 | delay.sp | SAE to Q on the schematic for the present cell and each cut |

The extracted netlist has no n-well diode, so the leakage of the n-well to the substrate is not in the bench or in these runs.
