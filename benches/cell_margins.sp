Static noise margins and write margin of lp_bitcell in rows 0 and 63 of lp_column64

* Two instances of the column give both halves of each butterfly. In xq a source forces
* Q of rows 0 and 63 and we read QB, in xqb it forces QB and we read Q. The inverter
* whose output is forced only feeds the source, so the loop is cut without editing the
* cell. The sources sit on the nets Qn and QBn, which carry the gates of the other
* inverter, and the drains reach them through the extracted wire pieces.

* a forced net hangs on its source through rforce, and the write lets it go through rfree
.param rforce=1m rfree=1t

Vss vss 0 0
Vdd vdd 0 {vdd}
Vpcb pcb 0 {vdd}
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}
Vwlq0 wlq0 0 0
Vwlq63 wlq63 0 0
Vwlqb0 wlqb0 0 0
Vwlqb63 wlqb63 0 0

xq bl blb pcb
+ wlq0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wlq63
+ vdd vss lp_column64

xqb bl blb pcb
+ wlqb0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wlqb63
+ vdd vss lp_column64

* Butterfly in axes turned by 45 degrees, u = (Q - QB)/sqrt(2) and v = (Q + QB)/sqrt(2)
* (Seevinck). For each u the loops below solve for the v of each half-curve, and the
* two differ by the diagonal of the square that has one corner on each curve. The loops
* are linear in the sources and each curve falls, so every u has one solution.
Vu u 0 0
Eminus uminus 0 u 0 -1

* QB as a function of Q: Q = (v + u)/sqrt(2) forced, v = u + sqrt(2) QB
Eforceq0 forceq0 0 vq0 uminus {1/sqrt(2)}
Rforceq0 forceq0 xq.q0 {rforce}
Evq0 vq0 u xq.qb0 0 {sqrt(2)}
Eforceq63 forceq63 0 vq63 uminus {1/sqrt(2)}
Rforceq63 forceq63 xq.q63 {rforce}
Evq63 vq63 u xq.qb63 0 {sqrt(2)}

* Q as a function of QB: QB = (v - u)/sqrt(2) forced, v = sqrt(2) Q - u
Eforceqb0 forceqb0 0 vqb0 u {1/sqrt(2)}
Rforceqb0 forceqb0 xqb.qb0 {rforce}
Evqb0 vqb0 uminus xqb.q0 0 {sqrt(2)}
Eforceqb63 forceqb63 0 vqb63 u {1/sqrt(2)}
Rforceqb63 forceqb63 xqb.qb63 {rforce}
Evqb63 vqb63 uminus xqb.q63 0 {sqrt(2)}

