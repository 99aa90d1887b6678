* ringing check: chatter after the unload edge only, edges 4 us apart

* known output waveform
VOUT vout 0 pwl(0 1.40 10u 1.40 10.1u 1.30 11.1u 1.39 14u 1.39 14.1u 1.43
+ 14.3u 1.37 14.5u 1.43 14.7u 1.37 14.9u 1.43 17.3u 1.40 24u 1.40)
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
