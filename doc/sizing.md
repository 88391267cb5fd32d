# Sizing of lp_sa_deq

The starting sizes of lp_sa_deq in ledger_pair/sizing.py rest on the square-law hand calculation below. We fit the square law of the SRAM macro paper "An Ultra-High Speed 1.7ns Access 1Mb CMOS SRAM macro" (section "A New Sense Amplifier", equations (1) and (2)) to the kit's PSP models, take the capacitance of the latch nodes from the starting netlist, and hold each device group against the sizing budgets of the plan. Numbers are given to two digits and are estimates. Where a factor is a guess, or is read from Table 1 of the reference, the text says so.

The pass PMOS, the energy and the area miss their budgets with the starting values. The offset and the delay meet theirs.

| budget | limit | estimate | from | status |
|---|---|---|---|---|
| offset sigma, tt | 10.5 mV | 7.2 mV (12 mV with the footer factor at its upper end) | offset sum below | met, with the footer referral as the open factor |
| offset sigma, ss 1.08 V | 10.5 mV | 7.6 mV at 125 C, 8.1 mV at -55 C | offset sum below | met |
| delay, ss 1.08 V 125 C | 170 ps | 140 ps | delay estimate below | met |
| delay, ss 1.08 V -55 C | 170 ps | 150 ps | delay estimate below | met |
| energy, tt | 45 fJ | 48 fJ in node capacitance alone, about 53 fJ with a guessed 10% of short-circuit current | energy estimate below | missed |
| R(mp1)(C(SO) + C(SM)), ss 1.08 V 125 C | 25 ps | 43 ps, wiring ignored | nodes.ss_125 | missed, mp1 would need about 1.8 um |
| area | 30 um2 | 681 um2 (first floorplan) | signoff run of this tree | missed, redrawn in a later step |

## Runs

A figure marked with a run name comes from the decks in doc/runs/square_law. `make -C doc/runs/square_law` runs every deck at every corner, one ngspice process at a time, each in its own folder under /tmp/square_law with the kit's .spiceinit, PDK=ihp-sg13g2 and one thread. It prints one `run name = value` line per figure. A single run is repeated by its name, for example `make -C doc/runs/square_law nodes.ss_125`. The run name is the deck followed by the corner file (tt.inc for tt, 1.2 V, 25 C, ss_125.inc and ss_m55.inc for ss, 1.08 V, 125 C and -55 C). The whole set takes about a second.

| run | deck | what it prints |
|---|---|---|
| square_law.tt, .ss_125, .ss_m55 | square_law.sp | Id of one sg13_lv_nmos (W = 1 um, L = 0.13, 0.20 and 0.26 um) and one sg13_lv_pmos (L = 0.13 and 0.26 um) at Vgs = VDD/2 and VDD with Vds = VDD, the fitted Vth and beta, the on-resistance of a 1 um / 0.13 um PMOS at Vgs = -VDD and Vds = -50 mV, and the gate capacitance from the AC gate current at 1 MHz |
| nodes.tt, .ss_125, .ss_m55 | nodes.sp | the starting devices of lp_sa_deq at the precharge bias (SAE and PD low, BL, BLB and every latch node at VDD) with SO and SM driven together by an AC source, the capacitance of every device terminal on SO and on SM, their sum, R(mp1) from the real part of its current, and the capacitance of QB with its 10 fF load |

## Square-law parameters

For each device, sqrt(Id) is taken as a straight line through the two points Va = VDD/2 and Vb = VDD (magnitudes for the PMOS), which is equation (2) of the reference:

    Vth  = Va - sqrt(Ia) (Vb - Va) / (sqrt(Ib) - sqrt(Ia))
    beta = 2 ((sqrt(Ib) - sqrt(Ia)) / (Vb - Va))^2

