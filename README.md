# towchop

towchop is a chopper-stabilised, capacitively coupled instrumentation amplifier with a gain of 32 for the resistive-bridge inputs of our sensor chips. It runs on IHP SG13G2 thick-oxide devices (sg13_hv_nmos, sg13_hv_pmos) from 3.0 to 3.6 V over -40 to 105 C. The input chopper turns the bridge's imbalance into a 50 kHz square wave ahead of the input capacitors, so the first stage's offset and 1/f noise are modulated out of the band by the inner chopper. The gain is the ratio of two capacitor groups built from one 250 fF unit (32 units in, 1 unit in feedback), so it needs no trim. A ripple-reduction loop senses the ripple that the first stage's offset leaves at the outputs and cancels that offset ahead of the inner chopper, so a sampler may take one sample per phase. A positive-feedback capacitor from each output moves the input capacitors' bottom plates at every chopper edge, so the bridge no longer supplies their charge and keeps its gain. A power-down input takes the whole amplifier to a few nanoamperes.

```
            vdd                                                    outp, outn to 2 pF each
   bridge 4 x 5k                                                        ^
   inp, inn --[chop_in]--Cin 32 Cu--+--xp, xn--[stage1]--[chop_mid]--[stage2, Cm]--+
                                    |                     ^                         |
              vcmi--pseudo-R, settle switch          cmfb steers part of the        |
                                    |               stage1 loads, senses outp/outn  |
                                    +--Cfb 1 Cu--[chop_fb]--------------------------+
   outp, outn --[chop_pf]--Cpf 1 Cu--> the Cin bottom plates (input-impedance boost)
   outp, outn --Cs 4 Cu--[chop_rrl]--[rrl_int, Cint]--vi--[rrl_gm]--> currents into o1p, o1n (ahead of chop_mid)
   clk, chop_en, settle, rrl_en, pd (vddd level) --> clkgen --> phases for the five choppers, st/stb, rst, pdh/pdhb
   ibias --> bias --> tail and load currents, cascode gates, vcmi = vdd/3, vcmo = vdd/2, vpr
```

Every block is a hand-written SPICE subcircuit in cells/ (capnet.spice is typed out by scripts/capnet.py). The top level, cells/towchop.spice, only connects them. Each cell's header gives its supply, its current and the levels of the nodes it shares.

The first stage is a telescopic cascode with a PMOS input pair of 150 um2 a side, drawn as a common-centroid ABBA over BAAB. Its NMOS cascode gate comes from a diode sized so that cascode and loads keep at least 0.14 V beyond saturation at every corner with the stage's outputs at the second stage's gate level (benches/blocks/stage1_levels.sp, schematic). The common-mode loop senses the outputs with a difference-difference amplifier and steers a quarter of the first stage's NMOS loads. Its mirror is trimmed against the drawn loads, so the output common mode sits within 2.3 mV of vcmo at every corner without mismatch (Results below), and vcmo has its own rhigh string. The second stage is a pair of Miller integrators with 29.4 pF each, so the differential loop crosses over near the chopper frequency. The summing nodes are biased at vcmi through PMOS pseudo-resistors whose gate comes from a replica in the bias block, which holds them at 1.33 to 1.49 Gohm (small-signal) over the corners, a time constant of 11.7 to 12.6 ms with capnet's 7.6 to 9.3 pF and the pair's 0.22 pF of gates on each summing node (the model bench of the CI run below, extracted capnet). The MIM capacitors of the netlists add up to about 54,600 um2, of which 39,200 are the Miller capacitors, and capnet's 44 dummy units add 7,300.

## Ports

| port | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | analog supply |
| vddd | supply | 1.08 to 1.32 V | low side of the level shifters |
| ibias | input | about 0.88 V | 5 uA sunk into a diode-connected NMOS |
| clk | input | vddd | 50 kHz chopper clock, 50% duty, phase 1 while low |
| chop_en | input | vddd | 1 chops, 0 holds every chopper in phase 1; changes only while clk is low |
| settle | input | vddd | 1 resets the capacitor charges; changes only while clk is low |
| rrl_en | input | vddd | 1 runs the ripple-reduction loop, 0 holds its integrator in reset; may change at any time |
| pd | input | vddd | 1 powers the amplifier down; from chop_ctrl, high while en is low |
| inp, inn | input | near vdd/2 | bridge outputs |
| outp, outn | output | vdd/2 plus or minus 0.25 V | to 2 pF sampling capacitors |

