# Design notes

Each entry is a design failure met while building bombo-rail, with its cause and its fix. Figures of the circuit as it stands come from `signoff run signoff/bombo_rail.toml` on the schematic (the run behind the README's table). Figures of earlier states come from `signoff sim signoff/bombo_rail.toml BENCH --corner CORNER --samples 0` on those states, at the bench and corner named, and can't be repeated from the current files.

## Pass gate against the amplifier's floor at ss_cold

The first circuit left the pass gate only 7 mV above the point where the output cascode leaves saturation, at ss_cold, 10 mA and 1.7 V (`accuracy.gate_margin_v`). The folding node sat at 0.34 V while the sinks needed only 0.08 V. The cause was the VCN leg, a single diode that enters strong inversion at full load while the cascode stays near weak inversion, so VCN rose about 0.33 V over the bias range and the cascode's VGS only 0.16 V. Two changes fixed it. The output cascodes moved from 40/0.5 to 20/0.25 um, whose higher threshold lowers the folding node most at ss, -40 C. The VCN leg now carries a third of the unit current into a 0.5/1.5 um diode. The margin is 99 mV at ss_cold (accuracy bench, sign-off run). A shorter VCN diode gives more margin, but it brings the sinks within 35 mV of VDSAT at the floor bias at ss_cold, so it was not taken. That stack is now built (see the folding nodes at the floor bias below), and the gate margin is judged against a 100 mV allowance for the cascode in place of the model's VDSAT, so that it survives extraction.

## Unload settling at ff_hot

With a floor bias of 1 uA the output took 5.4 us (1.7 V) and 5.1 us (1.95 V) to settle within 10 mV after the 10 to 0.1 mA edge at ff_hot, against 5 us. Settling after unloading is set by the loop bandwidth at the floor bias, which is lowest at ff_hot. The summing diode was narrowed from 80/5 to 60/5 um with the sinks and tail kept, so the sinks carry twice and the tail 4/3 times the unit current. The floor tail current is 1.33 uA, b = 1.5 a still holds, and unload settling is 4.25 us at ff_hot and 1.7 V in the sign-off run. Quiescent current rose to 19.0 uA at tt in the same run, against 25 uA.

## Undershoot at ff_hot

Undershoot was 278 mV at ff_hot in the first sign-off run, and 286 to 287 mV at two crossings (ss, 105 C, 1.7 V and ff, 105 C with res low), against the 300 mV limit. The lowest point came about 0.1 us after the load edge started, with the load near 1 mA. The pass gate then follows VOUT only through Cc against Cgs (about 0.65 of the drop), and the amplifier slews from its floor bias. A larger floor barely moved it, and a larger Cc would have slowed the loop. The fix is a pair of edge detectors in br_sense_mirror that are off at rest and pull the pass gate down (or up) while VOUT falls (or rises) faster than a threshold set by the bias. Undershoot is now 221 mV and overshoot 186 mV at ff_hot on the schematic (`signoff run signoff/bombo_rail.toml` without layout keys), and 236 mV and 176 mV with the core extracted. Over the crossings the worst are 242 mV and 174 mV with the core extracted (`signoff run signoff/crossings.toml`). Extraction adds about 15 mV of undershoot at ff_hot. Scratch step runs on the extracted sense mirror gave 222 mV with all of its wiring capacitance removed and 234 mV with only the capacitance on DD kept, so most of it comes from DD, the pull-down's gate node, whose track runs to a trunk at the block's right edge.

## Edge detectors switched on at rest

The first cut of the detectors mirrored 1 um wide diodes into 2 um wide copies. At ss_cold the narrow diode's threshold moved away from the copy's, the pull-up copy outran its keeper, and the detector pushed about 0.2 uA into the pass gate at rest. The output sat at 1.367 V at 0.1 mA (`signoff sim signoff/bombo_rail.toml step --corner ss_cold --samples 0` on that state). Every ratio in the detectors is now made of repeated identical units.

## Pull-down detector against unload settling

With the pull-down keeper at four units the detector's threshold at the floor bias was about 0.08 V/us. The output's fall back to 1.4 V after the unload edge crossed it, the detector pulled the pass gate down again, and settling after the unload edge grew to 4.79 us at ff_hot (`signoff sim ... step --corner ff_hot --samples 0` on that state). Six keeper units double the threshold, and unload settling is 2.73 us at ff_hot in the sign-off run.

## DC sweeps stalled by the pull-up detector

With the pull-up's bias and keeper on VBP, every point of the accuracy deck's DC sweeps failed Newton's method under ngspice's HSPICE-compatible mode and went through dynamic gmin stepping, so an accuracy run took 80 to 90 s in place of 8 s. Skipping gmin stepping (`gminsteps=0`) was tried and refused: source stepping then left the output unsettled at no load, reading 1.4075 V and a sense ratio of 1.64 at ff, 105 C with res low (`signoff sim signoff/crossings.toml accuracy --corner ff_hot_rc_low --samples 0` on that state). The loop from VBP through the tail, the pass gate and the sense current back to the keeper was the cause. The pull-up now hangs on its own diode, VBU, fed by a sink on VBN, and the sweep converges directly.

## Divider current read as zero

The first reworked accuracy deck read 0 uA through the divider's ground pin. ngspice joins every net named GND to node 0, also inside a subcircuit, so the 0 V source on GDV carried nothing. The divider's ground pin is now VSS, and the top level ties it to GND.

## Folding nodes at the floor bias

The single-diode VCN left the folding nodes at 64 to 131 mV at no load, at or below 4 kT/q at every corner (`sink_margin_v` from -10 to -1 mV in `signoff sim ... accuracy --samples 0` on that state), while at 10 mA they sat 0.15 V above the sinks' VDSAT. VCN now comes from a cascode replica over a sink replica on VBN. With the sink replica exactly as strong as its current needs, its drain voltage is undefined, and a scratch run with it regulated at 1.48 V. At 1.2 times the schematic gave 33 mV of margin, but only 4 mV at ff_hot with the sense mirror extracted (33 mV again with the sense mirror alone back on its schematic). Which drawn device moves the ratio was not isolated. A likely one is the VBP diode, drawn as four 10 um fingers, which copies into the 10 um VCN source more closely than one 40 um device. At 1.1 times the margin is 46 to 65 mV at the three corners with the sense mirror extracted (`signoff sim ... accuracy --samples 0`), and 2 to 60 mV over ten mismatch samples at ff_hot (`--samples 10`). The row is judged without mismatch, and a larger sample run may find cases below zero.

## Gain margin at 10 mA

The loop bench's gain margin was 9.6 dB at ss_cold, 1.95 V and 10 mA. The loop gain stayed near -10 dB from 10 to 20 MHz, then lost 100 degrees within an octave: Rz (10 kOhm) and the pass device's Cgs form a pole pair in the local loop through Cc. Rz of 1.41 x 24 um (about 5.6 kOhm) gives at least 18.5 dB at every corner and crossing, and the phase margin stays at 59 degrees or more.

## Supply rejection at 1 MHz

Rejection at 1 MHz and 10 mA is 2.7 dB at worst in the sign-off run with the core extracted (2.8 dB on the schematic), against the 20 dB stretch figure. The full-load loop gain is near unity at 1 MHz (crossover 1.3 to 2.5 MHz, printed as ugf_khz by the loop bench), and with no output capacitor the rejection there rests on the pass gate's coupling through Cgs and Cc against the 100 pF load. No size of the pass device or Cc that keeps the other rows met was found to reach 20 dB.

## Divider noise shares after extraction

The first circuit's noise deck also printed the divider's and Rz's share of the output noise from each resistor's own noise vector, to show that the poly resistors are noisy in ngspice. Extraction renumbers the divider's units, so the sign-off deck now prints the total alone. The shares are not printed by any run of the current files.

## Area

The drawn blocks' areas are the bounding boxes that `signoff run` reports on each block's own configuration: br_error_amp 9,215 um2, br_sense_mirror 11,872 um2 (about 1,500 um2 of it the two detector capacitors), br_divider 1,813 um2, so 22,900 um2 for the drawn core. br_pass is not drawn. As an estimate, its 500 fingers of 3.6/0.35 um at about 0.7 um pitch in rows 5.5 um tall take about 1,900 um2, or about 3,000 um2 with taps and a guard ring. Cc is now 5,780 um2 of MIM (four 38 x 38 um units) and Rz about 60 um2. With Cc placed over the pass device the block is near 5,800 um2, and side by side near 8,800 um2. The sense mirror is 16,303 um2 and the slew boost 1,127 um2 as drawn for this revision (their own sign-off runs).

## Model pass device fit

The model's pass device first used the EKV forward-less-reverse form with the square law. Fitted by hand to the gate sweeps of the model bench's pass run at VSD of 0.1, 0.3 and 0.55 V at tt, it missed by up to 48% (at 0.1 V and the highest gate drive), with its threshold pinned at the search's edge. Raising the softplus to a fitted exponent in place of 2, as velocity saturation does, and adding channel-length modulation brought every point from 10 uA to 20 mA within 9% in the same hand fit. The sweeps now start at a gate of 0 V, so that the fit also holds the dropout region, and the model bench's log in the sign-off run gives a worst error of 11.7% at tt, 11.3% at ss_cold and 8.8% at ff_hot, with the exponent at 1.33, 1.24 and 1.57.

## Model undershoot without the delays

The first model had a load-edge detector that conducted as soon as the output fell, and a bias that followed the pass current at once. Its undershoot at tt was 111 mV against 202 mV on the transistors, a 45% error (model bench run by hand on the tt netlist). The detector run shows that the detector's node must charge before its mirror conducts, about 0.23 us at 0.8 V/us and 0.14 us at 1.6 V/us, and the bias run shows the summing diode's node following a gate step as a logistic with a time constant near 0.5 us at the floor. With both in the model, each from its own run, the error is 10.1% at tt, 4.8% at ss_cold and 13.1% at ff_hot in the model bench of the sign-off run (`signoff run signoff/bombo_rail.toml`).

## What the model does not follow

In a trace of the model's step at tt, run by hand on that corner's parameters, the load-edge detector's node reaches 3.4 of the 3.9 pC that it needs, so the detector never conducts before the output turns. On the transistors it does act. A trial with the detector capacitor at 12 x 12 um moved the transistor undershoot from 202 to 238 mV at tt and left the model's at 222 mV. Cc as one unit in place of four moved the transistors from 202 to 265 mV at tt and from 236 to 285 mV at ff_hot, and the model from 222 to 232 mV and from 267 to 264 mV. So the model agrees on the nominal design within the 25% row, but it is not a tool for judging the detector's or Cc's size. The planted fault cc_one_unit is therefore held by the row model_step_target, on the transistor side of the model bench. (The trials were `signoff sim ... model --corner tt` and `--corner ff_hot` in a scratch copy.)

## Line step at no load

benches/line.sp moves VIN between 1.7 and 1.95 V in 1 us. At 0.1 mA the output moves by 173 to 195 mV at the three corners and at 10 mA by 18 to 33 mV (`signoff sim ... line --at load=...`). At no load the pass gate must follow VIN through Cc, which takes Cc times 0.25 V/us, about 2 uA, while the amplifier has 1.6 uA at its floor, so the gate lags VIN by about 15 mV and the pass current changes by a third. The row line_step_target holds it at the 250 mV load-step target. A faster line edge at no load will move the output further.

## Model state at time zero

The model first copied VIN into the gate in its own initial block. A testbench that set VIN in another initial block could run first, and the model then started from a gate at 0 V, so the disabled output sat at 0.3 to 0.7 V in the testbench's first trials. The model now takes the gate and the last input from VIN on its first step.

## Model quiescent current

The model's iq first held only the input current less the pass current, 7.9 uA at tt, which can't be set against the quiescent row's 19.5 uA, because the divider's current and the sense drain's draw on VOUT flow through the pass device. The sense drain's draw is now a load on the model's output node, from the regulator run, and iq is the input current less the load current. It reads 19.54 uA at no load and 1.8 V in the model testbench at tt, against 19.54 uA of input current in the model bench's regulator run.

## Line-step row refused

The first sign-off run with the line bench ended SIGNOFF FAIL, because the row set the corner's {vdd} while the deck drives VIN from its own PWL source. The row now gives its reason, that the deck moves the input itself from 1.7 to 1.95 V, and the run passes.

## Settling after an unload edge to no load

Unloading from 10 mA to 0 mA took 8.15 us to settle at ff_hot and 1.7 V in the circuit before this revision. The unload detector drove the pass gate to VSG = 0.31 V, and the output then discharged on the divider's 10 uA alone, dipped 107 mV low while the gate came back on the floor current, and settled slowly. Once the loop was slowed for 470 pF (see the next entry), every recovery also ended in a linear tail with a no-load time constant near 2.5 us, so whatever error the fast paths leave costs about 2.5 us per factor of e. These attempts were made, each in `signoff sim signoff/bombo_rail.toml step --at low=0 --schematic` at the three corners:

1. The pull-up drew its current through four, then sixteen, pass-finger replicas, so that it faded as the pass current fell. The overshoot from 0 mA rose to 265 to 290 mV at ff_hot and settling stayed at 8 to 9.5 us, because the output could then only discharge through the divider.
2. A PMOS clamp from the gate at a pass-finger replica of the no-load gate voltage, with its current mirrored onto VOUT. The clamp's onset is exponential, so the gate stopped 150 mV above its no-load value before the clamp took the amplifier's current, and the output dipped 72 mV when it returned.
3. A sink on VOUT set by the deficit of a replica's current below I_B/15. Its nanoampere mirrors took about 3 us to turn on and gave at most 7 uA, and settling stayed near 8 us.
4. Cut-off detectors with a gate hold and an output sink (the circuit now built). With the old 7.2 pF and the 1 uA floor they settled in 2.4 to 4.3 us, but in 5.4 to 6.2 us once Cc and the floor were changed for 470 pF.
5. The slew boost added to (4). It raises the bias while FB is more than about 10 mV above REF, which shortens the linear tail. Settling from 0 mA is 4.8 us at worst on the schematic (ff_hot, 1.7 V).

The cut-off detectors' references first sat on a floor-only copy of the summing diode, so that the boost could not move their trip currents. Settling from 0 mA then grew to 7 us with 26 to 71 mV dips, because on VBN the trip currents stay high while the bias decays after the unload edge, which makes the hold and the sink act at the right moment. They are back on VBN. The boost raises them too while the output is high, which only makes the hold and the sink act sooner.

## Load capacitance of 470 pF

At 470 pF and no load the output pole, the pass device's gm at the divider current over C_L, is near 100 kHz, and the loop had 33 degrees of phase margin at tt. These were tried in the loop deck with C_L as a parameter, at the three corners and 1.95 V:

1. Cc alone: 12.8 pF gave 45.0 to 48.4 degrees and 16.2 pF 52 to 54 degrees, but 16.2 pF broke the specification's step rows (undershoot 252 mV and unload settling 6.4 us at ff_hot).
2. Half the floor bias alone: 41.6 to 46.7 degrees.
3. A feed-forward capacitor of 5 to 20 pF across R1, with Rz cut to 1.4 kOhm to keep 10 dB of gain margin at 10 mA: 44.9 to 49.9 degrees, but its pole-zero doublet left a slow tail after the load edge (settling 2.5 to 4.4 us).
4. A large Rz (35 to 70 kOhm) for a zero near the no-load crossover: 45 to 54 degrees at no load, and the loop went unstable at 1 mA and above.

The circuit takes two thirds of IBIAS as its floor and 11.6 pF of Cc, for 48.8 degrees or more at 470 pF on the schematic.

## Load-edge detector ringing

The load-edge detector's pull-down was raised from eight to sixteen and thirty-two units to help the step from 0 mA. At 1.95 V, where the pass device is saturated and damps little, the output then rang on the load edge, rising up to 550 mV above its starting level at ff_hot (`signoff sim ... step --at low=0,0.1m --schematic`). The step deck's undershoot and overshoot did not show it, because they look for the lowest point after the load edge and the highest after the unload edge. The deck now prints the rebound past the starting level after each edge, held by rows at 50 mV. The pull-down stays at eight units, and the undershoot was cut instead by referring the detector to ground with pfet_01v8_lvt diodes (the next entry but one).

## VCN leg latched by mismatch

With one 10/1 source and a sink replica only 1.1 times too strong, 4 of 30 mismatch samples at ff_hot swept to a second DC state in the accuracy deck (`signoff sim ... accuracy --schematic`). The source was stronger than the replica, the stack took VCN to 1.56 V, the folding nodes rose to the pair's common source, and the output sat at 1.55 to 1.74 V at light load. A fresh operating point found the normal state, and ngspice's HSPICE-compatible mode, which sign-off uses, found the latched one. The 10/1 source had 1.85 mV of threshold sigma, about 12% of current at 3 sigma in weak inversion, against a 10% margin. The leg now has two 10/1 sources and a replica 1.2 times too strong, and the accuracy deck's 30 samples at each corner gave -7.3 to +6.9 mV about 1.4 V on the schematic.

## Load-edge detector headroom at ss_cold

The ground-referred string first used pfet_01v8 for its diode. At ss, -40 C and 1.7 V the diode and the NMOS below it need more than the input at the full-load bias, so the string carried only about 155 nA of the 1.38 uA asked, and the detector's threshold rose by up to 45% during a load edge. The diode and its copies are pfet_01v8_lvt. The undershoot from 0 mA fell from 290 to 271 mV at ff_hot on the schematic.

## Accuracy runs

Under the sign-off's HSPICE-compatible mode every point of a DC sweep starts its operating point afresh, and with the added detectors, hold, sink and boost each went through gmin stepping. An accuracy run on the extracted core took 80 s at tt and 106 s at ff_hot (rerun by hand in its folder under the sign-off's start-up file), against 8 s for the same deck in ngspice's own mode with the same results. The first sign-off run spent 1,334 s on the regulator's rows, and a few of the 101 points in 30 samples came out of gmin stepping unsettled, 60 mV off their neighbours (ss_cold, sample 12, 2.7 mA), which failed the lowest-output row. The accuracy and offset decks now set a guess of 1.4 V on VOUT and 0.7 V on FB, which removed the stepping at tt, and the load sweep takes 0.25 mA steps in place of 0.1 mA, 41 points for each input. A run takes about 38 s at ff_hot.

