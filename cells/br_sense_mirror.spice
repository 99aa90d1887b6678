* bombo-rail sense mirror
.subckt br_sense_mirror VIN GND EN IBIAS VG VOUT VBP VBN VCP VCN

* enable inverter
* minimum size: it drives only switch gates
XMEP ENB EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEN ENB EN GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* shunts while disabled
* IBIAS keeps sinking the bench current, and every bias line goes to its off rail.
* Short and narrow: none of them carries more than a few microamperes.
XMSH IBIAS ENB GND GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUB VBP EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUC VCP EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDC VCN ENB GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDN VBN ENB GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias input switch
* small: it carries only the bench current, never the sense current
XMSW IBIAS EN VBN GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* summing diode, floor plus sense current
* IBIAS lands here through the switch, so I_B = I_F + I_PASS/N with no extra leg
* half a folding sink: the sinks carry 2 I_B and the tail 4/3 I_B, for b = 1.5 a and a 1.33 uA
* floor that settles the unload step at ff_hot within 5 us
XMNS VBN VBN GND GND sky130_fd_pr__nfet_01v8 w=60 l=5 ad=17.4 as=17.4 pd=120.58 ps=120.58

* sense finger, one more pass finger
XMSE SNS VG VIN VIN sky130_fd_pr__pfet_01v8 w=3.6 l=0.35 ad=1.04 as=1.04 pd=7.78 ps=7.78

* sense drain held at VOUT
* a common-gate pair at equal size; MDA carries I_B and MDB the sense current, equal near full load
* MNX matches the summing diode, so MDA carries exactly I_B
XMDA VX VX VOUT VIN sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMDB VBN VX SNS VIN sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNX VX VBN GND GND sky130_fd_pr__nfet_01v8 w=60 l=5 ad=17.4 as=17.4 pd=120.58 ps=120.58

* VBP leg, tail copy
* 4/3 I_B into a diode of the tail's size, so the tail gets 4/3 I_B
XMPB VBP VBP VIN VIN sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMNB VBP VBN GND GND sky130_fd_pr__nfet_01v8 w=80 l=5 ad=23.2 as=23.2 pd=160.58 ps=160.58

* VCP leg
* 2/3 I_B into a diode of W/L 1/2, 80 times the load cascode's current density
* That sets the load VSD near n.UT.ln(80) at the floor.
XMPP VCP VCP VIN VIN sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNP VCP VBN GND GND sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* VCN leg
* 1/3 I_B from a quarter of the VBP diode, into a diode at 60 times the cascode's current density
* This lowers the folding node for gate margin at ss_cold and 1.7 V. A shorter diode lowers it
* further, but then the sinks come within 35 mV of VDSAT at the floor at ss_cold.
XMPN VCN VBP VIN VIN sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNN VCN VCN GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=1.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends br_sense_mirror
