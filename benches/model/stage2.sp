towchop model: stage2 Miller capacitance and DC gain
*cells: stage2 bias

Vdd vdd 0 {vdd}
Ib vdd ibias 5u
Rib vdd ibias 10meg
Xbias vdd 0 ibias vbp vbnc vbpc vpr vcmi vcmo 0 vdd bias
Vst st 0 0
Vstb stb 0 {vdd}

* gate level: a copy of the NMOS at its 20 uA
XMO level level 0 0 sg13_hv_nmos w=4u l=1u
XMI level vbp vdd vdd sg13_hv_pmos w=20u l=2u
Egp g2p level vg2 0 1
Egn g2n level vg2n 0 1
Vg2 vg2 0 dc 0 ac 0.5
Vg2n vg2n 0 dc 0 ac -0.5

* copy 1: outputs free above DC
Lop outp half 1g
Lon outn half 1g
Vhalf half 0 {vdd/2}
X1 vdd 0 g2p g2n outp outn vbp st stb 0 stage2

* copy 2: outputs held, gate driven through an ammeter
Vop2 outp2 0 {vdd/2}
Von2 outn2 0 {vdd/2}
Vm gm2 g2p 0
X2 vdd 0 gm2 g2n outp2 outn2 vbp st stb 0 stage2

.control
set num_threads=1
op
ac lin 1 30 30
let a2 = mag(v(outp) - v(outn))
echo "a2 = $&a2"

* Only the Miller capacitor and the gate's few fF carry current into the held copy.
ac lin 1 10k 10k
let cm = real(imag(vm#branch)/(2*pi*10k)/0.5)*1e12
let cm_pf = abs(cm)
echo "cm_pf = $&cm_pf"
.endc
.end
