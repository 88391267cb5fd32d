# Sizing of lp_sa_deq

The sizes of both amplifiers come from one record per variant, ledger_pair/data/lp_sa_deq.toml and lp_sa_conv.toml, which `python3 -m ledger_pair.sizing choose` writes. The module searches a grid of 4032 records, predicts every budget of the plan for each from the square law of the SRAM macro paper "An Ultra-High Speed 1.7ns Access 1Mb CMOS SRAM macro" (section "A New Sense Amplifier", equations (1) and (2)), the kit's mismatch library and the floorplan that the layout generator would draw, and keeps the best. cells.py and the layout generator build both views from the record, so the floorplan follows whatever the module chooses. lp_sa_conv takes the same sizes without the DEQ PMOS.

No record of the grid meets every budget. The chosen one meets offset, systematic offset and delay, and misses energy, the latch-split lag and area. The module says so when it writes the record (`choose` ends with an error that names each missed budget and by how much), and `python3 -m ledger_pair.sizing check` gives the same verdict on the committed record.

## The chosen record

| group | devices | W (um) | L (um) | fingers | starting sizes |
|---|---|---|---|---|---|
| latch NMOS | mn1, mn3 | 2.0 | 0.26 | 4 | same |
| latch PMOS | mp0, mp2 | 1.2 | 0.13 | 4 | 1.2 / 0.26 |
| footers | mn4, mn5 | 2.0 | 0.13 | 4 | 2.0 / 0.20 |
| header | mph | 2.4 | 0.13 | 8 | same |
| pass PMOS | mp1, mp3 | 0.6 | 0.13 | 1 | 1.0 / 0.13, 2 fingers |
| DEQ PMOS | mp4a, mp4b | 0.3 | 0.13 | 1 | 0.5 / 0.13 |
| inverter NMOS | mnq, mnqb | 0.3 | 0.13 | 1 | 0.5 / 0.13 |
| inverter PMOS | mpq, mpqb | 1.5 | 0.13 | 2 | 1.0 / 0.13 |

| budget | limit | predicted | corner | state |
|---|---|---|---|---|
| offset sigma | 10.5 mV | 10.06 mV | ss_1v08_m55 | met, 0.44 mV margin |
| systematic offset | 2 mV | 1.60 mV | tt | met, 0.40 mV margin |
| delay | 170 ps | 169.7 ps | ss_1v08_m55 | met, 0.26 ps margin |
| energy | 45 fJ | 56.6 fJ | tt | missed by 11.6 fJ |
| R(mp1)(C(SO) + C(SM)) | 25 ps | 96.7 ps | ss_1v08_125 | missed by 71.7 ps |
| area | 30 um2 | 110.6 um2 | floorplan | missed, see the lp_sa_deq document, section Area attempts |

The record holds these figures and every intermediate one (node capacitances, delay parts, offset terms, wiring) in its [figures] table.

## Inputs

| input | where it comes from |
|---|---|
| Vth, beta, Id at VDD, on-resistance, gate and drain capacitance per um | ledger_pair/data/square_law.toml, written by `python3 -m ledger_pair.square_law fit` from ngspice DC and AC runs of the kit's models at tt, ss_1v08_125, ss_1v08_m55 and ff_1v32_125, for finger widths of 0.30 to 1.0 um, 1, 2 and 4 fingers and lengths of 0.13 to 0.40 um |
| mismatch constants | read at run time from the kit's sg13g2_moslv_mismatch.lib by ledger_pair/mismatch.py, which also checks that sg13g2_moslv_mod_mismatch.lib still applies them as agauss(0, value / sqrt(m l w 1e12)) |
| wiring of SO, SOB, SM, SMB | ledger_pair/wiring.py on the painted floorplan of the record, with the kit's nominal extraction values from Magic's ihp-sg13g2-extract.tech |
| area | bounding box of the painted floorplan |
| DEQ share of the latch NMOS offset | 0.86, measured by tests/test_skewed_latch.py |
| footer, DEQ and pass referral | 0.174, 0.0118 and 0.0049 V, measured with a threshold step of each device on the schematic (`make -C doc/runs/referral`), in place of the 0.2, 0.08 and 0.02 V that the first hand calculation read from Table 1 of the reference |

