rrl_int block: release step and settling after a charge step of 1 pF x 30 mV
*cells: bias rrl_int

* supplies and reference
Vdd vdd 0 {vdd}
Ib vdd ibias 5u
Rib vdd ibias 10meg
Xbias vdd 0 ibias vbp vbnc vbpc vpr vcmi vcmo 0 vdd bias
Vddi vddi 0 {vdd}

* reset for 5 us and again from 40 us, 5 ns edges as from clkgen
Vrst rst 0 pwl(0 {vdd} 5u {vdd} 5.005u 0 40u 0 40.005u {vdd})
Vrstb rstb 0 pwl(0 0 5u 0 5.005u {vdd} 40u {vdd} 40.005u 0)

* vcmi through a probe, which reads the cell's DC load on it
Vvcmi vcmi vcmix 0
Xint vddi 0 ip in vip vin vcmix vpr vbp rst 0 rrl_int
Cgp vip 0 50f
Cgn vin 0 50f

* sense capacitors, 4 units a side, their far plates stepped by +30 and -30 mV
* at 15 us, then to plus and minus 0.55 V at 30 us, which takes vi near 0.55 V
Vsp sp 0 pwl(0 {vdd/2} 15u {vdd/2} 15.01u {vdd/2+0.03} 30u {vdd/2+0.03} 30.1u {vdd/2+0.55})
Vsn sn 0 pwl(0 {vdd/2} 15u {vdd/2} 15.01u {vdd/2-0.03} 30u {vdd/2-0.03} 30.1u {vdd/2-0.55})
XCSP1 ip sp cap_cmim w=12.9u l=12.9u
XCSP2 ip sp cap_cmim w=12.9u l=12.9u
XCSP3 ip sp cap_cmim w=12.9u l=12.9u
XCSP4 ip sp cap_cmim w=12.9u l=12.9u
XCSN1 in sn cap_cmim w=12.9u l=12.9u
XCSN2 in sn cap_cmim w=12.9u l=12.9u
XCSN3 in sn cap_cmim w=12.9u l=12.9u
XCSN4 in sn cap_cmim w=12.9u l=12.9u
CWP ip 0 20f
CWN in 0 20f

.options method=gear reltol=1e-4
.control
save v(vip) v(vin) v(ip) v(in) v(vcmi) i(vvcmi) i(vddi)
tran 5n 45u
let vi = v(vip) - v(vin)
let vcm_out = (v(vip) + v(vin))/2 - v(vcmi)

* reset: current into vcmi and supply current
meas tran vcmi_load_na avg i(vvcmi) from=3u to=5u
meas tran idd_reset avg i(vddi) from=3u to=5u
let vcmi_load_na = vcmi_load_na*1e9
let idd_ua = -idd_reset*1e6
echo "vcmi_load_na = $&vcmi_load_na"
echo "idd_ua = $&idd_ua"

* release step, read 5 us after the release
meas tran vi_reset find vi at=4.9u
meas tran vi_released find vi at=10u
meas tran cm_released find vcm_out at=10u
let release_mv = (vi_released - vi_reset)*1e3
let cm_released_mv = cm_released*1e3
echo "release_mv = $&release_mv"
echo "cm_released_mv = $&cm_released_mv"

* charge step: settling to 1 % of the step
meas tran vi_final find vi at=29.9u
let step = vi_final - vi_released
let band = abs(step)*0.01
let distance = abs(vi - vi_final) - band
meas tran t_out when distance=0 cross=last from=15u to=29.9u
let settle_us = (t_out - 15u)*1e6
let step_mv = step*1e3
echo "step_mv = $&step_mv"
echo "settle_us = $&settle_us"
meas tran vi_at_17 find vi at=17u
let residual_2us_pct = abs(vi_at_17 - vi_final)/abs(step)*100
echo "residual_2us_pct = $&residual_2us_pct"

* reset from a large vi
meas tran vi_high find vi at=39.9u
meas tran vi_reset2 find vi at=42u
let vi_high_mv = vi_high*1e3
let reset_mv = vi_reset2*1e3
echo "vi_high_mv = $&vi_high_mv"
echo "reset_mv = $&reset_mv"
.endc
.end
