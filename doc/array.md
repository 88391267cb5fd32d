# lp_array16x2

lp_array16x2 is the smallest memory that we build whole: 16 rows by 2 columns of lp_bitcell, the precharge set lp_bl_precharge on each column and one lp_sa_deq on each column's bitline pair. The specification asks a memory to pass a transistor-level write-and-read pattern test on an array of at most 16 by 16, or a trimmed one, and this is the trimmed array that the pattern test runs on. It has no decoder, column multiplexer or write driver. The bench drives the wordlines and bitlines through drivers of its own (section Pattern test).

Every cell comes from the same generators and sizing records as lp_column64 (Bitcell tile and column) and lp_sa_deq (the lp_sa_deq document). The schematic is flat, like the layout that Magic extracts, and every device and inner net carries its row and column (mpgl_3_1 and Q3_1 are the left pass gate and the Q node of row 3 in column 1, SO_0 is SO of column 0's amplifier).

## Ports

| port | direction | function |
|---|---|---|
| BL0, BLB0, BL1, BLB1 | inout | bitline pairs of columns 0 and 1, for the write drivers |
| PCB | input | precharge and equalise of both columns, active low |
| WL0 to WL15 | input | wordlines, active high, each shared by both columns |
| SAE | input | sense enable of both amplifiers, active high; low while PD is high |
| PD | input | power-down of both amplifiers, active high |
| DO0, DOB0, DO1, DOB1 | output | read data of each column (Q of the read cell) and its complement |
| VDD, VSS | supply | 1.2 V nominal and ground |

A cell stores Q on its BL side, so a cell holding Q = 0 pulls BL down when its wordline rises, and the amplifier then drives DO low.

## Layout

![lp_array16x2 layout](lp_array16x2.png)

The picture is rendered from build/gds/lp_array16x2.gds by `make pictures`.

The two columns are the column stack of lp_column64 cut to 16 rows: a strap row under row 0, the 16 tiles, a strap row over row 15 and the precharge set on top. Column 1 is column 0 mirrored in x. The tile is point-symmetric, so a tile beside an unmirrored copy would meet it with its WL contact at another height, and the mirror makes the two columns share the WL contact and the VSS rail on their common edge. Column 1's BL therefore lies on its right. The wordlines run on in Metal2 from one column into the other.

An amplifier is 13.76 um wide, more than three and a half column pitches, so the two cannot sit side by side under the columns. Column 0's amplifier sits 1 um below the lower strap, and column 1's, turned half a turn, 1 um above the precharge sets. Each is centred on its own column. Its BL and BLB pins (lp_sa_deq, section Pins at the edges) sit at the same distance on either side of its axis, and so do the column's rails, so BL and BLB of a column take Metal4 jogs of the same length across the channel between the amplifier and the columns. Column 1's bitline rails run up past its precharge set to its amplifier, and column 0's run down. The precharge thus sits at the far end of column 0's bitline from its amplifier and at the near end of column 1's.

The VDD and VSS rails of both columns run on in Metal3 into both amplifiers and land with via stacks on their VDD strips and rings. SAE and PD leave the lower amplifier's left side, rise in Metal4 left of the columns and enter the upper amplifier's left side, which faces the same way after the half turn. The two PCB contacts are joined in Metal2.

Printed by the layout writer on every build (`make layouts`):

| part | size |
|---|---|
| lp_array16x2 | 18.80 um by 39.97 um, 751.2 um2 of drawn shapes; signoff reads 753.36 um2 from the bounding box of the GDS that Magic writes, 18.82 um by 40.03 um |
| columns | 7.56 um by 21.89 um, strap rows under row 0 and over row 15 |
| amplifiers | 13.76 um by 8.04 um each, 1.00 um from the columns |

The sign-off run of this tree passes DRC, LVS with 260 devices and 29 ports, and extraction with 157.1 fF of wiring. The extraction keeps capacitance only, the default, so the bitlines carry no wire resistance here, unlike lp_column64. The amplifiers' pins came with the array, and they moved the amplifiers' own figures a little (Offset bench, section Results).

## Pattern test

benches/pattern.sp writes and reads four patterns into every cell of lp_array16x2: all-0, all-1, a checkerboard (Q = 1 where row + column is odd) and its inverse. Each pattern is one block of 16 write cycles, one a row, a recovery gap and two read passes over rows 0 to 15. A read that disturbs its cell therefore shows as a wrong bit in the second pass. Both columns are written and read in every cycle, so a run judges 4 patterns x 16 rows x 2 reads x 2 columns = 256 bits. The cells start at Q = 1, so the first pattern has to flip every one of them.

### Drivers

The wordlines and bitlines are driven by devices of the kit, not by ideal switches.

| driver | devices | input |
|---|---|---|
| wordline, one a row | inverter, sg13_lv_pmos 1.2/0.13 um over sg13_lv_nmos 0.6/0.13 um | an active-low source with 30 ps edges |
| write, one a bitline | two sg13_lv_nmos of 2.0/0.13 um in series, write enable next to the bitline and data below | write enable and data sources |
| data complement, one a column | inverter, 0.6/0.13 um over 0.3/0.13 um | the data source |

PCB, SAE (60 ps edges, 0 to 100%) and PD (held low) come from sources. Every control is a plain PULSE, or a sum of PULSE trains in series where a signal changes from block to block. The outputs carry no load of the bench, so an output that nothing drives has no node and the run fails before the transient.

### Timing

One timing serves all 17 corners, and the slowest corner sets it. All times are from the start of a cycle.

| parameter | value | reason |
|---|---|---|
| wordline_start | 40 ps | PCB has risen (30 ps edge) before the wordline driver's input falls |
| sae_delay | 100 ps | SAE starts 100 ps after the wordline driver's input, which puts SAE at VDD/2 78 ps after the wordline at ss, 1.08 V, 125 C and leaves a lowest split of 107.4 mV there, the low end of the replica timer's 110 to 130 mV and above the 90 mV floor |
| read_pulse | 160 ps | the wordline driver's input rises as SAE reaches VDD |
| sense_window | 600 ps | SAE stays up 630 ps past VDD/2; the slowest read settles 295.7 ps past VDD/2 (ss, 1.08 V, -55 C) |
| guard | 120 ps | the wordline has fallen at the slowest corner before PCB falls, and in a write before the write enable falls |
| read_cycle | 2.0 ns | SO and SOB start the next read within 1.74 mV of each other at ss, 1.08 V, 125 C |
| recovery | 1.2 ns | the same restore time for the first read after the writes |
| write_pulse | 300 ps | the written cell has flipped well before its wordline falls, Q - QB at least 777 mV towards the new value |
| write_cycle | 1.0 ns | the precharge has about 400 ps to bring a bitline back from 0 V |

The 0.6 um pass PMOS of lp_sa_deq limit the read. While SAE is low they hang SO and SM, 20.4 fF together, on the bitline through 4.74 kOhm at ss, 1.08 V, 125 C, so the latch follows the split about 97 ps behind it (Sizing of lp_sa_deq, section Latch-split lag). That is longer than the 78 ps from the wordline to SAE, so the latch holds only part of the split when SAE rises. This is why the slowest read needs 296 ps to settle, and why the amplifier's restore through the same devices after SAE falls sets the read cycle.

### Judging a read

A bit is right when the output of the stored value (DO for Q = 1, DOB for Q = 0) stands below 90% of VDD as SAE crosses VDD/2 and above 90% of VDD at the strobe, the moment SAE starts to fall, while the other output stands below 10% of VDD at the strobe. Anything else is a wrong bit, a read that has not resolved by the strobe included. The first condition keeps an output that was never reset from passing as a read.

| figure | meaning |
|---|---|
| bit_errors | wrong bits out of the 256 |
| bits_judged | bits that were read and judged, 256 in a full run |
| min_split_mv | lowest V(BL) - V(BLB) as SAE crosses VDD/2, signed so that a split towards the stored value is positive |
| wordline_to_sae_ps | shortest time from the read row's wordline at VDD/2 to SAE at VDD/2 |
| settle_ps | slowest right bit: SAE at VDD/2 to the last rise of the stored value's output through 90% of VDD |
| restore_mv | largest \|V(SO) - V(SOB)\| of either amplifier as a read's wordline driver input starts to fall |
| write_mv | least Q - QB of a written cell, towards the new value, as its wordline driver input starts to rise |

The run fails, and prints no figure, when an output or an amplifier net is missing, when the transient stops early, when a read row's wordline does not rise before SAE, or when a value cannot be read. The locked row pattern holds bit_errors at 0 and our own row pattern_split holds min_split_mv at 90 mV or more, both at every corner.

### Results

From the sign-off run of this tree (`signoff run signoff/readpath.toml`, signoff 1.6c, 2026-12-23), read from the run logs under build/signoff/readpath/spec/pattern/, on the extracted lp_array16x2 (capacitance only). signoff's pattern row reads the wrong bits and our row pattern_split the lowest split.

| corner | wrong bits | bits judged | lowest split (mV) | wordline to SAE (ps) | settle (ps) | restore (mV) | write (mV) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 256 | 244.6 | 89.2 | 89.8 | 0.10 | 1178 |
| ff, 1.32 V, -55 C | 0 | 256 | 425.4 | 96.6 | 55.6 | 0.10 | 1313 |
| fs, 1.32 V, -55 C | 0 | 256 | 388.4 | 92.2 | 66.6 | 0.09 | 1317 |
| sf, 1.32 V, -55 C | 0 | 256 | 315.8 | 95.1 | 69.3 | 0.08 | 1292 |
| ss, 1.32 V, -55 C | 0 | 256 | 283.8 | 90.3 | 92.7 | 0.08 | 1315 |
| ff, 1.32 V, 125 C | 0 | 256 | 349.7 | 95.8 | 56.8 | 0.14 | 1309 |
| fs, 1.32 V, 125 C | 0 | 256 | 321.4 | 90.0 | 71.0 | 0.16 | 1316 |
| sf, 1.32 V, 125 C | 0 | 256 | 266.8 | 94.1 | 70.7 | 0.11 | 1313 |
| ss, 1.32 V, 125 C | 0 | 256 | 235.0 | 87.9 | 94.0 | 0.22 | 1316 |
| ff, 1.08 V, -55 C | 0 | 256 | 215.6 | 90.6 | 90.8 | 0.07 | 1063 |
| fs, 1.08 V, -55 C | 0 | 256 | 177.0 | 82.7 | 146.6 | 0.30 | 1063 |
| sf, 1.08 V, -55 C | 0 | 256 | 142.3 | 88.0 | 146.6 | 0.08 | 1043 |
| ss, 1.08 V, -55 C | 0 | 256 | 111.0 | 78.8 | 295.7 | 0.69 | 798 |
| ff, 1.08 V, 125 C | 0 | 256 | 201.7 | 90.8 | 83.5 | 0.12 | 1073 |
| fs, 1.08 V, 125 C | 0 | 256 | 168.2 | 82.2 | 120.4 | 0.85 | 1041 |
| sf, 1.08 V, 125 C | 0 | 256 | 140.3 | 88.0 | 117.5 | 0.15 | 1018 |
| ss, 1.08 V, 125 C | 0 | 256 | 107.4 | 77.9 | 178.7 | 1.74 | 777 |

Every bit reads right at every corner. The lowest split falls at the two ss corners at 1.08 V, and at ss, 1.08 V, 125 C it is 107.4 mV. The split is about half of what the schematic gives for the same timing (244.6 mV at tt against 419.8 mV from `signoff sim signoff/readpath.toml pattern --corner tt --schematic` on commit a57ea00, with the wordline at VDD/2 96.3 ps before SAE rather than 89.2 ps), because the extraction adds about 8.9 fF of wiring to each 16-row bitline. By hand, the split grows at 107.4 mV over 77.9 ps, 1.38 mV/ps, which with the cell's 38.75 uA at that corner (row 0 of lp_column64, Bitcell tile and column, section Read current) means about 28 fF. The line itself holds about 17 fF: 8.9 fF of wiring, about 2.7 fF of pass-gate drains, 3.1 fF of precharge drains, 1.7 fF of the write driver's drain and the amplifier's pass PMOS. The rest is SO and SM, which the open pass PMOS hang on the line, and the wordline's rise, which the hand figure does not count.

### Checks of the bench

| check | what it shows | where |
|---|---|---|
| stand-in arrays | Behavioural arrays of the same ports, written and read through the bench's own drivers. A right array gives no wrong bit, in two versions whose weakest cell, slowest output, largest amplifier residue and least written cell sit in opposite columns, and each figure picks the right one and agrees with its hand value. A cell stuck at Q = 1, a cell that flips on every read and two bits just past the 90% and 10% limits give exactly the 10 wrong bits that the four patterns predict for them, while two bits just inside them read right. A missing or undriven output, a missing amplifier or cell net, a wordline that does not rise, a run that stops early, an array with no operating point and a missing array fail. | tests/test_pattern_bench.py |
| time step | The same deck with a 10 ps step instead of 100 ps, in copies of the sign-off run folders: at ss, 1.08 V, 125 C no wrong bit either way, lowest split 107.55 against 107.38 mV, wordline to SAE 78.0 against 77.9 ps, settle 178.9 against 178.7 ps, restore 1.93 against 1.74 mV and write 928 against 777 mV; at ss, 1.08 V, -55 C no wrong bit, 110.73 against 111.04 mV, 78.8 against 78.8 ps, 275.8 against 295.7 ps, 0.84 against 0.69 mV and 1002 against 798 mV. The split and the wordline timing agree within 0.3%. The 100 ps step reads the write up to 20% lower and the settle up to 7% longer, both on the safe side, and the restore 0.2 mV lower. | `sed 's/^tran 100p/tran 10p/'` on run.sp of build/signoff/pattern17b |

### What the test does not cover

The bench runs without mismatch, as the locked row asks. With the timing above the latch holds only a small part of the bitline split when SAE rises at the ss corners at 1.08 V (about 22 mV in scratch probes of the extracted array), which is about three times the amplifier's offset sigma of 6.4 to 7.3 mV, so the margin against mismatch is thin there. With mismatch, a 90 mV split at SAE, the bitline still falling at the column's read slope and SAE from a kit sg13g2_buf_8 driving two amplifiers, some of the 40 fixed seeds read the wrong value at several corners, tt among them. The lag of the latch behind the bitlines is the open review row on the latch split (design review, case 13), which the wider pass PMOS of the amplifier's closure addresses. The scratch probes also showed both bitlines kicked 70 to 170 mV above VDD as PCB rises and the precharge PMOS turn off. The bench reads each split as SAE crosses VDD/2, long after the kick has decayed, and no row reads the kick itself.
