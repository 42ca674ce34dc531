# Design failures

Each entry is a failure met while building towchop, with its cause and the fix.

## Bias reference nodes not on the ports

The first bias netlist named its PMOS reference and cascode nodes `pref` and `ncas` inside the subcircuit while the ports were `vbp` and `vbnc`. The tail and loads saw floating gates, and the operating point put vbp at 3.19 V and stage1's outputs at the rail. The nodes were renamed to the ports.

## Cascode gate fed from two sinks

vbnc was made by an NMOS diode fed from an NMOS mirror, so both devices sank current and vbnc sat at 0 V. The diode is now fed from a PMOS copy of the 5 uA reference.

## Pseudo-resistor too high to hold the summing nodes

Gate-to-source tied PMOS pseudo-resistors are about 1e13 ohm at tt and 3e15 ohm at ss_cold, and their current saturates near 1 fA. The junction leakage of the settle switches is larger, so in the held operating point xp and xn drifted to 1.6 V. Tying the gates to a divider tap instead gave 4e6 ohm at ff_hot and 1e11 ohm at ss_cold. The fix is a replica: vpr sits one replica Vsg below vcmi, and each pseudo-resistor runs at a fixed fraction of the replica's current density. That measured 1.3e9 ohm at tt with xp within 1 mV of vcmi, and under 15 mV at ff_hot (own runs of bias and capnet, 10 pA injected into xp).

## Replica current moved vcmo

The first replica took its 0.5 uA from vcmi and returned it into the divider at vbpc, which lifted vcmo by 40 mV. The replica is now sunk by an NMOS copy of the reference and a matched PMOS source puts the same current back into vcmi, so the divider carries only their mismatch.

## Transient stopped at -10 mV

The full-scale bench at -10 mV stopped at 110 us with "timestep too small" at ibias, at a clock edge. The +10 mV run and the gain bench were fine. A tighter local truncation error (`trtol=1`) passes, with about the same run time. Every transient bench uses it (below).

## Held operating point did not converge

With the choppers held, Newton, gmin stepping and source stepping all failed and ngspice fell back to a transient operating point, which carries the supply ramp coupled through Cin (xp near 1.6 V instead of 1.1 V). The pseudo-resistors looked guilty, because an ideal 1e9 ohm resistor in their place converged. The real cause is numeric. Each summing node carries 33 cap_cmim units, and the kit's model puts a 55 mohm series resistor in each, so about 600 S sits on the node's diagonal next to a DC conductance of 7e-10 S. ngspice solves for node voltages, so xp and xn are then good to about 1e-4 of their value (0.2 mV at 1.1 V), and the held open-loop gain of 1.6e6 turns any rounding difference between the halves into volts at the outputs. The ideal resistor had converged by rounding luck, and it stopped doing so once DC-inert wire loads changed the pivot order.

The held benches (towchop/held.py) now run a settle transient, move the bench's ground onto a source at -vcmi so that xp and xn sit near 0 V, and start the held run from the transient's node voltages, shifted by the same amount. Every element sees the same voltages, and the extra source is an AC short. The op then converges on the first Newton loop at tt, ss_cold and ff_hot, with xp within 4 uV of vcmi at tt. A run whose log shows the transient fallback still fails.

## clkgen nodes outside the rails

The stress run at ff_hot found the inputs of two clkgen delay inverters at -1.22 V and +4.73 V, and the chop_mid PMOS gates (md1b, md2b) at -1.31 V and +4.66 V, which put up to 4.82 V across hv gates rated at 3.3 V. The delay inverters were 18 um long, so their own channel charge, formed or released on an edge of 1.5 ns, moved nodes that only they held. The md drivers were long devices facing 5 fF of load. The delay line is now a current-starved inverter whose fixed-gate limiters carry the current and whose short switches charge a 135 fF cap_cmim. The level shifters have their limiter on the vdd side and 20 fF on each output, the nand and nor stacks have keepers, and the fb and md drivers copy the in drivers with cap_cmim pads that match the loads. No node now leaves the rails by more than 150 mV in the clkgen bench at any corner, and the worst gate in the stress run sees 3.68 V.

