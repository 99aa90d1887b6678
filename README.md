# bombo-rail

bombo-rail is a capacitor-less low-dropout regulator in SKY130. It supplies 1.4 V at 0 to 10 mA from a 1.7 to 1.95 V input to an always-on domain with 10 to 470 pF of load capacitance, within ±2% untrimmed over corners and mismatch. A PMOS-input folded-cascode error amplifier drives a 500-finger pfet_01v8 pass device with Miller RC compensation. Two sense fingers beside the pass device copy its current at 1:250, and that copy adds to a floor of two thirds of IBIAS, so the amplifier's tail idles at 0.9 uA at no load and its bias grows about 60 times at full load (load-tracking adaptive bias). One fast path (br_fast_path) acts on load edges. While the output falls fast, a capacitive slope sensor raises the amplifier's bias, so the amplifier itself pulls the gate down and no second path drives the gate, and the output does not ring. While the output rises fast, a pull-up on the pass gate helps the amplifier, and after an unload edge to no load, cut-off detectors hold the pass gate near its no-load value and switch a 10 uA sink onto the output. A slew boost raises the amplifier's bias while the output is more than about 20 mV high. An input-edge path (br_input_edge) moves the pass gate with the input's fast edges, so the output holds through input edges at light load, and a current limit (br_limit) on a sense finger of its own holds a shorted output near 35 mA.

The error amplifier, the sense mirror, the fast path, the divider, the slew boost, the input-edge path and the current limit are drawn by `layout/draw_core.py` and simulated from their extracted netlists. The pass device with Cc and Rz stays a schematic.

For chip-level simulation, `model/bombo_rail.sv` is a real-number SystemVerilog model of the regulator with ports vin, iload, en, vout and iq. It follows the output against load, input, enable and time through two nodes, the pass gate and the output, with the amplifier's bias-limited slew, the load-edge boost of its bias and the unload pull-up. Its parameters come from block runs at each corner through the extracted netlist, and its undershoot on the 0.1 to 10 mA step lies within 25% of the transistors at every corner (12.1% at ff_hot in SR). `doc/datasheet.md` gives the electrical characteristics, the accuracy budget, the main curves and the model's use and limits.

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

## Ports

| Port | Direction | Description |
|---|---|---|
| VIN | supply | 1.7 to 1.95 V input |
| GND | supply | ground and substrate |
| VOUT | output | 1.4 V, 0 to 10 mA, 100 pF external load |
| EN | input | enable, VIN-level CMOS. Low shunts IBIAS to GND, turns every bias off and pulls the pass gate to VIN. |
| VREF | input | 0.7 V reference, into a gate only, from a source of at most 10 kOhm |
| IBIAS | input | 1 uA bias current pushed into the pin |

## Blocks

Each block is one hand-written SPICE subcircuit in `cells/`, with the reason for each size beside the device. `cells/bombo_rail.spice` connects them, and also holds `bombo_rail_open`, the same circuit with FB split for loop-gain benches.

