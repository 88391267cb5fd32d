lp_sa_deq latch split behind a ramped bitline, against a settled one
.include corner.inc
.include case.inc
.include dut.spice

.param t0=100p tedge=20p thold=2n cload=10f
.param tsae={t0 + split/slope}
.param tsettled={tsae + thold}
.csparam vdd={vdd}
.csparam slope={slope}
.csparam split={split}
.csparam tsae={tsae}
.csparam tsettled={tsettled}
.csparam tedge={tedge}

* supplies and power-down
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0

* ramped bitline, SAE at its 50% point when the split is reached
Vbl_ramp bl_ramp 0 PWL(0 {vdd} {t0} {vdd} {t0 + vdd/slope} 0)
Vblb_ramp blb_ramp 0 {vdd}
Vsae_ramp sae_ramp 0 PWL(0 0 {tsae - tedge/2} 0 {tsae + tedge/2} {vdd})
xramp bl_ramp blb_ramp sae_ramp pd q_ramp qb_ramp vdd vss lp_sa_deq
Cq_ramp q_ramp 0 {cload}
Cqb_ramp qb_ramp 0 {cload}

* settled bitline, held at the split for thold before SAE
Vbl_settled bl_settled 0 PWL(0 {vdd} {t0} {vdd} {tsae} {vdd - split})
Vblb_settled blb_settled 0 {vdd}
Vsae_settled sae_settled 0 PWL(0 0 {tsettled - tedge/2} 0 {tsettled + tedge/2} {vdd})
xsettled bl_settled blb_settled sae_settled pd q_settled qb_settled vdd vss lp_sa_deq
Cq_settled q_settled 0 {cload}
Cqb_settled qb_settled 0 {cload}

* Copies of mp1 at its bias, fed from ideal sources, so that they load
* nothing. Their model vgs - vth marks the moment the pass gate turns off.
Eso_ramp so_ramp 0 xramp.so 0 1
Xpass_ramp so_ramp sae_ramp bl_ramp vdd sg13_lv_pmos w=1u l=0.13u ng=2
Eso_settled so_settled 0 xsettled.so 0 1
Xpass_settled so_settled sae_settled bl_settled vdd sg13_lv_pmos w=1u l=0.13u ng=2

.control
save all @n.xpass_ramp.nsg13_lv_pmos[vgt] @n.xpass_settled.nsg13_lv_pmos[vgt]
let tstop = tsettled + 100e-12
tran 0.5p $&tstop 0 0.5p

let bitline = v(blb_ramp) - v(bl_ramp)
let latch = v(xramp.sob) - v(xramp.so)
let settled = v(xsettled.sob) - v(xsettled.so)
let source = v(xramp.smb) - v(xramp.sm)
let vgt_ramp = @n.xpass_ramp.nsg13_lv_pmos[vgt]
let vgt_settled = @n.xpass_settled.nsg13_lv_pmos[vgt]

* SO and SOB rest at VDD unless a node is missing or leaks
let start_ramp = abs(v(xramp.so)[0] - vdd) + abs(v(xramp.sob)[0] - vdd)
let start_settled = abs(v(xsettled.so)[0] - vdd) + abs(v(xsettled.sob)[0] - vdd)
if start_ramp > 0.01
  echo latch_split: SO and SOB of the ramped amplifier do not start at VDD
  quit 1
end
if start_settled > 0.01
  echo latch_split: SO and SOB of the settled amplifier do not start at VDD
  quit 1
end

* SAE edge: start, 50% point, pass gate off
let tstart = tsae - tedge/2
meas tran bitline_start find bitline at=$&tstart
meas tran latch_start find latch at=$&tstart
meas tran source_start find source at=$&tstart
meas tran bitline_sae find bitline at=$&tsae
meas tran latch_sae find latch at=$&tsae
meas tran toff_ramp when vgt_ramp=0 fall=1
meas tran latch_off find latch at=toff_ramp
meas tran sae_off find v(sae_ramp) at=toff_ramp
meas tran settled_sae find settled at=$&tsettled
meas tran toff_settled when vgt_settled=0 fall=1
meas tran settled_off find settled at=toff_settled

* the pass gate must turn off during the SAE edge
let tend = tsae + tedge/2
let tstart_settled = tsettled - tedge/2
let tend_settled = tsettled + tedge/2
let outside = (toff_ramp lt tstart) + (toff_ramp gt tend) + (toff_settled lt tstart_settled) + (toff_settled gt tend_settled)
if outside > 0
  echo latch_split: the pass gate does not turn off within the SAE edge
  quit 1
end

let lag_ps = 1e12*(bitline_start - latch_start)/slope
let source_start_mv = 1000*source_start
let bitline_sae_mv = 1000*bitline_sae
let latch_sae_mv = 1000*latch_sae
let latch_off_mv = 1000*latch_off
let settled_sae_mv = 1000*settled_sae
let settled_off_mv = 1000*settled_off
let ratio_sae = latch_sae/settled_sae
let ratio_off = latch_off/settled_off
echo "lag_ps = $&lag_ps"
echo "source_start_mv = $&source_start_mv"
echo "bitline_sae_mv = $&bitline_sae_mv"
echo "latch_sae_mv = $&latch_sae_mv"
echo "latch_off_mv = $&latch_off_mv"
echo "sae_off_v = $&sae_off"
echo "settled_sae_mv = $&settled_sae_mv"
echo "settled_off_mv = $&settled_off_mv"
echo "ratio_sae = $&ratio_sae"
echo "ratio_off = $&ratio_off"
.endc
.end
