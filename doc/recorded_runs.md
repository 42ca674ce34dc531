# Recorded runs

These runs are too long or too special for CI. They are run by hand, outside CI, and the figures below come from one run of each make target, on the cells of the commit that adds or last changes the record. Each section says whether its figures come from the schematic or from the extracted core, and whether mismatch was simulated. The runs write into `$(REC)`, which is /tmp/towchop_rec unless set.

## Stage-1 noise at ff_hot

`benches/blocks/stage1_noise.sp` runs stage1 with bias and cmfb at ff_hot (3.6 V, 105 C), from their schematics with the drawn finger counts. xp and xn sit at vcmi, with the test source in xp. The outputs are tied through 1 MH inductors to the level of a copy of stage2's NMOS at its 20 uA (0.864 V here), which fixes them in the operating point and leaves them free at the noise frequencies (above 3e10 ohm at 5 kHz). vcmfb comes from cmfb with both of its inputs on vcmo.

ngspice gives every device's own output density when `noise` is called with a summary point count (`noise v(o1p,o1n) vinp lin 2 5k 50k 1`). The noise1 plot then holds a vector for each device (for example `onoise_n.xs1.xma1.nsg13_hv_pmos`) and one for each PSP noise source in it: `flicker`, `idid`, `igig`, `rgate`, `rbulk`, `rwell` and the junctions. PSP feeds the part of the channel noise that correlates with the induced gate noise through its `igig` source, so the channel's white noise is `idid` and `igig` together. The edge transistor's flicker source is also named `flicker` and is zero here, so the bench does not rely on the name. It refers each device's density to the input by the stage gain at 5 and 50 kHz and splits it into K/f^ef + W with the device's own `lp_ef` (1.152 for the pmos, 1.0 for the nmos), as towchop/tables.py does. The flicker part agrees with PSP's own flicker source within 0.3 % for every device whose share is above 1e-12 nV/rtHz, and the bench fails if any device differs by more than 2 % plus 0.01 nV/rtHz. Thermal below means the whole white part, so it includes gate, bulk and well resistance.

| operating point | value |
|---|---|
| vcmi | 1.208 V |
| stage-1 outputs | 0.864 V |
| tail current | 42.63 uA |
| gm1, per side (two pair devices) | 265.4 uS |
| load gm, per side (fixed and steered) | 116.0 uS, 0.44 gm1 |
| current through each output inductor | 38 nA |

Each share is in nV/rtHz at 50 kHz, referred to the gates. Both sides are equal, so one row stands for each set of matched devices.

| device | function | flicker | thermal |
|---|---|---|---|
| XMA1, XMA2, XMB1, XMB2 | input pair, each | 3.12 | 5.98 |
| XMLA, XMLB | fixed loads, each | 2.33 | 4.63 |
| XMSA, XMSB | steered loads, each | 1.46 | 2.77 |
| XMCA, XMCB | PMOS cascodes, each | 0.042 | 0.032 |
| XMNA, XMNB | NMOS cascodes, each | 0.059 | 0.019 |
| XMT | tail | under 1e-11 | under 1e-11 |

| group | flicker | thermal | budget, flicker and thermal |
|---|---|---|---|
| input pair | 6.23 | 11.95 | |
| loads | 3.88 | 7.64 | |
| cascodes | 0.10 | 0.05 | |
| stage 1 at the gates | 7.35 | 14.19 | |
| stage 1 at the bridge, times (Cin+Cfb+Cp)/Cin = 1.085 | 7.97 | 15.39 | 9 and 14.5 |

The total at the gates is 15.97 nV/rtHz at 50 kHz (30.06 at 5 kHz). Bias and cmfb add nothing that the run resolves, because their noise reaches both sides alike. The pair's gate resistance now adds 0.63 nV/rtHz, against 2.36 when each pair device was one 75 um finger.

