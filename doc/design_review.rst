Design review of the towchop plan
=================================

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it by hand and reported the faults below,
each with its failing case. A second reading of the plan added D1. The plan was
changed as the fix column says. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - Charge left on xp and xn at settle release, or by a start from the
       operating point, shows at the output as a 50 kHz square wave for
       seconds (tt, +5 mV: output alternating 0 and 320 mV each half period).
     - high
     - settle opens chop_in and chop_fb, ties both Cin bottom plates and both
       Cfb bottom plates to vcmo, xp and xn to vcmi and outp to outn. It falls
       at the start of a phase 1. Every chopping bench starts with settle high
       for two periods.
     - startup bench, ``phase_diff_mv``: outputs at the end of phase 1 and of
       phase 2 over ten periods after release. offset bench,
       ``excursion_mv``: largest output excursion from vdd/2 after release.
   * - R2
     - The first stage's offset ripple grows to gm1 Vos1 T/(4 Cm) over seconds
       as the pseudo-resistors bleed the charge that a fast loop holds on xp
       and xn.
     - high
     - differential crossover near fchop (Cm of 29.4 pF a side), first stage
       sized for a small offset sigma, output range stated as vdd/2 plus or
       minus 0.25 V. The model is to carry the slow approach.
     - offset bench, ``xdiff_uv``: mean of xp - xn over the averaged periods.
       4 ms run of the worst offset sample with 10 Mohm rhigh in place of the
       pseudo-resistors (``make r2``, recorded in doc/recorded_runs.md): on
       the worst sample the ripple grows from 36.9 mV to 68.5 mV as xp - xn
       bleeds from +518 uV to zero, so the fix holds only in part; each
       output stays within 73 mV of vdd/2. The model's long record
       (``make model-records``) carries the approach over 8 samples at -40,
       27 and 105 C: the steady ripple is gm1 Vos1 T/(4 Cm), 1.7 times the
       ripple after settle, up to 46.7 mV, and each output stays within
       183 mV of vdd/2 at full scale. The datasheet states it. The growth
       itself stays; the ripple-reduction loop is the next revision's.
   * - R3
     - Stage-1 flicker noise at 50 kHz was budgeted at 5 nV/rtHz, but a small
       pair gives 3 to 4 times that (ff_hot, 28 nV/rtHz in all).
     - high
     - input pair of 150 um2 a side (four devices of W 75 um, L 1 um), NMOS
       loads of 320 um2 a side.
     - noise bench at every corner; stage1 block .noise with each device's
       share at ff_hot (``make r3``, recorded in doc/recorded_runs.md).
   * - R4
     - Leaving held mode releases charge that drifted while the loop had no DC
       feedback (ff_hot, 20 ms hold, 0.8 V square wave after chopping resumes).
     - medium
     - every exit from hold is followed by a settle (chop_ctrl). Held mode is
       a test state.
     - logic bench: hold entry and exit with the 8-period re-settle.
       ``make r4`` at ff_hot with the 10 Mohm bleed: 1 ms (ten bleed time
       constants) held through chop_ctrl's netlist, then its re-settle; the
       phase-end outputs agree within 1.14 mV without mismatch (recorded in
       doc/recorded_runs.md).
   * - R5
     - The vcmi window of the plan let the stage-1 tail fall into triode at
       ss_cold (vcmi 1.85 V, 3.0 V).
     - medium
     - vcmi is vdd/3 from the bias divider, 1.0 to 1.2 V over the corners.
     - stage1 sweep of the input level at ss_cold (``make r5``, recorded in
       doc/recorded_runs.md).
   * - R6
     - Gates at 3.6 V on devices that the process specification rates at
       3.3 V (ff_hot, every gate in clkgen and every switch driver).
     - margin
     - none in this revision, because the specification sets 3.0 to 3.6 V.
       Every device that can see the full supply across its gate has at least
       the rated length (0.6 um NMOS, 0.5 um PMOS). The stress run first found
       clkgen nodes outside the rails (4.8 V across a gate), and clkgen was
       changed so that no node leaves them.
     - stress run at ff_hot (``make stress``, recorded in
       doc/stress_ff_hot.md).
   * - R7
     - The held benches have no DC feedback, so a mismatch sample rails their
       operating point.
     - medium
     - held rows run without mismatch, where the operating point is
       symmetric.
     - noise and stability benches print ``vod_mv``, the operating point's
       differential output.
   * - D1
     - During settle the Cin bottom plates were tied only to each other, so
       their common-mode charge was never reset. At release the plates jump to
       the bridge's vdd/2 and move xp and xn by about 0.36 V (3.0 V), past the
       tail's triode limit, and after a long settle with leaky plates the
       pair can be cut off for seconds.
     - high
     - settle ties both plates to vcmo (vdd/2), which is the bridge's level,
       so release leaves xp and xn at vcmi.
     - startup bench starts with every node at vss (supply ramp from zero)
       and prints ``xcm_dev_mv``, the input common mode against vcmi after
       release, held to 50 mV by a row of the project's own configuration.