## Start-up time

Start-up from EN now takes 77 to 89 us with the core extracted (SR), and up to 94.4 us at ss, -40 C with the passives high (CR), against 30 to 32 us before and the 100 us limit. The floor is two thirds of what it was and Cc 1.6 times larger, so the amplifier slews the gate and the output more slowly. While the pass current is below the cut-off detectors' trip the output sink also draws its 10 uA, and the larger unload detector's pull-up acts against the rising output. The margin is small, and no change was made for it.

## Model after the change

The model bench's two-ramp fit of the load-edge detector found its response at 1.6 V/us less than twice that at 0.8 V/us, so the line through them crosses zero below zero slope and the bench stopped. The fit now clamps the threshold to zero. With the new parameters the model's output had not settled 20 us after an edge in its testbench (165 uV off at 1.7 V and 0.1 mA at tt), because the floor is lower and Cc larger, so the testbench waits 40 us. The model bench's step also started the model from off at time zero, and with start-up now near 80 us the model was still rising when the load edge came at 40 us (0.84 to 1.03 V in the datasheet's curve), while the transistors start from their operating point. The bench's undershoot error read 2.6 to 19.2% on that comparison. The model now starts up for 150 us before the step, and the error is 16.7 to 24.2% (`signoff sim signoff/bombo_rail.toml model` at the three corners), close to the 25% row at ff_hot.