| device (W = 1 um) | Vth tt | Vth ss 125 C | Vth ss -55 C | beta tt | beta ss 125 C | beta ss -55 C | Id(VDD) tt | Id(VDD) ss 125 C | Id(VDD) ss -55 C |
|---|---|---|---|---|---|---|---|---|---|
| nmos, L = 0.13 um | 0.41 V | 0.38 V | 0.48 V | 1.3 mA/V2 | 0.87 mA/V2 | 1.3 mA/V2 | 400 uA | 220 uA | 230 uA |
| nmos, L = 0.20 um | 0.32 V | 0.30 V | 0.43 V | 0.97 mA/V2 | 0.66 mA/V2 | 1.2 mA/V2 | 380 uA | 200 uA | 240 uA |
| nmos, L = 0.26 um | 0.28 V | 0.27 V | 0.40 V | 0.82 mA/V2 | 0.55 mA/V2 | 1.0 mA/V2 | 340 uA | 180 uA | 230 uA |
| pmos, L = 0.13 um | 0.37 V | 0.36 V | 0.48 V | 0.61 mA/V2 | 0.47 mA/V2 | 0.71 mA/V2 | 210 uA | 120 uA | 130 uA |
| pmos, L = 0.26 um | 0.36 V | 0.33 V | 0.44 V | 0.28 mA/V2 | 0.21 mA/V2 | 0.36 mA/V2 | 100 uA | 60 uA | 73 uA |

All from square_law.tt, square_law.ss_125 and square_law.ss_m55 (vth_*, beta_*, id_b_*). The fitted Vth is the intercept of the straight line and lies below the model's own threshold.

The NMOS threshold falls with length in this kit (0.41 V at 0.13 um to 0.28 V at 0.26 um at tt), and beta does not scale with 1/L. An NMOS at L = 0.26 um therefore carries 85% of the current of one at 0.13 um at VDD and 1.7 times as much at VDD/2 (id_a_n26 against id_a_n13). Long latch and footer NMOS cost gate capacitance but hardly any drive, which is why the matched NMOS are drawn long.

The PMOS on-resistance of 1 um / 0.13 um is 2.0 kOhm at tt, 2.9 kOhm at ss 125 C and 2.5 kOhm at ss -55 C (ron_p13). A device of width W has R/W.

The gate capacitance with the channel on, from the AC gate current with drain, source and bulk at one potential, is 2.0 fF/um (NMOS) and 1.6 fF/um (PMOS) at L = 0.13 um and 3.7 and 3.3 fF/um at L = 0.26 um (square_law.tt, cg_cn*, cg_cp*). The slope between the two lengths gives 12.7 fF/um2 for the NMOS and 13.1 fF/um2 for the PMOS (cg_area_n, cg_area_p), and the ss corners lie within 7% of that. With the channel off it is 1.3 and 1.5 fF/um for the NMOS and 1.1 and 1.4 fF/um for the PMOS (cg_fn*, cg_fp*).

## Mismatch model

The kit's mismatch values are in $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib. They are applied to every instance by the sg13_lv_nmos and sg13_lv_pmos subcircuits of sg13g2_moslv_mod_mismatch.lib, which the mos_tt_mismatch, mos_ss_mismatch and other mismatch sections of cornerMOSlv.lib include. Each value is one sigma.

| parameter | sg13_lv_nmos | sg13_lv_pmos | applied as |
|---|---|---|---|
| sg13g2_lv_*_delvto_mm | 0.0039 | 0.0022 | delvto = agauss(0, value / sqrt(m l w 1e12)), so sigma(Vth) = 3.9 or 2.2 mV um / sqrt(WL) |
| sg13g2_lv_*_factuo_mm | 0.005 | 0.0033 | factuo = agauss(1, value / sqrt(m l w 1e12)), a mobility factor of 0.5% or 0.33% um / sqrt(WL) |
| sg13g2_lv_*_dw_mm | 4e-9 | 4e-9 | w = agauss(w, value), 4 nm on the total width |
| sg13g2_lv_*_dl_mm | 2e-9 | 2e-9 | l = agauss(l, value), 2 nm on the length |

