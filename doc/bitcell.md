# Bitcell tile and column

lp_bitcell is a 6T cell of sg13_lv_nmos and sg13_lv_pmos, drawn under the kit's ordinary layout rules without the SRAM marker layer. Two cross-coupled inverters hold Q and QB, and two NMOS pass gates connect them to BL and BLB while WL is high. The tile has no taps of its own, so it is signed off only inside lp_column64 and lp_array16x2, whose strap rows carry them. lp_bl_precharge restores the bitline pair between accesses.

| port | direction | function |
|---|---|---|
| BL, BLB | inout | bitline pair, precharged high |
| WL | input | wordline, active high |
| VDD, VSS | supply | 1.2 V nominal and ground |

## Sizes

| device | role | type | drain, gate, source | W / L, um |
|---|---|---|---|---|
| mpgl, mpgr | pass gate | sg13_lv_nmos | BL, WL, Q and BLB, WL, QB | 0.30 / 0.13 |
| mpdl, mpdr | pull-down | sg13_lv_nmos | Q, QB, VSS and QB, Q, VSS | 0.45 / 0.13 |
| mpul, mpur | pull-up | sg13_lv_pmos | Q, QB, VDD and QB, Q, VDD | 0.15 / 0.13 |

Every device is one finger, and the NMOS bulks sit on VSS and the PMOS bulks on VDD. The sizes live in ledger_pair/data/lp_bitcell.toml. The series stack of the replica timer takes the pass gate's W and L from there, so they are kept in one place.

The hand figures below use the square law of the SRAM macro paper "An Ultra-High Speed 1.7ns Access 1Mb CMOS SRAM macro" (section "A New Sense Amplifier", equations (1) and (2)). Vth, beta and the on-resistance of each device come from the kit's models at the device's own size, with the deck and the fit of ledger_pair/square_law.py (Vth and beta from the straight line of sqrt(Id) through |Vgs| = VDD/2 and VDD, on-resistance at |Vgs| = VDD and 50 mV). `make -C doc/runs/bitcell_hand` runs them at all 17 corners. We do not read them from the committed square-law table, because its grid starts at 0.30 um fingers and a narrower device is not a scaled copy. At tt the 0.15 um pull-up carries 318 uA per um at |Vgs| = |Vds| = VDD, against 215 uA per um for 0.30 um fingers in the table, so scaling the table down would make the pull-up a third too weak and flatter the write.

### Read stability

The cell ratio, pull-down beta over pass-gate beta, is 1.46 at tt (1.5 by W/L). During a read of a stored 0, BL is at VDD and WL rises, and Q climbs until the pass gate's current equals the pull-down's. The pass gate is saturated and the pull-down sits deep in triode, where we take its measured on-resistance with the usual droop:

    beta_pg / 2 (VDD - V - Vth_pg)^2 = V / R_pd (1 - V / (2 (VDD - Vth_pd)))

At tt, beta_pg = 0.382 mA/V2, Vth_pg = 0.417 V, R_pd = 1726 Ohm and Vth_pd = 0.416 V, which gives V = 147 mV and a read current of 77 uA. The disturbed node drives the other inverter, whose trip point follows from equation (2) with both devices saturated:

    V_trip = (Vth_pd + r (VDD - Vth_pu)) / (1 + r),   r = sqrt(beta_pu / beta_pd)

With beta_pu = 0.143 and beta_pd = 0.560 mA/V2 this is 551 mV at tt, 404 mV above the disturbed node. The read voltage is highest at ff, 1.32 V, 125 C (212 mV), where the low thresholds leave the pass gate the most drive. The margin to the trip point is least at fs, 1.08 V, 125 C (293 mV), where the fast pull-down pulls the trip point down to 446 mV.

### Write

The pull-up ratio, pull-up beta over pass-gate beta, is 0.37 at tt (0.5 by W/L). To write a 0 into a cell that holds Q high, the write driver pulls BL low. The pass gate, in triode with its source on BL, must pull Q below the trip point of the other inverter while the pull-up, with QB still at 0 V, pushes back at full gate drive (equation (1) for the pass gate):

    beta_pg ((VDD - V_BL - Vth_pg)(V_trip - V_BL) - (V_trip - V_BL)^2 / 2) = I_pu

At tt I_pu = 47.7 uA, and the highest bitline voltage that still writes is 232 mV. It is lowest at sf, 1.08 V, -55 C, with a slow pass gate and a fast pull-up, at 157 mV. The write driver takes BL to 0 V, so this is the margin that it has. The estimate leaves out the body effect of the pass gate, whose source sits at V_BL above its bulk, so the figures of this model lie lower, most at the cold corners where the gate drive is smallest. The model also holds QB at 0 V until Q reaches the trip point, and the whole cell flips well before that (section Stability).

From `make -C doc/runs/bitcell_hand` on 2026-12-23 (mV and uA):