While settle is high, chop_in, chop_fb and chop_pf are open, the Cin, Cfb and Cpf bottom plates are tied to vcmo, xp and xn are tied to vcmi and outp is tied to outn. Every capacitor then holds no differential charge. Every chopping bench starts with settle high for two periods and releases it inside a phase 1.

## Ripple-reduction loop

With mismatch the first stage's offset Vos1 leaves stage1 as a DC current gm1 Vos1, which chop_mid turns into a 50 kHz square wave at stage2, so every die carries a ripple at its outputs (up to 52.7 mV peak over the 24 offset runs of the CI run of 36cf419, before the loop). The loop removes it. Sense capacitors Cs of 4 units (1 pF) from each output pass each half period's change of the output as charge. chop_rrl, a fourth chopper on the md phases with 0.5 um switches, demodulates that charge into rrl_int, which integrates it on Cint (8 units, 2 pF a side) into vi. rrl_gm turns vi into a differential current into o1p and o1n, ahead of chop_mid, which cancels gm1 Vos1. With the current cancelled the ripple goes, and so does the charge that the main loop used to park on the summing nodes, which made the ripple grow as the pseudo-resistors bled it.

| cell | contents | current at tt |
|---|---|---|
| chop_rrl | Cs, and four transmission gates of 0.5 um on the md phases | 0 |
| rrl_int | folded-cascode OTA with a PMOS pair of 800 um2 a side (offset sigma 0.27 mV from the areas), DC gain 0.8 to 2.0e6, its own difference-difference common-mode loop, Cint, NMOS reset switches, and a pseudo-resistor pair from each input to vcmi | 3.4 uA |
| rrl_gm | PMOS pair of 0.75 uA a side degenerated by 430 kohm of rppd and its own 2/gm, so Gm3 is 2.55 to 2.61 uS at the three corners; cascoded NMOS sinks from a copy of the tail unit take the common-mode current back out (about 1 nA) | 1.7 uA |

Each half period the loop removes the share k = 2 Gm3 Cs tanh(T/(4 tau_m)) / (beta gm1 Cint) of the remaining error, where tau_m = Cm/(beta gm1) is the main loop's time constant. The model puts k at 0.231, 0.262 and 0.297 at ss_cold, tt and ff_hot, a time constant of 38, 33 and 28 us. A die at 4 sigma of the first stage's offset (sigma 0.56 mV from the pair's and loads' areas) starts near 69 mV of ripple, and the model needs 9 periods after settle's release at ss_cold to bring it under 1 mV, so chop_ctrl raises ready 10 periods after the release. There the model leaves 0.47 mV at ss_cold (the model bench of the CI run below). The loop settles where its sense charge cancels the integrator's own input error, so what is left is a ripple of about the integrator's offset, 0.27 mV sigma, and the phase-end outputs then differ by about twice that.

clkgen holds the integrator in reset (Cint shorted, its inputs on vcmi, vi = 0) while settle is high, while chop_en or rrl_en is low, and until the first rising clock edge after settle falls, so the output's step at settle's release is not taken for ripple. rrl_gm stays biased in every state, so the held benches keep the same operating point and carry its noise. The cells of the loop are schematics with estimated wire loads, drawn later with the rest of the amplifier.

## Input-impedance boost

At every chopper edge each Cin bottom plate must move by the input, and without help the bridge supplies that charge through its 2.5 kohm outputs. Averaged over a period this looks like about 625 kohm a side and took 0.43 % (tt), 0.47 % (ss_cold) and 0.39 % (ff_hot) off the gain against the bridge's open-circuit imbalance. chop_pf, a fifth chopper on the fb phases, connects outp to pfp in phase 1 and outn to pfp in phase 2 (the opposite of chop_fb), and one capacitor unit Cpf a side runs from pfp and pfn onto the Cin bottom plates cinp and cinn. Since the output is 32 times the input and Cpf is Cin/32, the output moves each plate by the step the bridge would otherwise supply, and the bridge only moves the plate's parasitic and Cpf itself. The boost changes nothing at DC and adds no output noise at the input, because the bridge still settles each plate within tens of ns and the plate's voltage at the end of each phase remains the bridge's own. Cpf's top plate faces cinp, so its bottom plate's parasitic hangs on the node that chop_pf drives. chop_pf's switches are a third of chop_fb's (NMOS 1 um, PMOS 2 um), and the pads on clkgen's fb lines were trimmed by chop_pf's 3.4 and 4.5 fF of gate (benches/blocks/chop_gates.sp at tt, schematic) so those lines still match in1 and in1b. capnet now holds 68 units with the two Cpf units beside the Cfb units at the centre of the array, and settle ties pfp and pfn to vcmo like the feedback plates.

