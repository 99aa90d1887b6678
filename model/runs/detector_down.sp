* bombo-rail model run: load-edge detector, output falling with the gate on a source
.include model_header.spice
.include model_cells.spice
.include model_bias.spice

* supplies and bench sources
VIN vin 0 1.7
VEN en 0 1.7
VREF ref_src 0 0.7
RREF ref_src vref 10k
IB vin ibias 1u
RIB vin ibias 100meg

* amplifier, bias and fast path at 0.1 mA of pass current, the feedback input 0.3 V low
* The fast path acts on the bias, so the amplifier is held at its sink limit and the run reads how
* much that limit grows while the output falls.
* The output falls at 0.8 V/us for 0.5 us and at 1.6 V/us for 0.35 us, long enough for the
* fast path to settle, each edge followed by a slow return at 0.03 V/us, under its threshold.
VG vg 0 {gate_bias}
VFB fb 0 {feedback_bias}
VOUT vout 0 pwl(0 1.4 5u 1.4 5.5u 1.0 10u 1.0 23.33u 1.4 25u 1.4 25.35u 0.84 30u 0.84 48.67u 1.4 50u 1.4)
XEA vin 0 vref fb vg vbp vbn vcp vcn br_error_amp
XSM vin 0 en ibias vg vout vbp vbn vcp vcn vin fi br_sense_mirror
XFP vin 0 en vg vout vbn fi br_fast_path

.tran 2n 50u 0 5n

.control
save v(vout) vg#branch
run
wrdata detector_down v(vout) vg#branch
.endc
.end
