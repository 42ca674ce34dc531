stage1 block input common-mode sweep: gm1 and tail headroom
*cells: stage1 bias cmfb
.param vo1=1.0

* supply and reference
Vdd vdd 0 {vdd}
Ib vdd ibias 5u
Rib vdd ibias 10meg
Xbias vdd 0 ibias vbp vbnc vbpc vpr vcmi vcmo 0 vdd bias

* both inputs on one swept source
Vcm xcm 0 1
Vinp xp xcm 0
Vinn xn xcm 0

Xs1 vdd 0 xp xn o1p o1n vbp vbpc vbnc ibias vcmfb stage1

* common-mode amplifier at its balance point, for vcmfb
Xcm vdd 0 vcmo vcmo vcmo vbp vcmfb 0 cmfb

* outputs held as in the noise bench, near their ss_cold level
Vo1 o1dc 0 {vo1}
Lop o1p o1dc 1meg
Lon o1n o1dc 1meg

.control
save v(vdd) v(xcm) v(vcmi) v(xs1.tail) v(xs1.da) @n.xs1.xma1.nsg13_hv_pmos[gm] @n.xs1.xma2.nsg13_hv_pmos[gm] @n.xs1.xmb1.nsg13_hv_pmos[gm] @n.xs1.xmb2.nsg13_hv_pmos[gm] @n.xs1.xmt.nsg13_hv_pmos[ids]
op
let vcmi_v = v(vcmi)
echo "vcmi_v = $&vcmi_v"

* The sweep runs on past 1.85 V so that the tail limit is found even above the window.
dc vcm 0.6 2.5 0.01
let failed = 0
let vsd = v(vdd) - v(xs1.tail)
let pair_vsd = v(xs1.tail) - v(xs1.da)
let gm_a = (@n.xs1.xma1.nsg13_hv_pmos[gm] + @n.xs1.xma2.nsg13_hv_pmos[gm])*1e6
let gm_b = (@n.xs1.xmb1.nsg13_hv_pmos[gm] + @n.xs1.xmb2.nsg13_hv_pmos[gm])*1e6
let tail = @n.xs1.xmt.nsg13_hv_pmos[ids]*1e6
let count = length(vsd)
if count < 191
  let failed = failed + 1
end

* table at every 50 mV from 0.6 to 1.85 V
let k = 0
while k <= 125
  let at = v(xcm)[k]
  let sd = vsd[k]
  let ga = gm_a[k]
  let gb = gm_b[k]
  let it = tail[k]
  let pd = pair_vsd[k]
  echo "vcm = $&at gm1_a_us = $&ga gm1_b_us = $&gb tail_vsd = $&sd tail_ua = $&it pair_vsd = $&pd"
  let k = k + 5
end

* lowest level with gm1 within 5 % of its largest value
let gm_peak = vecmax(gm_a)
let first = -1
let k = count - 1
while k >= 0
  if gm_a[k] >= 0.95*gm_peak
    let first = k
  end
  let k = k - 1
end
if first <= 0
  let failed = failed + 1
end
if first > 0
  let vcm_min = v(xcm)[first]
  echo "gm1_peak_us = $&gm_peak"
  echo "vcm_min_v = $&vcm_min"
end

* highest level with 0.25 V across the tail, interpolated on the 10 mV grid
let last = -1
let k = 0
while k < count
  if vsd[k] >= 0.25
    let last = k
  end
  let k = k + 1
end
if last < 0
  let failed = failed + 1
end
if last = count - 1
  let failed = failed + 1
end
if last >= 0
  if last < count - 1
    let x1 = v(xcm)[last]
    let x2 = v(xcm)[last + 1]
    let y1 = vsd[last]
    let y2 = vsd[last + 1]
    let vcm_max = x1 + (0.25 - y1)*(x2 - x1)/(y2 - y1)
    let gm_max = gm_a[last] + (vcm_max - x1)*(gm_a[last + 1] - gm_a[last])/(x2 - x1)
    let tail_max = tail[last] + (vcm_max - x1)*(tail[last + 1] - tail[last])/(x2 - x1)
    echo "vcm_max_v = $&vcm_max"
    echo "gm1_at_max_us = $&gm_max"
    echo "tail_at_max_ua = $&tail_max"
  end
end
echo "check_failed = $&failed"
if failed > 0
  quit 1
end
.endc
.end
