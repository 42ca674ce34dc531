towchop standby current: supply ramp with pd high, bias source off
.include cells/towchop.spice
.csparam vdd={vdd}

* supplies ramp from zero with the amplifier powered down
Vdd vdd 0 pwl(0 0 10u {vdd})
Vddd vddd 0 pwl(0 0 10u {vddd})
Vbr vbr 0 pwl(0 0 10u {vdd})

* bias source
* The chip's generator powers down with pd, its 10 Mohm included. It is fed
* from vdd through Vib, so i(vdd) counts it and i(vib) shows its share.
Vib vdd ibs 0
Bib ibs ibias i=(v(pds) < v(vddd)/2) ? 5u + v(ibs, ibias)/10meg : 0

* controls through 1 kohm: pd, settle and rrl_en high, chop_en low, clock running
Vclk clks 0 pulse(0 {vddd} 10u 10n 10n 9.99u 20u)
Rclk clks clk 1k
Ven ens 0 0
Ren ens chop_en 1k
Vset sets 0 pwl(0 0 10u {vddd})
Rset sets settle 1k
Vrrl rrls 0 pwl(0 0 10u {vddd})
Rrrl rrls rrl_en 1k
Vpd pds 0 pwl(0 0 10u {vddd})
Rpd pds pd 1k

* balanced bridge on its own source
R1 vbr inp 5k
R2 inp 0 5k
R3 vbr inn 5k
R4 inn 0 5k

Xdut vdd 0 vddd ibias clk chop_en settle rrl_en pd inp inn outp outn towchop
CLp outp 0 2p
CLn outn 0 2p

.options method=gear reltol=1e-4 trtol=1
.control
set num_threads=1
save i(vdd) i(vddd) i(vib) v(outp) v(outn) v(xdut.pdh) v(xdut.pdhb) v(xdut.vbp) v(ibias)
save v(xdut.vbnc) v(xdut.vbpc) v(xdut.vpr) v(xdut.vcmi) v(xdut.vcmo) v(xdut.vcmfb) v(xdut.g2p) v(xdut.g2n)
save v(xdut.xp) v(xdut.xn) v(xdut.vip) v(xdut.vin) v(xdut.xgm.ng) v(xdut.xint.xota.nm) v(xdut.xint.xota.nc)
save v(xdut.xint.xota.vcmfb)
tran 50n 50u 0 0.5u

* one whole clock period, 20 us after the ramp
let idd = -1
let iddd = -1
let iib = -1
meas tran idd avg i(vdd) from=30u to=50u
meas tran iddd avg i(vddd) from=30u to=50u
meas tran iib avg i(vib) from=30u to=50u
if idd = -1 | iddd = -1 | iib = -1
  echo "error: a current was not measured"
  quit 1
end

* the power-down must hold: pdh at vdd, pdhb and the outputs at vss
let pdh_min = 10
let pdhb_max = 10
let outp_max = 10
let outn_max = 10
meas tran pdh_min min v(xdut.pdh) from=30u to=50u
meas tran pdhb_max max v(xdut.pdhb) from=30u to=50u
meas tran outp_max max v(outp) from=30u to=50u
meas tran outn_max max v(outn) from=30u to=50u
if pdh_min = 10 | pdhb_max = 10 | outp_max = 10 | outn_max = 10
  echo "error: a level was not measured"
  quit 1
end
let out_max = max(outp_max, outn_max)
if pdh_min < 0.9*vdd | pdhb_max > 0.1*vdd | out_max > 0.1*vdd
  echo "error: not powered down (pdh $&pdh_min V, pdhb $&pdhb_max V, outputs up to $&out_max V)"
  quit 1
end

* every bias gate and string tap at its rail: the largest distance, in mV
let level = 0
set low = ( ibias xdut.vbnc xdut.vbpc xdut.vpr xdut.vcmi xdut.vcmo xdut.vcmfb xdut.g2p xdut.g2n )
set low = ( $low xdut.xp xdut.xn xdut.vip xdut.vin xdut.xgm.ng xdut.xint.xota.nm xdut.xint.xota.nc )
set low = ( $low xdut.xint.xota.vcmfb )
foreach node $low
  let far = -1
  meas tran far max v($node) from=30u to=50u
  if far = -1
    echo "error: no level of $node"
    quit 1
  end
  let level = max(level, far)
end
let near = -1
meas tran near min v(xdut.vbp) from=30u to=50u
if near = -1
  echo "error: no level of vbp"
  quit 1
end
let level = max(level, vdd - near)
let pd_level_mv = level*1e3
echo "pd_level_mv = $&pd_level_mv"

let idd_ua = -idd*1e6
let iddd_ua = -iddd*1e6
let ibias_ua = -iib*1e6
let standby_ua = idd_ua + iddd_ua
echo "vdd $&idd_ua uA (bias source $&ibias_ua uA of it), vddd $&iddd_ua uA"
echo "standby_ua = $&standby_ua"
.endc
.end
