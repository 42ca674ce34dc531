# Gate stress at ff_hot

The process specification rates the hv gates at 3.3 V, and towchop runs up to 3.6 V. This table lists every MOS device of cells/towchop.spice with the largest gate-source and gate-drain voltage it saw in a whole-circuit transient at ff_hot (3.6 V, 105 C), worst first. The run is the gain harness at +5 mV: supply ramp from zero, clock through 1 kohm, settle released at 61 us, 160 us in all. Figures come from the schematic (run `make stress`).

Of 224 devices, 138 exceed 3.3 V. The worst is xclk.xnor2.xpa at 3.681 V. 11 devices are shorter than the rated length (0.6 um nmos, 0.5 um pmos), and the table marks them.

| device | model | W/L (um) | max abs Vgs (V) | at (us) | max abs Vgd (V) | at (us) | against 3.3 V |
|---|---|---|---|---|---|---|---|
| xclk.xnor2.xpa | sg13_hv_pmos | 1.2/0.5 | 3.681 | 40.01 | 3.681 | 40.01 | over by 0.381 V |
| xclk.xnor2.xna | sg13_hv_nmos | 0.6/0.6 | 3.611 | 50.01 | 3.681 | 40.01 | over by 0.381 V |
| xclk.xdl11.xpl | sg13_hv_pmos | 0.8/6 | 3.600 | 5.00 | 3.678 | 20.06 | over by 0.378 V |
| xclk.xdl21.xpl | sg13_hv_pmos | 0.8/6 | 3.600 | 5.00 | 3.678 | 10.06 | over by 0.378 V |
| xclk.xstbi.xp | sg13_hv_pmos | 1.2/0.5 | 3.674 | 61.01 | 3.674 | 61.01 | over by 0.374 V |
| xclk.xstbi.xn | sg13_hv_nmos | 0.6/0.6 | 3.600 | 80.11 | 3.674 | 61.01 | over by 0.374 V |
| xclk.xnor1.xpa | sg13_hv_pmos | 1.2/0.5 | 3.664 | 110.01 | 3.664 | 150.01 | over by 0.364 V |
| xclk.xnor1.xna | sg13_hv_nmos | 0.6/0.6 | 3.606 | 80.01 | 3.664 | 150.01 | over by 0.364 V |
| xclk.xdl11.xnl | sg13_hv_nmos | 0.3/8 | 3.600 | 5.00 | 3.660 | 30.01 | over by 0.360 V |
| xclk.xdl21.xnl | sg13_hv_nmos | 0.3/8 | 3.600 | 5.00 | 3.660 | 100.01 | over by 0.360 V |
| xclk.xdl11.xn | sg13_hv_nmos | 0.3/0.6 | 3.617 | 90.01 | 3.657 | 60.06 | over by 0.357 V |
| xclk.xdl11.xp | sg13_hv_pmos | 0.3/0.5 | 3.656 | 60.06 | 3.657 | 60.06 | over by 0.357 V |
| xclk.xdl21.xn | sg13_hv_nmos | 0.3/0.6 | 3.617 | 80.01 | 3.657 | 30.06 | over by 0.357 V |
| xclk.xdl21.xp | sg13_hv_pmos | 0.3/0.5 | 3.656 | 30.06 | 3.657 | 30.06 | over by 0.357 V |
| xclk.xfb2g.xna | sg13_hv_nmos | 0.6/0.6 | 3.624 | 61.01 | 3.650 | 61.01 | over by 0.350 V |
| xclk.xfb2g.xpa | sg13_hv_pmos | 0.6/0.5 | 3.637 | 61.01 | 3.650 | 61.01 | over by 0.350 V |
| xclk.xin2g.xna | sg13_hv_nmos | 0.6/0.6 | 3.624 | 61.01 | 3.650 | 61.01 | over by 0.350 V |
| xclk.xin2g.xpa | sg13_hv_pmos | 0.6/0.5 | 3.637 | 61.01 | 3.650 | 61.01 | over by 0.350 V |
| xclk.xfb1b.xp | sg13_hv_pmos | 0.6/0.75 | 3.646 | 61.01 | 3.645 | 61.01 | over by 0.346 V |
| xclk.xin1b.xp | sg13_hv_pmos | 0.6/0.75 | 3.646 | 61.01 | 3.643 | 61.01 | over by 0.346 V |
| xclk.xfb1b.xn | sg13_hv_nmos | 0.3/1 | 3.602 | 130.05 | 3.645 | 61.01 | over by 0.345 V |
| xclk.xfb2bg.xna | sg13_hv_nmos | 0.6/0.6 | 3.635 | 61.01 | 3.644 | 61.01 | over by 0.344 V |
| xclk.xfb2bg.xpa | sg13_hv_pmos | 1.2/0.5 | 3.626 | 61.01 | 3.644 | 61.01 | over by 0.344 V |
| xclk.xin2bg.xna | sg13_hv_nmos | 0.6/0.6 | 3.635 | 61.01 | 3.644 | 61.01 | over by 0.344 V |
| xclk.xin2bg.xpa | sg13_hv_pmos | 1.2/0.5 | 3.626 | 61.01 | 3.644 | 61.01 | over by 0.344 V |
| xclk.xin1b.xn | sg13_hv_nmos | 0.3/1 | 3.602 | 130.05 | 3.643 | 61.01 | over by 0.343 V |
| xclk.xlsclk.xpa | sg13_hv_pmos | 0.3/0.5 | 3.636 | 50.01 | 3.639 | 50.01 | over by 0.339 V |
| xclk.xlsclk.xpb | sg13_hv_pmos | 0.3/0.5 | 3.604 | 80.01 | 3.639 | 50.01 | over by 0.339 V |
| xclk.xnor1.xpb | sg13_hv_pmos | 1.2/0.5 | 3.637 | 61.01 | 3.635 | 61.01 | over by 0.337 V |
| xclk.xmd2g.xpa | sg13_hv_pmos | 0.6/0.5 | 3.637 | 61.01 | 3.635 | 61.01 | over by 0.337 V |
| xclk.xdl24.xn | sg13_hv_nmos | 0.6/0.6 | 3.635 | 61.01 | 3.635 | 61.01 | over by 0.335 V |
| xclk.xdl24.xp | sg13_hv_pmos | 1.2/0.5 | 3.600 | 60.03 | 3.635 | 61.01 | over by 0.335 V |
| xclk.xmd2bg.xna | sg13_hv_nmos | 0.6/0.6 | 3.635 | 61.01 | 3.634 | 61.01 | over by 0.335 V |
| xclk.xnor1.xnk | sg13_hv_nmos | 0.3/0.6 | 3.601 | 40.05 | 3.635 | 61.01 | over by 0.335 V |
| xclk.xfb1.xn | sg13_hv_nmos | 0.3/1.4 | 3.635 | 61.01 | 3.635 | 61.01 | over by 0.335 V |
| xclk.xin1.xn | sg13_hv_nmos | 0.3/1.4 | 3.635 | 61.01 | 3.635 | 61.01 | over by 0.335 V |
| xclk.xmd2g.xna | sg13_hv_nmos | 0.6/0.6 | 3.601 | 40.05 | 3.635 | 61.01 | over by 0.335 V |
| xclk.xdl23.xn | sg13_hv_nmos | 0.6/0.6 | 3.602 | 140.01 | 3.635 | 61.01 | over by 0.335 V |
| xclk.xdl23.xp | sg13_hv_pmos | 1.2/0.5 | 3.602 | 150.06 | 3.635 | 61.01 | over by 0.335 V |
| xclk.xin1.xp | sg13_hv_pmos | 0.6/0.8 | 3.611 | 70.06 | 3.635 | 61.01 | over by 0.335 V |
| xclk.xfb1.xp | sg13_hv_pmos | 0.6/0.8 | 3.611 | 70.06 | 3.635 | 61.01 | over by 0.335 V |
| xclk.xnor1.xnb | sg13_hv_nmos | 0.6/0.6 | 3.601 | 40.05 | 3.634 | 61.01 | over by 0.334 V |
| xclk.xmd2bg.xpa | sg13_hv_pmos | 1.2/0.5 | 3.600 | 60.03 | 3.634 | 61.01 | over by 0.334 V |
| xclk.xfb2.xn | sg13_hv_nmos | 0.3/1.4 | 3.624 | 10.10 | 3.624 | 10.10 | over by 0.324 V |
| xclk.xin2.xn | sg13_hv_nmos | 0.3/1.4 | 3.624 | 10.10 | 3.624 | 10.10 | over by 0.324 V |
| xclk.xfb2g.xpb | sg13_hv_pmos | 0.6/0.5 | 3.604 | 61.01 | 3.624 | 10.10 | over by 0.324 V |
| xclk.xin2g.xpb | sg13_hv_pmos | 0.6/0.5 | 3.604 | 61.01 | 3.624 | 10.10 | over by 0.324 V |
| xclk.xfb1g.xpb | sg13_hv_pmos | 0.6/0.5 | 3.604 | 61.01 | 3.624 | 20.10 | over by 0.324 V |
| xclk.xin1g.xpb | sg13_hv_pmos | 0.6/0.5 | 3.604 | 61.01 | 3.624 | 20.10 | over by 0.324 V |
| xclk.xfb2.xp | sg13_hv_pmos | 0.6/0.8 | 3.611 | 140.06 | 3.624 | 10.10 | over by 0.324 V |
| xclk.xin2.xp | sg13_hv_pmos | 0.6/0.8 | 3.611 | 140.06 | 3.624 | 10.10 | over by 0.324 V |
| xclk.xmd1bg.xnb | sg13_hv_nmos | 0.6/0.6 | 0.000 | 0.00 | 3.622 | 61.01 | over by 0.322 V |
| xclk.xmd1b.xn | sg13_hv_nmos | 0.3/1 | 3.622 | 61.01 | 3.622 | 61.01 | over by 0.322 V |
| xclk.xmd1b.xp | sg13_hv_pmos | 0.6/0.75 | 3.600 | 20.10 | 3.622 | 61.01 | over by 0.322 V |
| xclk.xnor2.xnb | sg13_hv_nmos | 0.6/0.6 | 3.608 | 61.01 | 3.617 | 80.01 | over by 0.317 V |
| xclk.xmd1bg.xpb | sg13_hv_pmos | 1.2/0.5 | 3.600 | 5.00 | 3.615 | 61.01 | over by 0.315 V |
| xclk.xmd1bg.xnk | sg13_hv_nmos | 0.3/0.6 | 0.000 | 0.00 | 3.615 | 61.01 | over by 0.315 V |
| xclk.xfb2g.xnb | sg13_hv_nmos | 0.6/0.6 | 3.602 | 130.06 | 3.614 | 10.10 | over by 0.314 V |
| xclk.xfb2g.xpk | sg13_hv_pmos | 0.3/0.5 | 3.604 | 61.01 | 3.614 | 10.10 | over by 0.314 V |
| xclk.xin2g.xnb | sg13_hv_nmos | 0.6/0.6 | 3.602 | 130.06 | 3.614 | 10.10 | over by 0.314 V |
| xclk.xin2g.xpk | sg13_hv_pmos | 0.3/0.5 | 3.604 | 61.01 | 3.614 | 10.10 | over by 0.314 V |
| xclk.xfb1g.xnb | sg13_hv_nmos | 0.6/0.6 | 3.602 | 130.06 | 3.614 | 20.10 | over by 0.314 V |
| xclk.xfb1g.xpk | sg13_hv_pmos | 0.3/0.5 | 3.604 | 61.01 | 3.614 | 20.10 | over by 0.314 V |
| xclk.xin1g.xnb | sg13_hv_nmos | 0.6/0.6 | 3.602 | 130.06 | 3.614 | 20.10 | over by 0.314 V |
| xclk.xin1g.xpk | sg13_hv_pmos | 0.3/0.5 | 3.604 | 61.01 | 3.614 | 20.10 | over by 0.314 V |
| xclk.xmd1g.xpb | sg13_hv_pmos | 0.6/0.5 | 0.000 | 0.00 | 3.613 | 10.06 | over by 0.313 V |
| xclk.xmd1.xp | sg13_hv_pmos | 0.6/0.8 | 3.613 | 10.06 | 3.613 | 10.06 | over by 0.313 V |
| xclk.xmd2g.xpb | sg13_hv_pmos | 0.6/0.5 | 0.000 | 0.00 | 3.613 | 20.06 | over by 0.313 V |
| xclk.xmd2.xp | sg13_hv_pmos | 0.6/0.8 | 3.613 | 20.06 | 3.613 | 20.06 | over by 0.313 V |
| xclk.xmd1.xn | sg13_hv_nmos | 0.3/1.4 | 3.608 | 20.10 | 3.613 | 10.06 | over by 0.313 V |
| xclk.xmd2.xn | sg13_hv_nmos | 0.3/1.4 | 3.608 | 10.10 | 3.613 | 20.06 | over by 0.313 V |
| xclk.xin1bg.xnb | sg13_hv_nmos | 0.6/0.6 | 3.612 | 61.01 | 3.612 | 61.01 | over by 0.312 V |
| xclk.xin1bg.xnk | sg13_hv_nmos | 0.3/0.6 | 3.612 | 61.01 | 3.612 | 61.01 | over by 0.312 V |
| xclk.xin2bg.xnb | sg13_hv_nmos | 0.6/0.6 | 3.612 | 61.01 | 3.612 | 61.01 | over by 0.312 V |
| xclk.xin2bg.xnk | sg13_hv_nmos | 0.3/0.6 | 3.612 | 61.01 | 3.612 | 61.01 | over by 0.312 V |
| xclk.xfb1bg.xnb | sg13_hv_nmos | 0.6/0.6 | 3.612 | 61.01 | 3.612 | 61.01 | over by 0.312 V |
| xclk.xfb1bg.xnk | sg13_hv_nmos | 0.3/0.6 | 3.612 | 61.01 | 3.612 | 61.01 | over by 0.312 V |
| xclk.xfb2bg.xnb | sg13_hv_nmos | 0.6/0.6 | 3.612 | 61.01 | 3.612 | 61.01 | over by 0.312 V |
| xclk.xfb2bg.xnk | sg13_hv_nmos | 0.3/0.6 | 3.612 | 61.01 | 3.612 | 61.01 | over by 0.312 V |
| xclk.xin2bg.xpb | sg13_hv_pmos | 1.2/0.5 | 3.602 | 130.06 | 3.612 | 61.01 | over by 0.312 V |
| xclk.xfb2bg.xpb | sg13_hv_pmos | 1.2/0.5 | 3.602 | 130.06 | 3.612 | 61.01 | over by 0.312 V |
| xclk.xin1bg.xpb | sg13_hv_pmos | 1.2/0.5 | 3.602 | 130.06 | 3.612 | 61.01 | over by 0.312 V |
| xclk.xfb1bg.xpb | sg13_hv_pmos | 1.2/0.5 | 3.602 | 130.06 | 3.612 | 61.01 | over by 0.312 V |
| xclk.xnor2.xpb | sg13_hv_pmos | 1.2/0.5 | 3.605 | 60.01 | 3.611 | 120.01 | over by 0.311 V |
| xclk.xnor2.xnk | sg13_hv_nmos | 0.3/0.6 | 3.608 | 61.01 | 3.611 | 120.01 | over by 0.311 V |
| xclk.xfb2b.xp | sg13_hv_pmos | 0.6/0.75 | 3.611 | 61.01 | 3.610 | 61.01 | over by 0.311 V |
| xclk.xin2b.xp | sg13_hv_pmos | 0.6/0.75 | 3.611 | 61.01 | 3.608 | 61.01 | over by 0.311 V |
| xclk.xfb2b.xn | sg13_hv_nmos | 0.3/1 | 3.602 | 100.05 | 3.610 | 61.01 | over by 0.310 V |
| xclk.xmd2g.xnb | sg13_hv_nmos | 0.6/0.6 | 3.600 | 5.00 | 3.610 | 40.06 | over by 0.310 V |
| xclk.xmd2g.xpk | sg13_hv_pmos | 0.3/0.5 | 0.000 | 0.00 | 3.610 | 40.06 | over by 0.310 V |
| xclk.xmd1g.xnb | sg13_hv_nmos | 0.6/0.6 | 3.600 | 5.00 | 3.610 | 30.06 | over by 0.310 V |
| xclk.xmd1g.xpk | sg13_hv_pmos | 0.3/0.5 | 0.000 | 0.00 | 3.610 | 30.06 | over by 0.310 V |
| xclk.xin2b.xn | sg13_hv_nmos | 0.3/1 | 3.602 | 100.05 | 3.608 | 61.01 | over by 0.308 V |
| xclk.xst.xp | sg13_hv_pmos | 4/0.5 | 3.608 | 61.01 | 3.608 | 61.01 | over by 0.308 V |
| xclk.xmd1g.xna | sg13_hv_nmos | 0.6/0.6 | 3.608 | 61.01 | 3.607 | 61.01 | over by 0.308 V |
| xclk.xst.xn | sg13_hv_nmos | 2/0.6 | 3.600 | 130.06 | 3.608 | 61.01 | over by 0.308 V |
| xclk.xmd1g.xpa | sg13_hv_pmos | 0.6/0.5 | 3.605 | 60.01 | 3.607 | 61.01 | over by 0.307 V |
| xclk.xstb.xn | sg13_hv_nmos | 2/0.6 | 3.606 | 61.01 | 3.607 | 61.01 | over by 0.307 V |
| xclk.xstb.xp | sg13_hv_pmos | 4/0.5 | 3.600 | 80.11 | 3.607 | 61.01 | over by 0.307 V |
| xclk.xlsclk.xla | sg13_hv_pmos | 0.5/2 | 3.600 | 5.00 | 3.607 | 110.01 | over by 0.307 V |
| xclk.xsti.xn | sg13_hv_nmos | 0.6/0.6 | 3.606 | 61.01 | 3.606 | 61.01 | over by 0.306 V |
| xclk.xsti.xp | sg13_hv_pmos | 1.2/0.5 | 3.600 | 70.10 | 3.606 | 61.01 | over by 0.306 V |
| xclk.xlsset.xpa | sg13_hv_pmos | 0.3/0.5 | 3.600 | 70.10 | 3.606 | 61.01 | over by 0.306 V |
| xclk.xlsset.xpb | sg13_hv_pmos | 0.3/0.5 | 3.604 | 61.01 | 3.606 | 61.01 | over by 0.306 V |
| xclk.xlsclk.xna | sg13_hv_nmos | 2/0.6 | 1.330 | 140.01 | 3.605 | 90.01 | over by 0.305 V |
| xclk.xin1g.xpa | sg13_hv_pmos | 0.6/0.5 | 3.605 | 60.01 | 3.605 | 60.01 | over by 0.305 V |
| xclk.xfb1g.xpa | sg13_hv_pmos | 0.6/0.5 | 3.605 | 60.01 | 3.605 | 60.01 | over by 0.305 V |
| xclk.xin1g.xna | sg13_hv_nmos | 0.6/0.6 | 3.605 | 60.01 | 3.605 | 60.01 | over by 0.305 V |
| xclk.xfb1g.xna | sg13_hv_nmos | 0.6/0.6 | 3.605 | 60.01 | 3.605 | 60.01 | over by 0.305 V |
| xclk.xdl14.xn | sg13_hv_nmos | 0.6/0.6 | 3.600 | 100.08 | 3.605 | 60.01 | over by 0.305 V |
| xclk.xdl14.xp | sg13_hv_pmos | 1.2/0.5 | 3.604 | 61.01 | 3.605 | 60.01 | over by 0.305 V |
| xclk.xdl12.xn | sg13_hv_nmos | 0.3/0.6 | 3.604 | 60.06 | 3.605 | 90.01 | over by 0.305 V |
| xclk.xdl12.xp | sg13_hv_pmos | 0.3/0.5 | 3.605 | 90.01 | 3.605 | 90.01 | over by 0.305 V |
| xclk.xdl22.xn | sg13_hv_nmos | 0.3/0.6 | 3.604 | 30.06 | 3.605 | 120.01 | over by 0.305 V |
| xclk.xdl22.xp | sg13_hv_pmos | 0.3/0.5 | 3.605 | 120.01 | 3.605 | 120.01 | over by 0.305 V |
| xclk.xlsset.xlb | sg13_hv_pmos | 0.5/2 | 3.600 | 5.00 | 3.605 | 61.01 | over by 0.305 V |
| xclk.xlsclk.xlb | sg13_hv_pmos | 0.5/2 | 3.600 | 5.00 | 3.605 | 80.01 | over by 0.305 V |
| xclk.xdl13.xn | sg13_hv_nmos | 0.6/0.6 | 3.602 | 150.01 | 3.603 | 61.01 | over by 0.303 V |
| xclk.xdl13.xp | sg13_hv_pmos | 1.2/0.5 | 3.602 | 100.06 | 3.603 | 61.01 | over by 0.303 V |
| xclk.xmd1bg.xpa | sg13_hv_pmos | 1.2/0.5 | 3.603 | 61.01 | 3.603 | 61.01 | over by 0.303 V |
| xclk.xmd1bg.xna | sg13_hv_nmos | 0.6/0.6 | 3.600 | 100.08 | 3.603 | 61.01 | over by 0.303 V |
| xclk.xlsclk.xnb | sg13_hv_nmos | 2/0.6 | 1.328 | 60.06 | 3.603 | 10.06 | over by 0.303 V |
| xclk.xdl12.xnl | sg13_hv_nmos | 0.3/8 | 3.600 | 5.00 | 3.602 | 80.06 | over by 0.302 V |
| xclk.xdl22.xnl | sg13_hv_nmos | 0.3/8 | 3.600 | 5.00 | 3.602 | 70.06 | over by 0.302 V |
| xclk.xdl22.xpl | sg13_hv_pmos | 0.8/6 | 3.600 | 5.00 | 3.602 | 140.01 | over by 0.302 V |
| xclk.xdl12.xpl | sg13_hv_pmos | 0.8/6 | 3.600 | 5.00 | 3.602 | 150.01 | over by 0.302 V |
| xclk.xin1bg.xpa | sg13_hv_pmos | 1.2/0.5 | 3.602 | 61.01 | 3.601 | 61.01 | over by 0.302 V |
| xclk.xfb1bg.xpa | sg13_hv_pmos | 1.2/0.5 | 3.602 | 61.01 | 3.601 | 61.01 | over by 0.302 V |
| xclk.xmd2bg.xnb | sg13_hv_nmos | 0.6/0.6 | 0.000 | 0.00 | 3.602 | 20.05 | over by 0.302 V |
| xclk.xmd2b.xn | sg13_hv_nmos | 0.3/1 | 3.602 | 20.05 | 3.602 | 20.05 | over by 0.302 V |
| xclk.xmd2b.xp | sg13_hv_pmos | 0.6/0.75 | 3.601 | 61.01 | 3.602 | 20.05 | over by 0.302 V |
| xclk.xmd2bg.xpb | sg13_hv_pmos | 1.2/0.5 | 3.600 | 5.00 | 3.601 | 40.05 | over by 0.301 V |
| xclk.xmd2bg.xnk | sg13_hv_nmos | 0.3/0.6 | 0.000 | 0.00 | 3.601 | 40.05 | over by 0.301 V |
| xclk.xlsset.xnb | sg13_hv_nmos | 2/0.6 | 1.320 | 140.06 | 3.601 | 61.00 | over by 0.301 V |
| xclk.xin1bg.xna | sg13_hv_nmos | 0.6/0.6 | 3.600 | 100.08 | 3.601 | 61.01 | over by 0.301 V |
| xclk.xfb1bg.xna | sg13_hv_nmos | 0.6/0.6 | 3.600 | 100.08 | 3.601 | 61.01 | over by 0.301 V |
| xclk.xlsset.xla | sg13_hv_pmos | 0.5/2 | 3.600 | 5.00 | 3.600 | 61.01 | over by 0.300 V |
| xclk.xlsset.xna | sg13_hv_nmos | 2/0.6 | 1.330 | 61.01 | 3.600 | 70.10 | over by 0.300 V |
| xchmid.xpbc | sg13_hv_pmos | 2/0.5 | 2.797 | 5.30 | 3.264 | 10.10 | 0.036 V below |
| xchmid.xpad | sg13_hv_pmos | 2/0.5 | 2.798 | 5.30 | 3.264 | 10.10 | 0.036 V below |
| xchmid.xpbd | sg13_hv_pmos | 2/0.5 | 2.844 | 10.11 | 3.258 | 10.10 | 0.042 V below |
| xchmid.xpac | sg13_hv_pmos | 2/0.5 | 2.843 | 10.11 | 3.258 | 10.10 | 0.042 V below |
| xchmid.xnbd | sg13_hv_nmos | 4/0.6 | 2.798 | 5.30 | 2.801 | 5.30 | 0.499 V below |
| xchmid.xnac | sg13_hv_nmos | 4/0.6 | 2.797 | 5.30 | 2.801 | 5.30 | 0.499 V below |
| xchmid.xnad | sg13_hv_nmos | 4/0.6 | 2.760 | 20.06 | 2.760 | 20.06 | 0.540 V below |
| xchmid.xnbc | sg13_hv_nmos | 4/0.6 | 2.760 | 20.06 | 2.760 | 20.06 | 0.540 V below |
| xs2.xson | sg13_hv_nmos | 2/0.6 | 2.528 | 5.00 | 2.528 | 5.00 | 0.772 V below |
| xchfb.xpad | sg13_hv_pmos | 6/0.5 | 2.070 | 5.00 | 2.528 | 5.00 | 0.772 V below |
| xchfb.xpac | sg13_hv_pmos | 6/0.5 | 2.070 | 5.00 | 2.528 | 5.00 | 0.772 V below |
| xchfb.xpbc | sg13_hv_pmos | 6/0.5 | 2.070 | 5.00 | 2.528 | 5.00 | 0.772 V below |
| xchfb.xpbd | sg13_hv_pmos | 6/0.5 | 2.070 | 5.00 | 2.528 | 5.00 | 0.772 V below |
| xcap.xsxpp | sg13_hv_pmos | 1/0.5 | 2.396 | 61.01 | 2.475 | 80.10 | 0.825 V below |
| xcap.xsxnp | sg13_hv_pmos | 1/0.5 | 2.396 | 61.01 | 2.475 | 90.10 | 0.825 V below |
| xcap.xsxpn | sg13_hv_nmos | 1/0.6 | 2.404 | 61.01 | 2.404 | 61.01 | 0.896 V below |
| xcap.xsxnn | sg13_hv_nmos | 1/0.6 | 2.404 | 61.01 | 2.404 | 61.01 | 0.896 V below |
| xcap.xsinn | sg13_hv_nmos | 2/0.6 | 2.071 | 5.00 | 2.072 | 5.00 | 1.228 V below |
| xcap.xsipn | sg13_hv_nmos | 2/0.6 | 2.071 | 5.00 | 2.072 | 5.00 | 1.228 V below |
| xchin.xpad | sg13_hv_pmos | 30/0.5 | 2.072 | 5.00 | 1.822 | 120.11 | 1.228 V below |
| xchin.xpbc | sg13_hv_pmos | 30/0.5 | 2.072 | 5.00 | 1.819 | 150.06 | 1.228 V below |
| xchin.xpbd | sg13_hv_pmos | 30/0.5 | 2.072 | 5.00 | 1.819 | 120.06 | 1.228 V below |
| xchin.xpac | sg13_hv_pmos | 30/0.5 | 2.072 | 5.00 | 1.822 | 150.11 | 1.228 V below |
| xcap.xsfnn | sg13_hv_nmos | 1/0.6 | 2.071 | 5.00 | 2.071 | 5.00 | 1.229 V below |
| xcap.xsfpn | sg13_hv_nmos | 1/0.6 | 2.071 | 5.00 | 2.071 | 5.00 | 1.229 V below |
| xcap.xsfnp | sg13_hv_pmos | 1/0.5 | 1.819 | 61.01 | 1.969 | 140.10 | 1.331 V below |
| xcap.xsfpp | sg13_hv_pmos | 1/0.5 | 1.819 | 61.01 | 1.969 | 130.10 | 1.331 V below |
| xchfb.xnac | sg13_hv_nmos | 3/0.6 | 1.899 | 120.06 | 1.897 | 130.06 | 1.401 V below |
| xchfb.xnad | sg13_hv_nmos | 3/0.6 | 1.899 | 130.06 | 1.897 | 120.06 | 1.401 V below |
| xchfb.xnbd | sg13_hv_nmos | 3/0.6 | 1.839 | 130.11 | 1.893 | 120.10 | 1.407 V below |
| xchfb.xnbc | sg13_hv_nmos | 3/0.6 | 1.839 | 140.11 | 1.893 | 150.10 | 1.407 V below |
| xcap.xsipp | sg13_hv_pmos | 4/0.5 | 1.819 | 61.01 | 1.886 | 140.10 | 1.414 V below |
| xcap.xsinp | sg13_hv_pmos | 4/0.5 | 1.819 | 61.01 | 1.886 | 130.10 | 1.414 V below |
| xs2.xsop | sg13_hv_pmos | 4/0.5 | 1.884 | 100.06 | 1.804 | 61.01 | 1.416 V below |
| xbias.xmn1 | sg13_hv_nmos | 10/8 | 0.819 | 1.42 | 1.879 | 10.10 | 1.421 V below |
| xchin.xnbc | sg13_hv_nmos | 18/0.6 | 1.838 | 70.06 | 1.832 | 90.06 | 1.462 V below |
| xchin.xnbd | sg13_hv_nmos | 18/0.6 | 1.838 | 100.06 | 1.832 | 100.06 | 1.462 V below |
| xchin.xnad | sg13_hv_nmos | 18/0.6 | 1.834 | 130.06 | 1.837 | 70.06 | 1.463 V below |
| xchin.xnac | sg13_hv_nmos | 18/0.6 | 1.834 | 100.06 | 1.837 | 100.06 | 1.463 V below |
| xbias.xmc | sg13_hv_nmos | 1/5 | 1.622 | 10.11 | 0.000 | 0.00 | 1.678 V below |
| xs2.xl2p | sg13_hv_pmos | 20/2 | 0.938 | 70.06 | 1.591 | 5.00 | 1.709 V below |
| xs2.xl2n | sg13_hv_pmos | 20/2 | 0.938 | 70.06 | 1.591 | 5.00 | 1.709 V below |
| xbias.xmpi | sg13_hv_pmos | 1/4 | 0.938 | 70.06 | 1.460 | 61.01 | 1.840 V below |
| xbias.xmpc | sg13_hv_pmos | 5/2 | 0.938 | 70.06 | 1.379 | 10.07 | 1.921 V below |
| xclk.xgatei.xn | sg13_hv_nmos | 1/0.45 | 1.328 | 60.06 | 1.328 | 20.06 | 1.972 V below, L under the rated length |
| xclk.xgate.xna | sg13_hv_nmos | 1/0.45 | 1.321 | 10.06 | 1.328 | 60.06 | 1.972 V below, L under the rated length |
| xclk.xgate.xpa | sg13_hv_pmos | 1/0.4 | 1.320 | 60.06 | 1.328 | 60.06 | 1.972 V below, L under the rated length |
| xclk.xgatei.xp | sg13_hv_pmos | 2/0.4 | 1.323 | 40.00 | 1.328 | 20.06 | 1.972 V below, L under the rated length |
| xclk.xgate.xpb | sg13_hv_pmos | 1/0.4 | 0.000 | 70.01 | 1.323 | 40.00 | 1.977 V below, L under the rated length |
| xclk.xgate.xnb | sg13_hv_nmos | 1/0.45 | 1.320 | 100.01 | 1.322 | 20.00 | 1.978 V below, L under the rated length |
| xclk.xgate.xpk | sg13_hv_pmos | 0.3/0.4 | 0.000 | 70.01 | 1.322 | 20.00 | 1.978 V below, L under the rated length |
| xclk.xsetd.xp | sg13_hv_pmos | 1/0.4 | 1.321 | 61.00 | 1.321 | 61.00 | 1.979 V below, L under the rated length |
| xclk.xsetd.xn | sg13_hv_nmos | 0.5/0.45 | 1.320 | 140.06 | 1.321 | 61.00 | 1.979 V below, L under the rated length |
| xclk.xsetb.xp | sg13_hv_pmos | 1/0.4 | 1.320 | 61.01 | 1.320 | 140.06 | 1.980 V below, L under the rated length |
| xclk.xsetb.xn | sg13_hv_nmos | 0.5/0.45 | 1.320 | 5.01 | 1.320 | 140.06 | 1.980 V below, L under the rated length |
| xcm.xma2 | sg13_hv_pmos | 4/2 | 0.842 | 2.36 | 1.158 | 5.48 | 2.142 V below |
| xcm.xmb2 | sg13_hv_pmos | 4/2 | 0.842 | 2.36 | 1.158 | 5.48 | 2.142 V below |
| xs2.xm2n | sg13_hv_nmos | 4/1 | 0.931 | 70.11 | 1.070 | 140.06 | 2.230 V below |
| xcm.xma1 | sg13_hv_pmos | 4/2 | 0.930 | 5.00 | 1.069 | 100.06 | 2.231 V below |
| xs1.xmna | sg13_hv_nmos | 10/1 | 1.032 | 10.11 | 0.977 | 10.10 | 2.268 V below |
| xs1.xmnb | sg13_hv_nmos | 10/1 | 1.032 | 10.11 | 0.977 | 10.10 | 2.268 V below |
| xcm.xmb1 | sg13_hv_pmos | 4/2 | 0.930 | 5.00 | 0.993 | 61.06 | 2.307 V below |
| xs1.xmt | sg13_hv_pmos | 40/2 | 0.938 | 70.06 | 0.987 | 90.10 | 2.313 V below |
| xs2.xm2p | sg13_hv_nmos | 4/1 | 0.902 | 2.20 | 0.981 | 60.06 | 2.319 V below |
| xs1.xmsa | sg13_hv_nmos | 10/8 | 0.962 | 5.16 | 0.545 | 10.10 | 2.338 V below |
| xs1.xmsb | sg13_hv_nmos | 10/8 | 0.962 | 5.16 | 0.545 | 10.10 | 2.338 V below |
| xcm.xmm | sg13_hv_nmos | 7.4/8 | 0.962 | 5.16 | 0.000 | 0.00 | 2.338 V below |
| xbias.xmp | sg13_hv_pmos | 5/2 | 0.938 | 70.06 | 0.000 | 0.00 | 2.362 V below |
| xcm.xmta | sg13_hv_pmos | 4/2 | 0.938 | 70.06 | 0.901 | 1.55 | 2.362 V below |
| xcm.xmtb | sg13_hv_pmos | 4/2 | 0.938 | 70.06 | 0.901 | 1.55 | 2.362 V below |
| xs1.xmcb | sg13_hv_pmos | 20/1 | 0.865 | 2.17 | 0.765 | 2.15 | 2.435 V below |
| xs1.xmca | sg13_hv_pmos | 20/1 | 0.865 | 2.17 | 0.765 | 2.15 | 2.435 V below |
| xcm.xmd | sg13_hv_nmos | 7.4/8 | 0.862 | 2.36 | 0.000 | 0.00 | 2.438 V below |
| xbias.xmr | sg13_hv_nmos | 10/8 | 0.819 | 1.42 | 0.000 | 0.00 | 2.481 V below |
| xbias.xmnr | sg13_hv_nmos | 1/8 | 0.819 | 1.42 | 0.777 | 0.02 | 2.481 V below |
| xs1.xmla | sg13_hv_nmos | 30/8 | 0.819 | 1.42 | 0.779 | 1.03 | 2.481 V below |
| xs1.xmlb | sg13_hv_nmos | 30/8 | 0.819 | 1.42 | 0.779 | 1.03 | 2.481 V below |
| xs1.xma1 | sg13_hv_pmos | 75/1 | 0.615 | 2.04 | 0.579 | 2.04 | 2.685 V below |
| xs1.xma2 | sg13_hv_pmos | 75/1 | 0.615 | 2.04 | 0.579 | 2.04 | 2.685 V below |
| xs1.xmb1 | sg13_hv_pmos | 75/1 | 0.615 | 2.04 | 0.579 | 2.04 | 2.685 V below |
| xs1.xmb2 | sg13_hv_pmos | 75/1 | 0.615 | 2.04 | 0.579 | 2.04 | 2.685 V below |
| xcap.xmrn1 | sg13_hv_pmos | 0.5/15 | 0.314 | 1.63 | 0.554 | 1.28 | 2.746 V below |
| xcap.xmrp1 | sg13_hv_pmos | 0.5/15 | 0.314 | 1.63 | 0.554 | 1.28 | 2.746 V below |
| xcap.xmrp2 | sg13_hv_pmos | 0.5/15 | 0.314 | 1.63 | 0.309 | 5.00 | 2.986 V below |
| xcap.xmrn2 | sg13_hv_pmos | 0.5/15 | 0.314 | 1.63 | 0.309 | 5.00 | 2.986 V below |
| xbias.xmrr | sg13_hv_pmos | 100/0.5 | 0.309 | 5.00 | 0.000 | 0.00 | 2.991 V below |
