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
| VREF source resistance | | | 10 | kOhm |
| IBIAS | | 1 | | uA |

The rows were run with VREF through 10 kOhm. A higher source resistance lowers the phase margin at full load below 45 degrees.

## Electrical characteristics

Min and max are taken over the three sign-off corners, tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C, passives low) and ff_hot (1.95 V, 105 C, passives high). Typ is tt, at 1.7 V where a row names both inputs. Rows that name an input were run at 1.7 and 1.95 V at each corner. Source E is the regulator with br_error_amp, br_sense_mirror, br_fast_path, br_divider and br_boost extracted from their layouts (capacitance only) and br_pass as a schematic, and M is the model.

Runs:
- SR: `signoff run signoff/bombo_rail.toml` on commit 7d0d7b7.
- SN and CN: the same two runs on commit 1c3d512, which redrew the input-edge path. Rows marked SN moved with it. For the rows marked SR, SN's worst figures round to SR's or differ by at most 0.1%. Their least and typical figures were not compared row by row.
- CR: `signoff run signoff/crossings.toml` on the same commit, five more corners.
- BD: `signoff run signoff/br_divider.toml` on commit 645c9c9, the divider block alone, extracted (the divider is unchanged since).

The load capacitance range is that of the rows run at 10 pF and 470 pF (SR). From 0.1 mA every row holds at both ends: phase margin at least 47.6 degrees and gain margin at least 17.7 dB at every load, the step within 300 mV, settling within 5 us except after the unload edge with 470 pF (5.31 us at ff_hot, 1.95 V), and a ringing ratio of at most 1.22. From no load the steps into 10 pF and 470 pF keep a ringing ratio of at most 1.28 and settle within 1.21 us after the load edge, but miss their other rows: undershoot up to 419.7 mV (470 pF), overshoot up to 323.4 mV (10 pF, ff_hot, 1.95 V) and settling after unloading to no load up to 15.1 us (470 pF). With 1 nF the phase margin at no load falls to 34.4 degrees.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Output voltage, mean ± 3 sigma of 30 samples | 0 to 10 mA, 1.7 to 1.95 V | 1.3924 | | 1.4067 | V | SN, E |
| Output voltage, mean ± 3 sigma of 200 samples | no load, 1.7 and 1.95 V | 1.3920 | | 1.4080 | V | SN, E |
| Output voltage, nominal | 0 to 10 mA, 1.7 to 1.95 V | 1.3990 | 1.4002 | 1.4004 | V | SR accuracy, E |
| Load regulation | 0 to 10 mA, worst input | 0.012 | 0.012 | 0.128 | mV/mA | SR, E |
| Line change | 1.7 to 1.95 V, worst load | 0.192 | 0.207 | 0.254 | mV | SR accuracy, E |
| Amplifier input offset, sigma | 10 mA, 30 samples | | 1.06 | | mV | SR, E |
| Amplifier input offset, sigma | no load, 30 samples | | 1.09 | | mV | SR, E |
| Amplifier input offset, mean | 10 mA, 30 samples | | -0.02 | | mV | SR, E |
| Divider current | 0 to 10 mA | 8.70 | 10.45 | 12.71 | uA | SR, E |
| Quiescent current | no load, 1.7 to 1.95 V | | 20.3 to 20.8 | | uA | SN, E |
| Undershoot | 0.1 to 10 mA in 1 us | 160.2 | 195.5 | 227.4 | mV | SR, E |
| Overshoot | 10 to 0.1 mA in 1 us | 138.0 | 169.9 | 201.8 | mV | SR, E |
| Settling to 10 mV after the load edge | | 1.01 | 1.11 | 1.19 | us | SR, E |
| Settling to 10 mV after the unload edge | | 1.67 | 2.41 | 3.05 | us | SR, E |
| Ringing ratio, either edge | 0.1 to 10 mA and back, 10, 100 and 470 pF | 1.00 | | 1.22 | | SR, E |
| Undershoot | 0 to 10 mA in 1 us | 275.5 | 344.0 | 393.3 | mV | SR, E |
| Overshoot | 10 to 0 mA in 1 us | 166.3 | 209.9 | 246.1 | mV | SR, E |
| Settling to 10 mV after the load edge | 0 to 10 mA | 1.01 | 1.11 | 1.19 | us | SR, E |
| Settling to 10 mV after the unload edge | 10 to 0 mA | 1.97 | 4.23 | 5.30 | us | SR, E |
| Ringing ratio, either edge | 0 to 10 mA and back, 10, 100 and 470 pF | 1.00 | | 1.28 | | SR, E |
| Undershoot, 3 us after the output enters its 2% window from EN | 0 to 10 mA in 1 us | 283.9 | 346.6 | 393.9 | mV | SR, E |
| Undershoot and overshoot | 0.1 to 10 mA and back, 10 pF and 470 pF | 122.0 | | 254.2 | mV | SR, E |
| Undershoot | 0 to 10 mA, 10 pF and 470 pF | 268.0 | 336.2 | 419.7 | mV | SR, E |
| Overshoot | 10 to 0 mA, 10 pF and 470 pF | 139.3 | 264.1 | 323.4 | mV | SR, E |
| Line step deviation | 1.7 to 1.95 V and back in 1 us, no load | 67.7 | 69.2 | 78.6 | mV | SN, E |
| Line step deviation | the same at 0.1 mA | 77.6 | 80.1 | 86.9 | mV | SN, E |
| Line step deviation | the same at 10 mA | 20.0 | 27.6 | 35.3 | mV | SN, E |
| Phase margin | 0, 10 uA, 100 uA, 1, 3 and 10 mA, 100 pF | 60.5 | 73.5 | 83.1 | deg | SR, E |
| Phase margin | the same loads, 10 pF and 470 pF | 47.6 | | 84.6 | deg | SR, E |
| Gain margin | the same loads, 100 pF | 22.9 | 23.5 | 32.1 | dB | SR, E |
| Gain margin | the same loads, 10 pF and 470 pF | 17.7 | | 60.6 | dB | SR, E |
| Supply rejection | 10 kHz, 10 mA | 40.8 | 43.3 | 47.2 | dB | SR, E |
| Supply rejection | 10 kHz, 0.1 mA | 17.9 | 19.0 | 21.1 | dB | SR, E |
| Supply rejection | 10 kHz, no load | 14.7 | 15.6 | 17.6 | dB | SR, E |
| Supply rejection | 1 MHz, 10 mA | 1.5 | 3.6 | 6.7 | dB | SR, E |
| Output noise, .noise estimate | 10 Hz to 100 kHz, 10 mA | 41.4 | 47.3 | 53.1 | uVrms | SR, E |
| Start-up time, EN to within 2% | no load | 33.1 | 34.0 | 34.4 | us | SN, E |
| Start-up peak | no load | 1.399 | 1.401 | 1.401 | V | SR, E |
| Input current, output shorted through 0.1 Ohm | 10 mA before the short, mean of 2 to 20 us into it | 33.1 | 35.2 | 35.2 | mA | SR, E |
| Input current peak as the short begins | the same | 86.7 | 112.7 | 142.6 | mA | SR, E |
| Output peak after the short's release | into 10 mA | 1.406 | 1.409 | 1.410 | V | SR, E |
| Output 20 us after the short's release | into 10 mA | 1.4001 | 1.4002 | 1.4004 | V | SR, E |
| Output 20 us after the short's release | into no load | 1.3992 | 1.4005 | 1.4005 | V | SR, E |
| Ringing ratio of the release | into 10 mA | 1.41 | 1.51 | 1.53 | | SR, E |
| Output voltage at 12 mA | 1.7 to 1.95 V | 1.4001 | 1.4002 | 1.4007 | V | SR, E |
| Output voltage at 12 mA, mean ± 3 sigma of 30 samples | 1.7 to 1.95 V, tt | 1.3939 | | 1.4065 | V | SN, E |
| Current limit loop, phase margin | shorted, and at 40 Ohm | 49.7 | 57.6 | 134.6 | deg | SR, E |
| Current limit loop, gain margin | the same | 9.7 | 11.1 | 14.5 | dB | SR, E |
| Undershoot, model | 0.1 to 10 mA in 1 us, 1.7 V | 170.2 | 215.5 | 255.0 | mV | SR model bench, M |
| Model undershoot error against the transistors | the same step | 5.7 | 10.2 | 12.1 | % | SR model bench, M and E |