Flicker is inside its budget. Thermal is 6 % over, because gm1 at ff_hot is 265 uS per side against the 300 uS the budget assumes. Stage 1 at the bridge is then 17.3 nV/rtHz against 17.1 in the budget, and with the bridge (10.2) and chop_in (4.5) from the budget this gives 20.6 nV/rtHz in all, against the limit of 25.

Run: `make r3`, that is `python3 -m towchop.blocks stage1_noise --corner ff_hot --folder /tmp/towchop_rec/stage1_noise_ff_hot`, schematic.

## Input common-mode window at ss_cold

`benches/blocks/stage1_vcmi.sp` runs stage1 with bias and cmfb at ss_cold (3.0 V, -40 C). xp and xn hang on one source, which is swept from 0.6 V to 2.5 V in 10 mV steps. The table is printed from 0.6 V to 1.85 V, and the sweep goes on past it so that the tail's limit is found even when it lies above 1.85 V. The outputs are held at 1.0 V through inductors, as in the noise bench. In two more runs with them at 0.8 V and 1.2 V, gm1 at a 0.8 V input moved by at most 0.3 uS, the lower edge by one 10 mV step, and the tail's limit not at all. The bias block puts vcmi at 1.032 V here.

| input level (V) | gm1 per side (uS) | tail Vsd (V) | tail current (uA) | pair Vsd (V) |
|---|---|---|---|---|
| 0.60 | 131.8 | 1.473 | 41.55 | 0.017 |
| 0.70 | 238.9 | 1.452 | 41.55 | 0.039 |
| 0.75 | 315.7 | 1.423 | 41.54 | 0.067 |
| 0.80 | 350.0 | 1.379 | 41.54 | 0.112 |
| 0.90 | 357.5 | 1.280 | 41.52 | 0.210 |
| 1.00 | 358.3 | 1.181 | 41.50 | 0.310 |
| 1.10 | 358.5 | 1.081 | 41.48 | 0.410 |
| 1.20 | 358.6 | 0.981 | 41.45 | 0.510 |
| 1.30 | 358.6 | 0.881 | 41.42 | 0.610 |
| 1.40 | 358.6 | 0.781 | 41.39 | 0.710 |
| 1.50 | 358.5 | 0.681 | 41.36 | 0.810 |
| 1.60 | 358.3 | 0.582 | 41.31 | 0.910 |
| 1.70 | 358.0 | 0.482 | 41.26 | 1.010 |
| 1.80 | 357.5 | 0.382 | 41.15 | 1.110 |
| 1.85 | 357.0 | 0.332 | 41.05 | 1.160 |

| limit | value |
|---|---|
| highest input level with 0.25 V across the tail | 1.933 V |
| gm1 and tail current there | 353.5 uS, 40.46 uA |
| lowest input level with gm1 within 5 % of its peak (358.6 uS) | 0.78 V |

The tail keeps 0.25 V up to 1.93 V, so at ss_cold it does not reach triode inside the sweep. At 1.85 V it still has 0.33 V and 41.1 uA. The pair sits in the tail's well, so it has no body effect, and its source-gate voltage is only about 0.82 V here. The window is bounded from below instead. The PMOS cascodes hold the pair's drains near 1.51 V (vbpc plus one cascode Vsg), so below about 0.8 V the pair runs out of source-drain voltage and gm1 falls. vcmi at 1.03 V lies 0.25 V above that edge and 0.9 V below the tail's limit. A window of 0.8 to 1.3 V keeps gm1 within 2.5 % of its peak at this corner.

Run: `make r5`, that is `python3 -m towchop.blocks stage1_vcmi --corner ss_cold --folder /tmp/towchop_rec/stage1_vcmi_ss_cold`, schematic.

## Gate stress at ff_hot

