* bombo-rail sense mirror: sense to pass current ratio at 10 mA
.include ../cells/br_pass.spice
.param vdd=1.8

* supply, with a 0 V source in front of each current to be measured
VIN vin 0 {vdd}
VSENSE vin vins 0
VPASS vin vinp 0

* output held at 1.4 V, bias and enable as at the top level
VOUT vout 0 1.4
IB vin ibias 1u
RB vin ibias 100meg
REN vin en 1k

* sense mirror and the pass device it copies
* VBP, VBN, VCP and VCN are left to their own diodes.
XSM vin 0 en ibias vg vout vbp vbn vcp vcn vins fi br_sense_mirror
XPASS vinp vg vout en br_pass
VG vg 0 {vdd}

.control
set num_threads=1
save v(vg) vsense#branch vpass#branch

* sweep the gate down through full load
dc VG 2.0 0.2 -0.002
let ipass = vpass#branch
let isense = vsense#branch
meas dc vg_10m find v(vg) when ipass=10m
meas dc isense_10m find isense when ipass=10m

* ratio at 10 mA, two sense fingers against 500 pass fingers
let sense_ratio_10m = 250 * isense_10m / 10m
let i_sense_ua = isense_10m * 1e6
echo "vg_10m = $&vg_10m"
echo "sense_ratio_10m = $&sense_ratio_10m"
echo "i_sense_ua = $&i_sense_ua"
.endc
.end
