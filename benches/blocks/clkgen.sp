clkgen block bench: non-overlap, phase lengths, current, settle, hold, integrator reset, power-up and rail excursion
*cells: clkgen chop_in chop_fb chop_pf chop_mid chop_rrl
.csparam vdd={vdd}
.csparam vddd={vddd}

* supplies
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}

* clock and controls at vddd level
Vclk clksrc 0 pulse(0 {vddd} 10u 10n 10n 9.99u 20u)
Rclk clksrc clk 1k
Ven ensrc 0 pwl(0 {vddd} 205u {vddd} 205.01u 0)
Ren ensrc chop_en 1k
* settle falls 10 ns after clk does, as chop_ctrl's register releases it
Vset setsrc 0 pwl(0 0 145u 0 145.01u {vddd} 180.01u {vddd} 180.02u 0)
Rset setsrc settle 1k
* rrl_en rises at 4u, then drops from 113u to 116u inside a phase 2
Vrrl rrlsrc 0 pwl(0 0 4u 0 4.01u {vddd} 113u {vddd} 113.01u 0 116u 0 116.01u {vddd})
Rrrl rrlsrc rrl_en 1k
Vpd pdsrc 0 0
Rpd pdsrc pd 1k

Xclk vdd 0 vddd clk chop_en settle rrl_en pd in1 in1b in2 in2b fb1 fb1b fb2 fb2b
+ md1 md1b md2 md2b st stb rst rstb pdh pdhb clkgen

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
Xpf fba fbb pfc pfd fb1 fb1b fb2 fb2b vdd 0 chop_pf
Cpfc pfc 0 250f
Cpfd pfd 0 250f
Vmda mda 0 0.9
Vmdb mdb 0 0.9
Xmd mda mdb mdc mdd md1 md1b md2 md2b vdd 0 chop_mid
Cmdc mdc 0 2p
Cmdd mdd 0 2p
Vrra rra 0 {vdd/2}
Vrrb rrb 0 {vdd/2}
Vrri rri 0 {vdd/3}
Vrrj rrj 0 {vdd/3}
Xrrl rra rrb rri rrj md1 md1b md2 md2b vdd 0 chop_rrl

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

* settle switch gates, integrator reset switches and their wire
Cst st 0 0.5p
Cstb stb 0 0.5p
Crst rst 0 160f
Crstb rstb 0 160f
Cpdh pdh 0 250f
Cpdhb pdhb 0 60f

* power-up: a second clkgen whose supplies ramp from zero with settle high.
* chop_en and rrl_en are high as well and pd is low, so only settle holds the reset.
Vddpu vddpu 0 pwl(0 0 10u {vdd})
Vdddpu vdddpu 0 pwl(0 0 10u {vddd})
Bclkpu clkpusrc 0 v=v(clksrc)*v(vdddpu)/{vddd}
Rclkpu clkpusrc clkpu 1k
Rsetpu vdddpu settlepu 1k
Renpu vdddpu chop_enpu 1k
Rrrlpu vdddpu rrl_enpu 1k
Rpdpu pdpu 0 1k
Xpu vddpu 0 vdddpu clkpu chop_enpu settlepu rrl_enpu pdpu in1pu in1bpu in2pu in2bpu fb1pu fb1bpu fb2pu fb2bpu
+ md1pu md1bpu md2pu md2bpu stpu stbpu rstpu rstbpu pdhpu pdhbpu clkgen
Crstpu rstpu 0 160f
Crstbpu rstbpu 0 160f

* The hint is the clk-low, settle-low state, which the operating point has anyway.
* Without it ngspice needs gmin stepping to get through the non-overlap loop.
.nodeset v(xclk.q)=0 v(xclk.qb)={vdd} v(xclk.sq)=0 v(xclk.sqb)={vdd}
+ v(xclk.p1n)={vdd} v(xclk.p2n)=0 v(xclk.d1)={vdd} v(xclk.d2)=0

.options method=gear reltol=1e-4
.tran 2n 250u

