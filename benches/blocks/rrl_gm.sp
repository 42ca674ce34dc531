rrl_gm block: transconductance, range, common-mode current, output resistance, noise and supply current
*cells: rrl_gm bias

* supply and reference
Vdd vdd 0 {vdd}
Ib vdd ibias 5u
Rib vdd ibias 10meg
Xbias vdd 0 ibias vbp vbnc vbpc vpr vcmi vcmo 0 vdd bias

* the cell on its own supply
Vddg vddg 0 {vdd}

* differential input split about vcmi
Vi vi 0 dc 0 ac 1
Ep vip vcmi vi 0 0.5
En vin vcmi vi 0 -0.5

* output level: a copy of stage2's NMOS at its 20 uA
XML2 lvl vbp vdd vdd sg13_hv_pmos w=20u l=2u
XM2 lvl lvl 0 0 sg13_hv_nmos w=4u l=1u
Elvl o1dc 0 lvl 0 1

* outputs held, currents read in the holding sources
Vop o1p o1dc dc 0 ac 0
Von o1n o1dc dc 0 ac 0
Xg vddg 0 vip vin o1p o1n vbp 0 rrl_gm

* output currents as voltages, for .noise
Hp ip 0 Vop 1
Hn in 0 Von 1

* copy 2: one gate driven alone, for its capacitance
Vg2 vip2 vcmi dc 0 ac 1
Vop2 o1p2 o1dc 0
Von2 o1n2 o1dc 0
X2 vdd 0 vip2 vcmi o1p2 o1n2 vbp 0 rrl_gm

.control
set num_threads=1
op
let idd_ua = -i(vddg)*1e6
let icm_na = (i(vop) + i(von))*1e9
let offset_na = (i(vop) - i(von))*1e9
let o1_v = v(o1p)
let vcmi_v = v(vcmi)
echo "idd_ua = $&idd_ua"
echo "icm_na = $&icm_na"
echo "offset_na = $&offset_na"
echo "o1_v = $&o1_v"
echo "vcmi_v = $&vcmi_v"

* saturation margins (Vds - Vdsat) and levels
let tail_margin = @n.xg.xta1.nsg13_hv_pmos[vds] - @n.xg.xta1.nsg13_hv_pmos[vdss]
let pair_margin = @n.xg.xpa.nsg13_hv_pmos[vds] - @n.xg.xpa.nsg13_hv_pmos[vdss]
let sink_margin = @n.xg.xsa1.nsg13_hv_nmos[vds] - @n.xg.xsa1.nsg13_hv_nmos[vdss]
let cascode_margin = @n.xg.xca1.nsg13_hv_nmos[vds] - @n.xg.xca1.nsg13_hv_nmos[vdss]
let pair_gm_us = @n.xg.xpa.nsg13_hv_pmos[gm]*1e6
let sa_v = v(xg.sa)
let nc_v = v(xg.nc)
let ng_v = v(xg.ng)
let ma_v = v(xg.ma)
echo "tail_margin = $&tail_margin"
echo "pair_margin = $&pair_margin"
echo "sink_margin = $&sink_margin"
echo "cascode_margin = $&cascode_margin"
echo "pair_gm_us = $&pair_gm_us"
echo "sa_v = $&sa_v"
echo "nc_v = $&nc_v"
echo "ng_v = $&ng_v"
echo "ma_v = $&ma_v"

* transfer over plus or minus 0.6 V
dc vi -0.6 0.6 0.005
let idiff = i(vop) - i(von)
let gm3 = deriv(idiff)
let icm = i(vop) + i(von)
meas dc gm3_zero find gm3 at=0
meas dc gm3_high find gm3 at=0.55
meas dc gm3_low find gm3 at=-0.55
meas dc idiff_high find idiff at=0.55
meas dc idiff_low find idiff at=-0.55
meas dc icm_high find icm at=0.55
meas dc icm_low find icm at=-0.55
let gm3_us = gm3_zero*1e6
let edge_ratio_high = gm3_high/gm3_zero
let edge_ratio_low = gm3_low/gm3_zero
let idiff_high_ua = idiff_high*1e6
let idiff_low_ua = idiff_low*1e6
let gm3_min_us = vecmin(gm3)*1e6
let icm_high_na = icm_high*1e9
let icm_low_na = icm_low*1e9
echo "gm3_us = $&gm3_us"
echo "edge_ratio_high = $&edge_ratio_high"
echo "edge_ratio_low = $&edge_ratio_low"
echo "idiff_high_ua = $&idiff_high_ua"
echo "idiff_low_ua = $&idiff_low_ua"
echo "gm3_min_us = $&gm3_min_us"
echo "icm_high_na = $&icm_high_na"
echo "icm_low_na = $&icm_low_na"

* gate capacitance: differential drive per gate, then one gate alone
ac lin 1 10k 10k
let cin_diff_ff = abs(imag(i(ep))/0.5)/(2*pi*10k)*1e15
let cin_ff = abs(imag(i(vg2)))/(2*pi*10k)*1e15
echo "cin_diff_ff = $&cin_diff_ff"
echo "cin_ff = $&cin_ff"

* output resistance at o1p, then at o1n, the other output held
alter @vi[acmag] = 0
alter @vop[acmag] = 1
ac lin 1 10 10
let rout_p_gohm = 1/abs(real(i(vop)))/1e9
echo "rout_p_gohm = $&rout_p_gohm"
alter @vop[acmag] = 0
alter @von[acmag] = 1
ac lin 1 10 10
let rout_n_gohm = 1/abs(real(i(von)))/1e9
echo "rout_n_gohm = $&rout_n_gohm"
alter @von[acmag] = 0
alter @vi[acmag] = 1

* differential output current noise, index 1 is 50 kHz
noise v(ip, in) vi lin 2 5k 50k 1
setplot previous
let noise_pa = onoise_spectrum[1]*1e12
let noise_5k_pa = onoise_spectrum[0]*1e12
let tails_pa = sqrt(6*onoise_n.xg.xta1.nsg13_hv_pmos[1]^2)*1e12
let pair_pa = sqrt(2*onoise_n.xg.xpa.nsg13_hv_pmos[1]^2)*1e12
let sinks_pa = sqrt(6*onoise_n.xg.xsa1.nsg13_hv_nmos[1]^2)*1e12
let resistor_pa = onoise_n.xg.xr.nr1[1]*1e12
echo "noise_pa = $&noise_pa"
echo "noise_5k_pa = $&noise_5k_pa"
echo "tails_pa = $&tails_pa"
echo "pair_pa = $&pair_pa"
echo "sinks_pa = $&sinks_pa"
echo "resistor_pa = $&resistor_pa"
.endc
.end
