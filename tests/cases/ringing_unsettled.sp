* ringing check: load edge still ringing 5 us after the edge

* known output waveform
VOUT vout 0 pwl(0 1.40 10u 1.40 10.5u 1.36 11.5u 1.42 12.5u 1.36 13.5u 1.42
+ 14.5u 1.36 15.5u 1.36 16.5u 1.42 17.5u 1.36 18.5u 1.42 19.5u 1.36
+ 20.5u 1.42 21.5u 1.36 22.5u 1.42 23.5u 1.36 24.5u 1.42 25.5u 1.36
+ 26.5u 1.42 27.5u 1.36 28.5u 1.42 29.5u 1.36 30.5u 1.39 31u 1.39
+ 31.1u 1.49 32.1u 1.40 52u 1.40)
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
