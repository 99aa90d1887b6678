Design review
=============

The first plan of bombo-rail was reviewed before any circuit was drawn. Each
finding below is a case that breaks the plan, worked by hand at its worst
corner, with the fix that the circuit now carries and the bench and row that
cover it. Rows named ``accuracy.cs_headroom`` and the like are the project's
own rows in ``signoff/bombo_rail.toml``, held beside the specification's.

Findings on the first plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A pfet_01v8 input pair at ss, -40 C and 1.7 V needs VSG near 1.14 V, so
       its common source sits above VIN and the tail collapses.
     - Serious
     - The pair is pfet_01v8_lvt with its n-well on the common source.
     - Row ``cs_headroom`` (VIN minus the common source, at least 0.15 V, at
       0 and 10 mA, every corner and input). The planted fault
       ``pair_standard_vt`` puts the pair back on pfet_01v8. It failed that
       row until the accuracy deck grew too slow under it, and now must
       fail the amplifier's own gain row ``ea_gain_db`` (54 dB at the floor
       bias) in the amplifier's configuration.
   * - R2
     - A pass device of W/L 1,400 carries only about 4 mA at ss, -40 C and
       VSD = 0.28 V.
     - Serious
     - 500 fingers of 3.6/0.35 um (W/L near 5,100).
     - Rows ``output_low`` and ``load_regulation`` at ss_cold and 1.7 V, row
       ``gate_margin`` (pass gate above the amplifier's floor at 10 mA, 1.7 V).
   * - R3
     - A sense device of 0.25 um is below the narrowest model bin, and a wider
       one of another finger width moves its ratio with corner.
     - Serious
     - The sense device is one more pass finger, its drain held at VOUT by a
       common-gate pair.
     - Row ``sense_ratio`` (I_SENSE times N over I_PASS at 10 mA within
       1 +/- 0.25); the accuracy deck also prints it at 0.1 and 1 mA.
   * - R4
     - Offset and headroom were budgeted at the floor bias only, while the bias
       rises about 20 times at full load.
     - Serious
     - Sinks and loads are sized for saturation at full load, with about
       600 um2 each for their offset terms.
     - Row ``offset_sigma`` at 10 mA and row ``offset_noload_sigma`` at no
       load, rows ``output_high`` and ``output_low``, row ``gate_margin``.
   * - R5
     - With EN low and the bias path opened, the bench's 1 uA can only return
       through its 100 MOhm, and IBIAS rises towards VIN + 100 V.
     - Serious
     - EN low shunts IBIAS to GND, opens the bias switch and pulls every bias
       line and the pass gate to its off rail.
     - Row ``off_margin`` (the highest of V(IBIAS) and V(VG) while EN is low
       stays below VIN + 0.3 V), function deck at every corner.
   * - R6
     - Supply rejection at ff_hot, 1.7 V and 10 mA falls to 32 to 34 dB once
       the pass device is in deep triode.
     - Serious
     - The larger pass device keeps gds/gm low at VSD = 0.3 V.
     - Row ``psrr_10k`` at every corner, at 1.7 and 1.95 V.
   * - R7
     - The load-step budget slewed Cc alone, not Cc + Cgs, and named the wrong
       corner.
     - Serious
     - The slew budget uses Cc + Cgs, and ff_hot is the tightest corner.
     - Rows ``undershoot`` and ``settling_load`` at every corner, both inputs.
   * - R8
     - With equal tail and sink currents a cascode branch starves under full
       steering.
     - Minor
     - Sinks carry 1.5 times the tail current.
     - Step and function decks.
   * - R9
     - Counting I(VIN) and I(IBIAS) together counts the bias twice when the
       bench feeds IBIAS from VIN.
     - Minor
     - iq_ua is the current of the bench's VIN source alone.
     - Row ``quiescent_current``.
   * - R10
     - At res high and 105 C the divider of 140 kOhm carries only 8.1 to
       8.4 uA.
     - Minor
     - 134 kOhm in all, from units 1.41 um wide.
     - Row ``divider_current`` at ff_hot.
   * - R11
     - The divider mismatch left out the res_high_po heads.
     - Minor
     - The three-sigma divider term is 4 mV with the heads included.
     - Rows ``output_high`` and ``output_low`` (30 samples, every corner).
   * - R12
     - The plan gave two loop gains at dropout.
     - Minor
     - One figure, 60 dB at no load; the load term covers dropout.
     - Rows ``output_low`` and ``load_regulation`` at 1.7 V.
   * - R13
     - At ff_hot the 0.1 mA crossover is near 170 kHz, so unload settling is
       about 3.3 us.
     - Minor
     - Target of 170 kHz kept, against the 5 us limit.
     - Row ``settling_unload`` at ff_hot.
   * - R14
     - The FB node (33.5 kOhm behind the pair's gate) adds a pole near 3 MHz.
     - Minor
     - Kept above the full-load crossover, or cancelled by a capacitor across
       R1.
     - Row ``phase_margin`` at 10 mA.
   * - R15
     - At ff_hot and no load the output must reach VIN - 0.45 V with the PMOS
       load still saturated.
     - Minor
     - Pass VSG near 0.5 V at the divider current.
     - Row ``output_high`` at ff_hot, 0 mA, 1.95 V.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Offset sigma is judged at 10 mA only, while the gm ratios of sinks and
       loads are worst at the floor bias. Smaller devices could pass at 10 mA
       and miss 1.5 mV at no load, and the accuracy rows would not show it.
     - Serious
     - The offset deck prints the offset at no load as well.
     - Row ``offset_noload_sigma`` (one sigma of 30 samples at most 1.5 mV,
       tt), beside the specification's row at 10 mA.
   * - S2
     - Load regulation and model error with an upper limit alone pass any
       large negative figure, so a droop of 12 mV could read -1.2 mV/mA.
     - Serious
     - Both figures are magnitudes, taken before the worst input is chosen.
       The accuracy deck prints the largest of abs(V(0) - V(10 mA)) / 10 mA
       over the three inputs. The model's figure follows the same rule when
       the model is built.
     - Row ``load_regulation``; the model's row stays pending until the model
       exists.

Cases found while building
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The loop bench breaks the main loop at FB only. The adaptive-bias path
       (pass gate, sense finger, summing diode, amplifier bias) is a second
       loop that no loop-gain run opens.
     - Minor
     - None yet. That path is exercised by the load step, whose edges move
       the bias over its whole range.
     - Rows ``undershoot``, ``overshoot``, ``settling_load`` and
       ``settling_unload`` at every corner and both inputs, and the function
       deck.
   * - B2
     - A scratch AC run at tt and 10 mA, not kept as a bench, gave 1.22 pF at
       the FB input, which puts the FB pole near 3.8 MHz rather than 3 MHz.
     - Minor
     - None needed. The pole sits above every full-load crossover (1.3 to
       2.5 MHz), so no feed-forward capacitor is fitted across R1.
     - Row ``phase_margin`` at 10 mA (84 to 89 degrees in the sign-off run).

Cases from the review of the first circuit
------------------------------------------

The first circuit was read cell by cell and its benches were run without
mismatch at the three corners and at the crossings of the specification's
ranges. The failing cases are the figures of that review. The rows named in
the last column hold each fix, and their figures are in the README's results
from ``signoff run`` on each configuration. The 81 mV VDSAT in C5 comes from a
schematic run of the accuracy deck with a device probe, which is not kept as a
bench.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Undershoot reached 277.6 mV at ff_hot and 1.7 V, and 286 to 287 mV
       at ss, 105 C, 1.7 V and at ff, 105 C with res low, against 300 mV.
       The dip bottoms 0.1 us into the edge, while the pass gate follows
       VOUT only through Cc and the amplifier slews from the floor bias.
     - Serious
     - Two edge detectors in br_sense_mirror. A MIM capacitor from VOUT
       into a diode biased at I_B/15 drives a copy against a keeper of two
       (pull-up) or three (pull-down) times its rest current, so the
       detector is off at rest and for small signals. A fast fall of VOUT pulls the pass gate down with a gain of
       eight, a fast rise pulls it up with a gain of twelve.
     - Rows ``undershoot_target`` and ``overshoot_target`` (at most 250 mV,
       both inputs) at every corner and crossing, the locked step rows, and
       ``quiescent_current``.
   * - C2
     - Gain margin was 9.6 dB at ss_cold, 1.95 V and 10 mA, and 7.2 dB at
       ss, -40 C with res high. Rz (10 kOhm) with the pass device's Cgs
       formed a high-Q pole pair near 15 to 20 MHz in the loop through Cc.
     - Serious
     - Rz is 1.41 x 24 um of res_high_po (about 5.6 kOhm).
     - Row ``gain_margin`` (at least 10 dB at every load, both inputs) at
       every corner and crossing.
   * - C3
     - The folding nodes sat at 64 mV at no load at ff, -40 C, 1.7 V, below
       4 kT/q, so the sinks left saturation when cold.
     - Minor
     - VCN comes from a cascode replica at four times the cascode's current
       density on a sink replica 1.1 times too strong for its current, so
       the folding nodes follow the sinks' VDSAT over the bias range.
     - Row ``sink_margin`` (the lower folding node less 4 kT/q at 0 and
       10 mA, every input) at every corner and crossing, and
       ``gate_margin``.
   * - C4
     - The crossings of the specification's ranges were never run.
     - Serious
     - ``signoff/crossings.toml`` runs the same cells and benches at ss,
       105 C at both inputs, ff, -40 C, 1.7 V, and ss, -40 C and ff, 105 C
       with the passives skewed against the transistors. Both
       configurations include ``signoff/regulator.toml``.
     - Every row of ``signoff/crossings.toml``.
   * - C5
     - The accuracy and noise decks read device probes (the pass and sense
       currents, the divider current, the cascode's VDSAT, the divider
       units' noise), which extraction renumbers.
     - Serious
     - ``bombo_rail_open`` brings out VINP, VINS and GDV. The accuracy deck
       reads the pass, sense and divider currents from 0 V sources on those
       pins, and the gate margin allows the output cascode 100 mV, above the
       largest VDSAT (81 mV) that the models gave it at 10 mA. The
       divider's ground pin is VSS because ngspice ties every net named GND
       to node 0. The deck also prints ``line_mv``.
     - The accuracy deck's rows on the extracted blocks.

Findings on the change
----------------------

The change above (the detectors, Rz, the VCN stack and the measurement pins)
was given with the specification and the architecture to a reviewer who had
no part in it, to break it with concrete cases. The reviewer worked by hand
and with small ngspice circuits of the kit's devices.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The planned detectors mixed 1 and 2 um wide devices in their ratios.
       Narrow devices shift apart at the corners, so the pull-up copy
       carried 488 nA against a keeper of 389 nA at -40 C and pushed 0.16
       to 0.28 uA into the pass gate at rest, 23 to 40 mV at the output.
     - Serious
     - Every ratio is built from repeated identical units. The pull-up's
       bias and keeper hang on a diode of the same unit (VBU).
     - Rows ``output_high``, ``output_low`` (30 samples, every corner),
       ``load_regulation`` at every corner and crossing.
   * - D2
     - A self-cascode stack with both gates on VCN lifts the folding node to
       about 5.8 times the cascode's overdrive in strong inversion, which
       takes the pass gate's swing at 10 mA and 1.7 V.
     - Minor
     - The stack is a diode over a sink replica on VBN, not a self-cascode.
     - Rows ``gate_margin`` and ``sink_margin`` at every corner and
       crossing.
   * - D3
     - A VIN edge of 0.25 V/us fires the pull-down detector through QGD
       and draws 1.1 to 1.3 pC from the pass gate.
     - Minor
     - None in the circuit. benches/line.sp steps VIN from 1.7 to 1.95 V
       and back in 1 us at 0.1 and 10 mA. In the tt run at 0.1 mA, DD rose
       to 0.35 V on the rising edge, and the output deviation on both edges
       followed the gate lagging VIN while the amplifier sank or sourced its
       1.6 uA floor against Cc times 0.25 V/us (about 2 uA).
     - Row line_step_target (at most 250 mV, the load-step target). Worst
       in `signoff sim` runs: 195 mV at ff_hot and 0.1 mA, 173 mV at
       ss_cold, 184 mV at tt.
   * - D4
     - The start-up ramp pushes GD above VIN, and QGS takes about 16 us to
       bring it back, so a load edge within that time gets no fast path.
     - Minor
     - The load-edge detector is referred to ground (L3 below), so the
       start-up ramp goes into its NMOS diode and the node is back within
       about a microsecond.
     - Row ``startup_step`` (a 0 to 10 mA edge 3 us after the output first
       enters its 2% window, at most 300 mV), every corner and crossing, both
       inputs.

Light load, load capacitance and start-up
-----------------------------------------

The built circuit was run in ordinary use just outside the specification's
conditions, one bench at a time through ``signoff sim`` on the extracted core.
Cases F1, F2 and F4 are those runs. The revision that answers them was read by
a reviewer who had only the specification and the plan (P3 and P4). Rows
named below are the project's own in ``signoff/regulator.toml``, so the
crossings configuration runs them too.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A step from exactly 0 mA to 10 mA and back, 1 us edges, 100 pF,
       1.7 V: 341 mV of undershoot at ff_hot and 315 mV at tt, and 8.15 us to
       settle after the unload edge at ff_hot. The unload detector cut the
       pass device off and only the divider discharged the output.
     - Serious
     - A ground-referred load-edge detector, cut-off detectors with a gate
       hold and an output sink, and a slew boost (L1 to L4).
     - Rows ``zero_undershoot``, ``zero_overshoot``, ``zero_settling_load``,
       ``zero_settling_unload`` and their 250 mV targets, at both inputs.
   * - F2
     - Phase margin at no load 46 degrees at 220 pF, 33 at 470 pF and 23 at
       1 nF (tt). The no-load output pole falls below the floor crossover.
     - Serious
     - The floor is two thirds of IBIAS and Cc is 11.6 pF.
     - Rows ``cl_phase_margin`` and ``cl_gain_margin`` at 10 and 470 pF, the
       stretch row ``phase_margin_1n``, and rows ``cl_undershoot``,
       ``cl_overshoot``, ``cl_settling_load``, ``cl_settling_unload``.
   * - F4
     - A load edge 3 us after the output enters its window: 281 mV at
       ff_hot from 0.1 mA and 451 mV from 0 mA. The start-up ramp had pushed
       the load-edge detector's node above VIN.
     - Serious
     - The detector is referred to ground (L1), so its node recovers within
       about a microsecond.
     - Row ``startup_step``. Its deck finds the entry from the waveform,
       tested in ``tests/run_entry_check.py``.
   * - P3
     - A VOUT pull-down switched by the unload detector is off by the time
       the overshoot peaks, so it cannot fix the 8.15 us.
     - Serious
     - The sink is switched by the pass current's level (a cut-off detector),
       and holds while the pass device stays cut off (L2). The unload
       detector's pull-up is disabled meanwhile. The hold and sink draw
       3 I_B/15 at rest, counted in the quiescent rows.
     - Row ``zero_settling_unload``, rows ``quiescent_current`` and
       ``quiescent_target``. No planted fault targets the hold and the sink.
   * - P4
     - No change acted on the undershoot from 0 mA.
     - Serious
     - The load-edge detector is a ground-referred string with pfet_01v8_lvt
       diodes. More pull-down gain (sixteen or thirty-two units) made the
       output ring on the load edge, so the gain stays at eight (L5).
     - Rows ``zero_undershoot`` and ``zero_undershoot_target``, and the
       rebound rows.
   * - L1
     - The load-edge detector's diode on VIN sees VIN - VOUT and is pushed
       above VIN by the start-up ramp.
     - Serious
     - QCD drives GD, the middle of a string from a PMOS diode through a
       common-gate NMOS into an NMOS diode. A replica on VBG holds GD one
       NMOS VGS above ground.
     - Rows ``startup_step`` and ``zero_undershoot``.
   * - L2
     - After unloading to 0 mA the gate must not run up to VIN, and the
       overshoot must be discharged while the pass device is off.
     - Serious
     - Eight and twelve pass fingers on the pass gate trip against VBN units
       below about 4 and 6 uA of pass current. KX turns on a 10 uA sink on
       VOUT and holds the load-edge detector off. CX turns on a 4 uA gate
       hold and disables the pull-up.
     - Row ``zero_settling_unload``, and the accuracy rows, which show that
       neither detector acts at rest.
   * - L3
     - Once the loop is slowed for 470 pF, every recovery ends in a linear
       tail with a time constant near 2.5 us.
     - Serious
     - The slew boost br_boost adds up to 0.7 I_B while FB is more than about
       10 mV above REF.
     - Rows ``settling_unload`` and ``zero_settling_unload``, and the
       block's own rows ``boost_on`` and ``boost_off`` in
       ``signoff/br_boost.toml``.
   * - L5
     - Sixteen and thirty-two pull-down units rang the output by up to
       550 mV on the load edge at 1.95 V, ff_hot. The undershoot figure
       cannot see it.
     - Serious
     - Eight units. The step deck prints the rebound past the level before
       each edge.
     - Rows ``rebound_load``, ``rebound_unload``, ``zero_rebound_load`` and
       ``zero_rebound_unload`` (at most 50 mV).
   * - L6
     - One 10/1 source in the VCN leg with a replica 1.1 times too strong
       latched VCN near VIN in 4 of 30 samples at ff_hot, and the output sat
       at up to 1.74 V.
     - Serious
     - Two 10/1 sources and a replica 1.2 times too strong.
     - Rows ``output_high`` and ``output_low`` (30 samples, every corner),
       ``sink_margin``.

Findings on the revision
------------------------

The plan of the revision above, with its schematic figures, was given with the
specification to a reviewer who had no part in it, to break it with concrete
cases. The reviewer worked by hand and with single-device ngspice runs of the
kit.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - Settling after the unload edge to 0 mA was 5.14 us at ff_hot, 1.7 V,
       on the plan's own figures. The no-load crossover is near 43 kHz at
       ff_hot, so the last millivolts take a 3.7 us time constant.
     - Serious
     - The boost pair was moved into weak inversion (Q4), and the cut-off
       detectors' references stay on VBN, which keeps the hold and the sink
       acting while the bias decays. That gave 4.8 us on the schematic, and
       5.23 us with the core extracted (SR), so the row stands unmet in
       ``signoff/pending`` with three recorded attempts.
     - Row ``zero_settling_unload``.
   * - Q2
     - Undershoot from 0 mA and after start-up at 290 and 292 mV, 3% under
       the limit, and the 250 mV target missed. ff, 105 C with the passives
       low was not run.
     - Minor
     - The lvt diodes of Q3 lowered it to 271 mV on the schematic, but the
       extracted core gives 320 mV at ff_hot, 1.95 V (SR), so the rows stand
       unmet in ``signoff/pending`` with three recorded attempts. The
       crossings configuration runs them at ff, 105 C with the passives low.
     - Rows ``zero_undershoot``, ``zero_undershoot_target`` and
       ``startup_step`` in both configurations.
   * - Q3
     - The string's pfet_01v8 diode and NMOS diode need more than 1.7 V at
       the full-load bias at ss, -40 C, so the string carried about 155 nA
       of 1.38 uA.
     - Minor
     - The string's diode and its copies are pfet_01v8_lvt.
     - Rows ``zero_undershoot`` and ``undershoot`` at ss_cold.
   * - Q4
     - The 8/8 um boost pair is in moderate inversion, so it started at
       FB + 13 to 18 mV and gave less than planned.
     - Minor
     - The pair is 26/2.5 um, W/L near 10 at the same area.
     - Rows ``boost_on`` and ``boost_off`` of the block.
   * - Q5
     - The boosted amplifier's push reaches the 2 uA gate hold near 250 mV of
       overshoot.
     - Minor
     - The hold is twelve floor units, 4 uA.
     - Rows ``cl_overshoot`` and ``cl_settling_unload`` at 10 pF.
   * - Q6
     - ss at 105 C and the passives against the transistors were not in the
       plan's runs.
     - Minor
     - None needed in the circuit. ``signoff/crossings.toml`` already runs
       these corners, and every new row is in ``signoff/regulator.toml``.
     - Every row of ``signoff/crossings.toml``.
   * - Q7
     - The plan gave no gain margin, no offset and no accuracy with mismatch.
     - Minor
     - None in the circuit. The rows exist and their figures are in the
       README.
     - Rows ``gain_margin``, ``cl_gain_margin``, ``offset_sigma``,
       ``offset_noload_sigma``, ``output_high``, ``output_low``.
   * - Q8
     - With EN low, CX and KX float, so the hold and the sink start from an
       undefined state.
     - Minor
     - CX and KX are pulled to VIN while EN is low, and the hold's and the
       sink's floor units carry nothing then.
     - Rows ``off_margin`` and ``startup_time`` (function deck), and
       ``startup_step``.

One fast path
-------------

A review of the light-load revision's waveforms, with the core extracted at
tt, ss_cold and ff_hot and both inputs, found the cases R1 to R6. Revision 6
of the plan, one fast path designed as a loop, was read by a reviewer who had
only the specification and the plan (V1 to V5). The circuit built from it was
then given with the specification to two further reviewers, one after the
other, who had no part in it and ran the schematic through ``signoff sim``
(W1 to W4 on its first form, X1 to X4 on the form that answered them). Rows
named below are the project's own in ``signoff/regulator.toml``, so the
crossings configuration runs them too, except those of the model in
``signoff/bombo_rail.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The output chatters at about 14 MHz for about 0.5 us after every
       load edge into 100 pF, about ±100 mV around its recovery. Ringing
       ratios of 1.14 to 2.90 from 0.1 mA and 1.71 to 3.63 from 0 mA. The
       load-edge detector is a relay, a keeper and a gain of sixteen into
       the gate, in a loop with delay.
     - Serious
     - br_fast_path drives no current into the gate on a load edge. Its
       slope sensor raises the amplifier's bias through the summing node,
       so the amplifier decides the gate's direction (V1).
     - The ringing rows ``ringing_load``, ``ringing_unload``,
       ``cl_ringing_*``, ``zero_ringing_*`` and ``zero_cl_ringing_*`` at
       10, 100 and 470 pF from 0 and 0.1 mA, at most 1.5. The planted
       fault ``boost_sixteen`` must fail ``zero_ringing_load``.
   * - R2
     - Margins spent on locked rows: model error 24.2% against 25%,
       start-up 88.5 us (94.4 us at a crossing) against 100 us, rejection
       at 10 kHz and 10 mA 36.95 dB against 35 dB, gain margin 10.1 dB at
       a crossing with 470 pF, folding nodes 3 mV above 4 kT/q.
     - Serious
     - The unload pull-up's threshold at the floor is raised (X2), which
       gives back most of the start-up time. Two sense fingers (N = 250)
       double the amplifier's Gm at full load, and Rz of 2.8 kOhm keeps
       the gain margin with 470 pF. The VBP diode is netlisted as its
       four drawn fingers, which the VCN leg copies, and MNN runs at twice
       its former density, which lifts the folding nodes.
     - Rows ``model_target`` (15%), ``startup_target`` (50 us),
       ``psrr_target`` (40 dB) and ``sink_margin_target`` (20 mV), all
       met and binding.
   * - R3
     - Row P3 of this table named a planted fault, ``sink_on_hold_node``,
       that does not exist.
     - Minor
     - P3 now says that no planted fault targets the hold and the sink.
     - This table.
   * - R4
     - The README gave a CI time from an older commit.
     - Minor
     - ``.ci/run`` prints its wall time and the CPU time of its children,
       and the README quotes both with the run behind them.
     - ``.ci/run``.
   * - R5
     - At ss_cold several mismatch samples of the accuracy deck reach their
       operating point only through gmin or source stepping, and one
       through the transient fallback, which can leave a latch or a
       detector in a false state.
     - Minor
     - ``benches/operating_points.py`` counts, after each run of the
       accuracy deck, the points that needed stepping (``op_stepped``) and
       those that fell back to a transient (``op_fallbacks``). It is
       tested in ``tests/run_operating_point_check.py``. With the input-edge
       path and the current limit in, the decks guess every named inner
       node, as an offset from vdd where it follows VIN (design notes:
       operating points of the accuracy deck with the limiter in).
     - Row ``op_fallbacks``, zero in every sample at every corner. The
       sign-off also notes any other deck whose operating point fell back;
       none did in SR on commit 7d0d7b7 but the line deck at ss_cold and
       10 mA, which now takes the guess too.
   * - R6
     - 0 to 10 mA and back with 1 us edges into 10 pF: 415 mV undershoot
       (ff_hot, 1.95 V), 388 mV overshoot (ss_cold), and 324 mV low 3 us
       after the unload edge.
     - Serious
     - None that meets the rows. The first dip from 0 mA comes before any
       path acts (V2), and none found acts within 25 ns (design notes).
       The README gives the figures of the circuit as built.
     - Rows ``zero_cl_undershoot``, ``zero_cl_overshoot``,
       ``zero_cl_settling_load`` and ``zero_cl_settling_unload``, in
       ``signoff/pending`` where they miss.
   * - V1
     - The fast path's loop gain left out Cc's second plate. Above the Rz
       corner the injected current flows through Rz into VOUT, so the
       return ratio is near K.C_d.(1 + gm.Rz)/C_L: 5.2 at 0.1 mA and
       10 pF, 14.7 at 10 mA and 10 pF.
     - Serious
     - No current enters the gate on a load edge. The unload pull-up does
       enter the gate, but it lowers the pass current and gm.Rz with it.
     - The ringing rows.
   * - V2
     - A path that acts in 60 ns is too late for 10 pF. From 0 mA the
       first trough comes about 35 ns after the edge.
     - Serious
     - None found within the quiescent target. The sensor's node and the
       summing node add about 80 ns (X1).
     - Rows ``zero_cl_undershoot`` at 10 pF, in ``signoff/pending``.
   * - V3
     - A ringing limit of 1.5 counts small ripple and can fail a clean
       circuit.
     - Minor
     - Only swings above 5 mV count, and the window runs until the output
       stays within 10 mV, 5 us at most. The measurement is tested with a
       single dip, a known overshoot, chatter, ripple, unequal edges in
       both orders and refused inputs.
     - ``tests/run_ringing_check.py`` and the ringing rows.
   * - V4
     - A dynamic bias cuts the no-load margin at 470 pF while it lasts. A
       ten times boost moves the no-load crossover above the output pole.
     - Serious
     - Only the load edge boosts the bias, and on a load edge the pass
       current rises with it. The unload edge has no boost (W1).
     - ``zero_ringing_*`` and ``zero_cl_ringing_*`` at 470 pF. The bench
       ``loop_edge`` holds 4 uA on the sensor and prints the boosted loop's
       margins, judged by the stretch row ``edge_phase_margin``.
   * - V5
     - Rejection at 10 kHz at 0 and 0.1 mA had fallen to 13.4 to 19.2 dB.
     - Minor
     - None in the circuit. 20 dB needs a no-load crossover above the
       470 pF output pole.
     - Row ``psrr_light`` at 13 dB and stretch row ``psrr_light_stretch``
       at 20 dB.
   * - W1
     - The first form also boosted the bias on a rising output, through 48
       copies behind a limiter whose gate sat on VBN. The limiter's current
       rises with the boost it should cap, so it limited nothing. With 1 uA
       pushed into the sensor at no load the input current rose from 19.3
       to 214 uA, and the 10 to 0.1 mA edge with 470 pF rebounded 60 to
       71 mV below its level and settled in 5.4 to 6.5 us at every corner.
     - Serious
     - The rising-output boost was removed. The light-load revision's
       unload pull-up, with its bias on a node of its own, takes the unload
       edge.
     - Rows ``cl_settling_unload`` and ``cl_ringing_unload``.
   * - W2
     - Overshoot of the first form at ff_hot: 252 to 262 mV with 100 pF
       against the 250 mV target, 309 mV with 10 pF against 300 mV, and
       316 mV from 0 mA.
     - Serious
     - The unload pull-up (W1). The schematic gives 181 to 195 mV with
       100 pF and 204 mV with 10 pF from 0.1 mA at ff_hot.
     - Rows ``overshoot_target``, ``cl_overshoot``, ``zero_overshoot``.
   * - W3
     - Undershoot from 0 mA rose from 271 mV (schematic) to 420 mV at
       ff_hot, and the step 3 us after start-up to 425 mV.
     - Serious
     - None kept. Injecting the boost straight into the amplifier's tail
       and folding nodes gave 375 to 409 mV (design notes).
     - Rows ``zero_undershoot``, ``zero_undershoot_target`` and
       ``startup_step``, in ``signoff/pending`` with their figures.
   * - W4
     - Phase margin with 470 pF at no load, ff_hot, 1.95 V: 45.5 degrees
       nominal, and 42.5 to 48.2 over five mismatch samples.
     - Minor
     - Removing the rising boost (W1) took the nominal margin to 47.8
       degrees on the schematic. The row is judged without mismatch.
     - Row ``cl_phase_margin``.
   * - X1
     - The load-edge boost arrives after the undershoot from 0 mA. At
       ff_hot, 1.95 V and 100 pF the output had fallen 343 mV 80 ns into
       the edge while VBN had moved 11 mV. VBN carries about 2,765 um2 of
       gate.
     - Serious
     - None kept (W3).
     - Rows ``zero_undershoot`` and ``startup_step``.
   * - X2
     - The unload pull-up acts during start-up: its threshold at the floor,
       0.025 V/us, is below the output's 0.05 V/us. Start-up took 61 us at
       ss, -40 C with the passives high against the 50 us target, and 42.8
       to 64.5 us over five samples at ss_cold.
     - Serious
     - A quarter of a floor unit (XUNF) is added to the pull-up's bias, so
       its threshold at the floor is about 0.07 V/us. Start-up is 31 to
       41 us on the schematic at the three corners and that crossing.
     - Rows ``startup_target`` and ``startup_time`` in both
       configurations.
   * - X3
     - Steps from 0 mA with 10 and 470 pF miss rows that ``signoff/pending``
       did not list (overshoot 309 to 328 mV with 10 pF, undershoot 345 to
       440 mV, 15.5 to 16 us of unload settling with 470 pF at ff_hot).
     - Serious
     - The rows stand in ``signoff/pending`` with their figures from the
       sign-off run.
     - Rows ``zero_cl_*``.
   * - X4
     - ``loop_edge`` held 2 uA on the sensor, less than a real edge draws
       (3.7 uA from 0.1 mA with 100 pF, 6.4 uA from 0 mA).
     - Minor
     - The bench holds 4 uA. Its margins are printed and judged by a
       stretch row, because the boosted state with a steady load does not
       occur during a real edge.
     - Stretch row ``edge_phase_margin``.

Input edges and a current limit
-------------------------------

The built circuit was run with input edges at light load and with its output
shorted, one bench at a time on the extracted core (F3 and S1). The plan that
answers them was read by a reviewer who had only the specification and the
plan (P1 and P2), and its next form, with the sense ratio of 250 and the bias
legs halved, by a second reviewer with the same two documents (Y1 to Y8). That
reviewer worked by hand and with single-device ngspice runs of the kit.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F3
     - The line deck (1.7 to 1.95 V and back in 1 us) at 0.1 mA gave +111
       and -184 mV at tt, while at 10 mA it gave 25 mV. The gate lags the
       input and the floor bias slews it. Rejection at 10 kHz at light load
       was 20.3 to 21.6 dB at ff_hot.
     - Serious
     - br_input_edge injects a copy of the input's slope into the pass
       gate in both directions. With the core extracted the line step is
       at most 86.9 mV (ff_hot, 0.1 mA) in SR on commit 1c3d512 and
       91.9 mV at the crossings (CR, the same commit).
     - Row ``line_step`` (100 mV at 0, 0.1 and 10 mA, every corner and
       crossing), with ``line_step_target`` (250 mV) kept.
   * - S1
     - With the output shorted at 10 mA the input drew 86 to 148 mA over
       the corners, and after release at ff_hot the output rose to 1.75 V,
       because the loop had driven the gate to ground.
     - Serious
     - br_limit pulls the gate up with a gain of 6 on its own sense
       current's excess over a threshold of twelve floor units.
     - Rows ``short_current`` (40 mA), ``release_peak`` (1.7 V) and
       ``release_output`` (2% 20 us after release), and ``output_12m_*``.
       The planted fault ``limit_threshold_low`` must fail
       ``output_12m_low``.
   * - S2
     - Found in the datasheet's curve of the short after S1's fix: released
       into 10 mA, the output chattered between about 0 and 1.2 V at about
       48 MHz for 0.5 us at every corner. The output charges at the
       limiter's current, about 230 V/us by hand, and the unload pull-up
       answered with up to 350 uA into the gate against the amplifier's
       full sink.
     - Serious
     - The pull-up's switch XWEN also limits its current, one 2/0.5
       device (about 56 to 123 uA). The release's ringing ratio fell from
       9.7 to 18.4 to 1.41 to 1.53 in runs of the short deck at the three
       corners (design notes: chatter on release from a short). A smaller
       limit rang less and passed the 250 mV overshoot target from no
       load.
     - Stretch row ``release_ringing`` (1.5). The step and ringing rows
       hold the unload edges.
   * - P1
     - A passive capacitor from VIN to the pass gate passes current only
       while VSG moves. Holding the output through a 1 us edge needs about
       220 pF, and 14 pF already spends the rejection margin at 10 mA.
     - Serious
     - An active, ground-referred slope path (F3). A 3.2 pF MIM from VIN to
       the gate was also tried beside it and did no better.
     - Rows ``line_step`` and ``psrr_10k`` at 10 mA.
   * - P2
     - 35 dB of rejection at 10 kHz at 0 and 0.1 mA needs a no-load
       crossover above the no-load output pole and about four times the
       floor bias.
     - Minor
     - None in the circuit. The figure is printed.
     - Stretch row ``psrr_light_35``, beside ``psrr_light`` (13 dB) and
       ``psrr_light_stretch`` (20 dB).
   * - Y1
     - At a 10 nA idle the path's sensing node has a time constant near
       (Cc + Cgd).n.UT/(2 K I_idle), about 2.6 us, so only 34 to 41% of the
       charge arrives within a 1 us edge, and the late charge pushes the
       gate past its target after the edge.
     - Serious
     - The string idles at 50 nA, the gain sits in the second mirror and
       the output mirrors are small, and K.C_S is 21.6 pF, nearly twice
       Cc + Cgd. 43 to 44% of the charge arrives within the edge, and a
       deviation of the other sign, 47 to 75 mV, follows each edge.
     - Rows ``line_step`` (the deck watches 20 us after each edge) and
       ``edge_share`` of ``signoff/br_input_edge.toml`` (40%).
   * - Y2
     - A proportional pull-up that must balance the amplifier's sink
       settles 1.36 times above its onset, so with the ratio's spread and
       mismatch the short reaches about 42 mA.
     - Serious
     - The limit has a sense of its own and a gain of 6, with the onset
       near 17.6 mA of saturated pass current. The short holds 33.1 to
       35.2 mA with the core extracted, without mismatch samples.
     - Row ``short_current``, the mean from 2 us after the short until
       release. The deck prints the peak beside it (87 to 143 mA in the
       first microseconds). The short is not run with mismatch samples.
   * - Y3
     - The limit loop may have little margin in a short, and the
       amplifier's sink, which grows with I_B, is a positive-feedback path.
     - Serious
     - A limiter slower than the gate's own right-half-plane pole
       oscillated (design notes), so the limiter is fast instead, every
       node at microamperes on small devices. With the core extracted the
       loop has 49.7 degrees and 9.7 dB at ff_hot in the short.
     - Bench ``limit_loop`` at 0.1 and 40 Ohm, stretch rows
       ``limit_phase_margin`` (45 degrees) and ``limit_gain_margin``
       (10 dB), and the short's transient rows.
   * - Y4
     - The path's idle copies into the gate do not cancel. 27 nA of net
       current moves the output about 4 mV.
     - Serious
     - Bleeds of 1.5 times the idle copies by device count, mirrored from a
       second string on the sensor's bias, so both output copies stay off
       at rest in every sample (design notes).
     - Rows ``rest_gate`` (block, 200 samples) and ``rest_samples_high``
       and ``rest_samples_low`` (regulator, 200 samples).
   * - Y5
     - Released into no load, the gate must rise about 0.8 V, the Miller
       kick cuts the pass device off with the output still low, and the
       cut-off hold keeps it there.
     - Serious
     - None aimed at it. With the core extracted the output at tt was
       1.368 V 20 us after release into no load (SR on commit 3164f62).
       With S2's limit on the unload pull-up in, the output reads 1.3992
       to 1.4005 V (SR on commit 7d0d7b7), within the row. The limit was
       not aimed at this case, and how it helps was not traced.
     - Stretch row ``release_noload_output``.
   * - Y6
     - A planted threshold scaled to act near 10 mA with the short's ratio
       could pass the 12 mA row at some corners.
     - Minor
     - The fault ``limit_threshold_low`` takes the threshold to a third,
       an onset near 6 mA, and the output at 12 mA collapses at every
       corner.
     - Fault ``limit_threshold_low`` against ``output_12m_low``.
   * - Y7
     - The path adds little to the rejection at 10 kHz and nothing at
       1 MHz, and large ripple raises its average current.
     - Minor
     - The bleeds make the path class B, so it adds nothing to
       small-signal rejection. No ripple bench was run.
     - Rows ``psrr_light`` and the stretch rows at light load.
   * - Y8
     - A limiter fed from the summing diode also counts the fast path's
       dynamic bias and could trip on a fast load edge.
     - Minor
     - The limiter's sense finger feeds only the limiter.
     - The step and ringing rows, unchanged by the limiter.

