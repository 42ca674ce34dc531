* clkgen: chopper clock, level shifters, non-overlapping drivers and the integrator reset
* vdd 3.0 to 3.6 V and vddd 1.08 to 1.32 V, 0.55 uA mean at tt. clk, chop_en, settle, rrl_en, pd at vddd levels; every output swings vdd.
* rst is high while settle or pd is high, chop_en or rrl_en is low, and until the first rising clk edge after that ends.
* pd stops the clock and raises pdh (pdhb low); pdh comes up high on a supply ramp.

* gates
.subckt clkgen_inv a y vdd vss wn=1u wp=1u lenn=0.6u lenp=0.5u
XN y a vss vss sg13_hv_nmos w={wn} l={lenn}
XP y a vdd vdd sg13_hv_pmos w={wp} l={lenp}
.ends clkgen_inv

* A stack node that floats while its rail-side device turns off takes that
* device's channel charge and lands a few hundred mV past the rail. The
* keepers tie mid to the rail whenever b turns the rail-side device off.
.subckt clkgen_nand a b y vdd vss wn=1u wp=1u lenn=0.6u lenp=0.5u
XNa y a mid vss sg13_hv_nmos w={wn} l={lenn}
XNb mid b vss vss sg13_hv_nmos w={wn} l={lenn}
XPa y a vdd vdd sg13_hv_pmos w={wp} l={lenp}
XPb y b vdd vdd sg13_hv_pmos w={wp} l={lenp}
XPk mid b vdd vdd sg13_hv_pmos w=0.3u l={lenp} $ keeper, minimum size, only holds mid
.ends clkgen_nand

.subckt clkgen_nor a b y vdd vss wn=1u wp=1u lenn=0.6u lenp=0.5u
XNa y a vss vss sg13_hv_nmos w={wn} l={lenn}
XNb y b vss vss sg13_hv_nmos w={wn} l={lenn}
XPa y a mid vdd sg13_hv_pmos w={wp} l={lenp}
XPb mid b vdd vdd sg13_hv_pmos w={wp} l={lenp}
XNk mid b vss vss sg13_hv_nmos w=0.3u l={lenn} $ keeper, minimum size, only holds mid
.ends clkgen_nor

* level shifter, vddd in, vdd out
* The current limit sits on the vdd side, so only a short switch touches q
* and qb. A long pmos on q would pull it below ground with its channel charge
* while the nmos lets go.
.subckt clkgen_ls a ab q qb vdd vss
XNa qb a vss vss sg13_hv_nmos w=2u l=0.6u $ overpowers the pmos at ss_cold with 1.08 V on the gate
XNb q ab vss vss sg13_hv_nmos w=2u l=0.6u $ overpowers the pmos at ss_cold with 1.08 V on the gate
XLa ta vss vdd vdd sg13_hv_pmos w=0.5u l=2u $ always on, weak, so the nmos wins
XLb tb vss vdd vdd sg13_hv_pmos w=0.5u l=2u $ always on, weak, so the nmos wins
XPa qb q ta vdd sg13_hv_pmos w=0.3u l=0.5u $ minimum, little channel charge
XPb q qb tb vdd sg13_hv_pmos w=0.3u l=0.5u $ minimum, little channel charge
XCa qb vss cap_cmim w=3.6u l=3.6u $ 20 fF, takes up the nmos channel charge
XCb q vss cap_cmim w=3.6u l=3.6u $ 20 fF, takes up the nmos channel charge
.ends clkgen_ls

* current-starved delay inverter
* The long devices keep their gates on the rails, so their channel charge
* never lands on y. A long device switching y itself would push y about 1 V
* past the rail on every edge.
.subckt clkgen_dly a y vdd vss
XN y a sn vss sg13_hv_nmos w=0.3u l=0.6u $ minimum switch
XP y a sp vdd sg13_hv_pmos w=0.3u l=0.5u $ minimum switch
XNL sn vdd vss vss sg13_hv_nmos w=0.3u l=8u $ always on, 12 uA, nearly flat over corners
XPL sp vss vdd vdd sg13_hv_pmos w=0.8u l=6u $ always on, 12 uA, matches the nmos
XC y vss cap_cmim w=9.5u l=9.5u $ 135 fF, about 20 ns to vdd/2
.ends clkgen_dly

.subckt clkgen vdd vss vddd clk chop_en settle rrl_en pd in1 in1b in2 in2b fb1 fb1b fb2 fb2b
+ md1 md1b md2 md2b st stb rst rstb pdh pdhb