* every cell starts from Q = 1, which the write needs in rows 0 and 63
.nodeset v(xq.q0)={vdd} v(xq.qb0)=0 v(xqb.q0)={vdd} v(xqb.qb0)=0
.nodeset v(xq.q1)={vdd} v(xq.qb1)=0 v(xqb.q1)={vdd} v(xqb.qb1)=0
.nodeset v(xq.q2)={vdd} v(xq.qb2)=0 v(xqb.q2)={vdd} v(xqb.qb2)=0
.nodeset v(xq.q3)={vdd} v(xq.qb3)=0 v(xqb.q3)={vdd} v(xqb.qb3)=0
.nodeset v(xq.q4)={vdd} v(xq.qb4)=0 v(xqb.q4)={vdd} v(xqb.qb4)=0
.nodeset v(xq.q5)={vdd} v(xq.qb5)=0 v(xqb.q5)={vdd} v(xqb.qb5)=0
.nodeset v(xq.q6)={vdd} v(xq.qb6)=0 v(xqb.q6)={vdd} v(xqb.qb6)=0
.nodeset v(xq.q7)={vdd} v(xq.qb7)=0 v(xqb.q7)={vdd} v(xqb.qb7)=0
.nodeset v(xq.q8)={vdd} v(xq.qb8)=0 v(xqb.q8)={vdd} v(xqb.qb8)=0
.nodeset v(xq.q9)={vdd} v(xq.qb9)=0 v(xqb.q9)={vdd} v(xqb.qb9)=0
.nodeset v(xq.q10)={vdd} v(xq.qb10)=0 v(xqb.q10)={vdd} v(xqb.qb10)=0
.nodeset v(xq.q11)={vdd} v(xq.qb11)=0 v(xqb.q11)={vdd} v(xqb.qb11)=0
.nodeset v(xq.q12)={vdd} v(xq.qb12)=0 v(xqb.q12)={vdd} v(xqb.qb12)=0
.nodeset v(xq.q13)={vdd} v(xq.qb13)=0 v(xqb.q13)={vdd} v(xqb.qb13)=0
.nodeset v(xq.q14)={vdd} v(xq.qb14)=0 v(xqb.q14)={vdd} v(xqb.qb14)=0
.nodeset v(xq.q15)={vdd} v(xq.qb15)=0 v(xqb.q15)={vdd} v(xqb.qb15)=0
.nodeset v(xq.q16)={vdd} v(xq.qb16)=0 v(xqb.q16)={vdd} v(xqb.qb16)=0
.nodeset v(xq.q17)={vdd} v(xq.qb17)=0 v(xqb.q17)={vdd} v(xqb.qb17)=0
.nodeset v(xq.q18)={vdd} v(xq.qb18)=0 v(xqb.q18)={vdd} v(xqb.qb18)=0
.nodeset v(xq.q19)={vdd} v(xq.qb19)=0 v(xqb.q19)={vdd} v(xqb.qb19)=0
.nodeset v(xq.q20)={vdd} v(xq.qb20)=0 v(xqb.q20)={vdd} v(xqb.qb20)=0
.nodeset v(xq.q21)={vdd} v(xq.qb21)=0 v(xqb.q21)={vdd} v(xqb.qb21)=0
.nodeset v(xq.q22)={vdd} v(xq.qb22)=0 v(xqb.q22)={vdd} v(xqb.qb22)=0
.nodeset v(xq.q23)={vdd} v(xq.qb23)=0 v(xqb.q23)={vdd} v(xqb.qb23)=0
.nodeset v(xq.q24)={vdd} v(xq.qb24)=0 v(xqb.q24)={vdd} v(xqb.qb24)=0
.nodeset v(xq.q25)={vdd} v(xq.qb25)=0 v(xqb.q25)={vdd} v(xqb.qb25)=0
.nodeset v(xq.q26)={vdd} v(xq.qb26)=0 v(xqb.q26)={vdd} v(xqb.qb26)=0
.nodeset v(xq.q27)={vdd} v(xq.qb27)=0 v(xqb.q27)={vdd} v(xqb.qb27)=0
.nodeset v(xq.q28)={vdd} v(xq.qb28)=0 v(xqb.q28)={vdd} v(xqb.qb28)=0
.nodeset v(xq.q29)={vdd} v(xq.qb29)=0 v(xqb.q29)={vdd} v(xqb.qb29)=0
.nodeset v(xq.q30)={vdd} v(xq.qb30)=0 v(xqb.q30)={vdd} v(xqb.qb30)=0
.nodeset v(xq.q31)={vdd} v(xq.qb31)=0 v(xqb.q31)={vdd} v(xqb.qb31)=0
.nodeset v(xq.q32)={vdd} v(xq.qb32)=0 v(xqb.q32)={vdd} v(xqb.qb32)=0
.nodeset v(xq.q33)={vdd} v(xq.qb33)=0 v(xqb.q33)={vdd} v(xqb.qb33)=0
.nodeset v(xq.q34)={vdd} v(xq.qb34)=0 v(xqb.q34)={vdd} v(xqb.qb34)=0
.nodeset v(xq.q35)={vdd} v(xq.qb35)=0 v(xqb.q35)={vdd} v(xqb.qb35)=0
.nodeset v(xq.q36)={vdd} v(xq.qb36)=0 v(xqb.q36)={vdd} v(xqb.qb36)=0
.nodeset v(xq.q37)={vdd} v(xq.qb37)=0 v(xqb.q37)={vdd} v(xqb.qb37)=0
.nodeset v(xq.q38)={vdd} v(xq.qb38)=0 v(xqb.q38)={vdd} v(xqb.qb38)=0
.nodeset v(xq.q39)={vdd} v(xq.qb39)=0 v(xqb.q39)={vdd} v(xqb.qb39)=0
.nodeset v(xq.q40)={vdd} v(xq.qb40)=0 v(xqb.q40)={vdd} v(xqb.qb40)=0
.nodeset v(xq.q41)={vdd} v(xq.qb41)=0 v(xqb.q41)={vdd} v(xqb.qb41)=0
.nodeset v(xq.q42)={vdd} v(xq.qb42)=0 v(xqb.q42)={vdd} v(xqb.qb42)=0
.nodeset v(xq.q43)={vdd} v(xq.qb43)=0 v(xqb.q43)={vdd} v(xqb.qb43)=0
.nodeset v(xq.q44)={vdd} v(xq.qb44)=0 v(xqb.q44)={vdd} v(xqb.qb44)=0
.nodeset v(xq.q45)={vdd} v(xq.qb45)=0 v(xqb.q45)={vdd} v(xqb.qb45)=0
.nodeset v(xq.q46)={vdd} v(xq.qb46)=0 v(xqb.q46)={vdd} v(xqb.qb46)=0
.nodeset v(xq.q47)={vdd} v(xq.qb47)=0 v(xqb.q47)={vdd} v(xqb.qb47)=0
.nodeset v(xq.q48)={vdd} v(xq.qb48)=0 v(xqb.q48)={vdd} v(xqb.qb48)=0
.nodeset v(xq.q49)={vdd} v(xq.qb49)=0 v(xqb.q49)={vdd} v(xqb.qb49)=0
.nodeset v(xq.q50)={vdd} v(xq.qb50)=0 v(xqb.q50)={vdd} v(xqb.qb50)=0
.nodeset v(xq.q51)={vdd} v(xq.qb51)=0 v(xqb.q51)={vdd} v(xqb.qb51)=0
.nodeset v(xq.q52)={vdd} v(xq.qb52)=0 v(xqb.q52)={vdd} v(xqb.qb52)=0
.nodeset v(xq.q53)={vdd} v(xq.qb53)=0 v(xqb.q53)={vdd} v(xqb.qb53)=0
.nodeset v(xq.q54)={vdd} v(xq.qb54)=0 v(xqb.q54)={vdd} v(xqb.qb54)=0
.nodeset v(xq.q55)={vdd} v(xq.qb55)=0 v(xqb.q55)={vdd} v(xqb.qb55)=0
.nodeset v(xq.q56)={vdd} v(xq.qb56)=0 v(xqb.q56)={vdd} v(xqb.qb56)=0
.nodeset v(xq.q57)={vdd} v(xq.qb57)=0 v(xqb.q57)={vdd} v(xqb.qb57)=0
.nodeset v(xq.q58)={vdd} v(xq.qb58)=0 v(xqb.q58)={vdd} v(xqb.qb58)=0
.nodeset v(xq.q59)={vdd} v(xq.qb59)=0 v(xqb.q59)={vdd} v(xqb.qb59)=0
.nodeset v(xq.q60)={vdd} v(xq.qb60)=0 v(xqb.q60)={vdd} v(xqb.qb60)=0
.nodeset v(xq.q61)={vdd} v(xq.qb61)=0 v(xqb.q61)={vdd} v(xqb.qb61)=0
.nodeset v(xq.q62)={vdd} v(xq.qb62)=0 v(xqb.q62)={vdd} v(xqb.qb62)=0
.nodeset v(xq.q63)={vdd} v(xq.qb63)=0 v(xqb.q63)={vdd} v(xqb.qb63)=0

