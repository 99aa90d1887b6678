* step measurement check: smaller dip first, deeper second

* known output waveform
VOUT vout 0 pwl(0 1.40 10u 1.40 11u 1.30 12u 1.35 13u 1.20 15u 1.39
+ 31u 1.39 32u 1.50 33u 1.45 34u 1.55 37u 1.40 52u 1.40)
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