The w of the subcircuit is the total width over all fingers, so the area terms use W L of the whole device. The W and L terms are drawn once per instance and do not shrink with area. A pair has sqrt(2) times the sigma of one device. In this kit a change of L also moves Vth, so we turn the 2 nm of L into a step of Vth and of beta with the slopes of the fits at the device's length.

## Latch NMOS and PMOS

We take the overdrive and gm of the latch at its metastable point at tt, with the footer in triode, mn1 and mp0 in saturation, VV at VDD and no body effect:

    I = beta_f ((VDD - Vth_f) V(SM) - V(SM)^2 / 2) = beta_n / 2 (Vm - V(SM) - Vth_n)^2 = beta_p / 2 (VDD - Vm - |Vth_p|)^2

With the fitted parameters this gives Vm = 0.47 V, V(SM) = 14 mV and 24 uA per side, an overdrive of 0.17 V for mn1 and 0.38 V for mp0, and gm_n = 0.28 mS and gm_p = 0.13 mS. The weak latch PMOS set the current there.

The latch NMOS mn1 and mn3 (2.0 um / 0.26 um, WL = 0.52 um2) have sigma(Vth) = 3.9 / sqrt(0.52) = 5.4 mV per device. Their current-factor terms refer to the input as (Vov / 2) times the relative beta step. The mobility factor of 0.69% and the width term of 0.20% give 0.59 and 0.17 mV. Between L = 0.20 and 0.26 um the fits give dVth/dL = -0.62 mV/nm and d(beta)/beta/dL = -0.30 %/nm, so the 2 nm of L move Vth by 1.2 mV and beta by 0.59%, which partly cancel to 0.76 mV at the input. That is 5.5 mV per device and 7.8 mV for the pair, with the latch NMOS gate taken as the input node as in a conventional latch.

The DEQ lowers this figure. The reference explains it with equations (1) and (2). In a conventional latch the sources of mn1 and mn3 sit wherever the last cycle left them, so the devices enter the sense with a large Vds in saturation (equation (2)), where a step of Vth changes the current at once. The DEQ PMOS hold Vds at 0 while SAE is low, so both devices start from the corner of equation (1) where Ids is small for either sign of the Vth step, and the split on SO and SOB acts before the mismatch does. We do not model this and take the factor from Table 1. A 5% length step on mn1 and mn3 costs 16 mV in the conventional latch and 9 mV with DEQ (cases 1 and 7), and a 5% width step costs 3 mV and 0 mV (case 2). We therefore scale the pair figure by 9/16 to 4.4 mV. This is an estimate, and the offset bench with lp_sa_conv will measure the ratio in this kit.

The latch PMOS mp0 and mp2 (1.2 um / 0.26 um, WL = 0.31 um2) have sigma(Vth) = 2.2 / sqrt(0.31) = 3.9 mV per device. The mobility factor (0.59%), the width term (0.33%) and the length term (0.77%, the PMOS Vth hardly moves with L) add to 1.0% of beta, or 1.9 mV at the PMOS overdrive. That is 4.4 mV per device and 6.2 mV per pair. The PMOS conduct only once SO and SOB have fallen by a threshold, and at the metastable point they carry gm_p / (gm_n + gm_p) = 0.31 of the decision. The PMOS pair thus adds 1.9 mV at the input. This weight is an estimate too. Table 1 (cases 4 and 9) gives 1 to 2 mV for a 5% step on the latch PMOS, in line with a small weight.

Both pairs are drawn at L = 0.26 um for area, at little cost in drive (see the fits above). The NMOS width sets the offset of the largest term, and every fF of gate on SO costs 1.4 fJ per sense. The gates of mn3 and mp2 are 2.2 and 1.5 fF of C(SO) (nodes.ss_125).

## Footers

When SAE rises, the footers mn4 and mn5 (2.0 um / 0.20 um) are in saturation and pull SM and SMB down.

