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

The first stage is a telescopic cascode with a PMOS input pair of 150 um2 a side, drawn as a common-centroid ABBA over BAAB. Its NMOS cascode gate comes from a diode sized so that cascode and loads keep at least 0.14 V beyond saturation at every corner with the stage's outputs at the second stage's gate level. The common-mode loop senses the outputs with a difference-difference amplifier and steers a quarter of the first stage's NMOS loads. Its mirror is trimmed against the drawn loads, so the output common mode sits within a few mV of vcmo, which has its own rhigh string. The second stage is a pair of Miller integrators with 29.4 pF each, so the differential loop crosses over near the chopper frequency. The summing nodes are biased at vcmi through PMOS pseudo-resistors whose gate comes from a replica in the bias block, which holds them at 1.2 to 1.4 Gohm over the corners, a time constant near 11 ms with the 8.4 pF on each summing node. The MIM capacitors take about 54,300 um2, of which 39,200 are the Miller capacitors, and capnet's ring of dummy units adds 6,300.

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

CORE_TABLE

scripts/rules.py measures two of the kit's rules on every drawn cell as well: every part of an N+ area outside a well lies within 20 um of a substrate tie (LU.b), and the space beside wide Metal1 to Metal5 and TopMetal2 lines (the .e and .f rules and TM2.bR). `make rules` runs it, and `make test` with it. It found capnet's Metal5 plates 0.3 um apart, where 0.6 um is asked, while signoff's DRC had passed them. The array was widened, and the item stands in signoff/pending with a reason that starts with 'tool:'.

## Results

RESULTS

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