| corner | read V | trip point | read margin | read current | pull-up current | highest write BL |
|---|---|---|---|---|---|---|
| tt | 147 | 551 | 404 | 77.2 | 47.7 | 232 |
| ff, 1.32 V, -55 C | 183 | 611 | 428 | 128.0 | 72.7 | 285 |
| fs, 1.32 V, -55 C | 169 | 579 | 410 | 117.0 | 56.5 | 301 |
| sf, 1.32 V, -55 C | 145 | 655 | 510 | 96.6 | 65.2 | 241 |
| ss, 1.32 V, -55 C | 135 | 618 | 483 | 87.6 | 51.1 | 261 |
| ff, 1.32 V, 125 C | 212 | 548 | 336 | 106.2 | 67.4 | 207 |
| fs, 1.32 V, 125 C | 196 | 514 | 318 | 98.0 | 48.5 | 246 |
| sf, 1.32 V, 125 C | 168 | 600 | 432 | 81.7 | 60.1 | 188 |
| ss, 1.32 V, 125 C | 156 | 566 | 410 | 74.0 | 43.2 | 234 |
| ff, 1.08 V, -55 C | 140 | 525 | 385 | 70.2 | 46.2 | 216 |
| fs, 1.08 V, -55 C | 130 | 492 | 362 | 62.3 | 31.6 | 248 |
| sf, 1.08 V, -55 C | 115 | 554 | 439 | 48.8 | 40.1 | 157 |
| ss, 1.08 V, -55 C | 108 | 521 | 413 | 43.1 | 27.1 | 201 |
| ff, 1.08 V, 125 C | 164 | 478 | 314 | 64.2 | 42.7 | 190 |
| fs, 1.08 V, 125 C | 153 | 446 | 293 | 58.1 | 27.7 | 235 |
| sf, 1.08 V, 125 C | 134 | 520 | 386 | 46.5 | 37.0 | 162 |
| ss, 1.08 V, 125 C | 125 | 489 | 364 | 41.2 | 23.7 | 218 |

The read current of this estimate spans 41 to 128 uA over the 16 conditions, close to the 39 to 123 uA that the plan's DC operating points give ("Read-path cells for SG13G2", section "Replica sense-enable timer").

## Layout

ledger_pair/column_layout.py draws the tile from the record, and every coordinate follows from the device sizes and the rule values of ledger_pair/rules.py. The tile is point-symmetric: half a turn about its centre maps the left half onto the right, with BL and BLB and with Q and QB swapped. tests/test_column_layout.py checks this on three records, and checks a short column of each against our own spacing, width, area and contact-to-gate rules.

Each half holds one NMOS diffusion, running up the tile, and one pull-up.

- The NMOS diffusion carries, from the bottom, the BL contact on the tile's lower edge, the pass gate under the WL poly, the Q contact, the pull-down under the QB poly and the VSS contact on the upper edge. It widens from the pass gate's 0.30 um to the pull-down's 0.45 um at least Act.c (0.23 um) before the pull-down's gate.
- The pull-up sits in the NWell in the middle of the tile, on the same QB poly as the pull-down, with its Q drain below the gate and its VDD contact on the upper edge. Its 0.15 um channel is too narrow for a contact, so the diffusion widens to 0.30 um around each contact, and the wide parts keep Gat.d (0.07 um) from the gate. This sets the tile's height.
- The QB poly ends in a contact on the tile's axis, which the QB Metal1 of the other half reaches. The Q poly of the other half ends in a contact on the same axis, below it.

Rows are mirrored in y, so that neighbouring rows share the contacts on their common edge: BL, the VDD of one pull-up and VSS on one edge, VSS, the VDD of the other pull-up and BLB on the other.

| layer | use |
|---|---|
| poly | WL gates, contacted on the tile's left and right edges; the cross-coupled gates |
| Metal1 | Q and QB; contact pads |
| Metal2 | the WL track across the tile, where the WL port is labelled |
| Metal3 | vertical rails: VSS on both side edges, BL and BLB beside the NMOS diffusions, VDD over each pull-up |
| Metal4 | joins the two VSS rails in every strap row |

The VSS rails sit on the tile's side edges, where a neighbouring column can share them, 0.5 um from BL. An earlier draft ran VSS 0.22 um from BL, at the minimum Metal3 space, and its bitline carried 48.6 fF in the same bench, against 39.6 fF after the move (bitline_cap bench at tt, both on the 2.2 um precharge set of that moment).

The tile is 3.78 by 1.05 um, 3.97 um2 a bit (build log of `make layouts`). The kit's 6T cell is placed at a pitch of 2.81 by 1.07 um, 3.01 um2 a bit, in its 64 by 64 macro (read from the kit's layout at run time by `make -C doc/runs/cell_read`). It is drawn under the kit's SRAM rules, which allow tighter contacts than the ordinary rules that our tile keeps.

![lp_bitcell layout](lp_bitcell.png)

### The tile alone

The tile has no taps, so it is never a signed-off cell (design review, finding 9), and it is not in the cell list of signoff/readpath.toml. A scratch run of the three decks that signoff runs, on build/gds/lp_bitcell.gds, flagged NW.c, NW.f and pSD.g at the VDD contact on the lower edge, which reaches out of the tile's NWell where the next row continues it, and LU.a for the missing NWell tie. The kit's LU.b did not flag the lone tile. The column carries substrate taps as LU.b requires all the same.

## Column

lp_column64 stacks 64 tiles on one uncut bitline pair, row 0 at the bottom, with strap rows and lp_bl_precharge at the top.