The boost is a positive loop. A step on a plate comes back through the output and Cpf scaled by Cpf G / (Cin + Cplate + Cpf), which the model reads from capnet's and chop_in's extracted capacitances and holds below one in a row of its own: 0.967 at every corner (model bench of the CI run below). The model takes Cpf through chop_pf in phase 1, so Cpf carries its sign, and the row's floor of 0.8 is what a 0.1 % loss to a 2.5 kohm bridge asks of the loop at the largest Cin.

| figure | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| loss from the bridge's open-circuit imbalance to the pins, without the boost (%) | 0.431 | 0.470 | 0.392 | gain bench, `signoff sim` on commit a9aed77 |
| the same with the boost (%) | 0.017 | 0.019 | 0.015 | CI |
| largest output kick after a chopper edge at +5 mV, without the boost (mV) | 32.3 | 34.0 | 30.7 | gain bench, commit a9aed77 |
| the same with the boost (mV) | 57.0 | 58.5 | 54.6 | CI |
| settling after each edge to 0.1 % of the phase-end value, without the boost (us) | 6.90 | 7.06 | 6.70 | gain bench, commit a9aed77 |
| the same with the boost (us) | 0.92 | 1.36 | 2.12 | CI |
| input resistance a side, from the loss with the boost (Mohm) | 14.6 | 12.9 | 16.3 | CI |
| the same from the model's switched capacitance (Mohm) | 17.8 | 16.3 | 19.7 | CI, model |

All of these runs take the extracted core and the rest of the circuit from its schematics. The kick is a spike about 120 ns after the clock edge, inside the chopper edges' non-overlap, and the boost makes it larger. Without the boost it was followed by a tail from the charge that the bridge had yet to deliver, still above 1 mV 2.5 us after the edge. With the boost that tail is gone: at tt the output is within 1 mV of its phase-end value 0.22 us after the edge. A sampler therefore has nearly the whole half period. The model puts the loss at 0.013 to 0.015 %, about four fifths of what the gain bench finds.

## Power-down

pd, at vddd level, comes from chop_ctrl, which holds it high while en is low and while rst_n is asserted. clkgen shifts it to vdd as pdh and pdhb and stops the chopper clock and holds the integrator in reset whatever chop_en does. With pdh high every current source and mirror gate is pulled to its rail (vbp to vdd, ibias, vbnc, vpr, vcmfb and the mirror gates inside rrl_int and rrl_gm to vss), both rhigh strings in bias are cut at the top, and stage2 parks outp, outn and its gates at vss. chop_ctrl keeps settle high in power-down, so the Cin plates sit on vcmo and xp and xn on vcmi, both at vss with the strings cut, and no gate floats. The chip's bias generator is expected to power down with the same signal, so the benches switch their 5 uA ibias source, its 10 Mohm included, off with pd. The pulls are small devices whose leakage when running is 2.9 to 4.8 pA each at ff_hot (23 pA for the vbp pull), the same on both halves where they touch g2p and g2n, and the vcmo string's 20 um switch leaves vcmo 0.36 to 0.74 mV below vdd/2 (benches/blocks/pd_running.sp in `make power-down`, at the three corners, schematic, on the commit that adds it).

On en, chop_ctrl lowers pd one period before chop_en rises, then runs its usual sequence, and the 8 settling periods cover the bias start (vcmi and vcmo within 1 % after 23 to 56 us, `make power-down` on commit 22f8174, schematic, doc/recorded_runs.md). The start-up bench ramps the supplies in power-down and wakes on en, so its rows hold for a wake.

| figure | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| standby current from vdd, vddd and the bias source, pd high (nA) | 0.52 | 0.39 | 8.9 | CI, standby bench |
| settled output after pd falls (us) | 220.0 | 220.0 | 220.0 | CI, start-up bench |
| ready after pd falls (us) | 380.0 | 380.0 | 380.0 | CI, start-up bench |

