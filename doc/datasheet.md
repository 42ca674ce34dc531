# towchop datasheet

towchop amplifies the differential output of a resistive bridge by 32 with at most 25 nV/rtHz of input noise and well under 100 uV of residual offset, without trim. It is a chopper-stabilised, capacitively coupled instrumentation amplifier on IHP SG13G2 thick-oxide devices, for a bridge of four 5 kohm arms fed from the same 3.0 to 3.6 V supply. The input chopper turns the bridge's imbalance into a 50 kHz square wave ahead of 8 pF input capacitors, the first stage amplifies it, and a chopper inside the amplifier demodulates it, so the first stage's offset and 1/f noise leave the band. The gain is the ratio of 32 capacitor units to one.

A positive-feedback capacitor from each output moves the input capacitors' bottom plates at every chopper edge, so the bridge does not have to, and the amplifier keeps its gain against the bridge's open-circuit imbalance within 0.02 %. A power-down input takes the whole amplifier to a few nanoamperes.

A small controller, chop_ctrl, runs on the digital supply and sequences the amplifier: it powers it down while disabled, resets the capacitors after enable and after every hold, and tells the system when the output is valid.

Every figure below names the run that made it and whether it comes from the schematic, the extracted core or the model. The core (chop_in, chop_fb, capnet, stage1 and cmfb) is drawn and simulated from its extraction. bias, stage2, chop_mid, clkgen, chop_pf and the ripple-reduction loop's cells are simulated from their schematics with estimated wire loads, and chop_ctrl from its synthesised gate-level netlist in Icarus. "CI" means the `.ci/run` on a clean clone of commit e0609bd.

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| analog supply vdd | 3.0 | 3.3 | 3.6 | V |
| digital supply vddd | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 105 | C |
| bias current into ibias | | 5 | | uA |
| clock frequency | | 50 | | kHz |
| clock duty cycle | | 50 | | % |
| bridge arms | | 5 | | kohm |
| load on each output | | 2 | | pF |

The corners of every row are tt (3.3 V, 27 C), ss_cold (slow devices and passives, 3.0 V, -40 C) and ff_hot (fast, 3.6 V, 105 C).

## Ports

towchop:

| port | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | analog supply |
| vddd | supply | 1.08 to 1.32 V | digital supply, low side of the level shifters |
| ibias | input | about 0.88 V | 5 uA sunk into a diode-connected NMOS |
| clk | input | vddd | chopper clock, phase 1 while low |
| chop_en | input | vddd | from chop_ctrl: 1 chops, 0 holds every chopper in phase 1 |
| settle | input | vddd | from chop_ctrl: 1 resets every capacitor's charge |
| rrl_en | input | vddd | 1 runs the ripple-reduction loop (the default), 0 holds its integrator in reset |
| pd | input | vddd | from chop_ctrl: 1 powers the amplifier down |
| inp, inn | input | near vdd/2 | bridge outputs |
| outp, outn | output | vdd/2 plus or minus 0.25 V | to the sampling capacitors |

chop_ctrl:

| port | direction | function |
|---|---|---|
| clk | input | the same 50 kHz clock |
| rst_n | input | asynchronous reset, active low; release it while en is low |
| en | input | enable, asynchronous to clk |
| hold | input | held mode (test state), asynchronous to clk |
| pd, chop_en, settle | output | to towchop, changed on the falling edge of clk only |
| ready | output | the output is valid |

