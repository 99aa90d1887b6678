* step measurement check: extremes outside their own windows

* known output waveform
VOUT vout 0 pwl(0 1.40 4u 1.40 5u 1.70 6u 1.40 10u 1.40 10.5u 1.34
+ 11u 1.42 12u 1.395 31u 1.395 32u 1.445 33u 1.10 35u 1.40
+ 36u 1.42 37u 1.40 52u 1.40)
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
