* bombo-rail fast path
.subckt br_fast_path VIN GND EN VG VOUT VBN FI

* string bias
* a quarter of a summing-diode unit, I_B/60, so that the copies below add little standing current
XWNB VBU VBN GND GND sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWPB VBU VBU VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29

* load-edge sensor
* QCD couples VOUT into GD, the middle of a ground-referred string: the lvt diode QGD, the common
* gate QCG and the diode QGN. A falling VOUT draws C.dV/dt out of GD through QCG and QGD, and QGD is
* copied into the summing node VBN. The boost raises the amplifier's tail and sinks together, so the
* amplifier alone decides which way the gate moves and no second path pulls the gate down.
* 1.15 pF carries 1.15 uA at 1 V/us, the output's slope early in a load edge into 100 pF.
XQCD GD VOUT sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XQGD PD PD VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
XQCG PD VBG GD GND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
XQGN GD GD GND GND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.29 as=0.58 pd=2.29 ps=4.58

* VBG, the string's replica
* the string current from VBU into two stacked diodes of QCG's and QGN's size
XQRP VBG VBU VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
XQRB VBG VBG NR GND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
XQRN NR NR GND GND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.29 as=0.58 pd=2.29 ps=4.58

* falling output, eight copies of QGD into VBN
* Sixteen or more rang the output after a load edge from no load at ff_hot. XFK is eight string
* units of summing diode beside them, so the copies' standing current leaves I_B where it was.
XFP VBN PD VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=8 ad=0.29 as=0.32625 pd=2.29 ps=2.5762
XFK VBN VBN GND GND sky130_fd_pr__nfet_01v8 w=8 l=5 ad=1.16 as=2.4 pd=8.58 ps=17.2