| corner | footer at Vgs = Vds = VDD | latch NMOS at Vgs = Vds = VDD | footer in triode, 1 / (beta_f (VDD - Vth_f)) |
|---|---|---|---|
| tt | 750 uA | 680 uA | 590 Ohm |
| ss 1.08 V 125 C | 400 uA | 360 uA | 970 Ohm |
| ss 1.08 V -55 C | 480 uA | 470 uA | 670 Ohm |

Currents are 2 um times id_b_n20 and id_b_n26 of square_law at each corner. Each footer carries at least the full current of its latch NMOS, so it does not limit the regeneration, and at the metastable current SM stays within 14 mV of VSS at tt.

A footer mismatch makes SM fall at a different rate from SMB, which acts on the source of the latch NMOS. We write this as

    dV_in = k_f dI_f / I_f,   dI_f / I_f = 2 dVth / (VDD - Vth_f) together with dbeta / beta

Per device, sigma(Vth) = 3.9 / sqrt(0.40) = 6.2 mV gives 1.4% at gm/I = 2.3 /V (tt). The mobility factor (0.79%), the width term (0.20%) and the length term (0.29%, Id at VDD moves by -0.15 %/nm near 0.20 um) bring this to 1.65% per device and 2.3% per pair. The factor k_f is read from Table 1 (case 3). A 5% footer width step moves the DEQ latch from 35 to 45 mV, so k_f = 0.2 V, and the footers add 4.7 mV at tt. That factor is the weakest link of the offset estimate. If the latch decided only once SM had fallen by a full NMOS threshold, k_f would be about 0.45 V and the footers alone would add 10.5 mV. Table 1 ranks the footers as the worst pair of the DEQ latch (cases 3 and 8, 10 and 17 mV over the mismatch-free case).

The length of 0.20 um comes from offset. At 0.13 um the same width has WL = 0.26 um2 and gm/I = 2.5 /V, and the footer term rises to 6.2 mV (8.3 mV in total) for 7% more current. At 0.26 um the footer current falls to that of the latch NMOS (680 uA at tt) and leaves no margin.

## Offset sum

| pair | W / L (um) | per device | referral to the input | sigma at the input, tt |
|---|---|---|---|---|
| latch NMOS mn1, mn3 | 2.0 / 0.26 | 5.4 mV Vth, 0.59, 0.17 and 0.76 mV from factor, W and L | 1 (conventional), times 9/16 with DEQ (Table 1) | 4.4 mV |
| latch PMOS mp0, mp2 | 1.2 / 0.26 | 3.9 mV Vth, 1.9 mV from beta | gm_p / (gm_n + gm_p) = 0.31 | 1.9 mV |
| footers mn4, mn5 | 2.0 / 0.20 | 1.65% of current | k_f = 0.2 V (Table 1, case 3) | 4.7 mV |
| DEQ PMOS mp4a, mp4b | 0.5 / 0.13 | 2.4% of on-resistance | 0.08 V (Table 1, case 6, 4 mV for 5%) | 2.7 mV |
| pass PMOS mp1, mp3 | 1.0 / 0.13 | 2.0% of on-resistance | at most 0.02 V (Table 1, case 5, 0 to 1 mV for 5%) | 0.6 mV |
| sum in quadrature | | | | 7.2 mV |

For the DEQ and pass PMOS, which sit in triode at Vgs = -VDD, the Vth term is dVth / (VDD - |Vth_p|) of the on-resistance (1.0% and 0.73% per device), and the mobility factor (1.3% and 0.92%), the width term (0.80% and 0.40%) and the length term (1.5%, beta goes with 1/L) are added in quadrature.

The same sum at ss, 1.08 V is 7.6 mV at 125 C and 8.1 mV at -55 C. The footer term grows there (5.1 and 5.9 mV) because gm/I of the footer rises as VDD - Vth_f shrinks. All three figures meet the budget of 10.5 mV, with k_f = 0.2 V. With k_f at its upper end the tt sum is 12 mV and misses. Capacitance differences of SO and SM are systematic and belong to the offset_systematic row, not to this sum.

## Pass PMOS

