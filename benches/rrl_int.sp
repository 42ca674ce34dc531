rrl_int loop stability: running state, Tian probes between the OTA outputs and Cint
* rrl_ota and rrl_net are pieces of rrl_int, not cells, so its file comes in whole
.include cells/rrl_int.spice

* supplies and bias
Vdd vdd 0 {vdd}
Ib vdd ibias 5u
Rib vdd ibias 10meg
Xbias vdd 0 ibias vbp vbnc vbpc vpr vcmi vcmo 0 vdd bias

* reset released
Vrst rst 0 0

* integrator as its pieces, with the common-mode loop sensing the load side
Xota vdd 0 ip in vips vins outp outn vcmi vbp 0 rrl_ota
Xnet ip in outp outn vcmi vpr rst 0 rrl_net

* sense capacitors through chop_rrl, held in phase 1, output side on an AC ground
Vsense sense 0 {vdd/2}
Von on 0 {vdd}
Voff off 0 {vdd}
Xch sense sense ip in on 0 0 off vdd 0 chop_rrl
CWP ip 0 20f
CWN in 0 20f

* rrl_gm gates
CGP outp 0 50f
CGN outn 0 50f

* probes: OTA side is d, Cint side is l
Vprobep outp vips dc 0 ac 0
Iprobep 0 outp dc 0 ac 0
Vproben outn vins dc 0 ac 0
Iproben 0 outn dc 0 ac 0

* DC path across Cint
* Cint and Cs leave the running integrator without DC feedback, which the
* outer loop supplies in the amplifier. Without it Newton fails at tt and
* ss_cold. 1 Tohm is over 100 times Cint's impedance at 10 Hz.
RDCP ip outn 1e12
RDCN in outp 1e12

.control
set wr_singlescale
set wr_vecnames
op
let vod = v(outp) - v(outn)
print vod

* differential mode
alter @vprobep[acmag]=1
alter @vproben[acmag]=1
alter @vproben[acphase]=180
ac dec 20 10 100meg
wrdata stab_dm_v.txt v(outp) i(vprobep)
alter @vprobep[acmag]=0
alter @vproben[acmag]=0
alter @iprobep[acmag]=1
alter @iproben[acmag]=1
alter @iproben[acphase]=180
ac dec 20 10 100meg
wrdata stab_dm_i.txt v(outp) i(vprobep)

* common mode
alter @iproben[acphase]=0
ac dec 20 10 100meg
wrdata stab_cm_i.txt v(outp) i(vprobep)
alter @iprobep[acmag]=0
alter @iproben[acmag]=0
alter @vprobep[acmag]=1
alter @vproben[acmag]=1
alter @vproben[acphase]=0
ac dec 20 10 100meg
wrdata stab_cm_v.txt v(outp) i(vprobep)
.endc
.end
