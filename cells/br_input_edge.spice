* bombo-rail input-edge path
.subckt br_input_edge VIN GND EN VG FI

* string bias
* a long FI unit, 25 nA, into a PMOS diode at half the string's density
XEFB EPB FI GND GND sky130_fd_pr__nfet_01v8 w=0.6 l=10 ad=0.174 as=0.174 pd=1.78 ps=1.78
XEPB EPB EPB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.145 pd=2.58 ps=1.29

* common gate's bias, the string's replica at half its current
XERP EBG EPB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.145 pd=2.58 ps=1.29
XERB EBG EBG ENR GND sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.145 pd=2.58 ps=1.29
XERN ENR ENR GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.145 as=0.145 pd=1.29 ps=1.29

* input slope sensor
* ECS couples VIN into GE, the middle of a ground-referred string idling at 50 nA: the diode EGP,
* the common gate ECG and the diode EGN. A rising input pushes C.dV/dt into EGN and a falling one
* draws it through ECG from EGP. EGP is a standard PMOS because an lvt diode sat at 80 mV VSG at
* ff_hot, and its copies at full VSD carried more than their bleed.
XECS GE VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XEGP EP EP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
XECG EP EBG GE GND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
XEGN GE GE GND GND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29

* rising input, pull-up on the gate
* Two copies of EGN into ERU, and 1:6 from the diode ERD onto VG, so K.C_S is 21.6 pF against Cc
* of 11.6 pF, because part of the charge arrives after the edge. The bleed ERL sources 1.5 times
* the idle copy, so ERD and ERQ carry nothing at rest and only the excess during an edge.
* ERD and ERQ are 1/0.5 so that ERU, which rests near VIN, reaches its on level early in the edge.
XERC ERU GE GND GND sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.29 as=0.435 pd=2.29 ps=3.435
XERD ERU ERU VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.145 pd=2.58 ps=1.29
XERQ VG ERU VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=6 ad=0.145 as=0.16917 pd=1.29 ps=1.505
XERL ERU EPB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=1 m=6 ad=0.145 as=0.145 pd=1.29 ps=1.29

* falling input, pull-down on the gate
* the mirror image of the pull-up, with the bleed EFL on the replica's diode
XEFC EFD EP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 ad=0.29 as=0.435 pd=2.29 ps=3.435
XEFD EFD EFD GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.145 pd=2.58 ps=1.29
XEFQ VG EFD GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=6 ad=0.145 as=0.16917 pd=1.29 ps=1.505
XEFL EFD ENR GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 m=6 ad=0.145 as=0.16917 pd=1.29 ps=1.505

* off while disabled
* FI falls to ground with EN, and these hold both pull-up gates at VIN against edges on the input.
XEUA ERU EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XEUB EP EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
.ends br_input_edge