* clock gating and settle, vddd
* Thick-oxide gates switch here at ss_cold with 1.08 V, so no lv devices are used.
* clken is chop_en while pd is low, so power-down stops the clock and holds the
* integrator reset whatever chop_en does.
Xpdi pd pdb vddd vss clkgen_inv wn=0.5u wp=1u lenn=0.45u lenp=0.4u $ pd is slow
Xpdd pdb pdd vddd vss clkgen_inv wn=0.5u wp=1u lenn=0.45u lenp=0.4u $ pd is slow
Xcen chop_en pdb clkenb vddd vss clkgen_nand wn=0.5u wp=1u lenn=0.45u lenp=0.4u $ static inputs
Xceni clkenb clken vddd vss clkgen_inv wn=0.5u wp=1u lenn=0.45u lenp=0.4u $ static inputs
Xgate clk clken clkgb vddd vss clkgen_nand wn=1u wp=1u lenn=0.45u lenp=0.4u $ minimum L, gates see vddd only
Xgatei clkgb clkg vddd vss clkgen_inv wn=1u wp=2u lenn=0.45u lenp=0.4u $ drives a level shifter nmos
Xsetb settle settleb vddd vss clkgen_inv wn=0.5u wp=1u lenn=0.45u lenp=0.4u $ settle is slow
Xsetd settleb settled vddd vss clkgen_inv wn=0.5u wp=1u lenn=0.45u lenp=0.4u $ settle is slow

* level shifters
Xlsclk clkg clkgb q qb vdd vss clkgen_ls
Xlsset settled settleb sq sqb vdd vss clkgen_ls

* power-down level shifter and outputs
* Its latch must come up in power-down before vddd can drive it, so it gets
* the reset shifter's start-up pair (XCpu, XNpu below): pqb rises ahead of pq.
Xlspd pdb pdd pq pqb vdd vss clkgen_ls
XCpd pqb vdd cap_cmim w=3.6u l=3.6u $ 20 fF, as much as the shifter's own cap on pqb
XNpd pq pqb vss vss sg13_hv_nmos w=0.3u l=0.6u $ minimum, little channel charge on pq
Xpdhi pqb pdhi vdd vss clkgen_inv wn=0.3u wp=0.6u $ light load on the level shifter
Xpdh pdhi pdh vdd vss clkgen_inv wn=0.6u wp=1.2u $ a dozen pull gates and the wire to five cells; pd moves a period ahead of chopping, so edges may be slow
Xpdhbi pq pdhbi vdd vss clkgen_inv wn=0.3u wp=0.6u $ light load on the level shifter
Xpdhb pdhbi pdhb vdd vss clkgen_inv wn=0.6u wp=1.2u $ bias's vbp pull only

* settle outputs, about 0.5 pF each
Xsti sq sti vdd vss clkgen_inv wn=0.6u wp=1.2u $ light load on the level shifter
Xst sti st vdd vss clkgen_inv wn=2u wp=4u $ 2 to 3 ns edges into 0.5 pF
Xstbi sqb stbi vdd vss clkgen_inv wn=0.6u wp=1.2u $ light load on the level shifter
Xstb stbi stb vdd vss clkgen_inv wn=2u wp=4u $ 2 to 3 ns edges into 0.5 pF

* non-overlap
* Each phase starts only after the other one's delayed copy (d1, d2) has
* fallen. The drivers hang on d1 and d2 too, so the gap seen at the chopper
* gates is the nor and the delay line, 47 to 53 ns at every corner.
Xnor1 q d2 p1n vdd vss clkgen_nor wn=0.6u wp=1.2u $ small, drives one delay gate
Xnor2 qb d1 p2n vdd vss clkgen_nor wn=0.6u wp=1.2u $ small, drives one delay gate
Xdl11 p1n c11 vdd vss clkgen_dly
Xdl12 c11 c12 vdd vss clkgen_dly
Xdl13 c12 d1b vdd vss clkgen_inv wn=0.6u wp=1.2u $ sharpens the slow edge, drives three nor inputs
Xdl14 d1b d1 vdd vss clkgen_inv wn=0.6u wp=1.2u $ drives three nand inputs and the nor
Xdl21 p2n c21 vdd vss clkgen_dly
Xdl22 c21 c22 vdd vss clkgen_dly
Xdl23 c22 d2b vdd vss clkgen_inv wn=0.6u wp=1.2u $ sharpens the slow edge, drives three nor inputs
Xdl24 d2b d2 vdd vss clkgen_inv wn=0.6u wp=1.2u $ drives three nand inputs and the nor

