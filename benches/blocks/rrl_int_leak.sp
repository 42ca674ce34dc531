rrl_int block: input levels and vi under 1 pA of leakage into the inputs, ff_hot
*cells: bias rrl_int

* supplies and reference
Vdd vdd 0 {vdd}
Ib vdd ibias 5u
Rib vdd ibias 10meg
Xbias vdd 0 ibias vbp vbnc vbpc vpr vcmi vcmo 0 vdd bias

* reset for the first 10 us, leakage on at 100 us
Vrst rst 0 pwl(0 {vdd} 10u {vdd} 10.005u 0)
Vrstb rstb 0 pwl(0 0 10u 0 10.005u {vdd})

* The outer loop takes a share k of vi away each half period through Cs. Its
* average is a current of k Cint vi / T in antiphase into ip and in, here with
* k at its lowest, 0.1: 10 nS.

* a: 1 pA into ip, outer loop present
Xa vdd 0 ipa ina vipa vina vcmi vpr vbp rst 0 rrl_int
Ila 0 ipa pwl(0 0 100u 0 101u 1p)
Gla ipa 0 vipa vina 10n
Glb 0 ina vipa vina 10n
Cgpa vipa 0 50f
Cgna vina 0 50f
XCSA ipa 0 cap_cmim w=25.8u l=25.8u
XCNA ina 0 cap_cmim w=25.8u l=25.8u

* b: +1 pA into ip and -1 pA into in, outer loop present
Xb vdd 0 ipb inb vipb vinb vcmi vpr vbp rst 0 rrl_int
Ilpb 0 ipb pwl(0 0 100u 0 101u 1p)
Ilnb inb 0 pwl(0 0 100u 0 101u 1p)
Glc ipb 0 vipb vinb 10n
Gld 0 inb vipb vinb 10n
Cgpb vipb 0 50f
Cgnb vinb 0 50f
XCSB ipb 0 cap_cmim w=25.8u l=25.8u
XCNB inb 0 cap_cmim w=25.8u l=25.8u

* c: as b without the outer loop, so Cint integrates the leakage
Xc vdd 0 ipc inc vipc vinc vcmi vpr vbp rst 0 rrl_int
Ilpc 0 ipc pwl(0 0 100u 0 101u 1p)
Ilnc inc 0 pwl(0 0 100u 0 101u 1p)
Cgpc vipc 0 50f
Cgnc vinc 0 50f
XCSC ipc 0 cap_cmim w=25.8u l=25.8u
XCNC inc 0 cap_cmim w=25.8u l=25.8u

.options method=gear reltol=1e-4
.control
save v(vcmi) v(ipa) v(ina) v(vipa) v(vina) v(ipb) v(inb) v(vipb) v(vinb) v(ipc) v(inc) v(vipc) v(vinc)
tran 10u 70m
let via = v(vipa) - v(vina)
let vib = v(vipb) - v(vinb)
let vic = v(vipc) - v(vinc)
let ipa_mv = (v(ipa) - v(vcmi))*1e3
let ina_mv = (v(ina) - v(vcmi))*1e3
let ipb_mv = (v(ipb) - v(vcmi))*1e3
let inb_mv = (v(inb) - v(vcmi))*1e3

* levels at the end, vi against its value before the leakage
meas tran via0 find via at=90u
meas tran vib0 find vib at=90u
meas tran vic0 find vic at=90u
meas tran a_ip_mv find ipa_mv at=70m
meas tran a_in_mv find ina_mv at=70m
meas tran a_vi find via at=70m
meas tran b_ip_mv find ipb_mv at=70m
meas tran b_in_mv find inb_mv at=70m
meas tran b_vi find vib at=70m
meas tran c_vi_20 find vic at=20m
meas tran c_vi find vic at=70m
let a_dvi_uv = (a_vi - via0)*1e6
let b_dvi_uv = (b_vi - vib0)*1e6
let c_dvi_mv_20ms = (c_vi_20 - vic0)*1e3
let c_dvi_mv = (c_vi - vic0)*1e3
echo "a_ip_mv = $&a_ip_mv"
echo "a_in_mv = $&a_in_mv"
echo "a_dvi_uv = $&a_dvi_uv"
echo "b_ip_mv = $&b_ip_mv"
echo "b_in_mv = $&b_in_mv"
echo "b_dvi_uv = $&b_dvi_uv"
echo "c_dvi_mv_20ms = $&c_dvi_mv_20ms"
echo "c_dvi_mv = $&c_dvi_mv"

* pseudo-resistance from the common-mode half of a's leakage, and the time it takes
let pseudo_r_gohm = (a_ip_mv - b_ip_mv)*1e-3/0.5p/1e9
echo "pseudo_r_gohm = $&pseudo_r_gohm"
let shift = ipa_mv - ipb_mv
let target = (a_ip_mv - b_ip_mv)*(1 - exp(-1))
meas tran t_rise when shift=target rise=1
let tau_ms = (t_rise - 100u)*1e3
echo "tau_ms = $&tau_ms"
.endc
.end
