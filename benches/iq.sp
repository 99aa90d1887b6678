* bombo-rail quiescent current at no load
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

* regulator and load
XDUT vin 0 en vref ibias vout bombo_rail
CL vout 0 100p
ILOAD vout 0 0

.tran 20n 60u 0 50n

.control
save vout vin#branch
run

* average the input current once settled
* IB is fed from VIN, so I(VIN) alone already holds the bias current.
meas tran vin_current avg i(vin) from=40u to=60u
let iq = -vin_current * 1e6
echo "iq_ua = $&iq"

* check that the output has settled
meas tran vout_v avg v(vout) from=40u to=60u
.endc
.end