Vth and beta follow from equation (2) of the reference, a straight line of sqrt(Id) through Vgs = VDD/2 and VDD at Vds = VDD:

    Vth  = Va - sqrt(Ia) (Vb - Va) / (sqrt(Ib) - sqrt(Ia))
    beta = 2 ((sqrt(Ib) - sqrt(Ia)) / (Vb - Va))^2

The fit is taken at each device's own finger width, because the DC figures of this kit depend on it (a 0.3 um finger has a 10 mV higher Vth than a 1 um one at L = 0.13 um), and its drain capacitance at the finger count, because the kit's drain-area formula shares the drain between fingers (0.62 against 0.86 fF/um at 0.3 um fingers for 2 and 1 fingers). At tt and L = 0.13 um the NMOS has Vth = 0.42 V and beta = 1.28 mA/V2 per um at 0.3 um fingers, and the PMOS 0.40 V and 0.67 mA/V2 per um.

## Mismatch model

The kit applies its mismatch constants to every instance through the sg13_lv_nmos and sg13_lv_pmos subcircuits of its mismatch model library. Each value is one sigma.

| parameter | sg13_lv_nmos | sg13_lv_pmos | applied as |
|---|---|---|---|
| sg13g2_lv_*_delvto_mm | 0.0039 | 0.0022 | delvto = agauss(0, value / sqrt(m l w 1e12)), so sigma(Vth) = 3.9 or 2.2 mV um / sqrt(WL) |
| sg13g2_lv_*_factuo_mm | 0.005 | 0.0033 | factuo = agauss(1, value / sqrt(m l w 1e12)), a mobility factor of 0.5% or 0.33% um / sqrt(WL) |
| sg13g2_lv_*_dw_mm | 4e-9 | 4e-9 | w = agauss(w, value), 4 nm on the total width |
| sg13g2_lv_*_dl_mm | 2e-9 | 2e-9 | l = agauss(l, value), 2 nm on the length |

The module reads these values from the kit at run time; the table is for reading, and tests/test_mismatch.py holds it to the kit. The w of the subcircuit is the total width over all fingers, so the area terms use W L of the whole device, and a pair has sqrt(2) times the sigma of one device.

## Offset

At the latch's metastable point the footer is in triode and both latch devices are saturated (equations (1) and (2)):

    I = beta_f ((VDD - Vth_f) V(SM) - V(SM)^2 / 2) = beta_n / 2 (Vm - V(SM) - Vth_n)^2 = beta_p / 2 (VDD - Vm - Vth_p)^2

For the chosen record this gives Vm = 0.51 V at tt, 0.46 V at ss_1v08_125 and 0.48 V at ss_1v08_m55. Each pair is then referred to the input and summed in quadrature.

| pair | per device | referral | at tt | at ss_1v08_m55 |
|---|---|---|---|---|
| latch NMOS, 2.0 / 0.26 um | sigma(Vth) = 3.9 mV um / sqrt(WL), current factor and width terms times Vov / 2, the 2 nm length step through dVth/dL and dbeta/dL of the fit | sqrt(2) times 0.86 | 6.65 mV | 6.62 mV |
| latch PMOS, 1.2 / 0.13 um | as above with 2.2 mV um | gm_p / (gm_n + gm_p) | 3.63 mV | 3.16 mV |
| footers, 2.0 / 0.13 um | 2 sigma(Vth) / (VDD - Vth_f) with the current factor | 0.174 V | 5.39 mV | 6.86 mV |
| DEQ PMOS, 0.3 / 0.13 um | on-resistance: sigma(Vth) / (VDD - Vth_p), factor, width and length | 0.0118 V | 0.50 mV | 0.54 mV |
| pass PMOS, 0.6 / 0.13 um | as for the DEQ | 0.0049 V | 0.16 mV | 0.17 mV |
| sum | | | 9.32 mV | 10.06 mV |

