# lp_sa_deq

lp_sa_deq is a latch sense amplifier with double equalisation (DEQ), after the SRAM macro paper "An Ultra-High Speed 1.7ns Access 1Mb CMOS SRAM macro", section "A New Sense Amplifier". While SAE is low the pass PMOS connect the latch nodes SO and SOB to the bitlines, and the DEQ PMOS tie each latch NMOS drain to its own source, so mn1 and mn3 sit at Vds = 0 and their threshold mismatch has little effect. When SAE rises, the pass gates isolate the latch, the footers pull SM and SMB down, and the latch resolves the split that it holds. The output inverters buffer SO and SOB onto QB and Q.

SM and SMB are separate nodes with one footer each. A common tail would let the DEQ PMOS short SO to SOB through it and erase the input. Nothing sits between SAE and the gates it drives, so SAE must be low whenever PD is high. Power-down turns off the header mph, which cuts the latch PMOS from VDD.

## Ports

| port | direction | function |
|---|---|---|
| BL, BLB | inout | bitline pair, precharged high |
| SAE | input | sense enable, active high. The delay and wake figures hold for a rise of 20 ps from 0 to 100%, the edge of the benches. |
| PD | input | power-down, active high |
| Q, QB | output | read data and its complement |
| VDD, VSS | supply | 1.2 V nominal and ground |

## Devices

Device names follow Table 1 of the reference. Sizes come from the sizing record that the sizing module chose (Sizing of lp_sa_deq, section The chosen record). W is the total over all fingers.

| device | type | from, to | gate | W / L (um) | fingers |
|---|---|---|---|---|---|
| mp1, mp3 | pass PMOS | BL to SO, BLB to SOB | SAE | 0.6 / 0.13 | 1 |
| mp0, mp2 | latch PMOS | VV to SO, VV to SOB | SOB, SO | 1.2 / 0.13 | 4 |
| mn1, mn3 | latch NMOS | SO to SM, SOB to SMB | SOB, SO | 2.0 / 0.26 | 4 |
| mn4, mn5 | footers | SM, SMB to VSS | SAE | 2.0 / 0.13 | 4 |
| mp4a, mp4b | DEQ PMOS | SO to SM, SOB to SMB | SAE | 0.3 / 0.13 | 1 |
| mph | header | VDD to VV | PD | 2.4 / 0.13 | 8 |
| mpq, mnq | inverter | SOB to Q | SOB | 1.5 / 0.13, 0.3 / 0.13 | 2, 1 |
| mpqb, mnqb | inverter | SO to QB | SO | 1.5 / 0.13, 0.3 / 0.13 | 2, 1 |

Each latch device and its footer or header share one diffusion strip, two fingers of each, and each side has two strips of each type (see Floorplan). The header is the one device that spans both sides, with two fingers in each of the four PMOS strips, so it is 2.4 um wide in eight 0.3 um fingers. Every strip is closed at both ends by a dummy with its gate and both terminals on the rail (VSS for NMOS, VDD for PMOS), 16 dummies in all, named md_ after their strip. The dummies are in the schematic too, and LVS drops them as shorted devices.

## Conventional latch

lp_sa_conv is lp_sa_deq without mp4a and mp4b. It comes from the same generator, sizing record and floorplan, so that the two cells differ in those two devices alone, and it is the reference for the offset gain of the DEQ. Without the DEQ PMOS, SM and SMB float while SAE is low and charge through mn1 and mn3 towards a threshold below SO and SOB. The offset bench starts from that settled state (about 1.04 V at tt). In the layout the DEQ finger and the SM contact drop out of the pass chain at each row end, and the SM strap starts at the strip, so the rest is drawn as in lp_sa_deq. Both cells run through DRC, LVS, extraction and the guard-ring check.

SO, SOB, SM and SMB carry labels in the layout of both cells (SO and SOB on the drain straps in Metal1, SM and SMB on their Metal2 straps), so that a bench can probe them in a run under a layout fault, where signoff keeps only the labelled names.

## Floorplan

![lp_sa_deq layout](lp_sa_deq.png)

The picture is rendered from build/gds/lp_sa_deq.gds by `make pictures` (ledger_pair/picture.py, kit colours, implants hidden). doc/lp_sa_conv.png is the same for the conventional latch.