## Performance

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| gain, +5 and -5 mV steps, chopping | 31.04 to 32.96 V/V | 32.030 | 32.027 | 32.039 | transistors: extracted core, rest schematic |
| input noise at 50 kHz, choppers held (.noise estimate) | at most 25 nV/rtHz | 17.70 | 14.98 | 20.98 | transistors: extracted core, rest schematic |
| residual offset, worst of 8 samples at -40 / 27 / 105 C | at most 100 uV | 0.78 / 0.91 / 1.08 |  |  | transistors: extracted core, rest schematic, mismatch |
| phase margin, differential loop, held | at least 55 deg | 88.8 | 89.5 | 88.2 | transistors: extracted core, rest schematic |
| phase margin, common-mode loop, held | at least 45 deg | 86.0 | 87.4 | 84.4 | transistors: extracted core, rest schematic |
| supply current, bridge excluded | at most 140 uA | 121.1 |  |  | transistors: extracted core, rest schematic |
| model noise density against the transistors | at most 1.5 dB | 0.41 | 0.40 | 0.44 | model and transistors |
| input noise 0.1 to 10 Hz (stretch) | at most 0.15 uVrms | 0.053 | 0.045 | 0.063 | model |
| output ripple without mismatch (stretch) | at most 30 mV | 0.015 |  |  | transistors: extracted core, rest schematic |
| full scale, +10 and -10 mV, error against 32 x input | at most 3 % | 0.100 |  |  | transistors: extracted core, rest schematic |
| output common mode against vdd/2 | at most 100 mV | 0.97 | 0.75 | 3.00 | transistors: extracted core, rest schematic |
| start-up, supply ramp in power-down to settled output | at most 500 us | 299.9 | 299.9 | 299.9 | transistors: extracted core, rest schematic, chop_ctrl's gates in Icarus |
| phase-end outputs over the last ten periods, from the third after settle's release | at most 1.6 mV | 0.614 | 0.532 | 0.703 | transistors: extracted core, rest schematic, chop_ctrl's gates in Icarus |
| summing nodes' common mode against vcmi, from one period after release, waking from power-down | at most 50 mV | 0.54 | 0.53 | 0.39 | transistors: extracted core, rest schematic, chop_ctrl's gates in Icarus |
| held differential output | at most 10 mV | 0.0004 | 0.385 | 0.191 | transistors: extracted core, rest schematic |
| ripple at 50 kHz with mismatch, each of 24 runs, from ready | at most 2 mV | 0.602 |  |  | transistors: extracted core, rest schematic, mismatch |
| phase-end difference with mismatch, same runs | at most 2 mV | 1.296 |  |  | transistors: extracted core, rest schematic, mismatch |
| ripple at the end of the +5 mV gain run | at most 2 mV | 0.0009 | 0.0079 | 0.0047 | transistors: extracted core, rest schematic |
| gain with rrl_en low | 31.04 to 32.96 V/V | 32.022 |  |  | transistors: extracted core, rest schematic |
| integrator phase margin, differential / common mode | at least 60 deg | 78.9 / 73.2 | 77.5 / 74.0 | 79.9 / 71.9 | schematic block |
| loop's share of the ripple removed each half period | 0.1 to 0.5 | 0.262 | 0.231 | 0.297 | model |
| ripple of a 4-sigma die at ready | at most 1 mV | 0.21 | 0.47 | 0.08 | model |
| loss from the bridge's open-circuit imbalance to the pins | at most 0.1 % | 0.017 | 0.019 | 0.015 | transistors: extracted core, rest schematic |
| boost loop gain at an edge | 0.8 to 1 | 0.967 | 0.967 | 0.967 | model |
| standby current, pd high | at most 1 uA | 0.00052 | 0.00039 | 0.0089 | transistors: extracted core, rest schematic |
| chop_ctrl testbench failures | 0 | 0 |  |  | RTL, Icarus |
| chop_ctrl unknown outputs after reset | 0 | 0 |  |  | RTL, Icarus |
| chop_ctrl routing and timing violations | 0 | 0 |  |  | routed block, slow and fast corners |
| chop_ctrl setup slack, worst of slow and fast, 5 % derate | at least 0 ns | 4.03 |  |  | routed block |
| chop_ctrl hold slack, worst of slow and fast, 5 % derate | at least 0 ns | 0.107 |  |  | routed block |

Rows with one figure are taken at tt only, as the specification asks. The rows from the phase-end outputs after release down to the standby current are the project's own, which R1, D1, R7, F1 to F4 and the design of the loop, the boost and the power-down added. The same CI run prints these figures too:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain against the bridge's open-circuit imbalance (V/V) | 32.025 | 32.021 | 32.034 |
| settling after each chopper edge to 0.1 %, no mismatch (us) | 0.92 | 1.36 | 2.12 |
| largest output kick after an edge at +5 mV (mV) | 57.0 | 58.5 | 54.6 |
| differential loop crossover, held (kHz) | 47.1 | 49.7 | 44.4 |
| common-mode loop crossover (kHz) | 106 | 109 | 104 |
| ready after the supply ramp (us) | 459.9 | 459.9 | 459.9 |
| model: in-band noise density (nV/rtHz) | 16.87 | 14.30 | 19.94 |
| model: loop crossover (kHz) | 48.8 | 51.4 | 46.1 |
| model: pseudo-resistor time constant (ms) | 12.4 | 12.6 | 11.7 |
| model: ripple-reduction loop's time constant (us) | 32.9 | 38.1 | 28.4 |

The offset row takes eight fixed-seed mismatch samples at typical process and 3.3 V, at -40, 27 and 105 C, and averages ten whole chopper periods. The noise row is an estimate from .noise with the choppers held, read at 50 kHz, because ngspice has no periodic noise analysis. The held rows run without mismatch, where the held operating point is symmetric. The model's figures come from its own block simulations at the same corner (the model bench of the CI run).

