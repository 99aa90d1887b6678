* bombo-rail line step: 1.7 to 1.95 V and back in 1 us edges
.include ../cells/bombo_rail.spice
.param vdd=1.8
.param load=0.1m

* supplies and bench sources
* The input rises at 20 us and falls at 41 us, 0.25 V/us each way. EN follows the input.
VIN vin 0 pwl(0 1.7 20u 1.7 21u 1.95 41u 1.95 42u 1.7)
REN vin en 1k
VREF ref_src 0 0.7
RREF ref_src vref 10k
IB vin ibias 1u
RIB vin ibias 100meg

* regulator and load
XDUT vin 0 en vref ibias vout bombo_rail
CL vout 0 100p
ILOAD vout 0 {load}

* operating point guess, as in the accuracy deck, at the 1.7 V input that the deck starts from
* At ss_cold and 10 mA the operating point fell back to a transient without it.
.param vguess=1.7
.include guess_top.inc

.tran 10n 62u 0 20n

.control
save vout
run

* deviation from the level before each edge
meas tran rise_level find v(vout) at=20u
meas tran rise_high max v(vout) from=20u to=41u
meas tran rise_low min v(vout) from=20u to=41u
meas tran fall_level find v(vout) at=41u
meas tran fall_high max v(vout) from=41u to=62u
meas tran fall_low min v(vout) from=41u to=62u
let rise_dev = max(rise_high - rise_level, rise_level - rise_low) * 1000
let fall_dev = max(fall_high - fall_level, fall_level - fall_low) * 1000
let line_step = max(rise_dev, fall_dev)
echo "line_step_mv = $&line_step"
.endc
.end