Each quarter of the cell holds one side of the latch as an NMOS strip under a PMOS strip, stacked like a standard-cell inverter. The latch gates run through both strips, the drain strap joins the two drains in Metal1 across the gap, and the gate contact sits in the same gap on the inner side of the gate pair. Each strip carries the nets of one side only:

    NMOS strip of side A:  VSS | dummy | VSS | SAE | SM | SOB | SO | SOB | SM | SAE | VSS | dummy | VSS
    PMOS strip of side A:  VDD | dummy | VDD | PD  | VV | SOB | SO | SOB | VV | PD  | VDD | dummy | VDD

The upper half holds side A on the left and side B on the right. The lower half is the upper half flipped about the middle, with the sides swapped, so the two strips of each side and type sit on a diagonal (A over B on the left, B over A on the right). The NMOS strips meet in the middle of the cell around the VSS rail, which lies over the SAE bus in poly that joins every footer gate. The PMOS strips sit above and below in two NWells, each with an n+ tap under its VDD rail. The pass and DEQ chain (SM, SO, BL, SO) sits at the left end of the upper row, and the output inverter at the left end of the lower row, next to the strips whose nets they use. The right ends hold their mirror images.

Side B is the mirror image of side A about the vertical axis. The generator draws the left half, then draws the left half again with the sides swapped and mirrors it to the right, so that the shared nets (VDD, VSS, VV, SAE, PD) come out symmetric and a device whose size differs between the sides is drawn at its own size. Only `crossings()` in ledger_pair/sa_layout.py is drawn once, and tests/test_layout.py checks that everything else is its own mirror image.

Metal1 carries the local nets: drain straps, dummy ties, the VV strap over each PMOS strip, the VSS and VDD rails. Metal2 carries the SM and SMB straps over the NMOS strips, VV over the upper and lower PMOS strips, PD above them, and the SAE and PD columns at the row ends. The cross-couple runs in Metal3 with two Metal4 columns, not in Metal2 as the plan has it, because Metal2 over the NMOS strips is taken by the SM straps, and an SM strap in Metal1 would cross the drain strap.

### Pins at the edges

The ports carry their labels inside the ring, which is enough for signoff's benches, but a column above the cell must reach them from outside. BL and BLB therefore leave the outer pass contact in Metal1, go up to Metal3 between the SAE pad and the PD bus, where Metal2 and Metal3 are free, and run in Metal3 along the ring's outer edge to the top edge of the cell. SAE leaves its Metal2 column in Metal3 and PD its bus in Metal2, both out to the two side edges. VDD and VSS are reached from above with via stacks on the VDD strip under the ring and on the ring itself. The pins are drawn on both halves like everything else, so they keep the cell a mirror image, and lp_array16x2 is built on them (lp_array16x2, section Layout).

A pass PMOS of two fingers puts its BL contact between two SO contacts, whose Metal2 plate and Metal3 track leave it no way out. The generator then draws no BL pin, and the array writer refuses such an amplifier, naming mp1. The chosen record has one finger, so this does not arise today, but a wider pass PMOS in two fingers will need the chain drawn as BL, SO, BL.

### The crossing of each pair

SO is a drain of side A and a gate of side B, so SO and SOB must both cross the axis (design review, finding 22). In the upper half SO runs on a Metal3 track over the PMOS strips, from the left drain to the right gate contact, and SOB on a Metal3 track over the NMOS strips, from the left gate contact to the right drain. The lower half has the same two tracks flipped, with SO and SOB swapped, and one Metal4 column on each side of the axis joins the upper and lower track of each net. Each net thus has one track over PMOS and one over NMOS, of the same length, with the same neighbours under the flip.

SM runs from the upper-left strips to the lower-right ones and SMB the other way. Each goes down or up in Metal2 next to the axis and crosses the other on a Metal3 bridge. The two bridges have the same length, and the Metal2 at the strap height is the same under the upper and lower tracks with SM and SMB swapped, so that SM sees the same coupling to SO and SOB as SMB sees to SOB and SO. During this issue an earlier draw of the crossing, with SMB straight up the axis under the SOB track, left SM 0.24 fF above SMB and the systematic offset at -4.4 mV at tt; one with bridges of unequal length gave +3.6 mV. Neither is in the tree.

### Rows

Printed by the layout generator on every build (`make layouts`):