## Detector chatter on the load edge

The datasheet's step curves show the output chattering at 10 to 20 MHz for about 0.5 us after a load edge, below its starting level, at ff_hot from 0.1 mA and at every corner from no load. The load-edge detector turns on and off as the output's slope crosses its threshold. The rebound rows look only above the starting level and do not see it. The light-load revision made no change for it, and the next entry replaces the detector. The ringing rows now hold it at 1.5.

## One fast path in place of the edge detectors

The load-edge detector of the light-load revision pulled the pass gate through a keeper and a gain of sixteen, and the output chattered at about 14 MHz after every load edge. Current injected into the pass gate flows through Rz into VOUT above the Rz corner, so that path's return ratio is near K.C_d.(1 + gm.Rz)/C_L. It passes 1 from about 0.1 mA, and it grows as the pull-down raises the pass current, so a keeper followed by a high gain becomes a relay. Any gate injection small enough to keep that ratio under 0.3 adds less than a tenth to Cc's own coupling. The load-edge path of br_fast_path therefore injects into the summing node VBN in place of the gate: the amplifier's tail and sinks rise together, and the amplifier decides which way the gate moves. The unload-edge pull-up stays on the gate, because it lowers the pass current and gm.Rz with it, so its own loop weakens as it acts.

These attempts were made, each with `signoff sim signoff/bombo_rail.toml step --schematic --samples 0` over both inputs, 0 and 0.1 mA and 10, 100 and 470 pF. The ringing ratios come from the step deck's waveforms, by the same definition as the rows.

