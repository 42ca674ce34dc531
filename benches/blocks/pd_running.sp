towchop running with pd low: the power-down pulls' leakage and vcmo behind its string switch
.csparam vdd={vdd}

* choppers stopped and settle high, which ties the summing nodes and plates to
* their references, so the operating point is the running bias without floating nodes
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Ib vdd ibias 5u
Rib vdd ibias 10meg
Rclk 0 clk 1k
Ren 0 chop_en 1k
Rset vddd settle 1k
Rrrl vddd rrl_en 1k
Rpd 0 pd 1k
R1 vdd inp 5k
R2 inp 0 5k
R3 vdd inn 5k
R4 inn 0 5k
Xdut vdd 0 vddd ibias clk chop_en settle rrl_en pd inp inn outp outn towchop
CLp outp 0 2p
CLn outn 0 2p

.control
set num_threads=1
op
let vcmo_err_mv = (v(xdut.vcmo) - vdd/2)*1e3
echo "vcmo_err_mv = $&vcmo_err_mv"

* drain current of each pull, off, in pA
set pulls = ( xs2.xpgp xs2.xpgn xs2.xpop xs2.xpon xbias.xpdi xbias.xpdc xbias.xpdr xcm.xpd )
set pulls = ( $pulls xint.xota.xpm xint.xota.xpc xint.xota.xps xgm.xpd )
foreach pull $pulls
  let leak_pa = abs(@n.xdut.{$pull}.nsg13_hv_nmos[ids])*1e12
  echo "leak_{$pull}_pa = $&leak_pa"
end
let leak_pa = abs(@n.xdut.xbias.xpdp.nsg13_hv_pmos[ids])*1e12
echo "leak_xbias.xpdp_pa = $&leak_pa"
.endc
.end
