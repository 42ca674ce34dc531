clkgen block bench: non-overlap, phase lengths, current, settle, hold and rail excursion
*cells: clkgen chop_in chop_fb chop_mid
.csparam vdd={vdd}
.csparam vddd={vddd}

* supplies
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}

* clock and controls at vddd level
Vclk clksrc 0 pulse(0 {vddd} 10u 10n 10n 9.99u 20u)
Rclk clksrc clk 1k
Ven ensrc 0 pwl(0 {vddd} 185u {vddd} 185.01u 0)
Ren ensrc chop_en 1k
Vset setsrc 0 pwl(0 0 125u 0 125.01u {vddd} 165u {vddd} 165.01u 0)
Rset setsrc settle 1k

Xclk vdd 0 vddd clk chop_en settle in1 in1b in2 in2b fb1 fb1b fb2 fb2b
+ md1 md1b md2 md2b st stb clkgen

* chopper loads
Vina ina 0 {vdd/2+2.5m}
Vinb inb 0 {vdd/2-2.5m}
Xin ina inb inc ind in1 in1b in2 in2b vdd 0 chop_in
Cinc inc 0 4p
Cind ind 0 4p
Vfba fba 0 {vdd/2+80m}
Vfbb fbb 0 {vdd/2-80m}
Xfb fba fbb fbc fbd fb1 fb1b fb2 fb2b vdd 0 chop_fb
Cfbc fbc 0 250f
Cfbd fbd 0 250f
Vmda mda 0 0.9
Vmdb mdb 0 0.9
Xmd mda mdb mdc mdd md1 md1b md2 md2b vdd 0 chop_mid
Cmdc mdc 0 2p
Cmdd mdd 0 2p

* wire load estimates, as in towchop
CWI1 in1 0 60f
CWI1B in1b 0 60f
CWI2 in2 0 60f
CWI2B in2b 0 60f
CWF1 fb1 0 80f
CWF1B fb1b 0 80f
CWF2 fb2 0 80f
CWF2B fb2b 0 80f
CWM1 md1 0 80f
CWM1B md1b 0 80f
CWM2 md2 0 80f
CWM2B md2b 0 80f

* settle switch gates
Cst st 0 0.5p
Cstb stb 0 0.5p

* The hint is the clk-low, settle-low state, which the operating point has anyway.
* Without it ngspice needs gmin stepping to get through the non-overlap loop.
.nodeset v(xclk.q)=0 v(xclk.qb)={vdd} v(xclk.sq)=0 v(xclk.sqb)={vdd}
+ v(xclk.p1n)={vdd} v(xclk.p2n)=0 v(xclk.d1)={vdd} v(xclk.d2)=0

.options method=gear reltol=1e-4
.tran 2n 230u

.control
save i(vdd) i(vddd)
save v(in1) v(in1b) v(in2) v(in2b) v(fb1) v(fb1b) v(fb2) v(fb2b) v(md1) v(md1b) v(md2) v(md2b) v(st) v(stb)
save v(xclk.q) v(xclk.qb) v(xclk.sq) v(xclk.sqb) v(xclk.sti) v(xclk.stbi) v(xclk.p1n) v(xclk.p2n)
save v(xclk.c11) v(xclk.c12) v(xclk.c21) v(xclk.c22) v(xclk.d1) v(xclk.d1b) v(xclk.d2) v(xclk.d2b)
save v(xclk.in1n) v(xclk.in1bn) v(xclk.in2n) v(xclk.in2bn) v(xclk.fb1n) v(xclk.fb1bn) v(xclk.fb2n) v(xclk.fb2bn)
save v(xclk.md1n) v(xclk.md1bn) v(xclk.md2n) v(xclk.md2bn)
save v(xclk.xlsclk.ta) v(xclk.xlsclk.tb) v(xclk.xlsset.ta) v(xclk.xlsset.tb) v(xclk.xdl11.sn) v(xclk.xdl11.sp)
save v(xclk.xdl12.sn) v(xclk.xdl12.sp) v(xclk.xdl21.sn) v(xclk.xdl21.sp) v(xclk.xdl22.sn) v(xclk.xdl22.sp)
save v(xclk.xnor1.mid) v(xclk.xnor2.mid) v(xclk.xin1g.mid) v(xclk.xin1bg.mid) v(xclk.xin2g.mid) v(xclk.xin2bg.mid)
save v(xclk.xfb1g.mid) v(xclk.xfb1bg.mid) v(xclk.xfb2g.mid) v(xclk.xfb2bg.mid) v(xclk.xmd1g.mid) v(xclk.xmd1bg.mid)
save v(xclk.xmd2g.mid) v(xclk.xmd2bg.mid)
save v(xclk.clkgb) v(xclk.clkg) v(xclk.settleb) v(xclk.settled) v(xclk.xgate.mid)
run
let half = vdd/2
let vlow = 0.1*vdd
let vhigh = 0.9*vdd
let failed = 0
let nov_min = 1
let nov_max = -1
let dlen_max = 0

