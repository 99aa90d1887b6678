# bombo-rail datasheet

bombo-rail is a capacitor-less low-dropout regulator in SKY130 for an always-on domain. It supplies 1.4 V at 0 to 10 mA from a 1.7 to 1.95 V input into 10 to 470 pF, and holds the output within ±2% without trim over process, supply, temperature and mismatch. A sense finger beside the pass device copies its current at 1:500 into the error amplifier's bias, on top of a floor of two thirds of IBIAS, so the regulator draws about 20 uA at no load and its loop is fast at full load. Two edge detectors, off at rest, help the pass gate on fast load edges. After an unload edge to no load, a cut-off detector holds the gate near its no-load value and a 10 uA sink discharges the output, and a slew boost raises the amplifier's bias while the output is more than about 20 mV high.

A real-number SystemVerilog model (`model/bombo_rail.sv`) stands in for the transistors in chip-level simulation. Its parameters come from block simulations at each corner (see [Model](#model)).

## Block diagram

```
 VIN ──────────┬──────────────────────┬─────────────────────┐
               │                      │                     │
        ┌──────┴───────┐  VBP VBN ┌───┴──────────┐   VG ┌───┴────┐
 EN ───►│ sense mirror ├─VCP VCN─►│ error amp    ├──┬──►│ pass   ├──┬── VOUT
 IBIAS─►│ (floor + I/N)│          │ REF  FB      │  │   │ Cc, Rz │  │
        └──────▲───────┘          └──▲────▲──────┘  │   └────────┘  │
               └──────────── VG ─────┼────┼─────────┘               │
 VREF ───────────────────────────────┘    │        ┌──────────┐     │
                                          └── FB ──┤ divider  ├─────┘
                                                   └──────────┘
```

The error amplifier is a folded cascode with a pfet_01v8_lvt input pair. The pass device is 500 fingers of pfet_01v8, 3.6/0.35 um, compensated by 11.6 pF of MIM capacitance in series with 4.4 kOhm. The divider is eight res_high_po units and halves the output. The slew boost (br_boost) is a small pfet_01v8_lvt pair on FB and REF that adds to the amplifier's bias.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VIN | supply | input, 1.7 to 1.95 V |
| GND | supply | ground and substrate |
| VOUT | output | 1.4 V, 0 to 10 mA |
| EN | input | enable, VIN-level CMOS, high to run. Low turns every bias off and pulls the pass gate to VIN. |
| VREF | input | 0.7 V reference, into a gate only |
| IBIAS | input | 1 uA bias current pushed into the pin |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Input voltage | 1.7 | 1.8 | 1.95 | V |
| Load current | 0 | | 10 | mA |
| Load capacitance | 10 | 100 | 470 | pF |
| Temperature | -40 | 27 | 105 | C |
| VREF | | 0.7 | | V |
| IBIAS | | 1 | | uA |

## Electrical characteristics

Min and max are taken over the three sign-off corners, tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C, passives low) and ff_hot (1.95 V, 105 C, passives high). Typ is tt. Rows that name an input were run at 1.7 and 1.95 V at each corner. Source E is the regulator with br_error_amp, br_sense_mirror and br_divider extracted from their layouts (capacitance only) and br_pass as a schematic, and M is the model.

Runs:
- SR: `signoff run signoff/bombo_rail.toml`, as `.ci/run` runs it on a clean clone.
- CR: `signoff run signoff/crossings.toml`, five more corners.
- BD: `signoff run signoff/br_divider.toml`, the divider block alone, extracted.

The load capacitance range is that of the rows run at 10 pF and 470 pF (SR): phase margin at least 49.6 degrees and gain margin at least 13.7 dB at every load, and the 0.1 to 10 mA step within 300 mV. Settling after the 10 to 0.1 mA edge takes up to 5.65 us at 470 pF, over the 5 us that the step rows ask for at 100 pF. With 1 nF the phase margin at no load falls to 36 degrees.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Output voltage, mean ± 3 sigma of 30 samples | 0 to 10 mA, 1.7 to 1.95 V | 1.3922 | | 1.4083 | V | SR, E |
| Output voltage, nominal | 0 to 10 mA, 1.7 to 1.95 V | 1.3989 | 1.4001 | 1.4006 | V | SR accuracy, E |
| Load regulation | 0 to 10 mA, worst input | 0.041 | 0.041 | 0.085 | mV/mA | SR, E |
| Line change | 1.7 to 1.95 V, worst load | 0.052 | 0.152 | 0.204 | mV | SR accuracy, E |
| Amplifier input offset, sigma | 10 mA, 30 samples | | 1.12 | | mV | SR, E |
| Amplifier input offset, sigma | no load, 30 samples | | 1.09 | | mV | SR, E |
| Amplifier input offset, mean | 10 mA, 30 samples | | -0.09 | | mV | SR, E |
| Divider current | 0 to 10 mA | 8.70 | 10.45 | 12.71 | uA | SR, E |
| Quiescent current | no load, 1.7 to 1.95 V | | 19.8 to 20.2 | | uA | SR, E |
| Undershoot | 0.1 to 10 mA in 1 us | 152.6 | 187.5 | 215.8 | mV | SR, E |
| Overshoot | 10 to 0.1 mA in 1 us | 98.6 | 123.9 | 139.2 | mV | SR, E |
| Settling to 10 mV after the load edge | | 1.07 | 1.25 | 1.43 | us | SR, E |
| Settling to 10 mV after the unload edge | | 1.61 | 2.27 | 3.33 | us | SR, E |
| Undershoot | 0 to 10 mA in 1 us | 235.8 | 292.3 | 319.8 | mV | SR, E |
| Overshoot | 10 to 0 mA in 1 us | 123.0 | 153.4 | 175.1 | mV | SR, E |
| Settling to 10 mV after the load edge | 0 to 10 mA | 1.09 | 1.25 | 1.46 | us | SR, E |
| Settling to 10 mV after the unload edge | 10 to 0 mA | 2.13 | 4.13 | 5.23 | us | SR, E |
| Undershoot, 3 us after the output enters its 2% window from EN | 0 to 10 mA in 1 us | 231.7 | 286.0 | 313.8 | mV | SR, E |
| Undershoot and overshoot | 0.1 to 10 mA and back, 10 pF and 470 pF | 90.2 | | 210.8 | mV | SR, E |
| Line step deviation | 1.7 to 1.95 V and back in 1 us, 0.1 mA | 172 | 180 | 187 | mV | SR, E |
| Line step deviation | the same at 10 mA | 30 | 40 | 52 | mV | SR, E |
| Phase margin | 0, 10 uA, 100 uA, 1, 3 and 10 mA, 100 pF | 74.3 | 75.1 | 88.6 | deg | SR, E |
| Phase margin | the same loads, 10 pF and 470 pF | 49.6 | 50.9 | 89.0 | deg | SR, E |
| Gain margin | the same loads, 100 pF | 20.9 | 22.9 | 39.1 | dB | SR, E |
| Gain margin | the same loads, 10 pF and 470 pF | 13.7 | 16.0 | 71.8 | dB | SR, E |
| Supply rejection | 10 kHz, 10 mA | 37.0 | 39.6 | 43.0 | dB | SR, E |
| Supply rejection | 1 MHz, 10 mA | 1.7 | 2.6 | 4.5 | dB | SR, E |
| Output noise, .noise estimate | 10 Hz to 100 kHz, 10 mA | 43.2 | 49.9 | 56.3 | uVrms | SR, E |
| Start-up time, EN to within 2% | no load | 77.2 | 80.0 | 88.5 | us | SR, E |
| Start-up peak | no load | 1.399 | 1.401 | 1.401 | V | SR, E |
| Undershoot, model | 0.1 to 10 mA in 1 us, 1.7 V | 185.8 | 218.8 | 268.1 | mV | SR model bench, M |
| Model undershoot error against the transistors | the same step | 16.7 | 17.1 | 24.2 | % | SR model bench, M and E |

The specification's limits are ±2% for the output (1.372 to 1.428 V), 1 mV/mA for load regulation, 1.5 mV for the offset sigma, 300 mV for undershoot and overshoot, 5 us for settling, 45 deg of phase margin, 35 dB of rejection at 10 kHz, 25 uA of quiescent current at tt, and 25% for the model's undershoot error. The rejection at 1 MHz misses the 20 dB stretch figure, because the full-load loop gain is near unity there and no output capacitor backs it up. The project's own rows for steps from no load and with 470 pF ask 300 mV and 5 us as well. The undershoot from no load (320 mV at ff_hot, 1.95 V), the same step 3 us after start-up (314 mV) and the settling after unloading to no load (5.23 us) or with 470 pF (5.65 us) miss them at ff_hot. These rows are listed as unmet with their attempts in `signoff/pending` and the design notes. On every load edge at ff_hot, and from no load at every corner, the output chatters for about 0.5 us below its starting level while the load-edge detector turns on and off (curves below). The rebound rows see only a rise above the starting level, so they do not hold this chatter. At the crossings of CR the worst are 323 mV and 6.03 us at ss, 105 C and 1.7 V, and start-up takes up to 94.4 us (ss, -40 C, passives high) against the 100 us limit.

The quiescent current is the input current at no load with the 1 uA bias included, so it also holds the divider's 10 uA. While EN is low nearly all of the input current is the IBIAS current that the shunt returns to ground. Start-up takes 77 to 89 us, more than twice the time before the floor was lowered and Cc raised for 470 pF, because the amplifier slews the gate and the output more slowly.

## Accuracy budget

The budget is referred to VOUT, where the amplifier's input terms are doubled by the divider. Random terms add as root-sum-square and the others linearly.

| Term | From | Value at VOUT |
|---|---|---|
| Offset, random, 3 sigma | offset bench, 30 samples at tt (SR): sigma 1.124 mV at the input | ±6.74 mV |
| Offset, systematic | the same samples: mean -0.09 mV at the input | -0.18 mV |
| Divider ratio, mean ± 3 sigma | br_divider row, 30 samples (BD): 0.125% at ss_cold | ±1.75 mV |
| Load, 0 to 10 mA | accuracy sweep, load_mv_per_ma 0.085 at ff_hot (SR) | 0.85 mV |
| Line, 1.7 to 1.95 V | accuracy sweep, line_mv 0.204 at ss_cold (SR) | 0.20 mV |
| Sum | random terms 6.96 mV, others 1.23 mV | ±8.2 mV |
| Measured, mean ± 3 sigma | output rows, 30 samples at each corner (SR) | -7.8 to +8.3 mV |
| Specification | ±2% | ±28 mV |

The measured window lies within the sum. At ff_hot the nominal output sits 1.1 mV low at light load (accuracy sweep, vout_min_v 1.3989 V), a corner shift of the systematic offset that the tt samples do not hold. The whole error uses under a third of the ±28 mV window.

## Curves

Every curve below is drawn by `make datasheet`, which reruns the benches through `signoff sim` and plots what they write (`doc/plot_datasheet.py`).

Output against load at each corner and input, nominal devices:

![Output against load](output_vs_load.png)

Load step at 1.7 V, transistors (solid) with the model (dashed):

![Load step](load_step.png)

Loop gain at tt and 1.8 V, at no load with 10, 100 and 470 pF and at 10 mA with 100 pF:

![Loop gain](loop_gain.png)

Load step from no load at 1.7 V and 100 pF, transistors:

![Load step from no load](zero_load_step.png)

Supply rejection at 10 mA:

![Supply rejection](psrr.png)

Start-up from EN at no load:

![Start-up](startup.png)

## Model

`model/bombo_rail.sv` is the module `bombo_rail` with real ports. It steps at a fixed 0.1 ns (parameter STEP_NS) under a 1 ns / 1 ps timescale and reads its parameters at time zero from the file that `+model_params=FILE` names. `model/params/` holds one file for each corner. `make model-params` writes them from the model bench.

| Port | Direction | Description |
|---|---|---|
| vin | input real | input voltage, V |
| iload | input real | load current, A |
| en | input logic | enable |
| vout | output real | output voltage, V |
| iq | output real | input current less the load current, A |

The model holds two nodes, the pass gate and the output, coupled through Cc and Cgd and tied to VIN through Cgs. The output node carries the 100 pF load, the divider and the sense drain. The pass device follows a forward-less-reverse law with a velocity-saturation exponent, capped by its on-resistance. The amplifier drives the gate with a tanh between its sink and source limits, each a floor plus a share of the pass current, and the bias that sets them follows the pass current with the summing diode's delay. Each edge detector adds gate current in proportion to the output's slope beyond a threshold, once its node has taken its turn-on charge. The amplifier regulates FB to 0.7 V plus its offset, moved by the load and line terms, and can't pull the gate below its floor. With EN low the gate is pulled to VIN, the bias is off and the output discharges through the divider.

The parameters come from block runs at the corner through the same extracted netlist (`model/model_bench.py`, run as the command bench model):

| Run | Parameters |
|---|---|
| divider | divider ratio and resistance |
| regulator | load and line terms, gate floor, quiescent and sense-drain currents |
| pass device | I-V fit, on-resistance, gate capacitance to VIN and to VOUT, disabled pull-up |
| amplifier | offset, sink and source limits, transconductance, each at 0.1 and 10 mA |
| bias | delay of the bias after a gate step |
| detectors | gain, threshold and turn-on charge from two output ramps each |

`make model-test` runs `model/tb_bombo_rail.sv` in Verilator and Icarus Verilog at each corner's parameters. It checks start-up, the load step and back, a line step, 1.5 V at 10 mA and EN low against bounds from the parameters, and fails on any output that is not finite.

The model agrees with the transistors on the nominal design within 25% on undershoot (24.2% at ff_hot, close to the limit), but it is not a tool for sizing the detectors or Cc. It does not hold the cut-off detectors, the gate hold, the output sink or the slew boost, so it does not follow the settling after an unload edge to no load, and it has no load capacitance other than 100 pF. The load-edge detector's two-ramp fit now gives no threshold, because the ground-referred detector's response grows less than in proportion between the two ramps, and the fit clamps it at zero. Its load-edge detector does not reach its turn-on charge before the output turns. A detector capacitor of a quarter of its area, or Cc of one unit in place of four, moves the transistor undershoot by 36 to 63 mV and the model's by 10 mV or less (doc/design_notes.md). It overshoots 25 to 37 mV more than the transistors on the unload edge and settles more slowly there. It also holds 1.4 V at 1.5 V and 10 mA, where the transistors give 1.386 to 1.399 V in the model bench's regulator run in SR, because the amplifier's gain falls near its floor and the model's does not.

## Area

| Block | Area | Source |
|---|---|---|
| br_error_amp | 9,215 um2 | drawn, bounding box from `signoff run signoff/br_error_amp.toml` |
| br_sense_mirror | 16,303 um2 | drawn, from `signoff run signoff/br_sense_mirror.toml` |
| br_divider | 1,813 um2 | drawn, BD |
| br_boost | 1,127 um2 | drawn, from `signoff run signoff/br_boost.toml` |
| br_pass with Cc and Rz | 5,800 to 8,800 um2 | estimate, not drawn |

The pass device's 500 fingers take about 3,000 um2 with taps and a guard ring, and Cc takes 5,780 um2 of MIM. With Cc placed over the pass device the block is near 5,800 um2, and side by side near 8,800 um2. The drawn core is 28,458 um2.

![Error amplifier](br_error_amp.png)

![Sense mirror](br_sense_mirror.png)

![Divider](br_divider.png)

![Slew boost](br_boost.png)

## What is not covered

- br_pass, Cc and Rz are not drawn, and the top level that joins the blocks is not drawn. The wiring between blocks is an estimate in `cells/bombo_rail.spice`.
- Extraction is capacitance only. Resistance of the wiring, above all in the pass device's source and drain, is not in any figure.
- The offset is sampled at tt alone, as the specification judges it. The output rows sample mismatch at every corner.
- Noise is a .noise estimate, and the 1 MHz rejection misses its stretch figure.
- The model covers the behaviour listed above and no other. It has no noise, no supply rejection beyond the line term and Cgs, and no temperature dependence beyond its corner's parameters.
- Start-up is shown at no load, and with a 10 mA load edge 3 us after the output enters its window.