## R2 test copy ran another mismatch sample

The first R2 copy added its two 10 Mohm rhigh resistors inside capnet. The kit's rhigh draws mismatch too, and the draws follow the order in which the netlist is expanded, so every device after capnet (stage1, cmfb, stage2 and the choppers) took other values: the copy ran a different sample (residual offset 3.0 uV instead of 0.63 uV, xp - xn at -148 uV instead of +518 uV at tt, -40 C, seed 5). The resistors are now the last instances of the towchop subcircuit, which the deck expands last. A copy with the same two resistors on vcmi alone then gives the figures of signoff's own run (36.88 against 36.88 mV ripple, 518.3 against 518.3 uV), and the earlier record of the ripple settling at 17.7 mV was withdrawn.

## Ripple grows as the summing nodes bleed

The plan put the differential crossover near the chopper frequency so that the first stage's offset ripple would appear at once and not grow as the pseudo-resistors bleed the summing nodes. At tt the crossover is 47 kHz, so within each half period the loop still takes back part of the offset, and the worst offset sample (tt, -40 C, seed 5) holds +518 uV on xp - xn. With a 10 Mohm bleed in place of the pseudo-resistors its ripple grows from 36.9 mV to 68.5 mV peak differential in about 1 ms (doc/recorded_runs.md). Each output stays within 73 mV of vdd/2, inside the stated range. Not fixed yet: a slower loop (more Cm) or a first stage with a smaller gm1 Vos1 product each trade against noise, area and start-up, and the choice waits for the model's long record over the eight samples at 105 C. The item stands in signoff/pending.

## Stage-1 NMOS cascode in triode at ff_hot

The stage-1 outputs sit one stage-2 NMOS Vgs above ground, 0.80 V at ff_hot. The cascode gate came from a long, narrow diode (w=1u l=8u) at 1.57 V, which put the load drains at 0.64 V and left 0.15 V across the cascode against its 0.25 V saturation voltage. The stage's gain fell to 3,400 at ff_hot (schematic, `benches/blocks/stage1_levels.sp`). The diode is now w=1u l=5u (vbnc 1.34 to 1.38 V), and stage2's NMOS is w=4u instead of 6u, which lifts the stage-1 outputs by about 60 mV. Cascode and loads then keep at least 0.14 V beyond saturation at every corner, and the gain is 11,700 or more (same bench). The stage's own row in signoff/stage1.toml holds it.

## Output common mode off vdd/2

vcmo shared its divider with vcmi, and the replica that sets the pseudo-resistors' gate returned its current into vcmi, so vcmo sat 13 mV above vdd/2 at tt. The common-mode loop added 17 mV more, because stage1's fixed and steered loads did not add up to half the tail at the loop's balance point. vcmo now has its own rhigh string, which only the CMFB gates load (within 5 mV of vdd/2 at every corner), and the CMFB mirror is trimmed so that stage1 balances with no input error.

## Weak-inversion CMFB pair lost its gain at full scale

To raise the common-mode loop's gain, the CMFB pairs were widened to 40u/1u (gm/ID 19). Balanced, that helped, but a difference-difference pair in weak inversion has a linear range of only about 100 mV, and each output swings 160 mV at full scale. The common-mode error at +10 mV rose to 41.6 mV at tt (schematic). The pairs went back to 4u/2u (gm/ID 7), and the error was taken out by trimming the mirror instead.

## vcmi on the wrong tap

When vcmo got its own string, the remaining six-segment divider was written with vcmi three segments from each end, which is vdd/2, not vdd/3. The stage-1 noise run at ff_hot showed vcmi at 1.81 V in its operating point. vcmi is now two segments above ground. The common-mode trim below was redone after the fix.

## Finger structure moved the stage-1 balance

