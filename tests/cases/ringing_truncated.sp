* ringing check: transient stops before the unload window ends

* known output waveform
VOUT vout 0 pwl(0 1.40 10u 1.40 10.2u 1.20 11.2u 1.45 14.2u 1.39 31u 1.39
+ 31.2u 1.59 32.2u 1.35 34.7u 1.40 52u 1.40)
RLOAD vout 0 1meg

.tran 10n 45u 0 10n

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
