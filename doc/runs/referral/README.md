# Referral of a threshold step

The sizing module refers the mismatch of the footers, the DEQ PMOS and the pass PMOS to the input through one factor each. These runs measure the three factors instead of taking them from Table 1 of the reference. Each device of lp_sa_deq gets a gate that is 20 mV worse, through an ideal DC source (below SAE for the NMOS footer, above it for the PMOS), as if its threshold were 20 mV higher. The offset bench then runs at tt with no mismatch on the schematic, and the shift of the trip point is divided by the relative change of drive that the step makes: 2 x 20 mV / (VDD - Vth) for the footer in saturation, 20 mV / (VDD - Vth) for a PMOS in triode, with Vth from the module's square-law fit.

    make -C doc/runs/referral

The runs take about 10 s, each in its own folder under /tmp/referral with the kit's .spiceinit and one thread. tests/test_referral.py checks the netlist step, the reading of the log and the factor.

Results on the record of commit 150f5e3 (footers 2.0 / 0.20 um, DEQ 0.3 / 0.13 um, pass 0.6 / 0.13 um), 2026-12-23:

| device | shift of the trip point | factor | Table 1 of the reference |
|---|---|---|---|
| footer mn4 | -7.94 mV | 0.174 V | 0.2 V |
| DEQ PMOS mp4a | +0.29 mV | 0.0118 V | 0.08 V |
| pass PMOS mp1 | -0.12 mV | 0.0049 V | 0.02 V |

On the record that the module chose with these factors (footers 2.0 / 0.13 um) the same runs give -9.22 mV and 0.181 V for the footer, +0.29 mV and 0.0118 V for the DEQ PMOS and -0.11 mV and 0.0047 V for the pass PMOS (2026-12-23). The module keeps the factors of the first record, which lie within 4% of these.

The DEQ PMOS move the trip point seven times less than Table 1 suggests. They are off while the latch decides, and their mismatch only leaves a small difference of SM against SO behind.
