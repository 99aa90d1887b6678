* bombo-rail output noise at 10 mA
.include ../cells/bombo_rail.spice
.param vdd=1.8

* supplies and bench sources
VIN vin 0 dc {vdd} ac 1
VEN en_src 0 {vdd}
REN en_src en 1k
VREF ref_src 0 0.7
RREF ref_src vref 10k
IB vin ibias 1u
RIB vin ibias 100meg

* regulator and load
XDUT vin 0 en vref ibias vout bombo_rail
CL vout 0 100p
ILOAD vout 0 10m

.control
noise v(vout) vin dec 20 10 100e3 1

* integrate from 10 Hz to 100 kHz
setplot noise2
let vn = onoise_total * 1e6
echo "vn_uvrms = $&vn"
.endc
.end