In power-down both outputs sit at vss and the integrator's output is reset. The standby current is mostly leakage of clkgen, bias and chop_in at ff_hot.

## Drawn core

One short script, layout/core.py, draws the core from the kit's own device generators (KLayout PCells) and places, matches and wires the copies: chop_in and chop_fb (four transmission gates each, the b half a mirror image of the a half), capnet (the 68 capacitor units as an array of 12 rows by 6 columns inside a ring of dummies, with the feedback and boost units at the centre and 4 spare dummies at the ends of the outer columns, and the pseudo-resistors and settle switches beside it), stage1 (the pair as ABBA over BAAB, the loads as a 4 by 4 common centroid of 5 um units) and cmfb. With 68 units and one net to a column the array cannot be an exact common centroid: each side's Cin centroid lies 0.16 of a row pitch (2.3 um) from its Cfb, above it on one side and below it on the other, so a linear gradient cancels in the differential gain. `make layout` writes build/gds/CELL.gds. No GDS is committed.

![Drawn core](doc/core_layout.png)

Each drawn cell has its own configuration of kind analog (signoff/CELL.toml): the kit's KLayout DRC with no error, an LVS match, and one row simulated on its extraction at tt, ss_cold and ff_hot. The figures below come from the `.ci/run` on a clean clone of commit e0609bd (extracted layout). cmfb grew by its power-down pull and capnet by the boost units; the ratio moved from 31.987 to 32.017 because the Cpf top plates sit beside the xp plates (cinp to xp rose from 42.0 to 44.5 fF in capnet's extraction at tt).

| cell | area (um2) | row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| chop_in | 612 | on-resistance of the worst path, terminals at 1.5 V, wire resistance extracted too | at most 400 ohm | 187 | 262 | 173 |
| chop_fb | 228 | on-resistance of the worst path over the output range, wire resistance extracted too | at most 3000 ohm | 1517 | 2169 | 1315 |
| capnet | 35,587 | Cin over Cfb, worse side | 31.68 to 32.32 | 32.017 | 32.016 | 32.019 |
| stage1 | 6,698 | DC gain with the outputs at stage2's level | at least 10,000 | 27,081 | 33,903 | 16,708 |
| cmfb | 1,102 | common-mode transconductance into a steered load, worse of balanced and full swing | at least 10 uS | 16.9 | 18.2 | 15.2 |

chop_in's configuration also runs slow devices at 3.0 V and 105 C, where its switches are weakest: 367 ohm. In signoff/towchop.toml these five cells are simulated from their extraction (capacitance only) in every bench. The rest (bias, stage2, chop_mid, clkgen, chop_pf and the ripple-reduction loop's three cells) is still schematic, with estimated wire loads on the clock, feedback and loop lines.

scripts/rules.py measures two of the kit's rules on every drawn cell as well: every part of an N+ area outside a well lies within 20 um of a substrate tie (LU.b), and the space beside wide Metal1 to Metal5 and TopMetal2 lines (the .e and .f rules and TM2.bR). `make rules` runs it, and `make test` with it. It found capnet's Metal5 plates 0.3 um apart, where 0.6 um is asked, while signoff's DRC had passed them. The array was widened, and the item stands in signoff/pending with a reason that starts with 'tool:'.

## Model

