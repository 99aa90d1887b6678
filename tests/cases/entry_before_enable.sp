* window entry check: an output already inside the window before the enable edge

* known output waveform, the enable edge at 20 us
VOUT vout 0 pwl(0 1.40 80u 1.40)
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
