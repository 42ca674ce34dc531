* chop_in: input chopper, bridge to Cin
* No static current. a, b at the bridge outputs (vdd/2); c, d on the Cin bottom plates; gates full vdd swing.
.subckt chop_in a b c d ph1 ph1b ph2 ph2b vdd vss

* phase 1, straight
XNac a ph1 c vss sg13_hv_nmos w=22u l=0.6u ng=4 $ with the pmos under 400 ohm at 1.5 V in, slow and hot at 3.0 V included
XPac a ph1b c vdd sg13_hv_pmos w=36u l=0.5u ng=6 $ cancels the nmos channel charge at vdd/2
XNbd b ph1 d vss sg13_hv_nmos w=22u l=0.6u ng=4 $ with the pmos under 400 ohm at 1.5 V in, slow and hot at 3.0 V included
XPbd b ph1b d vdd sg13_hv_pmos w=36u l=0.5u ng=6 $ cancels the nmos channel charge at vdd/2

* phase 2, crossed
XNad a ph2 d vss sg13_hv_nmos w=22u l=0.6u ng=4 $ with the pmos under 400 ohm at 1.5 V in, slow and hot at 3.0 V included
XPad a ph2b d vdd sg13_hv_pmos w=36u l=0.5u ng=6 $ cancels the nmos channel charge at vdd/2
XNbc b ph2 c vss sg13_hv_nmos w=22u l=0.6u ng=4 $ with the pmos under 400 ohm at 1.5 V in, slow and hot at 3.0 V included
XPbc b ph2b c vdd sg13_hv_pmos w=36u l=0.5u ng=6 $ cancels the nmos channel charge at vdd/2

.ends chop_in
