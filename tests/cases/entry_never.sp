* window entry check: an output that stops short of the window

* known output waveform, the enable edge at 20 us
VOUT vout 0 pwl(0 0 20u 0 60u 1.35 80u 1.35)
RLOAD vout 0 1meg

.tran 10n 80u 0 10n

.control
set num_threads=1
run

* find the first entry
let en_start = 20u
.include ../../benches/window_entry.ctl
.endc
.end
