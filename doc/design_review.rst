Design review table
===================

The plan of the read path was read three times against the specification before anything was built, with hand calculations and no simulation. Each finding below names the test or run that covers it in this project and its state today. A finding that concerns a part not built yet stays open with the step of the plan that builds it, and its open item is a row of signoff/pending.

State is one of: covered (the test or run exists and passes), failing (the run exists and shows the finding still holds, with a pending row), or open (the part is not built yet).

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 26 44 10

   * - #
     - finding
     - test or run
     - state
   * - 1
     - The split-source latch pair cannot share diffusion, and matched nets need equal capacitance.
     - Each strip carries the nets of one side only, and the common-centroid primitive refuses a strip shared by two nets (tests/test_layout.py). The symmetry test (ledger_pair/cap_match.py, own rows cap_match_* of signoff/readpath.toml) compares junction area and perimeter, total wiring and every coupling of SO, SM, BL and Q against SOB, SMB, BLB and QB on the extracted netlists of both cells. All pass on the strip floorplan, worst at 0.83 of the bound, on SO of lp_sa_conv (sign-off run of this tree).
     - covered
   * - 2
     - The area row is likely out of reach.
     - spec:area on every run. The first attempt came out at 681.0 um2, the strip floorplan at 116.48 um2 with the starting sizes and 111.94 um2 with the sizing module's record (third attempt), against 30 um2, all recorded in the pending row and in the lp_sa_deq document, section Area attempts, which also shows that 42 gate pitches at the kit's minimum already take 32 um2 inside the ring.
     - failing
   * - 3
     - The energy row had no budget.
     - The sense bench (benches/sense.sp) drew 58.9 fJ a sense at tt on the extracted netlist of the starting sizes against 50 fJ (sign-off run of commit 2aea215), and 55.9 fJ by hand from the node capacitance and that run's extracted wiring. Pending row readpath:spec:energy. With the sizing module's record the bench draws 55.6 fJ (doc/sense.md, sign-off run of this tree). The module predicts 56.6 fJ and finds no record of its grid under its 45 fJ budget that meets delay and offset (Sizing of lp_sa_deq, section Energy).
     - failing
   * - 4
     - PD gating sat in the delay path.
     - SAE drives the pass PMOS, footers and DEQ PMOS directly (tests/test_cells.py). Without gating, the sense bench still gave 218.7 ps at ss, 1.08 V, -55 C and 224.3 ps at 125 C against 200 ps on the extracted netlist of the starting sizes, most of it after the latch has decided (sign-off run of commit 2aea215). With the sizing module's record it gives 191.7 and 179.2 ps there, and the row fails only at ff, 1.32 V, 125 C, where no delay is counted (doc/sense.md, sign-off run of this tree). Pending row readpath:spec:delay, for the sizing of step 4.
     - failing
   * - 5
     - The offset budget counted one mismatch term.
     - The offset bench (benches/offset.sp) draws every mismatch term of the kit on every device of both variants, 40 fixed seeds at all 17 corners, in every sign-off run. The sign-off run of this tree gives a sigma of 6.4 to 7.3 mV with the sizing module's record (doc/offset.md), where the first hand sum of the starting sizes gave 7.2 to 12 mV. The sizing module's term-by-term sum comes in step 4.
     - covered
   * - 6
     - CI time had no margin on 2 cores.
     - doc/runtime.md holds the time of one offset run, of a whole sign-off run and of CI on two cores, each with the command that measured it.
     - covered
   * - 7
     - offset_total was one-sided and could miss the latch fault.
     - offset_total is two-sided and offset_systematic is a locked row. The latch_nmos_longer fault (mn1 longer in both views) fails offset_systematic at 12 of 17 corners on the strip floorplan, and the sign-off run counts the catch (doc/offset.md).
     - covered
   * - 8
     - The wake bench would have measured the wake-up glitch.
     - benches/wake.sp reads both polarities, takes an output only when it crosses VDD/2 after SAE with the other output below 10% of VDD, and takes the first grid time from which every later one reads right. tests/test_wake_bench.py runs it on stand-in cells: one that always resolves one way fails, one that reads wrong at a later grid time gives the time after it, and the glitch is never taken as a read. The sense bench reads its outputs the same way (tests/test_sense_bench.py).
     - covered
   * - 9
     - The bitcell tile fails DRC alone.
     - lp_bitcell is not in the cell list of signoff/readpath.toml. A scratch run of the kit's decks on the lone tile flags NW.c, NW.f, pSD.g and LU.a, though not LU.b (doc/bitcell.md, section The tile alone). lp_column64 carries strap rows with substrate and NWell taps under rows 0 and 31 and over row 63, and passes DRC, LVS and extraction in every sign-off run. lp_array16x2 carries the same strap rows under row 0 and over row 15 of each column, passes DRC, LVS (260 devices, 29 ports) and extraction in every sign-off run, and the locked row pattern reads it at every corner (doc/array.md).
     - covered
   * - 10
     - The first landings could not list open rows.
     - The pending list is locked with a row per part. ``signoff run`` compares the lock on every CI run, and the project narrows the rows.
     - covered
   * - 11
     - The guard-ring check passed a layout with no gates.
     - tests/test_guard_ring.py builds an empty layout, one on the wrong layer and a ring with a gap, and each fails. The guard_ring_removed fault must fail ``make check-guard-ring``.
     - covered
   * - 12
     - The replica fault could crash instead of failing.
     - The replica_nmos_dropped fault, patched below the series stack's range check (step 6).
     - open

