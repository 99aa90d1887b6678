* bombo-rail offset: amplifier input offset in the closed loop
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

* operating point guess, as in the accuracy deck
.param vguess={vdd}
.include guess_top.inc

.control
save v(vout) v(vref) v(xdut.fb)

* solve no load and full load in one sweep
* The loop closes in the top level, so FB is a net of xdut itself.
dc iload 0 10m 10m
let vos = (v(xdut.fb) - v(vref)) * 1000
let vos_noload = vos[0]
let vos_full = vos[1]
let vout_noload = v(vout)[0]
let vout_full = v(vout)[1]
echo "vout at 0 mA $&vout_noload at 10 mA $&vout_full"
echo "vos_mv = $&vos_full"
echo "vos_noload_mv = $&vos_noload"
.endc
.end
