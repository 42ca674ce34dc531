# towchop

towchop is a chopper-stabilised, capacitively coupled instrumentation amplifier with a gain of 32 for the resistive-bridge inputs of our sensor chips. It runs on IHP SG13G2 thick-oxide devices (sg13_hv_nmos, sg13_hv_pmos) from 3.0 to 3.6 V over -40 to 105 C. The input chopper turns the bridge's imbalance into a 50 kHz square wave ahead of the input capacitors, so the first stage's offset and 1/f noise are modulated out of the band by the inner chopper. The gain is the ratio of two capacitor groups built from one 250 fF unit (32 units in, 1 unit in feedback), so it needs no trim.

```
            vdd                                                    outp, outn to 2 pF each
   bridge 4 x 5k                                                        ^
   inp, inn --[chop_in]--Cin 32 Cu--+--xp, xn--[stage1]--[chop_mid]--[stage2, Cm]--+
                                    |                     ^                         |
              vcmi--pseudo-R, settle switch          cmfb steers part of the        |
                                    |               stage1 loads, senses outp/outn  |
                                    +--Cfb 1 Cu--[chop_fb]--------------------------+
   clk, chop_en, settle (vddd level) --> clkgen --> phases for the three choppers, st/stb
   ibias --> bias --> tail and load currents, cascode gates, vcmi = vdd/3, vcmo = vdd/2, vpr
```

Every block is a hand-written SPICE subcircuit in cells/ (capnet.spice is typed out by scripts/capnet.py). The top level, cells/towchop.spice, only connects them. Each cell's header gives its supply, its current and the levels of the nodes it shares.

The first stage is a telescopic cascode with a PMOS input pair of 150 um2 a side, drawn as a common-centroid ABBA over BAAB. Its NMOS cascode gate comes from a diode sized so that cascode and loads keep at least 0.14 V beyond saturation at every corner with the stage's outputs at the second stage's gate level (benches/blocks/stage1_levels.sp, schematic). The common-mode loop senses the outputs with a difference-difference amplifier and steers a quarter of the first stage's NMOS loads. Its mirror is trimmed against the drawn loads, so the output common mode sits within 2.3 mV of vcmo at every corner without mismatch (Results below), and vcmo has its own rhigh string. The second stage is a pair of Miller integrators with 29.4 pF each, so the differential loop crosses over near the chopper frequency. The summing nodes are biased at vcmi through PMOS pseudo-resistors whose gate comes from a replica in the bias block, which holds them at 1.2 to 1.4 Gohm over the corners, a time constant of 10.4 to 11.1 ms with the 7.6 to 9.3 pF of capnet on each summing node (block bench on the extracted capnet, doc/recorded_runs.md). The MIM capacitors of the netlists add up to about 54,300 um2, of which 39,200 are the Miller capacitors, and capnet's ring of dummy units adds 6,300.

## Ports

| port | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | analog supply |
| vddd | supply | 1.08 to 1.32 V | low side of the level shifters |
| ibias | input | about 0.88 V | 5 uA sunk into a diode-connected NMOS |
| clk | input | vddd | 50 kHz chopper clock, 50% duty, phase 1 while low |
| chop_en | input | vddd | 1 chops, 0 holds every chopper in phase 1; changes only while clk is low |
| settle | input | vddd | 1 resets the capacitor charges; changes only while clk is low |
| inp, inn | input | near vdd/2 | bridge outputs |
| outp, outn | output | vdd/2 plus or minus 0.25 V | to 2 pF sampling capacitors |

While settle is high, chop_in and chop_fb are open, both Cin bottom plates and both Cfb bottom plates are tied to vcmo, xp and xn are tied to vcmi and outp is tied to outn. Every capacitor then holds no differential charge. Every chopping bench starts with settle high for two periods and releases it inside a phase 1.

## Drawn core

One short script, layout/core.py, draws the core from the kit's own device generators (KLayout PCells) and places, matches and wires the copies: chop_in and chop_fb (four transmission gates each, the b half a mirror image of the a half), capnet (the 66 capacitor units as a common-centroid array of 11 rows by 6 columns with a ring of 38 dummies, the feedback units at the centre, with the pseudo-resistors and settle switches beside it), stage1 (the pair as ABBA over BAAB, the loads as a 4 by 4 common centroid of 5 um units) and cmfb. `make layout` writes build/gds/CELL.gds. No GDS is committed.