* KLU solves the two columns several times faster than the default solver, but at its
* default pivot threshold it needs about twice the Newton steps through the loops above.
* At the default reltol the loops of the kit's cell settled 0.15 mV apart in two sweeps
* through the same u, and 1e-4 costs nothing on the extracted column.
.option klu pivrel=0.1 reltol=1e-4
.csparam vsupply={vdd}
.csparam rforce={rforce}
.csparam rfree={rfree}

.control
* Vectors made before the first analysis live in the constant plot, which every later
* plot sees, so all state that outlives one sweep is made here.
let unread = 1e30
let points = 31
let span = 1.1 * vsupply / sqrt(2)
let ustep = 2 * span / (points - 1)
let split = 6
let slack = vsupply / 1000
let supply = 0
let held = 0
let row = 0
let n = 0
let k = 0
let segment = 0
let best = 0
let worst = 0
let low = 0
let high = 0
let ulow = 0
let uhigh = 0
let fine = 0
let count = 0
let gap = 0
let value = 0
foreach row 0 63
  let crossings$row = 0
  foreach lobe low high
    let peak$lobe$row = 0
    let at$lobe$row = 0
    let sign$lobe$row = 0
    let from$lobe$row = 0
    let to$lobe$row = 0
    let side$lobe$row = 0
  end
end
let level = 0
let top = 0
let bottom = 0
let wstep = 0
let newtop = 0
let newbottom = 0
let flip = 0
let above = 0
let wordline = 0

* nothing forced and every wordline off: each cell must hold the Q = 1 it was set to
foreach name rforceq0 rforceq63 rforceqb0 rforceqb63
  alter $name = $&rfree
end
op
let supply = -unread
let supply = v(vdd)
if abs(supply - vsupply) < slack
else
  echo cell_margins: the operating point with every wordline off failed
  quit 1
