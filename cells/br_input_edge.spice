* bombo-rail input-edge path
.subckt br_input_edge VIN GND EN VG FI

* string bias
* a long FI unit, 37 nA, into a PMOS diode
* At 37 nA rather than 25 nA, GE follows an edge sooner, and the line step at ss, 105 C and 0.1 mA
* stays under 100 mV.
XEFB EPB FI GND GND sky130_fd_pr__nfet_01v8 w=0.9 l=10 ad=0.261 as=0.261 pd=2.38 ps=2.38
XEPB EPB EPB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.145 pd=2.58 ps=1.29

* common gates' bias, the string's loop at half its current
* ERB and ERN have the string's length, so that the loop holds its ratio at the corners.
XERP EBG EPB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.145 pd=2.58 ps=1.29
XERB EBG EBG ENR GND sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
XERN ENR ENR GND GND sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.29 as=0.58 pd=2.29 ps=4.58

* input slope sensor
* ECS couples VIN into GE, the middle of a ground-referred string idling near 65 nA: the diode EGP,
* the common gate ECG and the diode EGN. A rising input pushes C.dV/dt into EGN and a falling one
* draws it through ECG from EGP. The 4/2 units on GE are the largest that it carries without losing
* the edge's charge to its own swing, and EGP is 6/1.5 so that ECG keeps its drain headroom at
* ss_cold and 1.7 V.
XECS GE VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XEGP EP EP VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=0.87 pd=12.58 ps=6.29
XECG EP EBG GE GND sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
XEGN GE GE GND GND sky130_fd_pr__nfet_01v8 w=4 l=2 ad=0.58 as=0.58 pd=4.29 ps=4.29

* rest reference
* A second string with two units of each device on the same EBG carries twice the sensor's idle
* current at every corner, without the capacitor. The bleeds mirror its diodes, so each bleed holds
* 1.5 times its copy by count and the ratio tracks the sensor. ERK and EFK move the reference
* diodes with the input, so the bleed of the side that an edge turns on falls during the edge.
* ESP and ERL are 8/2 so that ESP sits near EP and ESC keeps ECG's drain headroom at ss_cold and
* 1.7 V. ERK is the larger because the rising edge is the slower one.
XESP ESP ESP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2 m=2 ad=1.16 as=1.16 pd=8.29 ps=8.29
XESC ESP EBG ESN GND sky130_fd_pr__nfet_01v8 w=4 l=2 m=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
XESN ESN ESN GND GND sky130_fd_pr__nfet_01v8 w=4 l=2 m=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
XERK ESP VIN sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XEFK ESN VIN sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* rising input, pull-up on the gate
* Two copies of EGN into ERU, and 1:6 from the diode ERD onto VG, so K.C_S is 21.6 pF against Cc
* of 11.6 pF, because part of the charge arrives after the edge. ERD and ERQ carry nothing at rest
* and only the copies' excess over the bleed ERL during an edge. ERD and ERQ are 1/0.5 so that ERU,
* which rests near VIN, reaches its on level early in the edge.
XERC ERU GE GND GND sky130_fd_pr__nfet_01v8 w=4 l=2 m=2 ad=0.58 as=0.87 pd=4.29 ps=6.435
XERD ERU ERU VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.145 pd=2.58 ps=1.29
XERQ VG ERU VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=6 ad=0.145 as=0.16917 pd=1.29 ps=1.505
XERL ERU ESP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2 m=3 ad=1.5467 as=1.5467 pd=11.053 ps=11.053

* falling input, pull-down on the gate
* the mirror image of the pull-up, with the bleed EFL on the second string's lower diode
XEFC EFD EP VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=1.5 m=2 ad=0.87 as=1.305 pd=6.29 ps=9.435
XEFD EFD EFD GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.145 pd=2.58 ps=1.29
XEFQ VG EFD GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=6 ad=0.145 as=0.16917 pd=1.29 ps=1.505
XEFL EFD ESN GND GND sky130_fd_pr__nfet_01v8 w=4 l=2 m=3 ad=0.77333 as=0.77333 pd=5.72 ps=5.72

* off while disabled
* FI falls to ground with EN, and these hold both pull-up gates at VIN against edges on the input.
XEUA ERU EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XEUB EP EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
.ends br_input_edge
