stage1 block noise: flicker and thermal share of each device at 50 kHz
*cells: stage1 bias cmfb

* supply and reference
Vdd vdd 0 {vdd}
Ib vdd ibias 5u
Rib vdd ibias 10meg
Xbias vdd 0 ibias vbp vbnc vbpc vpr vcmi vcmo 0 vdd bias

* inputs at vcmi, test source in xp
Vinp xp vcmi dc 0 ac 1
Vinn xn vcmi dc 0

Xs1 vdd 0 xp xn o1p o1n vbp vbpc vbnc ibias vcmfb stage1

* common-mode amplifier at its balance point, for vcmfb
Xcm vdd 0 vcmo vcmo vcmo vbp vcmfb 0 cmfb

* output level: a copy of stage2's NMOS at its 20 uA
XML2 lvl vbp vdd vdd sg13_hv_pmos w=20u l=2u
XM2 lvl lvl 0 0 sg13_hv_nmos w=4u l=1u
Elvl o1dc 0 lvl 0 1

* outputs held at DC only
* 1 MH is above 3e10 ohm at 5 kHz, far above the stage's output resistance, so
* the outputs sit at stage2's level in the operating point and are free at the noise points.
Lop o1p o1dc 1meg
Lon o1n o1dc 1meg

.control
op

* operating point
let gm_side_a_us = (@n.xs1.xma1.nsg13_hv_pmos[gm] + @n.xs1.xma2.nsg13_hv_pmos[gm])*1e6
let gm_side_b_us = (@n.xs1.xmb1.nsg13_hv_pmos[gm] + @n.xs1.xmb2.nsg13_hv_pmos[gm])*1e6
let gm_load_us = (@n.xs1.xmla.nsg13_hv_nmos[gm] + @n.xs1.xmsa.nsg13_hv_nmos[gm])*1e6
let tail_ua = @n.xs1.xmt.nsg13_hv_pmos[ids]*1e6
let hold_p_na = i(lop)*1e9
let hold_n_na = i(lon)*1e9
let o1_v = v(o1p)
let vcmi_v = v(vcmi)
let vcmfb_v = v(vcmfb)
echo "o1_v = $&o1_v"
echo "vcmi_v = $&vcmi_v"
echo "vcmfb_v = $&vcmfb_v"
echo "hold_p_na = $&hold_p_na"
echo "hold_n_na = $&hold_n_na"
echo "tail_ua = $&tail_ua"
echo "gm_side_a_us = $&gm_side_a_us"
echo "gm_side_b_us = $&gm_side_b_us"
echo "gm_load_us = $&gm_load_us"

* Two points per device with pts_per_summary 1. Index 0 is 5 kHz, index 1 is 50 kHz.
noise v(o1p,o1n) vinp lin 2 5k 50k 1
setplot previous
let failed = 0
let f1 = 50e3
let f2 = 5e3
let gain = onoise_spectrum/inoise_spectrum

* per-device vectors under short names
* PSP names both its channel and its edge flicker source "flicker", and the edge
* one is zero here. The named vector is only a check on the split below.
foreach dev xmt xma1 xma2 xmb1 xmb2 xmca xmcb
  let out_{$dev} = onoise_n.xs1.{$dev}.nsg13_hv_pmos
  let named_{$dev} = onoise_n.xs1.{$dev}.nsg13_hv_pmos_flicker
  let rgate_{$dev} = onoise_n.xs1.{$dev}.nsg13_hv_pmos_rgate
  let ef_{$dev} = @n.xs1.{$dev}.nsg13_hv_pmos[lp_ef]
end
foreach dev xmna xmnb xmla xmlb xmsa xmsb
  let out_{$dev} = onoise_n.xs1.{$dev}.nsg13_hv_nmos
  let named_{$dev} = onoise_n.xs1.{$dev}.nsg13_hv_nmos_flicker
  let rgate_{$dev} = onoise_n.xs1.{$dev}.nsg13_hv_nmos_rgate
  let ef_{$dev} = @n.xs1.{$dev}.nsg13_hv_nmos[lp_ef]
end

