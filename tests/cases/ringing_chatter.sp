* ringing check: 60 mV chatter after the load edge

* known output waveform
VOUT vout 0 pwl(0 1.40 10u 1.40 10.1u 1.36 10.3u 1.42 10.5u 1.36 10.7u 1.42
+ 10.9u 1.36 11.1u 1.42 14.1u 1.39 31u 1.39 31.1u 1.49 32.1u 1.40
+ 52u 1.40)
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
