* bombo-rail error amplifier
.subckt br_error_amp VIN GND REF FB OUT VBP VBN VCP VCN

* tail, a copy of the VBP diode
* wide for a low VSD(sat): the tail has 0.25 V at ss, -40 C and 1.7 V
XMT CS VBP VIN VIN sky130_fd_pr__pfet_01v8 w=40 l=1 ad=5.8 as=11.6 pd=40.58 ps=81.16

* input pair, two halves a side for a common-centroid layout
* lvt, because long pfet_01v8 needs VSG near 1.1 V and leaves the tail no room above 0.7 V
* 660 um2 a side for 0.6 mV of offset sigma; W/L near 40 keeps 10 uA in moderate inversion
* Each half is two 40 um fingers that share a drain, drawn 1A 2A 2B 1B between dummies.
XM1A F1 REF CS CS sky130_fd_pr__pfet_01v8_lvt w=80 l=4.125 ad=11.6 as=24 pd=80.58 ps=161.2
XM2A F2 FB CS CS sky130_fd_pr__pfet_01v8_lvt w=80 l=4.125 ad=11.6 as=24 pd=80.58 ps=161.2
XM2B F2 FB CS CS sky130_fd_pr__pfet_01v8_lvt w=80 l=4.125 ad=11.6 as=24 pd=80.58 ps=161.2
XM1B F1 REF CS CS sky130_fd_pr__pfet_01v8_lvt w=80 l=4.125 ad=11.6 as=24 pd=80.58 ps=161.2

* folding sinks, twice the VBN diode
* 1.5 times the tail current keeps half the tail in a branch under full steering
* 600 um2 each: their gm is up to 2.6 times the pair's, so their offset is bought with area
* Four 30 um fingers each, the fewest in drain-sharing pairs that make an A B B A row. A tap beside
* the row can't come within the 15 um latch-up limit of them all, so each source column holds a butted tap.
XMN1 F1 VBN GND GND sky130_fd_pr__nfet_01v8 w=120 l=5 ad=17.4 as=36 pd=121.16 ps=242.4
XMN2 F2 VBN GND GND sky130_fd_pr__nfet_01v8 w=120 l=5 ad=17.4 as=36 pd=121.16 ps=242.4

* folding cascodes
* W/L 80 at l=0.25, whose threshold is about 50 mV higher at ss, -40 C and 25 mV at ff, 105 C.
* That lowers the folding node most where the pass gate sits lowest (10 mA, 1.7 V, ss, -40 C).
XMC1 OUT VCN F1 GND sky130_fd_pr__nfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC2 X2 VCN F2 GND sky130_fd_pr__nfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascoded mirror load, diode on the FB side so that OUT rises with FB
* 600 um2 each for 0.34 mV of pair-referred offset at gm_p/gm_in near 1.5
* Four 30 um fingers each with butted well taps, drawn as the sinks are.
XMP1 P1 X2 VIN VIN sky130_fd_pr__pfet_01v8 w=120 l=5 ad=17.4 as=36 pd=121.16 ps=242.4
XMP2 P2 X2 VIN VIN sky130_fd_pr__pfet_01v8 w=120 l=5 ad=17.4 as=36 pd=121.16 ps=242.4
* load cascodes at W/L 80, near weak inversion at the floor for a small VSD
XMPC1 OUT VCP P1 VIN sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=5.8 as=11.6 pd=40.58 ps=81.16
XMPC2 X2 VCP P2 VIN sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=5.8 as=11.6 pd=40.58 ps=81.16
.ends br_error_amp
