# Recorded runs

These runs are too long or too special for CI. They run outside CI by their make targets, and the figures below come from one run of each make target, on the cells of the commit that adds or last changes the record. Each section says whether its figures come from the schematic or from the extracted core, and whether mismatch was simulated. The runs write into `$(REC)`, which is /tmp/towchop_rec unless set.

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

## Clock edges with the drawn choppers

`benches/blocks/clkgen.sp` runs clkgen into the three choppers, chop_in and chop_fb from their extraction (`--extracted`, after `signoff extract`) and chop_mid from its schematic, with their capacitor loads and towchop's wire-load estimates on the twelve phase lines. For each chopper it finds the vdd/2 crossings of its four gate lines around five clock periods and prints the shortest and longest non-overlap and the largest difference between the lengths of the two phases. The skew is the largest spread of the same edge over the three choppers.

The gate loads behind the pad trim come from `benches/blocks/chop_gates.sp`, which sweeps each phase line over the full supply and integrates the charge (tt, chop_in and chop_fb extracted): 66 fF on in1 and 65 fF on in1b (63 and 62 fF on in2 and in2b, whose wiring is a little shorter), 9 to 11 fF on chop_fb and 17 fF (NMOS) or 4 fF (PMOS) on chop_mid. The fb and md pads make each line's total, wire estimate included, equal to in1's 126 fF.

| corner | non-overlap (ns) | phase-length difference (ns) | skew (ns) | clkgen current (uA) |
|---|---|---|---|---|
| tt | 48.3 to 48.8 | 1.65 | 0.30 | 0.55 |
| ss_cold | 52.1 to 52.3 | 1.70 | 0.30 | 0.46 |
| ff_hot | 46.1 to 46.8 | 1.30 | 0.62 | 0.67 |

All three choppers share one window of 46 to 53 ns, inside the 20 to 150 ns the design asks for, and the phases differ in length by less than 2 ns against 10 ns. chop_in's gap is the shortest by up to 0.6 ns. The settle and held states pass, and no clkgen node leaves the rails by more than 150 mV.

Run: `make clkgen` (extracted chop_in and chop_fb).

## Pseudo-resistor time constant

`benches/blocks/pseudo_r.sp` biases the extracted capnet from the bias block with settle off, injects 10 pA into xp, and reads the resistance from xp to xn and capnet's own capacitance on xp at 1 kHz.

| corner | resistance (Gohm) | capacitance on xp (pF) | time constant (ms) |
|---|---|---|---|
| tt | 1.31 | 8.43 | 11.1 |
| ss_cold | 1.19 | 9.26 | 11.0 |
| ff_hot | 1.37 | 7.61 | 10.4 |

The replica holds the resistance within 15 % over the corners. The pair's gate capacitance (about 0.4 pF a side) adds about 5 % to the time constant in the whole circuit.

Run: `python3 -m towchop.blocks pseudo_r --corner CORNER --extracted`. The model bench of CI reads the same resistance as the real part of the node's admittance at 1 Hz, with no DC step: 1.43, 1.33 and 1.49 Gohm at tt, ss_cold and ff_hot, and with the pair's gates 12.4, 12.6 and 11.7 ms.

## Crossings

`make crossings` runs the gain, supply and startup benches of signoff/towchop.toml, and each drawn cell's own row, at the corners of runs/corners.toml, which cross the specification's ranges: slow devices with fast passives at 3.6 V and 105 C, fast devices with slow passives at 3.0 V and -40 C, fast and hot at low supply, slow and hot at low supply, sf and fs at 3.3 V and 27 C, and tt at 3.0 V and 105 C and at 3.6 V and -40 C. The drawn core is simulated from its extraction, without mismatch.

| crossing | gain (V/V) | gain from the bridge (V/V) | output common mode (mV) | edge settling (us) | supply (uA) | start-up (us) | phase ends (mV) | summing nodes against vcmi (mV) |
|---|---|---|---|---|---|---|---|---|
| ss, 3.6 V, 105 C, passives bcs | 31.958 | 31.833 | 0.87 | 7.87 | 121.8 | 199.9 | 0.19 | 0.73 |
| ff, 3.0 V, -40 C, passives wcs | 31.965 | 31.814 | 0.08 | 7.53 | 112.5 | 199.9 | 0.10 | 0.50 |
| ff, 3.0 V, 105 C | 31.966 | 31.840 | 2.11 | 7.76 | 118.5 | 199.9 | 0.14 | 0.55 |
| ss, 3.0 V, 105 C | 31.941 | 31.790 | 3.12 | 8.77 | 114.2 | 199.9 | 0.14 | 0.59 |
| sf, 3.3 V, 27 C | 31.966 | 31.828 | 0.27 | 7.61 | 115.9 | 199.9 | 0.13 | 0.58 |
| fs, 3.3 V, 27 C | 31.955 | 31.818 | 1.05 | 7.74 | 116.0 | 199.9 | 0.15 | 0.66 |
| tt, 3.0 V, 105 C | 31.954 | 31.816 | 2.71 | 8.33 | 115.9 | 199.9 | 0.13 | 0.57 |
| tt, 3.6 V, -40 C | 31.966 | 31.828 | 3.29 | 7.17 | 116.3 | 199.9 | 0.13 | 0.65 |

