towchop model: ripple-reduction loop's transconductance, capacitors, integrator gain and device transconductances
*cells: bias chop_rrl rrl_int rrl_gm

* supply and reference
Vdd vdd 0 {vdd}
Ib vdd ibias 5u
Rib vdd ibias 10meg
Xbias vdd 0 ibias vbp vbnc vbpc vpr vcmi vcmo 0 vdd bias

* rrl_gm with its outputs held at stage2's gate level
XML2 level vbp vdd vdd sg13_hv_pmos w=20u l=2u
XM2 level level 0 0 sg13_hv_nmos w=4u l=1u
Vgp vgp vcmi dc 0 ac 0.5
Vgn vgn vcmi dc 0 ac -0.5
Vop o1p level 0
Von o1n level 0
Xgm vdd 0 vgp vgn o1p o1n vbp 0 rrl_gm

* chop_rrl in phase 1, output side driven, integrator side held
Von1 on1 0 {vdd}
Voff off 0 {vdd}
Vsp outp 0 dc {vdd/2} ac 0
Vsn outn 0 dc {vdd/2}
Vip ip vcmi 0
Vin in vcmi 0
Xch outp outn ip in on1 0 0 off vdd 0 chop_rrl

* Cint: one input held, the output it faces driven
Vip2 ip2 vcmi 0
Vvin2 vin2 0 dc {vdd/3} ac 0
Xnet ip2 in2 vip2 vin2 vcmi vpr 0 0 rrl_net

* OTA with its common-mode loop, open, the input swept to vi = 0
Vx ip3 vcmi dc 0 ac 0
Vin3 in3 vcmi 0
Xota vdd 0 ip3 in3 vip3 vin3 vip3 vin3 vcmi vbp 0 rrl_ota
Cgp vip3 0 50f
Cgn vin3 0 50f

.control
set num_threads=1
op

* Gm3, differential current over differential input
alter vgp acmag = 0.5
ac lin 1 1k 1k
let gm3 = abs(real(i(vop) - i(von)))*1e6
echo "gm3_us = $&gm3"
alter vgp acmag = 0
alter vgn acmag = 0

* Cs, and the gate capacitance of the two nmos switches that phase 1 closes
alter vsp acmag = 1
ac lin 1 10k 10k
let cs = abs(imag(i(vip)))/(2*pi*10k)*1e12
echo "cs_pf = $&cs"
alter vsp acmag = 0
alter von1 acmag = 1
ac lin 1 10k 10k
let cgate = abs(imag(i(von1)))/(2*pi*10k)*1e15
echo "cgate_switch_ff = $&cgate"
alter von1 acmag = 0

* Cint
alter vvin2 acmag = 1
ac lin 1 10k 10k
let cint = abs(imag(i(vip2)))/(2*pi*10k)*1e12
echo "cint_pf = $&cint"
alter vvin2 acmag = 0

* OTA: input that brings vi to zero, then its gain there at 10 mHz
dc vx -5m 5m 1u
let vi = v(vip3) - v(vin3)
meas dc vos when vi=0
alter vx dc = vos
op
let gm_pair = (@n.xota.xma1.nsg13_hv_pmos[gm] + @n.xota.xma2.nsg13_hv_pmos[gm])*1e6
let gm_fixed = @n.xota.xmfa.nsg13_hv_nmos[gm]*1e6
let gm_steered = @n.xota.xmsa.nsg13_hv_nmos[gm]*1e6
let gm_source = @n.xota.xmpa.nsg13_hv_pmos[gm]*1e6
echo "gm_int_pair_us = $&gm_pair"
echo "gm_int_fixed_us = $&gm_fixed"
echo "gm_int_steered_us = $&gm_steered"
echo "gm_int_source_us = $&gm_source"
alter vx acmag = 1
ac lin 1 10m 10m
let a_int = mag(v(vip3) - v(vin3))
echo "a_int = $&a_int"
.endc
.end