* unload edge, a pull-up on the pass gate while VOUT rises fast
* The pull-up lowers the pass current and with it gm.Rz, so its own loop weakens as it acts,
* unlike a pull-down on the load edge, and it rings no edge (ringing rows). WGB idles I_B/15 in the
* diode WGU, and six keeper units of the same size hold DU at VIN until twice that copy passes
* them. XUNF adds a quarter of an FI unit, IBIAS/12, to that unit, so the threshold stays above
* the output's slope during start-up, about 0.05 V/us, where the bias is at its floor.
* 3.5 pF puts the threshold, 2 (I_B/15 + IBIAS/12) over C, near 0.85 V/us at 10 mA and 0.07 V/us
* at the floor.
* WGB and WKP hang on VBW, not VBP. On VBP the loop through the tail and the pass gate made every
* point of a DC sweep fail Newton's method.
XWCU GU VOUT sky130_fd_pr__cap_mim_m3_1 w=42 l=42
XUNB VBW VBN GND GND sky130_fd_pr__nfet_01v8 w=4 l=5 ad=1.16 as=1.2 pd=8.58 ps=8.6
XUNF VBW FI GND GND sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUPB VBW VBW VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.6 pd=4.58 ps=4.6
XWGU GU GU GND GND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
XWFUA DU GU GND GND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XWFUB DU GU GND GND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.29 as=0.58 pd=2.29 ps=4.58
XWGB GU VBW VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.6 pd=4.58 ps=4.6
XWKP DU VBW VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 m=6 ad=0.29 as=0.6 pd=2.29 ps=4.6
* short for a small DU
XWDP DU DU VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* twelve fingers of WDP's size, gain 24 against the 11.6 pF Cc
XWFQ VG DU WE VIN sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=3.48 as=4.06 pd=27.48 ps=32.06
* off while the gate hold acts, and the pull-up's current limit
* Released from a short, the output rises at about 230 V/us on the limiter's current less the load
* (by hand), and an unlimited pull-up answered with 350 uA into the gate: a relay against the
* amplifier's full sink that chattered near 48 MHz for 0.5 us (design notes: chatter on release
* from a short). At VSG = VIN and 0.9 V across it one 2/0.5 device passes 56, 84 and 123 uA at
* ss_cold, tt and ff_hot (single-device runs). A smaller limit rings less on release but lets the
* overshoot from no load pass its 250 mV target.
XWEN WE CXB VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cut-off detectors
* Pass fingers on the pass gate hold CX and KX high against unit sinks on VBN while the pass device
* carries more than its trip current: CX trips at 500/8 I_B/15 and KX at 500/10 2 I_B/15, about
* 3 and 5 uA at no load with the two-thirds floor, below the no-load current. KX trips first, so the output sink is fully on
* whenever the gate hold acts. With twelve KX fingers the sink let go while the output was still
* 70 mV high, and the output then dipped 10 mV below its level on the divider's current alone.
XCRA CX VG VIN VIN sky130_fd_pr__pfet_01v8 w=3.6 l=0.35 ad=0.522 as=1.044 pd=3.89 ps=7.78
XCRB CX VG VIN VIN sky130_fd_pr__pfet_01v8 w=3.6 l=0.35 ad=0.522 as=0.522 pd=3.89 ps=3.89
XCRC CX VG VIN VIN sky130_fd_pr__pfet_01v8 w=3.6 l=0.35 ad=0.522 as=0.522 pd=3.89 ps=3.89
XCRD CX VG VIN VIN sky130_fd_pr__pfet_01v8 w=3.6 l=0.35 ad=0.522 as=1.08 pd=3.89 ps=7.8
XCRE CX VG VIN VIN sky130_fd_pr__pfet_01v8 w=3.6 l=0.35 ad=0.522 as=1.08 pd=3.89 ps=7.8
XCRF CX VG VIN VIN sky130_fd_pr__pfet_01v8 w=3.6 l=0.35 ad=0.522 as=0.522 pd=3.89 ps=3.89
XCRG CX VG VIN VIN sky130_fd_pr__pfet_01v8 w=3.6 l=0.35 ad=0.522 as=0.522 pd=3.89 ps=3.89
XCRH CX VG VIN VIN sky130_fd_pr__pfet_01v8 w=3.6 l=0.35 ad=0.522 as=1.08 pd=3.89 ps=7.8
XCSA CX VBN GND GND sky130_fd_pr__nfet_01v8 w=4 l=5 ad=1.16 as=0.58 pd=8.58 ps=4.29
XKRA KX VG VIN VIN sky130_fd_pr__pfet_01v8 w=3.6 l=0.35 ad=0.522 as=1.08 pd=3.89 ps=7.8
XKRB KX VG VIN VIN sky130_fd_pr__pfet_01v8 w=3.6 l=0.35 ad=0.522 as=0.522 pd=3.89 ps=3.89
XKRC KX VG VIN VIN sky130_fd_pr__pfet_01v8 w=3.6 l=0.35 ad=0.522 as=0.522 pd=3.89 ps=3.89
XKRD KX VG VIN VIN sky130_fd_pr__pfet_01v8 w=3.6 l=0.35 ad=0.522 as=0.522 pd=3.89 ps=3.89
XKRE KX VG VIN VIN sky130_fd_pr__pfet_01v8 w=3.6 l=0.35 ad=0.522 as=0.522 pd=3.89 ps=3.89
XKRF KX VG VIN VIN sky130_fd_pr__pfet_01v8 w=3.6 l=0.35 ad=0.522 as=1.08 pd=3.89 ps=7.8
XKRG KX VG VIN VIN sky130_fd_pr__pfet_01v8 w=3.6 l=0.35 ad=0.522 as=1.08 pd=3.89 ps=7.8
XKRH KX VG VIN VIN sky130_fd_pr__pfet_01v8 w=3.6 l=0.35 ad=0.522 as=0.522 pd=3.89 ps=3.89
XKRI KX VG VIN VIN sky130_fd_pr__pfet_01v8 w=3.6 l=0.35 ad=0.522 as=0.522 pd=3.89 ps=3.89
XKRJ KX VG VIN VIN sky130_fd_pr__pfet_01v8 w=3.6 l=0.35 ad=0.522 as=1.044 pd=3.89 ps=7.78
XKSA KX VBN GND GND sky130_fd_pr__nfet_01v8 w=4 l=5 ad=0.58 as=0.58 pd=4.29 ps=4.29
XKSB KX VBN GND GND sky130_fd_pr__nfet_01v8 w=4 l=5 ad=0.58 as=1.2 pd=4.29 ps=8.6
* detectors held idle while disabled, when the pass gate sits at VIN
XMUX CX EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XMUY KX EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29

* long inverters, to keep the crossover current small while CX sits at the hold's level
XCIP CXB CX VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XCIN CXB CX GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XKIP KXB KX VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XKIN KXB KX GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.0609 pd=1.42 ps=0.71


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
* Thirty floor units, 10 uA, discharge an overshoot while the pass device is cut off.
XOSW VOUT KXB OS GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOSK OS FI GND GND sky130_fd_pr__nfet_01v8 w=120 l=5 ad=17.4 as=27.08 pd=128.7 ps=197.54
.ends br_fast_path
