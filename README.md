# bombo-rail

bombo-rail is a capacitor-less low-dropout regulator in SKY130. It supplies 1.4 V at 0 to 10 mA from a 1.7 to 1.95 V input to an always-on domain with 100 pF of load capacitance, within ±2% untrimmed over corners and mismatch. A PMOS-input folded-cascode error amplifier drives a 500-finger pfet_01v8 pass device with Miller RC compensation. A sense finger beside the pass device copies its current at 1:500, and that copy adds to the 1 uA bias floor, so the amplifier's tail idles at 1.3 uA at no load and its bias grows about 20 times at full load (load-tracking adaptive bias).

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
| VREF | input | 0.7 V reference, into a gate only |
| IBIAS | input | 1 uA bias current pushed into the pin |

## Blocks

Each block is one hand-written SPICE subcircuit in `cells/`, with the reason for each size beside the device. `cells/bombo_rail.spice` connects them, and also holds `bombo_rail_open`, the same circuit with FB split for loop-gain benches.

| Cell | Contents |
|---|---|
| br_error_amp | pfet_01v8_lvt input pair in two halves a side, PMOS tail, NMOS folding sinks at 1.5 times the tail, NMOS cascodes, cascoded PMOS mirror load |
| br_sense_mirror | sense finger with its drain held at VOUT, summing diode for the IBIAS floor and the sense current, bias legs for VBP, VCP and VCN, enable inverter and shunts |
| br_pass | 500 fingers of pfet_01v8 3.6/0.35 um, 7.2 pF cap_mim_m3_1 in series with a 10 kOhm res_high_po, gate pull-up while disabled |
| br_divider | res_high_po divider of eight 16.75 kOhm units 1.41 um wide, with end dummies |

The long nets carry estimated wire capacitance in the top level, marked as estimates, until their blocks are drawn and extracted.

## Results

The table below is `build/signoff/bombo_rail/spec/table.md` from `signoff run signoff/bombo_rail.toml` on the schematic, with all four blocks as transistors at tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C, passives low) and ff_hot (1.95 V, 105 C, passives high). Accuracy and offset use 30 fixed-seed mismatch samples. Rows that name 1.7 and 1.95 V run at both inputs at every corner. No figure comes from a layout yet, and none from the model.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Highest output, 0 to 10 mA, 1.7 to 1.95 V | 1.372 to 1.428 V | 1.4089 V | ss_cold, mean + 3 sigma | met |
| Lowest output, 0 to 10 mA, 1.7 to 1.95 V | 1.372 to 1.428 V | 1.3917 V | ff_hot, mean - 3 sigma | met |
| Divider current | at least 8 uA | 8.70 uA | ff_hot | met |
| Load regulation | at most 1 mV/mA | 0.087 mV/mA | tt | met |
| Offset sigma at 10 mA | at most 1.5 mV | 0.956 mV | tt, 30 samples | met |
| Offset sigma at no load | at most 1.5 mV | 0.884 mV | tt, 30 samples | met |
| Undershoot, 0.1 to 10 mA in 1 us | at most 300 mV | 277.6 mV | ff_hot, 1.7 V | met |
| Overshoot, 10 to 0.1 mA in 1 us | at most 300 mV | 267.4 mV | ff_hot, 1.95 V | met |
| Settling after the load edge, 10 mV | at most 5 us | 1.21 us | ff_hot, 1.7 V | met |
| Settling after the unload edge, 10 mV | at most 5 us | 4.25 us | ff_hot, 1.7 V | met |
| Phase margin, 0 to 10 mA | at least 45 deg | 60.4 deg | ss_cold, 1.95 V | met |
| Supply rejection at 10 kHz, 10 mA | at least 35 dB | 41.1 dB | ff_hot, 1.7 V | met |
| Supply rejection at 1 MHz, 10 mA (stretch) | at least 20 dB | 4.4 dB | ff_hot, 1.7 V | missed |
| Quiescent current, no load | at most 25 uA | 19.0 uA | tt, 1.95 V | met |
| Output noise, 10 Hz to 100 kHz (stretch, .noise estimate) | at most 100 uVrms | 57.3 uVrms | ff_hot | met |
| Output after start-up and 5 mA | 1.372 to 1.428 V | 1.3998 V | ff_hot | met |
| Start-up time from EN | at most 100 us | 18.2 us | tt | met |
| Start-up peak | at most 1.7 V | 1.407 V | tt | met |
| Model undershoot against the transistors | at most 25% | | | not built |
| VIN minus the pair's common source | at least 0.15 V | 0.245 V | ss_cold | met |
| Pass gate above the amplifier's floor, 10 mA, 1.7 V | above 0 V | 0.099 V | ss_cold | met |
| Sense ratio at 10 mA | 0.75 to 1.25 | 0.996 | ss_cold | met |
| Disabled pins below VIN + 0.3 V | above 0 V | 0.3 V | every corner | met |

