# lp_sa_deq

lp_sa_deq is a latch sense amplifier with double equalisation (DEQ), after the SRAM macro paper "An Ultra-High Speed 1.7ns Access 1Mb CMOS SRAM macro", section "A New Sense Amplifier". While SAE is low the pass PMOS connect the latch nodes SO and SOB to the bitlines, and the DEQ PMOS tie each latch NMOS drain to its own source, so mn1 and mn3 sit at Vds = 0 and their threshold mismatch has little effect. When SAE rises, the pass gates isolate the latch, the footers pull SM and SMB down, and the latch resolves the split that it holds. The output inverters buffer SO and SOB onto QB and Q.

SM and SMB are separate nodes with one footer each. A common tail would let the DEQ PMOS short SO to SOB through it and erase the input. Nothing sits between SAE and the gates it drives, so SAE must be low whenever PD is high. Power-down turns off the header mph, which cuts the latch PMOS from VDD.

## Ports

| port | direction | function |
|---|---|---|
| BL, BLB | inout | bitline pair, precharged high |
| SAE | input | sense enable, active high |
| PD | input | power-down, active high |
| Q, QB | output | read data and its complement |
| VDD, VSS | supply | 1.2 V nominal and ground |

## Devices

Device names follow Table 1 of the reference. Sizes are the starting values of ledger_pair/sizing.py, and doc/sizing.md gives the hand calculation behind each. W is the total over all fingers.

| device | type | from, to | gate | W / L (um) | fingers |
|---|---|---|---|---|---|
| mp1, mp3 | pass PMOS | BL to SO, BLB to SOB | SAE | 1.0 / 0.13 | 2 |
| mp0, mp2 | latch PMOS | VV to SO, VV to SOB | SOB, SO | 1.2 / 0.26 | 4 |
| mn1, mn3 | latch NMOS | SO to SM, SOB to SMB | SOB, SO | 2.0 / 0.26 | 4 |
| mn4, mn5 | footers | SM, SMB to VSS | SAE | 2.0 / 0.20 | 4 |
| mp4a, mp4b | DEQ PMOS | SO to SM, SOB to SMB | SAE | 0.5 / 0.13 | 1 |
| mph | header | VDD to VV | PD | 2.0 / 0.13 | 2 |
| mpq, mnq | inverter | SOB to Q | SOB | 1.0 / 0.13, 0.5 / 0.13 | 2, 1 |
| mpqb, mnqb | inverter | SO to QB | SO | 1.0 / 0.13, 0.5 / 0.13 | 2, 1 |

The three matched pairs (mp0 and mp2, mn1 and mn3, mn4 and mn5) are drawn as cross-quads. Each device is split into two S-D-S units of two fingers, and every unit has a dummy at each diffusion end with its gate on the rail (VSS for NMOS, VDD for PMOS) and both terminals on the device's source net. The dummies are instances in the schematic too, so that LVS compares them. Every device is an sg13_lv_nmos or sg13_lv_pmos, and no instance carries m=.

## Conventional latch

lp_sa_conv is lp_sa_deq without mp4a and mp4b. It comes from the same generator, sizing record and floorplan, so that the two cells differ in those two devices alone, and it is the reference for the offset gain of the DEQ. Without the DEQ PMOS, SM and SMB float while SAE is low and charge through mn1 and mn3 towards a threshold below SO and SOB. The offset bench starts from that settled state (about 1.04 V at tt). In the layout the two DEQ columns and the SM and SMB tracks of the PMOS channels drop out, and the rest is drawn as in lp_sa_deq. Both cells run through DRC, LVS, extraction and the guard-ring check.

SO, SOB, SM and SMB carry labels in the layout of both cells, on their Metal3 jumper or their only Metal2 track, so that a bench can probe them in a run under a layout fault, where signoff keeps only the labelled names.

## First floorplan

The first layout places two PMOS rows in one NWell over two NMOS rows, all inside a contacted p+ ring strapped in Metal1, with an n+ tap in the NWell. The cross-quads of the latch PMOS, latch NMOS and footers each span two rows (A B over B A). Every contact and gate column has its own Metal1 stub into a routing channel beside its row, where each net has one Metal2 track, and Metal3 jumpers to the right join the tracks of a net.

Results of `make signoff` on this tree (signoff 1.6c, run on 2026-12-22):

| check | result |
|---|---|
| DRC, kit's KLayout deck | no violation |
| LVS | 39 devices (after parallel fingers are merged) and 8 ports match |
| area | 681.0 um2 against 30 um2 |
| extracted wiring, all nets | 146.0 fF |
| SO against SOB (wiring, junctions) | 0.34% apart |
| SM against SMB (wiring, junctions) | 32.0% apart in NMOS junction perimeter, 31.6% in area |
| guard-ring check | 62 gates inside the ring |

The floorplan is far too large and its routing channels load SO with about 52 fF of wiring. It is recorded as the first of the three area attempts, and the mirrored strip floorplan of the next step replaces it.

## Checks of the match figures

The match rows read the extracted netlist with our own parser (ledger_pair/cap_match.py), so two of its readings were compared with figures from elsewhere on the same build. The NMOS junction of SO is two drain columns of mn1, one in each S-D-S unit, each 0.5 um wide and 0.70 um long between gates (0.96 um of gate pitch less 0.26 um of length). That is 0.70 um2 from the drawn geometry, and the check reads 0.70 um2. Half the sum of the wiring that the parser gives each net (every capacitor counts on two nets) is 146.0 fF, equal to the figure lp_sa_deq.wiring_fF that signoff prints for the same netlist.

## Junction area on shorted dummies

The SM and SMB mismatch above does not come from the drawn diffusion. The NMOS diffusion of SM drawn in the layout is about 3.2 um2 (eight latch columns of the cross-quad and two footer columns), the same as that of SMB. The extracted netlist of that run instead gives one end dummy of SM a source area of 7.46 um2 and 75.6 um of perimeter, and one of SMB 4.37 um2 and 46.2 um. Those are the Metal1 area and perimeter of each net, which the node records of Magic's .ext file list under the Metal1 resistance class with the same figures. The kit's extraction style has no resistance class for ndiff and pdiff. A small Magic probe showed the same (`make -C doc/runs/shorted_dummy`, two NMOS on net D, one with its source and drain both on D, and 2 um and then 20 um of Metal1 added to D). The device whose terminals share a net took the Metal1 area of the net into its `as` and `ps`, growing from 2.46 to 6.06 um2, while the devices with distinct terminals kept their drawn areas. The simulated netlist therefore carries a junction on SM and SMB that follows their Metal1, and the longer Metal1 of SM becomes extra junction capacitance.

We keep shorted dummies off signal nets in later layouts. A dummy whose terminals sit on a rail takes the artefact onto VSS or VDD, where it is harmless.