.control
save i(vdd) i(vddd)
save v(clk) v(settle) v(chop_en) v(rrl_en) v(rst) v(rstb) v(vddpu) v(rstpu) v(rstbpu)
save v(xclk.enb) v(xclk.run) v(xclk.mset) v(xclk.mb) v(xclk.m) v(xclk.sset) v(xclk.shold) v(xclk.rstd) v(xclk.rstdb)
save v(xclk.xrung.mid) v(xclk.xrun.mid) v(xclk.xmset.mid) v(xclk.xmst.mid) v(xclk.xsset.mid) v(xclk.xshold.mid) v(xclk.xslv.mid)
save v(xclk.rq) v(xclk.rqb) v(xclk.rsti) v(xclk.rstbi) v(xclk.xlsrst.ta) v(xclk.xlsrst.tb)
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
save v(pdh) v(pdhb) v(xclk.pq) v(xclk.pqb) v(xclk.pdhi) v(xclk.pdhbi) v(xclk.xlspd.ta) v(xclk.xlspd.tb)
save v(xclk.pdb) v(xclk.pdd) v(xclk.clkenb) v(xclk.clken) v(xclk.xcen.mid)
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

* levels during settle (147u to 178u) and hold (211u to 249u)
let settle_ok = 1
foreach sig in1 in2 fb1 fb2 stb
  let m = -1
  meas tran m max v({$sig}) from=147u to=178u
  if m = -1
    let failed = failed + 1
  end
  if m > vlow
    let settle_ok = 0
  end
end
foreach sig in1b in2b fb1b fb2b st
  let m = -1
  meas tran m min v({$sig}) from=147u to=178u
  if m = -1
    let failed = failed + 1
  end
  if m < vhigh
    let settle_ok = 0
  end
end
foreach sig md1 md2
  let m = -1
  meas tran m pp v({$sig}) from=147u to=178u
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
  meas tran m min v({$sig}) from=211u to=249u
  if m = -1
    let failed = failed + 1
  end
  if m < vhigh
    let held_ok = 0
  end
end
foreach sig in1b fb1b md1b in2 fb2 md2
  let m = -1
  meas tran m max v({$sig}) from=211u to=249u
  if m = -1
    let failed = failed + 1
  end
  if m > vlow
    let held_ok = 0
  end
end

* integrator reset
* rst must rise within 100 ns of rrl_en falling (113u, clk high), settle
* rising (145u) and chop_en falling (205u).
let dhalf = vddd/2
let rst_ok = 1
let at = vector(3)
let at[0] = 113u
let at[1] = 145u
let at[2] = 205u
let k = 0
foreach ev rrl_en settle chop_en
  let from = at[$&k] - 0.1u
  let to = at[$&k] + 1u
  let m = -1
  meas tran m when v($ev)=$&dhalf cross=1 from=$&from to=$&to
  if m < 0
    let failed = failed + 1
  end
  let tin = m
  let m = -1
  meas tran m when v(rst)=$&half cross=1 from=$&from to=$&to
  if m < 0
    let failed = failed + 1
  end
  let delay_ns = (m - tin)*1e9
  if delay_ns > 100
    let rst_ok = 0
  end
  echo "rst_after_{$ev}_ns = $&delay_ns"
  let k = k + 1
end

* rst must fall only at the rising clk edge that follows rrl_en rising (4u, then
* 116u with clk high) and settle falling (180u). The first fall after each
* event is timed from that edge.
let m = -1
meas tran m when v(settle)=$&dhalf fall=1 from=179u to=181u
if m < 0
  let failed = failed + 1
end
let settle_fall = m
let at[0] = 4u
let at[1] = 116u
let at[2] = settle_fall
let next = vector(3)
let next[0] = 10u
let next[1] = 130u
let next[2] = 190u
let after_clk_max = 0
let fall = vector(3)
foreach k 0 1 2
  let from = at[$k]
  let to = next[$k] + 1u
  let m = -1
  meas tran m when v(rst)=$&half fall=1 from=$&from to=$&to
  if m < 0
    let failed = failed + 1
  end
  let fall[$k] = m
  let from = next[$k] - 1u
  let m = -1
  meas tran m when v(clk)=$&dhalf rise=1 from=$&from to=$&to
  if m < 0
    let failed = failed + 1
  end
  let after_clk = fall[$k] - m
  if after_clk < 0
    let rst_ok = 0
  end
  if after_clk > 100n
    let rst_ok = 0
  end
  if after_clk > after_clk_max
    let after_clk_max = after_clk
  end
end
let settle_to_rst_us = (fall[2] - settle_fall)*1e6
let after_clk_ns = after_clk_max*1e9
echo "settle_to_rst_us = $&settle_to_rst_us"
echo "rst_fall_after_clk_max_ns = $&after_clk_ns"

