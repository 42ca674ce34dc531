towchop loop stability: choppers held, Tian probes at the second stage's outputs
* supplies and bias
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Ib vdd ibias 5u
Rib vdd ibias 10meg

* clock low, chopping held, settle low
Vclk clks 0 0
Rclk clks clk 1k
Ven ens 0 0
Ren ens chop_en 1k
Vset sets 0 0
Rset sets settle 1k
Vrrl rrls 0 {vddd}
Rrrl rrls rrl_en 1k
Vpd pds 0 0
Rpd pds pd 1k

* balanced bridge
R1 vdd inp 5k
R2 inp 0 5k
R3 vdd inn 5k
R4 inn 0 5k

* towchop as its cells, with the loop broken between stage2 and its loads
Xclk vdd 0 vddd clk chop_en settle rrl_en pd in1 in1b in2 in2b fb1 fb1b fb2 fb2b md1 md1b md2 md2b st stb rst rstb
+ pdh pdhb clkgen
Xbias vdd 0 ibias vbp vbnc vbpc vpr vcmi vcmo pdh pdhb bias
Xchin inp inn cinp cinn in1 in1b in2 in2b vdd 0 chop_in
Xcap cinp cinn fbp fbn pfp pfn xp xn vcmi vpr vcmo st stb vdd 0 capnet
Xs1 vdd 0 xp xn o1p o1n vbp vbpc vbnc ibias vcmfb stage1
Xcm vdd 0 outp outn vcmo vbp vcmfb pdh cmfb
Xchmid o1p o1n g2p g2n md1 md1b md2 md2b vdd 0 chop_mid
Xs2 vdd 0 g2p g2n outps outns vbp st stb pdh stage2
Xchfb outn outp fbp fbn fb1 fb1b fb2 fb2b vdd 0 chop_fb
Xchpf outp outn pfp pfn fb1 fb1b fb2 fb2b vdd 0 chop_pf
Xchrrl outp outn ip in md1 md1b md2 md2b vdd 0 chop_rrl
Xint vdd 0 ip in vip vin vcmi vpr vbp rst pdh rrl_int
Xgm vdd 0 vin vip o1p o1n vbp pdh rrl_gm
CLp outp 0 2p
CLn outn 0 2p

* wire loads, as in towchop
CWFP fbp 0 40f
CWFN fbn 0 40f
CWPP pfp 0 40f
CWPN pfn 0 40f
CWRST rst 0 100f
CWIP ip 0 20f
CWIN in 0 20f
CWVP vip 0 30f
CWVN vin 0 30f
CWPDH pdh 0 150f
CWPDHB pdhb 0 40f

* probes: stage2 side is d, load side is l
Vprobep outp outps dc 0 ac 0
Iprobep 0 outp dc 0 ac 0
Vproben outn outns dc 0 ac 0
Iproben 0 outn dc 0 ac 0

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
