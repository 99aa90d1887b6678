* bombo-rail loop gain with the fast path biased as during a load edge
.include ../cells/bombo_rail.spice
.param vdd=1.8
.param cl=100p
.param iedge=4u

* supplies and bench sources
VIN vin 0 {vdd}
VEN en_src 0 {vdd}
REN en_src en 1k
VREF ref_src 0 0.7
RREF ref_src vref 10k
IB vin ibias 1u
RIB vin ibias 100meg

* regulator opened at FB
XDUT vin 0 en vref ibias vout fba fbd vin vin 0 bombo_rail_open
VLOOP fba fbd dc 0 ac 0
ILOOP 0 fbd dc 0 ac 0

* slope held on the sensing node
* 4 uA out of the 1.15 pF sensor is the 3.5 V/us at which the output falls early in a 0.1 to
* 10 mA edge into 100 pF, so the bias stays boosted as it is during the edge.
IEDGE xdut.xfp.gd 0 dc {iedge}

* load
CL vout 0 {cl}
ILOAD vout 0 0

.control
foreach load 0 10e-6 100e-6 1e-3 3e-3 10e-3
  alter iload dc = $load
  echo "load $load A"
  .include loop_gain.ctl
end
.endc
.end
