* bombo-rail input-edge path: current into the gate at rest
.include ../cells/br_input_edge.spice
.param vdd=1.8

* supplies
VIN vin 0 {vdd}
VEN en 0 {vdd}

* floor diode, IBIAS through three FI units as in the sense mirror
IFI vin fi 1u
XFI fi fi 0 0 sky130_fd_pr__nfet_01v8 w=12 l=5 ad=1.74 as=3.6 pd=12.58 ps=25.2

* pass gate held 0.65 V below the input, as the loop holds it at no load
BGS vgs 0 v=v(vin)-0.65
VGM vg vgs 0

XDUT vin 0 en vg fi br_input_edge

.control
let worst = 0
foreach supply 1.7 1.95
  alterparam vdd = $supply
  reset
  op
  let igate = abs(vgm#branch) * 1e9
  echo "supply $supply: current into the gate $&igate nA"
  if igate > worst
    let worst = igate
  end
end
echo "rest_gate_na = $&worst"
.endc
.end