The measured referrals take the DEQ and pass terms almost out of the sum, and the module spends that room on a shorter footer, which is faster and leaks less but has a larger term. The shorter latch PMOS raise their term from 1.9 to 3.6 mV against the starting sizes. The latch NMOS keep their size, because any smaller one takes the sum over 10.5 mV in this model. At the metastable point the square law gives the latch PMOS a weight of 0.42, and a 20 mV step on mp0 moves the trip point by 4.6 mV on the schematic, a weight of 0.23, so this term is pessimistic too. That step was a scratch run on the first record with the method of doc/runs/referral, which does not keep it.

The systematic offset comes from the difference in capacitance between each node and its mirror. SO must fall by a PMOS threshold before the latch PMOS regenerate, and SM by an NMOS threshold before mn1 conducts, so a difference dC moves the trip point by about

    dV(SO) = Vth_p dC / C(SO)                       = 27.2 mV per fF at tt
    dV(SM) = Vth_n dC / C(SM) gm_n / (gm_n + gm_p)  = 28.6 mV per fF at tt

The floorplan predicts 6.594 against 6.564 fF on SO and SOB and 3.384 against 3.412 fF on SM and SMB, which gives 1.60 mV when both differences add.

## Delay

The delay at each corner is the sum of four parts:

| part | equation | tt | ss_1v08_125 | ss_1v08_m55 |
|---|---|---|---|---|
| source | half the SAE edge plus C(SM) (VDD / 2) / Id_f(VDD) | 14.6 ps | 17.8 ps | 17.4 ps |
| regeneration | tau ln((VDD / 2) / 100 mV), tau = C(SO) / (gm_n + gm_p) at the metastable point | 46.5 ps | 75.7 ps | 111.8 ps |
| crossing | C(SO) (VDD / 2 - V_inv) / Id_n(VDD), with V_inv the inverter's threshold from equation (2) | -1.5 ps | -2.4 ps | -0.7 ps |
| inverter | 1.3 C(Q) (VDD / 2) / Id_p(VDD), with 30% for the ramp of its gate | 27.5 ps | 43.3 ps | 41.2 ps |
| total | | 87.0 ps | 134.5 ps | 169.7 ps |

C(SO) is 14.6 fF at tt (junctions of mp1, mp0, mn1 and mp4a, gates of mn3, mp2 and both inverter devices, and 6.59 fF of wiring), C(SM) 5.8 fF and C(Q) 11.2 fF. The 0.3 over 1.5 um inverter puts its threshold at 0.67 V at tt, above VDD/2, so the output starts to rise before the losing node reaches VDD/2 (the negative crossing), and its 1.5 um PMOS drives the 10 fF load in 27 ps. The latch PMOS at 0.13 um have less gate area on SO than those at 0.26 um, which shortens tau.

The module has no term for the sag of the winning node. At ff_1v32_125 the winner of this record sags to 0.73 V on the extracted netlist, the other output stands at 0.149 V as the expected one crosses VDD/2, and the sense bench counts no delay there (doc/sense.md). The section Probes below has a record that avoids this.

## Energy

Energy at tt is the swing of every node that a sense moves, with 5% for the current through both devices of a switching stage:

    E = 1.05 (C(SO) + 2 C(SM) + C(Q)) VDD^2 = 1.05 (14.6 + 2 x 5.8 + 11.2) fF x 1.44 V^2 = 56.6 fJ