towchop/model.py computes gain error, residual offset, ripple and noise from the equations of each effect, one function each, with its parameters from block simulations at the same corner (benches/model/): gm1, the pair's gate capacitance, the first stage's DC gain, offset and input-referred noise spectrum from a stage1 deck, Cin, Cfb, the summing node's parasitic and the pseudo-resistance from capnet, the on-resistance from chop_in, and Cm and the second stage's gain from stage2. The drawn cells run from their extraction. The model folds the first stage's noise at the odd harmonics of 50 kHz into the band with the weights 8/(pi^2 n^2), which gives the chopped amplifier's flat in-band density. In CI it is the command bench `model`, which also runs the transistors' held noise estimate itself and prints the two densities' difference in dB (the row model_noise) and the 0.1 to 10 Hz noise (the stretch row noise_lf). For the ripple-reduction loop it adds a deck (benches/model/rrl.sp) that measures Gm3, Cs, Cint, the integrator's DC gain and its devices' transconductances, and prints the loop's share k and time constant, the first stage's offset sigma from its device areas (the kit's Pelgrom coefficients) and the loads' transconductance, a 4-sigma die's ripple at settle's release and at ready, the periods it needs, and the ripple left by the integrator's offset and by chop_rrl's charge injection. Two rows of the project's own hold k between 0.1 and 0.5 and the 4-sigma ripple at ready under 1 mV at every corner. `make model-records` carries the records that no transistor run reaches (doc/recorded_runs.md): the noise of each source, the transfer from -10 to +10 mV, and the ripple's approach to its steady state over 8 mismatch samples at -40, 27 and 105 C.

## chop_ctrl

rtl/chop_ctrl.sv sequences the amplifier on vddd. It synchronises en and hold to clk, holds pd high while en is low, lowers it one period before the choppers start when en rises, holds settle high for 8 clock periods after that and after every exit from hold, raises ready 10 periods after settle falls, once the ripple-reduction loop has taken a 4-sigma die's ripple under 1 mV, and holds chop_en low while hold is high. pd, chop_en, settle and ready are registered on the falling edge of clk, so settle is always released at the start of a phase 1.

| state | pd | chop_en | settle | ready |
|---|---|---|---|---|
| reset, or en low | 1 | 0 | 1 | 0 |
| waking, 1 period | 0 | 0 | 1 | 0 |
| settling, 8 periods | 0 | 1 | 1 | 0 |
| waiting, 10 periods | 0 | 1 | 0 | 0 |
| running | 0 | 1 | 0 | 1 |
| held (hold high) | 0 | 0 | 0 | 0 |

benches/logic/ holds a self-checking Icarus testbench around a cycle model of this sequence (hold entry and exit, en falling in every state, inputs changing at seven phases of the clock) and a reset test that counts every unknown output. towchop/logic.py runs both, and towchop/flow.py takes chop_ctrl through the kit's stock OpenROAD flow (flow/chop_ctrl/) to a routed block and times it at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate. The SDC constrains clk at its real 20 us period. flow/chop_ctrl/netlist.tcl maps the RTL onto the kit's standard cells with Yosys (56 cells). In the whole-circuit start-up bench that gate-level netlist runs in Icarus through ngspice's d_cosim device at every corner: benches/logic/chop_ctrl_cosim.v wraps it with one input and one output vector, `make logic-cosim` compiles it with the kit's cell models (zero-delay gates), an adc_bridge at vddd/2 reads clk, rst_n, en and hold, and a dac_bridge drives pd, chop_en and settle from 0 to vddd with 1 ns edges through 1 kohm, as the other benches drive those ports. The same netlist typed out as the kit's transistor-level cells by scripts/verilog_spice.py (build/logic/chop_ctrl.spice, `make logic-netlist`) took 19 to 33 minutes a corner in that bench, most of CI's critical path, so it now runs outside CI as `make startup-cells` (runs/startup_cells.toml, benches/startup_cells.sp), with its figures in doc/recorded_runs.md.

## Results

Every figure below comes from the `.ci/run` on a clean clone of commit e0609bd (build/signoff/towchop/spec/values.csv of that run), at tt, ss_cold and ff_hot unless the row is taken at fewer corners. `signoff run signoff/towchop.toml` ended SIGNOFF PASS, with every spec item met and the six planted faults of that configuration caught. The five drawn cells are simulated from their extraction, and bias, stage2, chop_mid, clkgen, chop_pf and the loop's three cells from their schematics, which is why signoff marks every transistor row "met on the schematic": the whole circuit is not drawn yet. Held-mode noise and phase margins run without mismatch. The offset rows take eight fixed-seed mismatch samples at tt and 3.3 V, at -40, 27 and 105 C. Every chopping bench runs with rrl_en high, the product's default mode, and averages or reads its ten periods from ready on, except where a row says otherwise. doc/datasheet.md gives the same figures for the integrator.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| gain | 31.04 to 32.96 V/V | 32.030 | 32.027 | 32.039 |
| noise at 50 kHz, choppers held (estimate from .noise) | at most 25 nV/rtHz | 17.70 | 14.98 | 20.98 |
| offset, worst of 8 samples at -40 / 27 / 105 C | at most 100 uV | 0.78 / 0.91 / 1.08 | | |
| pm_dm, differential loop held | at least 55 deg | 88.8 | 89.5 | 88.2 |
| pm_cm, common-mode loop held | at least 45 deg | 86.0 | 87.4 | 84.4 |
| supply_current | at most 140 uA | 121.1 | | |
| model_noise, model against the transistor estimate | at most 1.5 dB | 0.41 | 0.40 | 0.44 |
| noise_lf, 0.1 to 10 Hz from the model (stretch) | at most 0.15 uVrms | 0.053 | | |
| ripple without mismatch (stretch) | at most 30 mV | 0.015 | | |
| fullscale, +10 and -10 mV | at most 3 % | 0.100 | | |
| output_cm | at most 100 mV | 0.97 | 0.75 | 3.00 |
| startup, from the supply ramp in power-down, with chop_ctrl's gate-level netlist in Icarus | at most 500 us | 299.9 | 299.9 | 299.9 |
| logic_bench, testbench failures | 0 | 0 | | |
| logic_reset, unknown outputs after reset | 0 | 0 | | |
| flow_violations | 0 | 0 | | |
| flow_setup_slack, worst of slow and fast | at least 0 ns | 4.03 | | |
| flow_hold_slack, worst of slow and fast | at least 0 ns | 0.107 | | |
| settle_phase, phase-end outputs over the last ten periods, from the third after release (own row) | at most 1.6 mV | 0.614 | 0.532 | 0.703 |
| input_cm, summing nodes against vcmi over the period from one period after release, waking from power-down (own row) | at most 50 mV | 0.54 | 0.53 | 0.39 |
| held_output, held differential output (own row) | at most 10 mV | 0.0004 | 0.385 | 0.191 |
| ripple_mismatch, 50 kHz ripple of each of the 24 offset runs from ready (own row) | at most 2 mV | 0.602 (worst, tt temp=-40 sample 4) | | |
| phase_end_mismatch, phase-end difference of the same runs (own row) | at most 2 mV | 1.296 (worst, tt temp=-40 sample 7) | | |
| ripple_signal, ripple at the end of the +5 mV gain run (own row) | at most 2 mV | 0.0009 | 0.0079 | 0.0047 |
| gain_rrl_off, gain with rrl_en low (own row) | 31.04 to 32.96 V/V | 32.022 | | |
| rrl_int_pm_dm, integrator's differential loop (own row) | at least 60 deg | 78.9 | 77.5 | 79.9 |
| rrl_int_pm_cm, integrator's common-mode loop (own row) | at least 60 deg | 73.2 | 74.0 | 71.9 |
| rrl_share, loop's share k per half period, model (own row) | 0.1 to 0.5 | 0.262 | 0.231 | 0.297 |
| rrl_ready_ripple, 4-sigma die at ready, model (own row) | at most 1 mV | 0.21 | 0.47 | 0.08 |
| bridge_loss, loss from the bridge's open-circuit imbalance to the pins (own row) | at most 0.1 % | 0.017 | 0.019 | 0.015 |
| boost_loop_gain, Cpf G / (Cin + Cplate + Cpf), model (own row) | 0.8 to 1 | 0.967 | 0.967 | 0.967 |
| standby_current, pd high, vdd, vddd and the bias source (own row) | at most 1 uA | 0.00052 | 0.00039 | 0.0089 |

The same run prints figures that no row judges:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain against the bridge's open-circuit imbalance (V/V) | 32.025 | 32.021 | 32.034 |
| settling after each chopper edge to 0.1 % of the phase-end value, without mismatch (us) | 0.92 | 1.36 | 2.12 |
| largest output kick after an edge at +5 mV (mV) | 57.0 | 58.5 | 54.6 |
| differential loop crossover, choppers held (kHz) | 47.1 | 49.7 | 44.4 |
| common-mode loop crossover (kHz) | 106 | 109 | 104 |
| integrator's differential and common-mode crossovers (kHz) | 1059 and 124 | 1246 and 129 | 887 and 118 |
| chop_ctrl's ready after the supply ramp (us) | 459.9 | 459.9 | 459.9 |
| settled output after pd falls (us) | 220.0 | 220.0 | 220.0 |
| model: in-band noise density (nV/rtHz) | 16.87 | 14.30 | 19.94 |
| model: differential loop crossover (kHz) | 48.8 | 51.4 | 46.1 |
| model: gain against the bridge (V/V) | 32.011 | 32.010 | 32.013 |
| model: boost's loss to the bridge (%) | 0.0140 | 0.0153 | 0.0127 |
| model: loop time constant (us) | 32.9 | 38.1 | 28.4 |
| model: periods from release until a 4-sigma die is under 1 mV | 8 | 9 | 7 |
| model: ripple left by the integrator's offset at 3 sigma, and by chop_rrl's injection (mV) | 0.81 and 0.023 | 0.78 and 0.020 | 0.83 and 0.026 |

The gain against the bridge is within 0.02 % of the gain at the pins, where it was 0.4 to 0.5 % below it before the boost. The gain at the pins itself rose by about 0.14 %, of which about 0.09 % is capnet's new ratio (the Cpf units beside the xp plates) and the rest the boost, which also takes out what was left of each edge's settling at the end of a half period. With the loop on the gain is within 0.03 % of that with rrl_en low. The start-up time is set by chop_ctrl's sequence: the bench ramps the supplies in power-down with en low, en rises at 15 us and is synchronised, pd falls at 80 us, the choppers start one period later, settle is held for 8 periods and released at 260 us, and ready rises 10 periods later. settle_phase is read over the last ten periods of the 520 us start-up bench, from the third period after settle's release, and input_cm over the period from one period after the release. The start-up bench runs chop_ctrl's gate-level netlist in Icarus; `make startup-cells`, with the same netlist as the kit's standard cells, was last run before the power-down (doc/recorded_runs.md). The phase-end difference is largest right after the release, where the loop is still taking back what the output's step left: 1.3 mV at ff_hot in the first whole period after it, halving every period (start-up bench of a clean-clone CI run of commit 5cfffec, before the boost and the power-down). The model's crossover lies within 4 % of the stability bench's. chop_ctrl's setup slack is that of the 5 ns bound on its asynchronous inputs; its clocked paths have about 9.9 us.

Seven planted faults are caught: stage2's output sources drawn at twice their width fail the supply row, the pseudo-resistor replica drawn 1 um wide instead of 100 um fails the noise row at ff_hot, hold taken from the first synchroniser register fails the logic bench, rrl_int's common-mode mirror drawn ten times too wide fails rrl_int_pm_cm at every corner, the vcmo string left without its power-down switch fails standby_current (2.2 to 5.8 uA over the three corners), and chop_pf's subcircuit with its c and d ports swapped, which turns the boost into a negative loop, fails boost_loop_gain (-0.968 at every corner). capnet without one feedback via fails capnet's LVS. The whole `.ci/run` took 34.0 minutes on 8 cores and 205.6 core-minutes (user and system time of everything it ran), of which towchop's configuration took 1875 s of wall time and 202 core-minutes, and its planted faults 193 s. Its transient runs took 116 core-minutes for the 24 offset runs of 22 periods (two of settle, ten to ready, ten averaged, about 4.8 minutes each), 41 for the four gain runs, 11 for the three start-up runs, 8 for the full-scale run, 6.7 for the ripple and supply runs and 0.6 for the three standby runs. That is over the 30 minutes and 150 core-minutes asked of this revision and the 100 core-minutes that CI aims at, and stands in signoff/pending. The boost and the power-down added 53 transistors to the 447 of the circuit and a larger capnet extraction, and a 120 us piece of the offset deck took 105 s against 83 s on the same machine and load (6 % more time points, the rest the devices). The machine also shares its 8 cores badly: one copy of that piece ran in 71.5 s alone, 86 s with four copies and 118 s with eight, so eight jobs give 1.46 times the throughput of four while each costs 1.4 times the CPU. Looser time steps would help most, but every setting tried (ngspice's default truncation tolerance with a 1 us tmax, with and without KLU, the trapezoidal method, and `trtol=2`) lost runs to "timestep too small" (doc/failures.md). The boost's planted fault was first caught by the loss row, whose gain runs signoff ran one corner after another at the end of CI, about 12 minutes each, so it now fails the model's loop-gain row instead.

