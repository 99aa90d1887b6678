* bombo-rail sense mirror
.subckt br_sense_mirror VIN GND EN IBIAS VG VOUT VBP VBN VCP VCN VINS

* enable inverter
* minimum size: it drives only switch gates
XMEP ENB EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XMEN ENB EN GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* shunts while disabled
* IBIAS keeps sinking the bench current, and every bias line goes to its off rail.
* Short and narrow: none of them carries more than a few microamperes.
XMSH IBIAS ENB GND GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
XMUB VBP EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XMUC VCP EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XMDC VCN ENB GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XMDN VBN ENB GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29

* bias input switch
* small: it carries only the bench current, never the sense current
XMSW IBIAS EN FI GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58

* floor, half of IBIAS
* The floor sets the amplifier's crossover at no load. Half of the bench current keeps 45 degrees
* with 470 pF at no load, where the output pole is only gm over C_L.
XMFA FI FI GND GND sky130_fd_pr__nfet_01v8 w=4 l=5 ad=1.16 as=0.58 pd=8.58 ps=4.29
XMFB FI FI GND GND sky130_fd_pr__nfet_01v8 w=4 l=5 ad=0.58 as=0.58 pd=4.29 ps=4.29
XMFC FI FI GND GND sky130_fd_pr__nfet_01v8 w=4 l=5 ad=0.58 as=1.2 pd=4.29 ps=8.6
XMFD FP FI GND GND sky130_fd_pr__nfet_01v8 w=4 l=5 ad=0.58 as=1.2 pd=4.29 ps=8.6
XMFE FP FI GND GND sky130_fd_pr__nfet_01v8 w=4 l=5 ad=0.58 as=0.58 pd=4.29 ps=4.29
XMPF FP FP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.6 pd=4.58 ps=4.6
XMPG VBN FP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.6 pd=4.58 ps=4.6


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
* MNN runs at four times the output cascode's current density and MNR is a sink copy 1.2 times too
* strong for the 2/3 I_B of MPN and MPO, so MNR sits just below saturation and the folding nodes
* follow the sinks' VDSAT. Once mismatch makes the source stronger than MNR, the stack takes VCN
* near VIN, the folding nodes rise to the pair's common source, and the DC sweeps found the output
* latched high. One 10/1 source with MNR 1.1 times strong did that in 4 of 30 samples at ff_hot.
XMPN VCN VBP VIN VIN sky130_fd_pr__pfet_01v8 w=10 l=1 ad=1.45 as=3 pd=10.29 ps=20.6
XMPO VCN VBP VIN VIN sky130_fd_pr__pfet_01v8 w=10 l=1 ad=1.45 as=2.9 pd=10.29 ps=20.58
XMNN VCN VCN NS GND sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNR NS VBN GND GND sky130_fd_pr__nfet_01v8 w=48 l=5 ad=9.28 as=9.28 pd=65.16 ps=65.16

* load-edge detector, pulls the pass gate down while VOUT falls fast
* QCD couples VOUT into GD, the middle of a string that carries I_B/15 from the diode QGD through
* the common-gate QCG into the diode QGN. QCG's gate sits on VBG, a replica of the string's lower
* half, so GD rests near one NMOS VGS above ground whatever VIN does. A falling VOUT draws C.dV/dt
* out of GD and through QCG and QGD; a rising one goes into QGN, so GD settles back within about a
* microsecond after the start-up ramp. QFP copies twice the string current against a keeper of six
* times, so DD rests at ground and QFN is off. Once QFP outruns the keeper the excess is mirrored
* eight times onto VG. No static current reaches VG.
* The ratioed devices are repeated unit fingers because narrow devices shift apart at the corners.
* Units of 2/1 stay clear of the narrowest bin, and their length gives the copies output resistance
* at currents below 1 uA.
* 1.15 pF puts the threshold, 2 I_B/15 over C, above the slow slopes of a settling output.
XQCD GD VOUT sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XQGD PD PD VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.6 pd=4.58 ps=4.6
XQFPA DD PD VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.29 as=0.6 pd=2.29 ps=4.6
XQFPB DD PD VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.29 as=0.58 pd=2.29 ps=4.58
XQCG PD VBG GD GND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
XQGN GD GD GND GND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.29 as=0.58 pd=2.29 ps=4.58

* VBG, the string's replica
* I_B/15 from a copy of the unload detector's source into two stacked diodes of QCG's and QGN's size
XQRP VBG VBU VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQRB VBG VBG NR GND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
XQRN NR NR GND GND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.29 as=0.58 pd=2.29 ps=4.58