SM counts twice because under the DEQ both SM and SMB fall to VSS and are pulled back to SO and SOB after every sense. The 10 fF load alone is 14.4 fJ and the wiring 1.44 (6.59 + 2 x 3.38) = 19.2 fJ, so 34 fJ of the 45 fJ budget is spent before any device. Of the 21 records of the grid that meet the delay and offset budgets, none predicts less than 55.9 fJ (a 0.4 um pass PMOS, at 139 ps of lag). The smallest predicted energy in the grid, 49.1 fJ, belongs to a record with 1.2 um latch NMOS at 0.18 um, whose delay is 275 ps and whose offset misses its budget.

## Latch-split lag

    R(mp1) (C(SO) + C(SM)) = 4.74 kOhm x 20.4 fF = 96.7 ps at ss_1v08_125

The narrow pass PMOS saves energy and SAE load and costs lag. The module records this trade in the record's [[trade]] entries, and `python3 -m ledger_pair.sizing trade` prints it: the chosen record with only the pass PMOS changed.

| pass PMOS | lag at ss_1v08_125 | energy at tt | delay at ss_1v08_m55 | SAE gate load at tt |
|---|---|---|---|---|
| 0.6 um, 1 finger (chosen) | 96.7 ps | 56.6 fJ | 169.7 ps | 9.8 fF |
| 1.0 um, 1 finger | 60.8 ps | 57.5 fJ | 172.6 ps | 11.1 fF |
| 1.2 um, 2 fingers | 49.9 ps | 57.5 fJ | 174.7 ps | 11.5 fF |
| 1.6 um, 2 fingers | 38.8 ps | 58.3 fJ | 177.6 ps | 12.8 fF |
| 2.0 um, 2 fingers | 31.8 ps | 58.9 fJ | 179.7 ps | 14.0 fF |

A wider pass PMOS adds its drain to SO, so the delay budget goes first, and no width of the grid brings the lag to 25 ps.

doc/runs/latch_split drives BL down at the weakest cell's slope of 1.3 mV/ps and fires SAE when the bitline split reaches 90 mV (`make -C doc/runs/latch_split`, 2026-12-23, this record):

| corner | view | latch split at SAE | share of the bitline split |
|---|---|---|---|
| tt | schematic | 38.1 mV | 0.42 |
| tt | extracted | 29.4 mV | 0.33 |
| ss_1v08_125 | schematic | 30.2 mV | 0.34 |
| ss_1v08_125 | extracted | 22.6 mV | 0.25 |

With the starting sizes the extracted share at ss_1v08_125 was about a third. The 72 mV latch-split floor would need a bitline split of about 290 mV at that share, above the 250 mV ceiling of the split row, so review:latch_split stays open.

## Second simulations

Each predicted figure was compared once with ngspice at tt on the schematic, with the predicted wiring added as capacitors (`make -C doc/runs/sizing_second -j3`, 2026-12-23; its README has the runs and tests/test_sizing_second.py the checks of its script). They were made against the record before the edge pins (commit f2bc47a), which has the same sizes and predicted 6.54 fF of wiring on SO and 3.39 fF on SM, so the predictions below are that record's:

| figure | predicted | simulated | ratio |
|---|---|---|---|
| delay at tt | 86.9 ps | 115.3 ps | 1.33 |
| energy at tt | 56.5 fJ | 66.6 fJ | 1.18 |
| offset sigma at tt, 40 seeds | 9.32 mV | 7.40 mV | 0.79 |
| offset per fF on SO | 27.3 mV | 20.5 mV | 0.75 |
| offset per fF on SM | 28.6 mV | 18.6 mV | 0.65 |
| R(mp1)(C(SO) + C(SM)) at tt | 64.8 ps | 65.5 ps | 1.01 |

All lie within a factor of 2. The delay is a third short, because the output stage is slower than the step-input estimate while its gate falls with the losing node. The offset comes out a quarter high, so the offset budget is the conservative side of the module and keeps the latch NMOS larger than the bench needs. With the Table 1 referrals and the 0.20 um footers of the first record the same comparison gave 9.51 against 6.22 mV.