* chopper drivers
* x follows d1 or d2 while its enable is high, xb is its complement. xb is
* taken from d1b or d2b, one stage ahead, so xb leads x by a stage on every edge.
* The fb and md drivers copy the in drivers, and cap_cmim pads bring their
* loads up to the chop_in gates, so all three choppers switch on the same
* edges. Long drivers on these light gates would kick them past the rails.
* Gate loads are charge over a full swing at tt (benches/blocks/chop_gates.sp,
* chop_in and chop_fb extracted), wire loads are towchop's estimates.
Xin1g d1 stb in1n vdd vss clkgen_nand wn=0.6u wp=0.6u $ small, drives one inverter
Xin1bg d1b st in1bn vdd vss clkgen_nor wn=0.6u wp=1.2u $ small, drives one inverter
Xin1 in1n in1 vdd vss clkgen_inv wn=0.3u lenn=1.4u wp=0.6u lenp=0.8u $ 3 ns edges into 66 fF of drawn nmos gates and 60 fF of wire
Xin1b in1bn in1b vdd vss clkgen_inv wn=0.3u lenn=1u wp=0.6u lenp=0.75u $ 3 ns edges into 65 fF of drawn pmos gates and 60 fF of wire
Xin2g d2 stb in2n vdd vss clkgen_nand wn=0.6u wp=0.6u $ small, drives one inverter
Xin2bg d2b st in2bn vdd vss clkgen_nor wn=0.6u wp=1.2u $ small, drives one inverter
Xin2 in2n in2 vdd vss clkgen_inv wn=0.3u lenn=1.4u wp=0.6u lenp=0.8u $ 3 ns edges into 66 fF of drawn nmos gates and 60 fF of wire
Xin2b in2bn in2b vdd vss clkgen_inv wn=0.3u lenn=1u wp=0.6u lenp=0.75u $ 3 ns edges into 65 fF of drawn pmos gates and 60 fF of wire

Xfb1g d1 stb fb1n vdd vss clkgen_nand wn=0.6u wp=0.6u $ small, drives one inverter
Xfb1bg d1b st fb1bn vdd vss clkgen_nor wn=0.6u wp=1.2u $ small, drives one inverter
Xfb1 fb1n fb1 vdd vss clkgen_inv wn=0.3u lenn=1.4u wp=0.6u lenp=0.8u $ as in1
Xfb1b fb1bn fb1b vdd vss clkgen_inv wn=0.3u lenn=1u wp=0.6u lenp=0.75u $ as in1b
XCfb1 fb1 vss cap_cmim w=4.65u l=4.65u $ 32 fF: 10 fF of drawn chop_fb gates, 3.4 fF of chop_pf gates and 80 fF of wire up to in1's 66 and 60 fF
XCfb1b fb1b vss cap_cmim w=4.4u l=4.4u $ 29 fF: 11 fF of drawn chop_fb gates, 4.5 fF of chop_pf gates and 80 fF of wire up to in1b's 65 and 60 fF
Xfb2g d2 stb fb2n vdd vss clkgen_nand wn=0.6u wp=0.6u $ small, drives one inverter
Xfb2bg d2b st fb2bn vdd vss clkgen_nor wn=0.6u wp=1.2u $ small, drives one inverter
Xfb2 fb2n fb2 vdd vss clkgen_inv wn=0.3u lenn=1.4u wp=0.6u lenp=0.8u $ as in2
Xfb2b fb2bn fb2b vdd vss clkgen_inv wn=0.3u lenn=1u wp=0.6u lenp=0.75u $ as in2b
XCfb2 fb2 vss cap_cmim w=4.65u l=4.65u $ as fb1
XCfb2b fb2b vss cap_cmim w=4.4u l=4.4u $ as fb1b

