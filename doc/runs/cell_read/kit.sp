kit bitcell: read current with both wordlines and all bitlines at VDD, the cell holding NT = 0
.include corner.inc
.include kit_bitcell.spice

.csparam vsupply={vdd}

Vss vss 0 0
Vdd vdd 0 {vdd}
Vwl wl 0 {vdd}
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}
* BLT is the true bitline, on the side of NT
xkit blb blb bl bl wl vdd vss wl vdd vss RM_IHPSG13_64x64_c2_1P_BITKIT_CELL
.nodeset v(xkit.nt)=0 v(xkit.nc)={vdd}

.control
let unread = 1e30
let read_ua = unread
let split = -unread
op
let read_ua = -1e6 * i(vbl)
let split = v(xkit.nc) - v(xkit.nt)
let q_mv = 1e3 * v(xkit.nt)

if read_ua >= unread
  echo kit: the current of vbl cannot be read
  quit 1
end
if read_ua > 0
else
  echo kit: vbl delivers $&read_ua uA, expected a positive current
  quit 1
end
if split > vsupply / 2
else
  echo kit: the cell does not hold NT = 0, NC - NT is $&split V
  quit 1
end

echo read_ua = $&read_ua
echo q_mv = $&q_mv
.endc
.end