The specification's limits are ±2% for the output (1.372 to 1.428 V), 1 mV/mA for load regulation, 1.5 mV for the offset sigma, 300 mV for undershoot and overshoot, 5 us for settling, 45 deg of phase margin, 35 dB of rejection at 10 kHz, 25 uA of quiescent current at tt, and 25% for the model's undershoot error. The rejection at 1 MHz misses the 20 dB stretch figure, because the full-load loop gain is near unity there and no output capacitor backs it up. The project's own rows for steps from no load ask 300 mV and 5 us as well, and a ringing ratio of at most 1.5. The undershoot from no load (393.3 mV at ff_hot, 1.7 V), the same step 3 us after start-up (393.9 mV) and the settling after unloading to no load (5.30 us at ff_hot) miss them, and so do the steps from no load into 10 pF and 470 pF given above. These rows are listed as unmet with their attempts in `signoff/pending` and the design notes. At the crossings of CR the worst are 239.3 mV from 0.1 mA and 394.4 mV from no load at ss, 105 C and 1.7 V, 305.6 mV of overshoot from no load into 10 pF at ss, 105 C and 1.95 V, and start-up takes up to 40.3 us (ss, -40 C, passives high).

The ringing ratio is the output's total travel after a load edge, counting swings above 5 mV until it stays within 10 mV (5 us at most), over the travel of one dip and its return. A clean dip reads 1.