* split into K/f^ef + W, referred to the input
let sum_stage1 = 0
foreach dev xmt xma1 xma2 xmb1 xmb2 xmca xmcb xmna xmnb xmla xmlb xmsa xmsb
  let s = (out_{$dev}/gain)^2
  let a1 = f1^(0 - ef_{$dev})
  let a2 = f2^(0 - ef_{$dev})
  let pfl = (s[1] - s[0])/(a1 - a2)*a1
  let pwh = s[1] - pfl
  let floor_psd = 1e-4*s[1] + 1e-26
  if pfl < 0 - floor_psd
    let failed = failed + 1
  end
  if pwh < 0 - floor_psd
    let failed = failed + 1
  end
  if pfl < 0
    let pfl = 0
  end
  if pwh < 0
    let pwh = 0
  end
  let pfl_{$dev} = pfl
  let pwh_{$dev} = pwh
  let prg_{$dev} = (rgate_{$dev}[1]/gain[1])^2
  let sum_stage1 = sum_stage1 + s[1]
  let fl_nv = sqrt(pfl)*1e9
  let wh_nv = sqrt(pwh)*1e9
  let named_nv = named_{$dev}[1]/gain[1]*1e9
  if abs(fl_nv - named_nv) > 0.02*named_nv + 0.01
    let failed = failed + 1
  end
  let ef = ef_{$dev}
  echo "$dev flicker_nv = $&fl_nv thermal_nv = $&wh_nv ef = $&ef model_flicker_nv = $&named_nv"
end

* groups
let pair_fl_nv = sqrt(pfl_xma1 + pfl_xma2 + pfl_xmb1 + pfl_xmb2)*1e9
let pair_th_nv = sqrt(pwh_xma1 + pwh_xma2 + pwh_xmb1 + pwh_xmb2)*1e9
let pair_rgate_nv = sqrt(prg_xma1 + prg_xma2 + prg_xmb1 + prg_xmb2)*1e9
let load_fl_nv = sqrt(pfl_xmla + pfl_xmlb + pfl_xmsa + pfl_xmsb)*1e9
let load_th_nv = sqrt(pwh_xmla + pwh_xmlb + pwh_xmsa + pwh_xmsb)*1e9
let cascode_fl_nv = sqrt(pfl_xmca + pfl_xmcb + pfl_xmna + pfl_xmnb)*1e9
let cascode_th_nv = sqrt(pwh_xmca + pwh_xmcb + pwh_xmna + pwh_xmnb)*1e9
let tail_fl_nv = sqrt(pfl_xmt)*1e9
let tail_th_nv = sqrt(pwh_xmt)*1e9
let stage1_fl_nv = sqrt(pair_fl_nv^2 + load_fl_nv^2 + cascode_fl_nv^2 + tail_fl_nv^2)
let stage1_th_nv = sqrt(pair_th_nv^2 + load_th_nv^2 + cascode_th_nv^2 + tail_th_nv^2)
echo "pair_flicker_nv = $&pair_fl_nv"
echo "pair_thermal_nv = $&pair_th_nv"
echo "pair_gate_resistance_nv = $&pair_rgate_nv"
echo "load_flicker_nv = $&load_fl_nv"
echo "load_thermal_nv = $&load_th_nv"
echo "cascode_flicker_nv = $&cascode_fl_nv"
echo "cascode_thermal_nv = $&cascode_th_nv"
echo "tail_flicker_nv = $&tail_fl_nv"
echo "tail_thermal_nv = $&tail_th_nv"
echo "stage1_flicker_nv = $&stage1_fl_nv"
echo "stage1_thermal_nv = $&stage1_th_nv"

* everything else (bias, cmfb, the reference resistor) from the total
let total_psd = inoise_spectrum[1]^2
let rest_psd = total_psd - sum_stage1
if rest_psd < 0 - 1e-4*total_psd
  let failed = failed + 1
end
if rest_psd < 0
  let rest_psd = 0
end
let rest_nv = sqrt(rest_psd)*1e9
let total_nv = inoise_spectrum[1]*1e9
let total_5k_nv = inoise_spectrum[0]*1e9
let gain_50k = gain[1]
echo "rest_nv = $&rest_nv"

* referred to the bridge through the input capacitors (32 Cu in, 1 Cu feedback)
let cp_side = @n.xs1.xma1.nsg13_hv_pmos[cgg] + @n.xs1.xma1.nsg13_hv_pmos[cgsol] + @n.xs1.xma1.nsg13_hv_pmos[cgdol]
let cp_side = cp_side + @n.xs1.xma2.nsg13_hv_pmos[cgg] + @n.xs1.xma2.nsg13_hv_pmos[cgsol] + @n.xs1.xma2.nsg13_hv_pmos[cgdol]
let cp_ff = cp_side*1e15
let divider = (33*250e-15 + cp_side)/(32*250e-15)
let stage1_fl_in_nv = stage1_fl_nv*divider
let stage1_th_in_nv = stage1_th_nv*divider
echo "cp_ff = $&cp_ff"
echo "divider = $&divider"
echo "stage1_flicker_at_input_nv = $&stage1_fl_in_nv"
echo "stage1_thermal_at_input_nv = $&stage1_th_in_nv"
echo "total_nv = $&total_nv"
echo "total_5k_nv = $&total_5k_nv"
echo "gain_50k = $&gain_50k"
echo "check_failed = $&failed"
if failed > 0
  quit 1
end
.endc
.end