* vdd/2 crossings of every chopper gate (in, fb, md) around each clk edge.
* clk rises at 30u + 20u k and ends phase 1. A gate pair is on while either
* device is on, so a phase ends at the later and starts at the earlier crossing.
foreach ch in fb md
  let end1 = vector(5)
  let start2 = vector(5)
  let end2 = vector(4)
  let start1 = vector(4)
  foreach k 0 1 2 3 4
    let edge = 30u + 20u*$k
    foreach sig 1 1b 2 2b
      let m = -1
      let from = edge - 0.5u
      let to = edge + 1.5u
      meas tran m when v({$ch}{$sig})=$&half cross=1 from=$&from to=$&to
      if m < 0
        let failed = failed + 1
      end
      let t{$sig} = m
    end
    let end1[$k] = max(t1, t1b)
    let start2[$k] = min(t2, t2b)
    if $k < 4
      let edge = edge + 10u
      foreach sig 1 1b 2 2b
        let m = -1
        let from = edge - 0.5u
        let to = edge + 1.5u
        meas tran m when v({$ch}{$sig})=$&half cross=1 from=$&from to=$&to
        if m < 0
          let failed = failed + 1
        end
        let t{$sig} = m
      end
      let end2[$k] = max(t2, t2b)
      let start1[$k] = min(t1, t1b)
    end
  end
  let nov12 = start2[0,3] - end1[0,3]
  let nov21 = start1 - end2
  let len2 = end2 - start2[0,3]
  let len1 = end1[1,4] - start1
  let lo = vecmin(nov12)
  if vecmin(nov21) < lo
    let lo = vecmin(nov21)
  end
  let hi = vecmax(nov12)
  if vecmax(nov21) > hi
    let hi = vecmax(nov21)
  end
  let dlen = vecmax(abs(len2 - len1))
  let end1_{$ch} = end1
  let start2_{$ch} = start2
  let end2_{$ch} = end2
  let start1_{$ch} = start1
  if lo < nov_min
    let nov_min = lo
  end
  if hi > nov_max
    let nov_max = hi
  end
  if dlen > dlen_max
    let dlen_max = dlen
  end
  let lo_ns = lo*1e9
  let hi_ns = hi*1e9
  let dlen_ns = dlen*1e9
  echo "nov_{$ch}_min_ns = $&lo_ns"
  echo "nov_{$ch}_max_ns = $&hi_ns"
  echo "phase_diff_{$ch}_ns = $&dlen_ns"
end

* skew: spread of the same edge over the three choppers
let skew = 0
foreach edge end1 start2 end2 start1
  let early = {$edge}_in
  let late = {$edge}_in
  foreach ch fb md
    let early = early + (({$edge}_{$ch} - early) lt 0)*({$edge}_{$ch} - early)
    let late = late + (({$edge}_{$ch} - late) gt 0)*({$edge}_{$ch} - late)
  end
  if vecmax(late - early) > skew
    let skew = vecmax(late - early)
  end
end
let skew_ns = skew*1e9
echo "skew_ns = $&skew_ns"

* mean supply current over four whole periods
let idd = -1
let iddd = -1
meas tran idd avg i(vdd) from=30u to=110u
meas tran iddd avg i(vddd) from=30u to=110u
if idd = -1
  let failed = failed + 1
end
if iddd = -1
  let failed = failed + 1
end
let supply_ua = -(idd + iddd)*1e6

* levels during settle (127u to 163u) and hold (191u to 229u)
let settle_ok = 1
foreach sig in1 in2 fb1 fb2 stb
  let m = -1
  meas tran m max v({$sig}) from=127u to=163u
  if m = -1
    let failed = failed + 1
  end
  if m > vlow
    let settle_ok = 0
  end
end
foreach sig in1b in2b fb1b fb2b st
  let m = -1
  meas tran m min v({$sig}) from=127u to=163u
  if m = -1
    let failed = failed + 1
  end
  if m < vhigh
    let settle_ok = 0
  end
