# Sense and wake benches

Two benches measure how fast lp_sa_deq reads and what a read costs, with lp_sa_conv beside it in the same run. benches/sense.sp gives the delay from SAE to the output and the energy of one sense cycle. benches/wake.sp gives the time from the power-down release to the first correct read. signoff runs both on the extracted netlists of both cells at all 17 corners, with the locked rows' input of 100 mV (sense) or 90 mV (wake) and 10 fF on Q and on QB.

A read of one means BL above BLB. SOB then falls, SO stays high and Q rises. A read of zero is the mirror image, with QB rising.

## Sense bench

Each variant is instantiated twice, once reading one and once reading zero, and each of the four instances has its own VDD, BL, BLB and SAE sources, so that every current belongs to one read. PD is low. Every instance runs two equal cycles of 2.5 ns, and the second one is measured. In lp_sa_conv, SM and SMB float while SAE is low, so they start the first cycle from the operating point (about 1.04 V at tt) but every later cycle from wherever the previous sense left them (0.85 V at tt). The second cycle is the one that a working amplifier repeats.

| time in the cycle | event |
|---|---|
| 0 | BL and BLB at VDD, SAE low |
| 50 to 100 ps | the falling bitline drops by vdiff |
| 500 ps | SAE rises, 20 ps edge |
| 1.52 ns | SAE falls, 20 ps edge |
| 1.64 to 1.69 ns | the bitline is restored to VDD |
| 2.5 ns | end of the cycle |

The latch nodes follow the bitline through the pass PMOS for 400 ps before SAE, so the input is settled as in the offset bench. The latch split that a falling bitline leaves at SAE is the split bench's concern (design review, finding 13).

### Figures

| figure | lp_sa_conv | meaning |
|---|---|---|
| delay_ps | conv_delay_ps | SAE at VDD/2 to the expected output at VDD/2, the slower of the two reads |
| energy_fj | conv_energy_fj | energy drawn from VDD, BL and BLB over the whole second cycle, the larger of the two reads |
| sae_energy_fj | conv_sae_energy_fj | energy drawn from SAE from the start of its rising edge to the start of its falling edge, the larger of the two reads |
| source_ps | conv_source_ps | SAE at VDD/2 to the losing side's latch source (SMB for a one) at VDD/2, slower read |
| loser_ps | conv_loser_ps | SAE at VDD/2 to the losing latch node at VDD/2, slower read |
| win_low_v | conv_win_low_v | lowest voltage of the winning latch node while SAE is high, slower read |
| other_output_v | conv_other_output_v | the other output as the expected one crosses VDD/2, higher of the two reads |

A read resolves when the expected output crosses VDD/2 after SAE has, the other output stays below VDD/2 until then, and at the end of the SAE pulse the expected output stands above 90% of VDD with the other output below 10%. The four latch nodes must also end the second cycle within 1 mV of where they started it, so that the energy covers the whole restore. A variant with a read that does not resolve prints no figure, and for lp_sa_deq the run then ends in an error. A resolved read counts for the delay only if the other output is below 10% of VDD as the expected one crosses VDD/2 (design review, finding 8). A variant with a read that does not count prints every figure but its delay, so the delay row fails at that corner while the other figures still show why.

The SAE source gives back over the falling edge what it gave over the rising edge, which is why its energy is taken over the rising edge and the high phase only. It is the SAE driver's cost and goes into the datasheet as input capacitance (12.8 fJ at 1.2 V is 8.9 fF with the sizing module's record, 16.8 fJ and 11.7 fF with the starting sizes).

### Results

From the sign-off run of this tree with the sizing module's record (`signoff run signoff/readpath.toml`, signoff 1.6c, 2026-12-23), read from the run logs under build/signoff/readpath/spec/sense/ by `python3 doc/runs/tables/tables.py`. The Sizing of lp_sa_deq document (section Extracted results of the chosen record) sets these figures beside those of the starting sizes (sign-off run of commit 2aea215). "none" marks a figure that the run did not print. The delay row is at most 200 ps.