| row | width | height | y (um) |
|---|---|---|---|
| PMOS strips, upper | 2 x 3.90 um | 0.30 um | 1.68 to 1.98 |
| NMOS strips, upper | 2 x 3.90 um | 0.50 um | 0.43 to 0.93 |
| NMOS strips, lower | 2 x 3.90 um | 0.50 um | -0.93 to -0.43 |
| PMOS strips, lower | 2 x 3.90 um | 0.30 um | -1.98 to -1.68 |
| pass and DEQ chain, each row end | 1.83 um | 0.50 um | |
| output inverter, each row end | 1.32 um | 0.50 and 0.50 um | |
| p+ ring | 13.60 by 7.32 um inside | 0.36 um wide | |

The NWell edge is 0.44 um from the NMOS strips and 0.24 um from the ring, and the two NMOS rows are 0.86 um apart, so that the SAE bus clears the gate ends by 0.18 um.

## Sign-off results

Whole `signoff run signoff/readpath.toml` on the starting sizes (signoff 1.6c, 2026-12-22, commit 2aea215). The same run on the sizing module's record is in doc/sizing.md, section Extracted results of the chosen record, and behind the pending list:

| check | lp_sa_deq | lp_sa_conv |
|---|---|---|
| DRC, kit's KLayout deck | no violation | no violation |
| LVS | match | match |
| guard-ring check | 60 gates inside the ring | 58 gates inside the ring |
| area | 116.48 um2 | 116.48 um2 |
| extracted wiring, all nets | 29.98 fF | 28.82 fF |
| symmetry test, worst ratio to the bound (SO, SM, BL, Q) | 0.57, 0.60, 0.02, 0.04 | 0.77, 0.60, 0.02, 0.04 |
| offset_systematic, all 17 corners | 0.58 to 0.82 mV | (conv, no row) 1.02 to 1.40 mV |
| delay, 16 of 17 corners (doc/sense.md) | 85.9 to 224.3 ps, none at ff_1v32_125 | (conv, stretch) 88.8 to 234.3 ps, none at ff_1v32_125 and sf_1v32_125 |
| energy per sense at tt | 58.9 fJ | (conv, stretch) 54.6 fJ |
| wake, 16 of 17 corners | 0.18 to 0.36 ns, none at ff_1v32_125 | (conv, stretch) 0.18 to 0.38 ns at 13 corners |
| power-down leakage, ff 125 C (doc/leakage.md) | 103.8 and 118.1 nA | (conv, stretch) 97.9 and 111.8 nA |

The systematic offset is 0.70 mV at tt against 0.00 mV on the schematic, within our target of 1 mV. doc/offset.md has the sigma and total rows.

### Wiring of the latch nodes

From the same extraction, in fF. The budget is at most 3 fF on SO and SOB and at most 1.5 fF on SM and SMB.

| net | lp_sa_deq | lp_sa_conv | largest couplings on lp_sa_deq |
|---|---|---|---|
| SO | 6.33 | 6.18 | VSS 1.30, SOB 1.16, VV 0.89, VDD 0.76, SMB 0.68, PD 0.62 |
| SOB | 6.36 | 6.21 | the mirror of SO, each within 0.02 fF |
| SM | 3.04 | 2.47 | SMB 0.86, SOB 0.68, VSS 0.60, SO 0.39 |
| SMB | 3.06 | 2.48 | the mirror of SM |

The strip floorplan cut SO from 51.7 fF to 6.3 fF, but both budgets are missed by about a factor of two. Where SO's capacitance sits was found by cutting one via or Metal3 piece at a time in a copy of the layout and extracting it with Magic (the full extraction of that copy gives the same 6.33 fF as signoff):

| part of SO | fF |
|---|---|
| drain strap and via stack, each of two quarters | 0.51 |
| latch gate group (gate poly, contact, Metal1, via pads), each of two quarters | 0.86 |
| output inverter gate and its Metal3 | 0.82 |
| pass chain Metal3 and contacts | 1.11 |
| upper track and riser | 0.63 |
| lower track and risers | 0.87 |
| Metal4 column | 0.31 |

The parts at the devices (straps, gate groups, inverter gate) come to 3.56 fF before any wire crosses the axis, so no move of the tracks reaches 3 fF. The budget needs smaller gate groups and straps, which the sizing step sets, or a floorplan with shorter latch gates across the N-P gap. Three attempts on the tracks and the SM straps were made in a scratch copy of the tree with the starting sizes, each by editing ledger_pair/sa_layout.py, building and running DRC, LVS, the symmetry test and the offset bench at tt. None was kept:

