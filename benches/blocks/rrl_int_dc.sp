rrl_int block: OTA gain at five output levels, input offset, node levels and current
*cells: bias rrl_int

* supplies and reference
Vdd vdd 0 {vdd}
Ib vdd ibias 5u
Rib vdd ibias 10meg
Xbias vdd 0 ibias vbp vbnc vbpc vpr vcmi vcmo 0 vdd bias
Vddi vddi 0 {vdd}

* inputs at vcmi, ip moved by the swept source
Vx ip vcmi 0
Vin in vcmi 0
Xota vddi 0 ip in vip vin vip vin vcmi vbp 0 rrl_ota
Cgp vip 0 50f
Cgn vin 0 50f

.control
set failed = 0
op
let idd_ua = -i(vddi)*1e6
let vcmi_v = v(vcmi)
let vip_v = v(vip)
let fold_v = v(xota.fa)
let nc_v = v(xota.nc)
let tail_v = v(xota.tail)
let vcmfb_v = v(xota.vcmfb)
let nm_v = v(xota.nm)
let pa_v = v(xota.pa)
echo "idd_ua = $&idd_ua"
echo "vcmi_v = $&vcmi_v"
echo "vip_v = $&vip_v"
echo "fold_v = $&fold_v"
echo "nc_v = $&nc_v"
echo "nm_v = $&nm_v"
echo "tail_v = $&tail_v"
echo "pa_v = $&pa_v"
echo "vcmfb_v = $&vcmfb_v"

* coarse sweep finds the window where vi passes plus and minus 0.6 V
dc vx -5m 5m 1u
let vi = v(vip) - v(vin)
meas dc lo when vi=-0.6
meas dc hi when vi=0.6
if lo >= hi
  set failed = 1
end
let margin = (hi - lo)*0.05
let start = lo - margin
let stop = hi + margin
let step = (stop - start)/4000
set start_s = "$&start"
set stop_s = "$&stop"
set step_s = "$&step"

* fine sweep across the window
dc vx $start_s $stop_s $step_s
let vi = v(vip) - v(vin)
let vcm_out = (v(vip) + v(vin))/2 - v(vcmi)
let gain = deriv(vi)
meas dc vos when vi=0
meas dc cm0 find vcm_out when vi=0
let vos_mv = vos*1e3
let vcm_out_mv = cm0*1e3
echo "vos_mv = $&vos_mv"
echo "vcm_out_mv = $&vcm_out_mv"
meas dc gain_m055 find gain when vi=-0.55
meas dc gain_m040 find gain when vi=-0.4
meas dc gain_0 find gain when vi=0
meas dc gain_p040 find gain when vi=0.4
meas dc gain_p055 find gain when vi=0.55
meas dc cm_m055 find vcm_out when vi=-0.55
meas dc cm_p055 find vcm_out when vi=0.55
echo "gain_m055 = $&gain_m055"
echo "gain_m040 = $&gain_m040"
echo "gain_0 = $&gain_0"
echo "gain_p040 = $&gain_p040"
echo "gain_p055 = $&gain_p055"
echo "failed = $failed"
.endc
.end