The runs have not been repeated on the present record. For the same figures it predicts 87.0 ps, 56.6 fJ, 9.32 mV, 27.2 and 28.6 mV per fF and 65.0 ps (the tt lag, which compare.py computes from the record), each within 0.4% of the predictions above.

## Wiring prediction

ledger_pair/wiring.py follows each labelled net through the painted Metal1 to Metal4, vias and poly (poly over diffusion is the gate and is left out), and adds the capacitance to substrate of each layer's area and outline, the overlap with every other shape above or below, and the sidewall capacitance to the nearest facing shape on each side, with the kit's nominal values. tests/test_wiring.py checks a lone wire and a wire with one neighbour against the hand sums.

| net | predicted | extracted (sign-off run of this tree) | ratio |
|---|---|---|---|
| SO | 6.59 fF | 6.14 fF | 0.93 |
| SOB | 6.56 fF | 6.15 fF | 0.94 |
| SM | 3.38 fF | 3.05 fF | 0.90 |
| SMB | 3.41 fF | 3.06 fF | 0.90 |

With the starting sizes the same prediction gave 6.70 and 3.34 fF against 6.33 and 3.04 fF extracted. Both SO rows (3 fF) and both SM rows (1.5 fF) stay missed.

## Extracted results of the chosen record

From the whole sign-off run of this tree (`signoff run signoff/readpath.toml`, signoff 1.6c, 2026-12-23):

| row | starting sizes | chosen record |
|---|---|---|
| delay at ss_1v08_m55 / ss_1v08_125 | 218.7 / 224.3 ps | 191.7 / 179.2 ps |
| delay at ff_1v32_125 | none (other output 0.148 V) | none (other output 0.149 V) |
| energy at tt | 58.9 fJ | 55.6 fJ |
| SAE energy at tt | 16.8 fJ | 12.8 fJ |
| offset sigma, 40 seeds | 6.4 to 7.2 mV | 6.38 to 7.32 mV |
| systematic offset | 0.58 to 0.82 mV | 0.60 to 0.75 mV |
| power-down leakage, ff 125 C (stretch) | 118.1 and 103.8 nA | 74.2 and 63.7 nA |
| area | 116.48 um2 | 111.94 um2 |

The delay row now holds at both ss, 1.08 V corners and fails only for want of a figure at ff_1v32_125. Energy stays 11% over its row. The 0.13 um footers leak a third as much as the 0.20 um ones (the leakage document, section What each cut costs), which takes the stretch leakage row from 118 to 74 nA.

A first record, chosen with the Table 1 referrals, had 0.20 um footers and was signed off once during this issue (commit 150f5e3): delay 190.5 and 185.0 ps at ss, 1.08 V, none at ff_1v32_125, 56.3 fJ, offset sigma 7.9 to 8.5 mV, leakage 131.5 nA. The measured referrals moved the module to the present record, which is better on each of these figures but the delay at ss_1v08_m55 (191.7 against 190.5 ps).

## Probes

Three records outside the module's choice were drawn, extracted and signed off in scratch copies (signoff 1.6c, 2026-12-23). All take the latch NMOS to 0.16 um, after a schematic exploration in which a shorter latch NMOS kept the winning node higher. In this kit a shorter NMOS has a higher threshold (0.42 V at 0.13 um against 0.28 V at 0.26 um at tt), so mn1 lets go of the winning node sooner. The first two started from the first record (0.20 um footers), the third from the chosen one.

| record | delay ss_1v08_m55 / ss_1v08_125 | other output at ff_1v32_125 | energy at tt | run |
|---|---|---|---|---|
| chosen | 191.7 / 179.2 ps | 0.149 V, no delay | 55.6 fJ | whole sign-off |
| first record, latch NMOS 0.16 um, pass 2.0 um in 2 fingers | 188.6 / 177.5 ps | 0.082 V, 75.9 ps | 54.7 fJ | whole sign-off |
| first record, latch NMOS 0.16 um | 197.5 / 174.7 ps | 0.090 V, 71.5 ps | 52.1 fJ | sense bench at 4 corners |
| chosen record, latch NMOS 0.16 um | 198.2 / 167.8 ps | 0.094 V, 67.2 ps | 51.2 fJ | whole sign-off |