end
foreach sig md1 md2
  let m = -1
  meas tran m pp v({$sig}) from=127u to=163u
  if m = -1
    let failed = failed + 1
  end
  if m < vhigh
    let settle_ok = 0
  end
end

let held_ok = 1
foreach sig in1 fb1 md1 in2b fb2b md2b
  let m = -1
  meas tran m min v({$sig}) from=191u to=229u
  if m = -1
    let failed = failed + 1
  end
  if m < vhigh
    let held_ok = 0
  end
end
foreach sig in1b fb1b md1b in2 fb2 md2
  let m = -1
  meas tran m max v({$sig}) from=191u to=229u
  if m = -1
    let failed = failed + 1
  end
  if m > vlow
    let held_ok = 0
  end
end

* how far any clkgen node or chopper gate leaves its rails, vddd for the gating nodes
let rail_limit = 0.3
let rail_over = 0
set rail_worst = none
set nodes = ( )
set nodes = ( $nodes in1 in1b in2 in2b fb1 fb1b fb2 fb2b md1 md1b md2 md2b st stb )
set nodes = ( $nodes xclk.q xclk.qb xclk.sq xclk.sqb xclk.sti xclk.stbi xclk.p1n xclk.p2n )
set nodes = ( $nodes xclk.c11 xclk.c12 xclk.c21 xclk.c22 xclk.d1 xclk.d1b xclk.d2 xclk.d2b )
set nodes = ( $nodes xclk.in1n xclk.in1bn xclk.in2n xclk.in2bn xclk.fb1n xclk.fb1bn xclk.fb2n xclk.fb2bn )
set nodes = ( $nodes xclk.md1n xclk.md1bn xclk.md2n xclk.md2bn )
set nodes = ( $nodes xclk.xlsclk.ta xclk.xlsclk.tb xclk.xlsset.ta xclk.xlsset.tb xclk.xdl11.sn xclk.xdl11.sp )
set nodes = ( $nodes xclk.xdl12.sn xclk.xdl12.sp xclk.xdl21.sn xclk.xdl21.sp xclk.xdl22.sn xclk.xdl22.sp )
set nodes = ( $nodes xclk.xnor1.mid xclk.xnor2.mid xclk.xin1g.mid xclk.xin1bg.mid xclk.xin2g.mid xclk.xin2bg.mid )
set nodes = ( $nodes xclk.xfb1g.mid xclk.xfb1bg.mid xclk.xfb2g.mid xclk.xfb2bg.mid xclk.xmd1g.mid xclk.xmd1bg.mid )
set nodes = ( $nodes xclk.xmd2g.mid xclk.xmd2bg.mid )
let top = vdd
foreach node $nodes
  let m = -1
  meas tran m max v($node) from=1u to=229u
  if m = -1
    let failed = failed + 1
  end
  if m - top > rail_over
    let rail_over = m - top
    set rail_worst = $node
  end
  let m = 1000
  meas tran m min v($node) from=1u to=229u
  if m = 1000
    let failed = failed + 1
  end
  if -m > rail_over
    let rail_over = -m
    set rail_worst = $node
  end
end
set nodes = ( xclk.clkgb xclk.clkg xclk.settleb xclk.settled xclk.xgate.mid )
let top = vddd
foreach node $nodes
  let m = -1
  meas tran m max v($node) from=1u to=229u
  if m = -1
    let failed = failed + 1
  end
  if m - top > rail_over
    let rail_over = m - top
    set rail_worst = $node
  end
  let m = 1000
  meas tran m min v($node) from=1u to=229u
  if m = 1000
    let failed = failed + 1
  end
  if -m > rail_over
    let rail_over = -m
    set rail_worst = $node
  end
end
let rail_ok = 1
if rail_over > rail_limit
  let rail_ok = 0
end

* figures
let nov_min_ns = nov_min*1e9
let nov_max_ns = nov_max*1e9
let phase_diff_ns = dlen_max*1e9
echo "nov_min_ns = $&nov_min_ns"
echo "nov_max_ns = $&nov_max_ns"
echo "phase_diff_ns = $&phase_diff_ns"
echo "supply_ua = $&supply_ua"
echo "settle_pass = $&settle_ok"
echo "held_pass = $&held_ok"
let rail_over_mv = rail_over*1e3
echo "rail_over_mv = $&rail_over_mv"
echo "rail_worst = $rail_worst"
echo "rail_pass = $&rail_ok"
echo "meas_failed = $&failed"
.endc
.end
