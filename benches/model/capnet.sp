towchop model: capnet's capacitors, summing-node parasitic and pseudo-resistance
*cells: capnet bias chop_pf

Vdd vdd 0 {vdd}
Ib vdd ibias 5u
Rib vdd ibias 10meg
Xbias vdd 0 ibias vbp vbnc vbpc vpr vcmi vcmo 0 vdd bias
Vst st 0 0
Vstb stb 0 {vdd}

* copy 1: summing nodes held, each bottom-plate group driven alone
Vxp xp1 0 {vdd/3}
Vxn xn1 0 {vdd/3}
Vcinp cinp1 0 dc {vdd/2} ac 0
Vcinn cinn1 0 dc {vdd/2} ac 0
Vfbp fbp1 0 dc {vdd/2} ac 0
Vfbn fbn1 0 dc {vdd/2} ac 0
Vpfp pfp1 0 dc {vdd/2} ac 0
Vpfn pfn1 0 dc {vdd/2} ac 0
X1 cinp1 cinn1 fbp1 fbn1 pfp1 pfn1 xp1 xn1 vcmi vpr vcmo st stb vdd 0 capnet

* copy 2: bottom plates at their levels, a test current into xp2
Vcinp2 cinp2 0 {vdd/2}
Vcinn2 cinn2 0 {vdd/2}
Vfbp2 fbp2 0 {vdd/2}
Vfbn2 fbn2 0 {vdd/2}
Vpfp2 pfp2 0 {vdd/2}
Vpfn2 pfn2 0 {vdd/2}
Ixp 0 xp2 dc 0 ac 0
X2 cinp2 cinn2 fbp2 fbn2 pfp2 pfn2 xp2 xn2 vcmi vpr vcmo st stb vdd 0 capnet

* copy 3: chop_pf in phase 1 in front of the Cpf plates, outp's side driven
Va3 a3 0 dc {vdd/2} ac 0
Vb3 b3 0 {vdd/2}
Xpf3 a3 b3 pfp3 pfn3 vdd 0 0 vdd vdd 0 chop_pf
Vxp3 xp3 0 {vdd/3}
Vxn3 xn3 0 {vdd/3}
Vcinp3 cinp3 0 {vdd/2}
Vcinn3 cinn3 0 {vdd/2}
Vfbp3 fbp3 0 {vdd/2}
Vfbn3 fbn3 0 {vdd/2}
X3 cinp3 cinn3 fbp3 fbn3 pfp3 pfn3 xp3 xn3 vcmi vpr vcmo st stb vdd 0 capnet

* Only the pseudo-resistors hold xp2 and xn2, so the operating point can
* land a few hundred mV off vcmi; the nodesets start it near vcmi.
.nodeset v(xp2)={vdd/3} v(xn2)={vdd/3}

.control
set num_threads=1
op
let xdc = (v(xp2) - v(vcmi))*1e3
echo "xdc_mv = $&xdc"

* charge each group moves onto its summing node, at 10 kHz
* Each result goes into a variable, because a vector stays in its own plot.
* A Cin plate also sees Cpf and its own parasitic, which the bridge drives too.
alter vcinp acmag = 1
ac lin 1 10k 10k
let c = abs(real(imag(vxp#branch)/(2*pi*10k)))*1e12
set cin_p = "$&c"
let c = abs(real(imag(vpfp#branch)/(2*pi*10k)))*1e12
set cpf_p = "$&c"
let c = abs(real(imag(vcinp#branch)/(2*pi*10k)))*1e12
set cplate_p = "$&c"
alter vcinp acmag = 0
alter vfbp acmag = 1
ac lin 1 10k 10k
let c = abs(real(imag(vxp#branch)/(2*pi*10k)))*1e12
set cfb_p = "$&c"
alter vfbp acmag = 0
alter vcinn acmag = 1
ac lin 1 10k 10k
let c = abs(real(imag(vxn#branch)/(2*pi*10k)))*1e12
set cin_n = "$&c"
let c = abs(real(imag(vpfn#branch)/(2*pi*10k)))*1e12
set cpf_n = "$&c"
let c = abs(real(imag(vcinn#branch)/(2*pi*10k)))*1e12
set cplate_n = "$&c"
alter vcinn acmag = 0
alter vfbn acmag = 1
ac lin 1 10k 10k
let c = abs(real(imag(vxn#branch)/(2*pi*10k)))*1e12
set cfb_n = "$&c"
alter vfbn acmag = 0
let cin_pf = ($cin_p + $cin_n)/2
let cfb_pf = ($cfb_p + $cfb_n)/2
echo "cin_pf = $&cin_pf"
echo "cfb_pf = $&cfb_pf"
let cpf_mag = ($cpf_p + $cpf_n)/2
let cplate_pf = ($cplate_p + $cplate_n)/2 - cin_pf - cpf_mag
echo "cplate_pf = $&cplate_pf"

* Cpf with its sign: charge onto cinp less charge onto cinn for a volt on
* outp's side of chop_pf in phase 1, positive when outp faces cinp
alter va3 acmag = 1
ac lin 1 10k 10k
let cpf_pf = real(imag(vcinp3#branch - vcinn3#branch)/(2*pi*10k))*1e12
alter va3 acmag = 0
echo "cpf_pf = $&cpf_pf"

* whole capacitance on xp2 with every plate at AC ground
* With a 10 pA DC test current the operating point at ss_cold put both summing
* nodes 300 to 390 mV above vcmi, the undriven one too, and the resistance came
* out negative. The resistance is read as the real part of the node's
* admittance at 1 Hz instead, which needs no DC step.
alter ixp acmag = 1
ac lin 1 10k 10k
let ctot = real(imag(1/v(xp2))/(2*pi*10k))*1e12
echo "cnode_pf = $&ctot"
ac lin 1 1 1
let g = real(1/v(xp2))
let r_gohm = 1/g/1e9
echo "r_pr_gohm = $&r_gohm"
.endc
.end