The latch split lags the bitline split by the bitline slope times R(mp1)(C(SO) + C(SM)), because while SAE is low mp4a hangs SM on SO. We take the capacitance from nodes.ss_125, with SO and SM driven together and SOB and SMB held, which is how the node moves while one bitline falls. Wiring is ignored here.

| node | device terminal | kind | C at ss 1.08 V 125 C |
|---|---|---|---|
| SO | mp1 drain | junction, channel on | 0.92 fF |
| SO | mp0 drain | junction | 0.78 fF |
| SO | mn1 drain | junction | 1.3 fF |
| SO | mp4a source | junction, channel on | 0.64 fF |
| SO | mn3 gate | gate, off | 2.2 fF |
| SO | mp2 gate | gate, off | 1.5 fF |
| SO | inverter gates (mpqb, mnqb) | gate | 1.8 fF |
| SO | total (c_so) | | 9.1 fF |
| SM | mn1 source | junction | 1.4 fF |
| SM | mn4 drain | junction | 1.2 fF |
| SM | mp4a drain | junction, channel on | 0.64 fF |
| SM | four end dummies of mn1, both terminals on SM | junction | 3.5 fF |
| SM | total (c_sm) | | 6.8 fF |

The off gates give less than the 1 um devices of square_law suggest (1.5 fF/um for an NMOS at L = 0.26 um), because at precharge their sources and drains sit at VDD over a grounded bulk. R(mp1) at Vds = 0 is 2.7 kOhm (nodes.ss_125, r_mp1), close to the 2.9 kOhm um at 50 mV of square_law.ss_125.

    R(mp1) (C(SO) + C(SM)) = 2.7 kOhm x 15.9 fF = 43 ps

This misses the budget of 25 ps by a factor of 1.7 (tau_lag of nodes.ss_125). It is 29 ps at tt and 36 ps at ss -55 C. With the other capacitances as they are, mp1 would need a width of about 1.8 um, since 0.92 fF of its own drain grows with it. The shorted end dummies of mn1 put 3.5 fF, more than half of C(SM), on SM. With those dummies on VSS, 1.4 um would do, and 1.7 um with the target wiring of 2 fF on SO and 1 fF on SM added back. These widths are hand results for the sizing module and are not applied to sizing.py.

## DEQ PMOS

The DEQ PMOS only have to bring SM back to SO while SAE is low. After a sense, SM and SMB are at VSS. When SAE falls, mp4a (0.5 um / 0.13 um) first charges C(SM) in saturation, at half of id_b_p13, until SM is within a threshold of SO, and then settles with the time constant of its on-resistance.

| corner | R(mp4a) | R C(SM) | saturated phase | within 1% (saturated phase plus 5 R C) |
|---|---|---|---|---|
| tt | 3.9 kOhm | 26 ps | 23 ps | 150 ps |
| ss 1.08 V 125 C | 5.8 kOhm | 39 ps | 40 ps | 240 ps |
| ss 1.08 V -55 C | 5.0 kOhm | 33 ps | 50 ps | 220 ps |

R is twice ron_p13 of square_law, C(SM) is c_sm of nodes at the same corner, and the saturated phase is C(SM) |Vth_p| over the saturated current. A residual that is the same on both sides does not move the trip point, so settling within 1% is ample. The SAE-low phase, precharge and bitline evaluation together, must therefore last at least about 0.25 ns at ss 125 C. The benches do not fix this phase yet, and the sense bench and the timer must hold SAE low at least that long.

While a bitline falls, SM follows SO through the same R C of about 40 ps at ss 125 C, comparable to the pass lag. SM on the falling side then sits slightly above SO when SAE rises. This does not show in the offset bench, which holds its inputs, but the split bench will see it. A wider DEQ PMOS would shorten both times but adds capacitance to SO, SM and SAE.

## Header

