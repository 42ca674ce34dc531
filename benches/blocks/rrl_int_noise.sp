rrl_int block: input-referred noise in the running state
*cells: bias rrl_int

* supplies and reference
Vdd vdd 0 {vdd}
Ib vdd ibias 5u
Rib vdd ibias 10meg
Xbias vdd 0 ibias vbp vbnc vbpc vpr vcmi vcmo 0 vdd bias

* reset released
Vrst rst 0 0

* integrator as its pieces, the noise input in series with the OTA's ip gate
Xota vdd 0 ipg in vip vin vip vin vcmi vbp 0 rrl_ota
Vx ipg ip dc 0 ac 1
Xnet ip in vip vin vcmi vpr rst 0 rrl_net
Cgp vip 0 50f
Cgn vin 0 50f

* sense capacitors, 4 units a side, bottom plates on an AC ground
Vsense sense 0 {vdd/2}
XCSP1 ip sense cap_cmim w=12.9u l=12.9u
XCSP2 ip sense cap_cmim w=12.9u l=12.9u
XCSP3 ip sense cap_cmim w=12.9u l=12.9u
XCSP4 ip sense cap_cmim w=12.9u l=12.9u
XCSN1 in sense cap_cmim w=12.9u l=12.9u
XCSN2 in sense cap_cmim w=12.9u l=12.9u
XCSN3 in sense cap_cmim w=12.9u l=12.9u
XCSN4 in sense cap_cmim w=12.9u l=12.9u
CWP ip 0 20f
CWN in 0 20f

* DC path across Cint, as in the stability bench
RDCP ip vin 1e12
RDCN in vip 1e12

.control
foreach freq 10 1k 50k
  noise v(vip,vin) vx lin 1 $freq $freq
  setplot noise1
  let density = inoise_spectrum*1e9
  echo "noise_nv_$freq = $&density"
  setplot const
  destroy all
end
.endc
.end