| crossing | chop_in on-resistance (ohm) | chop_fb on-resistance (ohm) | capnet ratio | stage1 gain (V/V) | cmfb transconductance (uS) |
|---|---|---|---|---|---|
| ss, 3.6 V, 105 C, passives bcs | 224 | 1792 | 31.986 | 20,920 | 14.7 |
| ff, 3.0 V, -40 C, passives wcs | 172 | 1331 | 31.989 | 30,660 | 18.7 |
| ff, 3.0 V, 105 C | 257 | 1853 | 31.986 | 11,467 | 15.2 |
| ss, 3.0 V, 105 C | 367 | 2729 | 31.989 | 12,660 | 14.6 |
| sf, 3.3 V, 27 C | 192 | 1528 | 31.987 | 27,288 | 17.0 |
| fs, 3.3 V, 27 C | 181 | 1496 | 31.987 | 26,285 | 16.8 |
| tt, 3.0 V, 105 C | 305 | 2235 | 31.987 | 12,224 | 14.9 |
| tt, 3.6 V, -40 C | 118 | 1019 | 31.987 | 34,774 | 18.6 |

Every row of the specification that these benches carry holds at every crossing, and so do the project's own rows and the drawn cells' rows. Hot and at low supply is the hard place: stage1's gain falls to 11,467 and the switches are weakest. An earlier run found chop_in at 443 ohm slow and hot at 3.0 V, which doc/failures.md describes; this record is from after its fix, and chop_in's configuration now carries that crossing as a fourth corner.

Run: `make crossings JOBS=4`, extracted core.

## Offset, ripple and common mode over 24 samples at 27 C

`make spreads` runs the offset bench at tt, 3.3 V and 27 C over 24 fixed-seed mismatch samples (seeds 1 to 24), with the drawn core extracted. Each sample prints its residual offset, the 50 kHz ripple at the output, the largest difference between the outputs at the ends of phase 1 and phase 2, the output common mode against vdd/2 and the mean of xp - xn.

| sample | residual offset (uV) | ripple (mV peak) | phase ends (mV) | output common mode (mV) | xp - xn (uV) |
|---|---|---|---|---|---|
| 1 | 0.122 | 19.6 | 40.3 | 9.06 | 241 |
| 2 | 0.058 | 1.35 | 3.11 | 10.5 | 24 |
| 3 | 0.309 | 11.4 | 23.6 | 13.1 | -151 |
| 4 | 1.430 | 16.4 | 33.6 | 4.42 | 206 |
| 5 | 1.523 | 50.5 | 104 | 14.6 | -637 |
| 6 | 0.298 | 8.58 | 17.8 | 7.27 | -106 |
| 7 | 1.103 | 29 | 59.5 | 4.77 | 362 |
| 8 | 0.378 | 5.24 | 10.9 | 9.09 | 68 |
| 9 | 0.318 | 7.34 | 15.1 | 10.8 | 91 |
| 10 | 0.873 | 37.8 | 77.5 | 2.96 | -481 |
| 11 | 0.577 | 6.9 | 14.3 | 9.53 | -91 |
| 12 | 0.587 | 0.244 | 0.659 | 1.41 | -6 |
| 13 | 0.138 | 3.54 | 7.41 | 6.77 | -51 |
| 14 | 0.235 | 27.1 | 56.1 | 2.18 | 344 |
| 15 | 0.318 | 3.77 | 7.75 | 8.54 | 49 |
| 16 | 1.071 | 1.14 | 2.48 | 7.74 | 11 |
| 17 | 0.660 | 7.87 | 16.4 | 7.88 | 103 |
| 18 | 0.222 | 10.9 | 22.4 | 2.32 | 132 |
| 19 | 0.134 | 51.8 | 106 | 9.08 | -645 |
| 20 | 0.692 | 19.9 | 40.9 | 1.52 | 249 |
| 21 | 1.333 | 14.2 | 30 | 15 | 160 |
| 22 | 0.261 | 20.2 | 41.9 | 20.2 | -244 |
| 23 | 0.517 | 29.3 | 60.1 | 0.149 | 369 |
| 24 | 0.719 | 22.9 | 47 | 13.2 | 292 |

