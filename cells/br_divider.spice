* bombo-rail feedback divider
.subckt br_divider VOUT FB VSS
* ngspice joins every net named GND to node 0, so the ground pin is VSS and the top level ties it to GND.
* The row is drawn RDA R1A R2A R2B R1B R1C R2C R2D R1D RDB, so R1 and R2 share one centroid
* and a linear gradient along the row cancels in the ratio.

* R1, VOUT to FB
* four units of 16.75 kOhm: 134 kOhm in all keeps 10 uA at tt and above 8 uA at res high and 105 C
XR1A VOUT N1 VSS sky130_fd_pr__res_high_po w=1.41 l=71.5
XR1B N1 N2 VSS sky130_fd_pr__res_high_po w=1.41 l=71.5
XR1C N2 N3 VSS sky130_fd_pr__res_high_po w=1.41 l=71.5
XR1D N3 FB VSS sky130_fd_pr__res_high_po w=1.41 l=71.5

* R2, FB to VSS
XR2A FB N4 VSS sky130_fd_pr__res_high_po w=1.41 l=71.5
XR2B N4 N5 VSS sky130_fd_pr__res_high_po w=1.41 l=71.5
XR2C N5 N6 VSS sky130_fd_pr__res_high_po w=1.41 l=71.5
XR2D N6 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=71.5

* end dummies
* Both ends of the row see the same neighbours, so the outer units etch like the inner ones.
XRDA VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=71.5
XRDB VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=71.5
.ends br_divider