| Cell | Contents |
|---|---|
| br_error_amp | pfet_01v8_lvt input pair in two halves a side, PMOS tail, NMOS folding sinks at 1.5 times the tail, NMOS cascodes, cascoded PMOS mirror load |
| br_sense_mirror | two sense fingers with their own source pin (VINS) and their drain held at VOUT, floor mirror (two thirds of IBIAS, brought out as FI), summing diode for the floor and the sense current, bias legs for VBP, VCP and VCN (a cascode replica on a sink replica), enable inverter and shunts |
| br_fast_path | load-edge boost: a 1.15 pF MIM into a ground-referred string, whose falling-side diode is copied eight times into the summing node VBN beside diode units that cancel the copies' standing current; unload pull-up: a 3.5 pF MIM into a diode, two copies against a keeper of six, mirrored twelve times onto the pass gate through a switch that limits its current to about 56 to 123 uA (single-device runs); cut-off detectors with the gate hold and the output sink |
| br_pass | 500 fingers of pfet_01v8 3.6/0.35 um, 11.6 pF cap_mim_m3_1 in series with a 2.6 kOhm res_high_po, gate pull-up while disabled |
| br_divider | res_high_po divider of eight 16.75 kOhm units 1.41 um wide, interdigitated with end dummies; its ground pin is VSS because ngspice ties every net named GND to node 0 |
| br_boost | slew boost: a pfet_01v8_lvt pair on FB and REF in its own n-well, a keeper, and a mirror that adds up to 0.7 I_B to the summing node while FB is more than about 10 mV above REF |
| br_input_edge | input-edge path: a 1.8 pF MIM from VIN into a ground-referred string idling near 65 nA, whose two diodes are copied twice onto intermediate diodes, mirrored six times onto the pass gate as a pull-up on a rising input and a pull-down on a falling one. The bleeds on the intermediate diodes, 1.5 times the copies by count, mirror a second string on the same bias, and MIMs from VIN to that string's diodes lower the active side's bleed during an edge |
| br_limit | current limit: a sense finger of its own on the pass gate, a tenth of its current against twelve floor units (4 uA), and the excess mirrored with a gain of 6 onto the pass gate as a pull-up |

`bombo_rail_open` brings out the pass device's supply (VINP), the sense fingers' source (VINS) and the divider's ground (GDV) besides the split FB, so that the benches read those currents at sources of their own. `bombo_rail` ties them to VIN, VIN and GND.

The nets between blocks (VG, VOUT, FB and the bias lines) carry estimated wire capacitance in the top level, marked as estimates, because the top level is not drawn. Each drawn block's own wiring comes from its extraction.

## Results

Every figure in the tables below comes from one run, `signoff run signoff/bombo_rail.toml` (SR) on commit 7d0d7b7, or, where a table says so, `signoff run signoff/crossings.toml` (CR) on the same commit. Rows marked SN and CN come from the same two runs on commit 1c3d512, which redrew the input-edge path. SN's worst figures for the other rows of these tables round to SR's or differ by at most 0.1%. In it br_error_amp, br_sense_mirror, br_fast_path, br_divider, br_boost, br_input_edge and br_limit are extracted from their layouts (capacitance only) and br_pass is a schematic, at tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C, passives low) and ff_hot (1.95 V, 105 C, passives high). Accuracy and offset use 30 fixed-seed mismatch samples. Rows that name 1.7 and 1.95 V run at both inputs at every corner. Only the model rows come from the model, and they set it against the transistors of the same run. The commit after it (3ec9887) gives the line deck an operating-point guess; the final CI run's figures are those of `.ci/run` below.

