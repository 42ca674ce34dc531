stage1 block levels: cascode and load margins, gain with the outputs at stage2's level
*cells: stage1 bias cmfb

* supply and reference
Vdd vdd 0 {vdd}
Ib vdd ibias 5u
Rib vdd ibias 10meg
Xbias vdd 0 ibias vbp vbnc vbpc vpr vcmi vcmo 0 vdd bias

* inputs at vcmi
Vinp xp vcmi dc 0 ac 0.5
Vinn xn vcmi dc 0 ac -0.5

Xs1 vdd 0 xp xn o1p o1n vbp vbpc vbnc ibias vcmfb stage1
Xcm vdd 0 vcmo vcmo vcmo vbp vcmfb 0 cmfb

* stage2 level: diode-connected copy of its NMOS at its 20 uA
XML2 lvl vbp vdd vdd sg13_hv_pmos w=20u l=2u
XM2 lvl lvl 0 0 sg13_hv_nmos w=6u l=1u
Elvl o1dc 0 lvl 0 1
Lop o1p o1dc 1e9
Lon o1n o1dc 1e9

.control
op
let o1 = v(o1p)
let sa = v(xs1.sa)
let vbnc = v(vbnc)
let cas_vds = v(o1n) - v(xs1.sa)
let cas_vdsat = @n.xs1.xmna.nsg13_hv_nmos[vdss]
let load_vdsat = @n.xs1.xmla.nsg13_hv_nmos[vdss]
let steer_vdsat = @n.xs1.xmsa.nsg13_hv_nmos[vdss]
let cas_margin = cas_vds - cas_vdsat
let load_margin = sa - load_vdsat
let steer_margin = sa - steer_vdsat
let tail_ua = @n.xs1.xmt.nsg13_hv_pmos[ids]*1e6
let hold_na = i(lop)*1e9
print o1 sa vbnc cas_vds cas_vdsat load_vdsat steer_vdsat cas_margin load_margin steer_margin tail_ua hold_na
ac dec 1 0.1 1
let gain = mag(v(o1p,o1n))
let g0 = gain[0]
echo "gain = $&g0"
.endc
.end
