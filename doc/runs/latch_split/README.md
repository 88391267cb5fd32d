# Latch split behind a falling bitline

While SAE is low, SO follows BL only through the pass PMOS mp1, and SM follows SO through the DEQ PMOS mp4a. When the cell pulls BL down, SO therefore trails it, and the split that the latch holds when SAE fires is smaller than the bitline split. The second review of the plan raised this as case 13 of the design review table. It modelled the pass gate as one RC stage of 30 ps and expected the latch to hold about 55 mV of a 90 mV bitline split under the weakest cell, and about 63 mV of 150 mV under the strongest. These runs measure the split on lp_sa_deq alone, before the timer and the column exist.

## Bench

One transient holds two copies of the amplifier with no mismatch, PD low and 10 fF on Q and on QB. BLB of both sits at VDD. In the ramped copy an ideal source on the BL pin falls from VDD at the cell's slope, and SAE rises with a 20 ps edge whose 50% point comes when V(BLB) - V(BL) reaches the split of the case. The bitline keeps falling after that, as it would under a cell. In the settled copy BL falls at the same slope to the split and is held there for 2 ns before SAE fires. The settled copy gives the split that the latch would hold with no lag, measured the same way.

The pass gate is taken as off when mp1's gate-source voltage drops to its threshold. We read both from the model at mp1's own bias through a copy of the device whose terminals follow SAE, BL and SO from ideal sources, so that it loads nothing. The copy is needed because the SAE edge couples SO above VDD, which moves the turn-off well above the SAE level that the rest bias would suggest.

| case | cell | bitline slope | split at SAE |
|---|---|---|---|
| weak | weakest cell, 39 uA into 30 fF | 1.3 mV/ps | 90 mV |
| strong | strongest cell | 4.1 mV/ps | 150 mV |

The corners are tt (1.2 V, 25 C) and ss at 1.08 V and 125 C. The extracted view is the layout as drawn today, the first floorplan, whose wiring puts about 52 fF on SO (the lp_sa_deq document, section First floorplan). The schematic view has no wiring.

## Running

    make -C doc/runs/latch_split

The run name is case.corner.view, for example weak.ss_125.extracted, and each run prints one `run figure = value` line per figure. Every run gets its own folder under /tmp/latch_split with the kit's .spiceinit, PDK=ihp-sg13g2 and one thread. Before the runs, the repository's Makefile brings the layout and the schematic netlist up to date, and `signoff extract signoff/readpath.toml lp_sa_deq` runs again when the layout is newer than the extracted netlist. The eight runs take about 41 s one after the other. A run fails when the netlist lacks the port line `.subckt lp_sa_deq BL BLB SAE PD Q QB VDD VSS`, when SO or SOB start more than 10 mV away from VDD, when mp1 does not turn off within the SAE edge, or when any of the ten figures is missing. `make -C doc/runs/latch_split selftest` feeds the weak.tt.schematic run a netlist with its ports reordered, one without SOB, one with a 200 kOhm leak from SO to VSS (SO just over 10 mV low) and a missing one, and each must fail. The same leak at 300 kOhm must pass.

| figure | meaning |
|---|---|
| lag_ps | bitline split less latch split, over the slope, where the SAE edge starts |
| source_start_mv | V(SMB) - V(SM) where the SAE edge starts |
| bitline_sae_mv | V(BLB) - V(BL) at the SAE 50% point, always the split of the case |
| latch_sae_mv | V(SOB) - V(SO) at the SAE 50% point |
| latch_off_mv | V(SOB) - V(SO) when mp1 turns off |
| sae_off_v | SAE when mp1 turns off |
| settled_sae_mv, settled_off_mv | the same two latch splits in the settled copy |
| ratio_sae, ratio_off | ramped latch split over settled latch split, at each point |

## Results

bitline_sae_mv reads 90.0 mV in every weak run and 150.0 mV in every strong run.

| run | lag_ps | source_start_mv | latch_sae_mv | latch_off_mv | sae_off_v | settled_sae_mv | settled_off_mv | ratio_sae | ratio_off |
|---|---|---|---|---|---|---|---|---|---|
| weak.tt.schematic | 27.6 | 19.7 | 45.0 | 44.7 | 0.86 | 87.1 | 86.7 | 0.52 | 0.52 |
| weak.ss_125.schematic | 33.0 | 11.5 | 37.5 | 37.6 | 0.73 | 88.1 | 88.2 | 0.43 | 0.43 |
| strong.tt.schematic | 17.4 | 7.9 | 48.1 | 47.8 | 0.85 | 145.5 | 145.1 | 0.33 | 0.33 |
| strong.ss_125.schematic | 19.5 | 3.2 | 37.4 | 37.5 | 0.73 | 147.4 | 147.5 | 0.25 | 0.25 |
| weak.tt.extracted | 50.2 | -0.9 | 14.8 | 15.4 | 0.85 | 90.5 | 90.8 | 0.16 | 0.17 |
| weak.ss_125.extracted | 52.7 | -1.0 | 10.8 | 11.1 | 0.72 | 89.0 | 89.1 | 0.12 | 0.12 |
| strong.tt.extracted | 24.5 | -1.4 | 13.0 | 13.8 | 0.85 | 150.0 | 150.1 | 0.087 | 0.092 |
| strong.ss_125.extracted | 25.1 | -1.1 | 9.3 | 9.7 | 0.72 | 146.7 | 146.7 | 0.063 | 0.066 |

Before SAE moves, the schematic behaves as one RC stage. A ramp that starts at rest lags by tau (1 - exp(-t / tau)) after a time t, and with the hand figures tau = 29 ps at tt and 43 ps at ss (tau_lag of nodes.tt and nodes.ss_125 in the square-law runs) this gives 25, 32, 17 and 20 ps for the four schematic runs, against 27.6, 33.0, 17.4 and 19.5 ps measured. In weak.tt.schematic, for example, the edge starts at 77 mV on the bitlines and 41 mV on the latch. During the first half of the edge the bitline gains another 13 mV but the latch only 4 mV, as mp1 closes, so the latch ends at half the bitline split. The strong case loses more, since its ramp lasts only 37 ps and the latch has barely started to follow. SM trails SO as well, and at the start of the edge the source split is less than half the latch split in the schematic.

The extracted layout is far worse. Fitting the same expression to lag_ps of the extracted runs gives an effective time constant of about 170 ps at tt and 240 ps at ss, six times the schematic's, and the latch holds 9 to 15 mV. Its SM split is slightly negative, because SO couples 7.0 fF into SMB but only 0.6 fF into its own SM. These figures describe the first floorplan, which the strip floorplan replaces.

## Bearing on the review's case

The split row asks 90 mV of the bitlines. With an offset limit of 15 mV sigma that is six sigma, but only if the latch holds the whole split. At ss, 1.08 V and 125 C with the weakest cell it holds 37.5 mV on the schematic (weak.ss_125.schematic), 2.5 sigma, and 10.8 mV on the layout as drawn (weak.ss_125.extracted). The strongest cell with 150 mV on the bitlines leaves 37.4 mV and 9.3 mV. The review's 55 and 63 mV were therefore optimistic even at tt, where the schematic has nearly its 30 ps and holds 45.0 and 48.1 mV. Its RC model gives both figures when the ramp runs on up to the SAE 50% point, and so leaves out the pass gate closing during the edge. At ss the time constant is 43 ps, not 30. With the starting sizes neither case comes near the latch-split floor of 72 mV that case 13 names, even with 150 mV on the bitlines, and the layout as drawn loses most of the split. The split bench must therefore read V(SO) - V(SOB) at SAE, as the review asked, rather than infer it from the bitlines.
