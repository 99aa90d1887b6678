* bombo-rail load step: 0.1 to 10 mA and back
.include ../cells/bombo_rail.spice
.param vdd=1.8
.param low=0.1m
.param cl=100p

* supplies and bench sources
VIN vin 0 {vdd}
VEN en_src 0 {vdd}
REN en_src en 1k
VREF ref_src 0 0.7
RREF ref_src vref 10k
IB vin ibias 1u
RIB vin ibias 100meg

* regulator and load
* The load settles at its low level for 40 us, steps up at 40 us and down at 61 us. The transient
* runs 1 us past the last window so that the final value lies inside the data.
XDUT vin 0 en vref ibias vout bombo_rail
CL vout 0 {cl}
ILOAD vout 0 pwl(0 {low} 40u {low} 41u 10m 61u 10m 62u {low})

.tran 10n 83u 0 20n

.control
save vout
run

* write the datasheet curve
wrdata step_vout v(vout)

* set the windows and measure
let load_start = 40u
let unload_start = 61u
let step_end = 82u
.include step_response.ctl
.endc
.end
