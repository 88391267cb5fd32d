lp_bitcell: read current with the wordline and both bitlines at VDD, the cell holding Q = 0
.include corner.inc
.include cells.spice

.csparam vsupply={vdd}

Vss vss 0 0
Vdd vdd 0 {vdd}
Vwl wl 0 {vdd}
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}
xcell bl blb wl vdd vss lp_bitcell
.nodeset v(xcell.q)=0 v(xcell.qb)={vdd}

.control
let unread = 1e30
let read_ua = unread
let split = -unread
op
let read_ua = -1e6 * i(vbl)
let split = v(xcell.qb) - v(xcell.q)
let q_mv = 1e3 * v(xcell.q)

if read_ua >= unread
  echo ours: the current of vbl cannot be read
  quit 1
end
if read_ua > 0
else
  echo ours: vbl delivers $&read_ua uA, expected a positive current
  quit 1
end
if split > vsupply / 2
else
  echo ours: the cell does not hold Q = 0, QB - Q is $&split V
  quit 1
end

echo read_ua = $&read_ua
echo q_mv = $&q_mv
.endc
.end
