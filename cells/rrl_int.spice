* rrl_int: integrator of the ripple-reduction loop, folded cascode with Cint
* vdd 3.0 to 3.6 V, 3.4 uA at tt. ip, in at vcmi (1.03 to 1.21 V); vip, vin at vcmi within 3 mV, swinging plus or minus 0.3 V
* into rrl_gm's gates; rst and pdh at full vdd swing. Fold nodes 0.53 to 0.64 V, tail 1.67 to 1.80 V (ss_cold to ff_hot).
* In power-down rst is held high too, so the inputs and outputs follow vcmi to vss.

* OTA with its common-mode loop
* Every PMOS source is one 2u/16u unit of vbp (0.25 uA) or a row of them, so the
* fold-node balance holds by ratio: pair 4 units, output branch 1, fixed sink
* 4 from a 1-unit master. The common-mode loop only trims the last unit.
.subckt rrl_ota vdd vss ip in op on sensep sensen vcmi vbp pdh

* tail
XMT tail vbp vdd vdd sg13_hv_pmos w=16u l=16u ng=8          $ 2 uA, eight units

* input pair, ABBA
XMA1 fa ip tail tail sg13_hv_pmos w=80u l=5u ng=4            $ 800 um2 a side: 0.225 mV of the 0.27 mV sigma; gm/ID 21 tt, 17 ff_hot
XMB1 fb in tail tail sg13_hv_pmos w=80u l=5u ng=4
XMB2 fb in tail tail sg13_hv_pmos w=80u l=5u ng=4
XMA2 fa ip tail tail sg13_hv_pmos w=80u l=5u ng=4

* fixed sinks and their master
XMQ nm vbp vdd vdd sg13_hv_pmos w=2u l=16u                   $ one unit into the master
XMM nm nm vss vss sg13_hv_nmos w=1.5u l=80u                  $ one finger of the sinks
XMFA fa nm vss vss sg13_hv_nmos w=6u l=80u ng=4              $ 1 uA at gm/ID 3.7, 480 um2: 0.08 mV at the input
XMFB fb nm vss vss sg13_hv_nmos w=6u l=80u ng=4

* steered sinks
XMSA fa vcmfb vss vss sg13_hv_nmos w=1.5u l=30u              $ 0.25 uA; 45 um2 keeps vcmfb's pole near 4x the common-mode crossover
XMSB fb vcmfb vss vss sg13_hv_nmos w=1.5u l=30u

* NMOS cascodes and their gate
XMCB nc vbp vdd vdd sg13_hv_pmos w=2u l=16u                  $ one unit
XMCD nc nc vss vss sg13_hv_nmos w=1u l=80u                   $ 1.23 to 1.32 V: sinks 0.13 V or more past saturation at every corner
XMNA on nc fa vss sg13_hv_nmos w=20u l=4u                    $ 0.25 uA at gm/ID 25, fold pole near 5 MHz
XMNB op nc fb vss sg13_hv_nmos w=20u l=4u

* PMOS sources and cascodes
* The cascode gates sit on vcmi, which leaves the sources about 1 V and the
* cascodes at least 0.2 V past saturation with the outputs 0.3 V above vcmi.
XMPA pa vbp vdd vdd sg13_hv_pmos w=2u l=16u                  $ one unit, gm/ID 5: 0.07 mV at the input
XMPB pb vbp vdd vdd sg13_hv_pmos w=2u l=16u
XMKA on vcmi pa pa sg13_hv_pmos w=2u l=4u                    $ Vsg 0.7 to 0.8 V at 0.25 uA
XMKB op vcmi pb pb sg13_hv_pmos w=2u l=4u

* power-down: NMOS mirror and cascode gates to vss
* Each pull sits on a diode-connected node, away from the integrator's inputs and outputs.
XPM nm pdh vss vss sg13_hv_nmos w=0.5u l=0.6u                $ fixed sinks
XPC nc pdh vss vss sg13_hv_nmos w=0.5u l=0.6u                $ cascodes
XPS vcmfb pdh vss vss sg13_hv_nmos w=0.5u l=0.6u             $ steered sinks