The quiescent current is the input current at no load with the 1 uA bias included, so it also holds the divider's 10 uA. While EN is low nearly all of the input current is the IBIAS current that the shunt returns to ground.

## Current limit and short circuit

A sense finger of its own beside the pass device feeds the current limit, so fast load edges, which raise the amplifier's bias through the summing diode, do not trip it. A tenth of the sense current is set against twelve floor units (4 uA), and the excess pulls the pass gate up with a gain of 6. Its onset is at 17.5 to 17.7 mA of pass current with the pass device saturated (onset_ma of the block's own bench in `signoff run signoff/br_limit.toml` within CI on commit f02b6ed), so at 12 mA the output is unchanged (1.4001 to 1.4007 V at the three corners and both inputs, SR). With the output shorted to ground through 0.1 Ohm the input draws 33.1 to 35.2 mA (SR) and 34.0 to 35.4 mA at CR's corners, against a 40 mA row. In the first microseconds of the short, before the limit acts, the input current peaks at 86.7 to 142.6 mA, while the pass gate still sits at its 10 mA level and the whole input falls across the pass device. The limit's loop crosses at 31 to 40 MHz in a short, with 49.7 degrees and 9.7 dB at ff_hot (SR; a stretch row asks 10 dB).

Released into 10 mA, the output peaks at 1.406 to 1.410 V and is within 0.4 mV of 1.4 V 20 us later. Released into no load it is within 2% 20 us later at every corner (1.3992 to 1.4005 V). On the release the output charges at the limiter's current less the load, about 230 V/us into 100 pF by hand, and the unload pull-up answers, so the output rings for about half a microsecond: the ringing ratio of the release is 1.41 to 1.53 (SR) and up to 1.71 at CR's corners, against a 1.5 stretch row. The pull-up's switch limits its current to about 56 to 123 uA (single-device runs of the switch at VSG = VIN and 0.9 V across it, ss_cold to ff_hot); without that limit the output chattered between about 0 and 1.2 V near 48 MHz on release (the short deck's waveform on commit 3164f62's circuit; design notes: chatter on release from a short).

The short and its release at each corner, transistors, drawn by `make datasheet` like the curves below:

![Short circuit](short_circuit.png)

## Line step and rejection against load

The input-edge path pushes a copy of the input's slope into the pass gate, so the gate follows a 0.25 V/us input edge at light load as well as at full load. For the 1.7 to 1.95 V and back deck, the deviation is at most 78.6 mV at no load, 86.9 mV at 0.1 mA and 35.3 mV at 10 mA (SN, ff_hot), and 91.9 mV at CN's corners (ss, 105 C, 0.1 mA); before the path it was up to 204.4 mV at no load (commit 4c159ee). The path is class B with a dead zone, so it adds nothing to the small-signal rejection, which falls with the load as the loop's gain and bandwidth fall with the adaptive bias:

| Load | tt, 1.7 V | tt, 1.95 V | ss_cold, 1.7 V | ss_cold, 1.95 V | ff_hot, 1.7 V | ff_hot, 1.95 V |
|---|---|---|---|---|---|---|
| 0 mA | 15.6 dB | 16.2 dB | 16.8 dB | 17.6 dB | 14.7 dB | 15.4 dB |
| 0.1 mA | 19.0 dB | 19.6 dB | 20.4 dB | 21.1 dB | 17.9 dB | 18.4 dB |
| 10 mA | 43.3 dB | 44.5 dB | 43.8 dB | 47.2 dB | 40.8 dB | 41.9 dB |

Supply rejection at 10 kHz, SR. The rows ask 35 dB at 10 mA (met) and 13 dB at 0 and 0.1 mA, with stretch rows at 20 and 35 dB that this loop can't reach within the quiescent current (design review, P2).

## Accuracy budget

The budget is referred to VOUT, where the amplifier's input terms are doubled by the divider. Random terms add as root-sum-square and the others linearly.

| Term | From | Value at VOUT |
|---|---|---|
| Offset, random, 3 sigma | offset bench, 30 samples at tt (SN): sigma 1.056 mV at the input | ±6.34 mV |
| Offset, systematic | the same samples: mean -0.017 mV at the input | -0.03 mV |
| Divider ratio, mean ± 3 sigma | br_divider row, 30 samples (BD): 0.125% at ss_cold | ±1.75 mV |
| Load, 0 to 10 mA | accuracy sweep, load_mv_per_ma 0.128 at ff_hot (SR) | 1.28 mV |
| Line, 1.7 to 1.95 V | accuracy sweep, line_mv 0.254 at ss_cold (SR) | 0.25 mV |
| Sum | random terms 6.58 mV, others 1.56 mV | ±8.1 mV |
| Measured, mean ± 3 sigma | output rows, 30 samples at each corner (SN) | -7.6 to +6.7 mV |
| Specification | ±2% | ±28 mV |