Second review: the replica timer and the split row
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 44 10

   * - #
     - finding
     - test or run
     - state
   * - 13
     - The latch holds less split than the bitlines.
     - The split bench prints V(SO) - V(SOB) at SAE, with a floor of 72 mV (step 6). Pending row review:latch_split. The amplifier alone, with a bitline ramped at 1.3 mV/ps to 90 mV at SAE, holds 37.5 mV at ss, 1.08 V, 125 C on the schematic and 10.8 mV on the first floorplan (doc/runs/latch_split). The pass PMOS close during the SAE edge and take about half of the split, which the RC estimate of the plan leaves out.
     - failing
   * - 14
     - The lowest split had no allowance for mismatch.
     - A 40-sample split run at the two bounding conditions (step 6). Pending row review:split_mismatch. From the kit's mismatch library a 0.30/0.13 um pass gate has sigma(Vth) = 19.7 mV, and a 3-sigma step takes 11 to 17% off the cell current (hand figure and DC runs of a cell).
     - open
   * - 15
     - The timer was signed off without the row driver and wordline load.
     - lp_wl_driver and a 32-cell wordline load in the split bench (step 6). Pending row review:wordline_load.
     - open
   * - 16
     - The split row loaded SAE with one amplifier.
     - The split bench at 8 and 16 amplifiers (step 6). Pending row review:sae_load.
     - open
   * - 17
     - The read bitline was shorter than 64 rows.
     - lp_column64 gives the uncut 64-row bitline pair, 39.1 fF on BL and on BLB at tt in the extracted netlist (benches/bitline_cap.sp, own rows bitline_match, bitline_cap_bl and bitline_cap_blb, sign-off run of this tree). The split bench that reads a row on it, with the replica segment from a second column, comes in step 6. Pending row review:uncut_bitline.
     - open

Third review: the strip floorplan, the timer's word load and the floors
-----------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 44 10

   * - #
     - finding
     - test or run
     - state
   * - 18
     - The word-sized SAE driver alone passes the split ceiling.
     - A decoder-matched delay ahead of the addressed wordline, split bench at both word widths (step 6). Pending row review:decoder_delay.
     - open
   * - 19
     - The wiring budget did not fit the energy row.
     - Own rows wiring_so, wiring_sob, wiring_sm and wiring_smb of both cells on the extracted netlist of the strip floorplan. In the sign-off run of this tree SO carries 6.14 fF against 3 fF and SM 3.05 fF against 1.5 fF (6.33 and 3.04 fF with the starting sizes), with three recorded attempts in doc/lp_sa_deq.md and pending rows. The sense bench draws 55.6 fJ a sense on it at tt, against 50 fJ (doc/sense.md).
     - failing
   * - 20
     - The latch split lags more because mp4a hangs SM on SO.
     - The sizing module predicts R(mp1)(C(SO) + C(SM)) for every record, and a transient of mp1 charging SO and SM agreed with it within 1% at tt for the record before the edge pins, commit f2bc47a (doc/sizing.md, section Second simulations). The chosen record misses the 25 ps budget at ss, 1.08 V, 125 C with 96.7 ps, and its latch holds a quarter of a ramped 90 mV split there on the extracted netlist (section Latch-split lag). The comparison with the split bench comes in step 6. Pending row review:latch_split.
     - failing
   * - 21
     - The replica fault would no longer fail the split row.
     - The lowest split placed between 110 and 130 mV, and the replica_nmos_dropped fault (step 6). Pending row review:fault_window.
     - open
   * - 22
     - An exact mirror image cannot be drawn.
     - The strip floorplan is drawn as a left half and its mirror, with one crossing per pair at the axis (tests/test_layout.py checks that all else is mirror-symmetric). The symmetry test passes on both cells, and offset_systematic is 0.60 to 0.75 mV at all 17 corners in the sign-off run of this tree, against 0.00 mV on the schematic (doc/offset.md).
     - covered

Fourth review: the closure of the amplifier and the timer's word
-----------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 44 10

   * - #
     - finding
     - test or run
     - state
   * - 23
     - The amplifier was judged at an SAE edge that no driver of a word delivers.
     - The amplifier benches ramp SAE in 20 ps. With a 60 ps edge the delay fails at ss, 1.08 V, -55 C. Pending row readpath:spec:delay.
     - failing

Cases of the second review
--------------------------

A second reading of the plan, with hand calculations and no simulation, filed five cases. They are the findings 13 to 17 above, which the plan already carries as rules for the timer and the split bench of step 6. Each was checked again here with the shortest run that the parts built so far allow.

.. list-table::
   :header-rows: 1
   :widths: 4 8 50 12

   * - case
     - finding
     - check
     - state
   * - 1
     - 13
     - Held, and worse than the case estimated. doc/runs/latch_split ramps BL on lp_sa_deq alone at one corner at a time. The latch holds 37.5 to 48.1 mV of 90 and 150 mV bitline splits on the schematic and 9.3 to 14.8 mV on the first floorplan, against the 55 and 63 mV of the case.
     - not built yet, listed
   * - 2
     - 14
     - Held in a hand calculation. sigma(Vth) of the pass gate is 19.7 mV from the kit's mismatch library, and 3 sigma costs 11 to 17% of cell current in DC runs of a cell at tt and at ss, 125 C.
     - not built yet, listed
   * - 3
     - 15
     - Needs the timer, the row driver and the column. Rule in the plan, case on the pending list.
     - not built yet, listed
   * - 4
     - 16
     - Needs the timer and its SAE driver. Rule in the plan, case on the pending list.
     - not built yet, listed
   * - 5
     - 17
     - lp_column64 is built and signed off. The split bench on it needs the timer. Rule in the plan, case on the pending list.
     - not built yet, listed