| Row | Limit | Worst | Where | Run | Status |
|---|---|---|---|---|---|
| Highest output, 0 to 10 mA, 1.7 to 1.95 V | 1.372 to 1.428 V | 1.4067 V | ss_cold, mean + 3 sigma | SN | met |
| Lowest output, 0 to 10 mA, 1.7 to 1.95 V | 1.372 to 1.428 V | 1.3924 V | ff_hot, mean - 3 sigma | SN | met |
| Output at no load, 1.7 and 1.95 V, 200 samples (design row) | 1.372 to 1.428 V | 1.3920 to 1.4080 V | ff_hot low, ss_cold high, mean ± 3 sigma | SN | met |
| Divider current | at least 8 uA | 8.70 uA | ff_hot | SR | met |
| Load regulation | at most 1 mV/mA | 0.128 mV/mA | ff_hot | SR | met |
| Offset sigma at 10 mA | at most 1.5 mV | 1.056 mV | tt, 30 samples | SN | met |
| Offset sigma at no load | at most 1.5 mV | 1.086 mV | tt, 30 samples | SR | met |
| Undershoot, 0.1 to 10 mA in 1 us | at most 300 mV (design target 250 mV) | 227.4 mV | ff_hot, 1.7 V | SR | met |
| Overshoot, 10 to 0.1 mA in 1 us | at most 300 mV (design target 250 mV) | 201.8 mV | ff_hot, 1.7 V | SR | met |
| Settling after the load edge, 10 mV | at most 5 us | 1.19 us | ff_hot, 1.7 V | SR | met |
| Settling after the unload edge, 10 mV | at most 5 us | 3.05 us | ff_hot, 1.7 V | SR | met |
| Rebound past the level before an edge, 0.1 mA (design row) | at most 50 mV | 2.6 mV | ff_hot, 1.95 V | SR | met |
| Phase margin, 0 to 10 mA | at least 45 deg | 60.5 deg | ss_cold, 1.95 V | SR | met |
| Gain margin, 0 to 10 mA (design row) | at least 10 dB | 22.9 dB | ff_hot, 1.95 V | SR | met |
| Supply rejection at 10 kHz, 10 mA | at least 35 dB | 40.8 dB | ff_hot, 1.7 V | SR | met |
| Supply rejection at 1 MHz, 10 mA (stretch) | at least 20 dB | 1.5 dB | ff_hot, 1.7 V | SR | missed |
| Quiescent current, no load | at most 25 uA (design target 21 uA) | 20.79 uA | tt, 1.95 V | SN | met |
| Output noise at 10 mA, 10 Hz to 100 kHz (stretch, .noise estimate) | at most 100 uVrms | 53.1 uVrms | ff_hot | SR | met |
| Output after start-up and 5 mA | 1.372 to 1.428 V | 1.400 V | every corner | SR | met |
| Start-up time from EN | at most 100 us | 34.4 us | ss_cold | SR | met |
| Start-up peak | at most 1.7 V | 1.401 V | tt | SR | met |
| Model undershoot against the transistors | at most 25% | 12.1% | ff_hot (model 255.0 mV, transistors 227.4 mV) | SR | met |
| Transistor undershoot in the model bench (design row) | at most 250 mV | 227.4 mV | ff_hot, 1.7 V | SR | met |
| Line step, 1.7 to 1.95 V and back in 1 us (design row) | at most 250 mV | 86.9 mV | ff_hot, 0.1 mA | SN | met |
| VIN minus the pair's common source | at least 0.15 V | 0.204 V | ss_cold | SR | met |
| Pass gate above the output cascode's 100 mV floor, 10 mA, 1.7 V | above 0 V | 0.081 V | ss_cold | SR | met |
| Folding nodes above 4 kT/q, 0 and 10 mA | above 0 V | 0.029 V | ff_hot | SR | met |
| Sense ratio at 10 mA | 0.75 to 1.25 | 0.982 | ss_cold | SR | met |
| Disabled pins below VIN + 0.3 V | above 0 V | 0.3 V | every corner | SR | met |
| Sweep points that fall back to a transient operating point (design row) | 0 | 0 | every sample at every corner | SR | met |

The output at no load is also held over 200 samples at every corner, because the input-edge path's rest state depends on the ratio of currents in weak inversion, and a short mismatch run does not see a rare sample that turns it on. Over 200 samples the block's own net current into the pass gate at rest reads at most 0.17 nA (ff_hot, leakage) at mean + 3 sigma (`signoff run signoff/br_input_edge.toml` on commit 4906e98). Before commit c3c0a4f the path's bleed fell below its copy in 3 of 30 samples at ss_cold, and the output row read 1.3742 V (design notes: the input-edge path at rest under mismatch).

The rows below are the project's own for the one fast path: the ringing ratio after each load edge, the steps from no load with 10 pF and 470 pF, the design's targets on the margins of the specification's rows, and rejection at light load. The figures before come from the light-load revision (commit f5e918a), from runs of the step deck with `low` and `cl` as parameters and of the rejection deck with the load as a parameter, with the core extracted at the three corners and both inputs.

