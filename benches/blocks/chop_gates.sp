chopper gate loads: charge into each phase net over a full swing
*cells: chop_in chop_fb chop_pf chop_mid chop_rrl
.csparam vsup={vdd}

Vdd vdd 0 {vdd}

* signal sides at their levels, capacitor sides loaded
Via ia 0 {vdd/2}
Vib ib 0 {vdd/2}
Xin ia ib ic id g_in1 g_in1b g_in2 g_in2b vdd 0 chop_in
Cic ic 0 8p
Cid id 0 8p
Ric ic ia 1g
Rid id ib 1g
Vfa fa 0 {vdd/2}
Vfb fb 0 {vdd/2}
Xfb fa fb fc fd g_fb1 g_fb1b g_fb2 g_fb2b vdd 0 chop_fb
Cfc fc 0 250f
Cfd fd 0 250f
Rfc fc fa 1g
Rfd fd fb 1g
Vpa pa 0 {vdd/2}
Vpb pb 0 {vdd/2}
Xpf pa pb pc pd g_pf1 g_pf1b g_pf2 g_pf2b vdd 0 chop_pf
Cpc pc 0 250f
Cpd pd 0 250f
Rpc pc pa 1g
Rpd pd pb 1g
Vma ma 0 0.9
Vmb mb 0 0.9
Xmd ma mb mc md g_md1 g_md1b g_md2 g_md2b vdd 0 chop_mid
Cmc mc 0 2p
Cmd md 0 2p
Rmc mc ma 1g
Rmd md mb 1g
* chop_rrl's capacitor side is inside the cell, behind its sense capacitors.
* Its ph1 starts high and falls at 1 us instead, so that side has a DC path and
* the operating point converges.
Vra ra 0 {vdd/2}
Vrb rb 0 {vdd/2}
Vri ri 0 1.1
Vrj rj 0 1.1
Xrrl ra rb ri rj g_rrl1 g_rrl1b g_rrl2 g_rrl2b vdd 0 chop_rrl

* gates: ph1 rises at 1 us, ph1b falls at 3 us, ph2 rises at 5 us, ph2b falls at 7 us
.param edge=2n
Vin1 g_in1 0 pwl(0 0 1u 0 {1u+edge} {vdd})
Vin1b g_in1b 0 pwl(0 {vdd} 3u {vdd} {3u+edge} 0)
Vin2 g_in2 0 pwl(0 0 5u 0 {5u+edge} {vdd})
Vin2b g_in2b 0 pwl(0 {vdd} 7u {vdd} {7u+edge} 0)
Vfb1 g_fb1 0 pwl(0 0 1u 0 {1u+edge} {vdd})
Vfb1b g_fb1b 0 pwl(0 {vdd} 3u {vdd} {3u+edge} 0)
Vfb2 g_fb2 0 pwl(0 0 5u 0 {5u+edge} {vdd})
Vfb2b g_fb2b 0 pwl(0 {vdd} 7u {vdd} {7u+edge} 0)
Vpf1 g_pf1 0 pwl(0 0 1u 0 {1u+edge} {vdd})
Vpf1b g_pf1b 0 pwl(0 {vdd} 3u {vdd} {3u+edge} 0)
Vpf2 g_pf2 0 pwl(0 0 5u 0 {5u+edge} {vdd})
Vpf2b g_pf2b 0 pwl(0 {vdd} 7u {vdd} {7u+edge} 0)
Vmd1 g_md1 0 pwl(0 0 1u 0 {1u+edge} {vdd})
Vmd1b g_md1b 0 pwl(0 {vdd} 3u {vdd} {3u+edge} 0)
Vmd2 g_md2 0 pwl(0 0 5u 0 {5u+edge} {vdd})
Vmd2b g_md2b 0 pwl(0 {vdd} 7u {vdd} {7u+edge} 0)
Vrrl1 g_rrl1 0 pwl(0 {vdd} 1u {vdd} {1u+edge} 0)
Vrrl1b g_rrl1b 0 pwl(0 {vdd} 3u {vdd} {3u+edge} 0)
Vrrl2 g_rrl2 0 pwl(0 0 5u 0 {5u+edge} {vdd})
Vrrl2b g_rrl2b 0 pwl(0 {vdd} 7u {vdd} {7u+edge} 0)

.options method=gear reltol=1e-4
.control
tran 0.1n 8u
foreach ch in fb pf md rrl
  meas tran q1 integ i(v{$ch}1) from=0.9u to=1.9u
  meas tran q1b integ i(v{$ch}1b) from=2.9u to=3.9u
  meas tran q2 integ i(v{$ch}2) from=4.9u to=5.9u
  meas tran q2b integ i(v{$ch}2b) from=6.9u to=7.9u
  foreach ph 1 1b 2 2b
    let c_ff = abs(q{$ph})/vsup*1e15
    echo "c_{$ch}{$ph}_ff = $&c_ff"
  end
end
.endc
.end