The header mph (2.0 um / 0.13 um) has half the on-resistance of ron_p13, 0.99 kOhm at tt and 1.5 kOhm at ss 125 C. At the metastable point both latch PMOS draw 24 uA each, and VV drops by 47 mV at tt. That lowers the PMOS overdrive from 0.38 to 0.33 V, gm_p by 12%, and it lengthens the regeneration time constant by about 4%. The peak current comes after the decision, when one latch PMOS restores the node that stays high at full gate drive (1.2 um times id_b_p26, 120 uA at tt, 72 uA at ss 125 C). The drop is then 0.12 V at tt and 0.10 V at ss 125 C. The restore does not lie on the delay path, which runs through the falling node. The plan has no budget row for this drop, and we keep the header at 2.0 um.

## Output inverters

Each inverter (NMOS 0.5 um / 0.13 um, PMOS 1.0 um / 0.13 um) drives 10 fF plus its own drains, 11.2 fF in all (nodes.tt, c_qb). The output that counts for the delay rises, because its inverter sits on the falling latch node, so the PMOS drives it:

    t_inv = C(QB) (VDD / 2) / Id_p(VDD) = 11.2 fF x 0.54 V / 120 uA = 50 ps at ss 1.08 V 125 C

It is 47 ps at ss -55 C (130 uA) and 32 ps at tt. We add 30% for the slope of the falling latch node, which is a guess, and use 65 and 61 ps.

The 10 fF load alone costs C VDD^2 = 14.4 fJ per sense at tt, and 16 fJ with the inverter's own drains. The two inverter gates put 1.9 fF on SO at tt, or 2.7 fJ.

## Delay

The delay from SAE to the output at ss, 1.08 V is the footer turn-on, the regeneration from the 100 mV input to VDD/2 and the inverter.

| part | how | ss 1.08 V 125 C | ss 1.08 V -55 C |
|---|---|---|---|
| footer turn-on | C(SM) Vth_n / I_f, plus 10 ps of SAE edge above its 50% point (guess) | 4.5 + 10 ps | 5.6 + 10 ps |
| regeneration | tau ln(0.54 V / 0.1 V) = 1.7 tau, tau = C(SO) / (gm_n + gm_p) at the metastable point | tau = 37 ps, 62 ps | tau = 42 ps, 71 ps |
| output inverter | t_inv with the 30% slope allowance | 65 ps | 61 ps |
| total | | 140 ps | 150 ps |

At ss 125 C the metastable point gives gm_n = 0.17 mS and gm_p = 0.081 mS, and at ss -55 C 0.15 and 0.068 mS, with C(SO) from nodes at each corner. The metastable gm is on the slow side, because the latch NMOS start the sense with a larger overdrive. Both totals meet the budget of 170 ps.

## Energy

The energy per sense at tt is the charge that VDD, BL and BLB supply to restore every node that swings. One of SO and SOB falls and is restored, both SM and SMB fall (the DEQ couples each to its own latch node, and both footers pull), and one output rises.

| node | C at tt (nodes.tt) | E = C VDD^2 |
|---|---|---|
| SO or SOB | 9.2 fF | 13 fJ |
| SM and SMB | 2 x 6.5 fF | 19 fJ |
| Q or QB, with the 10 fF load | 11.2 fF | 16 fJ |
| total, node capacitance | | 48 fJ |

The short-circuit current of the latch and the inverters is not in this table, and we guess it at 10%, which gives about 53 fJ. The starting values thus miss the budget of 45 fJ in node capacitance alone, and with the guessed short-circuit share they exceed the specification of 50 fJ too. The target wiring of the strip floorplan (2 fF on SO, 1 fF on SM and on SMB) would add 5.8 fJ. The largest item that needs no resizing is the shorted end dummies of mn1 and mn3 on SM and SMB (2 x 3.4 fF, 9.7 fJ). With those on VSS the node capacitance comes to 38 fJ and the estimate to about 42 fJ without wiring.

## Area

Area is not a hand calculation here. The first floorplan of these sizes came out at 681 um2 against 30 um2 (lp_sa_deq.area_um2 of the signoff run of this tree), and the mirrored strip floorplan of a later step redraws it.