| Row | Limit | Before | Now, worst | Where | Run | Status |
|---|---|---|---|---|---|---|
| Ringing ratio, 0.1 to 10 mA and back, 10, 100 and 470 pF | at most 1.5 | 1.14 to 2.90 | 1.22 | ff_hot, 470 pF, load edge, 1.95 V | SR | met |
| Ringing ratio, 0 to 10 mA and back, 10, 100 and 470 pF | at most 1.5 | 1.71 to 3.63 | 1.28 | ff_hot, 470 pF, load edge, 1.95 V | SR | met |
| Undershoot, 0 to 10 mA, 10 and 470 pF | at most 300 mV | 415 mV at 10 pF | 419.7 mV | ff_hot, 470 pF, 1.7 V | SR | missed, pending |
| Overshoot, 10 to 0 mA, 10 and 470 pF | at most 300 mV | 388 mV at 10 pF | 323.4 mV | ff_hot, 10 pF, 1.95 V | SR | missed, pending |
| Settling after the 0 to 10 mA edge, 10 and 470 pF | at most 5 us | | 1.21 us | ff_hot, 470 pF, 1.7 V | SR | met |
| Settling after the 10 to 0 mA edge, 10 and 470 pF | at most 5 us | | 15.3 us | tt, 470 pF, 1.7 V | SN | missed, pending |
| Model undershoot error (target) | at most 15% | 24.2% | 12.1% | ff_hot | SR | met |
| Start-up time from EN (target) | at most 50 us | 88.5 us | 34.4 us | ss_cold | SR | met |
| Rejection at 10 kHz and 10 mA (target) | at least 40 dB | 36.95 dB | 40.8 dB | ff_hot, 1.7 V | SR | met |
| Folding nodes above 4 kT/q (target) | at least 20 mV | 8 mV | 29.1 mV | ff_hot | SR | met |
| Rejection at 10 kHz, 0 and 0.1 mA | at least 13 dB (stretch 20 dB) | 13.4 to 19.2 dB | 14.7 dB | ff_hot, no load, 1.7 V | SR | met, stretch missed |

The steps from no load at 100 pF stay unmet: undershoot 393.3 mV at ff_hot and 1.7 V (320 mV before), the same step 3 us after start-up 393.9 mV (314 mV before), and settling after unloading to no load 5.30 us at ff_hot and 1.7 V. Settling after the 10 to 0.1 mA edge with 470 pF takes 5.31 us at ff_hot, 1.95 V (5.65 us before). Overshoot from 0 mA at 100 pF is 246.1 mV, within its 250 mV target, and settling after the 0 to 10 mA edge 1.19 us. Phase margin with 10 pF and 470 pF is at least 47.6 degrees and gain margin at least 17.7 dB, and with 1 nF the margin falls to 34.4 degrees (stretch row). The stretch row edge_phase_margin holds the loop with 4 uA drawn from the load-edge sensor, as a 3.5 V/us fall draws it, and finds no 45 degree margin at any corner, so the boosted state would not be stable if it lasted. It lasts only while the output falls, when the pass current rises with it, and the ringing rows show no ringing on any load edge.

The rows below are the project's own for input edges and the short, in `signoff/regulator.toml` and `signoff/bombo_rail.toml`. Before is commit 4c159ee, before the input-edge path and the current limit, from runs of the line deck at each load and of the short deck with the core extracted.

