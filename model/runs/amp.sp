* bombo-rail model run: error amplifier with its bias, gate on a source
.include model_header.spice
.include model_cells.spice

* supplies and bench sources
VIN vin 0 1.7
VPASS vin vinp 0
VEN en 0 1.7
VREF ref_src 0 0.7
RREF ref_src vref 10k
IB vin ibias 1u
RIB vin ibias 100meg

* amplifier, bias and pass device, with gate, output and feedback on sources
VG vg 0 1.0
VOUT vout 0 1.4
VFB fb 0 0.7
XEA vin 0 vref fb vg vbp vbn vcp vcn br_error_amp
XSM vin 0 en ibias vg vout vbp vbn vcp vcn vin fi br_sense_mirror
XFP vin 0 en vg vout vbn fi br_fast_path
XPS vinp vg vout en br_pass

.control
save v(vg) v(fb) vg#branch vpass#branch

* find the gate for 0.1 and 10 mA of pass current
dc vg 0.3 1.5 5m
meas dc vg_low find v(vg) when vpass#branch=1e-4
meas dc vg_high find v(vg) when vpass#branch=1e-2
echo "gate_low $&vg_low"
echo "gate_high $&vg_high"
set gate_low = "$&vg_low"
set gate_high = "$&vg_high"

* sweep the feedback input at each and keep the gate current
alter vg dc = $gate_low
dc vfb 0.4 1.0 2m
wrdata amp_sweep_low v(fb) vg#branch
alter vg dc = $gate_high
dc vfb 0.4 1.0 2m
wrdata amp_sweep_high v(fb) vg#branch
.endc
.end
