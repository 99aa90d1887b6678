* bombo-rail output at rest, no load
.include ../cells/bombo_rail.spice
.param vdd=1.8

* supplies and bench sources
VIN vin 0 {vdd}
VEN en_src 0 {vdd}
REN en_src en 1k
VREF ref_src 0 0.7
RREF ref_src vref 10k
IB vin ibias 1u
RIB vin ibias 100meg

* regulator, no load
XDUT vin 0 en vref ibias vout bombo_rail
CL vout 0 100p

* operating point guess, as in the accuracy deck
.param vguess={vdd}
.include guess_top.inc

.control
let vmax = -10
let vmin = 10
foreach supply 1.7 1.95
  alterparam vdd = $supply
  alterparam vguess = $supply
  reset
  op
  let vo = v(vout)
  echo "supply $supply: vout at rest $&vo"
  if vo > vmax
    let vmax = vo
  end
  if vo < vmin
    let vmin = vo
  end
end
echo "vout_rest_max_v = $&vmax"
echo "vout_rest_min_v = $&vmin"
.endc
.end
