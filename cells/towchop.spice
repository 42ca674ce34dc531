* towchop: chopper-stabilised capacitively coupled instrumentation amplifier
* vdd 3.0 to 3.6 V, vddd 1.08 to 1.32 V, about 121 uA at tt and under 10 nA with pd high. Inputs near vdd/2; outputs at vdd/2
* plus or minus 0.25 V, parked at vss with pd high.
.subckt towchop vdd vss vddd ibias clk chop_en settle rrl_en pd inp inn outp outn

* clocks
* rstb is left open. rrl_int's reset is NMOS only, and the inverters behind
* rstb keep both sides of clkgen's reset level shifter equally loaded.
Xclk vdd vss vddd clk chop_en settle rrl_en pd in1 in1b in2 in2b fb1 fb1b fb2 fb2b md1 md1b md2 md2b st stb rst rstb
+ pdh pdhb clkgen

* bias
Xbias vdd vss ibias vbp vbnc vbpc vpr vcmi vcmo pdh pdhb bias

* input chopper and capacitors
Xchin inp inn cinp cinn in1 in1b in2 in2b vdd vss chop_in
Xcap cinp cinn fbp fbn pfp pfn xp xn vcmi vpr vcmo st stb vdd vss capnet

* first stage and its common-mode loop
Xs1 vdd vss xp xn o1p o1n vbp vbpc vbnc ibias vcmfb stage1
Xcm vdd vss outp outn vcmo vbp vcmfb pdh cmfb

* inner chopper and second stage
Xchmid o1p o1n g2p g2n md1 md1b md2 md2b vdd vss chop_mid
Xs2 vdd vss g2p g2n outp outn vbp st stb pdh stage2

* feedback chopper
* outn faces fbp and outp faces fbn in phase 1, so the loop is negative.
Xchfb outn outp fbp fbn fb1 fb1b fb2 fb2b vdd vss chop_fb

* input-impedance boost
* outp faces pfp in phase 1, as inp faces cinp, so Cpf moves each Cin bottom
* plate by the step the bridge would otherwise supply. The loop is positive,
* and its gain at an edge, Cpf G / (Cin + Cpf + Cpar), stays under 32/33.
Xchpf outp outn pfp pfn fb1 fb1b fb2 fb2b vdd vss chop_pf

* ripple-reduction loop
* The offset current into o1p raises vi, so rrl_gm takes vi reversed and draws
* it back out of o1p.
Xchrrl outp outn ip in md1 md1b md2 md2b vdd vss chop_rrl
Xint vdd vss ip in vip vin vcmi vpr vbp rst pdh rrl_int
Xgm vdd vss vin vip o1p o1n vbp pdh rrl_gm

* wire load estimate, removed once drawn
CWI1 in1 vss 60f
CWI1B in1b vss 60f
CWI2 in2 vss 60f
CWI2B in2b vss 60f
CWF1 fb1 vss 80f
CWF1B fb1b vss 80f
CWF2 fb2 vss 80f
CWF2B fb2b vss 80f
CWM1 md1 vss 80f
CWM1B md1b vss 80f
CWM2 md2 vss 80f
CWM2B md2b vss 80f
CWST st vss 150f
CWSTB stb vss 150f
CWFP fbp vss 40f
CWFN fbn vss 40f
CWPP pfp vss 40f
CWPN pfn vss 40f
CWRST rst vss 100f
CWIP ip vss 20f
CWIN in vss 20f
CWVP vip vss 30f
CWVN vin vss 30f
CWPDH pdh vss 150f
CWPDHB pdhb vss 40f
.ends towchop