* rst and rstb hold their levels between the events
let hi_from = vector(4)
let hi_to = vector(4)
let hi_from[0] = 0.5u
let hi_to[0] = 9.9u
let hi_from[1] = 113.2u
let hi_to[1] = 129.9u
let hi_from[2] = 145.2u
let hi_to[2] = 189.9u
let hi_from[3] = 205.2u
let hi_to[3] = 249u
let lo_from = vector(3)
let lo_to = vector(3)
let lo_from[0] = 10.2u
let lo_to[0] = 112.9u
let lo_from[1] = 130.2u
let lo_to[1] = 144.9u
let lo_from[2] = 190.2u
let lo_to[2] = 204.9u
foreach k 0 1 2 3
  let from = hi_from[$k]
  let to = hi_to[$k]
  let m = -1
  meas tran m min v(rst) from=$&from to=$&to
  if m = -1
    let failed = failed + 1
  end
  if m < vhigh
    let rst_ok = 0
  end
  let m = -1
  meas tran m max v(rstb) from=$&from to=$&to
  if m = -1
    let failed = failed + 1
  end
  if m > vlow
    let rst_ok = 0
  end
end
foreach k 0 1 2
  let from = lo_from[$k]
  let to = lo_to[$k]
  let m = -1
  meas tran m max v(rst) from=$&from to=$&to
  if m = -1
    let failed = failed + 1
  end
  if m > vlow
    let rst_ok = 0
  end
  let m = -1
  meas tran m min v(rstb) from=$&from to=$&to
  if m = -1
    let failed = failed + 1
  end
  if m < vhigh
    let rst_ok = 0
  end
end

* rst edges, 10 to 90 %, at settle's rise and at the release after it
let edge_max = 0
let edge_min = 1
foreach sig rst rstb
  foreach at 145u 190u
    let m = -1
    meas tran m trig v($sig) val=$&vlow cross=1 td=$at targ v($sig) val=$&vhigh cross=1 td=$at
    if m = -1
      let failed = failed + 1
    end
    let m = abs(m)
    if m > edge_max
      let edge_max = m
    end
    if m < edge_min
      let edge_min = m
    end
  end
end
let edge_min_ns = edge_min*1e9
let edge_max_ns = edge_max*1e9
echo "rst_edge_min_ns = $&edge_min_ns"
echo "rst_edge_max_ns = $&edge_max_ns"
echo "rst_pass = $&rst_ok"

* power-up: the ramped copy's rst and rstb as fractions of its vdd, once that
* is above 1 V, over the whole run with settle high
let on = v(vddpu) gt 1
let scale = v(vddpu)*on + (1 - on)
let rst_ramp_min = vecmin(v(rstpu)/scale*on + (1 - on))
let rstb_ramp_max = vecmax(v(rstbpu)/scale*on)
echo "rst_ramp_min = $&rst_ramp_min"
echo "rstb_ramp_max = $&rstb_ramp_max"
let ramp_ok = 1
if rst_ramp_min < 0.9
  let ramp_ok = 0
end
if rstb_ramp_max > 0.1
  let ramp_ok = 0
end
echo "ramp_pass = $&ramp_ok"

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
set nodes = ( $nodes rst rstb xclk.rq xclk.rqb xclk.rsti xclk.rstbi xclk.xlsrst.ta xclk.xlsrst.tb )
set nodes = ( $nodes pdh pdhb xclk.pq xclk.pqb xclk.pdhi xclk.pdhbi xclk.xlspd.ta xclk.xlspd.tb )
let top = vdd
foreach node $nodes
  let m = -1
  meas tran m max v($node) from=1u to=249u
  if m = -1
    let failed = failed + 1
  end
  if m - top > rail_over
    let rail_over = m - top
    set rail_worst = $node
  end
  let m = 1000
  meas tran m min v($node) from=1u to=249u
  if m = 1000
    let failed = failed + 1
  end
  if -m > rail_over
    let rail_over = -m
    set rail_worst = $node
  end
end
set nodes = ( xclk.clkgb xclk.clkg xclk.settleb xclk.settled xclk.xgate.mid )
set nodes = ( $nodes xclk.enb xclk.run xclk.mset xclk.mb xclk.m xclk.sset xclk.shold xclk.rstd xclk.rstdb )
set nodes = ( $nodes xclk.xrung.mid xclk.xrun.mid xclk.xmset.mid xclk.xmst.mid xclk.xsset.mid xclk.xshold.mid xclk.xslv.mid )
set nodes = ( $nodes xclk.pdb xclk.pdd xclk.clkenb xclk.clken xclk.xcen.mid )
let top = vddd
foreach node $nodes
  let m = -1
  meas tran m max v($node) from=1u to=249u
  if m = -1
    let failed = failed + 1
  end
  if m - top > rail_over
    let rail_over = m - top
    set rail_worst = $node
  end
  let m = 1000
  meas tran m min v($node) from=1u to=249u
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
