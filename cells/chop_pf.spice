* chop_pf: boost chopper, output to Cpf
* No static current. a, b at the outputs (vdd/2 plus or minus 0.25 V); c, d on the Cpf bottom plates; gates full vdd swing.
.subckt chop_pf a b c d ph1 ph1b ph2 ph2b vdd vss

* The load is one 250 fF unit in series with an 8 pF plate that the bridge
* settles in tens of ns, so these gates are a third of chop_fb's and keep the
* fb phase lines light.

* phase 1, straight
XNac a ph1 c vss sg13_hv_nmos w=1u l=0.6u $ 5.7 kohm as a pair at ss_cold over the output range: 1.4 ns into 250 fF
XPac a ph1b c vdd sg13_hv_pmos w=2u l=0.5u $ channel charge cancels the nmos at vdd/2
XNbd b ph1 d vss sg13_hv_nmos w=1u l=0.6u $ 5.7 kohm as a pair at ss_cold over the output range: 1.4 ns into 250 fF
XPbd b ph1b d vdd sg13_hv_pmos w=2u l=0.5u $ channel charge cancels the nmos at vdd/2

* phase 2, crossed
XNad a ph2 d vss sg13_hv_nmos w=1u l=0.6u $ 5.7 kohm as a pair at ss_cold over the output range: 1.4 ns into 250 fF
XPad a ph2b d vdd sg13_hv_pmos w=2u l=0.5u $ channel charge cancels the nmos at vdd/2
XNbc b ph2 c vss sg13_hv_nmos w=1u l=0.6u $ 5.7 kohm as a pair at ss_cold over the output range: 1.4 ns into 250 fF
XPbc b ph2b c vdd sg13_hv_pmos w=2u l=0.5u $ channel charge cancels the nmos at vdd/2

.ends chop_pf