## Gain and input impedance

The gain of 32 is the ratio of capnet's 32 input units to its one feedback unit, 32.016 to 32.019 over the three corners on the extracted array. The amplifier's gain at its pins is 32.03 at tt (CI).

The input capacitors are switched at 50 kHz. Without help the bridge would move each 8 pF bottom plate by the input at every chopper edge, which looks like about 625 kohm a side and took 0.43 % (tt), 0.47 % (ss_cold) and 0.39 % (ff_hot) off the gain against the bridge's open-circuit imbalance (gain bench on commit a9aed77, before the boost). One capacitor unit Cpf from each output, through its own chopper, now moves each plate by the same step, because the output is 32 times the input and Cpf is a 32nd of Cin. The bridge then moves only Cpf and the plate's parasitic, about 0.4 pF a side.

| figure | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| loss from the bridge's open-circuit imbalance to the pins (%) | 0.017 | 0.019 | 0.015 | transistors: extracted core, rest schematic (CI) |
| gain against the bridge's open-circuit imbalance (V/V) | 32.025 | 32.021 | 32.034 | the same |
| input resistance a side, from the loss above (Mohm) | 14.6 | 12.9 | 16.3 | the same |
| input resistance a side, from the switched capacitance (Mohm) | 17.8 | 16.3 | 19.7 | model, from the extracted capacitances (CI) |
| boost loop gain at an edge, Cpf G / (Cin + Cplate + Cpf) | 0.967 | 0.967 | 0.967 | model (CI) |

The boost loop is positive, so its gain must stay below one, and a row holds it there at every corner. The same row asks at least 0.8, which is what a 0.1 % loss to a 2.5 kohm bridge asks of the loop, so a boost wired with the wrong polarity fails it. It changes nothing at DC and adds no noise, because the bridge still settles each plate within tens of ns and the plate's voltage at the end of each phase is the bridge's own. A bridge of higher resistance loses gain in proportion to its resistance over the input resistance above.

## Output

At full scale (plus and minus 10 mV at the bridge) the differential output is plus and minus 320 mV, each output moving 160 mV from vdd/2. The output common mode lies within 2.3 mV of vdd/2 without mismatch (CI) and within 24.2 mV over the 24 mismatched offset runs of CI. The output range is vdd/2 plus or minus 0.25 V on each output, which leaves room for the ripple below.

![Output at plus and minus full scale](fullscale_tt.png)

The plot shows the differential output at plus and minus 10 mV at tt (fullscale bench of the CI run, extracted core, no mismatch). Each chopper edge kicks the output about 120 ns after the clock edge, inside the choppers' non-overlap: by 57.0, 58.5 and 54.6 mV at +5 mV at tt, ss_cold and ff_hot (gain bench, CI), against 32.3, 34.0 and 30.7 mV before the boost (gain bench on commit a9aed77). Before the boost the kick was followed by a tail from the charge that the bridge still had to deliver, above 1 mV until 2.5 us after the edge. With the boost the output is within 1 mV 0.22 us after the edge at tt, and within 0.1 % of its phase-end value 0.92, 1.36 and 2.12 us after it (gain bench, CI), where it took 6.7 to 7.1 us before. With the ripple-reduction loop running a sampler may take one sample in the last 2 us of each half period (next section). With rrl_en low it must average whole chopper periods, because with mismatch the two half periods differ.

## Ripple with mismatch

With mismatch the first stage's offset leaves the first stage as a DC current, which the inner chopper turns into a 50 kHz wave at the output. The ripple-reduction loop senses that wave through 1 pF from each output, demodulates and integrates it, and cancels the offset current ahead of the inner chopper, so in the default mode (rrl_en high) the wave is gone once ready is high.

| over the 24 mismatched offset runs (tt, 3.3 V, 8 samples at -40, 27 and 105 C), from ready | loop on | loop off (rrl_en low) |
|---|---|---|
| ripple at 50 kHz, peak of the fundamental | 0.018 to 0.602 mV | 0.27 to 31.4 mV (21 of 24 runs) |
| outputs at the end of phase 1 against phase 2 | up to 1.296 mV | up to 65.5 mV |
| residual offset, averaged over ten whole periods | up to 1.08 uV | up to 1.43 uV |

The loop-on figures are CI's. The loop-off figures come from `make rrl-off` on commit f18b649, before the boost and the power-down, the same runs with rrl_en low, of which three stopped with a simulator error and 21 are counted (doc/recorded_runs.md). Both are transistors with the extracted core and mismatch.

![Offset and ripple over 24 mismatch samples](offset_spread.png)

