* bombo-rail sense mirror
.subckt br_sense_mirror VIN GND EN IBIAS VG VOUT VBP VBN VCP VCN VINS

* enable inverter
* minimum size: it drives only switch gates
XMEP ENB EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XMEN ENB EN GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* shunts while disabled
* IBIAS keeps sinking the bench current, and every bias line goes to its off rail.
* Short and narrow: none of them carries more than a few microamperes.
XMSH IBIAS ENB GND GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUB VBP EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XMUC VCP EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDC VCN ENB GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XMDN VBN ENB GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29

* bias input switch
* small: it carries only the bench current, never the sense current
XMSW IBIAS EN VBN GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* summing diode, floor plus sense current
* IBIAS lands here through the switch, so I_B = I_F + I_PASS/N with no extra leg
* half a folding sink: the sinks carry 2 I_B and the tail 4/3 I_B, for b = 1.5 a and a 1.33 uA
* floor that settles the unload step at ff_hot within 5 us
XMNS VBN VBN GND GND sky130_fd_pr__nfet_01v8 w=60 l=5 ad=8.7 as=18 pd=61.16 ps=122.4

* sense finger, one more pass finger
* Its source has a pin of its own so that a bench can read the sense current. The top level ties it to VIN.
XMSE SNS VG VINS VIN sky130_fd_pr__pfet_01v8 w=3.6 l=0.35 ad=1.044 as=1.044 pd=7.78 ps=7.78

* sense drain held at VOUT
* a common-gate pair at equal size; MDA carries I_B and MDB the sense current, equal near full load
* MNX matches the summing diode, so MDA carries exactly I_B
XMDA VX VX VOUT VIN sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMDB VBN VX SNS VIN sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNX VX VBN GND GND sky130_fd_pr__nfet_01v8 w=60 l=5 ad=8.7 as=18 pd=61.16 ps=122.4

* VBP leg, tail copy
* 4/3 I_B into a diode of the tail's size, so the tail gets 4/3 I_B
XMPB VBP VBP VIN VIN sky130_fd_pr__pfet_01v8 w=40 l=1 ad=5.8 as=11.9 pd=41.16 ps=82.38
XMNB VBP VBN GND GND sky130_fd_pr__nfet_01v8 w=80 l=5 ad=11.6 as=23.6 pd=81.16 ps=162.36

* VCP leg
* 2/3 I_B into a diode of W/L 1/2, 80 times the load cascode's current density
* That sets the load VSD near n.UT.ln(80) at the floor.
XMPP VCP VCP VIN VIN sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNP VCP VBN GND GND sky130_fd_pr__nfet_01v8 w=40 l=5 ad=5.8 as=11.6 pd=40.58 ps=81.16

* VCN leg, a cascode replica on a sink replica
* MNN runs at four times the output cascode's current density and MNR is a sink copy 1.1 times too
* strong for 1/3 I_B, so MNR sits just below saturation and the folding nodes follow the sinks' VDSAT.
* At 1.0 times MNR's VDS is undefined, and at 1.2 times the extracted folding nodes came within 4 mV
* of 4 kT/q at ff_hot.
XMPN VCN VBP VIN VIN sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=3 pd=20.58 ps=20.6
XMNN VCN VCN NS GND sky130_fd_pr__nfet_01v8 w=1.25 l=0.25 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMNR NS VBN GND GND sky130_fd_pr__nfet_01v8 w=22 l=5 ad=3.19 as=6.38 pd=22.58 ps=45.16

* load-edge detector, pulls the pass gate down while VOUT falls fast
* QGS sinks I_B/15 through the diode QGD. QFP copies twice that against a keeper of six times, so DD
* rests at ground and QFN is off. A falling VOUT draws C.dV/dt out of GD through QCD, and once QFP
* outruns the keeper the excess is mirrored eight times onto VG. No static current reaches VG.
* The ratioed devices are repeated unit fingers because narrow devices shift apart at the corners.
* Units of 2/1 stay clear of the narrowest bin, and their length gives the copies output resistance
* at currents below 1 uA.
* 1.15 pF puts the threshold, 2 I_B/15 over C, above the slow slopes of a settling output: the
* model bench's detector run fits 0.13 V/us at 0.1 mA and tt.
XQCD GD VOUT sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XQGD GD GD VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.6 pd=4.58 ps=4.6
XQFPA DD GD VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.6 pd=2.29 ps=4.6
XQFPB DD GD VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.58 pd=2.29 ps=4.58
XQGS GD VBN GND GND sky130_fd_pr__nfet_01v8 w=4 l=5 ad=1.16 as=1.2 pd=8.58 ps=8.6
XQKNA DD VBN GND GND sky130_fd_pr__nfet_01v8 w=4 l=5 ad=0.58 as=1.2 pd=4.29 ps=8.6
XQKNB DD VBN GND GND sky130_fd_pr__nfet_01v8 w=4 l=5 ad=0.58 as=1.2 pd=4.29 ps=8.6
XQKNC DD VBN GND GND sky130_fd_pr__nfet_01v8 w=4 l=5 ad=0.58 as=1.2 pd=4.29 ps=8.6
XQKND DD VBN GND GND sky130_fd_pr__nfet_01v8 w=4 l=5 ad=0.58 as=1.2 pd=4.29 ps=8.6
XQKNE DD VBN GND GND sky130_fd_pr__nfet_01v8 w=4 l=5 ad=0.58 as=1.2 pd=4.29 ps=8.6
XQKNF DD VBN GND GND sky130_fd_pr__nfet_01v8 w=4 l=5 ad=0.58 as=1.2 pd=4.29 ps=8.6
* short, to keep DD small: the mirror conducts only once the excess current has charged DD
XQDN DD DD GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.145 pd=2.58 ps=1.29
* drawn as eight fingers of QDN's size
XQFN VG DD GND GND sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=1.16 as=1.305 pd=10.32 ps=11.61

* unload-edge detector, the mirror image, pulls the pass gate up while VOUT rises fast
* WGB carries I_B/15 from its own diode WPB, and the keeper is four of the same unit. The pull-up
* has the larger capacitor and a gain of twelve because the unload edge starts at full bias.
* WGB and WKP hang on VBU, not VBP. On VBP the loop through the tail and the pass gate made every
* point of a DC sweep fail Newton's method, and source stepping alone left the output unsettled.
* 1.8 pF puts the threshold, I_B/15 over C, above the output's recovery after a load edge: the
* model bench's detector run fits 0.56 V/us at 10 mA and tt.
XWCU GU VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XWNB VBU VBN GND GND sky130_fd_pr__nfet_01v8 w=4 l=5 ad=1.16 as=1.2 pd=8.58 ps=8.6
XWPB VBU VBU VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.6 pd=4.58 ps=4.6
XWGU GU GU GND GND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
XWFUA DU GU GND GND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XWFUB DU GU GND GND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.29 as=0.58 pd=2.29 ps=4.58
XWGB GU VBU VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.6 pd=4.58 ps=4.6
XWKPA DU VBU VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.6 pd=2.29 ps=4.6
XWKPB DU VBU VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.6 pd=2.29 ps=4.6
XWKPC DU VBU VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.6 pd=2.29 ps=4.6
XWKPD DU VBU VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.6 pd=2.29 ps=4.6
* short for a small DU, as QDN is for DD
XWDP DU DU VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.6 pd=4.58 ps=4.6
* drawn as six fingers of WDP's size
XWFQ VG DU VIN VIN sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=1.74 as=3.58 pd=13.74 ps=27.58
.ends br_sense_mirror