| corner | delay (ps) | lp_sa_conv delay (ps) | source at VDD/2 (ps) | losing node at VDD/2 (ps) | winning node low (V) | other output (V) | lp_sa_conv other output (V) |
|---|---|---|---|---|---|---|---|
| tt | 107.2 | 109.9 | 11.1 | 33.4 | 0.69 | 0.020 | 0.034 |
| ff_1v32_m55 | 67.9 | 69.2 | 8.9 | 23.1 | 0.74 | 0.051 | 0.077 |
| fs_1v32_m55 | 85.5 | 88.1 | 9.5 | 25.2 | 0.73 | 0.016 | 0.033 |
| sf_1v32_m55 | 86.0 | 88.1 | 10.7 | 31.1 | 0.79 | 0.021 | 0.037 |
| ss_1v32_m55 | 109.6 | 113.8 | 11.3 | 34.3 | 0.77 | -0.000 | 0.006 |
| ff_1v32_125 | none | none | 9.1 | 27.1 | 0.73 | 0.149 | 0.193 |
| fs_1v32_125 | 94.4 | none | 9.7 | 28.9 | 0.70 | 0.098 | 0.134 |
| sf_1v32_125 | 91.5 | none | 11.0 | 35.4 | 0.77 | 0.104 | 0.140 |
| ss_1v32_125 | 117.7 | 119.6 | 11.8 | 38.4 | 0.74 | 0.055 | 0.081 |
| ff_1v08_m55 | 102.6 | 105.9 | 11.4 | 32.1 | 0.65 | 0.003 | 0.011 |
| fs_1v08_m55 | 138.0 | 144.0 | 12.2 | 36.2 | 0.63 | -0.005 | -0.005 |
| sf_1v08_m55 | 139.6 | 144.8 | 14.1 | 46.9 | 0.69 | -0.004 | -0.002 |
| ss_1v08_m55 | 191.7 | 201.6 | 15.3 | 54.0 | 0.68 | -0.005 | -0.006 |
| ff_1v08_125 | 101.0 | 102.3 | 11.2 | 34.4 | 0.62 | 0.070 | 0.097 |
| fs_1v08_125 | 135.4 | 137.5 | 11.9 | 37.6 | 0.59 | 0.033 | 0.050 |
| sf_1v08_125 | 130.8 | 133.0 | 13.8 | 47.5 | 0.66 | 0.039 | 0.056 |
| ss_1v08_125 | 179.2 | 182.8 | 15.0 | 53.4 | 0.64 | 0.010 | 0.018 |

With the bench's 20 ps SAE edge the delay meets the row at the 16 corners that give a figure, 191.7 ps at ss, 1.08 V, -55 C being the slowest. With a slower edge (the 60 ps of the pattern bench, or a kit sg13g2_buf_8 driving the two amplifiers of lp_array16x2) the delay at ss, 1.08 V, -55 C fails the 200 ps row. With the starting sizes it missed at both ss, 1.08 V corners (218.7 and 224.3 ps). At ff, 1.32 V, 125 C the read resolves in about 75 ps, but the other output has risen to 0.149 V (11% of VDD) when the expected one crosses VDD/2, so no delay is counted there. lp_sa_conv also loses its figure at fs and sf, 1.32 V, 125 C (0.134 and 0.140 V against 0.132 V).

The figures show where the time goes. The losing latch source crosses VDD/2 9 to 15 ps after SAE and the losing latch node 23 to 54 ps after it, so the latch has decided well within the first third of the delay. The rest is the output inverter waiting for the losing node to fall far enough, while the winning node sags to 0.59 to 0.79 V before the latch PMOS pull it back. That sag is also what lifts the other output. The winning node drives the other inverter, whose PMOS turns on as its gate falls more than a threshold below VDD, and at ff and 125 C the PMOS is strong enough to lift the other output past 10% of VDD before the expected output reaches VDD/2. The sizing module's record shortened the latch PMOS and the footers and raised the inverter threshold, the levers of the section "Where the delay and the energy go" of the read-path plan, which won the ss corners. A shorter latch NMOS also keeps the winning node higher (Sizing of lp_sa_deq, section Probes), but the module does not see that effect.

### Energy and the cost of the DEQ

The energy row is at most 50 fJ at tt. The sense bench gives 55.6 fJ for lp_sa_deq and 51.2 fJ for lp_sa_conv, so the row is missed by 11% (58.9 fJ with the starting sizes). The sizing module predicts 56.6 fJ from the node capacitance and the predicted wiring (Sizing of lp_sa_deq, section Energy). Each fF on SO costs 1.44 fJ a sense and each fF on SM and SMB twice that share between them, so the extracted wiring of 6.14 fF on SO and 3.05 and 3.06 fF on SM and SMB alone costs 1.44 x (6.14 + 3.05 + 3.06) = 17.6 fJ.

Offset, delay and energy of the two variants side by side, from the same sign-off run (offset sigma of 40 seeds, systematic offset with no mismatch, delay and energy of the sense bench; the energy row itself is set at tt only):

