* bombo-rail fast path: bias boost for a given output slope
.include ../cells/br_fast_path.spice
.param vdd=1.8

* supplies and bench sources
VIN vin 0 {vdd}
VEN en 0 {vdd}

* summing node, loaded as in the regulator
* The floor reaches VBN as the sense mirror feeds it, 2/3 uA from a source with 100 MOhm beside it,
* and the summing diode's 0 V source reads what the fast path adds.
IFL vin vbn 0.667u
RFL vin vbn 100meg
VSUM vbn sd 0
XNS sd vbn 0 0 sky130_fd_pr__nfet_01v8 w=60 l=5 ad=8.7 as=18 pd=61.16 ps=122.4

* floor diode for the hold and the output sink, IBIAS through three units as in the sense mirror
IFI vin fi 1u
XFI fi fi 0 0 sky130_fd_pr__nfet_01v8 w=12 l=5 ad=1.74 as=3.6 pd=12.58 ps=25.2

* pass gate at its no-load value, behind the amplifier's output resistance
VGS vg_src 0 {vdd-0.75}
RGS vg_src vg 1meg

* output ramps, 0.2 V down in 200 ns (1 V/us) and back, from a 10 Ohm source
VOS vout_src 0 pwl(0 1.4 4u 1.4 4.2u 1.2 8u 1.2 8.2u 1.4 12u 1.4)
ROS vout_src vout 10

XDUT vin 0 en vg vout vbn fi br_fast_path

.tran 2n 12u 0 2n

.control
save vsum#branch
run

* rest and peaks of the summing diode's current
meas tran rest_ua avg vsum#branch from=3u to=4u
meas tran fall_peak max vsum#branch from=4u to=5u
meas tran low_ua avg vsum#branch from=7u to=8u
meas tran rise_peak max vsum#branch from=8u to=9u
let boost_fall = (fall_peak - rest_ua) * 1e6
let boost_rise = (rise_peak - low_ua) * 1e6
echo "boost_fall_ua = $&boost_fall"
echo "boost_rise_ua = $&boost_rise"
.endc
.end
