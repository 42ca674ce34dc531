towchop model: stage2 DC gain over the output range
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

* outputs held at each level at DC only, free above it
Lop outp holdp 1g
Lon outn holdn 1g
Vholdp holdp 0 {vdd/2}
Vholdn holdn 0 {vdd/2}
X1 vdd 0 g2p g2n outp outn vbp st stb 0 stage2

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"
foreach k 0 1 2 3 4 5 6 7 8 9 10
  let swing = -0.5 + 0.1*$k
  set level = "$&swing"
  let up = $supply/2 + swing/2
  let down = $supply/2 - swing/2
  alter vholdp dc = $&up
  alter vholdn dc = $&down
  ac lin 1 30 30
  let a2 = mag(v(outp) - v(outn))
  echo "swing_$k = $level a2 = $&a2"
end
.endc
.end