1. The old detectors moved unchanged into the new block: ratios of 2.6 to 7.5 on the load edge at tt.
2. No fast path at all: every ratio at or below 1.41, but 225 to 285 mV of undershoot from 0.1 mA, 390 to 472 mV from 0 mA, and 13 to 20 us to settle after unloading to 0 mA with 100 and 470 pF (tt and ff_hot).
3. The slope sensor (the ground-referred string at I_B/15) copied eight times into VBN for each direction, with the cut-off detectors, the gate hold and the output sink kept: ratios up to 2.30 after a load edge from 0 mA with 100 pF at ff_hot, and 256 to 266 mV of overshoot at ff_hot against the 250 mV target.
4. Twenty-four copies for the rising output: overshoot 244 mV, ratios up to 1.74, but the quiescent current rose to 25.2 uA at tt and the phase margin with 470 pF at no load fell to 33.5 degrees at ff_hot, 1.95 V. The copies sit at 1.2 V of VSD against 0.4 V in their diodes, so channel-length modulation adds about a fifth of their standing current to I_B, and 32 copies raised the floor 1.6 times.
5. Larger gains on either side (12, 16 or 24 copies on both, 48 on the rising side alone, or 5 falling against 24 rising) oscillated at 7 MHz at 10 mA with 470 pF, or rang after a load edge from 0 mA with 100 pF (ratios from 1.96 to 313 at ff_hot).
6. The string at I_B/60, with the copies' standing current cancelled by diode units beside the summing diode: quiescent current 19.8 uA and ratios at most 1.42, but 254 to 268 mV of overshoot at ff_hot with 100 pF and 322 mV with 10 pF at 1.95 V.
7. Forty-eight rising copies behind a limiter on VBN: overshoot 252 to 262 mV at ff_hot. The review showed that the limiter's gate carries the boost that it was meant to cap, so it limited nothing, and the unload edge with 470 pF rang with a 60 to 71 mV rebound (design review, W1).
8. The load-edge boost of (6) with the light-load revision's unload pull-up on the gate, its bias on a node of its own: ratios at most 1.47 at the three corners, overshoot 149 to 188 mV at ff_hot with 100 pF. This is the circuit now built, with the keeper and the floor share of the next two entries.

## Unload pull-up during start-up

With four keeper units the unload pull-up's threshold at the floor bias, I_B/15 over 3.5 pF, is about 0.013 V/us, and the output rises at about 0.05 V/us during start-up, so the pull-up fought the amplifier and start-up took 61 to 66 us on the schematic (`signoff sim ... function --schematic`). Six keeper units gave 45 to 50 us, and 61 us at ss_cold with the passives high (crossings), and eight gave 36 to 42 us but 5.4 to 5.7 us of unload settling with 470 pF at ff_hot. The keeper is six units, and a quarter of a floor unit (XUNF) is added to the pull-up's bias, which raises its threshold at the floor to about 0.07 V/us and leaves it near 0.85 V/us at 10 mA. Start-up is 31 to 41 us over the three corners and that crossing on the schematic, and 33.7 to 37.0 us (43.6 us at that crossing) with the core extracted in the sign-off runs. The quiescent current is 20.2 and 20.7 uA at tt (1.7 and 1.95 V).

## Steps from no load after the change

From 10 uA the pass gate must move about 0.3 V, two decades at about 0.13 V each, before the pass device carries 1 mA, and a 10 mA/us edge into 100 pF needs that within about 70 ns. Cc couples 0.74 of the output's fall into the gate, so the output falls near 0.4 V unless another path supplies the gate's charge first. The summing node VBN carries about 16 pF of gate, and a probe of the schematic at ff_hot showed VBN 11 mV up 80 ns into the edge, when the output had already fallen 343 mV (design review, X1). Injecting the boost straight into the amplifier's tail and folding nodes, through new ports on br_error_amp, lowered the undershoot from 0 mA at ff_hot only from 420 to 375 to 409 mV on the schematic (410 mV with the core extracted in the sign-off run, after the Rz change below), with ratios up to 1.62 at 10 pF, so the amplifier was not changed. The relay that this revision removes gave 320 mV with the core extracted. A gate path that acts within 25 ns needs the gain that rings (attempt 5 above), so the rows for steps from 0 mA stay in `signoff/pending` with their figures.

## Model of the load-edge boost

The model's load-edge path was a gate current with a gain, a threshold and a turn-on charge from a detector run with the amplifier at balance. The boost acts on the bias, so the run now holds the amplifier 0.3 V off balance and reads the growth of its sink limit. As a gate current the model read 16.1% at ff_hot on the schematic. As an addition to the bias's own logistic, without the sensor's turn-on charge, it read 21.6% at ff_hot with the core extracted (the model's dip too small), and with the charge 16.5% (too large), 11.6% at tt and 7.0% at ss_cold (`signoff sim signoff/bombo_rail.toml model` at each corner). Ramps twice as fast fit a gain near zero at ff_hot, which follows the circuit less, and were not kept. The model keeps the charge, so its undershoot errs high, and the 15% target stays in `signoff/pending`.