What the loop leaves is about the integrator's own input offset (0.27 mV sigma from its device areas, model), because the loop settles where its sense charge cancels that offset at every chopper edge. The phase-end outputs then differ by about twice that offset. Each half period the loop removes a share k of the ripple that is left, 0.231 at ss_cold, 0.262 at tt and 0.297 at ff_hot, which is a time constant of 38, 33 and 28 us (model, CI). A die at 4 sigma of the first stage's offset starts with about 69 mV of ripple when settle is released, and chop_ctrl raises ready 10 periods later, when the model leaves 0.47 mV of it at ss_cold and 0.09 mV at ff_hot.

With the loop on, one sample per phase may be taken once ready is high. The sample at the end of a phase then lies within half the phase-end difference of the period average, 0.65 mV at the output or 20 uV referred to the input on the worst of the 24 runs. A sampler should keep clear of the first 2.2 us after each chopper edge, where the output is still settling from the edge's kick (the edge settling in the section above). With rrl_en low the ripple grows as before, to gm1 Vos1 T/(4 Cm) over 16 to 31 ms, about 52 mV for each mV of first-stage offset (model), and the system must average whole chopper periods.

An input step is taken by the loop for ripple until the integrator has seen the output settle. After a +10 mV step of the bridge the phase-end outputs agree within 1 mV again after 150 us at tt, 170 us at ss_cold and 130 us at ff_hot, with up to 113 mV between them on the way (`make recovery` on commit f18b649, extracted core, no mismatch).

The loop adds 5.1 uA (rrl_int 3.4 uA and rrl_gm 1.7 uA, block schematics) and about 0.1 nV/rtHz in quadrature to the held input noise. With the loop on the gain rises by about 0.08 % at tt, because the loop also takes out the part of each edge's settling that is still left at the end of a half period (gain with rrl_en low in the table above).

## Noise

![Input noise density](noise_tt.png)

The input noise includes the bridge's own 9.1 nV/rtHz at 27 C. The transistor estimate is .noise with the choppers held, read at 50 kHz (CI). The model folds the first stage's noise at the odd harmonics of 50 kHz into the band with the weights 8/(pi^2 n^2), which gives a flat in-band density within 0.4 dB of the transistor estimate at every corner. The 0.1 to 10 Hz noise is that density over 9.9 Hz.

| source at the input (model, `make model-records`) | tt | ss_cold | ff_hot |
|---|---|---|---|
| bridge (nV/rtHz) | 9.10 | 8.02 | 10.22 |
| chop_in on-resistance | 2.60 | 2.60 | 2.79 |
| first stage, folded | 13.87 | 11.47 | 16.78 |
| pseudo-resistors | 1.72 | 1.43 | 2.09 |
| in band | 16.88 | 14.31 | 19.95 |

## Start-up and chop_ctrl

chop_ctrl passes en and hold through two-register synchronisers. While en is low it holds pd high and the amplifier powered down. After en rises it lowers pd, waits one clock period with the choppers stopped, holds settle high for 8 clock periods with chopping running, then releases settle on a falling edge of clk, which is the start of a phase 1, and raises ready 10 periods later, when the ripple-reduction loop has brought a 4-sigma die's ripple under 1 mV (model). While settle is high, chop_in, chop_fb and chop_pf are open, every capacitor's bottom plate and both summing nodes are held at their references, and outp is tied to outn, so every capacitor starts with no differential charge, whatever the power-down left.

| state | en | hold | pd | chop_en | settle | ready |
|---|---|---|---|---|---|---|
| reset or disabled | 0 | x | 1 | 0 | 1 | 0 |
| waking, 1 period | 1 | 0 | 0 | 0 | 1 | 0 |
| settling, 8 periods | 1 | 0 | 0 | 1 | 1 | 0 |
| waiting, 10 periods | 1 | 0 | 0 | 1 | 0 | 0 |
| running | 1 | 0 | 0 | 1 | 0 | 1 |
| held | 1 | 1 | 0 | 0 | 0 | 0 |

The start-up bench (CI, every corner) ramps the supplies over 10 us with en low, so the amplifier comes up powered down. rst_n is released at 12 us and en rises at 15 us. pd falls at 80 us, chop_en rises at 100 us, settle falls at 260 us and ready rises at 460 us. The output is within 1 % of its final value, with its common mode within 50 mV of vdd/2, 300 us after the supply ramp starts and 220 us after pd falls. The start-up time is therefore set by the sequence, and ready follows 10 periods after settle's release for the ripple-reduction loop. chop_ctrl runs in this bench as its synthesised gate-level netlist in Icarus, whose outputs drive pd, chop_en and settle through 1 kohm with 1 ns edges. Before the power-down, the same netlist as the kit's transistor-level standard cells gave the same times as Icarus at every corner (`make startup-cells`, doc/recorded_runs.md); that record was not run again with pd.

