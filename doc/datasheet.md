# bombo-rail datasheet

bombo-rail is a capacitor-less low-dropout regulator in SKY130 for an always-on domain. It supplies 1.4 V at 0 to 10 mA from a 1.7 to 1.95 V input into 10 to 470 pF, and holds the output within ±2% without trim over process, supply, temperature and mismatch. Two sense fingers beside the pass device copy its current at 1:250 into the error amplifier's bias, on top of a floor of two thirds of IBIAS, so the regulator draws about 20 uA at no load and its loop is fast at full load. On a load edge a capacitive slope sensor raises the amplifier's bias, so the amplifier moves the gate faster and the output does not ring. On an unload edge a pull-up helps the gate rise, and after an unload edge to no load a cut-off detector holds the gate near its no-load value and a 10 uA sink discharges the output. A slew boost raises the amplifier's bias while the output is more than about 20 mV high. An input-edge path moves the pass gate with the input's fast edges, and a current limit holds a shorted output near 35 mA and lets it return cleanly.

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

The error amplifier is a folded cascode with a pfet_01v8_lvt input pair. The pass device is 500 fingers of pfet_01v8, 3.6/0.35 um, compensated by 11.6 pF of MIM capacitance in series with 2.6 kOhm. The divider is eight res_high_po units and halves the output. The slew boost (br_boost) is a small pfet_01v8_lvt pair on FB and REF that adds to the amplifier's bias. The input-edge path (br_input_edge) senses the input's slope through 1.8 pF into a ground-referred string and pushes a copy of it into the pass gate in both directions, so the gate follows fast input edges at light load. The current limit (br_limit) has a sense finger of its own beside the pass device, and above about 20 mA of pass current it pulls the gate up with a gain of 6 on the excess.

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

Min and max are taken over the three sign-off corners, tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C, passives low) and ff_hot (1.95 V, 105 C, passives high). Typ is tt, at 1.7 V where a row names both inputs. Rows that name an input were run at 1.7 and 1.95 V at each corner. Source E is the regulator with br_error_amp, br_sense_mirror, br_fast_path, br_divider and br_boost extracted from their layouts (capacitance only) and br_pass as a schematic, and M is the model.

Runs:
- SR: `signoff run signoff/bombo_rail.toml`, as `.ci/run` runs it on a clean clone of commit c43ec81.
- CR: `signoff run signoff/crossings.toml` in the same run, five more corners.
- BD: `signoff run signoff/br_divider.toml` in the same run, the divider block alone, extracted.