end
foreach col 1 2
  if $col = 1
    set q = xq.q
    set qb = xq.qb
  else
    set q = xqb.q
    set qb = xqb.qb
  end
  let row = 0
  while row < 64
    let held = -unread
    let held = v($q$&row) - v($qb$&row)
    if held > vsupply / 2
    else
      echo "cell_margins: $q$&row does not hold Q = 1, Q - QB is $&held V"
      quit 1
    end
    let row = row + 1
  end
end

* Read with the wordlines of rows 0 and 63 on, then hold with them off, both bitlines at
* VDD. A sweep of u in 30 steps finds the crossings and the peak of each lobe, and a
* sweep in sixths of a step over each peak and its neighbours finds its height.
foreach name rforceq0 rforceq63 rforceqb0 rforceqb63
  alter $name = $&rforce
end
foreach on 1 0
  if $on = 1
    set mode = read
  else
    set mode = hold
  end
  let wordline = $on * vsupply
  foreach source vwlq0 vwlq63 vwlqb0 vwlqb63
    alter $source dc = $&wordline
  end
  let uhigh = span + ustep / 2
  dc vu -$&span $&uhigh $&ustep

  foreach row 0 63
    let d = unread
    let d = v(vq$row) - v(vqb$row)
    let down = v(xq.qb$row)
    let up = v(xqb.q$row)
    let n = length(d)
    if n = points
    else
      echo cell_margins: the $mode sweep of row $row has $&n of $&points points
      quit 1
    end
    if abs(d[0]) < unread
    else
      echo cell_margins: the $mode curves of row $row cannot be read at the first point
      quit 1
    end

    * split the sweep where the curves cross, and the two lobes lie between the three crossings
    let segment = 0
    let peaklow$row = 0
    let peakhigh$row = 0
    let k = 1
    while k < n
      if abs(d[k]) < unread
      else
        echo cell_margins: the $mode curves of row $row cannot be read at point $&k
        quit 1
      end
      * the read QB must fall and the read Q rise along u, as an inverter's output does
      if down[k] - down[k - 1] > slack
        echo cell_margins: QB of row $row rises along the $mode sweep at point $&k
        quit 1
      end
      if up[k - 1] - up[k] > slack
        echo cell_margins: Q of row $row falls along the $mode sweep at point $&k
        quit 1
      end
      if (d[k - 1] >= 0) <> (d[k] >= 0)
        let segment = segment + 1
        if segment = 1
          let fromlow$row = k - 1
        end
        if segment = 2
          let tolow$row = k
          let fromhigh$row = k - 1
        end
        if segment = 3
          let tohigh$row = k
        end
        if segment > 3
          echo cell_margins: the $mode curves of row $row cross more than three times
          quit 1
        end
      end
      if segment = 1
        if abs(d[k]) > peaklow$row
          let peaklow$row = abs(d[k])
          let atlow$row = k
          let signlow$row = d[k] / abs(d[k])
        end
      end
      if segment = 2
        if abs(d[k]) > peakhigh$row
          let peakhigh$row = abs(d[k])
          let athigh$row = k
          let signhigh$row = d[k] / abs(d[k])
        end
      end
      let k = k + 1
    end
    let crossings$row = segment
    if segment = 1
      echo "cell_margins: the $mode curves of row $row cross once, so the cell has one state and no margin"
    else
      if segment = 3
      else
        echo cell_margins: the $mode curves of row $row cross $&segment times where a cell gives one or three
        quit 1
      end
    end
    let sidelow$row = 0
    let sidehigh$row = 0
  end

  * one finer sweep for each lobe, over the peaks of both rows and their neighbours
  foreach lobe low high
    let low = points
    let high = -1
    foreach row 0 63
      if crossings$row = 3
        let k = at$lobe$row - 1
        if k < low
          let low = k
        end
        let k = at$lobe$row + 1
        if k > high
          let high = k
        end
      end
    end
    if high > 0
      * the sweep stops half a step past its last point, which rounding must not drop
      let ulow = -span + low * ustep
      let fine = ustep / split
      let uhigh = -span + high * ustep + fine / 2
      dc vu $&ulow $&uhigh $&fine
      let n = length(v(u))
      let count = split * (high - low) + 1
      if n = count
      else
        echo cell_margins: the finer $mode sweep over the lobe with Q $lobe has $&n of $&count points
        quit 1
      end
      foreach row 0 63
        if crossings$row = 3
          * only the points inside the row's own lobe, whose sign is that of its peak
          let d = v(vq$row) - v(vqb$row)
          let ulow = -span + from$lobe$row * ustep
          let uhigh = -span + to$lobe$row * ustep
          let best = 0
          let k = 0
          while k < n
            let value = sign$lobe$row * d[k]
            if abs(value) < unread
            else
              echo cell_margins: the finer $mode sweep of row $row cannot be read at point $&k
              quit 1
            end
            if (v(u)[k] > ulow) & (v(u)[k] < uhigh) & (value > best)
              let best = value
            end
            let k = k + 1
          end
          * The finer sweep holds the coarse peak, so it can only find more. The two
          * sweeps reach each u from different starts, and reltol leaves their loop
          * voltages, about VDD, up to a 10000th apart.
          let gap = peak$lobe$row - best
          if gap > vsupply / 5000
            echo cell_margins: the finer $mode sweep of row $row peaks $&gap V below the coarse one in its lobe with Q $lobe
            quit 1
          end
          let side$lobe$row = 1000 * best / sqrt(2)
        end
      end
    end
  end

  let worst = unread
  foreach row 0 63
    let low = sidelow$row
    let high = sidehigh$row
    echo "cell_margins: $mode lobes of row $row, $&low mV with Q low and $&high mV with Q high"
    if low < worst
      let worst = low
    end
    if high < worst
      let worst = high
    end
  end
  if $on = 1
    set read_mv = "$&worst"
  else
    set hold_mv = "$&worst"
  end