The measured window lies inside the sum, by 0.5 mV on the low side (ff_hot) and 1.4 mV on the high side (ss_cold). The input-edge path adds no term. Its bleeds hold 1.5 times its idle copies by device count from a second string on the sensor's own bias, so its outputs into the pass gate stay off at rest in every sample. Over 200 samples its net current into the gate reads at most 0.17 nA (ff_hot, leakage) at mean + 3 sigma (`signoff run signoff/br_input_edge.toml` on commit 4906e98), and the output at no load 1.3920 to 1.4080 V (SN).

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

The model agrees with the transistors on the nominal design within 25% on undershoot (12.1% at ff_hot in SR), but it is not a tool for sizing the fast path or Cc. Its load-edge boost waits for the sensor's turn-on charge and then enters the bias's own lag, and the charge that the fast-path run measures already holds part of that lag, so the model's undershoot errs high (design notes). It does not hold the cut-off detectors, the gate hold, the output sink or the slew boost, so it does not follow the settling after an unload edge to no load, and it has no load capacitance other than 100 pF. It does not hold the input-edge path either, so its line step at light load is the circuit's without that path, and it has no current limit: its pass device follows its I-V law into a short, and its output after a short's release is not the circuit's. Its unload pull-up has no current limit, so on a fast rise it pulls the gate harder than the circuit's, whose switch caps the pull-up near 56 to 123 uA. It overshoots 7 to 9 mV more than the transistors on the unload edge in the model bench of SR, and settles more slowly there. It also holds 1.4 V at 1.5 V and 10 mA, where the transistors give 1.378 to 1.391 V in the model bench's regulator run in SR, because the amplifier's gain falls near its floor and the model's does not.

## Area

| Block | Area | Source |
|---|---|---|
| br_error_amp | 9,215 um2 | drawn, bounding box from `signoff run signoff/br_error_amp.toml` |
| br_sense_mirror | 5,225 um2 | drawn, from `signoff run signoff/br_sense_mirror.toml` |
| br_fast_path | 10,553 um2 | drawn, from `signoff run signoff/br_fast_path.toml` |
| br_divider | 1,813 um2 | drawn, BD |
| br_boost | 1,127 um2 | drawn, from `signoff run signoff/br_boost.toml` |
| br_input_edge | 4,468 um2 | drawn, from `signoff run signoff/br_input_edge.toml` on commit 4906e98 |
| br_limit | 2,096 um2 | drawn, from `signoff run signoff/br_limit.toml` |
| br_pass with Cc and Rz | 5,800 to 8,800 um2 | estimate, not drawn |

The pass device's 500 fingers take about 3,000 um2 with taps and a guard ring, and Cc takes 5,780 um2 of MIM. With Cc placed over the pass device the block is near 5,800 um2, and side by side near 8,800 um2. The drawn core is 32,661 um2.

![Error amplifier](br_error_amp.png)

![Sense mirror](br_sense_mirror.png)

![Fast path](br_fast_path.png)

![Divider](br_divider.png)

![Slew boost](br_boost.png)

![Input-edge path](br_input_edge.png)

![Current limit](br_limit.png)

## What is not covered

- br_pass, Cc and Rz are not drawn, and the top level that joins the blocks is not drawn. The wiring between blocks is an estimate in `cells/bombo_rail.spice`.
- Extraction is capacitance only. Resistance of the wiring, above all in the pass device's source and drain, is not in any figure.
- The offset is sampled at tt alone, as the specification judges it. The output rows sample mismatch at every corner.
- Noise is a .noise estimate, and the 1 MHz rejection misses its stretch figure. Noise is given at 10 mA. At no load it is higher, and it misses the 100 uVrms stretch figure at ss, 105 C.
- The model covers the behaviour listed above and no other. It has no noise, no supply rejection beyond the line term and Cgs, and no temperature dependence beyond its corner's parameters.
- Start-up is shown at no load, and with a 10 mA load edge 3 us after the output enters its window.
- The short and its release are run without mismatch samples. The current limit's loop has less than 10 dB of gain margin in a short at ff_hot, and the release rings past the 1.5 ratio of its stretch row at tt, ff_hot and two of the crossings (stretch rows).
- The input-edge path's rest state is held over 200 samples at the three corners and at the two cold crossings. The other rows use 30 samples.
- No supply-ripple bench was run with the input-edge path.