rst_n may be released at any phase of clk while en is low, because every register then already holds its reset value. en and hold may change at any time. A pulse on en shorter than one clock period may be missed. Lowering en in any state returns chop_ctrl to its reset outputs, pd high, within four periods.

## Power-down

With pd high, clkgen stops the chopper clock and holds the integrator in reset, every current source and mirror gate is pulled to its rail, both rhigh strings in the bias block are cut, and both outputs are parked at vss. No gate floats. The chip's bias generator must power down with the same signal: the benches switch their 5 uA ibias source, its 10 Mohm included, off with pd, and the ibias pin is then tied to vss inside towchop.

| figure | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| standby current from vdd, vddd and the bias source, pd high (nA) | 0.52 | 0.39 | 8.9 | transistors: extracted core, rest schematic (CI, standby bench) |
| output while powered down | vss | vss | vss | the same |
| settled output after pd falls (us) | 220.0 | 220.0 | 220.0 | transistors, chop_ctrl's gates in Icarus (CI, start-up bench) |
| ready after pd falls (us) | 380.0 | 380.0 | 380.0 | the same |

The clock may keep running in power-down. The bias levels are back within 1 % of their running values 23 to 56 us after pd falls (wake block bench, `make power-down` on commit 22f8174, schematic), well inside the 160 us of settle.

## Held mode

With hold high every chopper stays in phase 1 and the amplifier is a plain capacitive amplifier with no DC feedback, so its output drifts with the first stage's offset over the pseudo-resistors' time constant (12 ms, model). Held mode is a test state, for the held noise and stability measurements. When hold falls, chop_ctrl settles the capacitors again for 8 periods before chopping resumes, so the charge that drifted during the hold does not appear as a square wave at the output. A hold of 1 ms at ff_hot, with the summing nodes bled through 10 Mohm so that the hold spans ten of their time constants, ends with the phase-end outputs within 1.14 mV of each other after chop_ctrl's re-settle, without mismatch (`make r4`, extracted core). With one mismatch sample the held output drifted by 63 mV during that hold.

## Supply current

The current from vdd, vddd and the bias input together, averaged over whole chopper periods from ready, is 121.1 uA at tt (CI), excluding the bridge. The ripple-reduction loop takes 5.1 uA of it (block schematics).

## Gate stress

The process specification rates the hv gates at 3.3 V, and towchop runs up to 3.6 V. At ff_hot with 3.6 V, 138 of the 224 hv devices see more than 3.3 V across a gate, up to 3.68 V in clkgen (`make stress`, schematic, doc/stress_ff_hot.md). The kit's own I/O cells, built on the same devices, are characterised from 3.0 to 3.6 V. Every device that can see the full supply has at least the rated length.

## Layout

![Drawn core](core_layout.png)

The core is drawn by one script (layout/core.py) from the kit's device generators and is clean in the kit's DRC and LVS (CI). The project's own rule check finds no LU.b or wide-metal spacing error either (scripts/rules.py), which it runs because signoff's DRC passed one wide-metal spacing error that it found earlier. capnet is an array of 68 units (32 input, one feedback and one boost unit a side) with 44 dummies, and stage1's input pair is drawn as ABBA over BAAB.

## Not characterised

- bias, stage2, chop_mid, clkgen, chop_pf, chop_rrl, rrl_int and rrl_gm are not drawn. Their figures come from schematics with estimated wire loads.
- The boost was simulated with the bridge of four 5 kohm arms only. The standby current and the wake were simulated without mismatch.
- The ripple-reduction loop's residual ripple was simulated over the 24 offset samples at typical process only. Its recovery after a step was run without mismatch, and the integrator's leakage record (`make f5`) on the block alone at 105 C.
- With the loop running only DC inputs and one step of the input were simulated, no sine or ramp.
- The noise is an estimate from .noise with the choppers held. No transient noise run was made.
- Mismatch was simulated at typical process only, as the offset row asks, and not at the other corners or crossings.
- The ripple's growth over seconds is carried by the model and by runs with a fast bleed of the summing nodes, not by a transistor run of seconds.
- Linearity beyond the loop gain (the MIM capacitors' voltage dependence, the charge each chopper edge injects) is not modelled. The full-scale row measures the gain error at plus and minus 10 mV only.
- Supply rejection, common-mode rejection of the bridge supply, and electromagnetic and substrate coupling were not simulated.
- Gate stress was run at ff_hot on one input and without mismatch.