| Row | Limit | Before | Now, worst | Where | Run | Status |
|---|---|---|---|---|---|---|
| Line step at 0 mA | at most 100 mV | 204.4 mV (ff_hot) | 78.6 mV | ff_hot | SN | met |
| Line step at 0.1 mA | at most 100 mV | 178.5 mV (ff_hot) | 86.9 mV | ff_hot | SN | met |
| Line step at 10 mA | at most 100 mV | 35.2 mV (ff_hot) | 35.3 mV | ff_hot | SR | met |
| Rejection at 10 kHz, 0 and 0.1 mA (stretch) | at least 35 dB | 14.6 dB (SR on c43ec81) | 14.7 dB | ff_hot, no load, 1.7 V | SR | missed |
| Input current with the output shorted, mean of 22 to 40 us | at most 40 mA | 86 to 148 mA | 35.2 mA | tt | SR | met |
| Output peak after the short's release into 10 mA | at most 1.7 V | 1.75 V (ff_hot) | 1.410 V | ss_cold | SR | met |
| Output 20 us after release into 10 mA | 1.372 to 1.428 V | | 1.4001 to 1.4004 V | every corner | SR | met |
| Output 20 us after release into no load (stretch) | 1.372 to 1.428 V | 1.368 V (f9c4a05) | 1.3992 V | ff_hot | SR | met |
| Ringing ratio of the release into 10 mA (stretch) | at most 1.5 | 9.7 to 18.4 (f9c4a05) | 1.53 | ff_hot | SR | missed |
| Output at 12 mA, 1.7 to 1.95 V | 1.372 to 1.428 V | | 1.4001 to 1.4007 V | every corner | SR | met |
| Output at 12 mA, mean ± 3 sigma of 30 samples | 1.372 to 1.428 V | | 1.3939 to 1.4065 V | tt | SN | met |
| Limit loop phase margin in a short and at 40 Ohm (stretch) | at least 45 deg | | 49.7 deg | ff_hot, short | SR | met |
| Limit loop gain margin (stretch) | at least 10 dB | | 9.7 dB | ff_hot, short | SR | missed |

In the short's first microseconds, before the limit acts, the input current peaks at 86.7 to 142.6 mA (printed by the short deck, no row). At CR's five corners the worst are a short of 35.4 mA (ff, -40 C), a release peak of 1.413 V, a line step of 91.9 mV (ss, 105 C, 0.1 mA, CN) and a release ringing ratio of 1.71 (ss, -40 C, passives high).

The rows that miss stay in `signoff/pending` with their figures, and `doc/design_notes.md` records the attempts for each. The rows from the gain margin down in the first table, the no-load offset, the rebound rows, the 250 mV step and line targets, the 21 uA quiescent target and every row of the second and third tables are the project's own, in `signoff/regulator.toml` and `signoff/bombo_rail.toml`, held beside the specification's. Supply rejection at 1 MHz, phase margin at 1 nF and the rows marked stretch gate nothing. At 1 MHz the full-load loop gain is close to unity, and without an output capacitor the pass gate's coupling sets the rejection.

CR holds the rows of `signoff/regulator.toml` at five corners that the three above leave out: ss at 105 C with 1.7 V and with 1.95 V, ff at -40 C and 1.7 V, ss at -40 C and 1.7 V with the passives high, and ff at 105 C and 1.7 V with the passives low. There the worst figures in CN are undershoot 239.5 mV from 0.1 mA (ss, 105 C, 1.7 V) and 394.7 mV from no load (the same corner), gain margin 13.2 dB with 470 pF (ss, -40 C, passives high, 1.95 V), phase margin 46.7 degrees with 470 pF (ff, 105 C, passives low), supply rejection at 10 kHz 42.3 dB, folding nodes 23.8 mV above 4 kT/q (ff, -40 C) and start-up in 40.4 us (ss, -40 C, passives high). The output at no load over 200 samples at the two cold crossings reads 1.3926 to 1.4082 V. The rows that miss there are listed in `signoff/pending` too.