The load capacitance range is that of the rows run at 10 pF and 470 pF (SR). From 0.1 mA every row holds at both ends: phase margin at least 48.3 degrees and gain margin at least 16.4 dB at every load, the step within 300 mV, settling within 5 us except after the unload edge with 470 pF (5.17 us at ff_hot, 1.95 V), and a ringing ratio of at most 1.26. From no load the steps into 10 pF and 470 pF miss their rows: undershoot up to 432 mV (470 pF), overshoot up to 438 mV (10 pF), settling after unloading to no load up to 15.5 us (470 pF) and a ringing ratio of 1.82 after unloading into 10 pF. With 1 nF the phase margin at no load falls to 35 degrees.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Output voltage, mean ± 3 sigma of 30 samples | 0 to 10 mA, 1.7 to 1.95 V | 1.3911 | | 1.4086 | V | SR, E |
| Output voltage, nominal | 0 to 10 mA, 1.7 to 1.95 V | 1.3990 | 1.4001 | 1.4006 | V | SR accuracy, E |
| Load regulation | 0 to 10 mA, worst input | 0.042 | 0.042 | 0.069 | mV/mA | SR, E |
| Line change | 1.7 to 1.95 V, worst load | 0.049 | 0.151 | 0.201 | mV | SR accuracy, E |
| Amplifier input offset, sigma | 10 mA, 30 samples | | 1.12 | | mV | SR, E |
| Amplifier input offset, sigma | no load, 30 samples | | 1.09 | | mV | SR, E |
| Amplifier input offset, mean | 10 mA, 30 samples | | -0.09 | | mV | SR, E |
| Divider current | 0 to 10 mA | 8.70 | 10.45 | 12.71 | uA | SR, E |
| Quiescent current | no load, 1.7 to 1.95 V | | 20.2 to 20.7 | | uA | SR, E |
| Undershoot | 0.1 to 10 mA in 1 us | 173.0 | 209.3 | 240.7 | mV | SR, E |
| Overshoot | 10 to 0.1 mA in 1 us | 140.5 | 161.1 | 193.0 | mV | SR, E |
| Settling to 10 mV after the load edge | | 1.07 | 1.23 | 1.39 | us | SR, E |
| Settling to 10 mV after the unload edge | | 2.03 | 3.03 | 3.73 | us | SR, E |
| Ringing ratio, either edge | 0.1 to 10 mA and back, 10, 100 and 470 pF | 1.00 | | 1.26 | | SR, E |
| Undershoot | 0 to 10 mA in 1 us | 282.5 | 360.8 | 409.7 | mV | SR, E |
| Overshoot | 10 to 0 mA in 1 us | 159.4 | 193.8 | 225.9 | mV | SR, E |
| Settling to 10 mV after the load edge | 0 to 10 mA | 1.09 | 1.25 | 1.43 | us | SR, E |
| Settling to 10 mV after the unload edge | 10 to 0 mA | 2.53 | 3.99 | 5.29 | us | SR, E |
| Ringing ratio, either edge | 0 to 10 mA and back, 100 and 470 pF | 1.00 | | 1.21 | | SR, E |
| Undershoot, 3 us after the output enters its 2% window from EN | 0 to 10 mA in 1 us | 287.7 | 358.7 | 409.7 | mV | SR, E |
| Undershoot and overshoot | 0.1 to 10 mA and back, 10 pF and 470 pF | 137.1 | | 268.8 | mV | SR, E |
| Undershoot | 0 to 10 mA, 10 pF and 470 pF | 286.2 | 349.1 | 432.0 | mV | SR, E |
| Overshoot | 10 to 0 mA, 10 pF and 470 pF | 147.8 | 438.1 | 438.1 | mV | SR, E |
| Line step deviation | 1.7 to 1.95 V and back in 1 us, 0.1 mA | 178 | 182 | 187 | mV | SR, E |
| Line step deviation | the same at 10 mA | 30 | 41 | 51 | mV | SR, E |
| Phase margin | 0, 10 uA, 100 uA, 1, 3 and 10 mA, 100 pF | 72.8 | 74.3 | 85.4 | deg | SR, E |
| Phase margin | the same loads, 10 pF and 470 pF | 48.3 | | 85.8 | deg | SR, E |
| Gain margin | the same loads, 100 pF | 23.1 | 24.5 | 37.4 | dB | SR, E |
| Gain margin | the same loads, 10 pF and 470 pF | 16.4 | | 72.5 | dB | SR, E |
| Supply rejection | 10 kHz, 10 mA | 37.0 | 39.5 | 42.8 | dB | SR, E |
| Supply rejection | 10 kHz, 0 and 0.1 mA | 14.6 | 15.3 | 19.3 | dB | SR, E |
| Supply rejection | 1 MHz, 10 mA | 0.7 | 1.8 | 3.9 | dB | SR, E |
| Output noise, .noise estimate | 10 Hz to 100 kHz, 10 mA | 43.3 | 49.9 | 56.2 | uVrms | SR, E |
| Start-up time, EN to within 2% | no load | 33.7 | 36.2 | 37.0 | us | SR, E |
| Start-up peak | no load | 1.400 | 1.401 | 1.401 | V | SR, E |
| Undershoot, model | 0.1 to 10 mA in 1 us, 1.7 V | 186.2 | 233.8 | 277.4 | mV | SR model bench, M |
| Model undershoot error against the transistors | the same step | 6.0 | 11.7 | 15.2 | % | SR model bench, M and E |

