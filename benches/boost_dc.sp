* bombo-rail slew boost: added bias against FB above REF
.include ../cells/br_boost.spice
.param vdd=1.8

* supplies and bench sources
* VBP comes from a tail diode at the no-load bias, and the boost lands in a summing diode
* through a 0 V meter.
VIN vin 0 {vdd}
VREF ref_src 0 0.7
RREF ref_src ref 10k
VFB fb_src 0 0.7
RFB fb_src fb 33.5k
XPB vbp vbp vin vin sky130_fd_pr__pfet_01v8 w=40 l=1 ad=5.8 as=11.9 pd=41.16 ps=82.38
IBP vbp 0 0.89u
VMET vbn vbs 0
XNS vbs vbs 0 0 sky130_fd_pr__nfet_01v8 w=60 l=5 ad=8.7 as=18 pd=61.16 ps=122.4
IBS vin vbs 0.67u

* block under test
XDUT vin 0 ref fb vbp vbn br_boost

.control
save vmet#branch
dc vfb 0.68 0.80 0.001

* read the boost at balance and 40 mV above it
let boost = i(vmet)
meas dc off_a find boost at=0.7
meas dc on_a find boost at=0.74
let boost_off_na = off_a * 1e9
let boost_on_ua = on_a * 1e6
echo "boost_off_na = $&boost_off_na"
echo "boost_on_ua = $&boost_on_ua"
.endc
.end