| port | direction | function |
|---|---|---|
| BL, BLB | inout | bitline pair, labelled at the bottom end, where the amplifier connects |
| PCB | input | precharge, active low |
| WL0 to WL63 | input | wordline of each row, row 0 at the bottom |
| VDD, VSS | supply | 1.2 V nominal and ground |

A strap row is 1.02 um high. It carries a p+ substrate tap under each NMOS diffusion and an n+ tap in the NWell between the pull-ups, with the VSS and VDD rails dropped onto them. LU.b allows 20 um from any N+ diffusion to a substrate tap. Straps under rows 0 and 31 and over row 63 leave at most 33 rows between two straps, so no diffusion lies more than 17.8 um from a tap. The inner strap sits under an odd row, where the tiles meet it with their BLB edge, while the end straps meet the BL edge. BL and BLB then each have 31 shared drain contacts and two that no neighbour shares. A first draft with a strap every 32 rows gave BL two unshared contacts and BLB none, and 1.1% more wiring capacitance on BL than on BLB in the extraction.

`make layouts` prints the column's size:

    lp_column64: 4.280 um by 73.310 um, 313.8 um2
      tile pitch: 3.780 um (x) by 1.050 um (y), 3.969 um2 a bit
      strap rows: 1.020 um high, under rows 0, 31 and over row 63
      precharge set: 3.050 um high, strip 1.80 um

The width includes the WL contacts, which reach 0.25 um past the tile on each side.

signoff runs DRC on the kit's full deck (density and fill rules only on a finished tile, so not here), LVS with pins and sizes (387 devices and 69 ports) and extraction on both lp_column64 and lp_bl_precharge (3 devices and 4 ports), and all pass in the sign-off run of this tree. lp_column64 is extracted with wire resistance, so that the rows far from and near to the precharge differ by the resistance of their bitline and ground path.

![lower end of lp_column64: strap row and rows 0 to 3](lp_column64.png)

![lp_bl_precharge](lp_bl_precharge.png)

## Precharge

lp_bl_precharge is one gate, PCB (active low), over three PMOS: mprl from BL to VDD, mprr from BLB to VDD and the equaliser mpeq from BL to BLB. The layout draws them in one diffusion strip, VDD | BL | BLB | VDD, so all three have one finger of one width at L = 0.13 um. Their bulks sit on VDD.

| port | direction | function |
|---|---|---|
| BL, BLB | inout | bitline pair |
| PCB | input | precharge, active low |
| VDD | supply | 1.2 V nominal |

The strip runs across the column's pitch, centred between the pull-ups, with the three gates joined by a poly bar below it and PCB contacted left of the strip. BL and BLB leave their contacts in Metal2 for the Metal3 rails of the column, and the VDD contacts at the strip's ends run up to an n+ tap in the NWell above it, where the VDD rails land. lp_bl_precharge is signed off on its own for DRC, LVS and extraction, and as the top of lp_column64. It holds only PMOS, in an NWell with its own tap, and carries no ring, so the guard-ring check of the amplifiers does not apply to it.

### Start level, target and budget

We size the set for the restore after a read at ss, 1.08 V, -55 C. The split row allows up to 250 mV between BL and BLB when SAE rises. The amplifier's pass PMOS close at that moment, so the latch takes no charge from the bitline, but the cell keeps pulling its bitline until the wordline has fallen. At this corner the cell draws about 40 uA (section Read current), 1.1 mV/ps on the column's 36 fF. We allow 150 mV for the wordline's fall, over 100 ps after SAE, and size for a bitline that starts 400 mV below VDD while the other sits at VDD. The restore time grows only with the logarithm of the swing, so a wrong guess costs little. By hand, 250 mV takes 174 ps and a full swing 253 ps at the chosen width, where 400 mV takes 199 ps.

The bitlines are restored when both lie within 5 mV of VDD and differ by at most 0.2 mV. The difference is what the next read sees, because the amplifier compares BL with BLB, so we hold it to a tenth of the 2 mV budget for the amplifier's systematic offset. The common level only shifts the amplifier's operating point and the timer's start, and 5 mV is under 0.5% of VDD.

The restore must end within 250 ps at ss, 1.08 V, -55 C. The macro of the reference cycles at 512 to 662 MHz at typical conditions (section "Conclusions", Table 3), a cycle of 1.5 to 2 ns. A duty-cycled macro gives the precharge about a quarter of its cycle, and we keep half of that for the PCB driver's edge across the word and for the wordline's fall. That leaves 250 ps of a 2 ns cycle for the devices themselves.

### Hand calculation

Each PMOS at full gate drive is taken as its on-resistance R = ron / W, and each line carries C = C_BL + 2 W cd_zero, its lumped capacitance plus the drains of its precharge device and of the equaliser. The common level of the pair then settles with tau = R C. The equaliser adds 2/R to the conductance that the difference sees, so the difference settles three times faster. From a start with one line a swing dV below VDD and the other at VDD:

    deficit of the low line = dV/2 (exp(-t/tau) + exp(-3t/tau))
    BL - BLB                = dV exp(-3t/tau)