| corner | variant | offset sigma (mV) | systematic offset (mV) | delay (ps) | energy (fJ) | SAE energy (fJ) |
|---|---|---|---|---|---|---|
| tt | lp_sa_deq | 6.54 | 0.68 | 107.2 | 55.6 | 12.8 |
| tt | lp_sa_conv | 10.81 | 1.61 | 109.9 | 51.2 | 10.6 |
| ss_1v08_m55 | lp_sa_deq | 7.32 | 0.60 | 191.7 | 43.2 | 10.3 |
| ss_1v08_m55 | lp_sa_conv | 10.65 | 1.39 | 201.6 | 38.4 | 8.1 |
| ss_1v08_125 | lp_sa_deq | 6.53 | 0.62 | 179.2 | 45.0 | 10.2 |
| ss_1v08_125 | lp_sa_conv | 10.32 | 1.42 | 182.8 | 41.1 | 8.3 |
| ff_1v32_m55 | lp_sa_deq | 6.59 | 0.75 | 67.9 | 69.0 | 15.9 |
| ff_1v32_m55 | lp_sa_conv | 10.34 | 1.84 | 69.2 | 64.2 | 13.2 |

The DEQ costs 4.4 fJ a sense at tt (9%) and 2.2 fJ (21%) more on SAE, and it buys 30 to 40% less offset sigma, under half the systematic offset and a read that is 1 to 5% faster. The extra energy is the swing of SM and SMB. The DEQ PMOS pull them back up to SO and SOB after every sense, while in lp_sa_conv they recover only to about 0.85 V at tt before the next sense (the start of the measured cycle in the bench's log). Two nodes of about 6 fF each that swing 0.35 V further at 1.2 V make about 5 fJ.

### Checks of the bench

| check | what it shows | where |
|---|---|---|
| stand-in cells | The deck takes the slower read and the larger energy in both orders, for each variant apart. It refuses a read the wrong way, a read whose other output swings past VDD/2 before the expected one crosses, a read that never resolves, a missing inner node, a latch node that does not return and a missing cell. A read whose other output stands above 10% gives every figure but the delay. A resistor of known value inside a stand-in gives the energy that V^2 t / R predicts. | tests/test_sense_bench.py |
| second reading | At tt the read of one on lp_sa_deq is read again from the waveforms that ngspice writes in the same run, by our own Python. Delay 135.558 ps both ways, energy 58.91 fJ from the bench and 59.07 fJ from the waveforms (0.28% apart, limit 2%). | `make -C doc/runs/sense_second`, tests/test_sense_second.py |
| time step | The same run with a 1 ps step instead of 5 ps gives 135.68 ps and 59.05 fJ (135.56 ps and 58.91 fJ at 5 ps). | `make -C doc/runs/sense_second fine` |
| hand estimate | 55.9 fJ by hand against 58.9 fJ, as above. | Energy and the cost of the DEQ |

## Wake bench

PD starts high with VV, SO, SOB, SM and SMB held at 0 V by .ic, so the operating point is a cell that has been off long enough for every inner node to discharge. The bitlines sit at VDD and VDD - vdiff, and PD falls at time zero with a 20 ps edge. SAE then rises once, at one time of a fixed grid, and each grid time is one transient that runs to 0.52 ns after SAE. Both variants and both polarities are in every transient, four instances on one SAE.

| grid | times after the release |
|---|---|
| 50 ps steps | 0.05 to 0.5 ns |
| 100 ps steps | 0.6 to 1.0 ns |
| 200 ps steps | 1.2 to 2.0 ns |

That is 20 transients a run. At release both latch nodes are at 0 V, so both output inverters drive Q and QB high within about 0.1 ns, before the latch has read anything. That wake-up glitch is never taken as a read. A grid time reads right when, for both polarities, the expected output crosses VDD/2 after SAE has, the other output stays below VDD/2 until then and is below 10% of VDD at that moment, and 0.5 ns after SAE the expected output is above 90% of VDD and the other below 10%. The first correct read is the earliest grid time from which every later grid time reads right too, so an amplifier that reads right early and wrong later gets the time after its last wrong read. wake.first_read_ns runs from PD at VDD/2 to the later of the two expected outputs at VDD/2 at that grid time, and the row is at most 2 ns. The bench also prints the grid time itself (sae_ns) and the time from the release to VV at 90% of VDD (vv_ps), both for each variant. A variant with no grid time that reads right prints no figure, and for lp_sa_deq the run then ends in an error.

### Results

From the same sign-off run, read by the same script from build/signoff/readpath/spec/wake/:

| corner | wake (ns) | first SAE (ns) | VV at 90% (ps) | lp_sa_conv wake (ns) | lp_sa_conv first SAE (ns) |
|---|---|---|---|---|---|
| tt | 0.348 | 0.25 | 28.2 | 0.286 | 0.20 |
| ff_1v32_m55 | 0.212 | 0.15 | 18.7 | 0.215 | 0.15 |
| fs_1v32_m55 | 0.281 | 0.20 | 24.0 | 0.220 | 0.15 |
| sf_1v32_m55 | 0.280 | 0.20 | 21.1 | 0.285 | 0.20 |
| ss_1v32_m55 | 0.287 | 0.20 | 25.9 | 0.296 | 0.20 |
| ff_1v32_125 | none | none | none | none | none |
| fs_1v32_125 | 0.342 | 0.25 | 27.8 | none | none |
| sf_1v32_125 | 0.338 | 0.25 | 23.0 | none | none |
| ss_1v32_125 | 0.351 | 0.25 | 30.7 | 0.357 | 0.25 |
| ff_1v08_m55 | 0.275 | 0.20 | 24.7 | 0.284 | 0.20 |
| fs_1v08_m55 | 0.413 | 0.30 | 34.9 | 0.352 | 0.25 |
| sf_1v08_m55 | 0.409 | 0.30 | 29.2 | 0.349 | 0.25 |
| ss_1v08_m55 | 0.470 | 0.35 | 40.4 | 0.501 | 0.35 |
| ff_1v08_125 | 0.341 | 0.25 | 25.9 | none | none |
| fs_1v08_125 | 0.414 | 0.30 | 37.3 | 0.421 | 0.30 |
| sf_1v08_125 | 0.405 | 0.30 | 30.5 | 0.412 | 0.30 |
| ss_1v08_125 | 0.546 | 0.40 | 42.0 | 0.488 | 0.35 |

lp_sa_deq reads right from 0.15 to 0.40 ns after the release and gives its first correct output 0.21 to 0.55 ns after it, well inside 2 ns, at 16 corners. VV reaches 90% of VDD within 19 to 42 ps, so the wake time is the first grid time that reads right plus one sense delay. At ff, 1.32 V, 125 C no grid time reads right, for the reason that removes the delay there: the other output stands above 10% of VDD as the expected one crosses VDD/2. lp_sa_conv gives no figure at four corners at 125 C (ff, fs and sf at 1.32 V, ff at 1.08 V). With the starting sizes some of its early grid times read right there but no later one, because at the later times its other output stands above 10% of VDD as the expected one crosses VDD/2. Its SM and SMB float up behind the latch NMOS after the release, and we take that to be why the later reads lift the other output more. No run has separated that cause.

### VV against a hand estimate

The header charges VV from 0 V. By hand, t90 = ln(10) R C, with C the capacitance of VV in the extracted netlist and R the header's switching resistance, 3/4 VDD over its saturation current. At tt the netlist gives 4.31 fF of wiring on VV and 1.00 um2 and 11.4 um of p+ junction, 1.23 fF at zero bias from the kit's cjorbot and cjorsti, 5.54 fF in all. A DC run of the header (2.4 um / 0.13 um, eight fingers, Vgs = Vds = -1.2 V) gives 515 uA, so R = 1.75 kOhm and t90 = 22.3 ps, against 25.8 ps from the wake bench, a ratio of 1.16 (`make -C doc/runs/wake_vv`, 2026-12-22). The header's triode on-resistance (0.83 kOhm from the square-law fit at 0.13 um) would give half of that, because the header spends most of the swing in saturation. tests/test_wake_vv_hand.py holds the script's reading of the netlist and the kit's parameters, and its factor-of-2 limit on either side.

### Checks of the bench

| check | what it shows | where |
|---|---|---|
| stand-in cells | A cell that reads right from a ready time on gives the first grid time at or after it, at two ready times. A cell whose output always resolves one way fails, and so does one that reads wrong at the last grid time. One that reads wrong at one grid time and right before and after it gives the time after the wrong one. A read whose other output swings past VDD/2 first does not count, the wake-up glitch is never taken as a read, and a missing cell fails. | tests/test_wake_bench.py |
| hand estimate of VV | 22.3 ps by hand against 25.8 ps, as above | `make -C doc/runs/wake_vv` |

## Run time

One run of each bench on both extracted netlists, on one core, is in doc/runtime.md.