* keeper, six units of the summing diode's 1/15 copy
XQKNA DD VBN GND GND sky130_fd_pr__nfet_01v8 w=4 l=5 ad=0.58 as=1.2 pd=4.29 ps=8.6
XQKNB DD VBN GND GND sky130_fd_pr__nfet_01v8 w=4 l=5 ad=0.58 as=1.2 pd=4.29 ps=8.6
XQKNC DD VBN GND GND sky130_fd_pr__nfet_01v8 w=4 l=5 ad=0.58 as=1.2 pd=4.29 ps=8.6
XQKND DD VBN GND GND sky130_fd_pr__nfet_01v8 w=4 l=5 ad=0.58 as=1.2 pd=4.29 ps=8.6
XQKNE DD VBN GND GND sky130_fd_pr__nfet_01v8 w=4 l=5 ad=0.58 as=1.2 pd=4.29 ps=8.6
XQKNF DD VBN GND GND sky130_fd_pr__nfet_01v8 w=4 l=5 ad=0.58 as=1.2 pd=4.29 ps=8.6
* short, to keep DD small: the mirror conducts only once the excess current has charged DD
XQDN DD DD GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.145 pd=2.58 ps=1.29
* drawn as eight fingers of QDN's size
* Sixteen or thirty-two rang the output by up to 550 mV on the load edge at 1.95 V, where the pass
* device is saturated and damps little.
XQFN VG DD GND GND sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=1.16 as=1.305 pd=10.32 ps=11.61

* unload-edge detector, the mirror image, pulls the pass gate up while VOUT rises fast
* WGB carries I_B/15 from its own diode WPB, and the keeper is four of the same unit. The pull-up
* has the larger capacitor and a gain of 24 because the unload edge starts at full bias and Cc is 11.6 pF.
* WGB and WKP hang on VBU, not VBP. On VBP the loop through the tail and the pass gate made every
* point of a DC sweep fail Newton's method, and source stepping alone left the output unsettled.
* 3.5 pF puts the threshold, I_B/15 over C, near 0.4 V/us at 10 mA and 0.013 V/us at the floor.
XWCU GU VOUT sky130_fd_pr__cap_mim_m3_1 w=42 l=42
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
XWDP DU DU VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* drawn as twelve fingers of WDP's size, gain 24 against the larger Cc
XWFQ VG DU WE VIN sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=3.48 as=4.06 pd=27.48 ps=32.06

* cut-off detectors
* Pass fingers on the pass gate hold CX and KX high against unit sinks on VBN while the pass device
* carries more than its trip current: CX trips at 500/8 I_B/15 and KX at 500/12 2 I_B/15, about
* 4 and 6 uA at no load, below the no-load current. KX trips first, so the output sink is fully on
* whenever the gate hold acts.
XCRA CX VG VIN VIN sky130_fd_pr__pfet_01v8 w=3.6 l=0.35 ad=0.522 as=1.044 pd=3.89 ps=7.78
XCRB CX VG VIN VIN sky130_fd_pr__pfet_01v8 w=3.6 l=0.35 ad=0.522 as=0.522 pd=3.89 ps=3.89
XCRC CX VG VIN VIN sky130_fd_pr__pfet_01v8 w=3.6 l=0.35 ad=0.522 as=0.522 pd=3.89 ps=3.89
XCRD CX VG VIN VIN sky130_fd_pr__pfet_01v8 w=3.6 l=0.35 ad=0.522 as=1.08 pd=3.89 ps=7.8
XCRE CX VG VIN VIN sky130_fd_pr__pfet_01v8 w=3.6 l=0.35 ad=0.522 as=1.08 pd=3.89 ps=7.8
XCRF CX VG VIN VIN sky130_fd_pr__pfet_01v8 w=3.6 l=0.35 ad=0.522 as=0.522 pd=3.89 ps=3.89
XCRG CX VG VIN VIN sky130_fd_pr__pfet_01v8 w=3.6 l=0.35 ad=0.522 as=0.522 pd=3.89 ps=3.89
XCRH CX VG VIN VIN sky130_fd_pr__pfet_01v8 w=3.6 l=0.35 ad=0.522 as=1.08 pd=3.89 ps=7.8
XCSA CX VBN GND GND sky130_fd_pr__nfet_01v8 w=4 l=5 ad=1.16 as=1.2 pd=8.58 ps=8.6
XKRA KX VG VIN VIN sky130_fd_pr__pfet_01v8 w=3.6 l=0.35 ad=0.522 as=1.08 pd=3.89 ps=7.8
XKRB KX VG VIN VIN sky130_fd_pr__pfet_01v8 w=3.6 l=0.35 ad=0.522 as=0.522 pd=3.89 ps=3.89
XKRC KX VG VIN VIN sky130_fd_pr__pfet_01v8 w=3.6 l=0.35 ad=0.522 as=0.522 pd=3.89 ps=3.89
XKRD KX VG VIN VIN sky130_fd_pr__pfet_01v8 w=3.6 l=0.35 ad=0.522 as=0.522 pd=3.89 ps=3.89
XKRE KX VG VIN VIN sky130_fd_pr__pfet_01v8 w=3.6 l=0.35 ad=0.522 as=0.522 pd=3.89 ps=3.89
XKRF KX VG VIN VIN sky130_fd_pr__pfet_01v8 w=3.6 l=0.35 ad=0.522 as=1.08 pd=3.89 ps=7.8
XKRG KX VG VIN VIN sky130_fd_pr__pfet_01v8 w=3.6 l=0.35 ad=0.522 as=1.08 pd=3.89 ps=7.8
XKRH KX VG VIN VIN sky130_fd_pr__pfet_01v8 w=3.6 l=0.35 ad=0.522 as=0.522 pd=3.89 ps=3.89
XKRI KX VG VIN VIN sky130_fd_pr__pfet_01v8 w=3.6 l=0.35 ad=0.522 as=0.522 pd=3.89 ps=3.89
XKRJ KX VG VIN VIN sky130_fd_pr__pfet_01v8 w=3.6 l=0.35 ad=0.522 as=0.522 pd=3.89 ps=3.89
XKRK KX VG VIN VIN sky130_fd_pr__pfet_01v8 w=3.6 l=0.35 ad=0.522 as=0.522 pd=3.89 ps=3.89
XKRL KX VG VIN VIN sky130_fd_pr__pfet_01v8 w=3.6 l=0.35 ad=0.522 as=1.044 pd=3.89 ps=7.78
XKSA KX VBN GND GND sky130_fd_pr__nfet_01v8 w=4 l=5 ad=0.58 as=1.2 pd=4.29 ps=8.6
XKSB KX VBN GND GND sky130_fd_pr__nfet_01v8 w=4 l=5 ad=0.58 as=1.2 pd=4.29 ps=8.6
* detectors held idle while disabled, when the pass gate sits at VIN
XMUX CX EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XMUY KX EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* long inverters, to keep the crossover current small while CX sits at the hold's level
XCIP CXB CX VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XCIN CXB CX GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XKIP KXB KX VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XKIN KXB KX GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.0609 pd=1.42 ps=0.71