The level target of 5 mV sets the time (about 3.7 tau), and the difference reaches 0.2 mV earlier (tau/3 ln(dV / 0.2 mV), about 2.5 tau). At ss, 1.08 V, -55 C the square-law fit gives ron = 2481 Ohm um and cd_zero = 0.87 fF/um for 1 um fingers, the widest in the fit. C_BL is the extracted bitline of lp_column64 without the precharge drains, 36 fF (39.1 fF at tt in the bitline_cap bench, less about 3 fF of drains). Meeting 250 ps then needs tau of about 68 ps and a finger of about 1.4 um (251 ps by hand). At 1.80 um, R = 1.38 kOhm, C = 39.1 fF and tau = 54.0 ps, and the restore takes 199 ps by hand (`python3 doc/runs/precharge/precharge.py hand --width 1.8 --corner ss_1v08_m55 --cbl-ff 36`).

### Simulation and the chosen width

`make -C doc/runs/precharge -j3 choose` simulates the three schematic devices at ss, 1.08 V, -55 C with 36 fF on each line for finger widths of 0.50 to 3.00 um in steps of 0.05 um and writes the narrowest that meets 245 ps into ledger_pair/data/lp_bl_precharge.toml. The sweep keeps 2% of the 250 ps budget for the extracted column: at 1.75 um the schematic restored in 246.3 ps and the extracted column in 250.1 ps (restore bench below), because the bitline's resistance and distributed load slow it by about 1.5%. The sweep chose 1.80 um, which restores in 241.0 ps on the schematic. The width was first chosen on the plan's lumped 30 fF (1.45 um), then on the first extraction of the column, whose VSS rails still ran beside the bitlines (45 fF, 2.2 um), and last on the column as drawn now. With 1.80 um fingers the column's bitline comes to 39.1 fF at tt, which is the 36 fF of the run plus the drains that the run adds back. The simulation runs 40 to 50 ps behind the hand estimate at every width. As PCB falls it kicks both lines down through the gate overlap, so the low line starts 422 mV down rather than 400 mV, and at the start the PMOS has 0.42 V across it, where it carries less than its on-resistance at 50 mV suggests.

`make -C doc/runs/precharge -j3` runs the record's width at three corners and after a write (2026-12-23, 36 fF). It holds restore.ss_1v08_m55 to the budget and both judged runs within a factor of 2 of the hand estimate:

| run | hand, ps | simulated, ps | ratio |
|---|---|---|---|
| restore.ss_1v08_m55 | 199.1 | 241.0 | 1.21 |
| restore.tt | 158.3 | 192.2 | 1.21 |
| restore.ss_1v08_125 | 234.6 | 279.6 | 1.19 |
| write.ss_1v08_m55, BL from 0 V | 252.6 | 330.3 | 1.31 |

The PMOS is slower at ss, 1.08 V, 125 C, where its on-resistance per um is 18% higher, and the chosen width misses the budget there by 30 ps on the schematic. Holding 250 ps at that corner as well would take a finger of about 2.15 um, which the hand estimate puts at 200 ps (`python3 doc/runs/precharge/precharge.py hand --width 2.15 --corner ss_1v08_125 --cbl-ff 36`), about as far under the budget as 1.80 um is at -55 C. The set is sized at -55 C, and the hot corners are printed by a stretch row. After a write one bitline starts at 0 V and the restore takes 330.3 ps, which a write cycle must allow for.

### Restore on the extracted column

benches/restore.sp repeats the sizing case on the extracted lp_column64 in every sign-off run. BL starts 400 mV below VDD and BLB at VDD, set by .ic on the two bitline nets, which ngspice holds only while it solves the operating point, so no source loads either line afterwards. Row 0 holds Q = 0, as after the read that left BL low, and every other cell Q = 1. PCB falls at 50 ps, and the deck prints the time from PCB at VDD/2 until both lines stay within 5 mV of VDD and within 0.2 mV of each other, judged at the column's bottom end, where the amplifier sits. It fails when a line has not settled by the end of the run, when a crossing cannot be read, or when a line does not start at its level. Our own row restore holds it to 250 ps at ss, 1.08 V, -55 C, and the stretch row restore_every_corner prints it at every corner. From the sign-off run of this tree:

| corner | restore, ps | corner | restore, ps |
|---|---|---|---|
| tt | 194.8 | ff, 1.08 V, -55 C | 166.8 |
| ff, 1.32 V, -55 C | 130.3 | fs, 1.08 V, -55 C | 223.2 |
| fs, 1.32 V, -55 C | 167.8 | sf, 1.08 V, -55 C | 187.0 |
| sf, 1.32 V, -55 C | 144.8 | ss, 1.08 V, -55 C | 244.5 |
| ss, 1.32 V, -55 C | 180.1 | ff, 1.08 V, 125 C | 189.5 |
| ff, 1.32 V, 125 C | 154.3 | fs, 1.08 V, 125 C | 258.2 |
| fs, 1.32 V, 125 C | 204.3 | sf, 1.08 V, 125 C | 213.8 |
| sf, 1.32 V, 125 C | 172.9 | ss, 1.08 V, 125 C | 283.6 |
| ss, 1.32 V, 125 C | 220.7 | | |