With mismatch every die carries its first stage's offset as a 50 kHz wave at the output, and the ripple-reduction loop removes it before ready. Over the 24 offset runs of the CI run the ripple from ready is at most 0.60 mV and the phase-end outputs differ by at most 1.30 mV. The same runs with rrl_en low (`make rrl-off` on commit f18b649, 21 of the 24 runs, the other three stopped with a simulator error) give a ripple of up to 31.4 mV and phase-end differences of up to 65.5 mV. What the loop leaves is about the integrator's own offset, so one sample per phase, taken at the end of the phase, lies within 20 uV of the period average at the input, where it was 1.6 mV before the loop. After a +10 mV step of the bridge the phase-end outputs agree within 1 mV again after 130 to 170 us (`make recovery` on commit f18b649, tt, ss_cold and ff_hot, no mismatch). The residual offset, averaged over whole periods, stays at 1.08 uV or less.

doc/recorded_runs.md keeps the runs outside CI with their commands: the start-up bench with chop_ctrl's standard cells as transistors, the crossings of the ranges (every row holds), the 24-sample spread at 27 C, the gain over eight samples (31.928 to 32.003), the clock edges with the drawn choppers, the stage-1 noise shares and input window, the gate stress at 3.6 V, the ripple through the bleed, the hold and exit through chop_ctrl, the model's long records, and for the ripple-reduction loop its blocks, the integrator's inputs under leakage (F5), the recovery after a step and the 24 runs with the loop off. The crossings, spreads, bleed, hold and stress records predate the loop and were not run again on it. signoff/pending holds a 'tool:' row for the wide-metal rule that signoff's DRC passed, where the project's own check stands in, a row for what the plan still has to build (the drawing of the rest of the amplifier), and a row for CI's time.