* common-mode loop: difference-difference pairs
* The vcmi side feeds vcmfb, so outputs above vcmi raise the steered sinks.
XMTA ta vbp vdd vdd sg13_hv_pmos w=2u l=16u                  $ one unit
XMTB tb vbp vdd vdd sg13_hv_pmos w=2u l=16u
XMA3 dump sensep ta ta sg13_hv_pmos w=1u l=16u               $ gm/ID 5, linear over 0.3 V a side
XMA4 vcmfb vcmi ta ta sg13_hv_pmos w=1u l=16u
XMB3 dump sensen tb tb sg13_hv_pmos w=1u l=16u
XMB4 vcmfb vcmi tb tb sg13_hv_pmos w=1u l=16u
XMD vcmfb vcmfb vss vss sg13_hv_nmos w=1.5u l=30u            $ as the steered sinks, 1:1
XMU dump dump vss vss sg13_hv_nmos w=1.5u l=30u              $ as XMD, so both pairs see equal drains
.ends rrl_ota

* integrating capacitors, reset switches and pseudo-resistors
.subckt rrl_net ip in vip vin vcmi vpr rst vss

* Cint, 8 units a side, bottom plates on the outputs
XCA1 ip vin cap_cmim w=12.9u l=12.9u
XCA2 ip vin cap_cmim w=12.9u l=12.9u
XCA3 ip vin cap_cmim w=12.9u l=12.9u
XCA4 ip vin cap_cmim w=12.9u l=12.9u
XCA5 ip vin cap_cmim w=12.9u l=12.9u
XCA6 ip vin cap_cmim w=12.9u l=12.9u
XCA7 ip vin cap_cmim w=12.9u l=12.9u
XCA8 ip vin cap_cmim w=12.9u l=12.9u
XCB1 in vip cap_cmim w=12.9u l=12.9u
XCB2 in vip cap_cmim w=12.9u l=12.9u
XCB3 in vip cap_cmim w=12.9u l=12.9u
XCB4 in vip cap_cmim w=12.9u l=12.9u
XCB5 in vip cap_cmim w=12.9u l=12.9u
XCB6 in vip cap_cmim w=12.9u l=12.9u
XCB7 in vip cap_cmim w=12.9u l=12.9u
XCB8 in vip cap_cmim w=12.9u l=12.9u

* reset: Cint shorted, inputs to vcmi
* NMOS only. PMOS partners with their wells at vdd leaked about 2 pA into each
* input at 105 C, and at vcmi they are barely on.
XRA ip rst vin vss sg13_hv_nmos w=0.5u l=0.6u                $ about 6 kohm at vcmi: Cint shorted in tens of ns; 1 fC of charge, common mode
XRB in rst vip vss sg13_hv_nmos w=0.5u l=0.6u
XRIA ip rst vcmi vss sg13_hv_nmos w=0.5u l=0.6u
XRIB in rst vcmi vss sg13_hv_nmos w=0.5u l=0.6u

* pseudo-resistors, as capnet's
XMRA1 ip vpr ra ra sg13_hv_pmos w=0.5u l=15u                 $ W/L 1/30, two in series: 1.4 Gohm, 3.7 ms at the inputs (ff_hot)
XMRA2 vcmi vpr ra ra sg13_hv_pmos w=0.5u l=15u
XMRB1 in vpr rb rb sg13_hv_pmos w=0.5u l=15u
XMRB2 vcmi vpr rb rb sg13_hv_pmos w=0.5u l=15u
.ends rrl_net

.subckt rrl_int vdd vss ip in vip vin vcmi vpr vbp rst pdh
Xota vdd vss ip in vip vin vip vin vcmi vbp pdh rrl_ota
Xnet ip in vip vin vcmi vpr rst vss rrl_net
.ends rrl_int