Four circuit faults and one layout fault are planted as patches that the sign-off applies to a copy. In SR, cc_one_unit (Cc as one MIM unit in place of four) must fail undershoot_target (it was held against the model bench's model_step_target until that rerun took about 330 s of CI's 30 minutes), boost_sixteen (the load-edge boost drawn with sixteen copies of its sensor diode in place of eight) must fail zero_ringing_load, and limit_threshold_low (the current limit's threshold at a third, an onset near 6 mA) must fail output_12m_low. pair_standard_vt (the input pair as pfet_01v8) must fail the amplifier's gain row in its own configuration: in SR it failed cs_headroom, but the accuracy deck took over seven minutes a corner under it. divider_tap_wrong_bar must fail the divider's LVS in the divider's configuration.

## Layout

`make layout` runs `layout/draw_core.py` with KLayout's Python (`$PYTHON_EXE`), which writes the seven GDS files into `build/gds/`, and `layout/picture.py` draws the pictures in `doc/`. Each drawn block has its own configuration of kind analog with rows on the block alone. The areas and block figures below come from `signoff run` on each configuration, on the extracted block, at commit 7d0d7b7, and for br_input_edge at commit 4906e98.

| Block | Configuration | Area | Block row | Worst |
|---|---|---|---|---|
| br_error_amp | `signoff/br_error_amp.toml` | 9,215 um2 | open-loop gain at the 1 uA floor, at least 54 dB | 61.9 dB |
| br_sense_mirror | `signoff/br_sense_mirror.toml` | 5,225 um2 | sense ratio at 10 mA of pass current, 0.75 to 1.25 | 0.983 |
| br_fast_path | `signoff/br_fast_path.toml` | 10,553 um2 | bias added to a summing diode while the output falls at 1 V/us, at least 10 uA | 20.7 uA |
| br_divider | `signoff/br_divider.toml` | 1,813 um2 | ratio error at 3 sigma of 30 samples, within 0.4% | 0.125% |
| br_boost | `signoff/br_boost.toml` | 1,127 um2 | added bias with FB 40 mV above REF, at least 0.1 uA; and at FB = REF, at most 1 nA | 0.221 uA; 0.010 nA |
| br_input_edge | `signoff/br_input_edge.toml` | 4,468 um2 | gate charge within a 1 us, 0.25 V input edge, as a share of K.C_S.dVIN, at least 40%; and net current into the gate at rest, mean + 3 sigma of 200 samples, at most 5 nA | 40.3%; 0.17 nA |
| br_limit | `signoff/br_limit.toml` | 2,096 um2 | gate pull-up with 60 uA in the limiter's sense finger, at least 50 uA | 121.1 uA |

Each is clean in Magic's and KLayout's DRC and matches its schematic in netgen. The input pair is a common-centroid quad (1A 2A 2B 1B) in its own n-well on CS, the sinks, the loads and the summing diode with MNX are interdigitated between dummies, and the divider's units are drawn RDA R1A R2A R2B R1B R1C R2C R2D R1D RDB. The boost's pair is a common-centroid quad in its own n-well on its common source. The fast path holds the detectors and their two MIM capacitors (1.15 and 3.5 pF) that the sense mirror held before, so the sense mirror now meets its 15,000 um2 stretch area. The string's bias nodes in the fast path carry tens of nanoamperes, so their devices sit at the ends of their rows with short trunks: a few femtofarads of wiring there took much of the boost in the first drawing. The input-edge path and the current limit are NMOS rows under VIN well rows, with a tap strip between sections, because the latch-up rule asks a substrate tap within 15 um of every device. In the input-edge path each bleed is drawn between the fingers of the reference diode that it copies, and the three MIMs share one VIN plate. The pass device, Cc and Rz are estimated at 5,800 to 8,800 um2 (doc/design_notes.md).

## Running

You need the tools that the machine image provides: ngspice, Icarus Verilog, Verilator with a C++ compiler, Magic, netgen, KLayout with its Python module (`$PYTHON_EXE`, by default /opt/eda/bin/python3), python3, GNU make, and `signoff`, the project's sign-off command. `signoff` is not part of this repository. Only a run whose last line is `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every failing item is on the pending list.

| Command | What it does |
|---|---|
| `make test` | runs the measurement tests and `make model-test`, draws the core, prints `signoff/pending`, then `signoff run` whole on every configuration in `signoff/`, and fails on `SIGNOFF FAIL` or `ERROR` |
| `make layout` | draws br_error_amp, br_sense_mirror, br_fast_path, br_divider, br_boost, br_input_edge and br_limit into `build/gds/` |
| `make sim` | start-up from EN and a 5 mA load at tt (`make sim CORNER=ff_hot` for another corner), printing its figures |
| `make model-test` | runs the model's testbench in Verilator and in Icarus Verilog with each corner's parameters |
| `make model-params` | reruns the model bench at each corner and writes `model/params/` |
| `make datasheet` | reruns the benches behind the datasheet's curves and draws them into `doc/`, with matplotlib installed from PyPI into `build/venv` |
| `signoff sim signoff/bombo_rail.toml BENCH --corner tt --samples 0` | one bench at one corner, while designing |

CI runs `.ci/run`, which calls `make test` and prints its wall time and the CPU time of every process that it waited for. On 8 cores, on a clean clone of commit 4a19d47 with an empty HOME, `make test` took 1,303 s of wall time and 9,410 s of CPU time (a run on 4906e98 took 1,161 s and 8,378 s, with the same figures). The regulator's configuration takes most of it (its faults 32 s), in the mismatch runs, the step runs at three load capacitances and the model bench, and the crossings configuration most of the rest. That run's sign-off figures are exactly those of SN and CN on commit 1c3d512 (848 and 1,270 figures compared), and its faults hold cc_one_unit against the undershoot target.

## Benches

Each bench but the model is a plain ngspice deck in `benches/`. The model bench's own decks are in `model/runs/`. The bench feeds VREF through 10 kOhm, pushes IBIAS from VIN as 1 uA with 100 MOhm in parallel, and drives EN through 1 kOhm.

| Bench | Deck | Figures |
|---|---|---|
| accuracy | DC sweep of the load from 0 to 10 mA in 0.25 mA steps at 1.7, 1.8 and 1.95 V; `benches/operating_points.py` then reads its log | vout_max_v, vout_min_v, idiv_min_ua, load_mv_per_ma, line_mv, cs_headroom_v, gate_margin_v, sink_margin_v, sense_ratio_0m25, sense_ratio_1m, sense_ratio_10m, op_stepped, op_fallbacks |
| offset | DC at 0 and 10 mA | vos_mv, vos_noload_mv = V(FB) - V(REF) |
| step | 0.1 to 10 mA and back, 1 us edges, 20 us at each level; parameters low (the low level) and cl (the load capacitance) | undershoot_mv, overshoot_mv, settle_load_us, settle_unload_us, rebound_load_mv, rebound_unload_mv, ringing_load, ringing_unload |
| loop | loop gain broken at FB by double injection, at 0, 10 uA, 100 uA, 1 mA, 3 mA and 10 mA; parameter cl | pm_deg, gm_db and ugf_khz for each load |
| loop_edge | the loop deck with 4 uA held out of the fast path's sensing node, as a 3.5 V/us fall draws it | pm_deg, gm_db and ugf_khz for each load |
| fast_path_slope | br_fast_path alone, the output ramped down and up at 1 V/us into a summing diode (its own configuration) | boost_fall_ua, boost_rise_ua |
| startup_step | EN raised at no load; a second run starts a 0 to 10 mA edge 3 us after the first run's output entered its 2% window | entry_us, delay_us, undershoot_mv |
| boost_dc | br_boost alone, FB swept about REF (its own configuration) | boost_on_ua, boost_off_na |
| input_edge_charge | br_input_edge alone, the input ramped from 1.7 to 1.95 V in 1 us and back, the pass gate held 0.65 V below it (its own configuration) | rise_share_pct, fall_share_pct, edge_share_pct, rise_tail_pct, fall_tail_pct, idle_gate_na |
| input_edge_rest | br_input_edge alone, an operating point at 1.7 and 1.95 V with the pass gate held 0.65 V below the input (its own configuration) | rest_gate_na, the larger net current into the gate |
| limit_pull | br_limit alone, its sense finger's current swept (its own configuration) | pull_60u_ua, pull_20u_na, onset_ma |
| short | 10 mA, the output shorted to ground through 0.1 Ohm from 20 to 40 us with 100 ns ramps, then released into the load of parameter release (10 mA) | iin_short_ma (mean from 22 to 40 us), iin_peak_ma, release_peak_v, release_low_v, vout_after_release_v (20 us after release), ringing_release |
| overload | operating points at 12 mA at 1.7, 1.8 and 1.95 V | vout_12m_max_v, vout_12m_min_v |
| limit_loop | the current limit's loop broken at its sense finger's gate, in a short through 0.1 Ohm or with a 40 Ohm load (parameter rload) | limit_iin_ma, limit_vout_v, limit_low_db, limit_ugf_mhz, limit_pm_deg, limit_gm_db |
| psrr | AC on VIN at 10 mA; parameter load | psrr_10k_db, psrr_1m_db |
| iq | transient, enabled, no load | iq_ua, the current of the VIN source alone |
| noise | .noise at 10 mA, 10 Hz to 100 kHz | vn_uvrms |
| function | EN held low, then raised, then a 5 mA load | vout_v, start_us, peak_v, off_margin_v |
| line | the input from 1.7 to 1.95 V and back in 1 us edges; parameter load (0, 0.1 and 10 mA) | line_step_mv |
| rest | operating points at no load at 1.7 and 1.95 V | vout_rest_max_v, vout_rest_min_v |
| model | command bench `model/model_bench.py`: block runs write the model's parameters, then the transistors and the model take the 0.1 to 10 mA step at 1.7 V | model_undershoot_mv, transistor_undershoot_mv, undershoot_error_pct, model_overshoot_mv, transistor_overshoot_mv |

Load regulation is the largest of abs(V(0 mA) - V(10 mA)) / 10 mA over the three inputs, so a rising output counts as much as a falling one. Line (`line_mv`) is the largest change of the output from the 1.7 V sweep at any one load. The accuracy deck reads the pass, sense and divider currents at 0 V sources on VINP, VINS and GDV, and the folding nodes and the common source as inner nets, never as device probes. Settling is the time from the start of a load edge until the output stays within 10 mV of its final value. The ringing ratio is the output's total travel over that window (5 us at most), counting only swings larger than 5 mV, divided by the travel of one dip and its return, so a clean dip reads 1. `op_stepped` counts the sweep points that needed gmin or source stepping and `op_fallbacks` those that fell back to a transient operating point, which can leave a detector in a false state. The rebound is how far the output passes its level before the load edge while loaded, or falls below its loaded level after the unload edge, so ringing shows. The accuracy, offset, 12 mA, rest, rejection, loop and line decks include an operating-point guess, `benches/guess_open.inc` or `benches/guess_top.inc` by the level their XDUT is, because under the sign-off's HSPICE-compatible mode every sweep point is solved afresh, and without a guess the points went through gmin or source stepping and some fell back to a transient. The measurements that the decks share live in `benches/*.ctl`, and `tests/` checks each of them against known waveforms and loops. The model bench measures both waveforms with `model/step_measure.py`, which `tests/run_model_check.py` checks against synthetic pairs of known error in both orders and against truncated, garbled, flat and missing input.

## Documents

- `doc/datasheet.md` is the datasheet, with its curves drawn by `doc/plot_datasheet.py`.
- `doc/design_review.rst` lists the cases that broke the plan, with their fixes and the rows that cover them.
- `doc/design_notes.md` lists the design failures met while building, with their causes and fixes, and the area estimate of br_pass.
- `doc/br_error_amp.png`, `doc/br_sense_mirror.png`, `doc/br_fast_path.png`, `doc/br_divider.png`, `doc/br_boost.png`, `doc/br_input_edge.png` and `doc/br_limit.png` are pictures of the drawn blocks, generated by `layout/picture.py`.
