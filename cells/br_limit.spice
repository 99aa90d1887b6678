* bombo-rail output current limit
.subckt br_limit VIN GND FI VG PULL VINS

* sense finger
* One more pass finger, N = 500, with a drain of its own. The summing diode also carries the fast
* path's dynamic bias, so a limiter fed from it would trip on fast load edges.
* Its source has a pin of its own so that a bench can read the sense current.
XLS LS VG VINS VIN sky130_fd_pr__pfet_01v8 w=3.6 l=0.35 ad=1.044 as=1.044 pd=7.78 ps=7.78

* scale the sense by 1/10
XMSD LS LS GND GND sky130_fd_pr__nfet_01v8 w=2 l=1 m=10 ad=0.29 as=0.319 pd=2.29 ps=2.519
XMSC LM LS GND GND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
XMPS LM LM VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.29 pd=4.58 ps=2.29
XMPC LN LM VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.29 pd=4.58 ps=2.29

* threshold, twelve floor units
* 4 uA against a tenth of the sense sets the onset near 18 mA with the pass device saturated
* (onset_ma 17.5 to 17.7 over the corners in the block's own bench).
* Below it LN sits near ground and nothing reaches the gate, so the block draws only the sense current.
XMT LN FI GND GND sky130_fd_pr__nfet_01v8 w=4 l=5 m=12 ad=0.58 as=0.88333 pd=4.29 ps=6.4417

* excess diode and pull-up
* A gain of 6 on the excess sense current holds a short near 35 mA against the amplifier's sink.
* The limit loop crosses over at 31 to 40 MHz at the pass gate in a short (benches/limit_loop.sp),
* so every node runs at microamperes on small devices. A gain of 8 left 33 degrees at tt once extracted.
XMD LN LN GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.145 pd=2.58 ps=1.29
XMC PU LN GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=5 ad=0.174 as=0.145 pd=1.548 ps=1.29
XMPD PU PU VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.29 pd=4.58 ps=2.29
XMPU PULL PU VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.35 m=12 ad=0.29 as=0.31417 pd=2.29 ps=2.4808
.ends br_limit
