* Second stage of towchop: Miller integrator halves
* vdd 3.0 to 3.6 V, 40 uA at tt. Gates at 0.85 V ff_hot to 0.99 V ss_cold; outputs at vdd/2 plus or minus 0.25 V into 2 pF each.
* pdh high parks gates and outputs at vss.
.subckt stage2 vdd vss g2p g2n outp outn vbp st stb pdh

* common-source halves
* g2p drives outn and g2n drives outp, so the stage inverts.
XM2P outn g2p vss vss sg13_hv_nmos w=4u l=1u        $ 20 uA at Vgs 0.93 V tt, 0.86 V ff_hot: room for stage1's NMOS cascode and load
XM2N outp g2n vss vss sg13_hv_nmos w=4u l=1u
XL2P outn vbp vdd vdd sg13_hv_pmos w=20u l=2u       $ 20 uA, four times the reference
XL2N outp vbp vdd vdd sg13_hv_pmos w=20u l=2u

* Miller capacitors with nulling resistors
XRZP outn zp vss rppd w=1u l=25u                    $ 6.5 kohm near 1/gm2, zero moved off the right half plane
XRZN outp zn vss rppd w=1u l=25u
XCMP1 zp g2p cap_cmim w=70u l=70u                   $ Cm 29.4 pF in four units, crossover near fchop
XCMP2 zp g2p cap_cmim w=70u l=70u
XCMP3 zp g2p cap_cmim w=70u l=70u
XCMP4 zp g2p cap_cmim w=70u l=70u
XCMN1 zn g2n cap_cmim w=70u l=70u
XCMN2 zn g2n cap_cmim w=70u l=70u
XCMN3 zn g2n cap_cmim w=70u l=70u
XCMN4 zn g2n cap_cmim w=70u l=70u

* settle: outputs together
XSON outp st outn vss sg13_hv_nmos w=2u l=0.6u      $ 2.6 kohm at vdd/2 (tt switch table): a half's 20 uA leaves at most 52 mV
XSOP outp stb outn vdd sg13_hv_pmos w=4u l=0.5u      $ 7 kohm at vdd/2 (tt), beside the NMOS's 2.6 kohm

* power-down
* The gates hang on stage1's cascodes, which are off, so they are pulled too.
* Both gate pulls are the same minimum device, so their leakage at 105 C
* lands on g2p and g2n alike.
XPOP outp pdh vss vss sg13_hv_nmos w=0.5u l=0.6u    $ outputs parked; only leakage to hold once the loads are off
XPON outn pdh vss vss sg13_hv_nmos w=0.5u l=0.6u
XPGP g2p pdh vss vss sg13_hv_nmos w=0.3u l=0.6u     $ minimum, 3 pA at 105 C: g2p and g2n are high-impedance nodes while running
XPGN g2n pdh vss vss sg13_hv_nmos w=0.3u l=0.6u

* wire load estimate, removed once drawn
CWOP outp vss 100f
CWON outn vss 100f
CWGP g2p vss 30f
CWGN g2n vss 30f
.ends stage2