![Differential output at tt](doc/output_tt.png)

The plot comes from `make demo`, which runs the extracted core at tt.

## Use

The main job draws and extracts the core, then runs the whole circuit at tt with a +5 mV and a -5 mV bridge imbalance, a balanced bridge and a held noise run, prints gain, offset and noise, and writes doc/output_tt.png:

    make demo

The tests (the layout and its own rule check, the project's pytest suite, then `signoff run` on every configuration in signoff/, with the wall and CPU time of each):

    make test

Both install the Python packages they use into a virtual environment under build/venv the first time (`make setup`). CI runs `.ci/run`, which installs what the project uses from Debian's packages and then runs `make test`.

Longer runs are make targets outside CI, and doc/recorded_runs.md keeps their figures: `make startup-cells` (the start-up bench with chop_ctrl's standard cells as transistors), `make crossings` and `make spreads` (crossings of the ranges and mismatch spreads), `make e1` and `make r2` (the ripple through a fast bleed of the summing nodes), `make r4` (hold and exit through chop_ctrl), `make model-records` (the model's long records), `make clkgen`, `make r3`, `make r5`, `make stress`, for the ripple-reduction loop `make recovery` (a full-scale step while the loop runs), `make rrl-off` (the 24 offset runs with rrl_en low) and `make f5` (the integrator's inputs under leakage at 105 C), and for the power-down `make power-down` (clkgen's pd path on fast and slow supply ramps, the wake's bias levels and stage currents, and the pulls' leakage and vcmo while running). `make plots` writes the datasheet's plots from the spec folder of a whole `signoff run`.

## Tools

The project needs ngspice 45 with the kit's OSDI models and its XSPICE d_cosim device with the Icarus bridge (ivlng.so and ivlng.vpi in ngspice's library folder, which .ci/run checks), the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, KLayout (for the kit's device generators), Icarus Verilog (iverilog and vvp), Yosys with its built-in read_slang, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Python 3 with numpy, matplotlib, pytest, gdstk and the klayout module (installed by `make setup`), and `signoff`, the sign-off command that judges the benches, DRC, LVS and extraction against signoff/towchop.limits.toml and the configurations in signoff/. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one subcircuit a file |
| layout/ | core.py, the drawing of the core |
| rtl/ | chop_ctrl.sv |
| flow/ | chop_ctrl's flow configuration, SDC and timing script, and its Yosys netlist script |
| benches/ | ngspice decks that signoff runs, the drawn cells' own benches in benches/cells/, block benches in benches/blocks/, the model's block decks in benches/model/, chop_ctrl's testbenches in benches/logic/ |
| towchop/ | kit headers, sizing tables, measurement code, bench post-processing, the model, the logic and flow runners, demo |
| tables/ | gm/ID and switch tables, written by `make tables` |
| scripts/ | netlist generator, rule check, layout plot, recorded-run scripts |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| runs/ | configurations for the crossings, spreads and recovery runs outside CI |
| doc/ | datasheet, design review, failure notes, recorded runs, plots |
| tests/ | pytest suite; tests/cases/ holds inputs the project writes itself, tests/faults/ the planted faults |