The residual offset stays under 1.6 uV, far inside 100 uV, because the chopped first stage's offset averages out over whole periods. What it leaves is the ripple: a median of 12.8 mV and a worst of 51.8 mV peak (sample 19), with phase ends up to 106 mV apart, so a sampler that takes the end of one phase alone reads up to 1.7 mV at the input. The output common mode spreads to 20.2 mV, because the common-mode loop's modest gain turns the stage-1 loads' current mismatch into a few mV each. Without mismatch it is within 3.3 mV at every corner and crossing.

Run: `make spreads JOBS=3` (first command), extracted core.

## Gain over 8 samples at tt

The second command of `make spreads` runs the gain bench at tt over eight fixed-seed mismatch samples (runs/spreads.toml adds a stretch row with samples to signoff/towchop.toml, which gates nothing). Mismatch covers the capacitor units, the resistors and every transistor, with the drawn core extracted.

| sample | gain (V/V) | gain from the bridge (V/V) | output common mode (mV) | edge settling (us) |
|---|---|---|---|---|
| none | 31.960 | 31.822 | 0.62 | 7.69 |
| 1 | 31.946 | 31.809 | 9.53 | 9.74 |
| 2 | 31.943 | 31.806 | 10.85 | 8.62 |
| 3 | 31.964 | 31.826 | 13.25 | 9.58 |
| 4 | 31.951 | 31.813 | 4.86 | 9.69 |
| 5 | 32.003 | 31.865 | 15.27 | 9.89 |
| 6 | 31.961 | 31.823 | 7.58 | 9.49 |
| 7 | 31.928 | 31.791 | 5.30 | 9.81 |
| 8 | 31.959 | 31.821 | 9.55 | 9.30 |

The gain spreads by 0.23 % (31.928 to 32.003), well inside the 3 % of the row. With mismatch the output carries the first stage's offset as a wave with exponential edges, so it no longer comes within 0.1 % of its phase-end value early in each half period: the edge settling grows from 7.7 us to 8.6 to 9.9 us of the 10 us half period. A sampler must therefore average whole chopper periods (or sample the same point of both phases and average the two), which every bench here does.

Run: `make spreads JOBS=3` (second command), extracted core.

## Ripple through the summing-node bleed at tt

The real pseudo-resistors bleed the charge on xp and xn over seconds, which no chopping bench reaches. `scripts/r2_ripple.py` takes signoff's own deck and netlist of one offset sample, keeps every mismatch draw, parks the four pseudo-resistor devices on vcmi and adds a 10 Mohm rhigh from each summing node to vcmi as the last instances of the netlist (the kit draws mismatch in netlist order, rhigh included). The bleed's time constant is then near 90 us, so a 4 ms run shows the steady state. The sample is tt, -40 C, seed 5, which had the largest ripple of the 24 offset runs (36.9 mV with the real pseudo-resistors, xp - xn at +518 uV, `signoff sim signoff/towchop.toml offset --corner tt --samples 8`). A 300 us copy with the two resistors tied to vcmi at both ends gave 36.88 mV and 518.3 uV, so the copy keeps the sample's draws.

| window | ripple at 50 kHz, peak differential | mean of xp - xn |
|---|---|---|
| real pseudo-resistors, offset bench window (80 to 280 us) | 36.9 mV | 518 uV |
| bleed, same window | 50.1 mV | 301 uV |
| bleed, 280 to 480 us | 61.6 mV | 110 uV |
| bleed, 680 to 880 us | 67.6 mV | 12.5 uV |
| bleed, last ten periods (3780 to 3980 us) | 68.5 mV | -1.8 uV |

The ripple grows. The differential loop crosses over at 47 kHz (stability bench, tt), so within each half period it still takes back part of the first stage's offset, and xp - xn holds +518 uV against it. As the bleed removes that charge the ripple rises to the full gm1 Vos1 T/(4 Cm) of this sample, 68.5 mV, 1.9 times the bench's figure. Each output then stays within 72.8 mV of vdd/2. Full scale adds 160 mV on each side (an earlier version of this record said 80 mV, which is half the true figure), so this sample would reach about 233 mV, inside the range of 0.25 V. The full-scale run in the next section checks that directly on the worst sample of the 24. The plan's expectation that the ripple does not grow does not hold, and the row stands open in signoff/pending. The model carries the same approach over the eight samples at three temperatures (The model's long records, below).

