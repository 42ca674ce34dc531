* First stage of towchop: telescopic cascode, PMOS input
* vdd 3.0 to 3.6 V, 42 uA at tt. Inputs at vcmi (1.03 to 1.21 V); outputs at stage2's Vgs (0.85 V ff_hot to 0.99 V ss_cold);
* tail node 1.76 to 1.86 V, load drains 0.39 to 0.48 V.
.subckt stage1 vdd vss xp xn o1p o1n vbp vbpc vbnc vbn vcmfb

* Finger counts (ng) follow the drawn layout, because the kit's model gives a
* multi-finger device a different current from a single wide one at the same bias.

* tail
XMT tail vbp vdd vdd sg13_hv_pmos w=40u l=2u ng=4        $ 40 uA, eight times the 5 uA reference

* input pair, common centroid ABBA
* Each device sits in the tail's well, so the pair has no body effect and keeps
* headroom for the tail at ss_cold.
XMA1 da xp tail tail sg13_hv_pmos w=75u l=1u ng=8   $ 150 um2 a side for flicker; gm/ID 14.6 tt, 13.0 ff_hot (gm/ID tables); eight fingers cut gate-resistance noise
XMB1 db xn tail tail sg13_hv_pmos w=75u l=1u ng=8
XMB2 db xn tail tail sg13_hv_pmos w=75u l=1u ng=8
XMA2 da xp tail tail sg13_hv_pmos w=75u l=1u ng=8

* PMOS cascodes
XMCA o1n vbpc da da sg13_hv_pmos w=20u l=1u ng=2         $ well on source, holds pair Vsd near 0.5 V
XMCB o1p vbpc db db sg13_hv_pmos w=20u l=1u ng=2

* NMOS cascodes
XMNA o1n vbnc sa vss sg13_hv_nmos w=10u l=1u ng=2        $ 0.15 V past saturation at ff_hot with o1 at stage2's Vgs
XMNB o1p vbnc sb vss sg13_hv_nmos w=10u l=1u ng=2

* loads: fixed and steered parts
XMLA sa vbn vss vss sg13_hv_nmos w=30u l=8u ng=6         $ 15 uA, 240 um2 a side for flicker; 5 um fingers as drawn
XMLB sb vbn vss vss sg13_hv_nmos w=30u l=8u ng=6
XMSA sa vcmfb vss vss sg13_hv_nmos w=10u l=8u ng=2       $ 5 uA steered by the common-mode loop
XMSB sb vcmfb vss vss sg13_hv_nmos w=10u l=8u ng=2
.ends stage1
