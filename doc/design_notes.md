# Design notes

Each entry is a design failure met while building bombo-rail, with its cause and its fix. Figures of the circuit as it stands come from `signoff run signoff/bombo_rail.toml` on the schematic (the run behind the README's table). Figures of earlier states come from `signoff sim signoff/bombo_rail.toml BENCH --corner CORNER --samples 0` on those states, at the bench and corner named, and can't be repeated from the current files.

## Pass gate against the amplifier's floor at ss_cold

The first circuit left the pass gate only 7 mV above the point where the output cascode leaves saturation, at ss_cold, 10 mA and 1.7 V (`accuracy.gate_margin_v`). The folding node sat at 0.34 V while the sinks needed only 0.08 V. The cause was the VCN leg, a single diode that enters strong inversion at full load while the cascode stays near weak inversion, so VCN rose about 0.33 V over the bias range and the cascode's VGS only 0.16 V. Two changes fixed it. The output cascodes moved from 40/0.5 to 20/0.25 um, whose higher threshold lowers the folding node most at ss, -40 C. The VCN leg now carries a third of the unit current into a 0.5/1.5 um diode. The margin is 99 mV at ss_cold (accuracy bench, sign-off run). A shorter VCN diode gives more margin, but it brings the sinks within 35 mV of VDSAT at the floor bias at ss_cold, so it was not taken. A VCN stack that tracks both inversion regions (a cascode replica on a sink replica) is the better fix and is not built yet.

## Unload settling at ff_hot

With a floor bias of 1 uA the output took 5.4 us (1.7 V) and 5.1 us (1.95 V) to settle within 10 mV after the 10 to 0.1 mA edge at ff_hot, against 5 us. Settling after unloading is set by the loop bandwidth at the floor bias, which is lowest at ff_hot. The summing diode was narrowed from 80/5 to 60/5 um with the sinks and tail kept, so the sinks carry twice and the tail 4/3 times the unit current. The floor tail current is 1.33 uA, b = 1.5 a still holds, and unload settling is 4.25 us at ff_hot and 1.7 V in the sign-off run. Quiescent current rose to 19.0 uA at tt in the same run, against 25 uA.

## Undershoot at ff_hot

Undershoot is 278 mV at ff_hot in the sign-off run, against the 300 mV limit and the 200 mV target. The lowest point comes about 0.19 us after the load edge starts, while the load is still near 2 mA, before the adaptive bias has grown. A larger floor barely moved it (272 mV with the summing diode at 40/5 um), and a smaller one broke regulation at full load. The dip is set by how fast the pass gate can be pulled down through Rz and Cc and by the pass device's Cgs. It is still open as a margin, not as a failed row.

## Supply rejection at 1 MHz

Rejection at 1 MHz and 10 mA is 4.4 to 8.3 dB in the sign-off run, against the 20 dB stretch figure. The full-load loop gain is near unity at 1 MHz (crossover 1.3 to 2.5 MHz, printed as ugf_khz by the loop bench), and with no output capacitor the rejection there rests on the pass gate's coupling through Cgs and Cc against the 100 pF load. No size of the pass device or Cc that keeps the other rows met was found to reach 20 dB.