Run: `make r2` (`python3 scripts/r2_ripple.py build/signoff/towchop.sim.offset/spec/offset/tt_temp_-40_sample_5 --folder build/r2`, 30 min on one thread), schematic, on the cells of commit 0302d46, before the repairs of the first circuit's review. It was not run again on the present cells; the next section runs the same bleed on the extracted core.

## Full scale on the worst sample after the bleed at ss_cold

The ripple of a mismatched die grows as the pseudo-resistors bleed the charge that the loop holds on xp and xn, which takes about 11 ms. `make e1` takes the worst sample of the 24 at 27 C (sample 19, with the largest ripple and phase-end difference) from its own signoff run, keeps its deck, netlist and seed, moves it to ss_cold (3.0 V, -40 C, slow devices and passives, with the same mismatch draws in the same order), gives the bridge a +10 mV open-circuit imbalance, and puts the 10 Mohm bleed of the previous section in place of the pseudo-resistors. It then runs 1 ms, about eleven bleed time constants. The drawn core is extracted.

| window | ripple (mV peak) | phase ends (mV) | mean of xp - xn (uV) | largest output excursion from vdd/2 (mV) | gain against the bridge's 10 mV (V/V) |
|---|---|---|---|---|---|
| offset bench window (80 to 280 us) | 60.0 | 140.5 | -480 | 203.0 | 31.852 |
| last ten periods (780 to 980 us) | 83.8 | 172.5 | -26 | 211.1 | 31.875 |

The gain holds with the ripple on top: averaged over whole periods it moves by 0.07 % as the summing nodes bleed, and it stays within 0.2 % of the bridge-referred gain without mismatch (31.82 at tt, gain bench). Each output stays within 212 mV of vdd/2 at full scale on this sample, inside the stated range of 0.25 V, with 38 mV to spare. The 160 mV that full scale adds on each side and the half-ripple of about 42 mV account for most of it.

Run: `make e1` (`python3 scripts/r2_ripple.py /tmp/towchop_rec/offset24/spec/offset/tt_temp_27.0_sample_19 --corner ss_cold --vin 0.01 --stop 1m --folder /tmp/towchop_rec/e1`, after `make spreads`), extracted core.

## Start-up with chop_ctrl's standard cells

`make startup-cells` runs the start-up bench with chop_ctrl's synthesised netlist typed out as the kit's transistor-level standard cells (benches/startup_cells.sp, 49 cells on vddd), which drive chop_en and settle with nothing between them and the amplifier. CI runs the same bench with that netlist in Icarus instead. The deck keeps the numerics that the standard cells need: gear, `trtol=1`, a 20 ns tmax and ngspice's default solver.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| start-up, supply ramp to settled output (us) | 279.9 | 279.9 | 279.89 |
| ready after the supply ramp (us) | 439.9 | 439.9 | 439.89 |
| phase ends apart over the ten periods from the third after release (mV) | 0.626 | 0.538 | 0.722 |
| summing nodes' common mode against vcmi (mV) | 0.010 | 0.325 | 0.393 |
| run time (minutes, one core, three runs side by side) | 23.8 | 36.9 | 24.3 |

The sequence times agree within 10 ns with those of the Icarus runs in CI (commit 19fdb9c), so the gate-level netlist runs the same sequence on the transistors at 1.08 V and -40 C. Run: `make startup-cells` on the commit that adds this record, whose cells are those of commit 351bbbd, extracted core, no mismatch.

This record predates the power-down and the boost, and was not run again on them. Since chop_ctrl gained pd, the bench ramps the supplies in power-down and runs to 520 us, and its netlist has 56 cells.

## Hold and exit through chop_ctrl at ff_hot

`make r4` (scripts/r4_hold.py) takes signoff's own ff_hot deck and netlist of `make startup-cells`, in which chop_ctrl's synthesised netlist of the kit's standard cells drives chop_en and settle, parks the pseudo-resistors and adds the 10 Mohm bleed of `make r2`, so that 1 ms of hold stands for about ten bleed time constants. The bridge is at +5 mV. hold rises at 495 us, chop_ctrl stops the choppers at 560 us and starts them again with settle at 1560 us, and releases settle at 1720 us. The phase ends are compared over the start-up bench's window after each release (the ten periods that end twelve periods after it). The mismatch run is the same deck with the corner libraries' mismatch sections and seed 1.

