* bombo-rail load step right after start-up
.include ../cells/bombo_rail.spice
.param vdd=1.8
.param tload=200u

* supplies and bench sources
VIN vin 0 {vdd}
VEN en_src 0 pwl(0 0 20u 0 20.1u {vdd})
REN en_src en 1k
VREF ref_src 0 0.7
RREF ref_src vref 10k
IB vin ibias 1u
RIB vin ibias 100meg

* regulator and load
* The load rises from 0 to 10 mA in 1 us, starting at tload, which the first run places 3 us
* after the output first enters its window.
XDUT vin 0 en vref ibias vout bombo_rail
CL vout 0 100p
ILOAD vout 0 pwl(0 0 {tload} 0 {tload+1u} 10m)

.tran 20n 150u 0 20n

.control
save vout
let en_start = 20u

* find the entry with no load
run
.include window_entry.ctl
let load_at = entry_time + 3u
let run_end = load_at + 15u
set load_at = $&load_at
set run_end = $&run_end

* start the load 3 us after the entry and run again
* Both runs are the same until the load starts, and the deck checks that the second finds the same entry.
alterparam tload = $load_at
reset
tran 20n $run_end 0 20n
.include window_entry.ctl
let delay_us = ($load_at - entry_time) * 1e6
echo "delay_us = $&delay_us"

* measure the dip from the level at the load edge
if abs(delay_us - 3) > 0.05
  echo "Error: the second run entered its window $&delay_us us before the load, not 3 us"
else
  meas tran step_level find v(vout) at=$load_at
  meas tran step_low min v(vout) from=$load_at to=$run_end
  let undershoot = (step_level - step_low) * 1000
  echo "undershoot_mv = $&undershoot"
end
.endc
.end
