* bombo-rail feedback divider
.subckt br_divider VOUT FB GND

* R1, VOUT to FB
* four units of 16.75 kOhm: 134 kOhm in all keeps 10 uA at tt and above 8 uA at res high and 105 C
XR1A VOUT N1 GND sky130_fd_pr__res_high_po w=1.41 l=71.5
XR1B N1 N2 GND sky130_fd_pr__res_high_po w=1.41 l=71.5
XR1C N2 N3 GND sky130_fd_pr__res_high_po w=1.41 l=71.5
XR1D N3 FB GND sky130_fd_pr__res_high_po w=1.41 l=71.5

* R2, FB to GND
XR2A FB N4 GND sky130_fd_pr__res_high_po w=1.41 l=71.5
XR2B N4 N5 GND sky130_fd_pr__res_high_po w=1.41 l=71.5
XR2C N5 N6 GND sky130_fd_pr__res_high_po w=1.41 l=71.5
XR2D N6 GND GND sky130_fd_pr__res_high_po w=1.41 l=71.5

* end dummies
* Both ends of the row see the same neighbours, so the outer units etch like the inner ones.
XRDA GND GND GND sky130_fd_pr__res_high_po w=1.41 l=71.5
XRDB GND GND GND sky130_fd_pr__res_high_po w=1.41 l=71.5
.ends br_divider