Review of the first whole circuit
---------------------------------

The first whole circuit met every transistor row on the schematic at tt,
ss_cold and ff_hot. A review of its netlists, operating points and waveforms
found the faults below. Each is taken as a row with the test or run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - E1
     - Every mismatched die carries the first stage's offset as a 50 kHz
       wave at the output. At tt the phase-end outputs of the 24 offset runs
       differed by 9 to 73 mV, and the rows that would show it ran without
       mismatch.
     - high
     - No change of architecture in this revision, because the
       ripple-reduction loop belongs to the next one. The ripple and the
       phase-end difference of every sample are reported, and the output
       range is stated from a full-scale run of the worst sample after the
       summing nodes have bled.
     - offset bench prints ``ripple_mv``, ``phase_diff_mv`` and
       ``vocm_err_mv`` of every sample; 24-sample run at 27 C (``make
       spreads``) and full-scale run of the worst sample through the bleed
       at ss_cold (``make e1``), both in doc/recorded_runs.md.
   * - E2
     - The stage-1 NMOS cascode was in triode at ff_hot (0.15 V across it
       against 0.25 V of saturation voltage), which cut the stage's gain from
       about 14,600 to 3,000.
     - high
     - The cascode gate diode is wider (w=1u l=5u, so vbnc is 1.34 to 1.38
       V) and stage2's NMOS is narrower (w=4u, so the stage-1 outputs sit
       60 mV higher). Cascode and loads keep at least 0.14 V beyond
       saturation at every corner with the outputs at stage2's level.
     - stage1's own row, its DC gain with the outputs at stage2's level, in
       signoff/stage1.toml at every corner; ``benches/blocks/stage1_levels.sp``
       prints the margins.
   * - E3
     - 3.6 V across hv gates in clkgen's vdd domain (ff_hot: 138 of 224
       devices above 3.3 V, worst 3.68 V).
     - margin
     - None. The kit's own I/O cell library, built on the same hv devices,
       is characterised from 3.0 to 3.6 V. The stress is stated against the
       process specification's 3.3 V maximum at 27 C.
     - stress run (``make stress``, doc/stress_ff_hot.md).
   * - E4
     - The gain was referred to the loaded pins, not to the bridge (tt,
       +5 mV: the switched input capacitors pull the pins to 4.979 mV).
     - low
     - The row stays at the pins. The gain bench also prints the gain
       against the open-circuit imbalance of an unloaded copy of the bridge.
     - gain bench, ``gain_bridge``.
   * - E5
     - Every chopper edge kicks the output, and no sampling window was
       stated.
     - medium
     - No change. The gain bench measures the time after each edge that the
       output needs to come within 0.1 % of its phase-end value.
     - gain bench, ``t_edge_us``.
   * - E6
     - vcmo sat 13 to 24 mV above vdd/2 and the output common mode 25 to
       48 mV off it.
     - medium
     - vcmo has its own rhigh string that nothing else loads. The CMFB
       mirror is trimmed against the drawn stage-1 loads, so the loop's input
       error is a few mV.
     - gain bench, ``vocm_err_mv`` (row output_cm) at every corner; offset
       bench, ``vocm_err_mv`` of every sample; cmfb's own row.
   * - E7
     - The stage-1 noise record predated the eight-finger pair and held the
       outputs at 0.85 V instead of stage2's level.
     - low
     - Rerun with the outputs at the level of a copy of stage2's NMOS.
     - ``make r3``, doc/recorded_runs.md.
   * - E8
     - clkgen's gap and skew were claimed, not recorded.
     - low
     - The clkgen bench prints the non-overlap of each chopper and the skew
       between the three.
     - ``make clkgen`` at tt, ss_cold and ff_hot, doc/recorded_runs.md.
   * - E9
     - The plan's MIM area and pseudo-resistor time constant had drifted
       from the design.
     - low
     - The README gives the measured figures.
     - none

