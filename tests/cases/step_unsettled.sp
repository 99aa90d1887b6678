* step measurement check: slow ramp, then ringing to the end

* known output waveform
VOUT vout 0 pwl(0 1.40 10u 1.40 11u 1.30 31u 1.38 32u 1.42 33u 1.38
+ 34u 1.42 35u 1.38 36u 1.42 37u 1.38 38u 1.42 39u 1.38
+ 40u 1.42 41u 1.38 42u 1.42 43u 1.38 44u 1.42 45u 1.38
+ 46u 1.42 47u 1.38 48u 1.42 49u 1.38 50u 1.42 51u 1.38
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