* md gates are never disabled, the tied inputs keep their delay equal to the others
Xmd1g d1 vdd md1n vdd vss clkgen_nand wn=0.6u wp=0.6u $ small, drives one inverter
Xmd1bg d1b vss md1bn vdd vss clkgen_nor wn=0.6u wp=1.2u $ small, drives one inverter
Xmd1 md1n md1 vdd vss clkgen_inv wn=0.3u lenn=1.4u wp=0.6u lenp=0.8u $ as in1
Xmd1b md1bn md1b vdd vss clkgen_inv wn=0.3u lenn=1u wp=0.6u lenp=0.75u $ as in1b
XCmd1 md1 vss cap_cmim w=4.23u l=4.23u $ 27 fF: 17 fF of chop_mid gates, 2 fF of chop_rrl gates and 80 fF of wire up to in1's 66 and 60 fF
XCmd1b md1b vss cap_cmim w=5.14u l=5.14u $ 40 fF: 4 fF of chop_mid gates, 1 fF of chop_rrl gates and 80 fF of wire up to in1b's 65 and 60 fF
Xmd2g d2 vdd md2n vdd vss clkgen_nand wn=0.6u wp=0.6u $ small, drives one inverter
Xmd2bg d2b vss md2bn vdd vss clkgen_nor wn=0.6u wp=1.2u $ small, drives one inverter
Xmd2 md2n md2 vdd vss clkgen_inv wn=0.3u lenn=1.4u wp=0.6u lenp=0.8u $ as in2
Xmd2b md2bn md2b vdd vss clkgen_inv wn=0.3u lenn=1u wp=0.6u lenp=0.75u $ as in2b
XCmd2 md2 vss cap_cmim w=4.23u l=4.23u $ as md1
XCmd2b md2b vss cap_cmim w=5.14u l=5.14u $ as md1b

* integrator reset, vddd
* run is rrl_en and clken and not settle. The master (mb) is set by run while
* clk is low and the slave (rstd) takes it over at clk's rising edge, so the
* reset ends only at the start of a phase 2. Both are cleared at once while
* run is low, so the reset itself never waits for clk. clk goes to the
* keeper input of its gates, so no stack node floats while it switches.
Xrung rrl_en clken enb vddd vss clkgen_nand wn=0.5u wp=1u lenn=0.45u lenp=0.4u $ minimum L, gates see vddd only
Xrun enb settle run vddd vss clkgen_nor wn=0.5u wp=1u lenn=0.45u lenp=0.4u $ as rung
Xmset mb clk mset vddd vss clkgen_nand wn=0.5u wp=1u lenn=0.45u lenp=0.4u $ as rung
Xmst run mset mb vddd vss clkgen_nand wn=0.5u wp=1u lenn=0.45u lenp=0.4u $ as rung
Xmsti mb m vddd vss clkgen_inv wn=0.5u wp=1u lenn=0.45u lenp=0.4u $ as rung
Xsset m clk sset vddd vss clkgen_nand wn=0.5u wp=1u lenn=0.45u lenp=0.4u $ as rung
Xshold sset rstd shold vddd vss clkgen_nand wn=0.5u wp=1u lenn=0.45u lenp=0.4u $ as rung
Xslv run shold rstd vddd vss clkgen_nand wn=0.5u wp=1u lenn=0.45u lenp=0.4u $ as rung, also drives a level shifter nmos
Xslvi rstd rstdb vddd vss clkgen_inv wn=1u wp=2u lenn=0.45u lenp=0.4u $ drives a level shifter nmos

* reset level shifter and outputs, 160 fF each
* Until vddd can drive the shifter, its latch comes up whichever way a close
* race goes, and it went to run on a 10 us ramp. The capacitor from vdd lifts
* rqb ahead of rq and the small nmos then holds rq low, so rst comes up high
* on ramps of 10 us to 10 ms. Both only help the shifter afterwards.
Xlsrst rstdb rstd rq rqb vdd vss clkgen_ls
XCpu rqb vdd cap_cmim w=3.6u l=3.6u $ 20 fF, as much as the shifter's own cap on rqb
XNpu rq rqb vss vss sg13_hv_nmos w=0.3u l=0.6u $ minimum, little channel charge on rq
Xrsti rqb rsti vdd vss clkgen_inv wn=0.3u wp=0.6u $ light load on the level shifter
Xrst rsti rst vdd vss clkgen_inv wn=0.3u lenn=1.2u wp=0.6u lenp=1u $ 7 to 10 ns edges into 160 fF at every corner
Xrstbi rq rstbi vdd vss clkgen_inv wn=0.3u wp=0.6u $ light load on the level shifter
Xrstb rstbi rstb vdd vss clkgen_inv wn=0.3u lenn=1.2u wp=0.6u lenp=1u $ 7 to 10 ns edges into 160 fF at every corner

.ends clkgen
