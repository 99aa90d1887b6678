* loop gain check: positive feedback
* The amplifier does not invert, so the check must fail.

* amplifier with two poles
EAMP n1 0 fba 0 2000
RP1 n1 n2 1k
CP1 n2 0 159.155n
EBUF n3 0 n2 0 1
RP2 n3 n4 1k
CP2 n4 0 795.775p
EOUT n5 0 n4 0 1

* output and loaded feedback network
RO n5 out 10k
RL out 0 20k
R1 out fbd 30k
R2 fbd 0 10k
RIN fba 0 20k

* break at the amplifier input
VLOOP fba fbd dc 0 ac 0
ILOOP 0 fbd dc 0 ac 0

.control
set num_threads=1
.include ../../benches/loop_gain.ctl
.endc
.end
