towchop wake from power-down: bias levels and stage currents against their final values
.csparam vdd={vdd}
.csparam wake=40u

* supplies ramp with pd high; pd falls at 40 us with the clock stopped and settle high
Vdd vdd 0 pwl(0 0 10u {vdd})
Vddd vddd 0 pwl(0 0 10u {vddd})
Vbr vbr 0 pwl(0 0 10u {vdd})
Vpd pds 0 pwl(0 0 10u {vddd} 40u {vddd} 40.01u 0)
Rpd pds pd 1k

* bias source, off while pd is high, 10 Mohm included
Vib vdd ibs 0
Bib ibs ibias i=(v(pds) < v(vddd)/2) ? 5u + v(ibs, ibias)/10meg : 0

Vclk clks 0 0
Rclk clks clk 1k
Ven ens 0 0
Ren ens chop_en 1k
Vset sets 0 pwl(0 0 10u {vddd})
Rset sets settle 1k
Vrrl rrls 0 pwl(0 0 10u {vddd})
Rrrl rrls rrl_en 1k

* balanced bridge on its own source
R1 vbr inp 5k
R2 inp 0 5k
R3 vbr inn 5k
R4 inn 0 5k

Xdut vdd 0 vddd ibias clk chop_en settle rrl_en pd inp inn outp outn towchop
CLp outp 0 2p
CLn outn 0 2p

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(xdut.vbp) v(xdut.vbnc) v(xdut.vcmi) v(xdut.vcmo) v(xdut.vpr) v(ibias) i(vdd)
save @n.xdut.xs1.xmt.nsg13_hv_pmos[ids] @n.xdut.xs2.xl2p.nsg13_hv_pmos[ids]
save @n.xdut.xcm.xmta.nsg13_hv_pmos[ids] @n.xdut.xint.xota.xmt.nsg13_hv_pmos[ids]
save @n.xdut.xgm.xta1.nsg13_hv_pmos[ids]
tran 20n 240u 0 0.2u

let stage1 = @n.xdut.xs1.xmt.nsg13_hv_pmos[ids]
let stage2 = @n.xdut.xs2.xl2p.nsg13_hv_pmos[ids]
let cmfb = @n.xdut.xcm.xmta.nsg13_hv_pmos[ids]
let rrl_int = @n.xdut.xint.xota.xmt.nsg13_hv_pmos[ids]
let rrl_gm = @n.xdut.xgm.xta1.nsg13_hv_pmos[ids]
let supply = -i(vdd)
let vbp = v(xdut.vbp)
let vbnc = v(xdut.vbnc)
let vcmi = v(xdut.vcmi)
let vcmo = v(xdut.vcmo)
let vpr = v(xdut.vpr)
let ibias = v(ibias)

* Each final value is the mean of the last 20 us, which must itself be flat
* within 0.1 %. The wake time is the last time point outside the 1 % band,
* so it is good to the 0.2 us step.
let failed = 0
foreach name vbp vbnc vcmi vcmo vpr ibias stage1 stage2 cmfb rrl_int rrl_gm supply
  let final = 1e30
  let early = 1e30
  meas tran final avg $name from=220u to=240u
  meas tran early avg $name from=200u to=220u
  if final = 1e30 | early = 1e30
    echo "error: no final value of $name"
    let failed = failed + 1
  end
  if abs(early - final) > 1e-3*abs(final)
    echo "error: $name still moves at the end of the record"
    let failed = failed + 1
  end
  let outside = abs($name - final) gt 0.01*abs(final)
  let t = vecmax(time*outside) - wake
  if t < 0
    echo "error: $name never crosses its 1 % band after the wake"
    let failed = failed + 1
  end
  let t_us = t*1e6
  echo "wake_{$name}_us = $&t_us"
end
if failed > 0
  quit 1
end
.endc
.end
