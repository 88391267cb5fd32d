# Sizing predictions against the schematic

The sizing module (ledger_pair/sizing.py) predicts the offset sigma, the offset per fF on SO and SM, the delay, the energy and the lag of SO behind the bitline for a sizing record of lp_sa_deq, and writes them into the record's [figures] table and [[budget]] entries. These runs simulate each of those figures once with ngspice at tt (1.2 V, 25 C) on the schematic netlist of the record, and compare.py holds every simulated figure within a factor of 2 of its prediction. A ratio (simulated over predicted) outside 0.5 to 2, a figure missing from the record or from a log, or a log line that cannot be read fails the comparison.

The module's node capacitances include the wiring of the floorplan, which the schematic lacks. Every run except the offset sigma therefore adds the record's wiring as lumped capacitors to VSS inside the subcircuit: wiring_so_ff on SO and on SOB, and wiring_sm_ff on SM and on SMB. The offset sigma does not depend on the capacitances in the module, so it runs on the schematic as it is. wired.py writes the wired copy, and it refuses a netlist whose device sizes differ from the record, so a stale netlist cannot be simulated in place of the record.

## Runs

| run | deck | cell | compared with |
|---|---|---|---|
| sense | the sense bench, benches/sense.sp | wired | delay_ps.tt and the energy budget, against delay_ps and energy_fj |
| sigma | the offset bench in `signoff sim signoff/readpath.toml offset --corner tt --schematic --samples 40`, seeds 1 to 40 | as it is | the root sum of squares of offset_*_mv.tt, against the sample sigma of the 40 offset_mv |
| offset.base | the offset bench, no mismatch | wired | |
| offset.so | the same | wired, 0.5 fF more from SO to VSS | so_mv_per_ff, against the magnitude of the shift from offset.base over 0.5 fF |
| offset.sm | the same | wired, 0.5 fF more from SM to VSS | sm_mv_per_ff, the same way |
| lag.tt | lag.sp at tt | wired | R(mp1) (C(SO) + C(SM)) at tt, against lag_ps |
| lag.ss_1v08_125 | lag.sp at ss, 1.08 V, 125 C | wired | the lag budget, for information |

The sense and offset decks are composed as signoff composes them: the bench's title line, the corner (tt.inc, mos_tt), the cells, then the rest of the bench. Both benches also instantiate lp_sa_conv, which runs from its schematic without wiring and is not compared. compare.py checks that the sample sigma of the 40 logs equals the offset_sigma row that signoff wrote in values.csv, and that every run used the devices and the wiring of the record it is compared with.

In lag.sp SAE and PD are low and BLB sits at VDD, so mp1 is on and SM follows SO through mp4a and mn1. BL steps down by 100 mV with a 1 ps edge. lag_ps is the time from the middle of the edge until V(SO) has covered 63% of the step, which is R(mp1) (C(SO) + C(SM)) when SM follows closely. The deck fails if SO does not rest at VDD before the step or SO and SM do not settle within 1 mV of BL by 2 ns after it. It prints sm_lag_ps, the same time for SM, as well. The module writes only the ss value of the lag, as its budget, so compare.py computes the tt value from the module's node_caps and the PMOS fit at tt, with R = ron over the width of the pass group.

A positive offset means that BL must sit above BLB to read one, as the document Offset bench defines it in its opening section. The magnitudes are compared and the signed shifts printed.

## Running

    make -C doc/runs/sizing_second -j3

The repository's Makefile first brings the schematic netlists up to date. Each run gets its own folder under /tmp/sizing_second (RUN=... moves it) with the kit's .spiceinit, PDK=ihp-sg13g2 and one thread, and signoff sim runs its samples one at a time, so -j3 keeps at most three ngspice processes. The seven runs take about 40 s with -j3. compare.py then prints one row per figure and, not judged, the bench's source_ps and loser_ps beside the module's delay_source.tt and delay_source.tt + delay_regeneration.tt, the lag at ss beside the lag budget, and the signed shifts.

The root Makefile rebuilds the netlists when a Python source or a sizing record changes. If wired.py reports a size that differs from the record, `make netlists` at the repository root brings them up to date.

A record that lists only its devices has no figures to compare. `make -C doc/runs/sizing_second starting` writes the module's predictions for its devices into /tmp/sizing_second/starting.toml, and `make -C doc/runs/sizing_second -j3 RECORD=/tmp/sizing_second/starting.toml` compares against that file.

## Results

From `make -C doc/runs/sizing_second -j3` on 2026-12-23, with the record that `python3 -m ledger_pair.sizing choose` wrote from 4032 records of its grid (pass 0.6/0.13 um in one finger, latch PMOS 1.2/0.13 um, latch NMOS 2.0/0.26 um, footer 2.0/0.13 um, DEQ 0.3/0.13 um, output inverters 0.3/0.13 um NMOS and 1.5/0.13 um PMOS). Its wiring is 6.54 fF on SO and 3.39 fF on SM.

| figure | predicted | simulated | ratio | run |
|---|---|---|---|---|
| delay at tt, ps | 86.9 | 115.3 | 1.33 | sense |
| energy at tt, fJ | 56.5 | 66.6 | 1.18 | sense |
| offset sigma at tt, mV | 9.32 | 7.40 | 0.79 | sigma |
| offset per fF on SO, mV/fF | 27.3 | 20.5 | 0.75 | offset.base, offset.so |
| offset per fF on SM, mV/fF | 28.6 | 18.6 | 0.65 | offset.base, offset.sm |
| R(mp1) (C(SO) + C(SM)) at tt, ps | 64.8 | 65.5 | 1.01 | lag.tt |

Every figure lies within the factor of 2. The figures that are not judged:

| figure | module | simulated | run |
|---|---|---|---|
| source fall after SAE, ps | 14.6 (delay_source.tt) | 12.5 (source_ps) | sense |
| loser fall after SAE, ps | 60.9 (source + regeneration) | 44.0 (loser_ps) | sense |
| lag at ss, 1.08 V, 125 C, ps | 96.5 (lag budget) | 98.8 | lag.ss_1v08_125 |
| offset with wiring and no mismatch, mV | | 0.000 | offset.base |
| shift per fF on SO, mV/fF | | -20.5 | offset.so |
| shift per fF on SM, mV/fF | | -18.6 | offset.sm |
| SM at 63% of the step, ps | | 113.7 at tt, 174.4 at ss | lag.tt, lag.ss_1v08_125 |

The lag is the closest figure, because the pass PMOS in deep triode behind a 100 mV step is the single RC stage that the module assumes. The module's delay is short by a quarter, and the parts show where. Up to the fall of the losing node the module gives 60.9 ps against 44.0 ps, so it is slow there. From there to Q at VDD/2 the bench takes 71 ps, against 26 ps for the crossing and the inverter in the module. The module's crossing is negative because it puts the inverter's threshold at 0.67 V, above VDD/2, and its inverter term takes a step on the gate with 30% added for the ramp. We read the difference as an output stage that is slower than this step-input estimate, since its gate falls no faster than the losing node. The offset sigma and both sensitivities come out 21 to 35% below the module, and both shifts are negative. Extra capacitance on SO or on SM lets SO stay high, so the amplifier then reads one down to a negative input.

The first record of this issue (0.20 um footers, chosen with the referrals of Table 1 of the reference) gave 87.5 against 118.7 ps, 56.6 against 67.5 fJ, 9.51 against 6.22 mV, 27.2 against 20.3 and 28.5 against 18.7 mV/fF, and 65.0 against 65.6 ps.
