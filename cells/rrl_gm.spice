* Transconductor of the ripple-reduction loop
* vdd 3.0 to 3.6 V, 1.7 uA at tt. vip, vin at vcmi (1.03 to 1.21 V) plus or minus 0.3 V; o1p, o1n at stage2's Vgs
* (0.85 V ff_hot to 0.99 V ss_cold). o1p receives current when vip is above vin: d(i(o1p) - i(o1n))/d(vip - vin) = 2.6 uS.
* pdh high pulls the sink gates to vss.
.subckt rrl_gm vdd vss vip vin o1p o1n vbp pdh

* The sinks take their gate from a copy of the tail unit, not from ibias, so
* the common-mode current cancels by construction at every corner.

* tails, three 0.25 uA units a side
XTA1 sa vbp vdd vdd sg13_hv_pmos w=2u l=16u      $ 0.25 uA, a twentieth of the 5 uA unit; 32 um2 for flicker
XTA2 sa vbp vdd vdd sg13_hv_pmos w=2u l=16u
XTA3 sa vbp vdd vdd sg13_hv_pmos w=2u l=16u
XTB1 sb vbp vdd vdd sg13_hv_pmos w=2u l=16u
XTB2 sb vbp vdd vdd sg13_hv_pmos w=2u l=16u
XTB3 sb vbp vdd vdd sg13_hv_pmos w=2u l=16u

* degenerated pair
* About 55 % of the degeneration is rppd (+170 ppm/K) and the rest the pair's
* 2/gm, which rises with temperature. Together they hold Gm3 within 3 % over the
* corners. rhigh of the same value (-2300 ppm/K, 1020 to 1700 ohm/sq) spread it
* from 2.0 uS at ss_cold to 2.9 uS at ff_hot.
XPA o1n vip sa sa sg13_hv_pmos w=6u l=6u         $ 0.75 uA, 2/gm 350 kohm at tt; own well, no body effect; L for 1.6 Gohm at ff_hot
XPB o1p vin sb sb sg13_hv_pmos w=6u l=6u
XR sa sb vss rppd w=0.5u l=830u                  $ 430 kohm; with 2/gm sets Gm3 2.6 uS at ss_cold

* sink reference, one tail unit
* XRB lifts the cascode gate above the sink gate. rhigh's spread helps here, since
* it gives the most drop at ss_cold, where o1 sits highest.
XTR nc vbp vdd vdd sg13_hv_pmos w=2u l=16u       $ copy of a tail unit
XRB nc ng vss rhigh w=0.5u l=300u                $ 0.24 V at tt, 0.34 V ss_cold, 0.15 V ff_hot
XCR ng nc mr vss sg13_hv_nmos w=4u l=2u          $ same as the sink cascodes, so the sinks' drains match
XSR mr ng vss vss sg13_hv_nmos w=1u l=52u        $ same as a sink unit

* sinks, three units a side
XCA1 o1p nc ma vss sg13_hv_nmos w=4u l=2u        $ weak inversion, 0.12 V past saturation at ff_hot; output above 1 Gohm
XCA2 o1p nc ma vss sg13_hv_nmos w=4u l=2u
XCA3 o1p nc ma vss sg13_hv_nmos w=4u l=2u
XSA1 ma ng vss vss sg13_hv_nmos w=1u l=52u       $ 0.25 uA at Vdsat 0.43 V: gm/ID 3.7 for low thermal noise
XSA2 ma ng vss vss sg13_hv_nmos w=1u l=52u
XSA3 ma ng vss vss sg13_hv_nmos w=1u l=52u
XCB1 o1n nc mb vss sg13_hv_nmos w=4u l=2u
XCB2 o1n nc mb vss sg13_hv_nmos w=4u l=2u
XCB3 o1n nc mb vss sg13_hv_nmos w=4u l=2u
XSB1 mb ng vss vss sg13_hv_nmos w=1u l=52u
XSB2 mb ng vss vss sg13_hv_nmos w=1u l=52u
XSB3 mb ng vss vss sg13_hv_nmos w=1u l=52u

* power-down
* nc follows ng down through XRB.
XPD ng pdh vss vss sg13_hv_nmos w=0.5u l=0.6u        $ sinks and cascodes off
.ends rrl_gm