| figure | no mismatch | seed 1 |
|---|---|---|
| after the start-up release (280 to 480 us): phase ends apart (mV) | 9.29 | 20.2 |
| ripple (mV peak) | 1.89 | 6.70 |
| held output at 580 us (mV) | 159.8 | 153.8 |
| drift of the held output over the hold (mV) | -0.05 | -63.3 |
| after the re-settle release (1760 to 1960 us): phase ends apart (mV) | 1.14 | 12.4 |
| ripple (mV peak) | 0.23 | 5.11 |

Without mismatch the outputs at the two phase ends agree within 1.14 mV after the hold, inside R1's 1.6 mV, so the charge that moved during the hold is gone. The 9.29 mV after the first release belongs to the bleed copy alone, whose 10 Mohm pull xp and xn during the window (the start-up bench gives 0.157 mV at ff_hot in CI). With mismatch the held output drifts by 63 mV in 1 ms and the sample then carries its own ripple, which is why its figures are stated and not judged by R1.

Parking the pseudo-resistors leaves the node between each pair (rmp, rmn) joined to capacitors only, so ngspice finds the first point of this copy by its transient fallback instead of an operating point. Every supply is at zero then, and the copies of `make r2` and `make e1` have the same node.

Run: `make r4` (after the start-up bench's ff_hot run, which is now `make startup-cells`), extracted core, 4949 s of CPU for both runs. It predates the power-down and was not run again. With chop_ctrl's wake period the start-up deck now runs to 520 us, and `make r4` raises hold at 515 us and stops at 1.99 ms by default. The hold is 1 ms with the bleed, not the 20 ms with the real pseudo-resistors of the review's case, which no transistor run reaches.

## The model's long records

`make model-records` runs the model's block decks (benches/model/) on the extracted core and computes, from their parameters, what no transistor run reaches: the in-band noise of each source, the transfer from -10 to +10 mV, and the ripple's approach to its steady state over seconds. The first part runs at tt, ss_cold and ff_hot without mismatch. The second runs at tt and 3.3 V, at -40, 27 and 105 C, with the block decks' mismatch seeds 1 to 8. The kit draws mismatch in the order in which a netlist is expanded, so seed k of a block deck is not the same die as sample k of the whole-circuit offset bench. Each sample's parameters come from its own block runs.

| corner | bridge (nV/rtHz) | chop_in | stage1, folded | pseudo-resistors | in band | 0.1 to 10 Hz (uVrms) | gain, -10 to +10 mV | nonlinearity (ppm of span) |
|---|---|---|---|---|---|---|---|---|
| tt | 9.10 | 2.60 | 13.87 | 1.72 | 16.88 | 0.0531 | 31.9878 | 0.003 |
| ss_cold | 8.02 | 2.60 | 11.47 | 1.43 | 14.31 | 0.0450 | 31.9890 | 0.003 |
| ff_hot | 10.22 | 2.79 | 16.78 | 2.09 | 19.95 | 0.0628 | 31.9862 | 0.005 |

Chopping folds the first stage's 1/f noise into the band with the weights 8/(pi^2 n^2) of the odd harmonics, so the in-band density is flat and the 0.1 to 10 Hz noise is that density over 9.9 Hz: 0.045 to 0.063 uVrms, a third of the stretch row's 0.15 uVrms. The model counts the bridge, chop_in's on-resistance, the first stage (bias and cmfb included) referred through (Cin + Cfb + Cp)/Cin, and the pseudo-resistors' current noise through Cin. It has no second-stage noise and no flicker outside the choppers, since the bridge arms of the bench are ideal resistors. The transfer holds the loop gain only (stage1's DC gain times stage2's over its output range, 103 to 109), so the tiny nonlinearity says that the loop gain does not limit linearity. It leaves out the MIM capacitors' voltage dependence and the charge each chopper edge injects. Its gain of 31.988 V/V at tt is 0.09 % above the gain bench's 31.960, the part of the chopper edges' kick that the average over whole periods keeps.

| temp (C) | seed | Vos1 (uV) | ripple at release (mV) | at 10 ms | at 100 ms | steady (mV) | approach (ms) | output at +10 mV, steady (mV from vdd/2) |
|---|---|---|---|---|---|---|---|---|
| -40 | 1 | -676 | 21.9 | 27.6 | 41.5 | 42.3 | 30.5 | 181 |
| -40 | 2 | -727 | 23.6 | 30.1 | 44.6 | 45.2 | 27.9 | 182 |
| -40 | 3 | 615 | 19.9 | 24.9 | 37.3 | 38.0 | 31.4 | 179 |
| -40 | 4 | 623 | 20.2 | 25.1 | 37.8 | 38.7 | 32.9 | 179 |
| -40 | 5 | 688 | 22.3 | 28.1 | 42.2 | 43.0 | 30.6 | 181 |
| -40 | 6 | 745 | 24.2 | 30.3 | 45.8 | 46.7 | 31.6 | 183 |
| -40 | 7 | -386 | 12.5 | 15.7 | 23.5 | 23.9 | 30.4 | 172 |
| -40 | 8 | -448 | 14.5 | 18.3 | 27.2 | 27.7 | 30.0 | 174 |
| 27 | 1 | -711 | 22.1 | 27.9 | 37.3 | 37.4 | 21.3 | 178 |
| 27 | 2 | -722 | 22.5 | 28.6 | 37.7 | 37.8 | 19.8 | 179 |
| 27 | 3 | 613 | 19.1 | 23.9 | 31.9 | 32.0 | 21.4 | 176 |
| 27 | 4 | 618 | 19.2 | 23.9 | 32.2 | 32.3 | 22.5 | 176 |
| 27 | 5 | 730 | 22.8 | 28.6 | 38.3 | 38.4 | 21.5 | 179 |
| 27 | 6 | 747 | 23.3 | 29.4 | 39.3 | 39.4 | 20.9 | 180 |
| 27 | 7 | -384 | 11.9 | 15.0 | 20.0 | 20.1 | 21.2 | 170 |
| 27 | 8 | -458 | 14.2 | 17.9 | 23.8 | 23.8 | 21.1 | 172 |
| 105 | 1 | -751 | 21.9 | 27.0 | 32.8 | 32.8 | 16.0 | 176 |
| 105 | 2 | -725 | 21.2 | 26.2 | 31.5 | 31.6 | 15.1 | 176 |
| 105 | 3 | 613 | 17.9 | 21.9 | 26.5 | 26.6 | 16.1 | 173 |
| 105 | 4 | 608 | 17.7 | 21.7 | 26.4 | 26.4 | 16.6 | 173 |
| 105 | 5 | 779 | 22.8 | 28.0 | 34.0 | 34.0 | 16.1 | 177 |
| 105 | 6 | 742 | 21.7 | 26.7 | 32.4 | 32.4 | 16.2 | 176 |
| 105 | 7 | -388 | 11.3 | 13.9 | 16.8 | 16.8 | 16.0 | 168 |
| 105 | 8 | -463 | 13.5 | 16.6 | 20.0 | 20.1 | 15.9 | 170 |

The ripple starts at (Vos1/beta) tanh(omega_c T/4) when settle is released, because the loop takes back part of the first stage's offset within each half period and xp - xn holds that part as charge. The pseudo-resistors bleed that charge, and the ripple approaches gm1 Vos1 T/(4 Cm) with the time constant R C/(1 - g), where g = 1 - tanh(a)/a and a = omega_c T/4. Both ends scale with Vos1 (about 31 and 52 mV for each mV of offset at 27 C). The approach takes 16 ms at 105 C and 31 ms at -40 C. The steady ripple is 1.68 times the ripple at release at 27 C, against 1.86 in the transistor bleed record above (tt, -40 C, sample 5 of the offset bench). The worst steady ripple of the 24 runs is 46.7 mV (-40 C, seed 6), and with +10 mV at the bridge each output then sits within 183 mV of vdd/2, inside the range of 0.25 V. At 105 C every sample's steady ripple lies between 16.8 and 34.0 mV. Offsets of these block seeds lie between 384 and 779 uV, so the 24 runs do not reach the 3-sigma tail. At 3 sigma of the first stage's offset (about 1.9 mV, 0.63 mV sigma from these seeds) the steady ripple would be about 100 mV and each output would come within 210 mV of vdd/2.

Run: `make model-records` (`python3 scripts/model_records.py --folder /tmp/towchop_rec/model --jobs 4`, 20 s on 4 cores), extracted core.

## Ripple-reduction loop: blocks

Each cell of the loop was sized on its own block bench at tt, ss_cold and ff_hot, from the schematics, without mismatch unless a row says so.

rrl_gm (`python3 -m towchop.blocks rrl_gm --corner C`): inputs at vcmi, o1p and o1n held at the level of a copy of stage2's NMOS at its 20 uA.

| figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| Gm3 at vi = 0 (uS) | 2.610 | 2.599 | 2.550 |
| differential current at vi = plus or minus 0.55 V (uA) | 1.306 | 1.291 | 1.264 |
| incremental Gm3 there, over its value at 0 | 0.633 | 0.630 | 0.643 |
| common-mode current into o1p and o1n (nA) | -0.99 | -0.98 | -0.92 |
| output resistance of o1p and of o1n (Gohm) | 2.31 | 2.07 | 1.64 |
| differential output noise at 50 kHz (pA/rtHz) | 0.408 | 0.443 | 0.474 |
| current (uA) | 1.70 | 1.72 | 1.74 |

Over 8 mismatch seeds at tt the common-mode current lies between -12.9 and +23.8 nA (1.4 mV of output common mode at most) and the differential offset between -1.6 and +4.7 nA, under 2 mV of vi.

rrl_int (`python3 -m towchop.blocks rrl_int_dc`, `rrl_int_step` and `rrl_int_noise`, and `signoff sim signoff/towchop.toml rrl_int` for the margins, which CI runs as its own rows):

| figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| OTA DC gain at vi = 0 / plus or minus 0.55 V (1e6) | 2.02 / 1.71 | 1.05 / 0.92 | 0.79 / 0.69 |
| output common mode against vcmi (mV) | +1.8 | +2.3 | +2.4 |
| settling of vi to 1 % after 1 pF x 30 mV (us) | 0.50 | 0.62 | 0.75 |
| input noise density at 50 kHz, running (nV/rtHz) | 50 | 65 | 86 |
| current (uA) | 3.40 | 3.43 | 3.47 |

The input offset computed from the device areas and the gm ratios has a sigma of 0.26 to 0.28 mV (0.225 from the pair). Over 8 mismatch seeds at tt it lies between -0.20 and +0.50 mV, and the vi step that the reset's release leaves is -1.05 to +0.44 mV. In reset the OTA's outputs are tied to vcmi, so its common-mode current imbalance flows into vcmi: 2.6 to 2.9 nA without mismatch and -25 to +13 nA over the 8 seeds, up to about 5.6 mV at vcmi while the integrator is in reset.

clkgen's reset (`make clkgen`, drawn choppers extracted, clkgen schematic, rst and rstb loaded by 160 fF):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| settle's fall to rst's fall (us) | 9.9996 | 10.0035 | 9.998 |
| rst after settle rises / chop_en falls / rrl_en falls (ns) | 13.9 / 14.0 / 14.0 | 17.7 / 18.4 / 18.4 | 12.1 / 12.1 / 12.1 |
| lowest rst over vdd on a 10 us ramp, once vdd passes 1 V | 0.995 | 0.987 | 0.995 |
| non-overlap of the three choppers (ns) | 48.3 to 48.8 | 52.1 to 52.4 | 46.1 to 46.8 |
| skew across the three choppers (ns) | 0.30 | 0.30 | 0.61 |

chop_rrl adds 2.2 fF to md1 and md2 and 1.0 fF to md1b and md2b (benches/blocks/chop_gates.sp at tt), and the md pads were shrunk by as much.

## Integrator inputs under leakage at 105 C (F5)

`benches/blocks/rrl_int_leak.sp` runs three copies of rrl_int at ff_hot for 70 ms, about 19 of the input pseudo-resistors' time constants (3.7 ms with 1.39 Gohm). Each integrator input carries 1 pF of sense capacitance to ground. Copies a and b stand in for the amplifier's loop with a transconductance of 10 nS from vi back into the inputs, which is the loop's average pull at k = 0.1, the slow end. Copy c has no such path.

| case | inputs against vcmi | vi moved by |
|---|---|---|
| a: 1 pA into ip | +0.75 mV | 50 uV |
| b: +1 pA into ip, -1 pA into in | +0.06 mV | 100 uV |
| c: as b, no loop | | 22 mV at 20 ms, 77 mV at 70 ms |

The pseudo-resistors hold the inputs within a millivolt of vcmi. Without the amplifier's loop the differential leakage can only charge Cint, so vi drifts by about 1.1 V a second, which the loop takes back through rrl_gm.

Run: `make f5`, schematic.

## Recovery after a full-scale step

benches/recovery.sp runs the whole circuit with the loop on and a balanced bridge, and steps +10 mV in behind the inp arms 11 periods after ready, inside a phase 1. runs/recovery.toml prints how long after the step the phase-end outputs take to agree within 1 mV again, and stays out of CI.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| time until the phase ends agree within 1 mV (us) | 149.9 | 169.9 | 129.9 |
| largest phase-end difference after the step (mV) | 105.9 | 99.7 | 112.7 |
| largest change of vi after the step (mV) | 127.7 | 134.9 | 121.7 |
| phase-end difference before the step (mV) | 0.050 | 0.011 | 0.076 |

The 320 mV output step passes Cs into the integrator in the half period where it lands, so the loop takes it for ripple: vi moves by about Cs/Cint of the step and rrl_gm then pushes a current that makes a ripple of about 50 mV, which the loop removes at its usual rate k, in 6.5 to 8.5 periods.

Run: `make recovery` on commit f18b649, extracted core, no mismatch. That commit's chopping decks ran with ngspice's default truncation tolerance and a bias current ramped with the supply. The deck now runs with `trtol=1` and a constant bias current (doc/failures.md) and was not run again.

## Ripple with the loop off over the 24 offset runs

`make rrl-off` runs the offset bench on the 24 mismatch samples with rrl_en low, with the same windows from ready as CI's loop-on runs.

| figure | loop off | loop on (CI) |
|---|---|---|
| ripple at 50 kHz, peak of the fundamental (mV) | 0.27 to 31.4 | 0.064 to 0.711 |
| phase-end difference (mV) | up to 65.5 | up to 1.644 |
| residual offset (uV) | up to 1.43 | up to 0.76 |

Three of the 24 loop-off runs stopped with "timestep too small" (27 C sample 8 at 10 us, 105 C samples 3 and 4 at 360 us), so the loop-off column holds 21 runs. Run on commit f18b649, whose decks had ngspice's default truncation tolerance, which these stops led us to drop (doc/failures.md); it was not run again. Extracted core, mismatch.

## Power-down: clkgen's pd path and the wake

`make power-down` runs two block benches at tt, ss_cold and ff_hot (schematic, no mismatch). benches/blocks/clkgen_pd.sp ramps the supplies over 10 us and over 10 ms, and once with vddd arriving 50 us after vdd, with pd high. pdh came up above 0.998 of vdd every time, no chopper gate switched while pd was high, rst stayed high, and both recovered when pd fell. benches/blocks/wake.sp ramps the supplies with pd high and lowers pd at 40 us with the bias source on, the clock stopped and settle high. The times to within 1 % of the running value, from pd's fall, were:

| corner | vbp | vbnc | vcmi | vcmo | vpr | stage1 | stage2 | cmfb | rrl_int | rrl_gm |
|---|---|---|---|---|---|---|---|---|---|---|
| tt (us) | 0.7 | 0.8 | 39 | 33 | 44 | 1.0 | 1.0 | 0.9 | 15.4 | 1.0 |
| ss_cold (us) | 0.7 | 0.8 | 56 | 50 | 69 | 4.3 | 0.9 | 0.9 | 15.0 | 4.0 |
| ff_hot (us) | 0.7 | 0.9 | 28 | 23 | 29 | 1.0 | 1.0 | 1.0 | 16.1 | 1.0 |

Each stage current is one device's drain current (the tail or a load unit). chop_ctrl releases settle 9 periods (180 us) after pd falls, so every level is back before the release. Run: `make power-down` on commit 22f8174, before the boost was merged, schematic; not run again after it.

benches/blocks/pd_running.sp, added to `make power-down` later, takes the whole amplifier's operating point with pd low, the choppers stopped and settle high (schematic, after the boost was merged). The pulls' drain currents, off, are 2.9 to 4.8 pA each at ff_hot (g2p and g2n 2.93 pA alike), 23 pA for the PMOS on vbp, and under 0.05 pA at tt. vcmo sits 0.49, 0.36 and 0.74 mV below vdd/2 at tt, ss_cold and ff_hot. The clkgen_pd and wake benches were not run again with it.

## Not run

The stage-1 noise share was run at ff_hot only, and the input window at ss_cold only, both on the schematic. The gate stress covers one input (+5 mV), one supply ramp and five chopping periods at ff_hot, on the schematic, without mismatch, supply steps or a hold. The crossings ran without mismatch. The 24-sample spread ran at 27 C only (the locked offset row takes eight samples at each of -40, 27 and 105 C). The bleed runs stand in for the seconds the real pseudo-resistors take on the transistors, and the model carries the approach itself. The hold and exit ran at ff_hot only.

The start-up with chop_ctrl's standard cells and the hold and exit were last run before the power-down and the boost. The power-down block benches ran before the boost was merged, on the schematic and without mismatch, and the standby current in CI is without mismatch too. The crossings, the spreads, the gate stress and the recovery after a step were not run again with the boost and the power-down.