The last one is the best record found. It meets the delay row at all 17 corners (65.2 to 198.2 ps) and the wake row at all 17 (0.21 to 0.48 ns), and it passes every row that the chosen record passes. Its figures:

- offset sigma 8.48 to 10.24 mV, against 12 mV for the own row;
- systematic offset 0.29 to 0.46 mV;
- 51.2 fJ at tt, still over the 50 fJ row;
- SAE energy 12.5 fJ, leakage 74.2 nA and area 108.7 um2;
- symmetry test at most 0.67 of its bound.

Its delay at ss_1v08_m55 leaves 1.8 ps to the row. The first probe also met delay and wake at every corner, but it failed the own row cap_match_so_conv at 1.004 of its bound, because lp_sa_conv's SO coupled 1.274 fF to VSS against 1.294 fF on SOB.

The module picks none of them, for two reasons.

- **Offset.** It predicts 11.38 mV of offset sigma for the last probe at ss_1v08_m55, over its 10.5 mV budget. The bench shows 10.24 mV at the worst corner.
- **Delay and energy.** It predicts 206.6 ps and 56.1 fJ for that probe, where the bench shows 198.2 ps and 51.2 fJ. The sag of the winning node is missing from both equations, and it costs the chosen record energy as well as the count at ff_1v32_125: the winner is restored after every sense.

A square-law estimate of the sag was tried during this issue. It lets the winning node fall with the common mode until the losing node reaches the NMOS threshold. It gave the chosen record and the first probe the same sag within 6 mV at ff_1v32_125, where the bench shows 55 mV between them, so it was not added as a budget. Whether to hold the 10.5 mV budget or to take the last probe is a decision for the design review. The probes are where the next sizing step starts.

## Search

The grid varies the latch NMOS (1.2, 1.6 and 2.0 um at 0.15 to 0.26 um), the footer length (0.13, 0.15, 0.20 um), the latch PMOS length (0.13, 0.18, 0.26 um), the pass PMOS (0.4 to 2.0 um in one or two fingers), the DEQ PMOS (0.3 and 0.5 um) and four output inverters. Footer width follows the latch NMOS and header width the latch PMOS, because each shares its diffusion strip. A first pass takes the wiring and area of the strip rows from one floorplan for each strip geometry, and the 30 best records are then drawn whole. The score counts missed budgets first, then the sum of the misses as fractions of their limits, then energy. Area is left out of the score because no record of this floorplan reaches it. The whole search takes about 80 s.

## Floorplan limits

The layout generator (ledger_pair/sa_layout.py) takes every strip column, row height, row-end position and the ring from the record and the rule module. It refuses, naming the device and the rule, a record that it cannot draw:

| device | what the strip floorplan draws |
|---|---|
| latch NMOS and PMOS | 4 fingers, two around the drain in each of two strips |
| footers | 4 fingers, one on each side of the latch in each strip, at the latch NMOS finger width |
| header | 8 fingers, one on each side of the latch in each PMOS strip, at the latch PMOS finger width |
| pass PMOS | 1 or 2 fingers |
| DEQ PMOS | 1 finger, in the pass PMOS diffusion when the finger widths are equal, else in its own |
| output inverter | 1 or 2 fingers each, the PMOS at least as many as the NMOS, one length |
| every device | a finger width that holds a contact (0.30 um), a length of at least 0.13 um, both on the 5 nm grid |

tests/test_floorplan_records.py draws five records with different finger counts, lengths and finger widths and holds each to our own spacing, width, area and contact-to-gate checks and to the mirror test. All five passed the kit's DRC deck and LVS in scratch copies with the final generator (2026-12-23).
