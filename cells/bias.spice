* Bias of towchop
* vdd 3.0 to 3.6 V, 17 uA from vdd plus the 5 uA into ibias at tt. vbp 1.89 to 2.66 V, vbnc 1.34 to 1.38 V,
* vcmi = vdd/3 (1.03 to 1.21 V), vbpc = vdd/6, vcmo = vdd/2 within 5 mV, vpr 0.40 to 0.93 V (ss_cold to ff_hot).
* pdh, pdhb at full vdd swing; with pdh high every output sits at its rail and only leakage flows.
.subckt bias vdd vss ibias vbp vbnc vbpc vpr vcmi vcmo pdh pdhb

* NMOS reference
XMR ibias ibias vss vss sg13_hv_nmos w=10u l=8u     $ 5 uA, load unit of stage1
XMN1 vbp ibias vss vss sg13_hv_nmos w=10u l=8u     $ 5 uA into the PMOS reference

* PMOS reference
XMP vbp vbp vdd vdd sg13_hv_pmos w=5u l=2u        $ 5 uA unit of every PMOS source
XMPC vbnc vbp vdd vdd sg13_hv_pmos w=5u l=2u      $ 5 uA into the cascode diode

* NMOS cascode gate
XMC vbnc vbnc vss vss sg13_hv_nmos w=1u l=5u        $ 1.34 to 1.38 V: load drains at 0.39 to 0.48 V, 0.14 V past saturation at every corner

* divider: vcmi and vbpc
* Six equal rhigh segments set vcmi = vdd/3 and vbpc = vdd/6, so the input and
* cascode levels track the supply. The replica below loads this divider only.
XSD d6 pdh vdd vdd sg13_hv_pmos w=10u l=0.5u        $ cuts the string in power-down; 0.5 to 0.9 kohm move vcmi by about 1 mV
XR6 d6 d5 vss rhigh w=0.5u l=51.5u                  $ 167 kohm a segment, 3.3 uA in all
XR5 d5 d4 vss rhigh w=0.5u l=51.5u
XR4 d4 d3 vss rhigh w=0.5u l=51.5u
XR3 d3 vcmi vss rhigh w=0.5u l=51.5u
XR2 vcmi vbpc vss rhigh w=0.5u l=51.5u
XR1 vbpc vss vss rhigh w=0.5u l=51.5u

* divider: vcmo
* Its own string, which nothing but the common-mode amplifier's gates loads,
* so vcmo is vdd/2 to the segments' matching. The cut sits at the top, where
* its on-resistance moves vcmo by vdd/2 times its share of the string.
XSO h6 pdh vdd vdd sg13_hv_pmos w=20u l=0.5u ng=2   $ about 0.3 kohm: vcmo low by 0.4 to 0.8 mV
XRO6 h6 h5 vss rhigh w=0.5u l=51.5u                 $ 167 kohm a segment, 3.3 uA in all
XRO5 h5 h4 vss rhigh w=0.5u l=51.5u
XRO4 h4 vcmo vss rhigh w=0.5u l=51.5u
XRO3 vcmo h2 vss rhigh w=0.5u l=51.5u
XRO2 h2 h1 vss rhigh w=0.5u l=51.5u
XRO1 h1 vss vss rhigh w=0.5u l=51.5u

* pseudo-resistor replica
* The replica takes 0.5 uA out of vcmi and XMPI puts the same current back, so
* the divider only carries their mismatch. vpr then sits one replica Vsg below
* vcmi, and each pseudo-resistor runs at 1/2e4 of the replica's current density.
XMPI vcmi vbp vdd vdd sg13_hv_pmos w=1u l=4u        $ 0.5 uA, a tenth of the reference
XMRR vpr vpr vcmi vcmi sg13_hv_pmos w=100u l=0.5u   $ W/L 200, weak inversion at 0.5 uA
XMNR vpr ibias vss vss sg13_hv_nmos w=1u l=8u       $ 0.5 uA, a tenth of the reference

* decoupling
* The divider taps are 220 to 250 kohm nodes that the chopped capacitors kick every
* half period, so each is held by a capacitor to its own return.
XCDO vcmo vss cap_cmim w=30u l=30u                  $ 1.4 pF
XCDI vcmi vss cap_cmim w=30u l=30u
XCDC vbpc vss cap_cmim w=30u l=30u
XCDR vpr vss cap_cmim w=30u l=30u

* power-down
* The chip's bias generator is off too, so ibias is tied down only to keep
* the mirror gates defined. vpr's pull sits beside the replica's 0.5 uA,
* where its leakage at 105 C is lost.
XPDI ibias pdh vss vss sg13_hv_nmos w=0.5u l=0.6u   $ ties the reference gate; a few pA at 105 C against 5 uA
XPDP vbp pdhb vdd vdd sg13_hv_pmos w=0.5u l=0.5u    $ every PMOS source off
XPDC vbnc pdh vss vss sg13_hv_nmos w=0.5u l=0.6u    $ stage1's NMOS cascodes off
XPDR vpr pdh vss vss sg13_hv_nmos w=0.5u l=0.6u     $ pseudo-resistor gates defined; 4 pA at 105 C
.ends bias