* pull-up enable, off once the gate hold acts
XWEN WE CXB VIN VIN sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=2.32 as=1.74 pd=18.32 ps=13.74

* gate hold
* Twelve floor units, 4 uA, more than the amplifier pushes at no load with the slew boost. The gate stops near
* its no-load value after an unload edge and never has to return from VIN on the floor bias.
XHCA VG CXB HC GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHSA HC FI GND GND sky130_fd_pr__nfet_01v8 w=4 l=5 ad=0.58 as=1.16 pd=4.29 ps=8.58
XHSB HC FI GND GND sky130_fd_pr__nfet_01v8 w=4 l=5 ad=0.58 as=0.58 pd=4.29 ps=4.29
XHSC HC FI GND GND sky130_fd_pr__nfet_01v8 w=4 l=5 ad=0.58 as=0.58 pd=4.29 ps=4.29
XHSD HC FI GND GND sky130_fd_pr__nfet_01v8 w=4 l=5 ad=0.58 as=1.2 pd=4.29 ps=8.6
XHSE HC FI GND GND sky130_fd_pr__nfet_01v8 w=4 l=5 ad=0.58 as=1.2 pd=4.29 ps=8.6
XHSF HC FI GND GND sky130_fd_pr__nfet_01v8 w=4 l=5 ad=0.58 as=0.58 pd=4.29 ps=4.29
XHSG HC FI GND GND sky130_fd_pr__nfet_01v8 w=4 l=5 ad=0.58 as=0.58 pd=4.29 ps=4.29
XHSH HC FI GND GND sky130_fd_pr__nfet_01v8 w=4 l=5 ad=0.58 as=1.2 pd=4.29 ps=8.6
XHSI HC FI GND GND sky130_fd_pr__nfet_01v8 w=4 l=5 ad=0.58 as=1.2 pd=4.29 ps=8.6
XHSJ HC FI GND GND sky130_fd_pr__nfet_01v8 w=4 l=5 ad=0.58 as=0.58 pd=4.29 ps=4.29
XHSK HC FI GND GND sky130_fd_pr__nfet_01v8 w=4 l=5 ad=0.58 as=0.58 pd=4.29 ps=4.29
XHSL HC FI GND GND sky130_fd_pr__nfet_01v8 w=4 l=5 ad=0.58 as=1.16 pd=4.29 ps=8.58

* output sink
* Thirty floor units, 10 uA, discharge an overshoot while the pass device is cut off. The load-edge
* detector is held off meanwhile, so the falling output does not drive the gate down again.
XOSW VOUT KXB OS GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOSK OS FI GND GND sky130_fd_pr__nfet_01v8 w=120 l=5 ad=18.56 as=25.34 pd=137.28 ps=184.67
XQBK DD KXB GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends br_sense_mirror
