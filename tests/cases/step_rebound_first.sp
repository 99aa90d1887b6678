* step measurement check: larger rebound first in each window

* known output waveform
VOUT vout 0 pwl(0 1.40 10u 1.40 10.5u 1.25 11.5u 1.46 12.5u 1.37 13.5u 1.43 14.5u 1.39 31u 1.39 31.5u 1.50 32.5u 1.35 33.5u 1.42 34.5u 1.37 35.5u 1.39 52u 1.39)
RLOAD vout 0 1meg

.tran 10n 53u 0 10n

.control
set num_threads=1
run

* set the windows and measure
let load_start = 10u
let unload_start = 31u
let step_end = 52u
.include ../../benches/step_response.ctl
.endc
.end