![Drawn core](doc/core_layout.png)

Each drawn cell has its own configuration of kind analog (signoff/CELL.toml): the kit's KLayout DRC with no error, an LVS match, and one row simulated on its extraction at tt, ss_cold and ff_hot. The figures below come from the `.ci/run` on a clean clone of commit b6b0e16 (extracted layout).

| cell | area (um2) | row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| chop_in | 612 | on-resistance of the worst path, terminals at 1.5 V, wire resistance extracted too | at most 400 ohm | 187 | 262 | 173 |
| chop_fb | 228 | on-resistance of the worst path over the output range, wire resistance extracted too | at most 3000 ohm | 1517 | 2169 | 1315 |
| capnet | 32,705 | Cin over Cfb, worse side | 31.68 to 32.32 | 31.987 | 31.989 | 31.986 |
| stage1 | 6,698 | DC gain with the outputs at stage2's level | at least 10,000 | 27,093 | 33,912 | 16,722 |
| cmfb | 1,008 | common-mode transconductance into a steered load, worse of balanced and full swing | at least 10 uS | 16.9 | 18.2 | 15.2 |

chop_in's configuration also runs slow devices at 3.0 V and 105 C, where its switches are weakest: 367 ohm. In signoff/towchop.toml these five cells are simulated from their extraction (capacitance only) in every bench. The rest (bias, stage2, chop_mid, clkgen) is still schematic, with estimated wire loads on the clock and feedback lines.

scripts/rules.py measures two of the kit's rules on every drawn cell as well: every part of an N+ area outside a well lies within 20 um of a substrate tie (LU.b), and the space beside wide Metal1 to Metal5 and TopMetal2 lines (the .e and .f rules and TM2.bR). `make rules` runs it, and `make test` with it. It found capnet's Metal5 plates 0.3 um apart, where 0.6 um is asked, while signoff's DRC had passed them. The array was widened, and the item stands in signoff/pending with a reason that starts with 'tool:'.

## Results

Every figure below comes from the `.ci/run` on a clean clone of commit b6b0e16 (build/signoff/towchop/spec/values.csv of that run), at tt, ss_cold and ff_hot unless the row is taken at fewer corners. The five drawn cells are simulated from their extraction, and bias, stage2, chop_mid and clkgen from their schematics, which is why signoff marks every row "met on the schematic": the whole circuit is not drawn yet. Held-mode noise and phase margins run without mismatch. The offset row takes eight fixed-seed mismatch samples at tt and 3.3 V, at -40, 27 and 105 C.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| gain | 31.04 to 32.96 V/V | 31.960 | 31.956 | 31.967 |
| noise at 50 kHz, choppers held (estimate from .noise) | at most 25 nV/rtHz | 17.63 | 14.92 | 20.88 |
| offset, worst of 8 samples at -40 / 27 / 105 C | at most 100 uV | 1.31 / 1.52 / 2.26 | | |
| pm_dm, differential loop held | at least 55 deg | 89.4 | 90.1 | 88.7 |
| pm_cm, common-mode loop held | at least 45 deg | 86.4 | 87.9 | 84.9 |
| supply_current | at most 140 uA | 115.9 | | |
| fullscale, +10 and -10 mV | at most 3 % | 0.107 | | |
| output_cm | at most 100 mV | 0.62 | 0.77 | 2.27 |
| startup | at most 500 us | 199.9 | 199.9 | 199.9 |
| ripple without mismatch (stretch) | at most 30 mV | 0.038 | | |
| settle_phase, phase-end outputs after release (own row) | at most 1.6 mV | 0.141 | 0.125 | 0.155 |
| input_cm, summing nodes against vcmi after release (own row) | at most 50 mV | 0.62 | 0.49 | 0.75 |
| held_output, held differential output (own row) | at most 10 mV | 0.006 | under 0.001 | under 0.001 |

