towchop model: stage1 transconductance, gate capacitance, DC gain, offset and input noise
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

* output level: a copy of stage2's NMOS at 20 uA
XMO level level 0 0 sg13_hv_nmos w=4u l=1u
XMI level vbp vdd vdd sg13_hv_pmos w=20u l=2u

* outputs held at DC only
* At 30 Hz and above, 1 GH is over 1.9e11 ohm, far above the stage's output
* resistance, so the outputs are free at every analysis point.
Lop o1p level 1g
Lon o1n level 1g

* copy 2: outputs held, for the transconductance and the gate capacitance
Vinp2 xp2 vcmi dc 0 ac 1
Vop2 o1p2 level 0
Von2 o1n2 level 0
X2 vdd 0 xp2 vcmi o1p2 o1n2 vbp vbpc vbnc ibias vcmfb stage1

* copy 3: outputs held, the fixed loads' gate driven, for their transconductance
Vbn3 vbn3 ibias dc 0 ac 0
Vop3 o1p3 level 0
Von3 o1n3 level 0
X3 vdd 0 vcmi vcmi o1p3 o1n3 vbp vbpc vbnc vbn3 vcmfb stage1

.control
set num_threads=1
op
let unbalance_na = (i(lop) - i(lon))*1e9
echo "unbalance_na = $&unbalance_na"

* Drawn devices are renumbered in the extraction, so gm and the gate
* capacitance are read at the terminals of the held copy.
ac lin 1 10k 10k
let gm1_us = abs(real(i(von2) - i(vop2)))*1e6
let cgate_ff = abs(imag(i(vinp2)))/(2*pi*10k)*1e15
echo "gm1_us = $&gm1_us"
echo "cgate_ff = $&cgate_ff"
alter vinp2 acmag = 0
alter vinp acmag = 0
alter vbn3 acmag = 1
ac lin 1 10k 10k
let gm_load_us = abs(real(i(vop3) + i(von3)))/2*1e6
echo "gm_load_us = $&gm_load_us"
alter vbn3 acmag = 0
alter vinp2 acmag = 1
alter vinp acmag = 1

ac lin 1 30 30
let a1 = mag(v(o1p) - v(o1n))
echo "a1 = $&a1"

* input-referred spectrum for the folding sum
noise v(o1p,o1n) vinp dec 10 1k 10meg
setplot previous
set wr_singlescale
set wr_vecnames
wrdata stage1_noise.txt inoise_spectrum
.endc
.end
