* bombo-rail function: start-up from EN, then a 5 mA load
.include ../cells/bombo_rail.spice
.param vdd=1.8

* supplies and bench sources
VIN vin 0 {vdd}
VEN en_src 0 pwl(0 0 20u 0 20.1u {vdd})
REN en_src en 1k
VREF ref_src 0 0.7
RREF ref_src vref 10k
IB vin ibias 1u
RIB vin ibias 100meg

* regulator and load
XDUT vin 0 en vref ibias vout bombo_rail
CL vout 0 100p
ILOAD vout 0 pwl(0 0 130u 0 131u 5m)

.tran 20n 160u 0 50n

.control
run

* write the datasheet curve
wrdata startup v(en) v(vout)

* while disabled
meas tran ibias_off_v max v(ibias) from=1u to=19.9u
meas tran vg_off_v max v(xdut.xcore.vg) from=1u to=19.9u
meas tran vout_off_v max v(vout) from=1u to=19.9u

* start-up
meas tran peak_v max v(vout) from=20u to=130u

* regulation under 5 mA
meas tran vout_v avg v(vout) from=150u to=160u

* find the last time outside the 2% band before the load
let outside = (abs(v(vout) - 1.4) gt 0.028) * (time ge 20u) * (time le 130u)
let start = (vecmax(time * outside) - 20u) * 1e6
echo "start_us = $&start"

* margin of the disabled pins below VIN + 0.3 V
let highest = ibias_off_v
if vg_off_v > highest
  let highest = vg_off_v
end
let margin = v(vin)[0] + 0.3 - highest
echo "off_margin_v = $&margin"
.endc
.end
