* chop_mid: inner chopper, stage1 outputs to stage2 gates
* No static current. a, b at stage1's outputs, c, d at stage2's gates (0.85 V ff_hot to 0.99 V ss_cold); gates full vdd swing.
.subckt chop_mid a b c d ph1 ph1b ph2 ph2b vdd vss

* phase 1, straight
XNac a ph1 c vss sg13_hv_nmos w=4u l=0.6u $ 0.9 kohm at ss_cold, 1.2 V in
XPac a ph1b c vdd sg13_hv_pmos w=2u l=0.5u $ small, mostly off at 0.6 to 1.2 V; offsets part of the nmos gate feedthrough
XNbd b ph1 d vss sg13_hv_nmos w=4u l=0.6u $ 0.9 kohm at ss_cold, 1.2 V in
XPbd b ph1b d vdd sg13_hv_pmos w=2u l=0.5u $ small, mostly off at 0.6 to 1.2 V; offsets part of the nmos gate feedthrough

* phase 2, crossed
XNad a ph2 d vss sg13_hv_nmos w=4u l=0.6u $ 0.9 kohm at ss_cold, 1.2 V in
XPad a ph2b d vdd sg13_hv_pmos w=2u l=0.5u $ small, mostly off at 0.6 to 1.2 V; offsets part of the nmos gate feedthrough
XNbc b ph2 c vss sg13_hv_nmos w=4u l=0.6u $ 0.9 kohm at ss_cold, 1.2 V in
XPbc b ph2b c vdd sg13_hv_pmos w=2u l=0.5u $ small, mostly off at 0.6 to 1.2 V; offsets part of the nmos gate feedthrough

.ends chop_mid