`scripts/stress.py` runs the whole circuit at ff_hot (3.6 V, 105 C) with the harness of benches/gain.sp at +5 mV. The supplies ramp from zero, the clock comes through 1 kohm, settle is released at 61 us, and the run lasts 160 us, which is five clock periods after release. The script walks cells/*.spice from towchop down to every MOS device and its four nets. It then reads the PSP instances that ngspice actually built from an operating-point dump of their internal nodes, and it stops unless both lists name the same devices with the same models. For each device the script takes the largest |Vgs| and |Vgd| over every time point of the run and writes the whole list, worst first, to [stress_ff_hot.md](stress_ff_hot.md).

The first run, with the first clkgen, found 116 of 197 devices above 3.3 V and four clkgen delay inverters at up to 4.82 V. Their inputs (c11, c21) and the chop_mid PMOS gates (md1b, md2b) were pushed outside the rails by channel charge: a long, weak device formed or released its channel on a node that only it held. clkgen was changed as doc/failures.md says, and the table below is from a run after that change, on the cells as they now stand (schematic).

| devices | largest of abs Vgs and abs Vgd (V) |
|---|---|
| clkgen, on vdd | 3.681 (xnor2.xpa) |
| chop_mid | 3.264 |
| stage2 | 2.528 |
| chop_fb | 2.528 |
| capnet | 2.475 |
| chop_in | 2.072 |

No node leaves the rails by more than 82 mV, so no gate sees more than the supply plus that. Of the 224 devices, 138 see more than 3.3 V, because the 3.6 V supply sits across them. The specification sets the supply range, so this is recorded for the datasheet. The 11 devices under the rated length are the vddd-domain gates of clkgen, which see at most 1.33 V.

Run: `make stress`, that is `python3 scripts/stress.py --folder /tmp/towchop_rec/stress_ff_hot`.

## Not run

The noise share was run at ff_hot only, and the whole-circuit noise bench was not run for this record. The window sweep was run at ss_cold only. The stress run covers one input (+5 mV), one supply ramp and five chopping periods at ff_hot, without mismatch, without supply steps and without a hold or an exit from hold. None of the three has been run on an extracted layout.

## Ripple through the summing-node bleed at tt

The real pseudo-resistors bleed the charge on xp and xn over seconds, which no chopping bench reaches. `scripts/r2_ripple.py` takes signoff's own deck and netlist of one offset sample, keeps every mismatch draw, parks the four pseudo-resistor devices on vcmi and adds a 10 Mohm rhigh from each summing node to vcmi as the last instances of the netlist (the kit draws mismatch in netlist order, rhigh included). The bleed's time constant is then near 90 us, so a 4 ms run shows the steady state. The sample is tt, -40 C, seed 5, which had the largest ripple of the 24 offset runs (36.9 mV with the real pseudo-resistors, xp - xn at +518 uV, `signoff sim signoff/towchop.toml offset --corner tt --samples 8`). A 300 us copy with the two resistors tied to vcmi at both ends gave 36.88 mV and 518.3 uV, so the copy keeps the sample's draws.

| window | ripple at 50 kHz, peak differential | mean of xp - xn |
|---|---|---|
| real pseudo-resistors, offset bench window (80 to 280 us) | 36.9 mV | 518 uV |
| bleed, same window | 50.1 mV | 301 uV |
| bleed, 280 to 480 us | 61.6 mV | 110 uV |
| bleed, 680 to 880 us | 67.6 mV | 12.5 uV |
| bleed, last ten periods (3780 to 3980 us) | 68.5 mV | -1.8 uV |

The ripple grows. The differential loop crosses over at 47 kHz (stability bench, tt), so within each half period it still takes back part of the first stage's offset, and xp - xn holds +518 uV against it. As the bleed removes that charge the ripple rises to the full gm1 Vos1 T/(4 Cm) of this sample, 68.5 mV, 1.9 times the bench's figure. Each output then stays within 72.8 mV of vdd/2, inside the plan's range of 0.25 V with the 80 mV that full scale adds on each side. The plan's expectation that the ripple does not grow does not hold, and the row stands open in signoff/pending. The model is to carry the same approach at 105 C over the eight samples, which is not built yet.

Run: `make r2` (`python3 scripts/r2_ripple.py build/signoff/towchop.sim.offset/spec/offset/tt_temp_-40_sample_5 --folder build/r2`, 30 min on one thread), schematic, on the cells of the commit that adds this record.