| attempt | SO / SOB (fF) | SM / SMB (fF) | offset at tt | result |
|---|---|---|---|---|
| starting sizes, as signed off | 6.33 / 6.36 | 3.04 / 3.06 | 0.70 mV | every check passes |
| SM straps lowered to 0.42 um, SM straight down the axis, SMB bridged over it | 6.03 / 6.06 | 2.59 / 2.79 | 3.04 mV | symmetry test fails (SM/SMB wiring 7.3 times its bound) |
| SM straps lowered inside the strips, stepped up near the axis | 6.20 / 6.22 | 3.22 / 3.23 | 0.89 mV | passes, SM worse |
| SOB track raised by 75 nm | 6.30 / 6.32 | 2.97 / 2.99 | 0.79 mV | Metal3 spacing error next to the gate via, under 0.1 fF gained |

### Checks of the match figures

The symmetry test reads the extracted netlist with our own parser (ledger_pair/cap_match.py), so some of its readings were compared with figures from elsewhere on the same build. The NMOS junction of SO is the drain between the two latch gates of each side A strip, 0.5 um wide and 0.38 um long (0.64 um of gate pitch less 0.26 um), two of them: 0.38 um2 by hand, and the test reads 0.38 um2. The PMOS junction adds two 0.3 um drains of mp0 and the two SO diffusions of the pass chain (0.5 um by 0.38 um and 0.5 um by 0.34 um at the chain's end): 0.588 um2 by hand, 0.588 um2 read. The SM junction is four 0.5 by 0.38 um diffusions between footer and latch gate, 0.76 um2 both ways. Summing the C elements of SO with awk gives 6.33 fF, the figure the test prints, and half the sum of the wiring over all nets is 29.98 fF, the lp_sa_deq.wiring_fF that signoff prints.

## Area attempts

The area row is 30 um2. All three attempts are recorded in its pending row.

| attempt | floorplan | area | run |
|---|---|---|---|
| 1 | two PMOS rows over two NMOS rows, one Metal2 track a net in routing channels, Metal3 jumpers | 681.0 um2 | sign-off run of commit a8dee42 |
| 2 | mirror-symmetric strips with the starting sizes | 116.48 um2 | sign-off run of commit 2aea215 |
| 3 | the same strips drawn from the sizing module's record (Sizing of lp_sa_deq) | 111.94 um2 | sign-off run of this tree |

The third attempt shortens the latch PMOS and the footers and narrows the pass, DEQ and inverter NMOS, but the strips keep the 0.5 um latch NMOS fingers that the offset budget asks for, and the 0.75 um fingers of the 1.5 um inverter PMOS set the height of the P rows at the row ends. Of the records that the generator drew during the sizing, the smallest came to 104.9 um2 (1.2 um latch NMOS at 0.13 um, every device at its minimum), which misses the offset and delay budgets.

No floorplan of this circuit and ring reaches 30 um2. The plan's matched set needs the latch NMOS and PMOS as four fingers each in a cross-quad, the footers and header beside them, a dummy at each of the eight strip ends, the pass and DEQ PMOS and two inverters, at least 42 gates in all. At the kit's minimum a contacted gate takes 0.16 um of contact, twice 0.11 um to the gate and a 0.13 um gate, 0.51 um of row. The fewest rows are one NMOS and one PMOS row of 21 gates each, 10.9 um long with their end contacts. Between them the NWell rules (NW.c and NW.d, 0.31 um each) leave 0.62 um, and the rows themselves are at least 0.30 um high for a contact. Inside the 0.36 um p+ ring a PMOS row needs 0.55 um to the ring (NWell to p+ tap 0.24 um and P+ enclosure 0.31 um) and an NMOS row 0.21 um. That box is 12.0 um by 2.7 um, 32 um2, with no wiring, no gate contacts outside the NWell gap and no NWell tap. Any floorplan that routes the cell lies above that.

## Junction area on shorted dummies

In the first floorplan the end dummies of the latch NMOS had their terminals on SM and SMB, and Magic gave such a dummy the Metal1 area and perimeter of its whole net as junction (7.46 um2 on SM against 4.37 um2 on SMB), which made up most of the first floorplan's SM mismatch. A small Magic probe shows the effect (`make -C doc/runs/shorted_dummy`). The strip floorplan keeps every dummy on a rail, where the artefact lands on VSS or VDD and is harmless.
