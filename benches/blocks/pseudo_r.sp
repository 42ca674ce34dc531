pseudo-resistor: summing-node resistance to vcmi and its time constant with capnet's own capacitance
*cells: bias capnet

Vdd vdd 0 {vdd}
Ib vdd ibias 5u
Xbias vdd 0 ibias vbp vbnc vbpc vpr vcmi vcmo 0 vdd bias

* bottom plates at their levels, settle off
Vcp cinp 0 {vdd/2}
Vcn cinn 0 {vdd/2}
Vfp fbp 0 {vdd/2}
Vfn fbn 0 {vdd/2}
Vst st 0 0
Vstb stb 0 {vdd}
Xcap cinp cinn fbp fbn pfp pfn xp xn vcmi vpr vcmo st stb vdd 0 capnet

* 10 pA into xp, none into xn
Ixp 0 xp dc 10p ac 1

.control
op
let r_gohm = (v(xp) - v(xn))/10p/1e9
echo "r_gohm = $&r_gohm"
set resistance = "$&r_gohm"
ac lin 1 1k 1k
let c_pf = imag(1/v(xp))/(2*pi*1k)*1e12
let c_now = real(c_pf)
let tau_ms = $resistance*c_now
echo "c_pf = $&c_now"
echo "tau_ms = $&tau_ms"
.endc
.end