## Gain margin with 470 pF at ss, -40 C

The first sign-off run of this revision gave 7.4 dB of gain margin at 10 mA with 470 pF at ss, -40 C with the passives high and 1.95 V (`signoff run signoff/crossings.toml`), against 10 dB. The load-edge boost's copies take about 1 dB of it on the schematic (9.4 dB without them), and the rest is the pole pair of Rz and Cgs in the local loop through Cc. Rz of 4.9 kOhm gave 11.5 dB and 4.4 kOhm 13.5 dB on the schematic, with the no-load margin at 470 pF unchanged at 47.5 degrees at ff_hot (`signoff sim ... loop --schematic`). Rz is 4.4 kOhm, and the crossing now gives 12.8 dB with the core extracted.

## Undershoot target at ss, 105 C

The 0.1 to 10 mA step at ss, 105 C and 1.7 V reads 254.7 mV with the core extracted against the 250 mV target, met at 242 mV by the relay that this revision removes. On the schematic a sensor of 30 x 30 um gave 252.3 mV, ten copies 252.1 mV, and both 251.1 mV with a ringing ratio of 1.98 from no load at ff_hot (`signoff sim signoff/crossings.toml step --corner ss_hot_low`). The row stands in `signoff/pending` with its figure.

## Unloading to no load into 10 pF

From 10 mA to no load into 10 pF the output rises about 420 mV as the load reaches zero, because the pass current can't fall to the divider's in the edge's last 100 ns. The unload pull-up and the hold then leave the pass device off while the sink and the divider discharge 10 pF, and the output falls below 1.1 V before the gate returns. The ringing ratio reads 1.82 at ss_cold and 1.95 V with the core extracted (SR). On the schematic (`signoff sim ... step --at low=0 --at cl=10p --schematic`) the pull-up with twelve fingers reads 1.20 to 1.44 over the three corners, with eight fingers 1.15 to 1.71 and with six 1.10 to 1.76, worst at ff_hot each time, so a weaker pull-up trades ss_cold against ff_hot and was not taken. The row stands in `signoff/pending`.

## Supply rejection at 10 kHz and 10 mA

With a current-source load the output follows the input with the loop open, so the rejection at 10 kHz is the loop gain there, which is Gm over the 11.6 pF of Cc at the full-load bias. The loop bench read 37.4 dB of loop gain at 10 kHz and 10 mA at ff_hot, and the rejection deck 37.3 dB on the schematic (37.0 dB with the core extracted, SR). A second sense finger (N = 250) doubles the sense current's share of I_B, and these were tried in `signoff sim signoff/bombo_rail.toml psrr loop --schematic` at the three corners:

1. N = 250 with the 4.4 kOhm Rz: 40.5 to 44.6 dB, but the gain margin with 470 pF fell to 0.3 dB at ff_hot and 6.8 dB at tt. Above Cc's corner the loop gain is flat near Gm.Rz, so the doubled Gm took the margin.
2. N = 250 with Rz of 2.8 kOhm (1.41 x 12 um): 40.5 to 44.6 dB, with 18.6 to 19.0 dB of gain margin with 470 pF and 62.8 degrees or more at 10 mA. This is the circuit now built. With the core extracted the rejection is 40.8 dB at ff_hot, 1.7 V, and the gain margin with 470 pF is 13.4 dB at ss, -40 C with the passives high.
3. N = 250 with 3.3 kOhm (1.41 x 14 um), which gave a smaller dip after unloading to no load: 8.3 dB of gain margin with 470 pF at ss, -40 C with the passives high, against 10 dB.

The quiescent current rises by the sense current at no load, to 20.96 uA at tt and 1.95 V with the core extracted, against the 21 uA target.

## Folding nodes with the sense mirror drawn

The folding nodes sat 38.6 mV above 4 kT/q at ff_hot on the schematic, but 8.8 mV with the core extracted (SR) and 3.0 mV at ff, -40 C (CR). With each drawn block extracted alone (`signoff sim ... accuracy --corner ff_hot`), only the sense mirror moved the figure, to 8.2 mV. The VBP diode is drawn as four 10 um fingers, and the schematic gave it as one 40 um device. The VCN leg's two 10 um sources copy it, and at 10 um they match a 10 um diode finger exactly, while against one 40 um device their narrow-width shift had made them weaker. Written as four fingers, the schematic gave 8.3 mV as well. The diode is now written as drawn, and MNN runs at twice its former current density (1.25/0.25 um), which lifts VCN by about n.UT.ln 2 and leaves MNR's ratio, and so its guard against the latched state, as it was. With the core extracted the margin is 23.8 mV at ff, -40 C and 31.5 mV at ff_hot. The pass gate's margin at 10 mA and ss_cold falls from 0.159 to 0.081 V.

## Output sink after unloading to no load

With N = 250 and the smaller Rz, the output at ss, 105 C and 1.95 V dipped 10.2 mV below its level after the 10 to 0 mA edge, just outside the 10 mV band, and took 6.32 us to settle, against 4.20 us before (`signoff sim signoff/crossings.toml step --corner ss_hot_low`). After the gate hold lets go, the gate overshot toward the pass current's higher values, KX tripped and the output sink turned off while the output was still about 70 mV high. The amplifier then pushed the gate to its upper limit, the output fell on the divider's current alone, and the gate had to come back about 35 mV on the floor bias as the output reached 1.4 V. On the extracted netlist ten KX fingers in place of twelve (trip near 5 uA) gave a 5.9 mV dip, and fourteen 11.6 mV. The detector has ten fingers, and that corner settles in 4.39 us. At ff_hot, where the amplifier's upper limit leaves the pass device near the divider's current, the output now approaches from above more slowly, and the settling reads 5.35 us at 1.7 V (5.29 us at ss_cold before). That row stays in `signoff/pending`.

## Input-edge path

At light load the gate lagged a 0.25 V/us input edge, because Cc ties it to the output and the floor bias slews it, and the line deck gave 161 to 205 mV at 0 and 0.1 mA with the core extracted (`signoff sim signoff/bombo_rail.toml line --at load=0,0.1m,10m` on commit 4c159ee). br_input_edge couples VIN through 1.8 pF into a ground-referred string idling at 50 nA, copies the string's two diodes twice onto intermediate diodes, and mirrors those six times onto the pass gate, so K.C_S is 21.6 pF against Cc of 11.6 pF. K is nearly twice Cc + Cgd, because more than half of the charge arrives after a 1 us edge. Bleeds of 1.5 times the idle copies sit on both intermediate nodes, so both output copies into the gate carry nothing at rest. These were tried on the schematic at ff_hot (line deck at 0, 0.1 and 10 mA):

