* ringing check: both edges inside the 10 mV band

* known output waveform
VOUT vout 0 pwl(0 1.40 10u 1.40 10.5u 1.392 11.5u 1.398 12.5u 1.395 31u 1.395
+ 31.5u 1.403 32.5u 1.398 52u 1.398)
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
