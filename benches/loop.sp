* bombo-rail loop gain, broken at FB
.include ../cells/bombo_rail.spice
.param vdd=1.8
.param cl=100p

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

* load
CL vout 0 {cl}
ILOAD vout 0 0

* operating point guess, as in the accuracy deck
* At ss_cold and 1.7 V the operating point fell back to a transient without it, and one load
* found no crossover.
.nodeset v(fba)=0.7 v(fbd)=0.7
.param vguess={vdd}
.include guess_open.inc

.control
foreach load 0 10e-6 100e-6 1e-3 3e-3 10e-3
  alter iload dc = $load
  echo "load $load A"
  .include loop_gain.ctl

  * write the datasheet curve
  wrdata loop_gain_$load loop_db loop_ph
end
.endc
.end
