* bombo-rail pass device
.subckt br_pass VIN VG VOUT EN

* pass device
* 500 fingers of 3.6/0.35 give W/L near 5,100, enough for 10 mA at VSD = 0.28 V and ss, -40 C
XMP VOUT VG VIN VIN sky130_fd_pr__pfet_01v8 w=3.6 l=0.35 m=500 ad=1.04 as=1.04 pd=7.78 ps=7.78

* Miller RC
* Rz near 2.6 kOhm
* With Cgs it makes a pole pair in the local loop through Cc near 15 to 20 MHz at 10 mA, where
* the loop gain is flat at about Gm.Rz. The sense ratio of 250 doubles Gm at full load, and 4.4 kOhm
* then left 0.3 dB of gain margin with 470 pF at ff_hot.
* Its body sits on VIN, so the poly sees the pass gate's own reference
XRZ VG NZ VIN sky130_fd_pr__res_high_po w=1.41 l=11
* Cc 11.6 pF in four 38 x 38 um units, bottom plate on VOUT
* 7.2 pF left 33 degrees at no load with 470 pF; this and the 2/3 floor give 49 or more.
XCC NZ VOUT sky130_fd_pr__cap_mim_m3_1 w=38 l=38 m=4

* gate pull-up while disabled
* minimum size: it only has to hold the gate against leakage
XMEN VG EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends br_pass