At ss, 1.08 V, -55 C the extracted column takes 244.5 ps against 241.0 ps on the schematic with the lumped 36 fF, and the level target comes last at every corner. The two slow-PMOS corners at 1.08 V and 125 C miss 250 ps, as the schematic run at ss, 1.08 V, 125 C foretold, and stand as a pending row.

With lp_sa_deq on the bitlines (amp.ss_1v08_m55) the picture changes. When SAE falls together with PCB, the pass PMOS hand the losing latch node, which the sense has taken to 0 V together with SM, back to its bitline. The pair then needs 823.2 ps to meet both targets and SO and SOB need 984.0 ps. That refill runs through the amplifier's 0.6 um pass PMOS. Its time constant R(mp1)(C(SO) + C(SM)) is 96.7 ps at ss, 1.08 V, 125 C in "Sizing of lp_sa_deq" (section "Latch-split lag"), and a full swing needs ln(1.08 V / 0.2 mV) = 8.6 time constants, about 830 ps, to come within 0.2 mV, whatever the precharge set does. The timer and the control must therefore either end the sense early enough in the cycle or give the amplifier's reset its own time.

## Bitline capacitance

With every wordline low and PCB high, each bitline of lp_column64 carries the drains of its 64 pass gates, the drains of two precharge PMOS (mprl and mpeq on BL, mprr and mpeq on BLB) and its Metal3 rail. The rail is 0.20 um wide and runs 71.6 um from the bottom of the column to its via in the precharge set. It lies 0.505 um from the VSS rail on the tile's edge and 0.585 um from the VDD rail on the other side. The tile is mirrored in Y, so two pass gates share one drain, 0.30 um wide and 0.38 um long between the two gate edges. Each device takes half of its area (0.057 um2), the 0.38 um of STI edge on its side and its own 0.30 um gate edge. BLB is the same as BL turned half a turn, so everything below holds for both.

