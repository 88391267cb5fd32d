* Bitline capacitance of lp_column64, BL and BLB each ramped alone

* Every wordline low and the precharge off, so the bitline carries its wire,
* 64 pass-gate drains and the precharge drains. Each bitline is biased at
* {vbias} below VDD, halfway down a read's swing, and driven alone by a
* small-signal source; C = Im(I) / (2 pi f) at {freq}.
.param vbias=0.1 freq=1meg
.csparam freq={freq}

Vss vss 0 0
Vdd vdd 0 {vdd}
Vpcb pcb 0 {vdd}
Vwl wloff 0 0
Vbl bl 0 DC {vdd - vbias} AC 1
Vblb blb 0 DC {vdd - vbias} AC 0
xcol bl blb pcb wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff
+ wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff
+ wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff
+ wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff
+ wloff wloff vdd vss lp_column64

.control
let unread = 1e30
let bl_ff = unread
let blb_ff = unread

* ngspice counts a source's current into its positive terminal, so a
* capacitive load reads as a negative imaginary part
ac lin 1 $&freq $&freq
let bl_ff = -1e15 * imag(i(vbl)) / (2 * pi * freq)
alter @vbl[acmag] = 0
alter @vblb[acmag] = 1
ac lin 1 $&freq $&freq
let blb_ff = -1e15 * imag(i(vblb)) / (2 * pi * freq)

* a bitline that is not connected reads near zero
foreach name bl_ff blb_ff
  let value = $name
  if value >= unread
    echo bitline_cap: $name cannot be read
    quit 1
  end
  if value > 1
  else
    echo bitline_cap: $name reads $&value fF, which no connected bitline gives
    quit 1
  end
end

let larger = bl_ff
let smaller = blb_ff
if blb_ff > bl_ff
  let larger = blb_ff
  let smaller = bl_ff
end
let mismatch_pct = 100 * (larger - smaller) / smaller
echo bl_ff = $&bl_ff
echo blb_ff = $&blb_ff
echo mismatch_pct = $&mismatch_pct
.endc
.end