The specification's limits are ±2% for the output (1.372 to 1.428 V), 1 mV/mA for load regulation, 1.5 mV for the offset sigma, 300 mV for undershoot and overshoot, 5 us for settling, 45 deg of phase margin, 35 dB of rejection at 10 kHz, 25 uA of quiescent current at tt, and 25% for the model's undershoot error. The rejection at 1 MHz misses the 20 dB stretch figure, because the full-load loop gain is near unity there and no output capacitor backs it up. The project's own rows for steps from no load ask 300 mV and 5 us as well, and a ringing ratio of at most 1.5. The undershoot from no load (409.7 mV at ff_hot, 1.7 V), the same step 3 us after start-up (409.7 mV) and the settling after unloading to no load (5.29 us at ss_cold) miss them, and so do the steps from no load into 10 pF and 470 pF given above. These rows are listed as unmet with their attempts in `signoff/pending` and the design notes. At the crossings of CR the worst are 254.7 mV from 0.1 mA and 405.9 mV from no load at ss, 105 C and 1.7 V, 487 mV of overshoot from no load into 10 pF at ss, -40 C with the passives high, and start-up takes up to 43.6 us (ss, -40 C, passives high).

The ringing ratio is the output's total travel after a load edge, counting swings above 5 mV until it stays within 10 mV (5 us at most), over the travel of one dip and its return. A clean dip reads 1.

The quiescent current is the input current at no load with the 1 uA bias included, so it also holds the divider's 10 uA. While EN is low nearly all of the input current is the IBIAS current that the shunt returns to ground.

## Accuracy budget

The budget is referred to VOUT, where the amplifier's input terms are doubled by the divider. Random terms add as root-sum-square and the others linearly.

| Term | From | Value at VOUT |
|---|---|---|
| Offset, random, 3 sigma | offset bench, 30 samples at tt (SR): sigma 1.116 mV at the input | ±6.70 mV |
| Offset, systematic | the same samples: mean -0.087 mV at the input | -0.17 mV |
| Divider ratio, mean ± 3 sigma | br_divider row, 30 samples (BD): 0.125% at ss_cold | ±1.75 mV |
| Load, 0 to 10 mA | accuracy sweep, load_mv_per_ma 0.069 at ff_hot (SR) | 0.69 mV |
| Line, 1.7 to 1.95 V | accuracy sweep, line_mv 0.201 at ss_cold (SR) | 0.20 mV |
| Sum | random terms 6.92 mV, others 1.06 mV | ±8.0 mV |
| Measured, mean ± 3 sigma | output rows, 30 samples at each corner (SR) | -8.9 to +8.6 mV |
| Specification | ±2% | ±28 mV |

The measured window passes the sum by 0.9 mV on the low side. At ff_hot the nominal output sits 1.0 mV low at light load (accuracy sweep, vout_min_v 1.3990 V), a corner shift of the systematic offset that the tt samples do not hold. The whole error uses about a third of the ±28 mV window.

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

Load steps from 0 mA (solid) and 0.1 mA (dashed) with 10, 100 and 470 pF at ff_hot and 1.7 V, transistors:

![Load steps against load capacitance](capacitance_steps.png)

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

The model holds two nodes, the pass gate and the output, coupled through Cc and Cgd and tied to VIN through Cgs. The output node carries the 100 pF load, the divider and the sense drain. The pass device follows a forward-less-reverse law with a velocity-saturation exponent, capped by its on-resistance. The amplifier drives the gate with a tanh between its sink and source limits, each a floor plus a share of the pass current, and the bias that sets them follows the pass current with the summing diode's delay. A falling output adds to that bias in proportion to its slope beyond a threshold, once the sensor has taken its turn-on charge, and a rising output adds gate current in the same way through the unload pull-up. The amplifier regulates FB to 0.7 V plus its offset, moved by the load and line terms, and can't pull the gate below its floor. With EN low the gate is pulled to VIN, the bias is off and the output discharges through the divider.

The parameters come from block runs at the corner through the same extracted netlist (`model/model_bench.py`, run as the command bench model):