1. The first form with bleeds of 1.25 times and a pfet_01v8_lvt string diode: 106 to 108 mV at light load, and the output sat 26 mV high at no load. The lvt diode sat at 83 mV of VSG, below saturation, and its copies at full VSD carried more than their bleed, so the pull-down conducted 120 nA at rest. A standard PMOS diode put the level back on the circuit's without the path.
2. With that diode, the gain moved from the first mirror to the second (2 x 6 in place of 4 x 2): 93 to 94 mV. With the bleeds each intermediate node rests near its own rail and had to swing about 0.7 V before the path conducted, 0.35 us into the edge.
3. The output mirrors at 1/0.5 um, which cut that node's gate load, and the string at 50 nA: 75 to 82 mV on the schematic. This is the circuit now built. An lvt output mirror, which would swing less, leaked 130 nA at rest.

With the block extracted the worst figure is 91.0 mV (ff_hot, 0.1 mA), and 92.0 mV at ss, 105 C (`signoff sim signoff/crossings.toml line`). The block adds 0.30 uA at tt. After each edge a deviation of the other sign, 47 to 75 mV, follows from the charge that arrives late. Only 43 to 44% of K.C_S.dVIN arrives within the edge (the block's own row holds 40%), and with 30 mismatch samples that share spreads from 30 to 57%. The path is class B with a dead zone, so it adds nothing to the rejection at 10 kHz at light load, which stays near 15 dB at no load. The first drawing failed the latch-up rule LU.2 in the middle of its NMOS row, and a tap strip between sections fixed it.

## Current limit

With the output shorted through 0.1 Ohm at 10 mA nothing limited the pass current: the short deck read 86, 112 and 148 mA at ss_cold, tt and ff_hot, and after release the output rose to 1.75 V at ff_hot (`signoff sim signoff/bombo_rail.toml short` on commit 4c159ee with the deck's first form). br_limit has a sense finger of its own, a 501st pass finger with its own drain, because the summing diode also carries the fast path's dynamic bias and a limiter fed from it would trip on fast load edges. A 10:1 NMOS mirror and a 1:1 PMOS mirror bring a tenth of its current to LN, where twelve FI units sink a threshold of 4 uA without a reference leg of their own. The excess goes into a small NMOS diode, five copies of it drive a PMOS diode, and twelve copies of that pull the pass gate up, a gain of 6 on the excess sense current. Below the onset LN sits near ground, so the block draws only its sense current at rest (0.04 uA at tt). These were tried, each in the short deck at tt:

1. The plan's proportional limiter on a copy of I_B, gain 20 with 2 um long devices: it oscillated in the short, with a mean of 5 mA and bursts near 100 mA. The amplifier's sink grows with the pass current, so the gate alone has a right-half-plane pole of a few megahertz, and a limiter slower than that loses.
2. An integrating limiter, a capacitor on LN with and without a steal from VBN: a relaxation cycle, with VBN pulled to ground, from windup at the onset and a slow pull-down at the floor bias.
3. A fast limiter, every node at microamperes on small devices (the circuit now built). Gains of 15 rang at ff_hot on the schematic, and 8 left 32.9 degrees and 6.7 dB at tt once extracted, so the gain is 6, and 4/2 PMOS mirror units rang where 2/0.5 units do not.

In `signoff run signoff/bombo_rail.toml` on commit 3164f62 (the circuit of f9c4a05) the short holds 33.1 to 35.2 mA (mean from 2 us after the short until release), the output peaks at 1.414 to 1.418 V after release into 10 mA and is within 2% 20 us later, the output at 12 mA is 1.4001 to 1.4007 V at the three corners and 1.3940 to 1.4066 V over 30 mismatch samples at tt (the samples row runs at tt alone). The limit loop, broken at the limiter's sense gate in `benches/limit_loop.sp`, crosses at 31 to 40 MHz in a short (limit_ugf_mhz) with 49.7 degrees and 9.7 dB at ff_hot, below the 10 dB that its stretch row asks. Released into no load, the output at tt was 1.368 V 20 us later; a trace of the helper that built the block put the gate near 0.46 V during the short and the pass device cut off after the release's kick, held by the cut-off hold of br_fast_path. That trace was not rerun here. Since the pull-up's limit (chatter on release from a short, below) the same row reads 1.3992 to 1.4005 V. The peak input current in the short's first microseconds, before the limit acts, is 87 to 143 mA (iin_peak_ma in the same run).


## Operating points of the accuracy deck with the limiter in

With br_input_edge and br_limit in, one mismatch sample of the accuracy deck took about 11 minutes at tt under the sign-off's HSPICE-compatible mode, against about 40 s before, and CI would have run past its 30 minutes. In that mode the step from one sweep point to the next fails at nearly every point (31 of 41 at tt even without the limiter; `.option itl2=1000` did not change it), so every point starts from the guess in `.nodeset`. Without the limiter that start converged through dynamic gmin stepping in a fraction of a second. With it, gmin stepping stalled near 4e-8 S and 34 of 41 points at tt needed source stepping, 87 s for one input. The same deck in ngspice's default mode, where each point starts from the last, took 4.6 s. Removing guesses one at a time from a full set of the blocks' named nodes (each op at 0 to 10 mA and 1.7 and 1.95 V, tt, extracted) left eight that were needed at tt, but mismatch samples still stepped at every point, because the input-edge path's ERU and EFD and the limiter's PU rest in dead zones where mismatch moves them by hundreds of millivolts (ERU 1.64 V at ss_cold, 1.40 V in its first sample). Skipping gmin stepping (`gminsteps=0`) sent four points to the transient fallback, one of them to an output 2.5 mV off, and was dropped. A PMOS keeper on PU, which holds it at VIN at rest, fixed the schematic but not the extracted block, and was not kept. A first guess of every named node of the blocks at ss_cold, 1.7 V and 5 mA, less ERU, EFD and PU, stepped no point at tt and ff_hot in `signoff sim` with six samples, but the whole run on commit 3164f62 still found two samples at ss_cold that fell back to a transient operating point at 1.95 V, and the rejection deck fell back at ss_cold and 1.95 V: half the named nodes follow VIN one for one. The guess now gives those nodes as offsets from vdd ({vdd-1.23} for the pass gate), and the accuracy deck sets its input with `alterparam vdd` and `reset` in place of `alter`, so the guess follows the input; the mismatch draws stay those of the sample (sample 15 gave the same outputs to five digits). With it `signoff sim` with 30 samples at ss_cold stepped no point at all. The offset, 12 mA, rejection, loop and line decks carry the same guess, the line deck's at its 1.7 V start; the loop deck fell back at ss_cold and 1.7 V without it, and found no crossover at one load.

## Chatter on release from a short

The datasheet's short-circuit curve showed the output chattering between about 0 and 1.2 V for 0.5 us, with a period near 21 ns (about 48 MHz) in the short deck's waveform at ff_hot, after the short's release into 10 mA, at every corner, while the release rows (peak, and the output 20 us later) passed. Runs of the short deck at ff_hot with one block's output cut at a time (`benches/short.sp`, extracted core, fast path as its schematic) found the unload pull-up of br_fast_path alone: with XWFQ's drain cut the output rose cleanly, while cutting the load-edge sensor, the output sink or the gate hold changed nothing. Released from a short, the output charges at the limiter's current less the load, (33 - 10) mA into 100 pF or about 230 V/us by hand, the pull-up's sensor answers with up to 350 uA into the gate (346 uA at ff_hot, measured at a 0 V source in the switch's place on the fast path's schematic), and the amplifier, with FB far below REF, pulls the gate back with its full sink: a relay with delay, as in R1. The switch XWEN that turns the pull-up off while the gate hold acts now also limits its current: one 2/0.5 device in place of six 2/0.15 fingers, about 56, 84 and 123 uA at ss_cold, tt and ff_hot. A new stretch row, `release_ringing`, prints the ringing ratio of the release (`ringing.ctl` on the output from the release until it stays within 10 mV), which read 9.7 to 18.4 before the change.

Five limits were run with the step deck at every load capacitance and both levels, and with the short deck, at the three corners and both inputs (extracted core, the device changed in the extracted netlist): 0.42/0.5 (about 25 uA at ff_hot), 0.84/0.5, 1.26/0.5, 2/0.5 and 3/0.5. The smaller the limit, the lower the release's ringing ratio (1.37, 1.41, 1.47, 1.53 and 2.23 at ff_hot) and the higher the overshoot at 0.1 mA (244, 237, 230, 223 and 217 mV into 10 pF at ff_hot against the 250 mV target). 1.26/0.5 was tried first, in a whole `signoff run signoff/bombo_rail.toml`: it took the overshoot from no load into 100 pF to 255.2 mV at ff_hot and 1.7 V, past the 250 mV target row, so 2/0.5 was kept (246.1 mV there, and a ringing ratio of 1.41 to 1.53 on release, `signoff sim` of the step and short decks at the three corners). That run also found the loop deck's operating point falling back to a transient at ss_cold and 1.7 V, one load without a crossover, and the loop deck now takes the accuracy deck's guess. With 2/0.5 (the same `signoff sim` runs) the overshoot from no load into 10 pF fell from 449 to 323.4 mV (ff_hot, 1.95 V) and that step's ringing ratio from 2.03 to at most 1.17, so the pending row zero_cl_ringing_unload is met, and the output released into no load now reads 1.399 to 1.401 V, which meets the stretch row release_noload_output. Settling after the 10 to 0.1 mA edge with 470 pF went from 5.17 to 5.31 us and after the edge to no load into 100 pF stayed near 5.3 us, both rows that already stood in signoff/pending.

## The input-edge path at rest under mismatch

In `signoff run signoff/bombo_rail.toml` on commit 7d0d7b7 (and in CI on f02b6ed, with the same figures) the output rows hold, but at ss_cold three of the 30 mismatch samples sit 20 to 24 mV low at no load and 1.95 V (1.3763 V in sample 17), and the low output row's mean less three sigma reads 1.3742 V against 1.372 V; the high row reads 1.4171 V. An operating point of sample 17 at 1.95 V and no load has the input-edge path's ERU at 1.01 V, 0.94 V below VIN: its bleed, 1.5 times the idle copy at nominal, falls below the copy in that sample, so ERD conducts at rest and six copies of it pull the pass gate up while the amplifier, at its floor bias, must sink them. The copies and bleeds are 1/1 and 2/1 devices at tens of nanoamperes, in weak inversion, where 18 mV of threshold difference, three sigma of a 1/1 pfet_01v8, halves a current at -40 C (by hand, with n = 1.3). The string's idle current is set by a replica of its gate-source loop (ERB and ERN against ECG and EGN), not by a mirror, and the bleed comes from a separate diode (EPB), so the three sigma ratio of copy to bleed reaches about two by hand (threshold sigmas of the kit's mismatch rule), against the 1.5 that the bleed allows. The earlier run (SR on 3164f62) drew other samples (the pull-up's switch changed the number of devices, and with it every later device's draw) and read 1.3876 and 1.4068 V. A larger bleed ratio widens the path's dead zone and takes its charge below the block's 40% row (42.7% then), and larger copies slow ERU.

The block's own bench now holds the path's rest current into the gate over 200 samples (`rest_gate` in signoff/br_input_edge.toml), and the regulator's rest deck the output at no load over 200 samples at every corner and at the two cold crossings (`rest_samples_high` and `rest_samples_low`). On the drawn block of commit 1ff54ba both failed: `signoff sim signoff/br_input_edge.toml input_edge_rest` read 125.4 nA at ss_cold and 11.6 nA at tt at mean + 3 sigma against 5 nA, and `signoff sim signoff/bombo_rail.toml rest` at ss_cold read 1.3718 V at mean - 3 sigma against 1.372 V. A probe copy of the block, with every copy a device of its own and current meters on both sides of ERU and EFD (run with `signoff sim` outside the project and not kept), put the cause in two parts. The copy-to-bleed ratio of the rising side was 1.10 at ss_cold and 1.95 V on nominal devices, not 1.5, because the string and the bleed came from different references (the replica loop and EPB) whose ratio moves with the corner, and because the copies sit at nearly VIN against their diode's 0.5 V. Over 200 samples its logarithm had a sigma of 0.20, and 33% of the samples had the copy above the bleed. By hand the sigma is dominated by ERP against ERL, 1/1 PMOS devices in weak inversion. Three attempts:

1. (Commit b8f05ab records it.) Each bleed taken from the string's own diode on the other side, ERL as five 2/1 copies of EGP and EFL as five 2/1 copies of EGN, 2.5 times the idle copy. Copy and bleed then follow the same string current, and an edge that raises one side's copy cuts the other side's bleed. With it `signoff sim` of the accuracy deck at ss_cold with 30 samples read 1.3927 to 1.4071 V (the outliers gone), the block's own run PASS with 43.0%, and the quiescent current at tt was unchanged (20.01 and 20.48 uA). But the line deck at ff_hot and no load went from 82 to 148 mV: after the rising edge the output fell to 1.251 V, because the five bleed gates add about 90 fF to EP, a 50 nA node, which then recovers slowly and leaves the pull-up on after the edge. With ERQ and EFQ at five copies in place of six the same case read 115.5 mV, and at four 94.5 mV at no load and 95.8 mV at 0.1 mA (ff_hot), within the 100 mV row but with 4 mV to spare and with the block's charge at 29 to 31% of the 12-copy reference (43.5 to 46.5% of its own eight). With no time left in the stop for the crossings and the documents that a gain of eight would change, the block went back to the drawn form.
2. The same circuit with larger bias devices (ERP, ERL and EPB at 1/4, ERB, ERN and EFL at 2/2, EGP and EFC at 4/2). The ratio's sigma fell to 0.12 and no sample of 200 turned on, but the ratio spread over the corners and inputs from 1.5 to 3.8, so the dead zone at ff_hot took the probe's rising share to 35%, below the block's 40% row. Not kept.
3. A second string on the same EBG, without the capacitor and with two units of each device, as the bleeds' reference. Each bleed mirrors that string's diode on its own side, so the ratio is set by device count (1.5) and tracks the sensor at every corner. The sensor's devices on GE went to 4/2, the largest that GE carries without losing charge to its own swing. On the probe the rising ratio's sigma at ss_cold fell to 0.046 and its mean sat at 1.25 (4.9 sigma), the falling side at 1.5 with 0.062. The wider, tracking dead zone took the probe's worst rising share from 44.5 to 41.8%, so a MIM from VIN to each reference diode (ERK on ESP, EFK on ESN) now lowers the bleed of the side that an edge turns on while the edge lasts (43 to 45% with 8 x 8 um on the probe). Drawn, the block read 38.9% at ss_cold, because ERU carried 34 fF of wiring against 18 fF before. Folding the bleeds into 8 um fingers took it to 39.9%, and ERK at 14 x 14 um to 40.4%. In that form (commit c3c0a4f) the regulator's rows held at the three corners, but CR failed `line_step` with 103.8 mV at ss, 105 C and 0.1 mA, against 92.2 mV before. The block's share at ss, 105 C read 33.4% rising and 34.0% falling against 37.7 and 40.6% before (a corner added for a run outside CI). The falling side had lost most, to the gate load of EGP and EFC at 4/2 on EP. A gain of 7 in place of 6 (K = 14) made the line step worse, 111.6 mV at no load, because the charge that arrives after the edge grows with it. On the probe the string's idle current set the rest: at 1.5 times (EFB 0.9/10) GE follows the edge sooner, while ERK and EFK hold the bleeds down during it, so the dead zone no longer grows with the current. The probe then read 39.6% rising at ss, 105 C, as the path before this change did on the same probe, with smaller tails at every corner but on the falling edge at ff_hot (28.6% against 27.5%). EGP and EFC at 6/1.5 keep the falling ratio's sigma at 0.059 with less gate area than 4/2, and ESP and ERL at 8/2 give ECG and ESC nearly the same drain headroom at ss_cold and 1.7 V (79 and 69 mV). Over 200 probe samples at 1.95 V the rising ratio then sits at 4.6 sigma or more at the three corners and the falling one at 6.8 or more. At ss_cold and 1.7 V the rising one sits at 5.5 sigma, and the falling one was run there only with ESP and ERL at 8/4 (5.5 sigma). This is the circuit now built.

With it `signoff run signoff/br_input_edge.toml` passes on commit 4906e98 (the circuit of 1c3d512, with the rest row at every corner), with `edge_share` at 40.3% (ss_cold) and `rest_gate` at 0.17 nA (ff_hot, leakage). `signoff run signoff/bombo_rail.toml` reads 1.3924 to 1.4067 V on the output rows and 1.3920 to 1.4080 V on the rest rows over 200 samples, with no sample more than 8 mV from 1.4 V, and `signoff run signoff/crossings.toml` 1.3926 to 1.4082 V on the rest rows at the two cold crossings. A corner at tt and -40 C, run once outside CI on commit c3c0a4f (the same rest state), read 1.3927 to 1.4081 V. The line step is at most 86.9 mV (ff_hot, 0.1 mA) in SR and 91.9 mV in CR (ss, 105 C, 0.1 mA), against 91.1 and 92.2 mV before, and the quiescent current at tt and 1.95 V is 20.79 uA against 20.48 uA, for the second string and the larger idle current.

## Second string held by its enable device at ff_hot

The first probe of the second string had an enable pull-up on ESP like EUB on EP, a 1/0.15 PMOS with its gate at EN. At ff_hot its off current fed ESP beside the 40 nA diode, so the rising bleed fell to the copy and the dead zone closed: 0.6 nA of margin at 1.7 V, and 115 of 200 probe samples on at 1.95 V. The string carries no current once FI falls with EN, so ESP needs no pull-up. In the next probe form (the sensor at 4/2) the margin at ff_hot and 1.95 V read 2.4 nA with the device and 29.3 nA without it, and the block has none.

## Rest rows sampled at one corner

The rest rows first ran their 200 samples at tt alone, because a row of the project's own with `samples` runs mismatch at the typical corner unless it lists its corners. `signoff run signoff/bombo_rail.toml` on c3c0a4f printed them at tt only. Both rest rows and `rest_gate` now list tt, ss_cold and ff_hot, and the crossings' rest rows list ff_cold_low and ss_cold_rc_high.

## Planted faults too slow for CI

With the limiter in, the run of `signoff run signoff/bombo_rail.toml` on commit 645c9c9 spent over seven minutes a corner on pair_standard_vt, whose accuracy deck, with the pair on standard-threshold devices, reaches almost no operating point from the guess and falls back point by point, and about 330 s on cc_one_unit, whose model bench reruns at every corner on two threads (times from the run's log files). Together with the crossings, CI would have run near 28 minutes by a sum of the two runs' times. pair_standard_vt now fails the amplifier's own gain row in signoff/br_error_amp.toml (46.9 dB at ss_cold against 54 dB), and cc_one_unit the step deck's undershoot target (323.0 mV at ff_hot), each found first with `signoff sim` on a patched copy. In CI on f02b6ed the faults of signoff/bombo_rail.toml took 40 s, and the whole of CI 1,270 s. The model bench lost its planted fault: its rows still run in every sign-off, but no patch proves that they see a change of Cc.