Review of the next revision's plan
----------------------------------

The plan for the ripple-reduction loop, the input-impedance boost and the
power-down was read against the landed circuit by hand calculation. F2, F3
and F5 concern the ripple-reduction loop, F1 and F4 the power-down. All five
are built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - F1
     - Waking from power-down could leave the summing nodes' common mode far
       off vcmi (100 ms of power-down with vcmi at vss and the plates at
       1.65 V: if settle only tied the plates together, xp and xn would land
       near 0.2 V at release and take 15 to 40 ms to return, with ready high).
     - high
     - settle ties both Cin bottom plates to vcmo and xp, xn to vcmi, so a
       wake sets the common-mode charge again too. In power-down both strings
       are cut and chop_ctrl holds settle high, so plates and summing nodes
       sit at vss. chop_ctrl lowers pd one period before chop_en rises, and
       its 8 settling periods cover the bias start (vcmi and vcmo within 1 %
       after 23 to 56 us, wake block bench).
     - startup bench, which ramps the supplies in power-down and wakes on
       en: row ``input_cm``, the summing nodes' common mode over the period
       from one period after settle's release, within 50 mV of vcmi at
       every corner.
   * - F2
     - The loop is slower than planned, because the ripple is a settled
       square wave and not a triangle (-40 C, 3-sigma die, 58 mV at release,
       Gm3 2 uS: 2 to 4 % of the ripple left at ready 8 periods later).
     - medium
     - The model's loop share uses the settled square's sense charge,
       2 Cs (Vos1/beta) tanh(T/(4 tau_m)). rrl_gm is sized for 2.6 uS and
       held flat over the corners. chop_ctrl raises ready 10 periods after
       settle's release, where the model puts a 4-sigma die under 1 mV at
       every corner. Every ripple and offset window starts at ready.
     - model rows ``rrl_share`` (k between 0.1 and 0.5) and
       ``rrl_ready_ripple`` (4-sigma die at ready, at most 1 mV) at every
       corner; offset rows ``ripple_mismatch`` and ``phase_end_mismatch`` on
       the 24 offset runs, from ready.
   * - F3
     - The integrator takes any output step for ripple (+5 mV released from
       settle moves vi by 0.08 V, about 15 mV of ripple that decays over
       several periods; full scale takes vi to 0.52 V).
     - medium
     - clkgen holds the integrator in reset while settle is high, while
       chop_en or rrl_en is low and until the first rising clock edge after
       settle falls. rrl_gm stays monotonic over vi of plus or minus 0.55 V.
       The recovery time after a full-scale step is recorded and stated in
       the datasheet.
     - gain bench, row ``ripple_signal`` (ripple at the end of the +5 mV
       run) at every corner; ``make recovery``; clkgen block bench (reset
       timing).
   * - F4
     - Standby current cannot meet 1 uA while the ibias source keeps running
       into a pin tied to vss (pd high, 5 uA source still on: 5 uA plus
       0.36 uA through its 10 Mohm, at every corner).
     - medium
     - pd powers the chip's bias generator down too, so every bench that
       drives pd switches its ibias source, 10 Mohm included, with it. The
       pin is tied to vss only to define the mirror gate. The standby figure
       counts vdd, vddd and the bias source.
     - standby bench, row ``standby_current`` at every corner, and its
       planted fault (the vcmo string left uncut).
   * - F5
     - The integrator's common-mode loop cannot hold its input nodes against
       leakage (105 C, 1 pA on about 5 pF: 0.2 V a second).
     - low
     - A pseudo-resistor pair from each integrator input to vcmi, gated by
       the pseudo-resistors' own vpr.
     - ``make f5``: rrl_int's inputs with 1 pA injected at 105 C over 70 ms,
       doc/recorded_runs.md.