The first extracted whole-circuit run at tt gave an output common mode 54 mV off vdd/2, against 2.6 mV on the schematic. The schematic drew each stage-1 load as one wide device, while the layout builds it from 5 um fingers (the fixed loads as six, the steered loads as two). The kit's model gives a multi-finger device a different current at the same bias, so the loads no longer added up to half the tail. A schematic with the same fingers (ng) reproduced the extracted figure within 0.1 mV. The schematics of stage1 and cmfb now carry the drawn finger counts, and XMM and XMD were trimmed from 8.5u to 7.4u, which brings the error to within 2.5 mV at every corner and both signs of full scale (schematic).

## capnet's Metal5 plates too close

The capacitor array's rows sat at a 14.4 um pitch, which leaves 0.3 um between the 14.1 um wide Metal5 bottom plates over a 14.1 um run. The wide-metal rule asks for 0.6 um there. signoff's DRC passed the array, and the project's own check (scripts/rules.py) found 96 places. The row pitch is now 14.8 um. At the new pitch one switch row's Via3 stack landed 50 nm from a bus's stack, and the merged cut failed V3.a, so that row was moved up by 1.5 um.

## cmfb's own row written before its need

cmfb's row, the common-mode transconductance into a copy of one steered load, was first written with a minimum of 20 uS before the need had been worked out, and the drawn cell gives 15.2 to 18.2 uS. What the loop needs is an input error well inside 20 mV for the 0.13 uA of stage-1 imbalance left after the trim (ss_cold), which 10 uS gives. The row now asks for 10 uS. Widening the pairs does not raise the figure at full scale (see the weak-inversion note above).

## chop_in above 400 ohm when slow and hot at low supply

The crossings of the drawn cells' own rows added slow devices at 3.0 V and 105 C, the corner where a transmission gate at mid-supply is weakest, and chop_in's worst path measured 443 ohm there against its 400 ohm (extracted). The three signed corners had not shown it, because ss_cold gains more from the cold than it loses from the slow devices. Each switch is now w=22u (NMOS) and w=36u (PMOS) instead of 18u and 30u, which gives 367 ohm at that crossing, and chop_in's configuration carries the crossing as a fourth corner so that the row holds it. The wider gates load the in lines with 66 fF instead of 55 fF, so clkgen's fb and md pads were trimmed again.

## The model's block decks on the extraction

The model's stage1 deck first read gm and the gate capacitance of the input pair from the devices by name (`@n.xs1.xma1...`), which the extraction renumbers, so the first run under signoff stopped. It now reads both at the terminals of a second stage1 copy whose outputs are held at the stage2 level (the differential output current for gm, the input current at 10 kHz for the capacitance). The capnet deck then read the pseudo-resistance as 10 pA over the DC step it gives. At ss_cold the operating point put both summing nodes 300 to 390 mV above vcmi, the undriven one too, so the figure came out negative, while with no test current they sat within 1.1 mV of vcmi. The resistance is now the real part of the node's admittance at 1 Hz. In the record over 24 mismatch runs one operating point at 27 C still landed 450 mV off vcmi and gave 6 Mohm. The deck now starts xp2 and xn2 from nodesets at vdd/3, and the model stops when the summing node sits more than 20 mV off vcmi.

## KLU stalled the start-up bench

Every transient deck took `.options klu`, which cut an offset run from 3.9 to 2.6 minutes. The start-up bench, the only one with chop_ctrl's standard cells, then ran for more than 30 minutes at tt without finishing (the same deck without KLU did its first 60 us in 54 s). The start-up deck keeps ngspice's default solver. The other transient decks keep KLU, with the rows' figures within 1 % (the deck of one offset sample, tt at -40 C, run with and without it; vos 0.971 uV both ways, ripple 0.724 and 0.717 mV).

## rrl_gm's degeneration in rhigh spread Gm3 over the corners

