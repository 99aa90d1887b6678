* bombo-rail sense mirror
.subckt br_sense_mirror VIN GND EN IBIAS VG VOUT VBP VBN VCP VCN VINS FI

* enable inverter
* minimum size: it drives only switch gates
XMEP ENB EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XMEN ENB EN GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* shunts while disabled
* IBIAS keeps sinking the bench current, and every bias line goes to its off rail.
* Short and narrow: none of them carries more than a few microamperes.
XMSH IBIAS ENB GND GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
XMUB VBP EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XMUC VCP EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDC VCN ENB GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XMDN VBN ENB GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29

* bias input switch
* small: it carries only the bench current, never the sense current
XMSW IBIAS EN FI GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58

* floor, two thirds of IBIAS
* IBIAS runs through three FI units and two copies feed FP. The floor sets the amplifier's
* crossover at no load, and two thirds of the bench current keeps 45 degrees with 470 pF at no
* load, where the output pole is only gm over C_L. The fast path takes its hold and sink from FI.
XMFA FI FI GND GND sky130_fd_pr__nfet_01v8 w=4 l=5 ad=1.16 as=0.58 pd=8.58 ps=4.29
XMFB FI FI GND GND sky130_fd_pr__nfet_01v8 w=4 l=5 ad=0.58 as=0.58 pd=4.29 ps=4.29
XMFC FI FI GND GND sky130_fd_pr__nfet_01v8 w=4 l=5 ad=0.58 as=1.2 pd=4.29 ps=8.6
XMFD FP FI GND GND sky130_fd_pr__nfet_01v8 w=4 l=5 ad=0.58 as=1.2 pd=4.29 ps=8.6
XMFE FP FI GND GND sky130_fd_pr__nfet_01v8 w=4 l=5 ad=0.58 as=1.16 pd=4.29 ps=8.58
XMPF FP FP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.6 pd=4.58 ps=4.6
XMPG VBN FP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.6 pd=4.58 ps=4.6


* summing diode, floor plus sense current
* MPG brings the floor and MDB the sense current, so I_B = I_F + I_PASS/N with no extra leg
* half a folding sink: the sinks carry 2 I_B and the tail 4/3 I_B, for b = 1.5 a and a tail of
* 0.9 uA at the floor
XMNS VBN VBN GND GND sky130_fd_pr__nfet_01v8 w=60 l=5 ad=8.7 as=18 pd=61.16 ps=122.4

* sense finger pair, two more pass fingers
* Two fingers against 500 give N = 250. At 500 the full-load bias left 37 dB of rejection at
* 10 kHz, and the doubled Gm is paid for by a smaller Rz in br_pass.
* Its source has a pin of its own so that a bench can read the sense current. The top level ties it to VIN.
XMSE SNS VG VINS VIN sky130_fd_pr__pfet_01v8 w=3.6 l=0.35 m=2 ad=0.522 as=1.044 pd=3.89 ps=7.78

* sense drain held at VOUT
* a common-gate pair at equal size; MDA carries I_B and MDB the sense current, equal near full load
* MNX matches the summing diode, so MDA carries exactly I_B
XMDA VX VX VOUT VIN sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMDB VBN VX SNS VIN sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNX VX VBN GND GND sky130_fd_pr__nfet_01v8 w=60 l=5 ad=8.7 as=18 pd=61.16 ps=122.4

* VBP leg, tail copy
* 2/3 I_B into half the tail's width, so the tail gets 4/3 I_B
* Written as the two 10 um fingers that are drawn, because the VCN leg's 10 um sources copy it.
* As one wide device it left the folding nodes 30 mV higher than the layout does.
XMPB VBP VBP VIN VIN sky130_fd_pr__pfet_01v8 w=10 l=1 m=2 ad=1.45 as=2.95 pd=10.29 ps=20.59
XMNB VBP VBN GND GND sky130_fd_pr__nfet_01v8 w=40 l=5 ad=5.8 as=11.6 pd=40.58 ps=81.16

* VCP leg
* 1/3 I_B into a diode of W/L 1/4, 80 times the load cascode's current density
* That sets the load VSD near n.UT.ln(80) at the floor.
XMPP VCP VCP VIN VIN sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNP VCP VBN GND GND sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* VCN leg, a cascode replica on a sink replica
* MNN runs at eight times the output cascode's current density and MNR is a sink copy 1.2 times too
* strong for the 2/3 I_B of MPN and MPO, so MNR sits just below saturation and the folding nodes
* follow the sinks' VDSAT. Once mismatch makes the source stronger than MNR, the stack takes VCN
* near VIN, the folding nodes rise to the pair's common source, and the DC sweeps found the output
* latched high. One 10/1 source with MNR 1.1 times strong did that in 4 of 30 samples at ff_hot.
XMPN VCN VBP VIN VIN sky130_fd_pr__pfet_01v8 w=10 l=1 ad=1.45 as=3 pd=10.29 ps=20.6
XMPO VCN VBP VIN VIN sky130_fd_pr__pfet_01v8 w=10 l=1 ad=1.45 as=2.9 pd=10.29 ps=20.58
* At four times the density the folding nodes sat only 3 to 9 mV above 4 kT/q with the layout.
XMNN VCN VCN NS GND sky130_fd_pr__nfet_01v8 w=1.25 l=0.25 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMNR NS VBN GND GND sky130_fd_pr__nfet_01v8 w=48 l=5 ad=9.28 as=9.28 pd=65.16 ps=65.16

.ends br_sense_mirror
