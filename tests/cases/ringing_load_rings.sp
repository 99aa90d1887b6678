* ringing check: chatter after the load edge only, edges 4 us apart

* known output waveform
VOUT vout 0 pwl(0 1.40 10u 1.40 10.1u 1.36 10.3u 1.42 10.5u 1.36 10.7u 1.42
+ 13.1u 1.39 14u 1.39 14.1u 1.49 15.1u 1.40 24u 1.40)
RLOAD vout 0 1meg

.tran 10n 25u 0 10n

.control
set num_threads=1
run

* set the windows and measure
let load_start = 10u
let unload_start = 14u
let step_end = 24u
.include ../../benches/step_response.ctl
.endc
.end