With rhigh between the pair's sources, Gm3 ran from 2.0 uS at ss_cold to 2.9 uS at ff_hot, because rhigh falls by about 2300 ppm/K. The loop's share per half period follows Gm3, so the slow corner would have set the ready time. The degeneration is now rppd (+170 ppm/K) for about 55 % and the pair's own 2/gm, which rises with temperature, for the rest: 2.55 to 2.61 uS over the three corners (block schematic).

## rrl_gm's noise above its target

The transconductor was aimed at 0.3 pA/rtHz of differential output noise at 50 kHz, about 1 nV/rtHz at the input. A degenerated pair alone makes about 4kT 2 Gm3, which is 0.33 pA/rtHz at ff_hot before its sinks add theirs, so the cell lands at 0.47 pA/rtHz (block schematic, ff_hot). That adds about 1.6 nV/rtHz in quadrature at the input, and the noise row moves by about 0.1 nV/rtHz. It is left as it is.

## Leaky reset switches in rrl_int

The first reset switches were transmission gates. The PMOS halves, with their wells at vdd, leaked about 2.2 pA into each integrator input at 105 C and moved the inputs by 4.5 mV, while at vcmi they were barely on. The reset is NMOS only now (0.65 mV at 105 C).

## rrl_int's stability bench without DC feedback

The running integrator has no DC path from its outputs to its inputs inside the block bench, because the amplifier's own loop closes it through rrl_gm. Newton failed at tt and ss_cold and ngspice fell back to a transient operating point, which the post-processing refuses. A 1 Tohm resistor across each Cint in the bench gives the operating point a DC path and is over 100 times Cint's impedance at 10 Hz.

## The integrator's pieces were not found

benches/rrl_int.sp instantiates rrl_ota and rrl_net, the pieces of rrl_int, so that Tian probes can sit between the OTA and Cint. signoff includes a cell's file only for a listed cell that a deck instantiates, so the first run stopped at "unknown subckt: rrl_ota". The deck includes cells/rrl_int.spice itself.

## Timestep too small again without trtol=1

To save time the transient decks were tried with ngspice's default truncation tolerance instead of `trtol=1`, with tmax raised from 20 to 100 ns. An offset run dropped from 4.2 to 2.7 minutes with the rows' figures within 0.2 %, but the start-up deck stopped at 3.3 us of its supply ramp with "timestep too small" at ibias, at all three corners. Ramping the bias current with the supply got the other decks through one CI run, but the 24 offset runs with rrl_en low (`make rrl-off`) then lost three runs to "timestep too small", at clk at 10 us and at ibias at 360 us, and `trtol=3` still lost one of them. Every transient deck is back on `trtol=1` with a constant bias current. The chopping decks keep KLU and a 100 ns tmax, with which the 24 offset runs all ran (tt, loop on). The start-up deck keeps its 20 ns tmax, because with 100 ns it stopped at ss_cold at 80 us (clk), where chopping starts.

## A planted fault that left no figure

The first fault planted for the loop crossed the drains of rrl_int's common-mode sense pairs, which makes its common-mode loop positive. The integrator's stability bench then found no operating point, ngspice fell back to a transient one, and the post-processing refused the run. signoff counts a fault as caught only when a row goes from pass to fail, not when it gives no value, so the fault was not caught. The planted fault is now the common-mode mirror of rrl_int drawn ten times too wide, which leaves the operating point intact and takes the common-mode phase margin to 49 to 52 deg at the three corners (row rrl_int_pm_cm, at least 60).

## Looser time steps lost runs at random

