* bombo-rail slew boost
.subckt br_boost VIN GND REF FB VBP VBN

* tail, four units of the tail copy
XBTA SS VBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.58 pd=2.29 ps=4.58
XBTB SS VBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XBTC SS VBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XBTD SS VBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29

* pair, in its own well on SS
* lvt for the same headroom as the amplifier's pair, 65 um2 a side for 1.4 mV of offset sigma, and
* W/L near 10 so that it stays in weak inversion and turns on within about 10 mV
XBPA DA REF SS SS sky130_fd_pr__pfet_01v8_lvt w=26 l=2.5 ad=3.77 as=7.8 pd=27.16 ps=54.4
XBPB GND FB SS SS sky130_fd_pr__pfet_01v8_lvt w=26 l=2.5 ad=3.77 as=7.8 pd=27.16 ps=54.4

* REF side against a keeper
* Four times the REF-side current meets nine units, so BA stays at VIN until the REF side carries
* 9/16 of the tail, about 10 mV of FB above REF at 27 C, clear of both pairs' offsets.
XBNA DA DA GND GND sky130_fd_pr__nfet_01v8 w=4 l=5 ad=1.16 as=0.58 pd=8.58 ps=4.29
XBNB BA DA GND GND sky130_fd_pr__nfet_01v8 w=4 l=5 ad=0.58 as=0.58 pd=4.29 ps=4.29
XBNC BA DA GND GND sky130_fd_pr__nfet_01v8 w=4 l=5 ad=0.58 as=0.58 pd=4.29 ps=4.29
XBND BA DA GND GND sky130_fd_pr__nfet_01v8 w=4 l=5 ad=0.58 as=0.58 pd=4.29 ps=4.29
XBNE BA DA GND GND sky130_fd_pr__nfet_01v8 w=4 l=5 ad=0.58 as=1.16 pd=4.29 ps=8.58
XBKA BA VBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XBKB BA VBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XBKC BA VBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XBKD BA VBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XBKE BA VBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XBKF BA VBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XBKG BA VBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XBKH BA VBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XBKI BA VBP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29

* boost into the summing node
* One and a half times the excess over the keeper, at most 0.7 I_B, goes into VBN. The boost
* raises its own tail, so its loop gain of 0.7 holds the bias to 3.3 times its value without it.
XBPD BA BA VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XBPE BA BA VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XBOA VBN BA VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
XBOB VBN BA VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XBOC VBN BA VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.58 pd=2.29 ps=4.58
.ends br_boost
