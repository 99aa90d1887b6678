* bombo-rail input-edge path: gate charge within a 0.25 V/us input edge
.include ../cells/br_input_edge.spice
.param vdd=1.8

* input edges, 1.7 to 1.95 V in 1 us and back
VIN vin 0 pwl(0 1.7 5u 1.7 6u 1.95 15u 1.95 16u 1.7 25u 1.7)
VEN en 0 {vdd}

* floor diode, IBIAS through three FI units as in the sense mirror
IFI vin fi 1u
XFI fi fi 0 0 sky130_fd_pr__nfet_01v8 w=12 l=5 ad=1.74 as=3.6 pd=12.58 ps=25.2

* pass gate held 0.65 V below the input, as the loop holds it at no load
* VGM reads the current the path delivers into the gate.
BGS vgs 0 v=v(vin)-0.65
VGM vg vgs 0

XDUT vin 0 en vg fi br_input_edge

.tran 2n 25u 0 5n

.control
save vgm#branch
run

* charge against twelve copies of a 30 x 30 um slope capacitor, 12 x 1.8 pF x 0.25 V
let ideal = 12 * 1.8e-12 * 0.25
meas tran idle_a avg vgm#branch from=4u to=5u
meas tran rise_q integ vgm#branch from=5u to=6u
meas tran fall_q integ vgm#branch from=15u to=16u
meas tran rise_tail integ vgm#branch from=6u to=10u
meas tran fall_tail integ vgm#branch from=16u to=20u
let rise_pct = rise_q / ideal * 100
let fall_pct = -fall_q / ideal * 100
let edge_share = min(rise_pct, fall_pct)
let tail_rise = rise_tail / ideal * 100
let tail_fall = -fall_tail / ideal * 100
let idle_na = idle_a * 1e9
echo "rise_share_pct = $&rise_pct"
echo "fall_share_pct = $&fall_pct"
echo "edge_share_pct = $&edge_share"
echo "rise_tail_pct = $&tail_rise"
echo "fall_tail_pct = $&tail_fall"
echo "idle_gate_na = $&idle_na"
.endc
.end
