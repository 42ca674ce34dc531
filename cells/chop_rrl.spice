* chop_rrl: sense capacitors and demodulating chopper of the ripple-reduction loop
* No static current. outp, outn at vdd/2 plus or minus 0.25 V; ip, in at rrl_int's inputs (vcmi, 1.03 to 1.21 V);
* gates on the md phases, full vdd swing.
.subckt chop_rrl outp outn ip in ph1 ph1b ph2 ph2b vdd vss

* sense capacitors, 4 units of 250 fF a side
* Bottom plates on the outputs, which stage2 drives; top plates on the chopper.
XCSP1 sp outp cap_cmim w=12.9u l=12.9u
XCSP2 sp outp cap_cmim w=12.9u l=12.9u
XCSP3 sp outp cap_cmim w=12.9u l=12.9u
XCSP4 sp outp cap_cmim w=12.9u l=12.9u
XCSN1 sn outn cap_cmim w=12.9u l=12.9u
XCSN2 sn outn cap_cmim w=12.9u l=12.9u
XCSN3 sn outn cap_cmim w=12.9u l=12.9u
XCSN4 sn outn cap_cmim w=12.9u l=12.9u

* phase 1, straight
* Both sides sit at vcmi, so the switches carry only the sense charge. Small
* devices keep the injected charge, and its mismatch, near 0.1 fC.
XNac sp ph1 ip vss sg13_hv_nmos w=0.5u l=0.6u $ under 10 kohm at 1.2 V, 10 ns into 1 pF
XPac sp ph1b ip vdd sg13_hv_pmos w=0.5u l=0.5u $ takes up part of the nmos channel charge
XNbd sn ph1 in vss sg13_hv_nmos w=0.5u l=0.6u
XPbd sn ph1b in vdd sg13_hv_pmos w=0.5u l=0.5u

* phase 2, crossed
XNad sp ph2 in vss sg13_hv_nmos w=0.5u l=0.6u
XPad sp ph2b in vdd sg13_hv_pmos w=0.5u l=0.5u
XNbc sn ph2 ip vss sg13_hv_nmos w=0.5u l=0.6u
XPbc sn ph2b ip vdd sg13_hv_pmos w=0.5u l=0.5u

* wire load estimate
CWSP sp vss 20f
CWSN sn vss 20f
.ends chop_rrl