The same run prints figures that no row judges:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain against the bridge's open-circuit imbalance (V/V) | 31.822 | 31.805 | 31.842 |
| settling after each chopper edge to 0.1 % of the phase-end value, without mismatch (us) | 7.69 | 7.69 | 7.69 |
| differential loop crossover, choppers held (kHz) | 47.2 | 49.8 | 44.5 |
| common-mode loop crossover (kHz) | 106 | 109 | 104 |

The gain against the bridge is 0.4 to 0.5 % below the gain at the pins, because the switched input capacitors load the bridge's 2.5 kohm outputs. The start-up time is mostly the eight periods that settle is held after the supply ramp. The planted circuit fault (stage2's output sources drawn at twice their width) fails the supply row, and the planted layout fault (capnet without one feedback via) fails capnet's LVS, in the same run. The run took 18 minutes on 8 cores and about 100 core-minutes, towchop's configuration 926 s of wall time and 97 core-minutes of it.

With mismatch every die carries its first stage's offset as a 50 kHz wave at the output. Over the 24 offset runs of the same CI run the ripple reaches 52.7 mV peak and the phase-end outputs differ by up to 104.7 mV (tt, -40 C, sample 5), while the residual offset, averaged over whole periods, stays at 2.26 uV or less. The output common mode of these runs lies 3.2 to 14.8 mV from vdd/2. As the pseudo-resistors bleed the summing nodes over about 11 ms the ripple grows further: on the worst of 24 samples at 27 C, moved to ss_cold with +10 mV at the bridge and a fast bleed, it reaches 83.8 mV and each output stays within 212 mV of vdd/2, so the output range of vdd/2 plus or minus 0.25 V holds at full scale with 38 mV to spare (`make e1`, extracted core). A sampler must average whole chopper periods, because with mismatch the output no longer settles within a half period. The ripple-reduction loop that removes this belongs to the next revision.

doc/recorded_runs.md keeps the runs outside CI with their commands: the crossings of the ranges (every row holds), the 24-sample spread at 27 C, the gain over eight samples (31.928 to 32.003), the clock edges with the drawn choppers, the stage-1 noise shares and input window, the gate stress at 3.6 V and the ripple through the bleed. Every open item stands in signoff/pending: the model and its rows, chop_ctrl with its logic and flow rows, the model and logic faults, the hold-and-exit run, the ripple's long record and its growth, the datasheet, and one 'tool:' row for the wide-metal rule.

![Differential output at tt](doc/output_tt.png)

The plot comes from `make demo`, which runs the extracted core at tt.

## Use

The main job draws and extracts the core, then runs the whole circuit at tt with a +5 mV and a -5 mV bridge imbalance, a balanced bridge and a held noise run, prints gain, offset and noise, and writes doc/output_tt.png:

    make demo

The tests (the layout and its own rule check, the project's pytest suite, then `signoff run` on every configuration in signoff/, with the wall and CPU time of each):

    make test

Both install the Python packages they use into a virtual environment under build/venv the first time (`make setup`). CI runs `.ci/run`, which installs what the project uses from Debian's packages and then runs `make test`.

Longer runs are make targets outside CI, and doc/recorded_runs.md keeps their figures: `make crossings` and `make spreads` (crossings of the ranges and mismatch spreads), `make e1` and `make r2` (the ripple through a fast bleed of the summing nodes), `make clkgen`, `make r3`, `make r5` and `make stress`.

## Tools

The project needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, KLayout (for the kit's device generators), Python 3 with numpy, matplotlib, pytest, gdstk and the klayout module (installed by `make setup`), and `signoff`, the sign-off command that judges the benches, DRC, LVS and extraction against signoff/towchop.limits.toml and the configurations in signoff/. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one subcircuit a file |
| layout/ | core.py, the drawing of the core |
| benches/ | ngspice decks that signoff runs, the drawn cells' own benches in benches/cells/, block benches in benches/blocks/ |
| towchop/ | kit headers, sizing tables, measurement code, bench post-processing, demo |
| tables/ | gm/ID and switch tables, written by `make tables` |
| scripts/ | netlist generator, rule check, layout plot, recorded-run scripts |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| runs/ | configurations for the crossings and spreads outside CI |
| doc/ | design review, failure notes, recorded runs, plots |
| tests/ | pytest suite; tests/cases/ holds inputs the project writes itself, tests/faults/ the planted faults |
