clkgen power-down: clock stopped, reset held, pdh on supply ramps of 10 us and 10 ms
*cells: clkgen
.csparam vdd={vdd}
.csparam vddd={vddd}

* running copy: pd high from 60 us to 120 us while chop_en stays high; the
* clock stops after 12 periods, so the slow ramp below runs in long steps
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vclk clksrc 0 pulse(0 {vddd} 10u 10n 10n 9.99u 20u 12)
Rclk clksrc clk 1k
Ren vddd chop_en 1k
Rset 0 settle 1k
Rrrl vddd rrl_en 1k
Vpd pdsrc 0 pwl(0 0 60.02u 0 60.03u {vddd} 120.02u {vddd} 120.03u 0)
Rpd pdsrc pd 1k
Xrun vdd 0 vddd clk chop_en settle rrl_en pd in1 in1b in2 in2b fb1 fb1b fb2 fb2b
+ md1 md1b md2 md2b st stb rst rstb pdh pdhb clkgen

* ramped copies with pd high: both supplies in 10 us, both in 10 ms, and vddd
* 50 us after vdd. pd follows vddd as chop_ctrl's output would.
Vfdd fvdd 0 pwl(0 0 10u {vdd})
Vfddd fvddd 0 pwl(0 0 10u {vddd})
Xfast fvdd 0 fvddd 0 0 fvddd fvddd fvddd f1 f1b f2 f2b g1 g1b g2 g2b
+ h1 h1b h2 h2b fst fstb frst frstb fpdh fpdhb clkgen
Vsdd svdd 0 pwl(0 0 10m {vdd})
Vsddd svddd 0 pwl(0 0 10m {vddd})
Xslow svdd 0 svddd 0 0 svddd svddd svddd s1 s1b s2 s2b t1 t1b t2 t2b
+ u1 u1b u2 u2b sst sstb srst srstb spdh spdhb clkgen
Vldd lvdd 0 pwl(0 0 10u {vdd})
Vlddd lvddd 0 pwl(0 0 50u 0 60u {vddd})
Xlate lvdd 0 lvddd 0 0 lvddd lvddd lvddd l1 l1b l2 l2b m1 m1b m2 m2b
+ n1 n1b n2 n2b lst lstb lrst lrstb lpdh lpdhb clkgen

* loads on pdh and pdhb: a dozen pull gates and the wire to five cells
Cpdh pdh 0 250f
Cpdhb pdhb 0 60f
Cfpdh fpdh 0 250f
Cfpdhb fpdhb 0 60f
Cspdh spdh 0 250f
Cspdhb spdhb 0 60f
Clpdh lpdh 0 250f
Clpdhb lpdhb 0 60f

.options method=gear reltol=1e-4
.tran 20n 10.05m 0 10u

.control
save v(clk) v(pd) v(in1) v(fb1) v(md1) v(rst) v(pdh) v(pdhb)
save v(fvdd) v(fpdh) v(fpdhb) v(frst) v(svdd) v(spdh) v(spdhb) v(srst) v(lvdd) v(lpdh) v(lpdhb) v(lrst)
run
let failed = 0
let half = vdd/2

* running copy: no chopper edge from 61 us to 120 us, rst and pdh high,
* pdhb low; after pd falls the clock runs again and the reset ends
foreach gate in1 fb1 md1
  let edges = -1
  meas tran edges max v($gate) from=61u to=120u
  let lowest = -1
  meas tran lowest min v($gate) from=61u to=120u
  if edges = -1 | lowest = -1
    let failed = failed + 1
  end
  if edges - lowest > 0.1*vdd
    echo "error: $gate switches while pd is high"
    let failed = failed + 1
  end
  let after = -1
  meas tran after when v($gate)=$&half cross=1 from=121u
  if after = -1
    echo "error: $gate does not switch again after pd falls"
    let failed = failed + 1
  end
end
let rst_min = -1
let pdh_min = -1
let pdhb_max = -1
meas tran rst_min min v(rst) from=61u to=120u
meas tran pdh_min min v(pdh) from=61u to=120u
meas tran pdhb_max max v(pdhb) from=61u to=120u
let rst_end = -1
meas tran rst_end avg v(rst) from=200u to=220u
if rst_min = -1 | pdh_min = -1 | pdhb_max = -1 | rst_end = -1
  let failed = failed + 1
end
if rst_min < 0.9*vdd | pdh_min < 0.9*vdd | pdhb_max > 0.1*vdd
  echo "error: rst or pdh low, or pdhb high, while pd is high"
  let failed = failed + 1
end
if rst_end > 0.1*vdd
  echo "error: rst still high after the wake"
  let failed = failed + 1
end

* ramped copies: pdh and rst as fractions of their vdd once that is above 1 V
foreach copy f s l
  let supply = v({$copy}vdd)
  let on = supply gt 1
  let scale = supply*on + (1 - on)
  let pdh_ramp = vecmin(v({$copy}pdh)/scale*on + (1 - on))
  let pdhb_ramp = vecmax(v({$copy}pdhb)/scale*on)
  let rst_ramp = vecmin(v({$copy}rst)/scale*on + (1 - on))
  echo "pdh_ramp_min_{$copy} = $&pdh_ramp"
  echo "pdhb_ramp_max_{$copy} = $&pdhb_ramp"
  echo "rst_ramp_min_{$copy} = $&rst_ramp"
  if pdh_ramp < 0.9 | rst_ramp < 0.9 | pdhb_ramp > 0.1
    echo "error: copy $copy does not come up powered down"
    let failed = failed + 1
  end
end
echo "failed = $&failed"
if failed > 0
  quit 1
end
.endc
.end
