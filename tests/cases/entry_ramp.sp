* window entry check: a ramp that crosses 1.372 V once

* known output waveform, the enable edge at 20 us
VOUT vout 0 pwl(0 0 20u 0 60u 1.4 80u 1.4)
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
