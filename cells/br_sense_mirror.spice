* bombo-rail sense mirror
.subckt br_sense_mirror VIN GND EN IBIAS VG VOUT VBP VBN VCP VCN

* enable inverter
XMEP ENB EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEN ENB EN GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* shunts while disabled
* IBIAS keeps sinking the bench current, and every bias line goes to its off rail
XMSH IBIAS ENB GND GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUB VBP EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUC VCP EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDC VCN ENB GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDN VBN ENB GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias input switch
XMSW IBIAS EN VBN GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* summing diode, floor plus sense current
* IBIAS lands here through the switch, so I_B = I_F + I_PASS/N with no extra leg
* 2/3 of a folding sink, same length
XMNS VBN VBN GND GND sky130_fd_pr__nfet_01v8 w=80 l=5 ad=23.2 as=23.2 pd=160.58 ps=160.58

* sense finger, one more pass finger
XMSE SNS VG VIN VIN sky130_fd_pr__pfet_01v8 w=3.6 l=0.35 ad=1.04 as=1.04 pd=7.78 ps=7.78

* sense drain held at VOUT
* a common-gate pair at equal size; MDA carries I_B and MDB the sense current, equal near full load
XMDA VX VX VOUT VIN sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMDB VBN VX SNS VIN sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNX VX VBN GND GND sky130_fd_pr__nfet_01v8 w=80 l=5 ad=23.2 as=23.2 pd=160.58 ps=160.58

* VBP leg, tail copy
XMPB VBP VBP VIN VIN sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMNB VBP VBN GND GND sky130_fd_pr__nfet_01v8 w=80 l=5 ad=23.2 as=23.2 pd=160.58 ps=160.58

* VCP leg
* diode W/L 1/80 of the load cascode sets the load VSD near n.UT.ln(80) at the floor
XMPP VCP VCP VIN VIN sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNP VCP VBN GND GND sky130_fd_pr__nfet_01v8 w=80 l=5 ad=23.2 as=23.2 pd=160.58 ps=160.58

* VCN leg
* the same ratio puts the folding node near 0.15 V at the floor
XMPN VCN VBP VIN VIN sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMNN VCN VCN GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends br_sense_mirror