`python3 doc/runs/bitline_cap/hand.py` takes these sizes from the drawn column itself (the tile, the BL rail and its nearest rails in ledger_pair/column_layout.py, and the precharge devices on BL in the column's netlist), so a redrawn column changes the estimate with it. Every size can still be given as an argument (--rows, --drain-width, --drain-length, --wire-length, --wire-width, --gap, --precharge-width). The script works at the bias of the bench, with the bitline 0.1 V below VDD (--bias), which reverse-biases the pass gates' drain junctions by 1.1 V at tt.

### Pass gates

The script reads the kit's model card of sg13_lv_nmos (sg13g2_lv_nmos_psp in sg13g2_moslv_parm.lib) and its corner library at run time. The junction is the kit's JUNCAP2 model with swjuncap = 3, which takes the gate edge, equal to the width, out of the drain perimeter:

| component | zero-bias capacitance | built-in voltage | grading |
|---|---|---|---|
| bottom | cjorbot = 0.976 fF/um2 | vbirbot = 0.708 V | pbot = 0.313 |
| STI edge | cjorsti = 0.0253 fF/um | vbirsti = 0.794 V | psti = 0.274 |
| gate edge | cjorgat = 0.030 fF/um | vbirgat = 2.0 V | pgat = 0.542 |

Each component follows C = C0 (1 + V / Vbi)^-p at a reverse bias V. The 64 junctions come to 4.75 fF at zero bias and 3.60 fF at 1.1 V. With the wordline low, each pass gate adds its oxide overlap, epsroxo eps0 W lov / toxovo with lov = 29.4 nm (the schematic's pre_layout = 1) and toxovo = 2.24 nm, which is 0.454 fF/um, and its outer fringe cfrw = 0.2 fF/um. The overlap is the oxide value and so an upper bound, because a drain 1.1 V above its gate depletes the overlap region. For one 0.30 um device with the kit's default drain (0.102 um2, 1.28 um), the same parameters give 0.330 fF at zero bias, and the AC run of the square-law fit measured 0.320 fF (cd_zero at tt). With the drain at VDD the fit measured 0.259 fF, while the junction alone would fall only to 0.295 fF, so the overlap and fringe lose about a fifth there.

### Wire

The Metal3 values come from Magic's extraction rules (ihp-sg13g2-extract.tech, read through ledger_pair/wiring.py). To substrate the rail has 11.994 aF/um2 of area and 31.352 aF/um on each long edge. Its ends meet the precharge set and the amplifier and are not counted. To each neighbouring rail it couples over their facing length L through Magic's sidewall rule, C = L 37.679 aF/um / (gap - 0.045 um). Both rails sit at AC ground in the bench. The VSS rail ends at the last strap row, so it faces BL over 70.3 um, while the VDD rail runs on up to the precharge set's tap and faces the whole 71.6 um. Like Magic, the script counts only the nearest rail on each side and none beyond 8 um.

### Precharge drains

The drains of mprl and mpeq take their capacitance per um from the square-law fit (ledger_pair/data/square_law.toml) at L = 0.13 um. A PMOS drain at VDD - 0.1 V sits 0.1 V below its bulk and its gate, close to the fit's cd_zero point (drain, gate and bulk at VDD) and far from its cd_reverse point (drain at 0 V). We therefore take cd_zero, which reads a few percent high. The script takes whichever of the two points is nearer to --bias. The fit's widest finger is 1.0 um, which the script uses for the record's 1.80 um fingers. A wider finger shares its end edges over more width. At tt the fit gives 0.871 fF/um at 0.75 um and 0.865 fF/um at 1.0 um, and extending these in 1/W gives 0.858 fF/um at 1.80 um, 0.9% less. The strip also gives mprl and mpeq one BL diffusion between them, while the fit gives each device a drain of its own, so this part is a little high as well.

### Result

At tt, from `python3 doc/runs/bitline_cap/hand.py`:

| part | fF |
|---|---|
| pass-gate junctions at 1.1 V (bottom 2.66, STI edge 0.48, gate edge 0.45) | 3.60 |
| pass-gate overlap | 8.71 |
| pass-gate outer fringe | 3.84 |
| Metal3 to substrate (area 0.17, edges 4.49) | 4.66 |
| Metal3 to the VSS rail, 0.505 um over 70.3 um | 5.76 |
| Metal3 to the VDD rail, 0.585 um over 71.6 um | 5.00 |
| precharge drains, 2 x 1.80 um at 0.865 fF/um | 3.12 |
| total | 34.7 |

The total uses the junctions at the bench's bias. The extracted column gives 39.1 fF on BL and 39.1 fF on BLB at tt in the sign-off run of this tree, 1.13 times the hand total and well within the factor of 2 that we allow. Our own rows bitline_cap_bl and bitline_cap_blb hold both between half and twice the hand total, and bitline_match holds them within 1% of each other (0.05%). `python3 doc/runs/bitline_cap/hand.py --measured 39.1` repeats this comparison and exits non-zero when the measured value lies outside a factor of 2.

The totals agree better than their parts do. Summing the capacitors on BL in the extracted netlist of that run gives 25.2 fF of wiring. Of this, 13.5 fF goes to the VSS and VDD nets, 7.6 fF to the 64 wordlines and 3.8 fF to the Q nodes. The hand estimate has 15.4 fF of Metal3 against the 13.5 fF to the supplies. It has no part for the 11.4 fF to the wordlines and Q nodes, which reach the contacts and the short Metal1 and Metal2 pieces of BL in each tile rather than the Metal3 rail. The devices take the remaining 13.9 fF of the extraction, against 19.3 fF by hand, because the overlap is an upper bound and the extracted devices carry pre_layout = 0. With `--pre-layout 0` the overlap falls to 6.04 fF and the total to 32.0 fF, and the extraction is then 1.22 times the hand total.

The project's floorplan wiring model, run on the painted column by `python3 doc/runs/bitline_cap/hand.py --floorplan`, gives 22.5 fF of wiring on BL, against the 25.2 fF that the extraction lists. The model follows every shape of the net, so it includes the Metal1 and Metal2 pieces that this estimate leaves out. Its sidewall part for the Metal3 rail is much smaller than the one here, though. On each side of a piece it counts only the nearest facing shape, and for most pieces of the rail that is a via pad of the VSS or VDD rail, 5 nm nearer than the rail and 0.29 um long, which hides the rail behind it. The two wiring totals therefore agree less well than they seem.

`--corner` takes another corner of the square-law fit together with its library of the kit, for example `--corner ss_1v08_m55`, which raises the junctions by 8% and lowers the overlap by 4%. tests/test_bitline_hand.py checks the formulas on a small model card, that the defaults follow the drawn column, the limits of the sidewall rule, the fit's finger range and the bias, the comparison just inside and just outside a factor of 2 in both directions, and that a missing or garbled parameter, file, column or measured value fails.

## Read current

benches/cell_read.sp reads one cell of the extracted lp_column64 in row 0, at the far end from the precharge, and one in row 63, at the near end, each in a column instance of its own. The read cell holds Q = 0 and every other cell Q = 1, its wordline is at VDD, every other wordline low, PCB high, and BL and BLB are held at VDD at the column's bottom end. The bench prints the current of the BL source at a DC operating point, and fails when a current cannot be read, is zero or flows the wrong way, or when a cell does not hold the state it was set to. Our own rows cell_read_far and cell_read_near hold both between 19.5 and 246 uA at every corner, the DC span of 39 to 123 uA in "Read-path cells for SG13G2" (section "Replica sense-enable timer") widened by a factor of 2.

The second simulation is a DC run of one lp_bitcell on its schematic, and the same run on the kit's own 6T cell, whose netlist ledger_pair/kit_bitcell.py reads from the kit at run time (`make -C doc/runs/cell_read`). The extracted figures are from the sign-off run of this tree.

| corner | schematic, uA | row 0, uA | row 63, uA | kit cell, uA | kit over ours |
|---|---|---|---|---|---|
| tt | 73.87 | 73.26 | 72.96 | 60.95 | 0.825 |
| ff, 1.32 V, -55 C | 123.01 | 121.60 | 120.91 | 101.89 | 0.828 |
| fs, 1.32 V, -55 C | 112.57 | 111.35 | 110.75 | 93.31 | 0.829 |
| sf, 1.32 V, -55 C | 93.52 | 92.63 | 92.19 | 77.53 | 0.829 |
| ss, 1.32 V, -55 C | 85.17 | 84.41 | 84.04 | 70.59 | 0.829 |
| ff, 1.32 V, 125 C | 101.92 | 101.09 | 100.67 | 84.02 | 0.824 |
| fs, 1.32 V, 125 C | 94.34 | 93.61 | 93.24 | 77.94 | 0.826 |
| sf, 1.32 V, 125 C | 79.18 | 78.65 | 78.38 | 65.62 | 0.829 |
| ss, 1.32 V, 125 C | 71.93 | 71.48 | 71.25 | 59.65 | 0.829 |
| ff, 1.08 V, -55 C | 65.11 | 64.51 | 64.22 | 53.71 | 0.825 |
| fs, 1.08 V, -55 C | 57.70 | 57.21 | 56.97 | 47.51 | 0.823 |
| sf, 1.08 V, -55 C | 45.05 | 44.72 | 44.56 | 36.86 | 0.818 |
| ss, 1.08 V, -55 C | 39.84 | 39.57 | 39.44 | 32.47 | 0.815 |
| ff, 1.08 V, 125 C | 60.39 | 59.98 | 59.77 | 49.67 | 0.822 |
| fs, 1.08 V, 125 C | 54.69 | 54.33 | 54.15 | 44.96 | 0.822 |
| sf, 1.08 V, 125 C | 43.90 | 43.65 | 43.52 | 36.00 | 0.820 |
| ss, 1.08 V, 125 C | 38.96 | 38.75 | 38.65 | 31.88 | 0.818 |

Over the 16 conditions the extracted cell reads 38.75 to 121.60 uA in row 0, against the plan's 39 to 123 uA, and every extracted figure lies within 1.7% of the schematic. Row 63 reads 0.3 to 0.6% less than row 0, because its current runs through 70 um of bitline and ground rail to the bottom end, where the bench holds the bitline. The kit's cell carries 17 to 19% less, because its pull-down is as wide as its pass gate (0.30 um, a cell ratio of 1), so its low node rises further during a read (195 mV against 146 mV at tt). It takes 24% less area a bit.

| | lp_bitcell | kit's 6T cell |
|---|---|---|
| pass gate, pull-down, pull-up (W/L, um) | 0.30/0.13, 0.45/0.13, 0.15/0.13 | 0.30/0.13, 0.30/0.13, 0.15/0.13 |
| read current at tt | 73.3 uA (row 0, extracted) | 61.0 uA (schematic) |
| read current at ss, 1.08 V, 125 C | 38.8 uA | 31.9 uA |
| area a bit | 3.97 um2 | 3.01 um2 |

## Stability

benches/cell_margins.sp measures three margins of lp_bitcell in rows 0 and 63 of the extracted lp_column64 at every corner. The read and hold static noise margins are the side of the largest square that fits in a lobe of the cell's butterfly, the smaller lobe counting (Seevinck), with the wordline on and both bitlines held at VDD for read and with the wordline off for hold. The write margin is the highest BL at which a cell that holds Q = 1 flips, with its wordline on and BLB at VDD. VDD differs by corner, so the bench prints each margin in mV and in % of the corner's VDD. Our own rows cell_read_snm and cell_write_margin hold the read and the write margin to at least 10% of VDD at every corner, and the stretch row cell_hold_snm prints the hold margin against the same 10%.

The bench cuts the cell's loop without changing the cell. It holds two instances of the column. In one a source forces Q of rows 0 and 63 and the bench reads QB, and in the other it forces QB and reads Q, because the inverter whose output is forced only feeds the source. The sources sit on the storage nets Q0, QB0, Q63 and QB63, which in the extracted netlist carry the gates of the other inverter and reach the drains through the extracted wire pieces. The squares are found in axes turned by 45 degrees, where controlled sources solve each half-curve for the second coordinate, and a finer sweep over the peak of each lobe gives its height. For the write a DC sweep of BL in steps of VDD/30 follows the held state until it ends, and a second sweep in steps of VDD/1200 fixes the flip to 1 mV at 1.2 V. The README of doc/runs/cell_margins gives the method and the bench's checks, and tests/test_cell_margins.py runs it on behavioural cells whose margins follow by hand.

A second reading at tt on the same extracted netlist (`make -C doc/runs/cell_margins -j3 second`) finds the squares on the plain half-curves with a separate script, which places the two corners of each square on the curves directly, and writes the cells in a slow transient. Every lobe agreed with the bench within 0.04 mV and the write within 0.6 mV, against tolerances of 0.5 and 2 mV.

Our cell is from the `signoff run signoff/readpath.toml --only spec` of this tree (extracted, the smaller of rows 0 and 63), and the kit's 6T cell from `make -C doc/runs/cell_margins -j3` on 2026-12-23, which runs the same bench on a column of 64 copies of the kit's netlist. Margins in mV, with % of VDD:

| corner | read, ours | read, kit | hold, ours | hold, kit | write, ours | write, kit |
|---|---|---|---|---|---|---|
| tt | 236.0 (19.7%) | 213.9 (17.8%) | 479.8 (40.0%) | 486.4 (40.5%) | 396.0 (33.0%) | 420.0 (35.0%) |
| ff, 1.32 V, -55 C | 253.8 (19.2%) | 228.2 (17.3%) | 513.6 (38.9%) | 515.0 (39.0%) | 449.9 (34.1%) | 473.0 (35.8%) |
| fs, 1.32 V, -55 C | 248.4 (18.8%) | 220.1 (16.7%) | 526.7 (39.9%) | 534.9 (40.5%) | 477.4 (36.2%) | 502.7 (38.1%) |
| sf, 1.32 V, -55 C | 296.9 (22.5%) | 273.3 (20.7%) | 544.3 (41.2%) | 542.8 (41.1%) | 381.7 (28.9%) | 404.8 (30.7%) |
| ss, 1.32 V, -55 C | 290.1 (22.0%) | 263.1 (19.9%) | 564.3 (42.8%) | 571.5 (43.3%) | 410.3 (31.1%) | 436.7 (33.1%) |
| ff, 1.32 V, 125 C | 182.0 (13.8%) | 154.3 (11.7%) | 446.2 (33.8%) | 453.5 (34.4%) | 523.6 (39.7%) | 562.1 (42.6%) |
| fs, 1.32 V, 125 C | 179.0 (13.6%) | 148.7 (11.3%) | 457.2 (34.6%) | 471.1 (35.7%) | 556.6 (42.2%) | 592.9 (44.9%) |
| sf, 1.32 V, 125 C | 238.7 (18.1%) | 212.5 (16.1%) | 486.5 (36.9%) | 491.4 (37.2%) | 443.3 (33.6%) | 475.2 (36.0%) |
| ss, 1.32 V, 125 C | 236.2 (17.9%) | 206.9 (15.7%) | 502.3 (38.1%) | 514.8 (39.0%) | 479.6 (36.3%) | 510.4 (38.7%) |
| ff, 1.08 V, -55 C | 230.7 (21.4%) | 213.6 (19.8%) | 443.9 (41.1%) | 444.6 (41.2%) | 315.9 (29.2%) | 333.9 (30.9%) |
| fs, 1.08 V, -55 C | 218.7 (20.3%) | 199.0 (18.4%) | 450.4 (41.7%) | 457.8 (42.4%) | 350.1 (32.4%) | 369.9 (34.2%) |
| sf, 1.08 V, -55 C | 263.7 (24.4%) | 249.3 (23.1%) | 466.4 (43.2%) | 463.4 (42.9%) | 250.2 (23.2%) | 267.3 (24.8%) |
| ss, 1.08 V, -55 C | 249.9 (23.1%) | 232.1 (21.5%) | 483.6 (44.8%) | 490.0 (45.4%) | 285.3 (26.4%) | 306.0 (28.3%) |
| ff, 1.08 V, 125 C | 172.1 (15.9%) | 153.8 (14.2%) | 384.6 (35.6%) | 389.8 (36.1%) | 386.1 (35.8%) | 411.3 (38.1%) |
| fs, 1.08 V, 125 C | 163.6 (15.2%) | 143.0 (13.2%) | 391.7 (36.3%) | 403.6 (37.4%) | 424.8 (39.3%) | 450.0 (41.7%) |
| sf, 1.08 V, 125 C | 217.9 (20.2%) | 202.0 (18.7%) | 417.2 (38.6%) | 419.2 (38.8%) | 315.9 (29.2%) | 337.5 (31.2%) |
| ss, 1.08 V, 125 C | 210.5 (19.5%) | 191.5 (17.7%) | 432.2 (40.0%) | 441.9 (40.9%) | 353.7 (32.8%) | 377.1 (34.9%) |

Both rows are met at every corner. The lowest read margin is 179.0 mV (13.6% of VDD) at fs, 1.32 V, 125 C. In mV the lowest is 163.6 mV at fs, 1.08 V, 125 C, the corner where the hand estimate of section Read stability leaves the least room to the trip point. The lowest write margin is 250.2 mV (23.2%) at sf, 1.08 V, -55 C, with a slow pass gate against a fast pull-up. The hold margin is at least 33.8% of VDD. Row 0, at the bitline's driven end, gives the smaller read and hold margin at every corner, by 0.4 to 1.5 mV, and both rows flip at the same BL to the 1 mV step. The same bench on a column of copies of our schematic cell gives read margins 0.5 to 2.5 mV higher than the extracted column, and hold and write margins within 0.2 and 2.2 mV (README of doc/runs/cell_margins). The kit's cell keeps 6 to 18% less read margin than our schematic cell, because its pull-down is as wide as its pass gate (a cell ratio of 1 against our 1.5). The same weak pull-down lets BLB lift its QB further during a write, and its write margin is 5 to 8% higher. The hold margins agree within 3%.

The hand estimate of section Write (232 mV at tt, 157 mV at sf, 1.08 V, -55 C) keeps QB at 0 V until Q reaches the trip point of the other inverter. In the whole cell BLB lifts QB through mpgr while Q is high, to the read level of section Read current (146 mV at tt), which weakens the pull-up mpul, and the held state ends with Q still near 0.95 V (a scratch DC sweep on the extracted column at tt gave Q = 0.95 V and QB = 0.23 V at BL = 400 mV, 3 mV above the flip). So the cell writes at 396 mV at tt and at 250 mV at sf, 1.08 V, -55 C, well above the hand figures, and a write driver that takes BL to 0 V has that much to spare.