| Run | Parameters |
|---|---|
| divider | divider ratio and resistance |
| regulator | load and line terms, gate floor, quiescent and sense-drain currents |
| pass device | I-V fit, on-resistance, gate capacitance to VIN and to VOUT, disabled pull-up |
| amplifier | offset, sink and source limits, transconductance, each at 0.1 and 10 mA |
| bias | delay of the bias after a gate step |
| fast path | gain, threshold and turn-on charge from two output ramps each, with the amplifier held at its sink or source limit |

`make model-test` runs `model/tb_bombo_rail.sv` in Verilator and Icarus Verilog at each corner's parameters. It checks start-up, the load step and back, a line step, 1.5 V at 10 mA and EN low against bounds from the parameters, and fails on any output that is not finite.

The model agrees with the transistors on the nominal design within 25% on undershoot (15.2% at ff_hot in SR), but it is not a tool for sizing the fast path or Cc. Its load-edge boost waits for the sensor's turn-on charge and then enters the bias's own lag, and the charge that the fast-path run measures already holds part of that lag, so the model's undershoot errs high (design notes). It does not hold the cut-off detectors, the gate hold, the output sink or the slew boost, so it does not follow the settling after an unload edge to no load, and it has no load capacitance other than 100 pF. It does not hold the input-edge path either, so its line step at light load is the circuit's without that path, and it has no current limit: its pass device follows its I-V law into a short, and its output after a short's release is not the circuit's. Its unload pull-up has no current limit, so on a fast rise it pulls the gate harder than the circuit's, whose switch caps the pull-up near 56 to 123 uA. It overshoots 27 to 46 mV more than the transistors on the unload edge in the model bench of SR, and settles more slowly there. It also holds 1.4 V at 1.5 V and 10 mA, where the transistors give 1.387 to 1.398 V in the model bench's regulator run in SR, because the amplifier's gain falls near its floor and the model's does not.

## Area

| Block | Area | Source |
|---|---|---|
| br_error_amp | 9,215 um2 | drawn, bounding box from `signoff run signoff/br_error_amp.toml` |
| br_sense_mirror | 5,225 um2 | drawn, from `signoff run signoff/br_sense_mirror.toml` |
| br_fast_path | 10,553 um2 | drawn, from `signoff run signoff/br_fast_path.toml` |
| br_divider | 1,813 um2 | drawn, BD |
| br_boost | 1,127 um2 | drawn, from `signoff run signoff/br_boost.toml` |
| br_pass with Cc and Rz | 5,800 to 8,800 um2 | estimate, not drawn |

The pass device's 500 fingers take about 3,000 um2 with taps and a guard ring, and Cc takes 5,780 um2 of MIM. With Cc placed over the pass device the block is near 5,800 um2, and side by side near 8,800 um2. The drawn core is 27,933 um2.

![Error amplifier](br_error_amp.png)

![Sense mirror](br_sense_mirror.png)

![Fast path](br_fast_path.png)

![Divider](br_divider.png)

![Slew boost](br_boost.png)

## What is not covered

- br_pass, Cc and Rz are not drawn, and the top level that joins the blocks is not drawn. The wiring between blocks is an estimate in `cells/bombo_rail.spice`.
- Extraction is capacitance only. Resistance of the wiring, above all in the pass device's source and drain, is not in any figure.
- The offset is sampled at tt alone, as the specification judges it. The output rows sample mismatch at every corner.
- Noise is a .noise estimate, and the 1 MHz rejection misses its stretch figure.
- The model covers the behaviour listed above and no other. It has no noise, no supply rejection beyond the line term and Cgs, and no temperature dependence beyond its corner's parameters.
- Start-up is shown at no load, and with a 10 mA load edge 3 us after the output enters its window.
- The short and its release are run without mismatch samples, and the release into no load misses its stretch row at tt. The current limit's loop has less than 10 dB of gain margin in a short at ff_hot (stretch row).
- The input-edge path has no row of its own on its idle current into the gate, and no supply-ripple bench was run with it.