To cut CI's time, every chopping deck was run with ngspice's default truncation tolerance and a 1 us tmax. The offset deck at tt without mismatch (the ripple bench's run, four runs sharing the machine) then took 124 s against 227 s, and a whole run of the configuration kept the rows' figures within their rounding (worst offset sample: ripple 0.722 against 0.712 mV, phase-end difference 1.636 against 1.644 mV in CI). A whole `signoff run signoff/towchop.toml` then lost 2 of its 38 transient runs to "timestep too small" (offset at -40 C sample 6 at 20.0 us, start-up at ff_hot at 310 us). Without KLU it lost 3 others (gain at ss_cold at 27.5 us and at ff_hot at 130 us, offset at 27 C sample 1 at 310 us), and with the trapezoidal method instead of gear 7 (five offset samples and two gain corners, most between 32 and 34 us). Each failure came either at a chopper edge or during the first 40 us, while rrl_int's fold nodes come down from about 2 V at 0.1 V/us (its sinks' gates are charged by one 0.25 uA unit) and the steps had grown to 1 us. Newton failed at one step and then at every shorter one down to 1.25e-18 s, so cutting the step never rescued a run, and the same deck with any small change (tmax, trtol, solver) ran through. These settings therefore fail a few runs in a hundred at random. All of these runs were `signoff run` and `signoff sim` on the working tree after commit 8b1e96d, extracted core, the rest schematic. The chopping decks keep gear, `trtol=1`, KLU and a 100 ns tmax, with which no CI run has failed. The start-up deck took the same settings once chop_ctrl ran in Icarus instead of as standard cells, where KLU had stalled it and a 100 ns tmax had stopped it (above).

With the boost and the power-down in, the offset deck was tried once more with `trtol=2` and everything else kept (the 24 offset runs of the offset row, `signoff sim` on the working tree after commit 9a1d61f merged with the boost, extracted core, the rest schematic). It took 102 against 119 core-minutes, with every figure within 0.015 uV of offset and 1.5 uV of ripple of the runs with `trtol=1`, but it lost sample 5 at 105 C to "timestep too small" at node ibias at 190 us, on a chopper edge. `trtol=1` stays.

## Power-down switch in the vcmo string

The vcmo string is cut at its top by a PMOS driven from pdh. A 10 um switch left vcmo 0.7 to 1.6 mV below vdd/2 when running, because its on-resistance sits in series with the upper half of the string only. It is now 20 um in two fingers (about 0.3 kohm), which leaves vcmo 0.36 to 0.74 mV low (benches/blocks/pd_running.sp, `make power-down`, schematic).

## Planted faults that stopped applying

Two patches in tests/faults/ stopped applying once the cells around them changed: rrl_int's mirror-width fault, because the power-down pulls were first placed inside its context lines, and capnet's feedback-via fault, because capnet's drawing was rewritten for 68 units. The pulls were moved ahead of rrl_int's common-mode loop, and the capnet patch was cut again for the same fault (the Via3 of the fbp strap left out), which LVS still catches.

## Standby bench stopped on the supply ramp

In the first whole CI run with the boost and the power-down (clean clone of commit c639f7a), the standby bench stopped at ss_cold 1.7 us into the supply ramp with "timestep too small" at node ibias, which in power-down is held only by its pull and the reference diode. The bench's own runs on the power-down branch had passed, and the deck failed the same way with the bias source taken out, so the source was not the cause. The deck had ngspice's default truncation tolerance. With `trtol=1`, as every chopping deck has, it runs at all three corners (0.52, 0.39 and 8.9 nA), and with the vcmo string left uncut it reads 2.2 to 5.8 uA. With KLU as well it ran too but read 3.2 nA at ss_cold, a leakage figure at the level of the solver's current tolerance, so the deck keeps ngspice's default solver.

## The boost's planted fault was first caught only by the gain bench

The boost's first planted fault wired chop_pf in chop_fb's output order at the top level, and the loss row caught it (0.84 % at tt, from the first clean-clone CI run with the boost, commit c639f7a). signoff reruns a fault's row alone, and it ran the gain bench's three corners one after another at the end of CI, about 12 minutes each, which would have added more than half an hour to CI. The model now takes Cpf through chop_pf in phase 1, so Cpf carries its sign into the model's loop gain, whose row also asks at least 0.8 (what a 0.1 % loss to a 2.5 kohm bridge asks of the loop). The fault moved into chop_pf itself (its c and d ports swapped) and fails that row at every corner (-0.968) in about a minute a corner.
