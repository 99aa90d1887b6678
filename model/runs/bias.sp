* bombo-rail model run: adaptive bias following a gate step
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

* amplifier and bias, the feedback input 0.3 V low so the gate current is the sink limit
* The gate steps from its 0.1 mA point to its 10 mA point in 10 ns, and the bias follows the sense
* finger through the summing diode.
VG vg 0 pwl(0 {gate_low} 5u {gate_low} 5.01u {gate_high})
VFB fb 0 {feedback_low}
VOUT vout 0 1.4
XEA vin 0 vref fb vg vbp vbn vcp vcn br_error_amp
XSM vin 0 en ibias vg vout vbp vbn vcp vcn vin fi br_sense_mirror
XFP vin 0 en vg vout vbn fi br_fast_path

.tran 5n 20u 0 10n

.control
save vg#branch
run
wrdata bias_response vg#branch
.endc
.end