The last four rows and the no-load offset are the project's own rows in `signoff/bombo_rail.toml`, held beside the specification's. Supply rejection at 1 MHz is a stretch row and gates nothing. At 1 MHz the full-load loop gain is close to unity, and without an output capacitor the pass gate's coupling sets the rejection. Everything not met or not built yet is listed in `signoff/pending`, which CI prints.

## Running

You need the tools that the machine image provides: ngspice, python3, GNU make, and `signoff`, the project's sign-off command. `signoff` is not part of this repository. Only a run whose last line is `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every failing item is on the pending list.

| Command | What it does |
|---|---|
| `make test` | runs the measurement tests, prints `signoff/pending`, then `signoff run signoff/bombo_rail.toml` whole, and fails on `SIGNOFF FAIL` or `ERROR` |
| `make sim` | start-up from EN and a 5 mA load at tt (`make sim CORNER=ff_hot` for another corner), printing its figures |
| `signoff sim signoff/bombo_rail.toml BENCH --corner tt --samples 0` | one bench at one corner, while designing |

The whole sign-off takes about 2.5 minutes on 8 cores. CI runs `.ci/run`, which calls `make test`.

## Benches

Each bench is a plain ngspice deck in `benches/`. The bench feeds VREF through 10 kOhm, pushes IBIAS from VIN as 1 uA with 100 MOhm in parallel, and drives EN through 1 kOhm.

| Bench | Deck | Figures |
|---|---|---|
| accuracy | DC sweep of the load from 0 to 10 mA at 1.7, 1.8 and 1.95 V | vout_max_v, vout_min_v, idiv_min_ua, load_mv_per_ma, cs_headroom_v, gate_margin_v, sense_ratio_0m1, sense_ratio_1m, sense_ratio_10m |
| offset | DC at 0 and 10 mA | vos_mv, vos_noload_mv = V(FB) - V(REF) |
| step | 0.1 to 10 mA and back, 1 us edges, 20 us at each level | undershoot_mv, overshoot_mv, settle_load_us, settle_unload_us |
| loop | loop gain broken at FB by double injection, at 0, 10 uA, 100 uA, 1 mA, 3 mA and 10 mA | pm_deg for each load |
| psrr | AC on VIN at 10 mA | psrr_10k_db, psrr_1m_db |
| iq | transient, enabled, no load | iq_ua, the current of the VIN source alone |
| noise | .noise at 10 mA, 10 Hz to 100 kHz | vn_uvrms |
| function | EN held low, then raised, then a 5 mA load | vout_v, start_us, peak_v, off_margin_v |

Load regulation is the largest of abs(V(0 mA) - V(10 mA)) / 10 mA over the three inputs, so a rising output counts as much as a falling one. Settling is the time from the start of a load edge until the output stays within 10 mV of its final value. The measurements that the decks share live in `benches/*.ctl`, and `tests/` checks each of them against known waveforms and loops.

## Documents

- `doc/design_review.rst` lists the cases that broke the plan, with their fixes and the rows that cover them.
- `doc/design_notes.md` lists the design failures met while building, with their causes and fixes.