end

* Write: row 0 of xq and row 63 of xqb hold Q = 1 with their wordline on and BLB at VDD,
* and BL falls from VDD. A DC sweep in steps of VDD/30 follows the held branch until it
* ends. A second sweep in steps of VDD/1200 then starts one coarse step above the last
* held point and runs down to the first flipped one, and it must flip the cell on the
* way. Each sweep starts from the nodesets, and the first point past the end of the
* branch costs most of the Newton steps, so more levels would cost more than they resolve.
foreach name rforceq0 rforceq63 rforceqb0 rforceqb63
  alter $name = $&rfree
end
alter vwlq0 dc = $&vsupply
alter vwlq63 dc = 0
alter vwlqb0 dc = 0
alter vwlqb63 dc = $&vsupply
let top = vsupply
let bottom = 0
let wstep = vsupply / 30
let level = 1
while level < 3
  let above = bottom - wstep / 2
  dc vbl $&top $&above -$&wstep
  let newtop = bottom
  let newbottom = top
  foreach row 0 63
    if $row = 0
      set q = xq.q0
      set qb = xq.qb0
    else
      set q = xqb.q63
      set qb = xqb.qb63
    end
    let line = v(bl)
    let held = -unread
    let held = v($q) - v($qb)
    let n = length(held)
    if held[0] > 0
    else
      echo cell_margins: $q does not hold Q = 1 at BL = $&top V where the sweep at a step of $&wstep V starts
      quit 1
    end
    let flip = -1
    let k = 0
    while k < n
      if abs(held[k]) < unread
      else
        echo cell_margins: the write sweep of $q cannot be read at point $&k
        quit 1
      end
      if held[k] > 0
        if flip >= 0
          echo cell_margins: $q returns to Q = 1 as BL falls further
          quit 1
        end
      else
        if flip < 0
          let flip = k
        end
      end
      let k = k + 1
    end
    if flip < 0
      if level = 1
        echo "cell_margins: $q never flips, even with BL at 0 V"
      else
        echo cell_margins: $q does not flip between $&top and $&bottom V at a step of $&wstep V where the coarser sweep flipped it
      end
      quit 1
    end
    let above = line[flip - 1] + wstep
    if above > newtop
      let newtop = above
    end
    if line[flip] < newbottom
      let newbottom = line[flip]
    end
    let best = 1000 * line[flip]
    if $row = 0
      set write0_mv = "$&best"
    else
      set write63_mv = "$&best"
    end
  end
  let top = newtop
  if top > vsupply
    let top = vsupply
  end
  let bottom = newbottom
  let wstep = wstep / 40
  let level = level + 1
end
echo "cell_margins: highest BL that flips the cell, $write0_mv mV in row 0 and $write63_mv mV in row 63"

* figures in mV and in percent of the corner's VDD
let best = $read_mv
echo read_snm_mv = $&best
let best = best / (10 * vsupply)
echo read_snm_pct = $&best
let best = $hold_mv
echo hold_snm_mv = $&best
let best = best / (10 * vsupply)
echo hold_snm_pct = $&best
let best = $write0_mv
let worst = $write63_mv
if worst < best
  let best = worst
end
echo write_mv = $&best
let best = best / (10 * vsupply)
echo write_pct = $&best
.endc
.end
